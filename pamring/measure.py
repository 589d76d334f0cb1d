import math
import warnings

import numpy as np

SPUR_FLOOR_DBC = -200.0


def _series(name, values, minimum=1):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name}: not a numeric array ({error})") from error
    if array.ndim != 1:
        raise ValueError(f"{name}: expected a 1-D array, got shape {array.shape}")
    if array.size < minimum:
        raise ValueError(f"{name}: {array.size} samples, at least {minimum} needed")
    if not np.all(np.isfinite(array)):
        index = int(np.flatnonzero(~np.isfinite(array))[0])
        raise ValueError(f"{name}: non-finite value at index {index}")
    return array


def _increasing(name, array):
    steps = np.diff(array)
    if np.any(steps <= 0):
        index = int(np.flatnonzero(steps <= 0)[0])
        raise ValueError(
            f"{name}: not strictly increasing at index {index + 1} "
            f"({array[index]!r} then {array[index + 1]!r})"
        )
    return array


def _scalar(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name}: not a number ({value!r})") from error
    if not math.isfinite(number):
        raise ValueError(f"{name}: not finite ({number!r})")
    return number


def _line_fit(edges):
    index = np.arange(edges.size, dtype=float)
    index -= index.mean()
    offset = edges - edges[0]
    return np.dot(index, offset - offset.mean()) / np.dot(index, index)


def read_wrdata(path, names, scale="time"):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of arrays holding the scale ("time", or "frequency" for an
    ac or noise analysis) and every requested vector, keyed by the names as
    given. Vector names are matched without regard to case,
    because ngspice lowercases them.

    The deck should set numdgt=12 before wrdata. With the default eight
    decimals the time column resolves only 10 fs beyond 1 us, which hides
    a reference spur below about -70 dBc, and two close timesteps can print
    as the same time, which is rejected here.
    """
    if isinstance(names, str):
        names = [names]
    names = list(names)

    try:
        with open(path, "r") as handle:
            header = handle.readline().split()
            if not header:
                raise ValueError(f"{path}: empty file or blank header line")
            try:
                with warnings.catch_warnings():
                    warnings.simplefilter("ignore")
                    table = np.loadtxt(handle, dtype=float, comments=None, ndmin=2)
            except ValueError as error:
                raise ValueError(f"{path}: garbled data row ({error})") from error
    except (OSError, TypeError) as error:
        raise ValueError(f"{path}: cannot read ({error})") from error

    # header checks
    columns = [column.lower() for column in header]
    if columns[0] != scale:
        raise ValueError(f"{path}: first column is {header[0]!r}, expected {scale!r}")
    if columns.count(scale) > 1:
        raise ValueError(f"{path}: several {scale} columns, wr_singlescale was not set")
    if table.shape[0] < 2:
        raise ValueError(f"{path}: {table.shape[0]} data rows, at least 2 needed")
    if table.shape[1] != len(header):
        raise ValueError(
            f"{path}: {table.shape[1]} values per row but {len(header)} names in the header"
        )

    # requested columns
    wanted = {scale: 0}
    for name in names:
        count = columns.count(str(name).lower())
        if count == 0:
            raise ValueError(f"{path}: no vector {name!r} (has {', '.join(header[1:])})")
        if count > 1:
            raise ValueError(f"{path}: vector {name!r} appears {count} times")
        wanted[name] = columns.index(str(name).lower())

    result = {}
    for name, column in wanted.items():
        result[name] = _series(f"{path}: {name}", table[:, column], 2)
    _increasing(f"{path}: {scale}", result[scale])
    return result


def edge_times(time, wave, level, rising=True):
    """Times at which wave crosses level, by linear interpolation.

    A sample exactly at level counts as below it, so a wave that only touches
    the level gives no edge. An empty array means the wave never crossed.
    """
    time = _increasing("time", _series("time", time, 2))
    wave = _series("wave", wave, 2)
    level = _scalar("level", level)
    if wave.size != time.size:
        raise ValueError(f"wave has {wave.size} samples but time has {time.size}")

    above = wave > level
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])

    before = wave[index]
    after = wave[index + 1]
    fraction = (level - before) / (after - before)
    return time[index] + fraction * (time[index + 1] - time[index])


def frequency(edges):
    """Mean frequency in Hz from a least-squares line through edge time against index."""
    edges = _increasing("edges", _series("edges", edges, 2))
    return 1.0 / _line_fit(edges)


def phase_errors(ref_edges, fb_edges):
    """Feedback edge time minus the nearest reference edge time.

    The error is positive when the feedback clock lags. A reference edge is
    used only if its nearest feedback edge lies less than half a mean
    reference period away, on either side. Returns (ref_times_used, errors).
    """
    ref_edges = _increasing("ref_edges", _series("ref_edges", ref_edges, 2))
    fb_edges = _increasing("fb_edges", _series("fb_edges", fb_edges, 1))
    half_period = 0.5 * _line_fit(ref_edges)

    # nearest feedback edge
    after = np.clip(np.searchsorted(fb_edges, ref_edges), 0, fb_edges.size - 1)
    before = np.clip(after - 1, 0, fb_edges.size - 1)
    late = fb_edges[after] - ref_edges
    early = fb_edges[before] - ref_edges
    errors = np.where(np.abs(early) < np.abs(late), early, late)

    used = np.abs(errors) < half_period
    if np.count_nonzero(used) < 2:
        raise ValueError(
            f"only {np.count_nonzero(used)} reference edges have a feedback edge "
            "within half a period, at least 2 needed"
        )
    return ref_edges[used], errors[used]


def settled_error(errors, cycles=8):
    """Largest |error| over the last `cycles` values, returned as a magnitude."""
    if isinstance(cycles, bool) or not isinstance(cycles, (int, np.integer)) or cycles < 1:
        raise ValueError(f"cycles must be a positive integer, got {cycles!r}")
    errors = _series("errors", errors, 1)
    if errors.size < cycles:
        raise ValueError(f"errors: {errors.size} values, fewer than the {cycles} cycles asked")
    return float(np.max(np.abs(errors[-cycles:])))


def spur_dbc(out_edges, f_ref):
    """Reference spur in dBc from output rising-edge times.

    The edges are trimmed to a whole number of reference cycles. The phase
    theta_k = 2*pi*x_k/T is the deviation x_k of each edge from the
    least-squares line t_k = t0 + k*T, and beta is the single-sided amplitude
    of its f_ref component. The result is one sideband, 20*log10(beta/2),
    floored at -200 dBc.
    """
    edges = _increasing("out_edges", _series("out_edges", out_edges, 2))
    f_ref = _scalar("f_ref", f_ref)
    if f_ref <= 0:
        raise ValueError(f"f_ref must be positive, got {f_ref!r}")

    # whole reference cycles
    period = _line_fit(edges)
    per_cycle = 1.0 / (f_ref * period)
    if per_cycle < 3:
        raise ValueError(
            f"out_edges: {per_cycle:.3g} edges per reference cycle, at least 3 needed "
            "to resolve f_ref"
        )
    cycles = math.floor((edges.size + 0.5) / per_cycle)
    count = int(round(cycles * per_cycle))
    while count > edges.size:
        cycles -= 1
        count = int(round(cycles * per_cycle))
    if cycles < 2:
        raise ValueError(
            f"out_edges: {edges.size} edges span fewer than 2 reference cycles at {f_ref:g} Hz"
        )
    edges = edges[:count]
    period = _line_fit(edges)

    # fit the line together with every harmonic of f_ref up to the edge
    # nyquist rate. a line fitted alone absorbs part of a sine-phase tone into
    # the period, so beta would depend on the starting phase of the modulation
    # and the other spurs would leak into it. the sine column at nyquist is
    # all but zero and is left out.
    index = np.arange(count, dtype=float)
    angle = 2.0 * math.pi * f_ref * period * index
    columns = [np.ones(count), index / count]
    for harmonic in range(1, math.floor(per_cycle / 2) + 1):
        columns.append(np.cos(harmonic * angle))
        if harmonic < per_cycle / 2 - 0.25:
            columns.append(np.sin(harmonic * angle))
    offset = edges - edges[0]
    coefficients, *_ = np.linalg.lstsq(np.column_stack(columns), offset, rcond=None)
    amplitude = math.hypot(coefficients[2], coefficients[3])

    beta = 2.0 * math.pi * amplitude / period
    if beta <= 0:
        return SPUR_FLOOR_DBC
    return max(20.0 * math.log10(beta / 2.0), SPUR_FLOOR_DBC)


def average_power(time, current, volts, start, stop):
    """Mean of volts*current over [start, stop] in watts.

    current must flow out of the supply. ngspice reports the current into
    the positive terminal of a voltage source, so pass -i(vdd), not i(vdd).
    volts is the supply voltage, either a constant or one value per sample.
    The ends of the window are interpolated linearly.
    """
    time = _increasing("time", _series("time", time, 2))
    current = _series("current", current, 2)
    if current.size != time.size:
        raise ValueError(f"current has {current.size} samples but time has {time.size}")
    if np.ndim(volts) == 0:
        power = _scalar("volts", volts) * current
    else:
        volts = _series("volts", volts, 2)
        if volts.size != time.size:
            raise ValueError(f"volts has {volts.size} samples but time has {time.size}")
        power = volts * current
    start = _scalar("start", start)
    stop = _scalar("stop", stop)

    if not stop > start:
        raise ValueError(f"empty window: start {start!r}, stop {stop!r}")
    if start < time[0] or stop > time[-1]:
        raise ValueError(
            f"window [{start!r}, {stop!r}] lies outside the data [{time[0]!r}, {time[-1]!r}]"
        )

    inside = (time > start) & (time < stop)
    window_time = np.concatenate(([start], time[inside], [stop]))
    window_power = np.concatenate(
        ([np.interp(start, time, power)], power[inside], [np.interp(stop, time, power)])
    )
    energy = np.sum(0.5 * (window_power[1:] + window_power[:-1]) * np.diff(window_time))
    return float(energy / (stop - start))


def peak_to_peak(time, wave, start, stop):
    """Highest less lowest value of wave over [start, stop], with the window's ends interpolated linearly."""
    time = _increasing("time", _series("time", time, 2))
    wave = _series("wave", wave, 2)
    if wave.size != time.size:
        raise ValueError(f"wave has {wave.size} samples but time has {time.size}")
    start = _scalar("start", start)
    stop = _scalar("stop", stop)
    if not stop > start:
        raise ValueError(f"empty window: start {start!r}, stop {stop!r}")
    if start < time[0] or stop > time[-1]:
        raise ValueError(f"window [{start!r}, {stop!r}] lies outside the data [{time[0]!r}, {time[-1]!r}]")

    inside = wave[(time > start) & (time < stop)]
    ends = np.interp([start, stop], time, wave)
    window = np.concatenate((ends, inside))
    return float(np.max(window) - np.min(window))


def worst(values):
    """The element with the largest magnitude, sign kept. The first one wins a tie."""
    values = _series("values", values, 1)
    return float(values[np.argmax(np.abs(values))])


def tone_amplitude(time, wave, frequency, start, cycles, points=256):
    """Amplitude of the component of wave at frequency over `cycles` whole periods from start.

    The window is resampled onto a uniform grid of `points` a period, and a straight line fitted over it is
    taken off first, because a wave that drifts over the window would otherwise leak into every bin.
    """
    time = _increasing("time", _series("time", time, 2))
    wave = _series("wave", wave, 2)
    if wave.size != time.size:
        raise ValueError(f"wave has {wave.size} samples but time has {time.size}")
    frequency = _scalar("frequency", frequency)
    start = _scalar("start", start)
    if frequency <= 0:
        raise ValueError(f"frequency must be positive, got {frequency!r}")
    if isinstance(cycles, bool) or not isinstance(cycles, (int, np.integer)) or cycles < 1:
        raise ValueError(f"cycles must be a positive integer, got {cycles!r}")
    stop = start + cycles / frequency
    if start < time[0] or stop > time[-1] * (1 + 1e-12):
        raise ValueError(f"window [{start!r}, {stop!r}] lies outside the data [{time[0]!r}, {time[-1]!r}]")

    count = cycles * points
    grid = start + np.arange(count) / (points * frequency)
    samples = np.interp(grid, time, wave)
    index = np.arange(count, dtype=float)
    samples = samples - np.polyval(np.polyfit(index, samples, 1), index)
    component = np.dot(samples, np.exp(-2j * math.pi * cycles * index / count))
    return float(2.0 * abs(component) / count)


def fm_spur_dbc(amplitude, gain, frequency):
    """Sideband in dBc of an oscillator whose control carries a tone of the given amplitude (V) at
    frequency (Hz), with gain in Hz/V: narrow-band FM, 20*log10(gain*amplitude/(2*frequency)), floored
    at -200 dBc."""
    amplitude = _scalar("amplitude", amplitude)
    gain = _scalar("gain", gain)
    frequency = _scalar("frequency", frequency)
    if amplitude < 0:
        raise ValueError(f"amplitude must not be negative, got {amplitude!r}")
    if gain <= 0 or frequency <= 0:
        raise ValueError(f"gain and frequency must be positive, got {gain!r} and {frequency!r}")
    beta = gain * amplitude / frequency
    if beta <= 0:
        return SPUR_FLOOR_DBC
    return max(20.0 * math.log10(beta / 2.0), SPUR_FLOOR_DBC)


def control_spur_dbc(time, wave, gain, f_ref, start, cycles):
    """Reference spur at the output from the f_ref tone of the oscillator's control wave (V) over `cycles`
    reference periods from start, with the oscillator's gain in Hz/V."""
    return fm_spur_dbc(tone_amplitude(time, wave, f_ref, start, cycles), gain, f_ref)


def pulse_widths(time, wave, level, spans):
    """Width of the first pulse above level that rises inside each (start, stop) span."""
    rises = edge_times(time, wave, level)
    falls = edge_times(time, wave, level, rising=False)
    widths = []
    for index, (start, stop) in enumerate(spans):
        inside = rises[(rises > start) & (rises < stop)]
        if inside.size == 0:
            raise ValueError(f"no pulse rises in span {index}")
        later = falls[falls > inside[0]]
        if later.size == 0:
            raise ValueError(f"the pulse of span {index} never falls")
        widths.append(later[0] - inside[0])
    return np.array(widths)


def flagged_cycles(time, clock, flag, level, cycles):
    """How many of the last `cycles` rising clock edges find the flag above level."""
    if isinstance(cycles, bool) or not isinstance(cycles, (int, np.integer)) or cycles < 1:
        raise ValueError(f"cycles must be a positive integer, got {cycles!r}")
    flag = _series("flag", flag, 2)
    edges = edge_times(time, clock, level)
    if edges.size < cycles:
        raise ValueError(f"{edges.size} clock edges, fewer than the {cycles} cycles asked")
    if flag.size != np.asarray(time).size:
        raise ValueError(f"flag has {flag.size} samples but time has {np.asarray(time).size}")
    sampled = np.interp(edges[-cycles:], time, flag)
    return int(np.count_nonzero(sampled > level))


def tone_jitter_pp(edges, frequency, start, stop, harmonics=3, points=512):
    """Peak-to-peak of the part of an edge series that repeats at frequency, over [start, stop].

    Each edge's time less its place on a uniform grid at the series' own mean period is fitted with a
    quadratic trend and the tone with its harmonics up to `harmonics`, by least squares, so a slow drift of
    the phase is left out. The figure is the peak-to-peak of the fitted tones over one period.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 2 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise ValueError("edges must be a finite, increasing series")
    if not frequency > 0 or not stop > start:
        raise ValueError(f"a tone at {frequency!r} Hz over [{start!r}, {stop!r}] cannot be fitted")
    if isinstance(harmonics, bool) or not isinstance(harmonics, int) or harmonics < 1:
        raise ValueError(f"harmonics must be a positive integer, got {harmonics!r}")
    if (stop - start) * frequency < 1:
        raise ValueError(f"[{start!r}, {stop!r}] holds less than one period of {frequency!r} Hz")
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < 2 * (3 + 2 * harmonics):
        raise ValueError(f"{inside.size} edges within [{start!r}, {stop!r}], too few for the fit")
    count = np.arange(inside.size)
    period = (inside[-1] - inside[0]) / (inside.size - 1)
    deviation = inside - inside[0] - count * period
    time = inside - start
    span = stop - start
    columns = [np.ones(inside.size), time / span, (time / span) ** 2]
    for order in range(1, harmonics + 1):
        angle = 2 * math.pi * order * frequency * time
        columns += [np.cos(angle), np.sin(angle)]
    coefficients, *_ = np.linalg.lstsq(np.column_stack(columns), deviation, rcond=None)
    phase = 2 * math.pi * np.arange(points) / points
    tones = sum(coefficients[1 + 2 * order] * np.cos(order * phase) + coefficients[2 + 2 * order] * np.sin(order * phase)
                for order in range(1, harmonics + 1))
    return float(np.ptp(tones))

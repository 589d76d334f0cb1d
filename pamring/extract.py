"""Extraction of the loop model's parameters from block simulations."""

import math

import numpy as np

from .measure import _increasing, _scalar, _series

MISFIT = 0.25

# nodes of the lock curve between the lock and its nearer side run
LOCK_NODES = 10


def white_flicker(frequency, density, low, high, bound_to=None):
    """White level and flicker corner of a noise density S(f) = white * (1 + corner / f).

    The fit runs over [low, high] and weighs every point by its own level, so each decade counts
    alike. Returns (white, corner_hz) in the density's unit and Hz. A corner that the fit puts below
    the band is reported as 0. A density that strays from the fit by more than MISFIT anywhere in
    the band, or needs a negative flicker part, is rejected. With bound_to, the density from high up to
    bound_to may fall below the fit but must not rise above it by more than MISFIT, so the fit bounds
    the density from above over the whole of [low, bound_to].
    """
    frequency = _increasing("frequency", _series("frequency", frequency, 2))
    density = _series("density", density, 2)
    if density.size != frequency.size:
        raise ValueError(f"density has {density.size} points but frequency has {frequency.size}")
    low, high = _scalar("low", low), _scalar("high", high)
    inside = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    if np.count_nonzero(inside) < 4:
        raise ValueError(f"only {np.count_nonzero(inside)} points between {low:g} and {high:g} Hz, at least 4 needed")
    f, s = frequency[inside], density[inside]
    if np.any(s <= 0):
        raise ValueError("density must be positive inside the band")

    rows = np.column_stack([1 / s, 1 / (f * s)])
    (white, flicker), *_ = np.linalg.lstsq(rows, np.ones_like(s), rcond=None)
    if white <= 0:
        raise ValueError(f"no white floor in the band (fitted level {white:.3g})")
    corner = flicker / white
    misfit = np.max(np.abs((white + flicker / f) / s - 1))
    if misfit > MISFIT:
        raise ValueError(f"the density is no white floor with a 1/f part (a point is {misfit:.0%} off the fit)")
    if bound_to is not None:
        bound_to = _scalar("bound_to", bound_to)
        if not bound_to > high:
            raise ValueError(f"bound_to ({bound_to:g} Hz) must lie above the band's top ({high:g} Hz)")
        above = (frequency > high * (1 + 1e-9)) & (frequency <= bound_to * (1 + 1e-9))
        if not np.any(above):
            raise ValueError(f"no point between {high:g} and {bound_to:g} Hz to bound")
        f_above = frequency[above]
        excess = np.max(density[above] / (white + flicker / f_above) - 1)
        if excess > MISFIT:
            raise ValueError(f"the density rises {excess:.0%} above the fit between {high:g} and {bound_to:g} Hz")
    if corner < 0:
        if -corner > low:
            raise ValueError(f"the density rises with frequency (fitted corner {corner:.3g} Hz)")
        corner = 0.0
    return float(white), float(corner)


def line(x, y):
    """Least-squares gain and offset of y = gain * x + offset."""
    x = _series("x", x, 2)
    y = _series("y", y, 2)
    if x.size != y.size:
        raise ValueError(f"y has {y.size} points but x has {x.size}")
    if np.ptp(x) == 0:
        raise ValueError("x does not vary")
    gain, offset = np.polyfit(x, y, 1)
    return float(gain), float(offset)


def corner_frequency(frequency, magnitude, drop=1 / math.sqrt(2)):
    """First frequency where magnitude falls below `drop` times its value at the lowest frequency,
    interpolated in log frequency and log magnitude. Fails if it never falls that far."""
    frequency = _increasing("frequency", _series("frequency", frequency, 2))
    magnitude = _series("magnitude", magnitude, 2)
    if magnitude.size != frequency.size:
        raise ValueError(f"magnitude has {magnitude.size} points but frequency has {frequency.size}")
    if np.any(magnitude <= 0) or np.any(frequency <= 0):
        raise ValueError("frequency and magnitude must be positive")
    level = magnitude[0] * _scalar("drop", drop)
    below = np.flatnonzero(magnitude < level)
    if below.size == 0:
        raise ValueError(f"the magnitude never falls to {drop:.3g} of its low-frequency value")
    index = below[0]
    if index == 0:
        raise ValueError("the magnitude starts below its own reference")
    x = np.log(frequency[index - 1:index + 1])
    y = np.log(magnitude[index - 1:index + 1])
    return float(np.exp(x[0] + (math.log(level) - y[0]) * (x[1] - x[0]) / (y[1] - y[0])))


def loop_margin(frequency, real, imaginary):
    """Unity-gain frequency (Hz) and phase margin (deg) of a negative-feedback loop gain T(f).

    T is the returned signal over the injected one with its sign taken out, so it starts near 0 deg, and the
    margin is 180 deg plus its phase where |T| first falls through 1, both interpolated in log frequency.
    The phase is unwrapped from the lowest frequency. A loop whose gain there is below 1 or not near 0 deg
    (positive feedback) is refused.
    """
    frequency = _increasing("frequency", _series("frequency", frequency, 2))
    real = _series("real", real, 2)
    imaginary = _series("imaginary", imaginary, 2)
    if real.size != frequency.size or imaginary.size != frequency.size:
        raise ValueError(f"real has {real.size} and imaginary {imaginary.size} points but frequency has {frequency.size}")
    if frequency[0] <= 0:
        raise ValueError("frequency must be positive")
    loop = real + 1j * imaginary
    magnitude = np.abs(loop)
    if np.any(magnitude == 0):
        raise ValueError("the loop gain is zero at some frequency")
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if magnitude[0] <= 1:
        raise ValueError(f"the loop gain is {magnitude[0]:.3g} at the lowest frequency, not above 1")
    if abs(phase[0]) > 45:
        raise ValueError(f"the loop gain starts at {phase[0]:.1f} deg, which is no negative feedback")
    below = np.flatnonzero(magnitude < 1)
    if below.size == 0:
        raise ValueError("the loop gain never falls to 1")
    index = below[0]
    x = np.log(frequency[index - 1:index + 1])
    y = np.log(magnitude[index - 1:index + 1])
    share = -y[0] / (y[1] - y[0])
    unity = math.exp(x[0] + share * (x[1] - x[0]))
    margin = 180.0 + phase[index - 1] + share * (phase[index] - phase[index - 1])
    return float(unity), float(margin)


def chain_delay(output_edges, stages):
    """Delay of every output edge back to the edge that started it, through a chain of stages.

    stages lists the edge times of each stage's input, from the output back to the first input
    (for example the buffer input, then the divider outputs, then the clock's rising edges). Walking
    back, each step takes the latest edge of the next stage before the current one, so every stage's
    delay must stay below the spacing of its input's edges. Returns an array of (edges, stages)
    step delays; their row sums are the chain delays.
    """
    output_edges = _increasing("output_edges", _series("output_edges", output_edges, 1))
    if not stages:
        raise ValueError("no stages given")
    stages = [_increasing(f"stage {index}", _series(f"stage {index}", edges, 1)) for index, edges in enumerate(stages)]
    steps = np.zeros((output_edges.size, len(stages)))
    for row, edge in enumerate(output_edges):
        current = edge
        for column, edges in enumerate(stages):
            index = np.searchsorted(edges, current) - 1
            if index < 0:
                raise ValueError(f"stage {column} has no edge before {current!r}")
            steps[row, column] = current - edges[index]
            current = edges[index]
    return steps


def overlaps(time, first, second, level):
    """Widths of the intervals where both waves are above level, one per interval."""
    time = _increasing("time", _series("time", time, 2))
    first = _series("first", first, 2)
    second = _series("second", second, 2)
    if not first.size == second.size == time.size:
        raise ValueError("time and both waves must have the same length")
    level = _scalar("level", level)
    lower = np.minimum(first, second)
    starts = _crossings(time, lower, level, True)
    ends = _crossings(time, lower, level, False)
    widths = []
    for start in starts:
        later = ends[ends > start]
        if later.size:
            widths.append(later[0] - start)
    return np.array(widths)


def peak_level(time, wave, spans):
    """Highest value of a wave inside any of the (start, stop) spans, each of which must lie within the
    wave and hold at least two samples."""
    time = _increasing("time", _series("time", time, 2))
    wave = _series("wave", wave, 2)
    if wave.size != time.size:
        raise ValueError(f"wave has {wave.size} points but time has {time.size}")
    if len(spans) == 0:
        raise ValueError("no spans to search")
    peaks = []
    for start, stop in spans:
        start, stop = _scalar("start", start), _scalar("stop", stop)
        if not time[0] <= start < stop <= time[-1]:
            raise ValueError(f"span {start:.4g} to {stop:.4g} s is empty or outside the wave")
        inside = (time >= start) & (time <= stop)
        if np.count_nonzero(inside) < 2:
            raise ValueError(f"span {start:.4g} to {stop:.4g} s holds fewer than two samples")
        peaks.append(np.max(wave[inside]))
    return float(max(peaks))


def _crossings(time, wave, level, rising):
    above = wave > level
    index = np.flatnonzero(~above[:-1] & above[1:]) if rising else np.flatnonzero(above[:-1] & ~above[1:])
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def threshold(offsets, flags):
    """Offset at which a flag turns on, from tests at several offsets of one sign.

    Returns (last_clear, first_set): the largest offset that left the flag clear and the smallest that
    set it. Every smaller offset must be clear and every larger one set, or the result is refused.
    """
    offsets = _series("offsets", offsets, 2)
    flags = np.asarray(flags, dtype=bool)
    if flags.shape != offsets.shape:
        raise ValueError("offsets and flags must have the same length")
    order = np.argsort(offsets)
    offsets, flags = offsets[order], flags[order]
    if not flags.any():
        raise ValueError(f"the flag never set up to an offset of {offsets[-1]:.4g}")
    if flags.all():
        raise ValueError(f"the flag was already set at an offset of {offsets[0]:.4g}")
    first = int(np.argmax(flags))
    if not flags[first:].all():
        raise ValueError("the flag is not monotonic in the offset")
    return float(offsets[first - 1]), float(offsets[first])


def kick_shifts(reference_edges, kicked_edges, kick_times, settle):
    """Edge delay added by each kick (s, positive when the kicked run's edges come later).

    The kicked edges are paired with the nearest reference edges. The displacement is averaged over
    the edges between two kicks, leaving out those within `settle` after a kick, and each kick's shift
    is the step of that average across it.
    """
    reference_edges = _increasing("reference_edges", _series("reference_edges", reference_edges, 2))
    kicked_edges = _increasing("kicked_edges", _series("kicked_edges", kicked_edges, 2))
    kick_times = _increasing("kick_times", _series("kick_times", kick_times, 1))
    settle = _scalar("settle", settle)
    spacing = np.median(np.diff(reference_edges))

    nearest = np.clip(np.searchsorted(reference_edges, kicked_edges), 1, reference_edges.size - 1)
    left, right = reference_edges[nearest - 1], reference_edges[nearest]
    paired = np.where(kicked_edges - left < right - kicked_edges, left, right)
    displacement = kicked_edges - paired
    if np.any(np.abs(displacement) > spacing / 2):
        raise ValueError("kicked edges moved by more than half an edge spacing, so they do not pair")

    bounds = np.concatenate(([-np.inf], kick_times, [np.inf]))
    means = []
    for index in range(bounds.size - 1):
        begin = bounds[index] + settle if index else -np.inf
        inside = (kicked_edges > begin) & (kicked_edges < bounds[index + 1])
        if not inside.any():
            raise ValueError(f"no settled edge between kicks {index - 1} and {index}")
        means.append(displacement[inside].mean())
    return np.diff(means)


def kick_phases(rising_edges, kick_times, period):
    """Phase of each kick in cycles (0 to 1) after the latest rising edge before it."""
    rising_edges = _increasing("rising_edges", _series("rising_edges", rising_edges, 1))
    kick_times = _series("kick_times", kick_times, 1)
    period = _scalar("period", period)
    index = np.searchsorted(rising_edges, kick_times) - 1
    if np.any(index < 0):
        raise ValueError("a kick comes before the first rising edge")
    return np.mod((kick_times - rising_edges[index]) / period, 1.0)


def _periodic_samples(phases, values):
    """Phases (cycles, in [0, 1)) and the values of a periodic function there, three or more of each."""
    phases = _series("phases", phases, 3)
    values = _series("values", values, 3)
    if phases.size != values.size:
        raise ValueError(f"values has {values.size} points but phases has {phases.size}")
    if np.any((phases < 0) | (phases >= 1)):
        raise ValueError("phases must lie in [0, 1)")
    return phases, values


def periodic_rms_dc(phases, values, largest_gap=0.2):
    """rms and mean of a periodic function of phase (cycles) sampled at uneven points, by trapezoids
    around the circle. The samples must leave no gap wider than largest_gap cycles."""
    phases, values = _periodic_samples(phases, values)
    order = np.argsort(phases)
    x = np.concatenate((phases[order], [phases[order][0] + 1]))
    y = np.concatenate((values[order], [values[order][0]]))
    if np.max(np.diff(x)) > largest_gap:
        raise ValueError(f"the samples leave a gap of {np.max(np.diff(x)):.3g} cycles")
    mean = np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(x))
    square = np.sum(0.5 * (y[1:] ** 2 + y[:-1] ** 2) * np.diff(x))
    return float(math.sqrt(square)), float(mean)


# the node's spectrum and the sum of its sources' own may differ by this much
SOURCE_SUM = 0.01


def split_node_noise(frequency, total, sources, flicker_parts, low, high, harmonics=()):
    """One bias point's node noise, shared out among its independent sources.

    total is the node's density (A^2/Hz) and sources holds each source's own density on the same
    frequencies, one row a source; flicker_parts is the 1/f generator's part of each row. The node's
    white level and flicker corner come from white_flicker over [low, high]. The flicker is shared in
    proportion to the sources' 1/f parts at low and the white level in proportion to their other parts
    at high, so the shares add up to the node's fit. Each source's density at the frequencies in
    harmonics is taken from its own spectrum, scaled as its white share. Returns (white, corner,
    source_white, source_flicker, source_harmonics), the last of shape (sources, len(harmonics)).
    The sources must add up to the node's density within SOURCE_SUM at every frequency.
    """
    frequency = _increasing("frequency", _series("frequency", frequency, 4))
    total = _series("total", total, 4)
    try:
        sources = np.asarray(sources, dtype=float)
        flicker_parts = np.asarray(flicker_parts, dtype=float)
        harmonics = np.asarray(harmonics, dtype=float).reshape(-1)
    except (TypeError, ValueError) as error:
        raise ValueError(f"sources: not a numeric array ({error})") from error
    shape = (sources.shape[0] if sources.ndim == 2 else 0, frequency.size)
    if total.size != frequency.size or sources.ndim != 2 or sources.shape != shape or shape[0] < 1:
        raise ValueError(f"total and every source need {frequency.size} points, got {total.size} and {sources.shape}")
    if flicker_parts.shape != sources.shape:
        raise ValueError(f"flicker_parts has shape {flicker_parts.shape}, sources {sources.shape}")
    for name, array in (("sources", sources), ("flicker_parts", flicker_parts), ("harmonics", harmonics)):
        if not np.all(np.isfinite(array)) or np.any(array < 0):
            raise ValueError(f"{name}: values must be finite and not negative")
    if np.any(flicker_parts > sources * (1 + 1e-9)):
        raise ValueError("a source's 1/f part exceeds its own density")
    mismatch = np.max(np.abs(sources.sum(axis=0) / total - 1))
    if mismatch > SOURCE_SUM:
        raise ValueError(f"the sources add up to the node's density only within {mismatch:.1%}, so one is missing")
    if np.any(harmonics <= high) or np.any(harmonics > frequency[-1] * (1 + 1e-9)):
        raise ValueError(f"harmonics must lie above {high:g} Hz and within the spectrum, got {harmonics}")

    white, corner = white_flicker(frequency, total, low, high)
    log_frequency = np.log(frequency)

    def at(rows, hertz):
        return np.array([np.interp(math.log(hertz), log_frequency, row) for row in rows])

    flicker_low = at(flicker_parts, low) * low
    if white * corner > 0 and not np.sum(flicker_low) > 0:
        raise ValueError("the node has a flicker corner but no source has a 1/f part")
    share = flicker_low / np.sum(flicker_low) if np.sum(flicker_low) > 0 else np.zeros(len(sources))
    source_flicker = white * corner * share

    # a source's 1/f part is left out of its white and its harmonics
    thermal = sources - flicker_parts
    thermal_high = at(thermal, high)
    if not np.sum(thermal_high) > 0:
        raise ValueError(f"no source has white noise at {high:g} Hz")
    scale = white / np.sum(thermal_high)
    source_white = thermal_high * scale
    source_harmonics = np.column_stack([at(thermal, hertz) * scale for hertz in harmonics]) if harmonics.size \
        else np.zeros((len(sources), 0))
    return white, corner, source_white, source_flicker, source_harmonics


def harmonic_power(phases, values, count, largest_gap=0.2):
    """Power of the Fourier components 0 to count of a periodic function of phase (cycles), single-sided.

    Entry 0 is the mean squared and entry n is 2 |c_n|^2, so for a function that holds no higher
    harmonic the entries add up to its mean square. The integrals are trapezoids around the circle, as
    in periodic_rms_dc, over samples that must leave no gap wider than largest_gap cycles.
    """
    phases, values = _periodic_samples(phases, values)
    if isinstance(count, bool) or not isinstance(count, (int, np.integer)) or count < 0:
        raise ValueError(f"count must be a non-negative integer, got {count!r}")
    order = np.argsort(phases)
    x = np.concatenate((phases[order], [phases[order][0] + 1]))
    y = np.concatenate((values[order], [values[order][0]]))
    if np.max(np.diff(x)) > largest_gap:
        raise ValueError(f"the samples leave a gap of {np.max(np.diff(x)):.3g} cycles")
    power = np.zeros(count + 1)
    for harmonic in range(count + 1):
        product = y * np.exp(-2j * math.pi * harmonic * x)
        component = np.sum(0.5 * (product[1:] + product[:-1]) * np.diff(x))
        power[harmonic] = abs(component) ** 2 * (2 if harmonic else 1)
    return power


def _sources(name, values, phases):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name}: not a numeric array ({error})") from error
    if array.ndim == 1:
        array = array[None, :]
    if array.ndim != 2 or array.shape[1] != phases:
        raise ValueError(f"{name}: expected {phases} values a source, got shape {np.shape(values)}")
    if array.shape[0] < 1 or not np.all(np.isfinite(array)):
        raise ValueError(f"{name}: no sources or a non-finite value")
    if np.any(array < 0):
        raise ValueError(f"{name}: noise levels must not be negative")
    return array


def ring_phase_noise(isf_phases, per_charge, noise_phases, white, flicker, nodes=3, harmonics=None):
    """Phase noise coefficients of a ring from its impulse sensitivity and cyclostationary node noise.

    per_charge is the phase shift per unit charge injected into one node, Gamma(phase) / qmax in the
    terms of "A General Theory of Phase Noise in Electrical Oscillators" (Hajimiri and Lee), in rad/C.
    The node's short-circuit current noise comes from independent sources (the devices), each given
    at noise_phases as a white level (A^2/Hz) and a flicker level (A^2, the density times f), single-
    sided. white and flicker take one row a source, or one row for the node as a whole. A source
    modulated by the cycle is carried as its own effective sensitivity g = per_charge * sqrt(level),
    the paper's Gamma * alpha. With every node alike and independent, the phase's own density is

        S_phi(f) = ring_white / f^2 + ring_flicker / f^3    (rad^2/Hz, single-sided)

        ring_flicker = nodes * sum over sources of mean(g_flicker)^2 / (2 pi)^2
        ring_white   = nodes * sum over sources and n of P_n(g_n) / (2 pi)^2

    where P_n is the power of the n-th Fourier component (harmonic_power) and g_n the source's
    effective sensitivity at the density that it has near n f0. harmonics holds each source's density
    at f0, 2 f0 and so on (shape white + (count,)), and the harmonics above those given are taken at
    the white level. Without harmonics, or with a flat density, ring_white is
    nodes * mean(per_charge^2 * total white) / (2 pi)^2, the paper's
    L = Gamma_rms^2 / qmax^2 * (i_n^2/df) / (2 dw^2). Flicker reaches the phase only through the mean of
    g (the paper's c0 term), so each source must keep its own: a stage's nmos and pmos act on opposite
    edges, where per_charge has opposite signs, and one source for both would cancel. The single-sideband
    phase noise is L(f) = S_phi(f) / 2.
    """
    isf_phases = _series("isf_phases", isf_phases, 3)
    per_charge = _series("per_charge", per_charge, 3)
    noise_phases = _series("noise_phases", noise_phases, 2)
    if per_charge.size != isf_phases.size:
        raise ValueError(f"per_charge has {per_charge.size} points but isf_phases has {isf_phases.size}")
    white = _sources("white", white, noise_phases.size)
    flicker = _sources("flicker", flicker, noise_phases.size)
    if white.shape != flicker.shape:
        raise ValueError(f"white has {white.shape[0]} sources but flicker has {flicker.shape[0]}")
    if isinstance(nodes, bool) or not isinstance(nodes, (int, np.integer)) or nodes < 1:
        raise ValueError(f"nodes must be a positive integer, got {nodes!r}")

    def here(levels):
        return np.interp(isf_phases, noise_phases, levels, period=1.0)

    # white at the offset itself, then what each harmonic's own density adds
    total_rms, _ = periodic_rms_dc(isf_phases, per_charge * np.sqrt(here(white.sum(axis=0))))
    white_sum = total_rms ** 2
    if harmonics is not None:
        harmonics = np.asarray(harmonics, dtype=float)
        if harmonics.ndim != 3 or harmonics.shape[:2] != white.shape or harmonics.shape[2] < 1:
            raise ValueError(f"harmonics: expected shape {white.shape} plus a count, got {harmonics.shape}")
        if not np.all(np.isfinite(harmonics)) or np.any(harmonics < 0):
            raise ValueError("harmonics: noise levels must be finite and not negative")
        count = harmonics.shape[2]
        for source in range(white.shape[0]):
            flat = harmonic_power(isf_phases, per_charge * np.sqrt(here(white[source])), count)
            for harmonic in range(1, count + 1):
                level = here(harmonics[source, :, harmonic - 1])
                sampled = harmonic_power(isf_phases, per_charge * np.sqrt(level), count)
                white_sum += sampled[harmonic] - flat[harmonic]

    flicker_sum = 0.0
    for levels in flicker:
        _, dc = periodic_rms_dc(isf_phases, per_charge * np.sqrt(here(levels)))
        flicker_sum += dc ** 2
    scale = nodes / (2 * math.pi) ** 2
    return float(scale * white_sum), float(scale * flicker_sum)


def lock_gain(lock, sides):
    """Slope (Hz/V) at the lock run of the parabola through it and one run either side of it, and the
    parabola's second derivative (Hz/V^2).

    lock is a (vring, frequency) pair and sides holds two more, in either order. The frequency must rise
    through the three.
    """
    lock = _pair("lock", lock)
    sides = [_pair(f"side {index}", side) for index, side in enumerate(_runs("sides", sides, 2))]
    below, above = sorted(sides, key=lambda side: side[0])
    if not below[0] < lock[0] < above[0]:
        raise ValueError(f"the side runs at {below[0]:.5f} and {above[0]:.5f} V do not lie either side of the lock "
                         f"at {lock[0]:.5f} V")
    if not below[1] < lock[1] < above[1]:
        raise ValueError("the frequency does not rise through the lock and its side runs")
    left, right = lock[0] - below[0], above[0] - lock[0]
    lower = (lock[1] - below[1]) / left
    upper = (above[1] - lock[1]) / right
    return float((left * upper + right * lower) / (left + right)), float(2 * (upper - lower) / (left + right))


def lock_curve(lock, sides, others=(), nodes=LOCK_NODES):
    """One band's tuning about its lock point as (vring, frequency) arrays: the parabola of lock_gain sampled
    from one side run to the other, and the band's other runs that lie farther from the lock than twice the
    farther side run.

    The lock is a node, and the nodes either side of it are `nodes` to the nearer side run, evenly spaced
    in both directions, so a piecewise-linear curve through them has the parabola's slope at the lock.
    Runs closer to the lock are left out because a chord a few mV long would carry their frequency error.
    """
    if isinstance(nodes, bool) or not isinstance(nodes, int) or nodes < 1:
        raise ValueError(f"nodes must be a positive integer, got {nodes!r}")
    sides = _runs("sides", sides, 2)
    gain, curvature = lock_gain(lock, sides)
    centre, hertz = _pair("lock", lock)
    below, above = sorted(tuple(_pair(f"side {index}", side)) for index, side in enumerate(sides))
    left, right = centre - below[0], above[0] - centre
    if min(gain - curvature * left, gain + curvature * right) <= 0:
        raise ValueError("the parabola through the lock and its side runs does not rise between them")

    # even steps out from the lock, the last one to each side run a little shorter or longer
    step = min(left, right) / nodes
    lower = np.arange(1, round(left / step)) * step
    upper = np.arange(1, round(right / step)) * step
    offsets = np.concatenate(([-left], -lower[::-1], [0.0], upper, [right]))
    frequency = hertz + gain * offsets + 0.5 * curvature * offsets ** 2
    frequency[0], frequency[-1] = below[1], above[1]
    curve = list(zip(centre + offsets, frequency))

    clear = 2 * max(left, right)
    for index, run in enumerate(_runs("others", others)):
        volts, run_hertz = _pair(f"run {index}", run)
        if abs(volts - centre) > clear:
            curve.append((volts, run_hertz))
    curve.sort()
    volts, frequency = (np.array(column) for column in zip(*curve))
    if np.any(np.diff(volts) <= 0) or np.any(np.diff(frequency) <= 0):
        raise ValueError("the band's frequency does not rise with vring over its runs")
    return volts, frequency


def _pair(name, values):
    pair = _series(name, values, 2)
    if pair.size != 2:
        raise ValueError(f"{name}: expected a (vring, frequency) pair, got {pair.size} values")
    return pair


def _runs(name, runs, count=None):
    try:
        runs = list(runs)
    except TypeError:
        raise ValueError(f"{name}: not a list of runs ({runs!r})") from None
    if count is not None and len(runs) != count:
        raise ValueError(f"{name}: {len(runs)} runs, {count} needed")
    return runs


FILTER_POINTS = 8
FILTER_PASSES = 50
FILTER_MISFIT = 0.05

# phase of the impedance at the lowest frequency, against the -90 degrees of a capacitor
CAPACITIVE_DEG = 30


def filter_network(frequency, impedance):
    """R, C1 and C2 of R in series with C1, shunted by C2, fitted to a measured impedance Z(f).

    Z(s) = (1 + s R C1) / (s (C1 + C2 + s R C1 C2)), so with tau = R C1 the admittance obeys
    Y (1 + s tau) = s (C1 + C2) + s^2 tau C2, which is linear in tau, C1 + C2 and tau C2. Each pass
    weighs these equations by 1 / |Y (1 + s tau)| with the previous pass's tau (Sanathanan and Koerner),
    so the fit settles on the relative error of Y and every decade counts alike. Returns (r, c1, c2) in
    ohm and farad and the largest relative error of the fitted impedance. The lowest frequency must see
    a capacitor, and a misfit above FILTER_MISFIT anywhere is refused.
    """
    frequency = _increasing("frequency", _series("frequency", frequency, FILTER_POINTS))
    if frequency[0] <= 0:
        raise ValueError("frequency must be positive")
    try:
        impedance = np.asarray(impedance, dtype=complex)
    except (TypeError, ValueError) as error:
        raise ValueError(f"impedance: not a numeric array ({error})") from error
    if impedance.shape != frequency.shape:
        raise ValueError(f"impedance has shape {impedance.shape} but frequency has {frequency.size} points")
    if not np.all(np.isfinite(impedance)) or np.any(impedance == 0):
        raise ValueError("impedance must be finite and nonzero")
    phase = math.degrees(np.angle(impedance[0]))
    if abs(phase + 90) > CAPACITIVE_DEG:
        raise ValueError(f"the impedance at {frequency[0]:.3g} Hz is not capacitive (phase {phase:.1f} degrees)")

    s = 2j * math.pi * frequency
    admittance = 1 / impedance
    columns = np.column_stack([s * admittance, -s, -s ** 2])
    tau = 0.0
    for _ in range(FILTER_PASSES):
        weight = 1 / np.abs(admittance * (1 + s * tau))
        rows = columns * weight[:, None]
        rows = np.vstack([rows.real, rows.imag])
        right = -admittance * weight
        right = np.concatenate([right.real, right.imag])
        scale = np.linalg.norm(rows, axis=0)
        solution, *_ = np.linalg.lstsq(rows / scale, right, rcond=None)
        previous, (tau, total, product) = tau, solution / scale
        if abs(tau - previous) <= 1e-12 * abs(tau):
            break

    if tau <= 0 or product <= 0:
        raise ValueError(f"the fit gives no positive time constant (tau {tau:.3g} s, tau C2 {product:.3g} s F)")
    c2 = product / tau
    c1 = total - c2
    if c1 <= 0:
        raise ValueError(f"the fit gives no positive C1 (C1 + C2 {total:.3g} F, C2 {c2:.3g} F)")
    r = tau / c1
    fitted = (1 + s * r * c1) / (s * (c1 + c2 + s * r * c1 * c2))
    misfit = float(np.max(np.abs(fitted / impedance - 1)))
    if misfit > FILTER_MISFIT:
        raise ValueError(f"the impedance is no R and C1 shunted by C2 (a point is {misfit:.1%} off the fit)")
    return float(r), float(c1), float(c2), misfit

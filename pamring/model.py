"""Edge-by-edge model of the 6.4 GHz loop, with its loop figures.

Phase error is the feedback edge time minus the reference edge time at the PFD, positive when the
feedback lags. An up pulse raises vctrl, and a higher vring runs the ring faster.

Phase noise is held as the single-sided spectral density of output phase S(f) in rad^2/Hz. In dBc/Hz
it reads L(f) = 10*log10(S(f)/2).
"""

import bisect
import json
import math
from dataclasses import asdict, dataclass, field, fields, replace

import numpy as np

BOLTZMANN = 1.380649e-23
JITTER_BAND_HZ = (10e3, 100e6)
SOURCES = ("ring", "resistor", "charge_pump", "regulator", "divider", "reference")

# gauss-legendre nodes and weights on [0, 1]
_NODES = 0.5 + 0.5 * np.array([-math.sqrt(0.6), 0.0, math.sqrt(0.6)])
_WEIGHTS = 0.5 * np.array([5.0, 8.0, 5.0]) / 9.0

# [6/6] pade coefficients
_PADE = [1.0, 0.5, 5.0 / 44.0, 1.0 / 66.0, 1.0 / 792.0, 1.0 / 15840.0, 1.0 / 665280.0]


def expm(matrix):
    """Matrix exponential by scaling and squaring of a [6/6] Pade approximant."""
    a = np.array(matrix, dtype=float)
    if a.ndim != 2 or a.shape[0] != a.shape[1]:
        raise ValueError(f"expm needs a square matrix, got shape {a.shape}")
    if not np.all(np.isfinite(a)):
        raise ValueError("expm: non-finite entry")

    norm = float(np.max(np.sum(np.abs(a), axis=0))) if a.size else 0.0
    squarings = max(0, math.ceil(math.log2(norm / 0.5))) if norm > 0.5 else 0
    a /= 2.0 ** squarings

    identity = np.eye(a.shape[0])
    a2 = a @ a
    a4 = a2 @ a2
    a6 = a4 @ a2
    odd = a @ (_PADE[1] * identity + _PADE[3] * a2 + _PADE[5] * a4)
    even = _PADE[0] * identity + _PADE[2] * a2 + _PADE[4] * a4 + _PADE[6] * a6
    result = np.linalg.solve(even - odd, even + odd)
    for _ in range(squarings):
        result = result @ result
    return result


def _number(name, value, low=None, strict=False):
    if isinstance(value, bool):
        raise ValueError(f"{name}: not a number ({value!r})")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name}: not a number ({value!r})") from None
    if not math.isfinite(number):
        raise ValueError(f"{name}: not finite ({value!r})")
    if low is not None and (number < low or (strict and number == low)):
        relation = "above" if strict else "at least"
        raise ValueError(f"{name}: must be {relation} {low}, got {number!r}")
    return number


def _integer(name, value, low=None, high=None):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
        if isinstance(value, float) and value.is_integer():
            value = int(value)
        else:
            raise ValueError(f"{name}: not an integer ({value!r})")
    value = int(value)
    if (low is not None and value < low) or (high is not None and value > high):
        raise ValueError(f"{name}: {value} lies outside {low}..{high}")
    return value


class Tuning:
    """Output frequency f_out(band, vring) from free runs, piecewise linear in vring for each band.

    Outside a band's points the end segments are extended. The gain at a point shared by two segments is
    the mean of their slopes.
    """

    def __init__(self, points):
        try:
            rows = list(points)
        except TypeError:
            raise ValueError(f"tuning points: not a list ({points!r})") from None
        curves = {}
        for index, row in enumerate(rows):
            try:
                band, vring, frequency = row
            except (TypeError, ValueError):
                raise ValueError(f"tuning point {index}: expected (band, vring, f_hz), got {row!r}") from None
            band = _integer(f"tuning point {index} band", band, 0, 15)
            vring = _number(f"tuning point {index} vring", vring)
            frequency = _number(f"tuning point {index} frequency", frequency, 0.0, strict=True)
            curves.setdefault(band, []).append((vring, frequency))
        if not curves:
            raise ValueError("tuning: no points")

        self._curves = {}
        for band, pairs in curves.items():
            pairs.sort()
            volts = np.array([pair[0] for pair in pairs])
            hertz = np.array([pair[1] for pair in pairs])
            if volts.size < 2:
                raise ValueError(f"tuning band {band}: one point, at least 2 needed")
            if np.any(np.diff(volts) <= 0):
                raise ValueError(f"tuning band {band}: repeated vring")
            slopes = np.diff(hertz) / np.diff(volts)
            linear = bool(np.all(np.abs(slopes - slopes[0]) <= 1e-9 * np.max(np.abs(slopes))))
            self._curves[band] = (volts, hertz, slopes, linear)

    @property
    def bands(self):
        return tuple(sorted(self._curves))

    def points(self):
        return [[band, float(v), float(f)] for band in self.bands for v, f in zip(*self._curves[band][:2])]

    def _curve(self, band):
        try:
            return self._curves[int(band)]
        except (KeyError, TypeError, ValueError):
            raise ValueError(f"tuning: no points for band {band!r}") from None

    def _segment(self, volts, vring):
        if np.ndim(vring) == 0:
            return min(max(bisect.bisect_right(volts, vring) - 1, 0), len(volts) - 2)
        return np.clip(np.searchsorted(volts, vring, side="right") - 1, 0, volts.size - 2)

    def frequency(self, band, vring):
        volts, hertz, slopes, _ = self._curve(band)
        index = self._segment(volts, vring)
        if np.ndim(vring) == 0:
            return float(hertz[index] + slopes[index] * (float(vring) - volts[index]))
        return hertz[index] + slopes[index] * (np.asarray(vring, dtype=float) - volts[index])

    def gain(self, band, vring):
        volts, _, slopes, _ = self._curve(band)
        vring = _number("vring", vring)
        index = int(self._segment(volts, vring))
        if 0 < index and vring == volts[index]:
            return float(0.5 * (slopes[index - 1] + slopes[index]))
        return float(slopes[index])

    def linear(self, band):
        return self._curve(band)[3]

    def __eq__(self, other):
        return isinstance(other, Tuning) and self.points() == other.points()

    def __hash__(self):
        return hash(tuple(map(tuple, self.points())))

    def __repr__(self):
        return f"Tuning({self.points()!r})"


@dataclass(frozen=True, kw_only=True)
class NoiseSources:
    """Noise of the loop's blocks, referred to where each enters.

    ring_white and ring_flicker give the free-running ring's output phase noise
    S(f) = ring_white/f^2 + ring_flicker/f^3 (rad^2/Hz). cp_white is the pump's noise current into
    vctrl averaged over the reference cycle (A^2/Hz), ldo_white the regulator's output noise at vring
    (V^2/Hz), each with a flicker corner. kvdd converts vring noise to output frequency (Hz/V) and is the
    tuning gain when left as None. divider_jitter_s is the white rms jitter of the two edges that the PFD
    compares, from the reference buffer, the divider chain and the PFD's own gates, and ref_floor_dbc the
    reference's flat floor at 400 MHz.
    """

    ring_white: float = 0.0
    ring_flicker: float = 0.0
    cp_white: float = 0.0
    cp_corner_hz: float = 0.0
    temp_k: float = 298.15
    ldo_white: float = 0.0
    ldo_corner_hz: float = 0.0
    kvdd: float = None
    divider_jitter_s: float = 0.0
    ref_floor_dbc: float = -150.0

    def __post_init__(self):
        for item in fields(self):
            value = getattr(self, item.name)
            if item.name == "kvdd" and value is None:
                continue
            low = None if item.name == "ref_floor_dbc" else 0.0
            number = _number(f"noise.{item.name}", value, low, strict=item.name == "temp_k")
            object.__setattr__(self, item.name, number)


@dataclass(frozen=True, kw_only=True)
class Parameters:
    """The loop at one corner. Passives are already scaled to the corner, currents are at the chosen code.

    icp_up and icp_dn are the pump currents at icp_code, and pump_codes holds (up, dn) at every code where
    they were measured. The divider's trim window holds at trim_n only.
    """

    f_ref: float = 400e6
    ratio: int = 16
    tuning: Tuning
    vmid: float
    icp_up: float
    icp_dn: float
    r: float
    c1: float
    c2: float
    ldo_gain: float = 1.0
    ldo_offset: float = 0.0
    ldo_pole_hz: float
    divider_delay_s: float
    pfd_overlap_s: float
    window_s: float
    trim_window: tuple
    trim_n: int = 8
    icp_code: int = 1
    pump_codes: tuple = None
    noise: NoiseSources = None
    preset_r: float = 700.0

    def __post_init__(self):
        positive = ("f_ref", "r", "c1", "c2", "ldo_gain", "ldo_pole_hz", "window_s", "preset_r")
        for name in positive:
            object.__setattr__(self, name, _number(name, getattr(self, name), 0.0, strict=True))
        for name in ("icp_up", "icp_dn", "divider_delay_s", "pfd_overlap_s"):
            object.__setattr__(self, name, _number(name, getattr(self, name), 0.0))
        for name in ("vmid", "ldo_offset"):
            object.__setattr__(self, name, _number(name, getattr(self, name)))
        object.__setattr__(self, "ratio", _integer("ratio", self.ratio, 1))
        if not isinstance(self.tuning, Tuning):
            raise ValueError(f"tuning: expected a Tuning, got {type(self.tuning).__name__}")
        if self.noise is not None and not isinstance(self.noise, NoiseSources):
            raise ValueError(f"noise: expected NoiseSources or None, got {type(self.noise).__name__}")
        try:
            low, high = self.trim_window
        except (TypeError, ValueError):
            raise ValueError(f"trim_window: expected (lo, hi), got {self.trim_window!r}") from None
        low, high = _integer("trim_window lo", low, 0, 15), _integer("trim_window hi", high, 0, 15)
        if low > high:
            raise ValueError(f"trim_window: lo {low} above hi {high}")
        object.__setattr__(self, "trim_window", (low, high))
        object.__setattr__(self, "trim_n", _integer("trim_n", self.trim_n, 0, 15))
        object.__setattr__(self, "icp_code", _integer("icp_code", self.icp_code, 0, 3))
        if self.pump_codes is not None:
            try:
                pairs = [tuple(pair) for pair in self.pump_codes]
            except TypeError:
                raise ValueError(f"pump_codes: expected four (up, dn) pairs, got {self.pump_codes!r}") from None
            if len(pairs) != 4 or any(len(pair) != 2 for pair in pairs):
                raise ValueError(f"pump_codes: expected four (up, dn) pairs, got {self.pump_codes!r}")
            pairs = tuple((_number(f"pump_codes[{code}] up", up, 0.0), _number(f"pump_codes[{code}] dn", dn, 0.0))
                          for code, (up, dn) in enumerate(pairs))
            if not all(math.isclose(a, b, rel_tol=1e-9) for a, b in zip(pairs[self.icp_code], (self.icp_up, self.icp_dn))):
                raise ValueError(f"pump_codes[{self.icp_code}] {pairs[self.icp_code]} is not (icp_up, icp_dn)")
            object.__setattr__(self, "pump_codes", pairs)

    def pump_current(self, code):
        """(up, dn) at an icp code."""
        code = _integer("icp", code, 0, 3)
        if code == self.icp_code:
            return self.icp_up, self.icp_dn
        if self.pump_codes is None:
            raise ValueError(f"no pump current was measured at icp code {code}")
        return self.pump_codes[code]

    def to_json(self, path):
        data = {item.name: getattr(self, item.name) for item in fields(self)}
        data["tuning"] = {"points": self.tuning.points()}
        data["trim_window"] = list(self.trim_window)
        data["pump_codes"] = None if self.pump_codes is None else [list(pair) for pair in self.pump_codes]
        data["noise"] = None if self.noise is None else asdict(self.noise)
        with open(path, "w") as handle:
            json.dump(data, handle, indent=1, allow_nan=False)
            handle.write("\n")

    @classmethod
    def from_json(cls, path):
        def refuse(constant):
            raise ValueError(f"{path}: non-finite value {constant}")

        try:
            with open(path) as handle:
                data = json.load(handle, parse_constant=refuse)
        except OSError as error:
            raise ValueError(f"{path}: cannot read ({error})") from None
        except json.JSONDecodeError as error:
            raise ValueError(f"{path}: not JSON ({error})") from None
        if not isinstance(data, dict):
            raise ValueError(f"{path}: expected an object of parameters")

        # every field is written, and a note is the only other key
        names = [item.name for item in fields(cls)]
        missing = [name for name in names if name not in data]
        unknown = [key for key in data if key not in names and key != "note"]
        if missing:
            raise ValueError(f"{path}: missing {', '.join(missing)}")
        if unknown:
            raise ValueError(f"{path}: unknown {', '.join(unknown)}")

        values = {name: data[name] for name in names}
        tuning = values["tuning"]
        if not isinstance(tuning, dict) or set(tuning) != {"points"}:
            raise ValueError(f"{path}: tuning must be an object holding points only")
        values["tuning"] = Tuning(tuning["points"])
        noise = values["noise"]
        if noise is not None:
            wanted = {item.name for item in fields(NoiseSources)}
            if not isinstance(noise, dict) or set(noise) != wanted:
                raise ValueError(f"{path}: noise must be null or an object with {', '.join(sorted(wanted))}")
            values["noise"] = NoiseSources(**noise)
        if not isinstance(values["trim_window"], list):
            raise ValueError(f"{path}: trim_window must be a list [lo, hi]")
        if values["pump_codes"] is not None and not isinstance(values["pump_codes"], list):
            raise ValueError(f"{path}: pump_codes must be null or a list of [up, dn] pairs")
        return cls(**values)


@dataclass(frozen=True)
class Cycle:
    """One reference period, centred on its reference edge.

    div_edges are the div_clk edges at the PFD inside the period, relative to the reference edge.
    phase_error_s is that of the edge nearest the reference edge (nan if there is none).
    """

    div_edges: tuple
    phase_error_s: float
    phase_bad: bool
    vctrl: float
    vring: float
    frequency_hz: float


class EdgeModel:
    """The loop advanced from edge to edge.

    The state is [vctrl, vc1, vring, integral of vring, 1]. Between events the pump current and the preset
    are constant, so the filter and regulator follow one linear system and are advanced exactly by its
    matrix exponential. The oscillator phase is the integral of f(band, vring): the linear part of the
    tuning comes exactly from the integral of vring, and what a curved tuning adds is taken by quadrature.

    The first reference edge comes half a reference period after the start, and phase_s places the first
    div_clk edge at the PFD against it.
    """

    def __init__(self, parameters, band, vctrl, vc1=None, phase_s=0.0):
        if not isinstance(parameters, Parameters):
            raise ValueError(f"expected Parameters, got {type(parameters).__name__}")
        self.p = parameters
        self.period = 1.0 / parameters.f_ref
        vctrl = _number("vctrl", vctrl)
        vc1 = vctrl if vc1 is None else _number("vc1", vc1)
        phase_s = _number("phase_s", phase_s)
        if abs(phase_s) >= 0.5 * self.period:
            raise ValueError(f"phase_s must lie within half a reference period, got {phase_s!r}")
        vring = parameters.ldo_gain * vctrl + parameters.ldo_offset
        self.state = np.array([vctrl, vc1, vring, 0.0, 1.0])
        self.time = 0.0
        self.last_reference = -0.5 * self.period
        self.band = band
        self.up = self.dn = False
        self.reset_at = None
        self.checks = []
        self.arrivals = []
        self._matrices = {}

        # divider count that puts the first div_clk edge at phase_s
        frequency = self._frequency(band, vring)
        if frequency <= 0:
            raise ValueError(f"the ring does not run at vring {vring:.4f} V in band {band}")
        delay = parameters.divider_delay_s
        divided = parameters.ratio / frequency
        crossing = 0.5 * self.period + phase_s - delay
        following = crossing % divided
        self.count = parameters.ratio - frequency * following
        earlier = following - divided
        while earlier + delay > 0:
            self.arrivals.append(earlier + delay)
            earlier -= divided
        self.arrivals.sort()

    @property
    def vctrl(self):
        return float(self.state[0])

    @property
    def vc1(self):
        return float(self.state[1])

    @property
    def vring(self):
        return float(self.state[2])

    def _frequency(self, band, vring):
        return np.maximum(self.p.tuning.frequency(band, vring), 0.0)

    def _matrix(self, current, preset):
        key = (current, preset)
        if key not in self._matrices:
            p = self.p
            pole = 2.0 * math.pi * p.ldo_pole_hz
            preset_g = 1.0 / p.preset_r if preset else 0.0
            m = np.zeros((5, 5))
            m[0, 0], m[0, 1], m[0, 4] = -1.0 / (p.r * p.c2), 1.0 / (p.r * p.c2), current / p.c2
            m[1, 0], m[1, 1], m[1, 4] = 1.0 / (p.r * p.c1), -(1.0 / p.r + preset_g) / p.c1, preset_g * p.vmid / p.c1
            m[2, 0], m[2, 2], m[2, 4] = pole * p.ldo_gain, -pole, pole * p.ldo_offset
            m[3, 2] = 1.0
            self._matrices[key] = m
        return self._matrices[key]

    def _propagate(self, matrix, duration):
        """State after duration, and the oscillator cycles run meanwhile."""
        start = self.state.copy()
        start[3] = 0.0
        end = expm(matrix * duration) @ start
        tuning = self.p.tuning

        # linear part of the tuning about the starting vring
        vring = start[2]
        f_start = float(tuning.frequency(self.band, vring))
        slope = tuning.gain(self.band, vring)
        cycles = f_start * duration + slope * (end[3] - vring * duration)

        # what a curved or stopped tuning adds
        straight = tuning.linear(self.band) and f_start > 0 and f_start + slope * (end[2] - vring) > 0
        if not straight:
            nodes = np.array([(expm(matrix * (node * duration)) @ start)[2] for node in _NODES])
            excess = self._frequency(self.band, nodes) - (f_start + slope * (nodes - vring))
            cycles += duration * float(np.dot(_WEIGHTS, excess))
        return end, cycles

    def _crossing(self, matrix, duration, needed):
        """Time within duration at which the oscillator has run `needed` cycles, and the state then."""
        low, high = 0.0, duration
        frequency = float(self._frequency(self.band, self.state[2]))
        time = min(max(needed / frequency, 0.0), duration) if frequency > 0 else 0.5 * duration
        for _ in range(60):
            end, cycles = self._propagate(matrix, time)
            miss = cycles - needed
            if abs(miss) <= 1e-13 * self.p.ratio or high - low <= 1e-22:
                return time, end
            if miss > 0:
                high = time
            else:
                low = time
            rate = float(self._frequency(self.band, end[2]))
            guess = time - miss / rate if rate > 0 else -1.0
            time = guess if low < guess < high else 0.5 * (low + high)
        return time, self._propagate(matrix, time)[0]

    def _advance(self, target, current, preset, dividing):
        """Advance to target, or to an earlier divider crossing, which queues a div_clk edge."""
        duration = target - self.time
        if duration <= 0:
            return
        matrix = self._matrix(current, preset)
        end, cycles = self._propagate(matrix, duration)
        needed = self.p.ratio - self.count
        if dividing and cycles >= needed:
            time, end = self._crossing(matrix, duration, needed)
            self.state = end
            self.time += time
            self.count = 0.0
            self.arrivals.append(self.time + self.p.divider_delay_s)
            self.arrivals.sort()
            return
        self.state = end
        self.time = target
        self.count += cycles
        if not dividing:
            self.count %= self.p.ratio

    def _edge(self, now, own, other):
        """A reference or feedback edge at the PFD: set its flip-flop, or start the reset if both are set."""
        if not getattr(self, other):
            self.checks.append(now + self.p.window_s)
        elif self.reset_at is None:
            self.reset_at = now + self.p.pfd_overlap_s
        setattr(self, own, True)

    def reference_cycle(self, band, trim_p, en_cp, preset, reference_shift_s=0.0, en_bias=True, en_ldo=True,
                        icp=None, trim_n=None):
        """Advance one reference period. reference_shift_s moves this reference edge and every later one.

        Without en_bias and en_ldo the oscillator and pump have no supply, so there are no edges and no pump
        current. icp picks the pump current of its code (icp_code when None). A trim_n other than the one
        that the trim window was measured at is taken as not dividing.
        """
        p = self.p
        p.tuning.gain(band, p.vmid)  # an unknown band fails before the state moves
        trim_p = _integer("trim_p", trim_p, 0, 15)
        trim_n = p.trim_n if trim_n is None else _integer("trim_n", trim_n, 0, 15)
        icp_up, icp_dn = p.pump_current(p.icp_code if icp is None else icp)
        shift = _number("reference_shift_s", reference_shift_s)
        reference = self.last_reference + self.period + shift
        if reference <= self.time:
            raise ValueError(f"reference_shift_s {shift!r} moves the reference edge before the present time")
        end = reference + 0.5 * self.period
        powered = bool(en_bias) and bool(en_ldo)
        dividing = powered and trim_n == p.trim_n and p.trim_window[0] <= trim_p <= p.trim_window[1]
        pumping = powered and bool(en_cp) and not preset
        self.band = band
        edges, bad, reference_done = [], False, False

        while True:
            events = [end] + self.arrivals + self.checks
            if not reference_done:
                events.append(reference)
            if self.reset_at is not None:
                events.append(self.reset_at)
            target = min(events)
            current = (icp_up * self.up - icp_dn * self.dn) if pumping else 0.0
            self._advance(target, current, bool(preset), dividing)
            if self.time < target:
                continue
            self.time = target

            # events in order: reset, window checks, reference, feedback
            if self.reset_at == target:
                self.up = self.dn = False
                self.reset_at = None
            if target in self.checks:
                bad |= self.up or self.dn
                self.checks = [check for check in self.checks if check != target]
            if not reference_done and reference == target:
                self._edge(target, "up", "dn")
                reference_done = True
            while self.arrivals and self.arrivals[0] == target:
                self.arrivals.pop(0)
                edges.append(target - reference)
                self._edge(target, "dn", "up")
            if target == end and reference_done:
                break

        self.last_reference = reference
        error = min(edges, key=abs) if edges else math.nan
        return Cycle(tuple(edges), error, bad, self.vctrl, self.vring, float(self._frequency(band, self.vring)))


# loop figures

def _middle_trim(p):
    return (p.trim_window[0] + p.trim_window[1]) // 2


def _operating_point(p, band, vctrl):
    vring = p.ldo_gain * _number("vctrl", vctrl) + p.ldo_offset
    frequency = float(p.tuning.frequency(band, vring))
    if frequency <= 0:
        raise ValueError(f"the ring does not run at vctrl {vctrl!r} in band {band}")
    gain = p.tuning.gain(band, vring)
    if gain <= 0:
        raise ValueError(f"the tuning of band {band} does not rise with vring at {vring:.4f} V")
    return vring, frequency, gain


def filter_impedance(p, s):
    """Pump current to vctrl, for R in series with C1, shunted by C2."""
    return (1.0 + s * p.r * p.c1) / (s * (p.c1 + p.c2 + s * p.r * p.c1 * p.c2))


def open_loop_gain(p, band, vctrl, frequency_hz):
    """Loop gain at the PFD, with the Tref/2 sampling delay, the regulator pole and the divider delay.

    The pump gain is the mean of the up and down currents.
    """
    _, _, gain = _operating_point(p, band, vctrl)
    s = 2j * math.pi * np.asarray(frequency_hz, dtype=float)
    current = 0.5 * (p.icp_up + p.icp_dn)
    regulator = p.ldo_gain / (1.0 + s / (2.0 * math.pi * p.ldo_pole_hz))
    delay = np.exp(-s * (0.5 / p.f_ref + p.divider_delay_s))
    return current * filter_impedance(p, s) * regulator * gain / (p.ratio * s) * delay


def phase_margin_deg(p, band, vctrl):
    """180 degrees plus the phase of the open-loop gain at its unity crossover."""
    low, high = math.log(1e3), math.log(0.5 * p.f_ref)

    def magnitude(log_frequency):
        return abs(complex(open_loop_gain(p, band, vctrl, math.exp(log_frequency))))

    if magnitude(low) < 1 or magnitude(high) > 1:
        raise ValueError("the open-loop gain does not cross unity between 1 kHz and half the reference")
    for _ in range(100):
        middle = 0.5 * (low + high)
        if magnitude(middle) > 1:
            low = middle
        else:
            high = middle

    # phase term by term, so that no branch of the angle is picked
    omega = 2.0 * math.pi * math.exp(0.5 * (low + high))
    zero = p.r * p.c1
    pole = p.r * p.c1 * p.c2 / (p.c1 + p.c2)
    lag = math.atan(omega * pole) + math.atan(omega / (2.0 * math.pi * p.ldo_pole_hz))
    lag += omega * (0.5 / p.f_ref + p.divider_delay_s)
    return math.degrees(math.atan(omega * zero) - lag)


def _phase_runs(p, band, vctrl, shifts):
    """Feedback edge times (against the unshifted reference grid) of the loop for a run of reference shifts."""
    trim = _middle_trim(p)
    model = EdgeModel(p, band, vctrl)
    edges = np.empty(len(shifts))
    offset = 0.0
    for index, shift in enumerate(shifts):
        offset += shift
        cycle = model.reference_cycle(band, trim, True, False, reference_shift_s=shift)
        if not math.isfinite(cycle.phase_error_s):
            raise ValueError(f"no feedback edge in reference cycle {index}: the loop slipped")
        edges[index] = offset + cycle.phase_error_s
    return edges


def closed_loop_response(p, band, vctrl, step_s=1e-12, cycles=1024):
    """Reference-to-output phase transfer measured on the edge model.

    The reference is set to the ring's own frequency at vctrl over the ratio, so the loop sits at vctrl.
    A run with a small reference step less a run without it gives the step response, whose difference
    is the impulse response. Returns a function of frequency (Hz) giving the complex transfer.
    """
    _, frequency, _ = _operating_point(p, band, vctrl)
    locked = replace(p, f_ref=frequency / p.ratio)
    step_s = _number("step_s", step_s, 0.0, strict=True)
    cycles = _integer("cycles", cycles, 16)
    quiet = _phase_runs(locked, band, vctrl, [0.0] * cycles)
    stepped = _phase_runs(locked, band, vctrl, [step_s] + [0.0] * (cycles - 1))
    impulse = np.diff(np.concatenate([[0.0], stepped - quiet])) / step_s
    index = np.arange(cycles)
    period = 1.0 / locked.f_ref

    def transfer(frequency_hz):
        frequency_hz = np.atleast_1d(np.asarray(frequency_hz, dtype=float))
        return np.exp(-2j * math.pi * np.outer(frequency_hz, index) * period) @ impulse

    return transfer


def bandwidth_hz(p, band, vctrl, step_s=1e-12, cycles=1024, transfer=None):
    """-3 dB frequency of the edge model's reference-to-output phase transfer, above any peaking. A transfer
    that closed_loop_response already gave for the same loop and cycles may be passed in."""
    transfer = transfer or closed_loop_response(p, band, vctrl, step_s, cycles)
    level = 1.0 / math.sqrt(2.0)
    grid = np.geomspace(p.f_ref / cycles, 0.5 * p.f_ref, 600)
    magnitude = np.abs(transfer(grid))
    below = np.flatnonzero(magnitude < level)
    if below.size == 0 or below[0] == 0:
        raise ValueError("the measured transfer does not fall through -3 dB below half the reference")
    low, high = grid[below[0] - 1], grid[below[0]]
    for _ in range(50):
        middle = math.sqrt(low * high)
        if abs(transfer(middle)[0]) < level:
            high = middle
        else:
            low = middle
    return math.sqrt(low * high)


def peaking_db(transfer, low_hz, high_hz, points=600):
    """Jitter peaking of a phase transfer H(f) over low_hz to high_hz: 20*log10(max |H|), and 0 dB where |H| never
    rises above 1. The largest sample of a log grid is refined by golden-section search between its neighbours."""
    if not callable(transfer):
        raise ValueError(f"transfer: expected a function of frequency, got {type(transfer).__name__}")
    low = _number("low_hz", low_hz, 0.0, strict=True)
    high = _number("high_hz", high_hz, 0.0, strict=True)
    if high <= low:
        raise ValueError(f"high_hz {high!r} is not above low_hz {low!r}")
    points = _integer("points", points, 3)

    def magnitude(frequency_hz):
        values = np.abs(np.atleast_1d(np.asarray(transfer(frequency_hz), dtype=complex)))
        if values.shape != np.shape(np.atleast_1d(frequency_hz)):
            raise ValueError(f"transfer: {values.size} values for {np.size(frequency_hz)} frequencies")
        if not np.all(np.isfinite(values)):
            raise ValueError("transfer: non-finite magnitude")
        return values

    grid = np.geomspace(low, high, points)
    samples = magnitude(grid)
    index = int(np.argmax(samples))
    left, right = math.log(grid[max(index - 1, 0)]), math.log(grid[min(index + 1, points - 1)])
    golden = 0.5 * (math.sqrt(5.0) - 1.0)
    for _ in range(60):
        inner = right - golden * (right - left), left + golden * (right - left)
        first, second = magnitude(np.exp(inner))
        if first < second:
            left = inner[0]
        else:
            right = inner[1]
    peak = max(float(samples[index]), float(magnitude(math.exp(0.5 * (left + right)))[0]))
    return 20.0 * math.log10(max(peak, 1.0))


def lock_vctrl(p, band, frequency_hz=None):
    """The control voltage at which the model's oscillator runs at frequency_hz (by default ratio * f_ref) in
    band, by bisection over the band's tuning points. A band whose points do not span it fails."""
    if not isinstance(p, Parameters):
        raise ValueError(f"expected Parameters, got {type(p).__name__}")
    target = p.ratio * p.f_ref if frequency_hz is None else _number("frequency_hz", frequency_hz, 0.0, strict=True)
    volts = [vring for code, vring, _ in p.tuning.points() if code == band]
    if len(volts) < 2:
        raise ValueError(f"tuning: no points for band {band!r}")
    low, high = ((vring - p.ldo_offset) / p.ldo_gain for vring in (min(volts), max(volts)))

    def error(vctrl):
        return p.tuning.frequency(band, p.ldo_gain * vctrl + p.ldo_offset) - target

    if error(low) > 0 or error(high) < 0:
        raise ValueError(f"band {band} does not reach {target / 1e9:g} GHz over its tuning points")
    for _ in range(60):
        middle = 0.5 * (low + high)
        if error(middle) < 0:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def step_response(p, band, vctrl, step_s, cycles):
    """Phase error per reference cycle when the reference moves step_s later at the first edge.

    The loop starts at vctrl with the feedback edge on the unshifted reference, so the first error is
    -step_s. The reference runs at f_ref, so a ring that is off frequency at vctrl drifts as well.
    """
    step_s = _number("step_s", step_s)
    cycles = _integer("cycles", cycles, 1)
    model = EdgeModel(p, band, vctrl)
    trim = _middle_trim(p)
    errors = []
    for index in range(cycles):
        shift = step_s if index == 0 else 0.0
        errors.append(model.reference_cycle(band, trim, True, False, reference_shift_s=shift).phase_error_s)
    return np.array(errors)


def step_mismatch_pct(model_errors, transistor_errors, step_s):
    """Largest difference per reference cycle of the two error series, as a share of the phase step."""
    series = []
    for name, values in (("model_errors", model_errors), ("transistor_errors", transistor_errors)):
        try:
            array = np.asarray(values, dtype=float)
        except (TypeError, ValueError):
            raise ValueError(f"{name}: not a numeric series") from None
        if array.ndim != 1 or array.size == 0:
            raise ValueError(f"{name}: expected a non-empty 1-D series, got shape {array.shape}")
        if not np.all(np.isfinite(array)):
            raise ValueError(f"{name}: non-finite value at index {int(np.flatnonzero(~np.isfinite(array))[0])}")
        series.append(array)
    model, transistor = series
    if model.size != transistor.size:
        raise ValueError(f"{model.size} model cycles against {transistor.size} transistor cycles")
    step_s = _number("step_s", step_s)
    if step_s == 0:
        raise ValueError("the phase step is zero")
    return float(100.0 * np.max(np.abs(model - transistor)) / abs(step_s))


@dataclass(frozen=True)
class Jitter:
    """Output phase noise by source (rad^2/Hz single-sided) and its rms jitter over the band."""

    offsets_hz: np.ndarray
    spectra: dict
    rms_s: dict
    total_s: float
    band_hz: tuple = field(default=JITTER_BAND_HZ)

    def dbc_per_hz(self, source):
        with np.errstate(divide="ignore"):
            return 10.0 * np.log10(self.spectra[source] / 2.0)

    def total_dbc_per_hz(self, offset_hz):
        """L(f) of every source together at one offset. The sources are independent, so their densities add.
        An offset that is not a point of the grid is interpolated in dB against log frequency."""
        offset = _number("offset_hz", offset_hz, 0.0, strict=True)
        grid = np.asarray(self.offsets_hz, dtype=float)
        total = sum(np.asarray(spectrum, dtype=float) for spectrum in self.spectra.values())
        if not offset >= grid[0] * (1 - 1e-9) or not offset <= grid[-1] * (1 + 1e-9):
            raise ValueError(f"offset {offset:g} Hz lies outside the grid's {grid[0]:g} to {grid[-1]:g} Hz")
        nearest = int(np.argmin(np.abs(np.log(grid / offset))))
        if math.isclose(grid[nearest], offset, rel_tol=1e-9):
            density = total[nearest]
            if not density > 0:
                raise ValueError(f"no phase noise at {offset:g} Hz")
            return float(10.0 * math.log10(density / 2.0))
        if not np.all(total > 0):
            raise ValueError("the total phase noise is not positive over the grid")
        return float(np.interp(math.log(offset), np.log(grid), 10.0 * np.log10(total / 2.0)))


def jitter_by_source(p, band, vctrl, points_per_decade=200):
    """Output phase noise of each source through the closed loop, and its jitter over 10 kHz to 100 MHz."""
    if p.noise is None:
        raise ValueError("the parameters hold no noise sources")
    noise = p.noise
    vring, frequency, gain = _operating_point(p, band, vctrl)
    f_out = p.ratio * p.f_ref
    kvdd = gain if noise.kvdd is None else noise.kvdd
    decades = math.log10(JITTER_BAND_HZ[1] / JITTER_BAND_HZ[0])
    offsets = np.geomspace(*JITTER_BAND_HZ, int(round(decades * points_per_decade)) + 1)

    # transfers to output phase (rad)
    s = 2j * math.pi * offsets
    loop = open_loop_gain(p, band, vctrl, offsets)
    error = 1.0 / (1.0 + loop)
    regulator = p.ldo_gain / (1.0 + s / (2.0 * math.pi * p.ldo_pole_hz))
    from_vctrl = regulator * 2.0 * math.pi * gain / s * error
    from_input = p.ratio * loop * error
    resistor_to_vctrl = p.c1 / (p.c1 + p.c2 + s * p.r * p.c1 * p.c2)

    # sources where they enter
    # White edge jitter sigma_e at the PFD is phase 2*pi*f_ref*sigma_e (rad of the reference) sampled at
    # f_ref, so its one-sided density is S_in = 2*(2*pi*f_ref*sigma_e)^2/f_ref = (2*pi*f_out*sigma_e/N)^2 * 2/f_ref,
    # and the output sees S_out = |N*H|^2 * S_in. With H = 1 up to f_ref/2 the output jitter is sigma_e.
    input_white = (2.0 * math.pi * p.f_ref * noise.divider_jitter_s) ** 2 * 2.0 / p.f_ref
    reference = 2.0 * 10.0 ** (noise.ref_floor_dbc / 10.0)
    spectra = {
        "ring": (noise.ring_white / offsets ** 2 + noise.ring_flicker / offsets ** 3) * np.abs(error) ** 2,
        "resistor": 4.0 * BOLTZMANN * noise.temp_k * p.r * np.abs(resistor_to_vctrl * from_vctrl) ** 2,
        "charge_pump": noise.cp_white * (1.0 + noise.cp_corner_hz / offsets)
        * np.abs(filter_impedance(p, s) * from_vctrl) ** 2,
        "regulator": noise.ldo_white * (1.0 + noise.ldo_corner_hz / offsets)
        * np.abs(2.0 * math.pi * kvdd / s * error) ** 2,
        "divider": input_white * np.abs(from_input) ** 2,
        "reference": reference * np.abs(from_input) ** 2,
    }

    # trapezoid in log frequency
    steps = np.diff(np.log(offsets))
    rms = {}
    for source, spectrum in spectra.items():
        density = spectrum * offsets
        variance = float(np.sum(0.5 * (density[1:] + density[:-1]) * steps))
        rms[source] = math.sqrt(variance) / (2.0 * math.pi * f_out)
    total = math.sqrt(sum(value ** 2 for value in rms.values()))
    return Jitter(offsets, spectra, rms, total)


# supply ripple

@dataclass(frozen=True, kw_only=True)
class SupplyPaths:
    """Complex transfers from the board's side of the package to the die's vdd, to vring and to the band gates'
    supply vband, at each frequency (Hz)."""

    frequency_hz: np.ndarray
    die: np.ndarray
    vring: np.ndarray
    vband: np.ndarray

    def __post_init__(self):
        try:
            frequency = np.asarray(self.frequency_hz, dtype=float)
        except (TypeError, ValueError):
            raise ValueError(f"supply paths: frequencies are not numbers ({self.frequency_hz!r})") from None
        if frequency.ndim != 1 or frequency.size == 0 or not np.all(np.isfinite(frequency)) or np.any(frequency <= 0):
            raise ValueError("supply paths: frequencies must be a finite, positive, non-empty series")
        object.__setattr__(self, "frequency_hz", frequency)
        for name in ("die", "vring", "vband"):
            try:
                values = np.asarray(getattr(self, name), dtype=complex)
            except (TypeError, ValueError):
                raise ValueError(f"supply paths: {name} is not a complex series") from None
            if values.shape != frequency.shape:
                raise ValueError(f"supply paths: {name} holds {values.size} values for {frequency.size} frequencies")
            if not np.all(np.isfinite(values)):
                raise ValueError(f"supply paths: {name} is not finite")
            object.__setattr__(self, name, values)


@dataclass(frozen=True, kw_only=True)
class SupplySensitivity:
    """Static sensitivities of the output: its frequency to vring, to vband and to the splitter's supply (Hz/V),
    and the splitter's delay to its supply (s/V)."""

    ring_hz_per_v: float
    band_hz_per_v: float = 0.0
    splitter_hz_per_v: float = 0.0
    splitter_s_per_v: float = 0.0

    def __post_init__(self):
        for item in fields(self):
            object.__setattr__(self, item.name, _number(item.name, getattr(self, item.name)))


def ripple_jitter_pp(transfer, f_out, paths, sensitivity, ripple_vpp):
    """Peak-to-peak output jitter (s) for a sine of ripple_vpp on the board's side of the package at each
    frequency of paths, deterministic.

    The supply moves the oscillator's frequency through vring, vband and the splitter, and the splitter's delay
    directly. An output edge moves by the integral of -df/f_out plus that delay, and the loop leaves 1 - H of
    it, with H the reference-to-output transfer.
    """
    if not callable(transfer):
        raise ValueError(f"transfer: expected a function of frequency, got {type(transfer).__name__}")
    if not isinstance(paths, SupplyPaths):
        raise ValueError(f"paths: expected SupplyPaths, got {type(paths).__name__}")
    if not isinstance(sensitivity, SupplySensitivity):
        raise ValueError(f"sensitivity: expected SupplySensitivity, got {type(sensitivity).__name__}")
    f_out = _number("f_out", f_out, 0.0, strict=True)
    ripple_vpp = _number("ripple_vpp", ripple_vpp, 0.0, strict=True)
    frequency = paths.frequency_hz
    closed = np.asarray(transfer(frequency), dtype=complex).reshape(-1)
    if closed.shape != frequency.shape or not np.all(np.isfinite(closed)):
        raise ValueError(f"transfer: {closed.size} finite values expected for {frequency.size} frequencies")

    s = 2j * math.pi * frequency
    hertz = (sensitivity.ring_hz_per_v * paths.vring + sensitivity.band_hz_per_v * paths.vband
             + sensitivity.splitter_hz_per_v * paths.die)
    seconds = -hertz / (f_out * s) + sensitivity.splitter_s_per_v * paths.die
    return ripple_vpp * np.abs((1.0 - closed) * seconds)


def worst_ripple(frequency_hz, jitter_s):
    """The frequency (Hz) and jitter (s) of the largest jitter, the lower frequency where two are equal."""
    try:
        frequency = np.asarray(frequency_hz, dtype=float)
        jitter = np.asarray(jitter_s, dtype=float)
    except (TypeError, ValueError):
        raise ValueError("worst_ripple: frequencies and jitter must be numbers") from None
    if frequency.ndim != 1 or frequency.size == 0 or jitter.shape != frequency.shape:
        raise ValueError(f"worst_ripple: {jitter.size} jitter values for {frequency.size} frequencies")
    if not np.all(np.isfinite(frequency)) or not np.all(np.isfinite(jitter)) or np.any(jitter < 0):
        raise ValueError("worst_ripple: values must be finite, and jitter not negative")
    index = int(np.argmax(jitter))
    return float(frequency[index]), float(jitter[index])

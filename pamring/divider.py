"""The divider chain behind the splitter, driven at tap level, and its trim sweep and frequency edges.

The div bench runs it at each corner, and the model and loop benches can call the same sweep.
"""

import math

import numpy as np

from . import measure, mismatch, rules
from .spice import Run
from .start import divider_outputs, divider_state, ic_line, kicked_start, operating_point, stored_voltages

TRIM_N = 8
STEPS_PER_CYCLE = 50
MAX_STEP = 3e-12
# the tap written as a function of time sets no breakpoints, and then steps up to 4 ps converge at 2.5 GHz
SMOOTH_MAX_STEP = 4e-12
# two div_clk periods (32 input cycles) before the first window, because the divider's latches slip up to
# four times within 28 input cycles of the uic start near the upper edge (22.9 GHz at tt)
SETTLE_PERIODS = 2
# two CML periods past the periods judged, because the window would otherwise hold exactly the CML edges
# that divides() asks for, and a phase drift while the divider settles pushes the last of them past the end
SPARE_PERIODS = 0.5
TRIM_PERIODS = 2
# the sweep's window per code holds nine CML periods, so divides() always sees the nine edges it asks for
SWEEP_WINDOW = TRIM_PERIODS + 0.25
# two input cycles after each code step, against two div_clk periods from the start, because
# vb_p settles to 1 mV within half an input cycle of a step
SWEEP_SWITCH = 0.125
CODE_EDGE = 20e-12
EDGE_PERIODS = 3
CML_TOLERANCE = 0.03
DIV_TOLERANCE = 0.02

# the chain as inside pll_core, with the phy's first stage on each splitter output
CHAIN = """xbias vdd 0 iref en_bias nbias pbias vmid pll_bias
xdivbias vdd 0 en_bias nbias pbias trim_n0 trim_n1 trim_n2 trim_n3 trim_p0 trim_p1 trim_p2 trim_p3 vb_n vb_p div_bias
xsplitter vdd 0 tap clk_out clkb_out pll_splitter
xloadp 0 vphy clk_out loadp INVx2_ASAP7_75t_R
xloadn 0 vphy clkb_out loadn INVx2_ASAP7_75t_R
cloadp clk_out 0 20f
cloadn clkb_out 0 20f
cnextp loadp 0 2f
cnextn loadn 0 2f
xdiv vdd 0 clk_out clkb_out vb_n vb_p i ib q qb cml_div4
xconvert vdd 0 i ib q qb nbias pbias div4 cml2cmos
xtspc vdd 0 div4 div_tspc tspc_div4
xdivbuf 0 vdd div_tspc div_clk BUFx2_ASAP7_75t_R
cdivload div_clk 0 1f"""
CHAIN_PROBES = ["v(tap)", "v(clk_out)", "v(i)", "v(ib)", "v(div4)", "v(div_clk)"]

# the chain's static parts, with the divider's outputs held in one of its four states for the converter
STATIC = "\n".join(line for line in CHAIN.splitlines()
                   if not line.startswith(("xdiv ", "xtspc ", "xdivbuf ", "cdivload ")))


class Tap:
    """Swing and edges of the ring's tap, read off a free run."""

    def __init__(self, low, high, rise, fall):
        self.low, self.high, self.rise, self.fall = low, high, rise, fall

    def __repr__(self):
        return (f"Tap(low={self.low:.4f}, high={self.high:.4f}, rise={self.rise * 1e12:.2f}p, "
                f"fall={self.fall * 1e12:.2f}p)")


def tap_shape(time, wave, start):
    """Low and high levels (medians of the cycle minima and maxima) and 10-90% edge times after start."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    keep = time >= start
    time, wave = time[keep], wave[keep]
    middle = 0.5 * (wave.max() + wave.min())
    rising = measure.edge_times(time, wave, middle, True)
    falling = measure.edge_times(time, wave, middle, False)
    if len(rising) < 3 or len(falling) < 3:
        raise ValueError(f"the tap crossed its middle {len(rising)} and {len(falling)} times, 3 of each needed")

    # extremes between successive rising edges
    lows, highs = [], []
    for first, second in zip(rising[:-1], rising[1:]):
        cycle = (time >= first) & (time < second)
        lows.append(wave[cycle].min())
        highs.append(wave[cycle].max())
    low, high = float(np.median(lows)), float(np.median(highs))
    if not high - low > 0.05:
        raise ValueError(f"the tap swings only {1e3 * (high - low):.1f} mV")

    edges = {}
    for name, direction in (("rise", True), ("fall", False)):
        ten = measure.edge_times(time, wave, low + 0.1 * (high - low), direction)
        ninety = measure.edge_times(time, wave, low + 0.9 * (high - low), direction)
        first, second = (ten, ninety) if direction else (ninety, ten)
        spans = [second[second > edge][0] - edge for edge in first[:-1] if np.any(second > edge)]
        if len(spans) < 2:
            raise ValueError(f"fewer than two complete {name} edges on the tap")
        edges[name] = float(np.median(spans))
    return Tap(low, high, edges["rise"], edges["fall"])


def tap_source(frequency, tap, resistance="{175*rscale}", breakpoints=True):
    """A periodic trapezoid at tap level behind a resistor like the ring's stage, started at its mean.

    The source starts at mid-swing on a rising edge, so the operating point leaves the splitter's coupling
    capacitor charged to its running mean and no settling of the 0.5 GHz coupling corner is needed.
    Without breakpoints the same trapezoid is a function of time in a B source. A repeated PWL source
    sets five breakpoints a cycle, and the short steps after each of them cost a fifth of a chain run.
    """
    period = 1.0 / frequency
    # 10-90% times to full ramps, each held inside half a period
    rise = min(tap.rise / 0.8, 0.45 * period)
    fall = min(tap.fall / 0.8, 0.45 * period)
    middle = tap_middle(tap)
    points = [(0, middle), (rise / 2, tap.high), (period / 2 - fall / 2, tap.high), (period / 2 + fall / 2, tap.low),
              (period - rise / 2, tap.low), (period, middle)]
    if breakpoints:
        text = " ".join(f"{moment:.6e} {level:.6f}" for moment, level in points)
        source = f"vtap tapsource 0 pwl({text}) r=0"
    else:
        text = ", ".join(f"{moment:.6e}, {level:.6f}" for moment, level in points)
        source = f"btap tapsource 0 v = pwl(time - {period:.6e}*floor(time/{period:.6e}), {text})"
    return [source, f"rtap tapsource tap {resistance}"]


def codes(trim_n, trim_p, high="{vdd}"):
    lines = []
    for name, value in (("trim_n", trim_n), ("trim_p", trim_p)):
        if not 0 <= value < rules.TRIM_CODES:
            raise ValueError(f"{name} code {value} outside 0 to {rules.TRIM_CODES - 1}")
        lines += [f"v{name}{bit} {name}{bit} 0 {high if value >> bit & 1 else 0}" for bit in range(4)]
    return lines


def code_steps(name, steps, high="{vdd}"):
    """Sources of a 4-bit code that takes each (time, code) of steps in turn, the first from time zero."""
    if not steps or steps[0][0] != 0:
        raise ValueError(f"the steps of {name} must start at time zero")
    for _, value in steps:
        if not 0 <= value < rules.TRIM_CODES:
            raise ValueError(f"{name} code {value} outside 0 to {rules.TRIM_CODES - 1}")
    lines = []
    for bit in range(4):
        level = lambda value: high if value >> bit & 1 else 0
        points = [f"0 {level(steps[0][1])}"]
        for (_, before), (moment, value) in zip(steps[:-1], steps[1:]):
            points += [f"{moment:.6e} {level(before)}", f"{moment + CODE_EDGE:.6e} {level(value)}"]
        lines.append(f"v{name}{bit} {name}{bit} 0 pwl({' '.join(points)})")
    return lines


def sweep_windows(frequency, codes):
    """Schedule of a trim sweep in one run: (code, step time, window start, window end) for each code.

    The first code runs from the initial conditions and the others follow at the end of the previous
    window. Every window ends where the next code is stepped in.
    """
    if not frequency > 0:
        raise ValueError(f"input frequency must be positive, got {frequency!r}")
    cycles = lambda periods: periods * rules.RATIO / frequency
    schedule, moment = [], 0.0
    for index, code in enumerate(codes):
        start = moment + cycles(SETTLE_PERIODS if index == 0 else SWEEP_SWITCH)
        stop = start + cycles(SWEEP_WINDOW)
        schedule.append((code, moment, start, stop))
        moment = stop
    return schedule


def sweep_results(frequency, schedule, cml_edges, div_edges, periods=TRIM_PERIODS):
    """Count and division of each code of a sweep, each judged on its own window alone."""
    results = []
    cml_edges, div_edges = np.asarray(cml_edges, dtype=float), np.asarray(div_edges, dtype=float)
    for code, _, start, stop in schedule:
        cml = cml_edges[(cml_edges >= start) & (cml_edges <= stop)]
        div = div_edges[(div_edges >= start) & (div_edges <= stop)]
        results.append({"frequency": frequency, "trim_p": code, "count": div_count(div, start, stop),
                        "divides": divides(frequency, cml, div, start, stop, periods), "cml_edges": cml,
                        "div_edges": div})
    return results


def run_length(frequency, periods):
    """Settling and `periods` periods of div_clk, in whole input cycles. Returns (stop, settled)."""
    cycles = math.ceil((SETTLE_PERIODS + periods + SPARE_PERIODS) * rules.RATIO)
    return cycles / frequency, SETTLE_PERIODS * rules.RATIO / frequency


def static_body(trim_n, trim_p, tap_level, vdd):
    """Netlist lines of the chain's static parts at one code, with tap held at tap_level and the divider's
    outputs held as divider_outputs sets them."""
    lines = ["vdd vdd 0 {vdd}", "vphy vphy 0 {vdd}", "ven en_bias 0 {vdd}", "iref vdd iref {10u/rscale}"]
    lines += codes(trim_n, trim_p) + [STATIC, f"vhold_tap tap 0 {tap_level:.6f}"]
    outputs = divider_outputs(vdd)
    return lines + [f"vhold_{node} {node} 0 {outputs[node]:.6f}" for node in ("i", "ib", "q", "qb")]


def driven(trim_n, trim_p, vdd, tap_level):
    """Voltages at time zero of the nets that sources hold in a chain run, which a uic start must state,
    because a capacitor to such a net would otherwise start charged as if the net were at 0 V."""
    levels = {"vdd": vdd, "vphy": vdd, "en_bias": vdd, "tap": tap_level}
    for name, value in (("trim_n", trim_n), ("trim_p", trim_p)):
        if not 0 <= value < rules.TRIM_CODES:
            raise ValueError(f"{name} code {value} outside 0 to {rules.TRIM_CODES - 1}")
        levels |= {f"{name}{bit}": vdd * (value >> bit & 1) for bit in range(4)}
    return levels


def initial_state(static, held, vdd, stored=None):
    """The chain's start: its static parts at their operating point (or at stored, where the start's kick is
    allowed for), the held nets at their levels and the divider in one of its four states."""
    stored = stored_voltages(static) if stored is None else stored
    return stored | held | divider_state(vdd, static)


def chain_body(name, frequency, tap, trim_n, trim_p, vdd, stop, static, stored=None, breakpoints=True,
               max_step=MAX_STEP):
    """Deck body of one chain run, started with uic from the static point of its first code.

    trim_p is a code, or a list of (time, code) steps for a sweep in one run. stored, if given, replaces the
    static point's voltages in the start.
    """
    lines = ["vdd vdd 0 {vdd}", "vphy vphy 0 {vdd}", "ven en_bias 0 {vdd}", "iref vdd iref {10u/rscale}"]
    if isinstance(trim_p, int):
        first = trim_p
        lines += codes(trim_n, trim_p)
    else:
        first = trim_p[0][1]
        lines += codes(trim_n, 0)[:4] + code_steps("trim_p", trim_p)
    lines += tap_source(frequency, tap, breakpoints=breakpoints) + [CHAIN]
    middle = tap_middle(tap)
    held = driven(trim_n, first, vdd, middle) | {"tapsource": middle}
    lines.append(ic_line(initial_state(static, held, vdd, stored)))
    return lines + transient(name, stop, frequency, max_step)


def tap_middle(tap):
    return 0.5 * (tap.low + tap.high)


def transient(name, stop, frequency, max_step=MAX_STEP):
    # the back end's edges take about 5 ps, and steps much longer than that stop trap at a low input
    # frequency with a time step too small
    step = min(1.0 / frequency / STEPS_PER_CYCLE, max_step)
    saved = " ".join(CHAIN_PROBES)
    return [".options method=trap", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
            "set numdgt=12", f"save {saved}", f"tran {step:.6e} {stop:.6e} 0 {step:.6e} uic",
            f"wrdata {name}.txt {saved}", ".endc"]


def div_count(edges, start, stop, cycles=rules.TRIM_CYCLES):
    """The count that the logic reads over `cycles` reference periods, from div_clk rising edges.

    A div_clk that runs to the end of the window counts at its mean rate, whatever its ratio. One that has
    stopped (no edge in the last two of its own periods, or fewer than two edges) counts 0.
    """
    edges = np.asarray(edges, dtype=float)
    start, stop = float(start), float(stop)
    if not stop > start:
        raise ValueError(f"empty window: start {start!r}, stop {stop!r}")
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) < 2:
        return 0
    periods = np.diff(edges)
    if stop - edges[-1] > 2 * np.median(periods):
        return 0
    rate = (len(edges) - 1) / (edges[-1] - edges[0])
    return rules.count(rate * rules.RATIO, cycles)


def divides(frequency, cml_edges, div_edges, start, stop, periods=EDGE_PERIODS):
    """True when every CML output period is 4 input periods and every div_clk period is 16, through the window.

    The CML output must show at least 4 * periods periods and div_clk at least periods - 1, and the last
    edge of each must lie within one of its periods of the window's end.
    """
    if not frequency > 0:
        raise ValueError(f"input frequency must be positive, got {frequency!r}")
    for edges, ratio, tolerance, least in ((cml_edges, 4, CML_TOLERANCE, 4 * periods),
                                           (div_edges, rules.RATIO, DIV_TOLERANCE, periods - 1)):
        edges = np.asarray(edges, dtype=float)
        edges = edges[(edges >= start) & (edges <= stop)]
        nominal = ratio / frequency
        if len(edges) < least + 1 or stop - edges[-1] > nominal * (1 + tolerance):
            return False
        if np.any(np.abs(np.diff(edges) / nominal - 1) > tolerance):
            return False
    return True


def startup_cycles(frequency, edges, stop, ratio=4, tolerance=CML_TOLERANCE, least=4 * EDGE_PERIODS):
    """Input cycles from time zero to the edge from which the output divides by `ratio` to the end.

    The output must keep dividing for at least `least` periods and its last edge must lie within one period
    of stop. Returns None when it never does.
    """
    edges = np.asarray(edges, dtype=float)
    nominal = ratio / frequency
    if len(edges) < least + 1 or stop - edges[-1] > nominal * (1 + tolerance):
        return None
    good = np.abs(np.diff(edges) / nominal - 1) <= tolerance
    bad = np.flatnonzero(~good)
    first = 0 if len(bad) == 0 else bad[-1] + 1
    if len(edges) - 1 - first < least:
        return None
    return math.ceil(edges[first] * frequency)


class Chain:
    """Runs of the divider chain at one corner, driven at tap level."""

    def __init__(self, corner, tap, trim_n=TRIM_N, prefix="chain", breakpoints=True):
        self.corner, self.tap, self.trim_n, self.prefix = corner, tap, trim_n, prefix
        self.breakpoints = breakpoints
        self.max_step = MAX_STEP if breakpoints else SMOOTH_MAX_STEP
        self.half = corner.vdd / 2
        self.runs = []
        self.static_runs = []
        self.statics = {}

    def start(self, trim_p):
        """The static parts' operating point at trim_p, and the voltages that a uic start moves onto it."""
        if trim_p not in self.statics:
            name = f"{self.prefix}_static_{trim_p:02d}"
            middle = tap_middle(self.tap)
            body = static_body(self.trim_n, trim_p, middle, self.corner.vdd)
            run, static = operating_point(self.corner, name, f"divider chain static point, trim_p {trim_p}", body)
            held = driven(self.trim_n, trim_p, self.corner.vdd, middle)
            kicks, stored = kicked_start(self.corner, name, body, static, held)
            self.static_runs += [run] + kicks
            self.statics[trim_p] = (static, stored)
        return self.statics[trim_p]

    def simulate(self, frequency, trim_p, stop, title):
        name = f"{self.prefix}_{len(self.runs):02d}"
        first = trim_p if isinstance(trim_p, int) else trim_p[0][1]
        static, stored = self.start(first)
        body = chain_body(name, frequency, self.tap, self.trim_n, trim_p, self.corner.vdd, stop, static, stored,
                          self.breakpoints, self.max_step)
        run = Run(self.corner.folder, name, self.corner.deck(title, "\n".join(body)), stop)
        self.runs.append(run)
        waves = run.waves(f"{name}.txt", CHAIN_PROBES)
        time = waves["time"]
        cml = measure.edge_times(time, waves["v(i)"] - waves["v(ib)"], 0.0)
        div = measure.edge_times(time, waves["v(div_clk)"], self.half)
        return cml, div

    def run(self, frequency, trim_p, periods=EDGE_PERIODS):
        stop, settle = run_length(frequency, periods)
        title = f"divider chain, {frequency / 1e9:.4f} GHz, trim_n {self.trim_n}, trim_p {trim_p}"
        cml, div = self.simulate(frequency, trim_p, stop, title)
        return {"frequency": frequency, "trim_p": trim_p, "count": div_count(div, settle, stop),
                "divides": divides(frequency, cml, div, settle, stop, periods), "cml_edges": cml, "div_edges": div}

    def sweep(self, frequency):
        """The logic's trim sweep in one run, trim_p stepped from 0 to 15 while the divider runs."""
        schedule = sweep_windows(frequency, range(rules.TRIM_CODES))
        stop = schedule[-1][3]
        steps = [(moment, code) for code, moment, _, _ in schedule]
        title = f"divider chain, {frequency / 1e9:.4f} GHz, trim_n {self.trim_n}, trim_p swept"
        cml, div = self.simulate(frequency, steps, stop, title)
        results = sweep_results(frequency, schedule, cml, div)
        code, window = rules.trim_code([result["count"] for result in results])
        return results, code, window

    def trim(self, frequency):
        """The logic's trim sweep at one input frequency: counts, the chosen code and its window."""
        results = [self.run(frequency, code, TRIM_PERIODS) for code in range(rules.TRIM_CODES)]
        code, window = rules.trim_code([result["count"] for result in results])
        return results, code, window

    def trim_search(self, frequency):
        """The same choice from the centre outward, in 3 to 9 runs where the accepted codes form one run."""
        results = {}

        def count_of(code):
            results[code] = self.run(frequency, code, TRIM_PERIODS)
            return results[code]["count"]

        code, window, _ = rules.trim_search(count_of)
        return results, code, window

    def cpu_seconds(self):
        return sum(run.cpu_seconds for run in self.runs + self.static_runs)


def edge_search(divides_at, inside, outside, runs, middle_first=False):
    """Bisection of a frequency edge between `inside`, which divides, and `outside`, in at most `runs` runs.

    `outside` is tried first, and is returned if it divides. Otherwise the bracket is halved, and the
    frequency returned is the one nearest the edge that was seen to divide, so the result never lies beyond
    the true edge by more than the bracket's last width. With middle_first the first middle is run before
    `outside`, and where it fails `outside` is not run, which saves a run when the edge lies in the inner half.
    The middles and the result are those of the plain search wherever the far end fails or the first middle
    divides, and never lie further out otherwise. Returns (frequency, runs used).
    """
    if isinstance(runs, bool) or not isinstance(runs, int) or runs < 1:
        raise ValueError(f"runs must be a positive integer, got {runs!r}")
    halvings, used, far_end = runs - 1, 0, True
    if middle_first and halvings:
        middle = 0.5 * (inside + outside)
        used, halvings = 1, halvings - 1
        if divides_at(middle):
            inside = middle
        else:
            # a single edge lies inside the middle, so the far end fails as well
            outside, far_end = middle, False
    if far_end:
        used += 1
        if divides_at(outside):
            return outside, used
    for _ in range(halvings):
        middle = 0.5 * (inside + outside)
        used += 1
        if divides_at(middle):
            inside = middle
        else:
            outside = middle
    return inside, used


# the technique study: loads tied to vb_p, and the divider with its tap held static

TIED = "cml_div4_tied"


def tied_loads(header, lines):
    """cml_div4 as cml_div4_tied, with the PMOS load gates tied to vb_p: the capacitors that couple the clock
    onto load_clk and load_clkb are left out and the bias feeds of those nets become 1 ohm."""
    body, dropped, tied = [], 0, 0
    for line in lines:
        tokens = mismatch.code(line).split()
        kind = tokens[0][0].lower() if tokens else ""
        nodes = {token.lower() for token in tokens[1:3]}
        gates = nodes & {"load_clk", "load_clkb"}
        if kind == "c" and len(gates) == 1 and nodes - gates <= {"clk", "clkb"} and len(nodes) == 2:
            dropped += 1
            continue
        if kind == "r" and len(gates) == 1 and nodes - gates == {"vb_p"}:
            line = " ".join(tokens[:3] + ["1"])
            tied += 1
        body.append(line)
    if dropped != 2 or tied != 2:
        raise ValueError(f"cml_div4 has {dropped} load coupling capacitors and {tied} load bias feeds, not 2 and 2")
    ports = mismatch.SUBCKT.sub(f".subckt {TIED}", header, count=1)
    return "\n".join([ports] + body + [f".ends {TIED}"])


def with_divider(body, definition, name):
    """Deck body lines with the chain's divider instance on the subcircuit `name`, defined first."""
    lines, found = [], 0
    for line in body:
        if line.startswith("xdiv ") or "\nxdiv " in line:
            text = []
            for part in line.split("\n"):
                tokens = part.split()
                if tokens and tokens[0] == "xdiv":
                    if tokens[-1] != "cml_div4":
                        raise ValueError(f"the divider instance calls {tokens[-1]}, not cml_div4")
                    part = " ".join(tokens[:-1] + [name])
                    found += 1
                text.append(part)
            line = "\n".join(text)
        lines.append(line)
    if found != 1:
        raise ValueError(f"the deck body holds {found} divider instances, not one")
    return [definition] + lines


def steady_rate(edges, start, stop, least=8, tolerance=0.05):
    """Mean frequency (Hz) of edges between start and stop, and the largest period's departure from the median.

    At least `least` periods must lie in the window and the last edge must lie within two median periods of
    stop, or the output counts as stopped and None is returned for the frequency.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise ValueError("edge times must be finite and increasing")
    start, stop = float(start), float(stop)
    if not stop > start:
        raise ValueError(f"empty window: start {start!r}, stop {stop!r}")
    inside = edges[(edges >= start) & (edges <= stop)]
    if len(inside) < least + 1:
        return None, None
    periods = np.diff(inside)
    median = float(np.median(periods))
    if stop - inside[-1] > 2 * median:
        return None, None
    spread = float(np.max(np.abs(periods / median - 1)))
    return (len(inside) - 1) / (inside[-1] - inside[0]), spread


def division_ranges(points):
    """Runs of neighbouring grid frequencies that divide, as (low, high, below, above) in Hz.

    points are (frequency, divides) pairs in any order. below and above are the grid's next frequencies
    outside the run, which fail, or None at the grid's ends.
    """
    points = sorted((float(frequency), bool(good)) for frequency, good in points)
    frequencies = [frequency for frequency, _ in points]
    if not points or len(set(frequencies)) != len(frequencies) or not all(math.isfinite(f) and f > 0
                                                                              for f in frequencies):
        raise ValueError("the grid needs distinct positive frequencies")
    ranges, first = [], None
    for index, (frequency, good) in enumerate(points + [(None, False)]):
        if good and first is None:
            first = index
        elif not good and first is not None:
            below = frequencies[first - 1] if first > 0 else None
            above = frequency
            ranges.append((frequencies[first], frequencies[index - 1], below, above))
            first = None
    return ranges


def bisect_edge(divides_at, inside, outside, runs):
    """The frequency nearest the edge seen to divide, in `runs` halvings between `inside` (divides) and
    `outside` (fails)."""
    if isinstance(runs, bool) or not isinstance(runs, int) or runs < 0:
        raise ValueError(f"runs must be a non-negative integer, got {runs!r}")
    for _ in range(runs):
        middle = 0.5 * (inside + outside)
        if divides_at(middle):
            inside = middle
        else:
            outside = middle
    return inside

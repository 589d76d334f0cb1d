"""Free runs of the core's oscillator and dividers at a corner, and the logic's choice of band and trim."""

import numpy as np

from . import divider, extract, measure, rules, start
from .spice import PausedRun, Run, SimulationError

F_REF = rules.F_REF
RATIO = rules.RATIO
F_OUT = F_REF * RATIO
WINDOW = (0.35, 0.50)
TOLERANCE = 0.5e-3
# the lock search ends within half the start error row's 10 MHz at any gain, or on a bracket this narrow
FREQUENCY_TOLERANCE = 5e6
BRACKET = 0.05e-3
SETTLE = 1.5e-9
EDGE_FROM = 0.2e-9
OUTPUT_PERIODS = 20
DIVIDED_PERIODS = 4
SLOWEST_OUTPUT = 4.0e9
# runs at and beside the lock are sized for an output this far below 6.4 GHz, which every lock step reaches
SLOWEST_LOCK = 0.95 * F_OUT
DIVIDED_TOLERANCE = 0.01
# the first edge is dropped and may come up to one period after the settling
DIVIDED_SPAN = (DIVIDED_PERIODS + 1.2) * RATIO / SLOWEST_LOCK
SEARCH_RUNS = 10
# the locking band's gain comes from free runs this far either side of the lock in vctrl (75 MHz at tt).
# At tt, steps of 2, 5 and 10 mV gave the same gain within 0.03%, while a point run again after other
# moves came back up to 0.3 MHz off, which is 0.2% of the span at this step.
GAIN_STEP = 5e-3

PRESET = {"trim_n": 8, "trim_p": 8, "icp": 1}

# the free runs hold the oscillator, the dividers and the reference buffer, named as inside pll_core
OSCILLATOR = """xbias vdd 0 iref en_bias nbias pbias vmid pll_bias
xdivbias vdd 0 en_bias nbias pbias trim_n0 trim_n1 trim_n2 trim_n3 trim_p0 trim_p1 trim_p2 trim_p3 vb_n vb_p div_bias
xfilter vdd 0 vctrl vmid preset nbias pbias pll_filter
xldo vdd 0 en_ldo nbias pbias vctrl vring pll_ldo
xring vdd 0 vring band0 band1 band2 band3 tap pll_ring
xsplitter vdd 0 tap clk_out clkb_out pll_splitter"""
DIVIDERS = """xdiv vdd 0 clk_out clkb_out vb_n vb_p i ib q qb cml_div4
xconvert vdd 0 i ib q qb nbias pbias div4 cml2cmos
xtspc vdd 0 div4 div_tspc tspc_div4
xdivbuf 0 vdd div_tspc div_clk BUFx2_ASAP7_75t_R
xrefbuf 0 vdd ref_in ref BUFx2_ASAP7_75t_R
cw_ref ref 0 {cwire}
cw_div_clk div_clk 0 {cwire}
cdivload div_clk 0 1f"""
FREE_RUN = {"xbias", "xdivbias", "xfilter", "xldo", "xsplitter", "xdiv"}
CLOSED = FREE_RUN | {"xcp"}

# every free run and closed deck starts from the running state: every net at the last time point of one
# long free run at band 8, trim_p 8 and vmid, which alone starts with uic. Its RUNNING_STOP lets iref return
# from the uic kick to within about 1 mV. The free runs are then one ngspice run, paused between them, each
# after the codes and the held vctrl are moved and RESETTLE has passed. After a 30 mV step of vctrl, vring
# settles within 0.05 mV in 3 ns. A closed deck starts from a SNAPSHOT_STOP free run at its own band, trim_p
# and vctrl, itself started from the running state. RUNNING_KEPT of stored points hold the last time point.
RUNNING_STOP = 40e-9
SNAPSHOT_STOP = 12e-9
FREE_CAP = 10e-6
RUNNING_KEPT = 0.16e-9

# after a move the free run waits RESETTLE, then a nanosecond at a time until vring's mean over a nanosecond
# moves by less than SETTLED_VRING. vring rises within 3 ns of a 70 mV step of vctrl, but falls only as
# fast as the ring draws its output capacitor down (about 17 mV/ns at tt), so a step of 62 mV down took
# some 6 ns. The first run after the start waits FIRST_SETTLE, because the output still fell by about
# 2 MHz from 3 to 10 ns after the start at tt.
RESETTLE = 3e-9
FIRST_SETTLE = 10e-9
SETTLE_STEP = 1e-9
SETTLED_VRING = 0.05e-3
SETTLE_CAP = 30e-9
# nets that the sources of a free run hold, and bench nets outside pll_core in a closed deck
SOURCE_NETS = set(start.DRIVEN) - {"tap"}
OUTSIDE = {"loadp", "loadn", "div_clk", "ref_in", "phase_bad"}

def probes(inside, dividers=True):
    names = ["v(clk_out)", "v(vctrl)", f"v({inside}vring)", f"v({inside}tap)", "i(vdd)"]
    return names + (["v(div_clk)", "v(ref_in)", f"v({inside}ref)"] if dividers else [])


def codes(band, trim_p, en_cp):
    """Levels of the enables and code bits, 0 or 1."""
    levels = {"en_bias": 1, "en_ldo": 1, "en_cp": en_cp, "preset": 0}
    values = PRESET | {"band": band, "trim_p": trim_p}
    for name, width in (("band", 4), ("trim_n", 4), ("trim_p", 4), ("icp", 2)):
        levels |= {f"{name}{bit}": values[name] >> bit & 1 for bit in range(width)}
    return levels


def driven(band, trim_p, en_cp, vdd):
    """Voltages of the nets that sources hold, which every uic start must state as well, because a
    capacitor to vdd would otherwise start charged to the supply less its initial condition."""
    return {"vdd": vdd, "vphy": vdd} | {name: vdd * level for name, level in codes(band, trim_p, en_cp).items()}


def static_sources():
    """The sources of the static point: band 8, trim_p 8 and the pump enabled, idle."""
    return sources(8, PRESET["trim_p"], 1, 1e-9)


def sources(band, trim_p, en_cp, ref_delay, loads=True, pump_on=None):
    """Supplies, codes, the reference and the output loads. With pump_on, en_cp rises at that time."""
    lines = ["vdd vdd 0 {vdd}", "vphy vphy 0 {vdd}", "iref vdd iref {10u/rscale}"]
    levels = codes(band, trim_p, en_cp)
    if pump_on is not None:
        del levels["en_cp"]
        lines.append(f"ven_cp en_cp 0 pwl(0 0 {pump_on:.6e} 0 {pump_on + 20e-12:.6e} {{vdd}})")
    lines += [f"v{name} {name} 0 {{vdd*{level}}}" for name, level in levels.items()]

    # reference with real edges through a source resistance
    lines += [f"vref refsource 0 pulse(0 {{vdd}} {ref_delay:.6e} 20p 20p 1.23n 2.5n)", "rref refsource ref_in 100"]

    # the phy's first stage on each output
    if loads:
        lines += ["xloadp 0 vphy clk_out loadp INVx2_ASAP7_75t_R", "xloadn 0 vphy clkb_out loadn INVx2_ASAP7_75t_R",
                  "cloadp clk_out 0 20f", "cloadn clkb_out 0 20f", "cnextp loadp 0 2f", "cnextn loadn 0 2f"]
    return lines


def inside_core(values, inside):
    """values keyed as inside a closed deck, where the core's ports and the bench's own nets keep their names."""
    if not inside:
        return dict(values)
    return {node if node in start.PORTS | OUTSIDE or node.startswith(("xloadp.", "xloadn.")) else inside + node: volts
            for node, volts in values.items()}


def ring_kick(vring, vdd):
    """The ring kicked on its inner nodes with tap near its running mean."""
    return {"tap": 0.48 * vring, "xring.ring2": 0, "xring.ring3": vring, "xring.vband": vdd}


def raw_points(run, path):
    """The time points of the ASCII raw file that run wrote to path, whose last must reach the run's stop.
    The file is removed once read."""
    try:
        points = start.read_raw_ascii(path.read_text())
    except (OSError, ValueError) as error:
        raise SimulationError(f"{run.name}: {error}; see {run.log}") from None
    if points[-1]["time"] < run.stop * (1 - 1e-6):
        raise SimulationError(f"{run.name} stopped at {points[-1]['time'] * 1e9:.3f} ns; see {run.log}")
    path.unlink()
    return points


def transient(name, stop, inside, vctrl, stored, held, step=1e-12, extra=(), paused=False, kept=None, raw=None,
              uic=False):
    """The .ic and options of a free or closed run, and its control block unless paused (see spice.PausedRun).

    stored holds the start voltages of every other net, keyed as inside the deck. With kept, only the last
    `kept` seconds of the run are stored, and with raw every net of them is written to that ASCII raw file.

    Unless uic, the run starts from an operating point with every stated net held at its voltage, so the
    devices' inner nodes, which .ic cannot reach, start where their terminals put them. Under uic they
    start at 0 V and kick iref up by 60 to 90 mV, and the reference diode's 4 um mirror takes some 8 ns to
    bring it back, which moved the output by up to 40 MHz over the first 20 ns of a free run.
    """
    vdd = held["vdd"]
    idle = {}
    if inside:
        idle = {f"{inside}up": 0, f"{inside}dn": 0, f"{inside}upb": vdd, f"{inside}dnb": vdd, f"{inside}xdecap.bank": vdd}
    initial = start.ic_line(idle | stored | held | {"vctrl": vctrl, f"{inside}xfilter.vc1": vctrl})
    if paused:
        return [initial, ".options klu"]
    begin = 0 if kept is None else stop - kept
    analysis = f"tran {step:.4g} {stop:.6e} {begin:.6e} {step:.4g}" + (" uic" if uic else "")
    if raw:
        return [initial, ".options klu", ".control", "save all", analysis, "set filetype=ascii", f"write {raw}",
                ".endc"]
    saved = " ".join(probes(inside, True) + list(extra))
    return [initial, ".options klu", ".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=12",
            f"save {saved}", analysis, f"wrdata {name}.txt {saved}", ".endc"]


def division(time, waves, half, f_out, periods=DIVIDED_PERIODS, after=EDGE_FROM):
    """The first div_clk edge, the reference buffer's delay, and whether div_clk runs at f_out over RATIO.

    The first div_clk edge after EDGE_FROM may come from the divider's start, so division is judged on the
    edges after it, and only where the run holds `periods` of them (divides is None otherwise). A run whose
    div_clk never rises gives div_first None and divides False.
    """
    ref_in = measure.edge_times(time, waves["v(ref_in)"], half)
    ref = measure.edge_times(time, waves["v(ref)"], half)
    if ref_in.size == 0:
        raise ValueError("ref_in never rises")
    ref = ref[ref > ref_in[0]]
    if ref.size == 0:
        raise ValueError("the reference buffer's output never rises after ref_in")
    pairs = min(ref.size, ref_in.size)
    delay = float(np.median(ref[:pairs] - ref_in[:pairs]))

    # logic outputs that start at 0 V under uic make one edge in the first ps
    div = measure.edge_times(time, waves["v(div_clk)"], half)
    div = div[div > after]
    if div.size == 0:
        return {"div_first": None, "buffer_delay": delay, "divides": False}
    late = div[1:]
    divides = None
    if late.size >= periods:
        divides = bool(abs(measure.frequency(late) * RATIO / f_out - 1) <= DIVIDED_TOLERANCE)
    return {"div_first": float(div[0]), "buffer_delay": delay, "divides": divides}


def free_run_point(waves, half, periods=OUTPUT_PERIODS, settle=SETTLE):
    """Output frequency from clk_out after settle, vring, the tap's shape, and division (see division)."""
    time = waves["time"]
    clk = measure.edge_times(time, waves["v(clk_out)"], half)
    clk = clk[clk > settle]
    if len(clk) < periods // 2:
        raise ValueError(f"the output toggled {len(clk)} times after {settle * 1e9:g} ns")
    f_out = measure.frequency(clk)
    window = time > settle
    point = {"f": f_out, "vring": float(np.mean(waves["v(vring)"][window])),
             "tap": divider.tap_shape(time, waves["v(tap)"], settle)}
    return point | division(time, waves, half, f_out, after=settle)


class Calibration:
    output_periods = OUTPUT_PERIODS
    # the whole settling's step, so that the band counts, the gain and the lock point see the oscillator as
    # the settling does. trap reads a ring's frequency low by about (2 pi f h)^2 / 12, 0.05 to 0.08% at 2 ps
    # against 1 ps, and one step of a mixed search would tilt the gain between runs a few mV apart
    step = 1.5e-12

    def __init__(self, corner):
        self.corner = corner
        self.half = corner.vdd / 2
        self.runs = []
        self.points = {}
        self.statics = {}
        self.free = None
        self.held = None
        self.last = None
        self.start = None

    def static(self, vctrl):
        """Net voltages of the static blocks with vctrl held, from an .op."""
        key = round(vctrl, 6)
        if key not in self.statics:
            name = f"static_{len(self.runs):02d}"
            body = static_sources() + start.static_deck(vctrl, 0.48 * vctrl)
            run = Run(self.corner.folder, name, self.corner.deck(f"static point, vctrl {vctrl:.4f}", "\n".join(body)), 0)
            self.runs.append(run)
            path = self.corner.folder / "static.txt"
            if not path.is_file():
                raise SimulationError(f"{name} wrote no operating point; see {run.log}")
            self.statics[key] = start.read_print_all(path.read_text())
            path.unlink()
        return self.statics[key]

    def running(self):
        """Every net of one long free run at band 8, trim_p 8 and vmid, started with uic from the static parts'
        operating point, the ring kicked and the divider in one of its states."""
        if self.start is None:
            vmid = self.static(0.42)["vmid"]
            static = self.static(vmid)
            vdd = self.corner.vdd
            stored = start.stored_voltages(static, "", FREE_RUN) | ring_kick(static["vring"], vdd)
            stored |= start.divider_state(vdd, static)
            self.start = self.snapshot(rules.TRIM_BAND, PRESET["trim_p"], vmid, stored, RUNNING_STOP, uic=True)
            self.start["vctrl"], self.start["static"] = vmid, static
        return self.start

    def free_process(self, band, trim_p, vctrl):
        """The paused free run, started at band, trim_p and vctrl from the running state moved there."""
        if self.free is None:
            vdd = self.corner.vdd
            body = sources(band, trim_p, 0, 1e-9) + [OSCILLATOR, DIVIDERS, f"vhold vctrl 0 dc {vctrl:.6f}"]
            body += transient("free", FREE_CAP, "", vctrl, self.start_voltages(band, vctrl),
                              driven(band, trim_p, 0, vdd), paused=True)
            name = f"free_{len(self.runs):02d}"
            self.free = PausedRun(self.corner.folder, name, self.corner.deck(
                f"oscillator and dividers, free runs from band {band}, trim_p {trim_p}, vctrl {vctrl:.4f}",
                "\n".join(body)), f"tran {self.step:.4g} {FREE_CAP:.6e} 0 {self.step:.4g}", probes(""))
            self.runs.append(self.free)
            self.held = {"band": band, "trim_p": trim_p, "vctrl": vctrl}
        return self.free

    def close(self):
        """End the paused free run, which counts its CPU time."""
        if self.free is not None:
            self.free.close()
            self.free = None
            self.last = None

    def start_voltages(self, band, vctrl):
        """Every net of the running state moved to band and vctrl: the static nets by their operating points'
        difference from vmid, the ring's nets in proportion to vring, and the band gates to the band's bits."""
        state = self.running()
        static, base = self.static(vctrl), state["static"]
        nets = state["nets"]
        scale = (nets["vring"] + static["vring"] - base["vring"]) / nets["vring"]
        values = {}
        for node, volts in nets.items():
            if node == "tap" or node.startswith("xring.") and not node.startswith(("xring.vband", "xring.nband")):
                volts *= scale
            elif node in static:
                volts += static[node] - base[node]
            values[node] = volts
        for bit in range(4):
            values[f"xring.nband{bit}"] = 0.0 if band >> bit & 1 else nets["xring.vband"]
        return values

    def snapshot(self, band, trim_p, vctrl, stored=None, stop=SNAPSHOT_STOP, uic=False):
        """Every net of a free run at band, trim_p and vctrl at its last time point, and the mean supply current
        over its last RUNNING_KEPT. The run starts from stored, by default the running state moved there."""
        stored = self.start_voltages(band, vctrl) if stored is None else stored
        vdd = self.corner.vdd
        name = f"running_{len(self.runs):02d}"
        body = sources(band, trim_p, 0, 1e-9) + [OSCILLATOR, DIVIDERS]
        body += transient(name, stop, "", vctrl, stored, driven(band, trim_p, 0, vdd), self.step,
                          kept=RUNNING_KEPT, raw=f"{name}.raw", uic=uic)
        title = f"running state, band {band}, trim_p {trim_p}, vctrl {vctrl:.4f}"
        run = Run(self.corner.folder, name, self.corner.deck(title, "\n".join(body)), stop)
        self.runs.append(run)
        points = raw_points(run, self.corner.folder / f"{name}.raw")
        last = points[-1]
        nets = {node: volts for node, volts in last.items()
                if node != "time" and not node.startswith("i(") and "%" not in node and node not in SOURCE_NETS}
        return {"nets": nets, "current": -float(np.mean([point["i(vdd)"] for point in points])), "run": run}

    def oscillator(self, band, vctrl, trim_p=PRESET["trim_p"], divided=False, slowest=SLOWEST_OUTPUT):
        """Output frequency, regulated supply and tap of the oscillator with its dividers at one band, trim_p and
        control voltage, from a run that holds output_periods of an output as slow as `slowest`. With divided
        the run is long enough to show division near 6.4 GHz, and a point that was the last run is continued."""
        key = (band, trim_p, round(vctrl, 6))
        point = self.points.get(key)
        if point is None or (divided and point["divides"] is None):
            if point is not None and self.last and self.last["key"] == key:
                point = self.lengthen()
            else:
                point = self.free_run(band, trim_p, vctrl, divided, slowest)
            self.points[key] = point
        return point

    def free_run(self, band, trim_p, vctrl, divided, slowest=SLOWEST_OUTPUT):
        run = self.free_process(band, trim_p, vctrl)
        vdd = self.corner.vdd
        moves = []
        for name, value, old in (("band", band, self.held["band"]), ("trim_p", trim_p, self.held["trim_p"])):
            moves += [f"alter v{name}{bit} dc = {vdd * (value >> bit & 1):.6g}" for bit in range(4)
                      if (value ^ old) >> bit & 1]
        if vctrl != self.held["vctrl"]:
            moves.append(f"alter vhold dc = {vctrl:.6f}")
        if moves:
            run.command(moves)
            self.held = {"band": band, "trim_p": trim_p, "vctrl": vctrl}

        begin = run.stop
        settled = self.settle(run, begin + (FIRST_SETTLE if run.pauses == 0 else RESETTLE))
        stop = settled + self.output_periods / slowest
        if divided:
            stop = max(stop, settled + DIVIDED_SPAN)
        self.last = {"key": (band, trim_p, round(vctrl, 6)), "vctrl": vctrl, "run": run, "begin": begin,
                     "settled": settled}
        return self.measured(stop)

    def lengthen(self):
        """The last free run, still held at its point, run on until it can show division."""
        return self.measured(max(self.last["settled"] + DIVIDED_SPAN, self.last["run"].stop + SETTLE_STEP))

    def measured(self, stop):
        """The last free run's point, from its waves after it settled, with the run taken on to stop."""
        run, begin, settled = self.last["run"], self.last["begin"], self.last["settled"]
        vctrl, trim_p = self.last["vctrl"], self.last["key"][1]
        waves = run.run_to(stop, f"{run.name}.txt", probes(""))
        kept = waves["time"] >= begin
        waves = {name: wave[kept] for name, wave in waves.items()}
        try:
            point = free_run_point(waves, self.half, self.output_periods, settled)
        except ValueError as error:
            raise SimulationError(f"{run.name} from {begin * 1e9:.2f} ns: {error}") from None
        return point | {"vctrl": vctrl, "trim_p": trim_p, "run": f"{run.name} from {settled * 1e9:.2f} ns",
                        "step": self.step}

    def settle(self, run, at):
        """Run on from `at`, a nanosecond at a time, until vring's mean over the last one moves by less than
        SETTLED_VRING from the one before; the time then. Still moving SETTLE_CAP after `at` fails."""
        begin = at
        while True:
            waves = run.run_to(at + SETTLE_STEP, f"{run.name}_vring.txt", ["v(vring)"])
            time, vring = waves["time"], waves["v(vring)"]
            before = (time >= at - SETTLE_STEP) & (time < at)
            after = (time >= at) & (time <= at + SETTLE_STEP)
            at += SETTLE_STEP
            if np.any(before) and abs(np.mean(vring[after]) - np.mean(vring[before])) < SETTLED_VRING:
                return at
            if at - begin > SETTLE_CAP:
                raise SimulationError(f"{run.name}: vring still moves by {SETTLED_VRING * 1e3:g} mV a ns "
                                      f"{SETTLE_CAP * 1e9:g} ns after {begin * 1e9:.2f} ns")

    def divided(self, band, trim_p, point):
        """The lock point with its dividers: division, the first div_clk edge and the buffer delay.

        A lock search run with divided gives the point from its own run, with no new run.
        """
        own = self.oscillator(band, point["vctrl"], trim_p, divided=True)
        if own["div_first"] is None:
            raise SimulationError(f"{own['run']}: div_clk never rises after {EDGE_FROM * 1e9:g} ns")
        if own["divides"] is None:
            raise SimulationError(f"{own['run']}: fewer than {DIVIDED_PERIODS} div_clk edges after the first")
        if not own["divides"]:
            raise SimulationError(f"{own['run']}: div_clk does not run at a sixteenth of the output")
        return point | {"f_divided": own["f"], "div_first": own["div_first"], "buffer_delay": own["buffer_delay"]}

    def band_search(self, trim_p=PRESET["trim_p"]):
        """The band that the logic's search picks with vctrl held at vmid."""
        vmid = self.static(0.42)["vmid"]
        band, final, failed, visited = rules.band_search(
            lambda code: rules.count(self.oscillator(code, vmid, trim_p)["f"], rules.BAND_CYCLES))
        if failed:
            raise SimulationError(f"band search fails at vmid {vmid:.4f} V: visited {visited}")
        return band, vmid, visited

    def lock_tuning(self, band, trim_p, lock):
        """The locking band's tuning about its lock point as (vring, f_hz) pairs: free runs GAIN_STEP either
        side of the lock in vctrl, then extract.lock_curve through them, the lock run and the band's other
        runs, so the gain at the lock is the slope of the parabola through the three, whatever search found it.
        """
        missing = [name for name in ("vctrl", "vring", "f") if name not in lock]
        if missing:
            raise SimulationError(f"band {band}: the lock point has no {', '.join(missing)}")
        below, above = (self.oscillator(band, lock["vctrl"] + offset, trim_p, slowest=SLOWEST_LOCK)
                        for offset in (-GAIN_STEP, GAIN_STEP))
        others = [(point["vring"], point["f"]) for (code, code_trim, _), point in self.points.items()
                  if code == band and code_trim == trim_p]
        try:
            volts, hertz = extract.lock_curve((lock["vring"], lock["f"]),
                                              [(below["vring"], below["f"]), (above["vring"], above["f"])], others)
        except ValueError as error:
            runs = ", ".join(f"{point['vctrl']:.5f} V {point['f'] / 1e9:.5f} GHz" for point in (below, lock, above))
            raise SimulationError(f"band {band} at its lock ({runs}): {error}") from None
        return [(float(vring), float(frequency)) for vring, frequency in zip(volts, hertz)]

    def lock_voltage(self, band, vmid, trim_p=PRESET["trim_p"], divided=False):
        """Illinois regula falsi on the control voltage, inside the control window, to FREQUENCY_TOLERANCE.

        With divided the step that ends the search is run on until it shows division, so the lock point holds it.
        """
        middle = self.oscillator(band, vmid, trim_p)
        end = self.oscillator(band, WINDOW[1] if middle["f"] < F_OUT else WINDOW[0], trim_p)
        low, high = sorted((middle, end), key=lambda point: point["vctrl"])
        if not low["f"] < F_OUT < high["f"]:
            raise SimulationError(f"band {band} does not reach {F_OUT / 1e9:g} GHz between "
                                  f"{low['vctrl']:.4f} and {high['vctrl']:.4f} V")
        residual_low, residual_high, kept = low["f"] - F_OUT, high["f"] - F_OUT, None
        for _ in range(SEARCH_RUNS):
            vctrl = low["vctrl"] - residual_low * (high["vctrl"] - low["vctrl"]) / (residual_high - residual_low)
            point = self.oscillator(band, vctrl, trim_p, slowest=SLOWEST_LOCK)
            slope = (high["f"] - low["f"]) / (high["vctrl"] - low["vctrl"])
            if abs(point["f"] - F_OUT) < FREQUENCY_TOLERANCE or high["vctrl"] - low["vctrl"] < BRACKET:
                if divided:
                    point = self.oscillator(band, vctrl, trim_p, divided=True, slowest=SLOWEST_LOCK)
                return point, slope
            if point["f"] < F_OUT:
                low, residual_low = point, point["f"] - F_OUT
                residual_high /= 2 if kept == "low" else 1
                kept = "low"
            else:
                high, residual_high = point, point["f"] - F_OUT
                residual_low /= 2 if kept == "high" else 1
                kept = "high"
        raise SimulationError(f"no lock voltage within {FREQUENCY_TOLERANCE / 1e6:g} MHz after {SEARCH_RUNS} runs at "
                              f"band {band}")


def tuning_surface(points, band, vmid_vring, curve, span=0.06):
    """Tuning points (band, vring, f_hz) for every band, from free runs at vmid and the locking band's curve.

    points holds (band, vring, f_hz) from the free runs, and curve the locking band's (vring, f_hz) from
    Calibration.lock_tuning, which the surface keeps as it is. A stage delay grows with the switched
    capacitance, which rises by one unit for each code below 15, so the output period at vmid is fitted as a
    straight line in the band code over the bands that were run there. Each other band then gets a line
    through its fitted vmid frequency, with the locking band's relative gain (the slope of a line through its
    runs over the frequency there), from vmid_vring - span to vmid_vring + span.
    """
    rows = [(int(code), float(volts), float(hertz)) for code, volts, hertz in points]
    own = sorted((volts, hertz) for code, volts, hertz in rows if code == band)
    if len(own) < 2:
        raise ValueError(f"band {band}: {len(own)} free runs, at least 2 needed for its gain")
    curve = sorted((float(volts), float(hertz)) for volts, hertz in curve)
    if len(curve) < 2:
        raise ValueError(f"band {band}: {len(curve)} points on its curve, at least 2 needed")
    at_vmid = {}
    for code, volts, hertz in rows:
        if abs(volts - vmid_vring) < 0.01:
            at_vmid.setdefault(code, hertz)
    if len(at_vmid) < 2:
        raise ValueError(f"{len(at_vmid)} bands were run at vmid, at least 2 needed for the surface")
    codes = np.array(sorted(at_vmid), dtype=float)
    periods = np.array([1.0 / at_vmid[int(code)] for code in codes])
    slope, intercept = np.polyfit(codes, periods, 1)
    if slope >= 0:
        raise ValueError("the output period at vmid does not fall as the band code rises")

    volts = np.array([volts for volts, _ in own])
    hertz = np.array([hertz for _, hertz in own])
    centre = np.interp(vmid_vring, volts, hertz)
    relative = float(np.polyfit(volts, hertz, 1)[0] / centre)

    surface = [(band, volts, hertz) for volts, hertz in curve]
    for code in range(16):
        if code == band:
            continue
        frequency = 1.0 / (intercept + slope * code)
        for offset in (-span, span):
            surface.append((code, vmid_vring + offset, frequency * (1 + relative * offset)))
    return surface

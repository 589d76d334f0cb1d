"""Free runs of the core's oscillator and dividers at a corner, and the logic's choice of band and trim."""

import numpy as np

from . import divider, measure, rules, start
from .spice import Run, SimulationError

F_REF = rules.F_REF
RATIO = rules.RATIO
F_OUT = F_REF * RATIO
WINDOW = (0.35, 0.50)
TOLERANCE = 0.5e-3
SETTLE = 1.5e-9
EDGE_FROM = 0.2e-9
OUTPUT_PERIODS = 20
DIVIDED_PERIODS = 4
SLOWEST_OUTPUT = 4.0e9
SEARCH_RUNS = 10

PRESET = {"trim_n": 8, "trim_p": 8, "icp": 1}

# the free runs hold the oscillator and the dividers alone, named as inside pll_core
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
cdivload div_clk 0 1f"""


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


def transient(name, stop, inside, vctrl, static, held, present, step=1e-12, extra=()):
    vdd = held["vdd"]
    low = vdd - 0.35
    # every run starts with uic from stored voltages: the static blocks at their operating point, the filter
    # at vctrl, the ring kicked on its inner nodes with tap near its running mean, and the divider in one of
    # its four states. An operating point of the whole running core converged only by source stepping, or
    # not at all at ff.
    vring = static["vring"]
    values = held | {"vctrl": vctrl, f"{inside}xfilter.vc1": vctrl, f"{inside}tap": 0.48 * vring,
              f"{inside}xring.ring2": 0, f"{inside}xring.ring3": vring, f"{inside}xring.vband": vdd}
    if "xdiv" in present:
        values |= {f"{inside}i": vdd, f"{inside}ib": low, f"{inside}xdiv.mid2": vdd, f"{inside}xdiv.mid2b": low,
                   f"{inside}q": low, f"{inside}qb": vdd, f"{inside}xdiv.mid4": low, f"{inside}xdiv.mid4b": vdd}
    if inside:
        values |= {f"{inside}up": 0, f"{inside}dn": 0, f"{inside}upb": vdd, f"{inside}dnb": vdd,
                   f"{inside}xdecap.bank": vdd}
    stored = start.initial_conditions(static, inside, present)
    initial = ".ic " + " ".join(f"v({node})={value:.6f}" for node, value in values.items()) + " " + stored
    saved = " ".join(probes(inside, "xdiv" in present) + list(extra))
    return [initial, ".options klu", ".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=12",
            f"save {saved}", f"tran {step:.4g} {stop:.6e} 0 {step:.4g} uic", f"wrdata {name}.txt {saved}", ".endc"]


class Calibration:
    def __init__(self, corner):
        self.corner = corner
        self.half = corner.vdd / 2
        self.runs = []
        self.points = {}
        self.statics = {}

    def static(self, vctrl):
        """Net voltages of the static blocks with vctrl held, from an .op."""
        key = round(vctrl, 6)
        if key not in self.statics:
            name = f"static_{len(self.runs):02d}"
            body = sources(8, PRESET["trim_p"], 1, 1e-9) + start.static_deck(vctrl, 0.48 * vctrl)
            run = Run(self.corner.folder, name, self.corner.deck(f"static point, vctrl {vctrl:.4f}", "\n".join(body)), 0)
            self.runs.append(run)
            path = self.corner.folder / "static.txt"
            if not path.is_file():
                raise SimulationError(f"{name} wrote no operating point; see {run.log}")
            self.statics[key] = start.read_print_all(path.read_text())
            path.unlink()
        return self.statics[key]

    def oscillator(self, band, vctrl):
        """Output frequency and regulated supply of the oscillator alone, at one band and control voltage."""
        key = (band, round(vctrl, 6))
        if key in self.points:
            return self.points[key]
        name = f"osc_{len(self.runs):02d}"
        stop = SETTLE + OUTPUT_PERIODS / SLOWEST_OUTPUT
        present = {"xbias", "xdivbias", "xfilter", "xldo", "xsplitter"}
        body = sources(band, PRESET["trim_p"], 0, 1e-9) + [OSCILLATOR]
        held = driven(band, PRESET["trim_p"], 0, self.corner.vdd)
        body += transient(name, stop, "", vctrl, self.static(vctrl), held, present)
        run = Run(self.corner.folder, name, self.corner.deck(f"oscillator, band {band}, vctrl {vctrl:.4f}", "\n".join(body)), stop)
        self.runs.append(run)
        waves = run.waves(f"{name}.txt", probes("", False))
        time = waves["time"]
        clk = measure.edge_times(time, waves["v(clk_out)"], self.half)
        clk = clk[clk > SETTLE]
        if len(clk) < OUTPUT_PERIODS // 2:
            raise SimulationError(f"{name}: the output toggled {len(clk)} times after {SETTLE * 1e9:g} ns")
        window = time > SETTLE
        point = {"f": measure.frequency(clk), "vring": float(np.mean(waves["v(vring)"][window])), "vctrl": vctrl,
                 "tap": divider.tap_shape(time, waves["v(tap)"], SETTLE)}
        self.points[key] = point
        return point

    def divided(self, band, trim_p, point):
        """The oscillator with its dividers at the lock point: division, the first div_clk edge, buffer delay."""
        name = f"free_{len(self.runs):02d}"
        divided_period = RATIO / point["f"]
        # the first div_clk edge may come from the divider's start, so it is dropped
        stop = SETTLE + (DIVIDED_PERIODS + 1.5) * divided_period
        present = {"xbias", "xdivbias", "xfilter", "xldo", "xsplitter", "xdiv"}
        body = sources(band, trim_p, 0, 1e-9) + [OSCILLATOR, DIVIDERS]
        held = driven(band, trim_p, 0, self.corner.vdd)
        body += transient(name, stop, "", point["vctrl"], self.static(point["vctrl"]), held, present)
        run = Run(self.corner.folder, name, self.corner.deck(f"free run, band {band}, vctrl {point['vctrl']:.4f}", "\n".join(body)), stop)
        self.runs.append(run)
        waves = run.waves(f"{name}.txt", probes(""))
        time = waves["time"]
        clk = measure.edge_times(time, waves["v(clk_out)"], self.half)
        clk = clk[clk > SETTLE]
        # logic outputs that start at 0 V under uic make one edge in the first ps
        div = measure.edge_times(time, waves["v(div_clk)"], self.half)
        div = div[div > EDGE_FROM]
        late = div[1:]
        if len(late) < DIVIDED_PERIODS:
            raise SimulationError(f"{name}: {len(late)} div_clk edges after the first, {DIVIDED_PERIODS} needed")
        if abs(measure.frequency(late) * RATIO / measure.frequency(clk) - 1) > 0.01:
            raise SimulationError(f"{name}: div_clk does not run at a sixteenth of the output")
        ref_in = measure.edge_times(time, waves["v(ref_in)"], self.half)
        ref = measure.edge_times(time, waves["v(ref)"], self.half)
        ref = ref[ref > ref_in[0]]
        delay = float(np.median(ref[:len(ref_in)] - ref_in[:len(ref)]))
        return point | {"f_divided": measure.frequency(clk), "div_first": float(div[0]), "buffer_delay": delay}

    def band_search(self):
        """The band that the logic's search picks with vctrl held at vmid."""
        vmid = self.static(0.42)["vmid"]
        band, final, failed, visited = rules.band_search(
            lambda code: rules.count(self.oscillator(code, vmid)["f"], rules.BAND_CYCLES))
        if failed:
            raise SimulationError(f"band search fails at vmid {vmid:.4f} V: visited {visited}")
        return band, vmid, visited

    def lock_voltage(self, band, vmid):
        """Illinois regula falsi on the control voltage, inside the control window, to TOLERANCE."""
        middle = self.oscillator(band, vmid)
        end = self.oscillator(band, WINDOW[1] if middle["f"] < F_OUT else WINDOW[0])
        low, high = sorted((middle, end), key=lambda point: point["vctrl"])
        if not low["f"] < F_OUT < high["f"]:
            raise SimulationError(f"band {band} does not reach {F_OUT / 1e9:g} GHz between "
                                  f"{low['vctrl']:.4f} and {high['vctrl']:.4f} V")
        residual_low, residual_high, kept = low["f"] - F_OUT, high["f"] - F_OUT, None
        for _ in range(SEARCH_RUNS):
            vctrl = low["vctrl"] - residual_low * (high["vctrl"] - low["vctrl"]) / (residual_high - residual_low)
            point = self.oscillator(band, vctrl)
            slope = (high["f"] - low["f"]) / (high["vctrl"] - low["vctrl"])
            if abs(point["f"] - F_OUT) / slope < TOLERANCE or high["vctrl"] - low["vctrl"] < TOLERANCE:
                return point, slope
            if point["f"] < F_OUT:
                low, residual_low = point, point["f"] - F_OUT
                residual_high /= 2 if kept == "low" else 1
                kept = "low"
            else:
                high, residual_high = point, point["f"] - F_OUT
                residual_low /= 2 if kept == "high" else 1
                kept = "high"
        raise SimulationError(f"no lock voltage within {TOLERANCE * 1e3:g} mV after {SEARCH_RUNS} runs at band {band}")


def tuning_surface(points, band, vmid_vring, span=0.06):
    """Tuning points (band, vring, f_hz) for every band, from free runs at vmid and around the lock.

    points holds (band, vring, f_hz) from the free runs. The locking band's own points are kept as they
    are. A stage delay grows with the switched capacitance, which rises by one unit for each code below 15,
    so the output period at vmid is fitted as a straight line in the band code over the bands that were
    run there. Each band then gets a line through its fitted vmid frequency, with the locking band's
    relative gain (gain over frequency), from vmid_vring - span to vmid_vring + span.
    """
    rows = [(int(code), float(volts), float(hertz)) for code, volts, hertz in points]
    own = sorted((volts, hertz) for code, volts, hertz in rows if code == band)
    if len(own) < 2:
        raise ValueError(f"band {band}: {len(own)} free runs, at least 2 needed for its gain")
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

    surface = [(band, volts, hertz) for volts, hertz in own]
    for code in range(16):
        if code == band:
            continue
        frequency = 1.0 / (intercept + slope * code)
        for offset in (-span, span):
            surface.append((code, vmid_vring + offset, frequency * (1 + relative * offset)))
    return surface

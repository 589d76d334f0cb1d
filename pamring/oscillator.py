"""Free runs of the regulated ring and its splitter, open loop, and the figures read from them.

The runs hold the bias, the regulator, the ring, the splitter and the feedback divider as in pll_core. vctrl
comes from a source through the filter's resistor, with the filter's shunt capacitor on vctrl. Each splitter
output drives the PHY's first stage (a kit inverter and 20 fF) and one clock input of cml_div4, which runs
at the preset trim codes.

Every run starts with uic from a stated state, because the loop of CML latches has no well-posed operating
point. An .op of the static blocks (bias, trim DACs, the regulator on a resistive load, and the splitter with
tap held at its running mean) gives their nets, the sources' nets start at their levels, the ring is kicked
on its inner nodes, and the divider starts in one of its four states. The internal nodes of the kit's
devices, which .ic cannot reach, start at 0 V, and the first step moves tap by up to about 0.2 V, which the
settling before the measured periods waits out. Nothing is ramped, and no tolerance or shunt goes beyond the
project's own.
"""

import math

import numpy as np

from . import divider, measure, start
from .spice import Run, SimulationError

POINTS = (0.35, 0.3875, 0.425, 0.4625, 0.50)
PERIODS = 4
SETTLE = 1.0e-9
STEPS_PER_CYCLE = 50
# first guess of band 0's range, and the step up to the next band, for sizing a deck before it has run
FIRST_RANGE = (2.5e9, 8.0e9)
BAND_STEP = 1.15

# the feedback divider at the preset trim codes with its bias, as in pll_core. Its back end (cml2cmos,
# tspc_div4 and the div_clk buffer) is left out: at tt it moved no point by more than 0.55 MHz and cost
# 155 of the bench's 427 CPU-seconds.
TRIM = {"trim_n": 8, "trim_p": 8}
DIVIDER_BIAS = ("xdivbias vdd 0 en_bias nbias pbias trim_n0 trim_n1 trim_n2 trim_n3 trim_p0 trim_p1 trim_p2 trim_p3 vb_n vb_p "
                "div_bias")
DIVIDER = DIVIDER_BIAS + "\nxdiv vdd 0 clk clkb vb_n vb_p i ib q qb cml_div4"
FILTER_R = "3.3k"
FILTER_C2 = "0.54p"

# tap mean over vring, and vring over vctrl at light load, both from a 10 ns run at band 8 and tt
TAP_MEAN = 0.486
LDO_OFFSET = 0.004

PROBES = ["v(clk)", "v(clkb)", "v(vring)", "i(vcore)"]


def stop_time(f_slowest, periods=PERIODS, settle=SETTLE):
    """End time of a free run: settling, then `periods` whole periods of the slowest clock that it measures.

    One period more is allowed for the first edge after settling.
    """
    if not f_slowest > 0 or periods < 1:
        raise ValueError(f"no run length for {f_slowest!r} Hz and {periods!r} periods")
    return settle + (periods + 1) / f_slowest


def max_step(f_fastest, steps=STEPS_PER_CYCLE):
    """Largest time step that gives `steps` a cycle of the fastest clock, rounded down to 10 fs."""
    if not f_fastest > 0:
        raise ValueError(f"no time step for {f_fastest!r} Hz")
    return math.floor(1e14 / (steps * f_fastest)) * 1e-14


def band_codes(band):
    if isinstance(band, bool) or not isinstance(band, (int, np.integer)) or not 0 <= band <= 15:
        raise ValueError(f"band must be a code from 0 to 15, got {band!r}")
    return [band >> bit & 1 for bit in range(4)]


def clock_figures(time, clk, clkb, level, after, periods=PERIODS):
    """Frequency, duty of clk and skew of clkb against clk over the whole clk periods after `after`.

    Duty is the high time of clk over its period, in percent. Skew pairs each clk edge with the nearest
    opposite clkb edge and takes the mean of t(clkb) less t(clk) for the rising and for the falling clk
    edges. The one of larger magnitude is returned, positive when clkb crosses late.
    """
    time = np.asarray(time, dtype=float)
    rise = measure.edge_times(time, clk, level)
    fall = measure.edge_times(time, clk, level, rising=False)
    rise = rise[rise >= after]
    if rise.size < periods + 1:
        raise ValueError(f"clk has {max(rise.size - 1, 0)} whole periods after {after:g} s, {periods} needed")
    frequency = measure.frequency(rise)

    # one falling edge inside every period
    high = []
    for first, second in zip(rise[:-1], rise[1:]):
        inside = fall[(fall > first) & (fall < second)]
        if inside.size != 1:
            raise ValueError(f"clk has {inside.size} falling edges in the period from {first:g} s")
        high.append(inside[0] - first)
    duty = 100 * float(np.mean(np.array(high) * frequency))

    stop = rise[-1]
    rise_b = measure.edge_times(time, clkb, level)
    fall_b = measure.edge_times(time, clkb, level, rising=False)
    falls = fall[(fall > rise[0]) & (fall < stop)]
    means = []
    # the last rising edge is left out, because its clkb edge may fall after the run's end
    for own, other in ((rise[:-1], fall_b), (falls, rise_b)):
        if other.size == 0:
            raise ValueError("clkb never crosses opposite to clk")
        nearest = other[np.argmin(np.abs(other[None, :] - own[:, None]), axis=1)]
        offset = nearest - own
        if np.any(np.abs(offset) > 0.25 / frequency):
            raise ValueError("clkb does not cross within a quarter period of clk's opposite edge")
        means.append(float(np.mean(offset)))
    return frequency, duty, measure.worst(means)


def band_overlap(ranges, low=5.2e9, high=6.8e9):
    """Smallest overlap of adjacent bands inside the output range, in percent.

    ranges holds (f_min, f_max) over the control window for band codes 0, 1, 2 and so on. The overlap of
    codes b and b+1 is f_max(b) less f_min(b+1), negative for a gap. It is taken as a share of each band's
    own span (f_max less f_min), and the smaller share counts, which is the share of the wider span. A pair
    counts where its junction lies inside the range, that is f_max(b) above low and f_min(b+1) below high.
    Returns the smallest share and the lower code of that pair.
    """
    ranges = np.asarray(ranges, dtype=float)
    if ranges.ndim != 2 or ranges.shape[1] != 2 or ranges.shape[0] < 2 or not np.all(np.isfinite(ranges)):
        raise ValueError("ranges must hold a finite (f_min, f_max) pair for two bands or more")
    spans = ranges[:, 1] - ranges[:, 0]
    if np.any(spans <= 0):
        raise ValueError(f"band {int(np.flatnonzero(spans <= 0)[0])} has no span")
    worst = None
    for band in range(len(ranges) - 1):
        top, bottom = ranges[band, 1], ranges[band + 1, 0]
        if top <= low or bottom >= high:
            continue
        share = 100 * (top - bottom) / max(spans[band], spans[band + 1])
        if worst is None or share < worst[0]:
            worst = (float(share), band)
    if worst is None:
        raise ValueError("no pair of adjacent bands meets inside the output range")
    return worst


def tuning_gain(vctrl, frequency, target):
    """Control voltage at which one band reaches target, and the gain there in Hz/V.

    The gain is the slope of a parabola fitted to the four points nearest the crossing (three where only
    three are given), so two points close together do not set it alone.
    """
    vctrl = np.asarray(vctrl, dtype=float)
    frequency = np.asarray(frequency, dtype=float)
    if vctrl.shape != frequency.shape or vctrl.size < 3 or not np.all(np.isfinite(vctrl) & np.isfinite(frequency)):
        raise ValueError("tuning needs three finite points or more")
    order = np.argsort(vctrl)
    vctrl, frequency = vctrl[order], frequency[order]
    if np.any(np.diff(vctrl) <= 0) or np.any(np.diff(frequency) <= 0):
        raise ValueError("the band does not tune monotonically over the points")
    if not frequency[0] <= target <= frequency[-1]:
        raise ValueError(f"the band does not reach {target:g} Hz ({frequency[0]:g} to {frequency[-1]:g} Hz)")
    crossing = float(np.interp(target, frequency, vctrl))
    nearest = np.sort(np.argsort(np.abs(vctrl - crossing))[:4])
    curve, slope, value = np.polyfit(vctrl[nearest] - crossing, frequency[nearest], 2)

    # newton on the parabola from the straight-line crossing
    shift = 0.0
    for _ in range(8):
        shift -= (curve * shift**2 + slope * shift + value - target) / (2 * curve * shift + slope)
    return crossing + shift, float(2 * curve * shift + slope)


class Oscillator:
    """Free runs of one corner, one ngspice deck per band, several control voltages a deck."""

    def __init__(self, corner):
        self.corner = corner
        self.half = corner.vdd / 2
        self.runs = []
        self.statics = {}

    @property
    def cpu_seconds(self):
        return sum(run.cpu_seconds for run in self.runs)

    def vmid(self):
        """vmid of pll_bias from an operating point of the bias alone."""
        name = "bias_op"
        body = ["vdd vdd 0 {vdd}", "iref vdd iref {10u/rscale}", "ven en_bias 0 {vdd}",
                "xbias vdd 0 iref en_bias nbias pbias vmid pll_bias",
                ".control", "set num_threads=1", "op", "let level = v(vmid)", "echo vmid_op = $&level", ".endc"]
        run = Run(self.corner.folder, name, self.corner.deck("vco bench, bias operating point", "\n".join(body)), 0)
        self.runs.append(run)
        for line in run.log.read_text().splitlines():
            if line.startswith("vmid_op = "):
                value = float(line.split("=")[1])
                if not 0 < value < self.corner.vdd:
                    raise SimulationError(f"{name}: vmid {value} V lies outside the supply")
                return value
        raise SimulationError(f"{name}: no vmid in {run.log}")

    def supplies(self, band, vctrl):
        """Sources of a free run and their levels at time zero, which the uic start states as well."""
        vdd = self.corner.vdd
        lines = ["vdd vdd 0 {vdd}", "vcore core 0 {vdd}", "vphy vphy 0 {vdd}", "iref vdd iref {10u/rscale}",
                 "ven_bias en_bias 0 {vdd}", "ven_ldo en_ldo 0 {vdd}"]
        levels = {"vdd": vdd, "core": vdd, "vphy": vdd, "en_bias": vdd, "en_ldo": vdd}
        bits = {f"band{bit}": value for bit, value in enumerate(band_codes(band))}
        bits |= {f"{name}{bit}": code >> bit & 1 for name, code in TRIM.items() for bit in range(4)}
        lines += [f"v{net} {net} 0 {{vdd*{value}}}" for net, value in bits.items()]
        levels |= {net: vdd * value for net, value in bits.items()}

        # control voltage through the filter's resistor
        lines += [f"vsource source 0 {vctrl:.6f}", f"rsource source vctrl {{{FILTER_R}*rscale}}",
                  f"c2 vctrl 0 {{{FILTER_C2}*cscale}}", "cw_vctrl vctrl 0 {cwire}"]
        levels |= {"source": vctrl, "vctrl": vctrl}

        # regulator on its own supply, so that its power and the ring's can be read, and the phy's first stage
        lines += ["xbias vdd 0 iref en_bias nbias pbias vmid pll_bias",
                  "xldo core 0 en_ldo nbias pbias vctrl vring pll_ldo",
                  "xsplitter vdd 0 tap clk clkb pll_splitter",
                  "xloadp 0 vphy clk loadp INVx2_ASAP7_75t_R", "xloadn 0 vphy clkb loadn INVx2_ASAP7_75t_R",
                  "cloadp clk 0 20f", "cloadn clkb 0 20f", "cnextp loadp 0 2f", "cnextn loadn 0 2f"]
        return lines, levels

    def static(self, vctrl):
        """Net voltages of bias, trim DACs, regulator on a resistive load and splitter on a held tap at vctrl,
        and the voltages that a uic start moves onto them."""
        key = round(vctrl, 6)
        if key not in self.statics:
            name = f"static_{len(self.statics):02d}"
            lines, levels = self.supplies(0, vctrl)
            lines += [DIVIDER_BIAS, f"rring vring 0 {start.RING_LOAD_OHM}", f"vhold_tap tap 0 {TAP_MEAN * vctrl:.6f}"]
            title = f"vco bench, static point, vctrl {vctrl:.4f}"
            run, static = start.operating_point(self.corner, name, title, lines)
            kicks, stored = start.kicked_start(self.corner, name, lines, static, levels | {"tap": TAP_MEAN * vctrl})
            self.runs += [run] + kicks
            self.statics[key] = (static, stored)
        return self.statics[key]

    def deck(self, band, vctrl, static, stop, step, name, stored=None):
        """One free run, started with uic: the static blocks at their operating point, the sources at their
        levels, the ring kicked on its inner nodes with tap at its running mean, and the divider in one of
        its four states."""
        vdd = self.corner.vdd
        lines, levels = self.supplies(band, vctrl)
        lines += ["xring core 0 vring band0 band1 band2 band3 tap pll_ring", DIVIDER]
        ring = {"tap": TAP_MEAN * vctrl, "xring.ring2": 0.0, "xring.ring3": vctrl, "xring.vband": vdd}
        ring |= {f"xring.nband{bit}": vdd * (1 - value) for bit, value in enumerate(band_codes(band))}
        state = start.divider_state(vdd, static)
        stored = start.stored_voltages(static) if stored is None else stored
        lines.append(start.ic_line(stored | levels | ring | state))
        saved = " ".join(PROBES)
        lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set numdgt=12",
                  f"save {saved}", f"tran {step:.3e} {stop:.6e} 0 {step:.3e} uic", f"wrdata {name}.txt {saved}",
                  ".endc"]
        return "\n".join(lines)

    def sweep(self, band, points=POINTS, expected=FIRST_RANGE, tag=""):
        """One free run at each of `points` at `band`, sized from the expected range of its frequency.

        Where the frequencies fall outside the expected range, every point runs once more, sized from what
        they measured. Returns one record a point.
        """
        slowest, fastest = expected
        for attempt in range(2):
            # the divider on the splitter takes the divider decks' own 3 ps at most: at ff with the passives
            # 20% high, band 1's free run stopped on iref at 4.48 and 4 ps and ran through at 3.5 ps
            stop, step = stop_time(slowest), min(max_step(fastest), divider.MAX_STEP)
            names, waves = [], []
            for index, vctrl in enumerate(points):
                name = f"band{band:02d}{tag}_{index}" + ("_again" if attempt else "")
                static, stored = self.static(vctrl)
                text = self.deck(band, vctrl, static, stop, step, name, stored)
                title = f"vco bench, band {band}, vctrl {vctrl:.4f}"
                run = Run(self.corner.folder, name, self.corner.deck(title, text), stop)
                self.runs.append(run)
                names.append(name)
                waves.append(run.waves(f"{name}.txt", PROBES))
            rough = [self.rough_frequency(point, wave) for point, wave in zip(names, waves)]
            if min(rough) >= slowest and max(rough) <= fastest:
                return [self.figures(point, band, vctrl, wave, step)
                        for point, vctrl, wave in zip(names, points, waves)]
            slowest, fastest = min(slowest, 0.95 * min(rough)), max(fastest, 1.05 * max(rough))
        raise SimulationError(f"band {band}: the runs again still ran outside their expected frequencies")

    def rough_frequency(self, name, waves):
        rise = measure.edge_times(waves["time"], waves["v(clk)"], self.half)
        rise = rise[rise > SETTLE / 4]
        if rise.size < 3:
            raise SimulationError(f"{name}: clk rose {rise.size} times, so the ring does not run")
        return measure.frequency(rise)

    def figures(self, name, band, vctrl, waves, step):
        time = waves["time"]
        try:
            frequency, duty, skew = clock_figures(time, waves["v(clk)"], waves["v(clkb)"], self.half, SETTLE)
        except ValueError as error:
            raise SimulationError(f"{name} (band {band}, vctrl {vctrl:.4f} V): {error}") from None
        window = time >= SETTLE
        if step * frequency * STEPS_PER_CYCLE > 1 + 1e-9:
            raise SimulationError(f"{name}: a step of {step:g} s gives fewer than {STEPS_PER_CYCLE} a cycle")
        span = time[window][-1] - time[window][0]
        vring = float(np.trapezoid(waves["v(vring)"][window], time[window]) / span)
        current = float(np.trapezoid(-waves["i(vcore)"][window], time[window]) / span)
        return {"band": band, "vctrl": vctrl, "vring": vring, "f_hz": frequency, "duty": duty, "skew": skew,
                "core_power_w": current * self.corner.vdd}

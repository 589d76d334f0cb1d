import sys

import numpy as np

from pamring import measure
from pamring.spice import Corner, Run, SimulationError

F_REF = 400e6
RATIO = 16
F_OUT = F_REF * RATIO
PHASE_STEP = 100e-12
WINDOW = (0.35, 0.50)
TOLERANCE = 0.5e-3
FREE_STOP = 9e-9
FREE_FROM = 3e-9
CLOSED_STOP = 160e-9
SEARCH_RUNS = 10
LAST_CYCLES = 8
SPUR_CYCLES = 16

PRESET = {"band": 8, "trim_n": 8, "trim_p": 8, "icp": 1}

# the free runs hold the oscillator and the dividers alone, named as inside pll_core
OSCILLATOR = """xbias vdd 0 iref en_bias nbias pbias vmid pll_bias
xdivbias vdd 0 en_bias nbias pbias trim_n0 trim_n1 trim_n2 trim_n3 trim_p0 trim_p1 trim_p2 trim_p3 vb_n vb_p div_bias
xfilter vdd 0 vctrl vmid preset nbias pbias pll_filter
xldo vdd 0 en_ldo nbias pbias vctrl vring pll_ldo
xring vdd 0 vring band0 band1 band2 band3 tap pll_ring
xsplitter vdd 0 tap clk_out clkb_out pll_splitter
xdiv vdd 0 clk_out clkb_out vb_n vb_p i ib q qb cml_div4
xconvert vdd 0 i ib q qb nbias pbias div4 cml2cmos
xtspc vdd 0 div4 div_tspc tspc_div4
xdivbuf 0 vdd div_tspc div_clk BUFx2_ASAP7_75t_R
xrefbuf 0 vdd ref_in ref BUFx2_ASAP7_75t_R
cdivload div_clk 0 1f"""
CORE = """xcore vdd 0 iref ref_in band0 band1 band2 band3 trim_n0 trim_n1 trim_n2 trim_n3 trim_p0 trim_p1 trim_p2 trim_p3
+ icp0 icp1 en_bias en_ldo en_cp preset clk_out clkb_out div_clk phase_bad vctrl pll_core"""


def probes(inside):
    return ["v(clk_out)", "v(div_clk)", "v(ref_in)", f"v({inside}ref)", "v(vctrl)", f"v({inside}vring)", "i(vdd)"]


def sources(band, en_cp, ref_delay):
    codes = {"en_bias": 1, "en_ldo": 1, "en_cp": en_cp, "preset": 0}
    for name, width in (("band", 4), ("trim_n", 4), ("trim_p", 4), ("icp", 2)):
        value = band if name == "band" else PRESET[name]
        codes |= {f"{name}{bit}": value >> bit & 1 for bit in range(width)}
    lines = ["vdd vdd 0 {vdd}", "vphy vphy 0 {vdd}", "iref vdd iref {10u/rscale}"]
    lines += [f"v{name} {name} 0 {{vdd*{level}}}" for name, level in codes.items()]

    # reference with real edges through a source resistance
    lines += [f"vref refsource 0 pulse(0 {{vdd}} {ref_delay:.6e} 20p 20p 1.23n 2.5n)", "rref refsource ref_in 100"]

    # the phy's first stage on each output
    lines += ["xloadp 0 vphy clk_out loadp INVx2_ASAP7_75t_R", "xloadn 0 vphy clkb_out loadn INVx2_ASAP7_75t_R",
              "cloadp clk_out 0 20f", "cloadn clkb_out 0 20f", "cnextp loadp 0 2f", "cnextn loadn 0 2f"]
    return lines


def transient(name, stop, inside, vctrl, vring, vdd):
    low = vdd - 0.35
    # the filter starts at the preset voltage and the detector idle. The ring is kicked on its inner nodes
    # while tap sits near its running mean, so the splitter's coupling capacitor starts charged. The divider
    # starts in one of its four states, because its symmetric state leaves the CML-to-CMOS stage at
    # mid-rail, where the operating point fails.
    values = {"vctrl": vctrl, f"{inside}xfilter.vc1": vctrl, f"{inside}vring": vring, f"{inside}tap": 0.48 * vring,
              f"{inside}xring.ring2": 0, f"{inside}xring.ring3": vring,
              f"{inside}i": vdd, f"{inside}ib": low, f"{inside}xdiv.mid2": vdd, f"{inside}xdiv.mid2b": low,
              f"{inside}q": low, f"{inside}qb": vdd, f"{inside}xdiv.mid4": low, f"{inside}xdiv.mid4b": vdd}
    if inside:
        values |= {f"{inside}up": 0, f"{inside}dn": 0}
    initial = ".ic " + " ".join(f"v({node})={value:.6f}" for node, value in values.items())
    saved = " ".join(probes(inside))
    return [initial, ".options klu", ".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=12",
            f"save {saved}", f"tran 1p {stop:.6e} 0 1p", f"wrdata {name}.txt {saved}", ".endc"]


class Bench:
    def __init__(self, corner):
        self.corner = corner
        self.half = corner.vdd / 2
        self.runs = []

    def free_run(self, band, vctrl):
        name = f"free_{len(self.runs):02d}"
        body = sources(band, 0, 1e-9) + [OSCILLATOR] + transient(name, FREE_STOP, "", vctrl, vctrl, self.corner.vdd)
        run = Run(self.corner.folder, name, self.corner.deck(f"loop free run, band {band}, vctrl {vctrl:.4f}", "\n".join(body)), FREE_STOP)
        self.runs.append(run)
        waves = run.waves(f"{name}.txt", probes(""))
        time = waves["time"]
        clk = measure.edge_times(time, waves["v(clk_out)"], self.half)
        div = measure.edge_times(time, waves["v(div_clk)"], self.half)
        clk = clk[clk > FREE_FROM]
        if len(clk) < 20:
            raise SimulationError(f"{name}: the output toggled {len(clk)} times after {FREE_FROM * 1e9:g} ns")
        frequency = measure.frequency(clk)
        # the first div_clk edge may come from the divider's start, so it is left out
        late = div[1:]
        if len(late) < 2 or abs(measure.frequency(late) * RATIO / frequency - 1) > 0.01:
            raise SimulationError(f"{name}: div_clk does not run at a sixteenth of the output")
        window = time > FREE_FROM
        ring = float(np.mean(waves["v(vring)"][window]))
        ref_in = measure.edge_times(time, waves["v(ref_in)"], self.half)
        ref = measure.edge_times(time, waves["v(ref)"], self.half)
        delay = float(np.median(ref[:len(ref_in)] - ref_in[:len(ref)]))
        return {"f": frequency, "vring": ring, "div_first": float(div[0]), "buffer_delay": delay, "vctrl": vctrl}

    def lock_voltage(self, band):
        """Illinois regula falsi on the control voltage, inside the control window, to TOLERANCE."""
        low, high = (self.free_run(band, vctrl) for vctrl in WINDOW)
        if not low["f"] < F_OUT < high["f"]:
            return None, (1 if high["f"] < F_OUT else -1)
        residual_low, residual_high, kept = low["f"] - F_OUT, high["f"] - F_OUT, None
        for _ in range(SEARCH_RUNS):
            vctrl = low["vctrl"] - residual_low * (high["vctrl"] - low["vctrl"]) / (residual_high - residual_low)
            point = self.free_run(band, vctrl)
            slope = (high["f"] - low["f"]) / (high["vctrl"] - low["vctrl"])
            if abs(point["f"] - F_OUT) / slope < TOLERANCE or high["vctrl"] - low["vctrl"] < TOLERANCE:
                return point, 0
            if point["f"] < F_OUT:
                low, residual_low = point, point["f"] - F_OUT
                residual_high /= 2 if kept == "low" else 1
                kept = "low"
            else:
                high, residual_high = point, point["f"] - F_OUT
                residual_low /= 2 if kept == "high" else 1
                kept = "high"
        raise SimulationError(f"no lock voltage within {TOLERANCE * 1e3:g} mV after {SEARCH_RUNS} runs at band {band}")

    def preset(self):
        band = PRESET["band"]
        for _ in range(4):
            point, direction = self.lock_voltage(band)
            if point:
                return band, point
            band += direction
            if not 0 <= band <= 15:
                break
        raise SimulationError(f"no band near {PRESET['band']} reaches {F_OUT / 1e9:g} GHz inside the control window")

    def closed_run(self, band, point):
        name = "closed"
        ref_delay = point["div_first"] + PHASE_STEP - point["buffer_delay"] - 10e-12
        while ref_delay < 0:
            ref_delay += 1 / F_REF
        body = sources(band, 1, ref_delay) + [CORE, "cdivload div_clk 0 1f"]
        body += transient(name, CLOSED_STOP, "xcore.", point["vctrl"], point["vring"], self.corner.vdd)
        run = Run(self.corner.folder, name, self.corner.deck(f"loop closed, band {band}", "\n".join(body)), CLOSED_STOP)
        self.runs.append(run)
        return run, run.waves(f"{name}.txt", probes("xcore."))


def figures(bench, band, point, run, waves):
    time = waves["time"]
    ref = measure.edge_times(time, waves["v(xcore.ref)"], bench.half)
    div = measure.edge_times(time, waves["v(div_clk)"], bench.half)
    used, errors = measure.phase_errors(ref, div)
    settled = measure.settled_error(errors, LAST_CYCLES)
    start, stop = used[-LAST_CYCLES - 1], used[-1]
    power = measure.average_power(time, -waves["i(vdd)"], bench.corner.vdd, start, stop)
    clk = measure.edge_times(time, waves["v(clk_out)"], bench.half)
    spur = measure.spur_dbc(clk[clk > used[-SPUR_CYCLES - 1]], F_REF)
    np.savetxt(bench.corner.folder / "phase_error.csv", np.column_stack([used, errors]), delimiter=",",
               header="ref_edge_s,phase_error_s", comments="")
    cycles = CLOSED_STOP * F_REF
    return {
        "band": band,
        "lock_vctrl_v": point["vctrl"],
        "start_error_mhz": abs(point["f"] - F_OUT) / 1e6,
        "initial_error_ps": errors[0] * 1e12,
        "settled_error_ps": settled * 1e12,
        "final_vctrl_v": float(np.mean(waves["v(vctrl)"][time > start])),
        "power_mw": power * 1e3,
        "spur_dbc": spur,
        "search_runs": len(bench.runs) - 1,
        "closed_cpu_s": run.cpu_seconds,
        "cpu_s_per_ref_cycle": run.cpu_seconds / cycles,
        "bench_cpu_s": sum(one.cpu_seconds for one in bench.runs),
    }


def main():
    try:
        corner = Corner()
        bench = Bench(corner)
        band, point = bench.preset()
        run, waves = bench.closed_run(band, point)
        values = figures(bench, band, point, run, waves)
    except (SimulationError, ValueError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

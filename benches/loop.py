"""Closed-loop transistor bench: preset search, phase step, lock."""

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
FREE_STOP = 12e-9
FREE_FROM = 4e-9
CLOSED_STOP = 200e-9
SEARCH_RUNS = 10
LAST_CYCLES = 8
SPUR_CYCLES = 16

PRESET = {"band": 8, "trim_n": 8, "trim_p": 8, "icp": 1}
PROBES = ["v(clk_out)", "v(div_clk)", "v(ref_in)", "v(xcore.ref)", "v(vctrl)", "v(xcore.vring)", "i(vdd)"]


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
    lines += ["xcore vdd 0 iref ref_in band0 band1 band2 band3 trim_n0 trim_n1 trim_n2 trim_n3 trim_p0 trim_p1 trim_p2 trim_p3",
              "+ icp0 icp1 en_bias en_ldo en_cp preset clk_out clkb_out div_clk phase_bad vctrl pll_core", "cdivload div_clk 0 1f"]
    return lines


def transient(name, stop, start_vctrl, start_vring):
    # the ring gets a kick and the detector starts idle; the filter starts at the preset voltage
    initial = (f".ic v(vctrl)={start_vctrl:.6f} v(xcore.xfilter.vc1)={start_vctrl:.6f} v(xcore.vring)={start_vring:.6f}"
               " v(xcore.tap)=0 v(xcore.up)=0 v(xcore.dn)=0")
    return [initial, ".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=12", f"save {' '.join(PROBES)}",
            f"tran 1p {stop:.6e} 0 1p", f"wrdata {name}.txt {' '.join(PROBES)}", ".endc"]


class Bench:
    def __init__(self, corner):
        self.corner = corner
        self.half = corner.vdd / 2
        self.runs = []

    def free_run(self, band, vctrl, vring=None):
        name = f"free_{len(self.runs):02d}"
        body = sources(band, 0, 1e-9) + transient(name, FREE_STOP, vctrl, vctrl if vring is None else vring)
        run = Run(self.corner.folder, name, self.corner.deck(f"loop free run, band {band}, vctrl {vctrl:.4f}", "\n".join(body)), FREE_STOP)
        self.runs.append(run)
        waves = run.waves(f"{name}.txt", PROBES)
        time = waves["time"]
        clk = measure.edge_times(time, waves["v(clk_out)"], self.half)
        div = measure.edge_times(time, waves["v(div_clk)"], self.half)
        clk = clk[clk > FREE_FROM]
        if len(clk) < 20:
            raise SimulationError(f"{name}: the output toggled {len(clk)} times after {FREE_FROM * 1e9:g} ns")
        frequency = measure.frequency(clk)
        late = div[div > FREE_FROM]
        if len(late) < 3 or abs(measure.frequency(late) * RATIO / frequency - 1) > 0.01:
            raise SimulationError(f"{name}: div_clk does not run at a sixteenth of the output")
        window = time > FREE_FROM
        ring = float(np.mean(waves["v(xcore.vring)"][window]))
        ref_in = measure.edge_times(time, waves["v(ref_in)"], self.half)
        ref = measure.edge_times(time, waves["v(xcore.ref)"], self.half)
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
        body = sources(band, 1, ref_delay) + transient(name, CLOSED_STOP, point["vctrl"], point["vring"])
        run = Run(self.corner.folder, name, self.corner.deck(f"loop closed, band {band}", "\n".join(body)), CLOSED_STOP)
        self.runs.append(run)
        return run, run.waves(f"{name}.txt", PROBES)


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

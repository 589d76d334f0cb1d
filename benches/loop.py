import sys

import numpy as np

from pamring import measure
from pamring.calibrate import EDGE_FROM, F_OUT, F_REF, PRESET, Calibration, probes, sources, transient
from pamring.spice import Corner, Run, SimulationError

PHASE_STEP = 100e-12
CLOSED_STOP = 160e-9
LAST_CYCLES = 8
SPUR_CYCLES = 16

CORE = """xcore vdd 0 iref ref_in band0 band1 band2 band3 trim_n0 trim_n1 trim_n2 trim_n3 trim_p0 trim_p1 trim_p2 trim_p3
+ icp0 icp1 en_bias en_ldo en_cp preset clk_out clkb_out div_clk phase_bad vctrl pll_core"""


class Bench(Calibration):
    def closed_run(self, band, trim_p, point):
        name = "closed"
        ref_delay = point["div_first"] + PHASE_STEP - point["buffer_delay"] - 10e-12
        while ref_delay < 0:
            ref_delay += 1 / F_REF
        body = sources(band, trim_p, 1, ref_delay) + [CORE, "cdivload div_clk 0 1f"]
        present = {"xbias", "xdivbias", "xfilter", "xldo", "xsplitter", "xdiv", "xcp"}
        body += transient(name, CLOSED_STOP, "xcore.", point["vctrl"], self.static(point["vctrl"]), self.corner.vdd, present)
        run = Run(self.corner.folder, name, self.corner.deck(f"loop closed, band {band}", "\n".join(body)), CLOSED_STOP)
        self.runs.append(run)
        return run, run.waves(f"{name}.txt", probes("xcore."))


def figures(bench, band, trim_p, point, run, waves):
    time = waves["time"]
    ref = measure.edge_times(time, waves["v(xcore.ref)"], bench.half)
    div = measure.edge_times(time, waves["v(div_clk)"], bench.half)
    ref, div = ref[ref > EDGE_FROM], div[div > EDGE_FROM]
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
        "trim_p": trim_p,
        "lock_vctrl_v": point["vctrl"],
        "gain_ghz_per_v": point["gain"] / 1e9,
        "start_error_mhz": abs(point["f_divided"] - F_OUT) / 1e6,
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
        band, vmid, _ = bench.band_search()
        trim_p = PRESET["trim_p"]
        lock, gain = bench.lock_voltage(band, vmid)
        point = bench.divided(band, trim_p, lock) | {"gain": gain}
        run, waves = bench.closed_run(band, trim_p, point)
        values = figures(bench, band, trim_p, point, run, waves)
    except (SimulationError, ValueError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

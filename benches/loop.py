import resource
import sys

import numpy as np

from benches import model as model_bench
from pamring import measure, model
from pamring.calibrate import EDGE_FROM, F_OUT, F_REF, Calibration, probes, sources, transient
from pamring.spice import Corner, Run, SimulationError

PHASE_STEP = 100e-12
LAST_CYCLES = 8
SPUR_CYCLES = 16

# the closed run lasts until the model's error has stayed below SETTLED for LAST_CYCLES, and a margin,
# within a fixed range of reference cycles
SETTLED = 2e-12
MARGIN_CYCLES = 12
CLOSED_CYCLES = (64, 120)
MODEL_CYCLES = 200

CORE = """xcore vdd 0 iref ref_in band0 band1 band2 band3 trim_n0 trim_n1 trim_n2 trim_n3 trim_p0 trim_p1 trim_p2 trim_p3
+ icp0 icp1 en_bias en_ldo en_cp preset clk_out clkb_out div_clk phase_bad vctrl pll_core"""


class Bench(Calibration):
    def closed_run(self, band, trim_p, point, stop):
        name = "closed"
        ref_delay = point["div_first"] + PHASE_STEP - point["buffer_delay"] - 10e-12
        while ref_delay < 0:
            ref_delay += 1 / F_REF
        body = sources(band, trim_p, 1, ref_delay) + [CORE, "cdivload div_clk 0 1f"]
        present = {"xbias", "xdivbias", "xfilter", "xldo", "xsplitter", "xdiv", "xcp"}
        body += transient(name, stop, "xcore.", point["vctrl"], self.static(point["vctrl"]), self.corner.vdd, present)
        run = Run(self.corner.folder, name, self.corner.deck(f"loop closed, band {band}", "\n".join(body)), stop)
        self.runs.append(run)
        return run, run.waves(f"{name}.txt", probes("xcore."))


def closed_cycles(parameters, band, vctrl):
    """Reference cycles of the closed run, from the model's settling after the same phase step."""
    errors = np.abs(model.step_response(parameters, band, vctrl, PHASE_STEP, MODEL_CYCLES))
    late = np.flatnonzero(errors >= SETTLED)
    settled = int(late[-1]) + 1 if late.size else 0
    return int(np.clip(settled + LAST_CYCLES + MARGIN_CYCLES, *CLOSED_CYCLES)), settled


def figures(bench, point, run, waves, stop):
    time = waves["time"]
    ref = measure.edge_times(time, waves["v(xcore.ref)"], bench.half)
    div = measure.edge_times(time, waves["v(div_clk)"], bench.half)
    ref, div = ref[ref > EDGE_FROM], div[div > EDGE_FROM]
    used, errors = measure.phase_errors(ref, div)
    settled = measure.settled_error(errors, LAST_CYCLES)
    start, end = used[-LAST_CYCLES - 1], used[-1]
    power = measure.average_power(time, -waves["i(vdd)"], bench.corner.vdd, start, end)
    clk = measure.edge_times(time, waves["v(clk_out)"], bench.half)
    spur = measure.spur_dbc(clk[clk > used[-SPUR_CYCLES - 1]], F_REF)
    np.savetxt(bench.corner.folder / "phase_error.csv", np.column_stack([used, errors]), delimiter=",",
               header="ref_edge_s,phase_error_s", comments="")
    values = {
        "start_error_mhz": abs(point["f_divided"] - F_OUT) / 1e6,
        "initial_error_ps": errors[0] * 1e12,
        "settled_error_ps": settled * 1e12,
        "final_vctrl_v": float(np.mean(waves["v(vctrl)"][time > start])),
        "power_mw": power * 1e3,
        "spur_dbc": spur,
        "closed_cpu_s": run.cpu_seconds,
        "cpu_s_per_ref_cycle": run.cpu_seconds / (stop * F_REF),
    }
    return values, errors


def main():
    try:
        corner = Corner()
        bench = Bench(corner)
        result = model_bench.fit(corner, bench, noise=False)
        p, band, trim_p, lock = result.parameters, result.band, result.trim_p, result.lock
        point = bench.divided(band, trim_p, lock)
        cycles, model_settled = closed_cycles(p, band, lock["vctrl"])
        stop = cycles / F_REF
        run, waves = bench.closed_run(band, trim_p, point, stop)
        values, errors = figures(bench, point, run, waves, stop)

        # the model takes the step that the transistors saw at their first compared edge
        predicted = model.step_response(p, band, lock["vctrl"], -errors[0], errors.size)
        np.savetxt(corner.folder / "model_error.csv", predicted, delimiter=",", header="phase_error_s", comments="")
        values["step_mismatch_pct"] = model.step_mismatch_pct(predicted, errors)
        values["model_settled_cycles"] = model_settled
        values["closed_cycles"] = cycles
    except (SimulationError, ValueError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        return 1
    values = result.figures | values
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    values["bench_cpu_s"] = usage.ru_utime + usage.ru_stime
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

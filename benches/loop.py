import argparse
import math
import resource
import sys

import numpy as np

from benches import model as model_bench
from pamring import measure, model
from pamring.calibrate import EDGE_FROM, F_OUT, F_REF, Calibration, driven, probes, sources, transient
from pamring.spice import Corner, PausedRun, Run, SimulationError

PHASE_STEP = 100e-12
LAST_CYCLES = 8
TEN_CYCLES = 10

# the spur, the power and the level of phase_bad are taken over the last cycles, well after the error settles
SETTLED_CYCLES = 32

# the whole settling runs on until every error of its last SETTLED_CYCLES is under the rows' 10 ps and the last
# LAST_CYCLES are within LAST_BOUND, judged every CHECK_CYCLES from FIRST_CHECK; a part that has not settled
# by SETTLING_CAP fails the bench
WINDOW_BOUND = 10e-12
LAST_BOUND = 5e-12
FIRST_CHECK = 40
CHECK_CYCLES = 4
SETTLING_CAP = 200

# an error that stays below SETTLED from some cycle on has settled there
SETTLED = 2e-12

# 1 ps moved the settled error by 0.09 ps and the spur by 0.3 dB at tt (make lock-fine at commit 2e6f8c0)
STEP = 1.5e-12

CORE = """xcore vdd 0 iref ref_in band0 band1 band2 band3 trim_n0 trim_n1 trim_n2 trim_n3 trim_p0 trim_p1 trim_p2 trim_p3
+ icp0 icp1 en_bias en_ldo en_cp preset clk_out clkb_out div_clk phase_bad vctrl pll_core"""
PHASE_BAD = "v(phase_bad)"

# a uic start leaves the long mirrors of the bias and the pump with their internal nodes at 0 V, and they
# take some 5 ns to return. Switched on at the first reference edge, the pump drew vctrl down by 57 mV at
# ss and the loop slipped a cycle, so the pump comes on PUMP_DELAY_CYCLES later
PUMP_DELAY_CYCLES = 6

# the whole core's start run, which ends before the pump comes on
START_RUN = 10e-9


class Bench(Calibration):
    def closed_body(self, band, trim_p, point, stop, step, extra, name, delay, paused=False):
        ref_delay = first_reference(point)
        pump_on = ref_delay + (0.5 + delay) / F_REF
        body = sources(band, trim_p, 1, ref_delay, pump_on=pump_on) + [CORE, "cdivload div_clk 0 1f"]
        present = {"xbias", "xdivbias", "xfilter", "xldo", "xsplitter", "xdiv", "xcp"}
        held = driven(band, trim_p, 0, self.corner.vdd)
        body += transient(name, stop, "xcore.", point["vctrl"], self.static(point["vctrl"]), held, present, step,
                          extra, paused)
        return self.corner.deck(f"loop closed, band {band}", "\n".join(body)), pump_on

    def closed_run(self, band, trim_p, point, stop, step=1e-12, extra=(), minutes=40, name="closed",
                   delay=PUMP_DELAY_CYCLES):
        deck, pump_on = self.closed_body(band, trim_p, point, stop, step, extra, name, delay)
        run = Run(self.corner.folder, name, deck, stop, minutes)
        self.runs.append(run)
        return run, run.waves(f"{name}.txt", probes("xcore.") + list(extra)), pump_on

    def paused_run(self, band, trim_p, point, cap, step, extra=(), name="closed", delay=PUMP_DELAY_CYCLES):
        """The closed run of closed_run as a PausedRun, up to `cap` (s) at most."""
        deck, pump_on = self.closed_body(band, trim_p, point, cap, step, extra, name, delay, paused=True)
        tran = f"tran {step:.4g} {cap:.6e} 0 {step:.4g} uic"
        run = PausedRun(self.corner.folder, name, deck, tran, probes("xcore.") + list(extra))
        self.runs.append(run)
        return run, pump_on


def own_phase(bench, band, trim_p, point, step=STEP):
    """point with div_first moved to the whole core's own div_clk phase, from a start run of the same deck.

    The bias's and the pump's long mirrors return slowly from the uic start, so the chain's first edges can
    come later in the whole core than in the free run (about 400 ps at ss). The start run stops before the
    pump comes on, so the settling repeats it until then, and its last div_clk edge, moved back by whole
    reference periods, sets the reference's phase.
    """
    period = 1 / F_REF
    run, waves, _ = bench.closed_run(band, trim_p, point, START_RUN, step, name="start")
    div = measure.edge_times(waves["time"], waves["v(div_clk)"], bench.half)
    div = div[div > EDGE_FROM]
    if div.size < 2:
        raise SimulationError(f"start run: {div.size} div_clk edges after {EDGE_FROM * 1e9:g} ns")
    shift = round((div[-1] - point["div_first"]) / period)
    return point | {"div_first": float(div[-1] - shift * period)}, run.cpu_seconds


def first_reference(point):
    """Time of the reference source's first edge: 100 ps after the first div_clk edge of the free run."""
    ref_delay = point["div_first"] + PHASE_STEP - point["buffer_delay"] - 10e-12
    while ref_delay < 0:
        ref_delay += 1 / F_REF
    return ref_delay


def phase_series(time, ref_wave, div_wave, half, after):
    """Phase errors of the reference edges after `after`, and every div_clk edge after the uic start."""
    ref = measure.edge_times(time, ref_wave, half)
    div = measure.edge_times(time, div_wave, half)
    ref, div = ref[ref > after], div[div > EDGE_FROM]
    used, errors = measure.phase_errors(ref, div)
    return used, errors, div


def settled_window(used, cycles=SETTLED_CYCLES):
    """Start and end of the last `cycles` reference cycles, from the reference edges of the phase series."""
    if isinstance(cycles, bool) or not isinstance(cycles, (int, np.integer)) or cycles < 1:
        raise ValueError(f"cycles must be a positive integer, got {cycles!r}")
    used = np.asarray(used, dtype=float)
    if used.ndim != 1 or not np.all(np.isfinite(used)) or np.any(np.diff(used) <= 0):
        raise ValueError("reference edges must be a finite, increasing series")
    if used.size < cycles + 1:
        raise ValueError(f"{used.size} reference edges hold fewer than the {cycles} cycles asked")
    return float(used[-cycles - 1]), float(used[-1])


def settled_enough(errors, window=SETTLED_CYCLES, bound=WINDOW_BOUND, last=LAST_CYCLES, last_bound=LAST_BOUND):
    """Whether every |error| of the last `window` cycles is under bound and of the last `last` within last_bound.
    A series shorter than the window has not settled."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size == 0 or not np.all(np.isfinite(errors)):
        raise ValueError("errors must be a finite, non-empty series")
    if not 0 < last <= window or not 0 < last_bound <= bound:
        raise ValueError(f"the last {last} cycles within {last_bound!r} must lie inside the {window} under {bound!r}")
    if errors.size < window:
        return False
    return bool(np.all(np.abs(errors[-window:]) < bound) and np.all(np.abs(errors[-last:]) <= last_bound))


def settled_cycle(errors, bound=SETTLED):
    """The cycle (counted from 1) after which |error| stays below bound, or None if the last is not below."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size == 0 or not np.all(np.isfinite(errors)):
        raise ValueError("errors must be a finite, non-empty series")
    late = np.flatnonzero(np.abs(errors) >= bound)
    if late.size and late[-1] == errors.size - 1:
        return None
    return int(late[-1]) + 1 if late.size else 0


def overshoot(errors):
    """Largest error of the sign opposite to the first, and its cycle (counted from 1); (0, 0) if none."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size == 0 or not np.all(np.isfinite(errors)) or errors[0] == 0:
        raise ValueError("errors must be a finite, non-empty series with a first error")
    beyond = -np.sign(errors[0]) * errors
    index = int(np.argmax(beyond))
    return (float(beyond[index]), index + 1) if beyond[index] > 0 else (0.0, 0)


def level_max(time, wave, start, stop):
    """Highest sample of wave within [start, stop]."""
    time, wave = np.asarray(time, dtype=float), np.asarray(wave, dtype=float)
    if time.ndim != 1 or wave.shape != time.shape or not np.all(np.isfinite(wave)):
        raise ValueError("wave must be a finite series with one sample for each time")
    inside = (time >= start) & (time <= stop)
    if not np.any(inside):
        raise ValueError(f"no sample within [{start!r}, {stop!r}]")
    return float(np.max(wave[inside]))


def flagged_cycles(time, phase_bad, ref_edges, used, half):
    """Cycles (counted from 1 over `used`) whose phase_bad is high at the next reference edge, where the logic
    samples it. The last cycle of a run has no next edge and is not judged."""
    time, phase_bad = np.asarray(time, dtype=float), np.asarray(phase_bad, dtype=float)
    if time.ndim != 1 or phase_bad.shape != time.shape or not np.all(np.isfinite(phase_bad)):
        raise ValueError("phase_bad must be a finite series with one sample for each time")
    ref_edges, used = np.asarray(ref_edges, dtype=float), np.asarray(used, dtype=float)
    if used.size == 0 or ref_edges.size == 0:
        raise ValueError("no reference edges")
    flagged = []
    for index, edge in enumerate(used):
        later = ref_edges[ref_edges > edge + 1e-12]
        if later.size == 0:
            break
        if np.interp(later[0], time, phase_bad) > half:
            flagged.append(index + 1)
    return flagged


def model_flags(parameters, band, vctrl, step_s, cycles):
    """Cycles (counted from 1) that the edge model flags with phase_bad, started as model.step_response is."""
    edges = model.EdgeModel(parameters, band, vctrl)
    trim = (parameters.trim_window[0] + parameters.trim_window[1]) // 2
    flagged = []
    for index in range(cycles):
        shift = step_s if index == 0 else 0.0
        if edges.reference_cycle(band, trim, True, False, reference_shift_s=shift).phase_bad:
            flagged.append(index + 1)
    return flagged


def settle(bench, band, trim_p, point, step, cap=SETTLING_CAP):
    """The whole settling, paused every CHECK_CYCLES from FIRST_CHECK until settled_enough; its cycles, run
    and waves. Reaching `cap` cycles unsettled fails."""
    period = 1 / F_REF
    end = first_reference(point) + (PUMP_DELAY_CYCLES + 0.5) * period
    check = ["v(xcore.ref)", "v(div_clk)"]
    run, pump_on = bench.paused_run(band, trim_p, point, end + cap * period, step, [PHASE_BAD])
    try:
        cycles = min(FIRST_CHECK, cap)
        while True:
            waves = run.run_to(end + cycles * period, "check.txt", check)
            _, errors, _ = phase_series(waves["time"], waves["v(xcore.ref)"], waves["v(div_clk)"], bench.half,
                                        pump_on)
            if settled_enough(errors):
                break
            if cycles >= cap:
                worst = np.max(np.abs(errors[-LAST_CYCLES:])) * 1e12 if errors.size >= LAST_CYCLES else math.nan
                raise SimulationError(f"the whole settling has not settled after {cap} cycles (last {LAST_CYCLES} up "
                                      f"to {worst:.2f} ps)")
            cycles = min(cycles + CHECK_CYCLES, cap)
        (run.folder / "check.txt").unlink()
        names = probes("xcore.") + [PHASE_BAD]
        waves = run.write(f"{run.name}.txt", names)
    finally:
        run.close()
    return cycles, run, waves, pump_on


def whole_settling(bench, result, point, step=STEP, cap=SETTLING_CAP):
    """The phase step on the whole transistor core from the preset state, and its figures."""
    p, band, lock = result.parameters, result.band, result.lock
    period = 1 / F_REF
    point, start_cpu = own_phase(bench, band, result.trim_p, point, step)
    cycles, run, waves, pump_on = settle(bench, band, result.trim_p, point, step, cap)
    time = waves["time"]
    used, errors, div = phase_series(time, waves["v(xcore.ref)"], waves["v(div_clk)"], bench.half, pump_on)
    if errors.size < cycles:
        raise ValueError(f"{errors.size} reference cycles with a div_clk edge near them, {cycles} run")

    # count and correction over the first ten cycles
    inside = (div > used[0] - period / 2) & (div < used[0] + (TEN_CYCLES - 0.5) * period)
    ten = errors[:TEN_CYCLES]

    # spur, power and phase_bad once settled
    start, end = settled_window(used)
    clk = measure.edge_times(time, waves["v(clk_out)"], bench.half)
    ref = measure.edge_times(time, waves["v(xcore.ref)"], bench.half)
    flagged = flagged_cycles(time, waves[PHASE_BAD], ref, used, bench.half)
    model_flagged = model_flags(p, band, lock["vctrl"], -errors[0], errors.size)
    predicted = model.step_response(p, band, lock["vctrl"], -errors[0], errors.size)
    settled = settled_cycle(errors)
    beyond, beyond_cycle = overshoot(errors)
    values = {
        "settled_error_ps": measure.settled_error(errors, LAST_CYCLES) * 1e12,
        "lock_error_pp_ps": float(np.ptp(errors[-LAST_CYCLES:])) * 1e12,
        "initial_error_ps": errors[0] * 1e12,
        "overshoot_ps": beyond * 1e12,
        "overshoot_cycle": beyond_cycle,
        "settled_cycle": errors.size if settled is None else settled,
        "closed_cycles": errors.size,
        "ten_count": int(np.count_nonzero(inside)),
        "ten_first_error_ps": ten[0] * 1e12,
        "ten_last_error_ps": ten[-1] * 1e12,
        "ten_correction_pct": 100 * (ten[0] - ten[-1]) / ten[0],
        "step_mismatch_pct": model.step_mismatch_pct(predicted, errors, PHASE_STEP),
        "spur_dbc": measure.spur_dbc(clk[(clk > start) & (clk <= end)], F_REF),
        "power_mw": measure.average_power(time, -waves["i(vdd)"], bench.corner.vdd, start, end) * 1e3,
        "final_vctrl_v": float(np.mean(waves["v(vctrl)"][time > start])),
        "phase_bad_max_v": level_max(time, waves[PHASE_BAD], start, end),
        "flagged_cycles": len(flagged),
        "flagged_last_cycle": flagged[-1] if flagged else 0,
        "model_flagged_cycles": len(model_flagged),
        "model_flagged_last_cycle": model_flagged[-1] if model_flagged else 0,
        "transistor_cpu_s": run.cpu_seconds,
        "start_run_cpu_s": start_cpu,
        "cpu_s_per_ref_cycle": run.cpu_seconds / (run.stop * F_REF),
    }
    print("cycles flagged by the transistors: " + (", ".join(map(str, flagged)) or "none"))
    print("cycles flagged by the model: " + (", ".join(map(str, model_flagged)) or "none"))
    return values, np.column_stack([used, errors, predicted])


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="benches.loop")
    parser.add_argument("--step", type=float, default=STEP, help="time step of the whole settling (s)")
    step = parser.parse_args(arguments).step
    try:
        corner = Corner()
        bench = Bench(corner)
        result = model_bench.fit(corner, bench, noise=False)
        result.parameters.to_json(corner.folder / "parameters.json")
        point = bench.divided(result.band, result.trim_p, result.lock)
        values, series = whole_settling(bench, result, point, step=step)
        np.savetxt(corner.folder / "phase_error.csv", series, delimiter=",",
                   header="ref_edge_s,phase_error_s,model_error_s", comments="")
        values |= {"start_error_mhz": abs(point["f_divided"] - F_OUT) / 1e6, "step_ps": step * 1e12}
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

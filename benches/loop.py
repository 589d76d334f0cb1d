import argparse
import math
import resource
import sys

import numpy as np

from benches import model as model_bench
from pamring import blocks, measure, model
from pamring.calibrate import (EDGE_FROM, F_OUT, F_REF, RATIO, Calibration, driven, inside_core, probes, raw_points,
                               sources, transient)
from pamring.spice import IPTAT, Corner, PausedRun, Run, SimulationError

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

CORE = """xcore vdd 0 iref iptat ref_in band0 band1 band2 band3 trim_n0 trim_n1 trim_n2 trim_n3 trim_p0 trim_p1 trim_p2 trim_p3
+ icp0 icp1 en_bias en_ldo en_cp preset clk_out clkb_out div_clk phase_bad vctrl pll_core
""" + IPTAT
PHASE_BAD = "v(phase_bad)"
VDD = "v(vdd)"
PFD = "xpfd vdd 0 ref div_clk up upb dn dnb phase_bad pll_pfd"
PFD_RUN = 0.4e-9

# vdd reaches the core through the series resistance and inductance of its bumps and package path, from an
# ideal source that stands for the board and its decoupling. On the die side vdd holds the core with its own
# decoupling bank (pll_decap) and nothing else.
PACKAGE_R = blocks.PACKAGE_R
PACKAGE_L = blocks.PACKAGE_L

# the pump stays off, and the reference low, until the div_clk period moves less than DRIFT a cycle over the
# last DRIFT_PERIODS, judged every OFF_CHECK cycles from OFF_FIRST; the start error is read from those periods
DRIFT = 0.2e-12
DRIFT_PERIODS = 4
OFF_FIRST = 4
OFF_CHECK = 2
OFF_CAP = 40

# the reference starts REFERENCE_LEAD cycles before the pump, so the PFD runs its own pulses when the loop
# closes, with its edges PHASE_STEP after div_clk's; the pump comes on half a cycle after a reference edge
REFERENCE_LEAD = 2
FAR = 1.0

# 5 mVpp at 100 MHz on the board side of the package once settled, judged from RIPPLE_SKIP after it starts over
# RIPPLE_PERIODS, with a quadratic trend and RIPPLE_HARMONICS harmonics fitted to clk_out's edges
RIPPLE_VPP = model_bench.RIPPLE_VPP
RIPPLE_HZ = 100e6
RIPPLE_SKIP = 100e-9
RIPPLE_PERIODS = 3
RIPPLE_HARMONICS = 3
TAIL = 0.2e-9


class Bench(Calibration):
    def closed_run(self, band, trim_p, vctrl, cap, step, extra=(), name="closed"):
        """The whole core as a paused run up to `cap` (s), started from the running state of one long free run
        at band, trim_p and vctrl, with vdd through the package, the reference low and the pump off."""
        vdd = self.corner.vdd
        state = self.snapshot(band, trim_p, vctrl)
        body = sources(band, trim_p, 1, FAR, pump_on=FAR) + [CORE, "cdivload div_clk 0 1f"]
        body[0] = "\n".join([f"vdd supply 0 dc {{vdd}} sin({{vdd}} 0 {RIPPLE_HZ:.6e} 0 0 0)",
                             f"rpackage supply package {PACKAGE_R}",
                             f"lpackage package vdd {PACKAGE_L:.6e} ic={state['current']:.6e}"])
        static = self.static(vctrl)
        nets = {node: volts for node, volts in state["nets"].items() if node != "ref" and not node.startswith("xrefbuf.")}
        nets |= {node: volts for node, volts in static.items() if node.startswith("xcp.")}
        nets |= self.pfd_state(state["nets"]["div_clk"] > vdd / 2)
        held = driven(band, trim_p, 0, vdd) | {"supply": vdd, "package": vdd}
        body += transient(name, cap, "xcore.", vctrl, inside_core(nets, "xcore."), held, paused=True)
        deck = self.corner.deck(f"loop closed, band {band}", "\n".join(body))
        tran = f"tran {step:.4g} {cap:.6e} 0 {step:.4g}"
        run = PausedRun(self.corner.folder, name, deck, tran, probes("xcore.") + [PHASE_BAD, VDD] + list(extra))
        self.runs.append(run)
        return run, state

    def pfd_state(self, divider_high):
        """Every net of the PFD with the reference low after a div_clk edge, dn set and up clear, as the closed
        deck holds it while the pump is off: the last time point of a short uic run of the PFD alone. Its
        precharged and stacked nodes float in an operating point, so the closed deck states them."""
        vdd = self.corner.vdd
        fall = "" if divider_high else f" 150p {vdd:.6g} 170p 0"
        body = ["vdd vdd 0 {vdd}", "vref ref 0 0", f"vdiv div_clk 0 pwl(0 0 50p 0 70p {vdd:.6g}{fall})", PFD,
                ".control", "save all", f"tran 1e-12 {PFD_RUN:.3e} {PFD_RUN - 10e-12:.3e} 1e-12 uic",
                "set filetype=ascii", "write pfd_state.raw", ".endc"]
        run = Run(self.corner.folder, "pfd_state", self.corner.deck("PFD held with dn set", "\n".join(body)), PFD_RUN)
        self.runs.append(run)
        last = raw_points(run, self.corner.folder / "pfd_state.raw")[-1]
        if not last["dn"] > vdd / 2 > last["up"]:
            raise SimulationError(f"pfd_state did not end with dn set and up clear; see {run.log}")
        return {node: volts for node, volts in last.items()
                if node not in ("time", "vdd", "div_clk") and not node.startswith("i(")}


def pump_off(bench, run, period):
    """Run with the pump off until the div_clk period settles; the last DRIFT_PERIODS periods and their drift
    (s a cycle)."""
    cycles = OFF_FIRST
    while True:
        waves = run.run_to(cycles * period, "check.txt", ["v(div_clk)"])
        div = measure.edge_times(waves["time"], waves["v(div_clk)"], bench.half)
        div = div[div > EDGE_FROM]
        periods = np.diff(div)
        if periods.size > DRIFT_PERIODS and np.all(np.abs(np.diff(periods[-DRIFT_PERIODS - 1:])) < DRIFT):
            return div, periods[-DRIFT_PERIODS:], float(np.mean(np.diff(periods[-DRIFT_PERIODS - 1:])))
        if cycles >= OFF_CAP:
            raise SimulationError(f"the div_clk period still moves by more than {DRIFT * 1e12:g} ps a cycle after "
                                  f"{OFF_CAP} cycles with the pump off ({div.size} edges)")
        cycles += OFF_CHECK


def closing_times(div, periods, now, buffer_delay, vdd):
    """The reference's first edge (the pulse's delay), PHASE_STEP after a coming div_clk edge at the PFD, and
    the time at which the pump comes on, with the alter commands that set them."""
    period = float(np.mean(periods))
    edge = div[-1] + period
    while edge + PHASE_STEP - buffer_delay - 10e-12 < now + 0.1 / F_REF:
        edge += period
    delay = edge + PHASE_STEP - buffer_delay - 10e-12
    pump_on = delay + (REFERENCE_LEAD + 0.5) / F_REF
    commands = [f"alter @vref[pulse] = [ 0 {vdd:.6g} {delay:.6e} 20p 20p 1.23n 2.5n ]",
                f"alter @ven_cp[pwl] = [ 0 0 {pump_on:.6e} 0 {pump_on + 20e-12:.6e} {vdd:.6g} ]"]
    return delay, pump_on, commands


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


def settle(bench, run, pump_on, cap=SETTLING_CAP):
    """Run on from the pump's start, pausing every CHECK_CYCLES from FIRST_CHECK, until settled_enough; the
    cycles run. Reaching `cap` cycles unsettled fails."""
    period = 1 / F_REF
    end = pump_on
    check = ["v(xcore.ref)", "v(div_clk)"]
    cycles = min(FIRST_CHECK, cap)
    while True:
        waves = run.run_to(end + cycles * period, "check.txt", check)
        _, errors, _ = phase_series(waves["time"], waves["v(xcore.ref)"], waves["v(div_clk)"], bench.half, pump_on)
        if settled_enough(errors):
            return cycles
        if cycles >= cap:
            worst = np.max(np.abs(errors[-LAST_CYCLES:])) * 1e12 if errors.size >= LAST_CYCLES else math.nan
            raise SimulationError(f"the whole settling has not settled after {cap} cycles (last {LAST_CYCLES} up "
                                  f"to {worst:.2f} ps)")
        cycles = min(cycles + CHECK_CYCLES, cap)


def whole_settling(bench, result, point, step=STEP, cap=SETTLING_CAP, ripple_hz=RIPPLE_HZ, ripple_skip=RIPPLE_SKIP):
    """The phase step on the whole transistor core from its own lock, then the supply ripple, and their figures."""
    p, band, lock = result.parameters, result.band, result.lock
    period = 1 / F_REF
    vdd = bench.corner.vdd
    limit = (OFF_CAP + REFERENCE_LEAD + 2 + cap) * period + ripple_skip + RIPPLE_PERIODS / ripple_hz + TAIL
    run, state = bench.closed_run(band, result.trim_p, lock["vctrl"], limit, step)
    try:
        # pump off, then the reference and the pump
        div, periods, drift = pump_off(bench, run, period)
        start_hz = RATIO / float(np.mean(periods))
        delay, pump_on, commands = closing_times(div, periods, run.stop, point["buffer_delay"], vdd)
        run.command(commands)
        cycles = settle(bench, run, pump_on, cap)

        # ripple on the settled core
        ripple_on = run.stop
        run.command([f"alter @vdd[sin] = [ {vdd:.6g} {RIPPLE_VPP / 2:.6e} {ripple_hz:.6e} {ripple_on:.6e} 0 0 ]"])
        end = ripple_on + ripple_skip + RIPPLE_PERIODS / ripple_hz
        run.run_to(end + TAIL, "check.txt", ["v(div_clk)"])
        (run.folder / "check.txt").unlink()
        waves = run.write(f"{run.name}.txt", probes("xcore.") + [PHASE_BAD, VDD])
    finally:
        run.close()

    time = waves["time"]
    used, errors, div = phase_series(time, waves["v(xcore.ref)"], waves["v(div_clk)"], bench.half, pump_on)
    kept = used < ripple_on
    used, errors = used[kept], errors[kept]
    if errors.size < cycles:
        raise ValueError(f"{errors.size} reference cycles with a div_clk edge near them, {cycles} run")

    # count and correction over the first ten cycles
    inside = (div > used[0] - period / 2) & (div < used[0] + (TEN_CYCLES - 0.5) * period)
    ten = errors[:TEN_CYCLES]

    # spur, power, phase_bad and the supply's bounce once settled
    start, stop = settled_window(used)
    clk = measure.edge_times(time, waves["v(clk_out)"], bench.half)
    ref = measure.edge_times(time, waves["v(xcore.ref)"], bench.half)
    flagged = flagged_cycles(time, waves[PHASE_BAD], ref, used, bench.half)

    # the model from the same state: its oscillator at the transistors' pump-off frequency, and their first error
    model_vctrl = model.lock_vctrl(p, band, start_hz)
    model_flagged = model_flags(p, band, model_vctrl, -errors[0], errors.size)
    predicted = model.step_response(p, band, model_vctrl, -errors[0], errors.size)
    settled = settled_cycle(errors)
    beyond, beyond_cycle = overshoot(errors)
    rippled = (clk >= ripple_on + ripple_skip) & (clk <= end)
    values = {
        "start_error_mhz": abs(start_hz - F_OUT) / 1e6,
        "start_frequency_ghz": start_hz / 1e9,
        "start_drift_ps_per_cycle": drift * 1e12,
        "pump_off_cycles": int(np.count_nonzero(div < pump_on)),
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
        "model_start_vctrl_v": model_vctrl,
        "model_lock_vctrl_v": model.lock_vctrl(p, band),
        "spur_dbc": measure.spur_dbc(clk[(clk > start) & (clk <= stop)], F_REF),
        "power_mw": measure.average_power(time, -waves["i(vdd)"], vdd, start, stop) * 1e3,
        "final_vctrl_v": float(np.mean(waves["v(vctrl)"][(time > start) & (time <= stop)])),
        "phase_bad_max_v": level_max(time, waves[PHASE_BAD], start, stop),
        "vdd_bounce_mvpp": measure.peak_to_peak(time, waves[VDD], start, stop) * 1e3,
        "flagged_cycles": len(flagged),
        "flagged_last_cycle": flagged[-1] if flagged else 0,
        "model_flagged_cycles": len(model_flagged),
        "model_flagged_last_cycle": model_flagged[-1] if model_flagged else 0,
        "ripple_jitter_pp_ps": measure.tone_jitter_pp(clk[rippled], ripple_hz, ripple_on + ripple_skip, end,
                                                      RIPPLE_HARMONICS) * 1e12,
        "ripple_edges": int(np.count_nonzero(rippled)),
        "vdd_ripple_mvpp": measure.tone_amplitude(time, waves[VDD], ripple_hz, ripple_on + ripple_skip,
                                                  RIPPLE_PERIODS) * 2e3,
        "vring_ripple_mvpp": measure.tone_amplitude(time, waves["v(xcore.vring)"], ripple_hz,
                                                    ripple_on + ripple_skip, RIPPLE_PERIODS) * 2e3,
        "snapshot_cpu_s": state["run"].cpu_seconds,
        "transistor_cpu_s": run.cpu_seconds,
        "cpu_s_per_ref_cycle": run.cpu_seconds / (run.stop * F_REF),
    }
    print("cycles flagged by the transistors: " + (", ".join(map(str, flagged)) or "none"))
    print("cycles flagged by the model: " + (", ".join(map(str, model_flagged)) or "none"))
    return values, np.column_stack([used, errors, predicted])


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="benches.loop")
    parser.add_argument("--step", type=float, default=STEP, help="time step of the whole settling (s)")
    parser.add_argument("--ripple-hz", type=float, default=RIPPLE_HZ, help="frequency of the supply ripple (Hz)")
    parser.add_argument("--ripple-skip", type=float, default=RIPPLE_SKIP,
                        help="time from the ripple's start to the first edge judged (s)")
    options = parser.parse_args(arguments)
    step = options.step
    try:
        corner = Corner()
        bench = Bench(corner)
        result = model_bench.fit(corner, bench, noise=False, supply=True)
        result.parameters.to_json(corner.folder / "parameters.json")
        point = bench.divided(result.band, result.trim_p, result.lock)
        bench.close()
        values, series = whole_settling(bench, result, point, step=step, ripple_hz=options.ripple_hz,
                                        ripple_skip=options.ripple_skip)

        # the model's figure at the same frequency, from the same fit
        transfer = model.closed_loop_response(result.parameters, result.band, result.lock["vctrl"])
        values |= model_bench.ripple_figures(result, transfer, options.ripple_hz)
        values["ripple_model_diff_pct"] = model_bench.ripple_agreement_pct(values["ripple_model_pp_ps"],
                                                                           values["ripple_jitter_pp_ps"])
        values["ripple_hz"] = options.ripple_hz
        np.savetxt(corner.folder / "phase_error.csv", series, delimiter=",",
                   header="ref_edge_s,phase_error_s,model_error_s", comments="")
        values |= {"search_error_mhz": abs(point["f_divided"] - F_OUT) / 1e6, "step_ps": step * 1e12}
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

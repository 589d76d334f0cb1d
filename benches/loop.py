import math
import resource
import sys
import tomllib
from pathlib import Path

import numpy as np

from benches import model as model_bench
from pamring import measure, mismatch, model, start
from pamring.calibrate import EDGE_FROM, F_OUT, F_REF, Calibration, driven, probes, sources, transient
from pamring.spice import Corner, Run, SimulationError

PHASE_STEP = 100e-12
LAST_CYCLES = 8

# the settling run lasts until the model's error has stayed below SETTLED for LAST_CYCLES, and a margin,
# within a fixed range of reference cycles
SETTLED = 2e-12
MARGIN_CYCLES = 12
CLOSED_CYCLES = (64, 160)
MODEL_CYCLES = 200

# the fallback pair: settling with the behavioural oscillator and dividers, then the whole transistor core
# from the same state. Its first ten reference cycles give the count and the correction, and the spur and
# power come from its last eight, where the step is mostly corrected.
TEN_CYCLES = 10
TRANSISTOR_CYCLES = 16
TRANSISTOR_STEP = 1.5e-12
FIRST_EDGE = 1.2e-9
TUNING_POINTS = 5

# trap rings on the PFD's inner nodes above this step: 5 ps stopped with "timestep too small" at ff
SETTLING_STEP = 2e-12
SETTLING_MAX_STEP = 3e-12

# the pump and PFD mismatch spur: ten reference cycles of the settling deck from its lock state, with
# delvtrand on every device of MISMATCHED, once for each of the mismatch module's seeds and once without
MISMATCHED = ("pll_pfd", "pll_cp")
LOCKED_CYCLES = 10
CONFIG = Path(__file__).resolve().parent.parent / "signoff/pll.toml"

# the whole transistor deck took 26 CPU-seconds a reference cycle at tt with steps of 1 ps, so 64 cycles
# and the model's own benches pass the 30 minutes that a loop run may take at a corner, and every corner
# takes the fallback pair
BEHAVIOURAL = Path(__file__).resolve().parent.parent / "spice/behavioural/pll_oscdiv.sp"

SETTLING = """xrefbuf 0 vdd ref_in ref BUFx2_ASAP7_75t_R
xpfd vdd 0 ref div_clk up upb dn dnb phase_bad pll_pfd
xcp vdd 0 up upb dn dnb icp0 icp1 en_cp nbias pbias vctrl pll_cp
xfilter vdd 0 vctrl vmid preset nbias pbias pll_filter
xbias vdd 0 iref en_bias nbias pbias vmid pll_bias
xldo vdd 0 en_ldo nbias pbias vctrl vring pll_ldo
xosc vdd 0 vring div_clk pll_oscdiv
cref ref 0 {cwire}
cdivload div_clk 0 1f"""

# the loop's slow nets, whose voltages at the end of the settling run are its lock state
STATE_NETS = ["vctrl", "xfilter.vc1", "vring", "xldo.gate", "xldo.mirror", "xldo.tail", "xldo.sink"]
SETTLING_PROBES = ["v(div_clk)", "v(ref)"] + [f"v({net})" for net in STATE_NETS]

CORE = """xcore vdd 0 iref ref_in band0 band1 band2 band3 trim_n0 trim_n1 trim_n2 trim_n3 trim_p0 trim_p1 trim_p2 trim_p3
+ icp0 icp1 en_bias en_ldo en_cp preset clk_out clkb_out div_clk phase_bad vctrl pll_core"""


class Bench(Calibration):
    def closed_run(self, band, trim_p, point, stop, step=1e-12):
        name = "closed"
        ref_delay = first_reference(point)
        pump_on = ref_delay + 0.5 / F_REF
        body = sources(band, trim_p, 1, ref_delay, pump_on=pump_on) + [CORE, "cdivload div_clk 0 1f"]
        present = {"xbias", "xdivbias", "xfilter", "xldo", "xsplitter", "xdiv", "xcp"}
        held = driven(band, trim_p, 0, self.corner.vdd)
        body += transient(name, stop, "xcore.", point["vctrl"], self.static(point["vctrl"]), held, present, step)
        run = Run(self.corner.folder, name, self.corner.deck(f"loop closed, band {band}", "\n".join(body)), stop)
        self.runs.append(run)
        return run, run.waves(f"{name}.txt", probes("xcore.")), pump_on

    def settling_run(self, result, point, stop, phase_step=PHASE_STEP, corner=None, name="settling", state=None):
        """The loop with the oscillator, splitter and dividers replaced by pll_oscdiv, fitted at the corner.

        The reference comes phase_step late. state holds net voltages that replace the start at the lock
        voltage, and a corner of mismatch.Corner puts the run on its own deck and folder.
        """
        corner = corner or self.corner
        p, band, lock = result.parameters, result.band, result.lock
        f_div = F_OUT / 16
        delay = -2 * math.pi * f_div * p.divider_delay_s
        angle = 1.5 * math.pi - delay - 2 * math.pi * f_div * FIRST_EDGE
        ref_delay = settling_reference(point, phase_step)
        pump_on = ref_delay + 0.5 / F_REF
        own = [vring for code, vring, _ in p.tuning.points() if code == band]
        volts = np.linspace(min(own), max(own), TUNING_POINTS)
        fitted = [f"osc_v{index}={vring:.6f} osc_f{index}={p.tuning.frequency(band, vring):.6e}"
                  for index, vring in enumerate(volts)]
        fitted += [f"load_v{index}={vring:.4f} load_i{index}={current:.6e}"
                   for index, (vring, current) in enumerate(sorted(result.ring_load.items()))]
        body = [".param " + " ".join(fitted) + f" osc_delay={delay:.6f}"]
        body += sources(band, result.trim_p, 1, ref_delay, loads=False, pump_on=pump_on)
        body += [f'.include "{BEHAVIOURAL}"', SETTLING]
        state = state or {}
        static = self.static(lock["vctrl"]) | state
        values = driven(band, result.trim_p, 0, self.corner.vdd) | {
            "vctrl": lock["vctrl"], "xfilter.vc1": lock["vctrl"], "xosc.x": math.cos(angle), "xosc.y": math.sin(angle),
            "up": 0, "dn": 0, "upb": self.corner.vdd, "dnb": self.corner.vdd}
        values |= {node: volts for node, volts in state.items() if node in values}
        stored = start.initial_conditions(static, "", {"xbias", "xfilter", "xldo", "xcp"})
        saved = " ".join(SETTLING_PROBES)
        body += [".ic " + " ".join(f"v({node})={value:.6f}" for node, value in values.items()) + " " + stored,
                 ".options klu", ".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=12",
                 f"save {saved}", f"tran {SETTLING_STEP:.1e} {stop:.6e} 0 {SETTLING_MAX_STEP:.1e} uic",
                 f"wrdata {name}.txt {saved}", ".endc"]
        run = Run(corner.folder, name, corner.deck(f"loop settling, behavioural oscillator, band {band}",
                                                   "\n".join(body)), stop)
        self.runs.append(run)
        return run, run.waves(f"{name}.txt", SETTLING_PROBES), pump_on


def closed_cycles(parameters, band, vctrl):
    """Reference cycles of the closed run, from the model's settling after the same phase step."""
    errors = np.abs(model.step_response(parameters, band, vctrl, PHASE_STEP, MODEL_CYCLES))
    late = np.flatnonzero(errors >= SETTLED)
    settled = int(late[-1]) + 1 if late.size else 0
    return int(np.clip(settled + LAST_CYCLES + MARGIN_CYCLES, *CLOSED_CYCLES)), settled


def settling_reference(point, phase_step=PHASE_STEP):
    """Time of the reference source's first edge in the settling deck, whose first div_clk edge is at FIRST_EDGE."""
    return FIRST_EDGE + phase_step - point["buffer_delay"] - 10e-12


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


def row_corners(figure, config=CONFIG):
    """The corners at which a row of the configuration holds the figure, None for every corner."""
    rows = [row for row in tomllib.loads(Path(config).read_text()).get("spec", []) if row.get("figure") == figure]
    if not rows:
        raise ValueError(f"no row of {config} holds {figure}")
    corners = [row.get("corners") for row in rows]
    return None if None in corners else sorted({name for names in corners for name in names})


def worst_spur(spurs):
    """(seed, dBc) of the highest spur."""
    if not spurs:
        raise ValueError("no spur to compare")
    seed = max(spurs, key=lambda key: spurs[key])
    return seed, spurs[seed]


def lock_state(waves):
    """Mean voltage of each of STATE_NETS over the last reference period of a settling run."""
    time = waves["time"]
    end = time[-1]
    # a time average, which average_power gives with one volt
    return {net: measure.average_power(time, waves[f"v({net})"], 1.0, end - 1 / F_REF, end) for net in STATE_NETS}


def locked_spur(bench, result, point, state, phase_step, corner=None, cycles=LOCKED_CYCLES, name="locked"):
    """Reference spur from the f_ref tone of vring over `cycles` from the lock state of the settling deck,
    that tone's amplitude (V), the phase errors and the run."""
    period = 1 / F_REF
    pump_on = settling_reference(point, phase_step) + 0.5 * period
    stop = pump_on + cycles * period + 10e-12
    run, waves, pump_on = bench.settling_run(result, point, stop, phase_step, corner, name, state)
    _, errors, _ = phase_series(waves["time"], waves["v(ref)"], waves["v(div_clk)"], bench.half, pump_on)
    gain = result.parameters.tuning.gain(result.band, result.lock["vring"])
    amplitude = measure.tone_amplitude(waves["time"], waves["v(vring)"], F_REF, pump_on, cycles)
    return measure.fm_spur_dbc(amplitude, gain, F_REF), amplitude, errors, run


def mismatch_spurs(bench, result, point, state, phase_step, settled):
    """The locked spur without mismatch and for every seed of the pump and PFD mismatch.

    The reference edge that a locked run first counts comes before any pump current, so its error falls one
    for one as the reference is delayed. A run of two cycles from phase_step sets the delay at which that
    error is the settled error of the settling run.
    """
    _, _, errors, first = locked_spur(bench, result, point, state, phase_step, cycles=2, name="locked_phase")
    phase_step += errors[0] - settled
    spur, amplitude, errors, run = locked_spur(bench, result, point, state, phase_step)
    values = {"locked_spur_dbc": spur, "locked_ripple_uv": amplitude * 1e6, "locked_first_error_ps": errors[0] * 1e12,
              "locked_last_error_ps": errors[-1] * 1e12}
    spurs, amplitudes, seconds = {}, {}, first.cpu_seconds + run.cpu_seconds
    for seed in mismatch.SEEDS:
        corner = mismatch.Corner(bench.corner, MISMATCHED, seed)
        spurs[seed], amplitudes[seed], _, run = locked_spur(bench, result, point, state, phase_step, corner)
        seconds += run.cpu_seconds
    print("mismatch spur by seed: " + ", ".join(f"seed {seed} {spurs[seed]:.2f} dBc" for seed in spurs))
    seed, worst = worst_spur(spurs)
    return values | {"mismatch_spur_dbc": worst, "mismatch_worst_seed": seed,
                     "mismatch_ripple_uv": amplitudes[seed] * 1e6, "mismatch_cpu_s": seconds}


def transistor_figures(bench, run, waves, stop, pump_on):
    """Power and spur over the last reference cycles of a run of the whole transistor core."""
    time = waves["time"]
    used, errors, div = phase_series(time, waves["v(xcore.ref)"], waves["v(div_clk)"], bench.half, pump_on)
    cycles = min(LAST_CYCLES, used.size - 1)
    start, end = used[-cycles - 1], used[-1]
    power = measure.average_power(time, -waves["i(vdd)"], bench.corner.vdd, start, end)
    clk = measure.edge_times(time, waves["v(clk_out)"], bench.half)
    spur = measure.spur_dbc(clk[clk > start], F_REF)
    values = {
        "power_mw": power * 1e3,
        "spur_dbc": spur,
        "final_vctrl_v": float(np.mean(waves["v(vctrl)"][time > start])),
        "transistor_cpu_s": run.cpu_seconds,
        "cpu_s_per_ref_cycle": run.cpu_seconds / (stop * F_REF),
    }
    return values, used, errors, div


def fallback_pair(bench, result, point, cycles):
    """Settling with the behavioural oscillator and dividers, and ten cycles of the transistor core."""
    p, lock = result.parameters, result.lock
    period = 1 / F_REF
    stop = FIRST_EDGE + PHASE_STEP + (cycles + 0.5) * period
    run, waves, pump_on = bench.settling_run(result, point, stop)
    used, errors, _ = phase_series(waves["time"], waves["v(ref)"], waves["v(div_clk)"], bench.half, pump_on)
    settling = model.step_response(p, result.band, lock["vctrl"], -errors[0], errors.size)
    values = {"settled_error_ps": measure.settled_error(errors, LAST_CYCLES) * 1e12,
              "initial_error_ps": errors[0] * 1e12,
              "settling_mismatch_pct": model.step_mismatch_pct(settling, errors),
              "settling_cpu_s": run.cpu_seconds}

    # the whole core from the same state and the same step
    stop = first_reference(point) + (TRANSISTOR_CYCLES + 0.5) * period
    ten, ten_waves, pump_on = bench.closed_run(result.band, result.trim_p, point, stop, TRANSISTOR_STEP)
    ten_values, ten_used, all_errors, div = transistor_figures(bench, ten, ten_waves, stop, pump_on)
    ten_errors = all_errors[:TEN_CYCLES]
    inside = (div > ten_used[0] - period / 2) & (div < ten_used[0] + (TEN_CYCLES - 0.5) * period)
    predicted = model.step_response(p, result.band, lock["vctrl"], -ten_errors[0], ten_errors.size)
    values |= ten_values | {
        "ten_count": int(np.count_nonzero(inside)),
        "ten_first_error_ps": ten_errors[0] * 1e12,
        "ten_last_error_ps": ten_errors[-1] * 1e12,
        "ten_correction_pct": 100 * (ten_errors[0] - ten_errors[-1]) / ten_errors[0],
        "step_mismatch_pct": model.step_mismatch_pct(predicted, ten_errors),
        "lock_error_pp_ps": float(np.ptp(all_errors[-LAST_CYCLES:])) * 1e12,
    }
    return values, used, errors, settling, lock_state(waves)


def main():
    try:
        corner = Corner()
        bench = Bench(corner)
        result = model_bench.fit(corner, bench, noise=False)
        p, band, lock = result.parameters, result.band, result.lock
        p.to_json(corner.folder / "parameters.json")
        point = bench.divided(band, result.trim_p, lock)
        cycles, model_settled = closed_cycles(p, band, lock["vctrl"])
        values, used, errors, predicted, state = fallback_pair(bench, result, point, cycles)
        np.savetxt(corner.folder / "phase_error.csv", np.column_stack([used, errors, predicted]), delimiter=",",
                   header="ref_edge_s,phase_error_s,model_error_s", comments="")
        values |= {"start_error_mhz": abs(point["f_divided"] - F_OUT) / 1e6, "closed_cycles": cycles,
                   "model_settled_cycles": model_settled}

        # mismatch only where its row holds, because the seeds cost several CPU-minutes
        corners = row_corners("loop.mismatch_spur_dbc")
        if corners is None or corner.name in corners:
            settled = float(np.mean(errors[-LAST_CYCLES:]))
            values |= mismatch_spurs(bench, result, point, state, PHASE_STEP + errors[0], settled)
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

import math
import resource
import sys
from pathlib import Path

import numpy as np

from benches import model as model_bench
from benches.loop import phase_series
from pamring import measure, mismatch, start
from pamring.calibrate import F_OUT, F_REF, RATIO, Calibration, driven, sources
from pamring.spice import Corner, Run, SimulationError

# ten reference cycles of the behavioural deck from its lock state, with delvtrand on every device of
# MISMATCHED, once for each of the mismatch module's seeds and once without
MISMATCHED = ("pll_pfd", "pll_cp")
LOCKED_CYCLES = 10
ALIGN_CYCLES = 2

# at the calibration's lock voltage the deck ran 14 MHz slow at tt, from its five-point tuning table and its
# regulator on the ring's measured load, so its own lock voltage is searched with the pump held off: free
# runs of FREE_CYCLES after SKIP_CYCLES of start, by the secant method, to FREQUENCY_TOLERANCE within LOCK_RUNS
FREE_CYCLES = 6
SKIP_CYCLES = 2
FREQUENCY_TOLERANCE = 0.5e6
LOCK_RUNS = 4

FIRST_EDGE = 1.2e-9
TUNING_POINTS = 5

# trap rings on the PFD's inner nodes above this step: 5 ps stopped with "timestep too small" at ff
STEP = 2e-12
MAX_STEP = 3e-12

BEHAVIOURAL = Path(__file__).resolve().parent.parent / "spice/behavioural/pll_oscdiv.sp"

DECK = """xrefbuf 0 vdd ref_in ref BUFx2_ASAP7_75t_R
xpfd vdd 0 ref div_clk up upb dn dnb phase_bad pll_pfd
xcp vdd 0 up upb dn dnb icp0 icp1 en_cp nbias pbias vctrl pll_cp
xfilter vdd 0 vctrl vmid preset nbias pbias pll_filter
xbias vdd 0 iref en_bias nbias pbias vmid pll_bias
xldo vdd 0 en_ldo nbias pbias vctrl vring pll_ldo
xosc vdd 0 vring div_clk pll_oscdiv
cref ref 0 {cwire}
cdivload div_clk 0 1f"""
PROBES = ["v(div_clk)", "v(ref)", "v(vring)"]


class Bench(Calibration):
    def locked_run(self, result, point, stop, delay, vctrl, corner=None, name="locked", pump=True):
        """The loop with the oscillator, splitter and dividers replaced by pll_oscdiv, fitted at the corner and
        started at vctrl, with the reference `delay` after the first div_clk edge at FIRST_EDGE. A corner of
        mismatch.Corner puts the run on its own deck and folder. Without pump, en_cp stays low."""
        corner = corner or self.corner
        p, band = result.parameters, result.band
        f_div = F_OUT / 16
        rotation = -2 * math.pi * f_div * p.divider_delay_s
        angle = 1.5 * math.pi - rotation - 2 * math.pi * f_div * FIRST_EDGE
        ref_delay = reference_time(point, delay)
        pump_on = ref_delay + 0.5 / F_REF if pump else stop + 1 / F_REF
        own = [vring for code, vring, _ in p.tuning.points() if code == band]
        volts = np.linspace(min(own), max(own), TUNING_POINTS)
        fitted = [f"osc_v{index}={vring:.6f} osc_f{index}={p.tuning.frequency(band, vring):.6e}"
                  for index, vring in enumerate(volts)]
        fitted += [f"load_v{index}={vring:.4f} load_i{index}={current:.6e}"
                   for index, (vring, current) in enumerate(sorted(result.ring_load.items()))]
        body = [".param " + " ".join(fitted) + f" osc_delay={rotation:.6f}"]
        body += sources(band, result.trim_p, 1, ref_delay, loads=False, pump_on=pump_on)
        body += [f'.include "{BEHAVIOURAL}"', DECK]
        values = driven(band, result.trim_p, 0, self.corner.vdd) | {
            "vctrl": vctrl, "xfilter.vc1": vctrl, "xosc.x": math.cos(angle), "xosc.y": math.sin(angle),
            "up": 0, "dn": 0, "upb": self.corner.vdd, "dnb": self.corner.vdd}
        stored = start.initial_conditions(self.static(vctrl), "", {"xbias", "xfilter", "xldo", "xcp"})
        saved = " ".join(PROBES)
        body += [".ic " + " ".join(f"v({node})={value:.6f}" for node, value in values.items()) + " " + stored,
                 ".options klu", ".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=12",
                 f"save {saved}", f"tran {STEP:.1e} {stop:.6e} 0 {MAX_STEP:.1e} uic", f"wrdata {name}.txt {saved}",
                 ".endc"]
        run = Run(corner.folder, name, corner.deck(f"locked loop, behavioural oscillator, band {band}",
                                                   "\n".join(body)), stop)
        self.runs.append(run)
        return run, run.waves(f"{name}.txt", PROBES), pump_on


def reference_time(point, delay):
    """Time of the reference source's first edge, `delay` after the deck's first div_clk edge at FIRST_EDGE."""
    return FIRST_EDGE + delay - point["buffer_delay"] - 10e-12


def worst_spur(spurs):
    """(seed, dBc) of the highest spur."""
    if not spurs:
        raise ValueError("no spur to compare")
    seed = max(spurs, key=lambda key: spurs[key])
    return seed, spurs[seed]


def free_frequency(bench, result, point, vctrl, name):
    """Output frequency of the deck at vctrl with the pump off, from its div_clk edges."""
    period = 1 / F_REF
    stop = FIRST_EDGE + (SKIP_CYCLES + FREE_CYCLES + 0.5) * period
    run, waves, _ = bench.locked_run(result, point, stop, 0.0, vctrl, name=name, pump=False)
    div = measure.edge_times(waves["time"], waves["v(div_clk)"], bench.half)
    div = div[div > FIRST_EDGE + (SKIP_CYCLES - 0.5) * period]
    if div.size < FREE_CYCLES:
        raise SimulationError(f"{name}: {div.size} div_clk edges after the start, {FREE_CYCLES} needed")
    return RATIO * measure.frequency(div), run


def deck_lock(bench, result, point):
    """The control voltage at which the deck runs at F_OUT with the pump off, and (vctrl, f) of each run."""
    p, band = result.parameters, result.band
    slope = p.tuning.gain(band, result.lock["vring"]) * p.ldo_gain
    vctrl, tried, seconds = result.lock["vctrl"], [], 0.0
    for index in range(LOCK_RUNS):
        hertz, run = free_frequency(bench, result, point, vctrl, f"deck_free_{index}")
        tried.append((vctrl, hertz))
        seconds += run.cpu_seconds
        if abs(hertz - F_OUT) < FREQUENCY_TOLERANCE:
            return vctrl, tried, seconds
        if len(tried) > 1 and tried[-1][1] != tried[-2][1]:
            slope = (tried[-1][1] - tried[-2][1]) / (tried[-1][0] - tried[-2][0])
        vctrl -= (hertz - F_OUT) / slope
    runs = ", ".join(f"{volts:.5f} V {hertz / 1e9:.5f} GHz" for volts, hertz in tried)
    raise SimulationError(f"the deck did not reach {F_OUT / 1e9:g} GHz within {LOCK_RUNS} runs: {runs}")


def locked_spur(bench, result, point, delay, vctrl, corner=None, cycles=LOCKED_CYCLES, name="locked"):
    """Reference spur from the f_ref tone of vring over `cycles` from the lock state, that tone's amplitude (V),
    the phase errors and the run."""
    period = 1 / F_REF
    stop = reference_time(point, delay) + (cycles + 0.5) * period + 10e-12
    run, waves, pump_on = bench.locked_run(result, point, stop, delay, vctrl, corner, name)
    _, errors, _ = phase_series(waves["time"], waves["v(ref)"], waves["v(div_clk)"], bench.half, pump_on)
    gain = result.parameters.tuning.gain(result.band, result.lock["vring"])
    amplitude = measure.tone_amplitude(waves["time"], waves["v(vring)"], F_REF, pump_on, cycles)
    return measure.fm_spur_dbc(amplitude, gain, F_REF), amplitude, errors, run


def mismatch_spurs(bench, result, point):
    """The locked spur without mismatch and for every seed of the pump and PFD mismatch.

    The reference edge that a locked run first counts comes before any pump current, so its error falls one
    for one as the reference is delayed. A run of two cycles sets the delay at which that error is zero.
    """
    vctrl, tried, searched = deck_lock(bench, result, point)
    print("deck free runs: " + ", ".join(f"vctrl {volts:.5f} V {hertz / 1e9:.5f} GHz" for volts, hertz in tried))
    _, _, errors, first = locked_spur(bench, result, point, 0.0, vctrl, cycles=ALIGN_CYCLES, name="locked_phase")
    delay = float(errors[0])
    spur, amplitude, errors, run = locked_spur(bench, result, point, delay, vctrl)
    values = {"locked_spur_dbc": spur, "locked_ripple_uv": amplitude * 1e6, "locked_first_error_ps": errors[0] * 1e12,
              "locked_last_error_ps": errors[-1] * 1e12,
              "locked_error_max_ps": measure.settled_error(errors, errors.size) * 1e12,
              "deck_lock_vctrl_v": vctrl, "deck_lock_offset_mv": (vctrl - result.lock["vctrl"]) * 1e3,
              "deck_free_runs": len(tried)}
    spurs, amplitudes, seconds = {}, {}, searched + first.cpu_seconds + run.cpu_seconds
    for seed in mismatch.SEEDS:
        corner = mismatch.Corner(bench.corner, MISMATCHED, seed)
        spurs[seed], amplitudes[seed], _, run = locked_spur(bench, result, point, delay, vctrl, corner)
        seconds += run.cpu_seconds
    print("mismatch spur by seed: " + ", ".join(f"seed {seed} {spurs[seed]:.2f} dBc" for seed in spurs))
    seed, worst = worst_spur(spurs)
    return values | {"mismatch_spur_dbc": worst, "mismatch_worst_seed": seed,
                     "mismatch_ripple_uv": amplitudes[seed] * 1e6, "mismatch_cpu_s": seconds}


def main():
    try:
        corner = Corner()
        bench = Bench(corner)
        result = model_bench.fit(corner, bench, noise=False)
        point = bench.divided(result.band, result.trim_p, result.lock)
        values = mismatch_spurs(bench, result, point)
    except (SimulationError, ValueError) as error:
        print(f"spurmc bench failed: {error}", file=sys.stderr)
        return 1
    values = result.figures | values
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    values["bench_cpu_s"] = usage.ru_utime + usage.ru_stime
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

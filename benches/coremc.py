import math
import os
import resource
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import replace
from pathlib import Path

import numpy as np

from benches import model as model_bench
from benches.loop import phase_series
from pamring import blocks, calibrate, measure, mismatch, model, start
from pamring.calibrate import F_OUT, F_REF, RATIO, Calibration, driven, sources
from pamring.spice import IPTAT, Corner, Run, SimulationError

# seeds run side by side, one ngspice thread each; CI runs four, a shared machine fewer
WORKERS = int(os.environ.get("COREMC_WORKERS", "4"))

# every device of the core's analog blocks but the divider path, which divmc covers, at 12 mV / sqrt(nfin)
MISMATCHED = ("pll_bias", "pll_cp", "pll_pfd", "pll_filter", "pll_ldo", "pll_ring", "pll_splitter")

# ten reference cycles of the behavioural deck from each seed's lock state, then forty for the two seeds
# whose error is largest after ten
LOCKED_CYCLES = 10
ALIGN_CYCLES = 2
SETTLED_CYCLES = 40
SAMPLED_CYCLES = 32
SETTLED_MEAN = 8
LONG_SEEDS = 2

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
xcp vdd 0 up upb dn dnb icp0 icp1 en_cp nbias pbias iptat vctrl pll_cp
xfilter vdd 0 vctrl vmid preset nbias pbias pll_filter
xbias vdd 0 iref en_bias nbias pbias vmid pll_bias
xldo vdd 0 en_ldo nbias pbias vctrl vring pll_ldo
xosc vdd 0 vring div_clk pll_oscdiv
cref ref 0 {cwire}
cdivload div_clk 0 1f
""" + IPTAT
PROBES = ["v(div_clk)", "v(ref)", "v(vring)", "v(phase_bad)"]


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
    the phase errors, the run and its waves."""
    period = 1 / F_REF
    stop = reference_time(point, delay) + (cycles + 0.5) * period + 10e-12
    run, waves, pump_on = bench.locked_run(result, point, stop, delay, vctrl, corner, name)
    _, errors, _ = phase_series(waves["time"], waves["v(ref)"], waves["v(div_clk)"], bench.half, pump_on)
    gain = result.parameters.tuning.gain(result.band, result.lock["vring"])
    amplitude = measure.tone_amplitude(waves["time"], waves["v(vring)"], F_REF, pump_on, cycles)
    return measure.fm_spur_dbc(amplitude, gain, F_REF), amplitude, errors, run, waves


def cpu_seconds(usage):
    return usage.ru_utime + usage.ru_stime


def runs_cpu(runs):
    return sum(run.cpu_seconds for run in runs)


def pfd_balance(corner, detector):
    """The PFD's balance point from the up and dn pulses of its first window run."""
    waves, cycles = detector["waves"], detector["cycles"]
    spans = list(zip(cycles["begins"][:-1], cycles["begins"][1:]))
    half = corner.vdd / 2
    up, dn = (measure.pulse_widths(waves["time"], waves[name], half, spans) for name in ("v(up)", "v(dn)"))
    return mismatch.balance_offset(cycles["offsets"], up, dn)


def pump_zero(detector):
    """The offset at which the pump of the PFD's window run delivers no net charge in a cycle."""
    waves, cycles = detector["waves"], detector["cycles"]
    time, current = waves["time"], waves["i(vhold)"]
    charges = []
    for start, stop in zip(cycles["begins"][:-1], cycles["begins"][1:]):
        inside = (time >= start) & (time <= stop)
        charges.append(np.trapezoid(current[inside], time[inside]))
    return mismatch.zero_offset(cycles["offsets"], charges)


def static_offset(corner, detector, icp_up, icp_dn):
    """The settled div_clk-to-reference offset (s, div late) and its share of half the model's window (%).

    The offset is the PFD's balance point plus the charge balance of the pump's DC currents over the overlap.
    The pump of the PFD's own run gives a second figure, from its charge per cycle, which also holds the
    switching of up and dn at the pump's switches, and the share takes the larger of the two.
    """
    balance = pfd_balance(corner, detector)
    charge = mismatch.charge_offset(icp_up, icp_dn, detector["overlap"])
    offset = balance + charge
    direct = pump_zero(detector)
    return {"pfd_balance_ps": balance * 1e12, "charge_offset_ps": charge * 1e12, "static_offset_ps": offset * 1e12,
            "pump_zero_ps": direct * 1e12, "flag_window_ps": detector["flag_window"] * 1e12,
            "pfd_overlap_ps": detector["overlap"] * 1e12,
            "offset_share_pct": 100 * max(abs(offset), abs(direct)) / (0.5 * detector["flag_window"])}


def seed_vctrl(deck_vctrl, nominal, gain, offset):
    """The control voltage at which a seed's regulator gives the ring the nominal deck's lock supply."""
    vring = nominal.ldo_gain * deck_vctrl + nominal.ldo_offset
    return (vring - offset) / gain


def seed_lock(oscillator, vmid, slope, runs=calibrate.SEARCH_RUNS):
    """The seed's lock point by the secant method from its vmid run, the first step on the nominal slope
    (Hz/V of vctrl), to calibrate.TOLERANCE. oscillator(vctrl) is a free run's point."""
    last = oscillator(vmid)
    vctrl = vmid - (last["f"] - F_OUT) / slope
    for _ in range(runs):
        point = oscillator(vctrl)
        if abs(point["f"] - F_OUT) / slope < calibrate.TOLERANCE:
            return point
        if point["f"] == last["f"]:
            raise SimulationError(f"the frequency does not move between {last['vctrl']:.4f} and {vctrl:.4f} V")
        slope = (point["f"] - last["f"]) / (point["vctrl"] - last["vctrl"])
        if not slope > 0:
            raise SimulationError(f"the frequency falls from {last['vctrl']:.4f} to {vctrl:.4f} V")
        last, vctrl = point, point["vctrl"] - (point["f"] - F_OUT) / slope
    raise SimulationError(f"no lock voltage within {calibrate.TOLERANCE * 1e3:g} mV after {runs} runs")


def seed_blocks(bench, fit):
    """The block benches that mismatch moves, at the seed's band and lock voltage, and the model's figures."""
    corner, trim_p, cpu = bench.corner, fit.trim_p, {}
    band, vmid, visited = bench.band_search(trim_p)
    # the window's end, which the model bench's regula falsi starts from, costs a free run that the nominal
    # slope saves
    nominal = fit.parameters
    slope = nominal.tuning.gain(band, fit.lock["vring"]) * nominal.ldo_gain
    lock = seed_lock(lambda vctrl: bench.oscillator(band, vctrl, trim_p, slowest=calibrate.SLOWEST_LOCK), vmid, slope)
    curve = bench.lock_tuning(band, trim_p, lock)
    points = [(code, point["vring"], point["f"]) for (code, code_trim, _), point in bench.points.items()
              if code_trim == trim_p]
    at_vmid = bench.oscillator(band, vmid, trim_p)["vring"]
    tuning = model.Tuning(calibrate.tuning_surface(points, band, at_vmid, curve))
    bench.close()
    cpu["free"] = runs_cpu(bench.runs)

    vctrl = lock["vctrl"]
    pump = blocks.pump(corner, vctrl_noise=round(vctrl, 3), noise_code=model_bench.ICP_CODE)
    cpu["pump"] = pump["run"].cpu_seconds
    regulator = blocks.regulator(corner, band, vctrl=vctrl)
    cpu["regulator"] = regulator["cpu"]
    detector = blocks.phase_detector(corner)
    cpu["pfd"] = runs_cpu(detector["runs"])

    codes = tuple((model_bench.pump_at(pump["icp_up"][code], vctrl), model_bench.pump_at(pump["icp_dn"][code], vctrl))
                  for code in range(4))
    icp_up, icp_dn = codes[model_bench.ICP_CODE]
    p = replace(fit.parameters, tuning=tuning, vmid=vmid, icp_up=icp_up, icp_dn=icp_dn, pump_codes=codes,
                ldo_gain=regulator["gain"], ldo_offset=regulator["offset"], ldo_pole_hz=regulator["pole"],
                pfd_overlap_s=detector["overlap"], window_s=detector["flag_window"])
    p.to_json(corner.folder / "parameters.json")
    figures = {"band": band, "vmid_v": vmid, "lock_vctrl_v": vctrl,
               "gain_ghz_per_v": tuning.gain(band, lock["vring"]) / 1e9,
               "icp_up_ua": icp_up * 1e6, "icp_dn_ua": icp_dn * 1e6, "ldo_gain": regulator["gain"],
               "ldo_offset_mv": regulator["offset"] * 1e3, "ldo_pole_mhz": regulator["pole"] / 1e6,
               "bandwidth_mhz": model.bandwidth_hz(p, band, vctrl) / 1e6,
               "phase_margin_deg": model.phase_margin_deg(p, band, vctrl)}
    figures |= static_offset(corner, detector, icp_up, icp_dn)
    return figures, regulator, visited, cpu


def running_state(bench):
    """The nominal part's running state, which every seed moves to its own static operating point
    (Calibration.start_voltages) in place of its own 40 ns start with uic."""
    state = bench.running()
    return {"nets": dict(state["nets"]), "static": dict(state["static"]), "vctrl": state["vctrl"]}


def seed_run(seed, nominal):
    """Block benches, model figures and the ten-cycle spur of one seed's part at tt."""
    result = {"seed": seed, "crash": False, "miss": None, "figures": {}, "cpu": {}}
    try:
        corner = mismatch.Corner(Corner(), MISMATCHED, seed)
        bench = Bench(corner)
        bench.start = dict(nominal["running"])
        figures, regulator, visited, result["cpu"] = seed_blocks(bench, nominal["fit"])
        result["visited"] = visited
        fit = nominal["fit"]
        vctrl = seed_vctrl(nominal["deck_vctrl"], fit.parameters, regulator["gain"], regulator["offset"])
        spur, amplitude, errors, run, _ = locked_spur(bench, fit, nominal["point"], nominal["delay"], vctrl)
        result["cpu"]["spur"] = run.cpu_seconds
        result["figures"] = figures | {"deck_vctrl_v": vctrl, "spur_dbc": spur, "ripple_uv": amplitude * 1e6,
                                       "last_error_ps": errors[-1] * 1e12}
    except (SimulationError, ValueError) as error:
        result |= {"miss": str(error), "crash": True}
    return result


def settled_run(seed, nominal, vctrl):
    """Forty reference cycles of one seed's part on the behavioural deck: the settled offset and phase_bad."""
    result = {"seed": seed, "crash": False, "miss": None, "figures": {}, "cpu": {}}
    try:
        bench = Bench(mismatch.Corner(Corner(), MISMATCHED, seed))
        fit = nominal["fit"]
        _, _, errors, run, waves = locked_spur(bench, fit, nominal["point"], nominal["delay"], vctrl,
                                               cycles=SETTLED_CYCLES, name="settled")
        if errors.size < SETTLED_MEAN:
            raise SimulationError(f"{run.name}: {errors.size} phase errors, {SETTLED_MEAN} needed")
        flagged = measure.flagged_cycles(waves["time"], waves["v(ref)"], waves["v(phase_bad)"], bench.half,
                                         SAMPLED_CYCLES)
        result["cpu"]["settled"] = run.cpu_seconds
        result["figures"] = {"settled_offset_ps": float(np.mean(errors[-SETTLED_MEAN:])) * 1e12,
                             "settled_last_ps": errors[-1] * 1e12, "phase_bad_cycles": flagged}
    except (SimulationError, ValueError) as error:
        result |= {"miss": str(error), "crash": True}
    return result


def offset_run(seed, nominal):
    """The pump at the nominal lock voltage and the PFD of one seed's part, and its static phase offset."""
    result = {"seed": seed, "crash": False, "miss": None, "figures": {}, "cpu": {}}
    try:
        corner = mismatch.Corner(Corner(), MISMATCHED, seed)
        vctrl = nominal["vctrl"]
        pump = blocks.pump(corner, vctrl_noise=round(vctrl, 3), noise_code=model_bench.ICP_CODE)
        detector = blocks.phase_detector(corner)
        result["cpu"] = {"pump": pump["run"].cpu_seconds, "pfd": runs_cpu(detector["runs"])}
        icp_up = model_bench.pump_at(pump["icp_up"][model_bench.ICP_CODE], vctrl)
        icp_dn = model_bench.pump_at(pump["icp_dn"][model_bench.ICP_CODE], vctrl)
        result["figures"] = {"icp_up_ua": icp_up * 1e6, "icp_dn_ua": icp_dn * 1e6}
        result["figures"] |= static_offset(corner, detector, icp_up, icp_dn)
    except (SimulationError, ValueError) as error:
        result |= {"miss": str(error), "crash": True}
    return result


def pooled(job, seeds, *arguments, starts=None):
    """The job's result for each seed, run in WORKERS processes; a worker that dies gives a crashed result.
    starts gives each seed's last argument."""
    results = []
    with ProcessPoolExecutor(max_workers=min(WORKERS, len(seeds))) as pool:
        futures = {seed: pool.submit(job, seed, *arguments, *([starts[index]] if starts else []))
                   for index, seed in enumerate(seeds)}
        for seed, future in futures.items():
            try:
                results.append(future.result())
            except Exception as error:
                results.append({"seed": seed, "crash": True, "miss": f"worker failed ({error!r})", "figures": {},
                                "cpu": {}})
    return results


def collect(results, seeds, names):
    """{name: {seed: value}} over the seeds. A missing or repeated seed, a crashed run or a figure that is
    missing or no finite number fails."""
    found = [result.get("seed") for result in results]
    if sorted(found, key=str) != sorted(seeds, key=str):
        raise ValueError(f"results for seeds {found}, expected {list(seeds)}")
    crashed = [f"seed {result['seed']} ({result.get('miss')})" for result in results if result.get("crash")]
    if crashed:
        raise ValueError(f"the runs of {', '.join(crashed)} failed")
    table = {name: {} for name in names}
    for result in results:
        figures = result.get("figures", {})
        for name in names:
            value = figures.get(name)
            if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)) or \
                    not math.isfinite(value):
                raise ValueError(f"seed {result['seed']}: {name} is {value!r}, no finite number")
            table[name][result["seed"]] = float(value)
    return table


def describe(result):
    parts = ", ".join(f"{part} {seconds:.0f}" for part, seconds in result.get("cpu", {}).items())
    visited = ", ".join(f"{code}:{count}" for code, count in result.get("visited", []))
    band = f"band counts {visited}, " if visited else ""
    return f"seed {result['seed']}: {band}{result.get('miss') or 'done'}, CPU-s {parts or 'none'}"


def cpu_parts(results):
    parts = {}
    for result in results:
        for part, seconds in result.get("cpu", {}).items():
            parts[part] = parts.get(part, 0.0) + seconds
    return {f"{part}_cpu_s": seconds for part, seconds in parts.items()}


def spread_figures(name, values, unit, scale=1.0):
    """Worst seeds, mean, sigma and the tolerance bounds of one figure over the seeds."""
    bound = mismatch.bounds(list(values.values()))
    low_seed, low = mismatch.worst_seed(values, highest=False)
    high_seed, high = mismatch.worst_seed(values, highest=True)
    return {f"{name}_min{unit}": low * scale, f"{name}_min_seed": low_seed,
            f"{name}_max{unit}": high * scale, f"{name}_max_seed": high_seed,
            f"{name}_mean{unit}": bound["mean"] * scale, f"{name}_sigma{unit}": bound["sigma"] * scale,
            f"{name}_mean_low{unit}": bound["low"] * scale, f"{name}_mean_high{unit}": bound["high"] * scale,
            f"{name}_low{unit}": min(low, bound["low"]) * scale, f"{name}_high{unit}": max(high, bound["high"]) * scale}


SEED_FIGURES = ("band", "lock_vctrl_v", "gain_ghz_per_v", "icp_up_ua", "icp_dn_ua", "ldo_gain", "ldo_offset_mv",
                "ldo_pole_mhz", "pfd_overlap_ps", "flag_window_ps", "pfd_balance_ps", "charge_offset_ps",
                "static_offset_ps", "pump_zero_ps", "offset_share_pct", "bandwidth_mhz", "phase_margin_deg",
                "deck_vctrl_v", "spur_dbc", "ripple_uv", "last_error_ps")
OFFSET_FIGURES = ("icp_up_ua", "icp_dn_ua", "pfd_overlap_ps", "flag_window_ps", "pfd_balance_ps",
                  "charge_offset_ps", "static_offset_ps", "pump_zero_ps", "offset_share_pct")
SETTLED_FIGURES = ("settled_offset_ps", "settled_last_ps", "phase_bad_cycles")


def seed_lines(table, names):
    return {f"seed{seed}_{name}": table[name][seed] for name in names for seed in table[name]}


def typical(corner, bench, result):
    """The nominal deck's lock, then every seed's block benches and spur, and two seeds settled."""
    point = bench.divided(result.band, result.trim_p, result.lock)
    vctrl, tried, searched = deck_lock(bench, result, point)
    print("deck free runs: " + ", ".join(f"vctrl {volts:.5f} V {hertz / 1e9:.5f} GHz" for volts, hertz in tried))
    _, _, errors, first, _ = locked_spur(bench, result, point, 0.0, vctrl, cycles=ALIGN_CYCLES, name="locked_phase")
    delay = float(errors[0])
    spur, amplitude, errors, run, _ = locked_spur(bench, result, point, delay, vctrl)
    values = {"locked_spur_dbc": spur, "locked_ripple_uv": amplitude * 1e6, "locked_last_error_ps": errors[-1] * 1e12,
              "deck_lock_vctrl_v": vctrl, "deck_free_runs": len(tried),
              "deck_cpu_s": searched + first.cpu_seconds + run.cpu_seconds}
    nominal = {"fit": replace(result, calibration=None), "point": point, "delay": delay, "deck_vctrl": vctrl,
               "running": running_state(bench)}

    results = pooled(seed_run, mismatch.SEEDS, nominal)
    for result_seed in results:
        print(describe(result_seed))
    table = collect(results, mismatch.SEEDS, SEED_FIGURES)
    values |= seed_lines(table, SEED_FIGURES) | cpu_parts(results)

    # the two seeds that end their ten cycles farthest from the reference
    ranked = sorted(mismatch.SEEDS, key=lambda seed: -abs(table["last_error_ps"][seed]))[:LONG_SEEDS]
    settled = pooled(settled_run, ranked, nominal, starts=[table["deck_vctrl_v"][seed] for seed in ranked])
    for result_seed in settled:
        print(describe(result_seed))
    long_table = collect(settled, ranked, SETTLED_FIGURES)
    values |= seed_lines(long_table, SETTLED_FIGURES) | cpu_parts(settled)
    for seed in ranked:
        print(f"seed {seed}: offset {long_table['settled_offset_ps'][seed]:.3f} ps on the deck after "
              f"{SETTLED_CYCLES} cycles against {table['static_offset_ps'][seed]:.3f} ps from the blocks and "
              f"{table['pump_zero_ps'][seed]:.3f} ps from the pump's charge")
    values["phase_bad_cycles"] = max(long_table["phase_bad_cycles"].values())

    spur_seed, worst = mismatch.worst_seed(table["spur_dbc"], highest=True)
    values |= {"mismatch_spur_dbc": worst, "mismatch_worst_seed": spur_seed,
               "mismatch_ripple_uv": table["ripple_uv"][spur_seed]}
    values |= spread_figures("bandwidth", table["bandwidth_mhz"], "_mhz")
    values |= spread_figures("phase_margin", table["phase_margin_deg"], "_deg")
    values |= spread_figures("lock_vctrl", table["lock_vctrl_v"], "_v")
    values |= spread_figures("offset_share", table["offset_share_pct"], "_pct")
    values["lock_vctrl_ksigma_mv"] = (values["lock_vctrl_mean_high_v"] - values["lock_vctrl_mean_v"]) * 1e3
    return values


def fast(corner, vctrl):
    """Every seed's pump at the nominal lock voltage and PFD, and its static phase offset."""
    nominal = {"vctrl": vctrl}
    results = pooled(offset_run, mismatch.SEEDS, nominal)
    for result_seed in results:
        print(describe(result_seed))
    table = collect(results, mismatch.SEEDS, OFFSET_FIGURES)
    values = seed_lines(table, OFFSET_FIGURES) | cpu_parts(results)
    return values | spread_figures("offset_share", table["offset_share_pct"], "_pct")


def main():
    values, failed = {}, None
    children = cpu_seconds(resource.getrusage(resource.RUSAGE_CHILDREN))
    own = cpu_seconds(resource.getrusage(resource.RUSAGE_SELF))
    try:
        corner = Corner()
        bench = Bench(corner)
        # at ff only the pump and PFD carry mismatch, and they need the nominal lock voltage alone
        if corner.name == "ff":
            _, trim_p, _, _, band, _, _, lock = model_bench.lock_point(corner, bench)
            bench.close()
            values |= {"nominal_band": band, "nominal_trim_p": trim_p, "nominal_lock_vctrl_v": lock["vctrl"]}
        else:
            result = model_bench.fit(corner, bench, noise=False)
            values |= {f"nominal_{name}": value for name, value in result.figures.items()}
        values["calibration_cpu_s"] = cpu_seconds(resource.getrusage(resource.RUSAGE_CHILDREN)) - children
        values["tolerance_k"] = mismatch.tolerance_factor(len(mismatch.SEEDS), mismatch.PROPORTION,
                                                          mismatch.CONFIDENCE)
        values["workers"] = WORKERS
        values |= fast(corner, lock["vctrl"]) if corner.name == "ff" else typical(corner, bench, result)
    except (SimulationError, ValueError) as error:
        failed = str(error)

    # every ngspice run of the workers is a child of a worker, and the workers have been waited for
    children = cpu_seconds(resource.getrusage(resource.RUSAGE_CHILDREN)) - children
    values["bench_cpu_s"] = children + cpu_seconds(resource.getrusage(resource.RUSAGE_SELF)) - own
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    if failed:
        print(f"coremc bench failed: {failed}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

import math
import re
import resource
import subprocess
import sys
from dataclasses import dataclass

import numpy as np

from pamring import blocks, calibrate, divider, model, rules
from pamring.spice import Corner, SimulationError

ICP_CODE = 1
# the loop bench's ripple, 5 mVpp on the board's side of the package
RIPPLE_VPP = 5e-3
NOISE_OFFSETS = {"10khz": 10e3, "100khz": 100e3, "1mhz": 1e6, "10mhz": 10e6}
LOCK_RUN = [sys.executable, "-m", "benches.lock_run"]


@dataclass
class Fit:
    calibration: calibrate.Calibration
    parameters: model.Parameters
    band: int
    trim_p: int
    window: tuple
    lock: dict
    ring_load: dict
    figures: dict
    pump: dict
    supply: dict


def pump_at(table, vctrl):
    """A pump current, interpolated in vctrl between the block bench's points."""
    volts = sorted(table)
    return float(np.interp(vctrl, volts, [table[point] for point in volts]))


def pump_mismatch_pct(up, dn, vctrl):
    """Up less dn current as a percent of their mean, at a vctrl within the block bench's points."""
    vctrl = float(vctrl)
    currents = []
    for name, table in (("up", up), ("dn", dn)):
        try:
            points = sorted((float(volts), float(current)) for volts, current in table.items())
        except (AttributeError, TypeError, ValueError):
            raise ValueError(f"pump {name}: expected a table of current against vctrl, got {table!r}") from None
        if len(points) < 2 or not all(math.isfinite(value) for pair in points for value in pair):
            raise ValueError(f"pump {name}: needs two or more finite points, got {points}")
        if not points[0][0] <= vctrl <= points[-1][0]:
            raise ValueError(f"vctrl {vctrl} V lies outside the pump's {name} points, "
                             f"{points[0][0]} to {points[-1][0]} V")
        currents.append(pump_at(dict(points), vctrl))
    mean = 0.5 * sum(currents)
    if not mean > 0:
        raise ValueError(f"the pump's mean current is {mean!r} at vctrl {vctrl} V")
    return 100.0 * (currents[0] - currents[1]) / mean


def lock_point(corner, calibration):
    """The codes and lock point that the logic reaches: band 8's vmid run, trim_p, its window and counts, the
    band, vmid, the band search's visits and the lock point, which shows division."""
    vmid = calibration.static(0.42)["vmid"]

    # trim at band 8's vmid frequency with the preset trim_p, by the logic's rule, searched from the centre code
    band8 = calibration.oscillator(rules.TRIM_BAND, vmid)
    chain = divider.Chain(corner, band8["tap"], trim_n=divider.TRIM_N)
    results, trim_p, window = chain.trim_search(band8["f"])
    counts = [f"{code}:{results[code]['count']}" for code in sorted(results)]
    if trim_p is None:
        raise SimulationError(f"no trim_p code accepted at {band8['f'] / 1e9:.4f} GHz, counts {counts}")

    # band search and lock voltage at the trimmed code
    band, vmid, visited = calibration.band_search(trim_p)
    lock, _ = calibration.lock_voltage(band, vmid, trim_p, divided=True)
    return band8, trim_p, window, counts, band, vmid, visited, lock


def fit(corner, calibration=None, noise=True, supply=False):
    """Measure the loop model's parameters at the corner, and choose the band and trim code.

    With noise False the noise sources are left out, which the loop's step response does not need. With supply the
    supply paths and the oscillator's sensitivities to them are measured too, which needs pll_decap in the cells.
    """
    calibration = calibration or calibrate.Calibration(corner)
    band8, trim_p, window, counts, band, vmid, visited, lock = lock_point(corner, calibration)
    curve = calibration.lock_tuning(band, trim_p, lock)
    points = [(code, point["vring"], point["f"]) for (code, code_trim, _), point in calibration.points.items()
              if code_trim == trim_p]
    at_vmid = calibration.oscillator(band, vmid, trim_p)["vring"]
    tuning = model.Tuning(calibrate.tuning_surface(points, band, at_vmid, curve))

    pump = blocks.pump(corner, vctrl_noise=round(lock["vctrl"], 3), noise_code=ICP_CODE)
    regulator = blocks.regulator(corner, band, vctrl=lock["vctrl"])
    network = blocks.loop_filter(corner, lock["vctrl"], regulator["load"], code=ICP_CODE)
    delay = blocks.divider_delay(corner, trim_n=divider.TRIM_N, trim_p=trim_p, vring=lock["vring"],
                                 f_out=calibrate.F_OUT)
    detector = blocks.phase_detector(corner)

    sources, edges = None, None
    if noise:
        edges = blocks.edge_jitter(corner, delay, detector, trim_n=divider.TRIM_N, trim_p=trim_p)
        ring = blocks.ring_phase_noise(corner, band, lock["vring"])
        # the pump's noise flows only while up and dn overlap in lock
        duty = detector["overlap"] * calibrate.F_REF
        sources = model.NoiseSources(
            ring_white=ring["ring_white"], ring_flicker=ring["ring_flicker"],
            cp_white=pump["noise_white"] * duty, cp_corner_hz=pump["noise_corner"],
            temp_k=corner.temp + 273.15,
            ldo_white=regulator["noise_white"], ldo_corner_hz=regulator["noise_corner"],
            divider_jitter_s=edges["total"])
    pump_codes = tuple((pump_at(pump["icp_up"][code], lock["vctrl"]), pump_at(pump["icp_dn"][code], lock["vctrl"]))
                       for code in range(4))
    parameters = model.Parameters(
        tuning=tuning, vmid=vmid,
        icp_up=pump_codes[ICP_CODE][0], icp_dn=pump_codes[ICP_CODE][1],
        icp_code=ICP_CODE, pump_codes=pump_codes, trim_n=divider.TRIM_N,
        r=network["r"], c1=network["c1"], c2=network["c2"],
        ldo_gain=regulator["gain"], ldo_offset=regulator["offset"], ldo_pole_hz=regulator["pole"],
        divider_delay_s=delay["delay"], pfd_overlap_s=detector["overlap"], window_s=detector["flag_window"],
        trim_window=tuple(window), noise=sources)

    figures = {
        "band": band, "trim_p": trim_p, "trim_window_low": window[0], "trim_window_high": window[1],
        "vmid_v": vmid, "band8_vmid_ghz": band8["f"] / 1e9, "lock_vctrl_v": lock["vctrl"],
        "gain_ghz_per_v": tuning.gain(band, lock["vring"]) / 1e9,
        "icp_up_ua": parameters.icp_up * 1e6, "icp_dn_ua": parameters.icp_dn * 1e6,
        **{f"icp{code}_{side}_ua": current * 1e6 for code, pair in enumerate(pump_codes)
           for side, current in zip(("up", "dn"), pair)},
        "ldo_pole_mhz": regulator["pole"] / 1e6, "ldo_phase_margin_deg": regulator["phase_margin_deg"],
        "divider_delay_ps": delay["delay"] * 1e12,
        "pfd_overlap_ps": detector["overlap"] * 1e12, "pfd_window_ps": detector["window"] * 1e12,
        "pfd_flag_offset_ps": 0.5 * (detector["offset_late"] + detector["offset_early"]) * 1e12,
        "model_window_ps": detector["flag_window"] * 1e12,
        "pfd_bad_level_v": detector["bad_level"],
    }
    measured = None
    if supply:
        paths = blocks.supply_paths(corner, band, lock["vctrl"], lock["vring"], regulator["load"], code=ICP_CODE)
        sensitivity = blocks.supply_sensitivity(corner, band, lock["vring"])
        measured = {"paths": model.SupplyPaths(frequency_hz=paths["frequency"], die=paths["die"], vring=paths["vring"],
                                               vband=paths["vband"]),
                    "sensitivity": model.SupplySensitivity(ring_hz_per_v=tuning.gain(band, lock["vring"]),
                                                           band_hz_per_v=sensitivity["band_hz_per_v"],
                                                           splitter_hz_per_v=sensitivity["splitter_hz_per_v"],
                                                           splitter_s_per_v=sensitivity["splitter_s_per_v"])}
        figures |= {"band_supply_mhz_per_v": sensitivity["band_hz_per_v"] / 1e6,
                    "splitter_supply_mhz_per_v": sensitivity["splitter_hz_per_v"] / 1e6,
                    "splitter_delay_ps_per_v": sensitivity["splitter_s_per_v"] * 1e12,
                    "supply_cpu_s": paths["run"].cpu_seconds + sensitivity["run"].cpu_seconds}
    if edges:
        figures["edge_jitter_fs"] = edges["total"] * 1e15
        figures["edge_cpu_s"] = sum(run.cpu_seconds for run in edges["runs"])
        figures |= {f"edge_{name}_fs": value * 1e15 for name, value in edges["stages"].items()}
    calibration.close()
    print("band search at vmid: " + ", ".join(f"band {code} count {count}" for code, count in visited))
    print("trim counts at the codes searched: " + " ".join(counts))
    return Fit(calibration, parameters, band, trim_p, tuple(window), lock, regulator["load"], figures, pump, measured)


def ripple_figures(result, transfer, frequency_hz=None):
    """The model's peak-to-peak jitter (ps) for RIPPLE_VPP on the board's side of the package, at frequency_hz,
    or its worst over the supply sweep and the frequency there (MHz) when frequency_hz is None."""
    if not result.supply:
        raise ValueError("the fit holds no supply paths")
    paths, sensitivity = result.supply["paths"], result.supply["sensitivity"]
    f_out = result.parameters.ratio * result.parameters.f_ref
    if frequency_hz is None:
        jitter = model.ripple_jitter_pp(transfer, f_out, paths, sensitivity, RIPPLE_VPP)
        worst_hz, worst = model.worst_ripple(paths.frequency_hz, jitter)
        return {"ripple_worst_pp_ps": worst * 1e12, "ripple_worst_mhz": worst_hz / 1e6,
                "ripple_model_100mhz_pp_ps": float(np.interp(100e6, paths.frequency_hz, jitter)) * 1e12}
    frequency_hz = model._number("frequency_hz", frequency_hz, 0.0, strict=True)
    sweep = paths.frequency_hz
    if not sweep[0] * (1 - 1e-9) <= frequency_hz <= sweep[-1] * (1 + 1e-9):
        raise ValueError(f"{frequency_hz / 1e6:g} MHz lies outside the supply sweep, "
                         f"{sweep[0] / 1e6:g} to {sweep[-1] / 1e6:g} MHz")

    # between the sweep's points each path is interpolated in log frequency
    def at(values):
        where = math.log(frequency_hz)
        return np.array([np.interp(where, np.log(sweep), values.real) + 1j * np.interp(where, np.log(sweep), values.imag)])

    single = model.SupplyPaths(frequency_hz=[frequency_hz], die=at(paths.die), vring=at(paths.vring),
                               vband=at(paths.vband))
    return {"ripple_model_pp_ps": float(model.ripple_jitter_pp(transfer, f_out, single, sensitivity, RIPPLE_VPP)[0]) * 1e12}


def ripple_agreement_pct(model_ps, transistor_ps):
    """The model's ripple jitter less the transistors', as a percent of the transistors'."""
    model_ps, transistor_ps = model._number("model_ps", model_ps), model._number("transistor_ps", transistor_ps)
    if not transistor_ps > 0 or model_ps < 0:
        raise ValueError(f"ripple jitter of {model_ps!r} ps against {transistor_ps!r} ps cannot be compared")
    return 100.0 * (model_ps - transistor_ps) / transistor_ps


def loop_figures(result, folder):
    """The model's rows at the chosen band and lock voltage, and the lock run of pll_ctrl against it."""
    p, band, vctrl = result.parameters, result.band, result.lock["vctrl"]
    jitter = model.jitter_by_source(p, band, vctrl)
    transfer = model.closed_loop_response(p, band, vctrl)
    figures = {
        "bandwidth_mhz": model.bandwidth_hz(p, band, vctrl, transfer=transfer) / 1e6,
        "phase_margin_deg": model.phase_margin_deg(p, band, vctrl),
        "jitter_rms_ps": jitter.total_s * 1e12,
    }
    figures |= {f"jitter_{source}_ps": value * 1e12 for source, value in jitter.rms_s.items()}
    figures |= {f"phase_noise_{name}_dbc_hz": jitter.total_dbc_per_hz(offset) for name, offset in NOISE_OFFSETS.items()}
    figures["peaking_db"] = model.peaking_db(transfer, p.f_ref / 1024, 0.5 * p.f_ref)
    figures |= ripple_figures(result, transfer)

    # up less dn at the loop's code, at both ends of the control window and at the lock
    up, dn = result.pump["icp_up"][ICP_CODE], result.pump["icp_dn"][ICP_CODE]
    for name, volts in (("low", calibrate.WINDOW[0]), ("high", calibrate.WINDOW[1]), ("lock", vctrl)):
        figures[f"pump_mismatch_{name}_pct"] = pump_mismatch_pct(up, dn, volts)

    columns = [jitter.offsets_hz] + [jitter.dbc_per_hz(source) for source in model.SOURCES]
    np.savetxt(folder / "phase_noise.csv", np.column_stack(columns), delimiter=",",
               header="offset_hz," + ",".join(f"{source}_dbc_hz" for source in model.SOURCES), comments="")

    path = folder / "parameters.json"
    p.to_json(path)
    done = subprocess.run(LOCK_RUN + [str(path)], capture_output=True, text=True)
    (folder / "lock_run.log").write_text(done.stdout + done.stderr)
    return figures | lock_run_figures(done.returncode, done.stdout, folder / "lock_run.log")


def lock_run_figures(returncode, stdout, log):
    """The lock run's printed figures. A failed check still prints them and exits 1, which the row on
    lock_failures judges; any other exit, or no lock_failures line, fails the bench."""
    printed = dict(re.findall(r"(?m)^(\w+) = (\S+)$", stdout))
    if returncode not in (0, 1) or "lock_failures" not in printed:
        raise SimulationError(f"the lock run of pll_ctrl failed (exit {returncode}); see {log}")
    try:
        return {name: float(value) for name, value in printed.items() if value != "none"}
    except ValueError as error:
        raise SimulationError(f"the lock run of pll_ctrl printed a figure that is no number ({error}); see {log}") from None


def main():
    try:
        corner = Corner()
        result = fit(corner, supply=True)
        p = result.parameters
        values = result.figures | {"filter_r_kohm": p.r / 1e3, "filter_c1_pf": p.c1 * 1e12, "filter_c2_pf": p.c2 * 1e12}
        values |= loop_figures(result, corner.folder)
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        values["bench_cpu_s"] = usage.ru_utime + usage.ru_stime
    except (SimulationError, ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

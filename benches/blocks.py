import math
import resource
import sys

import numpy as np

from pamring import blocks, measure
from pamring.spice import Corner, SimulationError

BAND = 8
VCTRL = 0.42
CODE = 1

# unit suffixes for the model's field names that carry none
UNITS = {"icp_up": "_a", "icp_dn": "_a", "ldo_offset": "_v", "ring_white": "_rad2hz", "ring_flicker": "_rad2hz2",
         "cp_white": "_a2hz", "ldo_white": "_v2hz"}


def cpu(runs):
    return sum(run.cpu_seconds for run in runs)


def pump_figures(result):
    values = {}
    for vctrl in blocks.WINDOW:
        up, dn = result["icp_up"][CODE][vctrl], result["icp_dn"][CODE][vctrl]
        label = f"{vctrl * 1e3:.0f}mv"
        values[f"icp_up_ua_{label}"] = up * 1e6
        values[f"icp_dn_ua_{label}"] = dn * 1e6
        values[f"icp_mismatch_pct_{label}"] = 200 * (up - dn) / (up + dn)
    values["icp_up_ua"] = values[f"icp_up_ua_{VCTRL * 1e3:.0f}mv"]
    values["icp_dn_ua"] = values[f"icp_dn_ua_{VCTRL * 1e3:.0f}mv"]
    values["icp_mismatch_pct_worst"] = measure.worst([values[f"icp_mismatch_pct_{vctrl * 1e3:.0f}mv"]
                                                      for vctrl in blocks.WINDOW])
    for code in range(4):
        worst = []
        for vctrl in blocks.WINDOW:
            up, dn = result["icp_up"][code][vctrl], result["icp_dn"][code][vctrl]
            worst.append(200 * (up - dn) / (up + dn))
        values[f"icp_up_ua_code{code}"] = result["icp_up"][code][VCTRL] * 1e6
        values[f"icp_dn_ua_code{code}"] = result["icp_dn"][code][VCTRL] * 1e6
        values[f"icp_mismatch_pct_worst_code{code}"] = measure.worst(worst)
    values["cp_leak_na"] = result["leak"][CODE][VCTRL] * 1e9
    values["cp_noise_white_a2hz"] = result["noise_white"]
    values["cp_noise_corner_hz"] = result["noise_corner"]
    values["cp_cpu_s"] = result["run"].cpu_seconds
    return values


def regulator_figures(result):
    return {"ldo_gain": result["gain"], "ldo_offset_mv": result["offset"] * 1e3, "ldo_pole_mhz": result["pole"] / 1e6,
            "ldo_peaking_db": result["peaking_db"], "ldo_psrr_100mhz_db": result["psrr_db"],
            "ldo_noise_white_v2hz": result["noise_white"], "ldo_noise_corner_hz": result["noise_corner"],
            **{f"ring_current_ma_{vring * 1e3:.0f}mv": current * 1e3 for vring, current in result["load"].items()},
            "ldo_cpu_s": result["cpu"]}


def divider_figures(result):
    names = ["buffer", "tspc_second", "tspc_first", "cml2cmos", "cml_div4"]
    values = {"divider_delay_ps": result["delay"] * 1e12, "divider_delay_spread_ps": result["spread"] * 1e12}
    values |= {f"divider_step_{name}_ps": step * 1e12 for name, step in zip(names, result["steps"])}
    values["divider_cpu_s"] = result["run"].cpu_seconds
    return values


def detector_figures(result):
    return {"pfd_overlap_ps": result["overlap"] * 1e12, "pfd_window_ps": result["window"] * 1e12,
            "pfd_window_late_ps": result["window_late"] * 1e12, "pfd_window_early_ps": result["window_early"] * 1e12,
            "pfd_bad_offset_late_ps": result["offset_late"] * 1e12,
            "pfd_bad_offset_early_ps": result["offset_early"] * 1e12,
            "pfd_resolution_ps": result["resolution"] * 1e12, "pfd_cpu_s": cpu(result["runs"])}


def ring_figures(result, folder):
    isf = result["isf"]
    white, flicker = result["ring_white"], result["ring_flicker"]
    np.savetxt(folder / "isf.csv", np.column_stack([isf["phases"], isf["per_charge"], isf["gamma"]]), delimiter=",",
               header="phase_cycles,shift_per_charge_rad_per_c,gamma", comments="")
    return {"ring_white_rad2hz": white, "ring_flicker_rad2hz2": flicker,
            "ring_l_1mhz_dbc": 10 * math.log10((white / 1e12 + flicker / 1e18) / 2),
            "ring_flicker_corner_hz": flicker / white, "ring_gamma_rms": isf["gamma_rms"], "ring_gamma_dc": isf["gamma_dc"],
            "ring_qmax_fc": isf["qmax"] * 1e15, "ring_kick_fc": isf["charge"] * 1e15,
            "ring_vring_v": result["vring"], "ring_freq_ghz": isf["frequency"] / 1e9, "ring_current_ma": isf["current"] * 1e3,
            "ring_node_white_max_a2hz": float(np.max(result["node_white"])),
            "ring_node_corner_max_hz": float(np.max(result["node_corner"])), "ring_cpu_s": cpu(result["runs"])}


def main():
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        corner = Corner()
        results = blocks.measure_all(corner, BAND, VCTRL, CODE)
        values = {"band": BAND, "vctrl_v": VCTRL, "icp_code": CODE}
        values |= pump_figures(results["pump"])
        values |= regulator_figures(results["regulator"])
        values |= divider_figures(results["divider"])
        values |= detector_figures(results["detector"])
        values |= ring_figures(results["ring"], corner.folder)
        fields = blocks.model_fields(corner, results, CODE)
        values |= {f"model_{name}{UNITS.get(name, '')}": value for name, value in fields.items()}
    except (SimulationError, ValueError) as error:
        print(f"blocks bench failed: {error}", file=sys.stderr)
        return 1
    resistor = blocks.FILTER_R * corner.rscale
    values["filter_r_ohm"] = resistor
    values["filter_noise_v2hz"] = 4 * blocks.BOLTZMANN * (corner.temp + blocks.KELVIN) * resistor
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    values["blocks_cpu_s"] = after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

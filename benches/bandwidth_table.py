"""Bandwidth and phase margin of the loop model over the specification's ranges, for pump references that
blend iref with a current proportional to absolute temperature, and the pump scale that centres them.

Reads the run sets that `make bandwidth` writes (model bench at the corners and crossings, drift bench,
core mismatch bench) and prints or writes the tables of doc/model.md."""

import argparse
import json
import math
import re
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from pamring import model

LIMITS = (12e6, 30e6)
PHASE_MARGIN = 55.0
T_NOMINAL = 298.15
K_TOLERANCE = 4.815

BLENDS = (0.0, 0.25, 0.5, 0.75, 1.0)
SCALES = np.round(np.arange(0.60, 1.60001, 0.01), 2)

# the model bench's run folder at each condition inside the ranges, as `make bandwidth` names them
CROSSINGS = {"slow-cold": "ss_temp_-40.0", "fast-hot-low": "ff_temp_105.0_vdd_0.665",
             "hot-high-supply": "tt_temp_105.0_vdd_0.735"}

BEGIN = "<!-- the bandwidth table is written by benches/bandwidth_table.py, and edits to it are lost -->"
END = "<!-- end of the bandwidth table -->"


@dataclass(frozen=True)
class Condition:
    name: str
    kind: str
    temp_c: float
    band: int
    vctrl: float
    parameters: model.Parameters


def pump_factor(temp_c, blend):
    """Pump current against its value at 25 C for a reference that is (1 - blend) iref and blend iptat."""
    if not 0.0 <= blend <= 1.0:
        raise ValueError(f"blend {blend!r} outside 0 to 1")
    kelvin = temp_c + 273.15
    if not kelvin > 0:
        raise ValueError(f"temperature {temp_c!r} C is below absolute zero")
    return (1.0 - blend) + blend * kelvin / T_NOMINAL


def scaled(p, factor):
    """The loop with every pump current multiplied by factor."""
    if not factor > 0:
        raise ValueError(f"pump factor {factor!r} is not positive")
    codes = None if p.pump_codes is None else tuple((up * factor, dn * factor) for up, dn in p.pump_codes)
    return replace(p, icp_up=p.icp_up * factor, icp_dn=p.icp_dn * factor, pump_codes=codes)


def linear_bandwidth_hz(p, band, vctrl):
    """-3 dB frequency of G/(1+G) from the open-loop gain, used only to search the centring scale."""
    grid = np.geomspace(1e5, 0.5 * p.f_ref, 2000)
    gain = model.open_loop_gain(p, band, vctrl, grid)
    magnitude = np.abs(gain / (1.0 + gain))
    below = np.flatnonzero(magnitude < 1.0 / math.sqrt(2.0))
    if below.size == 0 or below[0] == 0:
        raise ValueError("the linear closed loop does not fall through -3 dB")
    return float(grid[below[0]])


def figures(condition, blend, scale, exact=True):
    """(bandwidth Hz, phase margin deg) of one condition with the pump's reference blend and scale."""
    p = scaled(condition.parameters, scale * pump_factor(condition.temp_c, blend))
    bandwidth = model.bandwidth_hz if exact else linear_bandwidth_hz
    return bandwidth(p, condition.band, condition.vctrl), model.phase_margin_deg(p, condition.band, condition.vctrl)


def margin(results):
    """Smallest log distance inside 12 to 30 MHz over the conditions and the seeds' tolerance bounds, and the
    smallest phase margin. results maps a condition's name to (kind, bandwidth, phase margin)."""
    bandwidths = [bandwidth for _, bandwidth, _ in results.values()]
    bounds = seed_bounds(results)
    low = min(bandwidths + ([bounds[0]] if bounds else []))
    high = max(bandwidths + ([bounds[1]] if bounds else []))
    return min(math.log(low / LIMITS[0]), math.log(LIMITS[1] / high)), min(pm for _, _, pm in results.values())


def seed_bounds(results):
    """Mean less and plus k sigma of the seeds' bandwidth, or None without seeds."""
    seeds = [bandwidth for kind, bandwidth, _ in results.values() if kind == "seed"]
    if len(seeds) < 2:
        return None
    mean, sigma = float(np.mean(seeds)), float(np.std(seeds, ddof=1))
    return mean - K_TOLERANCE * sigma, mean + K_TOLERANCE * sigma


def centre(conditions, blend, exact):
    """The pump scale of SCALES with the widest smallest bandwidth margin whose phase margins all hold, or the
    widest margin if none holds. The linear estimate is held to the edge model by each condition's ratio of
    the two at scale 1 (exact maps a name to its edge-model result there)."""
    ratios = {c.name: exact[c.name][1] / figures(c, blend, 1.0, exact=False)[0] for c in conditions}
    best = None
    for scale in SCALES:
        results = {}
        for c in conditions:
            bandwidth, pm = figures(c, blend, scale, exact=False)
            results[c.name] = (c.kind, bandwidth * ratios[c.name], pm)
        width, lowest_pm = margin(results)
        key = (lowest_pm >= PHASE_MARGIN, width)
        if best is None or key > best[0]:
            best = (key, float(scale))
    return best[1]


def _exact(arguments):
    condition, blend, scale = arguments
    return condition.name, condition.kind, *figures(condition, blend, scale)


def evaluate(conditions, blend, scale, workers):
    jobs = [(condition, blend, scale) for condition in conditions]
    with ProcessPoolExecutor(max_workers=workers) as pool:
        return {name: (kind, bandwidth, pm) for name, kind, bandwidth, pm in pool.map(_exact, jobs)}


# run sets

def printed(log):
    """name = value lines of a bench's command.log."""
    try:
        text = Path(log).read_text()
    except OSError as error:
        raise ValueError(f"{log}: cannot read ({error})") from None
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = ([-+0-9.eE]+)$", text)}


def header_temp(folder):
    match = re.search(r"(?m)^\.temp\s+(\S+)", (Path(folder) / "header.spice").read_text())
    if not match:
        raise ValueError(f"{folder}/header.spice has no .temp line")
    return float(match.group(1))


def model_conditions(folder, name, corner="*"):
    """The model bench's lock point of one run (folder holds spec/model/<corner>)."""
    found = sorted(Path(folder).glob(f"spec/model/{corner}/parameters.json"))
    if len(found) != 1:
        raise ValueError(f"{folder}: expected one model run at {corner}, found {len(found)}")
    run = found[0].parent
    values = printed(run / "command.log")
    return [Condition(name, "corner", header_temp(run), int(values["band"]), values["lock_vctrl_v"],
                      model.Parameters.from_json(found[0]))]


def drift_conditions(folder):
    """Both drift directions of every corner that a drift run set holds."""
    conditions = []
    runs = sorted(path.parent for path in Path(folder).glob("spec/drift/*/command.log"))
    if not runs:
        raise ValueError(f"{folder}: no drift runs")
    for run in runs:
        values = printed(run / "command.log")
        for source, target, temp in (("hot", "cold", -40.0), ("cold", "hot", 105.0)):
            conditions.append(Condition(
                f"{run.name} {source} codes at {target}", "drift", temp, int(values[f"{source}_band"]),
                values[f"{source}_to_{target}_vctrl_v"], model.Parameters.from_json(run / target / "parameters.json")))
    return conditions


def seed_conditions(folder):
    """The core mismatch bench's seeds at tt, each with its own parameters."""
    run = Path(folder) / "spec" / "coremc" / "tt"
    values = printed(run / "command.log")
    seeds = sorted(int(path.parent.name.split("_")[1]) for path in run.glob("seed_*/parameters.json"))
    if not seeds:
        raise ValueError(f"{run}: no seed parameters")
    return [Condition(f"seed {seed}", "seed", header_temp(run), int(values[f"seed{seed}_band"]),
                      values[f"seed{seed}_lock_vctrl_v"], model.Parameters.from_json(run / f"seed_{seed}" / "parameters.json"))
            for seed in seeds]


def run_set(folder):
    """Every condition of a run set made by `make bandwidth`."""
    folder = Path(folder)
    conditions = []
    for corner in ("tt", "ss", "ff"):
        conditions += model_conditions(folder / "corners", corner, corner)
    for crossing, run in CROSSINGS.items():
        conditions += model_conditions(folder / crossing, crossing, run)
    return conditions + drift_conditions(folder / "corners") + seed_conditions(folder / "coremc")


def commit_of(folder):
    record = Path(folder) / "commit"
    return record.read_text().strip() if record.exists() else "unrecorded"


# tables

def summary_lines(designs):
    lines = ["| Regulator | Blend | Scale | Lowest bandwidth (MHz) | Highest bandwidth (MHz) | "
             "Seeds' mean ± kσ (MHz) | Lowest phase margin (°) | Smallest margin |",
             "|---|---|---|---|---|---|---|---|"]
    for design in designs:
        results = design["results"]
        low = min(results.items(), key=lambda item: item[1][1])
        high = max(results.items(), key=lambda item: item[1][1])
        worst_pm = min(results.items(), key=lambda item: item[1][2])
        bounds = seed_bounds(results)
        width, _ = margin(results)
        seeds = f"{bounds[0] / 1e6:.2f} to {bounds[1] / 1e6:.2f}" if bounds else "not run"
        lines.append(f"| {design['regulator']} | {design['blend']:.2f} | {design['scale']:.2f} | "
                     f"{low[1][1] / 1e6:.2f} ({low[0]}) | {high[1][1] / 1e6:.2f} ({high[0]}) | {seeds} | "
                     f"{worst_pm[1][2]:.1f} ({worst_pm[0]}) | {100 * (math.exp(width) - 1):.1f}% |")
    return lines


def condition_lines(designs):
    names = list(designs[0]["results"])
    head = "| Condition | " + " | ".join(f"{d['regulator']}, blend {d['blend']:.2f}, scale {d['scale']:.2f}"
                                         for d in designs) + " |"
    lines = [head, "|---|" + "---|" * len(designs)]
    for name in names:
        cells = [f"{d['results'][name][1] / 1e6:.2f} MHz, {d['results'][name][2]:.1f}°" for d in designs]
        lines.append(f"| {name} | " + " | ".join(cells) + " |")
    return lines


def replace_section(document, lines):
    text = Path(document).read_text()
    begin, end = text.find(BEGIN), text.find(END)
    if begin < 0 or end < begin:
        raise ValueError(f"{document}: no '{BEGIN}' and '{END}' markers")
    body = "\n".join(lines)
    Path(document).write_text(text[:begin + len(BEGIN)] + "\n\n" + body + "\n\n" + text[end:])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="+", help="LABEL=FOLDER, a run set made by make bandwidth")
    parser.add_argument("--blends", type=float, nargs="+", default=list(BLENDS))
    parser.add_argument("--workers", type=int, default=1)
    parser.add_argument("--write", help="document whose bandwidth table section is replaced")
    parser.add_argument("--detail", nargs="*", default=[], help="LABEL:BLEND:SCALE designs shown by condition")
    args = parser.parse_args(argv)

    try:
        designs, sets = [], {}
        for item in args.runs:
            label, _, folder = item.partition("=")
            if not folder:
                raise ValueError(f"{item!r}: expected LABEL=FOLDER")
            sets[label] = (run_set(folder), commit_of(folder))
        for label, (conditions, commit) in sets.items():
            for blend in args.blends:
                unit = evaluate(conditions, blend, 1.0, args.workers)
                scale = centre(conditions, blend, unit)
                for factor, results in ((1.0, unit), (scale, None)):
                    if results is None:
                        if factor == 1.0:
                            continue
                        results = evaluate(conditions, blend, factor, args.workers)
                    designs.append({"regulator": f"{label} ({commit})", "label": label, "blend": blend,
                                    "scale": factor, "results": results})
                    print(summary_lines([designs[-1]])[-1], flush=True)
        lines = summary_lines(designs)
        chosen = []
        for item in args.detail:
            label, blend, scale = item.split(":")
            chosen += [d for d in designs if d["label"] == label and math.isclose(d["blend"], float(blend))
                       and math.isclose(d["scale"], float(scale))]
        if chosen:
            lines += [""] + condition_lines(chosen)
    except (ValueError, KeyError, OSError) as error:
        print(f"bandwidth table failed: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    if args.write:
        replace_section(args.write, lines)
    return 0


if __name__ == "__main__":
    sys.exit(main())

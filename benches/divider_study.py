"""The divider's load modulation against loads tied to vb_p, its self-oscillation, and its coupling load."""

import argparse
import json
import os
import re
import subprocess
import sys
from pathlib import Path

from pamring import divider, measure, mismatch, rules
from pamring.divider import Chain, Tap
from pamring.spice import ROOT, Corner, Run, SimulationError
from pamring.start import ic_line

TRIM_CODE = 8
STRONGEST_CODE = 15
VARIANTS = (("modulated", False, TRIM_CODE), ("tied", True, TRIM_CODE), ("tied_strongest", True, STRONGEST_CODE))
GRID_GHZ = (0.5, 1.0, 1.5, 2.0, 2.5) + tuple(float(f) for f in range(3, 31))
EDGE_RUNS = 3

# the held tap's runs, one for each trim code, judged after SELF_SETTLE; a div_clk of 160 MHz still shows
# the SELF_LEAST periods that steady_rate asks for
SELF_STOP = 40e-9
SELF_SETTLE = 8e-9
SELF_LEAST = 5
SELF_MAX_STEP = 2e-12
SELF_PROBES = ["v(i)", "v(ib)", "v(div4)", "v(div_clk)"]

TAP_FIGURES = ("tap_low_v", "tap_high_v", "tap_rise_ps", "tap_fall_ps")
DIV_FIGURES = ("trim_code", "f_min_ghz", "f_max_ghz", "startup_cycles", "bench_cpu_s")


def printed(log):
    """name = value lines of a bench's command.log."""
    text = Path(log).read_text()
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = ([-+0-9.eE]+)$", text)}


def header_conditions(path):
    """The corner's conditions as the sign-off tool states them in a run's header.spice."""
    text = Path(path).read_text()
    found = {}
    temp = re.search(r"(?m)^\.temp\s+(\S+)\s*$", text)
    if temp:
        found["temp"] = float(temp.group(1))
    for name in ("vdd", "rscale", "cscale"):
        match = re.search(rf"(?m)^\.param\s+{name}\s*=\s*([-+0-9.eE]+)\s*$", text)
        if match:
            found[name] = float(match.group(1))
    missing = [name for name in ("temp", "vdd", "rscale", "cscale") if name not in found]
    if missing:
        raise ValueError(f"{path} states no {', '.join(missing)}")
    return found


def study_corner(run, folder):
    """A Corner on the header and cells of a div bench run, with the product's coupling load."""
    run = Path(run).resolve()
    conditions = header_conditions(run / "header.spice")
    environ = {"SIGNOFF_CORNER": run.name, "SIGNOFF_VDD": str(conditions["vdd"]),
               "SIGNOFF_TEMP": str(conditions["temp"]), "SIGNOFF_RSCALE": str(conditions["rscale"]),
               "SIGNOFF_CSCALE": str(conditions["cscale"]), "SIGNOFF_HEADER": str(run / "header.spice"),
               "SIGNOFF_NETLIST": str(run / "cells.spice"), "SIGNOFF_DIR": str(Path(folder).resolve()),
               "SIGNOFF_CDIVCLK": "0"}
    return Corner(environ)


def bench_tap(values):
    missing = [name for name in TAP_FIGURES if name not in values]
    if missing:
        raise ValueError(f"the div bench printed no {', '.join(missing)}")
    return Tap(values["tap_low_v"], values["tap_high_v"], values["tap_rise_ps"] * 1e-12,
               values["tap_fall_ps"] * 1e-12)


class Variant(Chain):
    """Chain runs with the divider replaced by another subcircuit, defined in each deck."""

    def __init__(self, corner, tap, prefix, definition=None, name=None):
        super().__init__(corner, tap, prefix=prefix, breakpoints=False)
        self.definition, self.name = definition, name

    def simulate(self, frequency, trim_p, stop, title):
        name = f"{self.prefix}_{len(self.runs):02d}"
        static, stored = self.start(trim_p)
        body = divider.chain_body(name, frequency, self.tap, self.trim_n, trim_p, self.corner.vdd, stop, static,
                                  stored, self.breakpoints, self.max_step)
        if self.definition is not None:
            body = divider.with_divider(body, self.definition, self.name)
        run = Run(self.corner.folder, name, self.corner.deck(title, "\n".join(body)), stop)
        self.runs.append(run)
        waves = run.waves(f"{name}.txt", divider.CHAIN_PROBES)
        (run.folder / f"{name}.txt").unlink()
        time = waves["time"]
        cml = measure.edge_times(time, waves["v(i)"] - waves["v(ib)"], 0.0)
        div = measure.edge_times(time, waves["v(div_clk)"], self.half)
        return cml, div


def self_oscillation(chain, code):
    """The chain with the tap held at its mean: rates of the CML output, div4 and div_clk."""
    corner = chain.corner
    static, stored = chain.start(code)
    middle = divider.tap_middle(chain.tap)
    name = f"held_tap_{code:02d}"
    lines = ["vdd vdd 0 {vdd}", "vphy vphy 0 {vdd}", "ven en_bias 0 {vdd}", "iref vdd iref {10u/rscale}"]
    lines += divider.codes(chain.trim_n, code) + [f"vtap tapsource 0 {middle:.6f}", "rtap tapsource tap {175*rscale}",
                                                  divider.CHAIN]
    held = divider.driven(chain.trim_n, code, corner.vdd, middle) | {"tapsource": middle}
    lines.append(ic_line(divider.initial_state(static, held, corner.vdd, stored)))
    saved = " ".join(SELF_PROBES)
    lines += [".options method=trap", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "set numdgt=12", f"save {saved}",
              f"tran {SELF_MAX_STEP:.3e} {SELF_STOP:.3e} 0 {SELF_MAX_STEP:.3e} uic", f"wrdata {name}.txt {saved}",
              ".endc"]
    run = Run(corner.folder, name, corner.deck(f"divider chain, tap held at {middle:.4f} V, trim_p {code}",
                                                "\n".join(lines)), SELF_STOP)
    chain.runs.append(run)
    waves = run.waves(f"{name}.txt", SELF_PROBES)
    time = waves["time"]
    outputs = {"cml": measure.edge_times(time, waves["v(i)"] - waves["v(ib)"], 0.0),
               "div4": measure.edge_times(time, waves["v(div4)"], chain.half),
               "div_clk": measure.edge_times(time, waves["v(div_clk)"], chain.half)}
    result = {"trim_p": code}
    for output, edges in outputs.items():
        rate, spread = divider.steady_rate(edges, SELF_SETTLE, SELF_STOP, SELF_LEAST)
        result |= {f"{output}_ghz": None if rate is None else float(rate) / 1e9, f"{output}_spread": spread,
                   f"{output}_edges": int(len(edges))}

    # the counts that the logic reads of this div_clk
    rate = result["div_clk_ghz"]
    for name, cycles in (("trim_count", rules.TRIM_CYCLES), ("band_count", rules.BAND_CYCLES)):
        result[name] = 0 if rate is None else rules.count(rate * 1e9 * rules.RATIO, cycles)
    return result


def division_range(chain, code, grid=GRID_GHZ, runs=EDGE_RUNS):
    """The grid's runs of dividing frequencies at one code, each edge bisected towards its failing neighbour."""
    divides_at = lambda frequency: chain.run(frequency, code)["divides"]
    points = [(frequency * 1e9, divides_at(frequency * 1e9)) for frequency in grid]
    ranges = []
    for low, high, below, above in divider.division_ranges(points):
        if below is not None:
            low = divider.bisect_edge(divides_at, low, below, runs)
        if above is not None:
            high = divider.bisect_edge(divides_at, high, above, runs)
        ranges.append({"low_ghz": low / 1e9, "high_ghz": high / 1e9, "low_open": below is None,
                       "high_open": above is None})
    return {"points": [[frequency / 1e9, good] for frequency, good in points], "ranges": ranges}


def study_setup(run, out):
    folder = Path(out).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    corner = study_corner(run, folder)
    tap = bench_tap(printed(Path(run) / "command.log"))
    return folder, corner, tap


def held(run, out):
    folder, corner, tap = study_setup(run, out)
    chain = Variant(corner, tap, "held")
    result = {"corner": corner.name, "commit": commit(), "codes": []}
    for code in range(rules.TRIM_CODES):
        result["codes"].append(self_oscillation(chain, code))
        print(json.dumps(result["codes"][-1]), flush=True)
    result["cpu_s"] = chain.cpu_seconds()
    (folder / "held.json").write_text(json.dumps(result, indent=1) + "\n")
    return 0


def ranges(run, out):
    folder, corner, tap = study_setup(run, out)
    header, lines = mismatch.read([ROOT / "spice" / "cml_div4.sp"])["cml_div4"]
    tied = divider.tied_loads(header, lines)
    result = {"corner": corner.name, "commit": commit(), "variants": {}, "cpu_s": 0.0}
    for label, is_tied, code in VARIANTS:
        chain = Variant(corner, tap, label, tied if is_tied else None, divider.TIED if is_tied else None)
        result["variants"][label] = {"trim_p": code, "tied": is_tied} | division_range(chain, code)
        result["variants"][label]["cpu_s"] = chain.cpu_seconds()
        result["cpu_s"] += chain.cpu_seconds()
        print(label, json.dumps(result["variants"][label]["ranges"]), flush=True)
    (folder / "ranges.json").write_text(json.dumps(result, indent=1) + "\n")
    return 0


def commit():
    done = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise SimulationError(f"git describe failed: {done.stderr.strip()}")
    return done.stdout.strip()


# the table

def ranges_text(ranges):
    if not ranges:
        return "none"
    parts = []
    for item in ranges:
        low = f"≤ {item['low_ghz']:.3g}" if item["low_open"] else f"{item['low_ghz']:.3g}"
        high = f"≥ {item['high_ghz']:.3g}" if item["high_open"] else f"{item['high_ghz']:.3g}"
        parts.append(f"{low} to {high}")
    return ", ".join(parts)


def rate_text(value):
    return "stopped" if value is None else f"{value:.3g}"


def div_runs(folder, corner):
    """Figures of the div bench at the product's coupling load and with the added load, by run."""
    found = {}
    for kind in ("product", "coupling"):
        logs = sorted(Path(folder).glob(f"{kind}-{corner}/spec/div/{corner}*/command.log"))
        if len(logs) != 1:
            raise ValueError(f"{len(logs)} {kind} div runs at {corner} under {folder}, not one")
        values = printed(logs[0])
        missing = [name for name in DIV_FIGURES if name not in values]
        found[kind] = {"run": logs[0].parent.name, "missing": missing} | values
    return found


def study_file(folder, corner, name):
    path = Path(folder) / "technique" / corner / name
    return json.loads(path.read_text()) if path.is_file() else None


def table(folder, corners):
    folder = Path(folder)
    rows, commits = [], set()
    for corner in corners:
        held_codes, ranges_found = study_file(folder, corner, "held.json"), study_file(folder, corner, "ranges.json")
        commits |= {item["commit"] for item in (held_codes, ranges_found) if item is not None}
        rows.append((corner, held_codes, ranges_found, div_runs(folder, corner)))

    lines = ["Divider technique and coupling load (schematic)", "",
             f"commit {', '.join(sorted(commits)) or 'none'}, corners {' '.join(corners)}", ""]
    head = ("Corner", "Load modulation, code 8", "Loads tied, code 8", "Loads tied, code 15")
    body = []
    for corner, _, found, _ in rows:
        if found is None:
            body.append((corner, "not run", "", ""))
            continue
        body.append((corner, *[ranges_text(found["variants"][label]["ranges"]) for label, _, _ in VARIANTS]))
    lines += ["Division ranges (GHz)", ""] + rst_table(head, body) + [""]

    head = ("Corner", "trim_p", "CML GHz", "div_clk GHz", "trim count", "band count")
    body = []
    for corner, found, _, _ in rows:
        if found is None:
            body.append((corner, "...", "not run", "", "", ""))
            continue
        for index, item in enumerate(found["codes"]):
            body.append((corner if index == 0 else "", str(item["trim_p"]), rate_text(item["cml_ghz"]),
                         rate_text(item["div_clk_ghz"]), str(item["trim_count"]), str(item["band_count"])))
    lines += ["Tap held at its mean", ""] + rst_table(head, body) + [""]

    head = ("Corner", "cdivclk", "trim_code", "f_min GHz", "f_max GHz", "startup cycles", "CPU s")
    body = []
    for corner, _, _, runs in rows:
        for kind in ("product", "coupling"):
            item = runs[kind]
            load = item["run"].partition("_cdivclk_")[2] or "0"
            if item["missing"]:
                body.append((corner, load, "failed", "", "", "", ""))
                continue
            body.append((corner, load, f"{item['trim_code']:.0f}", f"{item['f_min_ghz']:.4g}",
                         f"{item['f_max_ghz']:.4g}", f"{item['startup_cycles']:.0f}", f"{item['bench_cpu_s']:.0f}"))
    lines += ["div bench", ""] + rst_table(head, body)
    return "\n".join(lines) + "\n"


def rst_table(head, body):
    widths = [max(len(str(row[column])) for row in [head] + body) for column in range(len(head))]
    rule = "  ".join("=" * width for width in widths)
    line = lambda row: "  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip()
    return [rule, line(head), rule] + [line(row) for row in body] + [rule]


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="benches.divider_study")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, text in (("held", "the chain with its tap held, at every trim code"),
                       ("ranges", "division ranges with the loads modulated and tied")):
        run = commands.add_parser(name, help=f"{text}, on a div bench run's cells")
        run.add_argument("--run", required=True, help="a div bench run folder (spec/div/<corner>)")
        run.add_argument("--out", required=True)
    summary = commands.add_parser("table", help="the study's table from its folder")
    summary.add_argument("--folder", required=True)
    summary.add_argument("--out", required=True)
    summary.add_argument("corners", nargs="+")
    options = parser.parse_args(arguments)

    try:
        if options.command in ("held", "ranges"):
            os.environ["SPICE_USERINIT_DIR"] = str(Path(options.run).resolve().parents[2] / "spice")
            return (held if options.command == "held" else ranges)(options.run, options.out)
        text = table(options.folder, options.corners)
        Path(options.out).write_text(text)
        print(text, end="")
        return 0
    except (SimulationError, ValueError, OSError) as error:
        print(f"divider study failed: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())

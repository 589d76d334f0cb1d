import argparse
import csv
import datetime
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

BASE_LOAD = "0.15 fF"

# figures whose source is not the bench's plain schematic
BENCH_SOURCES = {"model": "model"}
FIGURE_SOURCES = {
    "coremc.mismatch_spur_dbc": "schematic, behavioural oscillator and dividers",
    "coremc.phase_bad_cycles": "schematic, behavioural oscillator and dividers",
    "coremc.bandwidth_low_mhz": "model",
    "coremc.bandwidth_high_mhz": "model",
    "coremc.phase_margin_low_deg": "model",
    "loop.step_mismatch_pct": "schematic and model",
    "model.lock_time_ns": "RTL and model",
}

# printed figures that no row reads but the design review holds
REVIEW_FIGURES = {
    "startup.vctrl_error_mv": {"min": -2.0, "max": 2.0, "unit": "mV",
                               "row": "R6 (vctrl less vmid)"},
}

RECORD_KEYS = ("rc", "commit", "start", "end")
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


class StudyError(Exception):
    pass


# configuration

def read_config(path, root=None):
    path = Path(path)
    root = Path(root) if root else Path.cwd()
    try:
        config = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise StudyError(f"cannot read {path}: {error}") from error
    includes = config.get("include", [])
    for name in [includes] if isinstance(includes, str) else includes:
        part = read_config(root / name, root)
        for key in ("corner", "bench", "spec"):
            config[key] = part.get(key, []) + config.get(key, [])
    return config


def corners_of(config):
    names = [corner["name"] for corner in config.get("corner", [])]
    if not names:
        raise StudyError("the configuration names no corner")
    return names


def bench_of(row):
    bench, _, figure = row["figure"].partition(".")
    if not figure:
        raise StudyError(f"row {row['name']} has no bench in its figure {row['figure']!r}")
    return bench


def bench_corners(config):
    """Corners that each bench with corners must run at, in the configuration's corner order."""
    every = corners_of(config)
    found = {}
    for bench in config.get("bench", []):
        if "no_corners" in bench:
            continue
        wanted = set()
        rows = [row for row in config.get("spec", []) if bench_of(row) == bench["name"]]
        for row in rows:
            wanted |= set(row.get("corners", every))
        found[bench["name"]] = [name for name in every if name in wanted] if rows else list(every)
    return found


def needed(config):
    """(row, corner) pairs that the specification judges, for benches with corners."""
    corners = bench_corners(config)
    pairs = []
    for row in config.get("spec", []):
        bench = bench_of(row)
        if bench not in corners:
            continue
        for corner in row.get("corners", corners_of(config)):
            pairs.append((row, corner))
    return pairs


def rowless(config):
    """Benches with corners that no row reads."""
    read = {bench_of(row) for row in config.get("spec", [])}
    return [name for name in bench_corners(config) if name not in read]


def source_of(figure):
    return FIGURE_SOURCES.get(figure, BENCH_SOURCES.get(figure.partition(".")[0], "schematic"))


# run outputs

def number(text, what):
    text = text.strip()
    if not NUMBER.fullmatch(text):
        raise StudyError(f"{what}: {text!r} is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise StudyError(f"{what}: {text!r} is not finite")
    return value


def value_lines(path):
    """(line number, fields) of every row of signoff's values.csv after its header, each with five fields,
    a row name and a place."""
    path = Path(path)
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError as error:
        raise StudyError(f"cannot read {path}: {error}") from error
    if not lines or lines[0] != ["row", "where", "value", "unit", "netlist"]:
        raise StudyError(f"{path} does not start with signoff's header")
    for index, line in enumerate(lines[1:], 2):
        if len(line) != 5 or not line[0] or not line[1].strip():
            raise StudyError(f"{path}:{index}: garbled line {line}")
    return list(enumerate(lines[1:], 2))


def read_values(path):
    """signoff's values.csv as {(row, corner): (value, unit)}; the corner is the first word of 'where'."""
    values = {}
    for index, line in value_lines(path):
        key = (line[0], line[1].split()[0])
        if key in values:
            raise StudyError(f"{path}:{index}: {key[0]} at {key[1]} appears twice")
        values[key] = (number(line[2], f"{path}:{index}"), line[3])
    return values


def read_printed(folder, bench, plain=False):
    """Every 'name = number' line that the bench printed in its one run under folder.

    With plain, a folder may also hold the runs of rows with conditions of their own, which signoff sim adds
    to the case's settings, and the run with the fewest settings (the shortest name) is read.
    """
    runs = sorted(Path(folder).glob(f"spec/{bench}/*/"))
    if plain and len(runs) > 1:
        shortest = min(len(run.name) for run in runs)
        runs = [run for run in runs if len(run.name) == shortest]
    if len(runs) != 1:
        raise StudyError(f"{folder} holds {len(runs)} runs of bench {bench}, not one")
    logs = [runs[0] / name for name in ("command.log", "run.log") if (runs[0] / name).is_file()]
    if not logs:
        raise StudyError(f"{runs[0]} holds no log of the bench")
    printed = {}
    for line in logs[0].read_text(errors="replace").splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match and NUMBER.fullmatch(match[2]):
            printed[match[1]] = number(match[2], f"{logs[0]}: {match[1]}")
    if not printed:
        raise StudyError(f"{logs[0]} holds no figure")
    return printed


def cpu_of(folder, bench):
    """The bench's own CPU seconds over its runs in folder (ngspice's analysis time for a plain deck), or None."""
    total, found = 0.0, False
    for run in Path(folder).glob(f"spec/{bench}/*/"):
        log = run / "command.log"
        if log.is_file():
            times = re.findall(r"(?m)^bench_cpu_s = (\S+)$", log.read_text(errors="replace"))
        else:
            times = [time for name in run.glob("*.log")
                     for time in re.findall(r"Total analysis time \(seconds\) = ([\d.]+)", name.read_text(errors="replace"))]
        total += sum(number(time, f"{run}: CPU time") for time in times)
        found = found or bool(times)
    return total if found else None


def read_record(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise StudyError(f"cannot read the run record {path}: {error}") from error
    record = dict(word.split("=", 1) for word in text.split() if "=" in word)
    if missing := [key for key in RECORD_KEYS if not record.get(key)]:
        raise StudyError(f"{path} lacks {', '.join(missing)}")
    return record


def figure_at(values, row, corner, where):
    try:
        value, unit = values[(row["name"], corner)]
    except KeyError:
        raise StudyError(f"no figure of row {row['name']} at {corner} in {where}") from None
    if unit != row.get("unit", ""):
        raise StudyError(f"row {row['name']} at {corner} in {where} is in {unit!r}, not {row.get('unit', '')!r}")
    return value


# margins

def margin(value, low=None, high=None):
    """Distance inside the nearer limit, negative when a limit is missed."""
    sides = [value - low] if low is not None else []
    sides += [high - value] if high is not None else []
    if not sides:
        raise StudyError("a margin needs a limit")
    return min(sides)


def flags(base_margin, wire_margin):
    words = []
    if base_margin < 0:
        words.append(f"fails at {BASE_LOAD}")
    if wire_margin < 0:
        words.append("fails")
    elif base_margin > 0 and wire_margin < base_margin / 2:
        words.append("loses more than half its margin")
    return words


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low:g}{unit}" if low == high else f"{low:g} to {high:g}{unit}"
    return f"≥ {low:g}{unit}" if low is not None else f"≤ {high:g}{unit}"


def show(value):
    return f"{value:.4g}"


def read_bases(paths):
    """Runs at 0.15 fF, given as values.csv and run record in turn; a figure is taken from the first that holds it."""
    if not paths or len(paths) % 2:
        raise StudyError("each run at 0.15 fF needs its values.csv and its run record")
    bases = []
    for index in range(0, len(paths), 2):
        label = f"0.15 fF ({index // 2 + 1})"
        bases.append(dict(read_record(paths[index + 1]), name=label, path=str(paths[index]),
                          values=read_values(paths[index]), cpu=None))
    return bases


def study(config, bases, folder):
    """Rows of the study, each a dict, and the runs that they rest on."""
    folder = Path(folder)
    rows, runs = [], {}

    def wire_run(bench, corner):
        name = f"{bench}_{corner}"
        if name not in runs:
            record = read_record(folder / f"{name}.stamp")
            runs[name] = dict(record, name=name, cpu=cpu_of(folder / name, bench),
                              values=read_values(folder / name / "spec/values.csv"))
        return runs[name]

    for row, corner in needed(config):
        bench = bench_of(row)
        run = wire_run(bench, corner)
        holding = [base for base in bases if (row["name"], corner) in base["values"]]
        if not holding:
            raise StudyError(f"no run at 0.15 fF holds row {row['name']} at {corner}")
        base = figure_at(holding[0]["values"], row, corner, holding[0]["path"])
        wire = figure_at(run["values"], row, corner, f"run {run['name']}")
        low, high = row.get("min"), row.get("max")
        before, after = margin(base, low, high), margin(wire, low, high)
        rows.append({"row": row["name"], "bench": bench, "corner": corner, "source": source_of(row["figure"]),
                     "limit": limit_text(row), "base": base, "wire": wire, "base_margin": before,
                     "wire_margin": after, "flags": flags(before, after), "base_run": holding[0]["name"],
                     "run": run["name"], "stretch": row.get("stretch", False)})

    for bench in rowless(config):
        for corner in bench_corners(config)[bench]:
            run = wire_run(bench, corner)
            run["printed"] = read_printed(folder / run["name"], bench)
            name = f"{bench}_{corner}"
            record = read_record(folder / "base" / f"{name}.stamp")
            printed = read_printed(folder / "base" / name, bench)
            runs["base/" + name] = dict(record, name="base/" + name, cpu=cpu_of(folder / "base" / name, bench))
            for figure, limit in REVIEW_FIGURES.items():
                if figure.partition(".")[0] != bench:
                    continue
                key = figure.partition(".")[2]
                for where, found in (("0.15 fF", printed), ("0.3 fF", run["printed"])):
                    if key not in found:
                        raise StudyError(f"bench {bench} at {corner} printed no {key} at {where}")
                before = margin(printed[key], limit["min"], limit["max"])
                after = margin(run["printed"][key], limit["min"], limit["max"])
                rows.append({"row": limit["row"], "bench": bench, "corner": corner, "source": "schematic",
                             "limit": f"{limit['min']:g} to {limit['max']:g} {limit['unit']}", "base": printed[key],
                             "wire": run["printed"][key], "base_margin": before, "wire_margin": after,
                             "flags": flags(before, after), "base_run": "base/" + name, "run": run["name"],
                             "stretch": False})
    for base in bases:
        runs[base["name"]] = base
    return rows, runs


# document

def table(header, lines):
    """An RST simple table."""
    rows = [[str(cell) for cell in line] for line in [header] + lines]
    if any(not cell for row in rows for cell in row):
        raise StudyError("a table cell is empty")
    widths = [max(len(row[column]) for row in rows) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    text = ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return [rule, text[0], rule] + text[1:] + [rule]


def write_document(path, rows, runs, config, command, folder="build/wires"):
    marked = [row for row in rows if row["flags"]]
    text = [
        "Doubled wire load",
        "=================",
        "",
        f"This page is generated by ``{command}``, and edits to it are lost.",
        "",
        "Nothing analog is drawn on this kit, so the doubled wire load stands in for layout. Every local net",
        "of every cell carries {cwire}, which is 0.15 fF at the specification's corners. Each bench that has",
        "corners was run again with ``--at cwire=0.3f`` at every corner that its rows need. The figures at",
        "0.15 fF are those of a finished sign-off run, and of further runs where a row is newer than that run.",
        "The margin is the distance inside the nearer limit of the specification, negative where the limit is",
        "missed. A row is marked where it fails at 0.3 fF or keeps less than half of its margin at 0.15 fF. A",
        "row whose two limits are equal has no margin to lose.",
        "",
        "The logic bench has no corners and no wire load, because it runs the RTL in Icarus against the loop",
        "model, so it is not part of this study.",
    ]
    if rowless(config):
        text += ["", f"No row reads the {', '.join(rowless(config))} bench, so it was run at both loads here, and the",
                 "design review's limit is given for its figure (R6)."]
    text += ["", "Results", "-------", ""]
    if marked:
        text += [f"{len(marked)} of {len(rows)} rows {'is' if len(marked) == 1 else 'are'} marked.", ""]
    else:
        text += [f"None of the {len(rows)} rows is marked.", ""]
    lines = []
    for row in rows:
        change = row["wire"] - row["base"]
        note = "; ".join(row["flags"]) + " (stretch)" * (row["stretch"] and bool(row["flags"]))
        lines.append([row["row"], row["bench"], row["corner"], row["source"], row["limit"], show(row["base"]),
                      show(row["base_margin"]), show(row["wire"]), show(row["wire_margin"]), f"{change:+.3g}",
                      note or "kept", row["base_run"], row["run"]])
    text += table(["Row", "Bench", "Corner", "Source", "Limit", "0.15 fF", "Margin", "0.3 fF", "Margin",
                   "Change", "Mark", "Run at 0.15 fF", "Run at 0.3 fF"], lines)
    text += ["", "Runs", "----", "",
             "CPU is the bench's own simulation time in seconds (bench_cpu_s, or ngspice's analysis time for a plain deck).", ""]
    lines = [[run["name"], run.get("path", str(Path(folder) / run["name"])), run["commit"], run["end"],
              "not read" if run.get("cpu") is None else f"{run['cpu']:.0f}"] for run in runs.values()]
    text += table(["Run", "Figures", "Commit", "Finished", "CPU (s)"], lines)
    Path(path).write_text("\n".join(text) + "\n")


# running

def simulate(name, config, folder, corner, settings, bench=None):
    """One signoff sim into folder/name, with its log and a record of the commit and dates."""
    bench = bench or name.split("/")[-1].rsplit("_", 1)[0]
    folder = Path(folder)
    (folder / name).parent.mkdir(parents=True, exist_ok=True)
    commit = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True, text=True).stdout.strip()
    start = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%dT%H:%M:%SZ")
    command = ["signoff", "sim", config, bench, "--corner", corner, "--out", str(folder / name)]
    for setting in settings:
        command += ["--at", setting]
    with open(folder / f"{name}.log", "w") as log:
        code = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT).returncode
    end = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%dT%H:%M:%SZ")
    (folder / f"{name}.stamp").write_text(f"rc={code} commit={commit or 'unknown'} start={start} end={end}\n")
    # a missed row exits 1 and still leaves its figures, which the document judges
    return 0 if code in (0, 1) else code


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches.wire_study")
    parser.add_argument("--config", default="signoff/pll.toml")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("runs")
    run = commands.add_parser("sim")
    run.add_argument("name")
    run.add_argument("--folder", default="build/wires")
    run.add_argument("--load", default="0.3f")
    document = commands.add_parser("document")
    document.add_argument("--base", nargs="+", required=True, metavar="VALUES RECORD")
    document.add_argument("--folder", default="build/wires")
    document.add_argument("--out", default="doc/wire_study.rst")
    document.add_argument("--command", default="make wires")
    args = parser.parse_args(argv)

    try:
        config = read_config(args.config)
        if args.command == "runs":
            names = [f"{bench}_{corner}" for bench, corners in bench_corners(config).items() for corner in corners]
            names += [f"base/{bench}_{corner}" for bench in rowless(config) for corner in bench_corners(config)[bench]]
            print(" ".join(names))
            return 0
        if args.command == "sim":
            corner = args.name.rsplit("_", 1)[-1]
            settings = [] if args.name.startswith("base/") else [f"cwire={args.load}"]
            return simulate(args.name, args.config, args.folder, corner, settings)
        rows, runs = study(config, read_bases(args.base), args.folder)
        write_document(args.out, rows, runs, config, args.command, args.folder)
        for row in rows:
            if row["flags"]:
                print(f"{row['row']} at {row['corner']}: {'; '.join(row['flags'])}")
    except StudyError as error:
        print(f"wire study: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

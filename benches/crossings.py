import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

from benches import wire_study
from benches.wire_study import StudyError

# case: devices and the settings that move off their corner
CROSSINGS = {
    "slow-cold": ("ss", {"temp": "-40"}),
    "fast-hot-low": ("ff", {"temp": "105", "vdd": "0.665"}),
    "passives-high": ("ff", {"rscale": "1.2", "cscale": "1.2"}),
    "passives-low": ("ss", {"rscale": "0.8", "cscale": "0.8"}),
}

CASES = {
    "slow-cold": "slow devices at −40 °C",
    "fast-hot-low": "fast devices at 105 °C and 0.665 V",
    "passives-high": "passives at +20% on fast devices",
    "passives-low": "passives at −20% on slow devices",
}

# signoff refuses a setting that the deck's own text never names. The startup deck's own capacitors are wire
# loads on cwire, and the scaled ones are inside pll_bias and pll_filter, so these runs take signoff's deck of
# the crossing's corner and rerun it here with both scales set.
RERUN = {
    ("startup", "passives-high"): "signoff refuses cscale for the startup deck, whose scaled capacitors are all inside the cells",
    ("startup", "passives-low"): "signoff refuses cscale for the startup deck, whose scaled capacitors are all inside the cells",
}

# the page's last section, from this heading on, is written by hand and kept when the page is made again
KEPT_HEADING = "Single conditions inside the ranges"

BLOCKS = {
    "vco": "ring, regulator and splitter",
    "div": "divider chain",
    "startup": "bias and filter start-up",
    "model": "PFD, pump and regulator",
}


def names(benches):
    return [f"{bench}-{case}" for bench in benches for case in CROSSINGS]


def set_parameters(deck, settings):
    """The deck's text with every '.param NAME=' line of each setting given the new value."""
    for key, value in settings.items():
        pattern = re.compile(rf"^\.param {re.escape(key)}=\S+$", re.MULTILINE)
        deck, count = pattern.subn(f".param {key}={value}", deck)
        if count == 0:
            raise StudyError(f"the deck sets no .param {key}")
    return deck


def rerun(folder, bench, corner, settings):
    """Reruns the plain deck that signoff wrote for bench at corner under folder, with settings applied.

    signoff's own run is kept as corner.sp and corner.log, and the rerun takes run.sp and run.log.
    """
    run = Path(folder) / "spec" / bench / corner
    deck, log = run / "run.sp", run / "run.log"
    if not deck.is_file() or not log.is_file():
        raise StudyError(f"{run} holds no plain deck and log of signoff's own")
    init = Path(folder) / "spice" / ".spiceinit"
    if not init.is_file():
        raise StudyError(f"{init} is missing")
    text = set_parameters(deck.read_text(), settings)
    deck.rename(run / "corner.sp")
    log.rename(run / "corner.log")
    shutil.copy(init, run / ".spiceinit")
    deck.write_text(text)
    with open(log, "w") as output:
        code = subprocess.run(["ngspice", "-b", deck.name], cwd=run, stdout=output, stderr=subprocess.STDOUT).returncode
    if code != 0:
        raise StudyError(f"ngspice stopped with {code} in {run}")


def split(name):
    bench, _, case = name.partition("-")
    if bench not in BLOCKS or case not in CROSSINGS:
        raise StudyError(f"{name!r} is not a bench and crossing")
    return bench, case


def settings_text(case):
    corner, settings = CROSSINGS[case]
    return f"{corner}, " + ", ".join(f"{key} = {value}" for key, value in settings.items())


def results(config, folder, benches):
    """Rows of every run: (run, bench, case, figure lines, record, cpu)."""
    folder = Path(folder)
    # a row with its own conditions is not moved by a crossing
    rows = [row for row in config.get("spec", []) if not row.get("stretch") and not row.get("at")]
    found = []
    for name in names(benches):
        bench, case = split(name)
        record = wire_study.read_record(folder / f"{name}.stamp")
        printed = wire_study.read_printed(folder / name, bench, plain=True)
        lines = []
        for row in rows:
            if wire_study.bench_of(row) != bench:
                continue
            key = row["figure"].partition(".")[2]
            if key not in printed:
                raise StudyError(f"run {name} printed no {key} for row {row['name']}")
            value = printed[key]
            lines.append((row["name"], key, value, wire_study.limit_text(row),
                          wire_study.margin(value, row.get("min"), row.get("max"))))
        for figure, limit in wire_study.REVIEW_FIGURES.items():
            if figure.partition(".")[0] != bench:
                continue
            key = figure.partition(".")[2]
            if key not in printed:
                raise StudyError(f"run {name} printed no {key}")
            lines.append((limit["row"], key, printed[key], f"{limit['min']:g} to {limit['max']:g} {limit['unit']}",
                          wire_study.margin(printed[key], limit["min"], limit["max"])))
        if not lines:
            raise StudyError(f"run {name} holds no figure that a row or the design review judges")
        found.append((name, bench, case, lines, record, wire_study.cpu_of(folder / name, bench)))
    return found


def kept_section(path):
    """Lines of the hand-written last section of the page at path, from its heading on, or none."""
    path = Path(path)
    if not path.is_file():
        return []
    lines = path.read_text().splitlines()
    for index, line in enumerate(lines[:-1]):
        if line == KEPT_HEADING and set(lines[index + 1]) == {"-"}:
            return lines[index:]
    return []


def write_document(path, found, command):
    missed = [(name, line) for name, _, _, lines, _, _ in found for line in lines if line[4] < 0]
    kept = kept_section(path)
    text = [
        "Crossings of the specification's ranges",
        "=======================================",
        "",
        f"This page is generated by ``{command}``, and edits to it are lost, except in its last section "
        f"({KEPT_HEADING}), which is kept.",
        "",
        "The corners of the specification pair slow devices with low supply, high temperature and passives",
        "at +20%, and fast devices with the opposite. Each block's shortest bench was run once, outside CI,",
        "at the crossings of those ranges. Wire loads stay at 0.15 fF. The margin is the distance inside the",
        "nearer limit, negative where the limit is missed. Every figure is from the schematic.",
        "",
    ]
    text += wire_study.table(["Crossing", "Devices and settings"],
                             [[case, settings_text(case)] for case in CROSSINGS])
    text += ["", "", "Blocks and their benches:", ""]
    text += wire_study.table(["Bench", "Blocks"], [[bench, BLOCKS[bench]] for bench in dict.fromkeys(b for _, b, _, _, _, _ in found)])
    reruns = [(bench, case, reason) for (bench, case), reason in RERUN.items() if bench in {b for _, b, _, _, _, _ in found}]
    if reruns:
        text += ["", "Run outside signoff, from the deck that signoff wrote at the crossing's corner with the",
                 "scales set by this script:", ""]
        text += wire_study.table(["Bench", "Crossing", "Reason"], [list(item) for item in reruns])
    text += ["", "Results", "-------", ""]
    if missed:
        text += [f"{len(missed)} {'figure misses its' if len(missed) == 1 else 'figures miss their'} limit: " + ", ".join(f"{line[0]} in {name}" for name, line in missed) + ".", ""]
    else:
        text += ["Every figure is inside its limit.", ""]
    lines = []
    for name, bench, case, figures, record, _ in found:
        for row, key, value, limit, margin in figures:
            lines.append([bench, case, row, key, f"{value:.4g}", limit, f"{margin:.4g}", "missed" if margin < 0 else "met"])
    text += wire_study.table(["Bench", "Crossing", "Row", "Figure", "Value", "Limit", "Margin", "Mark"], lines)
    text += ["", "Runs", "----", "", "CPU is the bench's own simulation time in seconds (bench_cpu_s, or ngspice's analysis time for a plain deck).", ""]
    lines = [[name, record["commit"], record["end"], "not read" if cpu is None else f"{cpu:.0f}"]
             for name, _, _, _, record, cpu in found]
    text += wire_study.table(["Run", "Commit", "Finished", "CPU (s)"], lines)
    if kept:
        text += [""] + kept
    Path(path).write_text("\n".join(text) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches.crossings")
    parser.add_argument("--config", default="signoff/pll.toml")
    commands = parser.add_subparsers(dest="command", required=True)
    runs = commands.add_parser("runs")
    runs.add_argument("benches", nargs="+")
    run = commands.add_parser("sim")
    run.add_argument("name")
    run.add_argument("--folder", default="build/crossings")
    document = commands.add_parser("document")
    document.add_argument("benches", nargs="+")
    document.add_argument("--folder", default="build/crossings")
    document.add_argument("--out", default="doc/crossings.rst")
    document.add_argument("--command", default="make crossings")
    args = parser.parse_args(argv)

    try:
        if args.command == "runs":
            for bench in args.benches:
                split(f"{bench}-slow-cold")
            print(" ".join(names(args.benches)))
            return 0
        if args.command == "sim":
            bench, case = split(args.name)
            corner, settings = CROSSINGS[case]
            if (bench, case) in RERUN:
                code = wire_study.simulate(args.name, args.config, args.folder, corner, [], bench)
                if code == 0:
                    try:
                        rerun(Path(args.folder) / args.name, bench, corner, settings)
                    except StudyError:
                        (Path(args.folder) / f"{args.name}.stamp").unlink()
                        raise
                return code
            return wire_study.simulate(args.name, args.config, args.folder, corner,
                                       [f"{key}={value}" for key, value in settings.items()], bench)
        found = results(wire_study.read_config(args.config), args.folder, args.benches)
        write_document(args.out, found, args.command)
        for name, _, _, lines, _, _ in found:
            for line in lines:
                if line[4] < 0:
                    print(f"{name}: {line[0]} {line[1]} = {line[2]:.4g} misses {line[3]}")
    except StudyError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

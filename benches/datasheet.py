import argparse
import sys
import textwrap
from pathlib import Path

from benches import wire_study
from benches.model import ICP_CODE
from benches.wire_study import StudyError

BEGIN = ".. the tables below are written by ``make datasheet``, and edits to them are lost"
END = ".. end of the generated tables"

# rows whose mismatch run at tt is a row of its own; the bandwidth's lower side is the nearer to its limit
MISMATCH = {"div_low": "div_mismatch_low", "div_high": "div_mismatch_high", "ref_spur": "mismatch_spur",
            "bandwidth": "mismatch_bandwidth_low", "phase_margin": "mismatch_phase_margin"}

# what a row's own description leaves out. The divider's edge runs start it in one of its dividing states.
ROW_NOTES = {
    "div_low": (", once it is dividing. From rest it is started at the start step's frequency (div_startup), and "
                "at fast devices, 105 °C and 0.665 V it was seen failing to start from rest at 4.5 GHz"),
    "div_high": ", once it is dividing, as for div_low",
}

SOURCES = {
    "logic": "RTL and model",
    "model.lock_failures": "RTL and model",
    "flow": "routed layout of the RTL",
    "drift.bandwidth_low_mhz": "model",
    "drift.bandwidth_high_mhz": "model",
    "drift.phase_margin_deg": "model",
}


def source(row):
    return SOURCES.get(row["figure"]) or SOURCES.get(wire_study.bench_of(row)) or wire_study.source_of(row["figure"])


def corners_of(row, config):
    return row.get("corners", wire_study.corners_of(config))


def wire_figure(folder, row, corners):
    """Worst 0.3 fF figure of a row over its corners, as (value, corner, run), or None where no run holds it."""
    folder = Path(folder)
    found = []
    for corner in corners:
        name = f"{wire_study.bench_of(row)}_{corner}"
        path = folder / name / "spec" / "values.csv"
        if not path.is_file():
            continue
        values = wire_study.read_values(path)
        if (row["name"], corner) not in values:
            continue
        value = wire_study.figure_at(values, row, corner, str(path))
        record = wire_study.read_record(folder / f"{name}.stamp")
        found.append((wire_study.margin(value, row.get("min"), row.get("max")), value, corner, record["commit"]))
    if not found:
        return None
    _, value, corner, commit = min(found)
    return value, corner, commit


def row_lines(config, values, wires):
    """One line a row: its figures at each corner, the worst margin and where it comes from."""
    every = wire_study.corners_of(config)
    lines = []
    for row in config.get("spec", []):
        corners = corners_of(row, config)
        figures = {}
        for corner in corners:
            if (row["name"], corner) in values:
                figures[corner] = wire_study.figure_at(values, row, corner, "the sign-off run")
        margins = {corner: wire_study.margin(value, row.get("min"), row.get("max")) for corner, value in figures.items()}
        missing = [corner for corner in corners if corner not in figures]
        if missing:
            status = "no figure at " + ", ".join(missing)
        elif min(margins.values()) < 0:
            status = "stretch, not met" if row.get("stretch") else "not met"
        else:
            status = "met"
        worst = min(margins, key=margins.get) if margins else None
        wire = wire_figure(wires, row, corners) if wires else None
        twin = MISMATCH.get(row["name"])
        mismatch = None
        if twin:
            twin_row = next(item for item in config["spec"] if item["name"] == twin)
            twin_corner = corners_of(twin_row, config)[0]
            if (twin, twin_corner) in values:
                mismatch = wire_study.figure_at(values, twin_row, twin_corner, "the sign-off run")
        lines.append({
            "row": row["name"], "about": " ".join(row.get("about", "").split()), "at": row.get("at"), "limit": wire_study.limit_text(row),
            "figures": [figures.get(corner) if corner in corners else "" for corner in every],
            "worst": worst, "margin": margins.get(worst), "status": status, "wire": wire, "mismatch": mismatch,
            "source": source(row), "bench": wire_study.bench_of(row), "stretch": row.get("stretch", False),
        })
    return lines


def cell(value):
    if value == "":
        return "..."
    return "none" if value is None else wire_study.show(value)


def pending_rows(path):
    """(key, reason) of every open item of a pending list; comments and blank lines are skipped."""
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        if not reason.strip():
            raise StudyError(f"{path}:{number}: {key} gives no reason")
        rows.append((key, reason.strip()))
    return rows


def sentences(text):
    """A reason split at every period that is followed by a space or ends it, outside parentheses, quotes
    and code."""
    found, depth, quoted, start = [], 0, None, 0
    for index, character in enumerate(text):
        if quoted:
            quoted = None if character == quoted else quoted
        elif character in "\"`":
            quoted = character
        elif character == "(":
            depth += 1
        elif character == ")":
            depth = max(depth - 1, 0)
        elif character == "." and depth == 0 and (index + 1 == len(text) or text[index + 1].isspace()):
            found.append(text[start:index + 1].strip())
            start = index + 1
    if text[start:].strip():
        found.append(text[start:].strip())
    return found


def open_items(path):
    """(key, best figure, reason) of every open item. The reason is the item's first sentence, and the best
    figure is the sentence that starts 'Best figure', after its colon."""
    items = []
    for key, reason in pending_rows(path):
        parts = sentences(reason)
        best = [part for part in parts[1:] if part.startswith("Best figure") and ":" in part]
        if not best:
            raise StudyError(f"{path}: {key} gives no 'Best figure:' sentence after its reason")
        figure = best[-1].partition(":")[2].strip().rstrip(".")
        if not figure:
            raise StudyError(f"{path}: {key} gives an empty best figure")
        items.append((key, figure, parts[0]))
    return items


def tables(config, values, record, wires, locked, run=None, pending=None, crossings=None):
    lines = row_lines(config, values, wires)
    every = wire_study.corners_of(config)
    header = ["Row", "Limit"] + every + ["Margin", "Status", "0.3 fF", "Mismatch", "Shown by", "Bench"]
    text = [BEGIN, "", f"Figures at 0.15 fF are from the sign-off run at commit {record['commit']}, which ended "
            f"{record['end']} with exit code {record['rc']}.", ""]

    def block(title, chosen):
        body = []
        for line in chosen:
            wire = "..." if line["wire"] is None else f"{wire_study.show(line['wire'][0])} ({line['wire'][1]})"
            margin = "none" if line["margin"] is None else f"{wire_study.show(line['margin'])} ({line['worst']})"
            body.append([line["row"], line["limit"]] + [cell(value) for value in line["figures"]]
                        + [margin, line["status"], wire, cell(line["mismatch"]) if line["mismatch"] is not None else "...",
                           line["source"], line["bench"]])
        return [title, "~" * len(title), ""] + wire_study.table(header, body) + [""]

    text += block("Rows of the specification", [line for line in lines if line["row"] in locked])
    text += block("Rows of the project", [line for line in lines if line["row"] not in locked])
    meaning = []
    for line in lines:
        about = (line["about"].split(". ")[0].rstrip(".") or "no description") + ROW_NOTES.get(line["row"], "")
        if line["at"]:
            about += " (" + ", ".join(f"{key} {value}" for key, value in line["at"].items()) + ")"
        meaning.append([line["row"], about])
    text += ["What each row holds", "~~~~~~~~~~~~~~~~~~~", ""] + wire_study.table(["Row", "Figure"], meaning) + [""]
    commits = sorted({line["wire"][2] for line in lines if line["wire"]})
    if commits:
        text += [f"The 0.3 fF column is the worst corner of ``make wires``, from runs at commit "
                 f"{', '.join(commits)}. Three dots mark a corner that a row does not name, or a row with no such run.", ""]
    if run:
        corners = wire_study.corners_of(config)
        if crossings is None:
            raise StudyError("the crossings' rows of values.csv were not read")
        text += ["Jitter by source", "~~~~~~~~~~~~~~~~", "",
                 "Integrated over 10 kHz to 100 MHz by the model, from .noise and slew estimates of each block at the",
                 "corner in the same run.", ""] + jitter_table(run, corners) + [""]
        text += ["Output phase noise", "~~~~~~~~~~~~~~~~~~", "",
                 "Every source together through the closed loop, from the model at the corner's lock point in the",
                 "same run. The kit's model cards carry no noise parameters, so every device's flicker noise rests on",
                 "the BSIM-CMG defaults, and with it the flicker parts of the figures at 10 and 100 kHz (the pump's,",
                 "the regulator's and, through the loop, the ring's). The ring's flicker is taken device by device,",
                 "each device weighted by its own impulse sensitivity.", ""]
        text += corner_table(run, "model", corners, PHASE_NOISE, "Offset (dBc/Hz)", "{:.1f}") + [""]
        text += ["Jitter transfer", "~~~~~~~~~~~~~~~", "",
                 "The reference-to-output phase transfer of the edge model at the corner's lock point in the same",
                 "run. Peaking is its largest gain, and 0 dB where the gain never rises above one.", ""]
        text += corner_table(run, "model", corners, TRANSFER, "Figure (model)", "{:.2f}") + [""]
        text += ["Loop over temperature drift and crossings", "~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~", "",
                 "The drift bench chooses band and trim_p at one end of −40 to 105 °C and measures the blocks and the",
                 "model's loop with the part at the other end, at each corner's devices and supply in the same run.", ""]
        text += corner_table(run, "drift", corners, DRIFT, "Figure (model)", "{:.2f}") + [""]
        text += crossing_lines([(line["row"], line["at"]) for line in lines]) + [""]
        text += crossing_table(crossings) + [""]
        text += ["Pump matching over the control window", "~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~", "",
                 f"Up less dn current at icp code {ICP_CODE}, as a percent of their mean, from the model bench's pump",
                 "testbench (schematic) at each corner in the same run. A positive figure is a stronger up current.",
                 ""] + corner_table(run, "model", corners, PUMP, "vctrl (%)", "{:+.2f}") + [""]
        text += ["Power by block", "~~~~~~~~~~~~~~", "",
                 "Schematic figures of the vco and loop benches at tt in the same run, and the flow's power report",
                 "of the routed layout of the RTL at OpenSTA's default switching activity.", ""] + power_table(run) + [""]
    if pending:
        items = open_items(pending)
        text += ["Open items", "~~~~~~~~~~", ""]
        text += (wire_study.table(["Item", "Best figure", "Reason"], [list(item) for item in items]) if items
                 else ["No item is open."]) + [""]
    text += [END]
    return text


PHASE_NOISE = [(f"phase_noise_{name}_dbc_hz", label) for name, label in
               (("10khz", "10 kHz"), ("100khz", "100 kHz"), ("1mhz", "1 MHz"), ("10mhz", "10 MHz"))]
TRANSFER = [("bandwidth_mhz", "-3 dB bandwidth (MHz)"), ("peaking_db", "peaking (dB)")]
DRIFT = [("hot_to_cold_bandwidth_mhz", "bandwidth, codes at 105 °C, part at −40 °C (MHz)"),
         ("cold_to_hot_bandwidth_mhz", "bandwidth, codes at −40 °C, part at 105 °C (MHz)"),
         ("hot_to_cold_phase_margin_deg", "phase margin, codes at 105 °C, part at −40 °C (deg)"),
         ("cold_to_hot_phase_margin_deg", "phase margin, codes at −40 °C, part at 105 °C (deg)")]
PUMP = [("pump_mismatch_low_pct", "0.35 V, low end of the window"), ("pump_mismatch_lock_pct", "lock voltage"),
        ("pump_mismatch_high_pct", "0.50 V, high end of the window")]

# rows bandwidth_SUFFIX and phase_margin_SUFFIX of the model bench at each crossing
CROSSINGS = [("slow_cold", "ss", {"temp": -40.0}, "slow devices, −40 °C, 0.665 V"),
             ("fast_hot_low", "ff", {"temp": 105.0, "vdd": 0.665}, "fast devices, 105 °C, 0.665 V"),
             ("fast_hot_high", "ff", {"temp": 105.0, "vdd": 0.735}, "fast devices, 105 °C, 0.735 V")]

JITTER = [("jitter_ring_ps", "ring"), ("jitter_resistor_ps", "filter resistor"), ("jitter_charge_pump_ps", "charge pump"),
          ("jitter_regulator_ps", "regulator"), ("jitter_divider_ps", "divider chain, PFD and reference buffer"),
          ("jitter_reference_ps", "reference"), ("jitter_rms_ps", "total, root sum of squares")]


def printed(run, bench, corner):
    """Every 'name = number' line that a bench printed at one corner of a sign-off run folder."""
    log = Path(run) / "spec" / bench / corner / "command.log"
    if not log.is_file():
        raise StudyError(f"{log} is missing")
    found = {}
    for line in log.read_text(errors="replace").splitlines():
        name, equals, value = line.partition("=")
        if equals and name.strip().isidentifier() and wire_study.NUMBER.fullmatch(value.strip()):
            found[name.strip()] = wire_study.number(value, f"{log}: {name.strip()}")
    if not found:
        raise StudyError(f"{log} holds no figure")
    return found


def corner_table(run, bench, corners, rows, title, form):
    """One line for each (figure, name) of rows, with the figure that the bench printed at each corner."""
    figures = {corner: printed(run, bench, corner) for corner in corners}
    lines = []
    for key, name in rows:
        missing = [corner for corner in corners if key not in figures[corner]]
        if missing:
            raise StudyError(f"the {bench} bench printed no {key} at {', '.join(missing)}")
        lines.append([name] + [form.format(figures[corner][key]) for corner in corners])
    return wire_study.table([title] + corners, lines)


def jitter_table(run, corners):
    return corner_table(run, "model", corners, JITTER, "Source (ps rms)", "{:.2f}")


def crossing_lines(rows):
    """The sentences above the crossing table, which name the crossings that are rows and no others. rows holds
    (name, conditions) of every row, conditions being empty where the row runs at its corners alone."""
    loop = {f"{figure}_{suffix}" for suffix, *_ in CROSSINGS for figure in ("bandwidth", "phase_margin")}
    others = sorted(((name, conditions) for name, conditions in rows if conditions and name not in loop),
                    key=lambda item: item[0])
    text = "The model bench's bandwidth and phase margin are rows of their own at the crossings below."
    if others:
        named = [f"{name} ({', '.join(f'{key} {value}' for key, value in conditions.items())})"
                 for name, conditions in others]
        text += (f" The other row at a crossing is {named[0]}." if len(named) == 1
                 else f" The other rows at a crossing are {', '.join(named)}.")
    text += " A crossing whose row the run did not hold reads not run."
    return textwrap.wrap(text, 110)


def crossing_values(path):
    """{row: (corner, conditions, value, unit)} of the rows of a values.csv whose 'where' adds conditions to
    the corner, as in 'ss temp=-40'."""
    found = {}
    for index, line in wire_study.value_lines(path):
        corner, *settings = line[1].split()
        if not settings:
            continue
        conditions = {}
        for setting in settings:
            key, equals, value = setting.partition("=")
            if not equals or not key:
                raise StudyError(f"{path}:{index}: garbled condition {setting!r}")
            conditions[key] = wire_study.number(value, f"{path}:{index}: {key}")
        if line[0] in found:
            raise StudyError(f"{path}:{index}: {line[0]} appears at two crossings")
        found[line[0]] = (corner, conditions, wire_study.number(line[2], f"{path}:{index}"), line[3])
    return found


def crossing_table(found):
    """Bandwidth and phase margin at each crossing of CROSSINGS, or 'not run' where values.csv holds no row."""
    lines = []
    for suffix, corner, conditions, name in CROSSINGS:
        line = [name]
        for figure, unit in (("bandwidth", "MHz"), ("phase_margin", "deg")):
            row = f"{figure}_{suffix}"
            if row not in found:
                line.append("not run")
                continue
            where, settings, value, printed_unit = found[row]
            if where != corner or settings != conditions:
                raise StudyError(f"row {row} is at {where} {settings}, not at {corner} {conditions}")
            if printed_unit != unit:
                raise StudyError(f"row {row} is in {printed_unit!r}, not {unit!r}")
            line.append(f"{value:.2f}" if unit == "MHz" else f"{value:.1f}")
        lines.append(line)
    return wire_study.table(["Crossing (model)", "Bandwidth (MHz)", "Phase margin (deg)"], lines)


def power_table(run, corner="tt"):
    """Power at tt by block, from the vco bench, the loop bench's whole settling and the flow."""
    core = printed(run, "loop", corner)["power_mw"]
    oscillator = printed(run, "vco", corner)["core_power_mw"]
    if not 0 < oscillator < core:
        raise StudyError(f"the oscillator's {oscillator} mW does not lie inside the core's {core} mW")
    lines = [["regulator and ring on their own supply, at the search band and vmid", f"{oscillator:.2f}", "vco"],
             ["the rest of the core (bias, splitter, divider chain, PFD, pump, filter), by difference",
              f"{core - oscillator:.2f}", "loop less vco"],
             ["analog core in lock", f"{core:.2f}", "loop, settled cycles of the whole settling"]]
    flow = Path(run) / "spec" / "flow"
    if flow.is_dir():
        logic = printed(run, "flow", next(path.name for path in sorted(flow.iterdir()) if path.is_dir()))
        if "power_mw" not in logic:
            raise StudyError("the flow bench printed no power_mw")
        lines.append(["pll_ctrl at 400 MHz (the flow's power report)", f"{logic['power_mw']:.3f}", "flow"])
        lines.append(["total", f"{core + logic['power_mw']:.2f}", ""])
    return wire_study.table(["Block", "mW", "Bench"], [[cell or "..." for cell in line] for line in lines])


README_BEGIN = "<!-- the results table is written by make datasheet, and edits to it are lost -->"
README_END = "<!-- end of the results table -->"


def results_table(config, values, wires, locked):
    """The README's results table in Markdown: the specification's rows, then the project's."""
    every = wire_study.corners_of(config)
    lines = row_lines(config, values, wires)
    lines.sort(key=lambda line: line["row"] not in locked)
    text = ["| Row | Limit | " + " | ".join(every) + " | 0.3 fF, worst corner | Status | Shown by | Bench |",
            "|---" * (len(every) + 6) + "|"]
    for line in lines:
        name = line["row"] if line["row"] in locked else f"{line['row']} (project)"
        wire = "" if line["wire"] is None else f"{wire_study.show(line['wire'][0])} ({line['wire'][1]})"
        figures = ["" if value == "" else cell(value) for value in line["figures"]]
        text.append("| " + " | ".join([name, line["limit"]] + figures + [wire, line["status"], line["source"],
                                                                          line["bench"]]) + " |")
    return text


def replace_tables(document, generated, begin=BEGIN, end=END):
    text = Path(document).read_text().splitlines()
    try:
        first, last = text.index(begin), text.index(end)
    except ValueError:
        raise StudyError(f"{document} lacks the markers of the generated tables") from None
    if last < first:
        raise StudyError(f"{document} has its markers out of order")
    Path(document).write_text("\n".join(text[:first] + generated + text[last + 1:]) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches.datasheet")
    parser.add_argument("--config", default="signoff/pll.toml")
    parser.add_argument("--limits", default="signoff/pll.limits.toml")
    parser.add_argument("--values", default="build/signoff/pll/spec/values.csv")
    parser.add_argument("--record", default="build/signoff/pll.record")
    parser.add_argument("--run", default="build/signoff/pll", help="the sign-off run's folder")
    parser.add_argument("--wires", default="build/wires")
    parser.add_argument("--out", default="doc/datasheet.rst")
    parser.add_argument("--readme", default="README.md")
    parser.add_argument("--pending", default="signoff/pending")
    args = parser.parse_args(argv)
    try:
        config = wire_study.read_config(args.config)
        locked = {row["name"] for row in wire_study.read_config(args.limits).get("spec", [])}
        values = wire_study.read_values(args.values)
        wires = args.wires if Path(args.wires).is_dir() else None
        generated = tables(config, values, wire_study.read_record(args.record), wires, locked, args.run,
                           args.pending, crossing_values(args.values))
        replace_tables(args.out, generated)
        results = [README_BEGIN] + results_table(config, values, wires, locked) + [README_END]
        replace_tables(args.readme, results, README_BEGIN, README_END)
    except StudyError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

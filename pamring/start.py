"""Initial state of transient runs that start with uic.

Every transient of the core starts from stored voltages, not from an operating point of the running
circuit. An .op of the static blocks alone (bias, trim DACs, filter, regulator on a resistive load, pump idle,
splitter on a held tap) converges on the first try, and its net voltages become the initial conditions of the
run. The oscillator, the divider and the PFD start from fixed states.
"""

import math
import re

from .spice import IPTAT, Run, SimulationError

# "name = value" lines of ngspice's "print all"
LINE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")

# nets driven by a source or by a state of their own in the decks, never set from the static point
DRIVEN = {"vdd", "vphy", "vctrl", "tap", "refsource", "ref_in", "up", "upb", "dn", "dnb", "en_bias", "en_ldo",
          "en_cp", "preset", "icp0", "icp1"} | {f"{code}{bit}" for code in ("band", "trim_n", "trim_p") for bit in range(4)}

# pll_core's ports keep the outer name inside a closed deck
PORTS = {"iref", "iptat", "clk_out", "clkb_out", "vctrl"}

STATIC = """xbias vdd 0 iref en_bias nbias pbias vmid pll_bias
xdivbias vdd 0 en_bias nbias pbias trim_n0 trim_n1 trim_n2 trim_n3 trim_p0 trim_p1 trim_p2 trim_p3 vb_n vb_p div_bias
xfilter vdd 0 vctrl vmid preset nbias pbias pll_filter
xldo vdd 0 en_ldo nbias pbias vctrl vring pll_ldo
xcp vdd 0 up upb dn dnb icp0 icp1 en_cp nbias pbias iptat vctrl pll_cp
xsplitter vdd 0 tap clk_out clkb_out pll_splitter
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
""" + IPTAT

# about what the ring draws from vring near 6.4 GHz
RING_LOAD_OHM = 130

# a uic start moves the static nets within its first steps, because the internal nodes of the kit's devices,
# which .ic cannot reach, start at 0 V. The splitter's input and the bias's long mirrors then take several ns
# to return, so the stored voltages are moved against that kick as a short uic run of the static parts shows it.
KICK_SPAN = 0.5e-12
KICK_STEP = 0.1e-12
KICK_PASSES = 4


def static_deck(vctrl, tap):
    """Netlist lines of the static blocks at a held vctrl and tap, named as inside pll_core."""
    return [STATIC, f"vhold vctrl 0 {vctrl:.6f}", f"vtap tap 0 {tap:.6f}", f"rring vring 0 {RING_LOAD_OHM}",
            ".control", "op", "print all > static.txt", ".endc"]


def read_print_all(text):
    """Net voltages from the text of "print all" after an .op, keyed by lowercase net name.

    Device-internal nodes (names with '#') and branch currents are left out. A line that is neither
    blank nor "name = number" fails.
    """
    voltages = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = LINE.match(line)
        if not match:
            raise ValueError(f"line {number} is not 'name = value': {line!r}")
        name, value = match.group(1).lower(), match.group(2)
        try:
            volts = float(value)
        except ValueError:
            raise ValueError(f"line {number}: {value!r} is not a number") from None
        if not math.isfinite(volts):
            raise ValueError(f"line {number}: {name} is {volts!r}")
        if "#" in name or name.endswith("#branch") or name.startswith("i("):
            continue
        voltages[name] = volts
    if not voltages:
        raise ValueError("no net voltages in the operating point")
    return voltages


def stored_voltages(static, inside="", present=None):
    """Static net voltages to start from, each net but pll_core's ports prefixed by `inside` ("xcore.").

    present, if given, keeps only nets at the top of the static deck and nets inside the instances it names.
    """
    chosen = {}
    for name, volts in static.items():
        if name in DRIVEN:
            continue
        head = name.split(".")[0]
        if present is not None and "." in name and head not in present:
            continue
        chosen[name if name in PORTS else inside + name] = volts
    return chosen


def initial_conditions(static, inside="", present=None):
    """.ic terms from static net voltages, as stored_voltages chooses them."""
    chosen = stored_voltages(static, inside, present)
    return " ".join(f"v({name})={volts:.6f}" for name, volts in sorted(chosen.items()))


def ic_line(values):
    """One .ic line of node voltages, every one finite."""
    if not values:
        raise ValueError("no node voltages to start from")
    for node, volts in values.items():
        _finite(f"the initial voltage of {node}", volts)
    return ".ic " + " ".join(f"v({node})={volts:.6f}" for node, volts in values.items())


def _finite(name, volts):
    if isinstance(volts, bool) or not isinstance(volts, (int, float)) or not math.isfinite(volts):
        raise ValueError(f"{name} is {volts!r}")


def divider_outputs(vdd):
    """The latch outputs of cml_div4 in one of its four states, each 0.35 V below vdd when low.

    i, mid2 and qb start high, and their complements low.
    """
    _finite("vdd", vdd)
    if not vdd > 0.35:
        raise ValueError(f"a supply of {vdd!r} V leaves no latch swing")
    low = vdd - 0.35
    return {"i": vdd, "ib": low, "xdiv.mid2": vdd, "xdiv.mid2b": low, "q": low, "qb": vdd, "xdiv.mid4": low,
            "xdiv.mid4b": vdd}


def divider_state(vdd, static, inside=""):
    """cml_div4 in one of its four states, with its clock feeds at vb_n and vb_p of the static point."""
    for name in ("vb_n", "vb_p"):
        if name not in static:
            raise ValueError(f"the static point has no {name}")
        _finite(name, static[name])
    vb_n, vb_p = static["vb_n"], static["vb_p"]
    outputs = divider_outputs(vdd)
    if not 0 < vb_n < vdd or not 0 < vb_p < vdd:
        raise ValueError(f"bias of {vb_n!r} and {vb_p!r} V must lie inside the supply of {vdd!r} V")
    feeds = {"xdiv.tail_clk": vb_n, "xdiv.tail_clkb": vb_n, "xdiv.load_clk": vb_p, "xdiv.load_clkb": vb_p}
    return {inside + node: volts for node, volts in (outputs | feeds).items()}


def read_raw_ascii(text):
    """Every node voltage and branch current at each point of an ngspice ASCII raw file, as a list of dicts
    keyed by lowercase name ("vring", "i(vdd)") with "time". Device-internal nodes (names with '#') are left
    out; anything garbled fails."""
    head, found, values = text.partition("Values:")
    if not found:
        raise ValueError("no Values: section in the raw file")
    names = re.findall(r"(?m)^\t(\d+)\t(\S+)\t(\S+)$", head)
    if not names or names[0][1].lower() != "time" or [int(index) for index, _, _ in names] != list(range(len(names))):
        raise ValueError("the raw file's variables are not time and numbered vectors")
    numbers = values.split()
    width = len(names) + 1
    if not numbers or len(numbers) % width:
        raise ValueError(f"{len(numbers)} numbers do not fill points of {len(names)} vectors")
    points = []
    for first in range(0, len(numbers), width):
        row = numbers[first:first + width]
        try:
            if int(row[0]) != len(points):
                raise ValueError(f"point {len(points)} is numbered {row[0]}")
            data = [float(value) for value in row[1:]]
        except ValueError as error:
            raise ValueError(f"point {len(points)}: {error}") from None
        if not all(math.isfinite(value) for value in data):
            raise ValueError(f"point {len(points)} holds a value that is not finite")
        point = {"time": data[0]}
        for (_, name, kind), value in zip(names[1:], data[1:]):
            name = name.lower()
            if kind == "voltage" and name.startswith("v(") and name.endswith(")") and "#" not in name:
                point[name[2:-1]] = value
            elif kind == "current" and name.startswith("i("):
                point[name] = value
        points.append(point)
    return points


def operating_point(corner, name, title, body):
    """Net voltages of an .op of the netlist lines in body, from ngspice's "print all". Returns (run, voltages)."""
    lines = list(body) + [".control", "op", f"print all > {name}.txt", ".endc"]
    run = Run(corner.folder, name, corner.deck(title, "\n".join(lines)), 0)
    path = run.folder / f"{name}.txt"
    if not path.is_file():
        raise SimulationError(f"{name} wrote no operating point; see {run.log}")
    try:
        voltages = read_print_all(path.read_text())
    except ValueError as error:
        raise SimulationError(f"{name}: {error}") from None
    path.unlink()
    return run, voltages


def kick_corrected(target, seen, stated, vdd):
    """Stated voltages moved by what a kick run added to each net, held within one supply of the rails.

    target holds the operating point, seen the voltages KICK_SPAN into a uic run started from stated. A
    stated voltage may lie outside the supply: the bias's enable node, which the large vmid switch kicks up
    by about 0.65 V, lands at 0 V only from a negative start.
    """
    missing = sorted(set(target) - set(seen))
    if missing:
        raise ValueError(f"the kick run shows no {', '.join(missing[:3])}")
    corrected = {}
    for node, volts in target.items():
        _finite(f"the kick run's {node}", seen[node])
        corrected[node] = min(max(stated[node] - (seen[node] - volts), -vdd), 2 * vdd)
    return corrected


def kicked_start(corner, name, body, static, held, passes=KICK_PASSES):
    """Stored voltages of the static deck body (netlist lines without analysis) that a uic start moves onto
    the operating point static, with the nets that sources hold at their levels in held.

    Each pass runs the static parts for KICK_SPAN from the stated voltages and moves them against the
    difference from the operating point. Returns the runs and the voltages, keyed as stored_voltages.
    """
    target = stored_voltages(static)
    nodes = sorted(target)
    saved = " ".join(f"v({node})" for node in nodes)
    stated, runs = dict(target), []
    for index in range(passes):
        run_name = f"{name}_kick_{index}"
        lines = list(body) + [ic_line(stated | held), ".control", "set wr_singlescale", "set wr_vecnames",
                              "set numdgt=12", f"save {saved}",
                              f"tran {KICK_STEP:.3e} {KICK_SPAN:.3e} 0 {KICK_STEP:.3e} uic",
                              f"wrdata {run_name}.txt {saved}", ".endc"]
        run = Run(corner.folder, run_name, corner.deck(f"kick of a uic start, pass {index}", "\n".join(lines)),
                  KICK_SPAN)
        runs.append(run)
        waves = run.waves(f"{run_name}.txt", [f"v({node})" for node in nodes])
        seen = {node: float(waves[f"v({node})"][-1]) for node in nodes}
        stated = kick_corrected(target, seen, stated, held["vdd"])
        (run.folder / f"{run_name}.txt").unlink()
    return runs, stated

"""Initial state of transient runs that start with uic.

Every transient of the core starts from stored voltages, not from an operating point of the running
circuit. An .op of the static blocks alone (bias, trim DACs, filter, regulator on a resistive load, pump idle,
splitter on a held tap) converges on the first try, and its net voltages become the initial conditions of the
run. The oscillator, the divider and the PFD start from fixed states.
"""

import math
import re

from .spice import Run, SimulationError

# "name = value" lines of ngspice's "print all"
LINE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")

# nets driven by a source or by a state of their own in the decks, never set from the static point
DRIVEN = {"vdd", "vphy", "vctrl", "tap", "refsource", "ref_in", "up", "upb", "dn", "dnb", "en_bias", "en_ldo",
          "en_cp", "preset", "icp0", "icp1"} | {f"{code}{bit}" for code in ("band", "trim_n", "trim_p") for bit in range(4)}

# pll_core's ports keep the outer name inside a closed deck
PORTS = {"iref", "clk_out", "clkb_out", "vctrl"}

STATIC = """xbias vdd 0 iref en_bias nbias pbias vmid pll_bias
xdivbias vdd 0 en_bias nbias pbias trim_n0 trim_n1 trim_n2 trim_n3 trim_p0 trim_p1 trim_p2 trim_p3 vb_n vb_p div_bias
xfilter vdd 0 vctrl vmid preset nbias pbias pll_filter
xldo vdd 0 en_ldo nbias pbias vctrl vring pll_ldo
xcp vdd 0 up upb dn dnb icp0 icp1 en_cp nbias pbias vctrl pll_cp
xsplitter vdd 0 tap clk_out clkb_out pll_splitter
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}"""

# about what the ring draws from vring near 6.4 GHz
RING_LOAD_OHM = 130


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

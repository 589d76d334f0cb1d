"""Threshold mismatch on every device of chosen subcircuits, drawn for each instance from a fixed seed.

A delvtrand written inside a .subckt would give every instance of it the same offset, so the subcircuits on
the path from the deck down to each chosen device are copied once for every instance, and each copy carries
its own values. A device's offset depends only on the seed and its instance path (xdiv.x1.n2a), so every
deck of one seed holds the same part, whatever else it contains.
"""

import math
import re
from pathlib import Path

import numpy as np

from .spice import PARENTS, ROOT

SEEDS = (1, 2, 3, 4, 5, 6, 7, 8)
SIGMA_ONE_FIN = 12e-3

SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.I)
ENDS = re.compile(r"^\s*\.ends\b", re.I)
FINS = re.compile(r"\bnfin\s*=\s*([0-9.eE+-]+)", re.I)


def sigma(nfin):
    """Threshold sigma (V) of a device of nfin fins."""
    if not nfin >= 1:
        raise ValueError(f"nfin must be at least 1, got {nfin!r}")
    return SIGMA_ONE_FIN / math.sqrt(nfin)


def offset(seed, path, nfin):
    """delvtrand (V) of the device at an instance path, for one seed."""
    if isinstance(seed, bool) or not isinstance(seed, int) or seed < 0:
        raise ValueError(f"seed must be a non-negative integer, got {seed!r}")
    generator = np.random.default_rng([seed, *path.lower().encode()])
    return float(generator.normal(0.0, sigma(nfin)))


def logical_lines(text):
    """Lines with their '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read(paths):
    """Subcircuit definitions of the files, as {lower-case name: (header line, body lines)}."""
    found, current = {}, None
    for path in paths:
        for line in logical_lines(Path(path).read_text()):
            if current is None:
                match = SUBCKT.match(line)
                if match:
                    current = (match.group(1).lower(), line, [])
            elif ENDS.match(line):
                found[current[0]] = (current[1], current[2])
                current = None
            elif SUBCKT.match(line):
                raise ValueError(f"{path}: nested .subckt in {current[0]}")
            else:
                current[2].append(line)
        if current is not None:
            raise ValueError(f"{path}: {current[0]} has no .ends")
    return found


def code(line):
    """The line without its trailing '$' comment."""
    return line.split("$", 1)[0].rstrip()


def instance_model(line):
    """The subcircuit that an X line calls: its last token that is no parameter."""
    tokens = [token for token in code(line).split() if "=" not in token]
    if len(tokens) < 2:
        raise ValueError(f"unreadable instance line: {line!r}")
    return tokens[-1].lower()


def is_device(line):
    return line.lstrip()[:1] in ("N", "n")


def is_instance(line):
    return line.lstrip()[:1] in ("X", "x")


def fins(line, path):
    found = FINS.search(code(line))
    if not found:
        raise ValueError(f"{path} has no nfin")
    return float(found.group(1))


def with_offset(line, seed, path):
    text = code(line)
    if "delvtrand" in text.lower():
        raise ValueError(f"{path} already carries a delvtrand")
    return f"{text} delvtrand={offset(seed, path, fins(line, path)):.6e}"


class Expansion:
    """Copies of the subcircuits below each instance that holds a chosen device."""

    def __init__(self, definitions, subcircuits, seed):
        self.definitions, self.seed = definitions, seed
        self.chosen = {name.lower() for name in subcircuits}
        missing = sorted(self.chosen - set(definitions))
        if missing:
            raise ValueError(f"no definition of {', '.join(missing)}")
        self.copies, self.devices = [], {}

    def covered(self, name, inside=False):
        """True when the subcircuit or one below it holds devices that take mismatch."""
        inside = inside or name in self.chosen
        _, lines = self.definitions[name]
        for line in lines:
            if inside and is_device(line):
                return True
            if is_instance(line) and instance_model(line) in self.definitions and \
                    self.covered(instance_model(line), inside):
                return True
        return False

    def instance(self, line, path, inside=False):
        """The X line, pointed at a copy of its subcircuit if that copy carries offsets."""
        model = instance_model(line)
        if model not in self.definitions or not self.covered(model, inside):
            return line
        inside = inside or model in self.chosen
        header, lines = self.definitions[model]
        copy = f"{model}__mc{len(self.copies)}"
        self.copies.append(None)
        slot = len(self.copies) - 1

        body = []
        for item in lines:
            name = item.split()[0].lower() if item.strip() else ""
            if inside and is_device(item):
                self.devices[f"{path}.{name}"] = fins(item, f"{path}.{name}")
                body.append(with_offset(item, self.seed, f"{path}.{name}"))
            elif is_instance(item):
                body.append(self.instance(item, f"{path}.{name}", inside))
            else:
                body.append(item)
        ports = SUBCKT.sub(f".subckt {copy}", header, count=1)
        self.copies[slot] = "\n".join([f"* {path}", ports] + body + [f".ends {copy}"])

        tokens = code(line).split()
        index = max(position for position, token in enumerate(tokens) if "=" not in token)
        tokens[index] = copy
        return " ".join(tokens)


def expand(definitions, subcircuits, seed, body):
    """(copies, body, devices) for a deck body, devices mapping each instance path to its fins."""
    expansion = Expansion(definitions, subcircuits, seed)
    lines, control = [], False
    for line in logical_lines(body):
        lowered = line.strip().lower()
        if lowered.startswith(".control"):
            control = True
        elif lowered.startswith(".endc"):
            control = False
        if not control and is_instance(line):
            line = expansion.instance(line, line.split()[0].lower())
        lines.append(line)
    return "\n".join(expansion.copies), "\n".join(lines), expansion.devices


def netlist(sources, subcircuits, seed, body):
    """A deck body with mismatch on every device of the chosen subcircuits and of those below them.

    sources are the files that define the subcircuits (the cells netlist and the parents). The text holds
    the per-instance copies, then the body with its instances pointed at them.
    """
    copies, lines, _ = expand(read(sources), subcircuits, seed, body)
    return f"{copies}\n{lines}" if copies else lines


class Corner:
    """A corner whose decks carry the mismatch of one seed, with runs in a folder of their own."""

    def __init__(self, corner, subcircuits, seed):
        self.base, self.subcircuits, self.seed = corner, tuple(subcircuits), seed
        self.sources = [corner.netlist] + [ROOT / parent for parent in PARENTS]
        self.definitions = read(self.sources)
        self.folder = Path(corner.folder) / f"seed_{seed}"
        self.folder.mkdir(parents=True, exist_ok=True)

    def __getattr__(self, name):
        if name == "base":
            raise AttributeError(name)
        return getattr(self.base, name)

    def deck(self, title, body):
        copies, lines, _ = expand(self.definitions, self.subcircuits, self.seed, body)
        return self.base.deck(f"{title}, mismatch seed {self.seed}", f"{copies}\n{lines}")


# statistics over the seeds

def normal_cdf(value):
    return 0.5 * (1.0 + math.erf(value / math.sqrt(2.0)))


def normal_quantile(probability):
    """z with normal_cdf(z) = probability, by bisection."""
    if not 0.0 < probability < 1.0:
        raise ValueError(f"probability must lie inside (0, 1), got {probability!r}")
    low, high = -40.0, 40.0
    for _ in range(200):
        middle = 0.5 * (low + high)
        if normal_cdf(middle) < probability:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def noncentral_t_cdf(value, freedom, shift, points=4001):
    """P(T <= value) for T = (Z + shift) / sqrt(V / freedom), Z normal and V chi-square of `freedom`.

    The chi-square variable is integrated on a grid in log(V) that spans its whole mass.
    """
    log_v = np.linspace(math.log(freedom) - 14.0, math.log(freedom) + 5.0, points)
    v = np.exp(log_v)
    half = 0.5 * freedom
    log_density = (half - 1.0) * log_v - 0.5 * v - half * math.log(2.0) - math.lgamma(half)
    weight = np.exp(log_density) * v
    inner = np.array([normal_cdf(value * math.sqrt(item / freedom) - shift) for item in v])
    return float(np.trapezoid(inner * weight, log_v) / np.trapezoid(weight, log_v))


def tolerance_factor(samples, proportion, confidence):
    """One-sided normal tolerance factor k: mean + k*sigma of `samples` bounds `proportion` of the population
    with `confidence`, k = t'(confidence; n - 1, z_p sqrt(n)) / sqrt(n) with t' the noncentral t quantile.

    Meeker, Hahn and Escobar, "Statistical Intervals: A Guide for Practitioners and Researchers", the
    one-sided tolerance bound of a normal distribution.
    """
    if isinstance(samples, bool) or not isinstance(samples, int) or samples < 2:
        raise ValueError(f"a tolerance bound needs at least 2 samples, got {samples!r}")
    for name, value in (("proportion", proportion), ("confidence", confidence)):
        if not (isinstance(value, (int, float)) and 0.0 < value < 1.0):
            raise ValueError(f"{name} must lie inside (0, 1), got {value!r}")
    freedom = samples - 1
    shift = normal_quantile(proportion) * math.sqrt(samples)
    low, high = shift - 10.0, shift * 10.0 + 100.0
    for _ in range(80):
        middle = 0.5 * (low + high)
        if noncentral_t_cdf(middle, freedom, shift) < confidence:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high) / math.sqrt(samples)


# 3 sigma of the parts (one-sided) with 90% confidence
PROPORTION = 0.99865
CONFIDENCE = 0.90


def spread(values):
    """Mean and sample sigma of finite values, at least two of them."""
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < 2:
        raise ValueError(f"a spread needs at least two values, got {array.size}")
    if not np.all(np.isfinite(array)):
        raise ValueError("a spread needs finite values")
    return float(np.mean(array)), float(np.std(array, ddof=1))


def bounds(values, proportion=PROPORTION, confidence=CONFIDENCE):
    """mean, sigma, k, mean - k*sigma and mean + k*sigma of the values."""
    mean, sigma = spread(values)
    k = tolerance_factor(len(values), proportion, confidence)
    return {"mean": mean, "sigma": sigma, "k": k, "low": mean - k * sigma, "high": mean + k * sigma}


def worst_seed(values, highest):
    """(seed, value) of the highest value, or the lowest, over {seed: value}; the first seed on a tie."""
    if not values:
        raise ValueError("no seed values to compare")
    for seed, value in values.items():
        if not (isinstance(value, (int, float)) and math.isfinite(value)):
            raise ValueError(f"seed {seed}: {value!r} is no finite number")
    pick = max if highest else min
    seed = pick(values, key=lambda key: values[key])
    return seed, float(values[seed])


# static phase offset

def zero_offset(offsets, values, span=25e-12):
    """Input offset (div late, s) at which a quantity that rises with the offset crosses zero.

    A line is fitted to the values over the cycles within span of coincidence, and its zero must lie inside them.
    """
    arrays = [np.asarray(series, dtype=float) for series in (offsets, values)]
    if any(array.ndim != 1 for array in arrays) or arrays[0].size != arrays[1].size:
        raise ValueError("offsets and values must be series of one length")
    if not all(np.all(np.isfinite(array)) for array in arrays):
        raise ValueError("offsets and values must be finite")
    offsets, values = arrays
    near = np.abs(offsets) <= span
    if np.unique(offsets[near]).size < 2:
        raise ValueError(f"fewer than two offsets within {span * 1e12:g} ps")
    slope, intercept = np.polyfit(offsets[near], values[near], 1)
    if not slope > 0:
        raise ValueError("the values do not rise with the offset")
    zero = -intercept / slope
    if not offsets[near].min() <= zero <= offsets[near].max():
        raise ValueError(f"the zero at {zero * 1e12:.3g} ps lies outside the tested offsets")
    return float(zero)


def balance_offset(offsets, up_widths, dn_widths, span=25e-12):
    """Input offset (div late, s) at which the PFD's up and dn pulses are equally long. Near coincidence the
    width difference up - dn rises one for one with the offset."""
    up, dn = (np.asarray(widths, dtype=float) for widths in (up_widths, dn_widths))
    if up.shape != dn.shape:
        raise ValueError("up and dn widths must be series of one length")
    return zero_offset(offsets, up - dn, span)


def charge_offset(icp_up, icp_dn, overlap):
    """Offset (div late, s) at which up and dn currents carry equal charge, the later pulse lasting `overlap`.

    With div late by e, up lasts e + overlap and dn overlap, so icp_up*(e + overlap) = icp_dn*overlap; with
    div early dn lasts the longer, and icp_up*overlap = icp_dn*(overlap - e).
    """
    values = [float(value) for value in (icp_up, icp_dn, overlap)]
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise ValueError(f"pump currents and overlap must be positive and finite, got {values}")
    up, dn, overlap = values
    return overlap * (dn / up - 1.0) if dn >= up else overlap * (1.0 - up / dn)

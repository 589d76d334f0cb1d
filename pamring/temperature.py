"""A corner's process, supply and passives at a temperature of the bench's own choosing."""

import math
import re
from pathlib import Path

from .spice import Corner, SimulationError

ANALYSIS = re.compile(r"(?m)^Doing analysis at TEMP = (\S+) and TNOM")


class Held(Corner):
    """The sign-off corner with its temperature replaced, writing its runs into a folder of its own."""

    def __init__(self, corner, temp, folder):
        vars(self).update(vars(corner))
        self.temp = float(temp)
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)

    def deck(self, title, body):
        # the header's own .temp line is the corner's. A later .temp line replaces it, and .options temp=
        # does not, so every run's log is read back by check_logs.
        return super().deck(title, f".temp {self.temp:g}\n{body}")


def analysis_temperatures(text):
    """The temperatures of every analysis that an ngspice log reports, in order."""
    values = []
    for found in ANALYSIS.findall(text):
        try:
            value = float(found)
        except ValueError:
            raise ValueError(f"unreadable analysis temperature {found!r}") from None
        if not math.isfinite(value):
            raise ValueError(f"unreadable analysis temperature {found!r}")
        values.append(value)
    return values


def check_logs(folder, temp, tolerance=1e-6):
    """Every ngspice log in the folder must report at least one analysis, and each at temp (C).

    Returns the number of logs read.
    """
    logs = sorted(Path(folder).glob("*.log"))
    if not logs:
        raise SimulationError(f"{folder} holds no ngspice log")
    for log in logs:
        try:
            values = analysis_temperatures(log.read_text(errors="replace"))
        except ValueError as error:
            raise SimulationError(f"{log}: {error}") from None
        if not values:
            raise SimulationError(f"{log} reports no analysis temperature")
        wrong = sorted({value for value in values if abs(value - temp) > tolerance})
        if wrong:
            raise SimulationError(f"{log} ran at {', '.join(f'{value:g}' for value in wrong)} C, not {temp:g} C")
    return len(logs)


DIRECTION_FIGURES = ("vctrl_v", "divides", "gain_ghz_per_v", "bandwidth_mhz", "phase_margin_deg")


def worst(directions):
    """The drift bench's row figures over its directions, each a dict of DIRECTION_FIGURES.

    divides is 1 only where every direction divides. The gain is the highest, and the control voltage and
    bandwidth give both their lowest and highest.
    """
    rows = list(directions)
    if not rows:
        raise ValueError("no drift direction to judge")
    for index, row in enumerate(rows):
        missing = [name for name in DIRECTION_FIGURES if name not in row]
        if missing:
            raise ValueError(f"direction {index}: no {', '.join(missing)}")
        for name in DIRECTION_FIGURES:
            value = row[name]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ValueError(f"direction {index}: {name} is not a finite number ({value!r})")
        if row["divides"] not in (0, 1):
            raise ValueError(f"direction {index}: divides must be 0 or 1, got {row['divides']!r}")

    def column(name):
        return [row[name] for row in rows]

    return {"vctrl_low_v": min(column("vctrl_v")), "vctrl_high_v": max(column("vctrl_v")),
            "divides": min(column("divides")), "gain_ghz_per_v": max(column("gain_ghz_per_v")),
            "bandwidth_low_mhz": min(column("bandwidth_mhz")), "bandwidth_high_mhz": max(column("bandwidth_mhz")),
            "phase_margin_deg": min(column("phase_margin_deg"))}

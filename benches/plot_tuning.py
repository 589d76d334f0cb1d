"""Tuning curves of every band at the typical, slow and fast corners, from the vco bench's tuning.csv."""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

CORNERS = ("tt", "ss", "ff")
OUT_RANGE = (5.2, 6.8)


def read(path):
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
        points = [(int(row["band"]), float(row["vctrl"]), float(row["f_hz"])) for row in rows]
    except (OSError, KeyError, TypeError, ValueError) as error:
        raise SystemExit(f"{path}: no tuning table ({error})") from None
    if not points:
        raise SystemExit(f"{path}: no tuning points")
    return points


def main(folder, target):
    figure, axes = plt.subplots(1, len(CORNERS), figsize=(7.5, 2.9), dpi=80, sharey=True)
    for axis, corner in zip(axes, CORNERS):
        points = read(Path(folder) / corner / "tuning.csv")
        for band in sorted({point[0] for point in points}):
            own = sorted((vctrl, f) for code, vctrl, f in points if code == band)
            axis.plot([p[0] for p in own], [p[1] / 1e9 for p in own], linewidth=0.8,
                      color=plt.cm.viridis(band / 15))
        axis.axhspan(*OUT_RANGE, color="0.92", zorder=0)
        axis.set_title(corner, fontsize=9)
        axis.set_xlabel("vctrl (V)", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylabel("output (GHz)", fontsize=8)
    figure.suptitle("every band over the control window, band 0 dark to band 15 light", fontsize=9)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    main(*sys.argv[1:3])

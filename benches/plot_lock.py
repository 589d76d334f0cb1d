"""Phase error of the whole transistor core against time, from the loop bench's phase_error.csv."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def main(source, target):
    data = np.loadtxt(source, delimiter=",", skiprows=1, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] != 3 or not np.all(np.isfinite(data)):
        raise SystemExit(f"{source} holds no phase error series")
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    axis.plot(data[:, 0] * 1e9, data[:, 1] * 1e12, marker=".", linewidth=1, label="whole transistor core")
    axis.plot(data[:, 0] * 1e9, data[:, 2] * 1e12, linewidth=1, linestyle="--", label="model, same state and first error")
    axis.legend(fontsize=8)
    axis.axhspan(-10, 10, color="0.9", zorder=0)
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("phase error at the PFD (ps)")
    axis.set_title("100 ps phase step on the whole transistor core at tt, against the model", fontsize=9)
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    main(*sys.argv[1:3])

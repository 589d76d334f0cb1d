"""Output phase noise by source from a model parameter file, for one band and control voltage."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from pamring import model

LABELS = {"divider": "divider, PFD and buffers"}


def main(source, band, vctrl, target):
    parameters = model.Parameters.from_json(source)
    try:
        band, vctrl = int(band), float(vctrl)
    except ValueError as error:
        raise ValueError(f"band and vctrl must be numbers ({error})") from None
    jitter = model.jitter_by_source(parameters, band, vctrl)

    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    for name in model.SOURCES:
        if jitter.rms_s[name] > 0:
            label = f"{LABELS.get(name, name.replace('_', ' '))} ({jitter.rms_s[name] * 1e12:.2f} ps)"
            axis.semilogx(jitter.offsets_hz, jitter.dbc_per_hz(name), linewidth=1, label=label)
    total = sum(jitter.spectra.values())
    axis.semilogx(jitter.offsets_hz, 10 * np.log10(total / 2), color="k", linewidth=1.5,
                  label=f"total ({jitter.total_s * 1e12:.2f} ps rms)")
    axis.set_xlim(*model.JITTER_BAND_HZ)
    axis.set_xlabel("offset from 6.4 GHz (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.set_title(f"output phase noise by source, band {band}, vctrl {vctrl:.3f} V (model)", fontsize=9)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)


if __name__ == "__main__":
    if len(sys.argv) != 5:
        raise SystemExit("usage: python -m benches.plot_noise PARAMETERS.json BAND VCTRL OUT.png")
    main(*sys.argv[1:5])

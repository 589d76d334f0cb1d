"""Edge jitter of the divider chain, the PFD and the buffers, from .noise and slew.

ngspice has no periodic noise analysis and its devices are silent in transient, so these are
estimates from device noise at a held operating point and the slew of a noiseless run.
"""

import math

import numpy as np

from .measure import _increasing, _scalar, _series, edge_times


def slew(time, wave, level, rising=True):
    """Mean |dV/dt| (V/s) where wave crosses level in the given direction, from the samples on either side."""
    time = _increasing("time", _series("time", time, 2))
    wave = _series("wave", wave, 2)
    if wave.size != time.size:
        raise ValueError(f"wave has {wave.size} samples but time has {time.size}")
    crossings = edge_times(time, wave, level, rising)
    if crossings.size == 0:
        raise ValueError(f"the wave never crosses {level:g} V {'rising' if rising else 'falling'}")
    index = np.searchsorted(time, crossings) - 1
    slopes = (wave[index + 1] - wave[index]) / (time[index + 1] - time[index])
    return float(np.mean(np.abs(slopes)))


def band_level(frequency, density, low=1e9, high=1e10):
    """Mean of a positive density over [low, high], which must hold at least two points."""
    frequency = _increasing("frequency", _series("frequency", frequency, 2))
    density = _series("density", density, 2)
    if density.size != frequency.size:
        raise ValueError(f"density has {density.size} points but frequency has {frequency.size}")
    inside = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"fewer than 2 points between {low:g} and {high:g} Hz")
    if np.any(density[inside] <= 0):
        raise ValueError("the density must be positive in the band")
    return float(np.mean(density[inside]))


def discharge_jitter(current_noise, current, slew_v_per_s, swing):
    """rms edge jitter (s) of a node that a current I carries across its swing to the threshold.

    The white current noise S_i (A^2/Hz, one-sided) is integrated on the node for the time
    T = swing / slew, which gives sigma_v = sqrt(S_i T / 2) / C, and with C = I / slew the jitter is
    sqrt(S_i T / 2) / I.
    """
    values = {"current_noise": current_noise, "current": current, "slew": slew_v_per_s, "swing": swing}
    values = {name: _scalar(name, value) for name, value in values.items()}
    for name, value in values.items():
        if value <= 0 and name != "current":
            raise ValueError(f"{name} must be positive, got {value!r}")
    if values["current"] == 0:
        raise ValueError("the discharge current is zero")
    duration = values["swing"] / values["slew"]
    return math.sqrt(values["current_noise"] * duration / 2) / abs(values["current"])


def path_jitter(stages):
    """Root sum of squares of (jitter, count) pairs: independent stages, each counted once an edge it passes."""
    total = 0.0
    for name, (value, count) in stages.items():
        value = _scalar(f"{name} jitter", value)
        if value < 0 or count < 0:
            raise ValueError(f"{name}: negative jitter or count")
        total += count * value ** 2
    return math.sqrt(total)

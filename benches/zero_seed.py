import resource
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

from benches import coremc
from benches import model as model_bench
from pamring import calibrate, model
from pamring.spice import Corner, SimulationError

# points over the lock voltage's resolution at which the nominal model is evaluated
SPREAD_POINTS = 9

# printed figures, their scale and unit
FIGURES = (("band", 1, ""), ("lock_vctrl_v", 1e3, "mV"), ("gain_ghz_per_v", 1, "GHz/V"),
           ("bandwidth_mhz", 1, "MHz"), ("phase_margin_deg", 1, "deg"))


class Unmatched:
    """The nominal corner with its runs in a folder of their own, where a seed's corner would put them."""

    def __init__(self, corner, name="unmatched"):
        self.base = corner
        self.folder = Path(corner.folder) / name
        self.folder.mkdir(parents=True, exist_ok=True)

    def __getattr__(self, name):
        if name == "base":
            raise AttributeError(name)
        return getattr(self.base, name)


def nominal_figures(result, vctrl=None):
    """The model's figures at the fitted band, at its own lock voltage or moved to vctrl."""
    p, band = result.parameters, result.band
    vctrl = result.lock["vctrl"] if vctrl is None else vctrl
    vring = result.lock["vring"] + p.ldo_gain * (vctrl - result.lock["vctrl"])
    return {"band": band, "lock_vctrl_v": vctrl, "gain_ghz_per_v": p.tuning.gain(band, vring) / 1e9,
            "bandwidth_mhz": model.bandwidth_hz(p, band, vctrl) / 1e6,
            "phase_margin_deg": model.phase_margin_deg(p, band, vctrl)}


def resolution(result):
    """How far apart the two lock voltages may lie: the model's search ends within FREQUENCY_TOLERANCE of
    6.4 GHz and a seed's within calibrate.TOLERANCE of its secant's root."""
    p = result.parameters
    slope = p.tuning.gain(result.band, result.lock["vring"]) * p.ldo_gain
    return calibrate.FREQUENCY_TOLERANCE / slope + calibrate.TOLERANCE


def spread(result, allowed, points=SPREAD_POINTS):
    """The largest change of each of the nominal model's figures while its lock voltage moves by up to
    `allowed` either way, which is what the searches' resolution alone can make of them."""
    nominal = nominal_figures(result)
    moved = [nominal_figures(result, vctrl) for vctrl in
             np.linspace(nominal["lock_vctrl_v"] - allowed, nominal["lock_vctrl_v"] + allowed, points)]
    return {name: max(abs(figures[name] - nominal[name]) for figures in moved) for name in nominal}


def judge(nominal, seed, moves, allowed):
    """Failures of the seed path against the nominal: another band, a lock voltage farther than allowed, or a
    gain, bandwidth or phase margin that differs by more than the nominal model's own figure moves over the
    searches' resolution (moves), or a tenth of a percent where that is less."""
    failures = []
    if seed["band"] != nominal["band"]:
        failures.append(f"band {seed['band']:g} against {nominal['band']:g}")
    if abs(seed["lock_vctrl_v"] - nominal["lock_vctrl_v"]) > allowed:
        failures.append(f"lock voltage {1e3 * (seed['lock_vctrl_v'] - nominal['lock_vctrl_v']):+.3f} mV off, "
                        f"{1e3 * allowed:.3f} mV allowed")
    for name in ("gain_ghz_per_v", "bandwidth_mhz", "phase_margin_deg"):
        limit = max(moves[name], 1e-3 * abs(nominal[name]))
        if abs(seed[name] - nominal[name]) > limit:
            failures.append(f"{name} {seed[name] - nominal[name]:+.4g} off, {limit:.4g} allowed")
    return failures


def main():
    try:
        corner = Corner()
        result = model_bench.fit(corner, coremc.Bench(corner), noise=False)
        nominal = nominal_figures(result)
        seed, _, visited, cpu = coremc.seed_blocks(coremc.Bench(Unmatched(corner)), replace(result, calibration=None))
        allowed = resolution(result)
        moves = spread(result, allowed)
    except (SimulationError, ValueError) as error:
        print(f"zero seed check failed: {error}", file=sys.stderr)
        return 1

    print("unmatched seed: band counts " + ", ".join(f"{code}:{count}" for code, count in visited)
          + ", CPU-s " + ", ".join(f"{part} {seconds:.0f}" for part, seconds in cpu.items()))
    print(f"{'figure':<18}{'model':>12}{'seed':>12}{'difference':>12}{'resolution':>12}")
    for name, scale, unit in FIGURES:
        limit = allowed if name == "lock_vctrl_v" else moves[name]
        print(f"{name:<18}{nominal[name] * scale:>12.4f}{seed[name] * scale:>12.4f}"
              f"{(seed[name] - nominal[name]) * scale:>12.4f}{limit * scale:>12.4f} {unit}")
    for name, _, _ in FIGURES:
        print(f"model_{name} = {nominal[name]:.6g}")
        print(f"seed_{name} = {seed[name]:.6g}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"check_cpu_s = {usage.ru_utime + usage.ru_stime:.6g}")

    failures = judge(nominal, seed, moves, allowed)
    for failure in failures:
        print(f"zero seed check: {failure}", file=sys.stderr)
    print(f"zero_seed_failures = {len(failures)}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())

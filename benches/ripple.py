import argparse
import math
import re
import resource
import sys

import numpy as np

from benches.loop import PHASE_STEP, Bench, first_reference, phase_series
from pamring import divider, measure, rules
from pamring.spice import Corner, SimulationError

RIPPLE_VPP = 5e-3
RIPPLE_HZ = 100e6
SKIP = 20e-9
RIPPLE_PERIODS = 3
TAIL = 0.2e-9

# the 2 ps step moved the figure at tt by less than 0.2 ps against 1 ps (see the bench's notes)
STEP = 2e-12

# vdd reaches the core through the series resistance and inductance of its bumps and package path, from an
# ideal source that stands for the board and its decoupling. The core keeps only its own capacitance on
# vdd, and no decoupling is added.
PACKAGE_R = 0.1
PACKAGE_L = 100e-12

SUPPLY_LINE = "vdd vdd 0 {vdd}"
TRAN = re.compile(r"^tran 1p (\S+) 0 1p uic$")


class Supply:
    """The corner with vdd fed through the package, with or without ripple, in a folder of its own."""

    def __init__(self, corner, folder, ripple_vpp, step, current):
        self.corner, self.folder, self.ripple_vpp, self.step, self.current = corner, folder, ripple_vpp, step, current
        self.folder.mkdir(parents=True, exist_ok=True)

    def __getattr__(self, name):
        return getattr(self.corner, name)

    def deck(self, title, body):
        lines = body.split("\n")
        supply = [index for index, line in enumerate(lines) if line == SUPPLY_LINE]
        tran = [index for index, line in enumerate(lines) if TRAN.match(line)]
        if len(supply) != 1 or len(tran) != 1:
            raise SimulationError(f"{title}: expected one supply line and one tran line, found {len(supply)} and "
                                  f"{len(tran)}")

        # same source in both runs, so that only the ripple differs
        lines[supply[0]] = "\n".join([
            f"vdd supply 0 dc {{vdd}} sin({{vdd}} {self.ripple_vpp / 2:.6e} {RIPPLE_HZ:.6e} 0 0 0)",
            f"rpackage supply package {PACKAGE_R}",
            f"lpackage package vdd {PACKAGE_L:.6e} ic={self.current:.6e}"])
        step = f"{self.step * 1e12:g}p"
        lines[tran[0]] = TRAN.sub(rf"tran {step} \1 0 {step} uic", lines[tran[0]])
        lines = [line + " v(vdd)" if line.startswith(("save ", "wrdata ")) else line for line in lines]
        return self.corner.deck(title, "\n".join(lines))


def tone(time, wave, start, stop, frequency=RIPPLE_HZ):
    """Peak-to-peak of the component of wave at frequency over [start, stop], by a least-squares fit."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 8:
        raise ValueError(f"{np.count_nonzero(inside)} samples within [{start}, {stop}], at least 8 needed")
    angle = 2 * math.pi * frequency * time[inside]
    columns = np.column_stack([np.ones(angle.size), time[inside] - start, np.cos(angle), np.sin(angle)])
    coefficients, *_ = np.linalg.lstsq(columns, wave[inside], rcond=None)
    return 2 * math.hypot(coefficients[2], coefficients[3])


def supply_current(run):
    """Mean vdd current of the divided free run after its settling, for the package inductor's start."""
    waves = run.waves(f"{run.name}.txt", ["i(vdd)"])
    late = waves["time"] > waves["time"][-1] / 2
    return float(np.mean(-waves["i(vdd)"][late]))


def locked_pair(bench, state, step):
    """The whole core from one locked state, without and with the ripple; the edge differences of clk_out."""
    band, trim_p, point, current = state
    stop = SKIP + RIPPLE_PERIODS / RIPPLE_HZ + TAIL
    corner = bench.corner
    waves, runs = {}, {}
    for name, vpp in (("quiet", 0.0), ("rippled", RIPPLE_VPP)):
        folder = corner.folder / f"{name}_{step * 1e12:g}ps"
        bench.corner = Supply(corner, folder, vpp, step, current)
        try:
            run, _, pump_on = bench.closed_run(band, trim_p, point, stop)
        finally:
            bench.corner = corner
        runs[name] = run
        names = ["v(clk_out)", "v(vdd)", "v(vctrl)", "v(xcore.vring)", "v(xcore.ref)", "v(div_clk)"]
        waves[name] = run.waves(f"{run.name}.txt", names)

    quiet, rippled = waves["quiet"], waves["rippled"]
    edges = {name: measure.edge_times(wave["time"], wave["v(clk_out)"], bench.half) for name, wave in waves.items()}
    end = SKIP + RIPPLE_PERIODS / RIPPLE_HZ
    times, difference = measure.edge_difference(edges["quiet"], edges["rippled"], SKIP, end)

    # the ripple's path, read as the 100 MHz part of each net's difference between the runs
    grid = quiet["time"]
    path = {}
    for net in ("v(vdd)", "v(xcore.vring)", "v(vctrl)"):
        shifted = np.interp(grid, rippled["time"], rippled[net]) - quiet[net]
        path[net] = tone(grid, shifted, SKIP, end)

    _, errors, _ = phase_series(grid, quiet["v(xcore.ref)"], quiet["v(div_clk)"], bench.half, SKIP)
    return {
        "jitter_pp_ps": float(np.ptp(difference)) * 1e12,
        "jitter_tone_pp_ps": tone(times, difference, SKIP, end) * 1e12,
        "mean_difference_ps": float(np.mean(difference)) * 1e12,
        "edges": times.size,
        "vdd_ripple_mvpp": path["v(vdd)"] * 1e3,
        "vring_ripple_mvpp": path["v(xcore.vring)"] * 1e3,
        "vctrl_ripple_mvpp": path["v(vctrl)"] * 1e3,
        "vdd_bounce_mvpp": float(np.ptp(quiet["v(vdd)"][(grid >= SKIP) & (grid <= end)])) * 1e3,
        "quiet_phase_error_ps": float(np.mean(errors)) * 1e12,
        "quiet_phase_error_pp_ps": float(np.ptp(errors)) * 1e12,
        "quiet_cpu_s": runs["quiet"].cpu_seconds,
        "rippled_cpu_s": runs["rippled"].cpu_seconds,
    }


def main(arguments=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--compare", type=float, help="a second time step (s) for the same pair, for comparison")
    options = parser.parse_args(arguments)
    try:
        corner = Corner()
        bench = Bench(corner)

        # the logic's band and trim choice, then the lock voltage
        band, vmid, visited = bench.band_search()
        band8 = bench.oscillator(rules.TRIM_BAND, vmid)
        chain = divider.Chain(corner, band8["tap"], trim_n=divider.TRIM_N)
        results, trim_p, _ = chain.trim_search(band8["f"])
        if trim_p is None:
            counts = " ".join(f"{code}:{results[code]['count']}" for code in sorted(results))
            raise SimulationError(f"no trim_p code accepted at {band8['f'] / 1e9:.4f} GHz, counts {counts}")
        lock, _ = bench.lock_voltage(band, vmid)
        point = bench.divided(band, trim_p, lock)
        current = supply_current(bench.runs[-1])

        # the reference lands on the divided clock's first edge, without the loop bench's phase step
        aligned = point | {"div_first": point["div_first"] - PHASE_STEP}
        state = (band, trim_p, aligned, current)
        values = {"band": band, "trim_p": trim_p, "lock_vctrl_v": lock["vctrl"], "step_ps": STEP * 1e12,
                  "ref_delay_ns": first_reference(aligned) * 1e9, "supply_ma": current * 1e3}
        values |= locked_pair(bench, state, STEP)
        if options.compare:
            other = locked_pair(bench, state, options.compare)
            values |= {f"compare_{name}": value for name, value in other.items()}
            values["compare_step_ps"] = options.compare * 1e12
    except (SimulationError, ValueError) as error:
        print(f"ripple bench failed: {error}", file=sys.stderr)
        return 1
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    values["bench_cpu_s"] = usage.ru_utime + usage.ru_stime
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    print("band search at vmid: " + ", ".join(f"band {code} count {count}" for code, count in visited),
          file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())

import argparse
import math
import resource
import sys

import numpy as np

from benches.loop import PHASE_STEP, Bench, first_reference, phase_series
from pamring import divider, measure, rules
from pamring.calibrate import EDGE_FROM
from pamring.spice import Corner, SimulationError

RIPPLE_VPP = 5e-3
RIPPLE_HZ = 100e6
SKIP = 100e-9
RIPPLE_PERIODS = 3
TAIL = 0.2e-9
LOCKED = 50e-12

# the start run holds the reference low until START_REFERENCE, and the first div_clk edge before it sets the
# reference's phase in the pair
START_REFERENCE = 4.5e-9
START_TAIL = 0.3e-9
START_CURRENT = 2e-3

# at tt a 2 ps step moved the figure by 0.014 ps against 1 ps, and halves the CPU time of the pair
STEP = 2e-12

# vdd reaches the core through the series resistance and inductance of its bumps and package path, from an
# ideal source that stands for the board and its decoupling. On the die side vdd holds the core with its
# own decoupling bank (pll_decap) and nothing else. The inductor starts at about the core's mean current.
PACKAGE_R = 0.1
PACKAGE_L = 100e-12

SUPPLY_LINE = "vdd vdd 0 {vdd}"


class Supply:
    """The corner with vdd fed through the package, with or without ripple, in a folder of its own."""

    def __init__(self, corner, folder, ripple_vpp, step, ripple_start=0.0):
        self.corner, self.folder, self.ripple_vpp, self.step = corner, folder, ripple_vpp, step
        self.ripple_start = ripple_start
        self.folder.mkdir(parents=True, exist_ok=True)

    def __getattr__(self, name):
        return getattr(self.corner, name)

    def deck(self, title, body):
        lines = body.split("\n")
        supply = [index for index, line in enumerate(lines) if line == SUPPLY_LINE]
        if len(supply) != 1:
            raise SimulationError(f"{title}: expected one supply line, found {len(supply)}")

        # same source in both runs, so that only the ripple differs
        lines[supply[0]] = "\n".join([
            f"vdd supply 0 dc {{vdd}} sin({{vdd}} {self.ripple_vpp / 2:.6e} {RIPPLE_HZ:.6e} {self.ripple_start:.6e} 0 0)",
            f"rpackage supply package {PACKAGE_R}",
            f"lpackage package vdd {PACKAGE_L:.6e} ic={START_CURRENT:.6e}"])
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


def closed(bench, supply, band, trim_p, point, stop, names):
    """bench.closed_run on the package supply, in the supply's folder."""
    corner = bench.corner
    bench.corner = supply
    try:
        run, _, _ = bench.closed_run(band, trim_p, point, stop, step=supply.step, delay=0)
    finally:
        bench.corner = corner
    return run, run.waves(f"{run.name}.txt", names)


def start_state(bench, band, trim_p, lock, step):
    """The first div_clk edge of the core on the package supply, and the reference buffer's delay.

    The divider chain settles into one of its states from the uic start, and on the package supply that
    state differs from the free run's, so the reference phase comes from the pair's own deck. This run
    matches the pair until the pair's first reference edge, which comes earlier.
    """
    supply = Supply(bench.corner, bench.corner.folder / f"start_{step * 1e12:g}ps", 0.0, step)
    held = lock | {"div_first": START_REFERENCE - PHASE_STEP + 10e-12, "buffer_delay": 0.0}
    stop = START_REFERENCE + START_TAIL
    run, waves = closed(bench, supply, band, trim_p, held, stop, ["v(div_clk)", "v(ref_in)", "v(xcore.ref)"])
    time = waves["time"]
    div = measure.edge_times(time, waves["v(div_clk)"], bench.half)
    div = div[(div > EDGE_FROM) & (div < START_REFERENCE - PHASE_STEP)]
    ref_in = measure.edge_times(time, waves["v(ref_in)"], bench.half)
    ref = measure.edge_times(time, waves["v(xcore.ref)"], bench.half)
    ref = ref[ref > START_REFERENCE]
    if div.size == 0 or ref_in.size != 1 or ref.size != 1:
        raise SimulationError(f"start run: {div.size} div_clk edges before the reference, {ref_in.size} ref_in "
                              f"and {ref.size} ref edges after it")
    # the chain's first period after the uic start can be short, so the reference is aligned to the last
    # div_clk edge before it, which the pair repeats while its pump is still off
    point = lock | {"div_first": float(div[-1]) - PHASE_STEP, "buffer_delay": float(ref[0] - ref_in[0])}
    return point, run.cpu_seconds


def locked_pair(bench, band, trim_p, lock, step):
    """The whole core from one locked state, without and with the ripple; the edge differences of clk_out."""
    point, start_cpu = start_state(bench, band, trim_p, lock, step)
    ref_delay = first_reference(point)
    stop = SKIP + RIPPLE_PERIODS / RIPPLE_HZ + TAIL
    names = ["v(clk_out)", "v(vdd)", "v(vctrl)", "v(xcore.vring)", "v(xcore.ref)", "v(div_clk)"]
    waves, runs = {}, {}

    # the ripple starts at the first reference edge, so the runs are one until then
    for name, vpp in (("quiet", 0.0), ("rippled", RIPPLE_VPP)):
        supply = Supply(bench.corner, bench.corner.folder / f"{name}_{step * 1e12:g}ps", vpp, step, ref_delay)
        runs[name], waves[name] = closed(bench, supply, band, trim_p, point, stop, names)

    quiet, rippled = waves["quiet"], waves["rippled"]
    edges = {name: measure.edge_times(wave["time"], wave["v(clk_out)"], bench.half) for name, wave in waves.items()}
    end = SKIP + RIPPLE_PERIODS / RIPPLE_HZ
    times, difference = measure.edge_difference(edges["quiet"], edges["rippled"], SKIP, end)

    # the quiet run must divide by 16 and hold its phase over the window
    grid = quiet["time"]
    _, errors, div = phase_series(grid, quiet["v(xcore.ref)"], quiet["v(div_clk)"], bench.half, SKIP)
    div = div[(div >= SKIP) & (div <= end)]
    if div.size < 2 or abs(measure.frequency(times) / measure.frequency(div) / rules.RATIO - 1) > 0.01:
        raise SimulationError("quiet run: div_clk does not run at a sixteenth of clk_out over the window")
    if np.max(np.abs(errors)) > LOCKED:
        raise SimulationError(f"quiet run: phase error up to {np.max(np.abs(errors)) * 1e12:.1f} ps over the window, "
                              f"not in lock")

    # the ripple's path, read as the 100 MHz part of each net's difference between the runs
    path = {}
    for net in ("v(vdd)", "v(xcore.vring)", "v(vctrl)"):
        shifted = np.interp(grid, rippled["time"], rippled[net]) - quiet[net]
        path[net] = tone(grid, shifted, SKIP, end)

    return {
        "ref_delay_ns": ref_delay * 1e9,
        "buffer_delay_ps": point["buffer_delay"] * 1e12,
        "jitter_pp_ps": float(np.ptp(difference)) * 1e12,
        "jitter_tone_pp_ps": tone(times, difference, SKIP, end) * 1e12,
        "mean_difference_ps": float(np.mean(difference)) * 1e12,
        "edges": times.size,
        "vdd_ripple_mvpp": path["v(vdd)"] * 1e3,
        "vring_ripple_mvpp": path["v(xcore.vring)"] * 1e3,
        "vctrl_ripple_mvpp": path["v(vctrl)"] * 1e3,
        "vdd_bounce_mvpp": measure.peak_to_peak(grid, quiet["v(vdd)"], SKIP, end) * 1e3,
        "quiet_phase_error_ps": float(np.mean(errors)) * 1e12,
        "quiet_phase_error_pp_ps": float(np.ptp(errors)) * 1e12,
        "start_cpu_s": start_cpu,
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

        # the logic's trim and band choice, then the lock voltage
        vmid = bench.static(0.42)["vmid"]
        band8 = bench.oscillator(rules.TRIM_BAND, vmid)
        chain = divider.Chain(corner, band8["tap"], trim_n=divider.TRIM_N)
        results, trim_p, _ = chain.trim_search(band8["f"])
        if trim_p is None:
            counts = " ".join(f"{code}:{results[code]['count']}" for code in sorted(results))
            raise SimulationError(f"no trim_p code accepted at {band8['f'] / 1e9:.4f} GHz, counts {counts}")
        band, vmid, visited = bench.band_search(trim_p)
        lock, _ = bench.lock_voltage(band, vmid, trim_p)
        values = {"band": band, "trim_p": trim_p, "lock_vctrl_v": lock["vctrl"], "step_ps": STEP * 1e12}
        values |= locked_pair(bench, band, trim_p, lock, STEP)
        if options.compare:
            other = locked_pair(bench, band, trim_p, lock, options.compare)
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

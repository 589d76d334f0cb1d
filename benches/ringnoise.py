import argparse
import json
import math
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from pamring import blocks, extract, measure, ringnoise
from pamring.calibrate import F_OUT
from pamring.spice import Corner, Run, SimulationError

OFFSET = 1e6

# runs, each from its own seed, and the cycles measured in each after SETTLE
RUNS = 8
CYCLES = 1200
FIRST_SEED = 1
WORKERS = 2

# the splitter's self-bias settles in about 8 ns and loads tap while it does
SETTLE = 12e-9

# one more run of the first seed with every source at this amplitude shows what the measure adds of its own,
# because its slope should be this square of the full run's
SMALL = 0.1
STEP = 2e-12

# every source is redrawn at this interval, so its hold rolls the density off by 0.9% at the fourth harmonic
SAMPLE = 2e-12

# density grid over each stage device's gate and drain voltages, from 0 to vring
GATE_POINTS = 23
DRAIN_POINTS = 13
# the white level is fitted where flicker has fallen below a thousandth of it
WHITE_BAND = (1e8, 1e10)

RING_NODES = {"tap": "tap", "ring2": "xring.ring2", "ring3": "xring.ring3"}
GRID = re.compile(r"@grid (\S+) (.*?)\"?\s*$", re.M)


def corner_from_run(model_folder, folder):
    """The conditions of a model bench run, read from its header, with runs going to folder."""
    header = Path(model_folder) / "header.spice"
    if not header.is_file():
        raise SimulationError(f"{header} is missing")
    text = header.read_text()
    found = {}
    for key, pattern in (("SIGNOFF_CORNER", r"^\*\s*(\S+)"), ("SIGNOFF_TEMP", r"^\.temp\s+(\S+)"),
                         ("SIGNOFF_VDD", r"^\.param\s+vdd\s*=\s*(\S+)"),
                         ("SIGNOFF_RSCALE", r"^\.param\s+rscale\s*=\s*(\S+)"),
                         ("SIGNOFF_CSCALE", r"^\.param\s+cscale\s*=\s*(\S+)")):
        match = re.search(pattern, text, re.M)
        if not match:
            raise SimulationError(f"{header} gives no {key[8:].lower()}")
        found[key] = match.group(1)
    Path(folder).mkdir(parents=True, exist_ok=True)
    found |= {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(Path(model_folder) / "cells.spice"),
              "SIGNOFF_DIR": str(Path(folder).resolve())}
    return Corner(found)


def lock_point(model_folder):
    """Band and lock vring of a model bench run: the band it printed and the vring of its ring's free run."""
    folder = Path(model_folder)
    log = folder / "command.log"
    match = re.search(r"^band = (\d+)\s*$", log.read_text() if log.is_file() else "", re.M)
    if not match:
        raise SimulationError(f"{log} gives no band")
    band = int(match.group(1))
    deck = folder / f"isf_reference_{band}.sp"
    match = re.search(r"^vring vring 0 (\S+)\s*$", deck.read_text() if deck.is_file() else "", re.M)
    if not match:
        raise SimulationError(f"{deck} gives no vring")
    return band, float(match.group(1))


def ring_instances(netlist):
    """The pll_ring subcircuit's devices and resistors, as name: (nodes, model and parameters)."""
    text = Path(netlist).read_text()
    match = re.search(r"^\.subckt pll_ring .*?$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise SimulationError(f"{netlist} holds no pll_ring")
    found = {}
    for line in match.group(1).splitlines():
        words = line.split("$")[0].split()
        if words and words[0][0].lower() == "n":
            found[words[0].lower()] = (words[1:5], " ".join(words[5:]))
        elif words and words[0][0].lower() == "r":
            found[words[0].lower()] = (words[1:3], words[3])
    return found


def noise_sources(instances, band):
    """Which ring devices get a noise source: every stage device, biased by its own gate and drain, and every
    stage resistor and switched-in band switch at a constant density."""
    stages, constants = {}, {}
    for name, (nodes, card) in instances.items():
        if name.startswith("nstage"):
            drain, gate, source, _ = nodes
            kind = {"vss": "n", "vring": "p"}.get(source)
            if kind is None or gate not in RING_NODES:
                raise SimulationError(f"stage device {name} sits between {drain} and {source} with gate {gate}")
            stages[name] = {"kind": kind, "card": card, "drain": f"xring.{drain}", "gate": RING_NODES[gate]}
        elif name.startswith("rstage"):
            constants[name] = {"plus": _node(nodes[0]), "minus": _node(nodes[1]), "resistor": card}
        elif re.fullmatch(r"n(tap|ring2|ring3)_b\d", name):
            bit = int(name[-1])
            if not band >> bit & 1:
                constants[name] = {"plus": _node(nodes[0]), "minus": "0", "switch": card}
    if len(stages) != 6 or len(constants) < 3:
        raise SimulationError(f"the ring shows {len(stages)} stage devices and {len(constants)} other sources")
    return stages, constants


def _node(name):
    return RING_NODES.get(name, "0" if name == "vss" else f"xring.{name}")


def density_grids(corner, vring, stages, constants):
    """White drain current noise of each stage device over its gate and drain voltages, and the constant
    densities, each from .noise with every terminal held."""
    cards = sorted({stage["card"] + " " + stage["kind"] for stage in stages.values()})
    gates = np.linspace(0, vring, GATE_POINTS)
    drains = np.linspace(0, vring, DRAIN_POINTS)
    body = ["vdd vdd 0 {vdd}", f"vsupply supply 0 {vring:.6g}"]
    steps = []
    for index, entry in enumerate(cards):
        card, kind = entry.rsplit(" ", 1)
        source = "0" if kind == "n" else "supply"
        body += [f"vgate{index} gate{index} 0 0", f"vdrain{index} drain{index} 0 dc 0 ac 1",
                 f"ndevice{index} drain{index} gate{index} {source} {source} {card}",
                 f"hsense{index} sense{index} 0 vdrain{index} 1"]
        for row, gate in enumerate(gates):
            for column, drain in enumerate(drains):
                vgate, vdrain = (gate, drain) if kind == "n" else (vring - gate, vring - drain)
                steps += [f"alter vgate{index} dc = {vgate:.6f}", f"alter vdrain{index} dc = {vdrain:.6f}",
                          f"alter vdrain{index} ac = 1"]
                steps += _noise(f"sense{index}", f"vdrain{index}", f"{index}_{row}_{column}")
    for name, source in constants.items():
        if "resistor" in source:
            body += [f"r_{name} hold_{name} 0 {source['resistor']}"]
        else:
            body += [f"n_{name} hold_{name} vdd 0 0 {source['switch']}"]
        body += [f"vhold_{name} hold_{name} 0 dc 0 ac 1", f"hsense_{name} sense_{name} 0 vhold_{name} 1"]
        steps += _noise(f"sense_{name}", f"vhold_{name}", name)
    run = Run(corner.folder, "ringnoise_grid", corner.deck("ring device noise over bias", "\n".join(body)
                                                            + "\n" + "\n".join(_control(steps))), 0.0, minutes=None)
    levels = _grid_levels(run)
    tables = {}
    for index, entry in enumerate(cards):
        tables[entry] = np.array([[levels[f"{index}_{row}_{column}"] for column in range(drains.size)]
                                  for row in range(gates.size)])
    return {"gates": gates, "drains": drains, "tables": tables,
            "constants": {name: levels[name] for name in constants}, "run": run}


def _noise(output, source, key):
    return [f"noise v({output}) {source} dec 2 {WHITE_BAND[0]:g} {WHITE_BAND[1]:g}", "setplot previous",
            "let density = onoise_spectrum^2", f'echo "@grid {key} $&density"']


def _control(steps):
    return [".control", "set num_threads=1"] + steps + [".endc"]


def _grid_levels(run):
    frequency = np.logspace(math.log10(WHITE_BAND[0]), math.log10(WHITE_BAND[1]), 5)
    levels = {}
    for key, text in GRID.findall(run.log.read_text()):
        try:
            density = np.array([float(word) for word in text.split()])
            levels[key], _ = extract.white_flicker(frequency, density, *WHITE_BAND)
        except ValueError as error:
            raise SimulationError(f"{run.name}: point {key}: {error}") from None
    return levels


def source_lines(stages, constants, grids):
    """Seeded unit Gaussian draws and the B sources that size them by each device's density at its
    instantaneous bias. A held draw of variance 1 at interval SAMPLE has the single-sided density
    2 * SAMPLE at low frequency, hence the division."""
    lines = []
    per_hertz = 1 / (2 * SAMPLE)
    for name, stage in stages.items():
        if stage["kind"] == "n":
            gate, drain, source = f"v({stage['gate']})", f"v({stage['drain']})", "0"
        else:
            gate, drain, source = f"(v(vring)-v({stage['gate']}))", f"(v(vring)-v({stage['drain']}))", "vring"
        table = grids["tables"][stage["card"] + " " + stage["kind"]]
        expression = ringnoise.density_expression(grids["gates"], grids["drains"], table, gate, drain)
        lines += [f"vdraw_{name} draw_{name} 0 dc 0 trrandom(2 {SAMPLE:.3e} 0 1 0)",
                  f"bnoise_{name} {stage['drain']} {source} i = {{noise_scale}}*v(draw_{name})*"
                  f"sqrt({per_hertz:.6e}*({expression}))"]
    for name, source in constants.items():
        # a current source's own trrandom took its sigma from a parameter expression wrongly, so every
        # source is a B source on a unit draw
        lines += [f"vdraw_{name} draw_{name} 0 dc 0 trrandom(2 {SAMPLE:.3e} 0 1 0)",
                  f"bnoise_{name} {source['plus']} {source['minus']} i = {{noise_scale}}*v(draw_{name})*"
                  f"{math.sqrt(grids['constants'][name] * per_hertz):.6e}"]
    return lines


def check_lookup(corner, grids, points=((0.03, 0.41), (0.2, 0.2), (0.31, 0.07), (0.44, 0.0), (-0.02, 0.5))):
    """ngspice's value of every table's B expression at a few points, against grid_density."""
    body = ["vgate gate 0 0", "vdrain drain 0 0"]
    keys = sorted(grids["tables"])
    for index, key in enumerate(keys):
        expression = ringnoise.density_expression(grids["gates"], grids["drains"], grids["tables"][key],
                                                  "v(gate)", "v(drain)")
        body.append(f"blookup{index} lookup{index} 0 v = 1e20*({expression})")
    steps = []
    for number, (gate, drain) in enumerate(points):
        steps += [f"alter vgate dc = {gate}", f"alter vdrain dc = {drain}", "op"]
        for index in range(len(keys)):
            steps += [f"let value = v(lookup{index})", f'echo "@grid {index}_{number} $&value"']
    run = Run(corner.folder, "ringnoise_lookup", corner.deck("density lookup check", "\n".join(body + _control(steps))),
              0.0, minutes=None)
    found = {key: float(text.split()[0]) for key, text in GRID.findall(run.log.read_text())}
    for index, key in enumerate(keys):
        for number, (gate, drain) in enumerate(points):
            expected = ringnoise.grid_density(grids["gates"], grids["drains"], grids["tables"][key], gate, drain)
            got = found.get(f"{index}_{number}")
            if got is None or not math.isclose(got * 1e-20, expected, rel_tol=1e-4):
                raise SimulationError(f"{run.name}: {key} at ({gate}, {drain}) V gives {got} e-20 in ngspice "
                                      f"against {expected:.6g} here")
    return run


def noisy_run(corner, band, vring, lines, seed, scale, cycles):
    """One free run of the ring and splitter with the noise sources, and the rising mid-supply edges of ring2
    after SETTLE."""
    stop = SETTLE + (cycles + 3) / (0.97 * F_OUT)
    name = {0: "ringnoise_floor", 1: f"ringnoise_{seed:02d}"}.get(scale, "ringnoise_small")
    body = blocks._ring(corner, band, vring) + [f".param noise_scale={scale:g}"] + lines
    body += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set numdgt=12",
             f"setseed {seed}", "option method=trap", f"tran {STEP:.3e} {stop:.6e} 0 {STEP:.3e}",
             f"wrdata {name}.txt v(xring.ring2)", ".endc"]
    run = Run(corner.folder, name, corner.deck(f"ring free run with device noise, band {band}, vring {vring:.4f}",
                                                "\n".join(body)), stop, minutes=None)
    waves = run.waves(f"{name}.txt", ["v(xring.ring2)"])
    edges = measure.edge_times(waves["time"], waves["v(xring.ring2)"], vring / 2)
    # the waves take about 20 MB a run, so only the edges are kept
    (run.folder / f"{name}.txt").unlink()
    np.savetxt(run.folder / f"{name}_edges.txt", edges, fmt="%.15e")
    if np.count_nonzero(edges > SETTLE) < cycles + 1:
        raise SimulationError(f"{name}: {np.count_nonzero(edges > SETTLE)} edges after {SETTLE * 1e9:g} ns, "
                              f"{cycles + 1} needed")
    return edges


def measured(edges, cycles):
    return edges[edges > SETTLE][:cycles + 1]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches.ringnoise")
    parser.add_argument("--model", required=True, help="a model bench run's folder at one corner")
    parser.add_argument("--folder", required=True)
    parser.add_argument("--runs", type=int, default=RUNS)
    parser.add_argument("--cycles", type=int, default=CYCLES)
    parser.add_argument("--workers", type=int, default=WORKERS)
    parser.add_argument("--without-switches", action="store_true", help="no source on the band switches")
    args = parser.parse_args(argv)
    if args.runs < 2 or args.cycles < 10 * ringnoise.LONGEST or args.workers < 1:
        parser.error(f"needs 2 or more runs, {10 * ringnoise.LONGEST} or more cycles and a worker")

    try:
        corner = corner_from_run(args.model, args.folder)
        band, vring = lock_point(args.model)
        stages, constants = noise_sources(ring_instances(corner.netlist), band)
        if args.without_switches:
            constants = {name: source for name, source in constants.items() if "resistor" in source}
        grids = density_grids(corner, vring, stages, constants)
        check_lookup(corner, grids)
        lines = source_lines(stages, constants, grids)

        # the floor runs with every source at zero, so its steps and breakpoints are those of the noisy runs
        draws = [(FIRST_SEED, 0), (FIRST_SEED, SMALL)] + [(FIRST_SEED + index, 1) for index in range(args.runs)]
        with ThreadPoolExecutor(args.workers) as pool:
            done = list(pool.map(lambda draw: noisy_run(corner, band, vring, lines, *draw, args.cycles), draws))
        floor = done[0]
        _, floor_variance, _ = ringnoise.accumulated_variance(measured(floor, args.cycles))
        floor_slope, _ = ringnoise.diffusion(measured(floor, args.cycles))
        slopes, periods = zip(*(ringnoise.diffusion(measured(edges, args.cycles), floor) for edges in done[2:]))
        small_slope, _ = ringnoise.diffusion(measured(done[1], args.cycles), floor)
        frequency = 1 / float(np.mean(periods))
        transient, deviation, error = ringnoise.spread(slopes, frequency, OFFSET)

        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        ring = blocks.ring_phase_noise(corner, band, vring)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        model_dbc = ringnoise.model_phase_noise_dbc(ring["ring_white"], OFFSET)
    except (SimulationError, ValueError, OSError) as error:
        print(f"ring noise check failed: {error}", file=sys.stderr)
        return 1

    values = {"corner": corner.name, "band": band, "vring_v": vring, "frequency_ghz": frequency / 1e9,
              "runs": args.runs, "cycles": args.cycles, "first_seed": FIRST_SEED,
              "switch_sources": sum("switch" in source for source in constants.values()),
              "transient_1mhz_dbc_hz": transient, "run_deviation_db": deviation, "mean_error_db": error,
              "model_white_1mhz_dbc_hz": model_dbc, "difference_db": transient - model_dbc,
              "run_slopes_s": list(slopes), "floor_slope_s": floor_slope,
              "floor_rms_1_cycle_fs": math.sqrt(floor_variance[0]) * 1e15,
              "floor_rms_20_cycles_fs": math.sqrt(floor_variance[-1]) * 1e15,
              "floor_share_pct": 100 * floor_slope / float(np.mean(slopes)),
              "small_share_pct": 100 * small_slope / slopes[0], "small_expected_pct": 100 * SMALL ** 2,
              "model_cpu_s": after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime}
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    values["check_cpu_s"] = usage.ru_utime + usage.ru_stime
    Path(args.folder, "ringnoise.json").write_text(json.dumps(values, indent=1) + "\n")

    print(f"corner {corner.name}, band {band}, vring {vring:.4f} V, {frequency / 1e9:.4f} GHz, "
          f"{args.runs} runs of {args.cycles} cycles")
    print(f"L(1 MHz), transient: {transient:.2f} dBc/Hz, runs {deviation:.2f} dB rms, mean +/- {error:.2f} dB")
    print(f"L(1 MHz), model white part: {model_dbc:.2f} dBc/Hz")
    print(f"noiseless floor: slope {floor_slope:.3g} s ({values['floor_share_pct']:.2f}% of the noisy runs'), "
          f"1-cycle jitter {values['floor_rms_1_cycle_fs']:.1f} fs rms")
    print(f"sources at {SMALL:g} of their amplitude: {values['small_share_pct']:.2f}% of the same seed's full run, "
          f"{values['small_expected_pct']:.2f}% expected")
    for name, value in values.items():
        if not isinstance(value, (list, str)):
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

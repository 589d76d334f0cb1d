import sys

from pamring import divider, measure, rules, start
from pamring.calibrate import Calibration
from pamring.spice import Corner, Run, SimulationError

# runs of each bisection, including its first run at the far end; 2.5 GHz divides at every corner, so only
# the upper search runs its first middle ahead of the far end
EDGE_RUNS = 6
F_SEARCH_LOW = 2.5e9
F_SEARCH_HIGH = 24.0e9

# supply ramp and start-up run, in input cycles after the ramp
RAMP = 1e-9
START_CYCLES = 480


class Bench:
    def __init__(self, corner):
        self.corner = corner
        self.half = corner.vdd / 2
        self.runs = []

    def simulate(self, name, title, body, stop):
        run = Run(self.corner.folder, name, self.corner.deck(title, "\n".join(body)), stop)
        self.runs.append(run)
        return run

    def startup(self, frequency, tap, trim_p):
        """A supply ramp from 0 V, clocked at tap level from time zero.

        The run starts with uic with every net at 0 V but the tap, which starts at its source's level as
        an operating point at zero supply would put it, so the divider finds its own state.
        """
        name = "startup"
        stop = RAMP + START_CYCLES / frequency
        ramp = f"pwl(0 0 {RAMP:.3e} {{vdd}})"
        body = [f"vdd vdd 0 {ramp}", f"vphy vphy 0 {ramp}", f"ven en_bias 0 {ramp}",
                f"iref vdd iref pwl(0 0 {RAMP:.3e} {{10u/rscale}})"]
        body += divider.codes(divider.TRIM_N, trim_p, ramp) + divider.tap_source(frequency, tap, breakpoints=False)
        middle = divider.tap_middle(tap)
        body += [divider.CHAIN, start.ic_line({"tap": middle, "tapsource": middle})]
        body += divider.transient(name, stop, frequency, divider.SMOOTH_MAX_STEP)
        run = self.simulate(name, f"div bench start-up, trim_p {trim_p}", body, stop)
        waves = run.waves(f"{name}.txt", divider.CHAIN_PROBES)
        time = waves["time"]
        div4 = measure.edge_times(time, waves["v(div4)"], self.half)
        return divider.startup_cycles(frequency, div4, stop)


def main():
    values = {}
    try:
        corner = Corner()
        bench = Bench(corner)
        calibration = Calibration(corner)
        vmid = calibration.static(0.42)["vmid"]
        band8 = calibration.oscillator(rules.TRIM_BAND, vmid)
        calibration.close()
        frequency, tap, vring = band8["f"], band8["tap"], band8["vring"]
        values |= {"vmid_v": vmid, "band8_ghz": frequency / 1e9, "vring_v": vring, "tap_low_v": tap.low,
                   "tap_high_v": tap.high, "tap_rise_ps": tap.rise * 1e12, "tap_fall_ps": tap.fall * 1e12}

        chain = divider.Chain(corner, tap, breakpoints=False)
        results, code, window = chain.sweep(frequency)
        counts = [result["count"] for result in results]
        print("counts by trim_p code: " + " ".join(str(count) for count in counts))
        if code is None:
            raise SimulationError(f"no trim_p code accepted at {frequency / 1e9:.4f} GHz, counts {counts}")
        values |= {"trim_code": code, "window_low": window[0], "window_high": window[1]}

        # the other benches search the window from its centre; on these counts it must choose the same
        searched, _, seen = rules.trim_search(lambda trial: counts[trial])
        values |= {"search_code": searched if searched is not None else -1, "search_runs": len(seen),
                   "search_agrees": int(searched == code)}
        if searched != code:
            print(f"the centre search chose trim_p {searched}, the whole sweep {code}")
        if not results[code]["divides"]:
            raise SimulationError(f"trim_p {code} does not divide at {frequency / 1e9:.4f} GHz")

        edges = divider.Chain(corner, tap, prefix="edge", breakpoints=False)
        divides_at = lambda f_in: edges.run(f_in, code)["divides"]
        f_min, low_runs = divider.edge_search(divides_at, frequency, F_SEARCH_LOW, EDGE_RUNS)
        f_max, high_runs = divider.edge_search(divides_at, frequency, F_SEARCH_HIGH, EDGE_RUNS, middle_first=True)
        values |= {"f_min_ghz": f_min / 1e9, "f_max_ghz": f_max / 1e9, "edge_runs": low_runs + high_runs}
        for name, edge, end in (("f_min_ghz", f_min, F_SEARCH_LOW), ("f_max_ghz", f_max, F_SEARCH_HIGH)):
            if edge == end:
                print(f"{name}: the far end of the search divides, so the edge lies beyond it")

        cycles = bench.startup(frequency, tap, code)
        if cycles is None:
            raise SimulationError(f"div4 does not divide within {START_CYCLES} input cycles of the supply ramp")
        values["startup_cycles"] = cycles
        values |= {"trim_cpu_s": chain.cpu_seconds(), "edge_cpu_s": edges.cpu_seconds(),
                   "startup_cpu_s": bench.runs[-1].cpu_seconds,
                   "bench_cpu_s": chain.cpu_seconds() + edges.cpu_seconds() + sum(r.cpu_seconds for r in bench.runs)
                   + sum(r.cpu_seconds for r in calibration.runs)}
    except (SimulationError, ValueError) as error:
        for name, value in values.items():
            print(f"{name} = {value:.6g}")
        print(f"div bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

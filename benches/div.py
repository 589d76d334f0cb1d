import re
import sys

import numpy as np

from pamring import divider, measure, rules
from pamring.spice import Corner, Run, SimulationError

# runs of each bisection, including its first run at the far end
EDGE_RUNS = 6
F_SEARCH_LOW = 2.5e9
F_SEARCH_HIGH = 24.0e9

FREE_SETTLE = 2e-9
FREE_STOP = 3.2e-9
FREE_STEP = 2e-12

# supply ramp and start-up run, in input cycles after the ramp
RAMP = 1e-9
START_CYCLES = 160

FREE = """xbias vdd 0 iref en_bias nbias pbias vmid pll_bias
xldo vdd 0 en_ldo nbias pbias vctrl vring pll_ldo
xring vdd 0 vring band0 band1 band2 band3 tap pll_ring
xsplitter vdd 0 tap clk_out clkb_out pll_splitter
xloadp 0 vphy clk_out loadp INVx2_ASAP7_75t_R
xloadn 0 vphy clkb_out loadn INVx2_ASAP7_75t_R
cloadp clk_out 0 20f
cloadn clkb_out 0 20f
cnextp loadp 0 2f
cnextn loadn 0 2f"""


def supplies(vctrl=None):
    lines = ["vdd vdd 0 {vdd}", "vphy vphy 0 {vdd}", "ven en_bias 0 {vdd}", "venldo en_ldo 0 {vdd}",
             "iref vdd iref {10u/rscale}"]
    if vctrl is not None:
        lines.append(f"vctrl vctrl 0 {vctrl:.6f}")
    return lines


class Bench:
    def __init__(self, corner):
        self.corner = corner
        self.half = corner.vdd / 2
        self.runs = []

    def simulate(self, name, title, body, stop):
        run = Run(self.corner.folder, name, self.corner.deck(title, "\n".join(body)), stop)
        self.runs.append(run)
        return run

    def vmid(self):
        body = ["xbias vdd 0 iref en_bias nbias pbias vmid pll_bias"] + supplies()
        body += [".control", "set num_threads=1", "op", "print v(vmid)", ".endc"]
        run = self.simulate("vmid", "div bench, vmid of pll_bias", body, 0)
        found = re.search(r"(?m)^v\(vmid\)\s*=\s*([-+0-9.eE]+)", run.log.read_text())
        if not found:
            raise SimulationError(f"vmid: no operating point printed; see {run.log}")
        return float(found.group(1))

    def free_run(self, vctrl):
        """Band 8 with vctrl held at vctrl: output frequency, and the tap's swing and edges."""
        name = "free"
        band = {f"band{bit}": rules.TRIM_BAND >> bit & 1 for bit in range(4)}
        body = supplies(vctrl) + [f"v{node} {node} 0 {{vdd*{value}}}" for node, value in band.items()] + [FREE]
        # the ring is kicked on its inner nodes while tap sits near its running mean, so the splitter's
        # coupling capacitor starts charged
        initial = {"vring": vctrl, "tap": 0.48 * vctrl, "xring.ring2": 0, "xring.ring3": vctrl}
        saved = "v(tap) v(clk_out) v(vring)"
        body += [".ic " + " ".join(f"v({node})={value:.6f}" for node, value in initial.items()),
                 ".options method=trap", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                 "set numdgt=12", f"save {saved}", f"tran {FREE_STEP:.3e} {FREE_STOP:.6e} 0 {FREE_STEP:.3e}",
                 f"wrdata {name}.txt {saved}", ".endc"]
        run = self.simulate(name, f"div bench free run, band {rules.TRIM_BAND}, vctrl {vctrl:.4f}", body, FREE_STOP)
        waves = run.waves(f"{name}.txt", ["v(tap)", "v(clk_out)", "v(vring)"])
        time = waves["time"]
        clk = measure.edge_times(time, waves["v(clk_out)"], self.half)
        clk = clk[clk > FREE_SETTLE]
        frequency = measure.frequency(clk) if len(clk) >= 2 else 0.0
        if len(clk) < 5 or (FREE_STOP - FREE_SETTLE) * frequency < 4:
            raise SimulationError(f"{name}: {len(clk)} output edges after {FREE_SETTLE * 1e9:g} ns, "
                                  "fewer than four periods")
        tap = divider.tap_shape(time, waves["v(tap)"], FREE_SETTLE)
        vring = float(np.mean(waves["v(vring)"][time > FREE_SETTLE]))
        return frequency, tap, vring

    def startup(self, frequency, tap, trim_p):
        """A supply ramp with no initial condition, clocked at tap level from time zero."""
        name = "startup"
        stop = RAMP + START_CYCLES / frequency
        ramp = f"pwl(0 0 {RAMP:.3e} {{vdd}})"
        body = [f"vdd vdd 0 {ramp}", f"vphy vphy 0 {ramp}", f"ven en_bias 0 {ramp}",
                f"iref vdd iref pwl(0 0 {RAMP:.3e} {{10u/rscale}})"]
        body += divider.codes(divider.TRIM_N, trim_p, ramp) + divider.tap_source(frequency, tap) + [divider.CHAIN]
        body += divider.transient(name, stop, frequency)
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
        vmid = bench.vmid()
        frequency, tap, vring = bench.free_run(vmid)
        values |= {"vmid_v": vmid, "band8_ghz": frequency / 1e9, "vring_v": vring, "tap_low_v": tap.low,
                   "tap_high_v": tap.high, "tap_rise_ps": tap.rise * 1e12, "tap_fall_ps": tap.fall * 1e12}

        chain = divider.Chain(corner, tap)
        results, code, window = chain.trim(frequency)
        counts = [result["count"] for result in results]
        print("counts by trim_p code: " + " ".join(str(count) for count in counts))
        if code is None:
            raise SimulationError(f"no trim_p code accepted at {frequency / 1e9:.4f} GHz, counts {counts}")
        values |= {"trim_code": code, "window_low": window[0], "window_high": window[1]}
        if not results[code]["divides"]:
            raise SimulationError(f"trim_p {code} does not divide at {frequency / 1e9:.4f} GHz")

        edges = divider.Chain(corner, tap, prefix="edge")
        divides_at = lambda f_in: edges.run(f_in, code)["divides"]
        f_min, low_runs = divider.edge_search(divides_at, frequency, F_SEARCH_LOW, EDGE_RUNS)
        f_max, high_runs = divider.edge_search(divides_at, frequency, F_SEARCH_HIGH, EDGE_RUNS)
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
                   "bench_cpu_s": chain.cpu_seconds() + edges.cpu_seconds() + sum(r.cpu_seconds for r in bench.runs)}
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

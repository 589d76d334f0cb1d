import resource
import sys
from concurrent.futures import ProcessPoolExecutor

from benches.div import F_SEARCH_HIGH, F_SEARCH_LOW
from pamring import divider, mismatch, rules
from pamring.calibrate import Calibration
from pamring.spice import Corner, SimulationError

# seeds run side by side, one ngspice thread each
WORKERS = 4

# every device of the splitter, the divider and its bias, and the back end down to the kit buffer on div_clk,
# at 12 mV / sqrt(nfin)
SUBCIRCUITS = ("pll_splitter", "div_bias", "cml_div4", "cml2cmos", "tspc_div4", "BUFx2_ASAP7_75t_R")

# bisection runs of each edge, including the far end. The upper edge takes 3 of the div bench's 6 runs to hold
# the bench inside 20 CPU-minutes, so f_max is the highest input seen to divide in a coarser bracket.
LOW_RUNS = 6
HIGH_RUNS = 3


def seed_run(seed, frequency, tap):
    """Trim by the centre search, then both edges at the chosen code, on the part of one seed."""
    result = {"seed": seed, "code": None, "window": None, "f_min": None, "f_max": None, "runs": 0, "cpu": 0.0,
              "miss": None, "crash": False}
    chains = []
    try:
        corner = mismatch.Corner(Corner(), SUBCIRCUITS, seed)
        trim = divider.Chain(corner, tap, prefix="trim")
        chains.append(trim)
        results, code, window = trim.trim_search(frequency)
        result["counts"] = {trial: results[trial]["count"] for trial in sorted(results)}
        if code is None:
            result["miss"] = "no trim_p code accepted"
            return result
        result |= {"code": code, "window": window}

        edges = divider.Chain(corner, tap, prefix="edge")
        chains.append(edges)
        # a code inside the window that the search did not visit gets one run of its own
        divides = results[code]["divides"] if code in results else edges.run(frequency, code)["divides"]
        if not divides:
            result["miss"] = f"trim_p {code} does not divide at {frequency / 1e9:.4f} GHz"
            return result
        divides_at = lambda f_in: edges.run(f_in, code)["divides"]
        result["f_min"], _ = divider.edge_search(divides_at, frequency, F_SEARCH_LOW, LOW_RUNS)
        result["f_max"], _ = divider.edge_search(divides_at, frequency, F_SEARCH_HIGH, HIGH_RUNS)
    except (SimulationError, ValueError) as error:
        result |= {"miss": str(error), "crash": True}
    finally:
        result["runs"] = sum(len(chain.runs) for chain in chains)
        result["cpu"] = sum(chain.cpu_seconds() for chain in chains)
    return result


def describe(result):
    head = f"seed {result['seed']}:"
    counts = " ".join(f"{code}:{count}" for code, count in result.get("counts", {}).items())
    tail = f"counts {counts or 'none'}, {result['runs']} runs, {result['cpu']:.0f} CPU-s"
    if result["miss"]:
        return f"{head} miss ({result['miss']}), {tail}"
    low, high = result["window"]
    return (f"{head} trim_p {result['code']}, window {low} to {high}, f_min {result['f_min'] / 1e9:.3f} GHz, "
            f"f_max {result['f_max'] / 1e9:.3f} GHz, {tail}")


def worst(results):
    """The worst edges over the seeds, and the first seed that gives each.

    A missed seed counts as f_min at the upper search end and f_max at the lower, so it fails both rows.
    """
    if not results:
        raise ValueError("no seed results")
    f_min, f_max = [], []
    for result in results:
        if result["miss"]:
            f_min.append(F_SEARCH_HIGH)
            f_max.append(F_SEARCH_LOW)
            continue
        low, high = result["f_min"], result["f_max"]
        if not (isinstance(low, float) and isinstance(high, float) and 0 < low <= high):
            raise ValueError(f"seed {result['seed']}: unreadable edges {low!r}, {high!r}")
        f_min.append(low)
        f_max.append(high)
    low = max(range(len(results)), key=f_min.__getitem__)
    high = min(range(len(results)), key=f_max.__getitem__)
    return {"f_min": f_min[low], "f_min_seed": results[low]["seed"], "f_max": f_max[high],
            "f_max_seed": results[high]["seed"], "missed": sum(1 for result in results if result["miss"])}


def cpu_seconds(usage):
    return usage.ru_utime + usage.ru_stime


def main():
    values, failed = {}, None
    children = cpu_seconds(resource.getrusage(resource.RUSAGE_CHILDREN))
    own = cpu_seconds(resource.getrusage(resource.RUSAGE_SELF))
    try:
        corner = Corner()
        calibration = Calibration(corner)
        vmid = calibration.static(0.42)["vmid"]
        band8 = calibration.oscillator(rules.TRIM_BAND, vmid)
        calibration.close()
        frequency, tap = band8["f"], band8["tap"]
        values |= {"vmid_v": vmid, "band8_ghz": frequency / 1e9, "tap_low_v": tap.low, "tap_high_v": tap.high,
                   "tap_rise_ps": tap.rise * 1e12, "tap_fall_ps": tap.fall * 1e12,
                   "calibration_cpu_s": sum(run.cpu_seconds for run in calibration.runs)}

        results = []
        with ProcessPoolExecutor(max_workers=WORKERS) as pool:
            futures = {seed: pool.submit(seed_run, seed, frequency, tap) for seed in mismatch.SEEDS}
            for seed, future in futures.items():
                try:
                    results.append(future.result())
                except Exception as error:
                    results.append({"seed": seed, "miss": f"worker failed ({error!r})", "crash": True, "runs": 0,
                                    "cpu": 0.0})
        for result in results:
            print(describe(result))

        edges = worst(results)
        values |= {"f_min_ghz": edges["f_min"] / 1e9, "f_min_seed": edges["f_min_seed"],
                   "f_max_ghz": edges["f_max"] / 1e9, "f_max_seed": edges["f_max_seed"], "seeds": len(results),
                   "missed_seeds": edges["missed"], "seeds_cpu_s": sum(result["cpu"] for result in results),
                   "workers": WORKERS}
        if edges["f_min"] == F_SEARCH_LOW:
            print("f_min_ghz: the far end of the search divides on every seed, so the edge lies beyond it")
        crashed = [result["seed"] for result in results if result["crash"]]
        if crashed:
            failed = f"the runs of seed {', '.join(str(seed) for seed in crashed)} failed"
    except (SimulationError, ValueError) as error:
        failed = str(error)

    # every ngspice run of the workers is a child of a worker, and the workers have been waited for
    children = cpu_seconds(resource.getrusage(resource.RUSAGE_CHILDREN)) - children
    values["bench_cpu_s"] = children + cpu_seconds(resource.getrusage(resource.RUSAGE_SELF)) - own
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    if failed:
        print(f"divmc bench failed: {failed}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

import csv
import sys

from pamring import oscillator, rules
from pamring.oscillator import Oscillator
from pamring.spice import Corner, SimulationError

F_OUT = rules.F_REF * rules.RATIO
OUT_RANGE = (5.2e9, 6.8e9)
COLUMNS = ["band", "vctrl", "vring", "f_hz", "duty", "skew", "core_power_w"]


def main():
    try:
        corner = Corner()
        bench = Oscillator(corner)
        vmid = bench.vmid()

        # every band over the control window
        records, expected = [], oscillator.FIRST_RANGE
        for band in range(16):
            own = bench.sweep(band, expected=expected)
            records += own
            # a higher code runs faster
            expected = (min(p["f_hz"] for p in own), max(p["f_hz"] for p in own) * oscillator.BAND_STEP)
        with open(corner.folder / "tuning.csv", "w", newline="") as handle:
            writer = csv.DictWriter(handle, COLUMNS)
            writer.writeheader()
            writer.writerows(records)

        frequencies = [point["f_hz"] for point in records]
        ranges = []
        for band in range(16):
            own = [point["f_hz"] for point in records if point["band"] == band]
            ranges.append((min(own), max(own)))
        overlap, pair = oscillator.band_overlap(ranges, *OUT_RANGE)

        # the logic's band search at vmid, one free run a visited code
        at_vmid = {}

        def count_at(band):
            if band not in at_vmid:
                expected = (0.95 * ranges[band][0], 1.05 * ranges[band][1])
                at_vmid[band] = bench.sweep(band, (vmid,), expected, tag="_vmid")[0]
            return rules.count(at_vmid[band]["f_hz"], rules.BAND_CYCLES)

        band, final_count, failed, visited = rules.band_search(count_at)
        own = sorted((p for p in records if p["band"] == band), key=lambda p: p["vctrl"])
        points = own + [at_vmid[band]]
    except (SimulationError, ValueError) as error:
        print(f"vco bench failed: {error}", file=sys.stderr)
        return 1

    # a band that misses 6.4 GHz is a finding of the range rows, so the tuning figures are still printed
    try:
        lock, gain = oscillator.tuning_gain([p["vctrl"] for p in points], [p["f_hz"] for p in points], F_OUT)
    except ValueError as error:
        print(f"no lock point in band {band}: {error}", file=sys.stderr)
        lock = gain = None

    values = {
        "f_low_ghz": min(frequencies) / 1e9,
        "f_high_ghz": max(frequencies) / 1e9,
        "overlap_min_pct": overlap,
        "overlap_min_band": pair,
        "vmid_v": vmid,
        "search_band": band,
        "search_count": final_count,
        "search_failed": int(failed),
        "search_runs": len(at_vmid),
        "lock_found": int(lock is not None),
        "duty_low_pct": own[0]["duty"],
        "duty_high_pct": own[-1]["duty"],
        "skew_low_ps": own[0]["skew"] * 1e12,
        "skew_high_ps": own[-1]["skew"] * 1e12,
        "core_power_mw": at_vmid[band]["core_power_w"] * 1e3,
        "bench_cpu_s": bench.cpu_seconds,
    }
    if lock is not None:
        values.update(lock_vctrl_v=lock, gain_ghz_per_v=gain / 1e9)
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    print("band search: " + ", ".join(f"band {code} count {value}" for code, value in visited), file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())

import math
import resource
import sys

from benches.model import ICP_CODE, pump_at
from pamring import blocks, calibrate, divider, model, rules
from pamring.spice import Corner, SimulationError
from pamring.temperature import Held, check_logs, worst

HOT = 105.0
COLD = -40.0

# band 8 at vmid must move by more than this between the two temperatures, or the override did not take
LEAST_SHIFT = 0.005

# free runs of 14 output periods with steps of 2 ps, where the calibration takes 20 periods with steps of
# 1 ps. Three runs at tt moved by 0.02% or less, in 40 to 50% of the CPU time.
PERIODS = 14
STEP = 2e-12


class Drift(calibrate.Calibration):
    """Calibration and drifted lock point at one temperature. One instance serves both directions,
    so the free runs of the band search are reused by the lock search at the same temperature and trim_p."""

    output_periods = PERIODS
    step = STEP

    def codes(self):
        """Band and trim_p as the logic chooses them at this temperature."""
        vmid = self.static(0.42)["vmid"]
        band8 = self.oscillator(rules.TRIM_BAND, vmid)
        chain = divider.Chain(self.corner, band8["tap"], trim_n=divider.TRIM_N, prefix="trim")
        results, trim_p, window = chain.trim_search(band8["f"])
        counts = " ".join(f"{code}:{results[code]['count']}" for code in sorted(results))
        if trim_p is None:
            raise SimulationError(f"no trim_p accepted at {self.corner.temp:g} C, counts {counts}")
        band, vmid, visited = self.band_search(trim_p)
        print(f"{self.corner.temp:g} C: band search " + ", ".join(f"{code}:{count}" for code, count in visited)
              + f"; trim counts {counts}")
        return {"band": band, "trim_p": trim_p, "window": tuple(window), "vmid": vmid, "band8_hz": band8["f"]}

    def drifted(self, held):
        """The held codes at this temperature: the 6.4 GHz control voltage, division and the model there."""
        band, trim_p = held["band"], held["trim_p"]
        vmid = self.static(0.42)["vmid"]
        begin = cpu()
        lock, _ = self.lock_voltage(band, vmid, trim_p)
        curve = self.lock_tuning(band, trim_p, lock)
        self.close()
        searched = cpu()

        chain = divider.Chain(self.corner, lock["tap"], trim_n=divider.TRIM_N, prefix="held")
        check = chain.run(calibrate.F_OUT, trim_p)
        divided = cpu()

        # model parameters at this temperature as the model bench measures them, with the held band alone
        corner = self.corner
        tuning = model.Tuning([(band, vring, hertz) for vring, hertz in curve])
        pump = blocks.pump(corner, vctrl_noise=round(lock["vctrl"], 3), noise_code=ICP_CODE)
        regulator = blocks.regulator(corner, band, vctrl=lock["vctrl"])
        network = blocks.loop_filter(corner, lock["vctrl"], regulator["load"], code=ICP_CODE)
        delay = blocks.divider_delay(corner, trim_n=divider.TRIM_N, trim_p=trim_p, vring=lock["vring"],
                                     f_out=calibrate.F_OUT)
        detector = blocks.phase_detector(corner)
        parameters = model.Parameters(
            tuning=tuning, vmid=vmid,
            icp_up=pump_at(pump["icp_up"][ICP_CODE], lock["vctrl"]),
            icp_dn=pump_at(pump["icp_dn"][ICP_CODE], lock["vctrl"]),
            r=network["r"], c1=network["c1"], c2=network["c2"],
            ldo_gain=regulator["gain"], ldo_offset=regulator["offset"], ldo_pole_hz=regulator["pole"],
            divider_delay_s=delay["delay"], pfd_overlap_s=detector["overlap"], window_s=detector["flag_window"],
            trim_window=(trim_p, trim_p))
        parameters.to_json(corner.folder / "parameters.json")
        return {
            "vctrl_v": lock["vctrl"], "divides": int(check["divides"]),
            "gain_ghz_per_v": tuning.gain(band, lock["vring"]) / 1e9,
            "bandwidth_mhz": model.bandwidth_hz(parameters, band, lock["vctrl"]) / 1e6,
            "phase_margin_deg": model.phase_margin_deg(parameters, band, lock["vctrl"]),
            "icp_ua": 0.5e6 * (parameters.icp_up + parameters.icp_dn),
            "ldo_pole_mhz": regulator["pole"] / 1e6, "divider_delay_ps": delay["delay"] * 1e12,
            "cpu_lock_s": searched - begin, "cpu_division_s": divided - searched, "cpu_blocks_s": cpu() - divided,
        }


def shared_start(first, second):
    """Start second's free runs from first's running state, which Calibration.start_voltages moves to
    second's own operating point, in place of a 40 ns start with uic of its own."""
    state = first.running()
    nets, static, vctrl = state.get("nets"), state.get("static"), state.get("vctrl")
    if not nets or not static or "vring" not in nets or "vring" not in static:
        raise SimulationError("the running state holds no vring or no static operating point")
    volts = [vctrl, *nets.values(), *static.values()]
    if any(isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value)
           for value in volts):
        raise SimulationError("the running state holds a voltage that is not a finite number")
    second.start = {"nets": dict(nets), "static": dict(static), "vctrl": float(vctrl)}
    return second.start


def cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    try:
        corner = Corner()
        hot = Drift(Held(corner, HOT, corner.folder / "hot"))
        cold = Drift(Held(corner, COLD, corner.folder / "cold"))
        values, steps, chosen, directions = {}, [], {}, []

        # band and trim_p chosen at each end, the cold end's runs started from the hot end's running state
        for name, side in (("hot", hot), ("cold", cold)):
            before = cpu()
            if side is cold:
                shared_start(hot, cold)
            chosen[name] = side.codes()
            steps.append((f"codes at {name}", cpu() - before))
        shift = chosen["hot"]["band8_hz"] / chosen["cold"]["band8_hz"] - 1
        if abs(shift) < LEAST_SHIFT:
            raise SimulationError(f"band 8 at vmid moved only {100 * shift:.3f}% from {COLD:g} to {HOT:g} C")

        # codes chosen at one end, part taken to the other
        for source, target, side in (("hot", "cold", cold), ("cold", "hot", hot)):
            before = cpu()
            drifted = side.drifted(chosen[source])
            directions.append(drifted)
            steps.append((f"{source} codes at {target}", cpu() - before))
            values |= {f"{source}_band": chosen[source]["band"], f"{source}_trim_p": chosen[source]["trim_p"],
                       f"{source}_vmid_v": chosen[source]["vmid"]}
            values |= {f"{source}_to_{target}_{key}": value for key, value in drifted.items()}

        # a run that kept the corner's temperature voids the bench
        for side, temp in ((hot, HOT), (cold, COLD)):
            check_logs(side.corner.folder, temp)
        values["band8_shift_pct"] = 100 * shift
        values |= worst(directions)
        for step, seconds in steps:
            print(f"cpu {step}: {seconds:.1f} s")
        values["bench_cpu_s"] = cpu()
    except (SimulationError, ValueError) as error:
        print(f"drift bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

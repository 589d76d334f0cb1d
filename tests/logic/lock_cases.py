import json
import os
from pathlib import Path

import cocotb

from pamring import model, rules

from closed_loop import (BAND, CONTROL, LOCK_STATE, SEQUENCE, START_PHASE, START_VCTRL, Checks, ClosedLoop,
                         calibrate_and_lock, load)

if not os.environ.get("PLL_MODEL_PARAMS"):
    raise FileNotFoundError("the lock cases need the corner's parameters in PLL_MODEL_PARAMS")
PARAMETERS = Path(os.environ["PLL_MODEL_PARAMS"])
PUMP_OFF = 400


def record(name, value):
    """A figure for the lock run to print."""
    path = os.environ.get("PLL_LOCK_FIGURES")
    if path:
        with open(path, "a") as handle:
            handle.write(json.dumps({"name": name, "value": value}) + "\n")


def searched_band(parameters):
    """The band that the rules pick from the model's counts at vmid."""
    vring = parameters.ldo_gain * parameters.vmid + parameters.ldo_offset
    counts = lambda band: rules.count(max(parameters.tuning.frequency(band, vring), 0.0), rules.BAND_CYCLES)
    return rules.band_search(counts)[0]


# lock at the corner's parameters from four start phases

@cocotb.test()
@cocotb.parametrize(phase_s=[START_PHASE, 0.3e-9, -0.3e-9, -0.9e-9])
async def lock(dut, phase_s):
    label = f"{'minus_' if phase_s < 0 else ''}{abs(phase_s) * 1e12:.0f}ps"
    check = Checks(dut, f"lock from {label}")
    parameters = load(PARAMETERS)
    loop = await calibrate_and_lock(dut, check, parameters,
                                    plant=model.EdgeModel(parameters, 8, START_VCTRL, phase_s=phase_s))
    lock_time = loop.lock_time_ns()
    locked, settled = loop.lock_events_ns()
    close = loop.close_cycle()
    close_ns = None if close is None else (close - loop.enable_cycle) * 2.5
    last = loop.history[-1]
    dut._log.info("lock time %s ns (close %s ns, locked %s ns, phase error settled %s ns), band %d, trim_p %d",
                  lock_time, close_ns, locked, settled, last["band"], last["trim_p"])
    for name, value in (("lock_time_ns", lock_time), ("close_ns", close_ns), ("locked_ns", locked),
                        ("settled_ns", settled), ("band", last["band"]), ("trim_p", last["trim_p"])):
        record(f"{name}_{label}", value)
    check.finish()


# the pump held off with the band one step either side of the search's

@cocotb.test()
@cocotb.parametrize(side=["fast", "slow"])
async def pump_off(dut, side):
    check = Checks(dut, f"pump off, oscillator {side}")
    parameters = load(PARAMETERS)
    band = min(max(searched_band(parameters) + (1 if side == "fast" else -1), 0), 15)
    loop = ClosedLoop(dut, parameters)
    await loop.start()
    await loop.write(BAND, band)
    await loop.write(CONTROL, 0x13)
    await loop.enable()
    await loop.run(SEQUENCE + PUMP_OFF)
    after = loop.history[loop.enable_cycle + 1:]
    offset = loop.p.tuning.frequency(band, loop.vring_mid) / (rules.RATIO * rules.F_REF) - 1
    dut._log.info("pump off, oscillator %s: band %d, %.2f%% off at vmid", side, band, 100 * offset)
    record(f"pump_off_{side}_band", band)
    record(f"pump_off_{side}_offset_pct", 100 * offset)
    check("oscillator on its side", offset > 0 if side == "fast" else offset < 0, f"{100 * offset:.2f}%")
    check("reached lock detection", any(row["state"] == LOCK_STATE for row in after))
    check("pump held off", not any(row["en_cp"] for row in after))
    check("never locked", not any(row["locked"] for row in after))
    check("watchdog sets cal_fail", loop.history[-1]["cal_fail"])
    check("flagged cycles", sum(row["bad"] for row in after[-PUMP_OFF:]) > PUMP_OFF // 2)
    check.finish()

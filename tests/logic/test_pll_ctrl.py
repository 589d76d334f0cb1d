import os
from pathlib import Path

import cocotb
from cocotb.triggers import Timer

from pamring import model, rules

from closed_loop import (BAND, CODES, CONTROL, COUNT, FAIL_STATE, HIGH, LOCK_CYCLES, LOSS_CYCLES, LOW, MOST, PERIOD_PS,
                         PUMP, START_PHASE, START_VCTRL, STATUS, TRIM, TRIM_OUT, WORKING, Checks, ClosedLoop,
                         CountingPlant, NeverDivides, load, parameter_files, shifted)

SEQUENCE = 900
SETTLED = 200
STEP = 150e6

# a second start phase makes band 7's count read 33, not the rules' 32, so the search takes band 6
if os.environ.get("PLL_MODEL_PARAMS"):
    CORNERS, PHASES = [Path(os.environ["PLL_MODEL_PARAMS"])], [START_PHASE]
else:
    CORNERS, PHASES = parameter_files(), [START_PHASE, -0.3e-9]
TYPICAL = next((path for path in parameter_files() if "tt" in path.name), None)
if not CORNERS or TYPICAL is None:
    raise FileNotFoundError("no parameter file for the lock cases")


def ended(row):
    return row["locked"] or row["cal_fail"]


async def calibrate_and_lock(dut, check, parameters, expect_fail=False, plant=None):
    loop = ClosedLoop(dut, parameters, plant=plant)
    await loop.start()
    await loop.enable()
    await loop.run(SEQUENCE, until=ended)
    loop.check_calibration(check, expect_fail=expect_fail)
    if expect_fail:
        await loop.run(SETTLED)
        check_open(loop, check)
    else:
        check("locked", loop.history[-1]["locked"], f"state {loop.history[-1]['state']} after {loop.cycle} cycles")
        await loop.run(SETTLED)
        check_held(loop, check)
    return loop


def check_open(loop, check):
    after = loop.history[loop.enable_cycle + 1:]
    last = loop.history[-1]
    check("cal_fail set", last["cal_fail"] and last["state"] == FAIL_STATE, f"state {last['state']}")
    check("pump never on", not any(row["en_cp"] for row in after))
    check("never locked", not any(row["locked"] for row in after))
    check("preset holds vctrl", last["preset"])


def check_held(loop, check):
    tail = loop.history[-SETTLED:]
    check("stays locked", all(row["locked"] for row in tail))
    check("no loss of lock", not any(row["lost"] for row in loop.history))
    worst = max((abs(row["error"]) if row["error"] is not None else float("inf")) for row in tail)
    check("phase error settled", worst < 10e-12, f"{worst * 1e12:.2f} ps")
    lock_time = loop.lock_time_ns()
    check("lock time", lock_time is not None and lock_time <= 2000, f"{lock_time} ns")
    return lock_time


# lock at every corner's parameters

@cocotb.test()
@cocotb.parametrize(path=CORNERS, phase_s=PHASES)
async def lock(dut, path, phase_s):
    check = Checks(dut, f"lock {Path(path).stem} from {phase_s * 1e12:.0f} ps")
    parameters = load(path)
    loop = await calibrate_and_lock(dut, check, parameters,
                                    plant=model.EdgeModel(parameters, 8, START_VCTRL, phase_s=phase_s))
    lock_time = loop.lock_time_ns()
    locked, settled = loop.lock_events_ns()
    dut._log.info("lock time %s ns (locked %s ns, phase error settled %s ns), band %d, trim_p %d", lock_time, locked,
                  settled, loop.history[-1]["band"], loop.history[-1]["trim_p"])
    if os.environ.get("PLL_LOCK_TIME_FILE") and lock_time is not None:
        Path(os.environ["PLL_LOCK_TIME_FILE"]).write_text(f"{lock_time:.3f}\n")
    check.finish()


# band search at its ends and out of reach

@cocotb.test()
@cocotb.parametrize((("case", "band0_at_vmid", "fails"),
                     [("band 0", 6.45e9, False), ("band 15", 6.35e9 - 15 * STEP, False),
                      ("fast out of reach", 7.0e9, True), ("slow out of reach", 5.8e9 - 15 * STEP, True)]))
async def band_search(dut, case, band0_at_vmid, fails):
    check = Checks(dut, case)
    parameters = shifted(load(TYPICAL), band8_at_vmid=band0_at_vmid + 8 * STEP, step=STEP)
    loop = await calibrate_and_lock(dut, check, parameters, expect_fail=fails)
    if not fails:
        check("end band", loop.history[-1]["band"] == (0 if case == "band 0" else 15), f"band {loop.history[-1]['band']}")
    check.finish()


# divider trim

@cocotb.test()
async def dead_codes(dut):
    check = Checks(dut, "dead codes 0 to 9")
    loop = await calibrate_and_lock(dut, check, shifted(load(TYPICAL), trim_window=(10, 15)))
    check("window centre", loop.history[-1]["trim_p"] == 13, f"trim_p {loop.history[-1]['trim_p']}")
    check.finish()


@cocotb.test()
async def all_codes_dead(dut):
    check = Checks(dut, "all codes dead")
    parameters = load(TYPICAL)
    await calibrate_and_lock(dut, check, parameters, expect_fail=True, plant=NeverDivides(parameters))
    check.finish()


@cocotb.test()
@cocotb.parametrize(trim_count=[rules.PLAUSIBLE[0], rules.PLAUSIBLE[1], rules.PLAUSIBLE[0] - 1, rules.PLAUSIBLE[1] + 1])
async def plausible_edges(dut, trim_count):
    check = Checks(dut, f"trim count {trim_count}")
    low, high = rules.PLAUSIBLE
    band8 = trim_count * rules.RATIO * rules.F_REF / rules.TRIM_CYCLES
    # the band step puts an end band at 6.45 GHz, so the loop can lock after the trim
    step = (6.45e9 - band8) / 7 if band8 < 6.4e9 else (band8 - 6.45e9) / 8
    parameters = shifted(load(TYPICAL), band8_at_vmid=band8, step=step)
    await calibrate_and_lock(dut, check, parameters, expect_fail=not low <= trim_count <= high)
    check.finish()


# lock detection by phase

@cocotb.test()
@cocotb.parametrize((("case", "band"), [("pump off, oscillator fast", 8), ("pump off, oscillator slow", 6)]))
async def pump_off(dut, case, band):
    check = Checks(dut, case)
    loop = ClosedLoop(dut, load(TYPICAL))
    await loop.start()
    await loop.write(BAND, band)
    await loop.write(CONTROL, 0x13)
    await loop.enable()
    await loop.run(SEQUENCE + SETTLED)
    after = loop.history[loop.enable_cycle + 1:]
    offset = loop.p.tuning.frequency(band, loop.vring_mid) / (rules.RATIO * rules.F_REF) - 1
    dut._log.info("%s: %.2f%% off at vmid", case, 100 * offset)
    check("reached lock detection", loop.history[-1]["state"] == 7, f"state {loop.history[-1]['state']}")
    check("pump held off", not any(row["en_cp"] for row in after))
    check("never locked", not any(row["locked"] for row in after))
    check("flagged cycles", sum(row["bad"] for row in after[-SETTLED:]) > SETTLED // 2)
    check.finish()


@cocotb.test()
async def override_while_locked(dut):
    check = Checks(dut, "band override while locked")
    loop = await calibrate_and_lock(dut, check, load(TYPICAL))
    band = loop.history[-1]["band"]
    await loop.write(BAND, band + 2)
    await loop.write(CONTROL, 0x17)
    mark = loop.cycle
    await loop.run(100)
    after = loop.history[mark:]
    check("band follows the override", loop.history[-1]["band"] == band + 2)
    check("lost set", loop.history[-1]["lost"])
    check("locked cleared", any(not row["locked"] for row in after))
    check.finish()


# registers

@cocotb.test()
async def registers(dut):
    check = Checks(dut, "registers")
    loop = ClosedLoop(dut, load(TYPICAL))
    await loop.start()

    defaults = {CONTROL: 0x07, BAND: 8, TRIM: 0x88, PUMP: 1, LOCK_CYCLES: 64, LOSS_CYCLES: 4, LOW: 4, HIGH: 15}
    for address, value in defaults.items():
        got = await loop.read(address)
        check(f"default {address}", got == value, f"{got:#x}, expected {value:#x}")

    written = {CONTROL: (0xff, 0x37), BAND: (0xfb, 0x0b), TRIM: (0x5a, 0x5a), PUMP: (0xfe, 0x02),
               LOCK_CYCLES: (0x81, 0x81), LOSS_CYCLES: (0x07, 0x07), LOW: (0x03, 0x03), HIGH: (0xc4, 0xc4)}
    for address, (value, expected) in written.items():
        await loop.write(address, value)
        got = await loop.read(address)
        check(f"write {address}", got == expected, f"{got:#x}, expected {expected:#x}")
    for address in (STATUS, CODES, COUNT):
        before = await loop.read(address)
        await loop.write(address, 0xff)
        check(f"read-only {address}", await loop.read(address) == before)
    out = loop.outputs()
    check("codes idle", (out["trim_n"], out["icp"], out["en_bias"], out["preset"]) == (0xa, 2, 0, 0), str(out))

    # both overrides skip the trim and the search
    for address, value in {**defaults, BAND: 9, TRIM: 0x6c, PUMP: 3, CONTROL: 0x37}.items():
        await loop.write(address, value)
    await loop.enable()
    await loop.run(SEQUENCE, until=lambda row: row["locked"])
    states = {row["state"] for row in loop.history[loop.enable_cycle:]}
    out = loop.outputs()
    check("no trim or search", not states & {2, 3, 4, 5}, f"states {sorted(states)}")
    check("override codes", (out["band"], out["trim_p"], out["trim_n"], out["icp"]) == (9, 6, 0xc, 3), str(out))
    check("locked on overrides", out["locked"])
    status = await loop.read(STATUS)
    check("status read-back", status == (1 << 4 | 7), f"{status:#x}")
    check("codes read-back", await loop.read(CODES) == (3 << 4 | 9))
    check("trim read-back", await loop.read(TRIM_OUT) == 0x6c)

    # a full calibration leaves its last count and trim window readable
    await loop.write(CONTROL, 0x07)
    dut.enable.value = 0
    await loop.run(4)
    check("disable clears", not loop.outputs()["locked"] and not loop.outputs()["en_bias"])
    await loop.enable()
    await loop.run(SEQUENCE, until=ended)
    check("count read-back", await loop.read(COUNT) == loop.visited[-1][1], f"visited {loop.visited}")
    working = await loop.read(WORKING)
    code = loop.history[-1]["trim_p"]
    check("window read-back", (working & 15) + (working >> 4) + 1 >> 1 == code, f"window {working:#x}, code {code}")
    most = await loop.read(MOST)
    check("most common count", most == rules.count(loop.p.tuning.frequency(8, loop.vring_mid), rules.TRIM_CYCLES)
          or most == rules.count(loop.p.tuning.frequency(8, loop.vring_mid), rules.TRIM_CYCLES) + 1, f"{most}")
    check.finish()


# reset

@cocotb.test()
async def reset_during_calibration(dut):
    check = Checks(dut, "reset during calibration")
    loop = ClosedLoop(dut, load(TYPICAL))
    await loop.start()
    await loop.write(LOCK_CYCLES, 80)
    await loop.enable()
    await loop.run(250)
    check("in trim", loop.history[-1]["state"] == 2, f"state {loop.history[-1]['state']}")

    await Timer(PERIOD_PS // 5, "ps")
    dut.rst_n.value = 0
    await Timer(1, "ps")
    out = loop.outputs()
    check("outputs reset at once", (out["en_bias"], out["en_ldo"], out["en_cp"], out["preset"], out["band"],
                                    out["trim_p"]) == (0, 0, 0, 0, 8, 8), str(out))
    await Timer(PERIOD_PS - PERIOD_PS // 5 - 1, "ps")
    await loop.run(3)
    check("held in reset", loop.history[-1]["state"] == 0 and not loop.history[-1]["en_bias"])
    dut.rst_n.value = 1
    await loop.run(4)
    check("registers reset", await loop.read(LOCK_CYCLES) == 64)

    loop.trim_counts, loop.visited = {}, []
    loop.enable_cycle = loop.cycle
    await loop.run(SEQUENCE, until=ended)
    loop.check_calibration(check)
    check("locked after reset", loop.history[-1]["locked"])
    check.finish()


# the trim and search rules on exact counts, against the rules' own cases

def tuning_counts(band8, step=150e6):
    return [rules.count(max(band8 + (band - 8) * step, 0.0), rules.BAND_CYCLES) for band in range(16)]


RULE_CASES = [
    ("dead start", [0] * 3 + [10] * 13, 6.45e9),
    ("dead run", [0] * 10 + [12, 13, 12, 12, 13, 12], 6.45e9),
    ("phase split", [0, 0] + [12, 13] * 7, 6.45e9),
    ("stray code late", [10] * 7 + [6] + [10] * 8, 6.45e9),
    ("stray code early", [10] * 8 + [6] + [10] * 7, 6.45e9),
    ("mode tie", [8] * 8 + [11] * 8, 6.45e9),
    ("low edge", [rules.PLAUSIBLE[0]] * 16, 6.45e9),
    ("high edge", [rules.PLAUSIBLE[1]] * 16, 6.45e9),
    ("below range", [rules.PLAUSIBLE[0] - 1] * 16, 6.45e9),
    ("band 0", [10] * 16, 7.9e9),
    ("band 15", [10] * 16, 5.3e9),
    ("fast out of reach", [10] * 16, 8.5e9),
    ("slow out of reach", [10] * 16, 4.0e9),
]


@cocotb.test()
@cocotb.parametrize((("case", "trim_counts", "band8"), RULE_CASES))
async def rules_on_exact_counts(dut, case, trim_counts, band8):
    check = Checks(dut, f"rules, {case}")
    band_counts = tuning_counts(band8)
    loop = ClosedLoop(dut, load(TYPICAL), plant=CountingPlant(dut, trim_counts, band_counts))
    await loop.start()
    await loop.enable()
    await loop.run(SEQUENCE, until=lambda row: row["state"] >= 6)
    last = loop.history[-1]

    got = [loop.trim_counts.get(code) for code in range(16)]
    check("trim counts exact", got == trim_counts or last["cal_fail"] and got[:len(loop.trim_counts)] == trim_counts[:len(loop.trim_counts)],
          f"rtl {got}")
    code, window = rules.trim_code(trim_counts)
    if code is None:
        check("trim failure", last["cal_fail"] and not loop.visited, f"state {last['state']}")
        check.finish()
        return
    chosen = next((row["trim_p"] for row in loop.history if row["state"] >= 5), None)
    check("trim code", chosen == code, f"rtl {chosen}, rules {code}")
    band, final, failed, visited = rules.band_search(lambda trial: band_counts[trial])
    check("search visits", loop.visited == visited, f"rtl {loop.visited}, rules {visited}")
    check("search result", (last["band"], bool(last["cal_fail"])) == (band, failed),
          f"rtl band {last['band']} cal_fail {last['cal_fail']}, rules band {band} failed {failed}")
    check.finish()

import dataclasses

import cocotb
from cocotb.triggers import Timer

from pamring import model, rules

from closed_loop import (BAND, CLOSE_BLANK, CLOSE_STATE, CODES, CONTROL, COUNT, FAIL_STATE, FLAG_DELAY, HIGH,
                         LOCK_CYCLES, LOCK_STATE, LOSS_CYCLES, LOW, MOST, PERIOD_PS, PUMP, SEQUENCE, SETTLED, START_PHASE,
                         SEARCH_STATE, START_VCTRL, STATUS, TRIM,
                         TRIM_OUT, TRIM_STATE, WATCHDOG_CYCLES, WINDOW_STATE, WORKING, Checks, ClosedLoop,
                         CountingPlant, FlagSchedule, HeldTap, NeverDivides, StuckFlag, calibrate_and_lock, check_open,
                         ended, logic_loop, shifted)

STEP = 150e6


# band search at its ends and out of reach

@cocotb.test()
@cocotb.parametrize((("case", "band0_at_vmid", "fails"),
                     [("band 0", 6.45e9, False), ("band 15", 6.35e9 - 15 * STEP, False),
                      ("fast out of reach", 7.0e9, True), ("slow out of reach", 5.8e9 - 15 * STEP, True)]))
async def band_search(dut, case, band0_at_vmid, fails):
    check = Checks(dut, case)
    parameters = shifted(logic_loop(), band8_at_vmid=band0_at_vmid + 8 * STEP, step=STEP)
    loop = await calibrate_and_lock(dut, check, parameters, expect_fail=fails)
    if not fails:
        check("end band", loop.history[-1]["band"] == (0 if case == "band 0" else 15), f"band {loop.history[-1]['band']}")
    check.finish()


# stopped ring, with div_clk from the divider's own oscillation through the TSPC divide-by-4

# div_clk by trim_p with the tap held at its mean, 0 where it stops (make divider-study at commit b811b2e)
HELD_TAP_RATES = {
    "tt": [0.5173, 0.5659, 0.6143, 0.6685, 0.7417, 0.8585, 1.0396, 1.2515, 1.4547, 1.6456, 1.8271, 2.0098, 2.2075,
           0, 0, 0],
    "ss": [0.3892, 0.4269, 0.4653, 0.5094, 0.5714, 0.6643, 0.7826, 0.9057, 1.0247, 1.1396, 1.2555, 1.3767,
           0, 0, 0, 0],
    "ff": [0.7382, 0.8051, 0.8735, 0.9487, 1.0458, 1.1947, 1.4396, 1.7813, 2.1369, 2.4638, 2.7624, 3.0460, 3.3338,
           3.6483, 0, 0],
}


@cocotb.test()
@cocotb.parametrize(corner=list(HELD_TAP_RATES), stopped=["from the start", "after the trim"])
async def stopped_ring(dut, corner, stopped):
    rates = [rate * 1e9 for rate in HELD_TAP_RATES[corner]]
    check = Checks(dut, f"ring stopped {stopped}, held-tap rates of {corner}")
    parameters = logic_loop()
    ring = model.EdgeModel(parameters, 8, START_VCTRL, phase_s=START_PHASE) if stopped == "after the trim" else None
    loop = ClosedLoop(dut, parameters, plant=HeldTap(dut, rates, ring))
    await loop.start()
    await loop.enable()
    await loop.run(SEQUENCE, until=ended)

    held = lambda code, cycles: (int(rates[code] * cycles / rules.F_REF), int(rates[code] * cycles / rules.F_REF) + 1)
    if ring is None:
        counts = [loop.trim_counts.get(code) for code in range(rules.TRIM_CODES)]
        expected = [held(code, rules.TRIM_CYCLES) for code in range(rules.TRIM_CODES)]
        check("trim counts at the held rates", all(count in pair for count, pair in zip(counts, expected)),
              f"counts {counts}, expected {expected}")
    if loop.visited:
        code = next(row["trim_p"] for row in loop.history if row["state"] >= SEARCH_STATE)
        check("band search complete", len(loop.visited) == rules.BAND_BITS + 1, f"visited {loop.visited}")
        check("band counts at the held rate", all(count in held(code, rules.BAND_CYCLES) for _, count in loop.visited),
              f"visited {loop.visited} at trim_p {code}, expected {held(code, rules.BAND_CYCLES)}")
    dut._log.info("%s: visited %s, state %d", check.case, loop.visited, loop.history[-1]["state"])
    await loop.run(SETTLED)
    check_open(loop, check)
    check.finish()


# divider trim

@cocotb.test()
async def dead_codes(dut):
    check = Checks(dut, "dead codes 0 to 9")
    loop = await calibrate_and_lock(dut, check, shifted(logic_loop(), trim_window=(10, 15)))
    check("window centre", loop.history[-1]["trim_p"] == 13, f"trim_p {loop.history[-1]['trim_p']}")
    check.finish()


@cocotb.test()
async def all_codes_dead(dut):
    check = Checks(dut, "all codes dead")
    parameters = logic_loop()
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
    parameters = shifted(logic_loop(), band8_at_vmid=band8, step=step)
    await calibrate_and_lock(dut, check, parameters, expect_fail=not low <= trim_count <= high)
    check.finish()


# watchdog from close to the first lock

@cocotb.test()
@cocotb.parametrize(case=["dead pump", "stuck phase_bad"])
async def watchdog(dut, case):
    check = Checks(dut, case)
    parameters = logic_loop()
    if case == "dead pump":
        parameters = dataclasses.replace(parameters, icp_up=0.0, icp_dn=0.0, pump_codes=((0.0, 0.0),) * 4)
        plant = None
    else:
        plant = StuckFlag(model.EdgeModel(parameters, 8, 0.35, phase_s=0.9e-9))
    loop = ClosedLoop(dut, parameters, plant=plant)
    await loop.start()
    await loop.enable()
    await loop.run(SEQUENCE, until=ended)
    loop.check_calibration(check)
    close = loop.close_cycle()
    failed = next((row["cycle"] for row in loop.history if row["cal_fail"]), None)
    check("closed", close is not None)
    check("cal_fail at the watchdog", close is not None and failed == close + WATCHDOG_CYCLES,
          f"closed at cycle {close}, cal_fail at {failed}")
    await loop.run(50)
    check_open(loop, check)
    check.finish()


@cocotb.test()
async def lost_after_watchdog(dut):
    check = Checks(dut, "lock lost after the watchdog's span")
    parameters = logic_loop()
    plant = StuckFlag(model.EdgeModel(parameters, 8, 0.35, phase_s=0.9e-9), stuck=False)
    loop = await calibrate_and_lock(dut, check, parameters, plant=plant)
    close = loop.close_cycle()
    await loop.run(max(close + WATCHDOG_CYCLES + 20 - loop.cycle, 0))

    # phase_bad held high for twice the watchdog's span, then released
    plant.stuck = True
    mark = loop.cycle
    await loop.run(2 * WATCHDOG_CYCLES)
    after = loop.history[mark:]
    check("lost set", loop.history[-1]["lost"])
    check("locked cleared", not loop.history[-1]["locked"])
    check("no cal_fail", not any(row["cal_fail"] for row in after))
    check("loop stays closed", all(row["en_cp"] and not row["preset"] and row["state"] == LOCK_STATE for row in after))
    plant.stuck = False
    await loop.run(100)
    check("locked again", loop.history[-1]["locked"])
    check.finish()


# band override outside the trim

@cocotb.test()
@cocotb.parametrize(band=[0, 8, 14, 15])
async def override_sweep(dut, band):
    check = Checks(dut, f"band override {band} with the trim automatic")
    # band 14 runs at 10.65 GHz, so a trim counted there would read 16 and fail
    parameters = shifted(logic_loop(), band8_at_vmid=6.45e9, step=700e6)
    loop = ClosedLoop(dut, parameters)
    await loop.start()
    await loop.write(BAND, band)
    await loop.write(CONTROL, 0x17)
    await loop.enable()
    await loop.run(SEQUENCE, until=ended)
    loop.check_calibration(check, search=False)
    trim = [row for row in loop.history if row["state"] in (TRIM_STATE, WINDOW_STATE)]
    closed = [row for row in loop.history if row["state"] >= CLOSE_STATE]
    check("trim at band 8", trim and all(row["band"] == 8 for row in trim), f"bands {sorted({row['band'] for row in trim})}")
    check("override after the trim", closed and all(row["band"] == band for row in closed))
    close = loop.close_cycle()
    failed = next((row["cycle"] for row in loop.history if row["cal_fail"]), None)
    check("no cal_fail before the watchdog", failed is None or (close is not None and failed == close + WATCHDOG_CYCLES),
          f"closed at cycle {close}, cal_fail at {failed}")
    if band == 8:
        check("locked", loop.history[-1]["locked"])
    check.finish()


# lock detection by phase

@cocotb.test()
async def override_while_locked(dut):
    check = Checks(dut, "band override while locked")
    loop = await calibrate_and_lock(dut, check, logic_loop())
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


# the exact counts of the loss of lock and of the close blanking

@cocotb.test()
async def loss_on_exact_count(dut):
    """A run of one flagged cycle fewer than the loss count keeps the lock; a run of exactly the count loses it."""
    check = Checks(dut, "loss of lock on exactly the loss count")
    parameters = logic_loop()
    plant = FlagSchedule(model.EdgeModel(parameters, 8, 0.35, phase_s=0.9e-9))
    loop = ClosedLoop(dut, parameters, plant=plant)
    await loop.start()
    count = await loop.read(LOSS_CYCLES)
    await loop.enable()
    await loop.run(SEQUENCE, until=lambda row: row["locked"])
    check("locked", loop.history[-1]["locked"], f"state {loop.history[-1]['state']}")

    short = loop.cycle + 10
    plant.flags = set(range(short, short + count - 1))
    await loop.run(short + count - 1 + 20 - loop.cycle)
    after = loop.history[short:]
    check("kept after one flagged cycle fewer", all(row["locked"] and not row["lost"] for row in after),
          f"{count - 1} flagged cycles from cycle {short}")

    full = loop.cycle + 10
    plant.flags = set(range(full, full + count))
    await loop.run(full + count + 20 - loop.cycle)
    lost = next((row["cycle"] for row in loop.history[full:] if row["lost"]), None)
    last_flag = full + count - 1
    # lost is set at the edge that acts on the last flagged cycle and read in the cycle after it
    check("lost on the last of the count", lost == last_flag + FLAG_DELAY + 1,
          f"{count} flagged cycles from cycle {full}, lost read at cycle {lost}, expected {last_flag + FLAG_DELAY + 1}")
    check.finish()


async def lock_after_close(dut, flag_offset):
    """The cycle of close, the first cycle that reads locked, and the number of cycles in close, with one
    flagged cycle at close + flag_offset (none with None) and every other cycle clean."""
    parameters = logic_loop()
    plant = FlagSchedule(model.EdgeModel(parameters, 8, 0.35, phase_s=0.9e-9))
    loop = ClosedLoop(dut, parameters, plant=plant)
    await loop.start()
    await loop.enable()
    await loop.run(SEQUENCE, until=lambda row: row["state"] == CLOSE_STATE)
    close = loop.close_cycle()
    if close is not None and flag_offset is not None:
        plant.flags = {close + flag_offset}
    await loop.run(SEQUENCE, until=lambda row: row["locked"])
    locked = next((row["cycle"] for row in loop.history[loop.enable_cycle:] if row["locked"]), None)
    blank = sum(row["state"] == CLOSE_STATE for row in loop.history[loop.enable_cycle:])
    return close, locked, blank


@cocotb.test()
async def close_blank_edges(dut):
    """A flag acted on in the last blanked cycle is ignored; one acted on in the first counted cycle restarts
    the count of clean cycles, so locked comes one cycle later."""
    check = Checks(dut, "close blanking's last and first counted cycle")
    close, plain, blank = await lock_after_close(dut, None)
    check("closed and locked", close is not None and plain is not None, f"close {close}, locked {plain}")
    check("blanked cycles", blank == CLOSE_BLANK, f"{blank} cycles in close")
    # a flag of cycle k is acted on at the edge of cycle k + FLAG_DELAY, whose state is that of its row
    last_blanked = CLOSE_BLANK - 1 - FLAG_DELAY
    _, ignored, _ = await lock_after_close(dut, last_blanked)
    check("flag in the last blanked cycle ignored", ignored == plain, f"locked at {ignored}, without a flag {plain}")
    _, counted, _ = await lock_after_close(dut, last_blanked + 1)
    check("flag in the first counted cycle counted", plain is not None and counted == plain + 1,
          f"locked at {counted}, without a flag {plain}")
    check.finish()


# the exact counts of the lock and of lost's hold

def clean_loop(dut):
    parameters = logic_loop()
    plant = FlagSchedule(model.EdgeModel(parameters, 8, 0.35, phase_s=0.9e-9))
    return ClosedLoop(dut, parameters, plant=plant), plant


@cocotb.test()
@cocotb.parametrize(written=[None, 100])
async def lock_on_exact_count(dut, written):
    """With every cycle clean, locked is read exactly the lock count of cycles after the close blanking and
    not in the cycle before, at the reset lock count and at a written one."""
    check = Checks(dut, f"lock on exactly the lock count, {'reset' if written is None else 'written'} value")
    loop, _ = clean_loop(dut)
    await loop.start()
    if written is not None:
        await loop.write(LOCK_CYCLES, written)
    count = await loop.read(LOCK_CYCLES)
    check("lock count", count == (64 if written is None else written), f"{count}")
    await loop.enable()
    await loop.run(SEQUENCE, until=lambda row: row["locked"])
    await loop.run(4)

    close = loop.close_cycle()
    if not check("closed", close is not None):
        check.finish()
    # the edge of the first counted cycle counts one clean cycle, and each row shows the outputs of the edge before
    expected = close + CLOSE_BLANK + count
    rows = {row["cycle"]: row for row in loop.history[loop.enable_cycle:]}
    locked = next((row["cycle"] for row in rows.values() if row["locked"]), None)
    before = rows.get(expected - 1)
    check("not locked one cycle before the count", before is not None and not before["locked"],
          f"closed at cycle {close}, locked read at {locked}, expected {expected}")
    on_count = rows.get(expected)
    check("locked on the count", on_count is not None and on_count["locked"],
          f"closed at cycle {close}, locked read at {locked}, expected {expected}")
    check.finish()


@cocotb.test()
async def lost_through_relock(dut):
    """lost stays set from a loss of lock through the relock until enable drops, in the output and in the
    status register."""
    check = Checks(dut, "lost held through a relock until enable drops")
    loop, plant = clean_loop(dut)
    await loop.start()
    loss = await loop.read(LOSS_CYCLES)
    count = await loop.read(LOCK_CYCLES)
    await loop.enable()
    await loop.run(SEQUENCE, until=lambda row: row["locked"])
    check("locked", loop.history[-1]["locked"], f"state {loop.history[-1]['state']}")

    # one run of the loss count, then every cycle clean
    first = loop.cycle + 10
    last_flag = first + loss - 1
    plant.flags = set(range(first, first + loss))
    lost_at = last_flag + FLAG_DELAY + 1
    relock_at = last_flag + FLAG_DELAY + count + 1
    await loop.run(lost_at + 10 - loop.cycle)
    status = await loop.read(STATUS)
    check("status lost and unlocked", status == (1 << 5 | LOCK_STATE), f"{status:#x}")
    await loop.run(relock_at + 20 - loop.cycle)

    lost = next((row["cycle"] for row in loop.history[first:] if row["lost"]), None)
    check("lost on the last of the count", lost == lost_at, f"lost read at cycle {lost}, expected {lost_at}")
    relocked = next((row["cycle"] for row in loop.history[lost_at:] if row["locked"]), None)
    check("locked again on the lock count", relocked == relock_at,
          f"locked again at cycle {relocked}, expected {relock_at}")
    held = [row["cycle"] for row in loop.history[lost_at:] if not row["lost"]]
    check("lost held through the relock", not held, f"lost clear in cycles {held[:8]}")
    status = await loop.read(STATUS)
    check("status locked and lost", status == (1 << 5 | 1 << 4 | LOCK_STATE), f"{status:#x}")

    # enable passes a two-flop synchronizer, so the sequencer acts on its drop at the third edge
    drop = loop.cycle
    dut.enable.value = 0
    await loop.run(10)
    held = loop.history[drop:drop + 3]
    check("lost held until enable is synchronized", all(row["lost"] for row in held),
          f"lost {[row['lost'] for row in held]}")
    after = loop.history[drop + 3:]
    check("lost clear after enable drops", not any(row["lost"] or row["locked"] for row in after),
          f"lost {[row['lost'] for row in after]}")
    status = await loop.read(STATUS)
    check("status clear", status == 0, f"{status:#x}")
    check.finish()


# registers

@cocotb.test()
async def registers(dut):
    check = Checks(dut, "registers")
    loop = ClosedLoop(dut, logic_loop())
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

    # both overrides skip the trim and the search; the trim window holds at trim_n 8
    for address, value in {**defaults, BAND: 9, TRIM: 0x68, PUMP: 3, CONTROL: 0x37}.items():
        await loop.write(address, value)
    await loop.enable()
    await loop.run(SEQUENCE, until=lambda row: row["locked"])
    states = {row["state"] for row in loop.history[loop.enable_cycle:]}
    out = loop.outputs()
    check("no trim or search", not states & {2, 4, 5}, f"states {sorted(states)}")
    check("override codes", (out["band"], out["trim_p"], out["trim_n"], out["icp"]) == (9, 6, 8, 3), str(out))
    check("locked on overrides", out["locked"])
    loop.check_enables(check)
    status = await loop.read(STATUS)
    check("status read-back", status == (1 << 4 | 7), f"{status:#x}")
    check("codes read-back", await loop.read(CODES) == (3 << 4 | 9))
    check("trim read-back", await loop.read(TRIM_OUT) == 0x68)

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
    expected = rules.count(loop.p.tuning.frequency(8, loop.vring_mid), rules.TRIM_CYCLES)
    check("most common count", most in (expected, expected + 1), f"{most}")
    check.finish()


# reset

@cocotb.test()
async def reset_during_calibration(dut):
    check = Checks(dut, "reset during calibration")
    loop = ClosedLoop(dut, logic_loop())
    await loop.start()
    await loop.write(LOCK_CYCLES, 80)
    await loop.enable()
    await loop.run(250)
    check("in trim", loop.history[-1]["state"] == TRIM_STATE, f"state {loop.history[-1]['state']}")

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
    loop.check_enables(check)
    check("locked after reset", loop.history[-1]["locked"])
    check.finish()


# the trim and search rules on exact counts, against the rules' own cases

def tuning_counts(band8, step=150e6):
    return [rules.count(max(band8 + (band - 8) * step, 0.0), rules.BAND_CYCLES) for band in range(16)]


TYPICAL_BANDS = tuning_counts(6.45e9)

RULE_CASES = [
    ("dead start", [0] * 3 + [10] * 13, TYPICAL_BANDS),
    ("dead run", [0] * 10 + [12, 13, 12, 12, 13, 12], TYPICAL_BANDS),
    ("phase split", [0, 0] + [12, 13] * 7, TYPICAL_BANDS),
    ("stray code late", [10] * 7 + [6] + [10] * 8, TYPICAL_BANDS),
    ("stray code early", [10] * 8 + [6] + [10] * 7, TYPICAL_BANDS),
    ("stray code two counts high", [10] * 7 + [12] + [10] * 8, TYPICAL_BANDS),
    ("mode tie", [8] * 8 + [11] * 8, TYPICAL_BANDS),
    ("low edge", [rules.PLAUSIBLE[0]] * 16, TYPICAL_BANDS),
    ("high edge", [rules.PLAUSIBLE[1]] * 16, TYPICAL_BANDS),
    ("below range", [rules.PLAUSIBLE[0] - 1] * 16, TYPICAL_BANDS),
    ("band 0", [10] * 16, tuning_counts(7.9e9)),
    ("band 15", [10] * 16, tuning_counts(5.3e9)),
    ("fast out of reach", [10] * 16, tuning_counts(8.5e9)),
    ("slow out of reach", [10] * 16, tuning_counts(4.0e9)),
    ("band 15 ends on 29", [10] * 16, [20] * 12 + [25] * 3 + [29]),
    ("band 15 ends on 30", [10] * 16, [20] * 12 + [25] * 3 + [30]),
    ("band 0 ends on 34", [10] * 16, [34] + [37] * 7 + [40] * 8),
    ("band 0 ends on 35", [10] * 16, [35] + [37] * 7 + [40] * 8),
    ("band 7 ends on 27", [10] * 16, [20] * 7 + [27] + [33] * 8),
    ("band 7 ends on 28", [10] * 16, [20] * 7 + [28] + [33] * 8),
    ("slow part ends on 29", [10] * 16, [20] * 9 + [29] + [33, 34, 37, 40, 44, 48]),
    ("band switch defect", [10] * 16, [20] * 7 + [24] + [40] * 8),
    ("flat counts", [10] * 16, [33] * 16),
    ("first trials one count apart", [10] * 16, [20] * 8 + [31] * 4 + [32] * 4),
    ("first trials two counts apart", [10] * 16, [20] * 8 + [30] * 4 + [32] * 4),
]


@cocotb.test()
@cocotb.parametrize((("case", "trim_counts", "band_counts"), RULE_CASES))
async def rules_on_exact_counts(dut, case, trim_counts, band_counts):
    check = Checks(dut, f"rules, {case}")
    loop = ClosedLoop(dut, logic_loop(), plant=CountingPlant(dut, trim_counts, band_counts))
    await loop.start()
    await loop.enable()
    await loop.run(SEQUENCE, until=lambda row: row["state"] >= CLOSE_STATE)
    last = loop.history[-1]

    got = [loop.trim_counts.get(code) for code in range(16)]
    check("trim counts exact", got == trim_counts, f"rtl {got}")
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
    check("closes only on a pass", last["state"] == (FAIL_STATE if failed else CLOSE_STATE), f"state {last['state']}")
    dut._log.info("%s: trim code %s, band %d, final count %d, %s", case, chosen, last["band"], final,
                  "cal_fail" if failed else "closes")
    check.finish()


@cocotb.test()
async def stale_counts(dut):
    check = Checks(dut, "rules, a second trim after a first with other counts")
    plant = CountingPlant(dut, [13] * 16, TYPICAL_BANDS)
    loop = ClosedLoop(dut, logic_loop(), plant=plant)
    await loop.start()
    await loop.enable()
    await loop.run(SEQUENCE, until=lambda row: row["state"] >= CLOSE_STATE)

    # the ring keeps the first trim's counts, which the second must not take as its own
    dut.enable.value = 0
    await loop.run(4)
    plant.trim_counts = [13] * 7 + [10] * 9
    loop.trim_counts, loop.visited = {}, []
    await loop.enable()
    await loop.run(SEQUENCE, until=lambda row: row["state"] >= CLOSE_STATE)
    code, window = rules.trim_code(plant.trim_counts)
    chosen = next((row["trim_p"] for row in loop.history[loop.enable_cycle:] if row["state"] >= 5), None)
    check("trim counts exact", [loop.trim_counts.get(code) for code in range(16)] == plant.trim_counts)
    check("trim code", chosen == code, f"rtl {chosen}, rules {code} of window {window}")
    check.finish()

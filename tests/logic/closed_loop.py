import dataclasses
import json
import math
import os
from pathlib import Path

from cocotb.triggers import Timer

from pamring import model, rules

PERIOD_PS = round(1e12 / rules.F_REF)
HALF_PS = PERIOD_PS // 2
DIV_HIGH_PS = 500
ERROR_LIMIT = 10e-12

# the loop starts at the bottom of the control window
START_VCTRL = 0.35
START_PHASE = 0.9e-9
IDLE_STATE, START_STATE, TRIM_STATE, WINDOW_STATE, SEARCH_STATE, CLOSE_STATE, LOCK_STATE, FAIL_STATE = 0, 1, 2, 4, 5, 6, 7, 8
CLOSE_BLANK = 16
WATCHDOG_CYCLES = 256
# the flag of a cycle's reference edge is sampled on the next edge and passes a two-flop synchronizer,
# so the state machine acts on it at the edge three cycles later
FLAG_DELAY = 3

CONTROL, BAND, TRIM, PUMP, LOCK_CYCLES, LOSS_CYCLES, LOW, HIGH = range(8)
STATUS, CODES, TRIM_OUT, COUNT, WORKING, MOST = range(8, 14)


def load(path):
    return model.Parameters.from_json(path)


def shifted(parameters, band8_at_vmid=None, step=None, **changes):
    """The same loop with its tuning moved so band 8 gives band8_at_vmid at vmid, and `step` between bands."""
    if band8_at_vmid is not None or step is not None:
        tuning = parameters.tuning
        vmid = parameters.ldo_gain * parameters.vmid + parameters.ldo_offset
        base = tuning.frequency(8, vmid)
        shift = 0.0 if band8_at_vmid is None else band8_at_vmid - base
        points = []
        for band, vring, f_hz in tuning.points():
            spread = 0.0 if step is None else (band - 8) * step - (tuning.frequency(band, vmid) - base)
            # the model refuses a ring that stops, so points far below vmid are held at 100 MHz
            points.append((band, vring, max(f_hz + shift + spread, 100e6)))
        changes["tuning"] = model.Tuning(points)
    return dataclasses.replace(parameters, **changes)


class Checks:
    """Named checks of one case, written to the file that the logic bench sums."""

    def __init__(self, dut, case):
        self.dut, self.case, self.failed = dut, case, []
        self.path = os.environ.get("PLL_LOGIC_CHECKS")

    def __call__(self, name, good, detail=""):
        good = bool(good)
        if not good:
            self.failed.append(f"{name}: {detail}")
            self.dut._log.error("check failed: %s %s", name, detail)
        if self.path:
            with open(self.path, "a") as handle:
                handle.write(json.dumps({"case": self.case, "check": name, "passed": good, "detail": str(detail)}) + "\n")
        return good

    def finish(self):
        assert not self.failed, "; ".join(self.failed)


class ClosedLoop:
    """pll_ctrl in Icarus with the loop model on its codes, one reference period at a time."""

    def __init__(self, dut, parameters, vctrl=START_VCTRL, phase_s=START_PHASE, plant=None):
        self.dut = dut
        self.p = parameters
        self.model = plant or model.EdgeModel(parameters, 8, vctrl, phase_s=phase_s)
        self.cycle = 0
        self.falls = []
        self.history = []
        self.trim_counts = {}
        self.visited = []
        self.enable_cycle = None

    @property
    def vring_mid(self):
        return self.p.ldo_gain * self.p.vmid + self.p.ldo_offset

    async def start(self):
        dut = self.dut
        for name in ("ref_clk", "div_clk", "phase_bad", "enable", "we"):
            getattr(dut, name).value = 0
        dut.addr.value = 0
        dut.wdata.value = 0
        dut.rst_n.value = 0
        await Timer(HALF_PS, "ps")
        dut.rst_n.value = 1
        await self.run(4)

    def outputs(self):
        names = ("band", "trim_n", "trim_p", "icp", "en_bias", "en_ldo", "en_cp", "preset", "locked", "lost", "cal_fail")
        return {name: int(getattr(self.dut, name).value) for name in names}

    def _watch_counts(self, out):
        dut = self.dut
        if int(dut.trim_store.value):
            self.trim_counts[int(dut.scan.value) - 1] = int(dut.window_count.value)
        if int(dut.search_done.value):
            self.visited.append((out["band"], int(dut.window_count.value)))

    async def step(self):
        """One reference period of the model, from the falling ref_clk edge before its reference edge.

        The model's period is centred on its reference edge, so it is called half a period early with the
        codes of the cycle before, and the codes that the reference edge sets reach it half a period late.
        """
        dut = self.dut
        dut.ref_clk.value = 0
        await Timer(1, "ps")
        out = self.outputs()
        self._watch_counts(out)
        record = self.model.reference_cycle(out["band"], out["trim_p"], bool(out["en_cp"]), bool(out["preset"]),
                                            en_bias=bool(out["en_bias"]), en_ldo=bool(out["en_ldo"]), icp=out["icp"],
                                            trim_n=out["trim_n"])
        edges, error, bad = record.div_edges, record.phase_error_s, record.phase_bad
        error = None if error is None or math.isnan(error) else error
        self.history.append({"cycle": self.cycle, "state": int(dut.state.value), "error": error, "bad": bool(bad),
                             "edges": len(edges), **out})

        # the flag of this reference edge is sampled on the next one
        events = [(HALF_PS, "ref_clk", 1), (HALF_PS + PERIOD_PS // 4, "phase_bad", int(bad))]
        events += [(max(time, 2), "div_clk", 0) for time in self.falls]
        self.falls = []
        rises = sorted(min(max(HALF_PS + round(edge * 1e12), 2), PERIOD_PS - 1) for edge in edges)
        for rise, following in zip(rises, rises[1:] + [None]):
            events.append((rise, "div_clk", 1))
            high = getattr(record, "high_ps", DIV_HIGH_PS)
            fall = rise + (high if following is None else min(high, (following - rise) // 2))
            if fall < PERIOD_PS:
                events.append((fall, "div_clk", 0))
            else:
                self.falls.append(fall - PERIOD_PS)

        now = 1
        for time, name, value in sorted(events, key=lambda event: event[0]):
            if time > now:
                await Timer(time - now, "ps")
                now = time
            getattr(dut, name).value = value
        await Timer(PERIOD_PS - now, "ps")
        self.cycle += 1

    async def run(self, cycles, until=None):
        for _ in range(cycles):
            await self.step()
            if until is not None and until(self.history[-1]):
                return True
        return False

    async def write(self, address, value):
        dut = self.dut
        dut.addr.value = address
        dut.wdata.value = value
        dut.we.value = 1
        await self.step()
        dut.we.value = 0

    async def read(self, address):
        self.dut.addr.value = address
        await Timer(1, "ps")
        value = int(self.dut.rdata.value)
        await self.run(1)
        return value

    async def enable(self):
        self.dut.enable.value = 1
        self.enable_cycle = self.cycle

    def close_cycle(self):
        """The first cycle of the closed loop after enable, or None."""
        return next((row["cycle"] for row in self.history[self.enable_cycle:] if row["state"] == CLOSE_STATE), None)

    def check_enables(self, check):
        """Both enables high in every cycle from START until the calibration ends in LOCK or FAIL."""
        active = [row for row in self.history[self.enable_cycle:] if row["state"] != IDLE_STATE]
        low = [row["cycle"] for row in active if not (row["en_bias"] and row["en_ldo"])]
        check("enables high", active and not low, f"{len(low)} of {len(active)} cycles with an enable low")

    def lock_events_ns(self):
        """Enable to locked, and enable to the start of the phase error's last stay under 10 ps (None if never)."""
        after = [row for row in self.history if row["cycle"] > self.enable_cycle]
        locked_at = next((row["cycle"] for row in after if row["locked"]), None)
        settled_at = None
        for row in after:
            if row["error"] is None or abs(row["error"]) >= ERROR_LIMIT:
                settled_at = None
            elif settled_at is None:
                settled_at = row["cycle"]
        return tuple(None if cycle is None else (cycle - self.enable_cycle) * PERIOD_PS / 1e3
                     for cycle in (locked_at, settled_at))

    def lock_time_ns(self):
        """Enable to the later of locked and the phase error staying under 10 ps, or None."""
        locked, settled = self.lock_events_ns()
        return None if locked is None or settled is None else max(locked, settled)

    def check_calibration(self, check, expect_fail=False, search=True):
        """The RTL's counts against the rules' count of the model's frequency, and its choices against the rules.

        With search False the band search is not expected, as under the band override.
        """
        low, high = self.p.trim_window
        live = getattr(self.model, "live_codes", range(low, high + 1))
        vring = self.vring_mid
        if len(self.trim_counts) == rules.TRIM_CODES:
            expected = rules.count(self.p.tuning.frequency(rules.TRIM_BAND, vring), rules.TRIM_CYCLES)
            for code, value in sorted(self.trim_counts.items()):
                allowed = (expected, expected + 1) if code in live else (0,)
                check(f"trim count {code}", value in allowed, f"count {value}, expected {allowed}")
            plausible = (int(self.dut.plausible_low.value), int(self.dut.plausible_high.value))
            code, window = rules.trim_code([self.trim_counts[code] for code in range(rules.TRIM_CODES)], plausible)
            if code is None:
                check("trim rule fails", self.history[-1]["cal_fail"], "rules find no code, cal_fail is low")
                return code, None
            chosen = next((row["trim_p"] for row in self.history if row["state"] >= SEARCH_STATE), None)
            check("trim code as the rules", chosen == code, f"rtl {chosen}, rules {code} of window {window}")
        else:
            check("trim sweep complete", False, f"{len(self.trim_counts)} codes counted")
            return None, None
        if not search:
            check("no band search", not self.visited, f"visited {self.visited}")
            return code, None

        if len(self.visited) < rules.BAND_BITS + 1:
            check("band search complete", False, f"visited {self.visited}")
            return code, None
        for band, value in self.visited:
            expected = rules.count(max(self.p.tuning.frequency(band, vring), 0.0), rules.BAND_CYCLES)
            check(f"band count {band}", value in (expected, expected + 1), f"count {value}, expected {expected}")
        order = iter(self.visited)
        band, final, failed, visited = rules.band_search(lambda trial: next(order)[1])
        check("band visits as the rules", visited == self.visited, f"rtl {self.visited}, rules {visited}")
        # the search's outcome, before a watchdog can act
        last = next((row for row in self.history[self.enable_cycle:] if row["state"] in (CLOSE_STATE, FAIL_STATE)),
                    self.history[-1])
        check("cal_fail as the rules", bool(last["cal_fail"]) == failed, f"rtl {last['cal_fail']}, rules {failed}")
        if not failed:
            check("band as the rules", last["band"] == band, f"rtl {last['band']}, rules {band}")
        check("cal_fail as the case", failed == expect_fail, f"rules {failed}, case expects {expect_fail}")
        return code, band


class Record:
    def __init__(self, div_edges, high_ps=DIV_HIGH_PS):
        self.div_edges, self.phase_error_s, self.phase_bad = div_edges, 0.0, False
        self.high_ps = high_ps


class NeverDivides:
    """The model with every trim code dead. Its trim window cannot be empty, so each code is replaced by one
    outside a window of code 15 alone."""

    live_codes = ()

    def __init__(self, parameters, vctrl=START_VCTRL, phase_s=START_PHASE):
        self.model = model.EdgeModel(dataclasses.replace(parameters, trim_window=(15, 15)), 8, vctrl, phase_s=phase_s)

    def reference_cycle(self, band, trim_p, en_cp, preset, **codes):
        return self.model.reference_cycle(band, 0, en_cp, preset, **codes)


class CountingPlant:
    """Divided-clock edges spread evenly, so each count window of the trim and the search holds exactly the
    count given for its code or band. The spread starts again with each code and each band count, so a window
    of n cycles after its settling cycles holds exactly n times the rate."""

    def __init__(self, dut, trim_counts, band_counts):
        self.dut, self.trim_counts, self.band_counts = dut, trim_counts, band_counts
        self.total, self.emitted = 0.0, 0

    def reference_cycle(self, band, trim_p, en_cp, preset, **codes):
        state = int(self.dut.state.value)
        if state in (TRIM_STATE, SEARCH_STATE) and int(self.dut.timer.value) == 0:
            self.total, self.emitted = 0.0, 0
        if state == TRIM_STATE:
            rate = self.trim_counts[trim_p] / rules.TRIM_CYCLES
        else:
            rate = self.band_counts[band] / rules.BAND_CYCLES
        self.total += rate
        edges = int(self.total + 1e-9) - self.emitted
        self.emitted += edges
        # inside the half period before the reference edge, while the codes are those read
        period = 1 / rules.F_REF
        return Record(tuple(period * (-0.45 + 0.4 * i / edges) for i in range(edges)))


class HeldTap:
    """A stopped ring: the divider chain runs on its own oscillation, so div_clk keeps the rate (Hz) of the
    trim code in `rates` whatever the band, while the bias is on. phase_bad stays clear, which is the flag
    most in favour of a false lock. With `ring` the ring runs as that plant until the trim ends, and stops
    from the band search on."""

    def __init__(self, dut, rates, ring=None):
        self.dut, self.rates, self.ring = dut, rates, ring
        self.period = 1 / rules.F_REF
        self.next_edge, self.calls = 0.0, 0

    def reference_cycle(self, band, trim_p, en_cp, preset, **codes):
        centre, self.calls = self.calls * self.period, self.calls + 1
        if self.ring is not None and int(self.dut.state.value) < SEARCH_STATE:
            self.next_edge = centre + self.period / 2
            return self.ring.reference_cycle(band, trim_p, en_cp, preset, **codes)
        rate = self.rates[trim_p]
        if not codes.get("en_bias", True) or rate <= 0:
            self.next_edge = centre + self.period / 2
            return Record(())
        edges = []
        self.next_edge = max(self.next_edge, centre - self.period / 2)
        while self.next_edge < centre + self.period / 2:
            edges.append(self.next_edge - centre)
            self.next_edge += 1 / rate
        return Record(tuple(edges), high_ps=min(DIV_HIGH_PS, round(0.5e12 / rate)))


class StuckFlag:
    """The model with phase_bad held high while `stuck`, as a PFD whose flag never clears."""

    def __init__(self, plant, stuck=True):
        self.plant, self.stuck = plant, stuck

    def reference_cycle(self, *arguments, **codes):
        record = self.plant.reference_cycle(*arguments, **codes)
        return dataclasses.replace(record, phase_bad=True) if self.stuck else record


class FlagSchedule:
    """The model with phase_bad set in the listed cycles only, and clear in every other cycle."""

    def __init__(self, plant, flags=()):
        self.plant, self.flags, self.calls = plant, set(flags), 0

    def reference_cycle(self, *arguments, **codes):
        cycle, self.calls = self.calls, self.calls + 1
        record = self.plant.reference_cycle(*arguments, **codes)
        return dataclasses.replace(record, phase_bad=cycle in self.flags)


def logic_loop():
    """The loop that the logic cases run on, typed for them and shifted by each case; it is no corner."""
    return load(Path(__file__).resolve().parents[1] / "cases" / "logic_loop.json")


SEQUENCE = 900
SETTLED = 300


def ended(row):
    return row["locked"] or row["cal_fail"]


async def calibrate_and_lock(dut, check, parameters, expect_fail=False, plant=None, settled=SETTLED):
    """Reset, enable, and the calibration to LOCK or FAIL, checked against the rules; then the loop held or open."""
    loop = ClosedLoop(dut, parameters, plant=plant)
    await loop.start()
    await loop.enable()
    await loop.run(SEQUENCE, until=ended)
    loop.check_calibration(check, expect_fail=expect_fail)
    loop.check_enables(check)
    if expect_fail:
        await loop.run(settled)
        check_open(loop, check)
    else:
        check("locked", loop.history[-1]["locked"], f"state {loop.history[-1]['state']} after {loop.cycle} cycles")
        await loop.run(settled)
        check_held(loop, check, settled)
    return loop


def check_open(loop, check):
    after = loop.history[loop.enable_cycle + 1:]
    last = loop.history[-1]
    check("cal_fail set", last["cal_fail"] and last["state"] == FAIL_STATE, f"state {last['state']}")
    check("pump off", not last["en_cp"])
    check("never locked", not any(row["locked"] for row in after))
    check("preset holds vctrl", last["preset"])


def check_held(loop, check, settled=SETTLED):
    """Locked through the tail, the phase error under 10 ps over its last third, and the lock time."""
    tail = loop.history[-settled:]
    check("stays locked", all(row["locked"] for row in tail))
    check("no loss of lock", not any(row["lost"] for row in loop.history))
    check("no cal_fail", not any(row["cal_fail"] for row in loop.history[loop.enable_cycle:]))
    worst = max((abs(row["error"]) if row["error"] is not None else float("inf")) for row in tail[-settled // 3:])
    check("phase error settled", worst < ERROR_LIMIT, f"{worst * 1e12:.2f} ps")
    lock_time = loop.lock_time_ns()
    check("lock time", lock_time is not None and lock_time <= 2000, f"{lock_time} ns")
    return lock_time

import math
from pathlib import Path

import numpy as np
import pytest

from benches import loop
from pamring import model

CASES = Path(__file__).parent / "cases"
T_REF = 2.5e-9


def clock(edges, stop=30e-9, step=1e-12, width=1.2e-9):
    time = np.arange(0.0, stop, step)
    wave = np.zeros_like(time)
    for edge in edges:
        wave[(time >= edge) & (time < edge + width)] = 0.7
    return time, wave


def test_phase_series_signs_and_start():
    ref = 1.0e-9 + T_REF * np.arange(10)
    lag = np.array([40e-12, 30e-12, -20e-12] + [0.0] * 7)
    time, ref_wave = clock(ref)
    _, div_wave = clock(ref + lag)
    used, errors, div = loop.phase_series(time, ref_wave, div_wave, 0.35, ref[0] + T_REF / 2)
    # the first reference edge lies before the pump turns on and is left out
    assert used[0] == pytest.approx(ref[1], abs=1e-12)
    assert errors[:2] == pytest.approx([30e-12, -20e-12], abs=1.5e-12)
    assert div.size == 10


def test_phase_series_refuses_a_missing_clock():
    time, ref_wave = clock(1e-9 + T_REF * np.arange(10))
    with pytest.raises(ValueError):
        loop.phase_series(time, ref_wave, np.zeros_like(time), 0.35, 0.0)


def test_closing_puts_the_reference_a_step_after_a_coming_div_clk_edge():
    div = 3e-9 + T_REF * np.arange(6)
    delay, pump_on, commands = loop.closing_times(div, np.full(4, T_REF), div[-1] + 0.2e-9, 16e-12, 0.7)
    # the reference's 50% point at the PFD lies PHASE_STEP after the next edge, 10 ps into its 20 ps rise
    assert delay + 10e-12 + 16e-12 == pytest.approx(div[-1] + T_REF + 100e-12)
    assert pump_on == pytest.approx(delay + 2.5 * T_REF)
    assert f"{delay:.6e}" in commands[0] and "@vref[pulse]" in commands[0]
    assert f"{pump_on:.6e} 0 {pump_on + 20e-12:.6e} 0.7" in commands[1] and "@ven_cp[pwl]" in commands[1]


def test_closing_skips_an_edge_too_close_to_the_pause():
    div = 3e-9 + T_REF * np.arange(6)
    delay, _, _ = loop.closing_times(div, np.full(4, T_REF), div[-1] + T_REF - 0.05e-9, 16e-12, 0.7)
    assert delay + 26e-12 == pytest.approx(div[-1] + 2 * T_REF + 100e-12)


class Paused:
    """A paused run whose div_clk edges come at given times."""

    def __init__(self, edges):
        self.edges, self.stops = np.asarray(edges), []

    def run_to(self, stop, file, names):
        self.stops.append(stop)
        time, wave = clock(self.edges[self.edges < stop - 1.3e-9], stop=stop)
        return {"time": time, "v(div_clk)": wave}


class Half:
    half = 0.35


def drifting(first=5e-12, shrink=0.5, count=30):
    """div_clk edges whose period falls from T_REF + first by `shrink` each cycle."""
    periods = T_REF + first * shrink ** np.arange(count)
    return 0.5e-9 + np.concatenate(([0.0], np.cumsum(periods)))


def test_pump_stays_off_until_the_period_settles():
    run = Paused(drifting())
    div, periods, drift = loop.pump_off(Half(), run, T_REF)
    steps = np.abs(np.diff(np.diff(div)))
    assert np.all(steps[-4:] < 0.2e-12) and steps[-5] >= 0.2e-12
    assert periods == pytest.approx(np.diff(div)[-4:]) and -0.2e-12 < drift < 0
    assert run.stops[0] == pytest.approx(4 * T_REF) and np.allclose(np.diff(run.stops), 2 * T_REF)


def test_pump_off_fails_on_a_period_that_keeps_moving():
    with pytest.raises(loop.SimulationError, match="still moves"):
        growing = 0.5e-9 + np.concatenate(([0.0], np.cumsum(T_REF + 0.5e-12 * np.arange(60))))
        loop.pump_off(Half(), Paused(growing), T_REF)


def window_clock(stop=30e-9, step=1e-12):
    return np.arange(0.0, stop, step)


def test_settled_window_is_the_last_cycles():
    used = 1e-9 + T_REF * np.arange(40)
    assert loop.settled_window(used, 32) == pytest.approx((used[7], used[39]))
    assert loop.settled_window(used, 1) == pytest.approx((used[38], used[39]))
    assert loop.settled_window(used) == pytest.approx((used[-loop.SETTLED_CYCLES - 1], used[-1]))


@pytest.mark.parametrize("used, cycles", [
    (T_REF * np.arange(32), 32),
    (T_REF * np.arange(40), 0),
    (T_REF * np.arange(40), True),
    (T_REF * np.arange(40), 2.0),
    (T_REF * np.arange(40)[::-1], 8),
    (np.append(T_REF * np.arange(40), np.nan), 8),
    ([], 1),
])
def test_settled_window_refuses_bad_input(used, cycles):
    with pytest.raises(ValueError):
        loop.settled_window(used, cycles)


def test_settled_cycle_known_answers():
    errors = np.array([-100, 32, 20, -5, 1.5, 0.5, -2.5, 1.0, 0.2, -0.1]) * 1e-12
    # the last |error| of 2 ps or more is cycle 7, so the error stays settled after it
    assert loop.settled_cycle(errors) == 7
    assert loop.settled_cycle(-errors) == 7
    assert loop.settled_cycle(errors, 6e-12) == 3
    assert loop.settled_cycle(errors, 200e-12) == 0
    assert loop.settled_cycle(np.append(errors, 3e-12)) is None


@pytest.mark.parametrize("errors", [[], [1e-12, np.nan], [[1e-12, 2e-12]], ["a"]])
def test_settled_cycle_refuses_bad_input(errors):
    with pytest.raises(ValueError):
        loop.settled_cycle(errors)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_overshoot_is_the_largest_error_past_zero(sign):
    errors = sign * np.array([-100, -40, 12, 31, 26, -3, 1]) * 1e-12
    assert loop.overshoot(errors) == (pytest.approx(31e-12), 4)
    assert loop.overshoot(errors[::-1][:4]) == (pytest.approx(3e-12), 2)
    assert loop.overshoot(sign * np.array([-100, -40, -2]) * 1e-12) == (0.0, 0)


@pytest.mark.parametrize("errors", [[], [0.0, 1e-12], [-1e-12, np.nan], [[1e-12]]])
def test_overshoot_refuses_bad_input(errors):
    with pytest.raises(ValueError):
        loop.overshoot(errors)


@pytest.mark.parametrize("first, second", [(0.05, 0.2), (0.2, 0.05)])
def test_level_max_picks_the_highest_pulse_in_the_window(first, second):
    time = window_clock()
    wave = np.zeros_like(time)
    wave[(time > 5e-9) & (time < 5.1e-9)] = first
    wave[(time > 15e-9) & (time < 15.1e-9)] = second
    assert loop.level_max(time, wave, 1e-9, 29e-9) == pytest.approx(0.2)
    assert loop.level_max(time, wave, 10e-9, 29e-9) == pytest.approx(second)
    assert loop.level_max(time, wave, 1e-9, 10e-9) == pytest.approx(first)


def test_level_max_refuses_bad_input():
    time = window_clock()
    wave = np.zeros_like(time)
    with pytest.raises(ValueError):
        loop.level_max(time, wave[:-1], 1e-9, 2e-9)
    with pytest.raises(ValueError):
        loop.level_max(time, np.where(time > 5e-9, np.nan, 0.0), 1e-9, 29e-9)
    with pytest.raises(ValueError):
        loop.level_max(time, wave, 40e-9, 50e-9)


def flag_waves(highs, stop=30e-9):
    """phase_bad high over each (start, end) of highs, with reference edges every T_REF from 1 ns."""
    time = window_clock(stop)
    wave = np.zeros_like(time)
    for start, end in highs:
        wave[(time >= start) & (time < end)] = 0.7
    ref = 1e-9 + T_REF * np.arange(11)
    return time, wave, ref


def test_flagged_cycles_sample_at_the_next_reference_edge():
    # high across ref[3] flags the cycle that starts at ref[2], the second of used = ref[1:]
    time, wave, ref = flag_waves([(ref_edge - 0.3e-9, ref_edge + 0.3e-9) for ref_edge in (1e-9 + 3 * T_REF,)])
    assert loop.flagged_cycles(time, wave, ref, ref[1:], 0.35) == [2]

    # two flagged cycles in either order of their length, and a pulse that ends before the edge is not seen
    highs = [(1e-9 + 4 * T_REF - 1e-9, 1e-9 + 4 * T_REF + 0.1e-9), (1e-9 + 7 * T_REF - 0.1e-9, 1e-9 + 7 * T_REF + 1e-9),
             (1e-9 + 9 * T_REF - 0.5e-9, 1e-9 + 9 * T_REF - 0.1e-9)]
    time, wave, ref = flag_waves(highs)
    assert loop.flagged_cycles(time, wave, ref, ref[1:], 0.35) == [3, 6]
    assert loop.flagged_cycles(time, wave, ref, ref[2:], 0.35) == [2, 5]


def test_flagged_cycles_leave_the_last_cycle_unjudged():
    time, wave, ref = flag_waves([(0.0, 30e-9)])
    assert loop.flagged_cycles(time, wave, ref, ref[1:], 0.35) == list(range(1, 10))


def test_flagged_cycles_refuse_bad_input():
    time, wave, ref = flag_waves([])
    with pytest.raises(ValueError):
        loop.flagged_cycles(time, wave[:-1], ref, ref[1:], 0.35)
    with pytest.raises(ValueError):
        loop.flagged_cycles(time, np.full_like(time, np.nan), ref, ref[1:], 0.35)
    with pytest.raises(ValueError):
        loop.flagged_cycles(time, wave, [], [], 0.35)


def test_model_flags_follow_the_pfd_window():
    # band 8 of the case runs at 6.4 GHz at 0.4174 V, so the step settles from a locked start
    p = model.Parameters.from_json(CASES / "model_params.json")
    errors = model.step_response(p, 8, 0.4174, loop.PHASE_STEP, 40)
    flagged = loop.model_flags(p, 8, 0.4174, loop.PHASE_STEP, 40)
    # dn is still high a window after the early div_clk edge while |error| exceeds window less overlap (28 ps)
    assert flagged == [1, 2, 3, 4, 5, 6, 7]
    assert abs(errors[6]) > p.window_s - p.pfd_overlap_s > abs(errors[7])
    assert loop.model_flags(p, 8, 0.4174, 10e-12, 40) == []
    with pytest.raises(ValueError):
        loop.model_flags(p, 8, 0.4174, math.nan, 40)


def test_settled_enough_needs_the_window_and_the_last_cycles():
    errors = np.full(40, 3e-12)
    assert loop.settled_enough(errors)
    assert not loop.settled_enough(errors[:31])
    assert loop.settled_enough(-errors)

    # one cycle of the window at the row's 10 ps, early or late in it
    for index in (-32, -9):
        late = errors.copy()
        late[index] = 10e-12
        assert not loop.settled_enough(late)
        late[index] = -9.9e-12
        assert loop.settled_enough(late)
    assert loop.settled_enough(np.append(np.full(8, 50e-12), errors[:32]))

    # the last eight within 5 ps
    last = errors.copy()
    last[-8] = 5e-12
    assert loop.settled_enough(last)
    last[-8] = -5.1e-12
    assert not loop.settled_enough(last)


@pytest.mark.parametrize("errors", [[], [np.nan] * 40, [[1e-12] * 40]])
def test_settled_enough_refuses_bad_input(errors):
    with pytest.raises(ValueError):
        loop.settled_enough(np.array(errors, dtype=float))


def test_settled_enough_refuses_crossed_bounds():
    with pytest.raises(ValueError):
        loop.settled_enough(np.zeros(40), last=40, window=32)
    with pytest.raises(ValueError):
        loop.settled_enough(np.zeros(40), bound=5e-12, last_bound=10e-12)


# the PFD's held state

def raw(up, dn, stop=0.4e-9):
    names = ["time", "v(up)", "v(dn)", "v(xpfd.ref_x)"]
    head = ["Title: * PFD held with dn set", "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(names)}",
            "No. Points: 1", "Variables:"]
    head += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    return "\n".join(head + ["Values:", f" 0\t{stop:.6e}", f"\t{up}", f"\t{dn}", "\t0.7", ""])


class PfdCorner:
    vdd = 0.7

    def __init__(self, folder):
        self.folder = folder

    def deck(self, title, body):
        return body


def pfd_bench(tmp_path, monkeypatch, text):
    class Written:
        def __init__(self, folder, name, deck, stop):
            self.folder, self.name, self.stop, self.log = folder, name, stop, folder / f"{name}.log"
            (folder / f"{name}.raw").write_text(text)

    monkeypatch.setattr(loop, "Run", Written)
    return loop.Bench(PfdCorner(tmp_path))


def test_pfd_state_keeps_dn_set_and_up_clear(tmp_path, monkeypatch):
    state = pfd_bench(tmp_path, monkeypatch, raw(0.0, 0.7)).pfd_state(True)
    assert state == {"up": 0.0, "dn": 0.7, "xpfd.ref_x": 0.7}
    assert not (tmp_path / "pfd_state.raw").exists()


@pytest.mark.parametrize("text", [raw(0.7, 0.0), raw(0.0, 0.0), raw(0.0, 0.7, stop=0.2e-9), raw(0.0, 0.7)[:-20]])
def test_pfd_state_fails_on_a_wrong_or_short_run(tmp_path, monkeypatch, text):
    with pytest.raises(loop.SimulationError):
        pfd_bench(tmp_path, monkeypatch, text).pfd_state(True)

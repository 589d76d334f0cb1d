import math
import tomllib
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from benches import coremc
from pamring import mismatch, model
from pamring.spice import SimulationError
from tests.test_model import design

CONFIG = Path(__file__).resolve().parent.parent / "signoff/pll.toml"


def test_reference_time_is_late_by_the_delay():
    point = {"buffer_delay": 16e-12}
    assert coremc.reference_time(point, 0.0) == pytest.approx(coremc.FIRST_EDGE - 16e-12 - 10e-12)
    assert coremc.reference_time(point, 14e-12) - coremc.reference_time(point, 0.0) == pytest.approx(14e-12)
    assert coremc.reference_time(point, -6e-12) - coremc.reference_time(point, 0.0) == pytest.approx(-6e-12)


def test_worst_spur_in_either_order():
    assert mismatch.worst_seed({1: -61.0, 2: -48.5, 3: -55.0}, highest=True) == (2, -48.5)
    assert mismatch.worst_seed({3: -55.0, 2: -48.5, 1: -61.0}, highest=True) == (2, -48.5)
    with pytest.raises(ValueError):
        mismatch.worst_seed({}, highest=True)


def rows():
    return {row["name"]: row for row in tomllib.loads(CONFIG.read_text())["spec"]}


def test_mismatch_spur_row_is_typical_only():
    found = [row for row in rows().values() if row["figure"] == "coremc.mismatch_spur_dbc"]
    assert [row.get("corners") for row in found] == [["tt"]]


def test_core_rows_name_tt_and_ff_only():
    corners = {row.get("corners") and tuple(row["corners"]) for row in rows().values()
               if row["figure"].startswith("coremc.")}
    assert corners <= {("tt",), ("tt", "ff")}
    offset = [row for row in rows().values() if row["figure"] == "coremc.offset_share_high_pct"]
    assert [row["corners"] for row in offset] == [["tt", "ff"]] and offset[0]["max"] == 100


class FakeRun:
    cpu_seconds = 1.0


def fake_fit(vctrl=0.43, vring=0.43, gain=16e9):
    tuning = SimpleNamespace(gain=lambda band, volts: gain)
    parameters = SimpleNamespace(tuning=tuning, ldo_gain=1.0)
    return SimpleNamespace(parameters=parameters, band=8, lock={"vctrl": vctrl, "vring": vring})


@pytest.mark.parametrize("offset", [4e-3, -4e-3])
def test_deck_lock_finds_the_deck_voltage_in_either_direction(monkeypatch, offset):
    # the deck runs at F_OUT at 0.43 V less offset, with a gain of 12 GHz/V against the fit's 16
    def free(bench, result, point, vctrl, name):
        return coremc.F_OUT + 12e9 * (vctrl - (0.43 - offset)), FakeRun()

    monkeypatch.setattr(coremc, "free_frequency", free)
    vctrl, tried, seconds = coremc.deck_lock(None, fake_fit(), {})
    assert vctrl == pytest.approx(0.43 - offset, abs=coremc.FREQUENCY_TOLERANCE / 12e9)
    assert tried[0][0] == 0.43 and len(tried) == seconds <= coremc.LOCK_RUNS


def test_deck_lock_fails_when_the_deck_does_not_tune(monkeypatch):
    monkeypatch.setattr(coremc, "free_frequency", lambda *args: (coremc.F_OUT + 50e6, FakeRun()))
    with pytest.raises(SimulationError):
        coremc.deck_lock(None, fake_fit(), {})


# seed start

def test_seed_vctrl_gives_the_nominal_ring_supply():
    nominal = SimpleNamespace(ldo_gain=1.02, ldo_offset=-0.004)
    vctrl = coremc.seed_vctrl(0.43, nominal, 1.01, 0.003)
    assert 1.01 * vctrl + 0.003 == pytest.approx(1.02 * 0.43 - 0.004, abs=1e-12)
    # a regulator 5 mV high starts its seed 5 mV / gain low
    assert coremc.seed_vctrl(0.43, nominal, 1.02, -0.004 + 5e-3) == pytest.approx(0.43 - 5e-3 / 1.02, abs=1e-12)


# static phase offset

def pfd_waves(balance, overlap=30e-12, offsets=(0.0, 0.0, 5e-12, -5e-12, 10e-12, -10e-12, 20e-12, -20e-12),
              icp_up=20e-6, icp_dn=21e-6):
    """Up and dn pulses of a PFD whose up path resets `balance` early, div late by each offset, and the pump's
    current out of vctrl."""
    step, gap, vdd = 0.1e-12, 450e-12, 0.7
    begins = np.arange(len(offsets) + 1) * gap + 50e-12
    time = np.arange(0.0, begins[-1] + gap, step)
    up, dn = np.zeros_like(time), np.zeros_like(time)
    for begin, offset in zip(begins, offsets):
        ref, div = begin + 100e-12, begin + 100e-12 + offset
        reset = max(ref, div) + overlap
        up[(time >= ref) & (time < reset - balance)] = vdd
        dn[(time >= div) & (time < reset)] = vdd
    current = (icp_up * up - icp_dn * dn) / vdd
    detector = {"waves": {"time": time, "v(up)": up, "v(dn)": dn, "i(vhold)": current}, "overlap": overlap,
                "flag_window": 100e-12,
                "cycles": {"begins": begins, "offsets": np.array(offsets)}}
    return SimpleNamespace(vdd=vdd), detector


@pytest.mark.parametrize("balance", [3e-12, -2e-12, 0.0])
def test_pfd_balance_of_known_pulses(balance):
    # up ends `balance` early, so its pulse equals dn's with div that much early
    corner, detector = pfd_waves(balance)
    assert coremc.pfd_balance(corner, detector) == pytest.approx(balance, abs=0.1e-12)


def test_balance_offset_of_known_widths_and_refusals():
    offsets = np.array([-10e-12, -5e-12, 0.0, 5e-12, 10e-12])
    dn = 30e-12 + np.maximum(-offsets, 0)
    up = 30e-12 + np.maximum(offsets, 0) - 4e-12
    assert mismatch.balance_offset(offsets, up, dn) == pytest.approx(4e-12, abs=1e-18)
    assert mismatch.balance_offset(offsets[::-1], up[::-1], dn[::-1]) == pytest.approx(4e-12, abs=1e-18)
    with pytest.raises(ValueError):
        mismatch.balance_offset(offsets, up - 20e-12, dn)
    with pytest.raises(ValueError):
        mismatch.balance_offset(offsets, dn, up + 30e-12)
    with pytest.raises(ValueError):
        mismatch.balance_offset(offsets, up, dn[:-1])
    with pytest.raises(ValueError):
        mismatch.balance_offset(offsets, np.where(offsets == 0, np.nan, up), dn)


@pytest.mark.parametrize("up, down", [(21e-6, 22.05e-6), (22.05e-6, 21e-6)])
def test_charge_offset_matches_the_edge_model(up, down):
    # a 5% stronger dn pump leaves the feedback 1.5 ps late
    expected = 30e-12 * (down / up - 1) if down > up else 30e-12 * (1 - up / down)
    offset = mismatch.charge_offset(up, down, 30e-12)
    assert offset == pytest.approx(expected, rel=1e-12)
    assert math.copysign(1, offset) == math.copysign(1, down - up)
    settled = model.step_response(design(icp_up=up, icp_dn=down, pfd_overlap_s=30e-12), 8, 0.42, 0.0, 600)[-1]
    assert offset == pytest.approx(settled, abs=0.01e-12)
    assert abs(2 * offset - settled) > 1e-12 and abs(-offset - settled) > 1e-12


def test_charge_offset_refuses_bad_input():
    for values in ((0.0, 20e-6, 30e-12), (20e-6, -1e-6, 30e-12), (20e-6, 20e-6, 0.0), (math.nan, 20e-6, 30e-12)):
        with pytest.raises(ValueError):
            mismatch.charge_offset(*values)


def test_static_offset_adds_balance_and_charge():
    corner, detector = pfd_waves(3e-12)
    values = coremc.static_offset(corner, detector, 20e-6, 21e-6)
    charge = 30e-12 * (21 / 20 - 1)
    assert values["pfd_balance_ps"] == pytest.approx(3.0, abs=0.1)
    assert values["charge_offset_ps"] == pytest.approx(charge * 1e12, rel=1e-9)
    assert values["static_offset_ps"] == pytest.approx(3.0 + charge * 1e12, abs=0.1)
    # the pump's charge per cycle is zero where 20 uA * (e + 27 ps) = 21 uA * 30 ps
    assert values["pump_zero_ps"] == pytest.approx(21 * 30 / 20 - 27, abs=0.2)
    assert values["offset_share_pct"] == pytest.approx(100 * 4.5e-12 / 50e-12, abs=0.5)


def test_static_offset_share_takes_the_larger_size():
    # up strong and resetting early: the DC figure is 3 - 1.43 ps, the pump's charge gives a lead of 1.3 ps
    corner, detector = pfd_waves(3e-12, icp_up=21e-6, icp_dn=20e-6)
    values = coremc.static_offset(corner, detector, 21e-6, 20e-6)
    assert values["static_offset_ps"] == pytest.approx(3.0 + 30 * (1 - 21 / 20), abs=0.1)
    assert values["pump_zero_ps"] == pytest.approx(20 * 30 / 21 - 27, abs=0.2)
    share = 100 * max(abs(values["static_offset_ps"]), abs(values["pump_zero_ps"])) / 50
    assert values["offset_share_pct"] == pytest.approx(share, rel=1e-9)
    # up resetting late: both figures lead, the pump's charge (21 uA * 32 ps = 20 uA * (30 ps - e)) the more
    late = coremc.static_offset(*pfd_waves(-2e-12, icp_up=21e-6, icp_dn=20e-6), 21e-6, 20e-6)
    assert late["static_offset_ps"] == pytest.approx(-2 + 30 * (1 - 21 / 20), abs=0.1)
    assert late["pump_zero_ps"] == pytest.approx(30 - 21 * 32 / 20, abs=0.2)
    assert late["offset_share_pct"] == pytest.approx(100 * abs(late["pump_zero_ps"]) / 50, rel=1e-9)


def test_pump_zero_refuses_a_pump_that_does_not_follow_the_offset():
    corner, detector = pfd_waves(0.0)
    detector["waves"]["i(vhold)"] = -detector["waves"]["i(vhold)"]
    with pytest.raises(ValueError):
        coremc.pump_zero(detector)


# seed results

def seed_result(seed, **figures):
    values = {name: 1.0 + seed for name in coremc.OFFSET_FIGURES} | figures
    return {"seed": seed, "crash": False, "miss": None, "figures": values, "cpu": {"pfd": 10.0}}


def test_collect_reads_every_seed():
    table = coremc.collect([seed_result(seed) for seed in mismatch.SEEDS], mismatch.SEEDS, coremc.OFFSET_FIGURES)
    assert table["static_offset_ps"] == {seed: 1.0 + seed for seed in mismatch.SEEDS}


def test_collect_fails_a_missing_seed():
    with pytest.raises(ValueError):
        coremc.collect([seed_result(seed) for seed in mismatch.SEEDS[:-1]], mismatch.SEEDS, coremc.OFFSET_FIGURES)
    with pytest.raises(ValueError):
        coremc.collect([seed_result(seed) for seed in mismatch.SEEDS[:-1]] + [seed_result(1)], mismatch.SEEDS,
                       coremc.OFFSET_FIGURES)


def test_collect_fails_a_crashed_worker():
    results = [seed_result(seed) for seed in mismatch.SEEDS]
    results[3] = {"seed": 4, "crash": True, "miss": "worker failed (BrokenProcessPool())", "figures": {}, "cpu": {}}
    with pytest.raises(ValueError, match="seed 4"):
        coremc.collect(results, mismatch.SEEDS, coremc.OFFSET_FIGURES)


@pytest.mark.parametrize("value", [math.nan, math.inf, "12.5", None, True])
def test_collect_fails_a_garbled_value(value):
    results = [seed_result(seed) for seed in mismatch.SEEDS]
    results[5] = seed_result(6, offset_share_pct=value)
    with pytest.raises(ValueError, match="seed 6"):
        coremc.collect(results, mismatch.SEEDS, coremc.OFFSET_FIGURES)


def failing_job(seed):
    if seed == 3:
        raise RuntimeError("worker down")
    return seed_result(seed)


def test_a_worker_that_raises_fails_the_bench(monkeypatch):
    monkeypatch.setattr(coremc, "WORKERS", 2)
    results = coremc.pooled(failing_job, (1, 2, 3))
    assert [result["crash"] for result in results] == [False, False, True]
    with pytest.raises(ValueError, match="seed 3"):
        coremc.collect(results, (1, 2, 3), coremc.OFFSET_FIGURES)


def test_spread_figures_take_the_worse_of_seed_and_bound():
    values = {1: 20.0, 2: 22.0, 3: 18.0, 4: 21.0}
    k = mismatch.tolerance_factor(4, mismatch.PROPORTION, mismatch.CONFIDENCE)
    sigma = float(np.std(list(values.values()), ddof=1))
    figures = coremc.spread_figures("bandwidth", values, "_mhz")
    assert (figures["bandwidth_min_seed"], figures["bandwidth_max_seed"]) == (3, 2)
    assert figures["bandwidth_mean_low_mhz"] == pytest.approx(20.25 - k * sigma)
    assert figures["bandwidth_low_mhz"] == pytest.approx(min(18.0, 20.25 - k * sigma))
    assert figures["bandwidth_high_mhz"] == pytest.approx(max(22.0, 20.25 + k * sigma))


def test_cpu_parts_add_over_seeds():
    parts = coremc.cpu_parts([seed_result(1), seed_result(2), {"seed": 3, "cpu": {"pfd": 1.5, "pump": 2.0}}])
    assert parts == {"pfd_cpu_s": 21.5, "pump_cpu_s": 2.0}


# lock search

def fake_oscillator(lock, gain, curve=0.0):
    runs = []

    def oscillator(vctrl):
        runs.append(vctrl)
        return {"vctrl": vctrl, "f": coremc.F_OUT + gain * (vctrl - lock) + curve * (vctrl - lock) ** 2}
    return oscillator, runs


@pytest.mark.parametrize("lock, gain, curve", [(0.45, 15e9, 0.0), (0.39, 15e9, 40e9), (0.44, 11e9, -60e9)])
def test_seed_lock_reaches_the_tolerance(lock, gain, curve):
    oscillator, runs = fake_oscillator(lock, gain, curve)
    point = coremc.seed_lock(oscillator, 0.42, 16e9)
    assert point["vctrl"] == pytest.approx(lock, abs=coremc.calibrate.TOLERANCE)
    assert runs[0] == 0.42 and len(runs) <= 4


def test_seed_lock_fails_when_the_ring_does_not_tune():
    oscillator, _ = fake_oscillator(0.45, 0.0)
    with pytest.raises(SimulationError):
        coremc.seed_lock(lambda vctrl: oscillator(vctrl) | {"f": coremc.F_OUT - 100e6}, 0.42, 16e9)
    oscillator, _ = fake_oscillator(0.45, -15e9)
    with pytest.raises(SimulationError):
        coremc.seed_lock(oscillator, 0.42, 16e9)


def test_spread_figures_in_the_other_order():
    values = {4: 21.0, 3: 18.0, 2: 22.0, 1: 20.0}
    figures = coremc.spread_figures("bandwidth", values, "_mhz")
    assert (figures["bandwidth_min_seed"], figures["bandwidth_max_seed"]) == (3, 2)
    assert (figures["bandwidth_min_mhz"], figures["bandwidth_max_mhz"]) == (18.0, 22.0)


@pytest.mark.parametrize("corner_name, part", [("tt", "typical"), ("ff", "fast")])
def test_the_bench_fails_when_a_seed_fails(monkeypatch, capsys, corner_name, part):
    def refuse(*args):
        raise ValueError("the runs of seed 4 (worker failed) failed")

    monkeypatch.setattr(coremc, "Corner", lambda: SimpleNamespace(name=corner_name))
    monkeypatch.setattr(coremc, "Bench", lambda corner: SimpleNamespace(close=lambda: None))
    monkeypatch.setattr(coremc.model_bench, "fit", lambda corner, bench, noise: SimpleNamespace(figures={}))
    monkeypatch.setattr(coremc.model_bench, "lock_point",
                        lambda corner, bench: (None, 8, (0, 15), [], 4, 0.43, [], {"vctrl": 0.44}))
    monkeypatch.setattr(coremc, part, refuse)
    assert coremc.main() == 1
    captured = capsys.readouterr()
    assert "coremc bench failed: the runs of seed 4" in captured.err
    assert "offset_share_high_pct" not in captured.out and "mismatch_spur_dbc" not in captured.out


def test_seed_and_nominal_searches_read_the_same_gain(monkeypatch):
    # a tuning with a cubic part, on which a quadratic through the regula falsi's runs over the window reads
    # the gain at the lock 5% low, and one through a seed's runs a few mV apart reads it almost exactly
    def tuning(vring):
        offset = vring - 0.44
        return coremc.F_OUT + 15.4e9 * offset - 33e9 * offset ** 2 - 900e9 * offset ** 3

    def slope(vring):
        offset = vring - 0.44
        return 15.4e9 - 66e9 * offset - 2700e9 * offset ** 2

    def bench():
        calibration = coremc.Calibration(SimpleNamespace(vdd=0.7))
        monkeypatch.setattr(calibration, "free_run", lambda band, trim_p, vctrl, divided, slowest=None: {
            "f": tuning(0.98 * vctrl + 0.012), "vctrl": vctrl, "vring": 0.98 * vctrl + 0.012, "divides": True})
        return calibration

    gains = []
    for search in ("nominal", "seed"):
        calibration = bench()
        if search == "nominal":
            lock, _ = calibration.lock_voltage(8, 0.42, 8, divided=True)
        else:
            lock = coremc.seed_lock(lambda vctrl: calibration.oscillator(8, vctrl, 8), 0.42, 16e9)
        curve = calibration.lock_tuning(8, 8, lock)
        gain = model.Tuning([(8, vring, hertz) for vring, hertz in curve]).gain(8, lock["vring"])
        assert gain == pytest.approx(slope(lock["vring"]), rel=2e-3)
        gains.append(gain)
    assert gains[0] == pytest.approx(gains[1], rel=2e-3)


def test_seeds_start_from_the_nominal_running_state(monkeypatch):
    state = {"nets": {"vring": 0.44, "tap": 0.2}, "static": {"vring": 0.43}, "vctrl": 0.43, "run": object()}
    kept = coremc.running_state(SimpleNamespace(running=lambda: state))
    assert kept == {"nets": {"vring": 0.44, "tap": 0.2}, "static": {"vring": 0.43}, "vctrl": 0.43}
    seen = {}

    def blocks(bench, fit):
        seen["start"] = bench.start
        raise SimulationError("stop after the start")

    monkeypatch.setattr(coremc, "Corner", lambda: None)
    monkeypatch.setattr(coremc.mismatch, "Corner", lambda corner, cells, seed: SimpleNamespace(seed=seed))
    monkeypatch.setattr(coremc, "Bench", lambda corner: SimpleNamespace(start=None))
    monkeypatch.setattr(coremc, "seed_blocks", blocks)
    result = coremc.seed_run(3, {"running": kept, "fit": None})
    assert result["crash"] and seen["start"] == kept and seen["start"] is not kept

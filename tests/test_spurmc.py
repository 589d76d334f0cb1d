import tomllib
from types import SimpleNamespace
from pathlib import Path

import pytest

from benches import spurmc
from pamring.spice import SimulationError

CONFIG = Path(__file__).resolve().parent.parent / "signoff/pll.toml"


def test_reference_time_is_late_by_the_delay():
    point = {"buffer_delay": 16e-12}
    assert spurmc.reference_time(point, 0.0) == pytest.approx(spurmc.FIRST_EDGE - 16e-12 - 10e-12)
    assert spurmc.reference_time(point, 14e-12) - spurmc.reference_time(point, 0.0) == pytest.approx(14e-12)
    assert spurmc.reference_time(point, -6e-12) - spurmc.reference_time(point, 0.0) == pytest.approx(-6e-12)


def test_worst_spur_in_either_order():
    assert spurmc.worst_spur({1: -61.0, 2: -48.5, 3: -55.0}) == (2, -48.5)
    assert spurmc.worst_spur({3: -55.0, 2: -48.5, 1: -61.0}) == (2, -48.5)
    with pytest.raises(ValueError):
        spurmc.worst_spur({})


def test_mismatch_spur_row_is_typical_only():
    rows = [row for row in tomllib.loads(CONFIG.read_text())["spec"] if row["figure"] == "spurmc.mismatch_spur_dbc"]
    assert [row.get("corners") for row in rows] == [["tt"]]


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
        return spurmc.F_OUT + 12e9 * (vctrl - (0.43 - offset)), FakeRun()

    monkeypatch.setattr(spurmc, "free_frequency", free)
    vctrl, tried, seconds = spurmc.deck_lock(None, fake_fit(), {})
    assert vctrl == pytest.approx(0.43 - offset, abs=spurmc.FREQUENCY_TOLERANCE / 12e9)
    assert tried[0][0] == 0.43 and len(tried) == seconds <= spurmc.LOCK_RUNS


def test_deck_lock_fails_when_the_deck_does_not_tune(monkeypatch):
    monkeypatch.setattr(spurmc, "free_frequency", lambda *args: (spurmc.F_OUT + 50e6, FakeRun()))
    with pytest.raises(SimulationError):
        spurmc.deck_lock(None, fake_fit(), {})

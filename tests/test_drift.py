import math
from types import SimpleNamespace

import pytest

from benches import drift
from pamring.spice import SimulationError

HOT_STATE = {"nets": {"vring": 0.450, "tap": 0.216, "xring.ring2": 0.300, "xring.vband": 0.7, "xring.nband0": 0.7,
                      "xldo.amp": 0.310, "nbias": 0.400, "xdiv.i": 0.550},
             "static": {"vring": 0.440, "xldo.amp": 0.305, "nbias": 0.395, "vmid": 0.4428},
             "vctrl": 0.4428, "current": 1.2e-3, "run": object()}
COLD_STATIC = {"vring": 0.400, "xldo.amp": 0.285, "nbias": 0.410, "vmid": 0.4187}


def calibration(state=None, static=None, vctrl=0.4187):
    side = drift.Drift(SimpleNamespace(vdd=0.7, folder=None, temp=-40.0))
    side.start = state
    if static is not None:
        side.statics[round(vctrl, 6)] = dict(static)
    return side


def test_second_end_moves_the_first_ends_state_to_its_own_operating_point(monkeypatch):
    hot, cold = calibration(HOT_STATE), calibration(static=COLD_STATIC)
    monkeypatch.setattr(cold, "snapshot", lambda *arguments, **keywords: pytest.fail("a start of its own was run"))
    drift.shared_start(hot, cold)
    moved = cold.start_voltages(9, 0.4187)

    # static nets by the operating points' difference, the ring in proportion to vring
    assert moved["xldo.amp"] == pytest.approx(0.310 - 0.020)
    assert moved["nbias"] == pytest.approx(0.400 + 0.015)
    assert moved["vring"] == pytest.approx(0.450 - 0.040)
    scale = 0.410 / 0.450
    assert moved["tap"] == pytest.approx(0.216 * scale)
    assert moved["xring.ring2"] == pytest.approx(0.300 * scale)
    assert moved["xdiv.i"] == pytest.approx(0.550)

    # band 9 grounds the gates of bits 0 and 3
    assert [moved[f"xring.nband{bit}"] for bit in range(4)] == [0.0, 0.7, 0.7, 0.0]
    assert cold.running() is cold.start


def test_second_end_keeps_a_copy_without_the_run():
    hot, cold = calibration(dict(HOT_STATE, nets=dict(HOT_STATE["nets"]))), calibration()
    kept = drift.shared_start(hot, cold)
    hot.start["nets"]["vring"] = 0.5
    assert kept is cold.start and kept["nets"]["vring"] == 0.450
    assert set(kept) == {"nets", "static", "vctrl"} and kept["vctrl"] == 0.4428


@pytest.mark.parametrize("change", [
    {"static": {}}, {"nets": {"tap": 0.2}}, {"static": {"vmid": 0.44}}, {"vctrl": math.nan}, {"vctrl": None},
    {"nets": dict(HOT_STATE["nets"], tap=math.inf)}])
def test_a_garbled_running_state_fails(change):
    hot, cold = calibration(dict(HOT_STATE, **change)), calibration()
    with pytest.raises(SimulationError):
        drift.shared_start(hot, cold)
    assert cold.start is None


def test_a_missing_running_state_fails():
    hot, cold = calibration({"vctrl": 0.44}), calibration()
    with pytest.raises(SimulationError):
        drift.shared_start(hot, cold)


def test_only_the_cold_end_starts_from_the_hot_ends_state(monkeypatch, tmp_path):
    seen = []

    class Side:
        def __init__(self, corner):
            self.corner, self.start = corner.name, None

        def running(self):
            self.start = self.start or dict(HOT_STATE)
            return self.start

        def codes(self):
            seen.append((self.corner, self.start))
            if self.corner == "cold":
                raise SimulationError("stop after the codes")
            self.running()
            return {}

    monkeypatch.setattr(drift, "Corner", lambda: SimpleNamespace(folder=tmp_path))
    monkeypatch.setattr(drift, "Held", lambda corner, temp, folder: folder)
    monkeypatch.setattr(drift, "Drift", Side)
    assert drift.main() == 1
    assert [name for name, _ in seen] == ["hot", "cold"]
    assert seen[0][1] is None
    assert seen[1][1] == {"nets": HOT_STATE["nets"], "static": HOT_STATE["static"], "vctrl": 0.4428}

from types import SimpleNamespace

import numpy as np
import pytest

from benches import zero_seed
from pamring import calibrate, model
from tests.test_model import design

MOVES = {"gain_ghz_per_v": 0.05, "bandwidth_mhz": 0.06, "phase_margin_deg": 0.02}


def figures(**changes):
    return {"band": 8, "lock_vctrl_v": 0.4369, "gain_ghz_per_v": 15.45, "bandwidth_mhz": 17.2,
            "phase_margin_deg": 66.0} | changes


def test_a_seed_that_matches_the_model_passes():
    seed = figures(lock_vctrl_v=0.4370, gain_ghz_per_v=15.43, bandwidth_mhz=17.17, phase_margin_deg=66.01)
    assert zero_seed.judge(figures(), seed, MOVES, 0.8e-3) == []


@pytest.mark.parametrize("seed", [
    figures(band=9),
    figures(lock_vctrl_v=0.4369 + 0.9e-3),
    figures(lock_vctrl_v=0.4369 - 0.9e-3),
    figures(bandwidth_mhz=17.2 + 0.07),
    figures(bandwidth_mhz=17.2 - 0.07),
    figures(gain_ghz_per_v=15.45 * 2),
    figures(gain_ghz_per_v=-15.45),
    figures(phase_margin_deg=65.9),
])
def test_a_seed_off_the_model_fails(seed):
    assert len(zero_seed.judge(figures(), seed, MOVES, 0.8e-3)) == 1


def test_a_small_move_is_held_to_a_tenth_of_a_percent():
    still = dict.fromkeys(MOVES, 0.0)
    assert zero_seed.judge(figures(), figures(bandwidth_mhz=17.2 * 1.0009), still, 0.8e-3) == []
    assert zero_seed.judge(figures(), figures(bandwidth_mhz=17.2 * 0.9989), still, 0.8e-3) != []


def nominal(gain=16e9, curvature=0.0):
    volts = np.linspace(0.42, 0.46, 401)
    hertz = calibrate.F_OUT + gain * (volts - 0.44) + 0.5 * curvature * (volts - 0.44) ** 2
    p = design(tuning=model.Tuning([(8, v, f) for v, f in zip(volts, hertz)]), ldo_gain=1.0, ldo_offset=0.0)
    return SimpleNamespace(parameters=p, band=8, lock={"vctrl": 0.44, "vring": 0.44})


def test_the_resolution_adds_both_searches():
    assert zero_seed.resolution(nominal(15e9)) == pytest.approx(5e6 / 15e9 + calibrate.TOLERANCE, rel=1e-6)


def test_the_spread_follows_the_tuning_over_the_resolution(monkeypatch):
    # a bandwidth in proportion to the gain there stands in for the model's step response, which is slow
    monkeypatch.setattr(model, "bandwidth_hz", lambda p, band, vctrl: 1e-3 * p.tuning.gain(band, vctrl))
    # a gain falling by 65 GHz/V per volt moves by about 65e9 * 0.8 mV over the resolution, a straight one not
    bent = zero_seed.spread(nominal(15.4e9, -65e9), 0.8e-3, points=3)
    assert bent["gain_ghz_per_v"] == pytest.approx(65 * 0.8e-3, rel=0.1)
    assert bent["bandwidth_mhz"] == pytest.approx(bent["gain_ghz_per_v"], rel=1e-6)
    assert bent["lock_vctrl_v"] == pytest.approx(0.8e-3)
    straight = zero_seed.spread(nominal(15.4e9), 0.8e-3, points=3)
    assert straight["gain_ghz_per_v"] == pytest.approx(0.0, abs=1e-9)

from types import SimpleNamespace

import pytest

from benches import zero_seed
from pamring import calibrate


def figures(**changes):
    return {"band": 8, "lock_vctrl_v": 0.4369, "gain_ghz_per_v": 15.9, "bandwidth_mhz": 17.3,
            "phase_margin_deg": 66.0} | changes


def test_a_seed_that_matches_the_model_passes():
    moved = figures(lock_vctrl_v=0.4372, gain_ghz_per_v=15.88, bandwidth_mhz=17.28)
    seed = figures(lock_vctrl_v=0.4372, gain_ghz_per_v=15.885, bandwidth_mhz=17.29)
    assert zero_seed.judge(figures(), seed, moved, 0.8e-3) == []


@pytest.mark.parametrize("seed", [
    figures(band=9),
    figures(lock_vctrl_v=0.4369 + 0.9e-3),
    figures(lock_vctrl_v=0.4369 - 0.9e-3),
    figures(bandwidth_mhz=17.3 * 1.01),
    figures(bandwidth_mhz=17.3 * 0.99),
    figures(gain_ghz_per_v=15.9 * 2),
    figures(phase_margin_deg=65.5),
])
def test_a_seed_off_the_model_fails(seed):
    assert len(zero_seed.judge(figures(), seed, figures(), 0.8e-3)) == 1


def test_the_allowance_follows_what_the_model_moves_in_either_direction():
    nominal = figures()
    for sign in (1, -1):
        moved = figures(bandwidth_mhz=17.3 + sign * 0.2)
        assert zero_seed.judge(nominal, figures(bandwidth_mhz=17.3 + sign * 0.19), moved, 0.8e-3) == []
        assert zero_seed.judge(nominal, figures(bandwidth_mhz=17.3 + sign * 0.21), moved, 0.8e-3) != []


def test_the_lock_resolution_adds_both_searches():
    tuning = SimpleNamespace(gain=lambda band, vring: 15e9)
    result = SimpleNamespace(parameters=SimpleNamespace(tuning=tuning, ldo_gain=1.0), band=8, lock={"vring": 0.44})
    assert zero_seed.resolution(result) == pytest.approx(5e6 / 15e9 + calibrate.TOLERANCE)

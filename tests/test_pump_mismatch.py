import pytest

from benches.model import pump_mismatch_pct

UP = {0.35: 26e-6, 0.42: 25e-6, 0.50: 24e-6}
DN = {0.35: 25e-6, 0.42: 25e-6, 0.50: 25e-6}


def test_mismatch_at_the_window_ends_and_between():
    assert pump_mismatch_pct(UP, DN, 0.35) == pytest.approx(100 / 25.5)
    assert pump_mismatch_pct(UP, DN, 0.50) == pytest.approx(-100 / 24.5)
    assert pump_mismatch_pct(UP, DN, 0.42) == 0.0
    # halfway from 0.42 to 0.50 the up current is 24.5 uA
    assert pump_mismatch_pct(UP, DN, 0.46) == pytest.approx(-50 / 24.75)


def test_mismatch_changes_sign_with_the_sides_and_not_with_the_order_of_points():
    assert pump_mismatch_pct(DN, UP, 0.50) == pytest.approx(100 / 24.5)
    reversed_up = dict(reversed(list(UP.items())))
    assert pump_mismatch_pct(reversed_up, DN, 0.35) == pytest.approx(100 / 25.5)


@pytest.mark.parametrize("up, dn, vctrl", [
    (UP, DN, 0.30), (UP, DN, 0.55), (UP, {0.35: 25e-6, 0.42: 25e-6}, 0.50), (None, DN, 0.42),
    ({0.35: 26e-6}, DN, 0.35), ({0.35: 26e-6, 0.50: float("nan")}, DN, 0.42), ({0.35: "high", 0.50: 24e-6}, DN, 0.42),
    ({0.35: 0.0, 0.50: 0.0}, {0.35: 0.0, 0.50: 0.0}, 0.42), (UP, DN, "lock")])
def test_mismatch_refuses_a_missing_or_garbled_table(up, dn, vctrl):
    with pytest.raises(ValueError):
        pump_mismatch_pct(up, dn, vctrl)

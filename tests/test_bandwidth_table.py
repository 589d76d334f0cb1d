import math

import numpy as np
import pytest

from benches import bandwidth_table as table
from pamring.model import Parameters, Tuning

F_OUT = 6.4e9


def planned(gain=16e9):
    volts = np.linspace(0.30, 0.55, 6)
    return Parameters(tuning=Tuning([(8, v, F_OUT + gain * (v - 0.42)) for v in volts]), vmid=0.42,
                      icp_up=20e-6, icp_dn=22e-6, r=3.3e3, c1=26e-12, c2=0.54e-12, ldo_pole_hz=200e6,
                      divider_delay_s=200e-12, pfd_overlap_s=30e-12, window_s=60e-12, trim_window=(5, 11),
                      pump_codes=((10e-6, 11e-6), (20e-6, 22e-6), (30e-6, 33e-6), (40e-6, 44e-6)))


def test_pump_factor_known_answers():
    assert table.pump_factor(25.0, 1.0) == pytest.approx(1.0)
    assert table.pump_factor(105.0, 1.0) == pytest.approx(378.15 / 298.15)
    assert table.pump_factor(-40.0, 0.5) == pytest.approx(0.5 + 0.5 * 233.15 / 298.15)
    assert table.pump_factor(-40.0, 0.0) == 1.0


@pytest.mark.parametrize("temp, blend", [(25.0, -0.1), (25.0, 1.5), (-300.0, 0.5)])
def test_pump_factor_refuses(temp, blend):
    with pytest.raises(ValueError):
        table.pump_factor(temp, blend)


def test_scaled_moves_every_pump_current():
    p = table.scaled(planned(), 2.0)
    assert (p.icp_up, p.icp_dn) == pytest.approx((40e-6, 44e-6))
    assert p.pump_codes[3] == pytest.approx((80e-6, 88e-6))
    with pytest.raises(ValueError):
        table.scaled(planned(), 0.0)


def test_bandwidth_follows_the_pump_and_the_blend():
    cold = table.Condition("cold", "corner", -40.0, 8, 0.42, planned())
    hot = table.Condition("hot", "corner", 105.0, 8, 0.42, planned())
    plain = table.figures(cold, 0.0, 1.0, exact=False)[0]
    assert table.figures(hot, 0.0, 1.0, exact=False)[0] == pytest.approx(plain)
    # a full blend makes the hot pump 1.62 times the cold one, and the bandwidth grows a little faster
    ratio = table.figures(hot, 1.0, 1.0, exact=False)[0] / table.figures(cold, 1.0, 1.0, exact=False)[0]
    assert 1.5 < ratio < 2.0
    assert table.figures(cold, 0.0, 2.0, exact=False)[0] > 1.7 * plain


def test_margin_takes_the_nearer_limit_in_both_orders():
    low = {"a": ("corner", 13e6, 60.0), "b": ("corner", 20e6, 58.0)}
    high = {"b": ("corner", 20e6, 58.0), "a": ("corner", 27e6, 61.0)}
    assert table.margin(low) == (pytest.approx(math.log(13 / 12)), 58.0)
    assert table.margin(high) == (pytest.approx(math.log(30 / 27)), 58.0)


def test_seed_bounds_enter_the_margin():
    results = {f"seed {n}": ("seed", value, 60.0) for n, value in enumerate((18e6, 20e6, 22e6))}
    low, high = table.seed_bounds(results)
    sigma = np.std([18e6, 20e6, 22e6], ddof=1)
    assert low == pytest.approx(20e6 - table.K_TOLERANCE * sigma)
    assert high == pytest.approx(20e6 + table.K_TOLERANCE * sigma)
    assert table.margin(results)[0] == pytest.approx(math.log(low / 12e6))
    assert table.seed_bounds({"tt": ("corner", 20e6, 60.0)}) is None


def test_printed_refuses_a_missing_log(tmp_path):
    with pytest.raises(ValueError):
        table.printed(tmp_path / "command.log")


def test_header_temp_needs_its_line(tmp_path):
    (tmp_path / "header.spice").write_text("* tt\n.temp -40\n")
    assert table.header_temp(tmp_path) == -40.0
    (tmp_path / "header.spice").write_text("* tt\n")
    with pytest.raises(ValueError):
        table.header_temp(tmp_path)


def test_replace_section_needs_markers(tmp_path):
    document = tmp_path / "model.md"
    document.write_text(f"# Model\n\n{table.BEGIN}\nold\n{table.END}\n")
    table.replace_section(document, ["| a |", "|---|"])
    assert "old" not in document.read_text() and "| a |" in document.read_text()
    document.write_text("# Model\n")
    with pytest.raises(ValueError):
        table.replace_section(document, ["x"])

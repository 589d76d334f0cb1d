import math
import re
from pathlib import Path

import numpy as np
import pytest

from pamring import mismatch

CELLS = Path(__file__).parent / "cases" / "mismatch_cells.sp"
BODY = """vdd vdd 0 0.7
xa vdd 0 in one quad
xb vdd 0 one two leaf
xc vdd 0 two out plain
.control
tran 1p 1n
.endc"""


def offsets(text):
    """delvtrand values by copy comment and device name."""
    values, path = {}, None
    for line in text.splitlines():
        if line.startswith("* "):
            path = line[2:]
        found = re.search(r"delvtrand=(\S+)", line)
        if found:
            values[f"{path}.{line.split()[0].lower()}"] = float(found.group(1))
    return values


def expand(subcircuits, seed, body=BODY):
    return mismatch.expand(mismatch.read([CELLS]), subcircuits, seed, body)


def test_every_instance_gets_its_own_draw():
    copies, _, devices = expand(["leaf"], 3)
    values = offsets(copies)
    # quad holds two pairs of two leaves, and xb is a fifth leaf
    leaves = ["xa.xfirst.x1", "xa.xfirst.x2", "xa.xsecond.x1", "xa.xsecond.x2", "xb"]
    assert sorted(values) == sorted(f"{leaf}.{device}" for leaf in leaves for device in ("nn", "np"))
    assert len({values[f"{leaf}.nn"] for leaf in leaves}) == 5
    assert devices["xb.np"] == 4 and devices["xb.nn"] == 1


def test_body_points_at_the_copies():
    copies, body, _ = expand(["leaf"], 3)
    lines = body.splitlines()
    assert re.fullmatch(r"xa vdd 0 in one quad__mc\d+", lines[1])
    assert re.fullmatch(r"xb vdd 0 one two leaf__mc\d+", lines[2])
    assert lines[3] == "xc vdd 0 two out plain"
    assert "tran 1p 1n" in lines
    for name in re.findall(r"(\w+__mc\d+)", body):
        assert f".subckt {name} " in copies and f".ends {name}" in copies


def test_only_chosen_devices_take_offsets():
    copies, _, devices = expand(["leaf"], 3)
    assert "Nkeep a a vss vss nmos_lvt l=20n nfin=2" in copies
    assert not any(path.endswith("nkeep") for path in devices)
    # choosing the parent covers what lies below it
    _, _, devices = expand(["pair"], 3)
    assert "xa.xfirst.nkeep" in devices and "xa.xsecond.x2.np" in devices and "xb.nn" not in devices


def test_seed_repeats_and_seeds_differ():
    first = expand(["quad", "leaf"], 5)
    assert expand(["quad", "leaf"], 5) == first
    other = offsets(expand(["quad", "leaf"], 6)[0])
    values = offsets(first[0])
    assert sorted(other) == sorted(values)
    assert all(other[path] != values[path] for path in values)


def test_a_device_keeps_its_draw_in_another_deck():
    alone = offsets(expand(["leaf"], 2, "xb vdd 0 one two leaf")[0])
    assert alone["xb.nn"] == offsets(expand(["leaf"], 2)[0])["xb.nn"]


def test_sigma_scales_with_fins():
    assert mismatch.sigma(1) == pytest.approx(12e-3)
    assert mismatch.sigma(4) == pytest.approx(6e-3)
    for fins, expected in ((1, 12e-3), (4, 6e-3)):
        draws = np.array([mismatch.offset(1, f"x{index}.n1", fins) for index in range(4000)])
        assert np.std(draws) == pytest.approx(expected, rel=0.05)
        assert abs(np.mean(draws)) < 0.1 * expected


def test_netlist_text_holds_copies_and_body():
    text = mismatch.netlist([CELLS], ["leaf"], 1, BODY)
    assert text.count("delvtrand=") == 10
    assert text.rstrip().endswith(".endc")


def test_bad_inputs_fail():
    with pytest.raises(ValueError):
        expand(["missing"], 1)
    with pytest.raises(ValueError):
        mismatch.offset(-1, "x1.n1", 1)
    with pytest.raises(ValueError):
        mismatch.offset(1.5, "x1.n1", 1)
    with pytest.raises(ValueError):
        mismatch.sigma(0)


def test_bad_netlists_fail(tmp_path):
    cells = tmp_path / "cells.sp"
    cells.write_text(".subckt leaf a y\nNn y a 0 0 nmos_lvt l=20n\n.ends leaf\n")
    with pytest.raises(ValueError):
        mismatch.netlist([cells], ["leaf"], 1, "x1 a y leaf")
    cells.write_text(".subckt leaf a y\nNn y a 0 0 nmos_lvt l=20n nfin=2 delvtrand=0.01\n.ends leaf\n")
    with pytest.raises(ValueError):
        mismatch.netlist([cells], ["leaf"], 1, "x1 a y leaf")
    cells.write_text(".subckt leaf a y\nNn y a 0 0 nmos_lvt l=20n nfin=2\n")
    with pytest.raises(ValueError):
        mismatch.read([cells])


# statistics

def test_tolerance_factor_against_tables():
    # NIST/SEMATECH one-sided normal tolerance factors
    assert mismatch.tolerance_factor(10, 0.90, 0.95) == pytest.approx(2.355, abs=1e-3)
    assert mismatch.tolerance_factor(5, 0.95, 0.95) == pytest.approx(4.203, abs=1e-3)
    assert mismatch.tolerance_factor(8, 0.99865, 0.90) == pytest.approx(4.815, abs=1e-3)


@pytest.mark.parametrize("samples, proportion, confidence", [(1, 0.9, 0.9), (0, 0.9, 0.9), (8.0, 0.9, 0.9),
                                                             (8, 1.0, 0.9), (8, 0.0, 0.9), (8, 0.9, 1.0),
                                                             (8, -0.1, 0.9), (8, 0.9, 0.0)])
def test_tolerance_factor_refuses_bad_input(samples, proportion, confidence):
    with pytest.raises(ValueError):
        mismatch.tolerance_factor(samples, proportion, confidence)


def test_normal_quantile():
    assert mismatch.normal_quantile(0.99865) == pytest.approx(3.0, abs=2e-3)
    assert mismatch.normal_quantile(0.5) == pytest.approx(0.0, abs=1e-12)
    assert mismatch.normal_quantile(0.025) == pytest.approx(-1.95996, abs=1e-4)


def test_bounds_of_known_samples():
    values = [1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0, 8.0]
    found = mismatch.bounds(values)
    sigma = math.sqrt(42 / 7)
    assert found["mean"] == pytest.approx(4.5) and found["sigma"] == pytest.approx(sigma)
    assert found["k"] == pytest.approx(4.815, abs=1e-3)
    assert found["low"] == pytest.approx(4.5 - found["k"] * sigma)
    assert found["high"] == pytest.approx(4.5 + found["k"] * sigma)
    with pytest.raises(ValueError):
        mismatch.bounds([1.0])
    with pytest.raises(ValueError):
        mismatch.bounds([1.0, math.nan, 2.0])


def test_worst_seed_in_both_orders():
    values = {1: 0.42, 2: 0.47, 3: 0.38}
    reverse = dict(reversed(list(values.items())))
    for table in (values, reverse):
        assert mismatch.worst_seed(table, highest=True) == (2, 0.47)
        assert mismatch.worst_seed(table, highest=False) == (3, 0.38)
    with pytest.raises(ValueError):
        mismatch.worst_seed({1: 0.4, 2: math.nan}, highest=True)
    with pytest.raises(ValueError):
        mismatch.worst_seed({1: 0.4, 2: "0.5"}, highest=False)

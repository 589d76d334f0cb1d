import tomllib
from pathlib import Path

import pytest

from benches import spurmc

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

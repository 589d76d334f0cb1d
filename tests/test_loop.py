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


def test_first_reference_is_the_step_after_the_first_divided_edge():
    point = {"div_first": 2.45e-9, "buffer_delay": 16e-12}
    assert loop.first_reference(point) == pytest.approx(2.45e-9 + 100e-12 - 16e-12 - 10e-12)
    early = {"div_first": 0.05e-9, "buffer_delay": 200e-12}
    assert loop.first_reference(early) == pytest.approx(0.05e-9 + 100e-12 - 200e-12 - 10e-12 + T_REF)


def test_closed_cycles_follow_the_model_within_their_range():
    p = model.Parameters.from_json(CASES / "model_params.json")
    band = p.tuning.bands[len(p.tuning.bands) // 2]
    cycles, settled = loop.closed_cycles(p, band, 0.42)
    errors = np.abs(model.step_response(p, band, 0.42, loop.PHASE_STEP, loop.MODEL_CYCLES))
    assert np.all(errors[settled:] < loop.SETTLED) and errors[settled - 1] >= loop.SETTLED
    assert cycles == min(max(settled + loop.LAST_CYCLES + loop.MARGIN_CYCLES, 64), 160)


def test_settling_reference_is_late_by_the_phase_step():
    point = {"buffer_delay": 16e-12}
    assert loop.settling_reference(point) == pytest.approx(loop.FIRST_EDGE + 100e-12 - 16e-12 - 10e-12)
    assert loop.settling_reference(point, 14e-12) - loop.settling_reference(point, 0.0) == pytest.approx(14e-12)


def test_worst_spur_in_either_order():
    assert loop.worst_spur({1: -61.0, 2: -48.5, 3: -55.0}) == (2, -48.5)
    assert loop.worst_spur({3: -55.0, 2: -48.5, 1: -61.0}) == (2, -48.5)
    with pytest.raises(ValueError):
        loop.worst_spur({})


def test_row_corners(tmp_path):
    config = tmp_path / "rows.toml"
    config.write_text('[[spec]]\nname = "a"\nfigure = "loop.a"\nmax = 1\ncorners = ["tt"]\nreason = "r"\n\n'
                      '[[spec]]\nname = "b"\nfigure = "loop.b"\nmax = 1\n')
    assert loop.row_corners("loop.a", config) == ["tt"]
    assert loop.row_corners("loop.b", config) is None
    with pytest.raises(ValueError):
        loop.row_corners("loop.c", config)


def test_mismatch_spur_row_is_typical_only():
    assert loop.row_corners("loop.mismatch_spur_dbc") == ["tt"]

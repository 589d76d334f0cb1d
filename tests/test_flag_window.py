import math

import numpy as np
import pytest

from pamring import blocks
from pamring.model import EdgeModel, Parameters, Tuning

F_OUT = 6.4e9
T_REF = 2.5e-9


def test_flag_window_known_answer():
    assert blocks.flag_window(32e-12, 39e-12, 41e-12) == pytest.approx(72e-12, abs=1e-18)
    assert blocks.flag_window(32e-12, 41e-12, 39e-12) == pytest.approx(72e-12, abs=1e-18)
    assert blocks.flag_window(64e-12, 39e-12, 41e-12) == pytest.approx(104e-12, abs=1e-18)


@pytest.mark.parametrize("values", [(0.0, 40e-12, 40e-12), (32e-12, -40e-12, 40e-12), (32e-12, 40e-12, math.nan),
                                    (32e-12, "a", 40e-12), (None, 40e-12, 40e-12)])
def test_flag_window_refuses_bad_input(values):
    with pytest.raises((ValueError, TypeError)):
        blocks.flag_window(*values)


def test_edge_model_flags_at_the_measured_offset():
    # pump off, ring 0.2% slow: the feedback edge lags by 3.1 ps more every cycle, and the model must flag
    # exactly the cycles whose lag passes the offset at which the transistors set phase_bad
    overlap, offset = 32e-12, 40e-12
    tuning = Tuning([(3, 0.3, F_OUT - 1e9), (3, 0.5, F_OUT + 1e9)])
    p = Parameters(tuning=tuning, vmid=0.4, icp_up=20e-6, icp_dn=20e-6, r=3.3e3, c1=26e-12, c2=0.54e-12,
                   ldo_pole_hz=100e9, divider_delay_s=0.0, pfd_overlap_s=overlap,
                   window_s=blocks.flag_window(overlap, offset, offset), trim_window=(0, 15))
    edges = EdgeModel(p, 3, 0.4 - 0.002 * F_OUT / 10e9)
    cycles = [edges.reference_cycle(3, 8, False, False) for _ in range(25)]
    errors = np.array([cycle.phase_error_s for cycle in cycles])
    flagged = np.array([cycle.phase_bad for cycle in cycles])
    assert errors[-1] > offset > errors[0]
    assert np.array_equal(flagged, errors > offset)

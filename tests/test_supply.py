import math
from types import SimpleNamespace

import numpy as np
import pytest

from benches import model as model_bench
from pamring import blocks, model
from pamring.spice import SimulationError

F_OUT = 6.4e9
FREQUENCY = np.array([1e6, 10e6, 100e6])


def paths(vring=0.01, vband=0.0, die=1.0):
    ones = np.ones(FREQUENCY.size, dtype=complex)
    return model.SupplyPaths(frequency_hz=FREQUENCY, die=die * ones, vring=vring * ones, vband=vband * ones)


def open_loop(frequency):
    return np.zeros(np.shape(frequency), dtype=complex)


def test_ring_path_alone_gives_the_integrated_frequency_swing():
    sensitivity = model.SupplySensitivity(ring_hz_per_v=15e9)
    jitter = model.ripple_jitter_pp(open_loop, F_OUT, paths(), sensitivity, 5e-3)
    expected = 5e-3 * 15e9 * 0.01 / (F_OUT * 2 * math.pi * FREQUENCY)
    assert jitter == pytest.approx(expected, rel=1e-9)
    assert jitter[0] == pytest.approx(18.65e-12, rel=1e-3)


def test_loop_leaves_one_less_its_transfer():
    sensitivity = model.SupplySensitivity(ring_hz_per_v=15e9)
    alone = model.ripple_jitter_pp(open_loop, F_OUT, paths(), sensitivity, 5e-3)
    half = model.ripple_jitter_pp(lambda f: np.full(np.shape(f), 0.5, dtype=complex), F_OUT, paths(), sensitivity,
                                  5e-3)
    assert half == pytest.approx(alone / 2, rel=1e-9)


def test_paths_add_with_their_signs():
    # a band path equal and opposite to the ring path cancels it, and of the same sign doubles it
    ring = model.SupplySensitivity(ring_hz_per_v=15e9)
    against = model.SupplySensitivity(ring_hz_per_v=15e9, band_hz_per_v=-1.5e9)
    along = model.SupplySensitivity(ring_hz_per_v=15e9, band_hz_per_v=1.5e9)
    alone = model.ripple_jitter_pp(open_loop, F_OUT, paths(), ring, 5e-3)
    assert model.ripple_jitter_pp(open_loop, F_OUT, paths(vband=0.1), against, 5e-3) == pytest.approx(0, abs=1e-18)
    assert model.ripple_jitter_pp(open_loop, F_OUT, paths(vband=0.1), along, 5e-3) == pytest.approx(2 * alone)


def test_splitter_delay_is_not_integrated():
    sensitivity = model.SupplySensitivity(ring_hz_per_v=0.0, splitter_s_per_v=-20e-12)
    jitter = model.ripple_jitter_pp(open_loop, F_OUT, paths(vring=0.0), sensitivity, 5e-3)
    assert jitter == pytest.approx(np.full(3, 5e-3 * 20e-12), rel=1e-9)


def test_garbled_inputs_fail():
    sensitivity = model.SupplySensitivity(ring_hz_per_v=15e9)
    with pytest.raises(ValueError):
        model.ripple_jitter_pp(open_loop, F_OUT, {"vring": 1}, sensitivity, 5e-3)
    with pytest.raises(ValueError):
        model.ripple_jitter_pp(lambda f: np.full(2, np.nan), F_OUT, paths(), sensitivity, 5e-3)
    with pytest.raises(ValueError):
        model.SupplyPaths(frequency_hz=FREQUENCY, die=np.ones(2), vring=np.ones(3), vband=np.ones(3))
    with pytest.raises(ValueError):
        model.SupplyPaths(frequency_hz=[1e6, -1e6, 1e7], die=np.ones(3), vring=np.ones(3), vband=np.ones(3))
    with pytest.raises(ValueError):
        model.SupplySensitivity(ring_hz_per_v=float("nan"))


def test_worst_ripple_in_both_orders():
    assert model.worst_ripple([1e6, 2e6, 3e6], [1e-12, 3e-12, 2e-12]) == (2e6, 3e-12)
    assert model.worst_ripple([3e6, 2e6, 1e6], [2e-12, 3e-12, 1e-12]) == (2e6, 3e-12)
    with pytest.raises(ValueError):
        model.worst_ripple([1e6, 2e6], [1e-12])
    with pytest.raises(ValueError):
        model.worst_ripple([1e6, 2e6], [1e-12, -1e-12])
    with pytest.raises(ValueError):
        model.worst_ripple([], [])


def test_agreement_in_percent():
    assert model_bench.ripple_agreement_pct(0.3, 0.5) == pytest.approx(-40.0)
    assert model_bench.ripple_agreement_pct(0.5, 0.3) == pytest.approx(200 / 3)
    with pytest.raises(ValueError):
        model_bench.ripple_agreement_pct(0.3, 0.0)
    with pytest.raises(ValueError):
        model_bench.ripple_agreement_pct("x", 0.5)


def fitted(sensitivity):
    parameters = SimpleNamespace(ratio=16, f_ref=400e6)
    return SimpleNamespace(parameters=parameters, supply={"paths": paths(), "sensitivity": sensitivity})


def test_ripple_figures_pick_the_worst_and_a_grid_point():
    result = fitted(model.SupplySensitivity(ring_hz_per_v=15e9))
    figures = model_bench.ripple_figures(result, open_loop)
    assert figures["ripple_worst_mhz"] == pytest.approx(1.0)
    assert figures["ripple_worst_pp_ps"] == pytest.approx(18.65, rel=1e-3)
    assert figures["ripple_model_100mhz_pp_ps"] == pytest.approx(0.1865, rel=1e-3)
    assert model_bench.ripple_figures(result, open_loop, 100e6)["ripple_model_pp_ps"] == pytest.approx(0.1865, rel=1e-3)
    between = model_bench.ripple_figures(result, open_loop, 2e6)["ripple_model_pp_ps"]
    assert between == pytest.approx(18.65 / 2, rel=1e-3)
    with pytest.raises(ValueError):
        model_bench.ripple_figures(result, open_loop, 200e6)
    with pytest.raises(ValueError):
        model_bench.ripple_figures(result, open_loop, "fast")
    with pytest.raises(ValueError):
        model_bench.ripple_figures(SimpleNamespace(supply=None), open_loop)


def ring_waves(delay, rising_clock=False):
    period = 1 / F_OUT
    time = np.arange(0, 20 * period, period / 200)
    phase = 2 * math.pi * time / period
    vring = 0.42
    ring = vring / 2 * (1 + np.sin(phase))
    tap = vring / 2 * (1 + np.sin(phase - 1.0))
    # clk_out falls delay after each rising tap edge
    shift = 2 * math.pi * delay / period
    clock = 0.35 * (1 + (-1 if not rising_clock else 1) * np.sin(phase - 1.0 - shift))
    return {"time": time, "v(xring.ring2)": ring, "v(tap)": tap, "v(clk_out)": clock}


def test_run_figures_read_frequency_and_delay():
    figures = blocks.supply_run_figures(ring_waves(20e-12), 0.42, 0.7, 1e-9)
    assert figures["f"] == pytest.approx(F_OUT, rel=1e-6)
    assert figures["delay"] == pytest.approx(20e-12, abs=0.05e-12)
    later = blocks.supply_run_figures(ring_waves(40e-12), 0.42, 0.7, 1e-9)
    assert later["delay"] == pytest.approx(40e-12, abs=0.05e-12)


def test_run_figures_take_the_falling_clock_edge():
    # a clock of the opposite sense falls half a period later
    figures = blocks.supply_run_figures(ring_waves(20e-12, rising_clock=True), 0.42, 0.7, 1e-9)
    assert figures["delay"] == pytest.approx(20e-12 + 0.5 / F_OUT, abs=0.05e-12)


def test_run_figures_fail_without_edges():
    waves = ring_waves(20e-12)
    waves["v(xring.ring2)"] = np.zeros_like(waves["time"])
    with pytest.raises(SimulationError):
        blocks.supply_run_figures(waves, 0.42, 0.7, 1e-9)

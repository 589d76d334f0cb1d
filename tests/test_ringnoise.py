import math

import numpy as np
import pytest

from benches import ringnoise as bench
from pamring import ringnoise

PERIOD = 156.25e-12
SLOPE = 1e-16


def walk(count, slope=SLOPE, seed=7, drift=0.0):
    """Edges of an oscillator whose period takes an independent Gaussian step of variance slope * T0 each
    cycle, and optionally a slow period drift of `drift` seconds over the record."""
    steps = np.random.default_rng(seed).normal(0, math.sqrt(slope * PERIOD), count)
    periods = PERIOD + drift * np.arange(count) / count + steps
    return np.concatenate(([0.0], np.cumsum(periods)))


# diffusion slope of a random walk

def test_diffusion_gives_the_walk_slope():
    slopes = [ringnoise.diffusion(walk(20000, seed=seed))[0] for seed in range(4)]
    assert np.mean(slopes) / SLOPE == pytest.approx(1, abs=0.1)


def test_diffusion_tells_a_factor_of_two():
    slope, _ = ringnoise.diffusion(walk(20000, slope=2 * SLOPE))
    assert slope / SLOPE == pytest.approx(2, abs=0.3)


def test_diffusion_ignores_a_constant_timing_error():
    edges = walk(20000)
    noisy = edges + np.random.default_rng(3).normal(0, 200e-15, edges.size)
    assert ringnoise.diffusion(noisy)[0] / ringnoise.diffusion(edges)[0] == pytest.approx(1, abs=0.1)


def test_reference_cancels_a_drift():
    reference = walk(3000, slope=0.0, drift=300e-15)
    steps = np.random.default_rng(5).normal(0, math.sqrt(SLOPE * PERIOD), reference.size - 1)
    noisy = reference + np.concatenate(([0.0], np.cumsum(steps)))
    drifting, _ = ringnoise.diffusion(noisy[100:1300])
    relative, period = ringnoise.diffusion(noisy[100:1300], reference)
    assert relative / SLOPE == pytest.approx(1, abs=0.25)
    assert drifting > 1.5 * SLOPE
    assert period / PERIOD == pytest.approx(1, abs=1e-2)


def test_reference_must_pair_and_span():
    reference = walk(3000, slope=0.0)
    with pytest.raises(ValueError, match="do not pair"):
        ringnoise.diffusion(reference[100:1300] + PERIOD / 3, reference)
    with pytest.raises(ValueError, match="span"):
        ringnoise.diffusion(reference[100:1300], reference[200:])


def test_diffusion_rejects_bad_edges():
    edges = walk(1000)
    swapped = edges.copy()
    swapped[[10, 11]] = swapped[[11, 10]]
    with pytest.raises(ValueError, match="increasing"):
        ringnoise.diffusion(swapped)
    with pytest.raises(ValueError, match="missing or extra"):
        ringnoise.diffusion(np.delete(edges, 500))
    garbled = edges.copy()
    garbled[40] = np.nan
    with pytest.raises(ValueError, match="non-finite"):
        ringnoise.diffusion(garbled)
    with pytest.raises(ValueError, match="at least"):
        ringnoise.diffusion(edges[:150])


def test_phase_noise_of_a_slope():
    assert ringnoise.phase_noise_dbc(1e-16, 6.4e9, 1e6) == pytest.approx(10 * math.log10(6.4e9 ** 2 * 1e-16 / 1e12))
    with pytest.raises(ValueError, match="does not grow"):
        ringnoise.phase_noise_dbc(-1e-17, 6.4e9, 1e6)


def test_model_and_transient_relation():
    # a phase random walk of ring_white / f^2 (rad^2/Hz) grows the timing variance by ring_white / (2 f0^2)
    ring_white = 8156.0
    slope = ring_white / (2 * 6.4e9 ** 2)
    assert ringnoise.phase_noise_dbc(slope, 6.4e9, 1e6) == pytest.approx(
        ringnoise.model_phase_noise_dbc(ring_white, 1e6), abs=1e-9)
    assert ringnoise.model_phase_noise_dbc(ring_white, 1e6) == pytest.approx(-83.90, abs=0.01)


def test_spread_of_runs():
    mean, deviation, error = ringnoise.spread([1e-16, 1e-16 * 10 ** 0.1], 6.4e9, 1e6)
    assert mean == pytest.approx(ringnoise.phase_noise_dbc(1e-16 * (1 + 10 ** 0.1) / 2, 6.4e9, 1e6))
    assert deviation == pytest.approx(1 / math.sqrt(2))
    assert error == pytest.approx(0.5)


# density lookup

GATES = [0.0, 0.1, 0.2, 0.3]
DRAINS = [0.0, 0.2, 0.4]
TABLE = [[1.0, 2.0, 3.0], [10.0, 20.0, 40.0], [100.0, 200.0, 300.0], [5.0, 7.0, 9.0]]


def test_lookup_at_grid_points():
    for row, gate in enumerate(GATES):
        for column, drain in enumerate(DRAINS):
            assert ringnoise.grid_density(GATES, DRAINS, TABLE, gate, drain) == pytest.approx(TABLE[row][column])


def test_lookup_between_points_is_bilinear():
    assert ringnoise.grid_density(GATES, DRAINS, TABLE, 0.15, 0.3) == pytest.approx(
        0.5 * (0.5 * 20 + 0.5 * 40) + 0.5 * (0.5 * 200 + 0.5 * 300))
    assert ringnoise.grid_density(GATES, DRAINS, TABLE, 0.05, 0.05) == pytest.approx(
        0.75 * (0.5 * 1 + 0.5 * 10) + 0.25 * (0.5 * 2 + 0.5 * 20))


def test_lookup_holds_beyond_the_grid():
    assert ringnoise.grid_density(GATES, DRAINS, TABLE, -0.2, 0.5) == pytest.approx(3.0)
    assert ringnoise.grid_density(GATES, DRAINS, TABLE, 0.5, -0.1) == pytest.approx(5.0)


def test_lookup_is_not_transposed():
    assert ringnoise.grid_density(GATES, DRAINS, TABLE, 0.1, 0.4) == pytest.approx(40.0)
    assert ringnoise.grid_density(GATES, DRAINS, TABLE, 0.3, 0.0) == pytest.approx(5.0)
    with pytest.raises(ValueError, match="shape"):
        ringnoise.grid_density(DRAINS, GATES, TABLE, 0.1, 0.1)


def test_expression_matches_the_lookup():
    # ngspice's pwl() extrapolates its end segments, which the guard points must hold flat
    def pwl(x, *pairs):
        points, values = np.array(pairs[0::2]), np.array(pairs[1::2])
        index = int(np.clip(np.searchsorted(points, x) - 1, 0, points.size - 2))
        fraction = (x - points[index]) / (points[index + 1] - points[index])
        return values[index] + fraction * (values[index + 1] - values[index])

    text = ringnoise.density_expression(GATES, DRAINS, TABLE, "gate", "drain")
    for gate, drain in ((0.0, 0.0), (0.15, 0.3), (0.27, 0.11), (-0.3, 0.9), (0.6, -0.5)):
        value = eval(text, {"pwl": pwl, "gate": gate, "drain": drain})
        assert value == pytest.approx(ringnoise.grid_density(GATES, DRAINS, TABLE, gate, drain), rel=1e-5)


def test_lookup_rejects_bad_tables():
    with pytest.raises(ValueError, match="negative"):
        ringnoise.grid_density(GATES, DRAINS, np.negative(TABLE), 0.1, 0.1)
    with pytest.raises(ValueError, match="increasing"):
        ringnoise.grid_density(GATES[::-1], DRAINS, TABLE, 0.1, 0.1)


# the bench's reading of a model run

def test_lock_point_reads_band_and_vring(tmp_path):
    (tmp_path / "command.log").write_text("band = 8\ntrim_p = 8\n")
    (tmp_path / "isf_reference_8.sp").write_text("* ring free run\nvring vring 0 0.44052\n")
    assert bench.lock_point(tmp_path) == (8, 0.44052)


def test_lock_point_fails_without_its_deck(tmp_path):
    (tmp_path / "command.log").write_text("band = 9\n")
    (tmp_path / "isf_reference_8.sp").write_text("vring vring 0 0.44052\n")
    with pytest.raises(bench.SimulationError, match="no vring"):
        bench.lock_point(tmp_path)
    (tmp_path / "command.log").write_text("band =\n")
    with pytest.raises(bench.SimulationError, match="no band"):
        bench.lock_point(tmp_path)


RING = """.subckt pll_ring vdd vss vring band0 band1 band2 band3 tap
Rband vdd vband {20k*rscale}
Nbit0_n nband0 band0 vss vss nmos_lvt l=20n nfin=2
Nstage1_n drive1 tap vss vss nmos_slvt l=40n nfin=512
Nstage1_p drive1 tap vring vring pmos_slvt l=40n nfin=512
Rstage1 drive1 ring2 {175*rscale}
Nstage2_n drive2 ring2 vss vss nmos_slvt l=40n nfin=512
Nstage2_p drive2 ring2 vring vring pmos_slvt l=40n nfin=512
Rstage2 drive2 ring3 {175*rscale}
Nstage3_n drive3 ring3 vss vss nmos_slvt l=40n nfin=512
Nstage3_p drive3 ring3 vring vring pmos_slvt l=40n nfin=512
Rstage3 drive3 tap {175*rscale}
Ntap_b0 tap_b0 nband0 vss vss nmos_lvt l=20n nfin=8
Ntap_b3 tap_b3 nband3 vss vss nmos_lvt l=20n nfin=64
Nring2_b0 ring2_b0 nband0 vss vss nmos_lvt l=20n nfin=8
.ends pll_ring
"""


def test_sources_follow_the_band(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(RING)
    stages, constants = bench.noise_sources(bench.ring_instances(netlist), band=8)
    assert sorted(stages) == [f"nstage{stage}_{kind}" for stage in (1, 2, 3) for kind in "np"]
    assert stages["nstage2_p"] == {"kind": "p", "card": "pmos_slvt l=40n nfin=512", "drain": "xring.drive2",
                                   "gate": "xring.ring2"}
    assert stages["nstage1_n"]["gate"] == "tap"
    assert sorted(constants) == ["nring2_b0", "ntap_b0", "rstage1", "rstage2", "rstage3"]
    assert constants["rstage3"] == {"plus": "xring.drive3", "minus": "tap", "resistor": "{175*rscale}"}
    _, constants = bench.noise_sources(bench.ring_instances(netlist), band=1)
    assert sorted(constants) == ["ntap_b3", "rstage1", "rstage2", "rstage3"]

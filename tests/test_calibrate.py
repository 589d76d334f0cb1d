import numpy as np
import pytest

from pamring.calibrate import driven, transient, tuning_surface


def ring(code, vring, period0=200e-12, unit=-6e-12, relative=2.5):
    # a period linear in the band code, and a gain proportional to frequency
    f_vmid = 1.0 / (period0 + unit * (code - 8))
    return f_vmid * (1 + relative * (vring - 0.42))


def runs(codes, band=8):
    points = [(code, 0.42, ring(code, 0.42)) for code in codes]
    points += [(band, volts, ring(band, volts)) for volts in (0.35, 0.40, 0.50)]
    return points


def table(surface):
    result = {}
    for code, volts, hertz in surface:
        result.setdefault(code, []).append((volts, hertz))
    return result


def test_surface_predicts_bands_that_were_not_run():
    surface = table(tuning_surface(runs([8, 12, 10, 9]), 8, 0.42))
    assert sorted(surface) == list(range(16))
    for code in (0, 3, 15):
        (low_v, low_f), (high_v, high_f) = sorted(surface[code])
        assert np.interp(0.42, [low_v, high_v], [low_f, high_f]) == pytest.approx(ring(code, 0.42), rel=1e-9)
        # a higher code runs faster
    assert surface[15][0][1] > surface[0][0][1]


def test_surface_keeps_the_locking_band_and_scales_its_gain():
    surface = table(tuning_surface(runs([8, 4, 6, 7]), 8, 0.42))
    assert sorted(surface[8]) == sorted((volts, ring(8, volts)) for volts in (0.35, 0.40, 0.42, 0.50))
    (low_v, low_f), (high_v, high_f) = sorted(surface[3])
    gain = (high_f - low_f) / (high_v - low_v)
    assert gain == pytest.approx(2.5 * ring(3, 0.42), rel=1e-6)


@pytest.mark.parametrize("points", [
    [(8, 0.42, 6.4e9), (4, 0.42, 5.0e9)],                        # one run of the locking band
    [(8, 0.42, 6.4e9), (8, 0.50, 7.6e9)],                        # one band at vmid
    [(8, 0.42, 6.4e9), (8, 0.50, 7.6e9), (12, 0.42, 5.0e9)],     # faster at a lower code
])
def test_surface_refuses_what_it_cannot_fit(points):
    with pytest.raises(ValueError):
        tuning_surface(points, 8, 0.42)


# uic start of the whole core

def initial(inside, vdd=0.665):
    static = {"vring": 0.41, "nbias": 0.3, "xldo.gate": 0.2}
    lines = transient("closed", 10e-9, inside, 0.42, static, driven(8, 8, 0, vdd), {"xbias", "xldo"})
    return next(line for line in lines if line.startswith(".ic ")).split()


def test_core_start_charges_the_decoupling_bank_to_the_supply():
    terms = initial("xcore.")
    assert "v(xcore.xdecap.bank)=0.665000" in terms
    assert "v(vdd)=0.665000" in terms


def test_runs_without_the_core_leave_the_bank_out():
    assert not any("xdecap" in term for term in initial(""))

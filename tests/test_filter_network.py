import math

import numpy as np
import pytest

from pamring import extract

FREQUENCY = np.logspace(3, 10, 141)


def network(r, c1, c2, shunt=0.0, series=0.0, frequency=FREQUENCY):
    """R in series with C1, shunted by C2, with a conductance across the port and a resistance in series
    with C2."""
    s = 2j * math.pi * frequency
    return 1 / (1 / (r + 1 / (s * c1)) + 1 / (series + 1 / (s * c2)) + shunt)


@pytest.mark.parametrize("r", [3.3e3, 1.65e3])
def test_known_network_is_fitted_back(r):
    fitted_r, c1, c2, misfit = extract.filter_network(FREQUENCY, network(r, 26e-12, 0.54e-12))
    assert fitted_r == pytest.approx(r, rel=0.01)
    assert c1 == pytest.approx(26e-12, rel=0.01)
    assert c2 == pytest.approx(0.54e-12, rel=0.01)
    assert misfit < 1e-6


def test_parasitics_move_the_fit_little():
    # 1.5 nS is what the filter deck shows across vctrl at tt, and 1 ohm in series with C2 is 3% of its
    # impedance at 10 GHz
    r, c1, c2, misfit = extract.filter_network(FREQUENCY, network(3.3e3, 26e-12, 0.54e-12, 1.5e-9, 1.0))
    assert r == pytest.approx(3.3e3, rel=0.002)
    assert c1 == pytest.approx(26e-12, rel=0.002)
    assert c2 == pytest.approx(0.54e-12, rel=0.002)
    assert 0.01 < misfit < extract.FILTER_MISFIT


def test_a_factor_of_two_follows_through():
    base = extract.filter_network(FREQUENCY, network(3.3e3, 26e-12, 0.54e-12))
    double_r = extract.filter_network(FREQUENCY, network(6.6e3, 26e-12, 0.54e-12))
    double_c1 = extract.filter_network(FREQUENCY, network(3.3e3, 52e-12, 0.54e-12))
    assert double_r[0] / base[0] == pytest.approx(2, rel=0.01)
    assert double_r[1] / base[1] == pytest.approx(1, rel=0.01)
    assert double_c1[1] / base[1] == pytest.approx(2, rel=0.01)
    assert double_c1[0] / base[0] == pytest.approx(1, rel=0.01)
    assert double_c1[2] / base[2] == pytest.approx(1, rel=0.01)


def test_c1_and_c2_are_not_swapped():
    r, c1, c2, _ = extract.filter_network(FREQUENCY, network(3.3e3, 0.54e-12, 26e-12))
    assert c1 == pytest.approx(0.54e-12, rel=0.01)
    assert c2 == pytest.approx(26e-12, rel=0.01)
    assert r == pytest.approx(3.3e3, rel=0.01)


def test_garbled_input_fails():
    impedance = network(3.3e3, 26e-12, 0.54e-12)
    with pytest.raises(ValueError, match="non-finite"):
        extract.filter_network(np.where(FREQUENCY > 1e6, np.nan, FREQUENCY), impedance)
    broken = impedance.copy()
    broken[40] = complex(np.nan, 1)
    with pytest.raises(ValueError, match="finite"):
        extract.filter_network(FREQUENCY, broken)
    with pytest.raises(ValueError, match="at least"):
        extract.filter_network(FREQUENCY[:5], impedance[:5])
    with pytest.raises(ValueError, match="increasing"):
        extract.filter_network(FREQUENCY[::-1], impedance[::-1])
    with pytest.raises(ValueError, match="shape"):
        extract.filter_network(FREQUENCY, impedance[:-1])
    with pytest.raises(ValueError, match="positive"):
        extract.filter_network(FREQUENCY - FREQUENCY[0], impedance)


def test_missing_input_fails():
    with pytest.raises(ValueError):
        extract.filter_network([], [])
    with pytest.raises(ValueError):
        extract.filter_network(None, None)
    with pytest.raises(ValueError):
        extract.filter_network(FREQUENCY, None)


def test_a_port_that_is_not_capacitive_fails():
    s = 2j * math.pi * FREQUENCY
    with pytest.raises(ValueError, match="not capacitive"):
        extract.filter_network(FREQUENCY, np.full(FREQUENCY.size, 1e3 + 0j))
    with pytest.raises(ValueError, match="not capacitive"):
        extract.filter_network(FREQUENCY, s * 1e-6)
    # a driven vc1, as with the preset buffer on
    with pytest.raises(ValueError, match="not capacitive"):
        extract.filter_network(FREQUENCY, 1 / (1 / 3.3e3 + s * 0.54e-12))


def test_another_network_is_refused():
    s = 2j * math.pi * FREQUENCY
    with pytest.raises(ValueError):
        extract.filter_network(FREQUENCY, 1 / (s * 26e-12))
    with pytest.raises(ValueError):
        extract.filter_network(FREQUENCY, 1 / (s * 26e-12) / (1 + s / (2 * math.pi * 1e8)))
    with pytest.raises(ValueError, match="off the fit"):
        extract.filter_network(FREQUENCY, network(3.3e3, 26e-12, 0.54e-12, series=10.0))

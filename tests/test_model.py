import json
import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from pamring import model
from pamring.model import EdgeModel, NoiseSources, Parameters, Tuning

CASES = Path(__file__).parent / "cases"
F_REF = 400e6
T_REF = 1.0 / F_REF
F_OUT = 16 * F_REF
BOLTZMANN = 1.380649e-23


def straight_tuning(gain, band=3, centre=0.4):
    return Tuning([(band, centre - 0.1, F_OUT - 0.1 * gain), (band, centre + 0.1, F_OUT + 0.1 * gain)])


def loop(**changes):
    values = dict(tuning=straight_tuning(10e9), vmid=0.4, icp_up=25e-6, icp_dn=25e-6, r=1500.0, c1=100e-12,
                  c2=0.1e-12, ldo_pole_hz=100e9, divider_delay_s=5e-12, pfd_overlap_s=0.0, window_s=50e-12,
                  trim_window=(4, 12))
    values.update(changes)
    return Parameters(**values)


def design(gain=16e9, **changes):
    """The planned loop at tt: R 3.3 kohm, C1 26 pF, C2 0.54 pF, 21 uA, a 200 MHz regulator pole."""
    volts = np.linspace(0.30, 0.55, 6)
    tuning = Tuning([(8, v, F_OUT + gain * (v - 0.42)) for v in volts])
    values = dict(tuning=tuning, vmid=0.42, icp_up=21e-6, icp_dn=21e-6, r=3.3e3, c1=26e-12, c2=0.54e-12,
                  ldo_pole_hz=200e6, divider_delay_s=200e-12, pfd_overlap_s=30e-12, window_s=60e-12,
                  trim_window=(5, 11))
    values.update(changes)
    return Parameters(**values)


# matrix exponential

def test_expm_rotation():
    omega, time = 2.0e9, 1.3e-9
    result = model.expm([[0.0, -omega * time], [omega * time, 0.0]])
    angle = omega * time
    assert result == pytest.approx(np.array([[math.cos(angle), -math.sin(angle)],
                                             [math.sin(angle), math.cos(angle)]]), abs=1e-13)


def test_expm_defective_block():
    # a jordan block has no eigenvector basis: exp(t*[[a, 1], [0, a]]) = exp(a*t)*[[1, t], [0, 1]]
    rate, time = -3.0e8, 7.0e-9
    result = model.expm(np.array([[rate, 1.0], [0.0, rate]]) * time)
    assert result == pytest.approx(math.exp(rate * time) * np.array([[1.0, time], [0.0, 1.0]]), rel=1e-12)


def test_expm_stiff_rc_step():
    # state [v, 1] of an rc charged from 0.7 V, beside a fast mode that must vanish without overflow
    tau, fast, time = 1.8e-9, 1e-12, 2.5e-9
    matrix = np.array([[-1 / tau, 0.0, 0.7 / tau], [0.0, -1 / fast, 0.0], [0.0, 0.0, 0.0]]) * time
    result = model.expm(matrix) @ np.array([0.0, 1.0, 1.0])
    assert result[0] == pytest.approx(0.7 * (1 - math.exp(-time / tau)), rel=1e-12)
    assert abs(result[1]) < 1e-12
    assert model.expm(np.zeros((4, 4))) == pytest.approx(np.eye(4))


def test_expm_refuses_bad_input():
    with pytest.raises(ValueError):
        model.expm(np.ones((2, 3)))
    with pytest.raises(ValueError):
        model.expm([[0.0, math.nan], [0.0, 0.0]])


# tuning

def test_tuning_interpolates_and_extends():
    tuning = Tuning([(8, 0.40, 6.0e9), (8, 0.35, 5.0e9), (8, 0.45, 6.5e9), (9, 0.40, 7.0e9), (9, 0.50, 8.0e9)])
    assert tuning.bands == (8, 9)
    assert tuning.frequency(8, 0.375) == pytest.approx(5.5e9)
    assert tuning.frequency(8, 0.30) == pytest.approx(4.0e9)
    assert tuning.frequency(8, 0.50) == pytest.approx(7.0e9)
    assert tuning.gain(8, 0.36) == pytest.approx(20e9)
    assert tuning.gain(8, 0.44) == pytest.approx(10e9)
    assert tuning.gain(8, 0.40) == pytest.approx(15e9)
    assert tuning.frequency(9, 0.45) == pytest.approx(7.5e9)
    assert list(tuning.frequency(8, np.array([0.35, 0.425]))) == pytest.approx([5.0e9, 6.25e9])


@pytest.mark.parametrize("points", [
    [(8, 0.4, 6e9)],
    [(8, 0.4, 6e9), (8, 0.4, 6.1e9)],
    [(8, 0.4, 6e9), (8, 0.5, -1.0)],
    [(8, 0.4, 6e9), (8, "x", 6e9)],
    [(8, 0.4)],
    [(8.5, 0.4, 6e9), (8.5, 0.5, 7e9)],
    [],
])
def test_tuning_refuses_bad_points(points):
    with pytest.raises(ValueError):
        Tuning(points)


def test_tuning_band_without_points():
    tuning = straight_tuning(10e9, band=3)
    with pytest.raises(ValueError, match="band 4"):
        tuning.frequency(4, 0.4)
    with pytest.raises(ValueError, match="band 4"):
        tuning.gain(4, 0.4)


# loop figures against closed forms

def sampled_magnitude(p, band=3, vctrl=0.4):
    """|H| of the sampled loop, from the filter, pole and delay in closed form.

    A charge Icp*e at one reference edge moves the n-th later feedback edge by a*T*F(n*T - td), where
    a = Icp*K/(N*C) and F is the inverse transform of (1 + s*tz)/(s^2*(1 + s*tp)*(1 + s*tl)):
    F(t) = t + tz - tp - tl + (tp - tz)*tp/(tp - tl)*exp(-t/tp) + (tl - tz)*tl/(tl - tp)*exp(-t/tl).
    Each term sums to a closed form in z, and H = L/(1 + L).
    """
    capacitance = p.c1 + p.c2
    a = p.icp_up * p.tuning.gain(band, vctrl) / (16 * capacitance)
    zero, pole = p.r * p.c1, p.r * p.c1 * p.c2 / capacitance
    regulator, delay = 1 / (2 * math.pi * p.ldo_pole_hz), p.divider_delay_s
    frequency = np.geomspace(1e5, 0.5 * F_REF, 200001)
    inverse = np.exp(-2j * math.pi * frequency * T_REF)

    ramp = T_REF * inverse / (1 - inverse) ** 2 + (zero - pole - regulator - delay) * inverse / (1 - inverse)
    gain = a * T_REF * ramp
    for tau, other in ((pole, regulator), (regulator, pole)):
        ratio = math.exp(-T_REF / tau)
        weight = (tau - zero) * tau / (tau - other) * math.exp(delay / tau)
        gain += a * T_REF * weight * ratio * inverse / (1 - ratio * inverse)
    return frequency, np.abs(gain / (1 + gain))


def sampled_bandwidth(p, band=3, vctrl=0.4):
    """-3 dB point of the sampled loop."""
    frequency, magnitude = sampled_magnitude(p, band, vctrl)
    return frequency[np.flatnonzero(magnitude < 2 ** -0.5)[0]]


def textbook_bandwidth(p):
    omega = math.sqrt(p.icp_up * p.tuning.gain(3, 0.4) / (16 * (p.c1 + p.c2)))
    damping = p.r * p.c1 * omega / 2
    term = 1 + 2 * damping ** 2
    return omega * math.sqrt(term + math.sqrt(term ** 2 + 1)) / (2 * math.pi)


@pytest.mark.parametrize("changes", [{}, {"icp_up": 50e-6, "icp_dn": 50e-6}])
def test_bandwidth_of_known_loop(changes):
    p = loop(**changes)
    measured = model.bandwidth_hz(p, 3, 0.4, cycles=512)
    assert measured == pytest.approx(sampled_bandwidth(p), rel=0.002)
    # the continuous second-order formula, which ignores sampling, lies within a few percent at 5 MHz
    if not changes:
        assert measured == pytest.approx(textbook_bandwidth(p), rel=0.05)
        assert measured == pytest.approx(4.906e6, rel=0.002)


def test_bandwidth_of_planned_loop():
    # the regulator pole and 200 ps of divider delay matter here
    p = design()
    measured = model.bandwidth_hz(p, 8, 0.42, cycles=512)
    assert measured == pytest.approx(sampled_bandwidth(p, 8, 0.42), rel=0.002)
    assert measured == pytest.approx(15.44e6, rel=0.002)


def test_bandwidth_tolerance_catches_factor_two():
    base = sampled_bandwidth(loop())
    for doubled in (loop(icp_up=50e-6, icp_dn=50e-6), loop(tuning=straight_tuning(20e9))):
        assert sampled_bandwidth(doubled) > 1.5 * base


def closed_phase_margin(p):
    capacitance = p.c1 + p.c2
    omega_n = math.sqrt(p.icp_up * p.tuning.gain(3, 0.4) / (16 * capacitance))
    zero = p.r * p.c1
    damping = zero * omega_n / 2
    crossover = omega_n * math.sqrt(2 * damping ** 2 + math.sqrt(4 * damping ** 4 + 1))
    pole = p.r * p.c1 * p.c2 / capacitance
    lag = math.atan(crossover * pole) + math.atan(crossover / (2 * math.pi * p.ldo_pole_hz))
    lag += crossover * (T_REF / 2 + p.divider_delay_s)
    return math.degrees(math.atan(crossover * zero) - lag)


def second_order(damping, natural_hz=5e6, scale=1.0):
    def transfer(frequency_hz):
        s = 2j * math.pi * np.asarray(frequency_hz, dtype=float) / natural_hz
        return scale / (s ** 2 + 2 * damping * s + 1)
    return transfer


def test_peaking_of_a_known_second_order_transfer():
    # the resonant peak 1/(2*zeta*sqrt(1 - zeta^2)) is 4.85 dB at zeta 0.3, and none from zeta 1/sqrt(2)
    expected = -20 * math.log10(2 * 0.3 * math.sqrt(1 - 0.3 ** 2))
    assert model.peaking_db(second_order(0.3), 1e5, 2e8) == pytest.approx(expected, abs=1e-4)
    assert expected == pytest.approx(4.847, abs=1e-3)
    assert model.peaking_db(second_order(0.3, scale=2.0), 1e5, 2e8) == pytest.approx(expected + 6.0206, abs=1e-4)
    assert model.peaking_db(second_order(0.2), 1e5, 2e8) > expected + 3
    assert model.peaking_db(second_order(1.0), 1e5, 2e8) == 0.0
    # a transfer that stays below 1 has no peaking, never a negative one
    assert model.peaking_db(second_order(0.3, scale=0.5), 1e5, 2e8) == 0.0


def test_peaking_of_the_planned_loop():
    p = design()
    transfer = model.closed_loop_response(p, 8, 0.42, cycles=512)
    measured = model.peaking_db(transfer, F_REF / 512, 0.5 * F_REF)
    _, magnitude = sampled_magnitude(p, 8, 0.42)
    assert measured == pytest.approx(20 * math.log10(magnitude.max()), abs=0.01)
    assert 0.3 < measured < 3.0


@pytest.mark.parametrize("transfer, low, high", [
    ("not a function", 1e5, 2e8), (second_order(0.3), 2e8, 1e5), (second_order(0.3), 0.0, 2e8),
    (second_order(0.3), float("nan"), 2e8), (lambda f: np.full(np.size(f), np.nan), 1e5, 2e8),
    (lambda f: np.ones(3), 1e5, 2e8)])
def test_peaking_refuses_bad_input(transfer, low, high):
    with pytest.raises(ValueError):
        model.peaking_db(transfer, low, high)


def test_phase_margin_of_known_loop():
    p = loop(ldo_pole_hz=300e6, divider_delay_s=200e-12)
    expected = closed_phase_margin(p)
    assert model.phase_margin_deg(p, 3, 0.4) == pytest.approx(expected, abs=0.05)
    # atan(wc*tz) is 74.6 degrees at 3.86 MHz, and the lags take 2.9 degrees
    assert expected == pytest.approx(71.7, abs=0.1)
    for doubled in (replace(p, icp_up=50e-6, icp_dn=50e-6), replace(p, tuning=straight_tuning(20e9))):
        assert abs(model.phase_margin_deg(doubled, 3, 0.4) - expected) > 2.0
        assert model.phase_margin_deg(doubled, 3, 0.4) == pytest.approx(closed_phase_margin(doubled), abs=0.05)


def test_phase_margin_refuses_open_loop():
    with pytest.raises(ValueError, match="unity"):
        model.phase_margin_deg(loop(icp_up=0.0, icp_dn=0.0), 3, 0.4)


# phase step

def test_first_order_step_settling():
    # with a huge C1 each pump pulse kicks the phase by K*R*Icp*e/f_out and nothing is left over,
    # so the error falls by 1 - 10 GHz/V * 1600 ohm * 100 uA / 6.4 GHz = 0.75 a cycle
    p = loop(icp_up=100e-6, icp_dn=100e-6, r=1600.0, c1=1e-6, c2=1e-16, ldo_pole_hz=1e12,
             divider_delay_s=200e-12, pfd_overlap_s=20e-12)
    for step in (100e-12, -60e-12):
        errors = model.step_response(p, 3, 0.4, step, 12)
        expected = -step * 0.75 ** np.arange(12)
        assert errors == pytest.approx(expected, abs=1e-3 * abs(step))


def test_design_step_corrects_towards_zero():
    errors = model.step_response(design(), 8, 0.42, 100e-12, 200)
    # a late reference leaves the feedback leading, and the pump pulls it back
    assert errors[0] == pytest.approx(-100e-12, abs=1e-15)
    assert -100e-12 < errors[1] < -80e-12
    assert np.all(np.diff(errors[:10]) > 0)
    assert np.max(errors) < 0.2 * 100e-12
    assert np.max(np.abs(errors[-20:])) < 0.5e-12


def test_step_mismatch_known_answer():
    transistor = [-100e-12, -60e-12, -20e-12, 5e-12]
    assert model.step_mismatch_pct([-100e-12, -55e-12, -20e-12, 5e-12], transistor, 100e-12) == pytest.approx(5.0)
    assert model.step_mismatch_pct([-100e-12, -60e-12, -20e-12, -7e-12], transistor, 100e-12) == pytest.approx(12.0)
    assert model.step_mismatch_pct([-112e-12, -57e-12, -20e-12, 5e-12], transistor, 100e-12) == pytest.approx(12.0)
    assert model.step_mismatch_pct([100e-12, 55e-12], [100e-12, 50e-12], 100e-12) == pytest.approx(5.0)


def test_step_mismatch_divides_by_the_step_not_the_first_error():
    # first error 80 ps against a 100 ps step: 8 ps apart is 8% of the step, not 10% of the first error
    transistor = [-80e-12, -40e-12, -10e-12]
    assert model.step_mismatch_pct([-80e-12, -32e-12, -10e-12], transistor, 100e-12) == pytest.approx(8.0)
    assert model.step_mismatch_pct([-80e-12, -32e-12, -10e-12], transistor, 50e-12) == pytest.approx(16.0)
    assert model.step_mismatch_pct([-80e-12, -32e-12, -10e-12], transistor, -100e-12) == pytest.approx(8.0)
    # a first error of zero is a valid series
    assert model.step_mismatch_pct([0.0, 3e-12], [0.0, 1e-12], 100e-12) == pytest.approx(2.0)


def recorded_settling():
    """The whole transistor core's settling at tt and the parameters fitted in the same run (see the files)."""
    p = model.Parameters.from_json(CASES / "loop_tt_parameters.json")
    errors = np.loadtxt(CASES / "loop_tt_settling.csv", delimiter=",", skiprows=2)[:, 1]
    return p, errors


def recorded_mismatch(p, errors):
    predicted = model.step_response(p, 8, 0.435829, -errors[0], errors.size)
    return model.step_mismatch_pct(predicted, errors, 100e-12)


def test_step_mismatch_of_the_recorded_settling():
    p, errors = recorded_settling()
    assert errors.size == 120 and errors[0] == pytest.approx(-99.19e-12, abs=0.01e-12)
    assert recorded_mismatch(p, errors) == pytest.approx(10.2484, abs=1e-3)


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_step_mismatch_of_the_recorded_settling_catches_a_pump_off_by_two(factor):
    p, errors = recorded_settling()
    wrong = replace(p, icp_up=p.icp_up * factor, icp_dn=p.icp_dn * factor)
    assert recorded_mismatch(wrong, errors) > 20


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_step_mismatch_of_the_recorded_settling_catches_a_gain_off_by_two(factor):
    # the locking band's gain scaled about its frequency at the lock voltage, the other bands left alone
    p, errors = recorded_settling()
    centre = p.tuning.frequency(8, p.ldo_gain * 0.435829 + p.ldo_offset)
    points = [(band, vring, centre + factor * (hertz - centre)) if band == 8 else (band, vring, hertz)
              for band, vring, hertz in p.tuning.points()]
    wrong = replace(p, tuning=model.Tuning(points))
    assert wrong.tuning.gain(8, 0.44) == pytest.approx(factor * p.tuning.gain(8, 0.44))
    assert recorded_mismatch(wrong, errors) > 20


@pytest.mark.parametrize("model_errors, transistor_errors, step_s", [
    ([1.0, 2.0], [1.0, 2.0, 3.0], 1.0),
    ([1.0, 2.0, 3.0], [1.0, 2.0], 1.0),
    ([], [], 1.0),
    (["a", 2.0], [1.0, 2.0], 1.0),
    ([1.0, math.nan], [1.0, 2.0], 1.0),
    ([1.0, 2.0], [1.0, math.inf], 1.0),
    ([1.0, 2.0], [0.0, 2.0], 0.0),
    ([1.0, 2.0], [1.0, 2.0], math.nan),
    ([1.0, 2.0], [1.0, 2.0], None),
    ([1.0, 2.0], [1.0, 2.0], True),
    ([[1.0, 2.0]], [[1.0, 2.0]], 1.0),
    (None, [1.0], 1.0),
])
def test_step_mismatch_refuses_bad_series(model_errors, transistor_errors, step_s):
    with pytest.raises(ValueError):
        model.step_mismatch_pct(model_errors, transistor_errors, step_s)


# edge model

def test_first_edge_follows_phase_s():
    p = loop()
    for phase in (-300e-12, 0.0, 450e-12):
        cycle = EdgeModel(p, 3, 0.4, phase_s=phase).reference_cycle(3, 8, False, False)
        assert cycle.phase_error_s == pytest.approx(phase, abs=1e-18)
        assert cycle.div_edges == pytest.approx((phase,), abs=1e-18)
    with pytest.raises(ValueError):
        EdgeModel(p, 3, 0.4, phase_s=0.6 * T_REF)


@pytest.mark.parametrize("offset", [0.002, -0.002])
def test_open_loop_drift_and_phase_bad(offset):
    # pump off: a ring offset by 0.2 % moves the feedback edge by 16/f - T each cycle, early when fast
    p = loop(pfd_overlap_s=20e-12, window_s=60e-12)
    vctrl = 0.4 + offset * F_OUT / 10e9
    edges = EdgeModel(p, 3, vctrl)
    cycles = [edges.reference_cycle(3, 8, False, False) for _ in range(20)]
    errors = np.array([cycle.phase_error_s for cycle in cycles])
    step = 16 / (F_OUT * (1 + offset)) - T_REF
    assert np.diff(errors) == pytest.approx(np.full(19, step), rel=1e-9)
    assert math.copysign(1, errors[-1]) == -math.copysign(1, offset)

    # flagged once the pulse, with its reset overlap, outlasts the window
    flagged = np.array([cycle.phase_bad for cycle in cycles])
    assert np.array_equal(flagged, np.abs(errors) + 20e-12 > 60e-12)
    assert flagged.any() and not flagged.all()


def test_pump_sign():
    # a fast ring leads, so the pump lowers vctrl; a slow one lags and raises it
    p = design()
    for vctrl, direction in ((0.43, -1), (0.41, 1)):
        edges = EdgeModel(p, 8, vctrl)
        for _ in range(3):
            edges.reference_cycle(8, 8, True, False)
        assert math.copysign(1, edges.vctrl - vctrl) == direction


@pytest.mark.parametrize("up, down", [(21e-6, 22.05e-6), (22.05e-6, 21e-6)])
def test_static_offset_from_pump_mismatch(up, down):
    # in lock the charge per cycle is zero: up*(e + overlap) = down*overlap for a lag, and
    # up*overlap = down*(overlap - e) for a lead, so a 5% stronger down pump leaves the feedback 1.5 ps late
    p = design(icp_up=up, icp_dn=down, pfd_overlap_s=30e-12)
    errors = model.step_response(p, 8, 0.42, 0.0, 600)
    expected = 30e-12 * (down / up - 1) if down > up else 30e-12 * (1 - up / down)
    assert errors[-1] == pytest.approx(expected, abs=0.01e-12)
    assert math.copysign(1, errors[-1]) == math.copysign(1, down - up)


def test_divider_outside_trim_window():
    p = loop()
    edges = EdgeModel(p, 3, 0.4)
    for trim in (3, 13):
        cycle = edges.reference_cycle(3, trim, True, False)
        assert cycle.div_edges == ()
        assert math.isnan(cycle.phase_error_s)
    assert edges.reference_cycle(3, 3, True, False).phase_bad
    locked = EdgeModel(p, 3, 0.4).reference_cycle(3, 12, True, False)
    assert len(locked.div_edges) == 1 and not locked.phase_bad


def test_counts_of_a_fast_band():
    # band 4 runs at 1.25 times the target, so 10 reference periods hold 12 or 13 feedback edges
    tuning = Tuning([(3, 0.3, 5.4e9), (3, 0.5, 7.4e9), (4, 0.3, 7.0e9), (4, 0.5, 9.0e9)])
    edges = EdgeModel(loop(tuning=tuning), 4, 0.4)
    count = sum(len(edges.reference_cycle(4, 8, False, True).div_edges) for _ in range(10))
    assert count in (12, 13)


def test_preset_pulls_vc1_to_vmid():
    # pump off during preset, and the C1 node settles through the buffer's 700 ohm
    p = loop(vmid=0.45, c2=0.1e-12)
    edges = EdgeModel(p, 3, 0.4, phase_s=-200e-12)
    for _ in range(20):
        edges.reference_cycle(3, 8, True, True)
    elapsed = 20 * T_REF
    tau = 700.0 * (p.c1 + p.c2)
    assert edges.vc1 - 0.45 == pytest.approx(-0.05 * math.exp(-elapsed / tau), rel=0.02)
    # vctrl trails vc1 by its slope times R*C2
    assert edges.vctrl == pytest.approx(edges.vc1, abs=1e-4)


def test_curved_tuning_phase():
    # preset pulls vring from 0.41 V through the 0.42 V knee towards 0.45 V, pump off, so the ring has run
    # the integral of f(vring(t)) at every divider crossing, with vring = 0.45 - 0.04*exp(-t/tau)
    tuning = Tuning([(3, 0.30, 5.0e9), (3, 0.42, 6.2e9), (3, 0.55, 8.0e9)])
    p = loop(tuning=tuning, vmid=0.45, c2=1e-17, ldo_pole_hz=1e13, divider_delay_s=150e-12)
    tau = 700.0 * (p.c1 + p.c2)

    def cycles(time):
        knee = tau * math.log(0.04 / 0.03)
        total = 0.0
        for start, stop, slope, base in ((0.0, min(time, knee), 10e9, 6.2e9),
                                         (knee, max(time, knee), 1.8e9 / 0.13, 6.2e9)):
            constant = base + slope * (0.45 - 0.42)
            decay = -0.04 * slope * tau
            total += constant * (stop - start) + decay * (math.exp(-start / tau) - math.exp(-stop / tau))
        return total

    edges = EdgeModel(p, 3, 0.41)
    first = 6.1e9 * (T_REF / 2 - 150e-12)
    count = 0
    for index in range(20):
        reference = T_REF / 2 + index * T_REF
        for edge in edges.reference_cycle(3, 8, False, True).div_edges:
            assert cycles(reference + edge - 150e-12) == pytest.approx(first + 16 * count, abs=2e-4)
            count += 1
    assert count >= 18
    assert edges.vring > 0.42


def test_reference_cycle_refuses_unknown_band():
    edges = EdgeModel(loop(), 3, 0.4)
    with pytest.raises(ValueError, match="band 5"):
        edges.reference_cycle(5, 8, True, False)


# jitter by source

def open_loop_noise(**noise):
    return loop(icp_up=0.0, icp_dn=0.0, noise=NoiseSources(**noise))


def test_ring_noise_open_loop_integral():
    white, flicker = 600.0, 4e8
    result = model.jitter_by_source(open_loop_noise(ring_white=white, ring_flicker=flicker), 3, 0.4)
    low, high = model.JITTER_BAND_HZ
    variance = white * (1 / low - 1 / high) + flicker / 2 * (1 / low ** 2 - 1 / high ** 2)
    expected = math.sqrt(variance) / (2 * math.pi * F_OUT)
    assert result.rms_s["ring"] == pytest.approx(expected, rel=1e-3)
    assert result.total_s == pytest.approx(math.hypot(expected, result.rms_s["resistor"]), rel=1e-3)
    assert set(result.rms_s) == set(model.SOURCES)
    # L(1 MHz) = 10*log10(S/2)
    index = np.argmin(np.abs(result.offsets_hz - 1e6))
    offset = result.offsets_hz[index]
    assert result.dbc_per_hz("ring")[index] == pytest.approx(
        10 * math.log10((white / offset ** 2 + flicker / offset ** 3) / 2), abs=1e-9)


def test_resistor_and_regulator_noise_open_loop():
    # open loop, vctrl noise reaches the output phase as (2*pi*K/(2*pi*f))^2, so both fall as 1/f^2
    p = open_loop_noise(temp_k=400.0, ldo_white=1e-16, kvdd=5e9)
    result = model.jitter_by_source(p, 3, 0.4)
    low, high = model.JITTER_BAND_HZ
    share = p.c1 / (p.c1 + p.c2)
    resistor = 4 * BOLTZMANN * 400.0 * p.r * share ** 2 * 10e9 ** 2 * (1 / low - 1 / high)
    regulator = 1e-16 * 5e9 ** 2 * (1 / low - 1 / high)
    assert result.rms_s["resistor"] == pytest.approx(math.sqrt(resistor) / (2 * math.pi * F_OUT), rel=2e-3)
    assert result.rms_s["regulator"] == pytest.approx(math.sqrt(regulator) / (2 * math.pi * F_OUT), rel=2e-3)
    assert result.rms_s["ring"] == 0.0


def test_in_band_noise_multiplied_by_ratio():
    # far inside the loop the output follows the input sources times the ratio
    noise = NoiseSources(ref_floor_dbc=-150.0, divider_jitter_s=50e-15, cp_white=4e-24)
    result = model.jitter_by_source(design(noise=noise), 8, 0.42)
    at_10k = {source: result.dbc_per_hz(source)[0] for source in model.SOURCES}
    assert at_10k["reference"] == pytest.approx(-150.0 + 20 * math.log10(16), abs=0.01)
    divider = 2 * (2 * math.pi * F_REF * 50e-15) ** 2 / F_REF * 16 ** 2
    assert at_10k["divider"] == pytest.approx(10 * math.log10(divider / 2), abs=0.01)
    pump = 4e-24 * (2 * math.pi / 21e-6) ** 2 * 16 ** 2
    assert at_10k["charge_pump"] == pytest.approx(10 * math.log10(pump / 2), abs=0.01)


def test_edge_jitter_known_floor():
    # 1 ps rms on every compared edge at 400 MHz is a -138.0 dBc/Hz floor at the PFD, 24.1 dB higher at the output
    result = model.jitter_by_source(design(noise=NoiseSources(divider_jitter_s=1e-12)), 8, 0.42)
    assert result.dbc_per_hz("divider")[0] == pytest.approx(-138.0 + 24.08, abs=0.05)
    assert 0.1e-12 < result.rms_s["divider"] < 1e-12


def test_total_phase_noise_at_an_offset_of_the_grid():
    # open loop the ring and the filter resistor's noise reach the output unshaped, and their densities add
    white, flicker = 600.0, 4e8
    p = open_loop_noise(ring_white=white, ring_flicker=flicker)
    result = model.jitter_by_source(p, 3, 0.4)
    share = p.c1 / (p.c1 + p.c2)
    resistor = 4 * BOLTZMANN * p.noise.temp_k * p.r * share ** 2 * 10e9 ** 2
    for offset in (10e3, 100e3, 1e6, 10e6):
        density = white / offset ** 2 + flicker / offset ** 3 + resistor / offset ** 2
        assert result.total_dbc_per_hz(offset) == pytest.approx(10 * math.log10(density / 2), abs=0.01)
    # at 1 MHz the resistor is 2.5 times the ring, so the ring alone would read 5.4 dB low
    ring_alone = 10 * math.log10((white / 1e12 + flicker / 1e18) / 2)
    assert result.total_dbc_per_hz(1e6) == pytest.approx(ring_alone + 5.4, abs=0.1)


def jitter_on(offsets, **spectra):
    offsets = np.asarray(offsets, dtype=float)
    return model.Jitter(offsets, {name: value(offsets) for name, value in spectra.items()}, {}, 0.0)


def test_total_phase_noise_between_grid_points_is_interpolated():
    result = jitter_on([1e4, 1e5, 1e6], ring=lambda f: 1e-2 / f ** 2, resistor=lambda f: 1e-2 / f ** 2)
    # a 1/f^2 density is a straight line in dB against log frequency, and two equal sources add 3 dB
    assert result.total_dbc_per_hz(3e4) == pytest.approx(10 * math.log10(1e-2 / 3e4 ** 2), abs=1e-9)
    assert result.total_dbc_per_hz(1e5 * (1 + 1e-12)) == pytest.approx(-120.0, abs=1e-9)
    kinked = jitter_on([1e4, 1e5, 1e6], ring=lambda f: np.array([1e-8, 1e-11, 1e-14]))
    assert kinked.total_dbc_per_hz(1e5) == pytest.approx(10 * math.log10(0.5e-11), abs=1e-9)


@pytest.mark.parametrize("offset", [5e3, 2e6, -1e5, float("nan"), "1 MHz", None])
def test_total_phase_noise_refuses_an_offset_off_the_grid(offset):
    result = jitter_on([1e4, 1e5, 1e6], ring=lambda f: 1e-2 / f ** 2)
    with pytest.raises(ValueError):
        result.total_dbc_per_hz(offset)


def test_total_phase_noise_refuses_a_silent_loop():
    with pytest.raises(ValueError):
        jitter_on([1e4, 1e5, 1e6], ring=lambda f: 0 * f).total_dbc_per_hz(1e5)
    with pytest.raises(ValueError):
        jitter_on([1e4, 1e5, 1e6], ring=lambda f: 0 * f).total_dbc_per_hz(3e5)


def test_jitter_needs_noise_sources():
    with pytest.raises(ValueError, match="noise"):
        model.jitter_by_source(loop(), 3, 0.4)
    with pytest.raises(ValueError):
        NoiseSources(ring_white=-1.0)


# parameter files

def test_parameters_round_trip(tmp_path):
    p = Parameters.from_json(CASES / "model_params.json")
    assert p.tuning.bands == (7, 8, 9)
    assert p.trim_window == (5, 11)
    assert p.noise.kvdd is None
    path = tmp_path / "again.json"
    p.to_json(path)
    assert Parameters.from_json(path) == p


def edited(tmp_path, change):
    data = json.loads((CASES / "model_params.json").read_text())
    change(data)
    path = tmp_path / "edited.json"
    path.write_text(json.dumps(data))
    return path


@pytest.mark.parametrize("change, message", [
    (lambda data: data.pop("c1"), "missing c1"),
    (lambda data: data.pop("noise"), "missing noise"),
    (lambda data: data.update(r="3k3"), "r"),
    (lambda data: data.update(r=True), "r"),
    (lambda data: data.update(c2=-1e-12), "c2"),
    (lambda data: data.update(icp_up=None), "icp_up"),
    (lambda data: data.update(rscale=1.2), "unknown rscale"),
    (lambda data: data.update(ratio=16.5), "ratio"),
    (lambda data: data.update(trim_window=[11, 5]), "trim_window"),
    (lambda data: data.update(trim_window=[5]), "trim_window"),
    (lambda data: data.update(tuning={"points": [[8, 0.4, 6.4e9]]}), "one point"),
    (lambda data: data.update(tuning=[[8, 0.4, 6.4e9], [8, 0.5, 7e9]]), "tuning"),
    (lambda data: data["noise"].pop("temp_k"), "noise"),
    (lambda data: data["noise"].update(cp_white="loud"), "cp_white"),
])
def test_from_json_refuses_bad_parameter(tmp_path, change, message):
    with pytest.raises(ValueError, match=message):
        Parameters.from_json(edited(tmp_path, change))


def test_from_json_refuses_non_finite_and_garbled(tmp_path):
    text = (CASES / "model_params.json").read_text()
    path = tmp_path / "nan.json"
    path.write_text(text.replace('"r": 3300.0', '"r": NaN'))
    with pytest.raises(ValueError, match="non-finite"):
        Parameters.from_json(path)
    path.write_text(text[: len(text) // 2])
    with pytest.raises(ValueError, match="not JSON"):
        Parameters.from_json(path)
    path.write_text("[1, 2]")
    with pytest.raises(ValueError, match="object"):
        Parameters.from_json(path)
    with pytest.raises(ValueError, match="cannot read"):
        Parameters.from_json(tmp_path / "absent.json")


# noise plot

def test_plot_noise_writes_png(tmp_path):
    from benches import plot_noise

    target = tmp_path / "noise.png"
    plot_noise.main(str(CASES / "model_params.json"), "8", "0.42", str(target))
    assert target.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert target.stat().st_size < 200_000


def test_plot_noise_refuses_bad_input(tmp_path):
    from benches import plot_noise

    with pytest.raises(ValueError):
        plot_noise.main(str(tmp_path / "absent.json"), "8", "0.42", str(tmp_path / "noise.png"))
    with pytest.raises(ValueError):
        plot_noise.main(str(CASES / "model_params.json"), "12", "0.42", str(tmp_path / "noise.png"))
    assert not (tmp_path / "noise.png").exists()


# enables, pump code and trim_n

def pumped_charge(parameters, **codes):
    """vctrl after four cycles of a feedback edge 200 ps late, so up alone pumps for 200 ps a cycle."""
    edge = EdgeModel(parameters, 3, 0.4, phase_s=200e-12)
    for _ in range(4):
        record = edge.reference_cycle(3, 8, True, False, **codes)
    return edge.vctrl, record


def test_no_edges_or_pump_without_both_enables():
    p = loop()
    for enables in ({"en_bias": False}, {"en_ldo": False}, {"en_bias": False, "en_ldo": False}):
        vctrl, record = pumped_charge(p, **enables)
        assert record.div_edges == () and vctrl == pytest.approx(0.4, abs=1e-12)
    vctrl, record = pumped_charge(p, en_bias=True, en_ldo=True)
    assert record.div_edges and vctrl > 0.4 + 1e-4


def test_pump_current_follows_its_code():
    # a flat tuning holds the phase error, so the charge scales with the current alone
    codes = ((10e-6, 10e-6), (25e-6, 25e-6), (50e-6, 50e-6), (75e-6, 75e-6))
    p = loop(pump_codes=codes, tuning=straight_tuning(1.0))
    base = pumped_charge(p)[0] - 0.4
    assert pumped_charge(p, icp=1)[0] - 0.4 == pytest.approx(base, rel=1e-9)
    assert pumped_charge(p, icp=2)[0] - 0.4 == pytest.approx(2 * base, rel=0.01)
    assert pumped_charge(p, icp=0)[0] - 0.4 == pytest.approx(0.4 * base, rel=0.01)


def test_pump_code_without_a_measurement_fails():
    with pytest.raises(ValueError, match="icp code 2"):
        pumped_charge(loop(), icp=2)
    with pytest.raises(ValueError):
        pumped_charge(loop(), icp=4)


@pytest.mark.parametrize("codes", [((1e-6, 1e-6),) * 3, ((1e-6,),) * 4, ((25e-6, 25e-6), (25e-6, 26e-6), (1, 1), (1, 1)),
                                   ((-1e-6, 1e-6), (25e-6, 25e-6), (1e-6, 1e-6), (1e-6, 1e-6)), "garbled"])
def test_pump_codes_are_checked(codes):
    with pytest.raises(ValueError):
        loop(pump_codes=codes)


def test_other_trim_n_does_not_divide():
    p = loop(trim_n=8)
    assert pumped_charge(p, trim_n=8)[1].div_edges
    assert pumped_charge(p, trim_n=12)[1].div_edges == ()


def test_pump_codes_round_trip(tmp_path):
    codes = ((10e-6, 11e-6), (25e-6, 25e-6), (50e-6, 49e-6), (75e-6, 76e-6))
    p = loop(pump_codes=codes, trim_n=6, icp_code=1)
    p.to_json(tmp_path / "p.json")
    back = Parameters.from_json(tmp_path / "p.json")
    assert back.pump_codes == codes and back.trim_n == 6 and back.icp_code == 1


def test_lock_vctrl_is_where_the_tuning_reaches_the_output():
    p = design(ldo_gain=0.98, ldo_offset=2e-3)
    vctrl = model.lock_vctrl(p, 8)
    assert 0.98 * vctrl + 2e-3 == pytest.approx(0.42, abs=1e-9)
    steep = design(gain=32e9)
    assert model.lock_vctrl(steep, 8) == pytest.approx(0.42, abs=1e-9)
    # 4 MHz slow at 16 GHz/V is 0.25 mV below the lock
    assert model.lock_vctrl(design(), 8, F_OUT - 4e6) == pytest.approx(0.42 - 0.25e-3, abs=1e-9)
    assert model.lock_vctrl(design(), 8, F_OUT + 4e6) == pytest.approx(0.42 + 0.25e-3, abs=1e-9)


def test_lock_vctrl_refuses_a_band_that_misses_the_output():
    low = replace(design(), tuning=Tuning([(8, 0.30, 5.0e9), (8, 0.55, 6.0e9)]))
    with pytest.raises(ValueError, match="does not reach"):
        model.lock_vctrl(low, 8)
    with pytest.raises(ValueError):
        model.lock_vctrl(design(), 9)


def test_bandwidth_of_a_given_transfer_is_the_same():
    p = design()
    transfer = model.closed_loop_response(p, 8, 0.42, cycles=256)
    assert model.bandwidth_hz(p, 8, 0.42, cycles=256, transfer=transfer) == model.bandwidth_hz(p, 8, 0.42, cycles=256)
    # a transfer of another loop gives that loop's bandwidth, so the one passed in is the one used
    other = model.closed_loop_response(design(gain=8e9), 8, 0.42, cycles=256)
    assert model.bandwidth_hz(p, 8, 0.42, cycles=256, transfer=other) < 0.8 * model.bandwidth_hz(p, 8, 0.42, cycles=256)

import math
from pathlib import Path

import numpy as np
import pytest

from pamring import measure

CASES = Path(__file__).parent / "cases"
F_REF = 400e6
T_REF = 1.0 / F_REF
T_OUT = T_REF / 16


def square_wave(period, high, cycles, step=0.25e-12, delay=0.0):
    samples = np.arange(round(cycles * period / step))
    phase = np.mod(samples - round(delay / step), round(period / step))
    return samples * step, np.where(phase < round(high / step), 0.7, 0.0)


def modulated_edges(beta, phase=0.0, cycles=8, extra=0, offset=0.0):
    index = np.arange(16 * cycles + extra)
    nominal = offset + index * T_OUT
    theta = beta * np.sin(2 * np.pi * F_REF * index * T_OUT + phase)
    return nominal + theta * T_OUT / (2 * np.pi)


def write(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    return path


# wrdata reader

def test_read_wrdata_ngspice_sample():
    data = measure.read_wrdata(CASES / "rc_step.txt", ["v(in)", "v(out)", "i(vin)"])
    assert set(data) == {"time", "v(in)", "v(out)", "i(vin)"}
    assert data["time"].size == 66
    assert data["time"][0] == 0.0
    assert data["time"][-1] == pytest.approx(200e-12, abs=1e-18)
    assert data["v(in)"][-1] == pytest.approx(0.7)
    assert data["v(out)"][-1] == pytest.approx(0.7, abs=1e-3)
    assert np.all(data["i(vin)"] <= 0)


def test_read_wrdata_rc_delay():
    data = measure.read_wrdata(CASES / "rc_step.txt", ["v(in)", "v(out)"])
    start = measure.edge_times(data["time"], data["v(in)"], 0.35)
    end = measure.edge_times(data["time"], data["v(out)"], 0.35)
    assert start == pytest.approx([12.5e-12], abs=1e-18)
    # a 5 ps ramp into a 20 ps rc gives 13.9 ps of delay at 50 %
    assert end[0] - start[0] == pytest.approx(13.9e-12, abs=0.3e-12)


def test_read_wrdata_rc_charge():
    data = measure.read_wrdata(CASES / "rc_step.txt", ["v(out)", "i(vin)"])
    time, out = data["time"], data["v(out)"]
    power = measure.average_power(time, -data["i(vin)"], 0.7, 15e-12, 200e-12)
    charge = 20e-15 * (out[-1] - np.interp(15e-12, time, out))
    assert power == pytest.approx(0.7 * charge / 185e-12, rel=0.01)


def test_read_wrdata_case_and_single_name(tmp_path):
    path = write(tmp_path, " time v(OUT)\n 0 1\n 1e-12 2\n")
    data = measure.read_wrdata(path, "v(out)")
    assert list(data["v(out)"]) == [1.0, 2.0]


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        measure.read_wrdata(tmp_path / "absent.txt", ["v(out)"])
    with pytest.raises(ValueError, match="cannot read"):
        measure.read_wrdata(None, ["v(out)"])


@pytest.mark.parametrize(
    "text, message",
    [
        ("", "empty"),
        (" time v(out)\n", "data rows"),
        (" time v(out)\n 0 1\n", "data rows"),
        (" time v(out)\n 0 1\n 1e-12 2\n", "no vector"),
        (" time v(in)\n 0 1\n 1e-12\n", "garbled"),
        (" time v(in)\n 0 1\n 1e-12 x\n", "garbled"),
        (" time v(in)\n 0 1 2\n 1e-12 2 3\n", "values per row"),
        (" time v(in)\n 0 1\n 1e-12 nan\n", "non-finite"),
        (" time v(in)\n 0 1\n 0 2\n", "increasing"),
        (" time v(in)\n 1e-12 1\n 0 2\n", "increasing"),
        (" v(in) time\n 1 0\n 2 1e-12\n", "expected 'time'"),
        (" time v(in) time v(out)\n 0 1 0 1\n 1e-12 2 1e-12 2\n", "wr_singlescale"),
        (" time v(in) v(in)\n 0 1 1\n 1e-12 2 2\n", "appears 2 times"),
    ],
)
def test_read_wrdata_rejects(tmp_path, text, message):
    with pytest.raises(ValueError, match=message):
        measure.read_wrdata(write(tmp_path, text), ["v(in)"])


# edges

def test_edge_times_square_wave():
    period, high = 156.25e-12, 40e-12
    time, wave = square_wave(period, high, 5, delay=10e-12)
    rising = measure.edge_times(time, wave, 0.35)
    falling = measure.edge_times(time, wave, 0.35, rising=False)
    assert rising[:2] == pytest.approx([9.875e-12, 9.875e-12 + period], abs=1e-15)
    assert falling[0] - rising[0] == pytest.approx(high, abs=1e-15)
    assert np.diff(rising) == pytest.approx(np.full(4, period), abs=1e-15)


def test_edge_times_interpolates():
    time = np.array([0.0, 1e-12, 2e-12])
    wave = np.array([0.0, 0.2, 1.0])
    assert measure.edge_times(time, wave, 0.8) == pytest.approx([1.75e-12], abs=1e-18)
    falling = measure.edge_times(time, wave[::-1], 0.8, rising=False)
    assert falling == pytest.approx([0.25e-12], abs=1e-18)
    assert measure.edge_times(time, wave, 0.8, rising=False).size == 0


def test_edge_times_touch_is_no_edge():
    time = np.arange(5) * 1e-12
    wave = np.array([0.0, 0.35, 0.0, 0.35, 0.0])
    assert measure.edge_times(time, wave, 0.35).size == 0
    assert measure.edge_times(time, wave, 0.35, rising=False).size == 0


def test_edge_times_flat_wave_is_empty():
    time = np.arange(10) * 1e-12
    assert measure.edge_times(time, np.zeros(10), 0.35).size == 0


@pytest.mark.parametrize(
    "time, wave, level",
    [
        ([0.0, 1.0, 2.0], [0.0, 1.0], 0.5),
        ([0.0, 1.0], [0.0, math.nan], 0.5),
        ([0.0, math.inf], [0.0, 1.0], 0.5),
        ([0.0, 1.0], [0.0, 1.0], math.nan),
        ([0.0], [0.0], 0.5),
        ([], [], 0.5),
        ([1.0, 0.0], [0.0, 1.0], 0.5),
        ([0.0, 1.0], ["a", "b"], 0.5),
        (None, [0.0, 1.0], 0.5),
    ],
)
def test_edge_times_rejects(time, wave, level):
    with pytest.raises(ValueError):
        measure.edge_times(time, wave, level)


# frequency

def test_frequency_known():
    edges = 3e-9 + np.arange(64) * T_OUT
    assert measure.frequency(edges) == pytest.approx(6.4e9, rel=1e-9)


def test_frequency_ignores_alternating_jitter():
    edges = np.arange(64) * T_OUT + np.where(np.arange(64) % 2, 1e-12, -1e-12)
    assert measure.frequency(edges) == pytest.approx(6.4e9, rel=1e-4)


@pytest.mark.parametrize("edges", [[], [1e-9], [1e-9, math.nan], [2e-9, 1e-9], [1e-9, 1e-9]])
def test_frequency_rejects(edges):
    with pytest.raises(ValueError):
        measure.frequency(edges)


# phase errors

def test_phase_errors_lag_is_positive():
    ref = np.arange(20) * T_REF
    used, errors = measure.phase_errors(ref, ref + 37e-12)
    assert used == pytest.approx(ref, abs=1e-18)
    assert errors == pytest.approx(np.full(20, 37e-12), abs=1e-16)


def test_phase_errors_lead_is_negative():
    ref = np.arange(20) * T_REF
    _, errors = measure.phase_errors(ref, ref - 37e-12)
    assert errors == pytest.approx(np.full(20, -37e-12), abs=1e-16)


def test_phase_errors_from_square_waves():
    time, ref_wave = square_wave(T_REF, T_REF / 2, 6)
    _, fb_wave = square_wave(T_REF, T_REF / 2, 6, delay=37e-12)
    ref = measure.edge_times(time, ref_wave, 0.35)
    fb = measure.edge_times(time, fb_wave, 0.35)
    _, errors = measure.phase_errors(ref, fb)
    assert errors == pytest.approx(np.full(errors.size, 37e-12), abs=1e-15)


def test_phase_errors_nearest_edge():
    ref = np.arange(10) * T_REF
    fb = np.sort(np.concatenate([ref + 0.3 * T_REF, ref - 0.1 * T_REF]))
    _, errors = measure.phase_errors(ref, fb)
    assert errors == pytest.approx(np.full(10, -0.1 * T_REF), abs=1e-18)


def test_phase_errors_drops_unpaired_reference_edges():
    ref = np.arange(10) * T_REF
    fb = ref[4:] + 20e-12
    used, errors = measure.phase_errors(ref, fb)
    assert used == pytest.approx(ref[4:], abs=1e-18)
    assert errors == pytest.approx(np.full(6, 20e-12), abs=1e-18)


def test_phase_errors_half_period_bound():
    ref = np.arange(10) * T_REF
    fb = np.append(ref[:5] + 20e-12, 9.6 * T_REF)
    used, errors = measure.phase_errors(ref, fb)
    assert used == pytest.approx(ref[:5], abs=1e-18)
    assert errors == pytest.approx(np.full(5, 20e-12), abs=1e-18)


def test_phase_errors_rejects_too_few_pairs():
    ref = np.arange(10) * T_REF
    with pytest.raises(ValueError, match="at least 2"):
        measure.phase_errors(ref, [ref[-1] + 1e-12])
    with pytest.raises(ValueError, match="at least 2"):
        measure.phase_errors(ref, ref + 0.6 * T_REF + 100 * T_REF)


@pytest.mark.parametrize(
    "ref, fb",
    [
        ([0.0], [0.0]),
        ([0.0, T_REF], []),
        ([0.0, math.nan], [0.0, T_REF]),
        ([0.0, T_REF], [T_REF, 0.0]),
    ],
)
def test_phase_errors_rejects(ref, fb):
    with pytest.raises(ValueError):
        measure.phase_errors(ref, fb)


# settled error

def test_settled_error_both_orders():
    assert measure.settled_error([9.0, 1.0, 3.0, -5.0], cycles=3) == 5.0
    assert measure.settled_error([9.0, 1.0, -5.0, 3.0], cycles=3) == 5.0
    assert measure.settled_error([9.0, 1.0, 5.0, -3.0], cycles=3) == 5.0


def test_settled_error_ignores_earlier_cycles():
    errors = np.concatenate([[100e-12, -80e-12], np.full(8, 2e-12)])
    assert measure.settled_error(errors) == pytest.approx(2e-12, abs=1e-18)
    assert measure.settled_error(errors, cycles=9) == pytest.approx(80e-12, abs=1e-18)


@pytest.mark.parametrize(
    "errors, cycles",
    [(np.ones(7), 8), ([], 1), ([1.0, math.nan], 2), (np.ones(8), 0), (np.ones(8), 2.5)],
)
def test_settled_error_rejects(errors, cycles):
    with pytest.raises(ValueError):
        measure.settled_error(errors, cycles)


# reference spur

def test_spur_known_beta():
    assert measure.spur_dbc(modulated_edges(1e-3), F_REF) == pytest.approx(-66.02, abs=0.01)


def test_spur_doubles_with_beta():
    single = measure.spur_dbc(modulated_edges(1e-3), F_REF)
    double = measure.spur_dbc(modulated_edges(2e-3), F_REF)
    assert double - single == pytest.approx(6.02, abs=0.01)


@pytest.mark.parametrize("phase", [0.0, 0.7, math.pi / 2, 2.0, math.pi])
def test_spur_independent_of_phase(phase):
    assert measure.spur_dbc(modulated_edges(1e-3, phase), F_REF) == pytest.approx(
        -66.02, abs=0.01
    )


@pytest.mark.parametrize("extra", [0, 1, 7, 15])
def test_spur_trims_to_whole_cycles(extra):
    edges = modulated_edges(1e-3, 0.4, cycles=4, extra=extra, offset=1.3e-6)
    assert measure.spur_dbc(edges, F_REF) == pytest.approx(-66.02, abs=0.01)


@pytest.mark.parametrize("harmonic", [2, 3, 7, 8])
def test_spur_ignores_other_harmonics(harmonic):
    index = np.arange(16 * 8)
    theta = 1e-2 * np.sin(2 * np.pi * harmonic * F_REF * index * T_OUT + 0.3)
    edges = modulated_edges(1e-3) + theta * T_OUT / (2 * np.pi)
    assert measure.spur_dbc(edges, F_REF) == pytest.approx(-66.02, abs=0.01)


def test_spur_pure_edges_is_low():
    assert measure.spur_dbc(np.arange(256) * T_OUT, F_REF) == -200.0
    assert measure.spur_dbc(2e-6 + np.arange(256) * T_OUT, F_REF) < -150.0


@pytest.mark.parametrize(
    "edges, f_ref",
    [
        (np.arange(20) * T_OUT, F_REF),
        (np.arange(256) * T_OUT, 0.0),
        (np.arange(256) * T_OUT, math.nan),
        (np.arange(256) * T_OUT, 2.5e9),
        (np.append(np.arange(255) * T_OUT, math.nan), F_REF),
        (np.arange(256)[::-1] * T_OUT, F_REF),
        ([], F_REF),
    ],
)
def test_spur_rejects(edges, f_ref):
    with pytest.raises(ValueError):
        measure.spur_dbc(edges, f_ref)


# supply power

def test_average_power_constant_current():
    time = np.linspace(0.0, 10e-9, 101)
    current = np.full(101, 2e-3)
    assert measure.average_power(time, current, 0.7, 1e-9, 9e-9) == pytest.approx(1.4e-3)


def test_average_power_window_between_samples():
    time = np.array([0.0, 1e-9, 2e-9])
    current = np.array([0.0, 1e-3, 0.0])
    # triangle from 0.5 ns to 1.5 ns averages 0.75 mA
    power = measure.average_power(time, current, 0.7, 0.5e-9, 1.5e-9)
    assert power == pytest.approx(0.7 * 0.75e-3)


def test_average_power_sign_and_voltage_array():
    time = np.linspace(0.0, 1e-9, 11)
    volts = np.full(11, 0.7)
    source = np.full(11, -1e-3)
    assert measure.average_power(time, -source, volts, 0.0, 1e-9) == pytest.approx(0.7e-3)
    assert measure.average_power(time, source, volts, 0.0, 1e-9) == pytest.approx(-0.7e-3)


@pytest.mark.parametrize(
    "current, volts, start, stop",
    [
        (np.ones(11), 0.7, 0.5e-9, 0.5e-9),
        (np.ones(11), 0.7, 0.6e-9, 0.5e-9),
        (np.ones(11), 0.7, -0.1e-9, 0.5e-9),
        (np.ones(11), 0.7, 0.5e-9, 1.1e-9),
        (np.ones(10), 0.7, 0.0, 1e-9),
        (np.ones(11), np.ones(10), 0.0, 1e-9),
        (np.append(np.ones(10), math.nan), 0.7, 0.0, 0.5e-9),
        (np.ones(11), math.nan, 0.0, 1e-9),
        (np.ones(11), "vdd", 0.0, 1e-9),
        (np.ones(11), 0.7, None, 1e-9),
    ],
)
def test_average_power_rejects(current, volts, start, stop):
    time = np.linspace(0.0, 1e-9, 11)
    with pytest.raises(ValueError):
        measure.average_power(time, current, volts, start, stop)


# supply bounce

def bounce(amplitude, step=1.7e-12, stop=51e-9):
    time = np.arange(0.0, stop, step)
    time = np.sort(np.concatenate([time, time[1:-1:5] + 0.3 * step]))
    wave = 0.7 + amplitude * np.sin(2 * np.pi * 6.4e9 * time + 0.4)
    # start-up dip before the window
    wave[time < 5e-9] -= 0.3
    return time, wave


def test_peak_to_peak_of_a_known_sinusoid():
    time, wave = bounce(20e-3)
    assert measure.peak_to_peak(time, wave, 20e-9, 50e-9) == pytest.approx(40e-3, rel=0.01)
    assert measure.peak_to_peak(time, wave, 2e-9, 50e-9) == pytest.approx(0.34, rel=0.01)


def test_peak_to_peak_interpolates_the_window_ends():
    time = np.array([0.0, 1e-9, 2e-9])
    wave = np.array([0.0, 1.0, 0.0])
    assert measure.peak_to_peak(time, wave, 0.25e-9, 0.75e-9) == pytest.approx(0.5)
    assert measure.peak_to_peak(time, wave, 0.5e-9, 1.75e-9) == pytest.approx(0.75)


@pytest.mark.parametrize("change", [
    {"wave": np.array([])}, {"wave": np.append(np.ones(10), math.nan)}, {"wave": np.ones(10)},
    {"wave": "garbled"}, {"time": np.linspace(1e-9, 0.0, 11)}, {"start": 0.8e-9, "stop": 0.5e-9},
    {"start": -0.1e-9}, {"stop": 1.1e-9}, {"start": None},
])
def test_peak_to_peak_rejects(change):
    arguments = {"time": np.linspace(0.0, 1e-9, 11), "wave": np.ones(11), "start": 0.2e-9, "stop": 0.8e-9} | change
    with pytest.raises(ValueError):
        measure.peak_to_peak(**arguments)


# worst of several

@pytest.mark.parametrize(
    "values, expected",
    [
        ([1.0, -3.0, 2.0], -3.0),
        ([2.0, -3.0, 1.0], -3.0),
        ([3.0, -2.0], 3.0),
        ([-2.0, 3.0], 3.0),
        ([-4.0, 1.0], -4.0),
        ([1.0, -4.0], -4.0),
        ([5e-12], 5e-12),
    ],
)
def test_worst(values, expected):
    assert measure.worst(values) == expected


@pytest.mark.parametrize("values", [[], [1.0, math.nan], [[1.0, 2.0]], "x"])
def test_worst_rejects(values):
    with pytest.raises(ValueError):
        measure.worst(values)


# spur from the control's ripple

def ripple(amplitude, phase=0.3, step=3e-12, cycles=12, drift=2e-3):
    time = np.arange(0.0, cycles * T_REF, step)
    # uneven steps, as a transient writes them
    time = np.sort(np.concatenate([time, time[1:-1:7] + 0.4 * step]))
    wave = 0.41 + drift * time / time[-1] + amplitude * np.cos(2 * np.pi * F_REF * time + phase)
    wave += 3 * amplitude * np.cos(2 * np.pi * 2 * F_REF * time)
    return time, wave


def test_tone_amplitude_of_a_known_sinusoid():
    time, wave = ripple(50e-6)
    assert measure.tone_amplitude(time, wave, F_REF, T_REF, 10) == pytest.approx(50e-6, rel=0.01)


def test_control_spur_of_a_known_sinusoid():
    time, wave = ripple(50e-6)
    # 17.6 GHz/V, 50 uV: beta = 2.2e-3, one sideband at -59.2 dBc
    expected = 20 * math.log10(17.6e9 * 50e-6 / (2 * F_REF))
    assert measure.control_spur_dbc(time, wave, 17.6e9, F_REF, T_REF, 10) == pytest.approx(expected, abs=0.1)
    assert expected == pytest.approx(-59.17, abs=0.01)


def test_control_spur_moves_6_db_with_twice_the_amplitude():
    low = measure.control_spur_dbc(*ripple(25e-6), 17.6e9, F_REF, T_REF, 10)
    high = measure.control_spur_dbc(*ripple(50e-6, phase=1.9), 17.6e9, F_REF, T_REF, 10)
    assert high - low == pytest.approx(20 * math.log10(2), abs=0.1)
    assert measure.control_spur_dbc(*ripple(50e-6), 2 * 17.6e9, F_REF, T_REF, 10) == pytest.approx(high + 6.02, abs=0.1)


def test_control_spur_floor_without_ripple():
    time, wave = ripple(0.0)
    assert measure.control_spur_dbc(time, wave, 17.6e9, F_REF, T_REF, 10) < -150


@pytest.mark.parametrize("change", [
    {"time": np.array([])}, {"wave": np.array([0.4, np.nan])}, {"start": 5 * T_REF}, {"cycles": 0},
    {"gain": 0.0}, {"f_ref": -F_REF}, {"wave": "garbled"},
])
def test_control_spur_rejects(change):
    time, wave = ripple(50e-6)
    arguments = {"time": time, "wave": wave, "gain": 17.6e9, "f_ref": F_REF, "start": T_REF, "cycles": 10} | change
    with pytest.raises(ValueError):
        measure.control_spur_dbc(**arguments)


# pulse widths and sampled flags

def test_pulse_widths_of_known_pulses():
    time = np.arange(0.0, 1e-9, 1e-12)
    wave = np.zeros_like(time)
    wave[(time >= 100e-12) & (time < 130e-12)] = 0.7
    wave[(time >= 600e-12) & (time < 660e-12)] = 0.7
    widths = measure.pulse_widths(time, wave, 0.35, [(50e-12, 500e-12), (500e-12, 950e-12)])
    assert widths == pytest.approx([30e-12, 60e-12], abs=1e-13)
    with pytest.raises(ValueError):
        measure.pulse_widths(time, wave, 0.35, [(200e-12, 500e-12)])


def flag_case(flag_at):
    time = np.arange(0.0, 40 * 2.5e-9, 1e-12)
    clock = np.where((time % 2.5e-9) < 1.25e-9, 0.7, 0.0)
    clock[time < 1e-9] = 0.0
    flag = np.zeros_like(time)
    for start, width in flag_at:
        flag[(time >= start) & (time < start + width)] = 0.7
    return time, clock, flag


def test_flagged_cycles_count_pulses_on_the_sampling_edge():
    # clock edges at 2.5 ns steps from 2.5 ns; one pulse spans the edge at 50 ns, one lies between edges
    time, clock, flag = flag_case([(49.98e-9, 60e-12), (61.0e-9, 200e-12)])
    assert measure.flagged_cycles(time, clock, flag, 0.35, 32) == 1
    time, clock, flag = flag_case([(49.98e-9, 60e-12), (74.98e-9, 60e-12)])
    assert measure.flagged_cycles(time, clock, flag, 0.35, 32) == 2
    # an edge before the last 32 is not counted
    time, clock, flag = flag_case([(4.98e-9, 60e-12)])
    assert measure.flagged_cycles(time, clock, flag, 0.35, 32) == 0
    with pytest.raises(ValueError):
        measure.flagged_cycles(time, clock, flag, 0.35, 64)
    with pytest.raises(ValueError):
        measure.flagged_cycles(time, clock, flag[:-1], 0.35, 32)


# the ripple's tone in an edge series

def ripple_edges(amplitude, frequency=100e6, tail=0.0, tau=40e-9, harmonic=0.0, stop=300e-9, f_out=6.4e9):
    grid = np.arange(0.0, stop, 1 / f_out)
    angle = 2 * math.pi * frequency * grid
    return grid + amplitude / 2 * np.sin(angle) + harmonic / 2 * np.sin(2 * angle + 0.3) + tail * np.exp(-grid / tau)


def test_tone_jitter_reads_a_known_tone():
    edges = ripple_edges(0.6e-12)
    assert measure.tone_jitter_pp(edges, 100e6, 100e-9, 130e-9) == pytest.approx(0.6e-12, rel=0.01)
    assert measure.tone_jitter_pp(ripple_edges(1.2e-12), 100e6, 100e-9, 130e-9) == pytest.approx(1.2e-12, rel=0.01)


def test_tone_jitter_leaves_out_an_exponential_tail():
    edges = ripple_edges(0.6e-12, tail=-3e-12)
    assert measure.tone_jitter_pp(edges, 100e6, 100e-9, 130e-9) == pytest.approx(0.6e-12, rel=0.05)
    # the tail alone moves the edges by more than the tone over the window
    inside = (edges > 100e-9) & (edges < 130e-9)
    assert np.ptp(edges[inside] - np.arange(inside.sum()) / 6.4e9 - edges[inside][0]) > 0.6e-12


def test_tone_jitter_keeps_the_harmonics():
    edges = ripple_edges(0.0, harmonic=0.4e-12)
    assert measure.tone_jitter_pp(edges, 100e6, 100e-9, 130e-9) == pytest.approx(0.4e-12, rel=0.02)
    assert measure.tone_jitter_pp(edges, 100e6, 100e-9, 130e-9, harmonics=1) < 0.05e-12


def test_tone_jitter_ignores_a_tone_at_another_frequency():
    edges = ripple_edges(0.6e-12, frequency=137e6)
    assert measure.tone_jitter_pp(edges, 100e6, 100e-9, 130e-9) < 0.15e-12


@pytest.mark.parametrize("edges, start, stop", [
    (np.array([1e-9, 2e-9]), 0.0, 30e-9),
    (ripple_edges(0.6e-12)[::-1], 100e-9, 130e-9),
    (np.append(ripple_edges(0.6e-12), np.nan), 100e-9, 130e-9),
    (ripple_edges(0.6e-12), 100e-9, 105e-9),
    (ripple_edges(0.6e-12), 130e-9, 100e-9),
])
def test_tone_jitter_refuses(edges, start, stop):
    with pytest.raises(ValueError):
        measure.tone_jitter_pp(edges, 100e6, start, stop)

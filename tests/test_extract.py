import math
from pathlib import Path

import numpy as np
import pytest

from pamring import extract, measure

CASES = Path(__file__).parent / "cases"
BOLTZMANN = 1.380649e-23


def decades(low, high, per_decade=10):
    count = round(math.log10(high / low) * per_decade) + 1
    return np.logspace(math.log10(low), math.log10(high), count)


# noise density fit

def test_white_flicker_known_spectrum():
    frequency = decades(1e3, 1e9)
    density = 5e-23 * (1 + 2e5 / frequency)
    white, corner = extract.white_flicker(frequency, density, 10e3, 100e6)
    assert white == pytest.approx(5e-23, rel=1e-6)
    assert corner == pytest.approx(2e5, rel=1e-6)


def test_white_flicker_white_only_has_no_corner():
    frequency = decades(1e3, 1e9)
    white, corner = extract.white_flicker(frequency, np.full(frequency.size, 3e-17), 10e3, 100e6)
    assert white == pytest.approx(3e-17, rel=1e-9)
    assert corner < 1e-3


def test_white_flicker_ignores_points_outside_the_band():
    frequency = decades(1e3, 1e9)
    density = 5e-23 * (1 + 2e5 / frequency)
    density[frequency > 2e8] *= 100
    white, corner = extract.white_flicker(frequency, density, 10e3, 100e6)
    assert white == pytest.approx(5e-23, rel=1e-6)


def test_white_flicker_rejects_a_rising_density():
    frequency = decades(1e3, 1e9)
    with pytest.raises(ValueError, match="no white floor"):
        extract.white_flicker(frequency, 1e-20 * frequency / 1e6, 10e3, 100e6)
    with pytest.raises(ValueError, match="no white floor"):
        extract.white_flicker(frequency, 1e-20 * (1 + (1e6 / frequency) ** 2), 10e3, 100e6)


def test_white_flicker_bound_takes_the_level_below_a_pole():
    frequency = decades(1e3, 1e9)
    density = 5e-23 * (1 + 2e5 / frequency) + 5e-23 / (1 + (frequency / 30e6) ** 2)
    with pytest.raises(ValueError, match="no white floor"):
        extract.white_flicker(frequency, density, 10e3, 100e6)
    white, corner = extract.white_flicker(frequency, density, 10e3, 3e6, bound_to=100e6)
    assert white == pytest.approx(1e-22, rel=0.02)
    assert corner == pytest.approx(1e5, rel=0.05)


def test_white_flicker_bound_rejects_a_density_that_rises_above_the_fit():
    frequency = decades(1e3, 1e9)
    density = 5e-23 * (1 + (frequency / 30e6) ** 2)
    with pytest.raises(ValueError, match=r"rises 111% above the fit between 3e\+06"):
        extract.white_flicker(frequency, density, 10e3, 3e6, bound_to=36e6)
    white, _ = extract.white_flicker(frequency, density, 10e3, 3e6, bound_to=10e6)
    assert white == pytest.approx(5e-23, rel=0.01)


def test_white_flicker_bound_rejects_bad_limits():
    frequency = decades(1e3, 1e9)
    density = np.full(frequency.size, 1e-22)
    with pytest.raises(ValueError, match="must lie above"):
        extract.white_flicker(frequency, density, 10e3, 3e6, bound_to=1e6)
    with pytest.raises(ValueError, match="no point between"):
        extract.white_flicker(frequency, density, 10e3, 3e6, bound_to=3.1e6)


def test_white_flicker_rejects_bad_input():
    frequency = decades(1e3, 1e9)
    density = np.full(frequency.size, 1e-22)
    with pytest.raises(ValueError, match="points between"):
        extract.white_flicker(frequency, density, 2e9, 3e9)
    density[30] = np.nan
    with pytest.raises(ValueError, match="non-finite"):
        extract.white_flicker(frequency, density, 10e3, 100e6)
    with pytest.raises(ValueError, match="positive"):
        extract.white_flicker(frequency, -np.ones(frequency.size), 10e3, 100e6)


def test_noise_of_a_resistor_from_ngspice():
    data = measure.read_wrdata(CASES / "rc_noise.txt", ["onoise_spectrum"], scale="frequency")
    density = data["onoise_spectrum"] ** 2
    white, corner = extract.white_flicker(data["frequency"], density, 1e3, 1e6)
    # ngspice's default 27 C and 1 kohm
    assert white == pytest.approx(4 * BOLTZMANN * 300.15 * 1e3, rel=1e-3)
    assert corner < 1.0
    pole = extract.corner_frequency(data["frequency"], data["onoise_spectrum"])
    assert pole == pytest.approx(1 / (2 * math.pi * 1e3 * 1e-12), rel=0.02)


def test_noise_file_needs_its_scale():
    with pytest.raises(ValueError, match="expected 'time'"):
        measure.read_wrdata(CASES / "rc_noise.txt", ["onoise_spectrum"])


# transfer

def test_line_gain_and_offset():
    x = np.linspace(0.35, 0.5, 7)
    gain, offset = extract.line(x, 0.98 * x + 0.012)
    assert gain == pytest.approx(0.98, rel=1e-9)
    assert offset == pytest.approx(0.012, rel=1e-6)
    with pytest.raises(ValueError):
        extract.line(x, x[:-1])
    with pytest.raises(ValueError, match="does not vary"):
        extract.line(np.ones(3), np.arange(3.0))


def test_corner_frequency_of_one_pole():
    frequency = decades(1e5, 1e10, 20)
    magnitude = 0.98 / np.sqrt(1 + (frequency / 250e6) ** 2)
    assert extract.corner_frequency(frequency, magnitude) == pytest.approx(250e6, rel=0.01)


def test_corner_frequency_fails_without_a_roll_off():
    frequency = decades(1e5, 1e10, 20)
    with pytest.raises(ValueError, match="never falls"):
        extract.corner_frequency(frequency, np.ones(frequency.size))
    with pytest.raises(ValueError, match="positive"):
        extract.corner_frequency(frequency, np.zeros(frequency.size))


def two_pole(frequency, gain, first, second):
    s = 2j * math.pi * frequency
    return gain / ((1 + s / (2 * math.pi * first)) * (1 + s / (2 * math.pi * second)))


def two_pole_margin(gain, first, second):
    """Unity frequency and margin of gain / ((1 + s/p1)(1 + s/p2)), solved in closed form."""
    a, b, c = 1 / (first * second) ** 2, 1 / first ** 2 + 1 / second ** 2, 1 - gain ** 2
    unity = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return unity, 180 - math.degrees(math.atan(unity / first) + math.atan(unity / second))


def test_loop_margin_of_two_poles():
    frequency = decades(1e5, 1e10, 40)
    for gain, unity, margin in ((60.0, *two_pole_margin(60.0, 8e6, 600e6)), (120.0, *two_pole_margin(120.0, 8e6, 600e6))):
        loop = two_pole(frequency, gain, 8e6, 600e6)
        found = extract.loop_margin(frequency, loop.real, loop.imag)
        assert found[0] == pytest.approx(unity, rel=0.005)
        assert found[1] == pytest.approx(margin, abs=0.2)
    # twice the gain costs about 10 deg here, so a factor of 2 cannot pass
    assert two_pole_margin(60.0, 8e6, 600e6)[1] - two_pole_margin(120.0, 8e6, 600e6)[1] > 8


def test_loop_margin_refuses_positive_feedback_and_bad_input():
    frequency = decades(1e5, 1e10, 40)
    loop = two_pole(frequency, 60.0, 8e6, 600e6)
    with pytest.raises(ValueError, match="no negative feedback"):
        extract.loop_margin(frequency, -loop.real, -loop.imag)
    with pytest.raises(ValueError, match="never falls"):
        extract.loop_margin(frequency[:40], loop.real[:40], loop.imag[:40])
    with pytest.raises(ValueError, match="not above 1"):
        extract.loop_margin(frequency, loop.real / 100, loop.imag / 100)
    with pytest.raises(ValueError, match="points"):
        extract.loop_margin(frequency, loop.real[:-1], loop.imag)
    garbled = loop.real.copy()
    garbled[10] = np.nan
    with pytest.raises(ValueError, match="non-finite"):
        extract.loop_margin(frequency, garbled, loop.imag)
    with pytest.raises(ValueError):
        extract.loop_margin([], [], [])
    with pytest.raises(ValueError, match="increasing"):
        extract.loop_margin(frequency[::-1], loop.real, loop.imag)


# divider chain

def test_chain_delay_walks_back_to_the_starting_edge():
    period = 156.25e-12
    clock = np.arange(200) * period
    first = clock[::2] + 10e-12           # toggles on every second rising edge
    second = first[::2] + 17e-12          # toggles on every second edge of the first stage
    output = second[1::2] + 21e-12        # rises on every second edge
    steps = extract.chain_delay(output, [second, first, clock])
    assert steps.shape == (output.size, 3)
    assert np.allclose(steps[:, 0], 21e-12)
    assert np.allclose(steps[:, 1], 17e-12)
    assert np.allclose(steps[:, 2], 10e-12)
    assert np.allclose(steps.sum(axis=1), 48e-12)


def test_chain_delay_takes_the_latest_earlier_edge():
    steps = extract.chain_delay([100e-12], [[10e-12, 80e-12, 120e-12]])
    assert steps[0, 0] == pytest.approx(20e-12)
    steps = extract.chain_delay([100e-12], [[80e-12, 95e-12]])
    assert steps[0, 0] == pytest.approx(5e-12)


def test_chain_delay_needs_an_earlier_edge():
    with pytest.raises(ValueError, match="no edge before"):
        extract.chain_delay([10e-12], [[20e-12, 30e-12]])
    with pytest.raises(ValueError, match="no stages"):
        extract.chain_delay([10e-12], [])


# phase detector

def pulse(time, start, stop):
    return np.where((time >= start) & (time < stop), 0.7, 0.0)


def test_overlap_of_two_pulses_either_order():
    time = np.arange(0, 4e-9, 1e-12)
    up = pulse(time, 1e-9, 2e-9)
    dn = pulse(time, 1.5e-9, 3e-9)
    for first, second in ((up, dn), (dn, up)):
        widths = extract.overlaps(time, first, second, 0.35)
        assert widths == pytest.approx([0.5e-9], abs=2e-12)


def test_overlap_is_empty_when_the_pulses_miss():
    time = np.arange(0, 4e-9, 1e-12)
    assert extract.overlaps(time, pulse(time, 1e-9, 2e-9), pulse(time, 2.5e-9, 3e-9), 0.35).size == 0
    with pytest.raises(ValueError, match="same length"):
        extract.overlaps(time, time[:-1], time, 0.35)


def test_threshold_in_any_order():
    offsets = [50e-12, 100e-12, 150e-12, 200e-12]
    flags = [False, False, True, True]
    assert extract.threshold(offsets, flags) == (100e-12, 150e-12)
    assert extract.threshold(offsets[::-1], flags[::-1]) == (100e-12, 150e-12)


def test_threshold_refuses_what_it_cannot_bracket():
    with pytest.raises(ValueError, match="never set"):
        extract.threshold([1.0, 2.0], [False, False])
    with pytest.raises(ValueError, match="already set"):
        extract.threshold([1.0, 2.0], [True, True])
    with pytest.raises(ValueError, match="monotonic"):
        extract.threshold([1.0, 2.0, 3.0], [True, False, True])


def test_peak_level_of_a_glitch_inside_the_spans():
    time = np.arange(0, 4e-9, 1e-12)
    wave = 0.45 * pulse(time, 1.200e-9, 1.206e-9) / 0.7 + 0.2 * pulse(time, 2.5e-9, 2.504e-9) / 0.7
    # a flag outside the spans is not counted
    wave += pulse(time, 3.5e-9, 3.9e-9)
    spans = [(1e-9, 2e-9), (2e-9, 3e-9)]
    assert extract.peak_level(time, wave, spans) == pytest.approx(0.45)
    assert extract.peak_level(time, wave, spans[::-1]) == pytest.approx(0.45)
    assert extract.peak_level(time, wave, [(2e-9, 3e-9)]) == pytest.approx(0.2)


def test_peak_level_refuses_bad_spans_and_waves():
    time = np.arange(0, 4e-9, 1e-12)
    wave = pulse(time, 1e-9, 2e-9)
    with pytest.raises(ValueError, match="no spans"):
        extract.peak_level(time, wave, [])
    with pytest.raises(ValueError, match="outside"):
        extract.peak_level(time, wave, [(3e-9, 5e-9)])
    with pytest.raises(ValueError, match="outside"):
        extract.peak_level(time, wave, [(2e-9, 1e-9)])
    with pytest.raises(ValueError, match="fewer than two"):
        extract.peak_level(time, wave, [(1.0001e-9, 1.0005e-9)])
    with pytest.raises(ValueError, match="points"):
        extract.peak_level(time, wave[:-1], [(1e-9, 2e-9)])
    with pytest.raises(ValueError, match="non-finite"):
        extract.peak_level(time, np.where(time > 1.5e-9, np.nan, wave), [(1e-9, 2e-9)])


# impulse sensitivity

def test_kick_shifts_recover_each_step():
    period = 150e-12
    reference = np.arange(600) * period / 2
    kicks = np.array([10.01e-9, 20.01e-9, 30.01e-9])
    shifts = np.array([0.6e-12, -1.1e-12, 0.3e-12])
    kicked = reference + np.array([shifts[kicks < edge].sum() for edge in reference])
    # the edge right after a kick is only part way
    after = np.searchsorted(reference, kicks)
    kicked[after] -= 0.5 * shifts
    assert extract.kick_shifts(reference, kicked, kicks, 1.2 * period) == pytest.approx(shifts, abs=1e-16)


def test_kick_shifts_refuse_unpaired_edges():
    reference = np.arange(100) * 75e-12
    with pytest.raises(ValueError, match="do not pair"):
        extract.kick_shifts(reference, reference + 50e-12, [3e-9], 200e-12)
    with pytest.raises(ValueError, match="no settled edge"):
        extract.kick_shifts(reference, reference, [3e-9, 3.05e-9], 200e-12)


def test_kick_phases():
    period = 150e-12
    rising = np.arange(20) * period
    phases = extract.kick_phases(rising, rising[[2, 5]] + [0.25 * period, 0.9 * period], period)
    assert phases == pytest.approx([0.25, 0.9])
    with pytest.raises(ValueError, match="before the first"):
        extract.kick_phases(rising, [-1e-12], period)


def test_periodic_rms_and_dc():
    phases = (np.arange(24) + 0.5) / 24
    rms, dc = extract.periodic_rms_dc(phases, np.sin(2 * np.pi * phases))
    assert rms == pytest.approx(1 / math.sqrt(2), rel=0.01)
    assert dc == pytest.approx(0, abs=1e-12)
    rms, dc = extract.periodic_rms_dc(phases[::-1], 0.5 + np.cos(2 * np.pi * phases[::-1]))
    assert dc == pytest.approx(0.5, rel=1e-9)
    assert rms == pytest.approx(math.sqrt(0.25 + 0.5), rel=0.01)


def test_periodic_rms_refuses_a_gap():
    with pytest.raises(ValueError, match="gap"):
        extract.periodic_rms_dc([0.1, 0.2, 0.3], [1.0, 2.0, 3.0])
    with pytest.raises(ValueError, match="phases"):
        extract.periodic_rms_dc([0.1, 0.5, 1.2], [1.0, 2.0, 3.0])


def test_ring_phase_noise_of_a_stationary_source():
    phases = (np.arange(24) + 0.5) / 24
    sensitivity = 0.2e14 + 3e14 * np.cos(2 * np.pi * phases)
    noise_phases = np.arange(8) / 8
    white, flicker = extract.ring_phase_noise(phases, sensitivity, noise_phases, np.full(8, 1e-22),
                                              np.full(8, 1e-22 * 1e6), nodes=3)
    expected_white = 3 * (0.2e14 ** 2 + 0.5 * 3e14 ** 2) * 1e-22 / (2 * math.pi) ** 2
    expected_flicker = 3 * 0.2e14 ** 2 * 1e-16 / (2 * math.pi) ** 2
    assert white == pytest.approx(expected_white, rel=0.01)
    assert flicker == pytest.approx(expected_flicker, rel=0.01)


def test_ring_phase_noise_weighs_the_noise_by_phase():
    phases = (np.arange(24) + 0.5) / 24
    sensitivity = np.where(phases < 0.5, 1e14, -1e14)
    noise_phases = (np.arange(8) + 0.5) / 8
    quiet_second_half = np.where(noise_phases < 0.5, 4e-22, 0.0)
    white, flicker = extract.ring_phase_noise(phases, sensitivity, noise_phases, quiet_second_half,
                                              quiet_second_half * 1e6, nodes=1)
    # the stationary case would cancel its flicker part exactly
    assert flicker > 0.1 * 1e28 * 4e-16 / (2 * math.pi) ** 2
    assert white < 0.75 * 1e28 * 4e-22 / (2 * math.pi) ** 2


def test_ring_phase_noise_refuses_bad_input():
    phases = (np.arange(24) + 0.5) / 24
    with pytest.raises(ValueError, match="2 values a source"):
        extract.ring_phase_noise(phases, np.ones(24), [0.0, 0.5], [1.0, 1.0], [1.0, 1.0, 1.0], nodes=3)
    with pytest.raises(ValueError, match="negative"):
        extract.ring_phase_noise(phases, np.ones(24), [0.0, 0.5], [1.0, -1.0], [1.0, 1.0], nodes=3)
    with pytest.raises(ValueError, match="nodes"):
        extract.ring_phase_noise(phases, np.ones(24), [0.0, 0.5], [1.0, 1.0], [1.0, 1.0], nodes=0)


def opposite_edges(points):
    """A sign-changing sensitivity, and two devices that each carry noise on one half of the cycle only."""
    phases = np.arange(points) / points
    nmos = (0.5 * (1 + np.cos(2 * np.pi * phases))) ** 2
    pmos = (0.5 * (1 - np.cos(2 * np.pi * phases))) ** 2
    return phases, 1e14 * np.cos(2 * np.pi * phases), np.vstack([nmos, pmos])


def test_ring_phase_noise_keeps_each_devices_flicker():
    isf_phases, sensitivity, _ = opposite_edges(48)
    noise_phases, _, devices = opposite_edges(24)
    flicker_level = 1e-16
    white, flicker = extract.ring_phase_noise(isf_phases, sensitivity, noise_phases, 1e-22 * devices,
                                              flicker_level * devices, nodes=3)
    # mean(G cos * a (1 + cos) / 2) = G a / 4 for each device, with opposite signs
    expected = 3 * 2 * (1e14 * math.sqrt(flicker_level) / 4) ** 2 / (2 * math.pi) ** 2
    assert flicker == pytest.approx(expected, rel=0.02)
    _, swapped = extract.ring_phase_noise(isf_phases, sensitivity, noise_phases, 1e-22 * devices[::-1],
                                          flicker_level * devices[::-1], nodes=3)
    assert swapped == pytest.approx(flicker, rel=1e-12)

    # lumped into one source, the two edges cancel
    lumped_white, lumped = extract.ring_phase_noise(isf_phases, sensitivity, noise_phases,
                                                    1e-22 * devices.sum(axis=0), flicker_level * devices.sum(axis=0),
                                                    nodes=3)
    assert lumped < 1e-3 * expected
    assert white == pytest.approx(lumped_white, rel=1e-12)


def test_ring_phase_noise_with_a_flat_density_at_the_harmonics():
    generator = np.random.default_rng(3)
    isf_phases = np.sort(np.mod((np.arange(20) + 0.5) / 20 + generator.normal(0, 0.005, 20), 1))
    sensitivity = 1e14 * (0.1 + np.cos(2 * np.pi * isf_phases) + 0.3 * np.sin(6 * np.pi * isf_phases))
    noise_phases = np.arange(12) / 12
    levels = 1e-22 * (1 + generator.uniform(0, 3, (3, 12)))
    flat = np.repeat(levels[:, :, None], 8, axis=2)
    plain = extract.ring_phase_noise(isf_phases, sensitivity, noise_phases, levels, 1e6 * levels, nodes=3)
    sampled = extract.ring_phase_noise(isf_phases, sensitivity, noise_phases, levels, 1e6 * levels, nodes=3,
                                       harmonics=flat)
    assert sampled == pytest.approx(plain, rel=1e-12)
    rms, _ = extract.periodic_rms_dc(isf_phases, sensitivity * np.sqrt(np.interp(isf_phases, noise_phases,
                                                                                 levels.sum(axis=0), period=1.0)))
    assert plain[0] == pytest.approx(3 * rms ** 2 / (2 * math.pi) ** 2, rel=1e-12)


def test_ring_phase_noise_reads_the_density_at_each_harmonic():
    phases = np.arange(24) / 24
    sensitivity = 1e14 * np.cos(2 * np.pi * phases)
    level = np.full((1, 24), 1e-22)
    harmonics = np.repeat(level[:, :, None], 4, axis=2)
    base, _ = extract.ring_phase_noise(phases, sensitivity, phases, level, level, nodes=1)
    assert base == pytest.approx(0.5e28 * 1e-22 / (2 * math.pi) ** 2, rel=1e-9)

    # the sensitivity holds only the first harmonic, so only the density at f0 counts
    harmonics[:, :, 0] *= 2
    doubled, _ = extract.ring_phase_noise(phases, sensitivity, phases, level, level, nodes=1, harmonics=harmonics)
    assert doubled == pytest.approx(2 * base, rel=1e-9)
    harmonics[:, :, 0] /= 2
    harmonics[:, :, 2] *= 5
    third, _ = extract.ring_phase_noise(phases, sensitivity, phases, level, level, nodes=1, harmonics=harmonics)
    assert third == pytest.approx(base, rel=1e-9)


def test_ring_phase_noise_refuses_bad_sources():
    phases = (np.arange(24) + 0.5) / 24
    levels = np.ones((2, 4))
    with pytest.raises(ValueError, match="sources"):
        extract.ring_phase_noise(phases, np.ones(24), np.arange(4) / 4, levels, np.ones((3, 4)))
    with pytest.raises(ValueError, match="white"):
        extract.ring_phase_noise(phases, np.ones(24), np.arange(4) / 4, np.ones((2, 5)), np.ones((2, 5)))
    with pytest.raises(ValueError, match="numeric"):
        extract.ring_phase_noise(phases, np.ones(24), np.arange(4) / 4, [["a"] * 4], levels)
    with pytest.raises(ValueError, match="per_charge"):
        extract.ring_phase_noise(phases, np.ones(23), np.arange(4) / 4, levels, levels)
    with pytest.raises(ValueError, match="harmonics"):
        extract.ring_phase_noise(phases, np.ones(24), np.arange(4) / 4, levels, levels, harmonics=np.ones((2, 4)))
    with pytest.raises(ValueError, match="harmonics"):
        extract.ring_phase_noise(phases, np.ones(24), np.arange(4) / 4, levels, levels,
                                 harmonics=-np.ones((2, 4, 3)))
    with pytest.raises(ValueError, match="harmonics"):
        extract.ring_phase_noise(phases, np.ones(24), np.arange(4) / 4, levels, levels,
                                 harmonics=np.full((2, 4, 3), np.nan))


def test_harmonic_power_of_a_known_function():
    phases = np.arange(24) / 24
    values = 1 + 2 * np.cos(2 * np.pi * phases) + 0.5 * np.sin(6 * np.pi * phases)
    power = extract.harmonic_power(phases[::-1], values[::-1], 4)
    assert power == pytest.approx([1.0, 2.0, 0.0, 0.125, 0.0], abs=1e-12)
    assert power.sum() == pytest.approx(np.mean(values ** 2), rel=1e-12)
    with pytest.raises(ValueError, match="gap"):
        extract.harmonic_power([0.1, 0.2, 0.3], [1.0, 2.0, 3.0], 2)
    with pytest.raises(ValueError, match="count"):
        extract.harmonic_power(phases, values, -1)
    with pytest.raises(ValueError, match="points"):
        extract.harmonic_power(phases, values[:-1], 2)


def node_spectrum():
    frequency = decades(1e3, 1e11)
    nmos = 2e-23 * (1 + 1e5 / frequency)
    switch = 5e-24 * (1 + (frequency / 1e10) ** 2)
    resistor = np.full(frequency.size, 3e-23)
    flicker = np.vstack([2e-23 * 1e5 / frequency, np.zeros(frequency.size), np.zeros(frequency.size)])
    return frequency, np.vstack([nmos, switch, resistor]), flicker


def test_split_node_noise_shares_out_a_known_spectrum():
    frequency, sources, flicker = node_spectrum()
    white, corner, source_white, source_flicker, harmonics = extract.split_node_noise(
        frequency, sources.sum(axis=0), sources, flicker, 10e3, 100e6, harmonics=[1e10, 1e11])
    assert white == pytest.approx(5.5e-23, rel=1e-3)
    assert corner == pytest.approx(1e5 * 2 / 5.5, rel=1e-3)
    assert source_white == pytest.approx([2e-23, 5e-24, 3e-23], rel=1e-3)
    assert source_flicker == pytest.approx([2e-18, 0.0, 0.0], rel=1e-3)
    assert source_white.sum() == pytest.approx(white, rel=1e-12)
    assert source_flicker.sum() == pytest.approx(white * corner, rel=1e-12)
    assert harmonics == pytest.approx(np.array([[2e-23, 2e-23], [1e-23, 5.05e-22], [3e-23, 3e-23]]), rel=1e-3)

    # the sources' order carries through
    _, _, reversed_white, reversed_flicker, reversed_harmonics = extract.split_node_noise(
        frequency, sources.sum(axis=0), sources[::-1], flicker[::-1], 10e3, 100e6, harmonics=[1e10, 1e11])
    assert reversed_white == pytest.approx(source_white[::-1], rel=1e-12)
    assert reversed_flicker == pytest.approx(source_flicker[::-1], rel=1e-12)
    assert reversed_harmonics == pytest.approx(harmonics[::-1], rel=1e-12)


def test_split_node_noise_refuses_a_missing_or_garbled_source():
    frequency, sources, flicker = node_spectrum()
    total = sources.sum(axis=0)
    with pytest.raises(ValueError, match="missing"):
        extract.split_node_noise(frequency, total, sources[:2], flicker[:2], 10e3, 100e6)
    with pytest.raises(ValueError, match="exceeds"):
        extract.split_node_noise(frequency, total, sources, flicker * 1e3, 10e3, 100e6)
    with pytest.raises(ValueError, match="numeric"):
        extract.split_node_noise(frequency, total, [["x"] * frequency.size] * 3, flicker, 10e3, 100e6)
    with pytest.raises(ValueError, match="points"):
        extract.split_node_noise(frequency, total, sources[:, :-1], flicker[:, :-1], 10e3, 100e6)
    with pytest.raises(ValueError, match="harmonics"):
        extract.split_node_noise(frequency, total, sources, flicker, 10e3, 100e6, harmonics=[3e11])
    with pytest.raises(ValueError, match="1/f part"):
        extract.split_node_noise(frequency, total, sources, np.zeros_like(flicker), 10e3, 100e6)


def ring(volts):
    return 6.4e9 + 15e9 * (volts - 0.44) - 40e9 * (volts - 0.44) ** 2


def test_lock_gain_is_the_slope_of_a_known_parabola():
    sides = [(0.4349, ring(0.4349)), (0.4452, ring(0.4452))]
    gain, curvature = extract.lock_gain((0.44, ring(0.44)), sides)
    assert gain == pytest.approx(15e9, rel=1e-9)
    assert curvature == pytest.approx(-80e9, rel=1e-9)
    # off the lock the same parabola gives its own slope there, not the lock's
    gain, _ = extract.lock_gain((0.4452, ring(0.4452)), [(0.44, ring(0.44)), (0.4503, ring(0.4503))])
    assert gain == pytest.approx(15e9 - 80e9 * 0.0052, rel=1e-9)


def test_lock_gain_takes_the_side_runs_in_either_order():
    lock, below, above = (0.44, ring(0.44)), (0.4351, ring(0.4351) + 0.4e6), (0.4448, ring(0.4448) - 0.3e6)
    assert extract.lock_gain(lock, [below, above]) == extract.lock_gain(lock, [above, below])
    assert extract.lock_gain(lock, (above, below))[0] == pytest.approx(15e9, rel=0.01)


@pytest.mark.parametrize("lock, sides", [
    ((0.44, 6.4e9), [(0.435, 6.33e9)]),                                  # one side run
    ((0.44, 6.4e9), [(0.435, 6.33e9), (0.445, 6.47e9), (0.45, 6.5e9)]),  # three
    ((0.44,), [(0.435, 6.33e9), (0.445, 6.47e9)]),                       # no lock frequency
    ((0.44, 6.4e9), [(0.435, float("nan")), (0.445, 6.47e9)]),
    ((0.44, 6.4e9), [(0.435, "fast"), (0.445, 6.47e9)]),
    ((0.44, 6.4e9), None),
    ((0.44, 6.4e9), [(0.435, 6.33e9), (0.438, 6.37e9)]),                 # both below
    ((0.44, 6.4e9), [(0.44, 6.33e9), (0.445, 6.47e9)]),                  # a side on the lock
    ((0.44, 6.4e9), [(0.435, 6.47e9), (0.445, 6.33e9)]),                 # falling
])
def test_lock_gain_refuses_bad_runs(lock, sides):
    with pytest.raises(ValueError):
        extract.lock_gain(lock, sides)


def test_lock_curve_keeps_the_parabola_slope_at_the_lock():
    from pamring.model import Tuning
    lock, sides = (0.44, ring(0.44)), [(0.4452, ring(0.4452)), (0.4349, ring(0.4349))]
    # runs near the lock carry 2 MHz of error, which a chord 0.3 mV long would turn into 7 GHz/V
    others = [(0.428, ring(0.428)), (0.4403, ring(0.4403) + 2e6), (0.4398, ring(0.4398)), (0.50, ring(0.50))]
    volts, hertz = extract.lock_curve(lock, sides, others)
    assert volts[0] == 0.428 and volts[-1] == 0.50 and 0.4349 in volts
    assert 0.4403 not in volts and 0.4398 not in volts
    assert hertz == pytest.approx(ring(volts), rel=1e-12)
    tuning = Tuning([(8, vring, frequency) for vring, frequency in zip(volts, hertz)])
    assert tuning.gain(8, 0.44) == pytest.approx(15e9, rel=1e-9)
    # a little off the lock, the slope is the parabola's to within half a node
    assert tuning.gain(8, 0.4403) == pytest.approx(15e9 - 80e9 * 0.0003, abs=80e9 * 0.25e-3)
    again = extract.lock_curve(lock, sides[::-1], others[::-1])
    assert np.array_equal(again[0], volts) and np.array_equal(again[1], hertz)


def test_lock_curve_without_other_runs_spans_the_side_runs():
    volts, hertz = extract.lock_curve((0.44, ring(0.44)), [(0.435, ring(0.435)), (0.446, ring(0.446))], nodes=5)
    assert volts[0] == 0.435 and volts[-1] == 0.446 and 0.44 in volts
    index = int(np.flatnonzero(volts == 0.44)[0])
    assert volts[index + 1] - 0.44 == pytest.approx(0.44 - volts[index - 1], rel=1e-9)
    assert np.all(np.diff(volts) <= 0.0015) and hertz[0] == ring(0.435) and hertz[-1] == ring(0.446)


@pytest.mark.parametrize("others, nodes", [
    ([(0.50, 6.0e9)], 10),               # a far run below the lock's frequency
    ([(0.50, float("nan"))], 10),
    ([(0.50,)], 10),
    ([], 0),
])
def test_lock_curve_refuses_bad_runs(others, nodes):
    with pytest.raises(ValueError):
        extract.lock_curve((0.44, ring(0.44)), [(0.435, ring(0.435)), (0.445, ring(0.445))], others, nodes)


def test_lock_curve_refuses_a_parabola_that_turns_over():
    # through 6.33, 6.40 and 6.401 GHz the parabola falls again before the upper run
    with pytest.raises(ValueError, match="does not rise"):
        extract.lock_curve((0.44, 6.40e9), [(0.435, 6.33e9), (0.445, 6.401e9)])

import types

import numpy as np
import pytest

from pamring import oscillator

STEP = 0.1e-12


def clocks(period, high, skew_rise=0.0, skew_fall=0.0, cycles=12, edge=10e-12):
    """clk with the given high time, and clkb whose edges trail clk's opposite edges by the skews."""
    time = np.arange(0, cycles * period, STEP)

    def wave(rise_at, fall_at):
        phase = np.mod(time - rise_at, period)
        fall = np.mod(fall_at - rise_at, period)
        up = np.clip(phase / edge, 0, 1)
        down = np.clip((phase - fall) / edge, 0, 1)
        return 0.7 * np.where(phase < fall, up, 1 - down)

    clk = wave(20e-12, 20e-12 + high)
    clkb = wave(20e-12 + high + skew_fall, 20e-12 + period + skew_rise)
    return time, clk, clkb


# clock figures

def test_clock_figures_known_clock():
    time, clk, clkb = clocks(156.25e-12, 0.45 * 156.25e-12)
    frequency, duty, skew = oscillator.clock_figures(time, clk, clkb, 0.35, 0.2e-9)
    assert frequency == pytest.approx(6.4e9, rel=1e-4)
    assert duty == pytest.approx(45.0, abs=0.1)
    assert skew == pytest.approx(0.0, abs=0.05e-12)


@pytest.mark.parametrize("rise, fall, expected", [(3e-12, -1e-12, 3e-12), (-1e-12, 3e-12, 3e-12),
                                                  (-4e-12, 2e-12, -4e-12), (2e-12, -4e-12, -4e-12)])
def test_clock_figures_skew_sign_and_worst(rise, fall, expected):
    time, clk, clkb = clocks(200e-12, 100e-12, skew_rise=rise, skew_fall=fall)
    _, duty, skew = oscillator.clock_figures(time, clk, clkb, 0.35, 0.2e-9)
    assert duty == pytest.approx(50.0, abs=0.1)
    assert skew == pytest.approx(expected, abs=0.05e-12)


def test_clock_figures_run_ends_before_clkb():
    time, clk, clkb = clocks(200e-12, 100e-12, skew_rise=3e-12, skew_fall=2e-12)
    end = time < 2.02e-9 + 5e-12 + 1e-12
    _, _, skew = oscillator.clock_figures(time[end], clk[end], clkb[end], 0.35, 0.2e-9)
    assert skew == pytest.approx(3e-12, abs=0.05e-12)


def test_clock_figures_swapped_outputs_fail():
    time, clk, clkb = clocks(200e-12, 100e-12)
    with pytest.raises(ValueError, match="quarter period"):
        oscillator.clock_figures(time, clk, np.roll(clkb, int(100e-12 / STEP)), 0.35, 0.2e-9)


def test_clock_figures_too_few_periods():
    time, clk, clkb = clocks(200e-12, 100e-12, cycles=5)
    with pytest.raises(ValueError, match="whole periods"):
        oscillator.clock_figures(time, clk, clkb, 0.35, 0.2e-9)


def test_clock_figures_dead_clkb():
    time, clk, _ = clocks(200e-12, 100e-12)
    with pytest.raises(ValueError, match="never crosses"):
        oscillator.clock_figures(time, clk, np.zeros_like(clk), 0.35, 0.2e-9)


def test_clock_figures_garbled_wave():
    time, clk, clkb = clocks(200e-12, 100e-12)
    clk[500] = np.nan
    with pytest.raises(ValueError, match="non-finite"):
        oscillator.clock_figures(time, clk, clkb, 0.35, 0.2e-9)


# band overlap

def test_band_overlap_share_of_wider_span():
    # bands 5.0-6.0, 5.5-6.5 and 6.4-7.4 GHz: 0.5 of 1.0 and 0.1 of 1.0
    ranges = [(5.0e9, 6.0e9), (5.5e9, 6.5e9), (6.4e9, 7.4e9)]
    assert oscillator.band_overlap(ranges) == (pytest.approx(10.0), 1)
    # a narrower upper band does not raise the share
    ranges = [(5.0e9, 6.0e9), (5.8e9, 6.3e9), (6.2e9, 7.2e9)]
    assert oscillator.band_overlap(ranges) == (pytest.approx(10.0), 1)


def test_band_overlap_both_orders():
    small_first = [(5.0e9, 5.6e9), (5.5e9, 6.1e9), (5.8e9, 6.4e9), (6.2e9, 6.9e9)]
    small_last = [(5.0e9, 5.7e9), (5.4e9, 6.0e9), (5.8e9, 6.4e9), (6.3e9, 7.0e9)]
    assert oscillator.band_overlap(small_first) == (pytest.approx(100 / 6), 0)
    assert oscillator.band_overlap(small_last) == (pytest.approx(100 / 7), 2)


def test_band_overlap_gap_is_negative():
    ranges = [(5.0e9, 6.0e9), (6.1e9, 7.1e9)]
    assert oscillator.band_overlap(ranges) == (pytest.approx(-10.0), 0)


def test_band_overlap_ignores_junctions_outside_range():
    # the junction of the first pair lies below 5.2 GHz and that of the last above 6.8 GHz
    ranges = [(4.0e9, 4.6e9), (4.59e9, 5.9e9), (5.5e9, 6.9e9), (6.85e9, 7.5e9)]
    assert oscillator.band_overlap(ranges) == (pytest.approx(100 * 0.4 / 1.4), 1)


@pytest.mark.parametrize("ranges", [[], [(5e9, 6e9)], [(5e9, 6e9), (6e9, 5.5e9)], [(5e9, np.nan), (5e9, 6e9)],
                                    [(1e9, 2e9), (2e9, 3e9)], "garbled"])
def test_band_overlap_rejects(ranges):
    with pytest.raises(ValueError):
        oscillator.band_overlap(ranges)


# tuning gain

def test_tuning_gain_parabola():
    vctrl = np.array([0.35, 0.3875, 0.425, 0.4625, 0.50])
    frequency = 6.4e9 + 16e9 * (vctrl - 0.42) - 40e9 * (vctrl - 0.42) ** 2
    crossing, gain = oscillator.tuning_gain(vctrl, frequency, 6.4e9)
    assert crossing == pytest.approx(0.42, abs=1e-6)
    assert gain == pytest.approx(16e9, rel=1e-3)


def test_tuning_gain_close_points():
    # a point 1 mV from another, 2 MHz off the curve, moves the gain by less than 2%
    vctrl = np.array([0.35, 0.3875, 0.424, 0.425, 0.4625, 0.50])
    frequency = 6.4e9 + 16e9 * (vctrl - 0.42) - 40e9 * (vctrl - 0.42) ** 2
    frequency[2] -= 2e6
    _, gain = oscillator.tuning_gain(vctrl, frequency, 6.4e9)
    assert gain == pytest.approx(16e9, rel=0.02)


def test_tuning_gain_unsorted_points():
    vctrl = np.array([0.5, 0.35, 0.45, 0.40])
    crossing, gain = oscillator.tuning_gain(vctrl, 5e9 + 20e9 * (vctrl - 0.35), 6.4e9)
    assert crossing == pytest.approx(0.42)
    assert gain == pytest.approx(20e9)


@pytest.mark.parametrize("vctrl, frequency", [([0.35, 0.4, 0.5], [5e9, 6e9, 6.3e9]),
                                              ([0.35, 0.4, 0.5], [7e9, 6e9, 5e9]),
                                              ([0.35, 0.5], [5e9, 7e9]),
                                              ([0.35, 0.4, 0.5], [5e9, np.nan, 7e9])])
def test_tuning_gain_rejects(vctrl, frequency):
    with pytest.raises(ValueError):
        oscillator.tuning_gain(vctrl, frequency, 6.4e9)


# run sizing

def test_stop_time_holds_periods():
    assert oscillator.stop_time(4e9, 4, 1e-9) == pytest.approx(2.25e-9)
    with pytest.raises(ValueError):
        oscillator.stop_time(0, 4)


def test_band_codes():
    assert oscillator.band_codes(9) == [1, 0, 0, 1]
    for bad in (16, -1, 2.0, True):
        with pytest.raises(ValueError):
            oscillator.band_codes(bad)


def test_max_step_gives_steps_a_cycle():
    assert oscillator.max_step(10e9) == pytest.approx(2e-12)
    assert oscillator.max_step(8.1e9) == pytest.approx(2.46e-12)
    with pytest.raises(ValueError):
        oscillator.max_step(-1)


def bench(vdd=0.7):
    made = oscillator.Oscillator.__new__(oscillator.Oscillator)
    made.corner = types.SimpleNamespace(vdd=vdd)
    return made


STATIC = {"vb_n": 0.33, "vb_p": 0.41, "vring": 0.43, "xldo.gate": 0.2, "core": 0.7, "band0": 0.7}


def test_deck_loads_both_outputs_with_the_divider_at_the_preset_trim():
    text = bench().deck(8, 0.42, STATIC, 5e-9, 1e-12, "band08_0")
    lines = text.splitlines()
    assert "xdiv vdd 0 clk clkb vb_n vb_p i ib q qb cml_div4" in lines
    assert any(line.startswith("xdivbias ") and line.endswith(" vb_n vb_p div_bias") for line in lines)
    levels = {line.split()[0]: line.split()[3] for line in lines if line.startswith("vtrim_")}
    assert levels == {"vtrim_n0": "{vdd*0}", "vtrim_n1": "{vdd*0}", "vtrim_n2": "{vdd*0}", "vtrim_n3": "{vdd*1}",
                      "vtrim_p0": "{vdd*0}", "vtrim_p1": "{vdd*0}", "vtrim_p2": "{vdd*0}", "vtrim_p3": "{vdd*1}"}
    assert not any(line.startswith(("cdivp", "cdivn")) for line in lines)
    assert "tran 1.000e-12 5.000000e-09 0 1.000e-12 uic" in lines
    assert "wrdata band08_0.txt v(clk) v(clkb) v(vring) i(vcore)" in lines


def test_deck_states_every_held_net_and_the_divider():
    lines = bench().deck(9, 0.4, STATIC, 5e-9, 1e-12, "band09_0").splitlines()
    terms = dict(term[2:].split(")=") for term in next(line for line in lines if line.startswith(".ic ")).split()[1:])
    # the static point gives the regulator's nets, and the sources' levels override its band bits
    assert terms["vring"] == "0.430000" and terms["xldo.gate"] == "0.200000"
    assert terms["band0"] == "0.700000" and terms["band1"] == "0.000000" and terms["band3"] == "0.700000"
    assert terms["core"] == "0.700000" and terms["source"] == "0.400000" and terms["vctrl"] == "0.400000"
    assert terms["xring.nband0"] == "0.000000" and terms["xring.nband1"] == "0.700000"
    assert terms["i"] == "0.700000" and terms["ib"] == "0.350000" and terms["xdiv.tail_clk"] == "0.330000"
    assert terms["tap"] == f"{oscillator.TAP_MEAN * 0.4:.6f}"


def test_deck_fails_without_the_divider_bias():
    with pytest.raises(ValueError):
        bench().deck(8, 0.42, {"vring": 0.43}, 5e-9, 1e-12, "band08_0")
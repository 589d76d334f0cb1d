import math

import numpy as np
import pytest

from pamring import jitter


# slew

def test_slew_of_a_ramp_both_directions():
    time = np.linspace(0, 100e-12, 201)
    rising = np.clip((time - 20e-12) * 0.7 / 40e-12, 0, 0.7)
    assert jitter.slew(time, rising, 0.35) == pytest.approx(0.7 / 40e-12, rel=1e-9)
    falling = 0.7 - np.clip((time - 20e-12) * 0.7 / 20e-12, 0, 0.7)
    assert jitter.slew(time, falling, 0.35, rising=False) == pytest.approx(0.7 / 20e-12, rel=1e-9)


def test_slew_takes_the_asked_direction():
    # a fast rise and a slow fall: each direction gives its own slope
    time = np.linspace(0, 200e-12, 401)
    wave = np.interp(time, [0, 20e-12, 30e-12, 100e-12, 180e-12], [0, 0, 0.7, 0.7, 0])
    assert jitter.slew(time, wave, 0.35) == pytest.approx(0.7 / 10e-12, rel=1e-9)
    assert jitter.slew(time, wave, 0.35, rising=False) == pytest.approx(0.7 / 80e-12, rel=1e-9)


def test_slew_without_a_crossing_fails():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError, match="never crosses"):
        jitter.slew(time, np.full(11, 0.2), 0.35)
    with pytest.raises(ValueError):
        jitter.slew(time, np.full(10, 0.2), 0.35)
    with pytest.raises(ValueError):
        jitter.slew(time, [0.0] * 5 + [math.nan] + [0.7] * 5, 0.35)


# precharged node

def test_discharge_jitter_known_answer():
    # 4kT*gm shot-like noise of 1e-23 A^2/Hz for 10 ps at 100 uA: sqrt(1e-23 * 1e-11 / 2) / 1e-4
    value = jitter.discharge_jitter(1e-23, 100e-6, 0.35 / 10e-12, 0.35)
    assert value == pytest.approx(math.sqrt(1e-23 * 10e-12 / 2) / 100e-6, rel=1e-12)
    assert jitter.discharge_jitter(1e-23, -100e-6, 0.35 / 10e-12, 0.35) == pytest.approx(value)
    # four times the discharge time doubles the jitter
    assert jitter.discharge_jitter(1e-23, 100e-6, 0.35 / 40e-12, 0.35) == pytest.approx(2 * value)


def test_discharge_jitter_bad_inputs():
    with pytest.raises(ValueError):
        jitter.discharge_jitter(1e-23, 0.0, 1e10, 0.35)
    with pytest.raises(ValueError):
        jitter.discharge_jitter(-1e-23, 1e-4, 1e10, 0.35)
    with pytest.raises(ValueError):
        jitter.discharge_jitter(1e-23, 1e-4, math.nan, 0.35)
    with pytest.raises(ValueError):
        jitter.discharge_jitter(None, 1e-4, 1e10, 0.35)


# path

def test_path_counts_each_stage_per_edge():
    stages = {"buffer": (300e-15, 2), "latch": (400e-15, 1)}
    assert jitter.path_jitter(stages) == pytest.approx(math.sqrt(2 * 0.09 + 0.16) * 1e-12, rel=1e-12)
    swapped = {"latch": (300e-15, 2), "buffer": (400e-15, 1)}
    assert jitter.path_jitter(swapped) == pytest.approx(jitter.path_jitter(stages))


def test_path_rejects_bad_stages():
    with pytest.raises(ValueError):
        jitter.path_jitter({"buffer": (-1e-15, 1)})
    with pytest.raises(ValueError):
        jitter.path_jitter({"buffer": (math.inf, 1)})


# white level

def test_band_level_ignores_flicker_below_the_band():
    frequency = np.geomspace(1e4, 1e10, 31)
    density = 4e-24 * (1 + 2e6 / frequency)
    assert jitter.band_level(frequency, density) == pytest.approx(4e-24, rel=0.01)
    assert jitter.band_level(frequency, 2 * density) == pytest.approx(8e-24, rel=0.01)


def test_band_level_bad_inputs():
    frequency = np.geomspace(1e4, 1e10, 31)
    with pytest.raises(ValueError):
        jitter.band_level(frequency, np.zeros(31))
    with pytest.raises(ValueError):
        jitter.band_level(frequency[:20], np.full(20, 1e-24))
    with pytest.raises(ValueError):
        jitter.band_level(frequency, np.full(30, 1e-24))

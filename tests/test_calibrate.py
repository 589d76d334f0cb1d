import numpy as np
import pytest

from pamring.calibrate import (DIVIDED_SPAN, F_OUT, FIRST_SETTLE, FREQUENCY_TOLERANCE, GAIN_STEP, OUTPUT_PERIODS,
                               RESETTLE, SLOWEST_LOCK, SLOWEST_OUTPUT, Calibration, division, driven, free_run_point,
                               inside_core, transient, tuning_surface)
from pamring.model import Tuning
from pamring.spice import SimulationError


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


def own_curve(points, band=8):
    return [(volts, hertz) for code, volts, hertz in points if code == band]


def test_surface_predicts_bands_that_were_not_run():
    points = runs([8, 12, 10, 9])
    surface = table(tuning_surface(points, 8, 0.42, own_curve(points)))
    assert sorted(surface) == list(range(16))
    for code in (0, 3, 15):
        (low_v, low_f), (high_v, high_f) = sorted(surface[code])
        assert np.interp(0.42, [low_v, high_v], [low_f, high_f]) == pytest.approx(ring(code, 0.42), rel=1e-9)
        # a higher code runs faster
    assert surface[15][0][1] > surface[0][0][1]


def test_surface_keeps_the_locking_band_and_scales_its_gain():
    points = runs([8, 4, 6, 7])
    surface = table(tuning_surface(points, 8, 0.42, own_curve(points)))
    volts, hertz = np.array(sorted(surface[8])).T
    assert volts[0] == 0.35 and volts[-1] == 0.50
    assert hertz == pytest.approx([ring(8, value) for value in volts], rel=1e-9)
    (low_v, low_f), (high_v, high_f) = sorted(surface[3])
    gain = (high_f - low_f) / (high_v - low_v)
    assert gain == pytest.approx(2.5 * ring(3, 0.42), rel=1e-6)


def test_surface_takes_the_locking_band_from_its_curve():
    points = runs([8, 4, 6, 7])
    curve = [(0.43, 6.30e9), (0.44, 6.45e9), (0.45, 6.58e9)]
    surface = table(tuning_surface(points, 8, 0.42, curve[::-1]))
    assert sorted(surface[8]) == curve


@pytest.mark.parametrize("points, curve", [
    ([(8, 0.42, 6.4e9), (4, 0.42, 5.0e9)], [(0.42, 6.4e9), (0.50, 7.6e9)]),     # one run of the locking band
    ([(8, 0.42, 6.4e9), (8, 0.50, 7.6e9)], [(0.42, 6.4e9), (0.50, 7.6e9)]),     # one band at vmid
    ([(8, 0.42, 6.4e9), (8, 0.50, 7.6e9), (12, 0.42, 5.0e9)], [(0.42, 6.4e9), (0.50, 7.6e9)]),  # slower above
    ([(8, 0.42, 6.4e9), (8, 0.50, 7.6e9), (4, 0.42, 5.0e9)], [(0.42, 6.4e9)]),  # one point on the curve
])
def test_surface_refuses_what_it_cannot_fit(points, curve):
    with pytest.raises(ValueError):
        tuning_surface(points, 8, 0.42, curve)


# the locking band's gain at its lock point

def vring_of(vctrl):
    return 0.98 * vctrl + 0.012


def quadratic(vring):
    return F_OUT + 15.4e9 * (vring - 0.44) - 33e9 * (vring - 0.44) ** 2


def oscillator_bench(monkeypatch, tuning=quadratic, calls=None):
    bench = Calibration(Corner())

    def free_run(band, trim_p, vctrl, divided, slowest=None):
        if calls is not None:
            calls.append(vctrl)
        return {"f": tuning(vring_of(vctrl)), "vctrl": vctrl, "vring": vring_of(vctrl),
                "divides": True if divided else None}

    monkeypatch.setattr(bench, "free_run", free_run)
    return bench


def test_lock_tuning_reads_the_gain_of_a_known_quadratic(monkeypatch):
    calls = []
    bench = oscillator_bench(monkeypatch, calls=calls)
    lock, _ = bench.lock_voltage(8, 0.42, 8, divided=True)
    before = len(calls)
    tuning = Tuning([(8, vring, hertz) for vring, hertz in bench.lock_tuning(8, 8, lock)])
    assert calls[before:] == pytest.approx([lock["vctrl"] - GAIN_STEP, lock["vctrl"] + GAIN_STEP], abs=1e-12)
    # dF/dvring of the quadratic at the lock, not half or twice it, nor a falling slope
    exact = 15.4e9 - 66e9 * (lock["vring"] - 0.44)
    assert tuning.gain(8, lock["vring"]) == pytest.approx(exact, rel=1e-6)
    # the runs at vmid and the window's end stay on the curve, and the search's steps beside the lock do not
    volts = [vring for _, vring, _ in tuning.points()]
    steps = [point["vring"] for point in bench.points.values() if point["vctrl"] not in (0.42, 0.50)]
    assert vring_of(0.42) in volts and vring_of(0.50) in volts and lock["vring"] in volts
    assert len(steps) > 3 and set(steps) & set(volts) == {lock["vring"]} | {vring_of(lock["vctrl"] + offset)
                                                                           for offset in (-GAIN_STEP, GAIN_STEP)}


def test_lock_tuning_fails_on_a_garbled_run(monkeypatch):
    bench = oscillator_bench(monkeypatch, tuning=lambda vring: quadratic(vring) if vring < 0.444 else float("nan"))
    lock = bench.oscillator(8, 0.4367, 8)
    with pytest.raises(SimulationError, match="band 8 at its lock"):
        bench.lock_tuning(8, 8, lock)


def test_lock_tuning_fails_where_the_ring_does_not_tune(monkeypatch):
    bench = oscillator_bench(monkeypatch, tuning=lambda vring: quadratic(0.44) + 1e6 * (vring > 0.446))
    with pytest.raises(SimulationError, match="does not rise"):
        bench.lock_tuning(8, 8, bench.oscillator(8, 0.4367, 8))


def test_lock_tuning_fails_without_a_lock_frequency(monkeypatch):
    bench = oscillator_bench(monkeypatch)
    with pytest.raises(SimulationError, match="no f"):
        bench.lock_tuning(8, 8, {"vctrl": 0.4367, "vring": vring_of(0.4367)})


# uic start of the whole core

def initial(inside, vdd=0.665):
    nets = {"vring": 0.41, "nbias": 0.3, "xldo.gate": 0.2, "clk_out": 0.6}
    lines = transient("closed", 10e-9, inside, 0.42, inside_core(nets, inside), driven(8, 8, 0, vdd))
    return next(line for line in lines if line.startswith(".ic ")).split()


def test_core_start_keeps_the_ports_outside():
    terms = initial("xcore.")
    assert "v(xcore.vring)=0.410000" in terms and "v(xcore.xldo.gate)=0.200000" in terms
    assert "v(clk_out)=0.600000" in terms and "v(vctrl)=0.420000" in terms and "v(xcore.xfilter.vc1)=0.420000" in terms


def test_only_the_last_points_of_a_kept_run_are_stored():
    lines = transient("running", 20e-9, "", 0.42, {"vring": 0.41}, driven(8, 8, 0, 0.7), 1.5e-12, kept=0.16e-9,
                      raw="running.raw")
    assert "save all" in lines and "write running.raw" in lines
    assert "tran 1.5e-12 2.000000e-08 1.984000e-08 1.5e-12" in lines


def test_core_start_charges_the_decoupling_bank_to_the_supply():
    terms = initial("xcore.")
    assert "v(xcore.xdecap.bank)=0.665000" in terms
    assert "v(vdd)=0.665000" in terms


def test_runs_without_the_core_leave_the_bank_out():
    assert not any("xdecap" in term for term in initial(""))


# division and the cached lock point

def square(time, period, start, vdd=0.7):
    return np.where(((time - start) % period) < period / 2, vdd, 0.0) * (time >= start)


def waves(f_out=6.4e9, ratio=16, div_start=0.1e-9, stop=15e-9, delay=20e-12, div=True):
    time = np.arange(0, stop, 1e-12)
    ref_in = square(time, 2.5e-9, 1e-9)
    return {"time": time, "v(clk_out)": square(time, 1 / f_out, 0.0),
            "v(div_clk)": square(time, ratio / f_out, div_start) if div else np.zeros_like(time),
            "v(ref_in)": ref_in, "v(ref)": square(time, 2.5e-9, 1e-9 + delay),
            "v(vring)": np.full_like(time, 0.42), "v(tap)": 0.3 + 0.1 * np.sin(2 * np.pi * f_out * time)}


def test_division_reads_the_first_edge_the_buffer_delay_and_a_sixteenth():
    wave = waves()
    result = division(wave["time"], wave, 0.35, 6.4e9)
    assert result["divides"] is True
    assert result["div_first"] == pytest.approx(0.1e-9 + 2.5e-9, abs=2e-12)
    assert result["buffer_delay"] == pytest.approx(20e-12, abs=2e-12)


def test_division_refuses_an_eighth_and_a_swapped_ratio():
    for ratio, f_out in ((8, 6.4e9), (32, 6.4e9), (16, 3.2e9)):
        wave = waves(ratio=ratio, stop=30e-9)
        assert division(wave["time"], wave, 0.35, f_out)["divides"] is False


def test_division_is_not_judged_on_too_few_periods():
    wave = waves(stop=6.5e-9)
    result = division(wave["time"], wave, 0.35, 6.4e9)
    assert result["divides"] is None
    assert result["div_first"] == pytest.approx(2.6e-9, abs=2e-12)


def test_a_run_without_div_clk_still_gives_the_output_frequency():
    point = free_run_point(waves(div=False, stop=6.5e-9), 0.35)
    assert point["f"] == pytest.approx(6.4e9, rel=1e-4)
    assert point["div_first"] is None and point["divides"] is False


def test_division_fails_without_a_reference_edge():
    wave = waves()
    wave["v(ref)"] = np.zeros_like(wave["time"])
    with pytest.raises(ValueError):
        division(wave["time"], wave, 0.35, 6.4e9)


class Corner:
    vdd = 0.7


def calibration(cached):
    bench = Calibration(Corner())
    bench.points[(9, 7, 0.4125)] = {"f": 6.401e9, "vctrl": 0.4125, "vring": 0.42, "trim_p": 7, "run": "osc_05",
                                    "div_first": 2.6e-9, "buffer_delay": 20e-12} | cached
    return bench


def test_divided_takes_the_lock_point_from_its_own_run():
    bench = calibration({"divides": True})
    point = bench.divided(9, 7, {"vctrl": 0.4125, "f": 6.401e9})
    assert point["f_divided"] == 6.401e9 and point["div_first"] == 2.6e-9 and point["buffer_delay"] == 20e-12
    assert bench.runs == []


def test_divided_runs_again_where_the_lock_run_was_too_short(monkeypatch):
    bench = calibration({"divides": None})
    calls = []

    def free_run(band, trim_p, vctrl, divided, slowest=None):
        calls.append((band, trim_p, vctrl, divided))
        return {"f": 6.402e9, "vctrl": vctrl, "div_first": 2.5e-9, "buffer_delay": 21e-12, "divides": True,
                "run": "osc_09"}

    monkeypatch.setattr(bench, "free_run", free_run)
    point = bench.divided(9, 7, {"vctrl": 0.4125, "f": 6.401e9})
    assert calls == [(9, 7, 0.4125, True)]
    assert point["f_divided"] == 6.402e9 and point["div_first"] == 2.5e-9


@pytest.mark.parametrize("cached", [{"divides": False}, {"divides": False, "div_first": None}])
def test_divided_refuses_a_lock_run_that_does_not_divide(cached):
    with pytest.raises(SimulationError):
        calibration(cached).divided(9, 7, {"vctrl": 0.4125, "f": 6.401e9})


def test_divided_refuses_a_lock_run_too_short_to_judge(monkeypatch):
    bench = calibration({"divides": None})
    monkeypatch.setattr(bench, "free_run", lambda band, trim_p, vctrl, divided, slowest=None: {
        "f": 6.402e9, "vctrl": vctrl, "div_first": 2.5e-9, "buffer_delay": 21e-12, "divides": None, "run": "osc_09"})
    with pytest.raises(SimulationError, match="fewer than"):
        bench.divided(9, 7, {"vctrl": 0.4125, "f": 6.401e9})


@pytest.mark.parametrize("gain", [3e9, 18e9])
@pytest.mark.parametrize("lock", [0.372, 0.47])
def test_lock_search_ends_within_its_frequency_tolerance(monkeypatch, gain, lock):
    bench = Calibration(Corner())
    steps, sizes = [], []

    def free_run(band, trim_p, vctrl, divided, slowest=None):
        steps.append((vctrl, divided))
        sizes.append(slowest)
        # a tuning curve that bends, so the regula falsi needs more than one step
        hertz = F_OUT + gain * (vctrl - lock) + 40e9 * (vctrl - lock) ** 2
        return {"f": hertz, "vctrl": vctrl, "divides": True if divided else None}

    monkeypatch.setattr(bench, "free_run", free_run)
    point, slope = bench.lock_voltage(9, 0.42, 7, divided=True)
    assert abs(point["f"] - F_OUT) < FREQUENCY_TOLERANCE
    # only the step that ends the search is asked to show division
    assert slope > 0 and len(steps) > 3 and not any(divided for _, divided in steps[:-1])
    assert steps[-1] == (steps[-2][0], True) and point["vctrl"] == steps[-1][0]
    # vmid and the window's end may lie far from 6.4 GHz, the steps toward the lock not
    assert sizes[:2] == [SLOWEST_OUTPUT] * 2 and set(sizes[2:]) == {SLOWEST_LOCK}
    # a tolerance in volts alone would have let the steep curve end up to 9 MHz off
    assert FREQUENCY_TOLERANCE < 0.5e-3 * 18e9


def test_lock_search_fails_outside_the_window(monkeypatch):
    bench = Calibration(Corner())
    monkeypatch.setattr(bench, "free_run", lambda band, trim_p, vctrl, divided, slowest=None: {
        "f": F_OUT + 1e9 + 5e9 * (vctrl - 0.42), "vctrl": vctrl, "divides": None})
    with pytest.raises(SimulationError, match="does not reach"):
        bench.lock_voltage(9, 0.42, 7)


class Held:
    """A paused free run whose output follows the held vctrl, with its dividers and reference."""

    name = "free_03"

    def __init__(self, bench):
        self.bench, self.stop, self.pauses, self.moves = bench, 0.0, 0, []

    def command(self, lines):
        self.moves.append((self.stop, lines))

    def run_to(self, stop, file, names):
        self.stop, self.pauses = stop, self.pauses + 1
        return waves(f_out=F_OUT + 15e9 * (self.bench.held["vctrl"] - 0.437), stop=stop)


def held_bench(monkeypatch):
    bench = Calibration(Corner())
    run = Held(bench)

    def free_process(band, trim_p, vctrl):
        if bench.free is None:
            bench.free, bench.held = run, {"band": band, "trim_p": trim_p, "vctrl": vctrl}
        return bench.free

    monkeypatch.setattr(bench, "free_process", free_process)
    monkeypatch.setattr(bench, "settle", lambda run, at: at)
    return bench, run


def test_the_lock_run_is_continued_until_it_divides(monkeypatch):
    bench, run = held_bench(monkeypatch)
    short = bench.oscillator(8, 0.437, 8)
    assert short["divides"] is None and run.stop == pytest.approx(FIRST_SETTLE + OUTPUT_PERIODS / SLOWEST_OUTPUT)
    moves = len(run.moves)
    point = bench.oscillator(8, 0.437, 8, divided=True)
    # no move and no new settling: the same run goes on from where it paused
    assert len(run.moves) == moves and run.stop == pytest.approx(FIRST_SETTLE + DIVIDED_SPAN)
    assert point["divides"] is True and point["f"] == pytest.approx(F_OUT, rel=1e-4)
    assert point["run"] == short["run"]


def test_a_moved_run_is_not_continued(monkeypatch):
    bench, run = held_bench(monkeypatch)
    bench.oscillator(8, 0.437, 8)
    bench.oscillator(8, 0.442, 8, slowest=SLOWEST_LOCK)
    moves = len(run.moves)
    point = bench.oscillator(8, 0.437, 8, divided=True)
    assert len(run.moves) == moves + 1 and point["divides"] is True


def test_runs_beside_the_lock_hold_twenty_periods_of_it(monkeypatch):
    bench, run = held_bench(monkeypatch)
    bench.oscillator(8, 0.437, 8)
    begin = run.stop
    bench.oscillator(8, 0.442, 8, slowest=SLOWEST_LOCK)
    assert run.stop - begin - RESETTLE == pytest.approx(OUTPUT_PERIODS / SLOWEST_LOCK)


def test_free_runs_take_the_settling_step():
    from benches import loop
    assert Calibration.step == loop.STEP


class Vring:
    """A paused run whose vring relaxes toward its level with a time constant, or ramps for ever."""

    name = "free_02"

    def __init__(self, tau=2e-9, ramp=0.0):
        self.tau, self.ramp, self.stop = tau, ramp, 0.0

    def run_to(self, stop, file, names):
        self.stop = stop
        time = np.arange(0.0, stop, 1e-12)
        return {"time": time, "v(vring)": 0.44 - 5e-3 * np.exp(-time / self.tau) + self.ramp * time}


def test_free_run_waits_until_vring_settles():
    run = Vring(tau=2e-9)
    settled = Calibration(Corner()).settle(run, 3e-9)
    # 5 mV * exp(-t / 2 ns) moves by less than 0.05 mV a ns from about 8.5 ns on
    assert settled == pytest.approx(9e-9, abs=1.01e-9)
    assert run.stop == pytest.approx(settled)
    slow = Calibration(Corner()).settle(Vring(tau=4e-9), 3e-9)
    assert slow > settled + 3e-9


def test_free_run_fails_on_a_vring_that_keeps_moving():
    with pytest.raises(SimulationError, match="still moves"):
        Calibration(Corner()).settle(Vring(ramp=0.1e-3 / 1e-9), 3e-9)

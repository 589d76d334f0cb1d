import numpy as np
import pytest

from pamring import divider, rules

F_IN = 6.4e9
T_IN = 1 / F_IN


def edges(ratio, count, start=0.0, frequency=F_IN):
    return start + np.arange(count) * ratio / frequency


def trapezoid(low, high, rise, fall, period, cycles, step=0.5e-12):
    time = np.arange(0, cycles * period, step)
    phase = np.mod(time, period)
    up = np.clip(phase / rise, 0, 1)
    down = np.clip((phase - period / 2) / fall, 0, 1)
    return time, low + (high - low) * (up - down)


# tap shape

def test_tap_shape_reads_levels_and_edges():
    time, wave = trapezoid(0.04, 0.38, 40e-12, 60e-12, 150e-12, 10)
    tap = divider.tap_shape(time, wave, 0.2e-9)
    assert tap.low == pytest.approx(0.04, abs=1e-3)
    assert tap.high == pytest.approx(0.38, abs=1e-3)
    assert tap.rise == pytest.approx(32e-12, rel=0.02)
    assert tap.fall == pytest.approx(48e-12, rel=0.02)


def test_tap_shape_fails_on_a_flat_tap():
    time = np.arange(0, 2e-9, 1e-12)
    with pytest.raises(ValueError):
        divider.tap_shape(time, 0.2 + 0.01 * np.sin(2 * np.pi * 6e9 * time), 0.2e-9)
    with pytest.raises(ValueError):
        divider.tap_shape(time, np.full_like(time, 0.2), 0.2e-9)


def test_tap_source_starts_at_mid_swing():
    tap = divider.Tap(0.04, 0.38, 40e-12, 40e-12)
    source, resistor = divider.tap_source(F_IN, tap)
    assert source.startswith("vtap tapsource 0 pwl(0.000000e+00 0.210000 ") and source.endswith(" r=0")
    assert resistor == "rtap tapsource tap {175*rscale}"


def test_tap_source_without_breakpoints_is_the_same_trapezoid():
    tap = divider.Tap(0.04, 0.38, 40e-12, 40e-12)
    source, resistor = divider.tap_source(F_IN, tap)
    expression, same = divider.tap_source(F_IN, tap, breakpoints=False)
    assert same == resistor
    points = source.split("pwl(")[1].split(")")[0].split()
    period = f"{T_IN:.6e}"
    assert expression.startswith(f"btap tapsource 0 v = pwl(time - {period}*floor(time/{period}), ")
    assert expression.split("), ", 1)[1].rstrip(")").split(", ") == points



# uic start

STATIC = {"vb_n": 0.33, "vb_p": 0.41, "nbias": 0.32, "xsplitter.in": 0.35, "xconvert.z": 0.01, "tap": 0.2,
          "trim_p3": 0.0, "i": 0.7}


def ic_terms(lines):
    line = next(line for line in lines if line.startswith(".ic "))
    return dict(term[2:].split(")=") for term in line.split()[1:])


def test_static_body_holds_tap_and_the_divider_outputs():
    lines = divider.static_body(8, 3, 0.21, 0.7)
    assert "vhold_tap tap 0 0.210000" in lines
    assert "vhold_ib ib 0 0.350000" in lines and "vhold_qb qb 0 0.700000" in lines
    assert "vtrim_p0 trim_p0 0 {vdd}" in lines and "vtrim_p2 trim_p2 0 0" in lines
    assert not any(line.startswith("xdiv ") for line in "\n".join(lines).splitlines())


def test_driven_levels_follow_the_codes():
    levels = divider.driven(8, 5, 0.7, 0.21)
    assert levels["trim_n3"] == 0.7 and levels["trim_n0"] == 0.0
    assert levels["trim_p0"] == 0.7 and levels["trim_p1"] == 0.0 and levels["trim_p2"] == 0.7
    assert levels["tap"] == 0.21 and levels["vdd"] == levels["vphy"] == levels["en_bias"] == 0.7
    with pytest.raises(ValueError):
        divider.driven(8, 16, 0.7, 0.21)


def test_chain_starts_with_uic_from_the_static_point_of_its_first_code():
    tap = divider.Tap(0.04, 0.38, 40e-12, 40e-12)
    steps = [(0, 0), (5e-9, 1)]
    lines = divider.chain_body("chain_00", F_IN, tap, 8, steps, 0.7, 10e-9, STATIC)
    terms = ic_terms(lines)
    # static nets, source levels at time zero, and the divider's state with its feeds at the DAC's bias
    assert terms["nbias"] == "0.320000" and terms["xsplitter.in"] == "0.350000"
    assert terms["tap"] == "0.210000" and terms["tapsource"] == "0.210000" and terms["trim_p0"] == "0.000000"
    assert terms["trim_n3"] == "0.700000"
    assert terms["i"] == "0.700000" and terms["ib"] == "0.350000" and terms["xdiv.mid4b"] == "0.700000"
    assert terms["xdiv.tail_clkb"] == "0.330000" and terms["xdiv.load_clk"] == "0.410000"
    assert any(line.startswith("tran ") and line.endswith(" uic") for line in lines)


def test_chain_starts_from_the_kick_corrected_voltages_where_given():
    tap = divider.Tap(0.04, 0.38, 40e-12, 40e-12)
    lines = divider.chain_body("chain_00", F_IN, tap, 8, 8, 0.7, 10e-9, STATIC, {"nbias": 0.30, "iref": 0.45})
    terms = ic_terms(lines)
    assert terms["nbias"] == "0.300000" and terms["iref"] == "0.450000" and "xsplitter.in" not in terms
    assert terms["xdiv.tail_clk"] == "0.330000" and terms["trim_p3"] == "0.700000"


def test_chain_needs_the_divider_bias_in_its_static_point():
    tap = divider.Tap(0.04, 0.38, 40e-12, 40e-12)
    with pytest.raises(ValueError):
        divider.chain_body("chain_00", F_IN, tap, 8, 8, 0.7, 10e-9, {"nbias": 0.32})

# trim codes

def test_code_steps_move_each_bit_at_its_step():
    lines = divider.code_steps("trim_p", [(0, 3), (1e-9, 12)])
    assert lines[0] == "vtrim_p0 trim_p0 0 pwl(0 {vdd} 1.000000e-09 {vdd} 1.020000e-09 0)"
    assert lines[2] == "vtrim_p2 trim_p2 0 pwl(0 0 1.000000e-09 0 1.020000e-09 {vdd})"
    assert len(lines) == 4


def test_code_steps_reject_a_late_start_and_a_wide_code():
    with pytest.raises(ValueError):
        divider.code_steps("trim_p", [(1e-9, 3)])
    with pytest.raises(ValueError):
        divider.code_steps("trim_p", [(0, 3), (1e-9, 16)])
    with pytest.raises(ValueError):
        divider.code_steps("trim_p", [])


# count

def test_count_of_a_dividing_clock():
    # 6.4 GHz in, 400 MHz out, 10 counts in 10 reference cycles
    div = edges(16, 6, start=1e-9)
    assert divider.div_count(div, 0.5e-9, div[-1] + 1e-12) == 10
    # 7.7 GHz counts 12
    div = edges(16, 6, start=1e-9, frequency=7.7e9)
    assert divider.div_count(div, 0.5e-9, div[-1] + 1e-12) == 12


def test_count_of_a_wrong_ratio():
    # a divide-by-8 reads twice the count, a divide-by-32 half of it
    assert divider.div_count(edges(8, 10), 0, 9 * 8 * T_IN) == 20
    assert divider.div_count(edges(32, 4), 0, 3 * 32 * T_IN) == 5


def test_count_of_a_stopped_clock_is_zero():
    div = edges(16, 3)
    assert divider.div_count(div, 0, div[-1] + 3 * 16 * T_IN) == 0
    assert divider.div_count(div[:1], 0, 16 * T_IN) == 0
    assert divider.div_count([], 0, 16 * T_IN) == 0


def test_count_rejects_an_empty_window():
    with pytest.raises(ValueError):
        divider.div_count(edges(16, 4), 1e-9, 1e-9)


# division

def test_divides_when_both_outputs_run_at_their_ratio():
    stop = 56 * T_IN
    assert divider.divides(F_IN, edges(4, 15), edges(16, 4), 0, stop)


def test_divides_rejects_a_missed_cycle_in_either_output():
    stop = 56 * T_IN
    cml = edges(4, 15)
    cml[8:] += T_IN
    assert not divider.divides(F_IN, cml, edges(16, 4), 0, stop)
    div = edges(16, 4)
    div[2:] += T_IN
    assert not divider.divides(F_IN, edges(4, 15), div, 0, stop)


def test_divides_rejects_a_swapped_ratio_and_a_stop():
    stop = 56 * T_IN
    # divide by 2 in the CML stage, and div_clk at f_in/8
    assert not divider.divides(F_IN, edges(2, 28), edges(16, 4), 0, stop)
    assert not divider.divides(F_IN, edges(4, 15), edges(8, 7), 0, stop)
    # stopped halfway
    assert not divider.divides(F_IN, edges(4, 8), edges(16, 4), 0, stop)


def test_divides_after_a_slow_settling_in_a_whole_run():
    # the CML output of a mismatch part at 15.29 GHz: its first periods run long, and the phase drift of
    # 0.13 cycles moved the edge before the settled window out of it
    frequency = 15.2942e9
    stop, settle = divider.run_length(frequency, divider.EDGE_PERIODS)
    assert (stop - settle) * frequency >= 4 * (4 * divider.EDGE_PERIODS + 2)
    cycles = 3.87 + np.cumsum([0, 4.07, 4.05, 4.01] + [4.0] * 20)
    cml = cycles[cycles < stop * frequency] / frequency
    div = (13.01 + 16 * np.arange(5)) / frequency
    div = div[div < stop]
    assert divider.divides(frequency, cml, div, settle, stop)
    # the same edges in a run that ends at the old length of 60 cycles missed one CML edge
    old = 60 / frequency
    assert not divider.divides(frequency, cml[cml < old], div[div < old], settle, old)


def test_divides_rejects_a_bad_frequency():
    with pytest.raises(ValueError):
        divider.divides(0.0, edges(4, 15), edges(16, 4), 0, 1e-9)


# start-up

def test_startup_cycles_counts_to_the_lasting_division():
    # 30 cycles of wrong periods, then division by 4 to the end
    wrong = 3 * np.arange(10) * T_IN
    good = 30 * T_IN + edges(4, 20)
    stop = good[-1] + T_IN
    assert divider.startup_cycles(F_IN, np.concatenate([wrong, good]), stop) == 30


def test_startup_cycles_none_without_lasting_division():
    good = edges(4, 20)
    assert divider.startup_cycles(F_IN, good, good[-1] + 20 * T_IN) is None
    lapse = good.copy()
    lapse[-3:] += 2 * T_IN
    assert divider.startup_cycles(F_IN, lapse, lapse[-1] + T_IN) is None
    assert divider.startup_cycles(F_IN, [], 1e-9) is None


# trim sweep and edge search

def test_sweep_windows_follow_each_other():
    schedule = divider.sweep_windows(F_IN, range(16))
    cycles = np.array([[moment, start, stop] for _, moment, start, stop in schedule]) * F_IN
    assert [code for code, *_ in schedule] == list(range(16))
    assert cycles[0] == pytest.approx([0, 32, 68])
    assert cycles[1] == pytest.approx([68, 70, 106])
    assert cycles[-1][2] == pytest.approx(638)
    assert np.allclose(cycles[1:, 0], cycles[:-1, 2])
    with pytest.raises(ValueError):
        divider.sweep_windows(0.0, range(16))


def sweep_edges(schedule, stopped=(), wrong=()):
    """CML and div_clk edges of a chain that divides through a sweep, less the codes it fails at."""
    stop = schedule[-1][3]
    cml = np.arange(3.77, stop * F_IN, 4) / F_IN
    div = np.arange(12.18, stop * F_IN, 16) / F_IN
    for code, _, start, end in schedule:
        inside = (div >= start) & (div <= end)
        if code in stopped:
            cml = cml[(cml < start) | (cml > end)]
            div = div[~inside]
        if code in wrong:
            extra = div[inside] + 8 / F_IN
            div = np.sort(np.concatenate([div, extra[extra <= end]]))
    return cml, div


def test_sweep_results_judge_each_code_alone():
    schedule = divider.sweep_windows(F_IN, range(16))
    results = divider.sweep_results(F_IN, schedule, *sweep_edges(schedule))
    assert [result["count"] for result in results] == [10] * 16
    assert all(result["divides"] for result in results)

    # div_clk stopped at code 5, and at twice the rate at code 9
    results = divider.sweep_results(F_IN, schedule, *sweep_edges(schedule, stopped=(5,), wrong=(9,)))
    assert [result["count"] for result in results] == [10] * 5 + [0] + [10] * 3 + [20] + [10] * 6
    assert [result["divides"] for result in results] == [True] * 5 + [False] + [True] * 3 + [False] + [True] * 6


def test_sweep_results_of_no_edges_fail_every_code():
    schedule = divider.sweep_windows(F_IN, range(16))
    results = divider.sweep_results(F_IN, schedule, [], [])
    assert all(result["count"] == 0 and not result["divides"] for result in results)


class FakeChain(divider.Chain):
    def __init__(self, working):
        self.working = working

    def run(self, frequency, trim_p, periods=divider.EDGE_PERIODS):
        count = rules.count(frequency, rules.TRIM_CYCLES) if trim_p in self.working else 0
        return {"count": count, "divides": trim_p in self.working}


def test_trim_sweep_takes_the_logic_rule():
    results, code, window = FakeChain(range(3, 16)).trim(6.5e9)
    assert [result["count"] for result in results] == [0] * 3 + [10] * 13
    assert (code, window) == (9, (3, 15))
    assert FakeChain([]).trim(6.5e9)[1:] == (None, None)


def test_trim_search_runs_only_the_codes_it_needs():
    results, code, window = FakeChain(range(3, 16)).trim_search(6.5e9)
    assert (code, window) == (9, (3, 15))
    assert sorted(results) == [0, 2, 3, 4, 8, 15]
    assert FakeChain(range(0, 7)).trim_search(6.5e9)[1:] == (3, (0, 6))


def test_edge_search_moves_toward_the_edge_both_ways():
    # an edge at 4.2 GHz below and at 9.1 GHz above
    low, runs = divider.edge_search(lambda f: f >= 4.2e9, 6.4e9, 3.0e9, 5)
    assert runs == 5 and 4.2e9 <= low < 4.2e9 + 3.4e9 / 16
    high, runs = divider.edge_search(lambda f: f <= 9.1e9, 6.4e9, 11.0e9, 5)
    assert runs == 5 and 9.1e9 - 4.6e9 / 16 < high <= 9.1e9


def test_edge_search_stops_at_a_dividing_far_end():
    assert divider.edge_search(lambda f: True, 6.4e9, 3.0e9, 5) == (3.0e9, 1)


def test_edge_search_from_the_middle_gives_the_plain_result():
    for edge in (7.3e9, 9.1e9, 10.9e9):
        plain, seen = [], []
        divides = lambda f, log: log.append(f) or f <= edge
        high, runs = divider.edge_search(lambda f: divides(f, plain), 6.4e9, 11.0e9, 6)
        same, fewer = divider.edge_search(lambda f: divides(f, seen), 6.4e9, 11.0e9, 6, middle_first=True)
        assert same == high and runs == 6
        assert seen[0] == pytest.approx(8.7e9)
        # the far end is run only where the first middle divides
        assert (11.0e9 in seen) == (edge > 8.7e9)
        assert fewer == (6 if edge > 8.7e9 else 5)
        assert sorted(seen) == sorted(set(plain) - ({11.0e9} if edge < 8.7e9 else set()))


def test_edge_search_from_the_middle_stops_at_a_dividing_far_end():
    seen = []
    assert divider.edge_search(lambda f: seen.append(f) or True, 6.4e9, 11.0e9, 6, middle_first=True) == (11.0e9, 2)
    assert seen == [8.7e9, 11.0e9]
    # and toward a lower edge in the inner half
    low, runs = divider.edge_search(lambda f: f >= 5.5e9, 6.4e9, 3.0e9, 5, middle_first=True)
    assert runs == 4 and 5.5e9 <= low < 5.5e9 + 3.4e9 / 16


def test_edge_search_rejects_a_bad_run_count():
    with pytest.raises(ValueError):
        divider.edge_search(lambda f: True, 6.4e9, 3.0e9, 0)


# loads tied to vb_p

def netlist_definition():
    from pamring import mismatch
    from pamring.spice import ROOT
    return mismatch.read([ROOT / "spice" / "cml_div4.sp"])["cml_div4"]


def test_tied_loads_drop_only_the_load_coupling():
    header, lines = netlist_definition()
    tied = divider.tied_loads(header, lines).splitlines()
    assert tied[0].split()[:2] == [".subckt", divider.TIED]
    assert tied[0].split()[2:] == header.split()[2:]
    assert tied[-1] == f".ends {divider.TIED}"
    devices = {line.split()[0].lower(): line.split() for line in tied if line and line[0].isalpha()}
    assert "cp_clk" not in devices and "cp_clkb" not in devices
    assert devices["cn_clk"][1:3] == ["clk", "tail_clk"] and devices["cn_clkb"][1:3] == ["clkb", "tail_clkb"]
    assert devices["rp_clk"][1:] == ["load_clk", "vb_p", "1"]
    assert devices["rp_clkb"][1:] == ["load_clkb", "vb_p", "1"]
    assert devices["rn_clk"][3].startswith("{200k")
    assert len(devices) == len([line for line in lines if line and line[0].isalpha()]) - 2


def test_tied_loads_need_both_load_feeds():
    header, lines = netlist_definition()
    with pytest.raises(ValueError):
        divider.tied_loads(header, [line for line in lines if not line.lower().startswith("cp_clkb")])
    with pytest.raises(ValueError):
        divider.tied_loads(header, [line for line in lines if not line.lower().startswith("rp_clk ")])
    with pytest.raises(ValueError):
        divider.tied_loads(header, lines + ["Cp_extra clk load_clk 1f"])


def test_with_divider_points_the_chain_at_the_variant():
    body = ["vdd vdd 0 {vdd}", divider.CHAIN, ".end"]
    changed = divider.with_divider(body, ".subckt other\n.ends other", "other")
    assert changed[0] == ".subckt other\n.ends other"
    instances = [line for line in changed[2].split("\n") if line.startswith("xdiv ")]
    assert len(instances) == 1 and instances[0].split()[-1] == "other"
    assert instances[0].split()[1:-1] == "vdd 0 clk_out clkb_out vb_n vb_p i ib q qb".split()
    with pytest.raises(ValueError):
        divider.with_divider(["vdd vdd 0 {vdd}"], "", "other")
    with pytest.raises(ValueError):
        divider.with_divider([divider.CHAIN, divider.CHAIN], "", "other")


# held tap

def test_steady_rate_reads_the_rate_and_spread():
    rate, spread = divider.steady_rate(edges(1, 200, frequency=5.83e9), 10e-9, 30e-9)
    assert rate == pytest.approx(5.83e9, rel=1e-9)
    assert spread == pytest.approx(0, abs=1e-9)
    slow, _ = divider.steady_rate(edges(2, 200, frequency=5.83e9), 10e-9, 60e-9)
    assert slow == pytest.approx(5.83e9 / 2, rel=1e-9)
    uneven = np.cumsum(np.tile([100e-12, 120e-12], 100))
    rate, spread = divider.steady_rate(uneven, 1e-9, uneven[-1])
    assert rate == pytest.approx(1 / 110e-12, rel=1e-3)
    assert spread == pytest.approx(1 / 11, rel=1e-3)


def test_steady_rate_calls_a_stopped_output_stopped():
    assert divider.steady_rate(edges(1, 200, frequency=5.83e9), 10e-9, 60e-9) == (None, None)
    assert divider.steady_rate(edges(1, 5, frequency=1e9), 0, 5e-9) == (None, None)


def test_steady_rate_refuses_garbled_edges():
    with pytest.raises(ValueError):
        divider.steady_rate([1e-9, 0.5e-9, 2e-9], 0, 3e-9)
    with pytest.raises(ValueError):
        divider.steady_rate([1e-9, float("nan")], 0, 3e-9)
    with pytest.raises(ValueError):
        divider.steady_rate(edges(1, 20), 2e-9, 1e-9)


# division ranges

def test_division_ranges_finds_each_run_with_its_failing_neighbours():
    points = [(3e9, False), (1e9, True), (2e9, True), (4e9, True), (5e9, False), (6e9, True)]
    assert divider.division_ranges(points) == [(1e9, 2e9, None, 3e9), (4e9, 4e9, 3e9, 5e9), (6e9, 6e9, 5e9, None)]
    assert divider.division_ranges([(1e9, False), (2e9, False)]) == []
    with pytest.raises(ValueError):
        divider.division_ranges([(1e9, True), (1e9, False)])
    with pytest.raises(ValueError):
        divider.division_ranges([])
    with pytest.raises(ValueError):
        divider.division_ranges([(float("nan"), True)])


def test_bisect_edge_closes_on_the_edge_from_either_side():
    assert divider.bisect_edge(lambda f: f <= 17.3e9, 15e9, 20e9, 8) == pytest.approx(17.3e9, abs=20e6)
    assert divider.bisect_edge(lambda f: f >= 1.13e9, 2e9, 1e9, 8) == pytest.approx(1.13e9, abs=5e6)
    assert divider.bisect_edge(lambda f: f <= 17.3e9, 15e9, 20e9, 0) == 15e9
    with pytest.raises(ValueError):
        divider.bisect_edge(lambda f: True, 1, 2, -1)

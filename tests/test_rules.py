import pytest

from pamring import rules


def tuning(step=150e6, band8=6.45e9):
    return lambda band: rules.count(band8 + (band - 8) * step, rules.BAND_CYCLES)


# counts

def test_count_exact_at_lock():
    assert rules.count(6.4e9, 32) == 32
    assert rules.count(6.4e9, 10) == 10


def test_count_takes_the_lower_integer():
    assert rules.count(6.59e9, 32) == 32
    assert rules.count(6.61e9, 32) == 33
    assert rules.count(7.7e9, 10) == 12
    assert rules.count(0.0, 10) == 0


@pytest.mark.parametrize("f_out, cycles", [(float("nan"), 10), (-1.0, 10), (6.4e9, 0), (6.4e9, 2.5), (6.4e9, True)])
def test_count_rejects_garbage(f_out, cycles):
    with pytest.raises(ValueError):
        rules.count(f_out, cycles)


# band search

def test_band_search_picks_the_fastest_band_not_above_target():
    # band 8 at 6.45 GHz counts 32, band 9 at 6.6 GHz counts 33
    band, final, failed, visited = rules.band_search(tuning())
    assert (band, final, failed) == (8, 32, False)
    assert [code for code, _ in visited] == [8, 12, 10, 9, 8]


def test_band_search_reaches_both_end_bands():
    assert rules.band_search(tuning(band8=7.9e9))[:3] == (0, 33, False)
    assert rules.band_search(tuning(band8=5.3e9))[:3] == (15, 31, False)


def test_band_search_counts_the_final_band_and_fails_out_of_reach():
    band, final, failed, visited = rules.band_search(tuning(band8=8.5e9))
    assert (band, failed) == (0, True)
    assert visited[-1] == (0, final) and final > 34
    band, final, failed, _ = rules.band_search(tuning(band8=4.0e9))
    assert (band, failed) == (15, True) and final < 30


def table(counts):
    return lambda band: counts[band]


@pytest.mark.parametrize("final, failed", [(29, True), (30, False)])
def test_band_search_top_band_limit(final, failed):
    counts = [20] * 12 + [25] * 3 + [final]
    assert rules.band_search(table(counts))[:3] == (15, final, failed)


@pytest.mark.parametrize("final, failed", [(34, False), (35, True)])
def test_band_search_bottom_band_limit(final, failed):
    counts = [final] + [37] * 7 + [40] * 8
    assert rules.band_search(table(counts))[:3] == (0, final, failed)


@pytest.mark.parametrize("final, failed", [(27, True), (28, False), (29, False)])
def test_band_search_residual_at_an_inner_band(final, failed):
    # band 7 kept, band 8 above the target
    counts = [20] * 7 + [final] + [33] * 8
    band, got, bad, visited = rules.band_search(table(counts))
    assert (band, got, bad) == (7, final, failed)


@pytest.mark.parametrize("count", [20, 32, 33, 40])
def test_band_search_fails_counts_that_ignore_the_band(count):
    band, final, failed, visited = rules.band_search(table([count] * 16))
    assert failed and final == count
    assert rules.band_search(table([count] * 8 + [count + 1] * 8))[2]
    assert rules.band_search(table([count + 1] * 8 + [count] * 8))[2]


@pytest.mark.parametrize("spread, failed", [(1, True), (2, False)])
def test_band_search_spread_of_the_first_trials(spread, failed):
    # band 8 reads 30, band 12 30 + spread, and the search ends on band 8 or 9 inside the limits
    counts = [20] * 8 + [30] + [31] * 3 + [30 + spread + 2] * 4
    counts[12] = 30 + spread
    assert rules.band_search(table(counts))[2] == failed


def test_band_search_fails_a_band_switch_defect():
    # a good ss part: bands 10, 11 and 12 read 32, 34 and 37
    good = [28] * 10 + [32, 34, 37, 40, 44, 48]
    assert rules.band_search(table(good))[:3] == (10, 32, False)
    defect = [20] * 7 + [24] + [40] * 8
    assert rules.band_search(table(defect))[:3] == (7, 24, True)


def test_band_search_fails_a_final_count_above_the_target_at_an_inner_band():
    counts = {band: 40 for band in range(16)}
    counts.update({4: 31, 6: 31, 7: 31})
    calls = []

    def count_of(band):
        calls.append(band)
        # band 7 reads 31 in the search and 35 in its final count
        return 35 if calls.count(7) > 1 else counts[band]

    assert rules.band_search(count_of)[:3] == (7, 35, True)


# trim

def test_trim_centre_of_the_working_window():
    counts = [0] * 3 + [10] * 13
    assert rules.trim_code(counts) == (9, (3, 15))


def test_trim_dead_run_is_never_the_window():
    # ten dead codes form the longest run of equal counts, but a zero count is not plausible
    counts = [0] * 10 + [12, 13, 12, 12, 13, 12]
    assert rules.trim_code(counts) == (13, (10, 15))


def test_trim_all_dead_fails():
    assert rules.trim_code([0] * 16) == (None, None)


def test_trim_good_counts_at_each_edge_of_the_range():
    low, high = rules.PLAUSIBLE
    assert rules.trim_code([low] * 16) == (8, (0, 15))
    assert rules.trim_code([high] * 16) == (8, (0, 15))
    assert rules.trim_code([low - 1] * 16) == (None, None)
    assert rules.trim_code([high + 1] * 16) == (None, None)


def test_trim_phase_split_counts_are_one_window():
    counts = [0, 0] + [12, 13] * 7
    assert rules.trim_code(counts) == (9, (2, 15))


def test_trim_stray_code_breaks_the_run():
    # code 7 divides by a wrong ratio; the longer run wins in either order
    assert rules.trim_code([10] * 7 + [6] + [10] * 8) == (12, (8, 15))
    assert rules.trim_code([10] * 8 + [6] + [10] * 7) == (4, (0, 7))


def test_trim_mode_tie_takes_the_lower_count():
    counts = [8] * 8 + [11] * 8
    assert rules.trim_code(counts) == (4, (0, 7))


def test_trim_rejects_garbage():
    with pytest.raises(ValueError):
        rules.trim_code(["x"] * 16)


# trim search from the centre

def searched(counts):
    visits = []

    def count_of(code):
        visits.append(code)
        return counts[code]

    code, window, seen = rules.trim_search(count_of)
    assert len(visits) == len(set(visits))
    assert all(seen[code] == counts[code] for code in seen)
    return code, window, len(visits)


def test_trim_search_full_window_takes_three_runs():
    assert searched([10] * 16) == (8, (0, 15), 3)


def test_trim_search_agrees_with_the_rule_on_one_run():
    for counts in ([0] * 3 + [10] * 13, [10] * 13 + [0] * 3, [0] * 5 + [11] * 6 + [0] * 5, [0, 0] + [12, 13] * 7):
        code, window, runs = searched(counts)
        assert (code, window) == rules.trim_code(counts)
        assert runs <= 9


def test_trim_search_ends_in_either_order():
    assert searched([0] * 6 + [10] * 10)[:2] == (11, (6, 15))
    assert searched([10] * 11 + [0] * 5)[:2] == (5, (0, 10))


def test_trim_search_dead_centre_counts_every_code():
    counts = [10] * 6 + [0] * 10
    assert searched(counts) == (3, (0, 5), 16)
    assert searched([0] * 16) == (None, None, 16)


def test_trim_search_rejects_garbage():
    with pytest.raises(ValueError):
        rules.trim_search(lambda code: "x")

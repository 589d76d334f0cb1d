import pytest

from benches import divmc


def seed(number, f_min=2.5e9, f_max=20e9, miss=None):
    return {"seed": number, "f_min": f_min, "f_max": f_max, "miss": miss}


def test_worst_edges_in_both_orders():
    results = [seed(1, 2.5e9, 22e9), seed(2, 3.1e9, 14e9), seed(3, 2.8e9, 19e9)]
    for order in (results, results[::-1]):
        edges = divmc.worst(order)
        assert edges["f_min"] == 3.1e9 and edges["f_min_seed"] == 2
        assert edges["f_max"] == 14e9 and edges["f_max_seed"] == 2
        assert edges["missed"] == 0
    edges = divmc.worst([seed(1, 4.0e9, 22e9), seed(2, 2.5e9, 9e9)])
    assert (edges["f_min_seed"], edges["f_max_seed"]) == (1, 2)


def test_a_missed_seed_fails_both_rows():
    results = [seed(1), seed(2, None, None, "no trim_p code accepted"), seed(3)]
    edges = divmc.worst(results)
    assert edges["f_min"] == divmc.F_SEARCH_HIGH and edges["f_min"] > 4.5e9
    assert edges["f_max"] == divmc.F_SEARCH_LOW and edges["f_max"] < 8.0e9
    assert edges["f_min_seed"] == edges["f_max_seed"] == 2
    assert edges["missed"] == 1


def test_unreadable_results_fail():
    with pytest.raises(ValueError):
        divmc.worst([])
    with pytest.raises(ValueError):
        divmc.worst([seed(1), seed(2, None, 20e9)])
    with pytest.raises(ValueError):
        divmc.worst([seed(1, 12e9, 8e9)])
    with pytest.raises(KeyError):
        divmc.worst([{"seed": 1, "miss": None}])


def test_a_miss_is_printed_as_such():
    line = divmc.describe({"seed": 4, "miss": "no trim_p code accepted", "counts": {8: 0}, "runs": 16, "cpu": 210.0})
    assert line.startswith("seed 4: miss (no trim_p code accepted)") and "8:0" in line
    line = divmc.describe({"seed": 5, "miss": None, "code": 8, "window": (0, 15), "f_min": 2.5e9, "f_max": 15.29e9,
                           "counts": {8: 10, 0: 10, 15: 10}, "runs": 7, "cpu": 130.0})
    assert "trim_p 8, window 0 to 15, f_min 2.500 GHz, f_max 15.290 GHz" in line

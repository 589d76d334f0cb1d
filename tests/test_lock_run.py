import json

import pytest

from benches import lock_run


def fake_cases(figures, failures):
    def run(folder, test_module, env):
        assert test_module == "lock_cases"
        with open(env["PLL_LOCK_FIGURES"], "w") as handle:
            for name, value in figures.items():
                handle.write(json.dumps({"name": name, "value": value}) + "\n")
        return failures, 10, 4
    return run


@pytest.fixture
def parameters(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    path = tmp_path / "parameters.json"
    path.write_text("{}")
    return path


@pytest.mark.parametrize("failures, code", [(0, 0), (1, 1)])
def test_lock_run_prints_the_longest_lock_time_and_exits_on_a_failed_check(parameters, monkeypatch, capsys,
                                                                           failures, code):
    figures = {"lock_time_ns_900ps": 1500.0, "lock_time_ns_300ps": 1510.0, "lock_time_ns_minus_300ps": 1577.5,
               "lock_time_ns_minus_900ps": 1520.0}
    monkeypatch.setattr(lock_run, "cocotb_cases", fake_cases(figures, failures))
    assert lock_run.main(["lock_run", str(parameters)]) == code
    out = capsys.readouterr().out
    assert "lock_time_ns = 1577.5" in out and f"lock_failures = {failures}" in out


FOUR = {"lock_time_ns_900ps": 1500.0, "lock_time_ns_300ps": 1500.0, "lock_time_ns_minus_300ps": 1500.0,
        "lock_time_ns_minus_900ps": 1500.0}


@pytest.mark.parametrize("figures", [{}, {"lock_time_ns_900ps": 1500.0},
                                     {name: value for name, value in FOUR.items() if "minus_900" not in name},
                                     {**FOUR, "lock_time_ns_minus_300ps": None}])
def test_lock_run_fails_without_both_lock_times(parameters, monkeypatch, capsys, figures):
    monkeypatch.setattr(lock_run, "cocotb_cases", fake_cases(figures, 0))
    assert lock_run.main(["lock_run", str(parameters)]) == 1
    assert "lock_failures = 1" in capsys.readouterr().out


def test_lock_run_fails_without_its_parameters(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert lock_run.main(["lock_run", str(tmp_path / "missing.json")]) == 1


# the model bench's reading of the lock run

def test_model_bench_reads_the_lock_run_figures():
    from benches import model as bench
    out = "lock_time_ns_900ps = 1495.0\nband_900ps = 8\nsettled_ns_minus_900ps = none\nlock_time_ns = 1607.5\nlock_failures = 0\n"
    figures = bench.lock_run_figures(0, out, "log")
    assert figures == {"lock_time_ns_900ps": 1495.0, "band_900ps": 8.0, "lock_time_ns": 1607.5, "lock_failures": 0.0}
    assert bench.lock_run_figures(1, out.replace("lock_failures = 0", "lock_failures = 2"), "log")["lock_failures"] == 2


@pytest.mark.parametrize("code, out", [(2, "lock_failures = 0\n"), (0, "lock_time_ns = 1500\n"), (1, ""),
                                       (0, "lock_time_ns = fast\nlock_failures = 0\n")])
def test_model_bench_fails_on_a_broken_lock_run(code, out):
    from benches import model as bench
    from pamring.spice import SimulationError
    with pytest.raises(SimulationError):
        bench.lock_run_figures(code, out, "log")

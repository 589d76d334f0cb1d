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


def test_lock_run_passes_and_prints_the_later_lock_time(parameters, monkeypatch, capsys):
    figures = {"lock_time_ns_900ps": 1500.0, "lock_time_ns_300ps": 1510.0, "lock_time_ns_minus_300ps": 1577.5,
               "lock_time_ns_minus_900ps": 1520.0}
    monkeypatch.setattr(lock_run, "cocotb_cases", fake_cases(figures, 0))
    assert lock_run.main(["lock_run", str(parameters)]) == 0
    out = capsys.readouterr().out
    assert "lock_time_ns = 1577.5" in out and "lock_failures = 0" in out


def test_lock_run_fails_on_a_failed_check(parameters, monkeypatch, capsys):
    figures = {"lock_time_ns_900ps": 1577.5, "lock_time_ns_300ps": 1500.0, "lock_time_ns_minus_300ps": 1500.0,
               "lock_time_ns_minus_900ps": 1490.0}
    monkeypatch.setattr(lock_run, "cocotb_cases", fake_cases(figures, 1))
    assert lock_run.main(["lock_run", str(parameters)]) == 1
    out = capsys.readouterr().out
    assert "lock_time_ns = 1577.5" in out and "lock_failures = 1" in out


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

import numpy as np
import pytest

from pamring import measure
from pamring.spice import PausedRun, Run, SimulationError
from tests.test_loop import CASES

TRAN = "tran 1p 2n 0 1p"
NAMES = ["v(in)", "v(out)"]
PAUSED = (CASES / "rc_paused.cir").read_text()


def test_paused_run_matches_one_run(tmp_path):
    control = ["set wr_singlescale", "set wr_vecnames", "set numdgt=12", TRAN, "wrdata whole.txt v(in) v(out)"]
    whole = PAUSED.replace(".end", "\n".join([".control"] + control + [".endc", ".end"]))
    Run(tmp_path, "whole", whole, 2e-9).waves("whole.txt", NAMES)
    reference = measure.read_wrdata(tmp_path / "whole.txt", NAMES)

    run = PausedRun(tmp_path, "paused", PAUSED, TRAN, NAMES)
    try:
        first = run.run_to(0.7e-9, "part.txt", NAMES)
        assert 0.7e-9 <= first["time"][-1] < 0.72e-9
        second = run.run_to(1.3e-9, "part.txt", NAMES)
        assert 1.3e-9 <= second["time"][-1] < 1.32e-9
        assert second["time"].size > first["time"].size
        with pytest.raises(ValueError, match="not after"):
            run.run_to(1.0e-9, "part.txt", NAMES)
    finally:
        run.close()
    assert run.cpu_seconds >= 0 and "paused_run_mark" not in run.log.read_text().split("\n")[0]

    # the pauses add time points at each pause and leave the waves of one run
    inside = reference["time"] <= second["time"][-1]
    moved = np.interp(reference["time"][inside], second["time"], second["v(out)"]) - reference["v(out)"][inside]
    assert np.max(np.abs(moved)) < 1e-4


def test_paused_run_fails_on_a_bad_deck(tmp_path):
    bad = PAUSED.replace("c1 out 0 20f", "c1 out 0 20f\nq1 out in 0 nomodel")
    with pytest.raises(SimulationError, match="ngspice failed"):
        run = PausedRun(tmp_path, "bad", bad, TRAN, NAMES)
        run.run_to(0.5e-9, "part.txt", NAMES)
    assert (tmp_path / "bad.log").is_file()


def test_paused_run_fails_on_a_missing_vector(tmp_path):
    run = PausedRun(tmp_path, "missing", PAUSED, TRAN, NAMES)
    try:
        with pytest.raises((SimulationError, ValueError)):
            run.run_to(0.5e-9, "part.txt", ["v(nowhere)"])
    finally:
        run.close()

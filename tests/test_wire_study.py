import shutil
from pathlib import Path

import pytest

from benches import crossings, wire_study
from benches.wire_study import StudyError

CASES = Path(__file__).parent / "cases"
RECORD = "rc=0 commit=abc1234 start=2026-01-01T00:00:00Z end=2026-01-01T00:10:00Z\n"


def config():
    return wire_study.read_config(CASES / "wire_config.toml", CASES)


def run(folder, name, bench, where, printed, values=None):
    """A run folder as signoff sim leaves it, with the record that the study writes."""
    own = folder / name / "spec" / bench / where
    own.mkdir(parents=True)
    (own / "command.log").write_text("".join(f"{key} = {value}\n" for key, value in printed.items()))
    lines = ["row,where,value,unit,netlist"] + [f"{row},{where.replace('_', ' ', 1)},{value},{unit},schematic"
                                                for row, value, unit in values or []]
    (folder / name / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
    (folder / f"{name}.stamp").write_text(RECORD)


def study_folder(folder, out_low_ss=4.95, count=10):
    run(folder, "vco_tt", "vco", "tt_cwire_0.3f", {"f_low_ghz": 3.6, "bench_cpu_s": 200}, [("out_low", 3.6, "GHz")])
    run(folder, "vco_ss", "vco", "ss_cwire_0.3f", {"f_low_ghz": out_low_ss, "bench_cpu_s": 180},
        [("out_low", out_low_ss, "GHz")])
    run(folder, "loop_tt", "loop", "tt_cwire_0.3f", {"bandwidth_mhz": 17, "ten_count": count, "bench_cpu_s": 1400},
        [("bandwidth", 17.0, "MHz"), ("ten_count", count, "edges")])
    for corner in ("tt", "ss"):
        run(folder, f"startup_{corner}", "startup", f"{corner}_cwire_0.3f", {"vctrl_error_mv": -0.5})
        run(folder, f"base/startup_{corner}", "startup", corner, {"vctrl_error_mv": -0.4})
    (folder / "base.stamp").write_text(RECORD)


def bases(folder):
    return wire_study.read_bases([CASES / "wire_base.csv", folder / "base.stamp"])


# configuration

def test_corners_follow_the_rows():
    corners = wire_study.bench_corners(config())
    assert corners == {"vco": ["tt", "ss"], "loop": ["tt"], "startup": ["tt", "ss"]}
    assert wire_study.rowless(config()) == ["startup"]


def test_needed_pairs_skip_benches_without_corners():
    pairs = [(row["name"], corner) for row, corner in wire_study.needed(config())]
    assert pairs == [("out_low", "tt"), ("out_low", "ss"), ("bandwidth", "tt"), ("ten_count", "tt")]


def test_missing_configuration_fails():
    with pytest.raises(StudyError):
        wire_study.read_config(CASES / "no_such.toml", CASES)


# values and logs

def test_values_are_read_by_row_and_corner():
    values = wire_study.read_values(CASES / "wire_base.csv")
    assert values[("out_low", "ss")] == (4.8, "GHz")
    assert values[("bandwidth", "tt")] == (18.0, "MHz")


def test_corner_is_the_first_word_of_where(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nout_low,ss cwire=0.3f,4.9,GHz,schematic\n")
    assert wire_study.read_values(path) == {("out_low", "ss"): (4.9, "GHz")}


@pytest.mark.parametrize("text", [
    "row,where,value,unit,netlist\nout_low,tt,,GHz,schematic\n",
    "row,where,value,unit,netlist\nout_low,tt,nan,GHz,schematic\n",
    "row,where,value,unit,netlist\nout_low,tt,3.5,GHz\n",
    "row,where,value,unit,netlist\nout_low,tt,3.5,GHz,schematic\nout_low,tt,3.6,GHz,schematic\n",
    "out_low,tt,3.5,GHz,schematic\n",
    "",
])
def test_garbled_values_fail(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(StudyError):
        wire_study.read_values(path)


def test_garbled_and_missing_files_fail(tmp_path):
    with pytest.raises(StudyError):
        wire_study.read_values(CASES / "wire_garbled.csv")
    with pytest.raises(StudyError):
        wire_study.read_values(tmp_path / "values.csv")
    with pytest.raises(StudyError):
        wire_study.read_record(tmp_path / "run.stamp")
    (tmp_path / "run.stamp").write_text("rc=0 commit=abc1234 end=2026-01-01T00:10:00Z\n")
    with pytest.raises(StudyError):
        wire_study.read_record(tmp_path / "run.stamp")


def test_printed_figures_skip_other_lines(tmp_path):
    own = tmp_path / "spec" / "vco" / "tt_cwire_0.3f"
    own.mkdir(parents=True)
    shutil.copy(CASES / "wire_command.log", own / "command.log")
    printed = wire_study.read_printed(tmp_path, "vco")
    assert printed == {"band": 8.0, "lock_vctrl_v": 0.412821, "f_low_ghz": 3.6, "bench_cpu_s": 196.5}


def test_printed_figures_need_one_run(tmp_path):
    with pytest.raises(StudyError):
        wire_study.read_printed(tmp_path, "vco")
    for where in ("tt", "tt_cwire_0.3f"):
        (tmp_path / "spec" / "vco" / where).mkdir(parents=True)
        shutil.copy(CASES / "wire_command.log", tmp_path / "spec" / "vco" / where / "command.log")
    with pytest.raises(StudyError):
        wire_study.read_printed(tmp_path, "vco")


def test_cpu_adds_the_runs_of_a_bench(tmp_path):
    run(tmp_path, "vco_ff", "vco", "ff_cwire_0.3f", {"bench_cpu_s": 200})
    own = tmp_path / "vco_ff" / "spec" / "vco" / "ff_temp_105"
    own.mkdir(parents=True)
    (own / "command.log").write_text("f_low_ghz = 4.9\nbench_cpu_s = 150.5\n")
    assert wire_study.cpu_of(tmp_path / "vco_ff", "vco") == pytest.approx(350.5)
    assert wire_study.cpu_of(tmp_path / "vco_ff", "div") is None


# margins

def test_margin_of_each_kind_of_limit():
    assert wire_study.margin(3.5, high=5.2) == pytest.approx(1.7)
    assert wire_study.margin(22.9, low=8.0) == pytest.approx(14.9)
    assert wire_study.margin(5.5, high=5.2) == pytest.approx(-0.3)
    assert wire_study.margin(10, 10, 10) == 0


def test_margin_takes_the_nearer_limit_either_way():
    assert wire_study.margin(14.0, 12, 30) == pytest.approx(2.0)
    assert wire_study.margin(28.0, 12, 30) == pytest.approx(2.0)
    assert wire_study.margin(11.0, 12, 30) == pytest.approx(-1.0)
    with pytest.raises(StudyError):
        wire_study.margin(1.0)


def test_flags():
    assert wire_study.flags(1.7, 1.6) == []
    assert wire_study.flags(1.7, 0.9) == []
    assert wire_study.flags(1.7, 0.8) == ["loses more than half its margin"]
    assert wire_study.flags(1.7, -0.1) == ["fails"]
    assert wire_study.flags(0.0, 0.0) == []
    assert wire_study.flags(-0.2, -0.3) == ["fails at 0.15 fF", "fails"]


# the whole study

def test_study_marks_a_row_that_loses_half_its_margin(tmp_path):
    study_folder(tmp_path)
    rows, runs = wire_study.study(config(), bases(tmp_path), tmp_path)
    found = {(row["row"], row["corner"]): row for row in rows}
    assert found[("out_low", "ss")]["base_margin"] == pytest.approx(0.4)
    assert found[("out_low", "ss")]["wire_margin"] == pytest.approx(0.25)
    assert found[("out_low", "ss")]["flags"] == []
    assert found[("out_low", "tt")]["wire"] == 3.6
    assert found[("bandwidth", "tt")]["wire_margin"] == pytest.approx(5.0)
    assert found[("bandwidth", "tt")]["source"] == "schematic"
    review = [row for row in rows if row["bench"] == "startup"]
    assert [row["wire_margin"] for row in review] == [pytest.approx(1.5)] * 2
    assert runs["loop_tt"]["cpu"] == 1400

    study_folder(tmp_path / "worse", out_low_ss=5.05)
    rows, _ = wire_study.study(config(), bases(tmp_path), tmp_path / "worse")
    assert [row["flags"] for row in rows if (row["row"], row["corner"]) == ("out_low", "ss")] == [
        ["loses more than half its margin"]]


def test_study_marks_a_failed_row(tmp_path):
    study_folder(tmp_path, count=9)
    rows, _ = wire_study.study(config(), bases(tmp_path), tmp_path)
    assert [row["flags"] for row in rows if row["row"] == "ten_count"] == [["fails"]]


def test_study_fails_on_a_missing_figure_or_run(tmp_path):
    study_folder(tmp_path)
    partial = bases(tmp_path)
    del partial[0]["values"][("out_low", "ss")]
    with pytest.raises(StudyError):
        wire_study.study(config(), partial, tmp_path)

    shutil.rmtree(tmp_path / "loop_tt")
    with pytest.raises(StudyError):
        wire_study.study(config(), bases(tmp_path), tmp_path)


def test_a_later_run_at_the_base_load_fills_a_newer_row(tmp_path):
    study_folder(tmp_path)
    (tmp_path / "newer.csv").write_text("row,where,value,unit,netlist\nout_low,ss,4.0,GHz,schematic\n")
    paths = [CASES / "wire_base.csv", tmp_path / "base.stamp", tmp_path / "newer.csv", tmp_path / "base.stamp"]
    partial = wire_study.read_bases(paths)
    del partial[0]["values"][("out_low", "ss")]
    rows, _ = wire_study.study(config(), partial, tmp_path)
    found = [row for row in rows if (row["row"], row["corner"]) == ("out_low", "ss")][0]
    assert (found["base"], found["base_run"]) == (4.0, "0.15 fF (2)")
    with pytest.raises(StudyError):
        wire_study.read_bases(paths[:3])


def test_document_names_its_command(tmp_path):
    study_folder(tmp_path)
    rows, runs = wire_study.study(config(), bases(tmp_path), tmp_path)
    wire_study.write_document(tmp_path / "study.rst", rows, runs, config(), "make wires")
    text = (tmp_path / "study.rst").read_text()
    assert "generated by ``make wires``" in text
    assert "logic bench has no corners" in text


# crossings

def test_crossing_names_split_back():
    assert crossings.split("vco-fast-hot-low") == ("vco", "fast-hot-low")
    with pytest.raises(StudyError):
        crossings.split("vco-warm")


def test_crossing_results_give_the_margin(tmp_path):
    run(tmp_path, "vco-slow-cold", "vco", "ss_temp_-40", {"f_low_ghz": 5.3, "bench_cpu_s": 150})
    for case in ("fast-hot-low", "passives-high", "passives-low"):
        run(tmp_path, f"vco-{case}", "vco", "x", {"f_low_ghz": 4.0})
    found = crossings.results(config(), tmp_path, ["vco"])
    first = found[0]
    assert first[0] == "vco-slow-cold"
    assert first[3] == [("out_low", "f_low_ghz", 5.3, "≤ 5.2 GHz", pytest.approx(-0.1))]
    assert first[5] == 150

    (tmp_path / "vco-passives-low" / "spec" / "vco" / "x" / "command.log").write_text("band = 3\n")
    with pytest.raises(StudyError):
        crossings.results(config(), tmp_path, ["vco"])


def test_printed_figures_of_a_crossing_take_its_own_run(tmp_path):
    for where, text in (("ss_temp_-40.0", "f_low_ghz = 3.1\n"), ("ss_temp_-40.0_vdd_0.665", "f_low_ghz = 9.9\n")):
        (tmp_path / "spec" / "vco" / where).mkdir(parents=True)
        (tmp_path / "spec" / "vco" / where / "command.log").write_text(text)
    assert wire_study.read_printed(tmp_path, "vco", plain=True) == {"f_low_ghz": 3.1}
    with pytest.raises(StudyError):
        wire_study.read_printed(tmp_path, "vco")
    (tmp_path / "spec" / "vco" / "ss_temp_-41.0").mkdir(parents=True)
    with pytest.raises(StudyError):
        wire_study.read_printed(tmp_path, "vco", plain=True)


def test_crossing_rerun_sets_both_scales():
    deck = "* run\n.param rscale=1.2\n.param cscale=1.2\nR1 a b {1k*rscale}\n.param rscale=1.2\n.param cscale=1.2\n.end\n"
    text = crossings.set_parameters(deck, {"rscale": "0.8", "cscale": "0.8"})
    assert text.count(".param rscale=0.8") == 2 and text.count(".param cscale=0.8") == 2
    assert "1.2" not in text
    assert "{1k*rscale}" in text
    with pytest.raises(StudyError):
        crossings.set_parameters("* run\n.param rscale=1\n.end\n", {"cscale": "0.8"})


def test_crossing_rerun_needs_signoffs_deck(tmp_path):
    with pytest.raises(StudyError):
        crossings.rerun(tmp_path, "startup", "ss", {"cscale": "0.8"})


def test_crossing_page_keeps_its_hand_written_section(tmp_path):
    page = tmp_path / "crossings.rst"
    crossings.write_document(page, [], "make crossings")
    assert crossings.kept_section(page) == []
    section = [crossings.KEPT_HEADING, "-" * len(crossings.KEPT_HEADING), "", "A run at tt, 0.735 V and 105 C."]
    page.write_text(page.read_text() + "\n" + "\n".join(section) + "\n")
    crossings.write_document(page, [], "make crossings")
    text = page.read_text()
    assert text.count(crossings.KEPT_HEADING) == 2 and text.endswith("A run at tt, 0.735 V and 105 C.\n")


def test_crossing_page_without_a_heading_line_keeps_nothing(tmp_path):
    page = tmp_path / "crossings.rst"
    page.write_text(f"{crossings.KEPT_HEADING}\nno underline\n")
    assert crossings.kept_section(page) == []

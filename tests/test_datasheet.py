import pytest

from benches import datasheet
from benches.wire_study import StudyError

CONFIG = {
    "corner": [{"name": "tt"}, {"name": "ss"}, {"name": "ff"}],
    "spec": [
        {"name": "out_high", "figure": "vco.f_high_ghz", "min": 6.8, "unit": "GHz", "about": "Highest output. More."},
        {"name": "power", "figure": "loop.power_mw", "max": 20, "unit": "mW", "corners": ["tt"]},
        {"name": "setup_slow", "figure": "flow.setup_slack_slow_ns", "min": 0, "unit": "ns", "corners": ["tt"]},
    ],
}


def values(tt, ss, ff):
    return {("out_high", "tt"): (tt, "GHz"), ("out_high", "ss"): (ss, "GHz"), ("out_high", "ff"): (ff, "GHz"),
            ("power", "tt"): (1.7, "mW")}


def test_worst_margin_is_the_nearest_limit_in_either_order():
    for figures, corner in (((10.6, 9.5, 11.9), "ss"), ((9.5, 10.6, 11.9), "tt")):
        line = datasheet.row_lines(CONFIG, values(*figures), None)[0]
        assert line["worst"] == corner
        assert line["margin"] == pytest.approx(2.7)
        assert line["status"] == "met"


def test_a_missed_limit_and_a_missing_figure_are_not_met():
    lines = datasheet.row_lines(CONFIG, values(10.6, 6.5, 11.9), None)
    assert lines[0]["status"] == "not met"
    assert lines[0]["margin"] == pytest.approx(-0.3)
    assert lines[1]["figures"] == [1.7, "", ""]
    assert lines[2]["status"] == "no figure at tt"


def test_sources_name_the_view():
    lines = datasheet.row_lines(CONFIG, values(10.6, 9.5, 11.9), None)
    assert [line["source"] for line in lines] == ["schematic", "schematic", "routed layout of the RTL"]


def test_tables_replace_only_the_marked_part(tmp_path):
    document = tmp_path / "datasheet.rst"
    document.write_text(f"Title\n\n{datasheet.BEGIN}\nstale line\n{datasheet.END}\n\nTail\n")
    record = {"commit": "abc1234", "end": "2026-01-01T00:00:00Z", "rc": "0"}
    datasheet.replace_tables(document, datasheet.tables(CONFIG, values(10.6, 9.5, 11.9), record, None, {"out_high"}))
    text = document.read_text()
    assert text.startswith("Title\n") and text.endswith("Tail\n")
    assert "stale line" not in text and "abc1234" in text
    assert "Highest output" in text and "More" not in text


def test_a_document_without_markers_fails(tmp_path):
    document = tmp_path / "datasheet.rst"
    document.write_text("Title\n")
    with pytest.raises(StudyError):
        datasheet.replace_tables(document, ["x"])


def logs(root, bench, corner, text):
    folder = root / "spec" / bench / corner
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)


def test_power_by_block_takes_the_rest_by_difference(tmp_path):
    logs(tmp_path, "loop", "tt", "power_mw = 1.7\nband search: band 8\n")
    logs(tmp_path, "vco", "tt", "core_power_mw = 0.9\n")
    text = "\n".join(datasheet.power_table(tmp_path))
    assert "0.90" in text and "0.80" in text and "1.70" in text
    logs(tmp_path, "flow", "tt", "power_mw = 0.05\n")
    assert "1.75" in "\n".join(datasheet.power_table(tmp_path))


def test_power_by_block_refuses_a_swapped_pair(tmp_path):
    logs(tmp_path, "loop", "tt", "power_mw = 0.9\n")
    logs(tmp_path, "vco", "tt", "core_power_mw = 1.7\n")
    with pytest.raises(StudyError):
        datasheet.power_table(tmp_path)


def test_printed_figures_need_a_log_with_figures(tmp_path):
    with pytest.raises(StudyError):
        datasheet.printed(tmp_path, "model", "tt")
    logs(tmp_path, "model", "tt", "no figures here\n")
    with pytest.raises(StudyError):
        datasheet.printed(tmp_path, "model", "tt")


def test_jitter_table_needs_every_source(tmp_path):
    figures = "".join(f"{key} = {index + 0.5}\n" for index, (key, _) in enumerate(datasheet.JITTER))
    logs(tmp_path, "model", "tt", figures)
    text = "\n".join(datasheet.jitter_table(tmp_path, ["tt"]))
    assert "0.50" in text and "6.50" in text
    logs(tmp_path, "model", "ss", figures.replace("jitter_divider_ps", "other"))
    with pytest.raises(StudyError):
        datasheet.jitter_table(tmp_path, ["tt", "ss"])


def test_results_table_puts_the_specifications_rows_first(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text(f"# x\n\n{datasheet.README_BEGIN}\n| stale |\n{datasheet.README_END}\n\nend\n")
    table = datasheet.results_table(CONFIG, values(10.6, 9.5, 11.9), None, {"out_high", "setup_slow"})
    datasheet.replace_tables(readme, [datasheet.README_BEGIN] + table + [datasheet.README_END],
                             datasheet.README_BEGIN, datasheet.README_END)
    text = readme.read_text()
    assert "stale" not in text and text.endswith("end\n")
    rows = [line.split(" | ")[0] for line in table[2:]]
    assert rows == ["| out_high", "| setup_slow", "| power (project)"]
    assert "| no figure at tt |" in text


def test_pending_rows_keep_every_reason(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# open items\n\npll:spec:route_violations   not built\nflow-cpu    38 CPU-minutes\n")
    assert datasheet.pending_rows(path) == [("pll:spec:route_violations", "not built"), ("flow-cpu", "38 CPU-minutes")]
    path.write_text("flow-cpu\n")
    with pytest.raises(StudyError):
        datasheet.pending_rows(path)


# model, drift and crossing tables of a sign-off run

MODEL = {"bandwidth_mhz": 17.2754, "peaking_db": 0.9398, "phase_noise_10khz_dbc_hz": -114.1,
         "phase_noise_100khz_dbc_hz": -113.46, "phase_noise_1mhz_dbc_hz": -105.38, "phase_noise_10mhz_dbc_hz": -100.46,
         "pump_mismatch_low_pct": 1.403, "pump_mismatch_high_pct": -4.243, "pump_mismatch_lock_pct": -1.594}
DRIFT = {"hot_to_cold_bandwidth_mhz": 17.13, "cold_to_hot_bandwidth_mhz": 16.0,
         "hot_to_cold_phase_margin_deg": 66.51, "cold_to_hot_phase_margin_deg": 64.52}


def printed_lines(figures):
    return "".join(f"{name} = {value}\n" for name, value in figures.items())


def test_corner_tables_put_each_figure_under_its_corner(tmp_path):
    logs(tmp_path, "model", "tt", printed_lines(MODEL))
    logs(tmp_path, "model", "ss", printed_lines(MODEL | {"phase_noise_1mhz_dbc_hz": -100.08}))
    text = datasheet.corner_table(tmp_path, "model", ["tt", "ss"], datasheet.PHASE_NOISE, "Offset (dBc/Hz)", "{:.1f}")
    assert [line.split() for line in text if line.startswith("1 MHz")] == [["1", "MHz", "-105.4", "-100.1"]]
    pump = datasheet.corner_table(tmp_path, "model", ["ss", "tt"], datasheet.PUMP, "vctrl (%)", "{:+.2f}")
    assert [line.split()[-2:] for line in pump if line.startswith(("0.35", "0.50"))] == [["+1.40", "+1.40"],
                                                                                        ["-4.24", "-4.24"]]


def test_corner_tables_need_every_figure_at_every_corner(tmp_path):
    logs(tmp_path, "model", "tt", printed_lines(MODEL))
    logs(tmp_path, "model", "ss", printed_lines({key: value for key, value in MODEL.items() if key != "peaking_db"}))
    with pytest.raises(StudyError, match="peaking_db at ss"):
        datasheet.corner_table(tmp_path, "model", ["tt", "ss"], datasheet.TRANSFER, "Figure", "{:.2f}")
    with pytest.raises(StudyError):
        datasheet.corner_table(tmp_path, "drift", ["tt"], datasheet.DRIFT, "Figure", "{:.2f}")


def values_file(path, *lines):
    path.write_text("row,where,value,unit,netlist\nbandwidth,tt,17.28,MHz,schematic\n" + "".join(lines))
    return path


def test_crossings_show_their_rows_and_say_not_run_for_the_rest(tmp_path):
    path = values_file(tmp_path / "values.csv", "out_low_fast_hot,ff temp=105 vdd=0.665,4.934,GHz,schematic\n",
                       "bandwidth_slow_cold,ss temp=-40,14.5,MHz,schematic\n",
                       "phase_margin_slow_cold,ss temp=-40,61.25,deg,schematic\n")
    found = datasheet.crossing_values(path)
    assert found["bandwidth_slow_cold"] == ("ss", {"temp": -40.0}, 14.5, "MHz")
    assert "bandwidth" not in found
    text = datasheet.crossing_table(found)
    assert [line.split("  ")[-1].strip() for line in text if line.startswith(("slow", "fast"))] == ["61.2", "not run", "not run"]
    assert any(line.startswith("slow devices") and "14.50" in line for line in text)
    assert not any(line.startswith("fast devices") and "4.93" in line for line in text)


def test_crossing_sentences_name_the_rows_at_crossings_and_no_others():
    rows = [("bandwidth", None), ("bandwidth_slow_cold", {"temp": -40}), ("phase_margin_fast_hot_high", {"temp": 105}),
            ("out_low_fast_hot", {"temp": 105, "vdd": 0.665}), ("power", None)]
    text = " ".join(datasheet.crossing_lines(rows))
    assert "are rows of their own at the crossings below." in text
    assert "The other row at a crossing is out_low_fast_hot (temp 105, vdd 0.665)." in text
    assert "power" not in text and "slow_cold" not in text
    assert "other row" not in " ".join(datasheet.crossing_lines(rows[:3]))
    two = " ".join(datasheet.crossing_lines(rows + [("ripple_low", {"vdd": 0.665})]))
    assert "The other rows at a crossing are out_low_fast_hot (temp 105, vdd 0.665), ripple_low (vdd 0.665)." in two


def test_the_divider_rows_say_that_their_range_is_of_a_dividing_divider(tmp_path):
    config = {"corner": CONFIG["corner"], "spec": [
        {"name": "div_low", "figure": "div.f_min_ghz", "max": 4.5, "unit": "GHz",
         "about": "Lowest input frequency that the trimmed divide-by-4 divides correctly"},
        {"name": "div_high", "figure": "div.f_max_ghz", "min": 8.0, "unit": "GHz",
         "about": "Highest input frequency that the trimmed divide-by-4 divides correctly"},
        {"name": "div_mismatch_low", "figure": "divmc.f_min_ghz", "max": 4.5, "unit": "GHz", "corners": ["tt"]},
        {"name": "div_mismatch_high", "figure": "divmc.f_max_ghz", "min": 8.0, "unit": "GHz", "corners": ["tt"]}]}
    figures = {(row, corner): (value, "GHz") for corner in ("tt", "ss", "ff")
               for row, value in (("div_low", 2.5), ("div_high", 20.0))}
    figures |= {("div_mismatch_low", "tt"): (2.5, "GHz"), ("div_mismatch_high", "tt"): (19.0, "GHz")}
    record = {"commit": "abc1234", "end": "2026-01-01T00:00:00Z", "rc": "0"}
    text = " ".join(datasheet.tables(config, figures, record, None, {"div_low", "div_high"}))
    assert "divides correctly, once it is dividing. From rest it is started at the start step's frequency" in text
    assert "failing to start from rest at 4.5 GHz" in text
    assert "Highest input frequency that the trimmed divide-by-4 divides correctly, once it is dividing" in text


@pytest.mark.parametrize("line", ["bandwidth_slow_cold,ss temp=-40 vdd=0.665,14.5,MHz,schematic\n",
                                  "bandwidth_slow_cold,ff temp=-40,14.5,MHz,schematic\n",
                                  "bandwidth_slow_cold,ss temp=-40,14.5,GHz,schematic\n"])
def test_a_crossing_row_at_another_condition_or_unit_fails(tmp_path, line):
    found = datasheet.crossing_values(values_file(tmp_path / "values.csv", line))
    with pytest.raises(StudyError):
        datasheet.crossing_table(found)


@pytest.mark.parametrize("line", ["bandwidth_slow_cold,ss temp,14.5,MHz,schematic\n",
                                  "bandwidth_slow_cold,ss temp=cold,14.5,MHz,schematic\n",
                                  "bandwidth_slow_cold,ss temp=-40,fast,MHz,schematic\n",
                                  "bandwidth_slow_cold,ss temp=-40,14.5\n"])
def test_garbled_crossing_values_fail(tmp_path, line):
    with pytest.raises(StudyError):
        datasheet.crossing_values(values_file(tmp_path / "values.csv", line))
    with pytest.raises(StudyError):
        datasheet.crossing_values(tmp_path / "missing.csv")


def run_folder(root):
    for corner in ("tt", "ss", "ff"):
        jitter = "".join(f"{key} = 0.5\n" for key, _ in datasheet.JITTER)
        logs(root, "model", corner, printed_lines(MODEL) + jitter)
        logs(root, "drift", corner, printed_lines(DRIFT))
    (root / "spec" / "loop" / "tt" / "command.log").parent.mkdir(parents=True)
    (root / "spec" / "loop" / "tt" / "command.log").write_text("power_mw = 1.7\n")
    logs(root, "vco", "tt", "core_power_mw = 0.9\n")


def test_tables_of_a_run_hold_noise_transfer_drift_crossings_and_pump(tmp_path):
    run_folder(tmp_path)
    record = {"commit": "abc1234", "end": "2026-01-01T00:00:00Z", "rc": "0"}
    text = "\n".join(datasheet.tables(CONFIG, values(10.6, 9.5, 11.9), record, None, {"out_high"}, tmp_path,
                                      crossings={}))
    for title in ("Output phase noise", "Jitter transfer", "Loop over temperature drift and crossings",
                  "Pump matching over the control window"):
        assert f"\n{title}\n" in text
    assert "BSIM-CMG defaults" in text and "-114.1" in text and "0.94" in text and "66.51" in text
    crossings = [line for line in text.splitlines() if line.startswith(("slow devices", "fast devices"))]
    assert len(crossings) == 3 and all(line.count("not run") == 2 for line in crossings)
    with pytest.raises(StudyError):
        datasheet.tables(CONFIG, values(10.6, 9.5, 11.9), record, None, {"out_high"}, tmp_path)


# open items

def test_sentences_split_outside_parentheses_quotes_and_code():
    text = 'the bench took 431 s (1.5 ps. steps). It read "a. b" and `x. y`. Best figure: 0.35 V at ss'
    assert datasheet.sentences(text) == ["the bench took 431 s (1.5 ps. steps).", 'It read "a. b" and `x. y`.',
                                         "Best figure: 0.35 V at ss"]


def test_open_items_give_the_first_sentence_and_the_best_figure(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# open items\n\nflow-cpu    the flow needs more than 6 CPU-minutes. It took 431 (at commit "
                    "238287b). Best figure: 431 CPU-seconds (commit 238287b).\n"
                    "pll:spec:route_violations   not routed yet (tool: none). Best figure over the runs: 3 violations\n")
    assert datasheet.open_items(path) == [
        ("flow-cpu", "431 CPU-seconds (commit 238287b)", "the flow needs more than 6 CPU-minutes."),
        ("pll:spec:route_violations", "3 violations", "not routed yet (tool: none).")]


@pytest.mark.parametrize("row", ["flow-cpu    the flow needs more than 6 CPU-minutes. It took 431\n",
                                 "flow-cpu    Best figure: 431 CPU-seconds\n",
                                 "flow-cpu    the flow is slow. Best figure:\n", "flow-cpu\n"])
def test_open_items_without_a_reason_or_a_best_figure_fail(tmp_path, row):
    path = tmp_path / "pending"
    path.write_text(row)
    with pytest.raises(StudyError):
        datasheet.open_items(path)

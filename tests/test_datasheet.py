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

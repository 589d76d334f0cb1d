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

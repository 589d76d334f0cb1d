import pytest

from pamring.spice import Corner, SimulationError
from pamring.temperature import Held, analysis_temperatures, check_logs, worst

LOG = """Circuit: * oscillator, band 8, vctrl 0.4200

Doing analysis at TEMP = {first} and TNOM = 27.000000

Initial Transient Solution
Doing analysis at TEMP = {second} and TNOM = 27.000000
"""


def log(first="-40.000000", second="-40.000000"):
    return LOG.format(first=first, second=second)


def test_temperatures_read_in_order():
    assert analysis_temperatures(log("105.000000", "-40.000000")) == [105.0, -40.0]
    assert analysis_temperatures("no analysis here") == []


def test_garbled_temperature_fails():
    with pytest.raises(ValueError):
        analysis_temperatures(log("hot"))
    with pytest.raises(ValueError):
        analysis_temperatures(log("nan"))


def test_logs_at_the_held_temperature_pass(tmp_path):
    (tmp_path / "osc_00.log").write_text(log())
    (tmp_path / "pump.log").write_text(log() * 3)
    assert check_logs(tmp_path, -40) == 2


@pytest.mark.parametrize("first, second", [("25.000000", "-40.000000"), ("-40.000000", "25.000000"),
                                           ("40.000000", "40.000000")])
def test_a_run_at_another_temperature_fails(tmp_path, first, second):
    (tmp_path / "osc_00.log").write_text(log())
    (tmp_path / "osc_01.log").write_text(log(first, second))
    with pytest.raises(SimulationError, match="osc_01"):
        check_logs(tmp_path, -40)


def test_a_log_without_analysis_fails(tmp_path):
    (tmp_path / "osc_00.log").write_text(log())
    (tmp_path / "osc_01.log").write_text("Circuit: * oscillator\nError: no such model\n")
    with pytest.raises(SimulationError, match="no analysis"):
        check_logs(tmp_path, -40)


def test_an_empty_or_missing_folder_fails(tmp_path):
    with pytest.raises(SimulationError):
        check_logs(tmp_path, -40)
    with pytest.raises(SimulationError):
        check_logs(tmp_path / "missing", -40)


def test_held_corner_overrides_the_header(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text(".temp 25\n")
    netlist.write_text("")
    corner = Corner({"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "0.7", "SIGNOFF_TEMP": "25", "SIGNOFF_RSCALE": "1",
                     "SIGNOFF_CSCALE": "1", "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
                     "SIGNOFF_DIR": str(tmp_path)})
    held = Held(corner, -40, tmp_path / "cold")
    assert held.folder.is_dir() and held.temp == -40 and held.vdd == 0.7 and corner.temp == 25
    lines = held.deck("title", "vdd vdd 0 0.7").splitlines()
    # the override follows every include, so no later line of the corner can restore its own
    assert lines.index(".temp -40") > max(index for index, line in enumerate(lines) if line.startswith(".include"))
    assert lines.index(".temp -40") < lines.index("vdd vdd 0 0.7")
    # the pump's iptat source follows the held temperature, not the header's
    assert ".param ptat=0.78198893" in lines
    assert ".param ptat=1.00000000" in corner.deck("title", "").splitlines()


HOT_TO_COLD = {"vctrl_v": 0.47, "divides": 1, "gain_ghz_per_v": 16.2, "bandwidth_mhz": 15.8, "phase_margin_deg": 67.0}
COLD_TO_HOT = {"vctrl_v": 0.36, "divides": 0, "gain_ghz_per_v": 15.2, "bandwidth_mhz": 15.4, "phase_margin_deg": 64.3}


@pytest.mark.parametrize("order", [(HOT_TO_COLD, COLD_TO_HOT), (COLD_TO_HOT, HOT_TO_COLD)])
def test_worst_of_both_directions_in_either_order(order):
    figures = worst(order)
    assert figures == {"vctrl_low_v": 0.36, "vctrl_high_v": 0.47, "divides": 0, "gain_ghz_per_v": 16.2,
                       "bandwidth_low_mhz": 15.4, "bandwidth_high_mhz": 15.8, "phase_margin_deg": 64.3}


def test_worst_of_one_direction_is_its_own():
    figures = worst([HOT_TO_COLD])
    assert figures["vctrl_low_v"] == figures["vctrl_high_v"] == 0.47 and figures["divides"] == 1


@pytest.mark.parametrize("change", [{"vctrl_v": float("nan")}, {"divides": 2}, {"divides": True},
                                    {"bandwidth_mhz": "15"}, {"phase_margin_deg": None}])
def test_worst_refuses_bad_figures(change):
    with pytest.raises(ValueError):
        worst([HOT_TO_COLD, COLD_TO_HOT | change])


def test_worst_refuses_missing_figures_and_no_direction():
    partial = {key: value for key, value in COLD_TO_HOT.items() if key != "vctrl_v"}
    with pytest.raises(ValueError, match="vctrl_v"):
        worst([HOT_TO_COLD, partial])
    with pytest.raises(ValueError):
        worst([])

import json

import pytest

from benches import divider_study
from pamring import spice

HEADER = """* ss
.include /opt/pdk/asap7/models/ngspice/7nm_SS.pm
.option seed=1 abstol=1e-10 rshunt=1e10
.temp 105
.param vdd=0.665
.param rscale=1.2
.param cscale=1.2
.param cwire=0.15f
"""

LOG = """counts by trim_p code: 8 8 8
tap_low_v = 0.0649413
tap_high_v = 0.343174
tap_rise_ps = 60.5669
tap_fall_ps = 57.3565
trim_code = 8
f_min_ghz = 2.5
f_max_ghz = 14.1304
startup_cycles = 146
bench_cpu_s = 198.152
"""


def run_folder(tmp_path, header=HEADER, log=LOG, name="ss"):
    folder = tmp_path / "product-ss" / "spec" / "div" / name
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text(header)
    (folder / "cells.spice").write_text("* cells\n")
    (folder / "command.log").write_text(log)
    return folder


# coupling load parameter

def test_spice_number_reads_suffixes():
    assert spice.spice_number("2f") == pytest.approx(2e-15)
    assert spice.spice_number("0.3e-15") == pytest.approx(3e-16)
    assert spice.spice_number("1.5Meg") == pytest.approx(1.5e6)
    assert spice.spice_number("4m") == pytest.approx(4e-3)
    assert spice.spice_number("0") == 0.0
    for garbled in ("", "f", "2ff", "2 f", "two", None):
        with pytest.raises(ValueError):
            spice.spice_number(garbled)


def test_corner_states_the_coupling_load_in_every_deck(tmp_path):
    folder = run_folder(tmp_path)
    corner = divider_study.study_corner(folder, tmp_path)
    assert corner.divider_load == 0.0
    assert ".param cdivclk=0.000000e+00" in corner.deck("title", "").splitlines()
    environ = {"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "0.7", "SIGNOFF_TEMP": "25", "SIGNOFF_RSCALE": "1",
               "SIGNOFF_CSCALE": "1", "SIGNOFF_HEADER": str(folder / "header.spice"),
               "SIGNOFF_NETLIST": str(folder / "cells.spice"), "SIGNOFF_DIR": str(tmp_path)}
    assert spice.Corner(environ).divider_load == 0.0
    loaded = spice.Corner(environ | {"SIGNOFF_CDIVCLK": "2f"})
    lines = loaded.deck("title", "").splitlines()
    assert ".param cdivclk=2.000000e-15" in lines
    assert lines.index(".param cdivclk=2.000000e-15") > lines.index(f'.include "{folder / "header.spice"}"')
    for garbled in ("2x", "-2f"):
        with pytest.raises(spice.SimulationError):
            spice.Corner(environ | {"SIGNOFF_CDIVCLK": garbled})


def test_netlist_adds_the_load_to_the_coupled_nets_only():
    text = (spice.ROOT / "spice" / "cml_div4.sp").read_text()
    loaded = sorted(line.split()[1] for line in text.splitlines() if "cdivclk" in line and line[0].isalpha())
    assert loaded == ["load_clk", "load_clkb", "tail_clk", "tail_clkb"]


# header and bench figures

def test_header_conditions_of_a_corner(tmp_path):
    folder = run_folder(tmp_path)
    assert divider_study.header_conditions(folder / "header.spice") == {"temp": 105.0, "vdd": 0.665,
                                                                      "rscale": 1.2, "cscale": 1.2}
    corner = divider_study.study_corner(folder, tmp_path / "out")
    assert (corner.vdd, corner.temp, corner.rscale, corner.name) == (0.665, 105.0, 1.2, "ss")


def test_header_conditions_refuse_a_missing_condition(tmp_path):
    folder = run_folder(tmp_path, header=HEADER.replace(".param vdd=0.665\n", ""))
    with pytest.raises(ValueError):
        divider_study.header_conditions(folder / "header.spice")
    with pytest.raises(ValueError):
        divider_study.header_conditions(run_folder(tmp_path, header="* tt\n.temp hot\n", name="tt") / "header.spice")


def test_bench_tap_from_the_log(tmp_path):
    tap = divider_study.bench_tap(divider_study.printed(run_folder(tmp_path) / "command.log"))
    assert (tap.low, tap.high) == (0.0649413, 0.343174)
    assert tap.rise == pytest.approx(60.5669e-12) and tap.fall == pytest.approx(57.3565e-12)
    garbled = LOG.replace("tap_fall_ps = 57.3565", "tap_fall_ps = none")
    with pytest.raises(ValueError):
        divider_study.bench_tap(divider_study.printed(run_folder(tmp_path, log=garbled, name="tt") / "command.log"))


# the table

def write_study(folder, corner):
    ranges = {"modulated": [{"low_ghz": 1.1, "high_ghz": 23.9, "low_open": False, "high_open": False}],
              "tied": [], "tied_strongest": [{"low_ghz": 15.2, "high_ghz": 30.0, "low_open": False,
                                              "high_open": True}]}
    codes = [{"trim_p": 0, "cml_ghz": 5.5, "div_clk_ghz": 1.375, "trim_count": 34, "band_count": 110},
             {"trim_p": 1, "cml_ghz": 5.83, "div_clk_ghz": None, "trim_count": 0, "band_count": 0}]
    (folder / "technique" / corner).mkdir(parents=True)
    (folder / "technique" / corner / "held.json").write_text(json.dumps({"commit": "abc1234", "codes": codes}))
    (folder / "technique" / corner / "ranges.json").write_text(json.dumps(
        {"commit": "abc1234", "variants": {label: {"ranges": found} for label, found in ranges.items()}}))


def test_table_of_a_study(tmp_path):
    run_folder(tmp_path)
    coupling = tmp_path / "coupling-ss" / "spec" / "div" / "ss_cdivclk_2f"
    coupling.mkdir(parents=True)
    (coupling / "command.log").write_text(LOG.replace("14.1304", "12.5"))
    write_study(tmp_path, "ss")
    text = divider_study.table(tmp_path, ["ss"])
    assert "commit abc1234" in text
    rows = text.splitlines()
    ranges = next(line for line in rows if line.startswith("ss  "))
    assert "none" in ranges and "1.1 to 23.9" in ranges and "15.2 to ≥ 30" in ranges
    assert ranges.index("1.1 to") < ranges.index("none") < ranges.index("15.2")
    assert rows[rows.index(ranges) - 2].split()[1:3] == ["Load", "modulation,"]
    assert any(line.split() == ["ss", "0", "5.5", "1.38", "34", "110"] for line in rows)
    assert any(line.split() == ["1", "5.83", "stopped", "0", "0"] for line in rows)
    assert [line.split()[1:5] for line in rows if line.startswith("ss ") and len(line.split()) == 7] == [
        ["0", "8", "2.5", "14.13"], ["2f", "8", "2.5", "12.5"]]


def test_table_fails_without_its_runs(tmp_path):
    run_folder(tmp_path)
    with pytest.raises(ValueError):
        divider_study.table(tmp_path, ["ss"])
    coupling = tmp_path / "coupling-ss" / "spec" / "div" / "ss_cdivclk_2f"
    coupling.mkdir(parents=True)
    (coupling / "command.log").write_text("div bench failed\n")
    text = divider_study.table(tmp_path, ["ss"])
    assert [line.split()[1:3] for line in text.splitlines() if line.startswith("ss ")][-1] == ["2f", "failed"]

import pytest

from pamring import start

PRINTED = """clk_out = 7.0599667915e-01
iref = 3.6619701439e-01
n.xbias.n1#di = 7.3500000000e-01
nbias = 3.4187374938e-01
vctrl = 3.6460000000e-01
vdd#branch = -4.1e-03
xcp.vbp = 2.5100000000e-01
xsplitter.in = 3.5700000000e-01
en_cp = 7.3500000000e-01
"""


def test_print_all_keeps_nets_only():
    voltages = start.read_print_all(PRINTED)
    assert voltages["nbias"] == pytest.approx(0.34187374938)
    assert voltages["xsplitter.in"] == pytest.approx(0.357)
    assert not any("#" in name for name in voltages)


@pytest.mark.parametrize("text", ["", "nbias 0.3\n", "nbias = abc\n", "nbias = nan\n"])
def test_print_all_rejects_garbage(text):
    with pytest.raises(ValueError):
        start.read_print_all(text)


def test_initial_conditions_inside_the_core():
    line = start.initial_conditions(start.read_print_all(PRINTED), "xcore.")
    terms = dict(term[2:].split(")=") for term in line.split())
    # ports keep their outer names, inner nets and instances take the prefix, driven nets are left out
    assert terms["iref"] == "0.366197" and terms["clk_out"] == "0.705997"
    assert terms["xcore.nbias"] == "0.341874" and terms["xcore.xcp.vbp"] == "0.251000"
    assert "vctrl" not in terms and "en_cp" not in terms and "xcore.en_cp" not in terms


def test_initial_conditions_only_present_instances():
    line = start.initial_conditions(start.read_print_all(PRINTED), present={"xsplitter"})
    assert "v(xsplitter.in)=0.357000" in line.split()


def test_divider_state_sets_one_of_the_four_states():
    state = start.divider_state(0.7, {"vb_n": 0.33, "vb_p": 0.41}, "xcore.")
    assert state["xcore.i"] == 0.7 and state["xcore.ib"] == pytest.approx(0.35)
    assert state["xcore.xdiv.mid2"] == 0.7 and state["xcore.q"] == pytest.approx(0.35)
    assert state["xcore.xdiv.tail_clk"] == 0.33 and state["xcore.xdiv.load_clkb"] == 0.41
    assert len(state) == 12


@pytest.mark.parametrize("static", [{}, {"vb_n": 0.33}, {"vb_n": 0.33, "vb_p": float("nan")},
                                    {"vb_n": 0.8, "vb_p": 0.41}, {"vb_n": "0.33", "vb_p": 0.41}])
def test_divider_state_rejects_a_missing_or_garbled_bias(static):
    with pytest.raises(ValueError):
        start.divider_state(0.7, static)


def test_divider_outputs_need_a_supply_above_the_swing():
    with pytest.raises(ValueError):
        start.divider_outputs(0.3)


def test_ic_line():
    assert start.ic_line({"i": 0.7, "xdiv.mid2b": 0.35}) == ".ic v(i)=0.700000 v(xdiv.mid2b)=0.350000"
    for bad in ({}, {"i": float("inf")}, {"i": None}):
        with pytest.raises(ValueError):
            start.ic_line(bad)


def test_stored_voltages_leave_driven_nets_out():
    stored = start.stored_voltages(start.read_print_all(PRINTED))
    assert stored["nbias"] == pytest.approx(0.34187374938)
    assert "en_cp" not in stored and "vctrl" not in stored


class FakeCorner:
    def __init__(self, folder):
        self.folder = folder

    def deck(self, title, body):
        return f"* {title}\n{body}\n.end\n"


def test_operating_point_reads_what_the_deck_printed(tmp_path, monkeypatch):
    class Printed:
        def __init__(self, folder, name, text, stop):
            assert "op" in text.splitlines() and f"print all > {name}.txt" in text.splitlines()
            self.folder, self.log = folder, folder / f"{name}.log"
            (folder / f"{name}.txt").write_text(PRINTED)

    monkeypatch.setattr(start, "Run", Printed)
    _, voltages = start.operating_point(FakeCorner(tmp_path), "chain_static_08", "title", ["vdd vdd 0 0.7"])
    assert voltages["xsplitter.in"] == pytest.approx(0.357)
    assert not (tmp_path / "chain_static_08.txt").exists()


@pytest.mark.parametrize("printed", [None, "nbias = abc\n"])
def test_operating_point_fails_without_a_readable_point(tmp_path, monkeypatch, printed):
    class Silent:
        def __init__(self, folder, name, text, stop):
            self.folder, self.log = folder, folder / f"{name}.log"
            if printed is not None:
                (folder / f"{name}.txt").write_text(printed)

    monkeypatch.setattr(start, "Run", Silent)
    with pytest.raises(start.SimulationError):
        start.operating_point(FakeCorner(tmp_path), "chain_static_08", "title", ["vdd vdd 0 0.7"])


def test_kick_corrected_moves_against_the_kick():
    target = {"iref": 0.496, "xbias.enb": 0.0}
    seen = {"iref": 0.596, "xbias.enb": 0.65}
    corrected = start.kick_corrected(target, seen, dict(target), 0.7)
    assert corrected["iref"] == pytest.approx(0.396)
    # a node kicked past the rails may start outside the supply, but never beyond one supply
    assert corrected["xbias.enb"] == pytest.approx(-0.65)
    assert start.kick_corrected({"a": 0.0}, {"a": 2.0}, {"a": 0.0}, 0.7)["a"] == pytest.approx(-0.7)


@pytest.mark.parametrize("seen", [{"iref": 0.5}, {"iref": 0.5, "xbias.enb": float("nan")}])
def test_kick_corrected_fails_on_a_missing_or_garbled_net(seen):
    with pytest.raises(ValueError):
        start.kick_corrected({"iref": 0.496, "xbias.enb": 0.0}, seen, {"iref": 0.496, "xbias.enb": 0.0}, 0.7)


def test_kicked_start_corrects_each_pass(tmp_path, monkeypatch):
    # a kick that adds 0.1 V to iref whatever it starts from, as a fixed charge would
    class Kicked:
        def __init__(self, folder, name, text, stop):
            self.folder, self.name, self.stop = folder, name, stop
            line = next(line for line in text.splitlines() if line.startswith(".ic "))
            self.stated = dict(term[2:].split(")=") for term in line.split()[1:])
            assert f"tran 1.000e-13 {start.KICK_SPAN:.3e} 0 1.000e-13 uic" in text.splitlines()

        def waves(self, file, names):
            (self.folder / file).write_text("")
            return {"time": [0.0, self.stop], "v(iref)": [0.0, float(self.stated["iref"]) + 0.1],
                    "v(nbias)": [0.0, float(self.stated["nbias"])]}

    monkeypatch.setattr(start, "Run", Kicked)
    static = {"iref": 0.5, "nbias": 0.3, "vdd": 0.7}
    runs, stored = start.kicked_start(FakeCorner(tmp_path), "chain_static_08", ["vdd vdd 0 0.7"], static,
                                      {"vdd": 0.7}, passes=2)
    assert len(runs) == 2
    assert stored == {"iref": pytest.approx(0.4), "nbias": pytest.approx(0.3)}


RAW = """Title: * running state
Date: Wed Dec 23 00:34:20  2026
Plotname: Transient Analysis
Flags: real
No. Variables: 5
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tv(vring)\tvoltage
\t2\tv(n.xldo.npass#di)\tvoltage
\t3\tv(xdiv.tail_clk)\tvoltage
\t4\ti(vdd)\tcurrent
Values:
 0\t1.999e-08
\t4.330e-01
\t6.99e-01
\t3.41e-01
\t-2.3e-03

 1\t2.000e-08
\t4.331e-01
\t6.98e-01
\t3.42e-01
\t-2.4e-03
"""


def test_raw_file_gives_every_point_without_inner_nodes():
    points = start.read_raw_ascii(RAW)
    assert [point["time"] for point in points] == [1.999e-08, 2.000e-08]
    assert points[-1] == {"time": 2.000e-08, "vring": 0.4331, "xdiv.tail_clk": 0.342, "i(vdd)": -2.4e-03}


@pytest.mark.parametrize("text", [
    RAW.replace("Values:", "Value:"),
    RAW.replace("\t-2.4e-03\n", ""),
    RAW.replace("4.331e-01", "nan"),
    RAW.replace("4.331e-01", "volts"),
    RAW.replace(" 1\t2.000e-08", " 3\t2.000e-08"),
    RAW.replace("\t0\ttime\ttime\n", ""),
])
def test_raw_file_refuses_garbage(text):
    with pytest.raises(ValueError):
        start.read_raw_ascii(text)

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

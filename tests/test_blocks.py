from types import SimpleNamespace

import pytest

from pamring import blocks, mismatch
from pamring.spice import ROOT, SimulationError

REGULATOR = """* pll_ldo
.subckt pll_ldo vdd vss en_ldo nbias pbias vctrl vring
Nin_fb mirror vring tail vss nmos_slvt l=40n nfin=256 $ sized for the offset
Nin_ref gate vctrl tail vss nmos_slvt l=40n nfin=256
Npass vring gate vdd vdd pmos_slvt l=20n nfin=800
Nring_off vring en_b vss vss nmos_lvt l=20n nfin=2
Cw_vring vring vss {cwire}
.ends pll_ldo
"""


def definition(path, text):
    path.write_text(text)
    return mismatch.read([path])["pll_ldo"]


def test_opened_regulator_moves_only_the_feedback_gate(tmp_path):
    opened = blocks.opened_regulator(*definition(tmp_path / "ldo.sp", REGULATOR)).splitlines()
    assert opened[0] == ".subckt pll_ldo_open vdd vss en_ldo nbias pbias vctrl vring feedback"
    assert opened[1].startswith("Nin_fb mirror feedback tail vss")
    assert opened[-1] == ".ends pll_ldo_open"
    rest = [line for line in opened[2:-1]]
    assert rest == REGULATOR.splitlines()[3:-1]


def test_opened_regulator_needs_one_feedback_gate(tmp_path):
    none = REGULATOR.replace("Nin_fb mirror vring", "Nin_fb mirror vctrl")
    with pytest.raises(SimulationError, match="0 devices"):
        blocks.opened_regulator(*definition(tmp_path / "none.sp", none))
    two = REGULATOR.replace("Nin_ref gate vctrl", "Nin_ref gate vring")
    with pytest.raises(SimulationError, match="2 devices"):
        blocks.opened_regulator(*definition(tmp_path / "two.sp", two))


def test_opened_regulator_of_the_block():
    header, lines = mismatch.read([ROOT / "spice/pll_ldo.sp"])["pll_ldo"]
    opened = blocks.opened_regulator(header, lines)
    assert opened.count("feedback") == 2
    assert " vring " not in next(line for line in opened.splitlines() if "feedback" in line and line.startswith("N"))


def test_ring_sources_of_the_block():
    sources = blocks.ring_sources(SimpleNamespace(netlist=ROOT / "spice/pll_ring.sp"))
    assert len(sources) == 30
    assert {"nstage1_n", "nstage1_p", "rstage1", "nring2_b3", "ntap_b0", "rband"} <= set(sources)
    assert not any(name.startswith("c") for name in sources)


def test_ring_sources_needs_the_ring(tmp_path):
    other = tmp_path / "ldo.sp"
    other.write_text(REGULATOR)
    with pytest.raises(SimulationError, match="no pll_ring"):
        blocks.ring_sources(SimpleNamespace(netlist=other))
    empty = tmp_path / "ring.sp"
    empty.write_text(".subckt pll_ring vdd vss\nR1 vdd vss 1k\nC1 vdd vss 1f\n.ends pll_ring\n")
    with pytest.raises(SimulationError, match="no device"):
        blocks.ring_sources(SimpleNamespace(netlist=empty))

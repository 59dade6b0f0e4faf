# ==============================================================================
# test_netlist.py   HBT list of a hierarchical netlist
# ==============================================================================
import pytest

from aboardmix import MeasurementError
from aboardmix.netlist import hbts, mosfets, resistors_between

CELLS = """\
.subckt pair inp inn outp outn tail vss
XQ1 outp inp tail vss npn13G2
XQ2 outn inn tail vss
+ npn13G2 Nx=1
R1 outp outn 1k ; load
.ends pair
.subckt stage a b y vss
Xp a b y n1 n2 vss pair
.ends
"""

TOP = """\
title line
.include cells.spice
Xtop in 0 out 0 stage
XQ3 vcc in 0 0 npn13g2
.control
Xnot a b c d e npn13g2
.endc
.end
"""


def test_flattened_names(tmp_path):
    (tmp_path / "cells.spice").write_text(CELLS)
    (tmp_path / "run.sp").write_text(TOP)
    found = hbts(tmp_path / "run.sp")
    assert found == [
        ("xtop.xp.xq1", "out", "in", "xtop.n2"),
        ("xtop.xp.xq2", "xtop.n1", "0", "xtop.n2"),
        ("xq3", "vcc", "in", "0"),
    ]


def test_missing_include_or_port_count_fails(tmp_path):
    (tmp_path / "run.sp").write_text(TOP)
    with pytest.raises(MeasurementError, match="missing"):
        hbts(tmp_path / "run.sp")
    (tmp_path / "cells.spice").write_text(CELLS.replace("Xp a b y n1 n2 vss pair", "Xp a b y n1 vss pair"))
    with pytest.raises(MeasurementError, match="ports"):
        hbts(tmp_path / "run.sp")


def test_no_hbt_fails(tmp_path):
    (tmp_path / "run.sp").write_text("title\nR1 a 0 1k\n.end\n")
    with pytest.raises(MeasurementError, match="no kit HBT"):
        hbts(tmp_path / "run.sp")


CORE = """title
.subckt gilbert_core rfp rfn outp outn vcc vss
Xrlp    vcc   outp  vss rppd w=4u l=4.5u b=0      ; load
Xrln    outn  vcc   vss rppd w=4u l=4.5u b=0
Xclp    vcc   outp  cap_cmim w=22u l=22u
Xrdeg   rfp   rfn   vss rppd w=4u l=2.65u b=0
.ends gilbert_core
.subckt other vcc outp vss
Xr1     vcc   outp  vss rppd w=1u l=1u b=0
.ends other
"""


def test_resistors_between_ports_by_connection(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text(CORE)
    assert resistors_between(deck, "gilbert_core", "vcc", "outp") == ["xrlp"]
    assert resistors_between(deck, "gilbert_core", "vcc", "outn") == ["xrln"]
    assert resistors_between(deck, "gilbert_core", "rfp", "outp") == []
    extracted = CORE.replace("Xrlp ", "X17 ").replace("Xrln ", "X68 ")
    deck.write_text(extracted)
    assert resistors_between(deck, "gilbert_core", "vcc", "outp") == ["x17"]
    with pytest.raises(MeasurementError, match="no subcircuit"):
        resistors_between(deck, "if_balun", "vcc", "outp")


MOS_CELLS = """\
.subckt tail d g vss
XM1 d g vss vss sg13_lv_nmos w=8u l=0.5u ; unit
X12 vss g d vss sg13_lv_nmos ad=2.28p pd=12.38u as=2.28p ps=12.38u w=12u l=0.5u pre_layout=0
XH1 d g vss vss sg13_hv_nmos w=1u l=1u
.ends tail
"""


def test_mosfets_flattened_with_their_models(tmp_path):
    (tmp_path / "cells.spice").write_text(MOS_CELLS)
    (tmp_path / "run.sp").write_text("title\n.include cells.spice\nXt out in 0 tail\nXP1 out in vcc vcc sg13_lv_pmos w=2u l=1u\n.end\n")
    assert mosfets(tmp_path / "run.sp") == [
        ("xt.xm1", "sg13_lv_nmos", "out", "in", "0", "0"),
        ("xt.x12", "sg13_lv_nmos", "0", "in", "out", "0"),
        ("xt.xh1", "sg13_hv_nmos", "out", "in", "0", "0"),
        ("xp1", "sg13_lv_pmos", "out", "in", "vcc", "vcc"),
    ]


def test_mosfets_fail_without_a_device_or_a_terminal(tmp_path):
    (tmp_path / "run.sp").write_text("title\nXQ1 c b e 0 npn13G2\n.end\n")
    with pytest.raises(MeasurementError, match="no kit MOS"):
        mosfets(tmp_path / "run.sp")
    (tmp_path / "run.sp").write_text("title\nXM1 d g s sg13_lv_nmos w=1u l=1u\n.end\n")
    with pytest.raises(MeasurementError, match="fewer than 4"):
        mosfets(tmp_path / "run.sp")

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import offset_split  # noqa: E402

CELLS = """
.subckt cvcii Y YREF X Z IB1 IB2 VDD VSS
XM1 A A YREF YREF sg13_hv_nmos w=32u l=0.9u ng=4   ; comment
XMNAA nnam gb VSS VSS sg13_hv_nmos w=2u l=0.45u ng=2
.ends cvcii
.subckt cvcii_core Y YREF X Z IB1 IB2 VDD VSS
XC Y YREF X Z IB1 IB2 VDD VSS cvcii
.ends cvcii_core
.subckt lowpass IN OUT VDD VSS
XCV1 IN y x z i1 i2 VDD VSS cvcii_core
XC1 x VSS cap_cmim w=74u l=74u
.ends lowpass
"""


def test_devices_walk_the_hierarchy():
    cells = offset_split.subckts(CELLS + ".subckt texvell IN OUT VDD VSS\nXLP IN OUT VDD VSS lowpass\n.ends texvell\n")
    found = offset_split.devices(cells, "", [["XF", "in", "out", "vdd", "0", "texvell"]], [])
    assert found == [("xf.xlp.xcv1.xc.xm1", "nmos", 32.0, 0.9), ("xf.xlp.xcv1.xc.xmnaa", "nmos", 2.0, 0.45)]


def test_groups():
    assert offset_split.group_of("xf.xlp.xcv2.xc.xm2") == "translinear M1 to M4"
    assert offset_split.group_of("xf.xlp.xcv1.xc.xmnaa") == "signal mirrors"
    assert offset_split.group_of("xf.xlp.xcv1.xc.xmq1b") == "IB1 copies"
    assert offset_split.group_of("xf.xlp.xcv1.xc.xmq2b") == "IB2 copies"
    assert offset_split.group_of("xf.xlp.xcv1.xc.xm7") == "voltage follower M5 to M8"
    assert offset_split.group_of("xf.xlp.xbpn.xm5") == "band-pass followers"
    assert offset_split.group_of("xf.xt.xsw.xpta") == "tuner's analog blocks"
    with pytest.raises(SystemExit):
        offset_split.group_of("xf.xother.xm1")


def test_deck_moves_and_restores():
    text = offset_split.deck("* title\n", [("n.xf.xm1.nsg13_hv_nmos", "delvto", 0.0025, 0.0)])
    assert "alter @n.xf.xm1.nsg13_hv_nmos[delvto]=0.0025\nop" in text
    assert text.rstrip().endswith(".endc\n.end") and "alter @n.xf.xm1.nsg13_hv_nmos[delvto]=0\n" in text
    assert math.isclose(offset_split.DELVTO["nmos"] / math.sqrt(32 * 0.9), 0.001304, rel_tol=1e-3)

"""Decks that texvell.blocks writes for the model, and how its runs fail."""

from pathlib import Path

import pytest

from texvell import blocks
from texvell.blocks import BlockError

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture
def corner(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* nokit\n.param vdd=3.3\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n.subckt cvcii Y YREF X Z IB1 IB2 VDD VSS\n.ends cvcii\n"
                       ".subckt tuning_dac IREF D0 D1 D2 D3 IOUT VDD VSS\n.ends tuning_dac\n")
    return blocks.Corner({"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
                          "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_TEMP": "85", "SIGNOFF_CORNER": "ss_hot"})


def test_corner_needs_signoff_environment():
    with pytest.raises(BlockError, match="SIGNOFF_HEADER"):
        blocks.Corner({"SIGNOFF_TEMP": "27"})


def test_corner_reads_the_cells(corner):
    assert corner.cells == {"cvcii", "tuning_dac"}
    assert corner.temp == 85.0


def test_deck_takes_the_cells_from_the_netlist_and_the_code_last(corner, tmp_path):
    deck = blocks.write_deck(corner, blocks.DECKS / "small_signal.spice", 3, tmp_path / "code03")
    lines = deck.read_text().splitlines()
    assert lines[0].startswith("* Model block")
    assert lines[1] == f".include {corner.header}"
    assert lines[2] == f".include {corner.netlist}"
    includes = [line for line in lines if line.startswith(".include")]
    assert f".include {ROOT / 'spice/cvcii.spice'}" not in includes
    assert f".include {ROOT / 'spice/tuning_dac.spice'}" not in includes
    assert f".include {ROOT / 'spice/cvcii_core.spice'}" in includes
    assert f".include {ROOT / 'spice/bias_distribution.spice'}" in includes
    assert lines[lines.index(".control") - 1] == ".param code=3"


def test_deck_without_control_fails(corner, tmp_path):
    template = tmp_path / "bare.spice"
    template.write_text("* bare\nR1 a 0 1k\n.end\n")
    with pytest.raises(BlockError, match="no .control"):
        blocks.write_deck(corner, template, 8, tmp_path / "out")


def test_deck_with_a_missing_include_fails(corner, tmp_path):
    template = tmp_path / "lost.spice"
    template.write_text("* lost\n.include nowhere.spice\n.control\n.endc\n.end\n")
    with pytest.raises(BlockError, match="does not exist"):
        blocks.write_deck(corner, template, 8, tmp_path / "out")


def test_capacitor_deck_types_out_every_kit_capacitor(corner):
    deck, instances = blocks.capacitor_deck(corner)
    names = [name for name, _, _ in instances]
    assert names[:2] == ["XC1", "XC2"]
    assert ("XW5", "OUT", "VSS") in instances
    text = deck.read_text()
    c1 = next(line for line in (ROOT / "spice/lowpass.spice").read_text().splitlines() if line.startswith("XC1 "))
    size = " ".join(c1.split(";")[0].split()[4:])
    assert f"XC1 nXC1 0 cap_cmim {size}" in text
    assert "echo capacitor XW6 = $&c_xw6" in text


def test_capacitor_deck_without_capacitors_fails(corner, tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    with pytest.raises(BlockError, match="no kit capacitors"):
        blocks.capacitor_deck(corner, empty)


def test_top_load_deck_types_out_the_top_without_its_low_pass(corner):
    text = blocks.top_load_deck(corner).read_text()
    lines = text.splitlines()
    assert not any(line.split()[-1] == "lowpass" for line in lines if line.split())
    assert any(line.startswith("XTT x1 x2 yref1 ct ibt tuning 0 0 0 0 ") and line.endswith(" tuner_analog")
               for line in lines)
    unit = next(line for line in (ROOT / "spice/texvell.spice").read_text().splitlines() if line.startswith("XCT1 "))
    assert "XTCT1 ct 0 cap_cmim " + " ".join(unit.split(";")[0].split()[4:]) in lines
    assert "XTD x1 x2 0 damper" in lines
    assert f".include {ROOT / 'spice/tuner_analog.spice'}" in lines
    assert "VX1 x1 0 dc {vdd/2} ac 1" in lines
    assert "wrdata top_load_x2.txt y_x2" in lines


def test_top_load_deck_of_a_top_with_only_the_low_pass_fails(corner, tmp_path):
    bare = tmp_path / "bare_top.spice"
    bare.write_text("* bare\n.subckt texvell IN OUT VDD VSS\nXLP IN OUT VDD VSS lowpass\n.ends texvell\n")
    empty = tmp_path / "no_damper.spice"
    empty.write_text("* nothing\n")
    with pytest.raises(BlockError, match="nothing but the low-pass"):
        blocks.top_load_deck(corner, bare, empty)


def test_run_fails_on_an_ngspice_error(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text("* broken\nV1 a 0 1\nX1 a 0 nosuchcell\n.control\nop\n.endc\n.end\n")
    with pytest.raises(BlockError):
        blocks.run(deck)


def test_run_fails_on_a_rejected_operating_point(tmp_path):
    deck = tmp_path / "rejected.sp"
    deck.write_text("* rejected\nV1 a 0 1\nR1 a 0 1k\n.control\nop\n"
                    "echo operating point rejected: the output sits 1 V from the input\n.endc\n.end\n")
    with pytest.raises(BlockError, match="rejected"):
        blocks.run(deck)


def test_run_returns_the_log(tmp_path):
    deck = tmp_path / "fine.sp"
    deck.write_text("* fine\nV1 a 0 1\nR1 a 0 1k\n.control\nop\necho current = $&i(V1)\n.endc\n.end\n")
    assert "current = -0.001" in blocks.run(deck)
    assert (tmp_path / "fine.log").is_file()


def test_top_loads_without_their_tables_fail(corner, monkeypatch):
    monkeypatch.setattr(blocks, "run", lambda deck: "")
    with pytest.raises(BlockError, match="top_load_x1.txt"):
        blocks.top_loads(corner)


def test_top_loads_that_are_no_capacitance_fail(corner, monkeypatch, tmp_path):
    def fake_run(deck):
        for net, sign in (("x1", 1), ("x2", -1)):
            (tmp_path / f"top_load_{net}.txt").write_text(
                "".join(f"{f:g} 0 {sign * 2 * 3.14159 * f * 1e-13:g}\n" for f in (1e4, 1e6, 1e8)))
        return ""
    monkeypatch.setattr(blocks, "run", fake_run)
    with pytest.raises(BlockError, match="load on x2 is not a small capacitance"):
        blocks.top_loads(corner)

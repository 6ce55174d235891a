# ==============================================================================
# test_json_to_spice.py    Tests of the sequencer netlist writer
# ==============================================================================

import json
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import json_to_spice  # noqa: E402

CASE = ROOT / "tests" / "cases" / "seq_small.json"
ORDERS = {
    "sg13g2_dfrbpq_1": ["Q", "CLK", "D", "RESET_B", "VDD", "VSS"],
    "sg13g2_inv_1": ["Y", "A", "VDD", "VSS"],
    "sg13g2_tiehi": ["L_HI", "VDD", "VSS"],
}


def load_case():
    return json.loads(CASE.read_text())


def instance(lines, kind):
    return next(line.split() for line in lines if line.endswith(kind))


def test_ports_follow_kit_order():
    lines = json_to_spice.convert(load_case(), "top", ORDERS, "vddd", "vss")
    assert lines[0] == ".subckt top a clk q vddd vss"
    assert instance(lines, "sg13g2_dfrbpq_1")[1:-1] == ["q", "clk", "a_n", "n6", "vddd", "vss"]
    assert instance(lines, "sg13g2_inv_1")[1:-1] == ["a_n", "a", "vddd", "vss"]
    assert lines[-1] == ".ends top"


def test_supplies_are_not_swapped():
    lines = json_to_spice.convert(load_case(), "top", ORDERS, "vdd_x", "gnd_x")
    tie = instance(lines, "sg13g2_tiehi")
    assert tie[2:4] == ["vdd_x", "gnd_x"]


def test_constant_bit_fails():
    case = load_case()
    case["modules"]["top"]["cells"]["flop"]["connections"]["RESET_B"] = ["1"]
    with pytest.raises(ValueError, match="constant"):
        json_to_spice.convert(case, "top", ORDERS, "vddd", "vss")


def test_unknown_cell_fails():
    case = load_case()
    case["modules"]["top"]["cells"]["inverter"]["type"] = "nokit_inv_1"
    with pytest.raises(ValueError, match="not a kit cell"):
        json_to_spice.convert(case, "top", ORDERS, "vddd", "vss")


def test_garbled_json_fails(tmp_path):
    broken = tmp_path / "broken.json"
    broken.write_text(CASE.read_text()[:100])
    with pytest.raises(json.JSONDecodeError):
        json_to_spice.main([str(broken), str(tmp_path / "out.spice"), "--top", "top",
                            "--cells", str(tmp_path / "none.spice")])


def test_kit_port_orders_reads_subckt_lines(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text("* kit\n.SUBCKT sg13g2_inv_1 Y A VDD VSS\nM1 Y A VSS VSS n\n.ENDS\n")
    assert json_to_spice.kit_port_orders(cells) == {"sg13g2_inv_1": ["Y", "A", "VDD", "VSS"]}

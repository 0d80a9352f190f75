"""Tests of the gate-level netlist writer."""

import json
from pathlib import Path

import pytest

from ragtempsense import gatenet

CASES = Path(__file__).parent / "cases" / "gatenet"


def test_pins_follow_the_kit_order():
    text = gatenet.convert(CASES / "flop.json", CASES / "cells.spice", "flop")
    lines = text.splitlines()
    assert lines[2] == ".subckt flop_gates VDD VSS clk d q_0 q_1"
    assert "X0 d VSS VSS VDD VDD inner sky130_fd_sc_hd__inv_1" in lines
    assert "X1 clk inner VSS VSS VDD VDD q_0 sky130_fd_sc_hd__dfxtp_1" in lines


def test_constant_bit_becomes_a_rail():
    text = gatenet.convert(CASES / "flop.json", CASES / "cells.spice", "flop")
    assert "X2 VDD VSS VSS VDD VDD q_1 sky130_fd_sc_hd__inv_1" in text.splitlines()


def test_unknown_cell_fails(tmp_path):
    data = json.loads((CASES / "flop.json").read_text())
    data["modules"]["flop"]["cells"]["a"]["type"] = "sky130_fd_sc_hd__nand9_1"
    path = tmp_path / "bad.json"
    path.write_text(json.dumps(data))
    with pytest.raises(ValueError, match="not in the kit"):
        gatenet.convert(path, CASES / "cells.spice", "flop")


def test_unconnected_pin_fails(tmp_path):
    data = json.loads((CASES / "flop.json").read_text())
    del data["modules"]["flop"]["cells"]["b"]["connections"]["D"]
    path = tmp_path / "open.json"
    path.write_text(json.dumps(data))
    with pytest.raises(ValueError, match="not connected"):
        gatenet.convert(path, CASES / "cells.spice", "flop")


def test_garbled_input_fails(tmp_path):
    path = tmp_path / "garbled.json"
    path.write_text('{"modules": {"flop": ')
    with pytest.raises(json.JSONDecodeError):
        gatenet.convert(path, CASES / "cells.spice", "flop")


def test_missing_module_fails():
    with pytest.raises(ValueError, match="not in"):
        gatenet.convert(CASES / "flop.json", CASES / "cells.spice", "other")


def test_empty_library_fails(tmp_path):
    path = tmp_path / "empty.spice"
    path.write_text("* nothing\n")
    with pytest.raises(ValueError, match="no .subckt"):
        gatenet.convert(CASES / "flop.json", path, "flop")


def test_ports_on_one_net_fail(tmp_path):
    data = json.loads((CASES / "flop.json").read_text())
    data["modules"]["flop"]["ports"]["q"]["bits"] = [4, 4]
    path = tmp_path / "shared.json"
    path.write_text(json.dumps(data))
    with pytest.raises(ValueError, match="shares a net"):
        gatenet.convert(path, CASES / "cells.spice", "flop")

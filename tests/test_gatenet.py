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


def clock_gate_case(tmp_path, connections):
    data = json.loads((CASES / "flop.json").read_text())
    data["modules"]["flop"]["cells"]["g"] = {"type": "sky130_fd_sc_hd__dlclkp_1",
                                            "connections": connections}
    path = tmp_path / "gate.json"
    path.write_text(json.dumps(data))
    return path


def test_clock_gate_follows_the_kit_order(tmp_path):
    path = clock_gate_case(tmp_path, {"GATE": [6], "CLK": [2], "GCLK": [5]})
    data = json.loads(path.read_text())
    data["modules"]["flop"]["cells"]["c"]["connections"]["Y"] = [7]
    path.write_text(json.dumps(data))
    text = gatenet.convert(path, CASES / "cells.spice", "flop")
    assert "X3 clk inner VSS VSS VDD VDD q_1 sky130_fd_sc_hd__dlclkp_1" in text.splitlines()


def test_clock_gate_without_enable_fails(tmp_path):
    path = clock_gate_case(tmp_path, {"CLK": [2], "GCLK": [7]})
    with pytest.raises(ValueError, match="pin GATE of g"):
        gatenet.convert(path, CASES / "cells.spice", "flop")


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


def test_open_output_gets_its_own_node(tmp_path):
    data = json.loads((CASES / "flop.json").read_text())
    del data["modules"]["flop"]["cells"]["c"]["connections"]["Y"]
    data["modules"]["flop"]["ports"]["q"]["bits"] = [4, 7]
    path = tmp_path / "load.json"
    path.write_text(json.dumps(data))
    text = gatenet.convert(path, CASES / "cells.spice", "flop")
    assert "X2 VDD VSS VSS VDD VDD c_Y_open sky130_fd_sc_hd__inv_1" in text.splitlines()


def test_ports_follow_the_given_order():
    text = gatenet.convert(CASES / "flop.json", CASES / "cells.spice", "flop",
                           order=["q", "d", "clk"])
    assert text.splitlines()[2] == ".subckt flop_gates VDD VSS q_0 q_1 d clk"


def test_port_order_with_a_missing_port_fails():
    with pytest.raises(ValueError, match="does not match"):
        gatenet.convert(CASES / "flop.json", CASES / "cells.spice", "flop", order=["q", "d"])


def test_wire_loads_from_spef():
    caps = gatenet.wire_caps(CASES / "flop.spef")
    assert caps == pytest.approx({"inner": 2.1e-15, "clk": 4e-15, "q[0]": 5e-16})
    text = gatenet.convert(CASES / "flop.json", CASES / "cells.spice", "flop", caps)
    lines = text.splitlines()
    assert "Cwire0 clk VSS 4e-15" in lines
    assert "Cwire1 inner VSS 2.1e-15" in lines
    assert "Cwire2 q_0 VSS 5e-16" in lines
    assert "routed netlist" in lines[1]


def test_escaped_spef_name_meets_its_net(tmp_path):
    data = json.loads((CASES / "flop.json").read_text())
    netnames = data["modules"]["flop"]["netnames"]
    netnames["count[0]"] = netnames.pop("inner")
    path = tmp_path / "count.json"
    path.write_text(json.dumps(data))
    spef = tmp_path / "count.spef"
    spef.write_text((CASES / "flop.spef").read_text().replace("*1 inner", "*1 count\\[0\\]"))
    text = gatenet.convert(path, CASES / "cells.spice", "flop", gatenet.wire_caps(spef))
    assert "Cwire1 count_0 VSS 2.1e-15" in text.splitlines()


def test_spef_in_femtofarads(tmp_path):
    spef = tmp_path / "ff.spef"
    spef.write_text((CASES / "flop.spef").read_text().replace("*C_UNIT 1 PF", "*C_UNIT 1 FF"))
    assert gatenet.wire_caps(spef)["clk"] == pytest.approx(4e-18)


def test_spef_net_outside_the_netlist_fails(tmp_path):
    spef = tmp_path / "other.spef"
    spef.write_text((CASES / "flop.spef").read_text().replace("*1 inner", "*1 elsewhere"))
    with pytest.raises(ValueError, match="not in the netlist"):
        gatenet.convert(CASES / "flop.json", CASES / "cells.spice", "flop", gatenet.wire_caps(spef))


def test_spef_without_nets_fails(tmp_path):
    spef = tmp_path / "empty.spef"
    spef.write_text("*SPEF \"ieee 1481-1999\"\n*C_UNIT 1 PF\n")
    with pytest.raises(ValueError, match="no \\*D_NET"):
        gatenet.wire_caps(spef)


def test_spef_without_unit_fails(tmp_path):
    spef = tmp_path / "nounit.spef"
    spef.write_text((CASES / "flop.spef").read_text().replace("*C_UNIT 1 PF\n", ""))
    with pytest.raises(ValueError, match="unreadable \\*D_NET"):
        gatenet.wire_caps(spef)

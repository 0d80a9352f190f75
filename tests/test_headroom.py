"""Tests of the headroom device finder and its result reader."""

from pathlib import Path

import pytest

from ragtempsense import headroom, netlist

CASE = Path(__file__).parent / "cases" / "netlist" / "mirror.spice"


def devices():
    subcircuits = netlist.read_files([CASE])
    return netlist.flatten(subcircuits, "mirror", "xm",
                           {"vdd": "vdd", "vss": "0", "in": "in", "out": "out", "en": "en"})


def test_mirror_and_cascode_are_chosen_switch_and_diodes_are_not():
    chosen = {d.path for d in headroom.bias_devices(devices())}
    assert chosen == {"xm.xm2", "xm.xm3"}


def test_pmos_read_drain_on_vdd_is_no_cascode():
    # two inverters, the second PMOS written drain first as Magic may extract it
    inverters = [netlist.Mosfet("xa", "sky130_fd_pr__pfet_01v8", "b", "a", "vdd", "vdd"),
                 netlist.Mosfet("xb", "sky130_fd_pr__nfet_01v8", "b", "a", "0", "0"),
                 netlist.Mosfet("xc", "sky130_fd_pr__pfet_01v8", "vdd", "b", "c", "vdd"),
                 netlist.Mosfet("xd", "sky130_fd_pr__nfet_01v8", "c", "b", "0", "0")]
    assert headroom.bias_nets(inverters) == set()
    swapped = [netlist.Mosfet(d.path, d.model, d.source, d.gate, d.drain, d.bulk)
               if d.path == "xm.xm2" else d for d in devices()]
    assert {d.path for d in headroom.bias_devices(swapped)} == {"xm.xm2", "xm.xm3"}


def test_no_bias_device_fails():
    switch_only = [d for d in devices() if d.path == "xm.xs1"]
    with pytest.raises(ValueError, match="no mirror"):
        headroom.bias_devices(switch_only)


def result_text(vds2, vdsat2, vds3, vdsat3, states=None):
    lines = []
    for state in states or headroom.STATES:
        lines.append(f"device {state} xm.xm2 {vds2} {vdsat2}")
        lines.append(f"device {state} xm.xm3 {vds3} {vdsat3}")
        lines.append(f"iptat {state} 1.02")
    return "\n".join(lines)


def test_both_swap_states_are_run():
    assert set(headroom.STATES) == {"swap0", "swap1"}
    assert headroom.STATES["swap0"]["swap"] == 0
    assert headroom.STATES["swap1"]["swap"] == 1
    for levels in headroom.STATES.values():
        assert levels["sample"] == 1 and levels["az1"] == 1


def test_deck_sets_swap_low_then_high():
    chosen = headroom.bias_devices(devices())
    deck = headroom.write_deck("header.spice", "cells.spice", chosen, [], 1.62, "kit.spice")
    swap_lines = [line for line in deck.splitlines() if line.startswith("alter Vswap")]
    assert swap_lines == ["alter Vswap dc = 0", "alter Vswap dc = 1.62"]
    assert deck.count("\nop\n") == 2


def test_margin_is_vds_less_vdsat_for_either_polarity():
    chosen = headroom.bias_devices(devices())
    margins, currents = headroom.parse_results(result_text(0.30, 0.10, -0.25, -0.12), chosen)
    assert margins[("swap0", "xm.xm2")] == pytest.approx(0.20)
    assert margins[("swap1", "xm.xm3")] == pytest.approx(0.13)
    assert currents["swap1"] == pytest.approx(1.02)


def test_missing_swap_state_fails():
    chosen = headroom.bias_devices(devices())
    text = result_text(0.3, 0.1, 0.3, 0.1, states=["swap0"])
    with pytest.raises(ValueError, match="swap1"):
        headroom.parse_results(text, chosen)


@pytest.mark.parametrize("low_state", ["swap0", "swap1"])
def test_least_margin_is_found_in_either_state(low_state):
    chosen = headroom.bias_devices(devices())
    text = result_text(0.30, 0.10, 0.30, 0.10).splitlines()
    text = [line.replace("xm.xm3 0.3 0.1", "xm.xm3 0.3 0.26") if line.startswith(f"device {low_state} ")
            else line for line in text]
    margins, _ = headroom.parse_results("\n".join(text), chosen)
    margin, (state, path) = headroom.worst(margins)
    assert (state, path) == (low_state, "xm.xm3")
    assert margin == pytest.approx(0.04)
    by_state = headroom.worst_by_state(margins)
    assert by_state[low_state] == (pytest.approx(0.04), "xm.xm3")
    other = "swap1" if low_state == "swap0" else "swap0"
    assert by_state[other][0] == pytest.approx(0.20)


@pytest.mark.parametrize("first, second", [((0.30, 0.10), (0.25, 0.20)),
                                           ((0.25, 0.20), (0.30, 0.10))])
def test_worst_is_the_least_margin_in_either_order(first, second):
    chosen = headroom.bias_devices(devices())
    margins, _ = headroom.parse_results(result_text(*first, *second), chosen)
    margin, (_, path) = headroom.worst(margins)
    assert margin == pytest.approx(0.05)
    assert path == ("xm.xm3" if second == (0.25, 0.20) else "xm.xm2")


def test_missing_device_fails():
    chosen = headroom.bias_devices(devices())
    text = "\n".join(line for line in result_text(0.3, 0.1, 0.3, 0.1).splitlines()
                     if "xm.xm3" not in line)
    with pytest.raises(ValueError, match="no result for xm.xm3"):
        headroom.parse_results(text, chosen)


def test_garbled_line_fails():
    chosen = headroom.bias_devices(devices())
    text = result_text(0.3, 0.1, 0.3, 0.1).replace("0.3 0.1", "0.3 nan?", 1)
    with pytest.raises(ValueError, match="unreadable"):
        headroom.parse_results(text, chosen)


def test_missing_current_fails():
    chosen = headroom.bias_devices(devices())
    text = "\n".join(line for line in result_text(0.3, 0.1, 0.3, 0.1).splitlines()
                     if not line.startswith("iptat"))
    with pytest.raises(ValueError, match="no PTAT current"):
        headroom.parse_results(text, chosen)


def test_not_a_number_fails():
    chosen = headroom.bias_devices(devices())
    text = result_text(0.3, 0.1, 0.3, 0.1).replace("0.3 0.1", "nan 0.1", 1)
    with pytest.raises(ValueError, match="unreadable"):
        headroom.parse_results(text, chosen)


LOW_VOLTAGE = Path(__file__).parent / "cases" / "netlist" / "lowvoltage.spice"


def low_voltage_choice():
    subcircuits = netlist.read_files([LOW_VOLTAGE])
    ports = set()
    devices = netlist.flatten(subcircuits, "block", "xb",
                              {"vdd": "vdd", "vss": "0", "out": "out", "en": "en"}, ports)
    return {d.path for d in headroom.bias_devices(devices, ports)}


def test_low_voltage_cascode_mirror_is_found():
    chosen = low_voltage_choice()
    assert {"xb.xm.xp1", "xb.xm.xp2", "xb.xm.xpc1", "xb.xm.xpc2"} <= chosen


def test_switched_gate_line_inside_a_block_counts():
    assert "xb.xm.xp3" in low_voltage_choice()


def test_switch_across_a_block_boundary_is_a_signal_path():
    assert "xb.xr.xr1" not in low_voltage_choice()


def test_diode_switch_and_start_up_devices_are_left_out():
    chosen = low_voltage_choice()
    assert not chosen & {"xb.xm.xpb", "xb.xm.xsw", "xb.xm.xso", "xb.xm.xsu", "xb.xm.xn1"}


DUMMY = Path(__file__).parent / "cases" / "netlist" / "dummy.spice"


def dummy_devices():
    subcircuits = netlist.read_files([DUMMY])
    return netlist.flatten(subcircuits, "sensor", "xs",
                           {"vdd": "vdd", "vss": "0", "out1": "out1", "out2": "out2"})


def test_dummy_finger_on_a_gate_line_is_left_out():
    devices = dummy_devices()
    dummy = next(d for d in devices if d.path == "xs.xpd")
    assert dummy.gate == "xs.sgate" and dummy.drain == dummy.source == "vdd"
    chosen = {d.path for d in headroom.bias_devices(devices)}
    assert chosen == {"xs.xp1", "xs.xp2"}


def test_rail_tied_dummies_make_no_gate_line_of_a_rail():
    devices = dummy_devices()
    assert not {"vdd", "0"} & headroom.bias_nets(devices)
    chosen = {d.path for d in headroom.bias_devices(devices)}
    assert "xs.xs1" not in chosen

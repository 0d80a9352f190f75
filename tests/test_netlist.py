"""Tests of the SPICE reader and flattener."""

from pathlib import Path

import pytest

from ragtempsense import netlist

CASE = Path(__file__).parent / "cases" / "netlist" / "mirror.spice"


def flat():
    subcircuits = netlist.read_files([CASE])
    return netlist.flatten(subcircuits, "pair", "xtop",
                           {"vdd": "vdd", "vss": "0", "a": "a", "b": "b", "en": "en"})


def test_every_device_is_found_with_its_nets():
    devices = {d.path: d for d in flat()}
    assert len(devices) == 10
    mirror = devices["xtop.xa.xm3"]
    assert (mirror.drain, mirror.gate, mirror.source, mirror.bulk) == (
        "b", "xtop.xa.cas", "xtop.xa.mid", "0")
    assert devices["xtop.xb.xm1"].gate == "b"


def test_continuation_and_comments_are_read():
    devices = {d.path: d for d in flat()}
    assert devices["xtop.xa.xm2"].model == "sky130_fd_pr__nfet_01v8"
    assert devices["xtop.xa.xm1"].drain == "a"


def test_probe_names_the_inner_device():
    devices = {d.path: d for d in flat()}
    assert devices["xtop.xa.xm3"].probe == "m.xtop.xa.xm3.msky130_fd_pr__nfet_01v8_lvt"
    assert devices["xtop.xa.xm3"].polarity == "n"


def test_wrong_port_count_fails():
    text = CASE.read_text().replace("Xb VDD VSS B A EN mirror", "Xb VDD VSS B A mirror")
    subcircuits = netlist.read_subcircuits([text])
    with pytest.raises(ValueError, match="nets for"):
        netlist.flatten(subcircuits, "pair")


def test_unterminated_subcircuit_fails():
    with pytest.raises(ValueError, match="unterminated"):
        netlist.read_subcircuits([".subckt a x\nXM1 x x 0 0 sky130_fd_pr__nfet_01v8\n"])


def test_missing_top_fails():
    with pytest.raises(ValueError, match="not defined"):
        netlist.flatten(netlist.read_files([CASE]), "other")

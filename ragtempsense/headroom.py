"""Saturation margin of every mirror and cascode device in the analog section."""

import dataclasses
import math
import os
import subprocess
import sys
from pathlib import Path

from ragtempsense import netlist

ANALOG = "cells/ragtempsense_analog.spice"
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
PORTS = ("vdd 0 sample toprst az1 az2 latch lp swap b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 dec")
LOGIC = ("sample", "toprst", "az1", "az2", "latch", "lp", "swap",
         "b9", "b8", "b7", "b6", "b5", "b4", "b3", "b2", "b1", "b0")

# logic levels of the static states: sampling with auto-zero, fast mode, in both mirror swaps
# Only sampling has a DC operating point that a conversion passes through. While deciding,
# TOP floats and the preamplifiers sit wherever the residue puts them. The swap switches add
# their drop below the sensor mirror, through a different switch in each SWAP state.
SAMPLING = {"sample": 1, "toprst": 1, "az1": 1, "az2": 1}
STATES = {
    "swap0": {**SAMPLING, "swap": 0},
    "swap1": {**SAMPLING, "swap": 1},
}


# start-up devices sit off in operation and are no mirror
STARTUP_NETS = ("kick",)


def oriented(devices):
    """Devices with the source on the rail where one terminal sits on it.

    Magic names a MOSFET's diffusions in no fixed order, so an extracted PMOS can read its
    drain on VDD. The cascode rule below would then take a logic inverter for a cascode.
    """
    result = []
    for device in devices:
        rail = "vdd" if device.polarity == "p" else "0"
        if device.drain == rail and device.source != rail:
            device = dataclasses.replace(device, drain=device.source, source=device.drain)
        result.append(device)
    return result


def bias_nets(devices, ports=()):
    """Gate lines set by a diode, directly or through its low-voltage cascode.

    A gate line that a switch passes on to a net inside one block is a gate line too, but
    never one that crosses a block boundary, where a switch is a signal path.
    """
    # leave out drawn dummies, whose gate, drain and source sit on one rail
    devices = [d for d in oriented(devices) if d.drain != d.source]
    nets = {d.gate for d in devices if d.gate == d.drain}
    by_source = {}
    for device in devices:
        by_source.setdefault(device.source, []).append(device)
    for device in devices:
        for cascode in by_source.get(device.drain, ()):
            if cascode.drain == device.gate and cascode is not device:
                nets.add(device.gate)
    for device in devices:
        if device.gate in nets:
            continue
        for near, far in ((device.source, device.drain), (device.drain, device.source)):
            if near in nets and far not in ports and far not in ("0", "vdd"):
                nets.add(far)
    return nets


def bias_devices(devices, ports=()):
    """Mirror and cascode devices: gate on a gate line, not a diode, not start-up, not a dummy.

    A dummy finger has drain and source on one net, so it has no VDS to lose and would read
    its VDSAT as a negative margin.
    """
    nets = bias_nets(devices, ports)
    chosen = [d for d in oriented(devices)
              if d.gate in nets and d.gate != d.drain and d.drain != d.source
              and not any(n.split(".")[-1] in STARTUP_NETS for n in (d.drain, d.gate, d.source))]
    if not chosen:
        raise ValueError("no mirror or cascode device found")
    return chosen


def write_deck(header, cells, devices, iptat_lines, vdd, kit_cells):
    lines = ["* headroom of mirror and cascode devices",
             f".include {header}",
             f".include {kit_cells}",
             f".include {cells}",
             f".include {Path(ANALOG).resolve()}",
             f"Xana {PORTS} ragtempsense_analog",
             "Vsupply vdd 0 {vdd}",
             "Rdec dec 0 1meg"]
    for name in LOGIC:
        lines.append(f"V{name} {name} 0 0")
    lines += iptat_lines
    lines += [".control", "set noaskquit"]
    for state, levels in STATES.items():
        for name in LOGIC:
            lines.append(f"alter V{name} dc = {vdd if levels.get(name) else 0}")
        lines.append("op")
        for number, device in enumerate(devices):
            lines.append(f"let vds{number} = @{device.probe}[vds]")
            lines.append(f"let vdsat{number} = @{device.probe}[vdsat]")
            lines.append(f'echo "device {state} {device.path} $&vds{number} $&vdsat{number}"')
        lines.append("let iptat_ua = 1e6 * v(xana.xcore.ptat) * abs(i(viptat_replica))"
                     " / v(iptat_replica)")
        lines.append(f'echo "iptat {state} $&iptat_ua"')
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse_results(text, devices):
    """Read the margins back; every device must appear in every state."""
    margins = {}
    currents = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] not in ("device", "iptat"):
            continue
        try:
            if words[0] == "device":
                if len(words) != 5:
                    raise ValueError
                state, path = words[1], words[2]
                vds, vdsat = float(words[3]), float(words[4])
                if not (math.isfinite(vds) and math.isfinite(vdsat)):
                    raise ValueError
                margins[(state, path)] = abs(vds) - abs(vdsat)
            else:
                if len(words) != 3:
                    raise ValueError
                currents[words[1]] = float(words[2])
        except ValueError:
            raise ValueError(f"unreadable result line: {line!r}") from None
    for state in STATES:
        if state not in currents:
            raise ValueError(f"no PTAT current for state {state}")
        for device in devices:
            if (state, device.path) not in margins:
                raise ValueError(f"no result for {device.path} in state {state}")
    return margins, currents


def worst(margins):
    """The least margin and where it is."""
    if not margins:
        raise ValueError("no margins")
    key = min(margins, key=margins.get)
    return margins[key], key


def worst_by_state(margins):
    """The least margin of each state and its device."""
    states = {}
    for (state, path), value in margins.items():
        if state not in states or value < states[state][0]:
            states[state] = (value, path)
    return states


def main():
    header = os.environ["SIGNOFF_HEADER"]
    cells = os.environ["SIGNOFF_NETLIST"]
    workdir = Path(os.environ.get("SIGNOFF_DIR", "."))
    print(f"headroom: flattening {ANALOG}")
    subcircuits = netlist.read_files([cells, ANALOG])
    ports = set()
    top_nets = dict(zip(subcircuits["ragtempsense_analog"][0], PORTS.split()))
    devices = bias_devices(netlist.flatten(subcircuits, "ragtempsense_analog", "xana",
                                           top_nets, ports), ports)
    print(f"headroom: {len(devices)} mirror and cascode devices")
    iptat = Path("benches/iptat.inc").read_text().splitlines()
    deck = workdir / "headroom.sp"
    vdd = float(os.environ["SIGNOFF_VDD"])
    kit_cells = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_CELLS
    if not kit_cells.is_file():
        print(f"headroom: no kit cell library at {kit_cells}")
        return 1
    deck.write_text(write_deck(header, cells, devices, iptat, vdd, kit_cells))
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                            cwd=workdir, timeout=600)
    (workdir / "headroom.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "error" in result.stdout.lower():
        print("headroom: ngspice failed, see headroom.log")
        return 1
    margins, currents = parse_results(result.stdout, devices)
    margin, (state, path) = worst(margins)
    for state_name, current in currents.items():
        print(f"headroom: PTAT current {current:.3f} uA in {state_name}")
    bad = [c for c in currents.values() if not 0.5 <= c <= 2.0]
    for (state_name, device_path), value in sorted(margins.items(), key=lambda item: item[1]):
        if value < 0.05:
            print(f"headroom: {device_path} has {1e3 * value:.1f} mV in {state_name}")
    for state_name, (value, device_path) in sorted(worst_by_state(margins).items()):
        print(f"headroom: least margin in {state_name} is {1e3 * value:.1f} mV at {device_path}")
    print(f"headroom: least margin of both states at {path} in {state}")
    print(f"iptat_ua = {min(currents.values()):.4f}")
    print(f"margin_mv = {-1e3 if bad else 1e3 * margin:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Model against the whole macro"""

import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from ragtempsense import model

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "conversion.sp"
ANALOG = ROOT / "cells" / "ragtempsense_analog.spice"
IPTAT = ROOT / "benches" / "iptat.inc"
CONTROL = ROOT / "build" / "rtl" / "ragtempsense_control.vvp"
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
FIGURES = ("code", "ideal_code", "code_error_lsb", "iptat_ua")

# ngspice settings of every run
SPICEINIT = ("set num_threads=1\n"
             "set ng_nomodcheck\n"
             "set norefvalue\n"
             "set numdgt=10\n"
             "set ngbehavior=hsa\n")


def conversion_deck(header, cells, kit_cells, control, deck=DECK,
                    title="whole macro conversion for the model agreement"):
    """A whole-macro deck in fast mode, with this corner's models and netlists."""
    lines = Path(deck).read_text().splitlines()
    body = []
    for line in lines[1:]:
        if line.strip().lower().startswith(".include"):
            continue
        body.append(line.replace("$ROOT/build/rtl/ragtempsense_control.vvp", control))
    return "\n".join([f"* {title}",
                      f".include {header}",
                      f".include {kit_cells}",
                      f".include {cells}",
                      f".include {ANALOG}",
                      f".include {IPTAT}",
                      ".param lpmode=0"] + body) + "\n"


def parse_figures(text):
    """Every figure of the conversion deck, once each and finite."""
    values = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=" and words[0] in FIGURES:
            try:
                value = float(words[2])
            except ValueError:
                raise ValueError(f"unreadable result line: {line!r}") from None
            if not math.isfinite(value):
                raise ValueError(f"result is not finite: {line!r}")
            values[words[0]] = value
    missing = [name for name in FIGURES if name not in values]
    if missing:
        raise ValueError(f"no result for {', '.join(missing)}")
    return values


def model_code(veb1, veb2, vref, comparator_offsets, weights=model.NOMINAL_WEIGHTS,
               c_in=model.C_IN_UNITS):
    """Code of the model's nominal chip against the buffer output, with the mean offset.

    comparator_offsets are offsets in fast mode, as the offset search finds them at the VEB2
    source, and their mean is taken. weights, bit 9 first, and c_in are the DAC's, in units.
    """
    offsets = np.asarray(comparator_offsets, dtype=float)
    if offsets.size == 0:
        raise ValueError("no comparator samples")
    if not np.all(np.isfinite(offsets)):
        raise ValueError("a comparator offset is not a number")
    return model.nominal_code(veb1, veb2, vref, float(offsets.mean()), weights, c_in)


def main():
    header = os.environ["SIGNOFF_HEADER"]
    cells = os.environ["SIGNOFF_NETLIST"]
    workdir = Path(os.environ.get("SIGNOFF_DIR", "."))
    temperature = float(os.environ["SIGNOFF_TEMP"])
    kit_cells = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_CELLS
    for path in (kit_cells, CONTROL):
        if not path.is_file():
            print(f"agreement: missing {path}")
            return 1

    # convert with the whole macro, its control copied into the run folder
    print(f"agreement: converting the whole macro at {temperature:g} C")
    shutil.copy(CONTROL, workdir / "control.vvp")
    (workdir / ".spiceinit").write_text(SPICEINIT)
    deck = workdir / "conversion.sp"
    deck.write_text(conversion_deck(header, cells, kit_cells, "./control.vvp"))
    result = subprocess.run(["ngspice", "-b", deck.name], capture_output=True, text=True,
                            cwd=workdir, timeout=1800)
    (workdir / "conversion.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        print("agreement: ngspice failed, see conversion.log")
        return 1
    try:
        macro = parse_figures(result.stdout)
    except ValueError as error:
        print(f"agreement: {error}, see conversion.log")
        return 1

    # nominal chip of the model at the same corner and temperature
    try:
        simulator = model.Simulator(header, cells, workdir, os.environ["SIGNOFF_VDD"])
        # The comparator without mismatch gives the population's mean offset, with none of the
        # sampling error of a few samples and at a tenth of their time.
        print("agreement: comparator offset without mismatch, fast mode")
        offsets, currents = model.comparator_offsets(simulator, [None], lpmodes=(0,))
        print("agreement: core and buffer operating point for the model")
        core = model.run_core(simulator, "core", [temperature])
        print("agreement: bit weights from the DAC netlist at this corner's MIM")
        ca, dw = model.dacweights.corner_mim(header)
        unit = model.dacweights.mim(3.5, 3.5, ca, dw)
        dac = model.read_dac(cells, simulator.vdd, unit)
    except (model.SimulationError, OSError, ValueError, KeyError) as error:
        print(f"agreement: {error}")
        return 1
    veb1, veb2, vref = (float(core[key][0]) for key in ("veb1", "veb2", "vref_fast"))
    code = model_code(veb1, veb2, vref, offsets[:, 0], dac.bits[::-1] / unit, dac.c_in / unit)
    currents += list(core["iptat_ua"])

    # compare
    window = 0.5 <= macro["iptat_ua"] <= 2.0 and model.bias_in_window(currents)
    error = macro["code"] - code
    print(f"agreement: macro code {macro['code']:.0f}, model code {code}, "
          f"model V_EB1 {1e3 * veb1:.3f} mV, V_EB2 {1e3 * veb2:.3f} mV, "
          f"VREF {1e3 * vref:.3f} mV, comparator offset {1e6 * offsets.mean():.1f} uV")
    print(f"macro_code = {macro['code']:.0f}")
    print(f"model_code = {code}")
    print(f"iptat_ua = {macro['iptat_ua']:.4f}")
    # A core outside its current window or a voided conversion fails the row with 1000 LSB.
    if not window or abs(macro["code_error_lsb"]) >= 1e3:
        print("agreement: conversion void or PTAT current outside 0.5 to 2 uA")
        error = 1e3
    print(f"model_error_lsb = {error:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

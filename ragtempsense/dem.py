"""Mirror swap of the whole macro against the core's own prediction"""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from ragtempsense.agreement import (CONTROL, IPTAT, KIT_CELLS, ROOT, SPICEINIT,
                                    conversion_deck)

DECK = ROOT / "benches" / "dem_conversion.sp"

# The macro runs on the candidate seed whose core shows the largest swap, about 2 sigma of the
# mirror for 32 candidates, with the kit's mismatch tripled on top. The phases then differ by
# about 6 LSB or more, and the codes' truncation moves the ratio by less than 20 %.
CANDIDATE_SEEDS = tuple(range(1, 33))
MISMATCH_FACTOR = 3
FULL_SCALE = 6144
LEAST_PREDICTED_LSB = 4.0
FAILED = 1e3

CORE_FIGURES = ("veb1_0", "veb2_0", "vref_0", "veb1_1", "veb2_1", "vref_1", "iptat_ua")
MACRO_FIGURES = ("code_second", "phase_second", "done_second", "code_third", "phase_third",
                 "done_third", "iptat_ua")


def mismatch_header(text, seed):
    """The corner's header with the kit's mismatch on, at one seed and the fixed factor."""
    replacements = ((r"^\.option\s+seed=\S+", f".option seed={seed}"),
                    (r"^\.param\s+MC_MM_SWITCH=\S+", ".param MC_MM_SWITCH=1"),
                    (r"^\.param\s+mismatch_factor=\S+", f".param mismatch_factor={MISMATCH_FACTOR}"))
    for pattern, line in replacements:
        text, count = re.subn(pattern, line, text, flags=re.MULTILINE | re.IGNORECASE)
        if count != 1:
            raise ValueError(f"the corner header has no single line for {line.split('=')[0]}")
    return text


def core_deck(header, cells, vdd):
    """Core and buffer at both SWAP states, in the macro's instance order.

    The replica chain and then the core and the buffer come first, as in the macro deck, so
    this run draws the same mismatch for them as the macro does at the same seed.
    """
    lines = ["* core and buffer at both swap states",
             f".include {header}",
             f".include {cells}",
             f".include {IPTAT}",
             "Xcore vdd 0 veb1 veb2 ibuf ibcmp swap ragtempsense_core",
             "Xbuffer vdd 0 veb2 vref vref ibuf lp ragtempsense_buffer",
             "Xcmpbias ibcmp ibcmp 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 "
             "pd=8.58 ps=8.58",
             f"Vsupply vdd 0 {vdd!r}",
             # static logic levels at an operating point, each through a resistor
             "Vswap swap_source 0 0",
             "Rswap swap_source swap 1k",
             "Vlp lp_source 0 0",
             "Rlp lp_source lp 1k",
             ".control",
             "set numdgt=12",
             "op"]
    for state in (0, 1):
        if state:
            lines += [f"alter vswap dc = {vdd!r}", "op"]
        lines += [f"let veb1_{state} = v(veb1)", f"echo \"veb1_{state} = $&veb1_{state}\"",
                  f"let veb2_{state} = v(veb2)", f"echo \"veb2_{state} = $&veb2_{state}\"",
                  f"let vref_{state} = v(vref)", f"echo \"vref_{state} = $&vref_{state}\""]
    lines += ["let iptat_ua = 1e6 * v(xcore.ptat) * abs(i(viptat_replica)) / v(iptat_replica)",
              "echo \"iptat_ua = $&iptat_ua\"",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_figures(text, names):
    """Every named "name = value" line of a run, once each and finite."""
    values = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) != 3 or words[1] != "=" or words[0] not in names:
            continue
        try:
            value = float(words[2])
        except ValueError:
            raise ValueError(f"unreadable result line: {line!r}") from None
        if not math.isfinite(value):
            raise ValueError(f"result is not finite: {line!r}")
        if words[0] in values:
            raise ValueError(f"{words[0]} printed twice")
        values[words[0]] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise ValueError(f"no result for {', '.join(missing)}")
    return values


def predicted_codes(core):
    """Codes of the charge balance, 6144*dVEB/VREF, at SWAP 0 and SWAP 1."""
    return tuple(FULL_SCALE * (core[f"veb1_{state}"] - core[f"veb2_{state}"])
                 / core[f"vref_{state}"] for state in (0, 1))


def swap_difference(core):
    """Predicted code at SWAP 1 less the code at SWAP 0."""
    zero, one = predicted_codes(core)
    return one - zero


def phase_codes(macro):
    """The codes of the two judged conversions by their PHASE, or a reason why not."""
    if macro["done_second"] < 0.5 or macro["done_third"] < 0.5:
        return None, "DONE missed"
    phases = (round(macro["phase_second"]), round(macro["phase_third"]))
    if sorted(phases) != [0, 1]:
        return None, f"phases {phases[0]} and {phases[1]}, not one of each"
    codes = {phases[0]: macro["code_second"], phases[1]: macro["code_third"]}
    return (codes[0], codes[1]), ""


def swap_ratio(core, macro):
    """Measured code difference over predicted, with the reason when the figure is void."""
    predicted = predicted_codes(core)
    difference = swap_difference(core)
    codes, reason = phase_codes(macro)
    for name, current in (("core", core["iptat_ua"]), ("macro", macro["iptat_ua"])):
        if not 0.5 <= current <= 2.0:
            reason = f"{name} PTAT current {current:.3f} uA outside 0.5 to 2 uA"
    if not reason and abs(difference) < LEAST_PREDICTED_LSB:
        reason = (f"predicted difference {difference:.2f} LSB is under "
                  f"{LEAST_PREDICTED_LSB:g} LSB, too small to judge")
    if reason:
        return FAILED, predicted, codes, reason
    return (codes[1] - codes[0]) / difference, predicted, codes, ""


def run(workdir, name, deck):
    (workdir / f"{name}.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], capture_output=True, text=True,
                            cwd=workdir, timeout=1800)
    (workdir / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed on {name}.sp, see {name}.log")
    for line in (result.stdout + result.stderr).splitlines():
        if re.search(r"\berror\b|timestep too small", line, re.IGNORECASE):
            raise RuntimeError(f"{name}: {line.strip()}")
    return result.stdout


def main():
    header = Path(os.environ["SIGNOFF_HEADER"])
    cells = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    workdir = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    kit_cells = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_CELLS
    for path in (kit_cells, CONTROL, header):
        if not path.is_file():
            print(f"dem: missing {path}")
            return 1
    (workdir / ".spiceinit").write_text(SPICEINIT)
    try:
        # predict from the core and buffer alone, at every candidate seed
        print(f"dem: core and buffer at SWAP 0 and 1, seeds {CANDIDATE_SEEDS[0]} to "
              f"{CANDIDATE_SEEDS[-1]}, mismatch factor {MISMATCH_FACTOR}")
        cores = {}
        for seed in CANDIDATE_SEEDS:
            header_path = workdir / f"header_seed{seed}.spice"
            header_path.write_text(mismatch_header(header.read_text(), seed))
            deck = core_deck(header_path, cells, vdd)
            cores[seed] = read_figures(run(workdir, f"core_seed{seed}", deck), CORE_FIGURES)
        seed = max(CANDIDATE_SEEDS, key=lambda s: abs(swap_difference(cores[s])))
        core = cores[seed]
        print(f"dem: seed {seed} has the largest swap, "
              f"{swap_difference(core):.2f} LSB between the phases")

        # convert with the whole macro in DEM mode at that seed
        print("dem: three conversions of the whole macro in DEM mode")
        shutil.copy(CONTROL, workdir / "control.vvp")
        deck = conversion_deck(workdir / f"header_seed{seed}.spice", cells, kit_cells,
                               "./control.vvp", deck=DECK,
                               title="whole macro conversion in DEM mode")
        macro = read_figures(run(workdir, "macro", deck), MACRO_FIGURES)
    except (ValueError, RuntimeError, subprocess.TimeoutExpired) as error:
        print(f"dem: {error}")
        return 1

    ratio, predicted, codes, reason = swap_ratio(core, macro)
    half_swap = 0.5 * ((core["veb1_0"] - core["veb2_0"]) - (core["veb1_1"] - core["veb2_1"]))
    print(f"dem: predicted codes {predicted[0]:.2f} at SWAP 0 and {predicted[1]:.2f} at SWAP 1")
    if codes:
        print(f"dem: macro codes {codes[0]:.0f} at PHASE 0 and {codes[1]:.0f} at PHASE 1")
    if reason:
        print(f"dem: figure void, {reason}")
    print(f"seed = {seed}")
    print(f"iptat_ua = {macro['iptat_ua']:.4f}")
    print(f"core_iptat_ua = {core['iptat_ua']:.4f}")
    print(f"half_swap_uv = {1e6 * half_swap:.2f}")
    print(f"predicted_difference_lsb = {predicted[1] - predicted[0]:.3f}")
    if codes:
        print(f"code_difference_lsb = {codes[1] - codes[0]:.0f}")
    print(f"swap_ratio = {ratio:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

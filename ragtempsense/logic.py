"""Conversion control benches in Icarus and Verilator."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

RTL = "rtl/ragtempsense_control.sv"
CLOCK_GATE_MODEL = "rtl/sim/sky130_fd_sc_hd__dlclkp_1.sv"
SOURCES = (RTL, CLOCK_GATE_MODEL)
NETLIST = "build/flow/results/sky130hd/ragtempsense_control/base/6_final.v"
NETLIST_INPUTS = (RTL, "flow/config.mk", "flow/ragtempsense_control.sdc", "flow/run_flow.sh")
CELL_MODELS = ("primitives.v", "sky130_fd_sc_hd.v")
BENCH = "rtl/tb/ragtempsense_control_tb.sv"
BENCH_TOP = "ragtempsense_control_tb"
RESET = "rtl/tb/ragtempsense_control_reset_tb.sv"
RESET_TOP = "ragtempsense_control_reset_tb"
TOOLS = ("iverilog", "vvp", "verilator", "make", "c++")
TIMEOUT_S = 600

BENCH_END = re.compile(r"^tb: end of bench, (\d+) checks, (\d+) failures$")
DEM_END = re.compile(r"^tb: end of DEM cases, (\d+) checks, (\d+) failures$")
RESET_END = re.compile(r"^reset: end of test, (\d+) outputs still unknown$")
COMPILE_LINE = re.compile(r"^\s*(\S*/)?(ccache\s+)?(c\+\+|g\+\+|gcc|clang\+\+)\s")
FORBIDDEN_FLAG = "-march=native"


class BenchError(Exception):
    """A bench that did not build, did not finish or printed no readable result."""


def end_count(output, pattern, what):
    """Failures from the one end line that the pattern matches."""
    matches = [pattern.match(line.strip()) for line in output.splitlines()]
    matches = [m for m in matches if m]
    if len(matches) != 1:
        raise BenchError(f"{len(matches)} end-of-{what} lines, expected one")
    checks, failures = int(matches[0].group(1)), int(matches[0].group(2))
    if checks == 0:
        raise BenchError(f"the {what} made no checks")
    return failures


def bench_failures(output):
    """Failures from the last line of the self-checking bench."""
    return end_count(output, BENCH_END, "bench")


def dem_failures(output):
    """Failures of the DEM checks, which the bench counts on their own."""
    return end_count(output, DEM_END, "DEM cases")


def unknown_outputs(output):
    """Unknown outputs from the last line of the power-up test."""
    matches = [RESET_END.match(line.strip()) for line in output.splitlines()]
    matches = [m for m in matches if m]
    if len(matches) != 1:
        raise BenchError(f"{len(matches)} end-of-test lines, expected one")
    return int(matches[0].group(1))


def check_compiler_flags(build_log):
    """Refuse a C++ build that reached the compiler with -march=native."""
    compiles = [line for line in build_log.splitlines() if COMPILE_LINE.match(line)]
    if not compiles:
        raise BenchError("no compiler command in the Verilator build log")
    native = [line for line in compiles if FORBIDDEN_FLAG in line.split()]
    if native:
        raise BenchError(f"{len(native)} compiler commands carry {FORBIDDEN_FLAG}")
    return len(compiles)


def run(command, log, cwd):
    """Run one tool, keep its output in the log and fail on a non-zero exit."""
    try:
        result = subprocess.run(command, cwd=cwd, capture_output=True, text=True,
                                timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{command[0]} did not finish in {TIMEOUT_S} s") from error
    output = result.stdout + result.stderr
    log.write_text(" ".join(command) + "\n" + output)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}, see {log.name}")
    return output


def show(output, prefix):
    for line in output.splitlines():
        if line.startswith(("tb: ", "reset: ")):
            print(f"logic: {prefix}: {line.split(': ', 1)[1]}", flush=True)


def sources(root):
    return [str(root / name) for name in SOURCES]


def run_icarus(root, workdir):
    print("logic: compiling the bench in Icarus", flush=True)
    image = workdir / "bench.vvp"
    run(["iverilog", "-g2012", "-o", str(image), *sources(root), str(root / BENCH)],
        workdir / "icarus_build.log", workdir)
    print("logic: running the bench in Icarus", flush=True)
    output = run(["vvp", "-n", str(image)], workdir / "icarus.log", workdir)
    show(output, "icarus")
    return bench_failures(output), dem_failures(output)


def routed_netlist(root):
    """The routed netlist, refused when it is missing or older than what made it."""
    netlist = root / NETLIST
    if not netlist.is_file():
        raise BenchError(f"no routed netlist {NETLIST}; run make flow")
    built = netlist.stat().st_mtime
    stale = [name for name in NETLIST_INPUTS
             if (root / name).is_file() and (root / name).stat().st_mtime > built]
    if stale:
        raise BenchError(f"{NETLIST} is older than {', '.join(stale)}; run make flow")
    return netlist


def cell_models():
    """The kit's functional cell models, refused when the kit is missing."""
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    folder = Path(pdk_root) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    models = [folder / name for name in CELL_MODELS]
    missing = [str(model) for model in models if not model.is_file()]
    if missing:
        raise BenchError(f"no cell models {' '.join(missing)}")
    return [str(model) for model in models]


def run_on_gates(root, workdir, bench, top, name):
    """Compile one bench against the routed netlist and the kit's cell models, and run it."""
    netlist = routed_netlist(root)
    models = cell_models()

    # FUNCTIONAL drops the specify blocks and timing checks, and UNIT_DELAY gives every
    # flip-flop 1 ns from clock to output, so the clock tree cannot race its own leaves.
    print(f"logic: compiling the {name} against {NETLIST} in Icarus", flush=True)
    image = workdir / f"gates_{top}.vvp"
    run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-s", top,
         "-o", str(image), *models, str(netlist), str(root / bench)],
        workdir / f"gates_{top}_build.log", workdir)
    print(f"logic: running the {name} against the routed netlist", flush=True)
    return run(["vvp", "-n", str(image)], workdir / f"gates_{top}.log", workdir)


def run_gates(root, workdir):
    output = run_on_gates(root, workdir, BENCH, BENCH_TOP, "bench")
    show(output, "gates")
    return bench_failures(output) + dem_failures(output)


def run_gates_reset(root, workdir):
    output = run_on_gates(root, workdir, RESET, RESET_TOP, "power-up test")
    show(output, "gates power-up")
    return unknown_outputs(output)


def run_verilator(root, workdir):
    print("logic: building the bench with Verilator", flush=True)
    objects = workdir / "verilator"
    if objects.exists():
        shutil.rmtree(objects)
    build_log = run(["verilator", "--binary", "--timing", "--no-sched-zero-delay", "-j", "1",
                     "--Mdir", str(objects), "--top-module", BENCH_TOP,
                     *sources(root), str(root / BENCH)],
                    workdir / "verilator_build.log", workdir)
    compiles = check_compiler_flags(build_log)
    print(f"logic: {compiles} compiler commands, none with {FORBIDDEN_FLAG}", flush=True)
    print("logic: running the bench in Verilator", flush=True)
    output = run([str(objects / f"V{BENCH_TOP}")], workdir / "verilator.log", workdir)
    show(output, "verilator")
    return bench_failures(output), dem_failures(output)


def run_reset(root, workdir):
    print("logic: compiling the power-up test in Icarus", flush=True)
    image = workdir / "reset.vvp"
    run(["iverilog", "-g2012", "-o", str(image), *sources(root), str(root / RESET)],
        workdir / "reset_build.log", workdir)
    print("logic: running the power-up test in Icarus", flush=True)
    output = run(["vvp", "-n", str(image)], workdir / "reset.log", workdir)
    show(output, "power-up")
    return unknown_outputs(output)


def main():
    root = Path.cwd()
    workdir = Path(os.environ.get("SIGNOFF_DIR", root / "build" / "logic")).resolve()
    workdir.mkdir(parents=True, exist_ok=True)

    # check the tools first
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        print(f"logic: missing tools: {' '.join(missing)}")
        return 1

    # run every bench, and print figures only for one that finished
    # A bench that cannot run leaves its figures unprinted, so their rows fail as not measured
    # while the other benches' figures still stand. A patched RTL with a stale routed netlist
    # is judged on its RTL figures this way.
    for figures, bench in ((("icarus_failures", "dem_icarus_failures"), run_icarus),
                           (("verilator_failures", "dem_verilator_failures"), run_verilator),
                           (("unknown_outputs",), run_reset),
                           (("gate_failures",), run_gates),
                           (("gate_unknown_outputs",), run_gates_reset)):
        try:
            values = bench(root, workdir)
        except BenchError as error:
            for figure in figures:
                print(f"logic: {figure} has no figure: {error}")
            continue
        if not isinstance(values, tuple):
            values = (values,)
        for figure, value in zip(figures, values):
            print(f"{figure} = {value}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())

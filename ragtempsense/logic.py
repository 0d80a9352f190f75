"""Conversion control benches in Icarus and Verilator."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

RTL = "rtl/ragtempsense_control.sv"
BENCH = "rtl/tb/ragtempsense_control_tb.sv"
BENCH_TOP = "ragtempsense_control_tb"
RESET = "rtl/tb/ragtempsense_control_reset_tb.sv"
TOOLS = ("iverilog", "vvp", "verilator", "make", "c++")
TIMEOUT_S = 600

BENCH_END = re.compile(r"^tb: end of bench, (\d+) checks, (\d+) failures$")
RESET_END = re.compile(r"^reset: end of test, (\d+) outputs still unknown$")
COMPILE_LINE = re.compile(r"^\s*(\S*/)?(ccache\s+)?(c\+\+|g\+\+|gcc|clang\+\+)\s")
FORBIDDEN_FLAG = "-march=native"


class BenchError(Exception):
    """A bench that did not build, did not finish or printed no readable result."""


def bench_failures(output):
    """Failures from the last line of the self-checking bench."""
    matches = [BENCH_END.match(line.strip()) for line in output.splitlines()]
    matches = [m for m in matches if m]
    if len(matches) != 1:
        raise BenchError(f"{len(matches)} end-of-bench lines, expected one")
    checks, failures = int(matches[0].group(1)), int(matches[0].group(2))
    if checks == 0:
        raise BenchError("the bench made no checks")
    return failures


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


def run_icarus(root, workdir):
    print("logic: compiling the bench in Icarus", flush=True)
    image = workdir / "bench.vvp"
    run(["iverilog", "-g2012", "-o", str(image), str(root / RTL), str(root / BENCH)],
        workdir / "icarus_build.log", workdir)
    print("logic: running the bench in Icarus", flush=True)
    output = run(["vvp", "-n", str(image)], workdir / "icarus.log", workdir)
    show(output, "icarus")
    return bench_failures(output)


def run_verilator(root, workdir):
    print("logic: building the bench with Verilator", flush=True)
    objects = workdir / "verilator"
    if objects.exists():
        shutil.rmtree(objects)
    build_log = run(["verilator", "--binary", "--timing", "--no-sched-zero-delay", "-j", "1",
                     "--Mdir", str(objects), "--top-module", BENCH_TOP,
                     str(root / RTL), str(root / BENCH)],
                    workdir / "verilator_build.log", workdir)
    compiles = check_compiler_flags(build_log)
    print(f"logic: {compiles} compiler commands, none with {FORBIDDEN_FLAG}", flush=True)
    print("logic: running the bench in Verilator", flush=True)
    output = run([str(objects / f"V{BENCH_TOP}")], workdir / "verilator.log", workdir)
    show(output, "verilator")
    return bench_failures(output)


def run_reset(root, workdir):
    print("logic: compiling the power-up test in Icarus", flush=True)
    image = workdir / "reset.vvp"
    run(["iverilog", "-g2012", "-o", str(image), str(root / RTL), str(root / RESET)],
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

    # run every bench, and print a figure only for one that finished
    status = 0
    for figure, bench in (("icarus_failures", run_icarus),
                          ("verilator_failures", run_verilator),
                          ("unknown_outputs", run_reset)):
        try:
            value = bench(root, workdir)
        except BenchError as error:
            print(f"logic: {figure} has no figure: {error}")
            status = 1
            continue
        print(f"{figure} = {value}", flush=True)
    return status


if __name__ == "__main__":
    sys.exit(main())

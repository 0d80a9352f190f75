"""Tests of the result parsing of the control benches."""

import os

import pytest

from ragtempsense import logic

BENCH_OUTPUT = """tb: holding START low for four cycles
tb: FAIL at 21000 ns: CODE is 1 at DONE, target 0
tb: DEM FAIL at 3259750 ns: SWAP is 0, expected 1 (cycle 13, DEM 1)
tb: end of DEM cases, 13213 checks, 3 failures
tb: end of bench, 36359 checks, 7 failures
"""

RESET_OUTPUT = """reset: 11 of 11 outputs unknown at power-up
reset: code is still unknown
reset: az1 is still unknown
reset: end of test, 2 outputs still unknown
"""

COMPILE = ("c++ -Os -I. -MMD -DVERILATOR=1 -faligned-new -fcoroutines "
           "-c -o verilated.o verilated.cpp")


def test_bench_failures_are_read():
    assert logic.bench_failures(BENCH_OUTPUT) == 7


def test_dem_failures_are_read_apart():
    assert logic.dem_failures(BENCH_OUTPUT) == 3


def test_bench_without_dem_end_fails():
    output = BENCH_OUTPUT.replace("tb: end of DEM cases, 13213 checks, 3 failures\n", "")
    assert logic.bench_failures(output) == 7
    with pytest.raises(logic.BenchError, match="end-of-DEM cases"):
        logic.dem_failures(output)


def test_dem_cases_without_checks_fail():
    with pytest.raises(logic.BenchError, match="no checks"):
        logic.dem_failures("tb: end of DEM cases, 0 checks, 0 failures\n")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(logic.BenchError, match="no routed netlist"):
        logic.routed_netlist(tmp_path)


def test_stale_netlist_fails(tmp_path):
    netlist = tmp_path / logic.NETLIST
    netlist.parent.mkdir(parents=True)
    netlist.write_text("module ragtempsense_control; endmodule\n")
    rtl = tmp_path / logic.RTL
    rtl.parent.mkdir(parents=True)
    rtl.write_text("module ragtempsense_control; endmodule\n")
    built = netlist.stat().st_mtime
    os.utime(rtl, (built - 10, built - 10))
    assert logic.routed_netlist(tmp_path) == netlist
    os.utime(rtl, (built + 10, built + 10))
    with pytest.raises(logic.BenchError, match="older than rtl/ragtempsense_control.sv"):
        logic.routed_netlist(tmp_path)


def test_missing_cell_models_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(logic.BenchError, match="no cell models"):
        logic.cell_models()


def test_unknown_outputs_are_read():
    assert logic.unknown_outputs(RESET_OUTPUT) == 2


@pytest.mark.parametrize("output", [
    "",
    "tb: converting 64 target codes back to back\n",
    "tb: end of bench, 36359 checks, seven failures\n",
    BENCH_OUTPUT + BENCH_OUTPUT,
])
def test_bench_without_one_readable_end_fails(output):
    with pytest.raises(logic.BenchError):
        logic.bench_failures(output)


def test_bench_without_checks_fails():
    with pytest.raises(logic.BenchError, match="no checks"):
        logic.bench_failures("tb: end of bench, 0 checks, 0 failures\n")


@pytest.mark.parametrize("output", [
    ("reset: 11 of 11 outputs unknown at power-up\n"
     "reset: the outputs were not unknown at power-up\n"),
    "reset: end of test, x outputs still unknown\n",
])
def test_reset_without_a_readable_end_fails(output):
    with pytest.raises(logic.BenchError):
        logic.unknown_outputs(output)


def test_portable_build_passes():
    log = "\n".join([COMPILE, COMPILE.replace("-Os", "-Os -march=x86-64")])
    assert logic.check_compiler_flags(log) == 2


def test_native_build_fails():
    log = "\n".join([COMPILE, COMPILE.replace("-Os", "-Os -march=native")])
    with pytest.raises(logic.BenchError, match="march=native"):
        logic.check_compiler_flags(log)


def test_build_log_without_compiler_fails():
    with pytest.raises(logic.BenchError, match="no compiler command"):
        logic.check_compiler_flags("make: Nothing to be done for 'default'.\n")

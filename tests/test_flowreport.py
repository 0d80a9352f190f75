"""Tests of the flow report reader."""

import json
import os
import shutil
from pathlib import Path

import pytest

from ragtempsense import flowreport
from ragtempsense.flowreport import FlowReportError

CASES = Path(__file__).parent / "cases" / "flow"
STAGE = flowreport.STAGE_PATH
FINAL = Path("reports") / STAGE / "ragtempsense_control_final.rpt"
DRC = Path("reports") / STAGE / "5_route_drc.rpt"
METRICS = Path("logs") / STAGE / "5_2_route.json"
GATING = Path("reports") / STAGE / "ragtempsense_control_gating.rpt"


@pytest.fixture
def work(tmp_path):
    copy = tmp_path / "flow"
    shutil.copytree(CASES, copy)
    return copy


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def test_known_case(capsys):
    figures = flowreport.summarise(CASES)
    assert figures == {"setup_slack_ns": 12.5, "hold_slack_ns": 0.15,
                       "gating_setup_slack_ns": 499.079, "gating_hold_slack_ns": 500.0728,
                       "violations": 3}
    out = capsys.readouterr().out
    assert "flow: 185 cells, 1968.1 um2 of cells on a 4359.3 um2 die" in out
    assert "flow: 8 clock-gating paths timed on 2 clock gates" in out


def test_worst_corner_in_both_orders(work):
    text = (work / FINAL).read_text()
    swapped = text.replace("slow", "other").replace("fast", "slow").replace("other", "fast")
    (work / FINAL).write_text(swapped)
    figures = flowreport.summarise(work)
    assert figures["setup_slack_ns"] == 12.5
    assert figures["hold_slack_ns"] == 0.15


def test_negative_slack_keeps_its_sign(work):
    edit(work / FINAL, "hold_slack_ns fast 0.1500", "hold_slack_ns fast -0.0300")
    assert flowreport.summarise(work)["hold_slack_ns"] == pytest.approx(-0.03)


def test_clean_routing_counts_zero(work):
    (work / DRC).write_text("")
    (work / METRICS).write_text(json.dumps({"detailedroute__route__drc_errors": 0}))
    edit(work / FINAL, "antenna_nets 1", "antenna_nets 0")
    assert flowreport.summarise(work)["violations"] == 0


def test_missing_corner_fails(work):
    edit(work / FINAL, "hold_slack_ns fast 0.1500\n", "")
    with pytest.raises(FlowReportError, match="no hold_slack_ns for fast"):
        flowreport.summarise(work)


def test_missing_antenna_count_fails(work):
    edit(work / FINAL, "antenna_nets 1\n", "")
    with pytest.raises(FlowReportError, match="no antenna_nets"):
        flowreport.summarise(work)


def test_garbled_line_fails(work):
    edit(work / FINAL, "setup_slack_ns slow 12.5000", "setup_slack_ns slow INF")
    with pytest.raises(FlowReportError, match="unparsed line"):
        flowreport.summarise(work)


def test_unknown_corner_fails(work):
    edit(work / FINAL, "setup_slack_ns slow", "setup_slack_ns typical")
    with pytest.raises(FlowReportError, match="unknown corner"):
        flowreport.summarise(work)


def test_missing_report_fails(work):
    (work / FINAL).unlink()
    with pytest.raises(FlowReportError, match="no final report"):
        flowreport.summarise(work)


def test_empty_drc_report_against_errors_fails(work):
    (work / DRC).write_text("")
    with pytest.raises(FlowReportError, match="lists 0 violations"):
        flowreport.summarise(work)


def test_metrics_without_drc_count_fail(work):
    (work / METRICS).write_text(json.dumps({"detailedroute__antenna__violating__nets": 0}))
    with pytest.raises(FlowReportError, match="no detailedroute__route__drc_errors"):
        flowreport.summarise(work)


def test_garbled_metrics_fail(work):
    (work / METRICS).write_text('{"detailedroute__route__drc_errors": ')
    with pytest.raises(FlowReportError):
        flowreport.summarise(work)


def test_stale_report_fails(work, tmp_path):
    rtl = tmp_path / "rtl" / "ragtempsense_control.sv"
    rtl.parent.mkdir()
    rtl.write_text("module ragtempsense_control; endmodule\n")
    built = (work / FINAL).stat().st_mtime
    os.utime(rtl, (built + 10, built + 10))
    with pytest.raises(FlowReportError, match="older than rtl/ragtempsense_control.sv"):
        flowreport.summarise(work, tmp_path)


def test_missing_gating_slack_fails(work):
    edit(work / FINAL, "gating_hold_slack_ns fast 500.0728\n", "")
    with pytest.raises(FlowReportError, match="no gating_hold_slack_ns for fast"):
        flowreport.summarise(work)


def test_block_without_clock_gates_fails(work):
    edit(work / FINAL, "gating_cells 2", "gating_cells 0")
    with pytest.raises(FlowReportError, match="0 clock gates"):
        flowreport.summarise(work)


def test_missing_gating_report_fails(work):
    (work / GATING).unlink()
    with pytest.raises(FlowReportError, match="no clock-gating report"):
        flowreport.summarise(work)


def test_gate_timed_as_plain_logic_fails(work):
    # An AND gate on the clock gives an ordinary output check, not a clock-gating end-point.
    text = (work / GATING).read_text()
    start = text.index("Endpoint: done_gate (rising clock gating-check")
    line_end = text.index("\n", start)
    (work / GATING).write_text(text[:start] + "Endpoint: done (output port clocked by clk)"
                               + text[line_end:])
    with pytest.raises(FlowReportError, match="no clock-gating check for done_gate"):
        flowreport.summarise(work)


def test_gating_report_without_fast_corner_fails(work):
    text = (work / GATING).read_text()
    (work / GATING).write_text(text[:text.index("Corner: fast")])
    with pytest.raises(FlowReportError, match="no clock-gating check for"):
        flowreport.summarise(work)


def test_gating_path_without_slack_fails(work):
    edit(work / GATING, "499.08   slack (MET)", "499.08")
    with pytest.raises(FlowReportError, match="slack lines"):
        flowreport.summarise(work)


def test_command_fails_without_figures(tmp_path, capsys):
    assert flowreport.main([str(tmp_path / "nothing")]) == 1
    assert " = " not in capsys.readouterr().out

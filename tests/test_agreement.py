"""Tests of the agreement bench and the read-back of conversion runs."""

import shutil
from pathlib import Path

import math

import pytest

from ragtempsense import agreement, backend, readout

CASES = Path(__file__).parent / "cases" / "conversion"

CONVERSION_LOG = """\
Doing analysis at TEMP = 50.000000 and TNOM = 27.000000
code = 603
ideal_code = 602.93
code_error_lsb = 0.07
dveb_mv = 58.64
iptat_ua = 1.0567
"""


def test_figures_of_a_conversion_log():
    print("agreement: figures of a conversion log")
    figures = agreement.parse_figures(CONVERSION_LOG)
    assert figures["code"] == 603
    assert figures["ideal_code"] == pytest.approx(602.93)
    assert figures["iptat_ua"] == pytest.approx(1.0567)


def test_missing_or_garbled_figures_fail():
    print("agreement: a log without its code, or with a garbled one, fails")
    with pytest.raises(ValueError, match="no result for code"):
        agreement.parse_figures(CONVERSION_LOG.replace("code = 603\n", ""))
    with pytest.raises(ValueError, match="unreadable"):
        agreement.parse_figures(CONVERSION_LOG.replace("code = 603", "code = 6o3"))
    with pytest.raises(ValueError, match="not finite"):
        agreement.parse_figures(CONVERSION_LOG.replace("code = 603", "code = nan"))
    with pytest.raises(ValueError):
        agreement.parse_figures("")


def test_conversion_deck_takes_the_corner_files():
    print("agreement: the conversion deck includes the corner's header and netlist")
    deck = agreement.conversion_deck("/run/header.spice", "/run/cells.spice", "/kit/cells.spice",
                                     "./control.vvp")
    lines = deck.splitlines()
    assert lines[1] == ".include /run/header.spice"
    assert ".param lpmode=0" in lines
    assert "$ROOT" not in deck
    assert 'sim_args=["./control.vvp"]' in deck
    assert not any(line.startswith(".include cells/") for line in lines)


def test_readout_trims_at_35c_and_reads_both_ends(tmp_path):
    print("readout: trim from the 35 C code, then read 35 and 100 C back")
    spec = tmp_path / "spec"
    shutil.copytree(CASES, spec / "conversion")
    rows = readout.readout(readout.conversion_points(spec))
    assert [row[2] for row in rows] == [35.0, 100.0]
    trim_row, hot_row = rows
    assert trim_row[4] == pytest.approx(backend.trim([548] * 16))
    assert trim_row[5] == pytest.approx(35.0, abs=0.05)
    # 840 reads near 100 C with this trim, and well off with the trim of another chip
    assert hot_row[5] == pytest.approx(float(backend.temperature(840, trim_row[4])))
    assert abs(hot_row[5] - 100.0) < 0.5
    assert abs(float(backend.temperature(840, backend.trim([540] * 16))) - hot_row[5]) > 1.0


def test_readout_without_a_35c_run_fails(tmp_path):
    print("readout: no 35 C conversion, no trim")
    spec = tmp_path / "spec"
    shutil.copytree(CASES, spec / "conversion")
    shutil.rmtree(spec / "conversion" / "tt_lpmode_0_temp_35")
    with pytest.raises(ValueError, match="35 C"):
        readout.readout(readout.conversion_points(spec))


def test_mismatch_samples_are_left_out_and_other_folders_fail(tmp_path):
    print("readout: mismatch sample folders are skipped, an unknown folder fails")
    spec = tmp_path / "spec"
    shutil.copytree(CASES, spec / "conversion")
    nominal = readout.conversion_points(spec)
    sample = spec / "conversion" / "tt_lpmode_0_sample_3"
    shutil.copytree(spec / "conversion" / "tt_lpmode_0_temp_100", sample)
    assert readout.conversion_points(spec) == nominal
    (spec / "conversion" / "tt_lpmode_0_extra").mkdir()
    with pytest.raises(ValueError, match="unexpected run folder"):
        readout.conversion_points(spec)


def test_run_without_a_code_fails(tmp_path):
    print("readout: a run log without its code fails")
    spec = tmp_path / "spec"
    shutil.copytree(CASES, spec / "conversion")
    (spec / "conversion" / "tt_lpmode_0_temp_100" / "run.log").write_text("ideal_code = 840.07\n")
    with pytest.raises(ValueError, match="no code"):
        readout.conversion_points(spec)


# the nominal core at tt and 0 C, typed in from the model's core sweep
VEB1 = 0.745450
VEB2 = 0.695927


def test_model_chip_converts_against_the_buffer_output():
    print("agreement: a buffer 3 mV high moves the code by the denominator alone")
    assert agreement.model_code(VEB1, VEB2, VEB2, [0.0]) == 437
    vref = VEB2 + 3e-3
    expected = math.floor(6144 * (VEB1 - VEB2) / vref)
    assert expected == 435
    assert agreement.model_code(VEB1, VEB2, vref, [0.0]) == expected

    # an offset that leaked into the numerator would read about 9.6 LSB per mV
    leaked = math.floor(6144 * (VEB1 - VEB2 + 3e-3) / vref)
    assert leaked - expected > 20


def test_model_chip_takes_the_mean_comparator_offset():
    print("agreement: the mean of unequal offsets, in both orders")
    vref = VEB2 + 2e-3
    for offsets in ([100e-6, 300e-6], [300e-6, 100e-6], [200e-6] * 3):
        expected = math.floor(6144 * (VEB1 - VEB2 + 200e-6) / vref)
        assert expected == 437
        assert agreement.model_code(VEB1, VEB2, vref, offsets) == expected
    assert agreement.model_code(VEB1, VEB2, vref, [-200e-6, -200e-6]) == 434


@pytest.mark.parametrize("offsets, message", [([], "no comparator"),
                                              ([1e-4, float("nan")], "not a number")])
def test_model_chip_needs_comparator_samples(offsets, message):
    with pytest.raises(ValueError, match=message):
        agreement.model_code(VEB1, VEB2, VEB2, offsets)

"""DEM bench: prediction, phase pairing and the swap ratio"""

import pytest

from ragtempsense import dem

HEADER = """* corner
.param MC_MM_SWITCH=0
.param mismatch_factor=1
.option seed=1
.temp 27
"""


def core_run(dveb_0, dveb_1, veb2=0.65, vref=0.648, iptat=1.0):
    return {"veb1_0": veb2 + dveb_0, "veb2_0": veb2, "vref_0": vref,
            "veb1_1": veb2 + dveb_1, "veb2_1": veb2, "vref_1": vref, "iptat_ua": iptat}


def macro_run(code_second, phase_second, code_third, phase_third, done=1.0, iptat=1.0):
    return {"code_second": code_second, "phase_second": phase_second, "done_second": done,
            "code_third": code_third, "phase_third": phase_third, "done_third": done,
            "iptat_ua": iptat}


def test_header_gets_seed_switch_and_factor():
    text = dem.mismatch_header(HEADER, 17)
    assert ".option seed=17" in text
    assert ".param MC_MM_SWITCH=1" in text
    assert f".param mismatch_factor={dem.MISMATCH_FACTOR}" in text
    assert ".option seed=1\n" not in text


def test_header_without_seed_line_fails():
    with pytest.raises(ValueError):
        dem.mismatch_header(HEADER.replace(".option seed=1\n", ""), 17)


def test_predicted_codes_against_vref():
    core = core_run(0.0540, 0.0550, vref=0.648)
    zero, one = dem.predicted_codes(core)
    assert zero == pytest.approx(6144 * 0.0540 / 0.648)
    assert one == pytest.approx(6144 * 0.0550 / 0.648)


def test_ratio_of_one_in_both_orders():
    core = core_run(0.0540, 0.0550)
    zero, one = dem.predicted_codes(core)
    difference = one - zero
    assert difference == pytest.approx(9.48, abs=0.01)
    # PHASE 1 first, then PHASE 0, and the reverse
    for macro in (macro_run(520 + round(difference), 1, 520, 0),
                  macro_run(520, 0, 520 + round(difference), 1)):
        ratio, _, codes, reason = dem.swap_ratio(core, macro)
        assert reason == ""
        assert codes == (520, 529)
        assert ratio == pytest.approx(9 / difference)


def test_swapped_sign_and_factor_of_two_leave_the_window():
    core = core_run(0.0540, 0.0550)
    swapped, _, _, _ = dem.swap_ratio(core, macro_run(529, 0, 520, 1))
    assert swapped < 0
    doubled, _, _, _ = dem.swap_ratio(core, macro_run(520, 0, 539, 1))
    assert doubled > 1.3
    tied, _, _, _ = dem.swap_ratio(core, macro_run(520, 0, 520, 1))
    assert tied == 0


def test_two_codes_of_one_phase_void_the_figure():
    core = core_run(0.0540, 0.0550)
    ratio, _, codes, reason = dem.swap_ratio(core, macro_run(520, 0, 529, 0))
    assert ratio == dem.FAILED
    assert codes is None
    assert "not one of each" in reason


def test_swap_difference_sign():
    assert dem.swap_difference(core_run(0.0540, 0.0550)) > 0
    assert dem.swap_difference(core_run(0.0550, 0.0540)) < 0


def test_small_prediction_voids_the_figure():
    core = core_run(0.05400, 0.05401)
    ratio, _, _, reason = dem.swap_ratio(core, macro_run(520, 0, 520, 1))
    assert ratio == dem.FAILED
    assert "too small" in reason


@pytest.mark.parametrize("core_current, macro_current", [(0.0, 1.0), (1.0, 2.5), (1.0, 1e-9)])
def test_current_outside_window_voids_the_figure(core_current, macro_current):
    core = core_run(0.0540, 0.0550, iptat=core_current)
    ratio, _, _, reason = dem.swap_ratio(core, macro_run(520, 0, 529, 1, iptat=macro_current))
    assert ratio == dem.FAILED
    assert "PTAT current" in reason


def test_missed_done_voids_the_figure():
    core = core_run(0.0540, 0.0550)
    ratio, _, _, reason = dem.swap_ratio(core, macro_run(520, 0, 529, 1, done=0.0))
    assert ratio == dem.FAILED
    assert "DONE" in reason


def test_read_figures_takes_each_name_once():
    text = "noise\nveb1_0 = 0.7\nveb2_0 = 6.5e-01\nother = 3\n"
    assert dem.read_figures(text, ("veb1_0", "veb2_0")) == {"veb1_0": 0.7, "veb2_0": 0.65}


@pytest.mark.parametrize("text", ["veb1_0 = 0.7\n",
                                  "veb1_0 = 0.7\nveb2_0 = nan\n",
                                  "veb1_0 = 0.7\nveb2_0 = 0.6x\n",
                                  "veb1_0 = 0.7\nveb1_0 = 0.7\nveb2_0 = 0.6\n",
                                  ""])
def test_read_figures_refuses_missing_or_garbled_lines(text):
    with pytest.raises(ValueError):
        dem.read_figures(text, ("veb1_0", "veb2_0"))


def test_core_deck_keeps_the_macro_instance_order():
    deck = dem.core_deck("header.spice", "cells.spice", 1.8).splitlines()
    replica = next(i for i, line in enumerate(deck) if "iptat.inc" in line)
    core = next(i for i, line in enumerate(deck) if line.startswith("Xcore"))
    buffer = next(i for i, line in enumerate(deck) if line.startswith("Xbuffer"))
    assert replica < core < buffer
    assert not any(line.startswith("X") for line in deck[:core])

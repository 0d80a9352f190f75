"""Tests of the DAC weight reader."""

from pathlib import Path

import numpy as np
import pytest

from ragtempsense import dacweights

CASE = Path(__file__).parent / "cases" / "dacweights" / "dac_ideal.spice"
HEADER = Path(__file__).parent / "cases" / "dacweights" / "header_cap_low.spice"
UNIT = dacweights.mim(3.5, 3.5)
VDD = 1.8


def with_lines(tmp_path, *extra):
    text = CASE.read_text().replace(".ends ragtempsense_dac", "\n".join(extra) + "\n.ends ragtempsense_dac")
    path = tmp_path / "dac.spice"
    path.write_text(text)
    return path


def test_ideal_array_is_binary():
    weights = dacweights.read(CASE, VDD)
    assert np.allclose(weights.bits / UNIT, [1 / 32, 2 / 32, 4 / 32, 8 / 32, 16 / 32, 1, 2, 4, 8, 16])
    assert np.allclose(weights.errors_lsb, 0, atol=1e-9)
    assert weights.gain_error == pytest.approx(0, abs=1e-12)
    assert weights.lsb == pytest.approx(UNIT / 32)


def test_coupling_to_plate9_raises_bit9(tmp_path):
    weights = dacweights.read(with_lines(tmp_path, "Cw9 TOP plate9 2.2f"), VDD)
    lsb = (1023 / 32 * UNIT + 2.2e-15) / 1023
    assert weights.errors_lsb[9] == pytest.approx((16 * UNIT + 2.2e-15) / lsb - 512)
    assert weights.errors_lsb[9] > 1.0
    result, plates, _ = dacweights.coupling_figures(weights)
    assert result["top_plate_ff"] == pytest.approx(2.2 - 16 * 2.2 / 224)
    assert dacweights.weight_figures(weights)["weight_error_lsb"] == pytest.approx(
        weights.errors_lsb[9])


def test_share_of_every_unit_leaves_the_weights_binary(tmp_path):
    share = 0.3e-15
    lines = [f"Cs{k} TOP {net} {count * share!r}" for k, (net, count) in enumerate(
        [("bpin", 192), ("plate9", 16), ("plate8", 8), ("plate7", 4), ("plate6", 2),
         ("plate5", 1), ("lsb", 1)])]
    weights = dacweights.read(with_lines(tmp_path, *lines), VDD)
    assert weights.unit_share == pytest.approx(share)
    assert weights.units["bpin"] == 192 and weights.units["plate9"] == 16
    # only the bridge's share reaches the LSB array, which moves it by a few thousandths
    assert np.abs(weights.errors_lsb).max() < 0.01
    result, plates, _ = dacweights.coupling_figures(weights)
    for name in ("top_plate_ff", "top_lsb_ff", "top_bpin_ff"):
        assert result[name] == pytest.approx(0, abs=1e-9)


def test_coupling_to_lsb_lifts_the_lsb_array(tmp_path):
    weights = dacweights.read(with_lines(tmp_path, "Cw9 TOP lsb 1f"), VDD)
    assert weights.top_to_lsb == pytest.approx(1e-15)
    assert weights.beyond_share("lsb") == pytest.approx(1e-15 * (1 - 1 / 224))
    assert weights.errors_lsb[4] > 0.5
    assert weights.errors_lsb[9] < 0


def test_lsb_to_ground_lowers_the_lsb_array(tmp_path):
    weights = dacweights.read(with_lines(tmp_path, "Cw9 lsb VSS 4f"), VDD)
    assert weights.errors_lsb[4] < 0
    assert weights.top_to_lsb == 0


def test_bit_line_weighs_vdd_over_vref(tmp_path):
    weights = dacweights.read(with_lines(tmp_path, "Cw9 TOP B9 0.05f"), VDD)
    ideal = dacweights.read(CASE, VDD)
    added = weights.bits[9] - ideal.bits[9]
    assert added == pytest.approx(0.05e-15 * VDD / dacweights.VREF_NOMINAL)
    result, _, logic = dacweights.coupling_figures(weights)
    assert result["top_logic_ff"] == pytest.approx(0.05)
    assert "b9" in logic


def test_falling_driver_net_takes_weight_away(tmp_path):
    weights = dacweights.read(with_lines(tmp_path, "Cw9 TOP xsw3_gndon 0.1f"), VDD)
    ideal = dacweights.read(CASE, VDD)
    assert weights.bits[3] < ideal.bits[3]


@pytest.mark.parametrize("first, second", [("0.1f", "0.3f"), ("0.3f", "0.1f")])
def test_worst_plate_in_both_orders(tmp_path, first, second):
    path = with_lines(tmp_path, f"Cw1 TOP plate7 {first}", f"Cw2 TOP plate2 {second}")
    result, plates, _ = dacweights.coupling_figures(dacweights.read(path, VDD))
    # plate7 has four units on TOP and plate2 none, so only plate7 gives up a share
    expected = 0.3 if second == "0.3f" else 0.3 - 4 * 0.3 / 224
    assert result["top_plate_ff"] == pytest.approx(expected)


@pytest.mark.parametrize("values, expected", [((-2.0, 1.0), -2.0), ((1.0, -2.0), -2.0),
                                              ((0.5, -0.2), 0.5), ((-0.2, 0.5), 0.5)])
def test_worst_keeps_the_sign(values, expected):
    assert dacweights.worst(values) == expected


def test_bpin_coupling_is_a_gain(tmp_path):
    weights = dacweights.read(with_lines(tmp_path, "Cw9 TOP bpin 5f"), VDD)
    assert weights.top_to_bpin == pytest.approx(5e-15)
    assert weights.beyond_share("bpin") == pytest.approx(5e-15 * (1 - 192 / 224))
    assert weights.gain_error == pytest.approx(5e-15 / (192 * UNIT))
    assert np.allclose(weights.errors_lsb, 0, atol=1e-9)


def test_missing_dac_fails(tmp_path):
    path = tmp_path / "other.spice"
    path.write_text(CASE.read_text().replace("ragtempsense_dac", "other_dac"))
    with pytest.raises(ValueError, match="not defined"):
        dacweights.read(path, VDD)


def test_missing_plate_fails(tmp_path):
    path = tmp_path / "dac.spice"
    path.write_text(CASE.read_text().replace("Xcap0 lsb plate0", "Xcap0 lsb VSS"))
    with pytest.raises(ValueError, match="plate0"):
        dacweights.read(path, VDD)


def test_garbled_value_fails(tmp_path):
    with pytest.raises(ValueError, match="unreadable"):
        dacweights.read(with_lines(tmp_path, "Cw9 TOP plate9 two"), VDD)


def test_missing_file_fails(tmp_path):
    with pytest.raises(ValueError, match="no netlist"):
        dacweights.read(tmp_path / "none.spice", VDD)


def test_command_without_netlist_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert dacweights.main(["couplings"]) == 1
    assert "must be set" in capsys.readouterr().out


def test_command_without_a_mode_fails(capsys):
    assert dacweights.main([]) == 2
    assert dacweights.main(["weight"]) == 2


def test_weights_need_the_corner_header(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASE))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert dacweights.main(["weights"]) == 1


def test_command_prints_figures(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASE))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_HEADER", str(HEADER))
    assert dacweights.main(["weights"]) == 0
    out = capsys.readouterr().out
    assert "weight_error_lsb = " in out
    assert "1.7800 fF/um2" in out
    assert dacweights.main(["couplings"]) == 0
    out = capsys.readouterr().out
    assert "top_plate_ff = 0" in out
    assert "TOP to plate9 0.0000 fF over 16 units" in out


def test_corner_mim_reads_the_low_corner():
    ca, dw = dacweights.corner_mim(HEADER)
    assert ca == pytest.approx(1.78e-15)
    assert dw == pytest.approx(0.055)


def test_corner_mim_without_parameters_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param corner_factor=1\n.temp 27\n")
    with pytest.raises(ValueError, match="corner_factor or no capacitor"):
        dacweights.corner_mim(header)


def test_corner_share_against_fixed_wiring(tmp_path):
    # a fixed 4 fF on lsb weighs more against smaller units
    path = with_lines(tmp_path, "Cw9 lsb VSS 4f")
    typical = dacweights.read(path, VDD)
    low = dacweights.read(path, VDD, lambda w, l: dacweights.mim(w, l, 1.78e-15, 0.055))
    assert low.errors_lsb[4] < typical.errors_lsb[4] < 0


def test_included_file_is_read(tmp_path):
    top = tmp_path / "netlist.spice"
    top.write_text(f".include {CASE}\n")
    assert np.allclose(dacweights.read(top, VDD).errors_lsb, 0, atol=1e-9)

"""Tests of the conversion model and its result reader."""

import numpy as np
import pytest

from ragtempsense import backend, model

VREF = 0.6
LSB = VREF / 6144


def test_fit_recovers_constant_ptat_and_t_ln_t():
    print("model: fit of a curve with known coefficients")
    known = np.array([-2.0e-3, 3.5e-5, -4.0e-6])
    for celsius in ((0, 35, 100), tuple(range(0, 101, 5))):
        kelvin = np.array(celsius) + model.KELVIN
        curve = known[0] + known[1] * kelvin + known[2] * kelvin * np.log(kelvin)
        assert model.fit_curve(kelvin, curve) == pytest.approx(known, rel=1e-6)


def test_fit_works_sample_by_sample():
    kelvin = np.array([0, 35, 100]) + model.KELVIN
    first = np.array([1e-4, 0.0, 0.0])
    second = np.array([0.0, -2e-6, 3e-7])
    curves = np.stack([model.evaluate_curve(first, kelvin), model.evaluate_curve(second, kelvin)])
    fitted = model.fit_curve(kelvin, curves)
    assert fitted.shape == (2, 3)
    assert fitted[0] == pytest.approx(first, abs=1e-12)
    assert fitted[1] == pytest.approx(second, rel=1e-6)


def test_fit_needs_three_temperatures_and_numbers():
    with pytest.raises(ValueError, match="three"):
        model.fit_curve(np.array([273.15, 373.15]), np.array([0.7, 0.5]))
    with pytest.raises(ValueError, match="not a number"):
        model.fit_curve(np.array([273.15, 308.15, 373.15]), np.array([0.7, np.nan, 0.5]))


@pytest.mark.parametrize("code", [437, 438, 603, 840, 511, 512, 300, 959])
def test_sar_gives_the_code_of_a_known_ratio(code):
    print(f"model: SAR on a ratio inside code {code}")
    assert model.sar_code((code + 0.5) * LSB, VREF) == code
    assert model.sar_code((code + 0.02) * LSB, VREF) == code
    assert model.sar_code((code + 0.98) * LSB, VREF) == code


def test_sar_at_a_bit_boundary():
    print("model: SAR on both sides of the MSB boundary")
    assert model.sar_code(511.999 * LSB, VREF) == 511
    assert model.sar_code(512.001 * LSB, VREF) == 512
    assert model.sar_code(255.999 * LSB, VREF) == 255
    assert model.sar_code(256.001 * LSB, VREF) == 256


def test_sar_works_on_arrays():
    codes = model.sar_code(np.array([[437.5, 603.5], [840.5, 100.5]]) * LSB, VREF)
    assert codes.tolist() == [[437, 603], [840, 100]]


def test_nominal_code_of_the_typical_core():
    print("model: nominal chip at 0, 50 and 100 C at tt")
    assert model.nominal_code(0.745450, 0.695927) == 437
    codes = model.nominal_code(np.array([0.745450, 0.656238, 0.563679]),
                               np.array([0.695927, 0.597591, 0.495882]))
    assert codes.tolist() == [437, 602, 840]


@pytest.mark.parametrize("shift", [3, -3])
def test_comparator_offset_moves_the_code(shift):
    print(f"model: a comparator offset worth {shift} LSB")
    c_top = 241.0
    v_os = shift * LSB * model.C_IN_UNITS / c_top
    base = 603
    code = model.sar_code((base + 0.5) * LSB, VREF, c_top=c_top, v_os=v_os)
    assert code == base - shift
    assert model.sar_code((base + 0.5) * LSB, VREF, c_top=c_top, v_os=0.0) == base


def test_offset_needs_the_top_capacitance():
    with pytest.raises(ValueError, match="capacitance on TOP"):
        model.sar_code(603.5 * LSB, VREF, v_os=1e-4)


def test_unequal_weights_move_the_code():
    weights = model.NOMINAL_WEIGHTS.copy()
    weights[0] *= 1.01
    assert model.sar_code(512.5 * LSB, VREF, weights) == 511
    assert model.sar_code(512.5 * LSB, VREF) == 512


def test_sar_refuses_bad_inputs():
    with pytest.raises(ValueError, match="not a number"):
        model.sar_code(np.nan, VREF)
    with pytest.raises(ValueError, match="positive"):
        model.sar_code(0.05, 0.0)
    with pytest.raises(ValueError, match="ten bits"):
        model.sar_code(0.05, VREF, weights=np.ones(9))


def test_results_are_read():
    text = "noise\nresult_veb1 = 7.454501e-01\nresult_iptat_ua = 1.02\nother = 3\n"
    values = model.parse_results(text, ["veb1", "iptat_ua"])
    assert values == {"veb1": pytest.approx(0.7454501), "iptat_ua": pytest.approx(1.02)}


@pytest.mark.parametrize("text, message", [
    ("result_veb1 = 0.745\n", "no result for veb2"),
    ("result_veb1 = 0.745\nresult_veb2 = 0.69x\n", "unreadable"),
    ("result_veb1 = 0.745\nresult_veb2 = nan\n", "unreadable"),
    ("result_veb1 = 0.745\nresult_veb2 =\n", "unreadable"),
    ("result_veb1 = 0.745\nresult_veb2 = 0.69\nresult_veb2 = 0.70\n", "twice"),
    ("", "no result for veb1"),
])
def test_garbled_or_missing_results_fail(text, message):
    with pytest.raises(ValueError, match=message):
        model.parse_results(text, ["veb1", "veb2"])


def header(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text("* test header\n.param MC_MM_SWITCH=0\n.option seed=1\n.temp 27\n"
                    ".param vdd=1.8\n")
    return path


def test_failed_simulation_fails(tmp_path):
    print("model: a deck that ngspice refuses")
    simulator = model.Simulator(header(tmp_path), header(tmp_path), tmp_path, 1.8)
    deck = "* broken deck\nR1 a 0 1k\nV1 a 0 dc 1\nXmissing a 0 nosuchcell\n.end\n"
    with pytest.raises(model.SimulationError):
        simulator.run("broken", deck, ["value"])


def test_missing_simulation_result_fails(tmp_path):
    print("model: a deck that runs and prints no result")
    simulator = model.Simulator(header(tmp_path), header(tmp_path), tmp_path, 1.8)
    deck = ("* quiet deck\nV1 a 0 dc 1\nR1 a 0 1k\n.control\nop\nlet result_other = v(a)\n"
            "print result_other\n.endc\n.end\n")
    with pytest.raises(model.SimulationError, match="no result for value"):
        simulator.run("quiet", deck, ["value"])
    assert simulator.run("quiet", deck, ["other"]) == {"other": pytest.approx(1.0)}


def test_header_without_temperature_fails(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text("* no temperature\n.param MC_MM_SWITCH=0\n.option seed=1\n")
    with pytest.raises(ValueError, match=".temp"):
        model.Simulator(path, path, tmp_path, 1.8)


def ideal_parameters(ratio=8):
    """Block parameters of a chip that follows the back end's own curves exactly.

    ratio sets the emitter ratio of the core, so a core of one against seven can be tried.
    """
    celsius = np.arange(0.0, 101.0, 5.0)
    kelvin = celsius + model.KELVIN
    veb2 = backend.veb2(kelvin)
    dveb = backend.dveb(kelvin) * np.log(ratio) / np.log(8)
    zero = np.zeros(len(celsius))
    samples = np.zeros((30, 12))
    return model.Parameters(
        temperature_c=celsius, veb1=veb2 + dveb, veb2=veb2,
        buffer_offset={"fast": zero, "lowpower": zero},
        core_coefficients=samples, process_coefficients=np.zeros((2, 6)),
        comparator_threshold=np.zeros((10, 2)), unit_capacitance=1.0, unit_sigma=0.0,
        top_gain=0.8, preamp_noise={"fast": 0.0, "lowpower": 0.0},
        iptat_ua=np.ones(3))


def test_ideal_chips_read_within_one_lsb():
    print("model: ideal chips through the back end")
    results, refused = model.inaccuracy(ideal_parameters(), chips=20)
    assert refused == 0
    for mode in ("fast", "lowpower"):
        _, _, spread = model.statistics(results[mode])
        assert spread.max() < 0.4


def test_one_against_seven_misses_the_limit():
    print("model: a core of one against seven through the back end")
    results, refused = model.inaccuracy(ideal_parameters(ratio=7), chips=20)
    assert refused == 0
    _, _, spread = model.statistics(results["fast"])
    assert spread.max() > 2.5


def test_spread_of_the_blocks_widens_the_error():
    print("model: comparator offset spread widens the error")
    parameters = ideal_parameters()
    rng = np.random.default_rng(1)
    parameters.comparator_threshold = rng.normal(0.0, 0.3e-3, (10, 2))
    results, _ = model.inaccuracy(parameters, chips=200)
    mean, sigma, spread = model.statistics(results["lowpower"])
    assert spread.max() > 0.5


@pytest.mark.parametrize("currents, good", [([0.9, 1.2], True), ([1.2, 0.9], True),
                                            ([0.49, 1.0], False), ([1.0, 0.49], False),
                                            ([1.0, 2.01], False), ([1e-6], False),
                                            ([1.0, np.nan], False), ([], False)])
def test_bias_window(currents, good):
    assert model.bias_in_window(currents) is good

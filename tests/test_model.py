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


def test_netlist_weights_reach_every_chip():
    print("model: a coupling onto plate9 shifts the drawn chips' weights")
    parameters = ideal_parameters()
    parameters.dac_weights = model.NOMINAL_WEIGHTS.copy()
    parameters.dac_weights[0] += 0.1
    parameters.dac_c_in = model.C_IN_UNITS + 0.2
    chips = model.draw_chips(parameters, 4, np.random.default_rng(1), sources=())
    assert np.allclose(chips.weights[:, 0], 16.1)
    assert np.allclose(chips.weights[:, 1:], model.NOMINAL_WEIGHTS[1:])
    assert np.allclose(chips.c_in, 192.2)


def test_nominal_code_with_a_heavy_msb():
    weights = model.NOMINAL_WEIGHTS.copy()
    weights[0] += 0.1
    dveb = 600.5 * LSB
    assert model.nominal_code(VREF + dveb, VREF) == 600
    assert model.nominal_code(VREF + dveb, VREF, weights=weights) == 597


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
    samples = np.zeros((30, 18))
    return model.Parameters(
        temperature_c=celsius, veb1=veb2 + dveb, veb2=veb2,
        buffer_offset={"fast": zero, "lowpower": zero},
        core_coefficients=samples, process_coefficients=np.zeros((2, 6)),
        comparator_threshold=np.zeros((10, 2)), unit_capacitance=1.0, unit_sigma=0.0,
        top_gain=0.8, preamp_noise={"fast": 0.0, "lowpower": 0.0},
        iptat_ua=np.ones(3), swap_difference=np.zeros((30, 3)))


def test_design_error_of_eight_and_seven_emitters():
    assert model.dveb_design_error(ideal_parameters()) == pytest.approx(0, abs=1e-12)
    seven = model.dveb_design_error(ideal_parameters(ratio=7))
    assert seven == pytest.approx(np.log(7) / np.log(8) - 1)
    assert seven < -0.06


def test_ideal_chips_read_within_one_lsb():
    print("model: ideal chips through the back end")
    results, refused = model.inaccuracy(ideal_parameters(), chips=20)
    assert set(refused) == set(model.READINGS)
    assert not any(refused.values())
    for reading in model.READINGS:
        _, _, spread = model.statistics(results[reading])
        assert spread.max() < 0.4


def test_one_against_seven_misses_the_limit():
    print("model: a core of one against seven through the back end")
    results, refused = model.inaccuracy(ideal_parameters(ratio=7), chips=20)

    # its trim is about 40 mV, beyond what the back end accepts, so every chip is refused
    assert refused == {reading: 20 for reading in model.READINGS}
    assert np.all(np.isnan(results["fast"]))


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


# seeds

def test_seed_offset_comes_from_signoff():
    print("model: SIGNOFF_SEED sets the draw")
    assert model.seed_offset({"SIGNOFF_SEED": ""}) == 0
    assert model.seed_offset({"SIGNOFF_SEED": "110001"}) == 110001
    assert model.seed_offset({"SIGNOFF_SEED": " 7 "}) == 7
    with pytest.raises(ValueError, match="not set"):
        model.seed_offset({})
    with pytest.raises(ValueError, match="not an integer"):
        model.seed_offset({"SIGNOFF_SEED": "11x"})
    with pytest.raises(ValueError, match="negative"):
        model.seed_offset({"SIGNOFF_SEED": "-3"})


def test_draws_share_no_seed():
    print("model: two draws share no sample")
    first, second = model.Seeds(0), model.Seeds(1)
    assert first.core == tuple(range(101, 131))
    assert first.comparator == tuple(range(201, 211))
    assert (first.capacitor, first.chip) == (301, 401)
    assert not set(first.core + first.comparator) & set(second.core + second.comparator)
    assert second.chip != first.chip and second.capacitor != first.capacitor
    large = model.Seeds(110002)
    assert max(large.core + large.comparator) < 2 ** 31 - 1
    assert not set(large.core) & set(model.Seeds(110001).core)
    assert "seed offset 110002" in large.describe()


def test_nominal_header_turns_mismatch_off(tmp_path):
    print("model: a sample's header runs the nominal core without mismatch")
    path = tmp_path / "header.spice"
    path.write_text("* sample\n.param MC_MM_SWITCH=1\n.option seed=110001\n.temp 27\n")
    simulator = model.Simulator(path, path, tmp_path, 1.8)
    nominal = simulator.header("nominal").read_text()
    assert ".param MC_MM_SWITCH=0" in nominal
    sample = simulator.header("sample", temperature_c=100, seed=1234).read_text()
    assert ".param MC_MM_SWITCH=1" in sample and ".option seed=1234" in sample
    assert ".temp 100" in sample


# DEM

def test_core_deck_reads_both_swap_states():
    deck = model.core_deck("/run/header.spice", "/run/cells.spice", 1.8, swap=True)
    lines = deck.splitlines()
    assert "Xcore vdd 0 veb1 veb2 ibuf ibcmp swap ragtempsense_core" in lines
    assert lines.index("alter vswap dc = 1.8") < lines.index("print result_veb1_swap")
    assert lines.index("alter vswap dc = 0") < lines.index("alter vlp dc = 1.8")
    plain = model.core_deck("/run/header.spice", "/run/cells.spice", 1.8)
    assert "alter vswap" not in plain and "Vswap swap_source 0 0" in plain


def test_swap_runs_split_into_even_and_odd_parts():
    print("model: a run at both SWAP states splits into even and odd parts")
    run = {"veb1": np.array([0.7456, 0.6800]), "veb2": np.array([0.6960, 0.6240]),
           "vref_fast": np.array([0.6959, 0.6239]), "vref_lowpower": np.array([0.6958, 0.6238]),
           "veb1_swap": np.array([0.7455, 0.6799]), "veb2_swap": np.array([0.6961, 0.6240])}
    parts = model.derived(run)
    dveb = np.array([0.0496, 0.0560])
    dveb_swap = np.array([0.0494, 0.0559])
    assert parts["dveb_odd"] == pytest.approx((dveb - dveb_swap) / 2, abs=1e-12)
    assert parts["dveb_even"] == pytest.approx((dveb + dveb_swap) / 2, abs=1e-12)
    assert parts["veb2_odd"] == pytest.approx([-0.00005, 0.0], abs=1e-12)
    assert parts["buffer_fast"] == pytest.approx([-1e-4, -1e-4], abs=1e-12)
    del run["veb1_swap"], run["veb2_swap"]
    assert not np.any(model.derived(run)["dveb_odd"])


def test_mirror_swap_is_sigma_at_35c():
    parameters = ideal_parameters()
    swap = np.zeros((30, 3))
    swap[:, 1] = np.resize([50e-6, -50e-6], 30)
    swap[:, 0] = np.resize([500e-6, -500e-6], 30)
    parameters.swap_difference = swap
    assert model.mirror_swap(parameters) == pytest.approx(50e-6 * np.sqrt(30 / 29), rel=1e-9)


def mirror_parameters(size):
    """Ideal chips with a mirror term alone, (kT/q)*epsilon with epsilon of sigma size."""
    parameters = ideal_parameters()
    rng = np.random.default_rng(5)
    epsilon = rng.standard_normal(30) * size
    kelvin = np.array(model.MISMATCH_TEMPERATURES_C) + model.KELVIN
    odd = np.outer(epsilon, model.BOLTZMANN * kelvin / 1.602176634e-19)
    column = model.curve_columns(["dveb_odd"])
    parameters.core_coefficients[:, column] = model.fit_curve(kelvin, odd)
    parameters.swap_difference = odd
    return parameters


def test_chips_of_a_mirror_term_cancel_in_pairs():
    print("model: the two phases of a chip average to its nominal dV_EB")
    parameters = mirror_parameters(0.01)
    chips = model.draw_chips(parameters, 50, np.random.default_rng(2), ("mirror",))
    nominal = parameters.veb1 - parameters.veb2
    assert chips.dveb.shape == (2, 50, 21)
    assert np.abs(chips.dveb[0] - nominal).max() > 100e-6
    assert (chips.dveb[0] + chips.dveb[1]) / 2 == pytest.approx(np.tile(nominal, (50, 1)),
                                                                 abs=1e-12)
    still = model.draw_chips(parameters, 50, np.random.default_rng(2), ("core", "buffer"))
    assert np.abs(still.dveb[0] - nominal).max() < 1e-12


def test_dem_reading_removes_a_large_mirror_term():
    print("model: a 2.5 % mirror term fails single reads and passes DEM pairs")
    results, refused = model.inaccuracy(mirror_parameters(0.025), chips=200,
                                        readings=("fast", "dem", "dem_avg2"))
    assert not any(refused.values())
    single = model.statistics(results["fast"])[2].max()
    pair = model.statistics(results["dem"])[2].max()
    assert single > 1.0
    assert pair < 0.4
    assert model.statistics(results["dem_avg2"])[2].max() < 0.4


def test_budget_names_every_source_once():
    print("model: the budget of ideal chips with one comparator spread")
    parameters = ideal_parameters()
    parameters.comparator_threshold = np.random.default_rng(1).normal(0.0, 0.3e-3, (10, 2))
    rows = model.budget(parameters, chips=100)
    keys = [(row[0], row[1], row[2]) for row in rows]
    assert len(keys) == len(set(keys)) == 8 * 2 * 2
    spread = {key: row[5] for key, row in zip(keys, rows)}
    assert spread[("comparator", 100, "fast")] > 2 * spread[("noise", 100, "fast")]
    assert spread[("mirror", 100, "fast")] < 0.4
    assert spread[("backend", 0, "fast")] < 0.05
    with pytest.raises(ValueError, match="unknown sources"):
        model.draw_chips(parameters, 2, np.random.default_rng(1), ("pnp",))


def test_excess_sigma_is_taken_in_quadrature():
    rows = [("noise", 0, "fast", 0.0, 0.3, 0.9), ("mirror", 0, "fast", 0.0, 0.5, 1.5),
            ("core", 0, "fast", 0.0, 0.2, 0.6), ("backend", 0, "fast", 0.04, 0.0, 0.04)]
    assert model.excess_sigma(rows) == pytest.approx([0.0, 0.4, 0.0, 0.0])


def test_model_without_signoff_seed_fails(monkeypatch, capsys):
    print("model: a run outside signoff stops before any simulation")
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    monkeypatch.setenv("SIGNOFF_HEADER", "/nonexistent/header.spice")
    assert model.main() == 1
    assert "SIGNOFF_SEED is not set" in capsys.readouterr().out

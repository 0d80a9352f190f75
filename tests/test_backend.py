"""Tests of the temperature back end."""

import math

import numpy as np
import pytest

from ragtempsense import backend

# the nominal core at tt and 50 C, typed in from the model's core sweep
SWEEP_DVEB = 0.058647
SWEEP_VEB2 = 0.59759
TRIM_KELVIN = backend.TRIM_TEMPERATURE_C + backend.KELVIN


def celsius_at_ratio(ratio, delta):
    """Temperature at which the forward ratio model gives ratio, by bisection."""
    low, high = -60.0, 130.0
    for _ in range(200):
        middle = (low + high) / 2
        if backend.ratio_code(middle + backend.KELVIN, delta) < ratio:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def session(mean_code, count):
    """count integer codes whose mean is mean_code to the nearest 1/count."""
    low = math.floor(mean_code)
    high_count = round((mean_code - low) * count)
    return [low + 1] * high_count + [low] * (count - high_count)


# single conversions

def test_known_chip_reads_its_temperature():
    print("backend: a chip 5 mV high on V_EB2 that reads 598 at 50 C")
    kelvin = 50.0 + backend.KELVIN
    code = 598
    delta = 6144 * backend.dveb(kelvin) / (code + 0.5) - backend.veb2(kelvin)
    assert 0.004 < delta < 0.006
    assert backend.temperature(code, delta) == pytest.approx(50.0, abs=1e-6)

    # a swapped trim sign reads far away
    assert abs(backend.temperature(code, -delta) - 50.0) > 2


def test_code_is_read_at_its_middle():
    print("backend: a truncated code reads as code + 1/2")
    delta = 0.0021
    for ratio in (437.5, 603.5, 840.5):
        expected = celsius_at_ratio(ratio, delta)
        assert backend.temperature(int(ratio), delta) == pytest.approx(expected, abs=1e-6)

    # reading the bare code is a quarter of a degree off
    bare = celsius_at_ratio(603.0, delta)
    assert abs(backend.temperature(603, delta) - bare) > 0.05


def test_nominal_core_reads_its_temperature():
    print("backend: the nominal core's code at 50 C with no trim")
    code = int(6144 * SWEEP_DVEB / SWEEP_VEB2)
    assert code == 602
    assert backend.temperature(code, 0.0) == pytest.approx(50.0, abs=0.5)
    assert backend.dveb(50.0 + backend.KELVIN) == pytest.approx(SWEEP_DVEB, rel=1e-3)
    assert backend.veb2(50.0 + backend.KELVIN) == pytest.approx(SWEEP_VEB2, abs=50e-6)


def test_dveb_has_a_constant_term():
    print("backend: dV_EB is a constant and a PTAT term")
    kelvin = np.array([273.15, 373.15])
    values = backend.dveb(kelvin)
    slope = (values[1] - values[0]) / 100.0
    constant = values[0] - slope * kelvin[0]
    assert slope == pytest.approx(backend.constants.DVEB_SLOPE, rel=1e-9)
    assert constant == pytest.approx(backend.constants.DVEB_CONSTANT, abs=1e-12)
    assert abs(constant) > 10e-6


def test_inversion_is_exact_on_the_ratio_model():
    print("backend: ratio model codes at 0 to 100 C read back")
    delta = 0.0021
    for celsius in (0.0, 17.5, 35.0, 63.0, 100.0):
        ratio = backend.ratio_code(celsius + backend.KELVIN, delta)
        code = math.floor(ratio)
        reading = backend.temperature(code, delta)
        assert reading == pytest.approx(celsius_at_ratio(code + 0.5, delta), abs=1e-6)
        assert abs(reading - celsius) < 0.2


def test_array_input_gives_an_array_and_scalar_a_float():
    delta = 0.0
    readings = backend.temperature([437, 603, 840], delta)
    assert isinstance(readings, np.ndarray) and readings.shape == (3,)
    assert np.all(np.diff(readings) > 0)
    assert isinstance(backend.temperature(603, delta), float)
    assert backend.temperature(np.int16(603), delta) == pytest.approx(readings[1])


def test_trim_returns_the_known_offset():
    print("backend: trim of a chip 3 mV high on V_EB2")
    offset = 0.003
    ratio = backend.ratio_code(TRIM_KELVIN, offset)

    # sixteen truncated codes whose mean + 1/2 is the ratio to the nearest sixteenth
    codes = session(ratio - 0.5, 16)
    mean = np.mean(codes)
    assert abs(mean + 0.5 - ratio) <= 1 / 32

    delta = backend.trim(codes)
    expected = 6144 * backend.dveb(TRIM_KELVIN) / (mean + 0.5) - backend.veb2(TRIM_KELVIN)
    assert delta == pytest.approx(expected, rel=1e-12)
    assert delta == pytest.approx(offset, abs=30e-6)
    assert backend.temperature(codes[0], delta) == pytest.approx(35.0, abs=0.2)


def test_trim_of_the_nominal_chip_is_near_zero_and_signs_follow():
    nominal = math.floor(backend.ratio_code(TRIM_KELVIN))
    assert abs(backend.trim([nominal] * 16)) < 0.6e-3
    assert backend.trim([nominal + 5] * 16) < backend.trim([nominal] * 16)


def test_averaged_reading_takes_the_mean_code():
    print("backend: the mean of four conversions, in both orders")
    delta = -0.0012
    expected = celsius_at_ratio(601.5, delta)
    for codes in ([600, 601, 601, 602], [602, 601, 601, 600], [599, 603, 600, 602]):
        assert backend.temperature_mean(codes, delta) == pytest.approx(expected, abs=1e-6)
    assert backend.temperature_mean([601], delta) == pytest.approx(expected, abs=1e-6)
    assert isinstance(backend.temperature_mean(np.array([600, 603]), delta), float)


# limits of the trim and the reading

def test_trim_beyond_twenty_millivolts_fails():
    print("backend: a trim beyond 20 mV is refused")
    with pytest.raises(ValueError, match="beyond"):
        backend.trim([300] * 16)
    with pytest.raises(ValueError, match="beyond"):
        backend.trim([960] * 16)
    for delta in (0.0201, -0.0201, 1.0):
        with pytest.raises(ValueError, match="beyond"):
            backend.temperature(603, delta)
    kelvin = TRIM_KELVIN
    for offset in (0.019, -0.019):
        code = math.floor(backend.ratio_code(kelvin, offset))
        assert abs(backend.trim([code] * 16) - offset) < 0.5e-3


def test_reading_outside_the_range_fails():
    print("backend: readings below -55 C or above 125 C are refused")
    cold = math.floor(backend.ratio_code(-56.0 + backend.KELVIN))
    hot = backend.CODE_MAX
    assert backend.CODE_MIN <= cold
    assert celsius_at_ratio(hot + 0.5, 0.02) > 125.0
    with pytest.raises(ValueError, match="outside -55 to 125 C"):
        backend.temperature(cold, 0.0)
    with pytest.raises(ValueError, match="outside -55 to 125 C"):
        backend.temperature(hot, 0.02)
    with pytest.raises(ValueError, match="outside -55 to 125 C"):
        backend.temperature([603, hot], 0.02)
    assert backend.temperature(cold + 2, 0.0) > -55.0


# DEM pairs

def pair_at(ratio, difference):
    """Two codes of a chip whose phases read ratio + difference and ratio - difference."""
    return math.floor(ratio + difference), math.floor(ratio - difference)


def test_pair_reads_the_mean_of_its_codes():
    print("backend: a pair 653 and 647 reads as 650.5")
    delta = 0.0021
    expected = celsius_at_ratio(650.5, delta)
    assert pair_at(650.5, 3.0) == (653, 647)
    assert backend.temperature_pair(653, 647, delta, (0, 1)) == pytest.approx(expected, abs=1e-6)
    assert backend.temperature_pair(647, 653, delta, (1, 0)) == pytest.approx(expected, abs=1e-6)
    assert backend.temperature_pair(647, 653, delta, (0, 1)) == pytest.approx(expected, abs=1e-6)

    # dropping the half LSB, or halving twice, reads elsewhere
    assert abs(celsius_at_ratio(650.0, delta) - expected) > 0.05
    assert abs(backend.temperature_pair(653, 647, -delta, (0, 1)) - expected) > 1.0


def test_pair_of_unequal_codes_at_known_temperatures():
    print("backend: pairs made from the ratio model at 0, 35 and 100 C")
    delta = 0.0015
    for celsius in (0.0, 35.0, 100.0):
        ratio = backend.ratio_code(celsius + backend.KELVIN, delta)
        # a mirror term of 0.5 % splits the phases by about 7 codes
        first, second = pair_at(ratio, 0.005 * ratio)
        assert first - second >= 3
        reading = backend.temperature_pair(first, second, delta, (0, 1))
        assert reading == pytest.approx(celsius_at_ratio((first + second + 1) / 2, delta),
                                        abs=1e-6)
        assert abs(reading - celsius) < 0.15
        single = backend.temperature(first, delta)
        assert abs(single - celsius) > 0.5


def test_pairs_as_arrays():
    delta = 0.0
    readings = backend.temperature_pair([440, 606, 844], [435, 601, 838], delta, (0, 1))
    assert readings.shape == (3,)
    assert readings[1] == pytest.approx(backend.temperature_mean([606, 601], delta), abs=1e-9)
    with pytest.raises(ValueError, match="same shape"):
        backend.temperature_pair([440, 606], [435], delta, (0, 1))


@pytest.mark.parametrize("phases", [(0, 0), (1, 1), (0,), (0, 1, 1), (0, 2), (-1, 1), "01",
                                    (True, False), (0.0, 1.0), None, (0, None), ((0, 1), 1)])
def test_pair_needs_one_code_of_each_phase(phases):
    with pytest.raises(ValueError):
        backend.temperature_pair(603, 600, 0.0, phases)


def test_pair_refuses_bad_codes():
    with pytest.raises(ValueError, match="outside 300 to 960"):
        backend.temperature_pair(603, 299, 0.0, (0, 1))
    with pytest.raises(ValueError, match="integer"):
        backend.temperature_pair(603.5, 600, 0.0, (0, 1))
    with pytest.raises(ValueError):
        backend.temperature_pair("603", 600, 0.0, (0, 1))
    with pytest.raises(ValueError, match="trim"):
        backend.temperature_pair(603, 600, float("nan"), (0, 1))


def test_averaged_pairs_need_as_many_of_each_phase():
    delta = 0.0
    expected = backend.temperature_mean([606, 601, 605, 600], delta)
    reading = backend.temperature_pairs_mean([606, 601, 605, 600], [0, 1, 0, 1], delta)
    assert reading == pytest.approx(expected, abs=1e-9)
    assert backend.temperature_pairs_mean([601, 606, 600, 605], [1, 0, 1, 0],
                                          delta) == pytest.approx(expected, abs=1e-9)
    with pytest.raises(ValueError, match="as many codes of each phase"):
        backend.temperature_pairs_mean([606, 601, 605], [0, 1, 0], delta)
    with pytest.raises(ValueError, match="phases given"):
        backend.temperature_pairs_mean([606, 601, 605, 600], [0, 1], delta)


def test_trim_pairs_returns_both_trims():
    print("backend: one DEM session at 35 C gives the DEM trim and the PHASE 0 trim")
    offset = 0.0025
    ratio = backend.ratio_code(TRIM_KELVIN, offset)
    split = 0.004 * ratio
    phase0 = session(ratio + split - 0.5, 8)
    phase1 = session(ratio - split - 0.5, 8)
    codes = phase0 + phase1
    phases = [0] * 8 + [1] * 8

    delta_dem, delta_0 = backend.trim_pairs(codes, phases)
    mean = (np.mean(phase0) + np.mean(phase1)) / 2
    expected_dem = 6144 * backend.dveb(TRIM_KELVIN) / (mean + 0.5) - backend.veb2(TRIM_KELVIN)
    expected_0 = (6144 * backend.dveb(TRIM_KELVIN) / (np.mean(phase0) + 0.5)
                  - backend.veb2(TRIM_KELVIN))
    assert delta_dem == pytest.approx(expected_dem, rel=1e-12)
    assert delta_0 == pytest.approx(expected_0, rel=1e-12)
    assert delta_dem == pytest.approx(offset, abs=40e-6)
    assert delta_0 < delta_dem - 1e-3

    # interleaved phases, in the other order, give the same trims
    mixed = [code for pair in zip(phase1, phase0) for code in pair]
    mixed_phases = [1, 0] * 8
    assert backend.trim_pairs(mixed, mixed_phases) == pytest.approx((delta_dem, delta_0))

    # the PHASE 0 trim is the plain trim of those codes
    assert delta_0 == pytest.approx(backend.trim(phase0), rel=1e-12)

    # a pair read with the DEM trim returns 35 C
    reading = backend.temperature_pair(phase0[0], phase1[0], delta_dem, (0, 1))
    assert reading == pytest.approx(35.0, abs=0.15)


def test_trim_pairs_weights_the_phases_equally():
    print("backend: nine codes of one phase and eight of the other")
    phase0 = [556] * 9
    phase1 = [540] * 8
    delta_dem, _ = backend.trim_pairs(phase0 + phase1, [0] * 9 + [1] * 8)
    assert delta_dem == pytest.approx(backend.trim([548] * 16), rel=1e-12)


@pytest.mark.parametrize("codes, phases, message", [
    ([603] * 15, [0] * 8 + [1] * 7, "at least 8"),
    ([603] * 16, [0] * 16, "at least 8"),
    ([603] * 16, [0] * 8 + [1] * 7, "15 phases given for 16 codes"),
    ([603] * 16, [0] * 8 + [2] * 8, "0 or 1"),
    ([603] * 16, "0" * 8 + "1" * 8, "0 or 1"),
    ([603] * 16, [0] * 8 + [True] * 8, "0 or 1"),
    ([603] * 16, [0.0] * 8 + [1.0] * 8, "0 or 1"),
    ([603] * 16, None, "phases"),
    ([603] * 15 + [299], [0] * 8 + [1] * 8, "outside 300 to 960"),
    ([603] * 15 + [602.5], [0] * 8 + [1] * 8, "integer"),
    ([], [], "no codes"),
    ([[603] * 8, [600] * 8], [0] * 8 + [1] * 8, "flat"),
])
def test_trim_pairs_refuses_bad_sessions(codes, phases, message):
    with pytest.raises(ValueError, match=message):
        backend.trim_pairs(codes, phases)


# refused input

@pytest.mark.parametrize("codes", [[299], [961], [0], [1023], [437, 299], 1200])
def test_codes_out_of_range_fail(codes):
    with pytest.raises(ValueError, match="outside 300 to 960"):
        backend.trim(codes)
    with pytest.raises(ValueError, match="outside 300 to 960"):
        backend.temperature(codes, 0.0)


@pytest.mark.parametrize("codes", [[437.5], 603.25, [float("nan")], float("inf")])
def test_non_integers_and_nan_fail(codes):
    with pytest.raises(ValueError):
        backend.trim(codes)
    with pytest.raises(ValueError):
        backend.temperature(codes, 0.0)
    with pytest.raises(ValueError):
        backend.temperature_mean(codes, 0.0)


@pytest.mark.parametrize("codes", ["603", ["603"], [603, "x"], [None], [[603], [1, 2, 3]],
                                   b"\x02", True, [True], {"code": 603}])
def test_garbled_input_fails(codes):
    with pytest.raises(ValueError):
        backend.trim(codes)
    with pytest.raises(ValueError):
        backend.temperature(codes, 0.0)
    with pytest.raises(ValueError):
        backend.temperature_mean(codes, 0.0)


@pytest.mark.parametrize("codes", [[], np.array([], dtype=int)])
def test_empty_input_fails(codes):
    with pytest.raises(ValueError, match="no codes"):
        backend.trim(codes)
    with pytest.raises(ValueError, match="no codes"):
        backend.temperature(codes, 0.0)
    with pytest.raises(ValueError, match="no codes"):
        backend.temperature_mean(codes, 0.0)


@pytest.mark.parametrize("delta", [float("nan"), "0.001", None, True])
def test_garbled_trim_fails(delta):
    with pytest.raises(ValueError, match="trim"):
        backend.temperature(603, delta)
    with pytest.raises(ValueError, match="trim"):
        backend.temperature_mean([603], delta)


# constants

def write_sweep(path, dveb_terms, veb2_terms, comment="# nominal core at corner tt"):
    kelvin = np.arange(0, 101, 5) + backend.KELVIN
    veb2 = veb2_terms[0] + veb2_terms[1] * kelvin + veb2_terms[2] * kelvin * np.log(kelvin)
    dveb = dveb_terms[0] + dveb_terms[1] * kelvin
    lines = [comment, "temperature_c,veb1_v,veb2_v,vref_fast_v,vref_lowpower_v"]
    for t, v2, d in zip(kelvin, veb2, dveb):
        lines.append(f"{t - backend.KELVIN:g},{v2 + d:.12f},{v2:.12f},{v2:.12f},{v2:.12f}")
    path.write_text("\n".join(lines) + "\n")


def test_fit_recovers_known_constants(tmp_path):
    print("backend: constants fitted to a sweep with known terms")
    from ragtempsense import fit_backend
    sweep = tmp_path / "core_sweep.csv"
    write_sweep(sweep, (-4.2e-4, 1.828e-4), (1.10, 9.5e-4, -4.36e-4))
    table, comments = fit_backend.read_sweep(sweep)
    constants, residual_dveb, residual_veb2 = fit_backend.fit(table)
    assert constants["DVEB_CONSTANT"] == pytest.approx(-4.2e-4, rel=1e-6)
    assert constants["DVEB_SLOPE"] == pytest.approx(1.828e-4, rel=1e-9)
    assert constants["VEB2_CONSTANT"] == pytest.approx(1.10, rel=1e-6)
    assert constants["VEB2_SLOPE"] == pytest.approx(9.5e-4, rel=1e-6)
    assert constants["VEB2_CURVATURE"] == pytest.approx(-4.36e-4, rel=1e-6)
    assert np.abs(residual_dveb).max() < 1e-9
    assert np.abs(residual_veb2).max() < 1e-9
    assert comments == ["nominal core at corner tt"]


def test_fit_of_a_ptat_sweep_has_no_constant(tmp_path):
    from ragtempsense import fit_backend
    sweep = tmp_path / "core_sweep.csv"
    write_sweep(sweep, (0.0, 1.815e-4), (1.10, 9.5e-4, -4.36e-4))
    constants, _, _ = fit_backend.fit(fit_backend.read_sweep(sweep)[0])
    assert abs(constants["DVEB_CONSTANT"]) < 1e-9
    assert constants["DVEB_SLOPE"] == pytest.approx(1.815e-4, rel=1e-9)


def test_written_constants_name_their_source(tmp_path):
    from ragtempsense import fit_backend
    target = tmp_path / "constants.py"
    constants = {"DVEB_CONSTANT": -4e-4, "DVEB_SLOPE": 1.8e-4, "VEB2_CONSTANT": 1.1,
                 "VEB2_SLOPE": 9.5e-4, "VEB2_CURVATURE": -4.4e-4}
    fit_backend.write(constants, "sweep.csv", ["nominal core at corner tt"], "make it", target)
    text = target.read_text()
    assert text.startswith("# Generated by ragtempsense/fit_backend.py")
    assert "make backend-constants" in text.splitlines()[0]
    assert "sweep.csv" in text and "'make it'" in text
    namespace = {}
    exec(text, namespace)
    assert namespace["DVEB_CONSTANT"] == -4e-4


def test_fit_refuses_a_garbled_sweep(tmp_path):
    from ragtempsense import fit_backend
    sweep = tmp_path / "core_sweep.csv"
    write_sweep(sweep, (-4.2e-4, 1.828e-4), (1.10, 9.5e-4, -4.36e-4))
    lines = sweep.read_text().splitlines()
    broken = tmp_path / "broken.csv"
    broken.write_text("\n".join(lines[:5] + [lines[5].replace("0.", "x.", 1)] + lines[6:]))
    with pytest.raises(ValueError, match="unreadable"):
        fit_backend.read_sweep(broken)
    short = tmp_path / "short.csv"
    short.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(ValueError, match="0 to 100 C"):
        fit_backend.read_sweep(short)
    empty = tmp_path / "empty.csv"
    empty.write_text(lines[0] + "\n" + lines[1] + "\n")
    with pytest.raises(ValueError, match="no sweep"):
        fit_backend.read_sweep(empty)

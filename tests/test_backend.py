"""Tests of the temperature back end."""

import math

import numpy as np
import pytest

from ragtempsense import backend

# the nominal core at tt and 50 C, typed in from the model's core sweep
SWEEP_DVEB = 0.058647
SWEEP_VEB2 = 0.59759


def test_known_chip_reads_its_temperature():
    print("backend: a chip 5 mV high on V_EB2 that reads 598 at 50 C")
    kelvin = 50.0 + backend.KELVIN
    dveb = backend.dveb(kelvin)
    veb2 = backend.veb2(kelvin)
    code = 598
    delta = 6144 * dveb / code - veb2
    assert 0.004 < delta < 0.006
    assert backend.temperature(code, delta) == pytest.approx(50.0, abs=1e-6)

    # a swapped trim sign reads far away
    assert abs(backend.temperature(code, -delta) - 50.0) > 2


def test_nominal_core_reads_its_temperature():
    print("backend: the nominal core's code at 50 C with no trim")
    code = round(6144 * SWEEP_DVEB / SWEEP_VEB2)
    assert code == 603
    assert backend.temperature(code, 0.0) == pytest.approx(50.0, abs=0.5)
    assert backend.dveb(50.0 + backend.KELVIN) == pytest.approx(SWEEP_DVEB, rel=2e-3)
    assert backend.veb2(50.0 + backend.KELVIN) == pytest.approx(SWEEP_VEB2, abs=50e-6)


def test_inversion_is_exact_on_the_ratio_model():
    print("backend: ratio model codes at 0 to 100 C read back")
    delta = 0.0021
    for celsius in (0.0, 17.5, 35.0, 63.0, 100.0):
        kelvin = celsius + backend.KELVIN
        code = backend.ratio_code(kelvin, delta)
        below, above = math.floor(code), math.ceil(code)
        readings = backend.temperature(np.array([below, above]), delta)
        assert readings[0] <= celsius <= readings[1]
        assert readings[1] - readings[0] < 0.4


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
    kelvin = backend.TRIM_TEMPERATURE_C + backend.KELVIN
    ratio = backend.ratio_code(kelvin, offset)

    # sixteen codes whose mean is the ratio to the nearest sixteenth
    low = math.floor(ratio)
    high_count = round((ratio - low) * 16)
    codes = [low + 1] * high_count + [low] * (16 - high_count)
    mean = np.mean(codes)
    assert abs(mean - ratio) <= 1 / 32

    delta = backend.trim(codes)
    expected = 6144 * backend.dveb(kelvin) / mean - backend.veb2(kelvin)
    assert delta == pytest.approx(expected, rel=1e-12)
    assert delta == pytest.approx(offset, abs=60e-6)
    assert backend.temperature(codes[0], delta) == pytest.approx(35.0, abs=0.4)


def test_trim_of_the_nominal_chip_is_near_zero_and_signs_follow():
    kelvin = backend.TRIM_TEMPERATURE_C + backend.KELVIN
    nominal = round(backend.ratio_code(kelvin))
    assert abs(backend.trim([nominal] * 16)) < 0.6e-3
    assert backend.trim([nominal + 5] * 16) < backend.trim([nominal] * 16)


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


@pytest.mark.parametrize("codes", ["603", ["603"], [603, "x"], [None], [[603], [1, 2, 3]],
                                   b"\x02", True, [True], {"code": 603}])
def test_garbled_input_fails(codes):
    with pytest.raises(ValueError):
        backend.trim(codes)
    with pytest.raises(ValueError):
        backend.temperature(codes, 0.0)


@pytest.mark.parametrize("codes", [[], np.array([], dtype=int)])
def test_empty_input_fails(codes):
    with pytest.raises(ValueError, match="no codes"):
        backend.trim(codes)
    with pytest.raises(ValueError, match="no codes"):
        backend.temperature(codes, 0.0)


@pytest.mark.parametrize("delta", [float("nan"), "0.001", None, True])
def test_garbled_trim_fails(delta):
    with pytest.raises(ValueError, match="trim"):
        backend.temperature(603, delta)


def write_sweep(path, dveb_slope, veb2_terms, comment="# nominal core at corner tt"):
    kelvin = np.arange(0, 101, 5) + backend.KELVIN
    veb2 = veb2_terms[0] + veb2_terms[1] * kelvin + veb2_terms[2] * kelvin * np.log(kelvin)
    lines = [comment, "temperature_c,veb1_v,veb2_v,vref_fast_v,vref_lowpower_v"]
    for t, v2 in zip(kelvin, veb2):
        lines.append(f"{t - backend.KELVIN:g},{v2 + dveb_slope * t:.12f},{v2:.12f},{v2:.12f},"
                     f"{v2:.12f}")
    path.write_text("\n".join(lines) + "\n")


def test_fit_recovers_known_constants(tmp_path):
    print("backend: constants fitted to a sweep with known terms")
    from ragtempsense import fit_backend
    sweep = tmp_path / "core_sweep.csv"
    write_sweep(sweep, 1.815e-4, (1.10, 9.5e-4, -4.36e-4))
    table, comments = fit_backend.read_sweep(sweep)
    constants, residual_dveb, residual_veb2 = fit_backend.fit(table)
    assert constants["DVEB_SLOPE"] == pytest.approx(1.815e-4, rel=1e-9)
    assert constants["VEB2_CONSTANT"] == pytest.approx(1.10, rel=1e-6)
    assert constants["VEB2_SLOPE"] == pytest.approx(9.5e-4, rel=1e-6)
    assert constants["VEB2_CURVATURE"] == pytest.approx(-4.36e-4, rel=1e-6)
    assert np.abs(residual_veb2).max() < 1e-9
    assert comments == ["nominal core at corner tt"]


def test_fit_refuses_a_garbled_sweep(tmp_path):
    from ragtempsense import fit_backend
    sweep = tmp_path / "core_sweep.csv"
    write_sweep(sweep, 1.815e-4, (1.10, 9.5e-4, -4.36e-4))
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

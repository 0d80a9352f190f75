"""ragtempsense temperature back end."""

import numbers

import numpy as np

from ragtempsense import backend_constants as constants

FULL_SCALE = 6144
CODE_MIN = 300
CODE_MAX = 960
TRIM_TEMPERATURE_C = 35.0
KELVIN = 273.15
TRIM_LIMIT_V = 0.020
RANGE_C = (-55.0, 125.0)
PAIR_CODES_MIN = 8

# A SAR code truncates, so the ratio that gave code N lies in [N, N + 1).
HALF_LSB = 0.5


def dveb(kelvin):
    """Difference of the two junctions' V_EB, in volts."""
    return constants.DVEB_CONSTANT + constants.DVEB_SLOPE * kelvin


def veb2(kelvin):
    """Emitter-base voltage of the eight-emitter junction, in volts."""
    return (constants.VEB2_CONSTANT + constants.VEB2_SLOPE * kelvin
            + constants.VEB2_CURVATURE * kelvin * np.log(kelvin))


def ratio_code(kelvin, delta=0.0):
    """The ratio 6144*dV_EB/(V_EB2 + delta) at a temperature, not truncated."""
    return FULL_SCALE * dveb(kelvin) / (veb2(kelvin) + delta)


# input checks

def check_codes(codes):
    """Return the codes as a float array, or raise ValueError."""
    if isinstance(codes, (str, bytes)):
        raise ValueError(f"a code must be an integer, not {codes!r}")
    if isinstance(codes, (bool, np.bool_)):
        raise ValueError("a code must be an integer, not a truth value")
    try:
        values = np.asarray(codes)
    except (TypeError, ValueError) as error:
        raise ValueError(f"unreadable codes: {error}") from None
    if values.size == 0:
        raise ValueError("no codes given")
    if values.dtype == object:
        for value in values.ravel():
            if isinstance(value, bool) or not isinstance(value, numbers.Real):
                raise ValueError(f"a code must be an integer, not {value!r}")
        values = values.astype(float)
    elif values.dtype.kind == "b":
        raise ValueError("a code must be an integer, not a truth value")
    elif values.dtype.kind not in "iuf":
        raise ValueError(f"a code must be an integer, not {values.dtype} data")
    values = values.astype(float)
    if not np.all(np.isfinite(values)):
        raise ValueError("a code is not a number")
    if np.any(values != np.round(values)):
        raise ValueError("a code must be an integer")
    outside = values[(values < CODE_MIN) | (values > CODE_MAX)]
    if outside.size:
        raise ValueError(f"code {outside[0]:.0f} is outside {CODE_MIN} to {CODE_MAX}; "
                         "a cleared or broken conversion cannot be read")
    return values


def check_phases(phases, count):
    """Return PHASE values as an int array of length count, or raise ValueError."""
    if isinstance(phases, (str, bytes)):
        raise ValueError(f"a phase must be 0 or 1, not {phases!r}")
    try:
        values = np.asarray(phases)
    except (TypeError, ValueError) as error:
        raise ValueError(f"unreadable phases: {error}") from None
    if values.ndim != 1:
        raise ValueError("phases must be a flat list, one for each code")
    if values.size != count:
        raise ValueError(f"{values.size} phases given for {count} codes")

    # check the given items, because numpy turns a mix of True and 0 into integers
    items = list(phases) if isinstance(phases, (list, tuple)) else list(values)
    for value in items:
        if isinstance(value, (bool, np.bool_)) or not isinstance(value, numbers.Integral):
            raise ValueError(f"a phase must be 0 or 1, not {value!r}")
        if value not in (0, 1):
            raise ValueError(f"a phase must be 0 or 1, not {value!r}")
    return values.astype(int)


def check_delta(delta):
    if isinstance(delta, (str, bytes, bool, np.bool_)) or not isinstance(delta, numbers.Real):
        raise ValueError(f"the trim must be a number in volts, not {delta!r}")
    if not np.isfinite(delta):
        raise ValueError("the trim is not a number")
    check_trim_range(float(delta))
    return float(delta)


def check_trim_range(delta):
    if abs(delta) > TRIM_LIMIT_V:
        raise ValueError(f"a trim of {1e3 * delta:+.2f} mV is beyond +-{1e3 * TRIM_LIMIT_V:.0f} "
                         "mV; the codes are not those of a working chip at 35 C")
    return delta


def check_flat(codes, what):
    values = check_codes(codes)
    if values.ndim != 1:
        raise ValueError(f"{what} must be a flat list of codes")
    return values


# ratio model

def trim_from_ratio(ratio):
    """V_EB2 offset, in volts, at which the ratio model gives this ratio at 35 C."""
    kelvin = TRIM_TEMPERATURE_C + KELVIN
    return check_trim_range(FULL_SCALE * dveb(kelvin) / ratio - veb2(kelvin))


def temperature_from_ratio(ratio, delta):
    """Temperature in C at which the ratio model with trim delta gives this ratio."""
    ratio = np.asarray(ratio, dtype=float)

    # solve FULL_SCALE*dveb(T) = ratio*(veb2(T) + delta) by Newton steps from 35 C
    kelvin = np.full(ratio.shape, TRIM_TEMPERATURE_C + KELVIN)
    for _ in range(8):
        residual = FULL_SCALE * dveb(kelvin) - ratio * (veb2(kelvin) + delta)
        slope = (FULL_SCALE * constants.DVEB_SLOPE
                 - ratio * (constants.VEB2_SLOPE
                            + constants.VEB2_CURVATURE * (np.log(kelvin) + 1.0)))
        kelvin = kelvin - residual / slope
        if np.any(~np.isfinite(kelvin)) or np.any(kelvin <= 0):
            raise ValueError("the trim leaves no temperature for this code")
    residual = FULL_SCALE * dveb(kelvin) - ratio * (veb2(kelvin) + delta)
    if np.any(np.abs(residual) > 1e-9 * FULL_SCALE * np.abs(dveb(kelvin))):
        raise ValueError("the ratio model did not converge for this code and trim")

    celsius = kelvin - KELVIN
    outside = celsius[(celsius < RANGE_C[0]) | (celsius > RANGE_C[1])]
    if outside.size:
        raise ValueError(f"a reading of {outside[0]:.1f} C is outside {RANGE_C[0]:g} to "
                         f"{RANGE_C[1]:g} C; the code or the trim is wrong")
    return celsius


def result(celsius, scalar):
    return float(celsius) if scalar else celsius


# single conversions

def trim(codes_at_35c):
    """V_EB2 offset, in volts, from the codes of one chip at 35 C (16 conversions)."""
    mean = float(np.mean(check_codes(codes_at_35c)))
    return trim_from_ratio(mean + HALF_LSB)


def temperature(code, delta):
    """Temperature in C of one conversion or an array of them, with trim delta."""
    codes = check_codes(code)
    delta = check_delta(delta)
    return result(temperature_from_ratio(codes + HALF_LSB, delta), np.ndim(code) == 0)


def temperature_mean(codes, delta):
    """Temperature in C of the mean of several conversions of one chip."""
    values = check_flat(codes, "an averaged reading")
    delta = check_delta(delta)
    return float(temperature_from_ratio(values.mean() + HALF_LSB, delta))


# DEM pairs

def trim_pairs(codes, phases):
    """Both trims from one 35 C session in DEM mode.

    codes and phases are the CODE and PHASE of each conversion, at least eight of each
    phase. Returns (delta_dem, delta_0): delta_dem serves pair reads, and delta_0, from
    the PHASE 0 codes alone, serves conversions made without DEM.
    """
    values = check_flat(codes, "a trim session")
    phase = check_phases(phases, values.size)
    counts = [int(np.sum(phase == p)) for p in (0, 1)]
    if min(counts) < PAIR_CODES_MIN:
        raise ValueError(f"a DEM trim needs at least {PAIR_CODES_MIN} codes of each phase, "
                         f"got {counts[0]} of phase 0 and {counts[1]} of phase 1")
    means = [values[phase == p].mean() for p in (0, 1)]
    delta_dem = trim_from_ratio((means[0] + means[1]) / 2 + HALF_LSB)
    delta_0 = trim_from_ratio(means[0] + HALF_LSB)
    return delta_dem, delta_0


def temperature_pair(code0, code1, delta, phases):
    """Temperature in C of one DEM pair, read as (c0 + c1 + 1)/2.

    phases gives the PHASE that came with code0 and with code1; it must hold one of
    each. The codes may be arrays of equal shape, one pair an element.
    """
    first = check_codes(code0)
    second = check_codes(code1)
    if first.shape != second.shape:
        raise ValueError("the two codes of a pair must have the same shape")
    phase = check_phases(phases, 2)
    if sorted(phase) != [0, 1]:
        raise ValueError(f"a pair needs one code of each phase, got phases {phase.tolist()}")
    delta = check_delta(delta)
    celsius = temperature_from_ratio((first + second + 1) / 2, delta)
    return result(celsius, np.ndim(code0) == 0)


def temperature_pairs_mean(codes, phases, delta):
    """Temperature in C of the mean of several DEM pairs of one chip."""
    values = check_flat(codes, "an averaged pair reading")
    phase = check_phases(phases, values.size)
    counts = [int(np.sum(phase == p)) for p in (0, 1)]
    if counts[0] != counts[1]:
        raise ValueError(f"an averaged pair reading needs as many codes of each phase, got "
                         f"{counts[0]} of phase 0 and {counts[1]} of phase 1")
    delta = check_delta(delta)
    return float(temperature_from_ratio(values.mean() + HALF_LSB, delta))

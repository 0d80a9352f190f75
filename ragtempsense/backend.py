"""ragtempsense temperature back end."""

import numbers

import numpy as np

from ragtempsense import backend_constants as constants

FULL_SCALE = 6144
CODE_MIN = 300
CODE_MAX = 960
TRIM_TEMPERATURE_C = 35.0
KELVIN = 273.15


def dveb(kelvin):
    """PTAT difference of the two junctions, in volts."""
    return constants.DVEB_SLOPE * kelvin


def veb2(kelvin):
    """Emitter-base voltage of the eight-emitter junction, in volts."""
    return (constants.VEB2_CONSTANT + constants.VEB2_SLOPE * kelvin
            + constants.VEB2_CURVATURE * kelvin * np.log(kelvin))


def ratio_code(kelvin, delta=0.0):
    """The code that the ratio model gives at a temperature, not rounded."""
    return FULL_SCALE * dveb(kelvin) / (veb2(kelvin) + delta)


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


def check_delta(delta):
    if isinstance(delta, (str, bytes, bool, np.bool_)) or not isinstance(delta, numbers.Real):
        raise ValueError(f"the trim must be a number in volts, not {delta!r}")
    if not np.isfinite(delta):
        raise ValueError("the trim is not a number")
    return float(delta)


def trim(codes_at_35c):
    """V_EB2 offset, in volts, that makes the ratio model give the mean 35 C code."""
    mean = float(np.mean(check_codes(codes_at_35c)))
    kelvin = TRIM_TEMPERATURE_C + KELVIN
    return FULL_SCALE * dveb(kelvin) / mean - veb2(kelvin)


def temperature(code, delta):
    """Temperature in C that the ratio model with trim delta gives for a code."""
    codes = check_codes(code)
    delta = check_delta(delta)

    # solve FULL_SCALE*dveb(T) = code*(veb2(T) + delta) by Newton steps from 35 C
    kelvin = np.full(codes.shape, TRIM_TEMPERATURE_C + KELVIN)
    for _ in range(8):
        residual = FULL_SCALE * dveb(kelvin) - codes * (veb2(kelvin) + delta)
        slope = (FULL_SCALE * constants.DVEB_SLOPE
                 - codes * (constants.VEB2_SLOPE
                            + constants.VEB2_CURVATURE * (np.log(kelvin) + 1.0)))
        kelvin = kelvin - residual / slope
        if np.any(~np.isfinite(kelvin)) or np.any(kelvin <= 0):
            raise ValueError("the trim leaves no temperature for this code")
    residual = FULL_SCALE * dveb(kelvin) - codes * (veb2(kelvin) + delta)
    if np.any(np.abs(residual) > 1e-9 * FULL_SCALE * np.abs(dveb(kelvin))):
        raise ValueError("the ratio model did not converge for this code and trim")
    celsius = kelvin - KELVIN
    if np.ndim(code) == 0:
        return float(celsius)
    return celsius

"""Two-point calibration of raw codes into 8-bit output codes."""

import math

FULL_SCALE_LOW = 0.040   # V, input at output code 0
LSB = 1.0e-3             # V per output code
CODES = 256
RAW_CODES = 512


class CalibrationError(ValueError):
    """The calibration conversions cannot define offset and gain."""


def _check_raw(name, raw):
    if isinstance(raw, bool) or not isinstance(raw, int):
        raise CalibrationError(f"{name} must be a whole raw code, got {raw!r}")
    if not 0 <= raw < RAW_CODES:
        raise CalibrationError(f"{name} = {raw} lies outside 0 .. {RAW_CODES - 1}")


def fit(level_low, raw_low, level_high, raw_high):
    """Offset and gain from two conversions of known calibration levels.

    Returns (raw_at_zero_volt, raw_codes_per_volt). Each raw code is taken at
    the middle of its step, and the half step cancels in the difference.
    """
    _check_raw("raw_low", raw_low)
    _check_raw("raw_high", raw_high)
    for name, level in (("level_low", level_low), ("level_high", level_high)):
        if not math.isfinite(level):
            raise CalibrationError(f"{name} is not a finite voltage")
    if level_high <= level_low:
        raise CalibrationError("the high calibration level must lie above the low one")
    if raw_high <= raw_low:
        raise CalibrationError(f"raw codes do not rise with the calibration level ({raw_low} then {raw_high})")
    gain = (raw_high - raw_low) / (level_high - level_low)
    return raw_low + 0.5 - gain * level_low, gain


def volts(raw, calibration):
    """Input voltage estimated from one raw code."""
    _check_raw("raw", raw)
    zero, gain = calibration
    return (raw + 0.5 - zero) / gain


def output_code(raw, calibration):
    """8-bit output code, rounded once from the calibrated voltage."""
    code = math.floor((volts(raw, calibration) - FULL_SCALE_LOW) / LSB + 0.5)
    return min(max(code, 0), CODES - 1)


def ideal_code(level):
    """Output code that an ideal channel gives for an input level."""
    code = math.floor((level - FULL_SCALE_LOW) / LSB + 0.5)
    return min(max(code, 0), CODES - 1)


def code_error(raw, level, calibration):
    """Output code less the ideal code, in LSB."""
    return output_code(raw, calibration) - ideal_code(level)

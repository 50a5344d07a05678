"""Tests of the two-point calibration."""

import pytest

from gisamp.calibration import CalibrationError, code_error, fit, ideal_code, output_code, volts

# Raw span of 0.32 V over 512 codes, offset 0.010 V: an ideal channel
SPAN = 0.32
OFFSET = 0.010


def raw_of(level, span=SPAN, offset=OFFSET):
    return int((level - offset) / span * 512)


def test_ideal_channel_recovers_the_input():
    print("ideal channel, mid-range input")
    calibration = fit(0.070, raw_of(0.070), 0.266, raw_of(0.266))
    assert volts(raw_of(0.168), calibration) == pytest.approx(0.168, abs=0.4e-3)
    assert output_code(raw_of(0.168), calibration) == 128
    assert code_error(raw_of(0.168), 0.168, calibration) == 0


def test_gain_error_of_two_is_removed_and_seen():
    print("gain half the nominal, corrected; uncorrected it misses by far")
    wide = 2 * SPAN
    calibration = fit(0.070, raw_of(0.070, wide), 0.266, raw_of(0.266, wide))
    assert calibration[1] == pytest.approx(0.5 * 512 / SPAN, rel=0.02)
    assert code_error(raw_of(0.168, wide), 0.168, calibration) == 0
    nominal = fit(0.070, raw_of(0.070), 0.266, raw_of(0.266))
    assert abs(code_error(raw_of(0.168, wide), 0.168, nominal)) > 20


def test_swapped_levels_fail():
    print("calibration levels given in the wrong order")
    with pytest.raises(CalibrationError):
        fit(0.266, raw_of(0.266), 0.070, raw_of(0.070))
    with pytest.raises(CalibrationError):
        fit(0.070, raw_of(0.266), 0.266, raw_of(0.070))


def test_sign_of_the_error():
    print("an input 2 LSB high reads about +2, one 2 LSB low about -2")
    calibration = fit(0.070, raw_of(0.070), 0.266, raw_of(0.266))
    assert code_error(raw_of(0.1702), 0.168, calibration) in (2, 3)
    assert code_error(raw_of(0.1662), 0.168, calibration) in (-2, -3)


def test_missing_or_garbled_raw_fails():
    print("missing and garbled raw codes")
    calibration = fit(0.070, raw_of(0.070), 0.266, raw_of(0.266))
    for bad in (None, "12", 12.5, -1, 512, True):
        with pytest.raises(CalibrationError):
            output_code(bad, calibration)
    with pytest.raises(CalibrationError):
        fit(float("nan"), 10, 0.266, 300)


def test_clipping_and_ideal_codes():
    print("codes clip at the ends of the range")
    assert ideal_code(0.040) == 0
    assert ideal_code(0.295) == 255
    assert ideal_code(0.400) == 255
    assert ideal_code(0.0) == 0

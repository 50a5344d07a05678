"""Tests of the INL and SNDR measurements."""

import math

import numpy
import pytest

from gisamp.calibration import FULL_SCALE_LOW, LSB
from gisamp.converter import ConverterError, agreement_lsb, inl, sndr_db, transitions

STEP = LSB / 8


def sweep(bend=lambda level: 0.0):
    """Uniform sweep over the whole range through an ideal 8-bit quantiser, bent by `bend` volts."""
    levels = numpy.arange(FULL_SCALE_LOW - 4 * LSB, FULL_SCALE_LOW + 260 * LSB, STEP)
    seen = levels + numpy.array([bend(level) for level in levels])
    codes = numpy.clip(numpy.floor((seen - FULL_SCALE_LOW) / LSB + 0.5), 0, 255).astype(int)
    return levels, codes


def sine_record(points=4000, cycles=127, amplitude=0.9 * 128, harmonic=0.0, quantise=True):
    phase = 2 * math.pi * cycles * numpy.arange(points) / points
    wave = 128 + amplitude * numpy.sin(phase) + harmonic * numpy.sin(2 * phase)
    return numpy.floor(wave + 0.5) if quantise else wave


def test_ideal_quantiser_has_no_inl():
    print("ideal quantiser: transitions on the ideal levels within the sweep step")
    levels, codes = sweep()
    error, worst = inl(levels, codes)
    assert worst <= 0.5 * STEP / LSB + 1e-9
    assert transitions(levels, codes)[127] == pytest.approx(FULL_SCALE_LOW + 127.5 * LSB, abs=STEP)


def test_known_bow_and_its_sign():
    print("a +0.6 LSB bow at mid-range reads as -0.6 LSB of INL at the middle transition")
    bow = lambda level: 0.6 * LSB * math.sin(math.pi * (level - FULL_SCALE_LOW) / (256 * LSB))
    levels, codes = sweep(bow)
    error, worst = inl(levels, codes)
    # A channel that reads high reaches each code early, so its transitions lie low.
    assert error[127] == pytest.approx(-0.6, abs=0.1)
    assert worst == pytest.approx(0.6, abs=0.1)
    print("twice the bow reads twice as large")
    _, double = inl(*sweep(lambda level: 2 * bow(level)))
    assert double == pytest.approx(1.2, abs=0.1)


def test_worst_of_unequal_peaks_in_both_orders():
    print("a -0.9 LSB peak and a +0.4 LSB peak, in both orders along the range")
    def peaks(first, second):
        def bend(level):
            position = (level - FULL_SCALE_LOW) / LSB
            return LSB * (first * math.exp(-((position - 60) / 10) ** 2) + second * math.exp(-((position - 190) / 10) ** 2))
        return bend
    _, worst = inl(*sweep(peaks(0.9, -0.4)))
    assert worst == pytest.approx(0.9, abs=0.1)
    _, worst = inl(*sweep(peaks(-0.4, 0.9)))
    assert worst == pytest.approx(0.9, abs=0.1)


def test_sweep_that_misses_codes_or_is_garbled_fails():
    print("sweeps that do not cover the range, are uneven or carry garbage fail")
    levels, codes = sweep()
    with pytest.raises(ConverterError):
        inl(levels[40:], codes[40:])
    with pytest.raises(ConverterError):
        inl(levels[::-1], codes[::-1])
    uneven = levels.copy()
    uneven[100] += 0.3 * STEP
    with pytest.raises(ConverterError):
        inl(uneven, codes)
    garbled = levels.copy()
    garbled[5] = float("nan")
    with pytest.raises(ConverterError):
        inl(garbled, codes)
    with pytest.raises(ConverterError):
        inl(levels, codes[:-1])
    with pytest.raises(ConverterError):
        inl([], [])


def test_ideal_quantiser_sndr_at_ninety_percent():
    print("8-bit quantiser, sine at 90% of range: 6.02 * 8 + 1.76 + 20 log 0.9 = 49.0 dB")
    assert sndr_db(sine_record(), 127) == pytest.approx(6.02 * 8 + 1.76 + 20 * math.log10(0.9), abs=0.3)


def test_known_second_harmonic():
    print("unquantised sine with a second harmonic at -40 dBc gives 40 dB")
    record = sine_record(amplitude=100.0, harmonic=1.0, quantise=False)
    assert sndr_db(record, 127) == pytest.approx(40.0, abs=0.01)
    print("the same with the harmonic's sign swapped")
    record = sine_record(amplitude=100.0, harmonic=-1.0, quantise=False)
    assert sndr_db(record, 127) == pytest.approx(40.0, abs=0.01)


def test_half_amplitude_loses_six_db():
    print("half the amplitude over the same quantiser loses 6 dB")
    full = sndr_db(sine_record(amplitude=0.9 * 128), 127)
    half = sndr_db(sine_record(amplitude=0.45 * 128), 127)
    assert full - half == pytest.approx(6.0, abs=0.6)


def test_wrong_bin_or_garbled_record_fails():
    print("a record read at the wrong bin, incoherent or garbled fails or reads far lower")
    record = sine_record()
    assert sndr_db(record, 129) < 0
    with pytest.raises(ConverterError):
        sndr_db(record, 128)
    with pytest.raises(ConverterError):
        sndr_db(record, 2000)
    garbled = record.copy()
    garbled[10] = float("inf")
    with pytest.raises(ConverterError):
        sndr_db(garbled, 127)
    with pytest.raises(ConverterError):
        sndr_db(record[:8], 3)
    with pytest.raises(ConverterError):
        sndr_db(numpy.full(4000, 128.0), 127)


def test_agreement_picks_the_worst_input_in_either_order():
    print("differences of 3 and -1 raw codes at 1.5 raw codes per LSB, in both orders")
    transistors = {"cal_low": 91, "cal_high": 356, "signal": 223}
    assert agreement_lsb({"cal_low": 94, "cal_high": 355, "signal": 223}, transistors, 1.5) == pytest.approx(2.0)
    assert agreement_lsb({"cal_low": 90, "cal_high": 359, "signal": 223}, transistors, 1.5) == pytest.approx(2.0)
    print("model and transistors swapped give the same figure")
    assert agreement_lsb(transistors, {"cal_low": 94, "cal_high": 355, "signal": 223}, 1.5) == pytest.approx(2.0)
    print("a gain read as codes per two LSB halves the figure, which the value catches")
    assert agreement_lsb({"cal_low": 94, "cal_high": 356, "signal": 223}, transistors, 3.0) == pytest.approx(1.0)


def test_agreement_with_missing_inputs_fails():
    print("a conversion missing on one side, or no gain, fails")
    transistors = {"cal_low": 91, "cal_high": 356, "signal": 223}
    with pytest.raises(ConverterError):
        agreement_lsb({"cal_low": 91, "cal_high": 356}, transistors, 1.5)
    with pytest.raises(ConverterError):
        agreement_lsb({}, {}, 1.5)
    with pytest.raises(ConverterError):
        agreement_lsb(transistors, transistors, float("nan"))
    with pytest.raises(ConverterError):
        agreement_lsb(transistors, transistors, 0.0)

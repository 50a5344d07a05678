"""INL and SNDR of the channel from its output codes."""

import math

import numpy

from gisamp.calibration import CODES, FULL_SCALE_LOW, LSB


class ConverterError(ValueError):
    """The record cannot give the figure."""


def transitions(levels, codes):
    """Input level of each code transition 1 .. 255 from a uniform rising sweep.

    A transition is placed half a step before the first level whose code
    reaches it, counting every level below it, so a code that dithers near
    its edge moves the transition by its share of the steps.
    """
    levels = numpy.asarray(levels, dtype=float)
    codes = numpy.asarray(codes)
    if levels.ndim != 1 or levels.size != codes.size or levels.size < 3:
        raise ConverterError("the sweep needs matching levels and codes, at least three of each")
    if not numpy.all(numpy.isfinite(levels)):
        raise ConverterError("a sweep level is not finite")
    steps = numpy.diff(levels)
    step = steps.mean()
    if step <= 0 or numpy.max(numpy.abs(steps - step)) > 0.01 * step:
        raise ConverterError("the sweep levels are not evenly rising")
    if codes.min() < 0 or codes.max() > CODES - 1:
        raise ConverterError("a code lies outside 0 .. 255")
    if codes[0] != 0 or codes[-1] != CODES - 1:
        raise ConverterError(f"the sweep runs from code {codes[0]} to {codes[-1]}, not over every code")
    below = numpy.array([numpy.count_nonzero(codes < code) for code in range(1, CODES)])
    return levels[0] + (below - 0.5) * step


def inl(levels, codes):
    """INL of each transition in LSB against the ideal channel, and the worst magnitude."""
    ideal = FULL_SCALE_LOW + (numpy.arange(1, CODES) - 0.5) * LSB
    error = (transitions(levels, codes) - ideal) / LSB
    return error, float(numpy.max(numpy.abs(error)))


def sndr_db(record, cycles):
    """SNDR in dB of a coherent record holding `cycles` periods of a sine.

    Every bin but DC and the signal's counts as noise and distortion, so the
    record must hold a whole number of periods with no window.
    """
    record = numpy.asarray(record, dtype=float)
    points = record.size
    if record.ndim != 1 or points < 16:
        raise ConverterError("the record needs at least 16 samples")
    if not numpy.all(numpy.isfinite(record)):
        raise ConverterError("a sample of the record is not finite")
    if not 0 < cycles < points / 2 or cycles != int(cycles) or math.gcd(int(cycles), points) != 1:
        raise ConverterError(f"{cycles} periods in {points} samples is not a coherent record")
    spectrum = numpy.abs(numpy.fft.rfft(record - record.mean())) ** 2
    signal = spectrum[int(cycles)]
    rest = spectrum[1:].sum() - signal
    if signal <= 0:
        raise ConverterError("the record holds no signal at its sine's bin")
    if rest <= 0:
        raise ConverterError("the record holds no noise or distortion, so its SNDR is unbounded")
    return 10.0 * math.log10(signal / rest)


def agreement_lsb(model, transistors, raw_per_lsb):
    """Largest difference of raw codes between model and transistors, in output LSB."""
    if set(model) != set(transistors) or not model:
        raise ConverterError(f"the model converted {sorted(model)} and the transistors {sorted(transistors)}")
    if not math.isfinite(raw_per_lsb) or raw_per_lsb <= 0:
        raise ConverterError(f"{raw_per_lsb} raw codes per LSB is not a gain")
    return max(abs(model[name] - transistors[name]) for name in model) / raw_per_lsb

"""Tests of the endpoint-fit nonlinearity."""

import os

import pytest

from gisamp.linearity import FitError, endpoint_nonlinearity, read_levels

CASES = os.path.join(os.path.dirname(__file__), "cases")


def bowed(gain, bow, offset=0.6):
    """Staircase with a parabolic bow of the given height at mid range (output volts)."""
    levels = [0.040 + 0.032 * step for step in range(9)]
    middle, half = 0.168, 0.128
    return [(level, offset + gain * level + bow * (1 - ((level - middle) / half) ** 2)) for level in levels]


def test_straight_line_is_zero():
    print("straight staircase")
    nonlinearity, gain = endpoint_nonlinearity(bowed(0.5, 0.0))
    assert nonlinearity == pytest.approx(0.0, abs=1e-12)
    assert gain == pytest.approx(0.5)


def test_bow_is_referred_to_the_input():
    print("0.5 mV bow at the output, gain 0.5, reads 1 mV at the input")
    nonlinearity, _ = endpoint_nonlinearity(bowed(0.5, 0.5e-3))
    assert nonlinearity == pytest.approx(1.0e-3, rel=1e-6)
    nonlinearity, _ = endpoint_nonlinearity(bowed(1.0, 0.5e-3))
    assert nonlinearity == pytest.approx(0.5e-3, rel=1e-6)


def test_order_of_rows_does_not_matter():
    print("rows given in either order")
    rows = bowed(0.5, 0.3e-3)
    assert endpoint_nonlinearity(rows) == endpoint_nonlinearity(list(reversed(rows)))


def test_falling_output_fails():
    print("inverted staircase")
    with pytest.raises(FitError, match="swapped"):
        endpoint_nonlinearity([(level, -output) for level, output in bowed(0.5, 0.0)])


def test_short_or_garbled_input_fails():
    print("too few levels, missing and garbled files")
    with pytest.raises(FitError):
        endpoint_nonlinearity(bowed(0.5, 0.0)[:2])
    with pytest.raises(FileNotFoundError):
        read_levels(os.path.join(CASES, "no_such_file.txt"))
    with pytest.raises(FitError, match="expected 2 numbers"):
        read_levels(os.path.join(CASES, "steps_garbled.txt"))

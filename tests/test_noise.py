"""Tests of the noise estimate."""

import math

import pytest

from gisamp.noise import NoiseError, dac_variance, input_noise, sampler_variance


def test_equal_capacitors_give_twice_root_kt_over_c():
    print("CM = CS = 150 fF at 85 C")
    kelvin = 358.15
    variance, ratio = sampler_variance(kelvin, 150e-15, 150e-15)
    assert ratio == pytest.approx(0.5)
    assert math.sqrt(variance) / ratio == pytest.approx(2 * math.sqrt(1.380649e-23 * kelvin / 150e-15), rel=1e-9)
    assert math.sqrt(variance) / ratio == pytest.approx(0.363e-3, rel=0.01)


def test_four_times_the_capacitance_halves_the_noise():
    print("600 fF against 150 fF")
    small, _ = sampler_variance(300.0, 150e-15, 150e-15)
    large, _ = sampler_variance(300.0, 600e-15, 600e-15)
    assert math.sqrt(small / large) == pytest.approx(2.0, rel=1e-9)
    assert dac_variance(300.0, 100e-15) / dac_variance(300.0, 400e-15) == pytest.approx(4.0)


def test_parts_add_in_power():
    print("sampler, DAC and buffers add as variances")
    total, parts = input_noise(358.15, 150e-15, 150e-15, 400e-15, 0.1e-3)
    assert parts["buffers"] == pytest.approx(0.2e-3)
    assert total == pytest.approx(math.sqrt(sum(value ** 2 for value in parts.values())))
    assert total == pytest.approx(0.48e-3, rel=0.05)


def test_unequal_capacitors_in_both_orders():
    print("a larger master lowers the input-referred noise, a larger slave raises it")
    base, _ = input_noise(300.0, 150e-15, 150e-15, 400e-15, 0.1e-3)
    larger_master, _ = input_noise(300.0, 300e-15, 150e-15, 400e-15, 0.1e-3)
    larger_slave, _ = input_noise(300.0, 150e-15, 300e-15, 400e-15, 0.1e-3)
    assert larger_master < base < larger_slave


def test_missing_or_garbled_inputs_fail():
    print("missing and garbled inputs")
    for bad in (None, "300", float("nan"), -1.0, 0.0):
        with pytest.raises(NoiseError):
            input_noise(bad, 150e-15, 150e-15, 400e-15, 0.1e-3)
        with pytest.raises(NoiseError):
            input_noise(300.0, 150e-15, 150e-15, 400e-15, bad)

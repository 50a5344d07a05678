"""Tests of the sampling-function and bandwidth measurement."""

import math
import os

import numpy as np
import pytest

from gisamp.sampling import (MeasurementError, bandwidth, delay, overshoot, read_settled, read_steps, sampling_function,
                             summarise)

CASES = os.path.join(os.path.dirname(__file__), "cases")


def one_pole(tau, level=0.168, step=0.004, start=-600e-12, stop=100e-12, spacing=2e-12):
    """Held value against step time for a switch with one time constant tau."""
    times = np.arange(start, stop + spacing / 2, spacing)
    held = level + step * np.where(times < 0, 1 - np.exp(np.minimum(times, 0) / tau), 0.0)
    return list(zip(times, held))


def settled(level=0.168, step=0.004):
    """Held values for a step long before and long after the strobe."""
    return level + step, level


def with_tail(level=0.168, step=0.004, start=-400e-12, stop=100e-12, spacing=2e-12):
    """A fast switch whose response keeps a slow tail of a tenth of the step."""
    times = np.arange(start, stop + spacing / 2, spacing)
    before = np.minimum(times, 0)
    response = 0.9 * (1 - np.exp(before / 30e-12)) + 0.1 * (1 - np.exp(before / 300e-12))
    held = level + step * np.where(times < 0, response, 0.0)
    return list(zip(times, held))


def test_one_pole_bandwidth():
    print("one pole, tau 50 ps")
    centres, density, step = sampling_function(one_pole(50e-12), settled())
    assert step == pytest.approx(0.004, rel=1e-3)
    assert bandwidth(centres, density) == pytest.approx(1 / (2 * math.pi * 50e-12), rel=0.02)


def test_factor_of_two_is_seen():
    print("one pole, tau 100 ps against 50 ps")
    slow = bandwidth(*sampling_function(one_pole(100e-12), settled())[:2])
    fast = bandwidth(*sampling_function(one_pole(50e-12), settled())[:2])
    assert slow == pytest.approx(1.59e9, rel=0.02)
    assert fast / slow == pytest.approx(2.0, rel=0.02)


def test_delay_is_the_centroid():
    print("centroid of a one-pole sampling function")
    centres, density, _ = sampling_function(one_pole(50e-12), settled())
    assert delay(centres, density) == pytest.approx(-50e-12, abs=1.5e-12)


def test_swapped_sign_fails():
    print("held value rising with later steps")
    rows = [(time, 0.336 - held) for time, held in one_pole(50e-12)]
    with pytest.raises(MeasurementError, match="swapped"):
        sampling_function(rows, settled())


def test_narrow_window_fails():
    print("sweep that cuts the sampling function")
    with pytest.raises(MeasurementError, match="widen"):
        sampling_function(one_pole(50e-12, start=-80e-12), settled())


def test_overshoot():
    print("response with a bump of 15% of the step near its top")
    rows = one_pole(50e-12)
    bumped = [(time, held + (0.0006 if -150e-12 <= time < -100e-12 else 0.0)) for time, held in rows]
    assert overshoot(rows) == pytest.approx(0.0, abs=1e-9)
    assert overshoot(bumped) == pytest.approx(0.1, rel=0.05)


def test_worst_level_in_both_orders():
    print("worst bandwidth and delay spread over two levels, either order")
    for first, second in ((50e-12, 100e-12), (100e-12, 50e-12)):
        levels = {0.045: one_pole(first, level=0.045), 0.29: one_pole(second, level=0.29)}
        _, worst = summarise(levels, {0.045: settled(0.045), 0.29: settled(0.29)})
        assert worst["bandwidth_ghz"] == pytest.approx(1.59, rel=0.02)
        assert worst["delay_spread_ps"] == pytest.approx(50.0, abs=3.0)


def test_missing_file_fails():
    print("missing step file")
    with pytest.raises(FileNotFoundError):
        read_steps(os.path.join(CASES, "no_such_file.txt"))


def test_garbled_file_fails():
    print("garbled step files")
    with pytest.raises(MeasurementError, match="not a number"):
        read_steps(os.path.join(CASES, "steps_garbled.txt"))
    with pytest.raises(MeasurementError, match="expected 3 numbers"):
        read_steps(os.path.join(CASES, "steps_two_columns.txt"))


def test_uneven_grid_fails():
    print("step times off the uniform grid")
    rows = one_pole(50e-12)
    rows[10] = (rows[10][0] + 0.5e-12, rows[10][1])
    with pytest.raises(MeasurementError, match="uniform"):
        sampling_function(rows, settled())


def test_cut_tail_fails():
    print("slow tail cut by a window that starts 400 ps ahead")
    rows = with_tail()
    with pytest.raises(MeasurementError, match="beyond the window"):
        sampling_function(rows, settled())


def test_whole_tail_passes():
    print("the same response in a window from 2 ns ahead to 0.6 ns after")
    centres, density, step = sampling_function(with_tail(start=-2000e-12, stop=600e-12, spacing=5e-12), settled())
    assert step == pytest.approx(0.004, rel=2e-3)


def test_swapped_settled_values_fail():
    print("settled values in the wrong order")
    with pytest.raises(MeasurementError, match="swapped"):
        sampling_function(one_pole(50e-12), settled()[::-1])


def test_missing_settled_level_fails():
    print("settled values for another level only")
    with pytest.raises(MeasurementError, match="no settled"):
        summarise({0.045: one_pole(50e-12, level=0.045)}, {0.29: settled(0.29)})


def test_garbled_settled_file_fails():
    print("garbled settled file")
    with pytest.raises(MeasurementError, match="not a number"):
        read_settled(os.path.join(CASES, "settled_garbled.txt"))

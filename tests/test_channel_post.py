"""Tests of the channel testbench's post-processing."""

import importlib.util
import os

import pytest

from gisamp.calibration import CalibrationError

HERE = os.path.dirname(__file__)
CASES = os.path.join(HERE, "cases")
spec = importlib.util.spec_from_file_location("channel_post", os.path.join(HERE, "..", "benches", "channel_post.py"))
channel_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(channel_post)


def test_known_run():
    print("raw codes 130 and 443 at 70 and 266 mV, signal 287")
    error, details = channel_post.evaluate(os.path.join(CASES, "channel_run.log"))
    # 313 raw codes over 196 mV: 287 lies 157 codes above 130, so 168.3 mV, code 128
    assert details["code"] == 128
    assert error == 0
    assert details["input_error"] == pytest.approx(0.313e-3, abs=0.002e-3)


def test_missing_garbled_and_swapped_logs_fail():
    print("missing name, garbled number, swapped calibration and missing file")
    for name in ("channel_run_missing.log", "channel_run_garbled.log", "channel_run_swapped.log"):
        with pytest.raises(CalibrationError):
            channel_post.evaluate(os.path.join(CASES, name))
    with pytest.raises(FileNotFoundError):
        channel_post.evaluate(os.path.join(CASES, "no_such_run.log"))

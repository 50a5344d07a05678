#!/usr/bin/env python3
"""Code error of the channel run after two-point calibration."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from gisamp.calibration import CalibrationError, code_error, fit, output_code, volts  # noqa: E402
from gisamp.records import read_log  # noqa: E402

NAMES = ("vcal_low_v", "vcal_high_v", "vin_sampled_v", "raw_cal_low", "raw_cal_high", "raw_signal", "read_failures")


def whole(value, name):
    if value != int(value):
        raise CalibrationError(f"{name} = {value} is not a whole code")
    return int(value)


def evaluate(path):
    """Calibrate on the two VCAL conversions and return the signal's code error and details."""
    figures = read_log(path, NAMES, CalibrationError)
    if figures["read_failures"] != 0:
        raise CalibrationError("a conversion did not finish in the run")
    calibration = fit(figures["vcal_low_v"], whole(figures["raw_cal_low"], "raw_cal_low"),
                      figures["vcal_high_v"], whole(figures["raw_cal_high"], "raw_cal_high"))
    raw = whole(figures["raw_signal"], "raw_signal")
    return code_error(raw, figures["vin_sampled_v"], calibration), {
        "raw": raw, "code": output_code(raw, calibration), "calibration": calibration,
        "input_error": volts(raw, calibration) - figures["vin_sampled_v"]}


def main():
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.log")
    try:
        if not os.path.exists(path):
            raise CalibrationError(f"{path} is missing")
        error, details = evaluate(path)
    except CalibrationError as problem:
        print(f"channel_post: {problem}", file=sys.stderr)
        return 1

    # Print the calibration, then the judged figure
    zero, gain = details["calibration"]
    print(f"* signal: raw {details['raw']}, output code {details['code']}")
    print(f"* calibration: {gain * 1e-3:.4f} raw codes per mV, raw {zero:.2f} at 0 V")
    print(f"code_error_lsb = {abs(error)}")
    print(f"input_error_mv = {details['input_error'] * 1e3:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Code error of the channel run after two-point calibration."""

import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from gisamp.calibration import CalibrationError, code_error, fit, output_code  # noqa: E402

NAMES = ("vcal_low_v", "vcal_high_v", "vin_sampled_v", "raw_cal_low", "raw_cal_high", "raw_signal", "read_failures")


def read_figures(path):
    """Last value printed under each name in the run log."""
    texts = {}
    with open(path, errors="replace") as handle:
        for line in handle:
            match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
            if match and match[1] in NAMES:
                texts[match[1]] = match[2]
    missing = [name for name in NAMES if name not in texts]
    if missing:
        raise CalibrationError(f"{path} lacks {', '.join(missing)}")
    values = {}
    for name, text in texts.items():
        try:
            values[name] = float(text)
        except ValueError:
            raise CalibrationError(f"{name} = {text!r} is not a number") from None
    return values


def whole(value, name):
    if value != int(value):
        raise CalibrationError(f"{name} = {value} is not a whole code")
    return int(value)


def evaluate(path):
    """Calibrate on the two VCAL conversions and return the signal's code error and details."""
    figures = read_figures(path)
    if figures["read_failures"] != 0:
        raise CalibrationError("a conversion did not finish in the run")
    calibration = fit(figures["vcal_low_v"], whole(figures["raw_cal_low"], "raw_cal_low"),
                      figures["vcal_high_v"], whole(figures["raw_cal_high"], "raw_cal_high"))
    raw = whole(figures["raw_signal"], "raw_signal")
    return code_error(raw, figures["vin_sampled_v"], calibration), {
        "raw": raw, "code": output_code(raw, calibration), "calibration": calibration}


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
    return 0


if __name__ == "__main__":
    sys.exit(main())

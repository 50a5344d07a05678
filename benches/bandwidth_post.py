#!/usr/bin/env python3
"""Bandwidth figures from the swept step response."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from gisamp.sampling import MeasurementError, read_settled, read_steps, summarise  # noqa: E402


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    steps = os.path.join(folder, "bandwidth_steps.txt")
    settled = os.path.join(folder, "bandwidth_settled.txt")
    for path in (steps, settled):
        if not os.path.exists(path):
            print(f"bandwidth_post: {path} is missing", file=sys.stderr)
            return 1
    try:
        per_level, worst = summarise(read_steps(steps), read_settled(settled))
    except MeasurementError as error:
        print(f"bandwidth_post: {error}", file=sys.stderr)
        return 1

    # Print each level, then the judged figures
    for level, entry in per_level.items():
        print(f"* level {level:.3f} V: {entry['bandwidth_hz'] / 1e9:.2f} GHz, "
              f"delay {entry['delay_s'] * 1e12:.1f} ps, overshoot {100 * entry['overshoot']:.2f}%")
    for name, value in worst.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

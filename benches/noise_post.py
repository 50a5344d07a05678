#!/usr/bin/env python3
"""Input-referred noise estimate from kT/C and the .noise run."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from gisamp.noise import NoiseError, input_noise  # noqa: E402
from gisamp.records import read_log  # noqa: E402

NAMES = ("buffer_noise_uv", "master_ff", "slave_ff", "dac_ff")


def main():
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.log")
    try:
        if not os.path.exists(path):
            raise NoiseError(f"{path} is missing")
        if "SIGNOFF_TEMP" not in os.environ:
            raise NoiseError("SIGNOFF_TEMP is not set, so the corner's temperature is unknown")
        kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15
        figures = read_log(path, NAMES, NoiseError)
        total, parts = input_noise(kelvin, figures["master_ff"] * 1e-15, figures["slave_ff"] * 1e-15,
                                   figures["dac_ff"] * 1e-15, figures["buffer_noise_uv"] * 1e-6)
    except (NoiseError, ValueError) as error:
        print(f"noise_post: {error}", file=sys.stderr)
        return 1

    # Print the parts, then the estimate in LSB of 1 mV
    for name, value in parts.items():
        print(f"* {name}: {value * 1e3:.3f} mV rms at the input (estimate)")
    print(f"input_noise_lsb = {total / 1e-3:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

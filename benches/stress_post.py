#!/usr/bin/env python3
"""Largest voltage across the terminals of any MOS device in the channel run."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from gisamp.stress import THICK_OXIDE, THIN_OXIDE, StressError, flatten, largest_pair, read_netlist, read_raw  # noqa: E402


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        raw = os.path.join(folder, "stress.raw")
        if not os.path.exists(raw):
            raise StressError(f"{raw} is missing")
        subcircuits, top = read_netlist(os.path.join(folder, "run.sp"))
        names, data = read_raw(raw)
        print(f"* {data.shape[0]} time points, {len(names)} vectors")
        figures = {}
        for label, kinds in (("terminal_pair_v", THIN_OXIDE), ("thick_terminal_pair_v", THICK_OXIDE)):
            devices = flatten(subcircuits, top, kinds)
            value, device, pair = largest_pair(devices, names, data)
            print(f"* {len(devices)} devices of {', '.join(kinds)}: worst {device}, pair {pair}")
            figures[label] = value
    except StressError as error:
        print(f"stress_post: {error}", file=sys.stderr)
        return 1

    # Print the judged figure last
    print(f"thick_terminal_pair_v = {figures['thick_terminal_pair_v']:.4g}")
    print(f"terminal_pair_v = {figures['terminal_pair_v']:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

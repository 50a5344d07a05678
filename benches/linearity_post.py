#!/usr/bin/env python3
"""Endpoint-fit nonlinearity of the sampling head, referred to the input."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from gisamp.linearity import FitError, endpoint_nonlinearity, read_levels  # noqa: E402


def main():
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "linearity_levels.txt")
    try:
        if not os.path.exists(path):
            raise FitError(f"{path} is missing")
        rows = read_levels(path)
        nonlinearity, gain = endpoint_nonlinearity(rows)
    except FitError as error:
        print(f"linearity_post: {error}", file=sys.stderr)
        return 1
    print(f"* {len(rows)} levels, head gain {gain:.4f}")
    print(f"nonlinearity_mv = {nonlinearity * 1e3:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

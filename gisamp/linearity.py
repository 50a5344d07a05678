"""Endpoint-fit nonlinearity of a staircase through the sampling head."""

import math


class FitError(ValueError):
    """The staircase cannot give an endpoint fit."""


def read_levels(path):
    """Read `input_v output_v` rows of a staircase."""
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words or words[0].startswith("#"):
                continue
            if len(words) != 2:
                raise FitError(f"{path}:{number}: expected two numbers, got {line.strip()!r}")
            try:
                level, output = float(words[0]), float(words[1])
            except ValueError:
                raise FitError(f"{path}:{number}: not a number in {line.strip()!r}") from None
            if not (math.isfinite(level) and math.isfinite(output)):
                raise FitError(f"{path}:{number}: value is not finite")
            rows.append((level, output))
    return rows


def endpoint_nonlinearity(rows):
    """Largest distance from the line through the end points, referred to the input (V).

    Returns (nonlinearity, gain), where gain is the slope of the end-point line.
    """
    if len(rows) < 3:
        raise FitError(f"{len(rows)} levels; an endpoint fit needs at least 3")
    rows = sorted(rows)
    (first_in, first_out), (last_in, last_out) = rows[0], rows[-1]
    if last_in == first_in:
        raise FitError("the staircase has no span")
    gain = (last_out - first_out) / (last_in - first_in)
    if gain <= 0:
        raise FitError(f"output falls as the input rises (gain {gain:.3g}); sign swapped")
    worst = max(abs(output - (first_out + gain * (level - first_in))) for level, output in rows)
    return worst / gain, gain

"""Endpoint-fit nonlinearity of a staircase through the sampling head."""

from .records import read_table


class FitError(ValueError):
    """The staircase cannot give an endpoint fit."""


def read_levels(path):
    """Read `input_v output_v` rows of a staircase."""
    return read_table(path, 2, FitError)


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

"""Sampling function and bandwidth from a swept step response."""

import math

import numpy as np

from .records import read_table


class MeasurementError(ValueError):
    """The data cannot give the figure that was asked for."""


def read_steps(path):
    """Read `level step_time held` rows, grouped by level."""
    levels = {}
    for level, time, held in read_table(path, 3, MeasurementError):
        levels.setdefault(level, []).append((time, held))
    if not levels:
        raise MeasurementError(f"{path}: no step rows")
    return {level: sorted(rows) for level, rows in levels.items()}


def read_settled(path):
    """Read `level early_held late_held` rows: the held value for a step long before and long after the strobe."""
    settled = {}
    for level, early, late in read_table(path, 3, MeasurementError):
        if level in settled:
            raise MeasurementError(f"{path}: level {level} appears twice")
        settled[level] = (early, late)
    if not settled:
        raise MeasurementError(f"{path}: no settled rows")
    return settled


def sampling_function(rows, settled, edge_share=0.02, missing_share=0.01):
    """Return step times, the sampling function h and the step height.

    rows are (step_time, held) pairs on a uniform grid. A step that comes
    before the sampling instant is held in full, so held falls from
    level + step to level as the step time grows; h = -d(held)/d(step_time),
    normalised to unit area. settled is the pair (early, late) of held values
    for a step long before and long after the strobe, against which the
    window's end values show how much of the sampling function lies outside.
    """
    if len(rows) < 8:
        raise MeasurementError(f"only {len(rows)} step times; the sweep needs at least 8")
    times = np.array([row[0] for row in rows])
    held = np.array([row[1] for row in rows])
    spacing = np.diff(times)
    if np.any(spacing <= 0):
        raise MeasurementError("step times repeat")
    # Allow 1% of the spacing, because ngspice prints step times to five digits
    if np.ptp(spacing) > 1e-2 * spacing.mean():
        raise MeasurementError("step times are not on a uniform grid")
    step = held[0] - held[-1]
    if step <= 0:
        raise MeasurementError(f"held value does not fall with later steps (step {step:.3g} V); edge or sign swapped")

    # Check that the window holds the whole sampling function
    edge = max(1, len(rows) // 10)
    outside = abs(held[edge] - held[0]) + abs(held[-1] - held[-1 - edge])
    if outside > edge_share * step:
        raise MeasurementError(f"{100 * outside / step:.1f}% of the step lies in the outer tenths of the window; widen the sweep")

    # Check that no slow tail lies beyond the window
    # A tail that decays slowly changes the held value little within the outer tenths,
    # so compare the window's end values with the fully settled ones.
    early, late = settled
    if not (math.isfinite(early) and math.isfinite(late)):
        raise MeasurementError("settled held values are not finite")
    full = early - late
    if full <= 0:
        raise MeasurementError(f"settled held values do not fall from early to late step ({full:.3g} V); edge or sign swapped")
    missing = abs(early - held[0]) + abs(held[-1] - late)
    if missing > missing_share * full:
        raise MeasurementError(f"{100 * missing / full:.1f}% of the settled step lies beyond the window; widen the sweep")

    density = -np.diff(held) / spacing
    centres = times[:-1] + spacing / 2
    return centres, density / step, step


def response(centres, density, frequencies):
    """Fourier transform of the sampling function at the given frequencies."""
    spacing = centres[1] - centres[0]
    phase = np.exp(-2j * np.pi * np.outer(frequencies, centres))
    return phase @ density * spacing


def bandwidth(centres, density, top=200e9, resolution=10e6):
    """3-dB frequency of |H(f)| / |H(0)|, found on a fine grid and refined."""
    dc = abs(response(centres, density, [0.0])[0])
    if dc <= 0:
        raise MeasurementError("sampling function has no area")
    coarse = np.arange(0.0, top, 1e9)
    gains = np.abs(response(centres, density, coarse)) / dc
    below = np.nonzero(gains < 1 / math.sqrt(2))[0]
    if len(below) == 0:
        raise MeasurementError(f"no 3-dB point below {top / 1e9:.0f} GHz; the step grid is too coarse")
    first = below[0]
    fine = np.arange(coarse[first - 1], coarse[first] + resolution, resolution)
    gains = np.abs(response(centres, density, fine)) / dc
    index = np.nonzero(gains < 1 / math.sqrt(2))[0][0]
    low, high = fine[index - 1], fine[index]
    gain_low, gain_high = gains[index - 1], gains[index]
    return low + (gain_low - 1 / math.sqrt(2)) / (gain_low - gain_high) * (high - low)


def delay(centres, density):
    """Centroid of the sampling function, relative to the strobe reference."""
    return float(np.sum(centres * density) / np.sum(density))


def overshoot(rows):
    """Largest excursion of the held value beyond its settled ends, as a share of the step."""
    held = np.array([row[1] for row in sorted(rows)])
    step = held[0] - held[-1]
    if step <= 0:
        raise MeasurementError("held value does not fall with later steps")
    above = np.max(held) - held[0]
    below = held[-1] - np.min(held)
    return float(max(above, below, 0.0) / step)


def summarise(levels, settled):
    """Bandwidth, delay and overshoot for each level, with the worst of each."""
    figures = {}
    for level, rows in sorted(levels.items()):
        if level not in settled:
            raise MeasurementError(f"no settled held values for level {level}")
        centres, density, step = sampling_function(rows, settled[level])
        figures[level] = {
            "bandwidth_hz": bandwidth(centres, density),
            "delay_s": delay(centres, density),
            "overshoot": overshoot(rows),
            "step_v": step,
        }
    bandwidths = [entry["bandwidth_hz"] for entry in figures.values()]
    delays = [entry["delay_s"] for entry in figures.values()]
    overshoots = [entry["overshoot"] for entry in figures.values()]
    return figures, {
        "bandwidth_ghz": min(bandwidths) / 1e9,
        "delay_spread_ps": (max(delays) - min(delays)) * 1e12,
        "overshoot_pct": 100 * max(overshoots),
    }

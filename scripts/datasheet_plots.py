#!/usr/bin/env python3
"""Datasheet plots from a sign-off run."""

# The PNGs in doc/ that this script writes are generated files: rerun it
# (make plots) after `make signoff` to bring them up to date.

import os
import sys

import numpy

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot  # noqa: E402

from gisamp.calibration import CalibrationError, fit, output_code  # noqa: E402
from gisamp.converter import ConverterError, sndr_db  # noqa: E402
from gisamp.linearity import read_levels  # noqa: E402
from gisamp.records import read_table  # noqa: E402
from gisamp.sampling import read_settled, read_steps, response, sampling_function  # noqa: E402

CORNERS = ("typical", "slow_cold", "slow_hot", "fast_hot")
RUNS = os.path.join(ROOT, "build", "signoff", "gisamp", "spec")
DOC = os.path.join(ROOT, "doc")
SINE_CYCLES = 127


def run_folder(bench, corner):
    folder = os.path.join(sys.argv[1] if len(sys.argv) > 1 else RUNS, bench, corner)
    if not os.path.isdir(folder):
        raise FileNotFoundError(f"{folder} is missing; run make signoff first")
    return folder


def save(figure, name):
    path = os.path.join(DOC, name)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    pyplot.close(figure)
    print(f"wrote {os.path.relpath(path, ROOT)}")


def sampling_plot():
    """Sampling function at mid-range and its frequency response, every corner."""
    figure, (left, right) = pyplot.subplots(1, 2, figsize=(9, 3.4))
    frequencies = numpy.linspace(0, 10e9, 201)
    for corner in CORNERS:
        folder = run_folder("bandwidth", corner)
        steps = read_steps(os.path.join(folder, "bandwidth_steps.txt"))
        settled = read_settled(os.path.join(folder, "bandwidth_settled.txt"))
        level = sorted(steps)[len(steps) // 2]
        centres, density, _ = sampling_function(steps[level], settled[level])
        left.plot(centres * 1e12, density / 1e12, label=corner)
        gain = numpy.abs(response(centres, density, frequencies))
        right.plot(frequencies / 1e9, 20 * numpy.log10(gain / gain[0]), label=corner)
    left.set_xlabel("step time after the CLKS falling edge (ps)")
    left.set_ylabel("sampling function (1/ps)")
    left.set_title(f"Sampling function at {level:.3f} V")
    right.set_xlabel("frequency (GHz)")
    right.set_ylabel("gain (dB)")
    right.set_ylim(-6, 0.5)
    right.axhline(-3, color="grey", linewidth=0.5)
    right.set_title("Frequency response")
    right.legend(fontsize=8)
    save(figure, "sampling_function.png")


def head_plot():
    """Head transfer and its endpoint-fit error, every corner."""
    figure, (left, right) = pyplot.subplots(1, 2, figsize=(9, 3.4))
    for corner in CORNERS:
        rows = sorted(read_levels(os.path.join(run_folder("linearity", corner), "linearity_levels.txt")))
        levels = numpy.array([row[0] for row in rows])
        outputs = numpy.array([row[1] for row in rows])
        gain = (outputs[-1] - outputs[0]) / (levels[-1] - levels[0])
        line = outputs[0] + gain * (levels - levels[0])
        left.plot(levels * 1e3, outputs * 1e3, marker=".", label=corner)
        right.plot(levels * 1e3, (outputs - line) / gain * 1e3, marker=".", label=corner)
    left.set_xlabel("input (mV)")
    left.set_ylabel("follower output (mV)")
    left.set_title("Head transfer")
    right.set_xlabel("input (mV)")
    right.set_ylabel("error from endpoint line, input-referred (mV)")
    right.set_title("Head nonlinearity")
    right.legend(fontsize=8)
    save(figure, "head_linearity.png")


def inl_plot():
    """Model INL at every code transition, every corner."""
    figure, axis = pyplot.subplots(figsize=(6, 3.4))
    for corner in CORNERS:
        rows = read_table(os.path.join(run_folder("model", corner), "model_inl.txt"), 2, ValueError)
        axis.plot([row[0] for row in rows], [row[1] for row in rows], linewidth=0.8, label=corner)
    axis.set_xlabel("output code")
    axis.set_ylabel("INL (LSB)")
    axis.set_title("Model INL after two-point calibration")
    axis.legend(fontsize=8)
    save(figure, "model_inl.png")


def spectrum_plot():
    """Model spectrum of the 1 GHz sine at the corner with the lowest SNDR."""
    worst = None
    for corner in CORNERS:
        folder = run_folder("model", corner)
        rows = read_table(os.path.join(folder, "model_sine_1.txt"), 2, ValueError)
        calibration = fit(rows[0][0], int(rows[0][1]), rows[1][0], int(rows[1][1]))
        codes = numpy.array([output_code(int(raw), calibration) for _, raw in rows[2:]], dtype=float)
        sndr = sndr_db(codes, SINE_CYCLES)
        if worst is None or sndr < worst[1]:
            worst = (corner, sndr, codes)
    corner, sndr, codes = worst
    spectrum = numpy.abs(numpy.fft.rfft(codes - codes.mean())) ** 2
    spectrum_db = 10 * numpy.log10(numpy.maximum(spectrum, 1e-12) / spectrum[SINE_CYCLES])
    figure, axis = pyplot.subplots(figsize=(6, 3.4))
    axis.plot(numpy.arange(spectrum.size) / codes.size, spectrum_db, linewidth=0.6)
    axis.set_xlabel("frequency of the equivalent-time record (cycles per sample)")
    axis.set_ylabel("power (dBc)")
    axis.set_ylim(-110, 5)
    axis.set_title(f"Model, 1 GHz sine, {corner}, seed 1: SNDR {sndr:.1f} dB")
    save(figure, "model_spectrum.png")


def main():
    try:
        sampling_plot()
        head_plot()
        inl_plot()
        spectrum_plot()
    except (OSError, ValueError, CalibrationError, ConverterError) as problem:
        print(f"datasheet_plots: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

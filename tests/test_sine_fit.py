"""Tests of the sine fit of a held record."""

import math
import os

import numpy
import pytest

from gisamp.converter import sndr_db
from gisamp.sine_fit import SineFitError, fit_record, fit_sine, largest_gap, read_strobes, read_tracked, tracking_error

CASES = os.path.join(os.path.dirname(__file__), "cases")
PERIOD = 15.03125e-9
FIRST = 37.11875e-9
LEVEL = 0.168
AMPLITUDE = 0.1152


def strobe_instants(count=32):
    """CLKS falls of the sine deck, 31.25 ps further along the sine each."""
    return FIRST + PERIOD * numpy.arange(count)


def held(instants, phase=0.7, terms=()):
    """The input range's sine with harmonics given as (order, amplitude, phase)."""
    angle = 2 * math.pi * 1e9 * numpy.asarray(instants)
    wave = LEVEL + AMPLITUDE * numpy.sin(angle + phase)
    for order, amplitude, term_phase in terms:
        wave = wave + amplitude * numpy.sin(order * angle + term_phase)
    return wave


def dbc(level):
    return AMPLITUDE * 10 ** (level / 20)


def write(folder, name, lines):
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return path


def deck_lines(instants, values, lag=0.3e-9):
    """Rows as the sine deck writes them, in ps and mV with six decimals."""
    lines = ["# strobe k clks_fall_s gate_fall_s held_v, the leading strobes left out"]
    for index, (instant, value) in enumerate(zip(instants, values)):
        lines.append(f"strobe {index} {instant * 1e12:.6f}e-12 {(instant + lag) * 1e12:.6f}e-12 {value * 1e3:.6f}e-3")
    return lines


def test_known_second_harmonic():
    print("a second harmonic at -55 dBc on the deck's 32 strobes")
    instants = strobe_instants()
    fit = fit_sine(instants, held(instants, terms=[(2, dbc(-55), 0.3)]))
    assert fit["offset"] == pytest.approx(LEVEL, abs=1e-12)
    assert fit["amplitude"] == pytest.approx(AMPLITUDE, abs=1e-12)
    assert fit["phase"] == pytest.approx(0.7, abs=1e-9)
    assert fit["second_dbc"] == pytest.approx(-55, abs=1e-6)
    assert fit["third_dbc"] < -200
    assert fit["sndr_db"] == pytest.approx(55, abs=1e-6)
    assert fit["residual"] < 1e-12
    print("twice the harmonic reads 6.02 dB higher")
    double = fit_sine(instants, held(instants, terms=[(2, 2 * dbc(-55), 0.3)]))
    assert double["second_dbc"] == pytest.approx(-55 + 20 * math.log10(2), abs=1e-6)
    assert double["sndr_db"] == pytest.approx(55 - 20 * math.log10(2), abs=1e-6)


def test_harmonics_add_in_power():
    print("second at -50 and third at -60 dBc give 49.59 dB of SNDR, in both orders")
    instants = strobe_instants()
    expected = -10 * math.log10(10 ** -5 + 10 ** -6)
    for second, third in ((-50, -60), (-60, -50)):
        fit = fit_sine(instants, held(instants, terms=[(2, dbc(second), 1.1), (3, dbc(third), -0.4)]))
        assert fit["second_dbc"] == pytest.approx(second, abs=1e-6)
        assert fit["third_dbc"] == pytest.approx(third, abs=1e-6)
        assert fit["sndr_db"] == pytest.approx(expected, abs=1e-6)


def test_agrees_with_the_spectrum_of_a_coherent_record():
    print("a coherent record with a fifth harmonic and noise, against the converter's SNDR")
    # An odd count leaves the spectrum without a Nyquist bin, which the converter weighs as a whole bin.
    generator = numpy.random.default_rng(7)
    instants = numpy.arange(65) * 7e-9 / 65
    record = held(instants, terms=[(2, dbc(-48), 0.2), (5, dbc(-52), 2.0)]) + generator.normal(0, 2e-4, 65)
    fit = fit_sine(instants * 1e9 / 7, record, frequency=7.0, harmonics=3)
    assert fit["sndr_db"] == pytest.approx(sndr_db(record, 7), abs=1e-9)


def test_known_noise_on_unequal_instants():
    print("0.2 mV rms of noise on 4000 random instants gives 52.2 dB")
    generator = numpy.random.default_rng(11)
    instants = numpy.sort(generator.uniform(0, 500e-9, 4000))
    record = held(instants) + generator.normal(0, 2e-4, instants.size)
    fit = fit_sine(instants, record)
    expected = 10 * math.log10(AMPLITUDE ** 2 / 2 / 2e-4 ** 2)
    assert fit["sndr_db"] == pytest.approx(expected, abs=0.15)
    assert fit["residual"] == pytest.approx(2e-4, rel=0.05)
    assert fit["amplitude"] == pytest.approx(AMPLITUDE, abs=2e-5)


def test_unequal_instants_without_noise():
    print("a third harmonic on random instants is found exactly")
    generator = numpy.random.default_rng(3)
    instants = numpy.sort(generator.uniform(0, 500e-9, 40))
    fit = fit_sine(instants, held(instants, phase=-2.5, terms=[(3, dbc(-62), 0.9)]))
    assert fit["amplitude"] == pytest.approx(AMPLITUDE, abs=1e-12)
    assert fit["phase"] == pytest.approx(-2.5, abs=1e-9)
    assert fit["third_dbc"] == pytest.approx(-62, abs=1e-6)
    assert fit["phases"][2] == pytest.approx(0.9, abs=1e-6)


def test_signs_of_phase_and_harmonic():
    print("phases of +0.7 and -0.7 rad, and a harmonic of either sign")
    instants = strobe_instants()
    spur = [(3, dbc(-70), 0.0)]
    assert fit_sine(instants, held(instants, phase=0.7, terms=spur))["phase"] == pytest.approx(0.7, abs=1e-9)
    assert fit_sine(instants, held(instants, phase=-0.7, terms=spur))["phase"] == pytest.approx(-0.7, abs=1e-9)
    plus = fit_sine(instants, held(instants, terms=[(2, dbc(-55), 0.3)]))
    minus = fit_sine(instants, held(instants, terms=[(2, -dbc(-55), 0.3)]))
    assert plus["phases"][1] == pytest.approx(0.3, abs=1e-6)
    assert minus["phases"][1] == pytest.approx(0.3 - math.pi, abs=1e-6)
    assert minus["second_dbc"] == pytest.approx(plus["second_dbc"], abs=1e-9)
    print("a record taken 20 ps late reads 7.2 degrees ahead")
    late = fit_sine(instants, held(instants + 20e-12, phase=0.0, terms=spur))
    assert late["phase"] == pytest.approx(2 * math.pi * 20e-3, abs=1e-9)


def test_gap_in_both_orders():
    print("a gap of 0.3 period at the start of the period, in its middle and across its end")
    for first, last in ((0.3, 1.0), (0.0, 0.7), (0.1, 0.8)):
        phases = numpy.linspace(first, last, 40, endpoint=False)
        if first == 0.0 and last == 0.7:
            phases = numpy.concatenate([numpy.linspace(0.0, 0.35, 20, endpoint=False),
                                        numpy.linspace(0.65, 1.0, 20, endpoint=False)])
        instants = (numpy.arange(40) * 15 + phases) * 1e-9
        assert largest_gap(instants, 1e9) == pytest.approx(0.3, abs=0.02)
        with pytest.raises(SineFitError, match="uncovered"):
            fit_sine(instants, held(instants, terms=[(2, dbc(-60), 0.0)]))
    print("an even record reads its spacing, the wrap included")
    assert largest_gap(strobe_instants(), 1e9) == pytest.approx(1 / 32, abs=1e-9)


def test_bad_records_fail():
    print("too few points, a NaN, unequal lengths, a flat record, a pure sine, a bad frequency")
    instants = strobe_instants()
    record = held(instants, terms=[(2, dbc(-60), 0.0)])
    with pytest.raises(SineFitError, match="points"):
        fit_sine(instants[:13], record[:13])
    spoiled = record.copy()
    spoiled[5] = float("nan")
    with pytest.raises(SineFitError, match="finite"):
        fit_sine(instants, spoiled)
    with pytest.raises(SineFitError, match="each instant"):
        fit_sine(instants, record[:-1])
    with pytest.raises(SineFitError, match="no fundamental"):
        fit_sine(instants, numpy.full(32, LEVEL))
    with pytest.raises(SineFitError, match="unbounded"):
        fit_sine(instants, held(instants))
    with pytest.raises(SineFitError, match="harmonics"):
        fit_sine(instants, record, harmonics=0)
    with pytest.raises(SineFitError, match="frequency"):
        fit_sine(instants, record, frequency=float("nan"))
    print("instants that fold onto four phases cannot resolve three harmonics")
    folded = FIRST + 15e-9 * numpy.arange(32) + 0.25e-9 * (numpy.arange(32) % 4)
    with pytest.raises(SineFitError, match="uncovered|apart"):
        fit_sine(folded, held(folded, terms=[(2, dbc(-60), 0.0)]))


def test_deck_output_round_trip(tmp_path):
    print("the deck's rows read back and fitted against the CLKS falls")
    instants = strobe_instants()
    record = held(instants, terms=[(2, dbc(-54.8), 0.5)])
    path = write(tmp_path, "model_sine.txt", deck_lines(instants, record))
    clks, gate, values = read_strobes(path)
    assert clks == pytest.approx(instants, abs=1e-18)
    assert gate - clks == pytest.approx(numpy.full(32, 0.3e-9), abs=1e-18)
    fit = fit_record(path)
    assert fit["second_dbc"] == pytest.approx(-54.8, abs=0.01)
    assert fit["amplitude"] == pytest.approx(AMPLITUDE, abs=1e-8)


def test_deck_output_faults(tmp_path):
    print("missing file, garbled number, NaN, a missing strobe, an unknown row, swapped columns, no rows")
    lines = deck_lines(strobe_instants(), held(strobe_instants(), terms=[(2, dbc(-60), 0.0)]))
    with pytest.raises(SineFitError, match="No such file"):
        read_strobes(os.path.join(CASES, "no_such_file.txt"))
    with pytest.raises(SineFitError, match="not a number"):
        read_strobes(os.path.join(CASES, "model_sine_garbled.txt"))
    with pytest.raises(SineFitError, match="not finite"):
        read_strobes(write(tmp_path, "nan.txt", lines[:4] + ["strobe 3 2.0e-08 2.03e-08 nan"]))
    with pytest.raises(SineFitError, match="was due"):
        read_strobes(write(tmp_path, "gap.txt", lines[:6] + lines[7:]))
    with pytest.raises(SineFitError, match="expected"):
        read_strobes(write(tmp_path, "unknown.txt", lines + ["sine_failures = 0"]))
    with pytest.raises(SineFitError, match="swapped"):
        read_strobes(os.path.join(CASES, "model_sine_swapped.txt"))
    with pytest.raises(SineFitError, match="no strobes"):
        read_strobes(write(tmp_path, "empty.txt", lines[:1]))
    print("a record cut to a dozen strobes fails at the fit")
    with pytest.raises(SineFitError, match="points"):
        fit_record(write(tmp_path, "short.txt", lines[:13]))


def test_tracking_error_known_answer():
    print("held values 0.2 mV above a static transfer of gain 0.9 at one instant")
    inputs = numpy.array([0.05, 0.15, 0.30])
    settled = 0.9 * inputs - 0.004
    tracked = numpy.array([0.06, 0.12, 0.25])
    held = 0.9 * tracked - 0.004
    held[1] += 0.2e-3
    assert tracking_error(held, tracked, inputs, settled) == pytest.approx(0.2e-3, rel=1e-6)

    print("the same error read against twice the gain is far larger")
    assert tracking_error(held, tracked, inputs, 2 * settled) > 0.05


def test_tracking_error_sign_and_order():
    print("a low value counts as much as a high one, wherever it stands")
    inputs = numpy.array([0.05, 0.30])
    tracked = numpy.array([0.10, 0.20])
    for errors in ((0.1e-3, -0.3e-3), (-0.3e-3, 0.1e-3)):
        held = tracked + numpy.array(errors)
        assert tracking_error(held, tracked, inputs, inputs) == pytest.approx(0.3e-3, rel=1e-6)


def test_tracking_error_refuses_bad_input():
    print("lengths, a falling transfer and an input beyond the settled ones must fail")
    inputs = numpy.array([0.05, 0.30])
    with pytest.raises(SineFitError):
        tracking_error([0.1], [0.1, 0.2], inputs, inputs)
    with pytest.raises(SineFitError):
        tracking_error([0.1], [0.1], inputs[::-1], inputs)
    with pytest.raises(SineFitError):
        tracking_error([0.1], [0.31], inputs, inputs)
    with pytest.raises(SineFitError):
        tracking_error([float("nan")], [0.1], inputs, inputs)


def test_read_tracked(tmp_path):
    print("the model's track rows, then garbled and missing files")
    good = tmp_path / "tracked.txt"
    good.write_text("# instant_s tracked_v\n1.0e-9 0.168\n2.0e-9 0.2\n")
    instants, tracked = read_tracked(good)
    assert list(instants) == [1.0e-9, 2.0e-9] and list(tracked) == [0.168, 0.2]
    bad = tmp_path / "bad.txt"
    bad.write_text("1.0e-9 0.168\n2.0e-9\n")
    with pytest.raises(SineFitError):
        read_tracked(bad)
    with pytest.raises(SineFitError):
        read_tracked(tmp_path / "missing.txt")

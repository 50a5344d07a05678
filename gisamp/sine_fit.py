"""Sine fit of a held record."""

import math
import sys

import numpy

from .records import read_table

# Input of the sine deck
FREQUENCY = 1.0e9
HARMONICS = 3


class SineFitError(ValueError):
    """The record cannot give a sine fit."""


def read_strobes(path):
    """CLKS falls, gate falls and held values from the sine deck's rows `strobe k clks gate held`.

    The strobes must run from k = 0 without a gap, so a strobe whose measure failed in the deck
    stops the read.
    """
    rows = []
    try:
        with open(path) as handle:
            for number, line in enumerate(handle, 1):
                words = line.split()
                if not words or words[0].startswith("#"):
                    continue
                if words[0] != "strobe" or len(words) != 5:
                    raise SineFitError(f"{path}:{number}: expected `strobe k clks gate held`, got {line.strip()!r}")
                try:
                    values = tuple(float(word) for word in words[1:])
                except ValueError:
                    raise SineFitError(f"{path}:{number}: not a number in {line.strip()!r}") from None
                if not all(math.isfinite(value) for value in values):
                    raise SineFitError(f"{path}:{number}: value is not finite")
                if values[0] != len(rows):
                    raise SineFitError(f"{path}:{number}: strobe {words[1]} where strobe {len(rows)} was due")
                rows.append(values[1:])
    except OSError as error:
        raise SineFitError(f"{path}: {error.strerror}") from None
    if not rows:
        raise SineFitError(f"{path}: no strobes")
    clks, gate, held = (numpy.array(column) for column in zip(*rows))
    if numpy.any(numpy.diff(clks) <= 0):
        raise SineFitError(f"{path}: the CLKS falls do not rise from strobe to strobe")
    lag = gate - clks
    if numpy.any(lag <= 0) or numpy.any(lag > 2e-9):
        raise SineFitError(f"{path}: a gate fall lies {lag.min():.3g} to {lag.max():.3g} s from its CLKS fall, "
                           "outside 0 to 2 ns; columns swapped")
    return clks, gate, held


def largest_gap(instants, frequency):
    """Largest gap between the record's instants, folded onto one period of the sine, in periods."""
    phases = numpy.sort(numpy.mod(numpy.asarray(instants, dtype=float) * frequency, 1.0))
    gaps = numpy.diff(numpy.concatenate([phases, [phases[0] + 1.0]]))
    return float(gaps.max())


def fit_sine(instants, values, frequency=FREQUENCY, harmonics=HARMONICS):
    """Least-squares fit of offset + sum of a_n sin(2 pi n f t + phi_n), n = 1 .. harmonics.

    The instants need not be evenly spaced, but folded onto one period they must leave no gap
    wider than the highest harmonic can bridge. The SNDR is the fundamental's power over the
    mean square of all that is left after the offset and the fundamental, harmonics included,
    which for a coherent record of evenly spaced instants is the SNDR of its spectrum. The
    residual is what is left after every fitted term, in V rms.
    """
    instants = numpy.asarray(instants, dtype=float)
    values = numpy.asarray(values, dtype=float)
    if instants.ndim != 1 or instants.shape != values.shape:
        raise SineFitError("the record needs one value for each instant")
    if harmonics != int(harmonics) or harmonics < 1:
        raise SineFitError(f"{harmonics} harmonics; the fit needs at least the fundamental")
    harmonics = int(harmonics)
    if not (math.isfinite(frequency) and frequency > 0):
        raise SineFitError(f"{frequency} Hz is not a frequency")
    unknowns = 2 * harmonics + 1
    if instants.size < 2 * unknowns:
        raise SineFitError(f"{instants.size} points for {unknowns} unknowns; the fit needs at least {2 * unknowns}")
    if not (numpy.all(numpy.isfinite(instants)) and numpy.all(numpy.isfinite(values))):
        raise SineFitError("an instant or a value of the record is not finite")
    gap = largest_gap(instants, frequency)
    if gap > 0.5 / (harmonics + 1):
        raise SineFitError(f"the instants leave {gap:.3f} of a period uncovered, more than "
                           f"{0.5 / (harmonics + 1):.3f} for {harmonics} harmonics")

    # Solve for the offset and the cosine and sine terms
    angle = 2 * math.pi * numpy.mod(instants * frequency, 1.0)
    columns = [numpy.ones_like(angle)]
    for order in range(1, harmonics + 1):
        columns += [numpy.cos(order * angle), numpy.sin(order * angle)]
    basis = numpy.column_stack(columns)
    solution, _, rank, singular = numpy.linalg.lstsq(basis, values, rcond=None)
    if rank < unknowns or singular[-1] < 1e-6 * singular[0]:
        raise SineFitError("the instants cannot tell the harmonics apart")

    # Convert each pair to an amplitude and phase of a sine
    offset = float(solution[0])
    amplitudes, phases = [], []
    for order in range(harmonics):
        cosine, sine = solution[1 + 2 * order], solution[2 + 2 * order]
        amplitudes.append(float(math.hypot(cosine, sine)))
        phases.append(float(math.atan2(cosine, sine)))
    if amplitudes[0] <= 1e-9 * numpy.max(numpy.abs(values)):
        raise SineFitError("the record holds no fundamental")

    # Compare the fundamental with everything else
    fundamental = offset + amplitudes[0] * numpy.sin(angle + phases[0])
    rest = float(numpy.mean((values - fundamental) ** 2))
    if rest <= (1e-10 * amplitudes[0]) ** 2:
        raise SineFitError("the record holds no noise or distortion above rounding, so its SNDR is unbounded")
    residual = float(numpy.sqrt(numpy.mean((values - basis @ solution) ** 2)))

    def dbc(amplitude):
        return 20 * math.log10(amplitude / amplitudes[0]) if amplitude > 0 else -math.inf

    return {
        "offset": offset, "amplitude": amplitudes[0], "phase": phases[0],
        "amplitudes": amplitudes, "phases": phases, "residual": residual,
        "sndr_db": 10 * math.log10(amplitudes[0] ** 2 / 2 / rest),
        "second_dbc": dbc(amplitudes[1]) if harmonics >= 2 else None,
        "third_dbc": dbc(amplitudes[2]) if harmonics >= 3 else None,
    }


def fit_record(path, frequency=FREQUENCY, harmonics=HARMONICS):
    """Sine fit of the sine deck's held values against the CLKS falls, the channel's own instants."""
    clks, _, held = read_strobes(path)
    return fit_sine(clks, held, frequency, harmonics)


def read_tracked(path):
    """Instants and tracked inputs from the model's `instant tracked` rows."""
    try:
        rows = read_table(path, 2, SineFitError)
    except OSError as error:
        raise SineFitError(f"{path}: {error.strerror}") from None
    if not rows:
        raise SineFitError(f"{path}: no tracked inputs")
    instants, tracked = (numpy.array(column) for column in zip(*rows))
    return instants, tracked


def tracking_error(held, tracked, inputs, settled):
    """Largest difference between held values and tracked inputs taken through the static transfer (V).

    The static transfer is the held value of each settled input, interpolated linearly, so a held
    record that matches the model's tracked input differs only by the head's dynamic error. Both
    signs count, and a tracked input outside the settled inputs is refused.
    """
    held = numpy.asarray(held, dtype=float)
    tracked = numpy.asarray(tracked, dtype=float)
    inputs = numpy.asarray(inputs, dtype=float)
    settled = numpy.asarray(settled, dtype=float)
    if held.size == 0 or held.shape != tracked.shape:
        raise SineFitError("the held record and the tracked inputs differ in length")
    if inputs.size < 2 or inputs.shape != settled.shape or numpy.any(numpy.diff(inputs) <= 0):
        raise SineFitError("the static transfer needs two or more rising inputs")
    if not all(numpy.all(numpy.isfinite(array)) for array in (held, tracked, inputs, settled)):
        raise SineFitError("a value is not finite")
    if tracked.min() < inputs[0] or tracked.max() > inputs[-1]:
        raise SineFitError(f"tracked inputs from {tracked.min():.4f} to {tracked.max():.4f} V leave the settled "
                           f"inputs' {inputs[0]:.4f} to {inputs[-1]:.4f} V")
    return float(numpy.max(numpy.abs(held - numpy.interp(tracked, inputs, settled))))


def main(arguments):
    """Print the fit of each sine deck output named on the command line."""
    if not arguments:
        print("usage: python3 -m gisamp.sine_fit MODEL_SINE.txt...", file=sys.stderr)
        return 2
    for path in arguments:
        print(f"* fitting {path}")
        clks, gate, held = read_strobes(path)
        for name, instants in (("clks", clks), ("gate", gate)):
            fit = fit_sine(instants, held)
            print(f"* against the {name} falls: offset {fit['offset'] * 1e3:.4f} mV, "
                  f"amplitude {fit['amplitude'] * 1e3:.4f} mV, phase {math.degrees(fit['phase']):.3f} deg, "
                  f"residual {fit['residual'] * 1e6:.1f} uV rms, SNDR {fit['sndr_db']:.2f} dB, "
                  f"second {fit['second_dbc']:.2f} dBc, third {fit['third_dbc']:.2f} dBc")
        fit = fit_record(path)
        for name in ("sndr_db", "second_dbc", "third_dbc", "amplitude", "offset"):
            print(f"sine_{name} = {fit[name]:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except SineFitError as problem:
        print(f"sine_fit: {problem}", file=sys.stderr)
        sys.exit(1)

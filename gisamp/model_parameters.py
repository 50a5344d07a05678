"""Parameters of the channel model from the block runs."""

import math

import numpy as np

from .noise import NoiseError, dac_variance, sampler_variance
from .sampling import MeasurementError, response, sampling_function

BITS = 9

# Names of the parameter file, in the order that the model reads them
NAMES = ("head_points", "head_level_v", "head_signal_v", "head_calibration_v", "head_hold_s", "head_read_s",
         "droop_master_v_per_s", "droop_slave_v_per_s", "delay_points", "delay_level_v", "delay_s", "bandwidth_hz",
         "dac_share", "dac_high_offset_v", "dac_low_offset_v", "dac_reset_offset_v", "comparator_offset_v",
         "comparator_noise_v", "input_noise_v")

# Frequency of the model's sine, where its roll-off is matched (Hz)
SINE_FREQUENCY = 1.0e9

# Input range that the head tables must cover (V)
RANGE = (0.040, 0.296)


class ParameterError(ValueError):
    """A block run cannot give a parameter of the channel model."""


def read_rows(path, layout):
    """Rows of `keyword number...`; layout gives the count of numbers after each keyword."""
    rows = {keyword: [] for keyword in layout}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words or words[0].startswith("#"):
                continue
            keyword = words[0]
            if keyword not in layout:
                raise ParameterError(f"{path}:{number}: unknown row {line.strip()!r}")
            if len(words) - 1 != layout[keyword]:
                raise ParameterError(f"{path}:{number}: expected {layout[keyword]} numbers after {keyword}, "
                                     f"got {line.strip()!r}")
            try:
                values = tuple(float(word) for word in words[1:])
            except ValueError:
                raise ParameterError(f"{path}:{number}: not a number in {line.strip()!r}") from None
            if not all(math.isfinite(value) for value in values):
                raise ParameterError(f"{path}:{number}: value is not finite")
            rows[keyword].append(values)
    return rows


def single(rows, keyword, path):
    """The one row of a keyword that must appear exactly once."""
    if len(rows[keyword]) != 1:
        raise ParameterError(f"{path}: expected one {keyword} row, got {len(rows[keyword])}")
    return rows[keyword][0]


def same(values, tolerance, what):
    """The mean of values that must agree within tolerance."""
    if max(values) - min(values) > tolerance:
        raise ParameterError(f"{what} differs between slots by {max(values) - min(values):.3g}")
    return sum(values) / len(values)


def read_head(path):
    """Head tables, hold and read times and droops from the head run.

    Rows are `head path level cs hold read` with path 0 for MS and 1 for MC, and one
    `droop master slave` row in V/s.
    """
    rows = read_rows(path, {"head": 5, "droop": 2})
    master, slave = single(rows, "droop", path)
    tables = {0: {}, 1: {}}
    holds, reads = [], []
    for path_code, level, held, hold, read in rows["head"]:
        if path_code not in tables:
            raise ParameterError(f"{path}: path {path_code} is neither 0 (MS) nor 1 (MC)")
        if level in tables[path_code]:
            raise ParameterError(f"{path}: level {level} appears twice on one path")
        if hold <= 0 or read <= 0:
            raise ParameterError(f"{path}: hold {hold} and read {read} must be positive")
        tables[path_code][level] = held
        holds.append(hold)
        reads.append(read)
    levels = sorted(tables[0])
    if sorted(tables[1]) != levels:
        raise ParameterError(f"{path}: MS and MC were run at different levels")
    if len(levels) < 5:
        raise ParameterError(f"{path}: {len(levels)} levels; the head tables need at least 5")
    if levels[0] > RANGE[0] + 1e-9 or levels[-1] < RANGE[1] - 1e-9:
        raise ParameterError(f"{path}: levels {levels[0]} to {levels[-1]} V do not cover {RANGE[0]} to {RANGE[1]} V")
    signal = [tables[0][level] for level in levels]
    calibration = [tables[1][level] for level in levels]
    for name, values in (("MS", signal), ("MC", calibration)):
        if any(later <= earlier for earlier, later in zip(values, values[1:])):
            raise ParameterError(f"{path}: CS through {name} does not rise with the input; path or sign swapped")
    return {
        "levels": levels, "signal": signal, "calibration": calibration,
        "hold": same(holds, 1e-12, "the hold"), "read": same(reads, 1e-12, "the read delay"),
        "droop_master": master, "droop_slave": slave,
    }


# Rows of the delay run's file
DELAY_LAYOUT = {"step": 3, "early": 3, "settled": 3, "ramp": 1}


def read_settled(path):
    """Held values of settled inputs from the delay run's `settled level input held` rows.

    They are read once the select switch has opened, as the channel transfers them, and give
    the static transfer from the input to CM.
    """
    rows = read_rows(path, DELAY_LAYOUT)["settled"]
    if len(rows) < 3:
        raise ParameterError(f"{path}: {len(rows)} settled rows; the static transfer needs at least 3")
    pairs = sorted((level_input, held) for _, level_input, held in rows)
    inputs = np.array([pair[0] for pair in pairs])
    held = np.array([pair[1] for pair in pairs])
    if np.any(np.diff(inputs) <= 0):
        raise ParameterError(f"{path}: settled inputs repeat")
    if np.any(np.diff(held) <= 0):
        raise ParameterError(f"{path}: the settled held value does not rise with the input")
    return inputs, held


def read_delay(path):
    """Step sweeps of the delay run, grouped by level.

    Rows are `step level step_time held`, `early level 0 held` (the input at the top of the
    step throughout) and one `ramp width` row with the step's edge in s.
    """
    rows = read_rows(path, DELAY_LAYOUT)
    ramp = single(rows, "ramp", path)[0]
    if not 0 <= ramp < 1e-10:
        raise ParameterError(f"{path}: a step edge of {ramp} s is not a step")
    levels = {}
    for level, time, held in rows["step"]:
        levels.setdefault(level, {"steps": [], "early": []})["steps"].append((time, held))
    for level, _, held in rows["early"]:
        if level not in levels:
            raise ParameterError(f"{path}: early value for level {level}, which has no sweep")
        levels[level]["early"].append(held)
    if len(levels) < 3:
        raise ParameterError(f"{path}: {len(levels)} levels; the delay tables need at least 3")
    for level, entry in levels.items():
        if len(entry["early"]) != 1:
            raise ParameterError(f"{path}: level {level} needs one early value")
        entry["steps"].sort()
    return levels, ramp


def bandwidth(centres, density, ramp, resolution=10e6):
    """3-dB frequency of the sampling function's transform, corrected for the sweep's bins and edge.

    Differencing held values on a grid averages the sampling function over one grid spacing,
    and the step's linear edge averages it over the edge, so the transform is divided by the
    sinc of each before the 3-dB point is looked for below half the grid rate.
    """
    spacing = centres[1] - centres[0]
    if spacing <= 0:
        raise ParameterError("bin centres do not rise")

    def gain(frequencies):
        frequencies = np.asarray(frequencies, dtype=float)
        correction = np.sinc(frequencies * spacing) * np.sinc(frequencies * ramp)
        return np.abs(response(centres, density, frequencies)) / correction

    dc = gain([0.0])[0]
    if dc <= 0:
        raise ParameterError("sampling function has no area")
    top = 0.5 / spacing
    coarse = np.arange(0.0, top, 0.25e9)
    below = np.nonzero(gain(coarse) / dc < 1 / math.sqrt(2))[0]
    if len(below) == 0:
        raise ParameterError(f"no 3-dB point below {top / 1e9:.0f} GHz, half the sweep's grid rate")
    first = below[0]
    fine = np.arange(coarse[first - 1], coarse[first] + resolution, resolution)
    gains = gain(fine) / dc
    index = np.nonzero(gains < 1 / math.sqrt(2))[0][0]
    low, high = fine[index - 1], fine[index]
    gain_low, gain_high = gains[index - 1], gains[index]
    return float(low + (gain_low - 1 / math.sqrt(2)) / (gain_low - gain_high) * (high - low))


def pole_at(centres, density, ramp, frequency):
    """Bandwidth of the single pole whose gain at frequency is the sampling function's.

    The transform is corrected for the sweep's bins and edge as in bandwidth(). The model
    takes its roll-off from this pole, which is exact at the frequency of its sine.
    """
    spacing = centres[1] - centres[0]
    dc = abs(response(centres, density, [0.0])[0])
    if dc <= 0:
        raise ParameterError("sampling function has no area")
    correction = np.sinc(frequency * spacing) * np.sinc(frequency * ramp)
    gain = abs(response(centres, density, [frequency])[0]) / dc / correction
    if not 0 < gain < 1:
        raise ParameterError(f"gain {gain:.5f} at {frequency / 1e9:.3g} GHz shows no roll-off")
    return float(frequency / math.sqrt(1 / gain ** 2 - 1))


def delay_table(levels, ramp, frequency=SINE_FREQUENCY):
    """Levels, tracking delays and single-pole bandwidths at frequency from the step sweeps.

    Step times are relative to the CLKS fall at the port. The input is taken at the centroid of
    the sampling function, so the delay, by which the input is taken before the CLKS fall, is
    minus the centroid. The sweep's last step comes after the held value has settled, so it
    stands for a step after the sampling instant, and the window's end is checked by the
    sweep's outer tenths alone.
    """
    table = []
    for level in sorted(levels):
        entry = levels[level]
        try:
            centres, density, _ = sampling_function(entry["steps"], (entry["early"][0], entry["steps"][-1][1]))
        except MeasurementError as error:
            raise ParameterError(f"level {level} V: {error}") from None
        centroid = float(np.sum(centres * density) / np.sum(density))
        table.append((level, -centroid, pole_at(centres, density, ramp, frequency)))
    return table


def read_dac(path):
    """Levels before each share, C2 where the comparator latches, and the references.

    Rows are `share word index bit c1 c2`, `read word c2` and one `references high low`.
    """
    rows = read_rows(path, {"share": 5, "read": 2, "references": 2})
    high, low = single(rows, "references", path)
    if high <= low:
        raise ParameterError(f"{path}: VREFH {high} is not above VREFL {low}")
    shares = {}
    for word, index, bit, c1, c2 in rows["share"]:
        word, index, bit = int(word), int(index), int(bit)
        if bit != (word >> index) & 1:
            raise ParameterError(f"{path}: bit {index} of word {word} is not {bit}")
        shares.setdefault(word, {})[index] = (bit, c1, c2)
    reads = {}
    for word, c2 in rows["read"]:
        if int(word) in reads:
            raise ParameterError(f"{path}: word {int(word)} is read twice")
        reads[int(word)] = c2
    if sorted(reads) != sorted(shares):
        raise ParameterError(f"{path}: the words shared and the words read differ")
    if len(reads) < 2:
        raise ParameterError(f"{path}: {len(reads)} words; the share fit needs at least 2")
    for word, entry in shares.items():
        if sorted(entry) != list(range(BITS)):
            raise ParameterError(f"{path}: word {word} lacks some of its {BITS} shares")
    return {"shares": shares, "reads": reads, "high": high, "low": low}


def dac_level(bits, share, high, low, reset):
    """C2 after a reset and one share for each bit, in share order; levels in V."""
    level = reset
    for bit in bits:
        level = (1 - share) * level + share * (high if bit else low)
    return level


def fit_dac(run):
    """Share ratio and level offsets of the serial DAC.

    The offsets are the mean levels before the shares, against the references. The share ratio
    is then the one that brings the words' C2 closest to what was read at the latch.
    Returns the parameters and the largest remaining difference in V.
    """
    high, low = run["high"], run["low"]
    high_offsets, low_offsets, reset_offsets = [], [], []
    for entry in run["shares"].values():
        for index, (bit, c1, c2) in entry.items():
            (high_offsets if bit else low_offsets).append(c1 - (high if bit else low))
            if index == 0:
                reset_offsets.append(c2 - low)
    if not high_offsets or not low_offsets:
        raise ParameterError("the words charge C1 to only one reference")
    high_offset = float(np.mean(high_offsets))
    low_offset = float(np.mean(low_offsets))
    reset_offset = float(np.mean(reset_offsets))

    def errors(share):
        return [dac_level([(word >> index) & 1 for index in range(BITS)], share, high + high_offset,
                          low + low_offset, low + reset_offset) - read for word, read in run["reads"].items()]

    def cost(share):
        return sum(error ** 2 for error in errors(share))

    # Search the share ratio by golden section
    lower, upper = 0.3, 0.7
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(80):
        first = upper - ratio * (upper - lower)
        second = lower + ratio * (upper - lower)
        if cost(first) < cost(second):
            upper = second
        else:
            lower = first
    share = (lower + upper) / 2
    if min(share - 0.3, 0.7 - share) < 1e-3:
        raise ParameterError(f"share ratio {share:.4f} ran into the end of its search")
    worst = max(abs(error) for error in errors(share))

    # Refuse a fit that misses by more than one LSB of the converter
    lsb = (high - low) / 2 ** BITS
    if worst > lsb:
        raise ParameterError(f"the share model misses a word by {worst * 1e3:.3f} mV, more than one LSB")
    return {"share": share, "high_offset": high_offset, "low_offset": low_offset,
            "reset_offset": reset_offset}, worst


def read_comparator(path):
    """Noise, capacitances and trip-point search of the comparator run.

    One row `comparator buffer_noise master slave dac held trip ups`: the followers' and
    comparator's noise referred to the held node (V rms), the capacitances (F), the held level
    and the DAC side at the end of the search (V), and the number of decisions that were 1.
    """
    rows = read_rows(path, {"comparator": 7, "decisions": 1})
    buffer_noise, master, slave, dac, held, trip, ups = single(rows, "comparator", path)
    decisions = int(single(rows, "decisions", path)[0])
    for name, value in (("buffer noise", buffer_noise), ("master", master), ("slave", slave), ("DAC", dac)):
        if value <= 0:
            raise ParameterError(f"{path}: {name} must be positive, got {value}")
    if not 0 < ups < decisions:
        raise ParameterError(f"{path}: {int(ups)} of {decisions} decisions were 1; the search ran into its end")
    return {"buffer_noise": buffer_noise, "master": master, "slave": slave, "dac": dac,
            "offset": held - trip}


def input_noise(kelvin, master, slave):
    """Sampling noise of one sample referred to the input (V rms): kT/C of CM, CS and the share."""
    try:
        variance, ratio = sampler_variance(kelvin, master, slave)
    except NoiseError as error:
        raise ParameterError(str(error)) from None
    return math.sqrt(variance) / ratio


def decision_noise(kelvin, buffer_noise, dac):
    """Noise of one decision referred to CS (V rms): the followers and comparator, and the kT/C left on C2."""
    try:
        variance = dac_variance(kelvin, dac)
    except NoiseError as error:
        raise ParameterError(str(error)) from None
    if not (math.isfinite(buffer_noise) and buffer_noise >= 0):
        raise ParameterError(f"buffer noise must be a non-negative number, got {buffer_noise!r}")
    return math.sqrt(buffer_noise ** 2 + variance)


def table_value(levels, values, level):
    """Value of a table at a level, interpolated on straight lines between its levels."""
    if not levels[0] <= level <= levels[-1]:
        raise ParameterError(f"level {level} V lies outside the table's {levels[0]} to {levels[-1]} V")
    return float(np.interp(level, levels, values))


def convert(held, share, high, low, reset, offset):
    """Raw code of a successive approximation on a held CS, as the sequencer runs it.

    Each trial resets C2, shares its word from the trial bit up to the MSB, and keeps the trial
    bit when CS - C2 - offset is above zero. high, low and reset are the levels in V.
    """
    code = 0
    for trial in range(1, BITS + 1):
        lowest = BITS - trial
        word = code | (1 << lowest)
        level = dac_level([(word >> index) & 1 for index in range(lowest, BITS)], share, high, low, reset)
        if held - level - offset > 0:
            code = word
    return code


def format_parameters(values, comment):
    """Text of the parameter file: a comment line, then one name and its values a line."""
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise ParameterError(f"parameters missing: {', '.join(missing)}")
    lines = [f"# {comment}"]
    for name in NAMES:
        value = values[name]
        items = value if isinstance(value, (list, tuple)) else [value]
        if not items or not all(math.isfinite(item) for item in items):
            raise ParameterError(f"{name} has no finite value")
        text = " ".join(str(item) if isinstance(item, int) else f"{item:.7g}" for item in items)
        lines.append(f"{name} {text}")
    return "\n".join(lines) + "\n"


def read_parameters(path):
    """Parameters from a parameter file, checked for names, order and counts."""
    values = {}
    with open(path) as handle:
        lines = [line for line in handle if line.strip()]
    if not lines or not lines[0].startswith("#"):
        raise ParameterError(f"{path}: the first line must be a comment")
    names = []
    for line in lines[1:]:
        words = line.split()
        try:
            values[words[0]] = [float(word) for word in words[1:]]
        except ValueError:
            raise ParameterError(f"{path}: not a number in {line.strip()!r}") from None
        names.append(words[0])
    if tuple(names) != NAMES:
        raise ParameterError(f"{path}: names {names} are not those of the model in its order")
    for count, tables in (("head_points", ("head_level_v", "head_signal_v", "head_calibration_v")),
                          ("delay_points", ("delay_level_v", "delay_s", "bandwidth_hz"))):
        points = values[count][0]
        for name in tables:
            if len(values[name]) != points:
                raise ParameterError(f"{path}: {name} has {len(values[name])} values, {count} says {points:g}")
    return values

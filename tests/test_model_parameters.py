"""Tests of the channel model's parameter extraction."""

import math
import os

import numpy as np
import pytest

from gisamp.model_parameters import (NAMES, ParameterError, bandwidth, convert, dac_level, decision_noise, delay_table, fit_dac,
                                     format_parameters, input_noise, pole_at, read_comparator, read_dac, read_delay, read_head, read_settled,
                                     read_parameters, table_value)
from gisamp.sampling import sampling_function

CASES = os.path.join(os.path.dirname(__file__), "cases")
LEVELS = [0.040, 0.104, 0.168, 0.232, 0.296]


def write(folder, name, lines):
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return path


def head_lines(gain=0.45, pedestal=-0.004, step=0.0002, hold=31.7e-9, read=35e-9):
    """Head rows with CS = gain * level + pedestal, MC above MS by step."""
    lines = ["# head path level_v cs_v hold_s read_s, droop master_v_per_s slave_v_per_s"]
    for path in (0, 1):
        for level in LEVELS:
            lines.append(f"head {path} {level} {gain * level + pedestal + path * step} {hold} {read}")
    lines.append("droop -160 40")
    return lines


def test_head_tables(tmp_path):
    print("head rows of two paths at five levels")
    head = read_head(write(tmp_path, "head.txt", head_lines()))
    assert head["levels"] == LEVELS
    assert head["signal"][2] == pytest.approx(0.45 * 0.168 - 0.004)
    assert head["calibration"][2] - head["signal"][2] == pytest.approx(0.0002)
    assert head["hold"] == pytest.approx(31.7e-9)
    assert head["read"] == pytest.approx(35e-9)
    assert (head["droop_master"], head["droop_slave"]) == (-160, 40)


def test_head_falling_output_fails(tmp_path):
    print("CS falling as the input rises")
    with pytest.raises(ParameterError, match="swapped"):
        read_head(write(tmp_path, "head.txt", head_lines(gain=-0.45)))


def test_head_short_range_fails(tmp_path):
    print("levels that stop short of the top of the range")
    lines = [line for line in head_lines() if " 0.296 " not in line]
    with pytest.raises(ParameterError, match="do not cover|at least 5"):
        read_head(write(tmp_path, "head.txt", lines))


def test_head_unequal_paths_fail(tmp_path):
    print("MC run at one level fewer than MS")
    lines = [line for line in head_lines() if not line.startswith("head 1 0.104")]
    with pytest.raises(ParameterError, match="different levels"):
        read_head(write(tmp_path, "head.txt", lines))


def test_head_unequal_holds_fail(tmp_path):
    print("one slot held 10 ns longer")
    lines = head_lines()
    lines[3] = lines[3].replace("3.17e-08", "4.17e-08")
    with pytest.raises(ParameterError, match="hold"):
        read_head(write(tmp_path, "head.txt", lines))


def test_head_missing_and_garbled_fail(tmp_path):
    print("missing file, missing droop row, garbled row")
    with pytest.raises(FileNotFoundError):
        read_head(os.path.join(CASES, "no_such_file.txt"))
    with pytest.raises(ParameterError, match="one droop row"):
        read_head(write(tmp_path, "head.txt", head_lines()[:-1]))
    with pytest.raises(ParameterError, match="not a number"):
        read_head(os.path.join(CASES, "model_head_garbled.txt"))


def sweep_lines(tau=35e-12, end=270e-12, levels=(0.040, 0.168, 0.296), spacing=25e-12, ramp=25e-12,
                first=-100e-12, count=18, height=0.024, shifts=(0.0, 1e-12, 2e-12)):
    """Delay-run rows for a switch with one time constant that opens at end (after the CLKS fall).

    The held value is the input weighed by exp((t - end) / tau) / tau up to end; each level's
    switch opens shift later.
    """
    fine = 0.05e-12
    lines = [f"ramp {ramp}"]
    for level, shift in zip(levels, shifts):
        stop = end + shift
        times = np.arange(stop - 40 * tau, stop, fine) + fine / 2
        weight = np.exp((times - stop) / tau) / tau * fine

        def held(step_time):
            rise = np.clip((times - step_time) / ramp + 0.5, 0.0, 1.0) if ramp > 0 else (times >= step_time) * 1.0
            return level - height / 2 + 0.9 * height * np.sum(weight * rise)

        for index in range(count):
            step_time = first + index * spacing
            lines.append(f"step {level} {step_time} {held(step_time)}")
        lines.append(f"early {level} 0 {level - height / 2 + 0.9 * height}")
    return lines


def test_delay_and_bandwidth_of_one_pole(tmp_path):
    print("one pole of 35 ps opening 270, 271 and 272 ps after the CLKS fall")
    levels, ramp = read_delay(write(tmp_path, "delay.txt", sweep_lines()))
    table = delay_table(levels, ramp)
    assert [entry[0] for entry in table] == [0.040, 0.168, 0.296]
    for (level, delay, band), shift in zip(table, (0.0, 1e-12, 2e-12)):
        # The input is taken tau before the switch opens, which lies after the CLKS fall
        assert delay == pytest.approx(-(270e-12 + shift - 35e-12), abs=0.1e-12)
        assert band == pytest.approx(1 / (2 * math.pi * 35e-12), rel=0.03)


def test_delay_spread_is_independent_of_the_grid(tmp_path):
    print("the same switch on a grid shifted by 12.5 ps")
    for first in (-100e-12, -87.5e-12):
        levels, ramp = read_delay(write(tmp_path, "delay.txt", sweep_lines(first=first)))
        delays = [entry[1] for entry in delay_table(levels, ramp)]
        assert delays[0] - delays[2] == pytest.approx(2e-12, abs=0.05e-12)


def test_bandwidth_factor_of_two(tmp_path):
    print("time constants of 35 and 70 ps")
    fast = delay_table(*read_delay(write(tmp_path, "fast.txt", sweep_lines(tau=35e-12))))
    slow = delay_table(*read_delay(write(tmp_path, "slow.txt", sweep_lines(tau=70e-12, first=-400e-12, count=33))))
    assert slow[1][2] == pytest.approx(fast[1][2] / 2, rel=0.04)


def test_bandwidth_correction_for_bins_and_edge():
    print("a 20 ps grid with a 20 ps edge, with and without the correction")
    tau, spacing = 35e-12, 20e-12
    times = np.arange(-400e-12, 60e-12, spacing)
    fine = np.arange(-2000e-12, 0, 0.05e-12) + 0.025e-12
    weight = np.exp(fine / tau) / tau * 0.05e-12
    held = [np.sum(weight * np.clip((fine - time) / spacing + 0.5, 0, 1)) for time in times]
    centres, density, _ = sampling_function(list(zip(times, held)), (held[0], 0.0))
    corrected = bandwidth(centres, density, spacing)
    assert corrected == pytest.approx(1 / (2 * math.pi * tau), rel=0.03)


def test_delay_narrow_window_fails(tmp_path):
    print("a sweep that starts inside the sampling function")
    levels, ramp = read_delay(write(tmp_path, "delay.txt", sweep_lines(first=170e-12)))
    with pytest.raises(ParameterError, match="widen"):
        delay_table(levels, ramp)


def test_delay_window_ending_early_fails(tmp_path):
    print("a sweep that stops before the switch opens")
    levels, ramp = read_delay(write(tmp_path, "delay.txt", sweep_lines(first=-300e-12, count=22)))
    with pytest.raises(ParameterError, match="widen"):
        delay_table(levels, ramp)


def test_delay_swapped_edge_fails(tmp_path):
    print("held values that rise with later steps")
    lines = [" ".join(words[:3] + [str(0.4 - float(words[3]))]) if words[0] in ("step", "early") else line
             for line, words in ((line, line.split()) for line in sweep_lines())]
    levels, ramp = read_delay(write(tmp_path, "delay.txt", lines))
    with pytest.raises(ParameterError, match="swapped"):
        delay_table(levels, ramp)


def test_delay_missing_and_garbled_fail(tmp_path):
    print("missing ramp row, missing early value, a row of an unknown kind, garbled row")
    lines = sweep_lines()
    with pytest.raises(ParameterError, match="one ramp row"):
        read_delay(write(tmp_path, "delay.txt", lines[1:]))
    with pytest.raises(ParameterError, match="unknown row"):
        read_delay(write(tmp_path, "delay.txt", lines + ["late 0.168 4.7e-10 0.156"]))
    with pytest.raises(ParameterError, match="one early"):
        read_delay(write(tmp_path, "delay.txt", [line for line in lines if not line.startswith("early 0.168")]))
    with pytest.raises(ParameterError, match="not a number"):
        read_delay(os.path.join(CASES, "model_delay_garbled.txt"))


def dac_lines(share=0.4995, high=0.17, low=0.0, offsets=(-0.0032, -0.0034, -0.0035), words=(511, 256, 170, 341)):
    """DAC-run rows of an ideal two-capacitor DAC with level offsets."""
    high_offset, low_offset, reset_offset = offsets
    lines = []
    for word in words:
        level = low + reset_offset
        for index in range(9):
            bit = (word >> index) & 1
            charged = high + high_offset if bit else low + low_offset
            lines.append(f"share {word} {index} {bit} {charged} {level}")
            level = (1 - share) * level + share * charged
        lines.append(f"read {word} {level}")
    lines.append(f"references {high} {low}")
    return lines


def test_dac_fit_known_answer(tmp_path):
    print("share 0.4995 with offsets of -3.2, -3.4 and -3.5 mV")
    fitted, worst = fit_dac(read_dac(write(tmp_path, "dac.txt", dac_lines())))
    assert fitted["share"] == pytest.approx(0.4995, abs=1e-6)
    assert fitted["high_offset"] == pytest.approx(-0.0032, abs=1e-9)
    assert fitted["low_offset"] == pytest.approx(-0.0034, abs=1e-9)
    assert fitted["reset_offset"] == pytest.approx(-0.0035, abs=1e-9)
    assert worst < 1e-8


def test_dac_fit_sees_a_share_above_one_half(tmp_path):
    print("share 0.502 against 0.498")
    high = fit_dac(read_dac(write(tmp_path, "high.txt", dac_lines(share=0.502))))[0]["share"]
    low = fit_dac(read_dac(write(tmp_path, "low.txt", dac_lines(share=0.498))))[0]["share"]
    assert (high, low) == (pytest.approx(0.502, abs=1e-6), pytest.approx(0.498, abs=1e-6))


def test_dac_misfit_fails(tmp_path):
    print("a word read 1 mV away from what any share ratio gives")
    lines = dac_lines()
    index = next(number for number, line in enumerate(lines) if line.startswith("read 170"))
    lines[index] = f"read 170 {float(lines[index].split()[2]) + 0.001}"
    with pytest.raises(ParameterError, match="misses"):
        fit_dac(read_dac(write(tmp_path, "dac.txt", lines)))


def test_dac_bad_rows_fail(tmp_path):
    print("a wrong bit, a missing share, swapped references, a garbled row")
    lines = dac_lines()
    with pytest.raises(ParameterError, match="is not"):
        read_dac(write(tmp_path, "dac.txt", [line.replace("share 256 8 1", "share 256 8 0") for line in lines]))
    with pytest.raises(ParameterError, match="lacks"):
        read_dac(write(tmp_path, "dac.txt", [line for line in lines if not line.startswith("share 170 4 ")]))
    with pytest.raises(ParameterError, match="not above"):
        read_dac(write(tmp_path, "dac.txt", dac_lines(high=0.0, low=0.17)))
    with pytest.raises(ParameterError, match="not finite"):
        read_dac(os.path.join(CASES, "model_dac_garbled.txt"))


def test_comparator_offset_and_search(tmp_path):
    print("a search that ended 15 uV below the held level, and two that ran into their ends")
    row = "comparator 0.000128 2.09e-13 2.00e-13 4.47e-13 0.084 0.083985 {ups}"
    result = read_comparator(write(tmp_path, "comparator.txt", [row.format(ups=8), "decisions 12"]))
    assert result["offset"] == pytest.approx(15e-6, abs=1e-9)
    assert result["buffer_noise"] == pytest.approx(128e-6)
    for ups in (0, 12):
        with pytest.raises(ParameterError, match="end"):
            read_comparator(write(tmp_path, "comparator.txt", [row.format(ups=ups), "decisions 12"]))
    with pytest.raises(ParameterError, match="one decisions row"):
        read_comparator(write(tmp_path, "comparator.txt", [row.format(ups=8)]))


def test_input_noise_known_answer():
    print("kT/C of 200 fF on CM and CS at 300 K")
    # With CM = CS the three parts add to kT/C on the held node, and k = 0.5 doubles it at the input.
    expected = 2 * math.sqrt(1.380649e-23 * 300 / 200e-15)
    assert input_noise(300, 200e-15, 200e-15) == pytest.approx(expected, rel=1e-9)
    with pytest.raises(ParameterError):
        input_noise(300, 0.0, 200e-15)


def test_table_value():
    print("interpolation between levels")
    assert table_value([0.04, 0.168, 0.296], [0.01, 0.07, 0.14], 0.104) == pytest.approx(0.04)
    with pytest.raises(ParameterError, match="outside"):
        table_value([0.04, 0.168, 0.296], [0.01, 0.07, 0.14], 0.30)


def test_conversion_of_an_ideal_channel():
    print("ideal DAC and comparator give the floor of the held level in LSB")
    for held in np.linspace(0.0003, 0.1697, 97):
        assert convert(held, 0.5, 0.17, 0.0, 0.0, 0.0) == math.floor(held / 0.17 * 512)
    assert dac_level([1, 0, 0, 0, 0, 0, 0, 0, 1], 0.5, 0.17, 0.0, 0.0) == pytest.approx(0.17 * 257 / 512)


def test_conversion_offsets_move_the_code():
    print("a comparator offset of +1 mV and DAC levels 3.4 mV low")
    held = 0.0709
    ideal = convert(held, 0.5, 0.17, 0.0, 0.0, 0.0)
    assert convert(held, 0.5, 0.17, 0.0, 0.0, 0.001) == ideal - 3
    assert convert(held, 0.5, 0.17 - 0.0034, -0.0034, -0.0034, 0.0) == ideal + 10


def parameter_values():
    return {"head_points": 3, "head_level_v": [0.04, 0.168, 0.296], "head_signal_v": [0.01, 0.07, 0.13],
            "head_calibration_v": [0.01, 0.07, 0.13], "head_hold_s": 31.7e-9, "head_read_s": 35e-9,
            "droop_master_v_per_s": -160.0, "droop_slave_v_per_s": 40.0, "delay_points": 2,
            "delay_level_v": [0.04, 0.296], "delay_s": [-2.7e-10, -2.68e-10], "bandwidth_hz": [5e9, 5.1e9],
            "dac_share": 0.49997, "dac_high_offset_v": -0.0032, "dac_low_offset_v": -0.0034,
            "dac_reset_offset_v": -0.0034, "comparator_offset_v": 1.5e-5, "comparator_noise_v": 1.28e-4,
            "input_noise_v": 2.8e-4}


def test_parameter_file_round_trip(tmp_path):
    print("parameter file written and read back")
    path = write(tmp_path, "model.params", [format_parameters(parameter_values(), "test").rstrip()])
    values = read_parameters(path)
    assert list(values) == list(NAMES)
    assert values["delay_s"] == pytest.approx([-2.7e-10, -2.68e-10])
    assert values["dac_share"] == pytest.approx([0.49997])


def test_parameter_file_faults(tmp_path):
    print("missing parameter, not finite, wrong order, wrong count")
    values = parameter_values()
    del values["input_noise_v"]
    with pytest.raises(ParameterError, match="missing"):
        format_parameters(values, "test")
    values = parameter_values()
    values["dac_share"] = float("nan")
    with pytest.raises(ParameterError, match="finite"):
        format_parameters(values, "test")
    lines = format_parameters(parameter_values(), "test").splitlines()
    swapped = lines[:2] + [lines[3], lines[2]] + lines[4:]
    with pytest.raises(ParameterError, match="order"):
        read_parameters(write(tmp_path, "swapped.params", swapped))
    short = [line if not line.startswith("delay_s ") else "delay_s -2.7e-10" for line in lines]
    with pytest.raises(ParameterError, match="delay_points"):
        read_parameters(write(tmp_path, "short.params", short))


def test_decision_noise_adds_the_dac_kt_over_c():
    print("kT/C of 400 fF at 300 K is 101.7 uV; with 100 uV of buffer noise the decision has 142.6 uV")
    assert decision_noise(300.0, 0.0, 400e-15) == pytest.approx(101.7e-6, rel=1e-3)
    assert decision_noise(300.0, 100e-6, 400e-15) == pytest.approx(142.6e-6, rel=1e-3)
    print("twice the capacitor leaves 1/sqrt(2) of its part")
    assert decision_noise(300.0, 0.0, 800e-15) == pytest.approx(101.7e-6 / math.sqrt(2), rel=1e-3)


def test_decision_noise_with_bad_inputs_fails():
    print("a missing capacitor, a negative or garbled buffer noise fails")
    for kelvin, buffer, dac in ((300.0, 1e-4, 0.0), (300.0, -1e-4, 4e-13), (300.0, float("nan"), 4e-13), (-1.0, 1e-4, 4e-13)):
        with pytest.raises(ParameterError):
            decision_noise(kelvin, buffer, dac)


def test_settled_transfer(tmp_path):
    print("settled rows in any order give the rising static transfer")
    lines = sweep_lines() + ["settled 0.168 0.180 0.1605", "settled 0.040 0.052 0.0440", "settled 0.296 0.308 0.2760"]
    inputs, held = read_settled(write(tmp_path, "delay.txt", lines))
    assert list(inputs) == [0.052, 0.180, 0.308]
    assert list(held) == [0.0440, 0.1605, 0.2760]
    print("the sweep still reads with the settled rows beside it")
    assert len(read_delay(write(tmp_path, "delay.txt", lines))[0]) == 3


def test_settled_transfer_refuses_bad_rows(tmp_path):
    print("too few rows, a falling transfer and a garbled row must fail")
    for rows in (["settled 0.040 0.052 0.044", "settled 0.168 0.180 0.16"],
                 ["settled 0.040 0.052 0.044", "settled 0.168 0.180 0.03", "settled 0.296 0.308 0.276"],
                 ["settled 0.040 0.052", "settled 0.168 0.180 0.16", "settled 0.296 0.308 0.276"]):
        with pytest.raises(ParameterError):
            read_settled(write(tmp_path, "delay.txt", sweep_lines() + rows))


def test_pole_matches_the_gain_at_the_sine(tmp_path):
    print("two poles of 35 ps: the pole gives their gain at 1 GHz, not their 3-dB point")
    tau, spacing = 35e-12, 1e-12
    times = np.arange(0, 40 * tau, spacing)
    single = np.exp(-times / tau) / tau
    double = np.convolve(single, single)[:len(times)] * spacing
    centres = times + spacing / 2
    gain = 1 / (1 + (2 * math.pi * 1e9 * tau) ** 2)
    expected = 1e9 / math.sqrt(1 / gain ** 2 - 1)
    assert pole_at(centres, double, 0.0, 1e9) == pytest.approx(expected, rel=0.01)
    assert pole_at(centres, single, 0.0, 1e9) == pytest.approx(1 / (2 * math.pi * tau), rel=0.01)

    print("a flat transform has no pole")
    with pytest.raises(ParameterError):
        pole_at(centres[:3], np.array([0.0, 1.0, 0.0]), 0.0, 1e6)

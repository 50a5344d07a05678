#!/usr/bin/env python3
"""Channel model at one corner."""

import os
import re
import resource
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from gisamp.calibration import LSB, CalibrationError, fit, output_code  # noqa: E402
from gisamp.converter import ConverterError, agreement_lsb, inl, sndr_db  # noqa: E402
from gisamp.model_parameters import ParameterError, read_settled  # noqa: E402
from gisamp.records import read_log, read_table  # noqa: E402
from gisamp.sine_fit import SineFitError, fit_sine, read_strobes, read_tracked, tracking_error  # noqa: E402

from characterise import CharacterisationError, run_deck  # noqa: E402

# Records of the model, noise on for the sine only
SWEEP = {"first": 0.034, "last": 0.302, "points": 2145}
SINE = {"dc": 0.168, "amplitude": 0.9 * 0.128, "frequency": 1.0e9, "points": 8000, "cycles": 127}
SEEDS = (1, 2)
MODEL_SOURCES = ["model/model_bench.sv", "model/gisamp_model.sv", "model/gisamp_analog.sv", "rtl/sar_sequencer.sv"]
COSIM_SOURCES = ["rtl/sar_sequencer.sv", "benches/sar_cosim.sv"]
CHANNEL_NAMES = ("vcal_low_v", "vcal_high_v", "raw_cal_low", "raw_cal_high", "raw_signal", "read_failures")

# Edges and levels of the transistor channel run that the model repeats
TIMING_NAMES = ("clkc_rise_s", "clks_rise_s", "reset_release_s", "start_first_s", "start_second_s", "start_third_s",
                "vcal_low_v", "vcal_high_v", "vin_sampled_v")

# Sine of the transistor sine deck
SINE_DECK_NAMES = ("sine_dc_v", "sine_amplitude_v", "sine_frequency_hz")


class ModelError(RuntimeError):
    """A run of the model bench failed."""


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise ModelError(f"{name} is not set; run this inside signoff's model bench")
    return value


def expand(path, lines):
    """Inline a testbench file and its bench includes, leaving out the leaf cells."""
    with open(os.path.join(ROOT, path)) as handle:
        for line in handle:
            match = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
            if match is None:
                lines.append(line.replace("$ROOT/build/rtl/sar_cosim.vvp", "./sar_cosim.vvp"))
            elif match[1].startswith("cells/") and match[1] != "cells/gisamp.spice":
                continue
            elif match[1].startswith("benches/"):
                expand(match[1], lines)
            else:
                lines.append(f".include {os.path.join(ROOT, match[1])}\n")


def channel_deck(directory):
    """The channel testbench on the corner's netlist, written into directory."""
    lines = []
    expand("benches/channel.sp", lines)
    title, body = lines[0], [line for line in lines[1:] if line.strip().lower() != ".end"]
    deck = [title, f".include {environment('SIGNOFF_HEADER')}\n", f".include {environment('SIGNOFF_NETLIST')}\n"]
    deck += body + [".end\n"]
    path = os.path.join(directory, "channel.sp")
    with open(path, "w") as handle:
        handle.writelines(deck)
    return path


STARTED = []


def run(command, directory, log):
    """Start a command with its output in a log."""
    print(f"* running {' '.join(os.path.basename(word) for word in command[:3])} ...", flush=True)
    process = subprocess.Popen(command, cwd=directory, stdout=open(log, "w"), stderr=subprocess.STDOUT)
    STARTED.append(process)
    return process


def finish(process, log, what):
    if process.wait() != 0:
        with open(log, errors="replace") as handle:
            tail = handle.readlines()[-15:]
        raise ModelError(f"{what} failed with status {process.returncode}:\n{''.join(tail)}")


def transistor_codes(log):
    """Raw codes and calibration levels of the transistor channel run."""
    figures = read_log(log, CHANNEL_NAMES, ModelError)
    if figures["read_failures"] != 0:
        raise ModelError("a conversion of the transistor channel did not finish")
    codes = {}
    for name in ("cal_low", "cal_high", "signal"):
        value = figures[f"raw_{name}"]
        if value != int(value):
            raise ModelError(f"raw_{name} = {value} is not a whole code")
        codes[name] = int(value)
    return codes, figures["vcal_low_v"], figures["vcal_high_v"]


def channel_timing(log):
    """Edges and levels of the transistor channel run, as the model bench's plusargs."""
    figures = read_log(log, TIMING_NAMES, ModelError)
    for name, value in figures.items():
        if value < 0:
            raise ModelError(f"the transistor channel run gave no {name}")
    return {name: f"{value:.6e}" for name, value in figures.items()}


def model_run(directory, vvp, mode, out, settings, quiet, seed=1):
    arguments = [f"+{key}={value}" for key, value in settings.items()]
    command = ["vvp", "-n", vvp, f"+mode={mode}", f"+out={out}", f"+gisamp_params={os.path.join(directory, 'model.params')}",
               f"+gisamp_seed={seed}"] + (["+gisamp_quiet"] if quiet else []) + arguments
    log = os.path.join(directory, f"{os.path.splitext(os.path.basename(out))[0]}.log")
    process = run(command, directory, log)
    finish(process, log, f"the model's {mode} run")
    return os.path.join(directory, out)


def read_model_channel(path):
    codes = {}
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if not words or words[0].startswith("#"):
                continue
            if len(words) != 3 or words[0] not in ("cal_low", "cal_high", "signal") or not words[1].isdigit():
                raise ModelError(f"{path}: cannot read {line.strip()!r}")
            codes[words[0]] = int(words[1])
    return codes


def calibrated(rows):
    """Output codes of a record whose first two rows are the calibration conversions."""
    if len(rows) < 3:
        raise ModelError("the record holds no conversion after its calibration")
    (low, raw_low), (high, raw_high) = rows[0], rows[1]
    calibration = fit(low, int(raw_low), high, int(raw_high))
    return [output_code(int(raw), calibration) for _, raw in rows[2:]], calibration


def main():
    directory = environment("SIGNOFF_DIR")
    corner = environment("SIGNOFF_CORNER")
    print(f"* model bench at {corner}", flush=True)

    # Build the sequencer for the transistor run and the model
    for command in (["iverilog", "-g2012", "-o", "sar_cosim.vvp"] + [os.path.join(ROOT, s) for s in COSIM_SOURCES],
                    ["iverilog", "-g2012", "-o", "model.vvp"] + [os.path.join(ROOT, s) for s in MODEL_SOURCES]):
        process = run(command, directory, os.path.join(directory, "iverilog.log"))
        finish(process, os.path.join(directory, "iverilog.log"), "iverilog")

    # Run the transistor channel beside the block runs
    deck = channel_deck(directory)
    channel_log = os.path.join(directory, "channel.log")
    channel = run(["ngspice", "-b", deck], directory, channel_log)
    blocks_log = os.path.join(directory, "characterise.log")
    blocks = run([sys.executable, os.path.join(ROOT, "model/characterise.py")], ROOT, blocks_log)
    finish(blocks, blocks_log, "the block runs")

    # Run the transistor sine through the head while the channel runs
    print("* running benches/model_sine.sp", flush=True)
    sine_cpu = run_deck("model_sine", "model_sine.txt", directory)
    print(f"* model_sine done in {sine_cpu:.1f} CPU s", flush=True)
    finish(channel, channel_log, "the transistor channel run")
    print(f"* block runs done, parameters in model.params", flush=True)

    # Compare the model's tracked input with the transistor sine
    clks, _, held = read_strobes(os.path.join(directory, "model_sine.txt"))
    head = fit_sine(clks, held)
    print(f"* transistor sine: amplitude {head['amplitude'] * 1e3:.3f} mV, second {head['second_dbc']:.2f} dBc, "
          f"third {head['third_dbc']:.2f} dBc, SNDR {head['sndr_db']:.2f} dB over {len(held)} strobes")
    sine = read_log(os.path.join(directory, "model_sine.log"), SINE_DECK_NAMES, ModelError)
    instants = os.path.join(directory, "sine_instants.txt")
    with open(instants, "w") as handle:
        handle.writelines(f"{instant:.9e}\n" for instant in clks)
    timing = channel_timing(channel_log)
    track = {"instants": instants, "dc": sine["sine_dc_v"], "amplitude": sine["sine_amplitude_v"],
             "frequency": sine["sine_frequency_hz"]}
    _, tracked = read_tracked(model_run(directory, "model.vvp", "track", "model_track.txt", {**timing, **track},
                                        quiet=True))
    inputs, settled = read_settled(os.path.join(directory, "model_delay.txt"))
    tracking = tracking_error(held, tracked, inputs, settled)
    print(f"* model against the transistor sine: largest difference {tracking * 1e3:.4f} mV")

    # Compare the three conversions of the channel testbench
    transistors, level_low, level_high = transistor_codes(channel_log)
    gain = fit(level_low, transistors["cal_low"], level_high, transistors["cal_high"])[1]
    model = read_model_channel(model_run(directory, "model.vvp", "channel", "model_channel.txt", timing, quiet=True))
    for name in ("cal_low", "cal_high", "signal"):
        print(f"* {name}: transistors raw {transistors[name]}, model raw {model.get(name)}")
    agreement = agreement_lsb(model, transistors, gain * LSB)

    # Sweep every code for the INL
    rows = read_table(model_run(directory, "model.vvp", "sweep", "model_sweep.txt", {**timing, **SWEEP}, quiet=True), 2,
                      ModelError)
    codes, _ = calibrated(rows)
    levels = [level for level, _ in rows[2:]]
    error, worst_inl = inl(levels, codes)
    with open(os.path.join(directory, "model_inl.txt"), "w") as handle:
        handle.write("# model INL at each code transition, LSB\n")
        handle.writelines(f"{code} {value:.4f}\n" for code, value in enumerate(error, 1))

    # Take the sine record with two seeds
    sndr = []
    for seed in SEEDS:
        out = f"model_sine_{seed}.txt"
        rows = read_table(model_run(directory, "model.vvp", "sine", out, {**timing, **SINE}, quiet=False, seed=seed), 2,
                          ModelError)
        codes, _ = calibrated(rows)
        sndr.append(sndr_db(codes, SINE["cycles"]))
        print(f"* seed {seed}: SNDR {sndr[-1]:.2f} dB over {len(codes)} samples")

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"* CPU time of the bench's runs: {used.ru_utime + used.ru_stime:.0f} s")
    print(f"agreement_lsb = {agreement:.4g}")
    print(f"head_sine_sndr_db = {head['sndr_db']:.4g}")
    print(f"head_sine_second_dbc = {head['second_dbc']:.4g}")
    print(f"sine_model_error_mv = {tracking * 1e3:.4g}")
    print(f"inl_lsb = {worst_inl:.4g}")
    print(f"sndr_db = {min(sndr):.4g}")
    print(f"sndr_seed_difference_db = {abs(sndr[0] - sndr[1]):.3g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ModelError, CalibrationError, ConverterError, CharacterisationError, ParameterError, SineFitError,
            OSError) as problem:
        # Stop the runs still going, so a failed bench leaves nothing behind
        for process in STARTED:
            if process.poll() is None:
                process.kill()
        print(f"run_model: {problem}", file=sys.stderr)
        sys.exit(1)

#!/usr/bin/env python3
"""Block runs that give the channel model its parameters."""

import os
import re
import resource
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from gisamp.model_parameters import (ParameterError, convert, decision_noise, delay_table, fit_dac,  # noqa: E402
                                     format_parameters, input_noise, read_comparator, read_dac, read_delay,
                                     read_head, table_value)

# Cells that the decks instantiate, as the netlist must define them
CELLS = ("sampler", "follower", "serial_dac", "comparator", "bias", "strobe_driver", "dac_driver")

# Decks in the order they run, with their output files
DECKS = (("model_head", "model_head.txt"), ("model_delay", "model_delay.txt"),
         ("model_dac", "model_dac.txt"), ("model_comparator", "model_comparator.txt"))

# Conversions of the channel testbench, for the predicted raw codes: path and level (V)
CHANNEL_INPUTS = (("calibration", 0.070), ("calibration", 0.266), ("signal", 0.168))

# Log lines that void a run
FAILURES = re.compile(r"error|failed!|timestep too small|aborted|singular matrix", re.IGNORECASE)


class CharacterisationError(RuntimeError):
    """A block run failed or could not start."""


def environment():
    """The settings that signoff gives a command bench."""
    names = ("SIGNOFF_CORNER", "SIGNOFF_TEMP", "SIGNOFF_VDD", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise CharacterisationError(f"{', '.join(missing)} not set; run this inside signoff's model bench")
    settings = {name: os.environ[name] for name in names}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.path.isfile(settings[name]):
            raise CharacterisationError(f"{name} names {settings[name]}, which is not a file")
    try:
        settings["kelvin"] = float(settings["SIGNOFF_TEMP"]) + 273.15
    except ValueError:
        raise CharacterisationError(f"SIGNOFF_TEMP = {settings['SIGNOFF_TEMP']!r} is not a temperature") from None
    return settings


def check_netlist(path):
    """Check that the netlist defines every cell that the decks use."""
    with open(path) as handle:
        defined = {match[1].lower() for match in re.finditer(r"^\s*\.subckt\s+(\S+)", handle.read(),
                                                              re.IGNORECASE | re.MULTILINE)}
    missing = [cell for cell in CELLS if cell not in defined]
    if missing:
        raise CharacterisationError(f"{path} defines no {', '.join(missing)}")


def log_problem(text, name):
    """What voids a deck's log, or None: an error line, or no count of failed measures at zero."""
    bad = [line.strip() for line in text.splitlines() if FAILURES.search(line)]
    if bad:
        return f"{name}: {bad[0]!r}"
    if f"{name.removeprefix('model_')}_failures = 0" not in text.splitlines():
        return f"{name} did not report its measures as complete"
    return None


def run_deck(name, output, folder):
    """Run one deck in the run folder and check its log; returns its CPU time in s."""
    deck = os.path.join(ROOT, "benches", f"{name}.sp")
    log = os.path.join(folder, f"{name}.log")
    result = os.path.join(folder, output)
    if os.path.exists(result):
        os.remove(result)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle, stderr=subprocess.STDOUT).returncode
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    if status != 0:
        raise CharacterisationError(f"ngspice stopped with status {status} on {name}; see {log}")

    with open(log, errors="replace") as handle:
        problem = log_problem(handle.read(), name)
    if problem:
        raise CharacterisationError(f"{problem}; see {log}")
    if not os.path.exists(result):
        raise CharacterisationError(f"{name} wrote no {output}")
    return cpu


def characterise(settings):
    """Run every deck, derive the parameters and write model.params; returns the parameters."""
    folder = settings["SIGNOFF_DIR"]
    corner = settings["SIGNOFF_CORNER"]
    print(f"* characterising the channel's blocks at {corner}, {settings['SIGNOFF_VDD']} V, "
          f"{settings['SIGNOFF_TEMP']} C")
    check_netlist(settings["SIGNOFF_NETLIST"])
    print(f"* netlist {settings['SIGNOFF_NETLIST']} defines {', '.join(CELLS)}")

    # Run the decks one after another
    total = 0.0
    for name, output in DECKS:
        print(f"* running benches/{name}.sp", flush=True)
        cpu = run_deck(name, output, folder)
        total += cpu
        print(f"* {name} done in {cpu:.1f} CPU s", flush=True)
    print(f"* block runs took {total:.1f} CPU s")

    # Derive the head tables and droops
    head = read_head(os.path.join(folder, "model_head.txt"))
    print(f"* head: {len(head['levels'])} levels, hold {head['hold'] * 1e9:.2f} ns, "
          f"read {head['read'] * 1e9:.1f} ns after the transfer")

    # Derive the delay and bandwidth tables
    levels, ramp = read_delay(os.path.join(folder, "model_delay.txt"))
    delays = delay_table(levels, ramp)
    for level, delay, bandwidth in delays:
        print(f"* level {level:.3f} V: delay {delay * 1e12:.2f} ps, bandwidth {bandwidth / 1e9:.3f} GHz")

    # Fit the DAC
    references = read_dac(os.path.join(folder, "model_dac.txt"))
    dac, worst = fit_dac(references)
    print(f"* DAC: share {dac['share']:.5f}, largest word error {worst * 1e3:.4f} mV")

    # Take the comparator's offset and the noise estimates
    comparator = read_comparator(os.path.join(folder, "model_comparator.txt"))
    noise = input_noise(settings["kelvin"], comparator["master"], comparator["slave"])

    # Add the DAC's kT/C to every decision, where the noise testbench adds it to the input
    decisions = decision_noise(settings["kelvin"], comparator["buffer_noise"], comparator["dac"])

    values = {
        "head_points": len(head["levels"]),
        "head_level_v": head["levels"],
        "head_signal_v": head["signal"],
        "head_calibration_v": head["calibration"],
        "head_hold_s": head["hold"],
        "head_read_s": head["read"],
        "droop_master_v_per_s": head["droop_master"],
        "droop_slave_v_per_s": head["droop_slave"],
        "delay_points": len(delays),
        "delay_level_v": [entry[0] for entry in delays],
        "delay_s": [entry[1] for entry in delays],
        "bandwidth_hz": [entry[2] for entry in delays],
        "dac_share": dac["share"],
        "dac_high_offset_v": dac["high_offset"],
        "dac_low_offset_v": dac["low_offset"],
        "dac_reset_offset_v": dac["reset_offset"],
        "comparator_offset_v": comparator["offset"],
        "comparator_noise_v": decisions,
        "input_noise_v": noise,
    }
    comment = (f"written by model/characterise.py at {corner} ({os.environ.get('SIGNOFF_PROCESS', 'process unknown')}, "
               f"{settings['SIGNOFF_VDD']} V, {settings['SIGNOFF_TEMP']} C); noise values are estimates")
    with open(os.path.join(folder, "model.params"), "w") as handle:
        handle.write(format_parameters(values, comment))
    print(f"* wrote {os.path.join(folder, 'model.params')}")

    # Predict the channel testbench's raw codes from the parameters
    codes = []
    for path, level in CHANNEL_INPUTS:
        held = table_value(head["levels"], head[path], level)
        codes.append(convert(held, dac["share"], references["high"] + dac["high_offset"],
                             references["low"] + dac["low_offset"], references["low"] + dac["reset_offset"],
                             comparator["offset"]))
    print(f"* raw codes that these parameters give the channel testbench's conversions "
          f"(VCAL 0.070 and 0.266 V, VIN 0.168 V): {' '.join(str(code) for code in codes)}")
    print(f"* comparator offset {comparator['offset'] * 1e6:.1f} uV, noise estimates: "
          f"{decisions * 1e6:.1f} uV rms a decision at CS (DAC kT/C included), {noise * 1e6:.1f} uV rms a sample at VIN")
    return values


def main():
    try:
        characterise(environment())
    except (CharacterisationError, ParameterError, OSError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

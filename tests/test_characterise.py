"""Tests of the model characterisation's checks on its inputs and logs."""

import importlib.util
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPEC = importlib.util.spec_from_file_location("characterise", os.path.join(ROOT, "model", "characterise.py"))
characterise = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(characterise)


def netlist(folder, cells):
    path = os.path.join(folder, "cells.spice")
    with open(path, "w") as handle:
        for cell in cells:
            handle.write(f".subckt {cell} A B\nr1 A B 1k\n.ends {cell}\n")
    return path


def test_netlist_with_every_cell(tmp_path):
    print("netlist that defines every cell, in upper case for one")
    cells = list(characterise.CELLS)
    cells[0] = cells[0].upper()
    characterise.check_netlist(netlist(tmp_path, cells))


def test_netlist_without_the_sampler_fails(tmp_path):
    print("netlist without the sampler")
    with pytest.raises(characterise.CharacterisationError, match="sampler"):
        characterise.check_netlist(netlist(tmp_path, [cell for cell in characterise.CELLS if cell != "sampler"]))


def test_log_checks():
    print("a clean log, two failed measures, a stopped transient and a missing count")
    clean = "running the head transient\nhead_failures = 0\n"
    assert characterise.log_problem(clean, "model_head") is None
    assert "out of interval" in characterise.log_problem(
        "Error: measure  strobe_at  when(WHEN) : out of interval\nhead_failures = 0\n", "model_head")
    assert "failed!" in characterise.log_problem(
        " meas tran c1_level find v(c1) at=2.6e-08 failed!\nhead_failures = 0\n", "model_head")
    assert "Timestep too small" in characterise.log_problem(
        "doAnalyses: TRAN:  Timestep too small\nhead_failures = 0\n", "model_head")
    assert "complete" in characterise.log_problem("head_failures = 2\n", "model_head")
    assert "complete" in characterise.log_problem("dac_failures = 0\n", "model_head")


def test_environment_must_come_from_signoff(monkeypatch):
    print("no SIGNOFF_NETLIST in the environment")
    for name in ("SIGNOFF_CORNER", "SIGNOFF_TEMP", "SIGNOFF_VDD", "SIGNOFF_DIR", "SIGNOFF_HEADER"):
        monkeypatch.setenv(name, "x")
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(characterise.CharacterisationError, match="SIGNOFF_NETLIST"):
        characterise.environment()

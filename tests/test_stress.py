"""Tests of the terminal-voltage stress measurement."""

import os

import numpy as np
import pytest

from gisamp.stress import THICK_OXIDE, THIN_OXIDE, StressError, flatten, largest_pair, read_netlist, read_raw

CASES = os.path.join(os.path.dirname(__file__), "cases")


def write_raw(path, names, data, declared_points=None):
    """Write an ngspice binary raw file of real vectors."""
    lines = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {declared_points or len(data)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    with open(path, "wb") as handle:
        handle.write(("\n".join(lines) + "\nBinary:\n").encode())
        handle.write(np.asarray(data, dtype="<f8").tobytes())


def run(tmp_path, gate_peak, mid_dip):
    """Three time points of the test deck's nodes."""
    names = ["time", "v(vdd)", "v(in)", "v(gate)", "v(out)", "v(xtop.mid)"]
    data = [[0.0, 1.2, 0.1, 0.0, 0.1, 0.1],
            [1e-10, 1.2, 0.2, gate_peak, 0.2, mid_dip],
            [2e-10, 1.2, 0.3, 0.0, 0.2, 0.2]]
    path = tmp_path / "stress.raw"
    write_raw(path, names, data)
    return read_raw(path)


def devices(kinds):
    subcircuits, top = read_netlist(os.path.join(CASES, "stress_deck.sp"))
    return flatten(subcircuits, top, kinds)


def test_netlist_is_flattened():
    print("one thin and one thick switch inside xtop")
    thin = devices(THIN_OXIDE)
    thick = devices(THICK_OXIDE)
    assert thin == [("xtop.xthin", "sg13_lv_nmos", {"d": "in", "g": "gate", "s": "xtop.mid", "b": "0"})]
    assert thick == [("xtop.xthick", "sg13_hv_nmos", {"d": "xtop.mid", "g": "gate", "s": "out", "b": "0"})]


def test_known_gate_to_bulk(tmp_path):
    print("gate at 1.5 V against a grounded bulk")
    names, data = run(tmp_path, 1.5, 0.2)
    value, device, pair = largest_pair(devices(THIN_OXIDE), names, data)
    assert value == pytest.approx(1.5)
    assert (device, pair) == ("xtop.xthin", "gb")


def test_sign_is_ignored(tmp_path):
    print("inner node 1.7 V below the input")
    names, data = run(tmp_path, 1.0, -1.5)
    value, device, pair = largest_pair(devices(THIN_OXIDE), names, data)
    assert value == pytest.approx(2.5)
    assert pair == "gs"


def test_worst_device_in_both_orders(tmp_path):
    print("the thick switch worse, then listed first")
    names, data = run(tmp_path, 1.0, -1.5)
    both = devices(THIN_OXIDE + THICK_OXIDE)
    for order in (both, both[::-1]):
        value, device, _ = largest_pair(order, names, data)
        assert value == pytest.approx(2.5)
        assert device in ("xtop.xthin", "xtop.xthick")
    names, data = run(tmp_path, 2.0, 0.2)
    for order in (both, both[::-1]):
        value, device, pair = largest_pair(order, names, data)
        assert value == pytest.approx(2.0)
        assert pair == "gb"


def test_missing_node_fails(tmp_path):
    print("run without the inner node")
    names, data = run(tmp_path, 1.5, 0.2)
    with pytest.raises(StressError, match="xtop.mid"):
        largest_pair(devices(THIN_OXIDE), names[:-1], data[:, :-1])


def test_truncated_raw_fails(tmp_path):
    print("raw file with fewer points than declared")
    path = tmp_path / "short.raw"
    write_raw(path, ["time", "v(a)"], [[0.0, 1.0], [1.0, 2.0]], declared_points=3)
    with pytest.raises(StressError, match="declared"):
        read_raw(path)


def test_text_raw_and_missing_files_fail(tmp_path):
    print("ASCII raw file, missing raw file and missing deck")
    path = tmp_path / "text.raw"
    path.write_text("Title: test\nNo. Variables: 1\nNo. Points: 1\nVariables:\n\t0\ttime\ttime\nValues:\n 0\t0.0\n")
    with pytest.raises(StressError, match="binary"):
        read_raw(path)
    with pytest.raises(FileNotFoundError):
        read_raw(tmp_path / "none.raw")
    with pytest.raises(StressError, match="missing"):
        read_netlist(os.path.join(CASES, "no_such_deck.sp"))

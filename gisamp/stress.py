"""Largest voltage across MOS terminal pairs in a transient run."""

import itertools
import os
import re

import numpy as np

THIN_OXIDE = ("sg13_lv_nmos", "sg13_lv_pmos")
THICK_OXIDE = ("sg13_hv_nmos", "sg13_hv_pmos")
TERMINALS = ("d", "g", "s", "b")


class StressError(ValueError):
    """The run or its netlist cannot give the figure."""


def read_raw(path):
    """Vector names and data of an ngspice binary raw file with real vectors only."""
    with open(path, "rb") as handle:
        blob = handle.read()
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise StressError(f"{path}: no binary data section")
    header = blob[:marker].decode("ascii", errors="replace").splitlines()
    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            words = line.split()
            if len(words) < 3 or not words[0].isdigit():
                raise StressError(f"{path}: garbled variable line {line!r}")
            if len(words) > 3:
                raise StressError(f"{path}: vector {words[1]} is not a plain real vector")
            names.append(words[1].lower())
            continue
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
        if key.strip() == "Variables":
            in_variables = True
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise StressError(f"{path}: the header lacks the vector or point count") from None
    if "complex" in fields.get("Flags", ""):
        raise StressError(f"{path}: complex data")
    if count != len(names):
        raise StressError(f"{path}: {len(names)} vectors listed against {count} declared")
    data = np.frombuffer(blob, dtype="<f8", offset=marker + len(b"Binary:\n"))
    if data.size != count * points:
        raise StressError(f"{path}: {data.size} values where {count} x {points} were declared")
    return names, data.reshape(points, count)


def _logical_lines(path, seen):
    """Lines of a netlist and the files it includes, continuations joined, comments dropped."""
    path = os.path.abspath(path)
    if path in seen:
        return
    seen.add(path)
    folder = os.path.dirname(path)
    with open(path, errors="replace") as handle:
        text = handle.read()
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s[;$]", raw, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    control = False
    for line in lines:
        keyword = line.split()[0].lower()
        if keyword in (".control", ".endc"):
            control = keyword == ".control"
        elif control:
            continue
        elif keyword == ".include":
            target = line.split()[1].strip("'\"")
            yield from _logical_lines(os.path.join(folder, target), seen)
        else:
            yield line


def read_netlist(path):
    """Subcircuit definitions and top-level instances of a deck and its includes.

    Returns (subcircuits, top), where subcircuits maps a name to (ports, instances)
    and each instance is (name, nodes, cell).
    """
    if not os.path.exists(path):
        raise StressError(f"{path} is missing")
    subcircuits = {}
    top = []
    current = None
    for line in _logical_lines(path, set()):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            ports = [word.lower() for word in words[2:] if "=" not in word]
            current = (words[1].lower(), ports, [])
            continue
        if keyword == ".ends":
            if current is None:
                raise StressError(f"{path}: .ends without .subckt")
            subcircuits[current[0]] = (current[1], current[2])
            current = None
            continue
        if keyword[0] != "x":
            continue
        plain = [word.lower() for word in words[1:] if "=" not in word]
        if len(plain) < 2:
            raise StressError(f"{path}: garbled instance {line!r}")
        instance = (keyword, plain[:-1], plain[-1])
        (current[2] if current else top).append(instance)
    if current is not None:
        raise StressError(f"{path}: subcircuit {current[0]} has no .ends")
    return subcircuits, top


def flatten(subcircuits, top, kinds):
    """MOS devices of the given kinds as (path, kind, {terminal: node}), nodes named as ngspice names them."""
    devices = []

    def expand(instances, prefix, mapping):
        for name, nodes, cell in instances:
            path = prefix + name
            nets = [mapping.get(node, node if not prefix or node == "0" else prefix + node) for node in nodes]
            if cell in kinds:
                if len(nets) != 4:
                    raise StressError(f"{path}: {cell} needs four terminals, has {len(nets)}")
                devices.append((path, cell, dict(zip(TERMINALS, nets))))
            elif cell in subcircuits:
                ports, inner = subcircuits[cell]
                if len(ports) != len(nets):
                    raise StressError(f"{path}: {cell} has {len(ports)} ports, the instance {len(nets)}")
                expand(inner, path + ".", dict(zip(ports, nets)))

    expand(top, "", {})
    return devices


def largest_pair(devices, names, data):
    """Largest |V(a) - V(b)| over time and terminal pairs, with its device and pair."""
    if not devices:
        raise StressError("no MOS device of the asked kinds in the netlist")
    columns = {name: index for index, name in enumerate(names)}

    def voltage(node):
        if node == "0":
            return np.zeros(len(data))
        for key in (f"v({node})", node):
            if key in columns:
                return data[:, columns[key]]
        raise StressError(f"node {node} is not in the run's vectors")

    cache = {}
    worst = (-1.0, None, None)
    for path, _, terminals in devices:
        for first, second in itertools.combinations(TERMINALS, 2):
            nodes = tuple(sorted((terminals[first], terminals[second])))
            if nodes[0] == nodes[1]:
                value = 0.0
            elif nodes in cache:
                value = cache[nodes]
            else:
                value = float(np.max(np.abs(voltage(nodes[0]) - voltage(nodes[1]))))
                cache[nodes] = value
            if value > worst[0]:
                worst = (value, path, first + second)
    return worst

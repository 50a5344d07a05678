#!/usr/bin/env python3
"""Solver-tolerance study of the testbenches."""

import argparse
import csv
import math
import re
import shutil
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/gisamp.toml"
WORK = ROOT / "build" / "convergence"
SETS = ("base", "tight")

# ngspice's own values where a deck sets none
DEFAULTS = {"reltol": 1e-3, "chgtol": 1e-14}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SCALES = (("meg", 1e6), ("t", 1e12), ("g", 1e9), ("k", 1e3), ("m", 1e-3), ("u", 1e-6), ("n", 1e-9), ("p", 1e-12),
          ("f", 1e-15))
OPTION = re.compile(r"\s*\.options?\b|\s*\.opt\b", re.IGNORECASE)
CONTROL_OPTION = re.compile(r"\s*option\b", re.IGNORECASE)
TOLERANCE = re.compile(rf"\b(reltol|chgtol)(\s*=\s*)({NUMBER})([a-z]*)", re.IGNORECASE)
INCLUDE = re.compile(r"\s*\.include\s+[\"']?([^\"'\s]+)", re.IGNORECASE)
FIGURE = re.compile(r"\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)")
SUMMARY_ITEM = re.compile(r"[\w.]+=[-+]?(?:\d|\.\d|inf)[^\s,]*")


class StudyError(RuntimeError):
    """The study could not prepare, run or read a bench."""


def spice_number(digits, suffix, where):
    value = float(digits)
    suffix = suffix.lower()
    for prefix, scale in SCALES:
        if suffix.startswith(prefix):
            return value * scale
    if suffix:
        raise StudyError(f"{where}: cannot read the suffix {suffix!r} of {digits}{suffix}")
    return value


def statements(lines):
    """Yield (first, last, text, in_control) for each statement, continuation lines joined."""
    index, in_control = 0, False
    while index < len(lines):
        first = index
        text = lines[index].rstrip("\n")
        while index + 1 < len(lines) and lines[index + 1].lstrip().startswith("+"):
            index += 1
            text += " " + lines[index].lstrip()[1:].rstrip("\n")
        word = text.strip().lower()
        if word.startswith(".control"):
            in_control = True
        elif word.startswith(".endc"):
            in_control = False
        yield first, index, text, in_control
        index += 1


def is_option(text, in_control):
    return bool(OPTION.match(text)) or in_control and bool(CONTROL_OPTION.match(text))


def resolve(name, root, including):
    """The file that an .include names, or None for one outside the tree, such as $SIGNOFF_HEADER."""
    if "$" in name:
        return None
    for base in (root, including.parent):
        path = (base / name).resolve()
        if path.is_file() and path.is_relative_to(root):
            return path
    return None


def effective(path, root, seen=()):
    """The reltol and chgtol that a deck ends with, as ngspice reads its lines and then its .control block."""
    if path in seen:
        raise StudyError(f"{path} includes itself")
    lines = path.read_text().splitlines(keepends=True)
    parsed, control = {}, {}
    for _, _, text, in_control in statements(lines):
        match = INCLUDE.match(text)
        if match and not in_control:
            included = resolve(match[1], root, path)
            if included is not None:
                inner, inner_control = effective(included, root, (*seen, path))
                parsed |= inner
                control |= inner_control
        elif is_option(text, in_control):
            for name, _, digits, suffix in TOLERANCE.findall(text):
                (control if in_control else parsed)[name.lower()] = spice_number(digits, suffix, path)
    return parsed, control


def settings(path, root):
    parsed, control = effective(path, root)
    return DEFAULTS | parsed | control


def sets_options(path, root):
    """Whether a file or its includes hold any .option line."""
    lines = path.read_text().splitlines(keepends=True)
    for _, _, text, in_control in statements(lines):
        match = INCLUDE.match(text)
        if match and not in_control:
            included = resolve(match[1], root, path)
            if included is not None and sets_options(included, root):
                return True
        elif is_option(text, in_control):
            return True
    return False


def divide_options(path, factor):
    """Divide every reltol and chgtol that the file's option lines set; returns the changes made."""
    lines = path.read_text().splitlines(keepends=True)
    changes = []
    for first, last, text, in_control in list(statements(lines)):
        if not is_option(text, in_control):
            continue
        for index in range(first, last + 1):
            def divide(match):
                value = spice_number(match[3], match[4], path) / factor
                changes.append(f"{match[1].lower()} {match[3]}{match[4]} -> {value:.6g}")
                return f"{match[1]}{match[2]}{value:.6g}"
            lines[index] = TOLERANCE.sub(divide, lines[index])
    path.write_text("".join(lines))
    return changes


def add_missing(path, root, factor):
    """Add an .option line for the tolerances that a deck leaves at ngspice's defaults."""
    parsed, control = effective(path, root)
    missing = [name for name in DEFAULTS if name not in parsed and name not in control]
    if not missing:
        return None
    lines = path.read_text().splitlines(keepends=True)

    # Place it after the deck's last option line or include of options, else after its last include
    anchor = last_include = 0
    for _, last, text, in_control in statements(lines):
        if in_control:
            continue
        match = INCLUDE.match(text)
        included = resolve(match[1], root, path) if match else None
        if OPTION.match(text) or included is not None and sets_options(included, root):
            anchor = last
        if match:
            last_include = last
    anchor = anchor or last_include
    line = ".option " + " ".join(f"{name}={DEFAULTS[name] / factor:.6g}" for name in missing) + "\n"
    lines.insert(anchor + 1, line)
    path.write_text("".join(lines))
    return line.strip()


def copy_tree(destination):
    """Copy the project without its build folder, then the layouts and the compiled sequencer."""
    if destination.exists():
        shutil.rmtree(destination)
    top = shutil.ignore_patterns("build", ".git", "__pycache__", ".pytest_cache", "*.raw")
    inner = shutil.ignore_patterns("__pycache__", ".pytest_cache", "*.raw")
    shutil.copytree(ROOT, destination, ignore=lambda folder, names: (top if Path(folder) == ROOT else inner)(folder, names))
    for part in ("layout", "rtl"):
        source = ROOT / "build" / part
        if not source.is_dir():
            raise StudyError(f"{source} is missing; run make -s cosim layout first")
        shutil.copytree(source, destination / "build" / part)


def tighten(root, factor):
    decks = sorted((root / "benches").glob("*.sp"))
    for path in sorted((root / "benches").glob("*.inc")) + decks:
        for change in divide_options(path, factor):
            print(f"  {path.relative_to(root)}: {change}")
    for path in decks:
        added = add_missing(path, root, factor)
        if added:
            print(f"  {path.relative_to(root)}: added {added}")


def check_tightening(base, tight, factor):
    """Check that every deck of the tight tree ends with both tolerances divided by the factor."""
    for path in sorted((base / "benches").glob("*.sp")):
        before = settings(path, base)
        after = settings(tight / path.relative_to(base), tight)
        for name in DEFAULTS:
            if not math.isclose(before[name] / after[name], factor, rel_tol=1e-4):
                raise StudyError(f"{path.relative_to(base)}: {name} goes from {before[name]:g} to {after[name]:g}, "
                                 f"not down by {factor:g}")


def check_decks(bench, corner, outs, factor):
    """Check that the tight run's assembled deck ends with both tolerances divided by the factor."""
    found = {}
    for kind, out in outs.items():
        deck = out / "spec" / bench / corner / "run.sp"
        if not deck.is_file():
            raise StudyError(f"{deck} is missing")
        found[kind] = settings(deck, deck.parent)
    for name in DEFAULTS:
        if not math.isclose(found["base"][name] / found["tight"][name], factor, rel_tol=1e-4):
            raise StudyError(f"the tight run of {bench} at {corner} ran at {name} {found['tight'][name]:g}, "
                             f"against {found['base'][name]:g} in the base run")


def read_config(root):
    """The benches and the specification rows of the configuration and the files it includes."""
    benches, rows, pending, seen = {}, [], [root / CONFIG], set()
    while pending:
        path = pending.pop()
        if path in seen:
            continue
        seen.add(path)
        with open(path, "rb") as handle:
            config = tomllib.load(handle)
        included = config.get("include", [])
        pending += [root / name for name in ([included] if isinstance(included, str) else included)]
        benches |= {entry["name"]: entry for entry in config.get("bench", [])}
        rows += config.get("spec", [])
    return benches, rows


def start(bench, corner, kind):
    """Start signoff sim on a bench at one corner in one tree; returns the process, its log and its run folder."""
    out = WORK / kind / "runs" / f"{bench}.{corner}"
    log = WORK / kind / f"{bench}.{corner}.log"
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "-j", "1", "--out", str(out)]
    with open(log, "w") as handle:
        process = subprocess.Popen(command, cwd=WORK / kind / "root", stdout=handle, stderr=subprocess.STDOUT)
    return process, log, out


def finish(kind, process, begin):
    status = process.wait()
    print(f"  {kind} done after {time.monotonic() - begin:.0f} s, signoff status {status}", flush=True)


def run_pair(bench, corner, entry):
    """Run a bench at one corner in both trees; returns {tree: (process, log, run folder)}."""
    # Let a command bench's two runs take turns, because each starts simulations of its own
    side_by_side = "command" not in entry
    print(f"convergence: {bench} at {corner}, " + ("base and tight side by side" if side_by_side else "base then tight"),
          flush=True)
    begin, runs = time.monotonic(), {}
    for kind in SETS:
        runs[kind] = start(bench, corner, kind)
        if not side_by_side:
            finish(kind, runs[kind][0], begin)
    if side_by_side:
        for kind in SETS:
            finish(kind, runs[kind][0], begin)
    return runs


def check_summary(bench, corner, log):
    """Find signoff's summary of the run and fail on a fault; a row outside its limit also gives status 1."""
    text = log.read_text(errors="replace")
    lines = [line for line in text.splitlines() if line.startswith(f"{bench} {corner}:")]
    if len(lines) != 1:
        raise StudyError(f"{log}: no summary line for {bench} at {corner}; last lines:\n" + "\n".join(text.splitlines()[-8:]))
    summary = lines[0].split(":", 1)[1].strip()
    summary = re.sub(r" and \d+ more$", "", summary)
    items = summary.split(", ")
    if not all(SUMMARY_ITEM.fullmatch(item) for item in items):
        raise StudyError(f"{log}: the run failed: {summary}")


def read_figures(path, prefix=""):
    """The 'name = number' lines of a log, in order, with a repeated name numbered from its second line."""
    figures, counts = {}, {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        word = match[2].rstrip(",")
        try:
            value = float(word)
        except ValueError:
            if re.match(r"[-+.\d]|nan|inf|fail", word, re.IGNORECASE):
                raise StudyError(f"{path}: cannot read {line.strip()!r}") from None
            continue
        if math.isnan(value):
            raise StudyError(f"{path}: {line.strip()!r} has no value")
        name = prefix + match[1].lower()
        counts[name] = counts.get(name, 0) + 1
        figures[name if counts[name] == 1 else f"{name}#{counts[name]}"] = value
    return figures


def read_run(bench, corner, out, entry):
    """Every figure of one run, from its logs, and the rows that signoff wrote to values.csv."""
    folder = out / "spec" / bench / corner
    if not folder.is_dir():
        found = sorted(str(path.relative_to(out)) for path in out.glob(f"spec/{bench}/*"))
        raise StudyError(f"{folder} is missing; the run left {', '.join(found) or 'nothing'}")
    main = ["command.log"] if "command" in entry else ["run.log"] + (["post.log"] if "post" in entry else [])
    figures = {}
    for name in main:
        if not (folder / name).is_file():
            raise StudyError(f"{folder / name} is missing")
        for key, value in read_figures(folder / name).items():
            figures[f"post:{key}" if key in figures else key] = value

    # Take a command bench's own decks and model runs, named by their logs
    if "command" in entry:
        for path in sorted(folder.glob("*.log")):
            if path.name not in main:
                figures |= read_figures(path, f"{path.stem}:")
    if not figures:
        raise StudyError(f"{folder} holds no line 'name = number'")

    values = out / "spec" / "values.csv"
    if not values.is_file():
        raise StudyError(f"{values} is missing")
    with open(values, newline="") as handle:
        for row in csv.DictReader(handle):
            try:
                figures[f"row:{row['row']}@{row['where']}"] = float(row["value"])
            except (KeyError, ValueError):
                raise StudyError(f"{values}: cannot read {row}") from None
    return figures


def limits_of(bench, corner, rows):
    """The figures' bounds at a corner, {figure: [(kind, bound, row)]}; stretch rows only where no other row bounds it."""
    bounds = {}
    for row in rows:
        figure = row.get("figure", "")
        if not figure.startswith(f"{bench}.") or corner not in row.get("corners", [corner]):
            continue
        for kind in ("min", "max"):
            if kind in row:
                bounds.setdefault(figure.split(".", 1)[1].lower(), []).append((kind, float(row[kind]), row))
    for name, found in bounds.items():
        firm = [bound for bound in found if not bound[2].get("stretch")]
        bounds[name] = firm or found
    return bounds


def margin_of(name, value, bounds):
    """The tightest bound on a figure and the base value's distance inside it."""
    if name.startswith("row:"):
        row_name = name[4:].split("@")[0]
        found = [(kind, bound) for entries in bounds.values() for kind, bound, row in entries if row["name"] == row_name]
    else:
        found = [(kind, bound) for kind, bound, _ in bounds.get(name.split("#")[0], [])]
    if not found:
        return None, None
    kind, bound = min(found, key=lambda item: value - item[1] if item[0] == "min" else item[1] - value)
    return f"{kind} {bound:g}", value - bound if kind == "min" else bound - value


def parse_arguments():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--benches", default="linearity,head_match,channel,model", help="benches, with commas between them")
    parser.add_argument("--corners", default="slow_cold,fast_hot", help="corners, with commas between them")
    parser.add_argument("--factor", type=float, default=3.0, help="division of reltol and chgtol in the tight runs")
    arguments = parser.parse_args()
    if arguments.factor <= 1:
        parser.error("--factor must be above 1")
    return arguments


def main():
    arguments = parse_arguments()
    benches = [name for name in arguments.benches.split(",") if name]
    corners = [name for name in arguments.corners.split(",") if name]
    entries, rows = read_config(ROOT)
    if unknown := [name for name in benches if name not in entries]:
        raise StudyError(f"no bench {', '.join(unknown)} in {CONFIG}")
    if idle := [name for name in benches if "no_corners" in entries[name]]:
        raise StudyError(f"{', '.join(idle)} run no simulator at a corner")

    # Copy the tree twice and tighten one copy
    WORK.mkdir(parents=True, exist_ok=True)
    for kind in SETS:
        print(f"convergence: copying the tree to {(WORK / kind / 'root').relative_to(ROOT)}", flush=True)
        copy_tree(WORK / kind / "root")
        shutil.rmtree(WORK / kind / "runs", ignore_errors=True)
    print(f"convergence: dividing reltol and chgtol by {arguments.factor:g} in the tight tree", flush=True)
    tighten(WORK / "tight" / "root", arguments.factor)
    check_tightening(WORK / "base" / "root", WORK / "tight" / "root", arguments.factor)

    # Run each bench at each corner in both trees
    table, failures = [], []
    for bench in benches:
        for corner in corners:
            runs = run_pair(bench, corner, entries[bench])
            figures = {}
            try:
                for kind, (_, log, out) in runs.items():
                    check_summary(bench, corner, log)
                    figures[kind] = read_run(bench, corner, out, entries[bench])
                if "deck" in entries[bench]:
                    check_decks(bench, corner, {kind: run[2] for kind, run in runs.items()}, arguments.factor)
            except (StudyError, OSError) as problem:
                failures.append(f"{bench} at {corner}: {problem}")
                print(f"  failed: {problem}", flush=True)
                continue

            # Pair the figures of the two runs
            bounds = limits_of(bench, corner, rows)
            for name in dict.fromkeys([*figures["base"], *figures["tight"]]):
                if name not in figures["base"] or name not in figures["tight"]:
                    where = "tight" if name in figures["base"] else "base"
                    failures.append(f"{bench} at {corner}: {name} is missing from the {where} run")
                    continue
                base, tight = figures["base"][name], figures["tight"][name]
                limit, margin = margin_of(name, base, bounds)
                flagged = margin is not None and abs(tight - base) > abs(margin) / 10
                table.append((bench, corner, name, base, tight, tight - base, limit, margin, flagged))

    # Print the table
    header = ("bench", "corner", "figure", "base", "tight", "difference", "limit", "margin", "")
    lines = [header] + [(bench, corner, name, f"{base:.6g}", f"{tight:.6g}", f"{difference:.3g}", limit or "",
                         "" if margin is None else f"{margin:.4g}", "MOVED" if flagged else "")
                        for bench, corner, name, base, tight, difference, limit, margin, flagged in table]
    widths = [max(len(line[column]) for line in lines) for column in range(len(header))]
    text = "\n".join("  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip() for line in lines)
    text += f"\n\nreltol and chgtol divided by {arguments.factor:g}; MOVED marks a difference above a tenth of the margin\n"
    (WORK / "table.txt").write_text(text)
    print()
    print(text)
    flagged = sum(line[-1] for line in table)
    print(f"convergence: {len(table)} figures, {flagged} moved by more than a tenth of their margin")
    for failure in failures:
        print(f"convergence: FAILED {failure}")
    return 1 if failures else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (StudyError, OSError, tomllib.TOMLDecodeError) as problem:
        print(f"convergence: {problem}", file=sys.stderr)
        sys.exit(1)

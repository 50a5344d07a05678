"""Figures of the SAR sequencer's run through the stock flow."""

import os
import re
import sys

CORNERS = ("slow", "fast")
CHECKS = {"setup": "max", "hold": "min"}

VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$")
COMPLETE = "[INFO DRT-0198] Complete detail routing."
SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")
FIELD = re.compile(r"^(Path Type|Corner):\s*(\S+)\s*$")


class FlowError(ValueError):
    """A log or report cannot give the figure."""


def route_violations(text):
    """Violations that the detailed router counted after its last iteration."""
    count = None
    final = None
    for line in text.splitlines():
        # Take each iteration's count
        match = VIOLATIONS.search(line)
        if match:
            try:
                count = int(match.group(1))
            except ValueError:
                raise FlowError(f"garbled violation count {line.strip()!r}") from None
            continue

        # Keep the count that a completed routing ended with
        if line.strip() == COMPLETE:
            if count is None:
                raise FlowError("detailed routing completed without a violation count")
            final = count
            count = None
    if final is None:
        raise FlowError("the detailed router did not complete")
    if count is not None:
        raise FlowError("a later detailed routing did not complete")
    return final


def worst_slack(text, corner, delay):
    """Smallest slack in ns of a report_checks report of one corner and path type."""
    starts = 0
    fields = {"Path Type": 0, "Corner": 0}
    slacks = []
    for line in text.splitlines():
        # Count the paths
        if line.startswith("Startpoint:"):
            starts += 1
            continue

        # Check that every path is of the corner and type asked for
        field = FIELD.match(line)
        if field:
            name, value = field.groups()
            wanted = corner if name == "Corner" else delay
            if value != wanted:
                raise FlowError(f"a path of {name.lower()} {value} where {wanted} was asked for")
            fields[name] += 1
            continue

        # Read the slack of each path
        if "slack (" in line:
            match = SLACK.match(line)
            if not match:
                raise FlowError(f"garbled slack line {line.strip()!r}")
            slacks.append(float(match.group(1)))
    if not slacks:
        raise FlowError(f"no {delay} paths at corner {corner}")
    if len(slacks) != starts:
        raise FlowError(f"{starts} paths with {len(slacks)} slacks at corner {corner}")
    for name, count in fields.items():
        if count != starts:
            raise FlowError(f"{starts} paths with {count} {name.lower()} lines at corner {corner}")
    return min(slacks)


def corner_slack(reports, corner):
    """Worst of setup and hold slack at one corner, from texts keyed by check name."""
    missing = [check for check in CHECKS if check not in reports]
    if missing:
        raise FlowError(f"no {' or '.join(missing)} report at corner {corner}")
    return min(worst_slack(reports[check], corner, delay) for check, delay in CHECKS.items())


def read(path):
    """Text of a log or report that must exist."""
    if not os.path.isfile(path):
        raise FlowError(f"{path}: missing")
    with open(path, encoding="utf-8", errors="replace") as handle:
        return handle.read()


def figures(route_log, reports_dir):
    """Violation count and each corner's worst slack, by figure name."""
    result = {"route_violations": route_violations(read(route_log))}
    for corner in CORNERS:
        reports = {
            check: read(os.path.join(reports_dir, f"slack_{corner}_{check}.rpt"))
            for check in CHECKS
        }
        result[f"slack_{corner}_ns"] = corner_slack(reports, corner)
    return result


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m gisamp.flow ROUTE_LOG REPORTS_DIR", file=sys.stderr)
        return 2
    try:
        values = figures(argv[1], argv[2])
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

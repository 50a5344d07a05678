"""Readers for the files that the testbenches write."""

import math
import re


def read_table(path, columns, error):
    """Rows of `columns` whitespace-separated numbers; '#' starts a comment line."""
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words or words[0].startswith("#"):
                continue
            if len(words) != columns:
                raise error(f"{path}:{number}: expected {columns} numbers, got {line.strip()!r}")
            try:
                values = tuple(float(word) for word in words)
            except ValueError:
                raise error(f"{path}:{number}: not a number in {line.strip()!r}") from None
            if not all(math.isfinite(value) for value in values):
                raise error(f"{path}:{number}: value is not finite")
            rows.append(values)
    return rows


def read_log(path, names, error):
    """Last number printed as `name = value` in a run log, for each of names."""
    texts = {}
    with open(path, errors="replace") as handle:
        for line in handle:
            match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
            if match and match[1] in names:
                texts[match[1]] = match[2]
    missing = [name for name in names if name not in texts]
    if missing:
        raise error(f"{path} lacks {', '.join(missing)}")
    values = {}
    for name, text in texts.items():
        try:
            values[name] = float(text)
        except ValueError:
            raise error(f"{name} = {text!r} is not a number") from None
    return values

#!/usr/bin/env python3
"""Figures of the macro bench from the codes that its deck printed in run.log."""
import os
import re
import sys

CONVERSIONS = 6
VALID_WINDOW_LSB = 32
LINE = re.compile(r"^\s*(code|ideal)_(\d+)\s*=\s*(\S+)\s*$")


def read_codes(text):
    """Returns [(ideal, code)] in conversion order; raises ValueError on a missing or garbled line."""
    values = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match:
            continue
        kind, index, number = match.group(1), int(match.group(2)), match.group(3)
        try:
            value = float(number)
        except ValueError:
            raise ValueError(f"unreadable value in: {line.strip()}")
        if value != int(value) or not 0 <= value <= 1023:
            raise ValueError(f"not a 10-bit code: {line.strip()}")
        if (kind, index) in values:
            raise ValueError(f"printed twice: {kind}_{index}")
        values[(kind, index)] = int(value)
    pairs = []
    for index in range(1, CONVERSIONS + 1):
        for kind in ("ideal", "code"):
            if (kind, index) not in values:
                raise ValueError(f"missing {kind}_{index}")
        pairs.append((values[("ideal", index)], values[("code", index)]))
    return pairs


def figures(pairs):
    """End-point line through the lowest and highest input; INL, offset and gain against it."""
    valid = sum(1 for ideal, code in pairs if abs(code - ideal) <= VALID_WINDOW_LSB)
    low = min(pairs)
    high = max(pairs)
    if high[0] == low[0]:
        raise ValueError("the inputs do not span a line")
    gain = (high[1] - low[1]) / (high[0] - low[0])
    offset = low[1] - gain * low[0]
    inl = max(abs(code - (offset + gain * ideal)) for ideal, code in pairs)
    return {
        "valid_codes": valid,
        "inl_max_lsb": inl,
        "offset_lsb": offset,
        "gain_error_pct": (gain - 1.0) * 100.0,
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, "run.log")
    try:
        with open(path) as handle:
            pairs = read_codes(handle.read())
        result = figures(pairs)
    except (OSError, ValueError) as error:
        print(f"macro_figures: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Linearity figures of the linearity bench, from the files its deck writes into its run folder."""

import os
import sys
from pathlib import Path

from frost_tally.transitions import (COMPARATORS, TransitionError, linearity, read_levels,
                                     transitions_from_file)

MIDSCALE = 8


def read_clocked(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise TransitionError(f"{path}: {error.strerror or error}") from None
    words = [line.strip() for line in text.splitlines() if line.strip() and not line.lstrip().startswith("#")]
    if len(words) != 1:
        raise TransitionError(f"{path}: expected one clocked threshold, found {len(words)} lines")
    try:
        value = float(words[0])
    except ValueError:
        raise TransitionError(f"{path}: not a number: {words[0]!r}") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise TransitionError(f"{path}: not a finite number")
    return value


def figures(folder, vdd):
    folder = Path(folder)
    outputs = [f"v(tb{index})" for index in range(1, COMPARATORS + 1)]
    found = transitions_from_file(folder / "sweep.txt", "v(line)", outputs, vdd, edge="fall")
    calibrated = linearity(found, read_levels(folder / "levels_calibrated.txt"))
    nominal = linearity(found, read_levels(folder / "levels_nominal.txt"))
    clocked = read_clocked(folder / "clocked.txt")
    return {
        "dnl_max_lsb": calibrated.dnl_max_lsb,
        "inl_max_lsb": calibrated.inl_max_lsb,
        "dnl_uncal_max_lsb": nominal.dnl_max_lsb,
        "static_minus_clocked_lsb": (found.volts[MIDSCALE - 1] - clocked) / calibrated.lsb_v,
        "monotonic": 1 if found.monotonic else 0,
    }


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not folder or not vdd:
        print("frost_tally.linearity: needs the run folder (argument or SIGNOFF_DIR) and SIGNOFF_VDD", file=sys.stderr)
        return 2
    try:
        values = figures(folder, float(vdd))
    except (TransitionError, ValueError) as error:
        print(f"frost_tally.linearity: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Linearity figures of the linearity bench, from the files its deck writes into its run folder.

The static transitions are the mean of a rising and a falling ramp of the line, which cancels
the comparators' first-order lag. The deck writes the two ramp windows into ramp.txt.
"""

import os
import sys
from pathlib import Path

import numpy as np

from frost_tally.transitions import (COMPARATORS, TransitionError, find_transitions, linearity,
                                     read_levels, read_wrdata)

MIDSCALE = 8
RAMPS = ("ramp_up", "ramp_down")


def _numbers(path, expected):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise TransitionError(f"{path}: {error.strerror or error}") from None
    rows = [line.split() for line in text.splitlines() if line.strip() and not line.lstrip().startswith("#")]
    if len(rows) != expected:
        raise TransitionError(f"{path}: expected {expected} rows, found {len(rows)}")
    result = []
    for row in rows:
        try:
            values = [float(word) for word in row[1:]]
        except ValueError:
            raise TransitionError(f"{path}: not a number in {' '.join(row)!r}") from None
        if not values or not all(np.isfinite(values)):
            raise TransitionError(f"{path}: row {' '.join(row)!r} has no finite value")
        result.append((row[0], values))
    return result


def read_clocked(path):
    (_, values), = _numbers(path, 1)
    if len(values) != 1:
        raise TransitionError(f"{path}: expected one clocked threshold")
    return values[0]


def read_windows(path):
    windows = dict(_numbers(path, 2))
    if set(windows) != set(RAMPS) or any(len(window) != 2 or window[0] >= window[1] for window in windows.values()):
        raise TransitionError(f"{path}: needs rows ramp_up and ramp_down, each with a start and a later end")
    return windows


def read_endpoints(path):
    ends = dict(_numbers(path, 2))
    if set(ends) != {"0", "15"} or any(len(value) != 1 for value in ends.values()):
        raise TransitionError(f"{path}: needs the levels of counts 0 and 15")
    lsb = (ends["15"][0] - ends["0"][0]) / 15
    if lsb <= 0:
        raise TransitionError(f"{path}: the level of count 15 is not above that of count 0")
    return lsb


def static_transitions(sweep_path, windows, vdd):
    sweep = read_wrdata(sweep_path)
    time = sweep.column("time")
    line = sweep.column("v(line)")
    outputs = [sweep.column(f"v(tb{index})") for index in range(1, COMPARATORS + 1)]
    found = []
    for name in RAMPS:
        start, end = windows[name]
        inside = (time >= start) & (time <= end)
        if np.count_nonzero(inside) < 32:
            raise TransitionError(f"{sweep_path}: fewer than 32 points in the {name} window")
        found.append(find_transitions(line[inside], [output[inside] for output in outputs], vdd, edge="fall"))
    volts = tuple((up + down) / 2 for up, down in zip(found[0].volts, found[1].volts))
    lag = max(abs(up - down) / 2 for up, down in zip(found[0].volts, found[1].volts))
    return volts, lag


def figures(folder, vdd):
    folder = Path(folder)
    volts, lag = static_transitions(folder / "sweep.txt", read_windows(folder / "ramp.txt"), vdd)
    calibrated = linearity(volts, read_levels(folder / "levels_calibrated.txt"))
    nominal_lsb = read_endpoints(folder / "levels_nominal.txt")
    steps = np.diff(volts)
    clocked = read_clocked(folder / "clocked.txt")
    return {
        "dnl_max_lsb": calibrated.dnl_max_lsb,
        "inl_max_lsb": calibrated.inl_max_lsb,
        "dnl_uncal_max_lsb": float(np.max(np.abs(steps / nominal_lsb - 1))),
        "static_minus_clocked_lsb": (volts[MIDSCALE - 1] - clocked) / calibrated.lsb_v,
        "ramp_lag_lsb": lag / calibrated.lsb_v,
        "monotonic": int(bool(np.all(steps > 0))),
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

"""Static transitions and linearity of the frost-tally flash quantizer.

Transitions come back in comparator order and are never sorted. A set that
is not strictly increasing is flagged (``Transitions.monotonic``) and the
figures are still computed in comparator order, so an inverted pair shows up
as a DNL below -1. The command line prints ``monotonic = 0`` in that case and
still exits 0.
"""

import argparse
import math
import re
import sys
from dataclasses import dataclass

import numpy as np

COMPARATORS = 15
MIN_POINTS = 32
LINE_TOLERANCE_V = 1e-3
DEADBAND_FRACTION = 0.05
REPORTED_COMPARATOR = 8

EDGES = ("fall", "rise")

_NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")
_NOT_A_NUMBER = re.compile(r"[+-]?nan", re.IGNORECASE)


class TransitionError(Exception):
    """A sweep, a level table or a transition that cannot be trusted."""


@dataclass(frozen=True)
class Sweep:
    names: tuple
    data: np.ndarray

    def column(self, name):
        return self.data[:, _column_index(self.names, name)]


@dataclass(frozen=True)
class Transitions:
    volts: tuple
    monotonic: bool
    inversions: tuple


@dataclass(frozen=True)
class Linearity:
    lsb_v: float
    dnl_lsb: tuple
    inl_lsb: tuple
    dnl_max_lsb: float
    inl_max_lsb: float


# wrdata reading

def _comment_or_blank(text):
    stripped = text.strip()
    return not stripped or stripped.startswith("#")


def _parse_field(field, path, line_number):
    if _NOT_A_NUMBER.fullmatch(field):
        raise TransitionError(f"{path}:{line_number}: NaN in the data ({field})")
    if not _NUMBER.fullmatch(field):
        raise TransitionError(f"{path}:{line_number}: non-numeric field '{field}'")
    value = float(field)
    if not math.isfinite(value):
        raise TransitionError(f"{path}:{line_number}: value out of range ({field})")
    return value


def read_wrdata(path, min_points=MIN_POINTS):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Lines starting with '#' are skipped. The first other line must hold the
    vector names, and every following line exactly one number per name.
    """
    try:
        with open(path, encoding="ascii") as handle:
            lines = handle.read().splitlines()
    except FileNotFoundError:
        raise TransitionError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise TransitionError(f"{path}: cannot read ({error})") from None

    numbered = [(index + 1, text) for index, text in enumerate(lines)
                if not _comment_or_blank(text)]
    if not numbered:
        raise TransitionError(f"{path}: empty file")

    header_number, header = numbered[0]
    names = tuple(header.split())
    if any(_NUMBER.fullmatch(name) for name in names):
        raise TransitionError(
            f"{path}:{header_number}: no header of vector names "
            "(the deck must set wr_vecnames)")
    folded = [name.lower() for name in names]
    if len(set(folded)) != len(folded):
        raise TransitionError(
            f"{path}:{header_number}: repeated column names "
            "(the deck must set wr_singlescale)")

    rows = []
    for line_number, text in numbered[1:]:
        fields = text.split()
        if len(fields) != len(names):
            raise TransitionError(
                f"{path}:{line_number}: {len(fields)} fields, "
                f"header has {len(names)}")
        rows.append([_parse_field(field, path, line_number) for field in fields])

    if len(rows) < min_points:
        raise TransitionError(
            f"{path}: {len(rows)} points, at least {min_points} are needed")

    return Sweep(names=names, data=np.array(rows, dtype=float))


def _column_index(names, name):
    # ngspice folds vector names to lower case, and a bare node name is
    # accepted for its v() vector
    folded = [candidate.lower() for candidate in names]
    for wanted in (name.lower(), f"v({name.lower()})"):
        if wanted in folded:
            return folded.index(wanted)
    raise TransitionError(f"no column named '{name}' (have {', '.join(names)})")


# transition search

def sweep_direction(line, tolerance=LINE_TOLERANCE_V):
    """Return +1 for a rising sweep and -1 for a falling one.

    The line must move monotonically, apart from reversals up to tolerance.
    """
    line = np.asarray(line, dtype=float)
    if line.ndim != 1 or line.size < 2:
        raise TransitionError("the line needs at least two samples")
    if not np.all(np.isfinite(line)):
        raise TransitionError("the line holds a non-finite value")

    span = line[-1] - line[0]
    if abs(span) <= tolerance:
        raise TransitionError(f"the line does not move ({span:.3g} V end to end)")
    direction = 1 if span > 0 else -1

    along = direction * line
    reversal = np.maximum.accumulate(along) - along
    worst = int(np.argmax(reversal))
    if reversal[worst] > tolerance:
        raise TransitionError(
            f"the line turns back by {reversal[worst]:.3g} V at sample {worst}")
    return direction


def find_transition(line, output, vdd, edge="fall", deadband=None,
                    direction=None, name="output"):
    """Line voltage at which one comparator output crosses vdd/2.

    ``edge`` is the output edge seen as the line rises: "fall" for the
    active-low tb outputs. On a falling sweep the same comparator rises in
    time. The output must start beyond the dead band (vdd/2 +- deadband) on
    the expected side, cross it exactly once and end beyond it on the other
    side. Excursions inside the band are ignored, and the transition is the
    last vdd/2 crossing before the output leaves the band.
    """
    if edge not in EDGES:
        raise TransitionError(f"edge must be one of {', '.join(EDGES)}, not '{edge}'")
    if not (vdd > 0 and math.isfinite(vdd)):
        raise TransitionError(f"the supply must be positive, not {vdd}")
    if deadband is None:
        deadband = DEADBAND_FRACTION * vdd
    if not 0 <= deadband < vdd / 2:
        raise TransitionError(f"dead band {deadband} V is outside 0 .. vdd/2")

    line = np.asarray(line, dtype=float)
    output = np.asarray(output, dtype=float)
    if output.shape != line.shape:
        raise TransitionError(f"{name}: {output.size} samples against {line.size} on the line")
    if not np.all(np.isfinite(output)):
        raise TransitionError(f"{name}: non-finite sample")
    if direction is None:
        direction = sweep_direction(line)

    middle = vdd / 2
    state = np.zeros(output.size, dtype=int)
    state[output > middle + deadband] = 1
    state[output < middle - deadband] = -1

    # high first when the output falls as the line rises, low on the way down
    falls_in_time = (edge == "fall") == (direction > 0)
    start, finish = (1, -1) if falls_in_time else (-1, 1)
    expected = "falling" if falls_in_time else "rising"

    if state[0] == 0:
        raise TransitionError(
            f"{name}: starts inside the dead band ({output[0]:.4g} V), "
            "the sweep begins too close to its threshold")
    if state[0] != start:
        raise TransitionError(
            f"{name}: starts {'high' if state[0] > 0 else 'low'}, "
            f"the wrong polarity for a {expected} edge in this sweep")

    settled = np.flatnonzero(state != 0)
    changes = settled[1:][np.diff(state[settled]) != 0]
    if changes.size == 0:
        if state[-1] == 0:
            raise TransitionError(
                f"{name}: never completes its transition "
                f"(ends at {output[-1]:.4g} V inside the dead band)")
        raise TransitionError(f"{name}: never crosses, the sweep stops short of its threshold")
    if changes.size > 1:
        raise TransitionError(
            f"{name}: crosses {changes.size} times, chatter beyond the "
            f"{deadband:.3g} V dead band")
    if state[-1] != finish:
        raise TransitionError(
            f"{name}: drifts back into the dead band at the end "
            f"({output[-1]:.4g} V)")

    commit = int(changes[0])
    above = output >= middle if falls_in_time else output <= middle
    brackets = np.flatnonzero(above[:commit] & ~above[1:commit + 1])
    k = int(brackets[-1])
    fraction = (output[k] - middle) / (output[k] - output[k + 1])
    return float(line[k] + fraction * (line[k + 1] - line[k]))


def find_transitions(line, outputs, vdd, edge="fall", deadband=None,
                     names=None, line_tolerance=LINE_TOLERANCE_V):
    """Transitions of every output, in the given order, with an order flag."""
    direction = sweep_direction(line, line_tolerance)
    if names is None:
        names = [f"output {index + 1}" for index in range(len(outputs))]
    volts = tuple(
        find_transition(line, output, vdd, edge, deadband, direction, name)
        for output, name in zip(outputs, names))
    inversions = tuple(index + 1 for index in range(len(volts) - 1)
                       if not volts[index] < volts[index + 1])
    return Transitions(volts=volts, monotonic=not inversions, inversions=inversions)


def transitions_from_file(path, line_name, output_names, vdd, edge="fall",
                          deadband=None, min_points=MIN_POINTS,
                          line_tolerance=LINE_TOLERANCE_V):
    sweep = read_wrdata(path, min_points)
    line = sweep.column(line_name)
    outputs = [sweep.column(name) for name in output_names]
    return find_transitions(line, outputs, vdd, edge, deadband,
                            names=list(output_names), line_tolerance=line_tolerance)


# line levels

def read_levels(path, count=COMPARATORS + 1):
    """Read 'k value' rows for k = 0 .. count-1, '#' comment lines allowed."""
    try:
        with open(path, encoding="ascii") as handle:
            lines = handle.read().splitlines()
    except FileNotFoundError:
        raise TransitionError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise TransitionError(f"{path}: cannot read ({error})") from None

    levels = {}
    for line_number, text in enumerate(lines, start=1):
        if _comment_or_blank(text):
            continue
        fields = text.split()
        if len(fields) != 2 or not re.fullmatch(r"\d+", fields[0]):
            raise TransitionError(f"{path}:{line_number}: expected 'k value', got '{text.strip()}'")
        k = int(fields[0])
        if k >= count:
            raise TransitionError(f"{path}:{line_number}: level {k} is beyond {count - 1}")
        if k in levels:
            raise TransitionError(f"{path}:{line_number}: level {k} given twice")
        levels[k] = _parse_field(fields[1], path, line_number)

    missing = [k for k in range(count) if k not in levels]
    if missing:
        raise TransitionError(f"{path}: levels missing: {', '.join(map(str, missing))}")
    return [levels[k] for k in range(count)]


# figures

def linearity(transitions, levels):
    """DNL and INL in LSB from transitions T(1..n) and line levels V(0..n)."""
    volts = np.asarray(getattr(transitions, "volts", transitions), dtype=float)
    levels = np.asarray(levels, dtype=float)
    if volts.ndim != 1 or volts.size < 2:
        raise TransitionError("at least two transitions are needed")
    if levels.shape != (volts.size + 1,):
        raise TransitionError(
            f"{levels.size} levels for {volts.size} transitions, "
            f"{volts.size + 1} are needed")
    if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(levels))):
        raise TransitionError("non-finite transition or level")

    lsb = (levels[-1] - levels[0]) / volts.size
    if lsb == 0:
        raise TransitionError("the first and last levels are equal, the LSB is zero")

    dnl = np.diff(volts) / lsb - 1
    inl = (volts - (levels[:-1] + levels[1:]) / 2) / lsb
    return Linearity(
        lsb_v=float(lsb),
        dnl_lsb=tuple(float(value) for value in dnl),
        inl_lsb=tuple(float(value) for value in inl),
        dnl_max_lsb=float(np.max(np.abs(dnl))),
        inl_max_lsb=float(np.max(np.abs(inl))),
    )


# command line

class _Parser(argparse.ArgumentParser):
    def error(self, message):
        self.exit(2, f"{self.prog}: {message}\n")


def _arguments(argv):
    parser = _Parser(
        prog="frost_tally.transitions",
        description="Static transitions and DNL/INL of the flash quantizer "
                    "from an ngspice wrdata sweep.")
    parser.add_argument("--sweep", required=True, help="wrdata file with a header of vector names")
    parser.add_argument("--line", required=True, help="column of the swept line")
    parser.add_argument("--outputs", required=True,
                        help=f"the {COMPARATORS} comparator columns, comma separated, tb1 first")
    parser.add_argument("--levels", required=True, help="file of 'k value' rows, k = 0 .. 15")
    parser.add_argument("--vdd", required=True, type=float, help="supply in volts")
    parser.add_argument("--edge", choices=EDGES, default="fall",
                        help="output edge as the line rises (default fall)")
    parser.add_argument("--deadband", type=float, default=None,
                        help=f"half-width of the band around vdd/2 in volts "
                             f"(default {DEADBAND_FRACTION:g} x vdd)")
    parser.add_argument("--prefix", default="",
                        help="prepended with an underscore to every printed name")
    return parser.parse_args(argv)


def main(argv=None):
    arguments = _arguments(argv)
    prefix = f"{arguments.prefix}_" if arguments.prefix else ""
    try:
        names = [name.strip() for name in arguments.outputs.split(",")]
        if len(names) != COMPARATORS or not all(names):
            raise TransitionError(
                f"--outputs needs {COMPARATORS} names, got {len(names)}")
        found = transitions_from_file(arguments.sweep, arguments.line, names,
                                      arguments.vdd, arguments.edge, arguments.deadband)
        figures = linearity(found, read_levels(arguments.levels))
    except TransitionError as error:
        print(f"frost_tally.transitions: {error}", file=sys.stderr)
        return 1

    if not found.monotonic:
        print("frost_tally.transitions: transitions out of order after comparator(s) "
              + ", ".join(map(str, found.inversions)), file=sys.stderr)
    results = (
        ("dnl_max_lsb", f"{figures.dnl_max_lsb:.6g}"),
        ("inl_max_lsb", f"{figures.inl_max_lsb:.6g}"),
        (f"t{REPORTED_COMPARATOR}_static_v", f"{found.volts[REPORTED_COMPARATOR - 1]:.6g}"),
        ("monotonic", "1" if found.monotonic else "0"),
    )
    for name, value in results:
        print(f"{prefix}{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

import argparse
import contextlib
import re
import sys

import numpy as np

from frost_tally import trim_search as search
from frost_tally.trim_search import COMPARATORS, LEVELS, LSBS_PER_SUPPLY, SearchError

LINE_DECK = search.ROOT / "benches" / "model_line.sp"
BANK_DECK = search.ROOT / "benches" / "model_bank.sp"
BOW_NEUTRAL = 3
BOW_CODES = 16
# a fit this far off means a failed run, not a poor model
FIT_LIMIT = 1.0

# The bank's comparators kick the line as they flip, for some ns after each step, so levels are
# held twice as long as in the trim search. A level near a switching point still moved 0.012 LSB
# in its last ns at tt and 0.021 LSB at ss, where the comparators decide slowest.
STEP_NS = 8.0
SETTLE_LIMIT = 0.05
# The first level of each phase is read 14 ns after the evaluate edge, where the trim search reads
# it at 10 ns: on this line the bank's gates load it once pre falls (5.9 ns after the edge at ss),
# and at 10 ns the first level still moved 0.0505 LSB in its last ns at ss, -40 C (0.051 with 8 ns
# steps, so not the step). The bank decides 13.6 ns after the edge there (its latch, from the
# phase generator block bench), so the level it meets is the one read.
FIRST_NS = 14.0


def bow_params(code):
    return {f"bow_bit{bit}": (code >> bit) & 1 for bit in range(4)}


def designed_terms(setting):
    """Coefficients of the six fitted constants: the DACs scale by their drawn binary weights."""
    gain_codes = setting.gain + 0.5 * setting.gain_half + 0.25 * setting.gain_quarter
    offset_codes = setting.offset + 0.5 * setting.offset_half
    return [1.0, gain_codes], [float(setting.half), 1.0, offset_codes, gain_codes]


def fit_designed(settings, levels, vdd):
    """Line capacitance, one gain code's capacitance and the four charges, from measured levels.

    v (C_line + g C_gain) = vdd (rows + h Q_half + Q_high + o Q_offset + g Q_gain) is linear in the
    constants, with g and o the gain and offset codes, half steps included.
    """
    ratio = np.asarray(levels, dtype=float) / vdd
    matrix = []
    for share, setting in zip(ratio, settings):
        capacitance, charge = designed_terms(setting)
        matrix.append([share * term for term in capacitance] + [-term for term in charge])
    matrix = np.array(matrix)
    if np.linalg.matrix_rank(matrix) < 6:
        raise SearchError("the levels do not fix every constant of the column model")
    rows = np.array([setting.rows for setting in settings], dtype=float)
    line, gain, half, high, offset, gain_charge = np.linalg.lstsq(matrix, rows, rcond=None)[0]
    constants = {"line_capacitance": line}
    constants.update({f"gain_capacitance_{bit}": gain * 2 ** bit for bit in range(5)})
    constants.update({"gain_half_capacitance": gain / 2, "gain_quarter_capacitance": gain / 4,
                      "half_charge": half, "high_charge": high})
    constants.update({f"offset_charge_{bit}": offset * 2 ** bit for bit in range(7)})
    constants["offset_half_charge"] = offset / 2
    constants.update({f"gain_charge_{bit}": gain_charge * 2 ** bit for bit in range(5)})
    constants.update({"gain_half_charge": gain_charge / 2, "gain_quarter_charge": gain_charge / 4})
    constants = {name: float(value) for name, value in constants.items()}
    modelled = search.model_levels(constants, settings, vdd)
    error = float(np.max(np.abs(modelled - np.asarray(levels)))) / (vdd / LSBS_PER_SUPPLY)
    return constants, error


def bank_table(folder, header, netlist, vdd):
    """The bank's switching points at every bow code, extracted where it is drawn."""
    deck = search.write_deck(BANK_DECK, folder, header, netlist, {}, bank_schematic=False)
    output = search.simulate(deck)
    found = {(int(code), int(index)): value
             for code, index, value in re.findall(r"^bow (\d+) t(\d+) = (\S+)\s*$", output, re.M)}
    table = []
    for code in range(BOW_CODES):
        try:
            points = [float(found[code, index]) for index in range(1, COMPARATORS + 1)]
        except KeyError:
            raise SearchError(f"{deck}: switching point missing at bow code {code}") from None
        except ValueError:
            raise SearchError(f"{deck}: unreadable switching point at bow code {code}") from None
        if not all(np.isfinite(points)) or min(points) <= 0 or max(points) >= vdd:
            raise SearchError(f"{deck}: a switching point at bow code {code} was not found")
        table.append(points)
    return table


def input_transitions(levels, points):
    """Products, in LSB, at which the measured levels cross each switching point."""
    levels = np.asarray(levels, dtype=float)
    if len(levels) != LEVELS or np.any(np.diff(levels) <= 0):
        raise SearchError("the final levels do not rise with the count")
    found = []
    for point in points:
        below = int(np.clip(np.searchsorted(levels, point) - 1, 0, LEVELS - 2))
        found.append(below + (point - levels[below]) / (levels[below + 1] - levels[below]))
    return np.array(found)


def read_model_output(folder):
    """Transitions that the model computes at its own trims, and the codes that it converted right."""
    try:
        text = (folder / "transitions.txt").read_text()
        log = (folder / "vvp.log").read_text()
    except OSError as error:
        raise SearchError(f"{error.filename}: {error.strerror}") from None
    found = dict(re.findall(r"^transition_(\d+) (\S+)$", text, re.M))
    try:
        transitions = np.array([float(found[str(index)]) for index in range(1, COMPARATORS + 1)])
    except (KeyError, ValueError):
        raise SearchError(f"{folder}: the model's transitions are incomplete") from None
    codes = re.findall(r"^codes_correct = (\d+)$", log, re.M)
    if len(codes) != 1 or not np.all(np.isfinite(transitions)):
        raise SearchError(f"{folder}: the model printed no codes or an unreadable transition")
    return transitions, int(codes[0])


def engine_trims(folder, neutral, constants, vdd, table):
    """The engine on the column model with a table of switching points; its trims and transitions."""
    trims = search.run_engine(folder, neutral, constants, vdd, table)
    modelled, codes = read_model_output(folder)
    return trims, modelled, codes


def compare(folder, header, netlist, vdd, codes="final"):
    """The model against the transistors at the trims that the engine chose on the model.

    The engine holds the neutral bow code while it searches, so its trims need the bank's points at
    that code alone; the model's transitions then need them at the final code. With codes "final"
    (CI) the bank is loaded once and swept at those two codes, and the engine runs again with the final code's
    points in its table, which must leave its trims as they were; every other code of that table
    holds the neutral points and is never visited. With codes "all" (the model records) the bank
    is swept at every bow code first.
    """
    run = dict(header=header, netlist=netlist, vdd=vdd)
    with contextlib.ExitStack() as stack:
        if codes == "all":
            table = bank_table(folder / "bank", **run)
            neutral = table[BOW_NEUTRAL]
        elif codes == "final":
            table = None
            bank = stack.enter_context(search.BankSweeps(folder / "bank", header, netlist, vdd,
                                                         bank_schematic=False))
            neutral = bank.neutral()
        else:
            raise SearchError(f"bow codes '{codes}': 'final' or 'all'")

        settings, levels, settling = search.line_levels(folder / "line", phases=search.nominal_phases(),
                                                        template=LINE_DECK, params=bow_params(BOW_NEUTRAL),
                                                        bank_schematic=False, step_ns=STEP_NS,
                                                        settle_limit=SETTLE_LIMIT, first_ns=FIRST_NS, **run)
        constants, fit_error = fit_designed(settings, levels, vdd)
        if fit_error > FIT_LIMIT:
            raise SearchError(f"the column model misses a measured level by {fit_error:.3f} LSB")

        trims, modelled, codes_correct = engine_trims(folder / "model", neutral, constants, vdd,
                                                      table or [neutral] * BOW_CODES)
        if table is None:
            final_points = bank.final(trims["bow"])
            table = [neutral] * BOW_CODES
            table[trims["bow"]] = final_points
            first = trims
            trims, modelled, codes_correct = engine_trims(folder / "model_final", neutral, constants, vdd, table)
            if trims != first:
                raise SearchError(f"the engine's trims moved from {first} to {trims} with the final code's points")

    points = table[trims["bow"]]
    _, final_levels, final_settling = search.line_levels(folder / "line_final", phases=search.final_phases(trims),
                                                         template=LINE_DECK, params=bow_params(trims["bow"]),
                                                         bank_schematic=False, step_ns=STEP_NS,
                                                         settle_limit=SETTLE_LIMIT, first_ns=FIRST_NS, **run)
    measured = input_transitions(final_levels, points)

    values = {
        "transition_error_lsb": float(np.max(np.abs(modelled - measured))),
        "line_fit_error_lsb": fit_error,
        "line_settling_lsb": max(settling, final_settling),
        "codes_correct": codes_correct,
        "offset_code": trims["offset"],
        "gain_code": trims["gain"],
        "bow_code": trims["bow"],
        "cal_cycles": trims["cal_cycles"],
    }
    values.update({f"level_{count}_v": float(level) for count, level in enumerate(final_levels)})
    values.update({f"threshold_{index}_v": float(point) for index, point in enumerate(points, start=1)})
    values.update({f"transition_{index}_lsb": float(value) for index, value in enumerate(measured, start=1)})
    return values


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="frost_tally.model_bench")
    parser.add_argument("--codes", choices=["final", "all"], default="final",
                        help="bow codes at which the bank is swept: the two that the engine uses, or all 16")
    codes = parser.parse_args(arguments).codes
    return search.run_bench("frost_tally.model_bench", lambda *run: compare(*run, codes=codes))


if __name__ == "__main__":
    sys.exit(main())

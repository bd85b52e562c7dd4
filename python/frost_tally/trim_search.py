import os
import re
import subprocess
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from frost_tally.transitions import COMPARATORS, TransitionError, find_transitions, linearity, read_wrdata

ROOT = Path(__file__).resolve().parents[2]
BANK_DECK = ROOT / "benches" / "linearity_bank.sp"
BANK_FINAL = ROOT / "benches" / "linearity_bank_final.cmd"
LINE_DECK = ROOT / "benches" / "linearity_line.sp"
BENCHES = ROOT / "benches"
BANK = ROOT / "cells" / "comparator_bank.spice"
ENGINE = ROOT / "build" / "model" / "calibrate.vvp"
ENGINE_SOURCES = (ROOT / "rtl" / "cal_fsm.sv", ROOT / "model" / "column_model.sv", ROOT / "model" / "calibrate.sv")

NOMINAL_OFFSET = 97
NOMINAL_GAIN = 8
LEVELS = COMPARATORS + 1
LSBS_PER_SUPPLY = 75

# schedule in ns. The levels of a phase are stepped within one evaluate half-period, since the
# floating line then reaches the same charge as in a cycle of its own: at ss the 16 levels of a
# sample agreed with 50 ns cycles to 0.0001 LSB, for a sixth of the CPU time.
RESET_NS = 20.0
FIRST_NS = 10.0
STEP_NS = 4.0
CHANGE_NS = 2.0
SETTLE_LOOK_NS = 1.0

# limits in LSB of vdd/75
SETTLE_LIMIT = 0.005
MODEL_LIMIT = 0.05
COARSE_AGREEMENT_V = 2.5e-3

INPUTS = (["clk"] + [f"x{row}" for row in range(15)] + [f"f{row}" for row in range(15)] + ["cal", "half"]
          + [f"o{bit}" for bit in range(6, -1, -1)] + ["ohalf"] + [f"g{bit}" for bit in range(4, -1, -1)]
          + ["ghalf", "gquarter"])

CAPACITANCES = (["line_capacitance"] + [f"gain_capacitance_{bit}" for bit in range(5)]
                + ["gain_half_capacitance", "gain_quarter_capacitance"])
CHARGES = (["half_charge", "high_charge"] + [f"offset_charge_{bit}" for bit in range(7)] + ["offset_half_charge"]
           + [f"gain_charge_{bit}" for bit in range(5)] + ["gain_half_charge", "gain_quarter_charge"])


class SearchError(Exception):
    """A simulation, a file or a figure of the trim search that cannot be trusted."""


@dataclass(frozen=True)
class Setting:
    rows: int = 0
    cal: bool = False
    half: bool = False
    offset: int = NOMINAL_OFFSET
    offset_half: bool = False
    gain: int = NOMINAL_GAIN
    gain_half: bool = False
    gain_quarter: bool = False

    def states(self):
        bits = {name: 0 for name in INPUTS}
        for row in range(self.rows):
            bits[f"f{row}" if self.cal else f"x{row}"] = 1
        bits["cal"] = int(self.cal)
        bits["half"] = int(self.half)
        for bit in range(7):
            bits[f"o{bit}"] = (self.offset >> bit) & 1
        bits["ohalf"] = int(self.offset_half)
        for bit in range(5):
            bits[f"g{bit}"] = (self.gain >> bit) & 1
        bits["ghalf"] = int(self.gain_half)
        bits["gquarter"] = int(self.gain_quarter)
        return bits

    def capacitance_terms(self):
        return [1] + [(self.gain >> bit) & 1 for bit in range(5)] + [int(self.gain_half), int(self.gain_quarter)]

    def charge_terms(self):
        return ([int(self.half), 1] + [(self.offset >> bit) & 1 for bit in range(7)] + [int(self.offset_half)]
                + [(self.gain >> bit) & 1 for bit in range(5)] + [int(self.gain_half), int(self.gain_quarter)])


# schedules

def nominal_phases():
    """Levels at the nominal trims, then an offset and a gain staircase for the line model."""
    nominal = [Setting(rows=count) for count in range(LEVELS)]
    anchor = Setting(rows=1, cal=True, half=True, offset=0, gain=16)
    offsets = [replace(anchor, offset=(1 << bits) - 1) for bits in range(8)]
    offsets.append(replace(offsets[-1], offset_half=True))
    # each gain group gets a level at 0 and at 4 rows, for its charge and its capacitance. Groups
    # are only switched on within evaluate: one turned off there would float holding charge,
    # which no real cycle does.
    gains = []
    steps = [Setting(gain=(1 << bits) - 1) for bits in range(6)]
    steps.append(replace(steps[-1], gain_half=True))
    steps.append(replace(steps[-1], gain_quarter=True))
    for index, step in enumerate(steps):
        counts = (0, 4) if index % 2 == 0 else (4, 0)
        gains += [replace(step, rows=count) for count in counts]
    return [nominal, offsets, gains]


def final_phases(trims):
    base = Setting(offset=trims["offset"], offset_half=bool(trims["offset_half"]), gain=trims["gain"],
                   gain_half=bool(trims["gain_half"]), gain_quarter=bool(trims["gain_quarter"]))
    return [[replace(base, rows=count) for count in range(LEVELS)]]


def schedule(phases, step_ns=STEP_NS, first_ns=FIRST_NS):
    """Stimulus rows (time in ns, bits), the sample time of every setting, and the stop time."""
    rows = []
    samples = []
    start = 0.0
    for phase in phases:
        held = rows[-1][1] if rows else phase[0].states()
        rows.append((start, dict(held, clk=1)))
        rows.append((start + CHANGE_NS, dict(phase[0].states(), clk=1)))
        fall = start + RESET_NS
        rows.append((fall, dict(phase[0].states(), clk=0)))
        for index, setting in enumerate(phase):
            sample = fall + first_ns + step_ns * index
            if index:
                rows.append((sample - step_ns + 0.1, dict(setting.states(), clk=0)))
            samples.append((sample, setting))
        start = samples[-1][0] + 0.5
    return rows, samples, start + CHANGE_NS


def stimulus_text(rows):
    lines = ["* time " + " ".join(INPUTS)]
    for time, bits in rows:
        lines.append(f"{time:.3f}ns " + " ".join(f"{bits[name]}s" for name in INPUTS))
    return "\n".join(lines) + "\n"


# decks

def write_deck(template, folder, header, netlist, params, bank_schematic=True):
    """Copy a bench deck into a run folder with the run's models and cells, and set its parameters.

    Without bank_schematic the bank comes from the run's cells, extracted where it is drawn.
    """
    try:
        title, body = template.read_text().split("\n", 1)
    except (OSError, ValueError) as error:
        raise SearchError(f"{template}: cannot read the deck ({error})") from None
    body = re.sub(r"^\.include (\w+\.inc)$", lambda match: f'.include "{BENCHES / match.group(1)}"', body, flags=re.M)
    body = body.replace(".include comparator_bank.spice", f'.include "{BANK}"' if bank_schematic else "")
    for name, value in params.items():
        body, count = re.subn(rf"^\.param {name} = \S+$", f".param {name} = {value}", body, flags=re.M)
        if count != 1:
            raise SearchError(f"{template}: no line '.param {name} = ...'")
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / template.name
    path.write_text(f'{title}\n.include "{header}"\n.include "{netlist}"\n{body}')
    return path


# Every run folder gets its own .spiceinit, which ngspice reads in place of the user's: it skips
# the kit's model parameter checks, as signoff's own does, and leaves ngbehavior=hsa off, under
# which the bank's dc sweeps took some ten times longer. The two modes draw different mismatch, so
# every deck of a sample runs alike.
SPICEINIT = "set ng_nomodcheck\nset num_threads=1\n"
ERROR_LINE = re.compile(r"^\s*(error|fatal)", re.I | re.M)


def simulate(deck):
    (deck.parent / ".spiceinit").write_text(SPICEINIT)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (deck.parent / "ngspice.log").write_text(output)
    errors = [line for line in output.splitlines() if ERROR_LINE.match(line)]
    if result.returncode or errors:
        raise SearchError(f"{deck}: ngspice failed ({errors[0].strip() if errors else f'exit {result.returncode}'})")
    return output


class Session:
    """One interactive ngspice in a run folder: a deck is loaded once and later commands run on its
    circuit, with the mismatch that it drew. Each batch of commands ends with an echoed mark, and
    a batch whose output has an error line, or an ngspice that exits, fails the run."""

    MARK = "@@frost_tally_batch_done@@"

    def __init__(self, deck):
        self.deck = deck
        self.log = deck.parent / "ngspice.log"
        (deck.parent / ".spiceinit").write_text(SPICEINIT)
        self.log.write_text("")
        try:
            self.process = subprocess.Popen(["ngspice", "-p"], cwd=deck.parent, stdin=subprocess.PIPE,
                                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        except OSError as error:
            raise SearchError(f"{deck}: ngspice did not start ({error.strerror or error})") from None

    def run(self, commands):
        """Send commands, one a line; the output up to the mark."""
        try:
            self.process.stdin.write("\n".join(commands) + f"\necho {self.MARK}\n")
            self.process.stdin.flush()
        except OSError:
            pass
        lines = []
        for line in self.process.stdout:
            if line.strip() == self.MARK:
                break
            lines.append(line)
        else:
            self.process.wait()
            with self.log.open("a") as log:
                log.writelines(lines)
            raise SearchError(f"{self.deck}: ngspice exited (status {self.process.returncode}) before its batch ended")
        output = "".join(lines)
        with self.log.open("a") as log:
            log.write(output)
        errors = [line for line in lines if ERROR_LINE.match(line)]
        if errors:
            raise SearchError(f"{self.deck}: ngspice failed ({errors[0].strip()})")
        return output

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except OSError:
                pass
            try:
                self.process.wait(timeout=60)
            except subprocess.TimeoutExpired:
                self.process.kill()
                self.process.wait()

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()


# bank

def read_points(output, tag, path):
    found = dict(re.findall(rf"^{tag}_t(\d+) = (\S+)\s*$", output, re.M))
    try:
        points = [float(found[str(index)]) for index in range(1, COMPARATORS + 1)]
    except KeyError as error:
        raise SearchError(f"{path}: switching point {tag}_t{error.args[0]} missing") from None
    except ValueError:
        raise SearchError(f"{path}: unreadable switching point among {tag}_t1 .. t{COMPARATORS}") from None
    if not all(np.isfinite(points)) or min(points) <= 0:
        raise SearchError(f"{path}: a {tag} switching point was not found")
    return points


def check_coarse(path, points, vdd):
    """The coarse sweep must show each output falling once, near its fine switching point."""
    names = [f"v(tb{index})" for index in range(1, COMPARATORS + 1)]
    sweep = read_wrdata(path)
    found = find_transitions(sweep.column("v(line)"), [sweep.column(name) for name in names], vdd, names=names)
    for index, (coarse, fine) in enumerate(zip(found.volts, points), start=1):
        if abs(coarse - fine) > COARSE_AGREEMENT_V:
            raise SearchError(f"{path}: comparator {index} at {coarse:.4f} V coarse and {fine:.4f} V fine")


class BankSweeps:
    """The bank deck loaded once: its switching points at the neutral code, and later, in the same
    ngspice and so with the same mismatch, at the engine's final code."""

    def __init__(self, folder, header, netlist, vdd, bank_schematic=True):
        self.folder = folder
        self.vdd = vdd
        self.deck = write_deck(BANK_DECK, folder, header, netlist, {}, bank_schematic=bank_schematic)
        self.session = Session(self.deck)

    def neutral(self):
        output = self.session.run([f"source {self.deck.name}"])
        points = read_points(output, "neutral", self.deck)
        check_coarse(self.folder / "neutral_coarse.txt", points, self.vdd)
        return points

    def final(self, code):
        try:
            commands = [line for line in BANK_FINAL.read_text().splitlines()
                        if line.strip() and not line.startswith("*")]
        except OSError as error:
            raise SearchError(f"{BANK_FINAL}: {error.strerror or error}") from None
        output = self.session.run([f"let final = {int(code)}"] + commands)
        points = read_points(output, "final", self.deck)
        check_coarse(self.folder / "final_coarse.txt", points, self.vdd)
        return points

    def close(self):
        self.session.close()

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()


# line

def line_levels(folder, header, netlist, vdd, phases, template=LINE_DECK, params=None, bank_schematic=True,
                step_ns=STEP_NS, settle_limit=SETTLE_LIMIT, first_ns=FIRST_NS):
    rows, samples, stop = schedule(phases, step_ns, first_ns)
    deck = write_deck(template, folder, header, netlist, {"stop": f"{stop:.1f}n", **(params or {})},
                      bank_schematic=bank_schematic)
    (folder / "stimulus.txt").write_text(stimulus_text(rows))
    simulate(deck)
    levels, settling = levels_at(folder / "line.txt", [time for time, _ in samples], vdd, settle_limit)
    return [setting for _, setting in samples], levels, settling


def levels_at(path, times, vdd, settle_limit=SETTLE_LIMIT):
    """Line levels at the sample times (ns), and the most that any of them moved in the ns before."""
    wave = read_wrdata(path)
    time = wave.column("time")
    line = wave.column("v(line)")
    times = np.asarray(times, dtype=float) * 1e-9
    if time[0] > 0 or time[-1] < times[-1]:
        raise SearchError(f"{path}: covers {time[0]:.4g} to {time[-1]:.4g} s, not every level")
    levels = np.interp(times, time, line)
    earlier = np.interp(times - SETTLE_LOOK_NS * 1e-9, time, line)
    settling = float(np.max(np.abs(levels - earlier))) / (vdd / LSBS_PER_SUPPLY)
    if settling > settle_limit:
        raise SearchError(f"{path}: a level still moves {settling:.4f} LSB in its last ns")
    if not np.all((levels > 0) & (levels < vdd)):
        raise SearchError(f"{path}: a level lies outside the supply")
    return levels, settling


def fit_line(settings, levels, vdd):
    """Constants of the line model, in row units, fitted to measured levels.

    The model is v = vdd (rows + charges) / capacitance, with a charge and a capacitance for each
    trim element that can go high, which is linear in the constants once multiplied out.
    """
    ratio = np.asarray(levels, dtype=float) / vdd
    matrix = np.array([[share * term for term in setting.capacitance_terms()]
                       + [-term for term in setting.charge_terms()]
                       for share, setting in zip(ratio, settings)], dtype=float)
    rows = np.array([setting.rows for setting in settings], dtype=float)
    if np.linalg.matrix_rank(matrix) < len(CAPACITANCES) + len(CHARGES):
        raise SearchError("the levels do not fix every constant of the line model")
    solution = np.linalg.lstsq(matrix, rows, rcond=None)[0]
    constants = dict(zip(CAPACITANCES + CHARGES, (float(value) for value in solution)))
    error = np.max(np.abs(model_levels(constants, settings, vdd) - np.asarray(levels))) / (vdd / LSBS_PER_SUPPLY)
    return constants, float(error)


def model_levels(constants, settings, vdd):
    capacitances = np.array([constants[name] for name in CAPACITANCES])
    charges = np.array([constants[name] for name in CHARGES])
    return np.array([vdd * (setting.rows + np.dot(setting.charge_terms(), charges))
                     / np.dot(setting.capacitance_terms(), capacitances) for setting in settings])


# engine

def write_model(path, vdd, table, constants):
    """Model file: the supply, the bank's switching points at each bow code, the line's constants."""
    lines = [f"vdd {vdd:.9g}"]
    for code, points in enumerate(table):
        lines += [f"switching_point_{code}_{index} {point:.9g}" for index, point in enumerate(points, start=1)]
    lines += [f"{name} {value:.9g}" for name, value in constants.items()]
    path.write_text("\n".join(lines) + "\n")


def run_engine(folder, neutral, constants, vdd, table=None):
    """cal_fsm on the column model; the trims it chose.

    The engine holds the neutral bow code while it searches and the trim search measures the bank
    at the final code itself, so without a table every code gets the neutral points.
    """
    if not ENGINE.exists() or any(ENGINE.stat().st_mtime < source.stat().st_mtime for source in ENGINE_SOURCES):
        raise SearchError(f"{ENGINE.relative_to(ROOT)} is missing or older than its sources (make model)")
    folder.mkdir(parents=True, exist_ok=True)
    write_model(folder / "model.txt", vdd, [neutral] * 16 if table is None else table, constants)
    result = subprocess.run(["vvp", "-n", str(ENGINE), "+model=model.txt", "+trims=trims.txt",
                             "+transitions=transitions.txt"], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / "vvp.log").write_text(output)
    if result.returncode or re.search(r"^(FATAL|ERROR|VVP ERROR)", output, re.M):
        raise SearchError(f"{folder}: the engine run failed (exit {result.returncode})")
    return read_trims(folder / "trims.txt")


TRIMS = {"offset": 127, "gain": 31, "offset_half": 1, "gain_half": 1, "gain_quarter": 1, "bow": 15,
         "cal_cycles": 40}


def read_trims(path):
    try:
        text = path.read_text()
    except OSError as error:
        raise SearchError(f"{path}: {error.strerror or error}") from None
    trims = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) != 2 or fields[0] not in TRIMS or not fields[1].isdigit():
            raise SearchError(f"{path}: unreadable line '{line}'")
        if fields[0] in trims or int(fields[1]) > TRIMS[fields[0]]:
            raise SearchError(f"{path}: '{line}' repeated or out of range")
        trims[fields[0]] = int(fields[1])
    if set(trims) != set(TRIMS):
        raise SearchError(f"{path}: needs {', '.join(TRIMS)}")
    return trims


# figures

def figures(neutral, final_points, nominal_levels, final_levels):
    try:
        calibrated = linearity(final_points, final_levels)
        uncalibrated = linearity(neutral, nominal_levels)
    except TransitionError as error:
        raise SearchError(str(error)) from None
    return {
        "dnl_max_lsb": calibrated.dnl_max_lsb,
        "inl_max_lsb": calibrated.inl_max_lsb,
        "dnl_uncal_max_lsb": uncalibrated.dnl_max_lsb,
    }


def search(folder, header, netlist, vdd):
    with BankSweeps(folder / "bank", header, netlist, vdd) as bank:
        neutral = bank.neutral()

        settings, levels, settling = line_levels(folder / "line", header, netlist, vdd, nominal_phases())
        constants, model_error = fit_line(settings, levels, vdd)
        if model_error > MODEL_LIMIT:
            raise SearchError(f"the line model misses a measured level by {model_error:.3f} LSB")
        nominal = levels[:LEVELS]

        trims = run_engine(folder / "engine", neutral, constants, vdd)
        final_points = bank.final(trims["bow"])

    _, final_levels, final_settling = line_levels(folder / "line_final", header, netlist, vdd,
                                                  final_phases(trims))

    values = figures(neutral, final_points, nominal, final_levels)
    values.update({
        "offset_code": trims["offset"],
        "gain_code": trims["gain"],
        "gain_half": trims["gain_half"],
        "bow_code": trims["bow"],
        "line_model_error_lsb": model_error,
        "line_settling_lsb": max(settling, final_settling),
    })
    return values


def run_bench(name, bench):
    """A command bench's entry: the run's folder, models, cells and supply from signoff, one figure a line."""
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
    missing = [variable for variable in names if not os.environ.get(variable)]
    if missing:
        print(f"{name}: {', '.join(missing)} not set", file=sys.stderr)
        return 2
    try:
        values = bench(Path(os.environ["SIGNOFF_DIR"]).resolve(), Path(os.environ["SIGNOFF_HEADER"]).resolve(),
                       Path(os.environ["SIGNOFF_NETLIST"]).resolve(), float(os.environ["SIGNOFF_VDD"]))
    except (SearchError, TransitionError, ValueError, OSError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    for figure, value in values.items():
        print(f"{figure} = {value:.6g}")
    return 0


def main():
    return run_bench("frost_tally.trim_search", search)


if __name__ == "__main__":
    sys.exit(main())

"""Writes the benches' stimulus files: column.stim, power.stim, line.stim and held.stim (d_source vectors), and column_step.inc."""

import random
from pathlib import Path

PERIOD = 50.0
EN_RISE = 12.0
FIRST_EDGE = 50.0
CAL_EDGES = 21
WEIGHTS = [1, 1, 0, 1, 0, 1, 1, 0, 1, 1, 0, 1, 1, 0, 1]
# mid-scale staircase: steps 3 to 9 of twelfths of an LSB above the 7-count level. The row's pass
# or fail is decided within them (a first 8 at step 4 to 9 reads 0.21 LSB or less; at step 3,
# or none by step 9, 0.29 LSB or more), so steps 0 to 2 and 10 to 12 were dropped
STEPS = range(3, 10)

SIGNALS = ["clk", "wen", "wdata"] + [f"wl{i}" for i in range(16)] + ["rst_n", "en", "recal", "tie"] + [f"x{i}" for i in range(15)]

# rail aggressor at 37 MHz, 1.85 of its periods a clock period, so the rail state at the
# decisions repeats every 20 edges (decision 0 is the start edge, slot k is decided at edge 21 + k)
AGGRESSOR_PERIOD = 1000.0 / 37.0
AGGRESSOR_EDGE = 0.2
START_PHASE = 0.55
# The bank decides when its latch is enabled, not at the register's edge: the clock falls 25 ns
# before edge d and the latch follows the footer, 11.9 ns after the fall at tt and 13.6 ns at ss,
# -40 C (phase generator block bench: foot_delay_ns + latch_delay_ns, 3.68 + 8.19 and 4.22 + 9.39).
LATCH_AFTER_FALL = {"tt": 11.9, "ss": 13.6}
# Rail state at the latch of decision d (mod 20) with this phase (rail_states()), L while the
# aggressor draws:
#   tt  L H H H L L L L H H H L L L H H H H L L
#   ss  L H H H H L L L H H H L L L L H H H L L
# At both corners the last offset trials (18 to 20) meet L and the first conversions of counts
# 0, 1, 14 and 15 meet H, each at least 1.8 ns from an edge. An aggressor edge comes within 2 ns
# after the latch is enabled at decisions 4 (mod 10) at tt (counts 8 and 10, mid-scale step 6,
# read-back of row 8) and 1 and 8 (mod 10) at ss (counts 5 and 11, mid-scale step 3, read-backs
# of rows 1, 2, 6, 10 and 14, and offset trial 18) (R39).
REPEAT_FIRST = 38
# Every run converts each count twice, and a count is right only when both conversions are. The
# second pass comes after the read-backs, on the all-ones weights, with x on the last rows rather
# than the first, in this order: each count follows a count at least 5 codes from the one before its
# first conversion, meets the other rail state at both corners, and counts 5, 8, 10 and 11 keep their
# aggressor edge (check_plan()).
REPEAT_ORDER = [0, 6, 11, 3, 9, 10, 14, 7, 1, 12, 4, 13, 5, 15, 2, 8]
TIE_FIRST = 54
# Last, tie raised: every count once more at the words of the bench's second engine, whose last
# span and last mid-scale decisions fell the other way, each end count after its neighbour
TIE_ORDER = [14, 15, 0, 1, 13, 2, 12, 3, 11, 4, 10, 5, 9, 6, 8, 7]


def slot_start(slot):
    return FIRST_EDGE + (CAL_EDGES - 1) * PERIOD + slot * PERIOD


def aggressor_delay():
    delay = FIRST_EDGE - START_PHASE * AGGRESSOR_PERIOD - AGGRESSOR_EDGE / 2
    return delay % AGGRESSOR_PERIOD


def rail_states(corner):
    """Per decision d (0 to 19): rail state at its latch (L while the aggressor draws) and the time
    from the latch to the aggressor's next edge, in ns."""
    period = AGGRESSOR_PERIOD
    table = []
    for decision in range(20):
        since = (FIRST_EDGE + PERIOD * decision - PERIOD / 2 + LATCH_AFTER_FALL[corner] - aggressor_delay()) % period
        state = "L" if since < period / 2 else "H"
        table.append((state, min((0 - since) % period, (period / 2 - since) % period)))
    return table


def plan():
    """Slots after calibration as (kind, value, rows with x high, write), a write made in the slot's reset half."""
    ones = [row for row, weight in enumerate(WEIGHTS) if weight]
    zeros = [row for row, weight in enumerate(WEIGHTS) if not weight]

    def count(value, write=None):
        if value <= len(ones):
            return ("count", value, set(zeros) | set(ones[:value]), write)
        return ("count", value, set(range(value)), write)

    def read(row, write=None):
        return ("read", WEIGHTS[row], {row}, write)

    slots = []

    # mid-scale steps on seven rows that store 1
    slots += [("step", step, set(ones[:7]), None) for step in STEPS]

    # weights read back, the zero rows first
    slots += [read(row) for row in zeros + [0]]

    # counts 0 to 10 with inputs on zero-weight rows as well
    slots += [count(10), count(0), count(1), count(2), read(1)]
    slots += [count(value) for value in range(3, 10)]

    # zero rows rewritten to 1 for counts 11 to 15
    slots += [read(3, "ones"), read(5), read(6)]
    slots += [count(14), count(15), count(11), count(12), count(13)]
    slots += [read(row) for row in (8, 9, 11, 12, 14)]
    assert len(slots) == REPEAT_FIRST

    # second conversion of every count
    slots += [("count", value, set(range(15 - value, 15)), None) for value in REPEAT_ORDER]
    assert len(slots) == TIE_FIRST

    # every count at the other engine's words
    slots += [("tie", value, set(range(value)), None) for value in TIE_ORDER]
    return slots


def check_plan(slots):
    """The repeat pass's rules, at both corners of the aggressor table."""
    first = {value: slot for slot, (kind, value, _, _) in enumerate(slots[:REPEAT_FIRST]) if kind == "count"}
    tables = {corner: rail_states(corner) for corner in LATCH_AFTER_FALL}

    def state(corner, slot):
        return tables[corner][(CAL_EDGES + slot) % 20]

    def before(slot):
        kind, value, _, _ = slots[slot - 1]
        return 7 if kind == "step" else value

    edges = {8: {4}, 10: {4}, 5: {1, 8}, 11: {1, 8}}
    for slot in range(REPEAT_FIRST, TIE_FIRST):
        _, value, _, _ = slots[slot]
        assert abs(before(slot) - before(first[value])) >= 5, f"count {value} follows the same count twice"
        for corner in tables:
            assert state(corner, slot)[0] != state(corner, first[value])[0], f"count {value} in one rail state at {corner}"
        if value in edges:
            assert (CAL_EDGES + slot) % 10 in edges[value], f"count {value} lost its aggressor edge"
    assert sorted(value for _, value, _, _ in slots[REPEAT_FIRST:TIE_FIRST]) == list(range(16))
    assert sorted(value for _, value, _, _ in slots[TIE_FIRST:]) == list(range(16))


def write_rows(put, bits):
    """The 16 rows written four to a reset half from the first edge on."""
    for row in range(16):
        edge = FIRST_EDGE + PERIOD * (row // 4)
        if row % 4 == 0:
            put(edge + 1.0, wen=1)
        start = edge + 3.0 + 5.0 * (row % 4)
        put(start, wdata=bits[row])
        put(start + 1.0, **{f"wl{row}": 1})
        put(start + 4.0, **{f"wl{row}": 0})
        if row % 4 == 3:
            put(start + 5.0, wen=0, wdata=0)


def clock(put, end):
    for edge in range(int(end // PERIOD)):
        put(PERIOD * edge + PERIOD / 2, clk=0)
        if edge:
            put(PERIOD * edge, clk=1)


def schedule():
    zeros = [row for row, weight in enumerate(WEIGHTS) if not weight]
    events = []

    def put(time, **levels):
        events.append((time, levels))

    put(0.0, **{name: int(name == "clk") for name in SIGNALS})
    put(10.0, rst_n=1)
    put(EN_RISE, en=1)

    # pattern written in the first reset halves of calibration, which forces every row whatever it stores
    write_rows(put, [WEIGHTS[row] if row < 15 else 0 for row in range(16)])

    slots = plan()
    check_plan(slots)
    clock(put, slot_start(len(slots)) + PERIOD)

    for slot, (kind, _, x, write) in enumerate(slots):
        start = slot_start(slot) + 2.0
        if slot == TIE_FIRST:
            put(start, tie=1)
        put(start, **{f"x{row}": int(row in x) for row in range(15)})
        if write:
            put(start, wen=1, wdata=int(write == "ones"))
            for index, row in enumerate(zeros):
                put(start + 1.0 + 4.0 * index, **{f"wl{row}": 1})
                put(start + 3.5 + 4.0 * index, **{f"wl{row}": 0})
            put(start + 21.0, wen=0, wdata=0)
    return events, slots


HELD_SIGNALS = ["clk", "wen", "wdata"] + [f"wl{i}" for i in range(16)] + ["en"] + [f"x{i}" for i in range(15)]
# two low counts settle the column, then count 15 after count 14, twice
HELD_COUNTS = [0, 1, 14, 15, 14, 15]
HELD_FIRST = FIRST_EDGE + 4 * PERIOD


def held_schedule():
    """Every row but the half-unit row written to 1 in the first four reset halves, then HELD_COUNTS."""
    events = []

    def put(time, **levels):
        events.append((time, levels))

    put(0.0, **{name: int(name == "clk") for name in HELD_SIGNALS})
    put(EN_RISE, en=1)
    write_rows(put, [int(row < 15) for row in range(16)])
    clock(put, HELD_FIRST + PERIOD * (len(HELD_COUNTS) + 1))
    for slot, value in enumerate(HELD_COUNTS):
        put(HELD_FIRST + PERIOD * slot + 2.0, **{f"x{row}": int(row < value) for row in range(15)})
    return events


def vectors(events, names):
    state = {}
    lines = ["* generated by benches/stimulus.py", "* time " + " ".join(names)]
    for time in sorted({time for time, _ in events}):
        for when, levels in events:
            if when == time:
                state.update(levels)
        lines.append(f"{time:.3f}ns " + " ".join(f"{state[name]}s" for name in names))
    return "\n".join(lines) + "\n"


def plate_points(cycles, levels):
    """Step-capacitor plate: 0 in reset, VDD/2 in evaluate, or the given fraction of VDD in a step cycle."""
    points = ["0 0"]
    for cycle in range(cycles):
        fall = PERIOD * cycle + PERIOD / 2
        level = levels.get(cycle, "{vdd/2}")
        points += [f"{fall + 1.5:.1f}n 0", f"{fall + 1.7:.1f}n {level}"]
        points += [f"{fall + PERIOD / 2 + 2.0:.1f}n {level}", f"{fall + PERIOD / 2 + 2.2:.1f}n 0"]
    return "\n".join("+ " + point for point in points)


def steps(starts, cycles):
    """starts: (slot start in ns, step in twelfths of an LSB) of each mid-scale cycle."""
    levels = {int(start // PERIOD): f"{{vdd*{3 + 2 * step}/6}}" for start, step in starts}
    return ("* generated by benches/stimulus.py\n"
            "* plate of the quarter-unit step capacitor: at VDD/2 in evaluate, where it adds no offset,\n"
            "* and stepped by 3/12 to 9/12 of an LSB above that in the mid-scale cycles, up to 3.5 VDD,\n"
            "* so that the bench loads the line with a quarter unit only\n"
            f"vstep stepsrc 0 pwl(\n{plate_points(cycles, levels)} )\n")


def aggressor():
    return ("* rail aggressor, drawing aggressor_ma in its first half-period, phased for the slot plan\n"
            f"iaggressor vdd 0 pulse(0 {{aggressor_ma*1m}} {aggressor_delay():.3f}n {AGGRESSOR_EDGE * 1000:.0f}p {AGGRESSOR_EDGE * 1000:.0f}p"
            " {0.5/37meg-200p} {1/37meg})\n")


POWER_SIGNALS = ["wen", "wdata"] + [f"wl{i}" for i in range(16)] + ["en"] + [f"x{i}" for i in range(15)]
POWER_CYCLES = 32
POWER_FIRST_EDGE = 150.0


def power_schedule(seed=20261225):
    generator = random.Random(seed)
    events = []

    def put(time, **levels):
        events.append((time, levels))

    put(0.0, **{name: 0 for name in POWER_SIGNALS})
    put(2.0, wen=1)
    for row in range(16):
        start = 4.0 + 5.0 * row
        put(start, wdata=generator.randint(0, 1))
        put(start + 1.0, **{f"wl{row}": 1})
        put(start + 4.0, **{f"wl{row}": 0})
    put(90.0, wen=0)
    put(105.0, en=1)
    for cycle in range(POWER_CYCLES + 1):
        put(POWER_FIRST_EDGE + PERIOD * cycle + 2.0, **{f"x{row}": generator.randint(0, 1) for row in range(15)})
    return events


LINE_SIGNALS = [f"x{i}" for i in range(15)] + [f"o{i}" for i in range(6, -1, -1)] + ["ohalf"] + [f"g{i}" for i in range(4, -1, -1)] + ["ghalf"]
LINE_GAINS = (0, 8, 31)
LINE_OFFSET = 97


def line_schedule():
    events, slots = [], []

    def put(time, **levels):
        events.append((time, levels))

    put(0.0, **{name: 0 for name in LINE_SIGNALS})
    plan = [(gain, LINE_OFFSET, count) for gain in LINE_GAINS for count in range(16)]
    plan += [(8, 0, 7), (8, 127, 7)]
    for slot, (gain, offset, count) in enumerate(plan):
        start = PERIOD * (slot + 1)
        levels = {f"x{row}": int(row < count) for row in range(15)}
        levels |= {f"o{bit}": (offset >> bit) & 1 for bit in range(7)}
        levels |= {f"g{bit}": (gain >> bit) & 1 for bit in range(5)}
        put(start + 2.0, **levels)
        slots.append((start, gain, offset, count))
    return events, slots


def write(folder):
    events, slots = schedule()
    (folder / "column.stim").write_text(vectors(events, SIGNALS))
    (folder / "column_step.inc").write_text(steps([(slot_start(slot), item[1]) for slot, item in enumerate(slots) if item[0] == "step"],
                                                  int(slot_start(len(slots)) // PERIOD) + 1) + aggressor())
    (folder / "power.stim").write_text(vectors(power_schedule(), POWER_SIGNALS))
    (folder / "line.stim").write_text(vectors(line_schedule()[0], LINE_SIGNALS))
    (folder / "held.stim").write_text(vectors(held_schedule(), HELD_SIGNALS))
    return slots


if __name__ == "__main__":
    slots = write(Path(__file__).parent)
    for slot, item in enumerate(slots):
        print("column", slot, slot_start(slot), item[0], item[1])
    for corner in LATCH_AFTER_FALL:
        table = rail_states(corner)
        print("rail at latch", corner, " ".join(state for state, _ in table))
        print("edge within 2 ns after latch", corner, [decision for decision, (_, ahead) in enumerate(table) if ahead < 2.0])

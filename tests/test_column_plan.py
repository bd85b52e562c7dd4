import re
import sys
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"
sys.path.insert(0, str(BENCHES))

import stimulus  # noqa: E402


def deck_vector(name):
    text = (BENCHES / "column.sp").read_text()
    return [int(value) for value in re.search(rf"^compose {name} values (.*)$", text, re.M)[1].split()]


def test_deck_reads_every_conversion_where_the_stimulus_makes_it():
    slots = stimulus.plan()
    first = {value: slot for slot, (kind, value, _, _) in enumerate(slots[:stimulus.REPEAT_FIRST]) if kind == "count"}
    second = {value: slot for slot, (kind, value, _, _) in enumerate(slots) if kind == "count" and slot >= stimulus.REPEAT_FIRST}
    assert deck_vector("count_slot") == [first[value] for value in range(16)]
    assert deck_vector("repeat_slot") == [second[value] for value in range(16)]
    tie = {value: slot for slot, (kind, value, _, _) in enumerate(slots) if kind == "tie"}
    assert deck_vector("tie_slot") == [tie[value] for value in range(16)]
    text = (BENCHES / "column.sp").read_text()
    plain, tie = (int(value) for value in re.search(r"^let slots = (\d+) \+ (\d+)\*tie_run$", text, re.M).groups())
    assert plain == stimulus.TIE_FIRST and plain + tie == len(slots)


def test_each_count_is_converted_twice_with_other_inputs():
    slots = stimulus.plan()
    conversions = {}
    for kind, value, rows, _ in slots:
        if kind == "count":
            conversions.setdefault(value, []).append(frozenset(rows))
    assert sorted(conversions) == list(range(16))
    for value, inputs in conversions.items():
        assert len(inputs) == 2
        if value not in (0, 15):
            assert inputs[0] != inputs[1]


def test_plan_check_catches_a_repeat_after_the_same_count():
    slots = stimulus.plan()
    # count 4's second conversion placed straight after count 3, as in the first pass
    three = slots.index(("count", 3, set(range(12, 15)), None))
    four = slots.index(("count", 4, set(range(11, 15)), None))
    slots[three + 1], slots[four] = slots[four], slots[three + 1]
    with pytest.raises(AssertionError, match="follows the same count"):
        stimulus.check_plan(slots)


def test_plan_check_catches_a_repeat_in_the_same_rail_state():
    slots = stimulus.plan()
    # counts 0 and 11 swapped: 11 then meets its first conversion's rail state
    zero = slots.index(("count", 0, set(), None))
    eleven = slots.index(("count", 11, set(range(4, 15)), None))
    slots[zero], slots[eleven] = slots[eleven], slots[zero]
    with pytest.raises(AssertionError, match="one rail state"):
        stimulus.check_plan(slots)


def test_held_deck_samples_the_counts_that_the_stimulus_sets():
    text = (BENCHES / "column_held.sp").read_text()
    first = float(re.search(r"^  let tq = (\d+)n \+ 50n\*slot$", text, re.M)[1])
    assert first == stimulus.HELD_FIRST + stimulus.PERIOD + 10.0
    assert int(re.search(r"^let codes = vector\((\d+)\)\*0$", text, re.M)[1]) == len(stimulus.HELD_COUNTS)
    names = dict(re.findall(r"^let (count\d+(?:_second)?)_code = codes\[(\d)\]$", text, re.M))
    for name, slot in names.items():
        assert stimulus.HELD_COUNTS[int(slot)] == int(name[5:7])
    assert names["count15"] == "3" and stimulus.HELD_COUNTS[2] == 14

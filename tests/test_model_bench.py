import numpy as np
import pytest

from frost_tally import model_bench, trim_search
from frost_tally.trim_search import SearchError, Setting

VDD = 1.8
LSB = VDD / 75

# line as drawn: binary DACs of 0.15 Cu and 3.9 Cu a code
DESIGN = (48.9, 3.9, 0.5, 2.0, 0.15, 1.95)


def designed(line, gain, half, high, offset, gain_charge):
    constants = {"line_capacitance": line, "gain_half_capacitance": gain / 2, "gain_quarter_capacitance": gain / 4,
                 "half_charge": half, "high_charge": high, "offset_half_charge": offset / 2,
                 "gain_half_charge": gain_charge / 2, "gain_quarter_charge": gain_charge / 4}
    constants.update({f"gain_capacitance_{bit}": gain * 2 ** bit for bit in range(5)})
    constants.update({f"offset_charge_{bit}": offset * 2 ** bit for bit in range(7)})
    constants.update({f"gain_charge_{bit}": gain_charge * 2 ** bit for bit in range(5)})
    return constants


def staircase():
    return [setting for phase in trim_search.nominal_phases() for setting in phase]


# designed-ratio fit

def test_fit_recovers_the_six_constants():
    truth = designed(50.3, 3.85, 0.48, 3.1, 0.152, 1.93)
    settings = staircase()
    levels = trim_search.model_levels(truth, settings, VDD)
    fitted, error = model_bench.fit_designed(settings, levels, VDD)
    assert error < 1e-9
    for name, value in truth.items():
        assert fitted[name] == pytest.approx(value, rel=1e-9), name


def test_an_element_off_its_binary_weight_shows_in_the_fit():
    truth = designed(*DESIGN)
    truth["offset_charge_3"] = 0.6
    settings = staircase()
    _, error = model_bench.fit_designed(settings, trim_search.model_levels(truth, settings, VDD), VDD)
    assert error > 0.1


def test_fit_without_the_staircases_fails():
    settings = trim_search.nominal_phases()[0]
    levels = trim_search.model_levels(designed(*DESIGN), settings, VDD)
    with pytest.raises(SearchError, match="constant"):
        model_bench.fit_designed(settings, levels, VDD)


# transitions referred to the input

def test_transitions_of_a_straight_line():
    levels = 0.7 + 0.025 * np.arange(16)
    points = 0.7 + 0.025 * (np.arange(1, 16) - 0.5)
    assert model_bench.input_transitions(levels, points) == pytest.approx(np.arange(1, 16) - 0.5)


def test_transitions_beyond_the_end_levels_extrapolate():
    levels = 0.7 + 0.025 * np.arange(16)
    points = [0.7 - 0.0125] + [0.7 + 0.025 * (index - 0.5) for index in range(2, 15)] + [0.7 + 0.025 * 15.25]
    found = model_bench.input_transitions(levels, points)
    assert found[0] == pytest.approx(-0.5)
    assert found[-1] == pytest.approx(15.25)


def test_levels_that_do_not_rise_fail():
    levels = 0.7 + 0.025 * np.arange(16)
    levels[9] = levels[8]
    with pytest.raises(SearchError, match="rise"):
        model_bench.input_transitions(levels, levels[1:])
    with pytest.raises(SearchError, match="rise"):
        model_bench.input_transitions(levels[:15], levels[1:])


# bank table

def bank_output(skip=None, value="0.9"):
    lines = []
    for code in range(16):
        for index in range(1, 16):
            if (code, index) != skip:
                lines.append(f"bow {code} t{index} = {value if (code, index) == (7, 3) else 0.7 + 0.02 * index + 0.001 * code}")
    return "\n".join(lines) + "\n"


def run_table(tmp_path, monkeypatch, output):
    monkeypatch.setattr(trim_search, "simulate", lambda deck: output)
    return model_bench.bank_table(tmp_path / "bank", tmp_path / "header.spice", tmp_path / "cells.spice", VDD)


def test_bank_table_by_code_and_comparator(tmp_path, monkeypatch):
    table = run_table(tmp_path, monkeypatch, bank_output())
    assert len(table) == 16 and all(len(points) == 15 for points in table)
    assert table[5][0] == pytest.approx(0.725)
    assert table[0][14] == pytest.approx(1.0)
    assert table[7][2] == pytest.approx(0.9)


@pytest.mark.parametrize("output", [bank_output(skip=(15, 15)), bank_output(value="nan"), bank_output(value="-1"),
                                    bank_output(value="0.9x")])
def test_missing_or_failed_bank_point_fails(tmp_path, monkeypatch, output):
    with pytest.raises(SearchError, match="bow code"):
        run_table(tmp_path, monkeypatch, output)


# model output

def test_model_output_read_back(tmp_path):
    (tmp_path / "transitions.txt").write_text("".join(f"transition_{index} {index - 0.45}\n" for index in range(1, 16)))
    (tmp_path / "vvp.log").write_text("codes_correct = 16\n")
    transitions, codes = model_bench.read_model_output(tmp_path)
    assert codes == 16
    assert transitions[0] == pytest.approx(0.55) and transitions[14] == pytest.approx(14.55)


@pytest.mark.parametrize("transitions, log", [
    ("".join(f"transition_{index} 1.0\n" for index in range(1, 15)), "codes_correct = 16\n"),
    ("".join(f"transition_{index} 1.0\n" for index in range(1, 16)), "codes_correct = x\n"),
    ("".join(f"transition_{index} nan\n" for index in range(1, 16)), "codes_correct = 16\n"),
])
def test_garbled_model_output_fails(tmp_path, transitions, log):
    (tmp_path / "transitions.txt").write_text(transitions)
    (tmp_path / "vvp.log").write_text(log)
    with pytest.raises(SearchError):
        model_bench.read_model_output(tmp_path)


def test_missing_model_output_fails(tmp_path):
    with pytest.raises(SearchError):
        model_bench.read_model_output(tmp_path)


def test_run_without_the_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert model_bench.main([]) == 2
    assert "not set" in capsys.readouterr().err


# two-code sweep of CI

def two_code_run(tmp_path, monkeypatch, second_trims):
    """compare() with the simulations replaced: the engine's second run returns second_trims."""
    neutral = list(0.7 + 0.02 * np.arange(1, 16))
    final = [point - 0.001 for point in neutral]
    trims = {"offset": 90, "gain": 6, "offset_half": 0, "gain_half": 1, "gain_quarter": 0, "bow": 5, "cal_cycles": 21}
    calls = []

    class BankSweeps:
        def __init__(self, folder, header, netlist, vdd, bank_schematic=True):
            assert bank_schematic is False

        def neutral(self):
            calls.append(None)
            return neutral

        def final(self, code):
            calls.append(code)
            return final

        def __enter__(self):
            return self

        def __exit__(self, *exception):
            pass

    def engine(folder, neutral_points, constants, vdd, table):
        calls.append([list(points) for points in table])
        return (trims if len(calls) < 4 else second_trims), np.arange(1, 16) - 0.5, 16

    levels = 0.7 + 0.02 * np.arange(16)
    monkeypatch.setattr(trim_search, "BankSweeps", BankSweeps)
    monkeypatch.setattr(trim_search, "line_levels", lambda *args, **kwargs: (staircase(), levels, 0.0))
    monkeypatch.setattr(model_bench, "fit_designed", lambda settings, found, vdd: ({}, 0.0))
    monkeypatch.setattr(model_bench, "engine_trims", engine)
    return model_bench.compare(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", VDD), calls, final, trims


def test_final_code_points_reach_the_second_engine_run(tmp_path, monkeypatch):
    trims = {"offset": 90, "gain": 6, "offset_half": 0, "gain_half": 1, "gain_quarter": 0, "bow": 5, "cal_cycles": 21}
    values, calls, final, _ = two_code_run(tmp_path, monkeypatch, trims)
    assert calls[0] is None and calls[2] == 5
    assert calls[3][5] == final and calls[3][3] == calls[1][3]
    assert values["threshold_1_v"] == pytest.approx(final[0])


def test_trims_that_move_with_the_final_points_fail(tmp_path, monkeypatch):
    moved = {"offset": 91, "gain": 6, "offset_half": 0, "gain_half": 1, "gain_quarter": 0, "bow": 5, "cal_cycles": 21}
    with pytest.raises(SearchError, match="moved"):
        two_code_run(tmp_path, monkeypatch, moved)


def test_unknown_code_set_fails(tmp_path):
    with pytest.raises(SearchError, match="codes"):
        model_bench.compare(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", VDD, codes="some")

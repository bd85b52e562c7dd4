import re
import shutil
from dataclasses import replace

import numpy as np
import pytest

from frost_tally import trim_search
from frost_tally.transitions import TransitionError
from frost_tally.trim_search import SearchError, Setting

VDD = 1.8
LSB = VDD / 75

# the engine testbench's line, element by element
NOMINAL = {
    "line_capacitance": 45.1, "gain_half_capacitance": 1.95, "half_charge": 0.5, "high_charge": 0.5,
    "offset_half_charge": 0.075, "gain_half_charge": 0.975,
    "gain_quarter_capacitance": 0.975, "gain_quarter_charge": 0.4875,
    **{f"gain_capacitance_{bit}": 3.9 * 2 ** bit for bit in range(5)},
    **{f"offset_charge_{bit}": 0.15 * 2 ** bit for bit in range(7)},
    **{f"gain_charge_{bit}": 1.95 * 2 ** bit for bit in range(5)},
}


def settings_of(phases):
    return [setting for phase in phases for setting in phase]


def write_wave(path, points):
    path.write_text("time v(line)\n" + "".join(f"{time * 1e-9:.6e} {value:.9f}\n" for time, value in points))


# line model

@pytest.mark.parametrize("gain", [0, 8, 31])
def test_forced_midscale_sits_at_half_supply(gain):
    setting = Setting(rows=7, cal=True, half=True, gain=gain)
    assert trim_search.model_levels(NOMINAL, [setting], VDD)[0] == pytest.approx(VDD / 2, abs=1e-12)


def test_full_count_level():
    level = trim_search.model_levels(NOMINAL, [Setting(rows=15)], VDD)[0]
    assert level == pytest.approx(VDD * 45.65 / 76.3, abs=1e-12)


def test_fit_recovers_every_element():
    rng = np.random.default_rng(7)
    constants = {name: value * (1 + 0.02 * rng.standard_normal()) for name, value in NOMINAL.items()}
    settings = settings_of(trim_search.nominal_phases())
    levels = trim_search.model_levels(constants, settings, VDD)
    fitted, error = trim_search.fit_line(settings, levels, VDD)
    assert error < 1e-9
    for name, value in constants.items():
        assert fitted[name] == pytest.approx(value, rel=1e-9), name


def test_fit_reports_a_level_off_the_model():
    settings = settings_of(trim_search.nominal_phases())
    levels = trim_search.model_levels(NOMINAL, settings, VDD)
    levels[3] += 0.2 * LSB
    _, error = trim_search.fit_line(settings, levels, VDD)
    assert 0.05 < error < 0.2


def test_fit_without_the_trim_staircases_fails():
    nominal = trim_search.nominal_phases()[0]
    with pytest.raises(SearchError):
        trim_search.fit_line(nominal, trim_search.model_levels(NOMINAL, nominal, VDD), VDD)


# schedule

def test_schedule_order_and_gain_groups():
    phases = trim_search.nominal_phases() + trim_search.final_phases(
        {"offset": 40, "gain": 12, "offset_half": 1, "gain_half": 1, "gain_quarter": 1})
    rows, samples, stop = trim_search.schedule(phases)
    times = [time for time, _ in rows]
    assert times == sorted(times) and len(set(times)) == len(times)
    assert [time for time, _ in samples] == sorted(time for time, _ in samples) and stop > samples[-1][0]
    assert len(samples) == sum(len(phase) for phase in phases)

    # in evaluate a gain group may go on, never off
    previous = None
    for time, bits in rows:
        groups = {name for name in bits if name.startswith("g") and bits[name]}
        if bits["clk"] == 0 and previous is not None and previous[0] == 0:
            assert previous[1] <= groups, time
        previous = (bits["clk"], groups)


# line waveform

def stepped_wave(misses):
    points = [(0, 0.0)]
    for index, (level, miss) in enumerate(zip((0.7, 0.8, 0.9), misses)):
        start = 4 * index
        points += [(start + 0.1, level - 0.01), (start + 2.9, level - miss * LSB), (start + 3.9, level),
                   (start + 4.0, level)]
    return points


@pytest.mark.parametrize("misses, worst", [((0.004, 0.001, 0.0), 0.004), ((0.0, 0.001, 0.004), 0.004)])
def test_levels_and_worst_settling(tmp_path, misses, worst):
    write_wave(tmp_path / "line.txt", stepped_wave(misses) + [(20 + 0.1 * n, 0.9) for n in range(40)])
    levels, settling = trim_search.levels_at(tmp_path / "line.txt", [3.9, 7.9, 11.9], VDD)
    assert levels == pytest.approx([0.7, 0.8, 0.9], abs=1e-9)
    assert settling == pytest.approx(worst, abs=1e-6)


def test_unsettled_level_fails(tmp_path):
    write_wave(tmp_path / "line.txt", stepped_wave((0.0, 0.02, 0.0)) + [(20 + 0.1 * n, 0.9) for n in range(40)])
    with pytest.raises(SearchError):
        trim_search.levels_at(tmp_path / "line.txt", [3.9, 7.9, 11.9], VDD)


def test_short_or_missing_wave_fails(tmp_path):
    write_wave(tmp_path / "line.txt", stepped_wave((0.0, 0.0, 0.0)) + [(12 + 0.1 * n, 0.9) for n in range(40)])
    with pytest.raises(SearchError):
        trim_search.levels_at(tmp_path / "line.txt", [3.9, 7.9, 11.9, 30.0], VDD)
    with pytest.raises(TransitionError):
        trim_search.levels_at(tmp_path / "none.txt", [3.9], VDD)


def test_garbled_wave_fails(tmp_path):
    write_wave(tmp_path / "line.txt", stepped_wave((0.0, 0.0, 0.0)) + [(12 + 0.1 * n, 0.9) for n in range(40)])
    text = (tmp_path / "line.txt").read_text().replace("0.800000000", "0.8OOOOOOOO", 1)
    (tmp_path / "line.txt").write_text(text)
    with pytest.raises(TransitionError):
        trim_search.levels_at(tmp_path / "line.txt", [3.9, 7.9, 11.9], VDD)


# bank

def bank_output(values, tag="neutral"):
    return "".join(f"{tag}_t{index} = {value}\n" for index, value in enumerate(values, start=1))


def test_switching_points_in_comparator_order():
    values = [0.7 + 0.01 * index for index in range(15)]
    output = "noise\n" + bank_output(reversed(values), "final") + bank_output(values)
    assert trim_search.read_points(output, "neutral", "deck") == values
    assert trim_search.read_points(output, "final", "deck") == values[::-1]


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("neutral_t7 = 0.76\n", ""),
    lambda text: text.replace("neutral_t7 = 0.76", "neutral_t7 = 0.7b"),
    lambda text: text.replace("neutral_t7 = 0.76", "neutral_t7 = -1"),
])
def test_missing_or_failed_switching_point_fails(edit):
    output = edit(bank_output([round(0.7 + 0.01 * index, 2) for index in range(15)]))
    with pytest.raises(SearchError):
        trim_search.read_points(output, "neutral", "deck")


def write_coarse(path, points):
    line = np.arange(0.6, 0.9, 0.001)
    outputs = [np.where(line < point, VDD, 0.0) for point in points]
    names = ["v(line)"] + [f"v(tb{index})" for index in range(1, 16)]
    rows = [" ".join(f"{value:.6g}" for value in row) for row in zip(line, *outputs)]
    path.write_text(" ".join(names) + "\n" + "\n".join(rows) + "\n")


def test_coarse_sweep_must_agree_with_the_fine_points(tmp_path):
    points = [0.7005 + 0.01 * index for index in range(15)]
    write_coarse(tmp_path / "coarse.txt", points)
    trim_search.check_coarse(tmp_path / "coarse.txt", points, VDD)
    moved = points[:9] + [points[9] + 0.003] + points[10:]
    with pytest.raises(SearchError):
        trim_search.check_coarse(tmp_path / "coarse.txt", moved, VDD)


def test_coarse_output_that_never_falls_fails(tmp_path):
    points = [0.7005 + 0.01 * index for index in range(15)]
    write_coarse(tmp_path / "coarse.txt", points[:14] + [0.95])
    with pytest.raises(TransitionError):
        trim_search.check_coarse(tmp_path / "coarse.txt", points, VDD)


# engine results

TRIMS_TEXT = "offset 40\ngain 12\noffset_half 1\ngain_half 0\ngain_quarter 1\nbow 5\ncal_cycles 21\n"


def test_trims_read_back(tmp_path):
    (tmp_path / "trims.txt").write_text(TRIMS_TEXT)
    trims = trim_search.read_trims(tmp_path / "trims.txt")
    assert trims == {"offset": 40, "gain": 12, "offset_half": 1, "gain_half": 0, "gain_quarter": 1, "bow": 5,
                     "cal_cycles": 21}


@pytest.mark.parametrize("text", [
    TRIMS_TEXT.replace("bow 5\n", ""),
    TRIMS_TEXT.replace("gain 12", "gain 1x"),
    TRIMS_TEXT.replace("gain 12", "gain 32"),
    TRIMS_TEXT + "offset 40\n",
    "",
])
def test_garbled_trims_fail(tmp_path, text):
    (tmp_path / "trims.txt").write_text(text)
    with pytest.raises(SearchError):
        trim_search.read_trims(tmp_path / "trims.txt")


def test_missing_trims_fail(tmp_path):
    with pytest.raises(SearchError):
        trim_search.read_trims(tmp_path / "trims.txt")


# figures

def test_figures_take_each_set_against_its_own_levels():
    levels = [0.7 + LSB * count for count in range(16)]
    neutral = [0.7 + LSB * (index - 0.5) for index in range(1, 16)]
    final = list(neutral)
    neutral[4] += 0.2 * LSB
    final[9] -= 0.3 * LSB
    nominal = [0.69 + 1.1 * LSB * count for count in range(16)]
    values = trim_search.figures(neutral, final, nominal, levels)
    assert values["dnl_max_lsb"] == pytest.approx(0.3, abs=1e-9)
    assert values["inl_max_lsb"] == pytest.approx(0.3, abs=1e-9)
    # nominal steps are 1.1 LSB, so the narrowed step of 0.8 LSB is the worst
    assert values["dnl_uncal_max_lsb"] == pytest.approx(1 - 0.8 / 1.1, abs=1e-9)


def test_figures_fail_on_a_missing_level():
    levels = [0.7 + LSB * count for count in range(15)]
    points = [0.7 + LSB * (index - 0.5) for index in range(1, 16)]
    with pytest.raises(SearchError):
        trim_search.figures(points, points, levels, levels)


# decks and simulations

def test_deck_without_its_parameter_fails(tmp_path):
    template = tmp_path / "deck.sp"
    template.write_text("title\n.param other = 1\n.end\n")
    with pytest.raises(SearchError):
        trim_search.write_deck(template, tmp_path / "run", "header.spice", "cells.spice", {"stop": "1n"})


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")
def test_failed_measure_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("failing measure\nv1 a 0 1\nr1 a 0 1k\n.control\nop\ndc v1 0 1 0.1\n"
                    "meas dc x when v(a)=2\n.endc\n.end\n")
    with pytest.raises(SearchError):
        trim_search.simulate(deck)


def test_run_without_the_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert trim_search.main() != 0
    assert capsys.readouterr().out == ""


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")
def test_run_with_a_missing_netlist_fails(tmp_path, monkeypatch, capsys):
    (tmp_path / "header.spice").write_text(".param vdd=1.8\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert trim_search.main() == 1
    assert capsys.readouterr().out == ""


SESSION_DECK = ("session\n.param r = agauss(1000, 100, 1)\nv1 a 0 1\nr1 a b {r}\nr2 b 0 1k\n"
                ".control\nop\necho \"first = $&v(b)\"\n.endc\n.end\n")


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")
def test_session_keeps_its_circuit_between_batches(tmp_path):
    deck = tmp_path / "session.sp"
    deck.write_text(SESSION_DECK)
    with trim_search.Session(deck) as session:
        first = session.run([f"source {deck.name}"])
        second = session.run(["op", 'echo "second = $&v(b)"'])
    level = re.search(r"^first = (\S+)", first, re.M).group(1)
    assert re.search(rf"^second = {re.escape(level)}$", second, re.M)
    assert (tmp_path / ".spiceinit").read_text() == trim_search.SPICEINIT


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")
def test_session_error_or_exit_fails(tmp_path):
    deck = tmp_path / "session.sp"
    deck.write_text(SESSION_DECK)
    with trim_search.Session(deck) as session:
        session.run([f"source {deck.name}"])
        with pytest.raises(SearchError, match="failed"):
            session.run(["meas op x when v(b)=2"])
    with trim_search.Session(deck) as session:
        with pytest.raises(SearchError, match="exited"):
            session.run(["quit 1"])

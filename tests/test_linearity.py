import shutil
from pathlib import Path

import pytest

from frost_tally import linearity
from frost_tally.transitions import TransitionError

CASE = Path(__file__).parent / "cases" / "linearity"


@pytest.fixture
def run(tmp_path):
    shutil.copytree(CASE, tmp_path / "run")
    return tmp_path / "run"


def test_known_figures():
    values = linearity.figures(CASE, 1.8)
    assert values["dnl_max_lsb"] == pytest.approx(0.2, abs=1e-6)
    assert values["inl_max_lsb"] == pytest.approx(0.2, abs=1e-6)
    assert values["dnl_uncal_max_lsb"] == pytest.approx(0.232, abs=1e-6)
    assert values["static_minus_clocked_lsb"] == pytest.approx(0.1, abs=1e-6)
    assert values["ramp_lag_lsb"] == pytest.approx(0.125, abs=1e-6)
    assert values["monotonic"] == 1


def test_sign_of_static_minus_clocked(run):
    clocked = linearity.read_clocked(CASE / "clocked.txt") + 0.2 * 0.024
    (run / "clocked.txt").write_text(f"t8 {clocked:.9g}\n")
    assert linearity.figures(run, 1.8)["static_minus_clocked_lsb"] == pytest.approx(-0.1, abs=1e-6)


def test_one_ramp_alone_is_not_the_static_figure(run):
    # both windows on the rising ramp: the lag no longer cancels, and the transitions sit 3 mV high
    (run / "ramp.txt").write_text("ramp_up 21e-9 121e-9\nramp_down 21e-9 121e-9\n")
    values = linearity.figures(run, 1.8)
    assert values["ramp_lag_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert values["static_minus_clocked_lsb"] == pytest.approx(0.1 + 0.125, abs=1e-6)


@pytest.mark.parametrize("name", ["clocked.txt", "levels_nominal.txt", "sweep.txt", "ramp.txt"])
def test_missing_file_fails(run, name):
    (run / name).unlink()
    with pytest.raises(TransitionError):
        linearity.figures(run, 1.8)


@pytest.mark.parametrize("name, text", [
    ("clocked.txt", "t8 0.9O\n"),
    ("ramp.txt", "ramp_up 21e-9 121e-9\n"),
    ("ramp.txt", "ramp_up 121e-9 21e-9\nramp_down 122e-9 222e-9\n"),
    ("levels_nominal.txt", "0 0.8\n15 0.7\n"),
])
def test_garbled_input_fails(run, monkeypatch, capsys, name, text):
    (run / name).write_text(text)
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert linearity.main([str(run)]) == 1
    assert capsys.readouterr().out == ""


def test_truncated_ramp_fails(run):
    lines = (run / "sweep.txt").read_text().splitlines()
    (run / "sweep.txt").write_text("\n".join(lines[:170]) + "\n")
    with pytest.raises(TransitionError):
        linearity.figures(run, 1.8)

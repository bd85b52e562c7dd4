import shutil
from pathlib import Path

import pytest

from frost_tally import linearity
from frost_tally.transitions import TransitionError

CASE = Path(__file__).parent / "cases" / "linearity"


def test_known_figures():
    values = linearity.figures(CASE, 1.8)
    assert values["dnl_max_lsb"] == pytest.approx(0.2, abs=1e-6)
    assert values["inl_max_lsb"] == pytest.approx(0.2, abs=1e-6)
    assert values["dnl_uncal_max_lsb"] == pytest.approx(0.232, abs=1e-6)
    assert values["static_minus_clocked_lsb"] == pytest.approx(0.1, abs=1e-6)


def test_sign_of_static_minus_clocked(tmp_path):
    shutil.copytree(CASE, tmp_path / "run")
    clocked = linearity.read_clocked(CASE / "clocked.txt") + 0.2 * 0.024
    (tmp_path / "run" / "clocked.txt").write_text(f"{clocked:.9g}\n")
    assert linearity.figures(tmp_path / "run", 1.8)["static_minus_clocked_lsb"] == pytest.approx(-0.1, abs=1e-6)


@pytest.mark.parametrize("name", ["clocked.txt", "levels_nominal.txt", "sweep.txt"])
def test_missing_file_fails(tmp_path, name):
    shutil.copytree(CASE, tmp_path / "run")
    (tmp_path / "run" / name).unlink()
    with pytest.raises(TransitionError):
        linearity.figures(tmp_path / "run", 1.8)


def test_garbled_clocked_fails(tmp_path, monkeypatch, capsys):
    shutil.copytree(CASE, tmp_path / "run")
    (tmp_path / "run" / "clocked.txt").write_text("0.9O\n")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert linearity.main([str(tmp_path / "run")]) == 1
    assert capsys.readouterr().out == ""

"""Tests of doc/make_plots.py."""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))
from make_plots import (FUNCTION, PlotError, load_model, read_agreement,  # noqa: E402
                        read_figures, read_room, trim_code)
from nutrex import model  # noqa: E402

LOG = """Circuit: * run at tt, 1.8 v, 27 c
No. of Data Rows : 1
iout_ua = 9.71456
iout_ua = 9.71456
iout_ua = 9.70893
iout_ua = 9.70893
iout_c0_ua = 12.8715
iout_c0_ua = 12.8656
iout_c63_ua = 7.85952
iout_c63_ua = 7.85392
"""


def test_function_log_known_answer(tmp_path):
    (tmp_path / "run.log").write_text(LOG)
    got = read_figures(tmp_path / "run.log", FUNCTION)
    assert got["iout_ua"] == [9.71456, 9.71456, 9.70893, 9.70893]
    assert got["iout_c63_ua"] == [7.85952, 7.85392]


def test_room_known_answer(tmp_path):
    (tmp_path / "room_162_2").write_text(" 2.7e+01  1.0021e-05  2.7e+01  1.0019e-05 \n")
    assert read_room(tmp_path, 1.62, 0.2) == pytest.approx(10.021)


def test_agreement_known_answer(tmp_path):
    rows = "\n".join(f"{t:.1f} {10 + t / 1e3:.6f} {10 + t / 1e3:.6f}" for t in (-40, 27, 105))
    (tmp_path / "agreement.txt").write_text("# temp_c model_ua transistors_ua\n" + rows + "\n")
    temps, model_ua, transistors_ua = read_agreement(tmp_path / "agreement.txt")
    assert list(temps) == [-40.0, 27.0, 105.0]
    assert transistors_ua[2] == pytest.approx(10.105)


def test_missing_file_fails(tmp_path):
    with pytest.raises(PlotError, match="does not exist"):
        read_room(tmp_path, 1.8, 1.1)
    with pytest.raises(PlotError, match="missing"):
        read_agreement(tmp_path / "agreement.txt")


def test_garbled_line_fails(tmp_path):
    (tmp_path / "run.log").write_text(LOG.replace("iout_c0_ua = 12.8656", "iout_c0_ua = 12,8656"))
    with pytest.raises(PlotError, match="unparsed line"):
        read_figures(tmp_path / "run.log", FUNCTION)
    (tmp_path / "agreement.txt").write_text("-40 10.1 10.1\n27 10.0\n105 9.9 9.9\n")
    with pytest.raises(PlotError, match="unparsed line"):
        read_agreement(tmp_path / "agreement.txt")


def test_figure_not_there_fails(tmp_path):
    (tmp_path / "run.log").write_text(LOG.replace("iout_c63_ua = 7.85392\n", ""))
    with pytest.raises(PlotError, match="iout_c63_ua printed 1 times, not 2"):
        read_figures(tmp_path / "run.log", FUNCTION)


def test_code_mismatch_fails(tmp_path):
    (tmp_path / "command.log").write_text("reading_ua = 9.71221\ntrim_code = 20\n")
    two = np.array([-40.0, 105.0])
    core = model.Core([0.4, 0.8], two, np.ones((2, 2)), np.ones((2, 2)), np.ones((2, 2)))
    mirror = model.Mirror(28, 1.8, two, np.zeros(2), np.zeros(2), np.zeros(2), two,
                          {28: np.zeros(2)}, {28: np.zeros(2)}, 0.0, 0.0, 0.0)
    model.Model("tt", core, model.Resistor(1e5, 0.0, 0.0, 0.0), mirror).save(tmp_path / "model")
    with pytest.raises(PlotError, match="code 28, the accuracy bench to code 20"):
        load_model(tmp_path, "tt", trim_code(tmp_path / "command.log"))

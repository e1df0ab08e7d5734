"""Tests of the code-sweep record's figures."""
import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("make_sweeps", ROOT / "doc" / "make_sweeps.py")
make_sweeps = importlib.util.module_from_spec(spec)
spec.loader.exec_module(make_sweeps)


def law_grid(slope_ppm: float = 0.0) -> np.ndarray:
    """outa in uA at every code by the trim law, 10 uA at code 32, times a linear drift."""
    codes = np.arange(64)
    drift = 1 + slope_ppm * 1e-6 * (make_sweeps.TEMPS - 27.0)
    return np.outer(drift, 10.0 * 130 / (98 + codes))


def test_steps_follow_the_law():
    s = make_sweeps.summary(law_grid())
    assert s["steps"].max() == pytest.approx(100 / 98)
    assert s["steps"].min() == pytest.approx(100 / 160)
    assert s["i27"][32] == pytest.approx(10.0)


def test_tceff_known_answer():
    s = make_sweeps.summary(law_grid(100.0))
    assert s["tceff"] == pytest.approx(np.full(64, 100.0))


def test_a_reversed_step_is_seen():
    grid = law_grid()
    grid[:, 10] = grid[:, 11] * 0.99
    assert (make_sweeps.summary(grid)["steps"][:, 10] < 0).all()


def test_missing_record_fails(tmp_path):
    assert make_sweeps.main(["--run", str(tmp_path), "--stamp", "x",
                             "--out", str(tmp_path / "sweeps.md")]) == 1
    assert not (tmp_path / "sweeps.md").exists()

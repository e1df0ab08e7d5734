"""Tests of benches/ramps_post.py."""
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
POST = ROOT / "benches" / "ramps_post.py"
CODES = (0, 32, 63)
I32 = 9.8e-6                                   # A, outa at the code-32 .op
LAW = {c: I32 * 130.0 / (98.0 + c) for c in CODES}


def trace(ramp, final, peak, tau=2e-6, lead=0.0):
    """t from 0 to ramp + 50 us; 0 until lead before the ramp's end, then a jump to
    peak * final decaying to final with tau."""
    start = ramp - lead
    t = np.concatenate((np.linspace(0.0, start, 50)[:-1],
                        np.linspace(start, ramp + 50e-6, 4001)))
    i = np.where(t < start, 0.0, final * (1.0 + (peak - 1.0) * np.exp(-(t - start) / tau)))
    return t, i


def write_run(d: Path, ramp=1e-3, tran=None, ramp_text=None):
    tran = {c: trace(ramp, LAW[c], 1.5) for c in CODES} if tran is None else tran
    (d / "ramp.txt").write_text(f"{ramp:.5E}\n" if ramp_text is None else ramp_text)
    for c in CODES:
        (d / f"op_c{c}.txt").write_text(f"{LAW[c]:.5E}\n")
        t, i = tran[c]
        (d / f"tran_c{c}.txt").write_text(
            "".join(f" {a:.10e}  {b:.10e} \n" for a, b in zip(t, i)))
    (d / "run.log").write_text("Note: Starting dynamic gmin stepping\n")
    return d


def run_post(d):
    env = dict(os.environ, SIGNOFF_DIR=str(d))
    return subprocess.run([sys.executable, str(POST)], cwd=ROOT, env=env, capture_output=True,
                          text=True, timeout=60)


def figures(d):
    res = run_post(d)
    assert res.returncode == 0, res.stderr
    out = {}
    for line in res.stdout.splitlines():
        name, value = line.split(" = ")
        assert name not in out, f"{name} printed twice"
        out[name] = float(value)
    return out


def test_known_answer_after_a_long_ramp(tmp_path):
    out = figures(write_run(tmp_path))
    settled = 2.0 * math.log(50)                                   # us after the ramp's end
    assert out["tramp_us"] == pytest.approx(1000.0)
    for c in CODES:
        assert out[f"t_settle_c{c}_us"] == pytest.approx(1000.0 + settled, rel=1e-4)
        assert out[f"after_ramp_c{c}_us"] == pytest.approx(settled, rel=1e-3)
        assert out[f"peak_ratio_c{c}"] == pytest.approx(1.5, rel=1e-6)
    assert out["peak_ratio"] == pytest.approx(1.5, rel=1e-6)


def test_settled_before_the_ramp_ends_gives_zero_after(tmp_path):
    tran = {c: trace(1e-3, LAW[c], 1.5, lead=100e-6) for c in CODES}
    out = figures(write_run(tmp_path, tran=tran))
    assert out["after_ramp_us"] == 0.0
    assert out["t_settle_us"] == pytest.approx(900.0 + 2.0 * math.log(50), rel=1e-3)


@pytest.mark.parametrize("slow", [0, 63])
def test_worst_in_both_orders(tmp_path, slow):
    tran = {c: trace(10e-6, LAW[c], 3.0 if c == slow else 1.2, tau=4e-6 if c == slow else 1e-6)
            for c in CODES}
    out = figures(write_run(tmp_path, ramp=10e-6, tran=tran))
    assert out["peak_ratio"] == pytest.approx(3.0, rel=1e-6)
    assert out["after_ramp_us"] == pytest.approx(4.0 * math.log(200), rel=1e-3)
    assert out["t_settle_us"] == pytest.approx(out[f"t_settle_c{slow}_us"])


def test_stop_time_follows_the_ramp(tmp_path):
    # a 1 ms ramp's transient stopped at 60 us, as the startup bench's would
    tran = {c: trace(10e-6, LAW[c], 1.5) for c in CODES}
    res = run_post(write_run(tmp_path, ramp=1e-3, tran=tran))
    assert res.returncode != 0 and res.stdout == ""
    assert "1050 us" in res.stderr


@pytest.mark.parametrize("text", ["", "abc\n", "1e-3\n1e-3\n", "-1e-3\n", "0\n"])
def test_garbled_ramp_fails(tmp_path, text):
    res = run_post(write_run(tmp_path, ramp_text=text))
    assert res.returncode != 0 and res.stdout == ""
    assert "ramp" in res.stderr


def test_missing_ramp_file_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "ramp.txt").unlink()
    res = run_post(tmp_path)
    assert res.returncode != 0 and "ramp.txt" in res.stderr

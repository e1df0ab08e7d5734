"""Tests of benches/startup_post.py."""
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
POST = ROOT / "benches" / "startup_post.py"
CODES = (0, 32, 63)
I32 = 9.8e-6                                   # A, outa at the code-32 .op
LAW = {c: I32 * 130.0 / (98.0 + c) for c in CODES}
T = np.linspace(0.0, 60e-6, 3001)              # 20 ns steps
T_RAMP = 10e-6


def rising(final, tau):
    """0 during the ramp, then final * (1 - exp(-(t - 10 us) / tau)): settles at 10 us + tau ln 100."""
    return np.where(T < T_RAMP, 0.0, final * (1.0 - np.exp(-(T - T_RAMP) / tau)))


def falling(final, tau):
    """final * (1 + 0.5 exp(-(t - 10 us) / tau)) after the ramp: settles at 10 us + tau ln 50."""
    return np.where(T < T_RAMP, 0.0, final * (1.0 + 0.5 * np.exp(-(T - T_RAMP) / tau)))


def write_run(d: Path, iop=None, tran=None, log="Note: Starting dynamic gmin stepping\n"):
    iop = dict(LAW) if iop is None else iop
    tran = {c: (T, rising(LAW[c], 2e-6)) for c in CODES} if tran is None else tran
    for c, value in iop.items():
        (d / f"op_c{c}.txt").write_text(f"{value:.5E}\n")       # as ngspice's echo writes it
    for c, (t, i) in tran.items():
        (d / f"tran_c{c}.txt").write_text(
            "".join(f" {a:.10e}  {b:.10e} \n" for a, b in zip(t, i)))
    if log is not None:
        (d / "run.log").write_text(log)
    return d


def run_post(d):
    env = dict(os.environ)
    if d is None:
        env.pop("SIGNOFF_DIR", None)
    else:
        env["SIGNOFF_DIR"] = str(d)
    return subprocess.run([sys.executable, str(POST)], cwd=ROOT, env=env, capture_output=True,
                          text=True, timeout=60)


def figures(d):
    res = run_post(d)
    assert res.returncode == 0, res.stderr
    out = []
    for line in res.stdout.splitlines():
        name, value = line.split(" = ")
        out.append((name, float(value)))
    return out


def settle_of(out):
    return {int(n[len("t_settle_c"):-len("_us")]): v for n, v in out
            if n.startswith("t_settle_c")}


def peak_of(out):
    return {int(n[len("peak_ratio_c"):]): v for n, v in out if n.startswith("peak_ratio_c")}


def overshoot(final, peak, tau=2e-6):
    """0 during the ramp, then a jump to peak * final decaying to final with tau."""
    return np.where(T < T_RAMP, 0.0,
                    final * (1.0 + (peak - 1.0) * np.exp(-(T - T_RAMP) / tau)))


def assert_never_settles(d, word):
    res = run_post(d)
    assert res.returncode == 0, res.stderr
    assert word in res.stderr
    got = settle_of(figures(d))
    assert got == {c: pytest.approx(60.0) for c in CODES}


def assert_fails(d, word):
    res = run_post(d)
    assert res.returncode != 0
    assert res.stdout == ""
    assert word in res.stderr


# known answers


def test_known_settling_times(tmp_path):
    taus = {0: 1e-6, 32: 2e-6, 63: 4e-6}
    write_run(tmp_path, tran={c: (T, rising(LAW[c], taus[c])) for c in CODES})
    out = figures(tmp_path)
    got = settle_of(out)
    for c in CODES:
        assert got[c] == pytest.approx(10.0 + taus[c] * 1e6 * math.log(100), rel=1e-3)
    # t_settle_us once per code, in code order, each the code's own value
    assert [v for n, v in out if n == "t_settle_us"] == [got[c] for c in CODES]
    ops = {n: v for n, v in out if n.startswith("iop_")}
    assert ops["iop_c32_ua"] == pytest.approx(9.8, rel=1e-4)
    assert ops["iop_c0_ua"] == pytest.approx(9.8 * 130 / 98, rel=1e-4)


def test_settling_from_above(tmp_path):
    write_run(tmp_path, tran={c: (T, falling(LAW[c], 2e-6)) for c in CODES})
    got = settle_of(figures(tmp_path))
    for c in CODES:
        assert got[c] == pytest.approx(10.0 + 2.0 * math.log(50), rel=1e-3)


@pytest.mark.parametrize("slow", [0, 63])
def test_codes_in_both_orders(tmp_path, slow):
    taus = {c: (5e-6 if c == slow else 1e-6) for c in CODES}
    write_run(tmp_path, tran={c: (T, rising(LAW[c], taus[c])) for c in CODES})
    got = settle_of(figures(tmp_path))
    assert got[slow] == pytest.approx(10.0 + 5.0 * math.log(100), rel=1e-3)
    for c in CODES:
        if c != slow:
            assert got[c] == pytest.approx(10.0 + 1.0 * math.log(100), rel=1e-3)


def test_late_glitch_counts(tmp_path):
    tran = {c: (T, rising(LAW[c], 1e-6)) for c in CODES}
    i = tran[32][1].copy()
    i[(T > 40e-6) & (T < 41e-6)] *= 1.05                          # out of the band until 41 us
    tran[32] = (T, i)
    got = settle_of(figures(write_run(tmp_path, tran=tran)))
    assert got[32] == pytest.approx(41.0, abs=0.03)


def test_swapped_sign_never_settles(tmp_path):
    tran = {c: (T, rising(LAW[c], 1e-6)) for c in CODES}
    tran[63] = (T, -tran[63][1])
    got = settle_of(figures(write_run(tmp_path, tran=tran)))
    assert got[63] == pytest.approx(60.0)
    assert got[0] == pytest.approx(10.0 + math.log(100), rel=1e-3)


def test_transient_off_its_op_value_gives_stop_time(tmp_path):
    # a transient that settles, but to half of its .op value (a factor of 2)
    tran = {c: (T, rising(LAW[c] * (0.5 if c == 32 else 1.0), 1e-6)) for c in CODES}
    got = settle_of(figures(write_run(tmp_path, tran=tran)))
    assert got[32] == pytest.approx(60.0)


def test_known_peak_ratios(tmp_path):
    peaks = {0: 1.5, 32: 3.0, 63: 1.2}
    write_run(tmp_path, tran={c: (T, overshoot(LAW[c], peaks[c])) for c in CODES})
    out = figures(tmp_path)
    assert peak_of(out) == {c: pytest.approx(peaks[c], rel=1e-6) for c in CODES}
    assert [v for n, v in out if n == "peak_ratio"] == [pytest.approx(3.0, rel=1e-6)]
    # each figure once, in code order, the worst after them
    names = [n for n, _ in out if n.startswith("peak_ratio")]
    assert names == ["peak_ratio_c0", "peak_ratio_c32", "peak_ratio_c63", "peak_ratio"]


def test_rising_peak_is_below_one(tmp_path):
    write_run(tmp_path)
    got = peak_of(figures(tmp_path))
    for c in CODES:
        assert got[c] == pytest.approx(1.0 - math.exp(-25.0), abs=1e-9)


def test_peak_against_the_op_value(tmp_path):
    # the transient ends at half of its .op value, a factor of 2: the ratio is to the .op
    tran = {c: (T, overshoot(LAW[c] * (0.5 if c == 32 else 1.0), 3.0)) for c in CODES}
    got = peak_of(figures(write_run(tmp_path, tran=tran)))
    assert got[32] == pytest.approx(1.5, rel=1e-6)
    assert got[0] == pytest.approx(3.0, rel=1e-6)


@pytest.mark.parametrize("worst", [0, 63])
def test_worst_peak_in_both_orders(tmp_path, worst):
    peaks = {c: (4.0 if c == worst else 1.5) for c in CODES}
    write_run(tmp_path, tran={c: (T, overshoot(LAW[c], peaks[c])) for c in CODES})
    out = figures(tmp_path)
    assert dict(out)["peak_ratio"] == pytest.approx(4.0, rel=1e-6)
    assert peak_of(out)[worst] == pytest.approx(4.0, rel=1e-6)


def test_late_spike_is_the_peak(tmp_path):
    tran = {c: (T, rising(LAW[c], 1e-6)) for c in CODES}
    i = tran[63][1].copy()
    i[np.argmin(np.abs(T - 50e-6))] = 2.0 * LAW[63]               # one sample at 50 us
    tran[63] = (T, i)
    got = peak_of(figures(write_run(tmp_path, tran=tran)))
    assert got[63] == pytest.approx(2.0, rel=1e-9)


# wrong .op states


def test_dead_core_never_settles(tmp_path):
    write_run(tmp_path, iop={c: 0.0 for c in CODES},
              tran={c: (T, np.zeros_like(T)) for c in CODES})
    assert_never_settles(tmp_path, "code-32")
    assert "no peak ratio" in run_post(tmp_path).stderr
    assert not any(n.startswith("peak_ratio") for n, _ in figures(tmp_path))


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_code32_outside_range_never_settles(tmp_path, factor):
    write_run(tmp_path, iop={c: LAW[c] * factor for c in CODES})
    assert_never_settles(tmp_path, "7.5-12.5")


def test_code63_at_code32_current_never_settles(tmp_path):
    iop = dict(LAW)
    iop[63] = LAW[32]
    write_run(tmp_path, iop=iop)
    assert_never_settles(tmp_path, "code-63")


def test_codes_0_and_63_swapped_never_settles(tmp_path):
    iop = dict(LAW)
    iop[0], iop[63] = LAW[63], LAW[0]
    write_run(tmp_path, iop=iop)
    assert_never_settles(tmp_path, "trim law")


def test_law_tolerance_is_3_pct(tmp_path):
    iop = dict(LAW)
    iop[0] = LAW[0] * 1.025
    write_run(tmp_path, iop=iop)
    figures(tmp_path)                                            # inside 3 %: passes
    iop[0] = LAW[0] * 1.035
    write_run(tmp_path, iop=iop)
    assert_never_settles(tmp_path, "code-0")


def test_transient_op_fallback_fails(tmp_path):
    write_run(tmp_path, log="Note: Transient op started\nNote: Transient op finished successfully\n")
    assert_fails(tmp_path, "Transient op")


# missing and garbled input


@pytest.mark.parametrize("name", ["op_c0.txt", "op_c63.txt", "tran_c32.txt", "run.log"])
def test_missing_file_fails(tmp_path, name):
    write_run(tmp_path)
    (tmp_path / name).unlink()
    assert_fails(tmp_path, name)


def test_no_run_folder_fails(tmp_path):
    assert_fails(None, "SIGNOFF_DIR")
    assert_fails(tmp_path / "nowhere", "does not exist")


@pytest.mark.parametrize("name, text", [
    ("op_c32.txt", "abc\n"),
    ("op_c32.txt", ""),
    ("op_c32.txt", "9.8e-06\n9.8e-06\n"),
    ("op_c0.txt", "nan\n"),
    ("tran_c0.txt", "0 0 0\n1e-5 1e-6 1e-6\n"),
    ("tran_c0.txt", "0 0\n3e-5 x\n6e-5 1e-5\n"),
    ("tran_c63.txt", "0 0\n3e-5 1e-5\n"),                        # stops at 30 us
    ("tran_c63.txt", "1e-6 0\n6e-5 1e-5\n"),                     # does not start at 0
    ("tran_c63.txt", "0 0\n6e-5 1e-5\n3e-5 1e-5\n"),             # time not increasing
])
def test_garbled_file_fails(tmp_path, name, text):
    write_run(tmp_path)
    (tmp_path / name).write_text(text)
    assert_fails(tmp_path, name)

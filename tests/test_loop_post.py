"""Tests of benches/loop_post.py."""
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
POST = ROOT / "benches" / "loop_post.py"
sys.path.insert(0, str(ROOT / "benches"))
from loop_post import loop_figures  # noqa: E402

from nutrex.measure import MeasureError  # noqa: E402

FREQ = np.logspace(0, 8, 161)  # the deck's sweep: 1 Hz .. 100 MHz, 20 points a decade
T0, P1 = 1e4, 10.0             # DC loop gain and dominant pole (Hz)
P2 = {0: 300e3, 32: 150e3, 63: 100e3}  # second pole per code: PM falls with it


def pole_pair(t0, p1, p2):
    return lambda f: t0 / ((1 + 1j * f / p1) * (1 + 1j * f / p2))


def exact_crossing(t):
    """(fc, PM in deg) of T by bisection on log f."""
    lo, hi = 0.0, 9.0
    for _ in range(200):
        mid = 0.5 * (lo + hi)
        lo, hi = (mid, hi) if abs(t(10 ** mid)) > 1 else (lo, mid)
    fc = 10 ** lo
    return fc, 180.0 + math.degrees(np.angle(t(fc)))


def probe_runs(f, t):
    """V(vg), i(Vpr) of both runs for loop gain t behind a loaded break.

    Driving side k V(vg) behind zy = 20 kOhm (the OTA output), load zx = 10 pF // 1 MOhm (the
    gate line), T = -k zx / (zx + zy). Run 1: Vpr = 1 (vg - x), run 2: 1 A from ground into vg.
    """
    s = 2j * math.pi * f
    zx = 1.0 / (s * 10e-12 + 1e-6)
    zy = 20e3 * np.ones_like(s)
    k = -t(f) * (zx + zy) / zx
    v1 = 1.0 / ((1.0 - k) + zy / zx)
    i1 = -v1 / zx
    v2 = 1.0 / (1.0 / zx + (1.0 - k) / zy)
    i2 = v2 * (1.0 - k) / zy
    return v1, i1, v2, i2


def write_run(path, f, v, i):
    rows = np.column_stack([f, v.real, v.imag, i.real, i.imag])
    path.write_text("".join(" ".join(f"{x: .8e}" for x in r) + " \n" for r in rows))


def write_code(folder, code, t, f=FREQ):
    v1, i1, v2, i2 = probe_runs(f, t)
    write_run(folder / f"loop_c{code}_v.txt", f, v1, i1)
    write_run(folder / f"loop_c{code}_i.txt", f, v2, i2)


@pytest.fixture
def loops(tmp_path):
    for c, p2 in P2.items():
        write_code(tmp_path, c, pole_pair(T0, P1, p2))
    return tmp_path


def run_post(folder):
    env = dict(os.environ)
    env.pop("SIGNOFF_DIR", None)
    if folder is not None:
        env["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, str(POST)], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=60)


def parse(stdout):
    figs = []
    for line in stdout.splitlines():
        name, value = line.split(" = ")
        figs.append((name, float(value)))
    return figs


def test_probe_model_gives_t():
    from nutrex.measure import tian_loop_gain
    t = pole_pair(T0, P1, 150e3)
    np.testing.assert_allclose(tian_loop_gain(*probe_runs(FREQ, t)), t(FREQ), rtol=1e-9)


def test_known_phase_margin(loops):
    res = run_post(loops)
    assert res.returncode == 0, res.stderr
    figs = parse(res.stdout)
    d = dict(figs)
    for c, p2 in P2.items():
        fc, pm = exact_crossing(pole_pair(T0, P1, p2))
        assert d[f"pm_c{c}_deg"] == pytest.approx(pm, abs=0.2)
        assert d[f"ugf_c{c}_hz"] == pytest.approx(fc, rel=0.01)
        # |T| at 1 Hz: 80 dB less the dominant pole's 0.043 dB
        assert d[f"t0_c{c}_db"] == pytest.approx(80.0 - 10 * math.log10(1.01), abs=1e-3)
    # pm_deg once per code, the worst (code 63, lowest second pole) among them
    pms = [v for n, v in figs if n == "pm_deg"]
    assert len(pms) == 3
    assert min(pms) == pytest.approx(exact_crossing(pole_pair(T0, P1, 100e3))[1], abs=0.2)
    assert 45.0 < min(pms) < 60.0 < max(pms)


def test_tolerance_catches_factor_two():
    # the tolerances above are tight enough: T doubled moves PM by degrees, fc by ~1.3-2x
    fc, pm = exact_crossing(pole_pair(T0, P1, 150e3))
    fc2, pm2 = exact_crossing(pole_pair(2 * T0, P1, 150e3))
    assert abs(pm2 - pm) > 10 * 0.2
    assert fc2 / fc > 1.2


def test_factor_two_in_files_changes_pm(tmp_path):
    write_code(tmp_path, 32, pole_pair(2 * T0, P1, 150e3))
    pm2 = dict(loop_figures(tmp_path, codes=(32,)))["pm_deg"]
    pm = exact_crossing(pole_pair(T0, P1, 150e3))[1]
    assert abs(pm2 - pm) > 2.0


@pytest.mark.parametrize("codes", [(0, 32, 63), (63, 32, 0), (32, 63, 0)])
def test_worst_in_any_order(loops, codes):
    figs = loop_figures(loops, codes=codes)
    d = dict(figs)
    pms = [v for n, v in figs if n == "pm_deg"]
    assert pms == [d[f"pm_c{c}_deg"] for c in codes]
    assert min(pms) == d["pm_c63_deg"]
    assert d["pm_c0_deg"] > d["pm_c32_deg"] > d["pm_c63_deg"]


def test_sign_errors(tmp_path):
    t = pole_pair(T0, P1, 150e3)
    pm = exact_crossing(t)[1]
    v1, i1, v2, i2 = probe_runs(FREQ, t)
    # positive feedback: -T, must fail
    write_code(tmp_path, 32, lambda f: -t(f))
    with pytest.raises(MeasureError, match="negative-feedback"):
        loop_figures(tmp_path, codes=(32,))
    # i(Vpr) read with the opposite sign: not the true loop
    write_run(tmp_path / "loop_c32_v.txt", FREQ, v1, -i1)
    write_run(tmp_path / "loop_c32_i.txt", FREQ, v2, -i2)
    try:
        pm_bad = dict(loop_figures(tmp_path, codes=(32,)))["pm_deg"]
        assert abs(pm_bad - pm) > 2.0
    except MeasureError:
        pass
    # the two runs swapped: not the true loop
    write_run(tmp_path / "loop_c32_v.txt", FREQ, v2, i2)
    write_run(tmp_path / "loop_c32_i.txt", FREQ, v1, i1)
    try:
        pm_bad = dict(loop_figures(tmp_path, codes=(32,)))["pm_deg"]
        assert abs(pm_bad - pm) > 2.0
    except MeasureError:
        pass


def test_missing_file_fails(loops):
    (loops / "loop_c32_i.txt").unlink()
    res = run_post(loops)
    assert res.returncode != 0
    assert "loop_c32_i.txt" in res.stderr
    assert "pm_deg" not in res.stdout


def test_no_folder_fails(tmp_path):
    assert run_post(None).returncode != 0
    assert run_post(tmp_path).returncode != 0  # empty folder


@pytest.mark.parametrize("garble", ["short_row", "word", "nan", "empty", "freq"])
def test_garbled_file_fails(loops, garble):
    p = loops / "loop_c63_v.txt"
    lines = p.read_text().splitlines()
    if garble == "short_row":
        lines[40] = " ".join(lines[40].split()[:4])
    elif garble == "word":
        lines[40] = lines[40].replace(lines[40].split()[2], "x1.2", 1)
    elif garble == "nan":
        lines[40] = lines[40].replace(lines[40].split()[1], "nan", 1)
    elif garble == "empty":
        lines = []
    elif garble == "freq":
        lines = lines[:-1]  # one point fewer than the current run
    p.write_text("\n".join(lines) + "\n")
    res = run_post(loops)
    assert res.returncode != 0
    assert res.stderr.strip()
    assert "pm_deg" not in res.stdout


def test_no_crossover_fails(tmp_path):
    write_code(tmp_path, 0, pole_pair(T0, 1e6, 1e9))  # |T| > 1 up to 100 MHz
    with pytest.raises(MeasureError, match="never falls below 1"):
        loop_figures(tmp_path, codes=(0,))


"""Tests of nutrex.measure."""
import math
from pathlib import Path

import numpy as np
import pytest

from nutrex import spice
from nutrex.measure import (MeasureError, check_alive, complex_column, phase_margin_deg,
                            read_wrdata, settle_time, supply_sens_pct_v, tceff_ppm,
                            tian_loop_gain, unity_freq_hz, worst_error_pct)

CASES = Path(__file__).resolve().parent / "cases"
GARBLED = [[], [1.0, float("nan")], [1.0, float("inf")], ["a", "b"], [True, False], None]


# settle_time

TAU = 1e-6
T_FINE = np.linspace(0.0, 20e-6, 20001)


def test_settle_rising_exponential():
    y = 10.0 * (1.0 - np.exp(-T_FINE / TAU))
    assert settle_time(T_FINE, y, 10.0) == pytest.approx(TAU * math.log(100), rel=1e-4)
    assert settle_time(T_FINE, y, 10.0, tol=0.02) == pytest.approx(TAU * math.log(50),
                                                                   rel=1e-4)


def test_settle_from_above():
    y = 10.0 * (1.0 + 0.5 * np.exp(-T_FINE / TAU))
    assert settle_time(T_FINE, y, 10.0) == pytest.approx(TAU * math.log(50), rel=1e-4)


def test_settle_last_exit_and_edge():
    t = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]
    # inside at 1 and 2, out above at 3, back at 4: crossing of the upper edge 1.01 at 3.8
    assert settle_time(t, [0.0, 1.0, 1.0, 1.05, 1.0, 1.0], 1.0) == pytest.approx(3.8)
    # out below at 3: crossing of the lower edge 0.99 at 3.8
    assert settle_time(t, [0.0, 1.0, 1.0, 0.95, 1.0, 1.0], 1.0) == pytest.approx(3.8)


def test_settle_never_and_always():
    t = np.arange(5.0)
    assert settle_time(t, [0.0, 0.5, 0.9, 0.95, 0.97], 1.0) == 4.0
    assert settle_time(t, [1.0, 1.005, 0.995, 1.0, 1.0], 1.0) == 0.0


@pytest.mark.parametrize("final", [0.0, -1.0, float("nan"), "x", None])
def test_settle_bad_final(final):
    with pytest.raises(MeasureError):
        settle_time([0.0, 1.0], [0.0, 0.0], final)


@pytest.mark.parametrize("y", GARBLED)
def test_settle_garbled(y):
    with pytest.raises(MeasureError):
        settle_time([0.0, 1.0], y, 1.0)


def test_settle_mismatch_and_order():
    with pytest.raises(MeasureError):
        settle_time([0.0, 1.0, 2.0], [1.0, 1.0], 1.0)
    with pytest.raises(MeasureError):
        settle_time([0.0, 2.0, 1.0], [1.0, 1.0, 1.0], 1.0)


# worst_error_pct

def test_worst_error_both_orders():
    assert worst_error_pct([10.2, 9.7, 10.1], 10.0) == pytest.approx((3.0, -3.0, 1))
    assert worst_error_pct([9.7, 10.2], 10.0) == pytest.approx((3.0, -3.0, 0))
    assert worst_error_pct([10.2, 9.7], 10.0) == pytest.approx((3.0, -3.0, 1))
    assert worst_error_pct([9.8, 10.3], 10.0) == pytest.approx((3.0, 3.0, 1))
    assert worst_error_pct([10.3, 9.8], 10.0) == pytest.approx((3.0, 3.0, 0))
    assert worst_error_pct([20.0], 10.0) == pytest.approx((100.0, 100.0, 0))


@pytest.mark.parametrize("values", GARBLED)
def test_worst_error_garbled(values):
    with pytest.raises(MeasureError):
        worst_error_pct(values, 10.0)


@pytest.mark.parametrize("target", [0.0, -10.0, float("nan"), "ten"])
def test_worst_error_bad_target(target):
    with pytest.raises(MeasureError):
        worst_error_pct([10.0], target)


# tceff_ppm

TEMPS = np.arange(-40.0, 106.0, 5.0)


def test_tceff_linear():
    cur = 10.0 * (1.0 + 50e-6 * (TEMPS - 27.0))
    assert tceff_ppm(TEMPS, cur, 10.0) == pytest.approx(50.0, rel=1e-9)
    assert tceff_ppm(TEMPS, cur[::-1], 10.0) == pytest.approx(50.0, rel=1e-9)
    assert tceff_ppm(TEMPS, cur, 5.0) == pytest.approx(100.0, rel=1e-9)


def test_tceff_bowed():
    # 1 + a (T - 27)^2 on a 5 C grid: I_max at 105 (78^2), I_min at 25 (2^2)
    a = 1e-6
    cur = 10.0 * (1.0 + a * (TEMPS - 27.0) ** 2)
    expect = 10.0 * a * (78.0 ** 2 - 2.0 ** 2) / (10.0 * 145.0) * 1e6
    assert tceff_ppm(TEMPS, cur, 10.0) == pytest.approx(expect, rel=1e-9)


@pytest.mark.parametrize("temps", [np.arange(-40.0, 101.0, 5.0), np.arange(-35.0, 106.0, 5.0)])
def test_tceff_range_not_covered(temps):
    with pytest.raises(MeasureError, match="cover"):
        tceff_ppm(temps, np.full(temps.size, 10.0), 10.0)


def test_tceff_bad_input():
    with pytest.raises(MeasureError):
        tceff_ppm(TEMPS, np.ones(TEMPS.size - 1), 10.0)
    with pytest.raises(MeasureError):
        tceff_ppm(TEMPS, np.ones(TEMPS.size), 0.0)
    bad = np.ones(TEMPS.size)
    bad[3] = np.nan
    with pytest.raises(MeasureError):
        tceff_ppm(TEMPS, bad, 10.0)
    with pytest.raises(MeasureError):
        tceff_ppm([], [], 10.0)


# supply_sens_pct_v

def test_supply_sens_both_orders():
    lo, nom, hi = [9.99, 10.02], [10.0, 10.0], [10.01, 9.99]
    sens, worst, k = supply_sens_pct_v(lo, nom, hi)
    assert sens == pytest.approx([0.02 / 3.6 * 100, 0.03 / 3.6 * 100])
    assert (worst, k) == (pytest.approx(0.03 / 3.6 * 100), 1)
    sens, worst, k = supply_sens_pct_v(lo[::-1], nom, hi[::-1])
    assert (worst, k) == (pytest.approx(0.03 / 3.6 * 100), 0)


def test_supply_sens_span():
    # the span is v_hi - v_lo: 0.36 V by default, 0.18 V doubles the figure
    _, worst, _ = supply_sens_pct_v([10.0], [10.0], [10.036])
    assert worst == pytest.approx(1.0)
    _, worst, _ = supply_sens_pct_v([10.0], [10.0], [10.036], v_lo=1.8, v_hi=1.98)
    assert worst == pytest.approx(2.0)


def test_supply_sens_bad_input():
    with pytest.raises(MeasureError):
        supply_sens_pct_v([1.0, 2.0], [1.0], [1.0, 2.0])
    with pytest.raises(MeasureError):
        supply_sens_pct_v([1.0], [0.0], [1.0])
    with pytest.raises(MeasureError):
        supply_sens_pct_v([1.0], [1.0], [1.0], v_lo=1.98, v_hi=1.62)
    with pytest.raises(MeasureError):
        supply_sens_pct_v(["x"], [1.0], [1.0])


# check_alive

def test_check_alive():
    assert check_alive([10.0, 9.0, 11.0], 1.0) is None
    with pytest.raises(MeasureError, match=r"point 2 \(-30\)"):
        check_alive([10.0, 9.0, 1e-3, 0.0], 1.0, labels=[-40, -35, -30, -25])
    with pytest.raises(MeasureError, match="point 0"):
        check_alive([0.0, 10.0, 0.0], 1.0)
    with pytest.raises(MeasureError):
        check_alive([10.0, float("nan")], 1.0)
    with pytest.raises(MeasureError):
        check_alive([], 1.0)


# Tian probe, analytic

def probe_runs(freq, k_of_s, zx_of_s, zy_of_s):
    """V(x) and i(Vi) of both probe runs, solved from the nodal equations.

    Driving side: a source k(s) * V(x) behind zy, into node y. Load side: zx from x to
    ground. Probe: Vi with + at x (V(x) - V(y) = vi), i = current from x through Vi to y;
    Ii injects ii from ground into x. Unknowns V(x), V(y), i:
        V(x) - V(y)            = vi
        V(x) / zx + i          = ii     (KCL at x)
        i - (V(y) - k V(x))/zy = 0      (KCL at y)
    """
    out = {}
    for run, (vi, ii) in ((1, (1.0, 0.0)), (2, (0.0, 1.0))):
        v, cur = [], []
        for f in freq:
            s = 2j * math.pi * f
            k, zx, zy = k_of_s(s), zx_of_s(s), zy_of_s(s)
            a = np.array([[1, -1, 0], [1 / zx, 0, 1], [k / zy, -1 / zy, 1]], dtype=complex)
            x = np.linalg.solve(a, np.array([vi, ii, 0], dtype=complex))
            v.append(x[0])
            cur.append(x[2])
        out[run] = (np.array(v), np.array(cur))
    return out[1][0], out[1][1], out[2][0], out[2][1]


FREQ = np.logspace(0, 7, 351)


def pm_exact(t_of_f, f_lo=1.0, f_hi=1e8):
    """PM from a closed-form T(f) by bisection of |T| = 1 (unwrapped by continuity)."""
    for _ in range(200):
        m = math.sqrt(f_lo * f_hi)
        f_lo, f_hi = (m, f_hi) if abs(t_of_f(m)) > 1 else (f_lo, m)
    return f_lo


def test_tian_single_pole_loaded():
    # inverting amplifier 1000/(1 + s/p), 2 k out, 1 k load: T = 1000/3/(1 + s/p)
    p = 2 * math.pi * 100.0
    amp = lambda s: 1000.0 / (1 + s / p)
    v1, i1, v2, i2 = probe_runs(FREQ, lambda s: -amp(s), lambda s: 1e3, lambda s: 2e3)
    t = tian_loop_gain(v1, i1, v2, i2)
    t_true = amp(2j * math.pi * FREQ) / 3.0
    np.testing.assert_allclose(t, t_true, rtol=1e-9)
    t0 = 1000.0 / 3.0
    fc = 100.0 * math.sqrt(t0 ** 2 - 1)
    assert unity_freq_hz(FREQ, t) == pytest.approx(fc, rel=2e-3)
    assert phase_margin_deg(FREQ, t) == pytest.approx(
        180.0 - math.degrees(math.atan(fc / 100.0)), abs=0.05)
    # voltage injection alone (-V(y)/V(x) of run 1) reads T (1 + zy/zx) + zy/zx = 1002 at
    # low frequency, three times the loop gain: the loading of both sides counts
    tv = -(v1 - 1.0) / v1
    assert tv[0].real == pytest.approx(3 * t0 + 2, rel=1e-4)


def test_tian_two_pole_rc_load():
    # the loop of tests/cases/measure_tian_loop.sp: amplifier -100/(1 + s/p1) behind
    # 500 ohm into y; x loaded by 500 ohm + 1.59 nF, whose capacitor node the amplifier
    # senses: V(fb) = V(x) / (1 + s 500 C2). Second pole 1/(1 k C2) = 100 kHz.
    p1 = 2 * math.pi * 1e3
    c2 = 1 / (2 * math.pi * 1e5 * 1e3)
    amp = lambda s: 100.0 / (1 + s / p1)
    zx = lambda s: 500.0 + 1 / (s * c2)
    zy = lambda s: 500.0
    k = lambda s: -amp(s) / (1 + s * 500.0 * c2)
    v1, i1, v2, i2 = probe_runs(FREQ, k, zx, zy)
    t = tian_loop_gain(v1, i1, v2, i2)
    t_true = lambda f: 100.0 / ((1 + 1j * f / 1e3) * (1 + 1j * f / 1e5))
    np.testing.assert_allclose(t, t_true(FREQ), rtol=1e-9)
    assert t[0].real > 99.0 and abs(t[0].imag) < 1.0  # negative feedback: T ~ +T0
    fc = pm_exact(t_true)
    pm = 180.0 - math.degrees(math.atan(fc / 1e3) + math.atan(fc / 1e5))
    assert pm == pytest.approx(52.56, abs=0.01)
    assert phase_margin_deg(FREQ, t) == pytest.approx(pm, abs=0.1)
    assert unity_freq_hz(FREQ, t) == pytest.approx(fc, rel=2e-3)
    # the runs swapped give a different loop gain: the formula is not symmetric
    assert not np.allclose(tian_loop_gain(v2, i2, v1, i1), t, rtol=1e-3)


def test_tian_bad_input():
    with pytest.raises(MeasureError):
        tian_loop_gain([1, 2], [1, 2], [1, 2], [1])
    with pytest.raises(MeasureError):
        tian_loop_gain([], [], [], [])
    with pytest.raises(MeasureError):
        tian_loop_gain([np.nan], [1], [1], [1])
    with pytest.raises(MeasureError):
        tian_loop_gain(["a"], [1], [1], [1])


# phase margin

def poles(t0, *fp):
    def t(f):
        out = t0 * np.ones_like(np.asarray(f, dtype=float), dtype=complex)
        for p in fp:
            out = out / (1 + 1j * np.asarray(f) / p)
        return out
    return t


def test_pm_two_pole():
    t = poles(100.0, 1e3, 1e5)
    assert phase_margin_deg(FREQ, t(FREQ)) == pytest.approx(52.56, abs=0.1)


def test_pm_unwrapped_past_minus_180():
    # 1000/(1 + s/p)^3: |T| = 1 at f = p*sqrt(99), phase -3*atan(sqrt(99)) = -252.8 deg
    t = poles(1000.0, 1e3, 1e3, 1e3)
    pm = 180.0 - 3 * math.degrees(math.atan(math.sqrt(99.0)))
    assert phase_margin_deg(FREQ, t(FREQ)) == pytest.approx(pm, abs=0.2)
    assert pm < 0
    assert unity_freq_hz(FREQ, t(FREQ)) == pytest.approx(1e3 * math.sqrt(99.0), rel=2e-3)


def test_pm_errors():
    with pytest.raises(MeasureError, match="negative-feedback"):
        phase_margin_deg(FREQ, -poles(100.0, 1e3)(FREQ))
    with pytest.raises(MeasureError, match="< 1"):
        phase_margin_deg(FREQ, poles(0.5, 1e3)(FREQ))
    with pytest.raises(MeasureError, match="never"):
        phase_margin_deg(FREQ, poles(1e9, 1.0)(FREQ))
    with pytest.raises(MeasureError):
        phase_margin_deg(FREQ[::-1], poles(100.0, 1e3)(FREQ))
    with pytest.raises(MeasureError):
        phase_margin_deg(FREQ[:-1], poles(100.0, 1e3)(FREQ))
    with pytest.raises(MeasureError):
        unity_freq_hz([], [])


# ngspice

def test_tian_probe_in_ngspice(tmp_path):
    deck = (CASES / "measure_tian_loop.sp").read_text()
    figs = spice.run(deck, workdir=tmp_path, expect=("points",))
    r1 = read_wrdata(tmp_path / "tian_run1.txt", 5)
    r2 = read_wrdata(tmp_path / "tian_run2.txt", 5)
    assert r1.shape[0] == r2.shape[0] == int(figs["points"]) == 351
    np.testing.assert_array_equal(r1[:, 0], r2[:, 0])
    f = r1[:, 0]
    t = tian_loop_gain(complex_column(r1, 1), complex_column(r1, 3),
                       complex_column(r2, 1), complex_column(r2, 3))
    np.testing.assert_allclose(t, poles(100.0, 1e3, 1e5)(f), rtol=1e-4)
    fc = pm_exact(poles(100.0, 1e3, 1e5))
    pm = 180.0 - math.degrees(math.atan(fc / 1e3) + math.atan(fc / 1e5))
    assert phase_margin_deg(f, t) == pytest.approx(pm, abs=1.0)
    assert unity_freq_hz(f, t) == pytest.approx(fc, rel=5e-3)


def test_wrdata_layout_in_ngspice(tmp_path):
    deck = (CASES / "measure_wrdata_layout.sp").read_text()
    spice.run(deck, workdir=tmp_path, expect=("points",))
    # real vectors, default layout: x, value per vector
    dc = read_wrdata(tmp_path / "dc_default.txt", 4)
    np.testing.assert_allclose(dc[:, 0], [0.0, 0.5, 1.0])
    np.testing.assert_allclose(dc[:, 2], dc[:, 0])
    np.testing.assert_allclose(dc[:, 1], dc[:, 0])
    np.testing.assert_allclose(dc[:, 3], dc[:, 0], atol=1e-9)
    # complex vectors, default layout: x, re, im per vector
    ac = read_wrdata(tmp_path / "ac_default.txt", 6)
    f = ac[:, 0]
    h = 1 / (1 + 1j * f / (1 / (2 * math.pi * 1e-3)))
    np.testing.assert_allclose(ac[:, 3], f)
    np.testing.assert_allclose(complex_column(ac, 1), 1.0)
    np.testing.assert_allclose(complex_column(ac, 4), h, rtol=1e-6)
    # set wr_singlescale: x once, then re, im per vector
    single = read_wrdata(tmp_path / "ac_single.txt", 5)
    np.testing.assert_allclose(single[:, 0], f)
    np.testing.assert_allclose(complex_column(single, 3), h, rtol=1e-6)
    with pytest.raises(MeasureError, match="columns"):
        read_wrdata(tmp_path / "ac_default.txt", 5)


# read_wrdata

def test_wrdata_reads_rows(tmp_path):
    p = tmp_path / "ok.txt"
    p.write_text(" 1.0e+01  2.5e-01 -1.0e-02 \n\n 1.0e+02  5.0e-01  3.0e-02 \n")
    np.testing.assert_allclose(read_wrdata(p, 3), [[10.0, 0.25, -0.01], [100.0, 0.5, 0.03]])


@pytest.mark.parametrize("text", ["", "\n\n", "1 2 3\n4 5\n", "1 2 3\n4 5 6 7\n",
                                  "1 2 abc\n", "1 2 nan\n", "frequency v(out) v(out)\n1 2 3\n",
                                  "1,0 2 3\n"])
def test_wrdata_garbled(tmp_path, text):
    p = tmp_path / "bad.txt"
    p.write_text(text)
    with pytest.raises(MeasureError):
        read_wrdata(p, 3)


def test_wrdata_missing_file_and_bad_ncols(tmp_path):
    with pytest.raises(MeasureError, match="does not exist"):
        read_wrdata(tmp_path / "none.txt", 3)
    p = tmp_path / "ok.txt"
    p.write_text("1 2 3\n")
    for ncols in (0, -1, True, 2.0):
        with pytest.raises(MeasureError):
            read_wrdata(p, ncols)

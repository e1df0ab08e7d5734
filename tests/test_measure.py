"""Tests of nutrex.measure."""
import math
from pathlib import Path

import numpy as np
import pytest

from nutrex import spice
from nutrex.measure import (MeasureError, check_alive, complex_column, peak_ratio,
                            phase_margin_deg, read_wrdata, settle_time, supply_sens_pct_v,
                            tceff_ppm, tian_loop_gain, unity_freq_hz, worst_error_pct)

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


# peak_ratio


def test_peak_known_answer():
    assert peak_ratio([0.0, 3.0, 12.0, 10.0], 6.0) == pytest.approx(2.0)
    assert peak_ratio([0.0, 4.0, 5.0], 10.0) == pytest.approx(0.5)


@pytest.mark.parametrize("final", [0.0, -1.0, float("nan"), "x"])
def test_peak_bad_final(final):
    with pytest.raises(MeasureError):
        peak_ratio([0.0, 1.0], final)


@pytest.mark.parametrize("y", GARBLED)
def test_peak_garbled(y):
    with pytest.raises(MeasureError):
        peak_ratio(y, 1.0)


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


# integrated_rms

from nutrex.measure import integrated_rms  # noqa: E402

F_NOISE = np.logspace(0, 7, 141)  # 1 Hz to 10 MHz, 20 points a decade, as the noise bench


def test_rms_white():
    d = 5e-12
    dens = np.full(F_NOISE.size, d)
    assert integrated_rms(F_NOISE, dens, 10.0, 1e6) == pytest.approx(d * math.sqrt(1e6 - 10.0),
                                                                      rel=1e-12)
    # edges between points, and the whole data
    assert integrated_rms(F_NOISE, dens, 15.0, 7e5) == pytest.approx(d * math.sqrt(7e5 - 15.0),
                                                                      rel=1e-12)
    assert integrated_rms(F_NOISE, dens, 1.0, 1e7) == pytest.approx(d * math.sqrt(1e7 - 1.0),
                                                                     rel=1e-12)


def test_rms_one_over_f():
    # density**2 = d**2 f0 / f gives d sqrt(f0 ln(f_hi / f_lo)); the trapezoid on 20 points a
    # decade reads 0.11 % high
    d, f0 = 1e-11, 1e3
    dens = d * np.sqrt(f0 / F_NOISE)
    for f_lo, f_hi in ((10.0, 1e6), (13.0, 4e5), (1.0, 1e7)):
        expect = d * math.sqrt(f0 * math.log(f_hi / f_lo))
        assert integrated_rms(F_NOISE, dens, f_lo, f_hi) == pytest.approx(expect, rel=2e-3)


def test_rms_white_plus_one_over_f():
    d, f0 = 2e-12, 5e3
    dens = d * np.sqrt(1.0 + f0 / F_NOISE)
    expect = d * math.sqrt((1e6 - 10.0) + f0 * math.log(1e6 / 10.0))
    assert integrated_rms(F_NOISE, dens, 10.0, 1e6) == pytest.approx(expect, rel=1e-3)


def test_rms_edges_interpolated_log_log():
    # one segment of d = f**-0.5: d(2)**2 = 0.5 and d(50)**2 = 0.02, where a straight line
    # in linear f would read d(2) = 0.991
    rms = integrated_rms([1.0, 100.0], [1.0, 0.1], 2.0, 50.0)
    assert rms == pytest.approx(math.sqrt(0.5 * (0.5 + 0.02) * 48.0), rel=1e-12)
    # a zero density next to an edge: linear in f
    assert integrated_rms([1.0, 3.0], [0.0, 2.0], 1.0, 2.0) == pytest.approx(math.sqrt(0.5),
                                                                           rel=1e-12)
    assert integrated_rms([1.0, 3.0], [0.0, 0.0], 1.0, 3.0) == 0.0


def test_rms_factor_two():
    dens = np.full(F_NOISE.size, 3e-12)
    one = integrated_rms(F_NOISE, dens, 10.0, 1e5)
    assert integrated_rms(F_NOISE, 2.0 * dens, 10.0, 1e5) == pytest.approx(2.0 * one, rel=1e-12)
    # four times the band of a white density: twice the rms
    assert integrated_rms(F_NOISE, dens, 10.0, 10.0 + 4.0 * (1e5 - 10.0)) == pytest.approx(
        2.0 * one, rel=1e-12)


@pytest.mark.parametrize("f_lo, f_hi", [(0.5, 1e6), (10.0, 2e7), (0.1, 1e8), (2e7, 3e7),
                                        (1e6, 10.0), (1e3, 1e3)])
def test_rms_band_not_covered(f_lo, f_hi):
    with pytest.raises(MeasureError):
        integrated_rms(F_NOISE, np.full(F_NOISE.size, 1e-12), f_lo, f_hi)


@pytest.mark.parametrize("dens", GARBLED)
def test_rms_garbled_density(dens):
    with pytest.raises(MeasureError):
        integrated_rms([1.0, 10.0], dens, 1.0, 10.0)


@pytest.mark.parametrize("freq", GARBLED)
def test_rms_garbled_freq(freq):
    with pytest.raises(MeasureError):
        integrated_rms(freq, [1.0, 1.0], 1.0, 10.0)


@pytest.mark.parametrize("freq, dens", [
    ([1.0, 10.0, 100.0], [1.0, -1e-12, 1.0]),     # negative density
    ([1.0, 100.0, 10.0], [1.0, 1.0, 1.0]),        # unsorted
    ([1.0, 10.0, 10.0, 100.0], [1.0, 1.0, 1.0, 1.0]),   # repeated frequency
    ([0.0, 10.0, 100.0], [1.0, 1.0, 1.0]),        # zero frequency
    ([1.0, 10.0, 100.0], [1.0, 1.0]),             # lengths differ
    ([1.0], [1.0]),                               # one point
])
def test_rms_bad_spectrum(freq, dens):
    with pytest.raises(MeasureError):
        integrated_rms(freq, dens, 1.0, 10.0)


@pytest.mark.parametrize("f_lo, f_hi", [(float("nan"), 10.0), (1.0, float("inf")), ("x", 10.0),
                                        (1.0, None), (True, 10.0)])
def test_rms_bad_band(f_lo, f_hi):
    with pytest.raises(MeasureError):
        integrated_rms([1.0, 10.0], [1.0, 1.0], f_lo, f_hi)


def test_rms_from_wrdata_file(tmp_path):
    # the noise bench's spectrum file: frequency, density
    p = tmp_path / "noise_spectrum"
    rows = "".join(f" {f:.10e}  {4e-12:.10e} \n" for f in F_NOISE)
    p.write_text(rows)
    data = read_wrdata(p, 2)
    assert integrated_rms(data[:, 0], data[:, 1], 10.0, 1e6) == pytest.approx(
        4e-12 * math.sqrt(1e6 - 10.0), rel=1e-9)
    with pytest.raises(MeasureError, match="columns"):
        read_wrdata(p, 3)


# mismatch

from nutrex.measure import (pair_mismatch_pct, read_samples, relative_sigma,  # noqa: E402
                            sample_sigma, spread_parts)


def test_sigma_known_answer():
    # 1, 2, 3, 4: mean 2.5, sum of squares about it 5, sigma sqrt(5/3)
    assert sample_sigma([1.0, 2.0, 3.0, 4.0]) == pytest.approx(math.sqrt(5.0 / 3.0), rel=1e-12)
    assert relative_sigma([1.0, 2.0, 3.0, 4.0]) == pytest.approx(math.sqrt(5.0 / 3.0) / 2.5,
                                                                 rel=1e-12)
    assert sample_sigma([7.0, 7.0, 7.0]) == 0.0


def test_sigma_factor_two():
    values = np.array([4.77, 4.73, 4.83, 4.82, 4.70])
    assert sample_sigma(2.0 * values) == pytest.approx(2.0 * sample_sigma(values), rel=1e-12)
    # spread doubled about the same mean
    wide = values.mean() + 2.0 * (values - values.mean())
    assert relative_sigma(wide) == pytest.approx(2.0 * relative_sigma(values), rel=1e-12)
    # scale alone leaves a relative sigma as it is
    assert relative_sigma(2.0 * values) == pytest.approx(relative_sigma(values), rel=1e-12)


def test_sigma_negative_mean():
    values = np.array([-3.1, 6.2, 0.4, 1.1])
    assert sample_sigma(-values) == pytest.approx(sample_sigma(values), rel=1e-12)
    currents = np.array([-4.77, -4.73, -4.83])
    assert relative_sigma(currents) > 0.0
    assert relative_sigma(currents) == pytest.approx(relative_sigma(-currents), rel=1e-12)


@pytest.mark.parametrize("values", GARBLED + [[1.0], [2.5]])
def test_sigma_garbled(values):
    with pytest.raises(MeasureError):
        sample_sigma(values)
    with pytest.raises(MeasureError):
        relative_sigma(values)


def test_relative_sigma_zero_mean():
    with pytest.raises(MeasureError, match="mean is 0"):
        relative_sigma([-1.0, 1.0])


def test_pair_mismatch():
    a = np.array([10.1, 9.9, 10.0])
    b = np.array([9.9, 10.1, 10.0])
    np.testing.assert_allclose(pair_mismatch_pct(a, b), [2.0, -2.0, 0.0], atol=1e-12)
    # both orders: the sign turns, the sigma stays
    np.testing.assert_allclose(pair_mismatch_pct(b, a), -pair_mismatch_pct(a, b), atol=1e-12)
    assert sample_sigma(pair_mismatch_pct(b, a)) == pytest.approx(
        sample_sigma(pair_mismatch_pct(a, b)), rel=1e-12)
    for bad_a, bad_b in (([1.0, 2.0], [1.0]), ([1.0, 0.0], [1.0, 1.0]), ([1.0, 1.0], [-1.0, 1.0]),
                         ([1.0, float("nan")], [1.0, 1.0]), ([], [])):
        with pytest.raises(MeasureError):
            pair_mismatch_pct(bad_a, bad_b)


def test_spread_parts_known_answer():
    parts, shares, largest = spread_parts({"ztc": 0.02, "offset": 0.0025},
                                          {"ztc": -0.25, "offset": -2.0, "mirror": 1.0})
    assert parts == pytest.approx({"ztc": 0.5, "offset": 0.5}, rel=1e-12)
    assert shares == pytest.approx({"ztc": 0.5, "offset": 0.5}, rel=1e-12)
    assert largest == "ztc"   # a tie goes to the first named
    parts, shares, _ = spread_parts({"a": 0.03, "b": 0.04}, {"a": 1.0, "b": -1.0})
    assert math.hypot(*parts.values()) == pytest.approx(5.0, rel=1e-12)
    assert shares == pytest.approx({"a": 0.36, "b": 0.64}, rel=1e-12)


@pytest.mark.parametrize("order", [("small", "large"), ("large", "small")])
def test_spread_parts_largest_either_order(order):
    sigma = {"small": 0.001, "large": 0.004}
    sens = {"small": -2.0, "large": 1.0}
    _, _, largest = spread_parts({name: sigma[name] for name in order}, sens)
    assert largest == "large"
    # a sensitivity of the other sign picks the same
    _, _, largest = spread_parts({name: sigma[name] for name in order},
                                 {name: -s for name, s in sens.items()})
    assert largest == "large"


@pytest.mark.parametrize("sigmas, sens", [
    ({}, {"a": 1.0}),
    ({"a": 0.01}, {"b": 1.0}),
    ({"a": -0.01}, {"a": 1.0}),
    ({"a": float("nan")}, {"a": 1.0}),
    ({"a": 0.01}, {"a": float("inf")}),
    ({"a": 0.0}, {"a": 1.0}),
    ({"a": "x"}, {"a": 1.0}),
])
def test_spread_parts_garbled(sigmas, sens):
    with pytest.raises(MeasureError):
        spread_parts(sigmas, sens)


def write_samples(root, bench, rows, corner="tt", seeds=None):
    """Sample folders as `signoff sim --samples N` leaves them, one row of figures each."""
    for k, row in enumerate(rows, start=1):
        run = root / "spec" / bench / f"{corner}_sample_{k}"
        run.mkdir(parents=True)
        seed = k if seeds is None else seeds[k - 1]
        (run / "run.sp").write_text(f"* run at {corner}\n.option seed={seed} \n.end\n")
        (run / "run.log").write_text("Circuit: deck\n" + "".join(
            f"{name} = {value}\n" for name, value in row.items()))
    # the plain run beside the samples is not one of them
    plain = root / "spec" / bench / corner
    plain.mkdir(parents=True, exist_ok=True)
    (plain / "run.log").write_text("i_a_ua = 99\n")


def test_read_samples(tmp_path):
    rows = [{"i_a_ua": 4.7 + 0.01 * k, "i_b_ua": 0.098} for k in range(12)]
    write_samples(tmp_path, "ztc", rows)
    # a measure's line, padded as ngspice prints it, and a name that holds another
    run = tmp_path / "spec" / "ztc" / "tt_sample_3"
    (run / "run.log").write_text("i_a_ua_27 = 1\ni_a_ua       =  4.72e+00\ni_b_ua = 0.098\n")
    figures, seeds = read_samples(tmp_path, "ztc", ["i_a_ua", "i_b_ua"])
    assert seeds == list(range(1, 13))
    np.testing.assert_allclose(figures["i_a_ua"], [row["i_a_ua"] for row in rows])
    assert list(figures) == ["i_a_ua", "i_b_ua"]
    with pytest.raises(MeasureError, match="does not print i_a_ua_27"):
        read_samples(tmp_path, "ztc", ["i_a_ua_27"])


@pytest.mark.parametrize("bad, says", [
    ("missing column", "does not print vos_mv"), ("nan", "vos_mv is nan"),
    ("not a number", "not a number"), ("two values", "with 2 values"), ("no seed", "0 seeds"),
    ("gap", "not numbered 1 to 4"), ("one sample", "holds 1 samples"), ("no runs", "no runs"),
    ("other corner", "holds 0 samples")])
def test_read_samples_garbled(tmp_path, bad, says):
    rows = [{"vos_mv": v, "a0_db": 79.0} for v in (0.3, -1.2, 2.5, 0.8)]
    corner = "ss_cold" if bad == "other corner" else "tt"
    if bad == "one sample":
        rows = rows[:1]
    if bad != "no runs":
        write_samples(tmp_path, "ota", rows, corner=corner)
    run = tmp_path / "spec" / "ota" / "tt_sample_2"
    log = run / "run.log"
    if bad == "missing column":
        log.write_text("a0_db = 79.0\n")
    elif bad == "nan":
        log.write_text("vos_mv = nan\n")
    elif bad == "not a number":
        log.write_text("vos_mv = failed\n")
    elif bad == "two values":
        log.write_text("vos_mv = 0.1\nvos_mv = 0.2\n")
    elif bad == "no seed":
        (run / "run.sp").write_text("* run at tt\n.end\n")
    elif bad == "gap":
        run.rename(run.with_name("tt_sample_9"))
    with pytest.raises(MeasureError, match=says):
        read_samples(tmp_path, "ota", ["vos_mv"])

"""Measurements of the benches, on numpy arrays."""
from __future__ import annotations

import math
import re
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    """Input that a measurement can't use, or a figure that does not exist."""


def _real(x, name: str) -> np.ndarray:
    arr = np.asarray(x)
    if arr.dtype.kind not in "iuf":
        raise MeasureError(f"{name} is not an array of real numbers (dtype {arr.dtype})")
    arr = arr.astype(float).ravel()
    if arr.size == 0:
        raise MeasureError(f"{name} is empty")
    if not np.all(np.isfinite(arr)):
        raise MeasureError(f"{name} holds nan or inf at index {int(np.argmin(np.isfinite(arr)))}")
    return arr


def _complex(x, name: str) -> np.ndarray:
    arr = np.asarray(x)
    if arr.dtype.kind not in "iufc":
        raise MeasureError(f"{name} is not an array of numbers (dtype {arr.dtype})")
    arr = arr.astype(complex).ravel()
    if arr.size == 0:
        raise MeasureError(f"{name} is empty")
    if not np.all(np.isfinite(arr)):
        raise MeasureError(f"{name} holds nan or inf at index {int(np.argmin(np.isfinite(arr)))}")
    return arr


def _scalar(x, name: str) -> float:
    if isinstance(x, bool):
        raise MeasureError(f"{name} is a boolean, not a number")
    try:
        value = float(x)
    except (TypeError, ValueError) as exc:
        raise MeasureError(f"{name} {x!r} is not a number") from exc
    if not math.isfinite(value):
        raise MeasureError(f"{name} is {value}")
    return value


def _same_length(**arrays: np.ndarray) -> None:
    sizes = {name: a.size for name, a in arrays.items()}
    if len(set(sizes.values())) != 1:
        raise MeasureError(f"arrays of unequal length: {sizes}")


# start-up


def settle_time(t, y, final, tol: float = 0.01) -> float:
    """Last time at which y lies outside the band final * (1 - tol) .. final * (1 + tol).

    The instant is interpolated linearly between the last sample outside the band and the
    next one, on the band edge it crosses. y outside the band at the last sample gives t[-1]
    (the stop time: never settled); y inside at every sample gives t[0]. final must be > 0:
    a dead core's final value of 0 raises.
    """
    t = _real(t, "t")
    y = _real(y, "y")
    _same_length(t=t, y=y)
    final = _scalar(final, "final")
    tol = _scalar(tol, "tol")
    if final <= 0.0:
        raise MeasureError(f"final value {final} is not positive: no current to settle to")
    if not 0.0 < tol < 1.0:
        raise MeasureError(f"tol {tol} is not in (0, 1)")
    if np.any(np.diff(t) < 0):
        raise MeasureError("t is not in increasing order")
    lo, hi = final * (1.0 - tol), final * (1.0 + tol)
    outside = (y < lo) | (y > hi)
    if not outside.any():
        return float(t[0])
    k = int(np.flatnonzero(outside)[-1])
    if k == y.size - 1:
        return float(t[-1])
    edge = hi if y[k] > hi else lo
    frac = (edge - y[k]) / (y[k + 1] - y[k])
    return float(t[k] + frac * (t[k + 1] - t[k]))


def peak_ratio(y, final) -> float:
    """Largest sample of y over final. final must be > 0: a dead core's final value of 0 raises."""
    y = _real(y, "y")
    final = _scalar(final, "final")
    if final <= 0.0:
        raise MeasureError(f"final value {final} is not positive: no current to compare with")
    return float(y.max() / final)


# accuracy


def worst_error_pct(values, target) -> tuple[float, float, int]:
    """Largest |v - target| / target * 100 as (worst_abs_pct, signed_pct, index).

    The first index wins a tie. target must be > 0.
    """
    v = _real(values, "values")
    target = _scalar(target, "target")
    if target <= 0.0:
        raise MeasureError(f"target {target} is not positive")
    err = (v - target) / target * 100.0
    k = int(np.argmax(np.abs(err)))
    return float(abs(err[k])), float(err[k]), k


def tceff_ppm(temps, currents, i_ref, span_k: float = 145.0) -> float:
    """Effective temperature coefficient (I_max - I_min) / (i_ref * span_k) * 1e6, ppm/K.

    temps (C) must reach -40 and 105 C; i_ref (the current at 27 C) must be > 0.
    """
    temps = _real(temps, "temps")
    cur = _real(currents, "currents")
    _same_length(temps=temps, currents=cur)
    i_ref = _scalar(i_ref, "i_ref")
    span_k = _scalar(span_k, "span_k")
    if i_ref <= 0.0:
        raise MeasureError(f"i_ref {i_ref} is not positive")
    if span_k <= 0.0:
        raise MeasureError(f"span_k {span_k} is not positive")
    if temps.min() > -40.0 + 1e-9 or temps.max() < 105.0 - 1e-9:
        raise MeasureError(f"temperatures {temps.min()}..{temps.max()} C do not cover "
                           "-40..105 C")
    return float((cur.max() - cur.min()) / (i_ref * span_k) * 1e6)


def supply_sens_pct_v(i_lo, i_nom, i_hi, v_lo: float = 1.62,
                      v_hi: float = 1.98) -> tuple[np.ndarray, float, int]:
    """|i_hi - i_lo| / (i_nom * (v_hi - v_lo)) * 100 in %/V at each temperature point.

    Returns (per-point array, worst, index of the worst; the first index wins a tie).
    """
    lo = _real(i_lo, "i_lo")
    nom = _real(i_nom, "i_nom")
    hi = _real(i_hi, "i_hi")
    _same_length(i_lo=lo, i_nom=nom, i_hi=hi)
    v_lo = _scalar(v_lo, "v_lo")
    v_hi = _scalar(v_hi, "v_hi")
    if v_hi <= v_lo:
        raise MeasureError(f"v_hi {v_hi} is not above v_lo {v_lo}")
    if np.any(nom <= 0.0):
        raise MeasureError(f"i_nom is not positive at index {int(np.argmax(nom <= 0.0))}")
    sens = np.abs(hi - lo) / (nom * (v_hi - v_lo)) * 100.0
    k = int(np.argmax(sens))
    return sens, float(sens[k]), k


def check_alive(currents, floor, labels=None) -> None:
    """Raise naming the first point whose current is below floor (a core in its zero state).

    labels, if given (e.g. the temperatures), name the point beside its index.
    """
    cur = _real(currents, "currents")
    floor = _scalar(floor, "floor")
    if labels is not None and len(labels) != cur.size:
        raise MeasureError(f"{len(labels)} labels for {cur.size} currents")
    dead = np.flatnonzero(cur < floor)
    if dead.size:
        k = int(dead[0])
        where = f" ({labels[k]})" if labels is not None else ""
        raise MeasureError(f"point {k}{where}: current {cur[k]:.4g} below floor {floor:.4g}, "
                           "core in its zero state")
    return None


# loop


def tian_loop_gain(v1, i1, v2, i2) -> np.ndarray:
    """Loop gain T(f) from the two AC runs of a Tian probe.

    Probe, at a break of the loop between node y (the side that drives the loop signal into
    the break, e.g. the OTA output) and node x (the side it enters, e.g. the gate line):

        Vi x y dc 0 ac {1 in run 1, 0 in run 2}     + terminal at x
        Ii 0 x dc 0 ac {0 in run 1, 1 in run 2}     current injected from ground into x

    v1, v2 are V(x) and i1, i2 are i(Vi) (ngspice's sign: current into the + terminal x,
    through the source to y) of run 1 and run 2. Then (M. Tian, V. Visvanathan, J. Hantgan,
    K. Kundert, "Striving for small-signal stability", IEEE Circuits and Devices Magazine,
    17(1), 2001; the same combination as R. D. Middlebrook's double injection, "Measurement
    of loop gain in feedback systems", Int. J. Electronics 38(4), 1975):

        Q = 2 * (i1 * v2 - v1 * i2) + v1 + i2,      T = Q / (1 - Q)

    which is T = -1 / (1 - 1/Q). Solving the probe's nodal equations for a driving side
    k * V(x) behind Z_y and a load Z_x gives Q = T / (1 + T) with T = -k Z_x / (Z_x + Z_y):
    the loading of both sides drops out. Convention: T is the return ratio with the loop's sign
    inside it, so a negative-feedback loop has T ~ +|T0| (phase 0) at low frequency and the
    closed loop divides by 1 + T. The injected current returns through ground, which must be
    the common return of both sides.
    """
    v1 = _complex(v1, "v1")
    i1 = _complex(i1, "i1")
    v2 = _complex(v2, "v2")
    i2 = _complex(i2, "i2")
    _same_length(v1=v1, i1=i1, v2=v2, i2=i2)
    q = 2.0 * (i1 * v2 - v1 * i2) + v1 + i2
    if np.any(q == 1.0):
        raise MeasureError(f"probe runs give Q = 1 at index {int(np.argmax(q == 1.0))}: "
                           "loop gain infinite")
    return q / (1.0 - q)


def _crossing(freq, t_gain) -> tuple[float, float]:
    f = _real(freq, "freq")
    tg = _complex(t_gain, "T")
    _same_length(freq=f, T=tg)
    if f.size < 2:
        raise MeasureError("need at least two frequencies")
    if np.any(f <= 0.0) or np.any(np.diff(f) <= 0.0):
        raise MeasureError("freq must be positive and increasing")
    mag = np.abs(tg)
    if np.any(mag == 0.0):
        raise MeasureError(f"|T| is 0 at index {int(np.argmax(mag == 0.0))}")
    phase = np.unwrap(np.angle(tg))
    if abs(phase[0]) >= math.pi / 2:
        raise MeasureError(f"phase of T is {math.degrees(phase[0]):.1f} deg at "
                           f"{f[0]:.4g} Hz: not a negative-feedback loop (T ~ +|T0|) there")
    if mag[0] < 1.0:
        raise MeasureError(f"|T| = {mag[0]:.4g} < 1 at the first frequency {f[0]:.4g} Hz")
    below = np.flatnonzero(mag < 1.0)
    if below.size == 0:
        raise MeasureError(f"|T| never falls below 1 up to {f[-1]:.4g} Hz")
    k = int(below[0])  # mag[k-1] >= 1 > mag[k]
    lf = np.log10(f[k - 1:k + 1])
    lm = np.log10(mag[k - 1:k + 1])
    frac = (0.0 - lm[0]) / (lm[1] - lm[0])
    fc = 10.0 ** (lf[0] + frac * (lf[1] - lf[0]))
    ph = phase[k - 1] + frac * (phase[k] - phase[k - 1])
    return float(fc), float(ph)


def unity_freq_hz(freq, t_gain) -> float:
    """First frequency where |T| falls through 1, interpolated in log f and log |T|."""
    return _crossing(freq, t_gain)[0]


def phase_margin_deg(freq, t_gain) -> float:
    """PM = 180 + phase(T) in degrees at the first frequency where |T| falls through 1.

    The phase is unwrapped from the lowest frequency, where a negative-feedback loop has
    T ~ +|T0| (phase 0, required within +-90 deg), and interpolated in log f. Raises if |T|
    starts below 1 or never falls below 1.
    """
    return 180.0 + math.degrees(_crossing(freq, t_gain)[1])


# ngspice files


def read_wrdata(path, ncols: int) -> np.ndarray:
    """Rows of an ngspice `wrdata` file as an array of shape (rows, ncols).

    ngspice 45 writes one row a point, numbers separated by spaces. By default each vector
    is preceded by its own copy of the scale: x, value for a real vector; x, re, im for a
    complex one (AC). With `set wr_singlescale` the scale comes once: x, then value or
    re, im per vector. Every row must hold exactly ncols numbers; a missing file, an empty
    file, a short or long row or a word that is not a number raises. Blank lines are skipped.
    """
    if isinstance(ncols, bool) or not isinstance(ncols, int) or ncols < 1:
        raise MeasureError(f"ncols {ncols!r} is not a positive integer")
    p = Path(path)
    if not p.is_file():
        raise MeasureError(f"wrdata file {p} does not exist")
    rows = []
    for n, line in enumerate(p.read_text().splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        if len(words) != ncols:
            raise MeasureError(f"{p}:{n}: {len(words)} columns, expected {ncols}")
        try:
            row = [float(w) for w in words]
        except ValueError as exc:
            raise MeasureError(f"{p}:{n}: not a number in {line.strip()!r}") from exc
        if not all(math.isfinite(v) for v in row):
            raise MeasureError(f"{p}:{n}: nan or inf in {line.strip()!r}")
        rows.append(row)
    if not rows:
        raise MeasureError(f"wrdata file {p} holds no rows")
    return np.array(rows)


def complex_column(data: np.ndarray, col: int) -> np.ndarray:
    """Columns col (real part) and col + 1 (imaginary part) of read_wrdata's array."""
    data = np.asarray(data, dtype=float)
    if data.ndim != 2 or not 0 <= col < data.shape[1] - 1:
        raise MeasureError(f"no complex pair at column {col} of an array {data.shape}")
    return data[:, col] + 1j * data[:, col + 1]


# noise


def _loglog(f, f0, f1, d0, d1) -> float:
    """Density at f between (f0, d0) and (f1, d1): a straight line in log f and log d, or in
    linear f and d where either density is 0."""
    if d0 <= 0.0 or d1 <= 0.0:
        return float(d0 + (f - f0) / (f1 - f0) * (d1 - d0))
    frac = math.log(f / f0) / math.log(f1 / f0)
    return float(math.exp(math.log(d0) + frac * (math.log(d1) - math.log(d0))))


def integrated_rms(freq, density, f_lo, f_hi) -> float:
    """sqrt of the integral of density**2 over f_lo..f_hi, by the trapezoid rule in linear f.

    density is a noise density (e.g. A/sqrt(Hz)) at the frequencies freq (Hz), which must be
    positive and increasing; the result is in the density's unit times sqrt(Hz) (A rms). The
    band edges, which must lie inside the data (within 1e-9 relative at the ends), are
    interpolated in log f and log density between their neighbours. A band outside the data,
    f_lo >= f_hi, a negative, nan or inf density, or arrays of unequal length raise.
    """
    f = _real(freq, "freq")
    d = _real(density, "density")
    _same_length(freq=f, density=d)
    f_lo = _scalar(f_lo, "f_lo")
    f_hi = _scalar(f_hi, "f_hi")
    if f.size < 2:
        raise MeasureError("need at least two frequencies")
    if np.any(f <= 0.0) or np.any(np.diff(f) <= 0.0):
        raise MeasureError("freq must be positive and increasing")
    if np.any(d < 0.0):
        raise MeasureError(f"density is negative at index {int(np.argmax(d < 0.0))}")
    if not f_lo < f_hi:
        raise MeasureError(f"band {f_lo:.6g}..{f_hi:.6g} Hz is empty or reversed")
    tol = 1e-9
    if f_lo < f[0] * (1.0 - tol) or f_hi > f[-1] * (1.0 + tol):
        raise MeasureError(f"band {f_lo:.6g}..{f_hi:.6g} Hz is not inside the data "
                           f"{f[0]:.6g}..{f[-1]:.6g} Hz")
    f_lo = max(f_lo, float(f[0]))
    f_hi = min(f_hi, float(f[-1]))

    # band edges interpolated, inner points as they are
    def at(x: float) -> float:
        k = int(np.searchsorted(f, x, side="right")) - 1
        k = min(max(k, 0), f.size - 2)
        return _loglog(x, f[k], f[k + 1], d[k], d[k + 1])

    inner = (f > f_lo) & (f < f_hi)
    fb = np.concatenate(([f_lo], f[inner], [f_hi]))
    db = np.concatenate(([at(f_lo)], d[inner], [at(f_hi)]))
    power = db * db
    return float(math.sqrt(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(fb))))


# mismatch


def sample_sigma(values) -> float:
    """Sample standard deviation (ddof 1) of two or more finite values."""
    v = _real(values, "values")
    if v.size < 2:
        raise MeasureError(f"a sigma needs two or more samples, not {v.size}")
    return float(np.std(v, ddof=1))


def relative_sigma(values) -> float:
    """Sample standard deviation (ddof 1) over the magnitude of the mean.

    A negative mean gives a positive sigma; a mean of zero raises.
    """
    sigma = sample_sigma(values)
    mean = float(np.mean(_real(values, "values")))
    if mean == 0.0:
        raise MeasureError("the mean is 0, so a relative sigma does not exist")
    return sigma / abs(mean)


def pair_mismatch_pct(a, b) -> np.ndarray:
    """100 * (a - b) / ((a + b) / 2) for each sample, as the output match bench prints it.

    a and b are the two outputs of the same samples, each positive.
    """
    a = _real(a, "a")
    b = _real(b, "b")
    _same_length(a=a, b=b)
    if np.any(a <= 0.0) or np.any(b <= 0.0):
        raise MeasureError("an output is zero or below")
    return 100.0 * (a - b) / ((a + b) / 2.0)


def spread_parts(sigmas: dict, sensitivities: dict) -> tuple[dict, dict, str]:
    """Each block's part of the output's sigma, in %, its share of the variance, and the largest.

    A part is 100 * |sensitivity * sigma|; a share is its square over the sum of the squares,
    so the shares add up to 1. The first block named wins a tie. Every block needs a
    sensitivity, and the sigmas must be finite and not negative.
    """
    if not sigmas:
        raise MeasureError("no sigmas")
    parts = {}
    for name, sigma in sigmas.items():
        if name not in sensitivities:
            raise MeasureError(f"no sensitivity for {name}")
        sigma = _scalar(sigma, f"sigma of {name}")
        if sigma < 0.0:
            raise MeasureError(f"sigma of {name} is negative")
        parts[name] = 100.0 * abs(_scalar(sensitivities[name], f"sensitivity of {name}") * sigma)
    total = sum(part * part for part in parts.values())
    if total == 0.0:
        raise MeasureError("every part is 0")
    shares = {name: part * part / total for name, part in parts.items()}
    largest = max(parts, key=lambda name: parts[name])
    return parts, shares, largest


def _sample_number(folder: Path, corner: str) -> int:
    return int(folder.name[len(corner) + len("_sample_"):])


def read_samples(folder, bench: str, names, corner: str = "tt") -> tuple[dict, list]:
    """Figures of each mismatch sample of `signoff sim --samples N --out FOLDER`, and the seeds.

    signoff leaves sample k in FOLDER/spec/BENCH/CORNER_sample_k: run.log holds what the deck
    printed as `name = number`, run.sp its `.option seed`. Returns ({name: array over the
    samples in order of k}, [seed of each sample]). Samples must run 1 to N without a gap,
    and each must print each name with one finite value and name one seed.
    """
    where = Path(folder) / "spec" / bench
    if not where.is_dir():
        raise MeasureError(f"no runs of bench {bench} in {folder}")
    pattern = re.compile(rf"{re.escape(corner)}_sample_[1-9][0-9]*")
    runs = sorted((p for p in where.iterdir() if pattern.fullmatch(p.name)),
                  key=lambda p: _sample_number(p, corner))
    numbers = [_sample_number(p, corner) for p in runs]
    if len(runs) < 2:
        raise MeasureError(f"{where} holds {len(runs)} samples at {corner}; a sigma needs two")
    if numbers != list(range(1, len(runs) + 1)):
        raise MeasureError(f"{where}: samples at {corner} are not numbered 1 to {len(runs)}")
    figures = {name: [] for name in names}
    seeds = []
    for run in runs:
        try:
            log = (run / "run.log").read_text()
            deck = (run / "run.sp").read_text()
        except OSError as exc:
            raise MeasureError(f"{run}: {exc}") from exc
        found = re.findall(r"(?im)^\s*\.option\s+seed\s*=\s*(\d+)\s*$", deck)
        if len(found) != 1:
            raise MeasureError(f"{run}/run.sp names {len(found)} seeds, not one")
        seeds.append(int(found[0]))
        for name in names:
            printed = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", log)
            if not printed:
                raise MeasureError(f"{run}/run.log does not print {name}")
            try:
                values = {float(word) for word in printed}
            except ValueError as exc:
                raise MeasureError(f"{run}/run.log: {name} is not a number") from exc
            if len(values) != 1:
                raise MeasureError(f"{run}/run.log prints {name} with {len(values)} values")
            value = values.pop()
            if not math.isfinite(value):
                raise MeasureError(f"{run}/run.log: {name} is {value}")
            figures[name].append(value)
    return {name: np.array(values) for name, values in figures.items()}, seeds

"""Model of the output current: the FBB-ZTC loop, the reference resistor, the mirror and trim."""
from __future__ import annotations

import json
import math
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from nutrex import trim

T_NOM = 30.0       # the kit's tnom for res_high_po: the body law is expanded about it
VOUT_NOM = 0.65    # output voltage of the block runs and of the trim reading
T_TRIM = 27.0


class ModelError(ValueError):
    """Parameters or a query that the model can't use."""


def _grid(x, name: str) -> np.ndarray:
    arr = np.asarray(x, dtype=float).ravel()
    if arr.size < 2 or not np.all(np.isfinite(arr)) or np.any(np.diff(arr) <= 0):
        raise ModelError(f"{name} is not an increasing grid of two or more finite values")
    return arr


def _table(x, shape, name: str) -> np.ndarray:
    arr = np.asarray(x, dtype=float)
    if arr.shape != shape or not np.all(np.isfinite(arr)):
        raise ModelError(f"{name} is not a finite table of shape {shape}")
    return arr


def _inside(t, grid, name: str) -> None:
    t = np.asarray(t, dtype=float)
    if np.any(t < grid[0] - 1e-9) or np.any(t > grid[-1] + 1e-9):
        raise ModelError(f"{name} {t} outside the swept {grid[0]:g}..{grid[-1]:g}")


@dataclass
class Core:
    """The ZTC device and the replica, as swept on their cell with a = b = V.

    branch is I_D + I_J of the ZTC device (its drain, gate and body on a), replica is k*I_J
    drawn from b, and k is the replica's junction over the ZTC device's, taken from the kit's
    fingers of the same geometry. All three are tables over temps x volts.
    """
    volts: np.ndarray
    temps: np.ndarray
    branch: np.ndarray
    replica: np.ndarray
    k: np.ndarray

    def __post_init__(self):
        self.volts = _grid(self.volts, "core volts")
        self.temps = _grid(self.temps, "core temps")
        shape = (self.temps.size, self.volts.size)
        self.branch = _table(self.branch, shape, "core branch")
        self.replica = _table(self.replica, shape, "core replica")
        self.k = _table(self.k, shape, "core k")
        if np.any(self.k <= 0):
            raise ModelError("core k is not positive")

    def _at(self, table: np.ndarray, v, t: float):
        """Table at voltage v (a float or an array) and temperature t, bilinear."""
        _inside(v, self.volts, "voltage")
        _inside(t, self.temps, "temperature")
        j = int(np.clip(np.searchsorted(self.temps, t) - 1, 0, self.temps.size - 2))
        w = (t - self.temps[j]) / (self.temps[j + 1] - self.temps[j])
        lo = np.interp(v, self.volts, table[j])
        hi = np.interp(v, self.volts, table[j + 1])
        out = lo + w * (hi - lo)
        return float(out) if np.ndim(out) == 0 else out

    def replica_current(self, v: float, t: float) -> float:
        """k*I_J, the replica's junction current from b."""
        return self._at(self.replica, v, t)

    def junction(self, v: float, t: float) -> float:
        """I_J, the ZTC device's forward-biased source junction."""
        return self.replica_current(v, t) / self._at(self.k, v, t)

    def drain(self, v: float, t: float) -> float:
        """I_D, the ZTC device's channel current."""
        return self._at(self.branch, v, t) - self.junction(v, t)

    def share(self, v: float, t: float) -> float:
        """k at (v, t)."""
        return self._at(self.k, v, t)


@dataclass
class Resistor:
    """R(T) = R_body*(1 + alpha1*(T - T_NOM) + alpha2*(T - T_NOM)^2) + R_head.

    The heads carry no TC in the kit's model. alpha1 and alpha2 come from the difference of two
    kit segments of unequal length, where the heads cancel; R_body and R_head from the cell.
    """
    body: float
    head: float
    alpha1: float
    alpha2: float

    def r(self, t):
        dt = np.asarray(t, dtype=float) - T_NOM
        return self.body * (1 + self.alpha1 * dt + self.alpha2 * dt * dt) + self.head

    def alpha_r(self, t: float = T_TRIM) -> float:
        """(dR/dT)/R at t, per kelvin."""
        dt = t - T_NOM
        return float(self.body * (self.alpha1 + 2 * self.alpha2 * dt) / self.r(t))

    @classmethod
    def from_sweeps(cls, temps, cell, short, long) -> "Resistor":
        """Fit the law to R(T) of the cell and of a short and a long kit segment."""
        temps = _grid(temps, "resistor temps")
        cell, short, long = (_table(x, (temps.size,), name)
                             for x, name in ((cell, "cell"), (short, "short segment"),
                                             (long, "long segment")))
        dt = temps - T_NOM
        body = long - short
        c2, c1, c0 = np.polyfit(dt, body, 2)
        if c0 <= 0:
            raise ModelError("the long segment is not longer than the short one")
        alpha1, alpha2 = c1 / c0, c2 / c0
        shape = 1 + alpha1 * dt + alpha2 * dt * dt
        basis = np.column_stack([shape, np.ones_like(dt)])
        (r_body, r_head), *_ = np.linalg.lstsq(basis, cell, rcond=None)
        return cls(float(r_body), float(r_head), float(alpha1), float(alpha2))


@dataclass
class Mirror:
    """Mirror, trim and OTA about the ideal law W_OUT/W_ref(c), from the block runs.

    ratio_error is outa/(I_a*W_OUT/W_ref(code)) - 1, branch_error I_b/I_a - 1 between the two
    core branches, offset V_a - V_b held by the OTA, each over temps at `code` and `vdd` with
    outputs at VOUT_NOM. The *_codes entries are the same for a few codes, each over
    code_temps; g_out and the supply slopes are changes per volt at T_TRIM.
    """
    code: int
    vdd: float
    temps: np.ndarray
    ratio_error: np.ndarray
    branch_error: np.ndarray
    offset: np.ndarray
    code_temps: np.ndarray
    ratio_error_codes: dict
    offset_codes: dict
    g_out: float
    ratio_error_supply: float
    offset_supply: float

    def __post_init__(self):
        self.temps = _grid(self.temps, "mirror temps")
        shape = (self.temps.size,)
        self.ratio_error = _table(self.ratio_error, shape, "ratio error")
        self.branch_error = _table(self.branch_error, shape, "branch error")
        self.offset = _table(self.offset, shape, "offset")
        self.code_temps = _grid(self.code_temps, "code temps")
        shape = (self.code_temps.size,)
        self.ratio_error_codes = {int(c): _table(e, shape, f"ratio error at code {c}")
                                  for c, e in self.ratio_error_codes.items()}
        self.offset_codes = {int(c): _table(e, shape, f"offset at code {c}")
                             for c, e in self.offset_codes.items()}
        if self.code not in self.ratio_error_codes or self.code not in self.offset_codes:
            raise ModelError(f"code {self.code} missing from the per-code entries")

    def _by_code(self, table: dict, code: int, t: float) -> float:
        """Entry at `code` less the entry at self.code, at t: linear in T, then in W_ref."""
        codes = sorted(table)
        at_t = [np.interp(t, self.code_temps, table[c]) for c in codes]
        value = np.interp(trim.w_ref(code), [trim.w_ref(c) for c in codes], at_t)
        return float(value - np.interp(t, self.code_temps, table[self.code]))

    def at(self, t: float, vdd: float, code: int) -> tuple[float, float, float]:
        """(ratio error, branch error, offset) at t, vdd, code."""
        _inside(t, self.temps, "temperature")
        dv = vdd - self.vdd
        ratio = (np.interp(t, self.temps, self.ratio_error)
                 + self._by_code(self.ratio_error_codes, code, t) + self.ratio_error_supply * dv)
        branch = np.interp(t, self.temps, self.branch_error)
        offset = (np.interp(t, self.temps, self.offset)
                  + self._by_code(self.offset_codes, code, t) + self.offset_supply * dv)
        return float(ratio), float(branch), float(offset)


@dataclass
class Model:
    corner: str
    core: Core
    resistor: Resistor
    mirror: Mirror

    def working_point(self, t: float, vdd: float | None = None,
                      code: int | None = None) -> tuple[float, float, float]:
        """(V_a, V_b, I_a) of the core at t.

        The mirror makes I_b = (1 + branch error)*I_a and the OTA holds V_a = V_b + offset,
        so the loop I_D + (1 - k)*I_J = V/R becomes
        (1 + e_b)*(I_D(V_a) + I_J(V_a)) = V_b/R + k*I_J(V_b).
        The root taken is the working one, where the residual falls through zero with V.
        """
        vdd = self.mirror.vdd if vdd is None else vdd
        code = self.mirror.code if code is None else code
        _, e_b, v_os = self.mirror.at(t, vdd, code)
        r = float(self.resistor.r(t))
        core = self.core
        lo_v = core.volts[0] - min(v_os, 0.0)
        hi_v = core.volts[-1] - max(v_os, 0.0)

        def residual(v_b: float) -> float:
            i_a = core._at(core.branch, v_b + v_os, t)
            return v_b / r + core.replica_current(v_b, t) - (1 + e_b) * i_a

        grid = np.linspace(lo_v, hi_v, 401)
        g = residual(grid)
        falls = np.where((g[:-1] > 0) & (g[1:] <= 0))[0]
        if falls.size != 1:
            raise ModelError(f"{falls.size} working points at {t} C in {lo_v:.3f}..{hi_v:.3f} V")
        a, b = grid[falls[0]], grid[falls[0] + 1]
        for _ in range(60):
            m = 0.5 * (a + b)
            if residual(m) > 0:
                a = m
            else:
                b = m
        v_b = 0.5 * (a + b)
        v_a = v_b + v_os
        return v_a, v_b, core._at(core.branch, v_a, t)

    def iout(self, t: float, vdd: float | None = None, code: int | None = None,
             vout: float = VOUT_NOM) -> float:
        """outa in A: I_a*W_OUT/W_ref(code)*(1 + ratio error)*(1 + g_out*(vout - VOUT_NOM))."""
        vdd = self.mirror.vdd if vdd is None else vdd
        code = self.mirror.code if code is None else code
        if code not in trim.CODES:
            raise ModelError(f"code {code!r} is not in 0..63")
        e_r, _, _ = self.mirror.at(t, vdd, code)
        _, _, i_a = self.working_point(t, vdd, code)
        return (i_a * trim.W_OUT_UNITS / trim.w_ref(code) * (1 + e_r)
                * (1 + self.mirror.g_out * (vout - VOUT_NOM)))

    def curve(self, temps, vdd=None, code=None, vout=VOUT_NOM) -> np.ndarray:
        return np.array([self.iout(float(t), vdd, code, vout) for t in temps])

    def sensitivities(self, t: float = T_TRIM, step: float = 1e-3) -> dict[str, float]:
        """Relative change of outa per relative change of each block, and per volt of offset.

        ztc and replica scale their currents at fixed V, resistor scales R, mirror is the
        output-to-reference ratio, branch the b-to-a ratio, offset adds to V_a - V_b.
        """
        base = self.iout(t)
        core, res, mir = self.core, self.resistor, self.mirror
        shifted = {
            "ztc": replace(self, core=replace(core, branch=core.branch * (1 + step))),
            "replica": replace(self, core=replace(core, replica=core.replica * (1 + step))),
            "resistor": replace(self, resistor=replace(res, body=res.body * (1 + step),
                                                       head=res.head * (1 + step))),
            "branch": replace(self, mirror=replace(mir, branch_error=mir.branch_error + step)),
            "offset": replace(self, mirror=replace(mir, offset=mir.offset + step)),
        }
        out = {name: (m.iout(t) / base - 1) / step for name, m in shifted.items()}
        out["mirror"] = 1.0
        return out

    # records

    def save(self, path) -> None:
        path = Path(path)
        arrays = {f"core_{n}": getattr(self.core, n) for n in ("volts", "temps", "branch",
                                                                "replica", "k")}
        arrays.update({f"mirror_{n}": getattr(self.mirror, n)
                       for n in ("temps", "ratio_error", "branch_error", "offset", "code_temps")})
        scalars = {"corner": self.corner,
                   "resistor": vars(self.resistor),
                   "mirror": {n: getattr(self.mirror, n) for n in
                              ("code", "vdd", "g_out", "ratio_error_supply", "offset_supply")}}
        for n in ("ratio_error_codes", "offset_codes"):
            scalars["mirror"][n] = {c: list(v) for c, v in getattr(self.mirror, n).items()}
        np.savez(path.with_suffix(".npz"), **arrays)
        path.with_suffix(".json").write_text(json.dumps(scalars, indent=1) + "\n")

    @classmethod
    def load(cls, path) -> "Model":
        path = Path(path)
        try:
            arrays = np.load(path.with_suffix(".npz"))
            scalars = json.loads(path.with_suffix(".json").read_text())
            core = Core(*(arrays[f"core_{n}"] for n in ("volts", "temps", "branch", "replica",
                                                          "k")))
            mirror = Mirror(temps=arrays["mirror_temps"],
                            ratio_error=arrays["mirror_ratio_error"],
                            branch_error=arrays["mirror_branch_error"],
                            offset=arrays["mirror_offset"],
                            code_temps=arrays["mirror_code_temps"], **scalars["mirror"])
            return cls(scalars["corner"], core, Resistor(**scalars["resistor"]), mirror)
        except (OSError, KeyError, TypeError, ValueError) as exc:
            raise ModelError(f"model record {path} can't be read: {exc}") from exc


def spread_pct(sigmas: dict[str, float], sensitivities: dict[str, float]) -> float:
    """sigma of outa in %, root-sum-square of each block's sigma times its sensitivity.

    sigmas are relative (offset in volts), one per block, as the block mismatch runs give them;
    the blocks' draws are independent.
    """
    missing = set(sigmas) - set(sensitivities)
    if missing:
        raise ModelError(f"no sensitivity for {sorted(missing)}")
    total = 0.0
    for name, sigma in sigmas.items():
        if not math.isfinite(sigma) or sigma < 0:
            raise ModelError(f"sigma of {name} is {sigma}")
        total += (sensitivities[name] * sigma) ** 2
    return 100.0 * math.sqrt(total)


def agreement_pct(model, transistors) -> tuple[float, int]:
    """Worst 100*|model/transistors - 1| over a sweep, and its index.

    Both are output currents at the same points; each must be positive and finite.
    """
    m = np.asarray(model, dtype=float).ravel()
    x = np.asarray(transistors, dtype=float).ravel()
    if m.size == 0 or m.size != x.size:
        raise ModelError(f"sweeps of {m.size} and {x.size} points can't be compared")
    if not (np.all(np.isfinite(m)) and np.all(np.isfinite(x))):
        raise ModelError("a sweep holds nan or inf")
    if np.any(m <= 0) or np.any(x <= 0):
        raise ModelError("a sweep holds a current of zero or below")
    err = 100.0 * np.abs(m / x - 1.0)
    worst = int(np.argmax(err))
    return float(err[worst]), worst

"""Post of the start-up bench: the .op states checked, then t_settle_us and peak over final per code."""
from __future__ import annotations

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from nutrex.bench import run_command  # noqa: E402
from nutrex.measure import MeasureError, peak_ratio, read_wrdata, settle_time  # noqa: E402
from nutrex.trim import MIDSCALE, w_ref  # noqa: E402

CODES = (0, 32, 63)
T_STOP_MIN_S = 60e-6
I32_MIN_UA, I32_MAX_UA = 7.5, 12.5
LAW_TOL = 0.03
SETTLE_TOL = 0.01
FALLBACK_NOTE = "Transient op started"


class PostError(ValueError):
    """An input the post can't use, or a state that is not a working core."""


def read_op_ua(path) -> float:
    """outa's .op current from a file holding exactly one number in A, returned in uA."""
    data = read_wrdata(path, 1)
    if data.shape[0] != 1:
        raise PostError(f"{path}: {data.shape[0]} rows, expected one .op value")
    return float(data[0, 0]) * 1e6


def read_tran_ua(path, t_stop_min: float = T_STOP_MIN_S) -> tuple[np.ndarray, np.ndarray]:
    """(t in s, outa in uA) from a two-column wrdata file running from t = 0 to >= t_stop_min."""
    data = read_wrdata(path, 2)
    t, i = data[:, 0], data[:, 1] * 1e6
    if t.size < 2:
        raise PostError(f"{path}: {t.size} time point, not a transient")
    if np.any(np.diff(t) <= 0.0):
        raise PostError(f"{path}: time is not increasing")
    if abs(t[0]) > 1e-12:
        raise PostError(f"{path}: starts at {t[0]:.4g} s, not at the start of the ramp (0 s)")
    if t[-1] < t_stop_min * (1.0 - 1e-9):
        raise PostError(f"{path}: stops at {t[-1] * 1e6:.4g} us, the bench needs >= "
                        f"{t_stop_min * 1e6:g} us")
    return t, i


def check_log(path) -> None:
    """Fail unless the deck's log exists and shows no fallback to a transient operating point."""
    p = Path(path)
    if not p.is_file():
        raise PostError(f"ngspice log {p} does not exist: the .op can't be checked")
    if FALLBACK_NOTE in p.read_text(errors="replace"):
        raise PostError(f"{p}: '{FALLBACK_NOTE}': an operating point failed and ngspice "
                        "replaced it by a transient one; its state is not a .op")


def check_op(iop_ua: dict[int, float]) -> None:
    """Fail unless code 32 is a working core and each code follows the trim law from it."""
    missing = [c for c in CODES if c not in iop_ua]
    if missing:
        raise PostError(f"no .op value for code(s) {missing}")
    i32 = iop_ua[MIDSCALE]
    if not I32_MIN_UA <= i32 <= I32_MAX_UA:
        raise PostError(f"outa at the code-32 .op is {i32:.4g} uA, outside "
                        f"{I32_MIN_UA}-{I32_MAX_UA} uA: not a working core")
    for c in CODES:
        expect = i32 * w_ref(MIDSCALE) / w_ref(c)
        if abs(iop_ua[c] - expect) > LAW_TOL * expect:
            raise PostError(f"outa at the code-{c} .op is {iop_ua[c]:.4g} uA, the trim law "
                            f"from code 32 gives {expect:.4g} uA (+-{LAW_TOL * 100:g} %): "
                            "not this code's working point")


def settling(run_dir, t_stop_min: float = T_STOP_MIN_S) -> tuple[dict, dict, dict]:
    """All checks, then ({code: t_settle in us}, {code: peak over final}, {code: .op in uA}).

    A .op that is no working core leaves the peaks empty.
    """
    d = Path(run_dir)
    check_log(d / "run.log")
    iop = {c: read_op_ua(d / f"op_c{c}.txt") for c in CODES}
    tran = {c: read_tran_ua(d / f"tran_c{c}.txt", t_stop_min) for c in CODES}
    # a zero state shared by the .op and the transient would settle at once, so a .op that is
    # no working core gives every code the stop time: never settled
    try:
        check_op(iop)
    except PostError as exc:
        print(f"startup_post: {exc}; t_settle is the stop time and no peak ratio is printed",
              file=sys.stderr)
        return {c: tran[c][0][-1] * 1e6 for c in CODES}, {}, iop
    settle = {c: settle_time(*tran[c], iop[c], tol=SETTLE_TOL) * 1e6 for c in CODES}
    peak = {c: peak_ratio(tran[c][1], iop[c]) for c in CODES}
    return settle, peak, iop


def peak_and_op(peak: dict, iop: dict) -> list[tuple[str, float]]:
    """Each code's peak over final and the worst, when there are peaks, then each code's .op."""
    out = []
    if peak:
        out += [(f"peak_ratio_c{c}", peak[c]) for c in CODES]
        out.append(("peak_ratio", max(peak.values())))
    return out + [(f"iop_c{c}_ua", iop[c]) for c in CODES]


def figures(run_dir) -> list[tuple[str, float]]:
    """All checks, then the figures as (name, value) in print order."""
    settle, peak, iop = settling(run_dir)
    out = [("t_settle_us", settle[c]) for c in CODES]
    out += [(f"t_settle_c{c}_us", settle[c]) for c in CODES]
    return out + peak_and_op(peak, iop)


def main() -> int:
    def produce():
        run_dir = os.environ.get("SIGNOFF_DIR")
        if not run_dir:
            raise PostError("SIGNOFF_DIR is not set: no run folder to read")
        return figures(run_dir)
    return run_command("startup_post", produce, errors=(PostError,))


if __name__ == "__main__":
    sys.exit(main())

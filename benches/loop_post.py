"""Post of the loop bench: phase margin of the reference loop from the Tian-probe runs."""
from __future__ import annotations

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from nutrex.bench import run_command  # noqa: E402
from nutrex.measure import (MeasureError, complex_column, phase_margin_deg,  # noqa: E402
                            read_wrdata, tian_loop_gain, unity_freq_hz)

CODES = (0, 32, 63)
NCOLS = 5  # f, then re, im of V(vg) and of i(Vpr)


def loop_gain(folder, code: int) -> tuple[np.ndarray, np.ndarray]:
    """(f, T(f)) of one code from its two probe files in folder."""
    folder = Path(folder)
    run_v = read_wrdata(folder / f"loop_c{code}_v.txt", NCOLS)
    run_i = read_wrdata(folder / f"loop_c{code}_i.txt", NCOLS)
    if run_v.shape != run_i.shape or not np.array_equal(run_v[:, 0], run_i[:, 0]):
        raise MeasureError(f"code {code}: the two probe runs have different frequencies")
    t = tian_loop_gain(complex_column(run_v, 1), complex_column(run_v, 3),
                       complex_column(run_i, 1), complex_column(run_i, 3))
    return run_v[:, 0], t


def loop_figures(folder, codes=CODES) -> list[tuple[str, float]]:
    """Figures (name, value) in print order: pm_deg once per code, then each code's own."""
    per_code = []
    for c in codes:
        f, t = loop_gain(folder, c)
        per_code.append((c, phase_margin_deg(f, t), unity_freq_hz(f, t),
                         20.0 * math.log10(abs(t[0]))))
    figs = [("pm_deg", pm) for _, pm, _, _ in per_code]
    for c, pm, ugf, t0 in per_code:
        figs += [(f"pm_c{c}_deg", pm), (f"ugf_c{c}_hz", ugf), (f"t0_c{c}_db", t0)]
    return figs


def main() -> int:
    def produce():
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise MeasureError("SIGNOFF_DIR is not set: no run folder to read")
        return loop_figures(folder)
    return run_command("loop_post", produce)


if __name__ == "__main__":
    sys.exit(main())

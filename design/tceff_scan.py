"""TCeff at each corner's model with the replica's share and the resistor's body share scaled."""
from __future__ import annotations

import argparse
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from nutrex import measure, model  # noqa: E402

TEMPS = np.arange(-40.0, 105.5, 5.0)


def scaled(m: model.Model, replica: float, body: float) -> model.Model:
    """m with k*I_J times `replica` and R_body times `body`, R at T_TRIM kept by the heads."""
    r = m.resistor
    law = (float(r.r(model.T_TRIM)) - r.head) / r.body
    new_body = r.body * body
    new_head = float(r.r(model.T_TRIM)) - new_body * law
    return replace(m, core=replace(m.core, replica=m.core.replica * replica),
                   resistor=replace(r, body=new_body, head=new_head))


def tceff(m: model.Model) -> float:
    i = m.curve(TEMPS)
    return measure.tceff_ppm(TEMPS, i, i[int(np.argmin(abs(TEMPS - model.T_TRIM)))])


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--run", type=Path, nargs="+", default=[ROOT / "build" / "model"],
                    help="run folders holding spec/model/CORNER/record/model.{npz,json}")
    ap.add_argument("--replica", nargs=3, type=float, default=(0.5, 1.6, 0.1),
                    metavar=("FROM", "TO", "STEP"))
    ap.add_argument("--body", nargs=3, type=float, default=(0.5, 1.35, 0.1),
                    metavar=("FROM", "TO", "STEP"))
    args = ap.parse_args(argv)
    records = sorted(p.with_suffix("") for run in args.run
                     for p in run.glob("spec/model/*/record/model.json"))
    if not records:
        print(f"no model records under {', '.join(map(str, args.run))}", file=sys.stderr)
        return 1
    models = [model.Model.load(r) for r in records]
    corners = [m.corner for m in models]
    grid = lambda lo, hi, step: np.arange(lo, hi + step / 2, step)  # noqa: E731
    widths = [max(8, len(c)) for c in corners]
    print("replica  body     k  " + "  ".join(f"{c:>{w}}" for c, w in zip(corners, widths))
          + "     worst")
    best = None
    for a in grid(*args.replica):
        for b in grid(*args.body):
            try:
                tcs = [tceff(scaled(m, a, b)) for m in models]
            except model.ModelError as exc:
                print(f"{a:7.2f} {b:5.2f}  no working point: {exc}")
                continue
            k = a * models[0].core.share(0.63, model.T_TRIM)
            print(f"{a:7.2f} {b:5.2f} {k:5.3f}  "
                  + "  ".join(f"{t:{w}.1f}" for t, w in zip(tcs, widths))
                  + f"  {max(tcs):8.1f}")
            if best is None or max(tcs) < best[0]:
                best = (max(tcs), a, b)
    if best is None:
        print("no point of the grid has a working point", file=sys.stderr)
        return 1
    print(f"least worst TCeff {best[0]:.1f} ppm/C at replica x{best[1]:.2f}, body x{best[2]:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

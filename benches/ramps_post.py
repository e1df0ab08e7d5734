"""Post of the ramps bench: the start-up bench's checks and figures for one ramp time."""
from __future__ import annotations

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from nutrex.bench import run_command  # noqa: E402
from nutrex.measure import MeasureError, read_wrdata  # noqa: E402

sys.path.insert(0, str(ROOT / "benches"))
import startup_post  # noqa: E402

AFTER_RAMP_S = 50e-6


class PostError(ValueError):
    """An input the post can't use."""


def read_ramp_s(path) -> float:
    """The deck's ramp time in s from a file holding exactly one positive number."""
    data = read_wrdata(path, 1)
    if data.shape[0] != 1:
        raise PostError(f"{path}: {data.shape[0]} rows, expected the ramp time alone")
    ramp = float(data[0, 0])
    if ramp <= 0.0:
        raise PostError(f"{path}: ramp time {ramp:.4g} s is not positive")
    return ramp


def figures(run_dir) -> list[tuple[str, float]]:
    """All checks, then the figures as (name, value) in print order.

    t_settle is counted from the start of the ramp, as the startup bench counts it; after_ramp
    is the part of it after the ramp's end, 0 for an output inside the band since then.
    """
    d = Path(run_dir)
    ramp = read_ramp_s(d / "ramp.txt")
    settle, peak, iop = startup_post.settling(d, ramp + AFTER_RAMP_S)
    codes = startup_post.CODES
    after = {c: max(0.0, settle[c] - ramp * 1e6) for c in codes}
    out = [("tramp_us", ramp * 1e6)]
    out += [(f"t_settle_c{c}_us", settle[c]) for c in codes]
    out += [(f"after_ramp_c{c}_us", after[c]) for c in codes]
    out += [("t_settle_us", max(settle.values())), ("after_ramp_us", max(after.values()))]
    return out + startup_post.peak_and_op(peak, iop)


def main() -> int:
    def produce():
        run_dir = os.environ.get("SIGNOFF_DIR")
        if not run_dir:
            raise PostError("SIGNOFF_DIR is not set: no run folder to read")
        return figures(run_dir)
    return run_command("ramps_post", produce,
                       errors=(PostError, startup_post.PostError, MeasureError))


if __name__ == "__main__":
    sys.exit(main())

"""Trim bench: the production trim at 27 C, 1.8 V on one mismatch sample."""
from __future__ import annotations

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from nutrex import bench, measure, trim  # noqa: E402


def produce():
    ia, code = bench.read_and_trim()
    ia2, _ = bench.outputs_op(code, 1.8, 27.0, 0.65, "trimmed")
    err, signed, _ = measure.worst_error_pct([ia2], trim.TARGET_UA)
    return [("reading_ua", ia), ("trim_code", code), ("trimmed_ua", ia2),
            ("trimmed_err_signed_pct", signed), ("trimmed_err_pct", err)]


if __name__ == "__main__":
    sys.exit(bench.run_command("trim", produce))

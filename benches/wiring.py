"""Wiring bench: extracted capacitance of the gate line and the core nodes of the drawn macro."""
from __future__ import annotations

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from nutrex.bench import run_command  # noqa: E402
from nutrex.extracted import capacitors, coupling, grounded  # noqa: E402
from nutrex.measure import MeasureError  # noqa: E402

CELL = "nutrex"


def figures(text: str, cell: str = CELL) -> list[tuple[str, float]]:
    caps = capacitors(text, cell)
    ground = grounded(text, cell)
    caps = [("vss" if a in ground else a, "vss" if b in ground else b, value)
            for a, b, value in caps]
    nodes = {a for a, _, _ in caps} | {b for _, b, _ in caps}
    for net in ("vg", "vdd", "a", "b", "sa", "sb", "vcas"):
        if net not in nodes:
            raise MeasureError(f"no capacitor on {net} in {cell}")
    to = {net: coupling(caps, net) for net in ("vg", "a", "b", "sa", "sb", "vcas")}
    if not to["vg"].get("vss"):
        raise MeasureError(f"no capacitance from vg to vss in {cell}")
    return [("c_vg_vss_ff", to["vg"]["vss"] * 1e15),
            ("c_vg_vdd_pf", to["vg"].get("vdd", 0.0) * 1e12),
            ("c_a_vss_ff", to["a"].get("vss", 0.0) * 1e15),
            ("c_b_vss_ff", to["b"].get("vss", 0.0) * 1e15),
            ("c_a_b_ff", to["a"].get("b", 0.0) * 1e15),
            ("c_sa_vss_ff", to["sa"].get("vss", 0.0) * 1e15),
            ("c_sb_vss_ff", to["sb"].get("vss", 0.0) * 1e15),
            ("c_vcas_vss_ff", to["vcas"].get("vss", 0.0) * 1e15)]


def produce() -> list[tuple[str, float]]:
    path = os.environ.get("SIGNOFF_NETLIST")
    if not path:
        raise MeasureError("SIGNOFF_NETLIST is not set")
    if not Path(path).is_file():
        raise MeasureError(f"no extracted netlist at {path}")
    return figures(Path(path).read_text())


if __name__ == "__main__":
    sys.exit(run_command("wiring", produce))

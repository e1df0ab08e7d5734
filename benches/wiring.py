"""Wiring bench: extracted capacitance of the gate line and the core nodes of the drawn macro."""
from __future__ import annotations

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from nutrex.bench import run_command  # noqa: E402
from nutrex.extracted import SCALE, capacitors, coupling  # noqa: E402
from nutrex.measure import MeasureError  # noqa: E402

CELL = "nutrex"
GROUND = ("vss", "0")
# Magic can name the substrate apart and tie it to ground through a 1 mOhm resistor.
TIE_OHMS = 1e-3
_NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?", re.I)


def ohms(word: str) -> float:
    match = _NUMBER.fullmatch(word.strip())
    if not match:
        raise MeasureError(f"resistance {word!r} is not a number")
    value = float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)
    if not value > 0 or value == float("inf"):
        raise MeasureError(f"resistance {word!r} is not a finite positive value")
    return value


def ground_nodes(text: str, cell: str = CELL) -> set[str]:
    """vss, 0 and every node of `cell` tied to them through resistors of at most 1 mOhm."""
    ties, inside = [], False
    for number, raw in enumerate(text.splitlines(), 1):
        words = raw.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = words[1:2] == [cell]
        elif head == ".ends":
            inside = False
        elif inside and head[0] == "r":
            if len(words) != 4:
                raise MeasureError(f"line {number}: not a resistor card: {raw.strip()!r}")
            if ohms(words[3]) <= TIE_OHMS:
                ties.append((words[1].lower(), words[2].lower()))
    found = set(GROUND)
    grew = True
    while grew:
        grew = False
        for a, b in ties:
            if (a in found) != (b in found):
                found |= {a, b}
                grew = True
    return found


def figures(text: str, cell: str = CELL) -> list[tuple[str, float]]:
    caps = capacitors(text, cell)
    ground = ground_nodes(text, cell)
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

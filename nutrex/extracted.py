"""Capacitors of an extracted cell, as signoff writes it from Magic's flat netlist."""
from __future__ import annotations

import math
import re
from collections import defaultdict
from pathlib import Path

from nutrex.measure import MeasureError

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15, "a": 1e-18}
_NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?f?", re.I)
_OHMS = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?", re.I)
# signoff ties a port's second label, and Magic's substrate, to a net through 1 mOhm
TIE_OHMS = 1e-3


def _quantity(word: str, pattern: re.Pattern, what: str, zero: bool) -> float:
    match = pattern.fullmatch(word.strip())
    if not match:
        raise MeasureError(f"{what} {word!r} is not a number")
    value = float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)
    if not math.isfinite(value) or value < 0 or value == 0 and not zero:
        raise MeasureError(f"{what} {word!r} is not a finite positive value")
    return value


def farads(word: str) -> float:
    return _quantity(word, _NUMBER, "capacitance", zero=True)


def ohms(word: str) -> float:
    return _quantity(word, _OHMS, "resistance", zero=False)


def body(text: str, cell: str) -> tuple[list[str], list[tuple[int, list[str]]]]:
    """(ports, (line number, words) of each card) of the one definition of `cell`, in lower
    case, comments dropped."""
    ports, found, open_, inside, seen = [], [], False, False, 0
    for number, raw in enumerate(text.splitlines(), 1):
        line = re.split(r"\s[$;]", raw, maxsplit=1)[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if words[0] == ".subckt":
            if open_:
                raise MeasureError(f"line {number}: .subckt inside another")
            open_, inside = True, words[1:2] == [cell.lower()]
            if inside:
                seen += 1
                ports = [w for w in words[2:] if "=" not in w and w != "params:"]
        elif words[0] == ".ends":
            open_ = inside = False
        elif inside and words[0].startswith("+"):
            raise MeasureError(f"line {number}: continuation lines are not read: {line!r}")
        elif inside:
            found.append((number, words))
    if seen != 1:
        raise MeasureError(f"{seen} definitions of {cell}")
    if open_:
        raise MeasureError("a .subckt has no .ends")
    return ports, found


def grounded(text: str, cell: str, roots=("vss", "0")) -> set[str]:
    """roots and every node of `cell` tied to them through resistors of at most TIE_OHMS."""
    ties = []
    for number, words in body(text, cell)[1]:
        if words[0][0] == "r":
            if len(words) != 4:
                raise MeasureError(f"line {number}: not a resistor card: {' '.join(words)!r}")
            if ohms(words[3]) <= TIE_OHMS:
                ties.append((words[1], words[2]))
    found, grew = set(roots), True
    while grew:
        grew = False
        for a, b in ties:
            if (a in found) != (b in found):
                found |= {a, b}
                grew = True
    return found


def capacitors(text: str, cell: str) -> list[tuple[str, str, float]]:
    """(node, node, farads) of every capacitor in the one definition of `cell`."""
    found = []
    for number, words in body(text, cell)[1]:
        if words[0][0] == "c":
            if len(words) != 4:
                raise MeasureError(f"line {number}: not a capacitor card: {' '.join(words)!r}")
            found.append((words[1], words[2], farads(words[3])))
    return found


def coupling(caps, net: str) -> dict[str, float]:
    """Capacitance from `net` to each other node, in farads; a self-capacitor counts nowhere."""
    net = net.lower()
    out: dict[str, float] = defaultdict(float)
    for a, b, value in caps:
        if a == b:
            continue
        if a == net:
            out[b] += value
        elif b == net:
            out[a] += value
    return dict(out)


def read(path: str | Path, cell: str) -> list[tuple[str, str, float]]:
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no extracted netlist at {path}")
    return capacitors(path.read_text(), cell)

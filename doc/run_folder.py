"""Checks shared by the record generators on a signoff sim run folder."""
from __future__ import annotations

import re
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "nutrex.limits.toml"
HEADER = re.compile(r"^\* run at (\w+), ([-+\d.]+) V, ([-+\d.]+) C(?:, res (\w+), cap (\w+))?\s*$")
CELL = re.compile(r"^\* (nutrex(?:_\w+)?)(, extracted by Magic)?\s*$")


class RunError(ValueError):
    """A run folder that can't give the page."""


def locked_corners(path: Path = LIMITS) -> dict:
    try:
        corners = tomllib.loads(path.read_text()).get("corner", [])
    except (OSError, tomllib.TOMLDecodeError) as exc:
        raise RunError(f"{path}: {exc}") from None
    return {corner["name"]: corner for corner in corners}


def check_corner(folder: Path, corner: dict) -> None:
    """The run's deck header must say the corner that its folder names."""
    deck = folder / "run.sp"
    try:
        first = deck.read_text().splitlines()[0]
    except (OSError, IndexError):
        raise RunError(f"{deck} is missing or empty") from None
    m = HEADER.match(first)
    if not m:
        raise RunError(f"{deck}: unparsed header {first!r}")
    process, vdd, temp, res, cap = m.groups()
    want = (corner["process"], float(corner["vdd"]), float(corner["temp"]),
            corner.get("res"), corner.get("cap"))
    if (process, float(vdd), float(temp), res, cap) != want:
        raise RunError(f"{deck}: header {first!r} is not corner {corner['name']}")


def cell_views(folder: Path) -> tuple[tuple, tuple]:
    """(extracted, schematic) cells of the run's netlist."""
    path = folder / "cells.spice"
    try:
        lines = path.read_text().splitlines()
    except OSError as exc:
        raise RunError(f"{path} is missing ({exc.strerror})") from None
    extracted, schematic = [], []
    for line in lines:
        if m := CELL.match(line):
            (extracted if m.group(2) else schematic).append(m.group(1))
    if not extracted and not schematic:
        raise RunError(f"{path} names no cell")
    return tuple(extracted), tuple(schematic)


def names(cells) -> str:
    cells = list(cells)
    return cells[0] if len(cells) == 1 else ", ".join(cells[:-1]) + " and " + cells[-1]


def netlist_words(extracted, schematic) -> str:
    """How a record names its netlists, e.g. 'nutrex extracted from its layout'."""
    extracted, schematic = list(extracted), list(schematic)
    own = "its layout" if len(extracted) == 1 else "their layouts"
    return " and ".join(part for part in (
        f"{names(extracted)} extracted from {own}" if extracted else "",
        f"{names(schematic)} as {'a schematic' if len(schematic) == 1 else 'schematics'}"
        if schematic else "") if part)

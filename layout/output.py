"""Command line of the cell scripts: draw one cell and write it as GDS."""
from __future__ import annotations

import argparse
from pathlib import Path

import gdstk


def write(top: gdstk.Cell, out: Path) -> Path:
    library = gdstk.Library(unit=1e-6, precision=5e-9)
    library.add(top, *top.dependencies(True))
    path = out / f"{top.name}.gds"
    library.write_gds(str(path))
    return path


def main(draw, argv=None) -> int:
    top = draw()
    parser = argparse.ArgumentParser(description=f"write {top.name} as GDS")
    parser.add_argument("--out", default="build/gds")
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    print(write(top, out))
    return 0

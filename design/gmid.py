#!/usr/bin/env python3
"""gm/ID tables of the kit's nfet_01v8, pfet_01v8 and pfet_01v8_lvt, into build/gmid."""
from __future__ import annotations

import argparse
import math
import re
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from nutrex import spice  # noqa: E402

DEFAULT_OUT = ROOT / "build" / "gmid"
PREFIX = "sky130_fd_pr__"

# polarity and lengths (um); the lvt bins start at L = 0.35 um
DEVICES = {
    "nfet_01v8": (+1, (0.15, 0.5, 1.0, 2.0, 4.0, 8.0)),
    "pfet_01v8": (-1, (0.15, 0.5, 1.0, 2.0, 4.0, 8.0)),
    "pfet_01v8_lvt": (-1, (0.35, 0.5, 1.0, 2.0, 4.0, 8.0)),
}
CORNERS = ("tt", "ss", "ff")

# sweep, per um of width
VDS = 0.9        # |VDS|, V
VGS_MAX = 1.8    # V
VGS_STEP = 0.01  # V
W = 1.0          # um
DIFF = 0.29      # source/drain diffusion length, um

# magnitudes; ft from cgg plus the overlaps
COLUMNS = ("L_um", "VGS", "ID_per_W", "gm_id", "vdsat", "ft_hz", "gm_gds")
_OP = ("id", "gm", "gds", "vdsat", "cgg", "cgso", "cgdo", "cgbo")
_POSITIVE = ("id", "gm", "gds", "vdsat", "cgg")  # must be non-zero, one sign over a sweep


def short_name(device: str) -> str:
    name = device[len(PREFIX):] if device.startswith(PREFIX) else device
    if name not in DEVICES:
        raise KeyError(f"no gm/ID table for {device!r}; known: {', '.join(DEVICES)}")
    return name


def _deck(dev: str, lengths: dict[int, float], process: str,
          temp: float) -> tuple[str, list[str]]:
    pol = DEVICES[dev][0]
    ad, pd = W * DIFF, 2 * (W + DIFF)
    lines = [spice.kit_header(process, "typical", "typical", temp),
             "vg g 0 0", f"vd d 0 {pol * VDS}"]
    vecs = ["v(g)"]
    for i, L in lengths.items():
        lines.append(f"xl{i} d g 0 0 {PREFIX}{dev} l={L} w={W} nf=1 "
                     f"ad={ad:g} as={ad:g} pd={pd:g} ps={pd:g}")
        vecs += [f"@m.xl{i}.m{PREFIX}{dev}[{q}]" for q in _OP]
    lines += [
        ".save " + " ".join(vecs),
        ".control",
        f"dc vg 0 {pol * VGS_MAX} {pol * VGS_STEP}",
        "set wr_singlescale", "set wr_vecnames", "set wr_precision = 12",
        "wrdata op.txt " + " ".join(vecs),
        "let npts = length(v(g))",
        "print npts",
        ".endc", ".end", "",
    ]
    return "\n".join(lines), vecs


_FATAL = re.compile(r"Fatal: (.*?)\s*\n(?:.*\n){0,2}?.*device instance m\.xl(\d+)\.")


def _rejected(log: Path) -> dict[int, str]:
    """Instances whose model card failed BSIM4's parameter check: {index: message}."""
    text = log.read_text() if log.is_file() else ""
    return {int(m.group(2)): m.group(1) for m in _FATAL.finditer(text)}


def _read(path: Path, vecs: list[str], npts: int) -> np.ndarray:
    """wrdata file -> array with one column per vector in `vecs`; anything off raises."""
    if not path.is_file():
        raise spice.SpiceError(f"ngspice wrote no {path}")
    text = path.read_text().splitlines()
    if not text:
        raise spice.SpiceError(f"{path} is empty")
    names = text[0].split()
    if names[1:] != [v.lower() for v in vecs]:  # names[0] is the sweep scale
        raise spice.SpiceError(f"{path}: columns {names[1:4]}... do not match the deck")
    try:
        data = np.loadtxt(text[1:], ndmin=2)
    except ValueError as exc:
        raise spice.SpiceError(f"{path}: unparsable data: {exc}") from exc
    if data.shape != (npts, len(vecs) + 1):
        raise spice.SpiceError(f"{path}: shape {data.shape}, expected {(npts, len(vecs) + 1)}")
    if not np.all(np.isfinite(data)):
        raise spice.SpiceError(f"{path}: non-finite values")
    return data[:, 1:]


def generate(device: str, out: Path = DEFAULT_OUT, process: str = "tt",
             temp: float = 27.0) -> Path:
    """Simulate one device and write OUT/<device>.csv; returns its path."""
    dev = short_name(device)
    if process not in CORNERS:
        raise ValueError(f"process corner {process!r} not in {CORNERS}")
    pol = DEVICES[dev][0]
    lengths = dict(enumerate(DEVICES[dev][1]))
    out = Path(out)
    work = out / "spice" / dev
    npts = round(VGS_MAX / VGS_STEP) + 1
    omitted = []
    while True:
        deck, vecs = _deck(dev, lengths, process, temp)
        (work / "op.txt").unlink(missing_ok=True)
        try:
            fig = spice.run(deck, work, expect=("npts",))
            break
        except spice.SpiceError:
            # A length whose model card fails BSIM4's parameter check at this corner (pfet_01v8
            # L >= 6 um at ss) is left out and named in the table's first line.
            bad = _rejected(work / "deck.log")
            if not bad or not set(bad) <= set(lengths) or len(bad) == len(lengths):
                raise
            for i, why in bad.items():
                omitted.append(f"L={lengths.pop(i):g} ({why})")
    if int(fig["npts"]) != npts:
        raise spice.SpiceError(f"{dev}: {fig['npts']:g} sweep points, expected {npts}")
    data = _read(work / "op.txt", vecs, npts)

    vgs = pol * data[:, 0] + 0.0  # magnitude; + 0.0 clears -0
    if abs(vgs[0]) > 1e-9 or abs(vgs[-1] - VGS_MAX) > 1e-6 or np.any(np.diff(vgs) <= 0):
        raise spice.SpiceError(f"{dev}: sweep runs {vgs[0]:g}..{vgs[-1]:g} V")
    rows = []
    for n, L in enumerate(lengths.values()):
        op = {q: data[:, 1 + n * len(_OP) + k] for k, q in enumerate(_OP)}
        for q in _POSITIVE:
            v = op[q]
            if np.any(v == 0) or not (np.all(v > 0) or np.all(v < 0)):
                raise spice.SpiceError(f"{dev} L={L}: {q} is zero or changes sign")
        idw = np.abs(op["id"]) / W
        gm, gds = np.abs(op["gm"]), np.abs(op["gds"])
        cgg = np.abs(op["cgg"]) + np.abs(op["cgso"]) + np.abs(op["cgdo"]) + np.abs(op["cgbo"])
        rows.append(np.column_stack([
            np.full(npts, L), vgs, idw, gm / (idw * W), np.abs(op["vdsat"]),
            gm / (2 * math.pi * cgg), gm / gds]))
    table = np.vstack(rows)

    out.mkdir(parents=True, exist_ok=True)
    path = out / f"{dev}.csv"
    head = (f"# generated by design/gmid.py: {PREFIX}{dev}, process {process}, {temp:g} C, "
            f"|VDS|={VDS} V, VBS=0, W={W:g} um nf=1; "
            + (f"omitted, kit rejects: {'; '.join(omitted)}; " if omitted else "")
            + "do not edit\n" + ",".join(COLUMNS))
    np.savetxt(path, table, delimiter=",", header=head, comments="",
               fmt=["%.3f", "%.3f"] + ["%.6e"] * 5)
    _CACHE.pop(str(path.resolve()), None)
    return path


# tables for the design scripts

_CACHE: dict[str, tuple[int, dict[float, dict[str, np.ndarray]]]] = {}


def load(device: str, build_dir: str | Path = DEFAULT_OUT) -> dict[float, dict[str, np.ndarray]]:
    """Table of one device: {L_um: {column: array over VGS}}."""
    path = (Path(build_dir) / f"{short_name(device)}.csv").resolve()
    if not path.is_file():
        raise FileNotFoundError(f"{path} missing: run `python3 design/gmid.py` first")
    mtime = path.stat().st_mtime_ns
    hit = _CACHE.get(str(path))
    if hit and hit[0] == mtime:
        return hit[1]
    with path.open() as fh:
        first, cols = fh.readline(), fh.readline().strip().split(",")
    if not first.startswith("# generated by design/gmid.py") or tuple(cols) != COLUMNS:
        raise ValueError(f"{path} is not a gm/ID table of this script")
    data = np.loadtxt(path, delimiter=",", skiprows=2, ndmin=2)
    if data.shape[1] != len(COLUMNS) or not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: bad or non-finite data")
    tables = {}
    for L in np.unique(data[:, 0]):
        sub = data[data[:, 0] == L]
        sub = sub[np.argsort(sub[:, 1])]
        tables[float(L)] = {c: sub[:, k] for k, c in enumerate(COLUMNS)}
    _CACHE[str(path)] = (mtime, tables)
    return tables


def lookup(device: str, L: float, gm_id: float, column: str = "ID_per_W",
           build_dir: str | Path = DEFAULT_OUT) -> float:
    """`column` at gm/ID = gm_id for length L (um, a table length), linear in VGS.

    Where gm/ID is not monotonic in VGS (pfet_01v8 humps in weak inversion), the crossing at
    the highest VGS is taken: the one on the branch into strong inversion. A gm_id outside
    the table's range, or an L not in the table, raises.
    """
    tables = load(device, build_dir)
    key = next((k for k in tables if abs(k - L) < 1e-6), None)
    if key is None:
        raise ValueError(f"{device}: L={L} um not in table {sorted(tables)}")
    t = tables[key]
    if column not in t:
        raise KeyError(f"no column {column!r}; columns: {', '.join(COLUMNS)}")
    g, v = t["gm_id"], t["VGS"]
    for j in range(len(g) - 2, -1, -1):
        if min(g[j], g[j + 1]) <= gm_id <= max(g[j], g[j + 1]):
            f = 0.0 if g[j] == g[j + 1] else (gm_id - g[j]) / (g[j + 1] - g[j])
            return float(np.interp(v[j] + f * (v[j + 1] - v[j]), v, t[column]))
    raise ValueError(f"{device} L={L}: gm/ID={gm_id} outside {g.min():.2f}..{g.max():.2f} 1/V")


def _summary(dev: str, out: Path) -> list[str]:
    lines = []
    for L in load(dev, out):
        idw, vds = [], []
        for g in (7, 15, 20):
            try:
                idw.append(f"{lookup(dev, L, g, 'ID_per_W', out) * 1e6:.3g}")
                vds.append(f"{lookup(dev, L, g, 'vdsat', out):.3f}")
            except ValueError:
                idw.append("-")
                vds.append("-")
        peak = load(dev, out)[L]["gm_id"].max()
        lines.append(f"{dev:14s} L={L:<4g} ID/W [uA/um] @gm/ID 7/15/20: {'/'.join(idw):18s} "
                     f"vdsat [V]: {'/'.join(vds):17s} peak gm/ID {peak:.1f}")
    return lines


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", type=Path, default=DEFAULT_OUT, help="output folder")
    ap.add_argument("--process", choices=CORNERS, default="tt")
    ap.add_argument("--temp", type=float, default=27.0, help="temperature, C")
    a = ap.parse_args(argv)
    t0 = time.monotonic()
    for dev in DEVICES:
        path = generate(dev, a.out, a.process, a.temp)
        print("\n".join(_summary(dev, a.out)))
        m = re.search(r"omitted, kit rejects: (.*); do not edit", path.read_text().split("\n")[0])
        if m:
            print(f"{dev:14s} omitted, kit rejects: {m.group(1)}")
    print(f"gm/ID tables ({a.process}, {a.temp:g} C) in {a.out}, "
          f"{time.monotonic() - t0:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())

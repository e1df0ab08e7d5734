"""Draws the datasheet's plots of outa into doc/img from a finished signoff run."""
from __future__ import annotations

import argparse
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from nutrex.measure import MeasureError, read_wrdata  # noqa: E402
from nutrex.model import Model, ModelError  # noqa: E402

LIMITS = ROOT / "signoff" / "nutrex.limits.toml"
IMG = ROOT / "doc" / "img"
CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:green", "ss_cold": "tab:blue", "ff_hot": "tab:red"}
SUPPLIES = (1.62, 1.8, 1.98)
VOUTS = (0.2, 1.1)
TARGET_UA = 10.0
BAND_PCT = 4.0
FUNCTION = {"iout_ua": 4, "iout_c0_ua": 2, "iout_c63_ua": 2}
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


class PlotError(ValueError):
    """A run that can't give a plot."""


# reads


def corner_conditions(path: Path = LIMITS) -> dict:
    """Supply and temperature of each corner, as (vdd, temp)."""
    try:
        entries = tomllib.loads(path.read_text()).get("corner", [])
    except (OSError, tomllib.TOMLDecodeError) as exc:
        raise PlotError(f"{path}: {exc}") from None
    found = {c["name"]: (float(c["vdd"]), float(c["temp"])) for c in entries}
    missing = [c for c in CORNERS if c not in found]
    if missing:
        raise PlotError(f"{path}: no corner {', '.join(missing)}")
    return found


def read_agreement(path: Path) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """(temps in C, model in uA, transistors in uA) of the model bench's record."""
    try:
        lines = path.read_text().splitlines()
    except OSError as exc:
        raise PlotError(f"{path} is missing ({exc.strerror})") from None
    rows = []
    for n, line in enumerate(lines, start=1):
        if line.startswith("#") or not line.strip():
            continue
        try:
            row = [float(w) for w in line.split()]
        except ValueError:
            row = []
        if len(row) != 3 or not np.all(np.isfinite(row)):
            raise PlotError(f"{path}:{n}: unparsed line {line.strip()!r}")
        rows.append(row)
    if not rows:
        raise PlotError(f"{path} holds no rows")
    data = np.array(rows)
    if data[0, 0] != -40.0 or data[-1, 0] != 105.0 or np.any(np.diff(data[:, 0]) <= 0):
        raise PlotError(f"{path}: temperatures are not an increasing sweep from -40 to 105 C")
    return data[:, 0], data[:, 1], data[:, 2]


def read_room(folder: Path, vdd: float, vo: float) -> float:
    """outa in uA at 27 C from the accuracy bench's room file, signed as the bench reads it."""
    path = folder / f"room_{round(vdd * 100)}_{round(vo * 10)}"
    try:
        data = read_wrdata(path, 4)
    except MeasureError as exc:
        raise PlotError(str(exc)) from None
    if data.shape[0] != 1 or data[0, 0] != 27.0:
        raise PlotError(f"{path}: not one point at 27 C")
    outa = data[0, 1] * 1e6
    if outa <= 0:
        raise PlotError(f"{path}: outa {outa:.4g} uA is not positive")
    return float(outa)


def read_figures(path: Path, counts: dict) -> dict:
    """Figures `name = number` of a bench's log, each printed exactly counts[name] times.

    A line that starts with one of the names and does not parse fails.
    """
    try:
        lines = path.read_text(errors="replace").splitlines()
    except OSError as exc:
        raise PlotError(f"{path} is missing ({exc.strerror})") from None
    found: dict = {name: [] for name in counts}
    for n, line in enumerate(lines, start=1):
        word = line.split("=")[0].strip()
        if word not in counts:
            continue
        m = FIGURE.match(line)
        if not m:
            raise PlotError(f"{path}:{n}: unparsed line {line.strip()!r}")
        found[word].append(float(m.group(2)))
    for name, count in counts.items():
        if len(found[name]) != count:
            raise PlotError(f"{path}: {name} printed {len(found[name])} times, not {count}")
    return found


def trim_code(path: Path) -> int:
    """The code that the accuracy bench printed as trim_code."""
    value = read_figures(path, {"trim_code": 1})["trim_code"][0]
    if value != int(value) or not 0 <= value <= 63:
        raise PlotError(f"{path}: trim_code {value:g} is not a code of 0..63")
    return int(value)


def load_model(record: Path, corner: str, code: int) -> Model:
    """The model bench's record, which must be of this corner and trimmed to code."""
    try:
        fitted = Model.load(record / "model")
    except ModelError as exc:
        raise PlotError(str(exc)) from None
    if fitted.corner != corner:
        raise PlotError(f"{record}: model of corner {fitted.corner}, not {corner}")
    if fitted.mirror.code != code:
        raise PlotError(f"{record}: model trimmed to code {fitted.mirror.code}, the accuracy "
                        f"bench to code {code}")
    return fitted


def read_run(run: Path) -> dict:
    conditions = corner_conditions()
    out = {}
    for corner in CORNERS:
        spec = run / "spec"
        code = trim_code(spec / "accuracy" / corner / "command.log")
        room = spec / "accuracy" / corner / "sweep"
        function = read_figures(spec / "function" / corner / "run.log", FUNCTION)
        record = spec / "model" / corner / "record"
        out[corner] = {
            "vdd": conditions[corner][0], "temp": conditions[corner][1], "code": code,
            "model": load_model(record, corner, code),
            "agreement": read_agreement(record / "agreement.txt"),
            "room": {(v, vo): read_room(room, v, vo) for v in SUPPLIES for vo in VOUTS},
            # iout_ua prints outa and outb at 0.2 V, then at 1.1 V
            "function": {0: function["iout_c0_ua"][0], 32: function["iout_ua"][0],
                         63: function["iout_c63_ua"][0]},
        }
    return out


# plots


def figure():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    return plt, fig, ax


def band(ax) -> None:
    lo, hi = TARGET_UA * (1 - BAND_PCT / 100), TARGET_UA * (1 + BAND_PCT / 100)
    ax.axhspan(lo, hi, color="0.92", zorder=0, label=f"{TARGET_UA:g} µA ± {BAND_PCT:g} %")


def legend_keys(ax) -> None:
    ax.plot([], [], color="0.3", label="model")
    ax.plot([], [], "o", color="0.3", mfc="none", label="transistors")


def save(plt, fig, ax, path: Path, stamp: str) -> None:
    ax.grid(True, linewidth=0.3)
    ax.legend(fontsize=8)
    fig.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, metadata={"Description": f"generated by doc/make_plots.py from {stamp}",
                                "Software": None})
    plt.close(fig)
    if not path.is_file() or path.stat().st_size == 0:
        raise PlotError(f"{path} was not written")


def plot_temperature(runs: dict, path: Path, stamp: str) -> None:
    plt, fig, ax = figure()
    band(ax)
    for corner, r in runs.items():
        temps, model_ua, transistors_ua = r["agreement"]
        colour = COLOURS[corner]
        ax.plot(temps, model_ua, color=colour, label=f"{corner}, {r['vdd']:g} V")
        ax.plot(temps, transistors_ua, "o", color=colour, markersize=3.5, mfc="none")
    legend_keys(ax)
    ax.set_xlim(-40, 105)
    ax.set_ylim(9.4, 10.6)
    ax.set_xlabel("temperature (°C)")
    ax.set_ylabel("outa after trim (µA)")
    ax.set_title("outa held at 0.65 V, each corner at its own supply", fontsize=10)
    save(plt, fig, ax, path, stamp)


def plot_room(runs: dict, path: Path, stamp: str, points: tuple, key, model_at, xlabel: str,
              title: str) -> None:
    """outa after trim at 27 C against one condition: the model as lines, the accuracy bench's
    points as rings. key(x) names the room file's point, model_at(model, x) gives A."""
    plt, fig, ax = figure()
    band(ax)
    grid = np.linspace(points[0], points[-1], 37)
    for corner, r in runs.items():
        colour = COLOURS[corner]
        ax.plot(grid, [model_at(r["model"], x) * 1e6 for x in grid], color=colour,
                label=f"{corner}, code {r['code']}")
        ax.plot(points, [r["room"][key(x)] for x in points], "o", color=colour, mfc="none")
    legend_keys(ax)
    ax.set_ylim(9.4, 10.6)
    ax.set_xlabel(xlabel)
    ax.set_ylabel("outa after trim (µA)")
    ax.set_title(title, fontsize=10)
    save(plt, fig, ax, path, stamp)


def plot_supply(runs: dict, path: Path, stamp: str) -> None:
    plot_room(runs, path, stamp, SUPPLIES, lambda v: (v, 0.2),
              lambda m, v: m.iout(27.0, vdd=v, vout=0.2), "supply (V)",
              "27 °C, outa held at 0.2 V")


def plot_vout(runs: dict, path: Path, stamp: str) -> None:
    plot_room(runs, path, stamp, VOUTS, lambda vo: (1.8, vo),
              lambda m, vo: m.iout(27.0, vdd=1.8, vout=vo), "outa voltage (V)",
              "27 °C, 1.8 V supply")


def plot_code(runs: dict, path: Path, stamp: str) -> None:
    plt, fig, ax = figure()
    band(ax)
    codes = np.arange(64)
    for corner, r in runs.items():
        colour = COLOURS[corner]
        model_ua = [r["model"].iout(r["temp"], vdd=r["vdd"], code=int(c), vout=0.2) * 1e6
                    for c in codes]
        ax.plot(codes, model_ua, color=colour,
                label=f"{corner}, {r['vdd']:g} V, {r['temp']:g} °C".replace("-", "−"))
        ax.plot(list(r["function"]), list(r["function"].values()), "o", color=colour,
                mfc="none")
    legend_keys(ax)
    ax.set_xlim(-1.5, 64.5)
    ax.set_xticks(range(0, 64, 8))
    ax.set_xlabel("trim code")
    ax.set_ylabel("outa (µA)")
    ax.set_title("each corner at its own supply and temperature, outa held at 0.2 V",
                 fontsize=10)
    save(plt, fig, ax, path, stamp)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--run", default=str(ROOT / "build" / "signoff" / "nutrex"))
    ap.add_argument("--stamp", required=True,
                    help="names the run, e.g. 'signoff run signoff/nutrex.toml, 2026-12-24'")
    args = ap.parse_args(argv)
    try:
        runs = read_run(Path(args.run))
        for name, draw in (("iout_temperature", plot_temperature), ("iout_supply", plot_supply),
                           ("iout_vout", plot_vout), ("iout_code", plot_code)):
            draw(runs, IMG / f"{name}.png", args.stamp)
    except (PlotError, ModelError) as exc:
        print(f"make_plots: {exc}", file=sys.stderr)
        return 1
    print(f"wrote four plots in {IMG.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

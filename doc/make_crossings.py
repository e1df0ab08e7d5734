"""Writes doc/crossings.md from a finished `make crossings` run."""
from __future__ import annotations

import argparse
import csv
import datetime
import json
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "crossings" / "crossings.toml"
RUN = ROOT / "build" / "signoff" / "crossings"
OP_RUN = ROOT / "build" / "crossings_op"
OUT = ROOT / "doc" / "crossings.md"
NUMBERS = {1: "one", 2: "two", 3: "three", 4: "four", 5: "five", 6: "six"}

WHY = {
    "ss_res_low_hot": "largest source-junction current",
    "ss_res_low_cold": "least OTA input headroom",
    "ff_res_high": "other extreme of the replica balance",
    "ff_hot_low_supply": "fast and hot at the low supply",
    "ss_cold_high_supply": "slow and cold at the high supply",
}
# bench, figure, label; op's figures come from its own run on the schematic
BEHIND = [
    ("accuracy", "reading_ua", "outa at 27 °C, 1.8 V, code 32 (µA)"),
    ("accuracy", "trim_code", "trim code"),
    ("function", "iout_c0_ua", "outa at code 0 (µA)"),
    ("function", "iout_c63_ua", "outa at code 63 (µA)"),
    ("op", "v_a", "V(a) at code 32 (V)"),
    ("op", "id_ztc_ua", "ZTC drain current (µA)"),
    ("op", "ij_ztc_ua", "ZTC source junction current (µA)"),
]
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
# a command bench's own error line, "tag: message"
COMMAND_ERROR = re.compile(r"^[a-z_]+: \S")
SPICE_ERROR = re.compile(r"\berror\b|Timestep too small|singular matrix", re.I)


class RunError(ValueError):
    """A run, report or configuration that can't give the page."""


def fmt(value: float) -> str:
    return f"{value:.4g}"


def load_config(path: Path) -> tuple[str, list[dict], list[dict], bool]:
    """(name, corners, binding rows, whether every cell is drawn) of the configuration."""
    try:
        config = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as exc:
        raise RunError(f"{path}: {exc}") from None
    corners = config.get("corner", [])
    rows = [row for row in config.get("spec", []) if not row.get("stretch")]
    if not corners or not rows:
        raise RunError(f"{path}: no [[corner]] or no binding [[spec]] row")
    for corner in corners:
        if corner.get("name") not in WHY:
            raise RunError(f"{path}: corner {corner.get('name')!r} has no reason in WHY")
        for key in ("process", "vdd", "temp"):
            if key not in corner:
                raise RunError(f"{path}: corner {corner['name']} has no {key}")
    for row in rows:
        if "." not in row.get("figure", "") or not ("min" in row or "max" in row):
            raise RunError(f"{path}: row {row.get('name')!r} has no BENCH.NAME figure or no limit")
    library = config.get("library", {})
    drawn = {cell.get("name") for cell in config.get("cell", []) if cell.get("layout")}
    every = bool(library.get("layout")) or set(library.get("cells", [])) <= drawn
    return config.get("name", path.stem), corners, rows, every


def load_report(run: Path, name: str) -> dict:
    path = run / "report.json"
    try:
        report = json.loads(path.read_text())
    except OSError as exc:
        raise RunError(f"{path} is missing: run `make crossings` first ({exc.strerror})") from None
    except ValueError as exc:
        raise RunError(f"{path} is not JSON: {exc}") from None
    if not isinstance(report, dict) or report.get("name") != name:
        raise RunError(f"{path} is not the report of configuration {name}")
    if report.get("verdict") not in ("PASS", "OPEN", "FAIL", "PARTIAL"):
        raise RunError(f"{path} has no verdict")
    spec = report.get("checks", {}).get("spec")
    if not isinstance(spec, dict) or not isinstance(spec.get("items"), list):
        raise RunError(f"{path} has no spec check: the rows were not judged")
    return report


def load_values(run: Path) -> tuple[dict, set]:
    """{(row, corner): [values]} and the set of netlists from spec/values.csv."""
    path = run / "spec" / "values.csv"
    values: dict = {}
    netlists = set()
    try:
        with path.open(newline="") as stream:
            records = list(csv.DictReader(stream))
    except OSError as exc:
        raise RunError(f"{path} is missing ({exc.strerror})") from None
    for record in records:
        try:
            value = float(record["value"])
            key = (record["row"], record["where"].split(",")[0].strip())
            netlists.add(record["netlist"])
        except (KeyError, TypeError, ValueError, AttributeError):
            raise RunError(f"{path}: unparsed record {record}") from None
        if not math.isfinite(value):
            raise RunError(f"{path}: {record['row']} is {record['value']}")
        values.setdefault(key, []).append(value)
    return values, netlists


def bench_logs(run: Path, bench: str, corner: str) -> tuple[dict, list[str]]:
    """({figure: [values]}, error lines) printed by one bench at one crossing."""
    folder = run / "spec" / bench / corner
    figures: dict = {}
    errors: list[str] = []
    spice_errors: list[str] = []
    for name in ("command.log", "run.log", "post.log"):
        log = folder / name
        if not log.is_file():
            continue
        for line in log.read_text(errors="replace").splitlines():
            if m := FIGURE.match(line):
                figures.setdefault(m.group(1), []).append(float(m.group(2)))
            elif name != "run.log" and COMMAND_ERROR.match(line):
                errors.append(line.strip())
            elif name == "run.log" and SPICE_ERROR.search(line):
                spice_errors.append(line.strip())
    return figures, errors or spice_errors


def limit_text(row: dict) -> str:
    unit = row.get("unit", "")
    if "min" in row and "max" in row:
        return f"{fmt(row['min'])}–{fmt(row['max'])} {unit}"
    if "min" in row:
        return f"≥ {fmt(row['min'])} {unit}"
    return f"≤ {fmt(row['max'])} {unit}"


def judge(row: dict, values: list[float]) -> tuple[str, bool]:
    """(figure text, met) of one row at one crossing."""
    unit = row.get("unit", "")
    lo, hi = min(values), max(values)
    met = (lo >= row["min"] if "min" in row else True) and (hi <= row["max"] if "max" in row else True)
    if "min" in row and "max" in row:
        shown = fmt(lo) if fmt(lo) == fmt(hi) else f"{fmt(lo)}–{fmt(hi)}"
    else:
        shown = fmt(lo if "min" in row else hi)
    return f"{shown} {unit}", met


def results(run: Path, corners: list[dict], rows: list[dict], report: dict) -> tuple[list, list]:
    """Table lines of the results and of the runs that printed no figure."""
    values, _ = load_values(run)
    items = {item.get("name"): item for item in report["checks"]["spec"]["items"]}
    lines, failures, seen = [], [], set()
    for row in rows:
        bench = row["figure"].split(".")[0]
        item = items.get(row["name"])
        if item is None:
            raise RunError(f"the report judges no row {row['name']}")
        all_met = True
        for corner in corners:
            name = corner["name"]
            got = values.get((row["name"], name))
            printed, errors = bench_logs(run, bench, name)
            if got:
                shown, met = judge(row, got)
                result = "met" if met else "missed"
            elif printed.get(row["figure"].split(".", 1)[1]) and item.get("status") == "error":
                # signoff records no value of a row that some crossing left without one
                shown, met = judge(row, printed[row["figure"].split(".", 1)[1]])
                result = ("met" if met else "missed") + " (bench log)"
            else:
                shown, met, result = "none", False, "no figure"
                if (bench, name) not in seen:
                    seen.add((bench, name))
                    text = errors[-1] if errors else f"signoff: {item.get('text', '').strip()}"
                    failures.append(f"| {bench} | {name} | `{text}` |")
            all_met &= met
            lines.append(f"| {row['name']} | {name} | {limit_text(row)} | {shown} | {result} |")
        if all_met != (item.get("status") == "pass"):
            raise RunError(f"row {row['name']}: the values say {'met' if all_met else 'missed'}, "
                           f"the report says {item.get('status')}")
    return lines, failures


def behind(run: Path, op_run: Path, corners: list[dict]) -> list[str]:
    names = [c["name"] for c in corners]
    lines = ["| figure | " + " | ".join(names) + " |", "|---|" + "---|" * len(names)]
    for bench, figure, label in BEHIND:
        cells = []
        for name in names:
            got = bench_logs(op_run if bench == "op" else run, bench, name)[0].get(figure)
            if not got:
                cells.append("none")
            elif fmt(min(got)) == fmt(max(got)):
                cells.append(fmt(got[0]))
            else:
                cells.append(f"{fmt(min(got))}–{fmt(max(got))}")
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    return lines


def netlist_words(netlists: set, every_drawn: bool) -> str:
    """How the values' netlists read on the page; kind models calls layouts 'configured'."""
    words = {"schematic": "schematic", "configured": "extracted" if every_drawn else None}
    shown = [words.get(netlist) for netlist in sorted(netlists)]
    if None in shown:
        raise RunError(f"netlists {sorted(netlists)} of cells not all drawn can't be named")
    return " and ".join(shown)


def page(run: Path = RUN, config: Path = CONFIG, op_run: Path = OP_RUN) -> str:
    name, corners, rows, every_drawn = load_config(config)
    report = load_report(run, name)
    _, netlists = load_values(run)
    if not netlists:
        raise RunError(f"{run / 'spec' / 'values.csv'} holds no value")
    if not (op_run / "spec" / "op").is_dir():
        raise RunError(f"{op_run / 'spec' / 'op'} is missing: run `make crossings` first")
    shown = netlist_words(netlists, every_drawn)
    finished = datetime.datetime.fromtimestamp((run / "report.json").stat().st_mtime,
                                               datetime.timezone.utc)
    result_lines, failures = results(run, corners, rows, report)

    shared: dict = {}
    for corner in corners:
        key = (corner["process"], corner.get("res", "nominal"), corner.get("cap", "nominal"))
        shared.setdefault(key, []).append(corner["name"])
    twins = [" and ".join(group) for group in shared.values() if len(group) > 1]
    count = NUMBERS.get(len(corners), str(len(corners)))

    out = [
        "# Nutrex at the crossings",
        "",
        "The locked corners hold each process corner at one supply and temperature. The "
        f"crossings run simulates the macro at {count} more points where the specification's "
        "ranges cross, with each block's shortest bench (function, ota, loop, startup, release) "
        "and the trimmed accuracy bench. It runs outside CI as `make crossings`, which is "
        "`signoff run crossings/crossings.toml` with its log in build/crossings.log. The working "
        "point bench op runs before it on the schematic, since extraction renames the devices "
        "that it probes.",
        "",
        "This page is generated by doc/make_crossings.py from that run's report and bench logs "
        "(`python3 doc/make_crossings.py` after `make crossings`).",
        "",
        "## Crossings",
        "",
        "| crossing | process | res | cap | supply (V) | temperature (°C) | why |",
        "|---|---|---|---|---|---|---|",
    ]
    for c in corners:
        out.append(f"| {c['name']} | {c['process']} | {c.get('res', 'nominal')} | "
                   f"{c.get('cap', 'nominal')} | {fmt(c['vdd'])} | "
                   f"{fmt(c['temp']).replace('-', '−')} | "
                   f"{WHY[c['name']]} |")
    out += [
        "",
        "The accuracy bench trims at 27 °C and 1.8 V and sweeps supply and temperature itself, "
        "so its figures follow only the crossing's process, res and cap"
        + "".join(f", and {group} share them" for group in twins) + ". "
        "ff_res_high therefore sits at the nominal 1.8 V and 27 °C. ff_hot_low_supply and "
        "ss_cold_high_supply take the nominal resistor and capacitor, since the locked ff_hot "
        "and ss_cold already sweep ff with res low and ss with res high.",
        "",
        "The rows repeat the limits of the locked rows, with three more. open_loop_gain is the "
        "OTA's row from its own configuration. ota_tail_headroom holds the V_DS of the OTA's "
        "tail in the closed loop, which the loop bench measures at the crossing's own V(a) and "
        "at codes 0, 32 and 63, whereas the OTA bench holds its input at a fixed 0.75 V. Its "
        "0.1 V is the top of the tail's V_DSsat in weak inversion. startup_leakage holds the "
        "released start-up cell's leakage into vg, from its block bench release at the "
        "working point, to the cell's budget of 5 nA.",
        "",
        "## Results",
        "",
        f"From `make crossings` (`signoff run crossings/crossings.toml`) on "
        f"{shown} netlists, finished "
        f"{finished:%Y-%m-%d %H:%M} UTC, verdict SIGNOFF {report['verdict']}. A figure is the "
        "worst value at that crossing, or the range for a row with both limits. Where a bench "
        "stopped at some crossing, signoff records no value of that row at all, so the figures "
        "of the crossings where it ran are read from the bench's log and marked (bench log).",
        "",
        "| row | crossing | limit | figure | result |",
        "|---|---|---|---|---|",
        *result_lines,
        "",
    ]
    if failures:
        out += ["## Runs that printed no figure", "",
                "A bench that stops prints no figure, and its rows miss. The table gives the "
                "last error line of each such run.", "",
                "| bench | crossing | log line |", "|---|---|---|", *failures, ""]
    out += ["## Figures behind the rows", "",
            "Printed at each crossing's own supply and temperature, except the accuracy bench's "
            "reading and code, which are the trim at 27 °C and 1.8 V. V(a) and the ZTC device's "
            "currents come from op on the schematic (`signoff sim crossings/crossings.toml op "
            "--schematic`), the rest from the run above. A range spans the outputs at 0.2 and "
            "1.1 V.", "",
            *behind(run, op_run, corners), ""]
    return "\n".join(out)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", type=Path, default=RUN, help="signoff's folder of the run")
    parser.add_argument("--config", type=Path, default=CONFIG)
    parser.add_argument("--op-run", type=Path, default=OP_RUN,
                        help="folder of the op bench's run on the schematic")
    parser.add_argument("--out", type=Path, default=OUT)
    args = parser.parse_args(argv)
    try:
        text = page(args.run, args.config, args.op_run)
    except RunError as exc:
        print(f"make_crossings: {exc}", file=sys.stderr)
        return 1
    args.out.write_text(text)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

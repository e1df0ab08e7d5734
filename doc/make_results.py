"""Writes doc/results.md and the results tables of the README and the datasheet from a finished
signoff run."""
from __future__ import annotations

import argparse
import csv
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "ss_cold", "ff_hot")
# row, unit, worst is the largest (None: the range)
ROWS = [
    ("function_tt", "µA", None), ("function_corners", "µA", None),
    ("accuracy", "%", True), ("tceff", "ppm/°C", True),
    ("supply_sensitivity", "%/V", True), ("trim", "%", True),
    ("output_match", "% σ", True), ("phase_margin", "°", False),
    ("startup", "µs", True), ("supply_current", "µA", True),
    ("psrr_1mhz", "dB", False), ("model_agreement", "%", True),
]
LIMITS = {
    "function_tt": "9.5–10.5 (tt)", "function_corners": "7.5–12.5", "accuracy": "≤ 4",
    "tceff": "≤ 200", "supply_sensitivity": "≤ 1", "trim": "≤ 1 (30 samples)",
    "output_match": "≤ 0.5 (50 samples)", "phase_margin": "≥ 55", "startup": "≤ 20",
    "supply_current": "≤ 30 (tt)", "psrr_1mhz": "≥ 30 (stretch)", "model_agreement": "≤ 1",
}
# further figures by bench
EXTRA = {
    "function": ["iout_ua", "iout_c0_ua", "iout_c63_ua"],
    "loop": ["pm_c0_deg", "pm_c32_deg", "pm_c63_deg", "ugf_c0_hz", "ugf_c32_hz", "ugf_c63_hz",
             "t0_c0_db", "t0_c32_db", "t0_c63_db", "cb_c0_pf", "fb_c0_hz", "cvg_c63_pf",
             "vds_ota_tail"],
    "startup": ["t_settle_c0_us", "t_settle_c32_us", "t_settle_c63_us", "peak_ratio_c0",
                "peak_ratio_c32", "peak_ratio_c63", "iop_c0_ua", "iop_c32_ua", "iop_c63_ua"],
    "supply": ["idd_ua", "outa_avg_ua"],
    "psrr": ["psrr_1mhz_db", "psrr_dc_db"],
    "accuracy": ["reading_ua", "trim_code", "iout_err_signed_pct", "iout_err_pct",
                 "tceff_ppm", "supply_sens_pct_v"],
    "model": ["trim_code", "model_err_pct", "model_worst_temp", "v_a_27", "k_27",
              "junction_share_27_pct", "alpha_r_ppm", "head_share_pct", "offset_27_mv",
              "ratio_error_27_pct", "noise_na_rms", "noise_1khz_pa", "noise_100khz_pa"],
}
# the model's own figures in the datasheet
MODEL = [
    ("trim_code", "trim code from the reading at 27 °C, 1.8 V", ""),
    ("v_a_27", "V(a) at 27 °C", "V"),
    ("k_27", "replica share k of the source junction", ""),
    ("junction_share_27_pct", "I_J over I_D at 27 °C", "%"),
    ("alpha_r_ppm", "α_R of the resistor at 27 °C", "ppm/K"),
    ("head_share_pct", "heads' share of R at 27 °C", "%"),
    ("offset_27_mv", "OTA offset V(a) − V(b) at 27 °C", "mV"),
    ("ratio_error_27_pct", "mirror ratio error at 27 °C", "%"),
    ("model_err_pct", "worst model against transistors, −40 to 105 °C", "%"),
    ("noise_na_rms", "outa noise, 10 Hz to 1 MHz (.noise estimate)", "nA rms"),
]
# the bench behind each row
BENCH = {
    "function_tt": "function", "function_corners": "function", "accuracy": "accuracy",
    "tceff": "accuracy", "supply_sensitivity": "accuracy", "trim": "trim",
    "output_match": "match", "phase_margin": "loop", "startup": "startup",
    "supply_current": "supply", "psrr_1mhz": "psrr", "model_agreement": "model",
}
# The loop bench breaks the loop inside the macro, so it runs the extracted leaves and the drawn
# top's own loads, which design/top_loads.py writes into its deck.
OWN_LOADS = {"loop": " with the top's extracted loads"}
EXTRACTED = re.compile(r"(?m)^\* (\S+), extracted by Magic$")
DEFINED = re.compile(r"(?mi)^\.subckt\s+(\S+)")
FIG = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\b")
BEGIN, END = "<!-- results table: begin -->", "<!-- results table: end -->"
MODEL_BEGIN, MODEL_END = "<!-- model table: begin -->", "<!-- model table: end -->"


def row_values(run: Path) -> dict:
    path = run / "spec" / "values.csv"
    if not path.is_file():
        raise SystemExit(f"{path} is missing: run `signoff run signoff/nutrex.toml` first")
    out: dict = {}
    with path.open() as fh:
        for rec in csv.DictReader(fh):
            corner = rec["where"].split()[0].rstrip(",")
            try:
                value = float(rec["value"])
            except ValueError:
                raise SystemExit(f"{path}: unparsed value {rec['value']!r} for {rec['row']}")
            out.setdefault(rec["row"], {}).setdefault(corner, []).append(value)
    return out


def bench_figures(run: Path, bench: str, corner: str) -> dict:
    folder = run / "spec" / bench / corner
    figs: dict = {}
    if not folder.is_dir():
        return figs
    for log in sorted(folder.glob("*.log")):
        for line in log.read_text(errors="replace").splitlines():
            m = FIG.match(line)
            if m:
                figs.setdefault(m.group(1), []).append(float(m.group(2)))
    return figs


def netlists(run: Path, bench: str) -> str:
    """What a bench simulated, from the cells that signoff gave each of its runs."""
    files = sorted((run / "spec" / bench).glob("*/cells.spice"))
    if not files:
        raise SystemExit(f"{run / 'spec' / bench} holds no cells.spice: the bench did not run")
    seen = set()
    for path in files:
        text = path.read_text(errors="replace")
        extracted, defined = set(EXTRACTED.findall(text)), set(DEFINED.findall(text))
        if not defined:
            raise SystemExit(f"{path} defines no cell")
        if "nutrex" in defined:
            seen.add("extracted macro" if "nutrex" in extracted else "schematic macro")
        elif defined <= extracted:
            seen.add("extracted leaves" + OWN_LOADS.get(bench, ""))
        else:
            seen.add("schematic leaves" if not extracted else "extracted and schematic leaves")
    if len(seen) != 1:
        raise SystemExit(f"the runs of {bench} simulated different netlists: {sorted(seen)}")
    return seen.pop()


def fmt(v: float) -> str:
    return f"{v:.4g}"


def cell(values, worst_max):
    if not values:
        return "not measured"
    if worst_max is None:
        lo, hi = min(values), max(values)
        return fmt(lo) if lo == hi else f"{fmt(lo)}–{fmt(hi)}"
    return fmt(max(values) if worst_max else min(values))


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--run", default=str(ROOT / "build" / "signoff" / "nutrex"))
    ap.add_argument("--stamp", required=True,
                    help="names the run, e.g. 'signoff run signoff/nutrex.toml, 2026-12-24'")
    args = ap.parse_args(argv)
    run = Path(args.run)
    values = row_values(run)
    head = (f"Generated by doc/make_results.py from `{args.stamp}` (the macro nutrex and its "
            "eight leaves extracted from their layouts with capacitance; worst value per corner; "
            "a dash where the row is not run at that corner; the last column names the netlists "
            "that signoff gave the row's bench).")
    table = [head, "", "| row | limit | tt | ss_cold | ff_hot | from |",
             "|---|---|---|---|---|---|"]
    for row, unit, worst_max in ROWS:
        per = values.get(row, {})
        cells = []
        for c in CORNERS:
            v = per.get(c)
            cells.append(cell(v, worst_max) if v else ("not measured" if not per else "—"))
        origin = netlists(run, BENCH[row])
        if row == "model_agreement":
            origin = f"model against {origin}"
        table.append(f"| {row} ({unit}) | {LIMITS[row]} | " + " | ".join(cells) + f" | {origin} |")
    table_text = "\n".join(table)

    lines = ["# Nutrex results", "", table_text, "", "## Further figures by bench and corner", "",
             "Printed by the benches in the same run, with the same netlists; a bench's figure "
             "is listed once per value it printed.", ""]
    for bench, names in EXTRA.items():
        lines += [f"### {bench}", "", "| figure | " + " | ".join(CORNERS) + " |",
                  "|---|" + "---|" * len(CORNERS)]
        for name in names:
            row = []
            for c in CORNERS:
                vals = bench_figures(run, bench, c).get(name)
                row.append(", ".join(fmt(v) for v in vals) if vals else "—")
            lines.append(f"| {name} | " + " | ".join(row) + " |")
        lines.append("")
    (ROOT / "doc" / "results.md").write_text("\n".join(lines) + "\n")

    model = [f"From the model bench of `{args.stamp}`; the noise is an estimate from .noise at "
             "tt.", "", "| figure | unit | " + " | ".join(CORNERS) + " |",
             "|---|---|" + "---|" * len(CORNERS)]
    figures = {c: bench_figures(run, "model", c) for c in CORNERS}
    if not any(figures.values()):
        raise SystemExit(f"no model bench figures in {run}")
    for name, words, unit in MODEL:
        row = [", ".join(fmt(v) for v in figures[c][name]) if name in figures[c] else "—"
               for c in CORNERS]
        model.append(f"| {words} | {unit} | " + " | ".join(row) + " |")

    replace_block(ROOT / "README.md", BEGIN, END, table_text)
    sheet = ROOT / "doc" / "datasheet.md"
    replace_block(sheet, BEGIN, END, table_text)
    replace_block(sheet, MODEL_BEGIN, MODEL_END, "\n".join(model))
    print("wrote doc/results.md and the tables of README.md and doc/datasheet.md")
    return 0


def replace_block(path: Path, begin: str, end: str, body: str) -> None:
    text = path.read_text()
    if begin not in text or end not in text:
        raise SystemExit(f"{path.name} has no markers {begin} {end}")
    pre, rest = text.split(begin, 1)
    _, post = rest.split(end, 1)
    path.write_text(pre + begin + "\n" + body + "\n" + end + post)


if __name__ == "__main__":
    sys.exit(main())

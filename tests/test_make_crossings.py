"""Tests of doc/make_crossings.py."""
import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "crossings"
sys.path.insert(0, str(ROOT / "doc"))
from make_crossings import RunError, page  # noqa: E402


@pytest.fixture
def run(tmp_path):
    shutil.copytree(CASE / "run", tmp_path / "run")
    return tmp_path / "run"


OP_RUN = CASE / "op_run"


def test_known_answer():
    text = page(CASE / "run", CASE / "crossings.toml", OP_RUN)
    for line in [
        "| ss_res_low_hot | ss | low | low | 1.98 | 105 | largest source-junction current |",
        "| function_corners | ss_res_low_hot | 7.5–12.5 µA | 12.53 µA | missed |",
        "| function_corners | ff_res_high | 7.5–12.5 µA | 7.778–7.784 µA | met |",
        "| accuracy | ss_res_low_hot | ≤ 4 % | none | no figure |",
        "| accuracy | ff_res_high | ≤ 4 % | 3.45 % | met (bench log) |",
        "| accuracy | ss_res_low_hot | `accuracy: reading 12.8729 uA needs code 69 (ideal 69.35), "
        "outside 0..63: not trimmable` |",
        "| trim code | none | 3 |",
        "| outa at code 63 (µA) | none | 6.295–6.301 |",
        "| V(a) at code 32 (V) | 0.7012 | none |",
        "| ZTC source junction current (µA) | 4.247 | none |",
    ]:
        assert line in text.splitlines(), line
    assert "verdict SIGNOFF FAIL" in text
    assert "on schematic netlists" in text


def test_worst_in_both_orders():
    lines = page(CASE / "run", CASE / "crossings.toml", OP_RUN).splitlines()
    # the least phase margin comes first at one crossing and last at the other
    assert "| phase_margin | ss_res_low_hot | ≥ 55 deg | 99.34 deg | met |" in lines
    assert "| phase_margin | ff_res_high | ≥ 55 deg | 73.31 deg | met |" in lines


def test_missing_report_fails(run):
    (run / "report.json").unlink()
    with pytest.raises(RunError, match="missing"):
        page(run, CASE / "crossings.toml", OP_RUN)


def test_garbled_report_fails(run):
    (run / "report.json").write_text('{"name": "crossings", "verdict": ')
    with pytest.raises(RunError, match="not JSON"):
        page(run, CASE / "crossings.toml", OP_RUN)


def test_report_without_rows_fails(run):
    report = json.loads((run / "report.json").read_text())
    del report["checks"]["spec"]
    (run / "report.json").write_text(json.dumps(report))
    with pytest.raises(RunError, match="no spec check"):
        page(run, CASE / "crossings.toml", OP_RUN)


def test_report_of_another_configuration_fails(run):
    report = json.loads((run / "report.json").read_text())
    report["name"] = "nutrex"
    (run / "report.json").write_text(json.dumps(report))
    with pytest.raises(RunError, match="not the report"):
        page(run, CASE / "crossings.toml", OP_RUN)


def test_report_against_values_fails(run):
    report = json.loads((run / "report.json").read_text())
    report["checks"]["spec"]["items"][0]["status"] = "pass"
    (run / "report.json").write_text(json.dumps(report))
    with pytest.raises(RunError, match="function_corners"):
        page(run, CASE / "crossings.toml", OP_RUN)


def test_garbled_value_fails(run):
    path = run / "spec" / "values.csv"
    path.write_text(path.read_text().replace("73.3097", "73.3x97"))
    with pytest.raises(RunError, match="unparsed"):
        page(run, CASE / "crossings.toml", OP_RUN)


def test_missing_values_fail(run):
    (run / "spec" / "values.csv").unlink()
    with pytest.raises(RunError, match="values.csv"):
        page(run, CASE / "crossings.toml", OP_RUN)


def test_missing_op_run_fails(tmp_path):
    with pytest.raises(RunError, match="op"):
        page(CASE / "run", CASE / "crossings.toml", tmp_path / "none")


def drawn_config(tmp_path, cells):
    text = (CASE / "crossings.toml").read_text()
    text += '\n[library]\ncells = ["nutrex", "nutrex_ota"]\n'
    text += "".join(f'\n[[cell]]\nname = "{cell}"\nlayout = "build/gds/{cell}.gds"\n'
                    for cell in cells)
    path = tmp_path / "crossings.toml"
    path.write_text(text)
    return path


def test_extracted_netlists_named(run, tmp_path):
    path = run / "spec" / "values.csv"
    path.write_text(path.read_text().replace(",schematic", ",configured"))
    text = page(run, drawn_config(tmp_path, ["nutrex", "nutrex_ota"]), OP_RUN)
    assert "on extracted netlists" in text
    with pytest.raises(RunError, match="not all drawn"):
        page(run, drawn_config(tmp_path, ["nutrex"]), OP_RUN)


def test_command_line_fails_without_run(tmp_path):
    out = tmp_path / "crossings.md"
    result = subprocess.run([sys.executable, str(ROOT / "doc" / "make_crossings.py"),
                             "--run", str(tmp_path / "none"),
                             "--config", str(CASE / "crossings.toml"), "--out", str(out)],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "missing" in result.stderr
    assert not out.exists()

"""Tests of doc/make_results.py."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))
from make_results import netlists  # noqa: E402

MACRO = "* The cells of bench b\n* nutrex, extracted by Magic\n.subckt nutrex vdd vss\n.ends nutrex\n"
LEAF = "* nutrex_ota, extracted by Magic\n.subckt nutrex_ota inp inn\n.ends nutrex_ota\n"
SCHEMATIC_LEAF = "* nutrex_ota\n.subckt nutrex_ota inp inn\n.ends nutrex_ota\n"


def write(run, bench, texts):
    for n, text in enumerate(texts):
        folder = run / "spec" / bench / f"tt_sample_{n}"
        folder.mkdir(parents=True)
        (folder / "cells.spice").write_text(text)


def test_known_netlists(tmp_path):
    write(tmp_path, "function", [MACRO, MACRO])
    write(tmp_path, "accuracy", [MACRO + LEAF])
    write(tmp_path, "loop", [LEAF])
    write(tmp_path, "ota", [LEAF])
    write(tmp_path, "psrr", ["* nutrex\n.subckt nutrex vdd vss\n.ends nutrex\n" + SCHEMATIC_LEAF])
    write(tmp_path, "match", [SCHEMATIC_LEAF])
    write(tmp_path, "supply", [LEAF + SCHEMATIC_LEAF.replace("ota", "bias")])
    assert netlists(tmp_path, "function") == "extracted macro"
    assert netlists(tmp_path, "accuracy") == "extracted macro"
    assert netlists(tmp_path, "loop") == "extracted leaves with the top's extracted loads"
    assert netlists(tmp_path, "ota") == "extracted leaves"
    assert netlists(tmp_path, "psrr") == "schematic macro"
    assert netlists(tmp_path, "match") == "schematic leaves"
    assert netlists(tmp_path, "supply") == "extracted and schematic leaves"


def test_runs_that_differ_fail(tmp_path):
    write(tmp_path, "function", [MACRO, MACRO.replace(", extracted by Magic", "")])
    with pytest.raises(SystemExit, match="different"):
        netlists(tmp_path, "function")


@pytest.mark.parametrize("texts", [[], ["* nothing defined\n"]])
def test_missing_or_empty_fails(tmp_path, texts):
    write(tmp_path, "function", texts)
    with pytest.raises(SystemExit):
        netlists(tmp_path, "function")

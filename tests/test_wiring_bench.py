"""Tests of benches/wiring.py."""
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "wiring.py"
sys.path.insert(0, str(ROOT / "benches"))
from wiring import figures  # noqa: E402

from nutrex.extracted import grounded  # noqa: E402
from nutrex.measure import MeasureError  # noqa: E402

NETLIST = """* nutrex, extracted by Magic
.subckt nutrex vdd vss outa outb
X0 vg vdd sky130_fd_pr__cap_mim_m3_1 l=50 w=50
Cw0 vg vss 10f
Cw1 untied_substrate vg 5f
Cw2 vdd vg 2p
Cw3 a vss 3f
Cw4 b untied_substrate 4f
Cw5 a b 1.5f
Cw6 sa vss 6f
Cw7 sb 0 7f
Cw8 vcas vss 8f
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends nutrex
"""


def values(text):
    return dict(figures(text))


def test_known_answer():
    got = values(NETLIST)
    assert got["c_vg_vss_ff"] == pytest.approx(15.0)
    assert got["c_vg_vdd_pf"] == pytest.approx(2.0)
    assert got["c_a_vss_ff"] == pytest.approx(3.0)
    assert got["c_b_vss_ff"] == pytest.approx(4.0)
    assert got["c_a_b_ff"] == pytest.approx(1.5)
    assert got["c_sa_vss_ff"] == pytest.approx(6.0)
    assert got["c_sb_vss_ff"] == pytest.approx(7.0)
    assert got["c_vcas_vss_ff"] == pytest.approx(8.0)


def test_factor_two_and_both_orders():
    doubled = NETLIST.replace("Cw0 vg vss 10f", "Cw0 vg vss 20f")
    assert values(doubled)["c_vg_vss_ff"] == pytest.approx(25.0)
    swapped = NETLIST.replace("Cw0 vg vss 10f", "Cw0 vss vg 10f")
    assert values(swapped)["c_vg_vss_ff"] == pytest.approx(15.0)


def test_substrate_tie():
    assert grounded(NETLIST, "nutrex") == {"vss", "0", "untied_substrate"}
    # a leak resistor alone does not make a node ground
    loose = NETLIST.replace("Rsubstrate untied_substrate 0 1m\n", "")
    assert grounded(loose, "nutrex") == {"vss", "0"}
    assert values(loose)["c_vg_vss_ff"] == pytest.approx(10.0)
    chained = NETLIST.replace("Rsubstrate untied_substrate 0 1m",
                              "Rsubstrate untied_substrate w 1m\nRw w vss 0.001")
    assert values(chained)["c_vg_vss_ff"] == pytest.approx(15.0)


@pytest.mark.parametrize("garble", [
    lambda t: t.replace("Rsubstrate untied_substrate 0 1m", "Rsubstrate untied_substrate 0 one"),
    lambda t: t.replace("Rsubstrate untied_substrate 0 1m", "Rsubstrate untied_substrate 0"),
    lambda t: t.replace("Cw0 vg vss 10f\nCw1 untied_substrate vg 5f\n", ""),
    lambda t: t.replace("Cw2 vdd vg 2p", "Cw2 vdd vg"),
    lambda t: t.replace(" sa ", " sx "),
    lambda t: t.replace(".subckt nutrex", ".subckt nokit_macro"),
    lambda t: "",
])
def test_garbled_fails(garble):
    with pytest.raises(MeasureError):
        figures(garble(NETLIST))


def run(env_netlist):
    env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_NETLIST"}
    if env_netlist is not None:
        env["SIGNOFF_NETLIST"] = str(env_netlist)
    return subprocess.run([sys.executable, str(BENCH)], env=env, capture_output=True, text=True)


def test_command(tmp_path):
    path = tmp_path / "nutrex.spice"
    path.write_text(NETLIST)
    done = run(path)
    assert done.returncode == 0, done.stderr
    assert "c_vg_vss_ff = 15\n" in done.stdout


@pytest.mark.parametrize("where", [None, "nokit.spice"])
def test_missing_netlist_fails(tmp_path, where):
    done = run(None if where is None else tmp_path / where)
    assert done.returncode != 0
    assert "wiring:" in done.stderr and "=" not in done.stdout

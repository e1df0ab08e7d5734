"""The macro's ports agree in its Verilog stub, its SPICE subcircuit and its LEF."""
import json
import shutil
import subprocess
from pathlib import Path

import pytest

from nutrex.views import (ViewError, disagreements, lef_macro, read_lef, spice_ports,
                          verilog_ports)

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "ports"
VERILOG = ROOT / "ip" / "nutrex.v"
SPICE = ROOT / "ip" / "nutrex.spice"
LEF = ROOT / "build" / "lef" / "nutrex.lef"


def case(name):
    return (CASES / name).read_text()


def views(verilog="good.v", spice="good.spice", lef="good.lef"):
    return (verilog_ports(case(verilog), "sample"), spice_ports(case(spice), "sample"),
            lef_macro(case(lef), "sample"))


# the macro's own views

def test_macro_views_agree():
    if not LEF.is_file():
        pytest.fail(f"missing {LEF.relative_to(ROOT)}: run make first")
    verilog = verilog_ports(VERILOG.read_text(), "nutrex")
    spice = spice_ports(SPICE.read_text(), "nutrex")
    macro = lef_macro(LEF.read_text(), "nutrex")
    assert disagreements(verilog, spice, macro) == []
    assert macro.kind == "BLOCK"
    assert [name for name, _ in verilog][:4] == ["vdd", "vss", "outa", "outb"]


def test_yosys_reads_the_stub_as_a_blackbox(tmp_path):
    yosys = shutil.which("yosys")
    assert yosys, "yosys is not installed"
    out = tmp_path / "nutrex.json"
    subprocess.run([yosys, "-q", "-p", f"read_verilog {VERILOG}; write_json {out}"], check=True,
                   timeout=60)
    module = json.loads(out.read_text())["modules"]["nutrex"]
    assert int(module["attributes"]["blackbox"], 2) == 1
    ports = [(name, port["direction"]) for name, port in module["ports"].items()]
    assert ports == verilog_ports(VERILOG.read_text(), "nutrex")


def test_icarus_reads_the_stub(tmp_path):
    iverilog = shutil.which("iverilog")
    assert iverilog, "iverilog is not installed"
    run = subprocess.run([iverilog, "-o", str(tmp_path / "nutrex.vvp"), str(VERILOG)],
                         capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stderr


# readers on known cases

def test_readers_known_answer():
    verilog, spice, macro = views()
    assert verilog == [("vdd", "inout"), ("vss", "inout"), ("outa", "inout"), ("trim0", "input")]
    assert spice == ["vdd", "vss", "outa", "trim0"]
    assert macro.kind == "BLOCK"
    assert macro.origin == (10.0, 5.0)
    assert macro.size == (100.0, 50.0)
    assert list(macro.pins) == ["vdd", "vss", "outa", "trim0"]
    assert macro.pins["trim0"].rects == [("met1", 88.0, 10.0, 90.0, 11.0)]
    assert (macro.pins["vdd"].direction, macro.pins["vdd"].use) == ("INOUT", "POWER")
    assert len(macro.obstructions) == 2
    assert disagreements(verilog, spice, macro) == []


def test_missing_pin():
    problems = disagreements(*views(lef="missing_pin.lef"))
    assert problems == ["trim0 has no PIN in the LEF"]


def test_extra_pin():
    problems = disagreements(*views(lef="extra_pin.lef"))
    assert problems == ["PIN en of the LEF is no port of the subcircuit"]


def test_swapped_order():
    problems = disagreements(*views(verilog="swapped.v"))
    assert len(problems) == 1 and "order" in problems[0]


def test_port_missing_from_spice():
    problems = disagreements(*views(spice="missing_port.spice"))
    assert "trim0 is in the Verilog module, not in the SPICE subcircuit" in problems
    assert "PIN trim0 of the LEF is no port of the subcircuit" in problems


def test_wrong_direction():
    problems = disagreements(*views(lef="wrong_direction.lef"))
    assert problems == ["trim0 is input in Verilog, DIRECTION OUTPUT in the LEF"]


def test_wrong_supply_use():
    problems = disagreements(*views(lef="wrong_use.lef"))
    assert problems == ["vdd has USE SIGNAL in the LEF, not POWER"]


# garbled or missing input

@pytest.mark.parametrize("name", ["garbled.lef", "truncated.lef"])
def test_garbled_lef_fails(name):
    with pytest.raises(ViewError):
        read_lef(case(name))


def test_lef_without_the_macro_fails():
    with pytest.raises(ViewError, match="no MACRO nutrex"):
        lef_macro(case("good.lef"), "nutrex")


@pytest.mark.parametrize("text", ["", "MACRO sample\n  CLASS BLOCK ;\nEND sample\nEND LIBRARY\n",
                                  case("good.lef").replace("END LIBRARY", "END LIBRARY\nEND")])
def test_empty_or_incomplete_lef_fails(text):
    with pytest.raises(ViewError):
        read_lef(text)


def test_garbled_verilog_fails():
    with pytest.raises(ViewError):
        verilog_ports(case("garbled.v"), "sample")


@pytest.mark.parametrize("text", ["", "module sample (a, b);\nendmodule\n",
                                  "module sample (input [3:0] trim);\nendmodule\n",
                                  "module sample (input a);\n"])
def test_unreadable_verilog_fails(text):
    with pytest.raises(ViewError):
        verilog_ports(text, "sample")


def test_spice_twice_or_missing_fails():
    with pytest.raises(ViewError):
        spice_ports(case("two_subckts.spice"), "sample")
    with pytest.raises(ViewError):
        spice_ports("* nothing here\n", "sample")

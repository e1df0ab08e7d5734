"""Tests of layout/lef.tcl, run by Magic on small GDS drawn here."""
import os
import shutil
import subprocess
import sys
from pathlib import Path

import gdstk

from nutrex.views import disagreements, lef_macro, spice_ports, verilog_ports

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import devices  # noqa: E402
import output  # noqa: E402

PORTS = ["vdd", "vss", "outa", "outb", "trim0", "trim1", "trim2", "trim3", "trim4", "trim5"]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
RC = KIT / "libs.tech" / "magic" / "sky130A.magicrc"


def draw(folder, ports, name="nutrex"):
    """A 60 x 40 um box of met1 and met2 with the ports on met2 pads along its bottom edge,
    in reversed order."""
    cell = gdstk.Cell(name)
    devices.box(cell, "met1", 5, 5, 55, 35)
    devices.box(cell, "met2", 5, 10, 55, 30)
    devices.box(cell, "met1", 0, 39, 1, 40)
    devices.box(cell, "met1", 59, 39, 60, 40)
    for index, port in enumerate(reversed(ports)):
        x = 2 + 5 * index
        devices.port(cell, "met2", x, 0, x + 1, 2, port)
    return output.write(cell, folder)


def run(gds, lef):
    magic = shutil.which("magic")
    assert magic, "magic is not installed"
    environment = dict(os.environ, GDS=str(gds), LEF=str(lef))
    return subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(RC),
                           str(ROOT / "layout" / "lef.tcl")], env=environment,
                          stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=120)


def test_lef_of_a_small_macro(tmp_path):
    lef = tmp_path / "lef" / "nutrex.lef"
    result = run(draw(tmp_path, PORTS), lef)
    assert result.returncode == 0, result.stderr
    macro = lef_macro(lef.read_text(), "nutrex")
    assert macro.kind == "BLOCK"
    assert macro.size == (60.0, 40.0)
    assert list(macro.pins) == PORTS
    verilog = verilog_ports((ROOT / "ip" / "nutrex.v").read_text(), "nutrex")
    spice = spice_ports((ROOT / "ip" / "nutrex.spice").read_text(), "nutrex")
    assert disagreements(verilog, spice, macro) == []
    assert macro.pins["outa"].use == "ANALOG"
    assert macro.pins["trim0"].use == "SIGNAL"
    layers = {layer for layer, *_ in macro.obstructions}
    assert {"met1", "met2"} <= layers


def test_missing_port_fails(tmp_path):
    lef = tmp_path / "nutrex.lef"
    result = run(draw(tmp_path, PORTS[:-1]), lef)
    assert result.returncode != 0
    assert "nutrex has ports" in result.stderr
    assert not lef.exists()


def test_extra_port_fails(tmp_path):
    lef = tmp_path / "nutrex.lef"
    result = run(draw(tmp_path, PORTS + ["en"]), lef)
    assert result.returncode != 0
    assert not lef.exists()


def test_missing_gds_or_cell_fails(tmp_path):
    lef = tmp_path / "nutrex.lef"
    result = run(tmp_path / "nutrex.gds", lef)
    assert result.returncode != 0 and "missing" in result.stderr
    result = run(draw(tmp_path, PORTS, name="other"), lef)
    assert result.returncode != 0 and "no cell nutrex" in result.stderr
    assert not lef.exists()

"""Tests of nutrex.extracted."""
import pytest

from nutrex.extracted import capacitors, coupling, farads, grounded, ohms, read
from nutrex.measure import MeasureError

NETLIST = """* cell, extracted by Magic
.subckt other vg vss
Cw0 vg vss 1e-12
.ends other
.subckt cell vg vdd vss
X0 vg vdd sky130_fd_pr__cap_mim_m3_1 l=5 w=5
Cw0 vg vss 2.5e-15
Cw1 vdd vg 7.5e-14
Cw2 vss vg 1.5f
Cw3 a b 3e-15
Rtie0 vss 0 1m
.ends cell
"""


def test_known_couplings():
    caps = capacitors(NETLIST, "cell")
    assert len(caps) == 4
    vg = coupling(caps, "vg")
    assert vg == {"vss": pytest.approx(4e-15), "vdd": pytest.approx(75e-15)}
    assert coupling(caps, "VG") == vg
    assert coupling(caps, "a") == {"b": pytest.approx(3e-15)}
    assert coupling(caps, "none") == {}


def test_both_orders_and_factor_two():
    swapped = NETLIST.replace("Cw0 vg vss 2.5e-15", "Cw0 vss vg 2.5e-15")
    assert coupling(capacitors(swapped, "cell"), "vg")["vss"] == pytest.approx(4e-15)
    doubled = NETLIST.replace("2.5e-15", "5e-15")
    assert coupling(capacitors(doubled, "cell"), "vg")["vss"] == pytest.approx(6.5e-15)


def test_other_cell_not_read():
    assert coupling(capacitors(NETLIST, "other"), "vg") == {"vss": pytest.approx(1e-12)}


def test_numbers():
    assert farads("1.5f") == pytest.approx(1.5e-15)
    assert farads("2p") == pytest.approx(2e-12)
    assert farads("3e-15") == pytest.approx(3e-15)
    for word in ("x", "1e-15e", "-1f", "nan", "inf", ""):
        with pytest.raises(MeasureError):
            farads(word)


@pytest.mark.parametrize("garble", [
    lambda t: t.replace(".ends cell", ""),
    lambda t: t.replace(".subckt cell", ".subckt nokit_cell"),
    lambda t: t + ".subckt cell vg\n.ends cell\n",
    lambda t: t.replace("Cw3 a b 3e-15", "Cw3 a b"),
    lambda t: t.replace("Cw3 a b 3e-15", "Cw3 a b three"),
    lambda t: t.replace("Cw3 a b 3e-15", "Cw3 a b\n+ 3e-15"),
    lambda t: t.replace(".ends other", ""),
])
def test_garbled_fails(garble):
    with pytest.raises(MeasureError):
        capacitors(garble(NETLIST), "cell")


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        read(tmp_path / "nokit.spice", "cell")


def test_ohms():
    assert ohms("1m") == pytest.approx(1e-3)
    assert ohms("1e15") == pytest.approx(1e15)
    assert ohms("2k") == pytest.approx(2e3)
    for word in ("x", "-1", "0", "1mm", ""):
        with pytest.raises(MeasureError):
            ohms(word)


def test_grounded_ties():
    text = NETLIST.replace("Rtie0 vss 0 1m", "Rtie0 vss sub 1m\nRleak a 0 1e15")
    assert grounded(text, "cell") == {"vss", "0", "sub"}
    assert grounded(text, "cell", ("0",)) == {"0"}
    with pytest.raises(MeasureError):
        grounded(text.replace("Rleak a 0 1e15", "Rleak a 0"), "cell")

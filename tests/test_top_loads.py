"""Tests of design/top_loads.py and of the loop bench's loads against the drawn top."""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "design"))
import top_loads  # noqa: E402
from top_loads import MeasureError, committed, compare, generate, loads, render, splice  # noqa: E402

CASES = ROOT / "tests" / "cases" / "top_loads"
LEAVES = ("leaf_amp", "leaf_bias", "leaf_cap")
FF = 1e-15


def case():
    leaves = {cell: (CASES / f"{cell}.spice").read_text() for cell in LEAVES}
    return (CASES / "top.spice").read_text(), (CASES / "wiring.spice").read_text(), leaves


def swap(text, old, new):
    assert text.count(old) == 1, old
    return text.replace(old, new)


def test_known_loads():
    got = loads(*case())
    want = {("vg", "inner"): -0.4, ("vg", "trim3"): 1.25, ("vg", "vcas"): 1.0,
            ("vg", "vdd"): -0.5, ("vg", "vss"): 2.0, ("a", "b"): 0.3, ("a", "outa"): 0.2,
            ("b", "vss"): 0.0}
    assert list(got) == list(want)
    for pair, femto in want.items():
        assert got[pair] == pytest.approx(femto * FF, abs=1e-21), pair


def test_known_lines():
    lines = generate(CASES / "top.spice", CASES, CASES / "wiring.spice")
    cards = [line for line in lines if not line.startswith("*")]
    assert cards == ["Ctop_vg_trim3 vg t3 1.250f", "Ctop_vg_vcas vg vcas 1.000f",
                     "Ctop_vg_vdd vg vdd -0.500f", "Ctop_vg_vss vg 0 2.000f",
                     "Ctop_a_b a b 0.300f", "Ctop_a_outa a outa 0.200f",
                     "Ctop_vg_inner vg 0 -0.400f"]
    assert lines[0] == top_loads.BEGIN and lines[-1] == top_loads.END
    assert lines.index(top_loads.LUMPED) == len(lines) - 3


def test_factor_two():
    top, wiring, leaves = case()
    doubled = loads(swap(top, "Cw0 vg untied_substrate 7e-15", "Cw0 vg untied_substrate 14e-15"),
                    wiring, leaves)
    assert doubled[("vg", "vss")] == pytest.approx(9 * FF)
    leaves["leaf_cap"] = swap(leaves["leaf_cap"], "Cw0 untied_substrate top 4e-15",
                              "Cw0 untied_substrate top 8e-15")
    assert loads(top, wiring, leaves)[("vg", "vss")] == pytest.approx(-2 * FF)
    base = "\n".join(render(loads(*case())))
    assert compare(base, render(doubled)) == ["ctop_vg_vss is 2.000 fF, the top's 9.000 fF"]


def test_swapped_nodes():
    top, wiring, leaves = case()
    same = loads(swap(top, "Cw1 vdd vg", "Cw1 vg vdd"), wiring, leaves)
    assert same == pytest.approx(loads(top, wiring, leaves))
    crossed = loads(top, swap(wiring, "Xamp b a vg", "Xamp a b vg"), leaves)
    assert crossed[("b", "vss")] == pytest.approx(0.4 * FF)
    assert crossed[("a", "vss")] == pytest.approx(-0.4 * FF)
    deck = "\n".join(render(loads(top, wiring, leaves)))
    assert compare(deck, render(crossed)) == [
        "ctop_a_vss is 0.000 fF, the top's -0.400 fF",
        "ctop_b_vss is 0.000 fF, the top's 0.400 fF"]
    turned = swap(deck, "Ctop_a_outa a outa", "Ctop_a_outa outa a")
    assert compare(turned, render(loads(top, wiring, leaves))) == [
        "ctop_a_outa is on ('outa', 'a'), the top's on ('a', 'outa')"]


def test_dropped_and_extra_nets_fail():
    top, wiring, leaves = case()
    dropped = swap(swap(swap(top, "Cw8 vcas vdd 1.5e-14\n", ""), "Cw9 vcas vg 1.8e-15\n", ""),
                   "X2 vdd vg vcas vdd", "X2 vdd vg vdd vdd")
    with pytest.raises(MeasureError, match="vcas is not in the top's extraction"):
        loads(dropped, wiring, leaves)
    extra = swap(top, "Cw9 vcas vg", "Cw10 vg strap 1e-15\nCw9 vcas vg")
    with pytest.raises(MeasureError, match="strap is a top-level net that the copy lacks"):
        loads(extra, wiring, leaves)
    strap = swap(top, "Cw9 vcas vg", "Cw11 vg net_3_1 1e-15\nCw9 vcas vg")
    with pytest.raises(MeasureError, match="the top has 2 nets without a label, its leaves 1"):
        loads(strap, wiring, leaves)
    ports = swap(top, ".subckt nutrex vdd vss outa", ".subckt nutrex vss vdd outa")
    with pytest.raises(MeasureError, match="ports"):
        loads(ports, wiring, leaves)


@pytest.mark.parametrize("garble", [
    lambda t, w, l: (t.replace(".ends nutrex", ""), w, l),
    lambda t, w, l: (t.replace("Cw2 b a 8e-16", "Cw2 b a"), w, l),
    lambda t, w, l: (t.replace("Cw2 b a 8e-16", "Cw2 b a eight"), w, l),
    lambda t, w, l: (t.replace("Cw2 b a 8e-16", "Cw2 b a\n+ 8e-16"), w, l),
    lambda t, w, l: (t + t, w, l),
    lambda t, w, l: (t, w.replace(".ends nutrex", "Cw_vg vg vss 30f\n.ends nutrex"), l),
    lambda t, w, l: (t, w.replace("Xcap vg vdd", "Xcap vg"), l),
    lambda t, w, l: (t, w, {k: v for k, v in l.items() if k != "leaf_bias"}),
    lambda t, w, l: (t, w, {**l, "leaf_amp": l["leaf_amp"].replace(".subckt leaf_amp",
                                                                    ".subckt nokit_amp")}),
    lambda t, w, l: (t, w, {**l, "leaf_cap": l["leaf_cap"].replace("Rsubstrate untied_substrate 0 1m",
                                                                   "Rsubstrate untied_substrate 0")}),
])
def test_garbled_netlist_fails(garble):
    with pytest.raises(MeasureError):
        loads(*garble(*case()))


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no file"):
        generate(tmp_path / "nutrex.spice", CASES, CASES / "wiring.spice")
    with pytest.raises(MeasureError, match="no file"):
        generate(CASES / "top.spice", tmp_path, CASES / "wiring.spice")


DECK = "title\nR1 a 0 1k\n{}\n* after\n.end\n".format(top_loads.BEGIN + "\n" + top_loads.END)


def test_splice_and_read_back():
    lines = render(loads(*case()))
    deck = splice(DECK, lines)
    assert deck.startswith("title\nR1 a 0 1k\n" + top_loads.BEGIN)
    assert deck.endswith(top_loads.END + "\n* after\n.end\n")
    assert committed(deck)["ctop_vg_vss"] == (("vg", "0"), pytest.approx(2 * FF))
    assert len(committed(deck)) == 7
    assert compare(deck, lines) == []
    assert splice(deck, lines) == deck


def test_tolerance():
    lines = render(loads(*case()))
    deck = splice(DECK, lines)
    near = swap(deck, "Ctop_a_outa a outa 0.200f", "Ctop_a_outa a outa 0.205f")
    assert compare(near, lines) == []
    far = swap(deck, "Ctop_a_outa a outa 0.200f", "Ctop_a_outa a outa 0.220f")
    assert compare(far, lines) == ["ctop_a_outa is 0.220 fF, the top's 0.200 fF"]
    dropped = swap(deck, "Ctop_a_outa a outa 0.200f\n", "")
    assert compare(dropped, lines) == ["ctop_a_outa is 0.000 fF, the top's 0.200 fF"]


@pytest.mark.parametrize("garble", [
    lambda d: d.replace(top_loads.BEGIN + "\n", ""),
    lambda d: d.replace(top_loads.END + "\n", ""),
    lambda d: d + top_loads.BEGIN + "\n" + top_loads.END + "\n",
    lambda d: d.replace("Ctop_a_b a b 0.300f", "Ctop_a_b a b"),
    lambda d: d.replace("Ctop_a_b a b 0.300f", "Ctop_a_b a b 0.3ff0"),
    lambda d: d.replace("Ctop_a_b a b 0.300f", "Rtop_a_b a b 1k"),
    lambda d: d.replace("Ctop_a_b a b", "Ctop_a_outa a b"),
])
def test_garbled_deck_fails(garble):
    deck = splice(DECK, render(loads(*case())))
    with pytest.raises(MeasureError):
        committed(garble(deck))


def extract(config, *cells):
    run = subprocess.run(["signoff", "extract", config, *cells], cwd=ROOT,
                         capture_output=True, text=True, timeout=600)
    assert run.returncode == 0, f"signoff extract {config} failed:\n{run.stdout}{run.stderr}"


def test_loop_loads_equal_the_drawn_top():
    # The top's GDS comes from `make`; without it the extraction fails, and so does this test.
    wiring = ROOT / "ip" / "nutrex.spice"
    cells = sorted({cell for cell, _ in top_loads.wiring(wiring.read_text())[1].values()})
    assert (ROOT / "signoff" / "nutrex_macro.toml").is_file(), "no signoff/nutrex_macro.toml"
    extract("signoff/nutrex_macro.toml", "nutrex")
    extract("signoff/nutrex.toml", *cells)
    built = ROOT / "build" / "extracted"
    ports, instances = top_loads.wiring(wiring.read_text())
    leaves = {cell: (built / f"{cell}.spice").read_text() for cell in cells}
    expected = top_loads.unlabelled(leaves, instances)
    _, problems = top_loads.top_names((built / "nutrex.spice").read_text(), ports, instances,
                                      expected)
    assert problems == []
    assert top_loads.inner_nets(ports, instances) == {"vg", "a", "b", "vcas", "vbn", "sa", "sb"}
    lines = generate(built / "nutrex.spice", built, wiring)
    assert compare((ROOT / "benches" / "loop.sp").read_text(), lines) == []

"""Tests of the benches' copies of the top wiring."""
import re
from pathlib import Path

import sys

import pytest

ROOT = Path(__file__).resolve().parents[1]
TOP = ROOT / "ip" / "nutrex.spice"
sys.path.insert(0, str(ROOT / "design"))
import top_loads  # noqa: E402

# top ports as the benches name them, the others keep their names
PORTS = {"vss": "0", **{f"trim{k}": f"t{k}" for k in range(6)}}
SURROUNDINGS = ({"vsup", "rsup", "voa", "roa", "vob", "rob"}
                | {f"{kind}{k}" for kind in ("vt", "rt") for k in range(6)})
NODES = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "d": 2, "b": 2, "f": 2, "h": 2,
         "e": 4, "g": 4, "m": 4}

# each bench's probe: rewired pins, its own elements (nodes, dc value), the top's loads or none
BENCHES = {
    "loop": ({("xota", "out"): "x"},
             {"vpr": (("vg", "x"), 0.0), "ipr": (("0", "vg"), 0.0),
              "icb": (("0", "b"), 0.0)},
             True),
    "op": ({("xmirror", "a"): "a_mirror"},
           {"vprobe_a": (("a_mirror", "a"), 0.0)},
           False),
}


class WiringError(ValueError):
    pass


def cards(lines):
    """Lines without comments, continuations joined, in lower case."""
    out = []
    for raw in lines:
        line = re.split(r"\s[$;]", raw, maxsplit=1)[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not out:
                raise WiringError(f"continuation with nothing before it: {raw!r}")
            out[-1] += " " + line[1:]
            continue
        out.append(line)
    return out


def top_body(text, cell="nutrex"):
    """Cards of one subcircuit's body."""
    body, inside, found = [], False, 0
    for line in cards(text.splitlines()):
        words = line.split()
        if words[0] == ".subckt":
            if inside:
                raise WiringError(f"nested .subckt in {cell}")
            inside = words[1:2] == [cell]
            found += inside
        elif words[0] == ".ends":
            inside = False
        elif inside:
            body.append(line)
    if found != 1:
        raise WiringError(f"{found} definitions of {cell}")
    if inside:
        raise WiringError(f"{cell} has no .ends")
    return body


def deck_top_level(text):
    """Element cards at a deck's top level: no title, dot cards, subcircuits or control."""
    out, depth, control = [], 0, False
    for line in cards(text.splitlines()[1:]):
        word = line.split()[0]
        if word == ".control":
            control = True
        elif word == ".endc":
            control = False
        elif word == ".subckt":
            depth += 1
        elif word == ".ends":
            depth -= 1
        elif word == ".end" and not (control or depth):
            break
        elif not (control or depth or word.startswith(".")):
            out.append(line)
    if control or depth:
        raise WiringError("unterminated .control or .subckt")
    return out


def ports(cell):
    path = ROOT / "ip" / f"{cell}.spice"
    if not path.is_file():
        raise WiringError(f"no cell {cell} in ip/")
    for line in cards(path.read_text().splitlines()):
        words = line.split()
        if words[:2] == [".subckt", cell]:
            names = words[2:words.index("params:")] if "params:" in words else words[2:]
            return [w for w in names if "=" not in w]
    raise WiringError(f"ip/{cell}.spice does not define {cell}")


def elements(lines):
    """{name: (cell or value, nodes, rest)} with each instance checked against its cell."""
    out = {}
    for line in lines:
        words = line.split()
        name, kind = words[0], words[0][0]
        if kind == "x":
            head = [w for w in words if "=" not in w]
            if len(head) < 3:
                raise WiringError(f"instance without nodes or cell: {line!r}")
            cell, nodes = head[-1], tuple(head[1:-1])
            if len(nodes) != len(ports(cell)):
                raise WiringError(f"{name}: {len(nodes)} nodes, {cell} has {len(ports(cell))}")
            entry = (cell, nodes, tuple(w for w in words if "=" in w))
        elif kind in NODES:
            n = NODES[kind]
            if len(words) < n + 1 + (kind in "rcl"):
                raise WiringError(f"short element card: {line!r}")
            entry = (kind, tuple(words[1:n + 1]), tuple(words[n + 1:]))
        else:
            raise WiringError(f"unknown element: {line!r}")
        if name in out:
            raise WiringError(f"{name} appears twice")
        out[name] = entry
    return out


SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15}


def number(word):
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", word)
    if not m:
        raise WiringError(f"not a number: {word!r}")
    return float(m.group(1)) * SCALE.get(m.group(2), 1.0)


def dc_value(rest):
    words = list(rest)
    if words[:1] == ["dc"]:
        words = words[1:]
    if not words or words[0] == "ac":
        return 0.0
    return number(words[0])


def expected_copy(top_text, rewire):
    out = {}
    for name, (cell, nodes, rest) in elements(top_body(top_text)).items():
        nodes = [PORTS.get(n, n) for n in nodes]
        for (inst, pin), net in rewire.items():
            if inst == name:
                if pin not in ports(cell):
                    raise WiringError(f"the probe rewires pin {pin}, which {cell} lacks")
                nodes[ports(cell).index(pin)] = net
        out[name] = (cell, tuple(nodes), rest)
    missing = {inst for inst, _ in rewire} - set(out)
    if missing:
        raise WiringError(f"the probe rewires {sorted(missing)}, which the top cell lacks")
    return out


def generated(deck_text, takes_loads):
    """{name: ((node, node), farads)} of the deck's generated top loads."""
    marked = any(line.strip() in (top_loads.BEGIN, top_loads.END)
                 for line in deck_text.splitlines())
    if not takes_loads:
        if marked:
            raise WiringError("generated top loads in a bench that takes none")
        return {}
    try:
        return top_loads.committed(deck_text)
    except top_loads.MeasureError as err:
        raise WiringError(str(err)) from err


def differences(deck_text, top_text, rewire, probes, takes_loads=False):
    """What sets the deck's copy apart from the top wiring, its documented probe and loads."""
    deck = elements(deck_top_level(deck_text))
    expect = expected_copy(top_text, rewire)
    loads = generated(deck_text, takes_loads)
    found = []
    nets = {n for _, nodes, _ in expect.values() for n in nodes} - set(rewire.values())
    for name, (nodes, _) in loads.items():
        if nodes[0] not in top_loads.LOADED or nodes[1] not in nets or nodes[0] == nodes[1]:
            found.append(f"load {name} is on {nodes}, not from vg, a or b to a net of the copy")
    for name, (nodes, dc) in probes.items():
        if name not in deck:
            found.append(f"probe {name} missing")
        elif deck[name][1] != nodes or dc_value(deck[name][2]) != dc:
            found.append(f"probe {name} is {deck[name]}, not {nodes} at dc {dc}")
    copy = {k: v for k, v in deck.items()
            if k not in SURROUNDINGS and k not in probes and k not in loads}
    for name in sorted(set(expect) | set(copy)):
        if name not in copy:
            found.append(f"{name} missing from the copy")
        elif name not in expect:
            found.append(f"{name} is not in the top cell")
        elif copy[name] != expect[name]:
            found.append(f"{name} is {copy[name]}, the top cell's is {expect[name]}")
    outside = {"0", "vdd", "outa", "outb", *PORTS.values()}
    inside = {n for _, nodes, _ in expect.values() for n in nodes} - outside
    for name in SURROUNDINGS & set(deck):
        if set(deck[name][1]) & inside:
            found.append(f"{name} touches the macro's inner nets {deck[name][1]}")
    return found


def texts(bench):
    return (ROOT / "benches" / f"{bench}.sp").read_text(), TOP.read_text()


def swap_line(text, first_word, change):
    """text with the one card that starts with first_word replaced by change(words)."""
    lines = text.splitlines()
    hits = [k for k, line in enumerate(lines) if line.split()[:1]
            and line.split()[0].lower() == first_word]
    assert len(hits) == 1, f"{first_word}: {len(hits)} cards"
    new = change(lines[hits[0]].split())
    assert new != lines[hits[0]]
    if new is None:
        del lines[hits[0]]
    else:
        lines[hits[0]] = new
    return "\n".join(lines) + "\n"


def swap_pins(cell, a, b):
    def change(words):
        head = words[1:1 + len(ports(cell))]
        i, j = ports(cell).index(a), ports(cell).index(b)
        head[i], head[j] = head[j], head[i]
        return " ".join([words[0]] + head + words[1 + len(head):])
    return change


@pytest.mark.parametrize("bench", BENCHES)
def test_copy_matches_top(bench):
    deck, top = texts(bench)
    assert differences(deck, top, *BENCHES[bench]) == []


def test_known_synthetic_copy():
    top = (".subckt nutrex vdd vss outa outb trim0 trim1 trim2 trim3 trim4 trim5\n"
           "Xrref b vss vss nutrex_rref\nCw_b b vss 20f\n.ends nutrex\n")
    deck = ("title\nXrref b 0 0 nutrex_rref\nCw_b b 0 20f\nRsup vsup vdd 1\n"
            "Vprobe b c 0\n.end\n")
    probe = {"vprobe": (("b", "c"), 0.0)}
    assert differences(deck, top, {}, probe) == []
    assert differences(deck.replace("20f", "40f"), top, {}, probe)      # factor of 2
    assert differences(deck.replace("b c 0", "c b 0"), top, {}, probe)  # swapped sign
    assert differences(deck.replace("b c 0", "b c 1m"), top, {}, probe)
    assert number("150f") == pytest.approx(150e-15) and number("1meg") == 1e6


@pytest.mark.parametrize("bench", BENCHES)
def test_dropped_instance_fails(bench):
    deck, top = texts(bench)
    found = differences(swap_line(deck, "xbias", lambda w: None), top, *BENCHES[bench])
    assert found == ["xbias missing from the copy"]
    found = differences(deck, swap_line(top, "xbias", lambda w: None), *BENCHES[bench])
    assert found == ["xbias is not in the top cell"]


@pytest.mark.parametrize("bench", BENCHES)
def test_added_instance_fails(bench):
    deck, top = texts(bench)
    extra = lambda w: " ".join(w) + "\nXextra " + " ".join(w[1:])
    assert differences(swap_line(deck, "xstart", extra), top, *BENCHES[bench]) == [
        "xextra is not in the top cell"]
    assert differences(deck, swap_line(top, "xstart", extra), *BENCHES[bench]) == [
        "xextra missing from the copy"]
    load = lambda w: " ".join(w) + "\nCw_extra vg 0 10f"
    assert differences(swap_line(deck, "xcvg", load), top, *BENCHES[bench]) == [
        "cw_extra is not in the top cell"]


@pytest.mark.parametrize("bench", BENCHES)
def test_rewired_instance_fails(bench):
    deck, top = texts(bench)
    swap = swap_pins("nutrex_mirror", "a", "b")
    found = differences(swap_line(deck, "xmirror", swap), top, *BENCHES[bench])
    assert len(found) == 1 and found[0].startswith("xmirror is")
    found = differences(deck, swap_line(top, "xmirror", swap), *BENCHES[bench])
    assert len(found) == 1 and found[0].startswith("xmirror is")
    swap = swap_pins("nutrex_ota", "inp", "inn")
    found = differences(swap_line(deck, "xota", swap), top, *BENCHES[bench])
    assert len(found) == 1 and found[0].startswith("xota is")


def with_load(deck, card):
    """deck with card added as the last of its generated top loads."""
    assert deck.count(top_loads.END) == 1
    return deck.replace(top_loads.END, card + "\n" + top_loads.END)


def test_generated_loads_allowed():
    deck, top = texts("loop")
    for card in ("Cextra_one vg vdd 1.5f", "Cextra_two a b -0.2f", "Cextra_three b 0 3f",
                 "Cextra_four vg t5 0.1f"):
        assert differences(with_load(deck, card), top, *BENCHES["loop"]) == []


def test_wrong_generated_loads_fail():
    deck, top = texts("loop")
    for card, nodes in (("Cextra_vcas vcas vdd 1f", ("vcas", "vdd")),
                        ("Cextra_x vg x 1f", ("vg", "x")),
                        ("Cextra_qa vg qa 1f", ("vg", "qa")),
                        ("Cextra_vg vg vg 1f", ("vg", "vg"))):
        found = differences(with_load(deck, card), top, *BENCHES["loop"])
        assert found == [f"load {card.split()[0].lower()} is on {nodes}, not from vg, a or b "
                         "to a net of the copy"]
    outside = swap_line(deck, "xcvg", lambda w: " ".join(w) + "\nCextra vg vdd 1f")
    assert differences(outside, top, *BENCHES["loop"]) == ["cextra is not in the top cell"]


@pytest.mark.parametrize("garble", [
    lambda d: d.replace(top_loads.BEGIN + "\n", ""),
    lambda d: d.replace(top_loads.END + "\n", ""),
    lambda d: with_load(d, "Rextra vg vdd 1k"),
    lambda d: with_load(d, "Cextra vg vdd"),
    lambda d: with_load(d, "Cextra vg vdd 1f\nCextra vg vdd 2f"),
])
def test_garbled_generated_loads_fail(garble):
    deck, top = texts("loop")
    with pytest.raises(WiringError):
        differences(garble(deck), top, *BENCHES["loop"])


def test_loads_in_op_fail():
    deck, top = texts("op")
    marked = swap_line(deck, "xcvg", lambda w: " ".join(w) + "\n"
                       + "\n".join([top_loads.BEGIN, "Cextra vg vdd 1f", top_loads.END]))
    with pytest.raises(WiringError):
        differences(marked, top, *BENCHES["op"])


@pytest.mark.parametrize("bench", BENCHES)
def test_probe_faults_fail(bench):
    deck, top = texts(bench)
    rewire, probes, takes_loads = BENCHES[bench]
    name = sorted(probes)[-1]
    reverse = lambda w: " ".join([w[0], w[2], w[1]] + w[3:])
    found = differences(swap_line(deck, name, reverse), top, rewire, probes, takes_loads)
    assert len(found) == 1 and found[0].startswith(f"probe {name} is")
    found = differences(swap_line(deck, name, lambda w: None), top, rewire, probes, takes_loads)
    assert found == [f"probe {name} missing"]
    offset = lambda w: " ".join(w[:3] + ["dc", "1m"])
    found = differences(swap_line(deck, name, offset), top, rewire, probes, takes_loads)
    assert len(found) == 1 and found[0].startswith(f"probe {name} is")


def test_loop_probe_bypassed_fails():
    deck, top = texts("loop")
    back = lambda w: " ".join(["vg" if n == "x" else n for n in w])
    found = differences(swap_line(deck, "xota", back), top, *BENCHES["loop"])
    assert len(found) == 1 and found[0].startswith("xota is")


def test_surroundings_on_inner_net_fail():
    deck, top = texts("op")
    found = differences(swap_line(deck, "roa", lambda w: "Roa vg qa 100"), top, *BENCHES["op"])
    assert found == ["roa touches the macro's inner nets ('vg', 'qa')"]


@pytest.mark.parametrize("garble", [
    lambda d, t: (d, t.replace(".ends nutrex", "")),
    lambda d, t: (d, t.replace(".subckt nutrex ", ".subckt nutrex_top ")),
    lambda d, t: (d.replace(".control", "Xloose a b nokit_cell\n.control", 1), t),
    lambda d, t: (d.replace(".control", "Xshort a nutrex_rref\n.control", 1), t),
    lambda d, t: (d.replace(".control", "Wodd a b c\n.control", 1), t),
    lambda d, t: (d.replace(".control", "Cshort a\n.control", 1), t),
    lambda d, t: (d, "+ a b\n" + t),
    lambda d, t: (d.replace("Vpr vg x dc 0", "Vpr vg x dc zero"), t),
    lambda d, t: (d.replace(".endc", ""), t),
])
def test_garbled_input_fails(garble):
    deck, top = garble(*texts("loop"))
    assert (deck, top) != texts("loop")
    with pytest.raises(WiringError):
        differences(deck, top, *BENCHES["loop"])

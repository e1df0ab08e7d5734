"""Source junctions of the drawn ZTC device and replica, summed per body net."""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
SCHEMATIC = ROOT / "ip" / "nutrex_ztc.spice"
EXTRACTED = ROOT / "build" / "extracted" / "nutrex_ztc.spice"
MODEL = "sky130_fd_pr__nfet_01v8"
BODIES = ("a", "b")

# kit nfet_01v8 junction, A/m2 and A/m
SATURATION_AREA = 2.75e-3
SATURATION_SIDEWALL = 6e-10


class JunctionError(Exception):
    pass


def devices(text):
    """The nfet_01v8 instances of a netlist as (name, drain, source, body, parameters)."""
    lines = []
    for line in text.splitlines():
        line = line.split("$")[0].strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    found = []
    for line in lines:
        words = line.split()
        if len(words) < 6 or words[5].lower() != MODEL or words[0][0] not in "xXmM":
            continue
        parameters = {}
        for word in words[6:]:
            key, equals, value = word.partition("=")
            if not equals:
                raise JunctionError(f"unparsed word {word!r} in {words[0]}")
            try:
                parameters[key.lower()] = float(value)
            except ValueError:
                raise JunctionError(f"unparsed {word!r} in {words[0]}") from None
        found.append((words[0], words[1], words[3], words[4], parameters))
    return found


def junctions(text):
    """Per body net: device count, source junction area (um2), perimeter and gate edge (um)."""
    sums = {}
    for name, drain, source, body, parameters in devices(text):
        if (drain == body) == (source == body):
            raise JunctionError(f"{name}: not one terminal on its body {body}")
        area, perimeter = ("as", "ps") if drain == body else ("ad", "pd")
        for key in (area, perimeter, "w"):
            if key not in parameters:
                raise JunctionError(f"{name}: no {key}")
        total = sums.setdefault(body, {"devices": 0, "area": 0.0, "perimeter": 0.0, "edge": 0.0})
        total["devices"] += 1
        total["area"] += parameters[area]
        total["perimeter"] += parameters[perimeter]
        total["edge"] += parameters["w"]
    return sums


def saturation_current(junction):
    """Junction saturation current in A. The model's permod = 1 takes the gate edge out of the
    perimeter."""
    return (SATURATION_AREA * junction["area"] * 1e-12
            + SATURATION_SIDEWALL * (junction["perimeter"] - junction["edge"]) * 1e-6)


def compare(extracted, schematic, tolerance=0.02):
    """Mismatches of the extracted sums against the schematic's, as text; empty if none."""
    misses = []
    for body in BODIES:
        if body not in schematic:
            misses.append(f"schematic has no device on body {body}")
            continue
        if body not in extracted:
            misses.append(f"extraction has no device on body {body}")
            continue
        if extracted[body]["devices"] != schematic[body]["devices"]:
            misses.append(f"body {body}: {extracted[body]['devices']} devices, "
                          f"schematic {schematic[body]['devices']}")
        for key in ("area", "perimeter", "edge"):
            ratio = extracted[body][key] / schematic[body][key]
            if abs(ratio - 1) > tolerance:
                misses.append(f"body {body} {key}: {extracted[body][key]:.4f}, "
                              f"schematic {schematic[body][key]:.4f}")
    for body in extracted:
        if body not in BODIES:
            misses.append(f"device on body {body}")
    return misses


def ratio_k(sums):
    return saturation_current(sums["b"]) / saturation_current(sums["a"])


# parser and comparison on small netlists

def schematic_sums():
    return junctions(SCHEMATIC.read_text())


def test_schematic_known_answer():
    sums = schematic_sums()
    assert sums["a"]["devices"] == 3 and sums["b"]["devices"] == 1
    assert sums["a"]["area"] == pytest.approx(3 * 0.48 * 0.29)
    assert sums["a"]["perimeter"] == pytest.approx(3 * 2 * (0.48 + 0.29))
    assert sums["b"]["area"] == pytest.approx(0.42 * 0.29)
    assert sums["b"]["perimeter"] == pytest.approx(2 * (0.42 + 0.29))
    # replica 9.3495e-16 A over ztc 3 x 1.0188e-15 A
    assert ratio_k(sums) == pytest.approx(0.30590, abs=1e-5)


def test_booked_and_swapped_sum_alike():
    sums = junctions((CASES / "ztc_junction_booked.spice").read_text())
    assert compare(sums, schematic_sums()) == []
    assert ratio_k(sums) == pytest.approx(ratio_k(schematic_sums()), rel=1e-9)


def test_wrong_body_fails():
    sums = junctions((CASES / "ztc_junction_wrong_body.spice").read_text())
    misses = compare(sums, schematic_sums())
    assert "body a: 4 devices, schematic 3" in misses
    assert "extraction has no device on body b" in misses


def test_body_on_neither_terminal_fails():
    text = (CASES / "ztc_junction_wrong_body.spice").read_text().replace("X3 a sr", "X3 b sr")
    with pytest.raises(JunctionError, match="X3"):
        junctions(text)


def test_missing_area_fails():
    with pytest.raises(JunctionError, match="no as"):
        junctions((CASES / "ztc_junction_missing_as.spice").read_text())


def test_doubled_area_fails():
    text = (CASES / "ztc_junction_booked.spice").read_text().replace("as=0.1218", "as=0.2436")
    misses = compare(junctions(text), schematic_sums())
    assert misses == ["body b area: 0.2436, schematic 0.1218"]


def test_garbled_parameter_fails():
    text = (CASES / "ztc_junction_booked.spice").read_text().replace("ps=1.42", "ps=1.42u")
    with pytest.raises(JunctionError, match="unparsed"):
        junctions(text)


def test_no_devices_fails():
    misses = compare(junctions("* empty\n"), schematic_sums())
    assert "extraction has no device on body a" in misses


# the drawn cell

def extract():
    subprocess.run([sys.executable, "layout/ztc.py", "--out", "build/gds"],
                   cwd=ROOT, check=True)
    subprocess.run(["signoff", "extract", "signoff/nutrex_ztc.toml", "nutrex_ztc"],
                   cwd=ROOT, check=True)
    return EXTRACTED.read_text()


def test_drawn_junctions():
    sums = junctions(extract())
    schematic = schematic_sums()
    for body in BODIES:
        if body in sums:
            print(f"body {body}: {sums[body]['devices']} devices, as {sums[body]['area']:.4f} um2,"
                  f" ps {sums[body]['perimeter']:.4f} um")
    assert compare(sums, schematic) == []
    print(f"extracted k = {ratio_k(sums):.4f} (schematic {ratio_k(schematic):.4f})")


if __name__ == "__main__":
    sys.exit(pytest.main(["-q", "-s", __file__]))

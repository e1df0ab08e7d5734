"""nutrex: the top cell, the eight leaf cells placed by their bounding boxes and joined by straps."""
from __future__ import annotations

import argparse
import math
import sys
from pathlib import Path

import gdstk

import devices
import output

LEAVES = ("ztc", "rref", "ota", "mirror", "trim", "bias", "startup", "cvg")

# leaf origins in the macro, quarter turns and flips
# The rref lies on its side above the ztc, and the cvg is flipped so that its vg pin faces the
# bus along the bottom edge.
PLACES = {
    "trim": ((12.8, 10.885), 0, False),
    "startup": ((46.68, 11.125), 0, False),
    "bias": ((60.78, 11.125), 0, False),
    "mirror": ((39.215, 60.0), 0, False),
    "ota": ((81.8, 65.2), 0, False),
    "ztc": ((40.4, 131.4), 0, False),
    "rref": ((73.645, 141.1), 1, False),
    "cvg": ((165.0, 163.4), 0, True),
}

# Supply currents are tens of uA, so strap widths follow the rules and the capacitance, not the
# current.
STRAP = 0.5
RISER = 1.0
# a vdd sheet on met3 runs 1 um beyond each side of the vg straps on met4 over substrate
SHIELD = 1.0
BUS = (5.5, 7.5)
TRUNK = (0.5, 9.0)
GROUND = (1.0, 3.0)


class Leaf:
    """A leaf cell placed in the macro; maps its own coordinates to the macro's."""

    def __init__(self, cell, origin, turns, flip):
        self.cell, self.origin, self.turns, self.flip = cell, origin, turns, flip

    def reference(self):
        return gdstk.Reference(self.cell, self.origin, rotation=self.turns * math.pi / 2,
                               x_reflection=self.flip)

    def at(self, x, y):
        if self.flip:
            y = -y
        for _ in range(self.turns):
            x, y = -y, x
        return self.origin[0] + x, self.origin[1] + y

    def box(self, x0, y0, x1, y1):
        (ax, ay), (bx, by) = self.at(x0, y0), self.at(x1, y1)
        return min(ax, bx), min(ay, by), max(ax, bx), max(ay, by)


def shielded(cell, x0, y0, x1, y1):
    """A strap on met4 over a wider vdd sheet on met3."""
    devices.box(cell, "met4", x0, y0, x1, y1)
    if x1 - x0 < y1 - y0:
        devices.box(cell, "met3", x0 - SHIELD, y0, x1 + SHIELD, y1)
    else:
        devices.box(cell, "met3", x0, y0 - SHIELD, x1, y1 + SHIELD)


def draw(gds: Path):
    top = gdstk.Cell("nutrex")
    leaf = {}
    for name in LEAVES:
        path = gds / f"nutrex_{name}.gds"
        if not path.is_file():
            sys.exit(f"top.py: missing {path} (run make gds)")
        cells = {c.name: c for c in gdstk.read_gds(str(path)).top_level()}
        if list(cells) != [f"nutrex_{name}"]:
            sys.exit(f"top.py: {path} has top cells {list(cells)}")
        origin, turns, flip = PLACES[name]
        leaf[name] = Leaf(cells[f"nutrex_{name}"], origin, turns, flip)
        top.add(leaf[name].reference())
    trim, startup, bias = leaf["trim"], leaf["startup"], leaf["bias"]
    mirror, ota, ztc, rref, cvg = leaf["mirror"], leaf["ota"], leaf["ztc"], leaf["rref"], leaf["cvg"]
    box = devices.box

    # bottom edge: vss on met1, vdd on met3 under the vg bus on met4
    # The bottom edge under the ota's right part, beyond the bias, is left free for one more
    # input pin and a small leaf.
    right = cvg.box(-1.0, -1.0, 102.2, 153.4)[2]
    ota_vss = ota.box(70.0, 0.0, 71.92, 0.34)
    box(top, "met1", 2.0, GROUND[0], ota_vss[2], GROUND[1])
    box(top, "met3", 2.0, TRUNK[0], right, TRUNK[1])
    spine = cvg.box(48.4, 0.2, 52.8, 153.4)
    box(top, "met4", 7.6, BUS[0], spine[2], BUS[1])
    devices.port(top, "met1", 5.0, 0.0, 9.0, GROUND[1], "vss")
    devices.port(top, "met3", 2.0, 0.0, 4.5, TRUNK[0] + 0.5, "vdd")

    # trim inputs: each pad led left on met1 to a via, then down on met2 to the bottom edge
    for bit in range(6):
        x = -1.18 + 4.8 * (5 - bit)
        pad = trim.box(x - 1.0, 0.56, x - 0.6, 0.96)
        devices.via_stack(top, *pad, "met1", "met2")
        box(top, "met1", *trim.box(x - 0.6, 0.62, x, 0.91))
        lead = (pad[0] + 0.05, pad[2] - 0.05)
        box(top, "met2", lead[0], 1.0, lead[1], pad[3])
        devices.port(top, "met2", lead[0], 0.0, lead[1], 1.0, f"trim{bit}")

    # leaf grounds down to the vss strap
    for end in (trim.box(25.75, -0.76, 27.35, -0.35), startup.box(-0.7, -1.0, 1.3, -0.59),
                bias.box(0.2, -1.0, 2.2, -0.59)):
        box(top, "met1", end[0], GROUND[0], end[2], end[3])
    box(top, "met1", ota_vss[0], GROUND[0], ota_vss[2], ota_vss[3])

    # vdd: the mirror's left stripe to the sheet, the trim's rail to that stripe, the start-up's
    # rail to the trim's corner, the bias and cvg sheets and the ota's rail through the gap sheet
    stripe = mirror.box(-37.215, -2.0, -36.415, -1.4)
    box(top, "met2", stripe[0], TRUNK[0] + 2.0, stripe[2], stripe[1])
    devices.via_stack(top, stripe[0], TRUNK[0] + 2.0, stripe[2], TRUNK[1] - 0.5, "met2", "met3")
    rail = trim.box(-2.8, 4.27, -1.8, 4.68)
    box(top, "met1", stripe[0], rail[1], rail[2], rail[3])
    devices.via_stack(top, stripe[0], rail[1], stripe[2], rail[3], "met1", "met2")
    corner = trim.box(26.95, 27.0, 27.35, 28.47)
    supply = startup.box(-1.5, 37.13, -0.5, 37.54)
    box(top, "met1", corner[0], corner[1], corner[2], supply[3])
    box(top, "met1", corner[0], supply[1], supply[2], supply[3])
    sheet = bias.box(7.1, -1.0, 52.5, -0.8)
    box(top, "met3", sheet[0], TRUNK[1] - 0.5, sheet[2], sheet[3])
    outline = cvg.box(-1.0, -1.0, 102.2, 153.4)
    box(top, "met3", outline[0], TRUNK[1] - 0.5, outline[2], outline[1] + 0.5)
    gap = (ota.box(77.17, 0, 77.17, 0)[0] + 0.5, outline[0])
    ota_vdd = ota.box(71.5, 104.12, 71.92, 104.46)
    box(top, "met3", gap[0], TRUNK[1] - 0.5, gap[1], ota_vdd[3] + 0.2)
    box(top, "met1", ota_vdd[0], ota_vdd[1], gap[0] + 1.0, ota_vdd[3])
    devices.via_stack(top, gap[0] + 0.2, ota_vdd[1] - 0.1, gap[0] + 0.8, ota_vdd[3] + 0.1,
                      "met1", "met3")

    # sa and sb: the mirror's stripes down to the trim's bars
    for x, bar in ((-33.615, 15.67), (-36.015, 16.19)):
        line = mirror.box(x, -2.0, x + 0.4, -1.4)
        end = trim.box(-2.8, bar, -2.4, bar + 0.32)
        box(top, "met2", line[0], end[1], line[2], line[1])
        box(top, "met1", line[0], end[1], end[2], end[3])
        devices.via_stack(top, line[0], end[1], line[2], end[3], "met1", "met2")

    # vg: a riser from each leaf onto the bus
    # mirror: its gate stripe down the trim's left side
    gate = mirror.box(-31.44, -2.0, -30.775, -1.4)
    middle = (gate[0] + gate[2]) / 2
    box(top, "met2", gate[0], gate[1] - 1.1, gate[2], gate[1])
    devices.via_stack(top, gate[0], gate[1] - 1.1, gate[2], gate[1] - 0.5, "met2", "met4")
    shielded(top, middle - RISER / 2, BUS[0], middle + RISER / 2, gate[1] - 1.5)
    box(top, "met4", middle - RISER / 2, gate[1] - 1.5, middle + RISER / 2, gate[1] - 0.5)
    # trim: a via onto the end of its met3 bar
    end = trim.box(26.585, 1.395, 27.085, 1.895)
    devices.via_stack(top, *end, "met3", "met4")
    box(top, "met4", end[0], BUS[0], end[2], end[3])
    # start-up: its pin led left on met2 into the gap beside the trim
    pin = startup.box(-0.9, 26.8, -0.6, 27.3)
    devices.via_stack(top, *pin, "met1", "met2")
    post = (trim.box(27.65, 0, 27.65, 0)[0] + startup.box(-1.68, 0, -1.68, 0)[0]) / 2
    box(top, "met2", post - 0.25, pin[1], pin[2], pin[3])
    devices.via_stack(top, post - 0.25, pin[1], post + 0.25, pin[3], "met2", "met4")
    shielded(top, post - RISER / 2, BUS[0], post + RISER / 2, pin[1] - 0.6)
    box(top, "met4", post - RISER / 2, pin[1] - 0.6, post + RISER / 2, pin[3])
    # bias: its pin led left on met1 into the gap beside the start-up
    pin = bias.box(-0.48, 10.15, -0.25, 10.65)
    post = (startup.box(8.78, 0, 8.78, 0)[0] + bias.box(-0.78, 0, -0.78, 0)[0]) / 2
    box(top, "met1", post - 0.25, pin[1], pin[2], pin[3])
    devices.via_stack(top, post - 0.25, pin[1], post + 0.25, pin[3], "met1", "met4")
    shielded(top, post - RISER / 2, BUS[0], post + RISER / 2, pin[1] - 0.6)
    box(top, "met4", post - RISER / 2, pin[1] - 0.6, post + RISER / 2, pin[3])
    # ota: a via onto its output, then right to the gap beside the cvg
    out = ota.box(71.085, 38.77, 71.585, 39.77)
    devices.via_stack(top, out[0], out[1] + 0.25, out[2], out[3] - 0.25, "met3", "met4")
    post = gap[0] + 1.8
    box(top, "met4", out[0], out[1] + 0.25, post + RISER / 2, out[3] - 0.25)
    box(top, "met4", post - RISER / 2, BUS[0], post + RISER / 2, out[3] - 0.25)
    # cvg: the bus up onto the end of its spine
    box(top, "met4", spine[0], BUS[0], spine[2], spine[1] + 0.5)

    # vcas: along the top of the mirror and down its right part into the bias, over the n-well
    tap = mirror.box(-3.1, 59.71, -2.6, 60.21)
    devices.via_stack(top, *tap, "met1", "met4")
    plate = bias.box(5.3, 10.15, 5.8, 10.65)
    box(top, "met4", tap[0], tap[1], plate[2], tap[3])
    box(top, "met4", plate[0], plate[3], plate[2], tap[3])
    well = mirror.box(-33.315, -1.6, 33.315, 60.36)
    box(top, "met3", *bias.box(4.0, 15.99, 7.1, 44.4))
    box(top, "met3", plate[0] - 1.3, bias.box(0, 44.4, 0, 44.4)[1], plate[2] + 1.3, well[1] - 0.3)
    # start-up: its met2 pad up to met4 and right over a vdd sheet to the bias
    pad = startup.box(5.215, 25.25, 5.715, 25.75)
    devices.via_stack(top, *pad, "met2", "met4")
    box(top, "met4", pad[0], pad[1], plate[2], pad[3])
    box(top, "met3", pad[2] + 0.6, pad[1] - SHIELD, bias.box(4.0, 0, 4.0, 0)[0], pad[3] + SHIELD)

    # vbn: the bias and start-up pins up on met2 into the channel under the mirror, then to the ota
    channel = (mirror.box(0, -2.0, 0, -2.0)[1] - 1.0, mirror.box(0, -2.0, 0, -2.0)[1] - 0.5)
    ota_vbn = ota.box(24.21, -0.01, 24.71, 1.24)
    for pin in (bias.box(1.79, 5.095, 2.08, 5.415), startup.box(6.365, 32.235, 6.655, 32.555)):
        devices.via_stack(top, *pin, "met1", "met2")
        box(top, "met2", pin[0], pin[1], pin[2], channel[1])
    start = startup.box(6.365, 0, 6.655, 0)[0]
    box(top, "met2", start, channel[0], ota_vbn[2], channel[1])
    box(top, "met3", ota_vbn[0], channel[0], ota_vbn[2], ota_vbn[3])
    devices.via_stack(top, ota_vbn[0], channel[0], ota_vbn[2], channel[1], "met2", "met3")

    # a and b: a matched pair on met3 from the mirror's pins to the ota's inputs
    inn = ota.box(-2.6, 61.62, -2.0, 62.12)
    inp = ota.box(-2.6, 60.62, -2.0, 61.12)
    turn = inn[0] - 1.8
    # a runs above b, so that b's riser stops short of a's track
    for x, track in ((-4.465, inn), (4.145, inp)):
        riser = mirror.box(x, 61.96, x + 0.32, 61.96)
        box(top, "met2", riser[0], riser[1], riser[2], track[3])
        devices.via_stack(top, riser[0], track[1], riser[2], track[3], "met2", "met3")
        box(top, "met3", riser[0] - 0.1, track[1], turn + 0.5, track[3])
        box(top, "met2", turn, track[1], inn[0] + 0.6, track[3])
        devices.via_stack(top, turn, track[1], turn + 0.5, track[3], "met2", "met3")
    # ztc rings onto the tracks
    for x, track in ((2.0, inn), (24.0, inp)):
        ring = ztc.box(x, 0.2, x + 0.4, 0.54)
        devices.via_stack(top, *ring, "met1", "met2")
        box(top, "met2", ring[0], track[1], ring[2], ring[3])
        devices.via_stack(top, ring[0], track[1], ring[2], track[3], "met2", "met3")
    # rref p down onto b
    p = rref.box(0.88, 0.2, 1.68, 0.8)
    box(top, "met2", p[0], inp[1], p[2], p[3])
    devices.via_stack(top, p[0], inp[1], p[2], inp[3], "met2", "met3")

    # outputs: up past the pair, then left on met3 to the left edge
    for level, (name, x) in enumerate((("outa", -1.595), ("outb", 1.275))):
        y0 = inn[3] + 0.7 + level
        riser = mirror.box(x, 61.96, x + 0.32, 61.96)
        box(top, "met2", riser[0], riser[1], riser[2], y0 + STRAP)
        devices.via_stack(top, riser[0], y0, riser[2], y0 + STRAP, "met2", "met3")
        box(top, "met3", 1.0, y0, riser[2] + 0.1, y0 + STRAP)
        devices.port(top, "met3", 0.0, y0, 1.0, y0 + STRAP, name)

    # vss of the ztc and rref: a met1 line under the ztc, down the gap to the ota's ground rail
    line = (ztc.box(0, -0.4, 0, -0.4)[1] - 1.0, ztc.box(0, -0.4, 0, -0.4)[1] - 0.5)
    source = ztc.box(17.96, 0.0, 18.3, 0.0)
    frame = rref.box(-1.34, -3.23, 23.02, -2.89)
    box(top, "met1", source[0], line[0], frame[2], line[1])
    box(top, "met1", source[0], line[0], source[2], source[1])
    box(top, "met1", frame[0] - 0.15, line[0], frame[2], frame[1] + 0.5)
    replica = ztc.box(26.53, 4.29, 30.6, 4.69)
    box(top, "met2", replica[2] - 0.1, line[0], replica[2] + 0.5, replica[3])
    devices.via_stack(top, replica[2], line[0], replica[2] + 0.5, line[1], "met1", "met2")
    # rref n across to its own substrate frame
    box(top, "met2", *rref.box(20.0, 67.4, 23.02, 68.0))
    devices.via_stack(top, *rref.box(22.68, 67.5, 23.02, 67.9), "met1", "met2")
    drop = (mirror.box(34.015, 0, 34.015, 0)[0] + 0.8, mirror.box(34.015, 0, 34.015, 0)[0] + 1.8)
    floor = (channel[1] + 4.5, channel[1] + 5.0)
    box(top, "met1", drop[0], floor[0], drop[1], line[1])
    rail = ota.box(28.96, 0.0, 29.96, 0.34)
    box(top, "met1", drop[0], floor[0], rail[2], floor[1])
    box(top, "met1", rail[0], floor[0], rail[2], rail[3])
    return top


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="write nutrex as GDS from the leaf GDS")
    parser.add_argument("--out", default="build/gds")
    args = parser.parse_args(argv)
    out = Path(args.out)
    print(output.write(draw(out), out))
    return 0


if __name__ == "__main__":
    sys.exit(main())

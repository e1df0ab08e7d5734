"""nutrex_mirror: common-centroid PMOS mirror with dummies, cascodes and neutralizing plates above."""
from __future__ import annotations

import sys

import gdstk

import devices
import output
from devices import FINGER_END, FINGER_LENGTH, FINGER_PITCH, FINGER_WIDTH, TRACK_PITCH, TRACK_WIDTH


# mirror placement, bottom row first: 1 M1, 2 M2, a MA, b MB, d dummy; rows 2 and 3
# are rows 1 and 0 turned through 180 degrees, with one M1 finger given to M2 near the centre
ROWS = (
    "dab12ababab12abab1ab2abab12abab1ab2abab1ab2abab12abab1ab2abab1ab2ab1abab2ab1ab2abab1ab2ab1d",
    "dabab2ab1ab2abab1ab2ab1abab2ab1ab2ab1abab2ab1abab2ab1ab2ab1abab2ab1abab21ababab21abab2ab1abd",
    "dba1ba2baba12bababa12baba1ba2baba1ba2ba1ba2baba2ba2baba1ba2ba1ba2baba1ba2ba1baba2ba1ba2babad",
    "d1ba2ba1baba2ba1ba2baba1ba2ba1baba2ba1baba21baba2ba1baba2ba1baba21baba2ba1baba21bababa21bad",
)
DRAINS = {"1": "sa", "2": "sb", "a": "da", "b": "db"}
TRACKS = ("sa", "da", "db", "sb")

ROW_PITCH = 13.5
TRACK_BOTTOM = 10.4
STRAP_WIDTH = 0.4
STRAP_PITCH = 0.8

# neutralizing plates of 1.5 um (5.5 fF)
# The plates give back the ripple current of the trim rails' 4.8 and 2.9 fF to vss on sa and sb
# in the extracted macro. Of equal sizes from none to 3.75 um, 1.5 um gives the best psrr at the
# worst corner.
PLATE = 1.5
PLATE_CONTACT = 1.0
# Keep capm 1.65 um from the centre of the drain line: the drain's met3 pad needs 1.34 um to
# capm and 1.2 um to the bottom plate (capm.11, capm.2b).
PLATE_GAP = 1.65


def track_centre(bottom, index):
    return bottom + index * TRACK_PITCH + TRACK_WIDTH / 2


def finger_row(cell, placement, base):
    """One row of fingers under a shared vg strip, a dummy at each end on its own poly tied
    to vdd, the n-tap and source rail below and the drain tracks above.
    Returns the active edges and the vg via boxes at both ends."""
    active = placement[1:-1]
    lefts = [(index - (len(active) - 1) / 2) * FINGER_PITCH - FINGER_WIDTH / 2 for index in range(len(active))]
    first, last = lefts[0], lefts[-1] + FINGER_WIDTH
    bottom, top = base - FINGER_END, base + FINGER_LENGTH + FINGER_END

    for x, name in zip(lefts, active):
        devices.box(cell, "diffusion", x, bottom, x + FINGER_WIDTH, top)
        devices.box(cell, "licon", x + 0.125, bottom + 0.06, x + 0.295, bottom + 0.23)
        devices.box(cell, "licon", x + 0.125, top - 0.23, x + 0.295, top - 0.06)
        index = TRACKS.index(DRAINS[name])
        devices.drop(cell, x, top - 0.31, track_centre(base + TRACK_BOTTOM, index))
    devices.box(cell, "psdm", first - 0.125, bottom - 0.125, last + 0.125, top + 0.125)
    devices.box(cell, "poly", first - 0.5, base, last + 0.5, base + FINGER_LENGTH)

    vias = []
    for edge, side in ((first, -1), (last, 1)):
        # vg contact column between the active fingers and the dummy
        column = devices.outward(edge, side, 0.28, 0.45)
        devices.cuts(cell, "licon", column[0], base + 0.3, column[1], base + 9.7, 0.17, 0.34)
        devices.box(cell, "li", column[0], base + 0.245, column[1], base + 9.755)
        npc = devices.outward(edge, side, 0.18, 0.55)
        devices.box(cell, "npc", npc[0], base + 0.2, npc[1], base + 9.8)
        devices.cuts(cell, "mcon", column[0], base + 3.9, column[1], base + 6.1, 0.17, 0.36)
        pad = devices.outward(edge, side, 0.22, 0.51)
        devices.box(cell, "met1", pad[0], base + 3.8, pad[1], base + 6.2)
        via = devices.outward(edge, side, 0.29, 0.44)
        devices.cuts(cell, "via1", via[0], base + 3.9, via[1], base + 6.1, 0.15, 0.32)
        vias.append((via[0], base + 3.9, via[1], base + 6.1))

        # dummy, gate and drain tied to the source rail
        dummy = devices.outward(edge, side, 0.9, 1.32)
        devices.box(cell, "diffusion", dummy[0], bottom, dummy[1], top)
        poly = devices.outward(edge, side, 0.75, 1.82)
        devices.box(cell, "poly", poly[0], base, poly[1], base + FINGER_LENGTH)
        implant = devices.outward(edge, side, 0.775, 1.445)
        devices.box(cell, "psdm", implant[0], bottom - 0.125, implant[1], top + 0.125)
        contact = devices.outward(edge, side, 1.025, 1.195)
        devices.box(cell, "licon", contact[0], bottom + 0.06, contact[1], bottom + 0.23)
        devices.box(cell, "licon", contact[0], top - 0.23, contact[1], top - 0.06)
        column = devices.outward(edge, side, 1.6, 1.77)
        devices.cuts(cell, "licon", column[0], base + 0.3, column[1], base + 9.7, 0.17, 0.34)
        npc = devices.outward(edge, side, 1.5, 1.87)
        devices.box(cell, "npc", npc[0], base + 0.2, npc[1], base + 9.8)
        devices.box(cell, "li", column[0], base - 1.0, column[1], top + 0.02)
        strap = devices.outward(edge, side, 1.025, 1.77)
        devices.box(cell, "li", strap[0], top - 0.31, strap[1], top + 0.02)

    # n-tap and source rail
    devices.tap(cell, "n", first - 1.9, base - 1.0, last + 1.9, base - 0.59)
    devices.box(cell, "li", first - 1.9, base - 1.0, last + 1.9, base + 0.02)
    return first, last, vias


def neutralizer(cell, centre, side, bottom, rail):
    """One plate beside the a or b drain line at centre, on the far side from the cascodes'
    centre (side -1 left, +1 right), capm from bottom up: top plate on the drain line through
    via2 and via3 near its pin, bottom plate down to the met1 vdd rail (y0, y1) below it."""
    capm = devices.outward(centre, side, PLATE_GAP, PLATE_GAP + PLATE)
    edge = "right" if side < 0 else "left"
    _, band = devices.cap_mim_m3_1(cell, capm[0], bottom, PLATE, PLATE,
                                   min(PLATE_CONTACT, PLATE - 0.3), edge, cover=False)

    # top plate: met4 from the via3 band to a via2 and via3 pad on the drain line
    level = bottom + 0.6
    devices.box(cell, "via2", centre - 0.1, level + 0.46, centre + 0.1, level + 0.66)
    devices.box(cell, "met3", centre - 0.215, level, centre + 0.215, level + 0.74)
    devices.box(cell, "via3", centre - 0.1, level + 0.1, centre + 0.1, level + 0.3)
    near = band[2] if side < 0 else band[0]
    far = centre - side * 0.165
    devices.box(cell, "met4", near, level, far, level + 0.4)

    # bottom plate: the vdd rail up to met3 and on to the plate
    column = devices.outward(centre, side, PLATE_GAP + PLATE - 0.8, PLATE_GAP + PLATE + 0.2)
    devices.via_stack(cell, column[0], rail[0], column[1], rail[1], "met1", "met3")
    devices.box(cell, "met3", column[0], rail[0], column[1], bottom)


def draw():
    cell = gdstk.Cell("nutrex_mirror")
    rows = [finger_row(cell, placement, index * ROW_PITCH) for index, placement in enumerate(ROWS)]
    left = min(first for first, _, _ in rows) - 1.9
    right = max(last for _, last, _ in rows) + 1.9

    # straps on met2: drains and vdd on the left, vdd on the right
    straps = {}
    for index, net in enumerate(TRACKS):
        edge = left - 0.4 - index * STRAP_PITCH
        straps[net] = (edge - STRAP_WIDTH, edge)
    outer = left - 0.4 - (len(TRACKS) - 1) * STRAP_PITCH - STRAP_WIDTH
    supply_left = (outer - 1.2, outer - 0.4)
    supply_right = (right + 0.4, right + 1.2)

    # drain tracks of each row, and the cascodes' tracks above the last row
    tracks = [index * ROW_PITCH + TRACK_BOTTOM for index in range(len(ROWS))]
    cascode_tracks = (len(ROWS) - 1) * ROW_PITCH + 12.58
    for bottom in tracks + [cascode_tracks]:
        end = right if bottom != cascode_tracks else 5.0
        for index, net in enumerate(TRACKS):
            y0 = bottom + index * TRACK_PITCH
            devices.box(cell, "met1", straps[net][0], y0, end, y0 + TRACK_WIDTH)
            devices.cuts(cell, "via1", straps[net][0] + 0.085, y0 + 0.085, straps[net][1] - 0.085, y0 + TRACK_WIDTH - 0.085, 0.15, 0.32)

    # source rails
    for index in range(len(ROWS)):
        y0, y1 = index * ROW_PITCH - 1.0, index * ROW_PITCH - 0.1
        devices.box(cell, "met1", supply_left[0], y0, supply_right[1], y1)
        for strap in (supply_left, supply_right):
            devices.cuts(cell, "via1", strap[0] + 0.085, y0 + 0.085, strap[1] - 0.085, y1 - 0.085, 0.15, 0.32)

    # vg straps over the contact columns at both ends of the rows
    for side in (0, 1):
        boxes = [row[2][side] for row in rows]
        x0 = min(b[0] for b in boxes) - 0.085
        x1 = max(b[2] for b in boxes) + 0.085
        devices.box(cell, "met2", x0, -2.0 if side == 0 else boxes[0][1] - 0.1, x1, boxes[-1][3] + 0.1)
        if side == 0:
            devices.port(cell, "met2", x0, -2.0, x1, -1.4, "vg")

    # cascodes: sources down to the tracks, drains up on met2
    base = cascode_tracks + 3 * TRACK_PITCH + TRACK_WIDTH + 0.6
    units = ((1, ("a", "sa")), (2, ("da", "outa", "da")), (2, ("db", "outb", "db")), (1, ("sb", "b")))
    width = sum(devices.mos_span(fingers, 0.5) for fingers, _ in units) + 3 * 1.0
    x = -width / 2
    heads = []
    drains = {}
    for fingers, nets in units:
        strips, gates = devices.mos(cell, "pfet_01v8", x, base, 4.0, 0.5, fingers, head="top")
        heads += gates
        for strip, net in zip(strips, nets):
            centre = (strip[0] + strip[2]) / 2
            if net in TRACKS:
                devices.drop(cell, centre - 0.21, base + 0.1, track_centre(cascode_tracks, TRACKS.index(net)))
            else:
                devices.via_stack(cell, centre - 0.16, base + 2.8, centre + 0.16, base + 3.9, "met1", "met2")
                devices.box(cell, "met2", centre - 0.16, base + 2.8, centre + 0.16, base + 6.4)
                devices.port(cell, "met2", centre - 0.16, base + 5.8, centre + 0.16, base + 6.4, net)
                drains[net] = centre
        x += devices.mos_span(fingers, 0.5) + 1.0
    devices.box(cell, "met1", heads[0][0], heads[0][1], heads[-1][2], heads[0][3])
    devices.port(cell, "met1", -width / 2 - 0.8, heads[0][1], heads[0][0], heads[0][3], "vcas")

    # n-taps beside the cascodes, fed from the vdd straps
    for side, strap in ((-1, supply_left), (1, supply_right)):
        tap = devices.outward(side * width / 2, side, 1.0, 1.41)
        devices.tap(cell, "n", tap[0], base, tap[1], base + 4.0)
        devices.box(cell, "met1", min(tap[0], strap[0]), base + 1.5, max(tap[1], strap[1]), base + 2.5)
        devices.cuts(cell, "via1", strap[0] + 0.085, base + 1.585, strap[1] - 0.085, base + 2.415, 0.15, 0.32)

    # strap lengths and ports
    for net, strap in straps.items():
        low = -2.0 if net in ("sa", "sb") else tracks[0]
        devices.box(cell, "met2", strap[0], low, strap[1], cascode_tracks + 3 * TRACK_PITCH + TRACK_WIDTH)
        if net in ("sa", "sb"):
            devices.port(cell, "met2", strap[0], -2.0, strap[1], -1.4, net)
    for strap in (supply_left, supply_right):
        devices.box(cell, "met2", strap[0], -2.0, strap[1], base + 2.5)
    devices.port(cell, "met2", supply_left[0], -2.0, supply_left[1], -1.4, "vdd")

    devices.box(cell, "nwell", left - 0.5, -1.6, right + 0.5, base + 4.8)

    # neutralizing plates of a and b, mirror images above the n-well beside their pins
    for side, net in ((-1, "a"), (1, "b")):
        neutralizer(cell, drains[net], side, base + 4.8 + 0.14, (base + 1.5, base + 2.5))
    return cell


if __name__ == "__main__":
    sys.exit(output.main(draw))

"""Nutrex core layout in gdstk: one function a drawn cell, each returning its top cell."""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import devices  # noqa: E402,F401

DRAWN = {}


def drawn(name):
    """Register a cell function under the cell's name."""
    def register(function):
        DRAWN[name] = function
        return function
    return register


OTA_BUS = 0.5
OTA_PITCH = 1.0
OTA_TRUNK = 0.5


OTA_MILLER = 50.0


def ota_bus(cell, y, x0, x1):
    """Horizontal met2 bus centred on y."""
    return devices.box(cell, "met2", x0, y - OTA_BUS / 2, x1, y + OTA_BUS / 2)


def ota_hook(cell, metal, y):
    """Run a met1 box's centre up or down to the bus at y and drop a via1 on the bus."""
    x0, y0, x1, y1 = metal
    centre = (x0 + x1) / 2
    half = max((x1 - x0) / 2, 0.16)
    low, high = min(y0, y - OTA_BUS / 2), max(y1, y + OTA_BUS / 2)
    devices.box(cell, "met1", centre - half, low, centre + half, high)
    devices.cuts(cell, "via1", centre - half + 0.085, y - OTA_BUS / 2 + 0.085,
                 centre + half - 0.085, y + OTA_BUS / 2 - 0.085, 0.15, 0.32)


def ota_trunk(cell, x, y0, y1, taps):
    """Vertical met3 line at x from y0 to y1 with a via2 onto the met2 bus at each tap y."""
    devices.box(cell, "met3", x - OTA_TRUNK / 2, y0, x + OTA_TRUNK / 2, y1)
    for y in taps:
        devices.cuts(cell, "via2", x - 0.165, y - 0.165, x + 0.165, y + 0.165, 0.2, 0.4)


def ota_ring_tie(cell, x0, x1, y):
    """Via1 from a met2 bus onto a tap ring side between x0 and x1."""
    devices.cuts(cell, "via1", x0 + 0.085, y - OTA_BUS / 2 + 0.085,
                 x1 - 0.085, y + OTA_BUS / 2 - 0.085, 0.15, 0.32)


def ota_ring(cell, kind, left, width, base, top, ring, ties):
    """Guard ring around a block, tied on both sides to the buses at ties."""
    devices.guard_ring(cell, kind, left, base, left + width, top)
    for y in ties:
        ota_ring_tie(cell, left, left + ring, y)
        ota_ring_tie(cell, left + width - ring, left + width, y)


@drawn("nutrex_ota")
def ota():
    cell = gdstk.Cell("nutrex_ota")
    ring = 0.34
    inset = 0.9
    left = 0.0
    # met3 trunk columns
    west = {"d2": -6.0, "tail": -5.0, "d1": -4.0, "inn": -3.0, "inp": -2.0}
    width = 46.0
    east = {"vbp": width + 2.0, "out": width + 3.0}
    taps = {net: [] for net in list(west) + list(east) + ["vdd", "vss", "vbn"]}

    def line(net, y, x0=left, x1=left + width):
        if net in west:
            x0 = west[net] - 0.25
        if net in east:
            x1 = east[net] + 0.25
        ota_bus(cell, y, x0, x1)
        if net in taps:
            taps[net].append(y)
        return y

    def gate_row(model, x, row, finger_width, count, strip_nets, gate_net):
        """L = 4 um fingers, heads up, strips hooked to their buses and gates to one new bus."""
        strips, gates = devices.mos(cell, model, x, row, finger_width, 4.0, count, head="top")
        for strip, net in zip(strips, strip_nets):
            ota_hook(cell, strip, net)
        bus = line(gate_net, row + finger_width + 0.8 + OTA_BUS / 2)
        for gate in gates:
            ota_hook(cell, gate, bus)
        return bus

    # compensation resistor along the bottom
    resistor_x = west["d2"] - 0.5 + 2.2
    heads = devices.res_high_po(cell, resistor_x, 0.0, 1.0, 120.0)
    x0, y0, x1, y1 = heads[0]
    devices.via_stack(cell, x0, y0, x1, y1, "met1", "met3")
    devices.box(cell, "met3", west["d2"] - OTA_TRUNK / 2, y0, x1, y1)
    nz_head = heads[1]

    # nmos block: XM6 and XMB0 (heads down), XM3/XM4 ABBAABBA (heads up)
    base = 4.0
    y = base + ring + inset
    vbn_bus = line("vbn", y + OTA_BUS / 2, x0=west["d2"] - 1.5)
    d2_gate = line("d2", vbn_bus + OTA_PITCH)
    row = d2_gate + OTA_BUS / 2 + 0.8
    strips6, gates6 = devices.mos(cell, "nfet_01v8", left + 2.0, row, 10.0, 1.0, 8, head="bottom")
    x_b0 = left + 2.0 + devices.mos_span(8, 1.0) + 3.0
    stripsb, gatesb = devices.mos(cell, "nfet_01v8", x_b0, row, 1.0, 4.0, 1, head="bottom")
    for gate in gates6:
        ota_hook(cell, gate, d2_gate)
    ota_hook(cell, gatesb[0], vbn_bus)
    band = row + 10.0 + 0.8
    out_n = line("out", band + OTA_BUS / 2)
    vss_low = line("vss", out_n + OTA_PITCH)
    vbp_n = line("vbp", vss_low + OTA_PITCH)
    vss_high = line("vss", vbp_n + OTA_PITCH)
    d2_n = line("d2", vss_high + OTA_PITCH)
    d1_n = line("d1", d2_n + OTA_PITCH)
    for index, strip in enumerate(strips6):
        ota_hook(cell, strip, vss_low if index % 2 == 0 else out_n)
    ota_hook(cell, stripsb[0], vbp_n)
    ota_hook(cell, stripsb[1], vss_low)
    row = d1_n + OTA_BUS / 2 + 0.8
    d1_gate = gate_row("nfet_01v8", left + 2.0, row, 10.0, 8,
                       [d1_n, vss_high, d2_n, vss_high] * 2 + [d1_n], "d1")
    top = d1_gate + OTA_BUS / 2 + inset + ring
    ota_ring(cell, "p", left, width, base, top, ring, taps["vss"])
    nmos_top = top

    # input pair: ABBA over BAAB, A = XM1 (inn, d1), B = XM2 (inp, d2)
    base = nmos_top + 2.0
    y = base + ring + inset
    inn_low = line("inn", y + OTA_BUS / 2)
    inp_low = line("inp", inn_low + OTA_PITCH)
    row = inp_low + OTA_BUS / 2 + 0.8
    pair_x = left + (width - devices.mos_span(4, 8.0)) / 2
    strips2, gates2 = devices.mos(cell, "pfet_01v8_lvt", pair_x, row, 2.0, 8.0, 4, head="bottom")
    for gate, net in zip(gates2, "BAAB"):
        ota_hook(cell, gate, inn_low if net == "A" else inp_low)
    band = row + 2.0 + 0.8
    d2_low = line("d2", band + OTA_BUS / 2)
    tail_low = line("tail", d2_low + OTA_PITCH)
    d1_low = line("d1", tail_low + OTA_PITCH)
    for strip, net in zip(strips2, [d2_low, tail_low, d1_low, tail_low, d2_low]):
        ota_hook(cell, strip, net)
    # n-tap strip between the rows keeps every p-diffusion near a well tie
    middle = d1_low + OTA_PITCH
    devices.tap(cell, "n", left + ring, middle - ring / 2, left + width - ring, middle + ring / 2)
    d1_high = line("d1", d1_low + 2 * OTA_PITCH)
    tail_high = line("tail", d1_high + OTA_PITCH)
    d2_high = line("d2", tail_high + OTA_PITCH)
    row = d2_high + OTA_BUS / 2 + 0.8
    strips1, gates1 = devices.mos(cell, "pfet_01v8_lvt", pair_x, row, 2.0, 8.0, 4, head="top")
    for strip, net in zip(strips1, [d1_high, tail_high, d2_high, tail_high, d1_high]):
        ota_hook(cell, strip, net)
    y = row + 2.0 + 0.8
    inn_high = line("inn", y + OTA_BUS / 2)
    inp_high = line("inp", inn_high + OTA_PITCH)
    for gate, net in zip(gates1, "ABBA"):
        ota_hook(cell, gate, inn_high if net == "A" else inp_high)
    top = inp_high + OTA_BUS / 2 + inset + ring
    ota_ring(cell, "n", left, width, base, top, ring, (tail_low, tail_high))
    pair_top = top

    # pmos block: XMB1, XMT1, XMT2 and the seven load units on one diffusion
    base = pair_top + 2.0
    y = base + ring + inset
    out_p = line("out", y + OTA_BUS / 2)
    vbp_p = line("vbp", out_p + OTA_PITCH)
    vdd_p = line("vdd", vbp_p + OTA_PITCH)
    tail_p = line("tail", vdd_p + OTA_PITCH)
    row = tail_p + OTA_BUS / 2 + 0.8
    x_bias = left + (width - devices.mos_span(10, 4.0)) / 2
    vbp_gate = gate_row("pfet_01v8_lvt", x_bias, row, 16.0, 10,
                        [vbp_p, vdd_p, tail_p] + [vdd_p, out_p] * 4, "vbp")
    top = vbp_gate + OTA_BUS / 2 + inset + ring
    ota_ring(cell, "n", left, width, base, top, ring, taps["vdd"])
    pmos_top = top

    # trunks
    for net, x in list(west.items()) + list(east.items()):
        ys = taps[net]
        low, high = min(ys), max(ys)
        if net == "d2":
            low = heads[0][1]
        ota_trunk(cell, x, low - 0.25, high + 0.25, ys)

    # miller capacitor, bottom plate (out) joined to the out trunk in met3
    # right edge just past the resistor's nz head, which the top plate must cover
    cap_x = max(east["out"] + 4.5, nz_head[2] + 3.0 - OTA_MILLER)
    cap_y = 6.0
    devices.cap_mim_m3_1(cell, cap_x, cap_y, OTA_MILLER, OTA_MILLER)
    devices.box(cell, "met3", cap_x - 2.0, cap_y - 0.2, cap_x, cap_y + OTA_MILLER + 0.2)
    strap = taps["out"][0]
    devices.box(cell, "met3", east["out"] - OTA_TRUNK / 2, strap - 1.0, cap_x - 1.0, strap + 1.0)

    # nz: resistor head up to the top plate in met4
    x0, y0, x1, y1 = nz_head
    devices.via_stack(cell, x0, y0, x1, y1, "met1", "met4")
    devices.box(cell, "met4", x0, y0, x1, cap_y + 2.0)

    # tail named for the loop bench's headroom probe
    devices.net_label(cell, "met3", west["tail"], taps["tail"][0], "tail")

    # ports
    half = OTA_TRUNK / 2
    for name, y in (("inn", pair_top - 3.0), ("inp", pair_top - 5.0)):
        x = west[name]
        devices.port(cell, "met3", x - half, y, x + half, y + 1.0, name)
    x = east["out"]
    devices.port(cell, "met3", x - half, strap + 3.0, x + half, strap + 4.0, "out")
    x = west["d2"]
    low, high = vbn_bus - OTA_BUS / 2, vbn_bus + OTA_BUS / 2
    devices.port(cell, "met2", x - 1.5, low, x - 0.7, high, "vbn")
    devices.port(cell, "met1", left + 10.0, pmos_top - ring, left + 11.0, pmos_top, "vdd")
    devices.port(cell, "met1", left + 10.0, 4.0, left + 11.0, 4.0 + ring, "vss")
    return cell


# mirror placement, bottom row first: 1 M1, 2 M2, a MA, b MB, d dummy; rows 2 and 3
# are rows 1 and 0 turned through 180 degrees, with one M1 finger given to M2 near the centre
MIRROR_ROWS = (
    "dab12ababab12abab1ab2abab12abab1ab2abab1ab2abab12abab1ab2abab1ab2ab1abab2ab1ab2abab1ab2ab1d",
    "dabab2ab1ab2abab1ab2ab1abab2ab1ab2ab1abab2ab1abab2ab1ab2ab1abab2ab1abab21ababab21abab2ab1abd",
    "dba1ba2baba12bababa12baba1ba2baba1ba2ba1ba2baba2ba2baba1ba2ba1ba2baba1ba2ba1baba2ba1ba2babad",
    "d1ba2ba1baba2ba1ba2baba1ba2ba1baba2ba1baba21baba2ba1baba2ba1baba21baba2ba1baba21bababa21bad",
)
MIRROR_DRAINS = {"1": "sa", "2": "sb", "a": "da", "b": "db"}
MIRROR_TRACKS = ("sa", "da", "db", "sb")

# finger 0.42/10 drawn upright: source below the gate, drain above
FINGER_WIDTH = 0.42
FINGER_LENGTH = 10.0
FINGER_PITCH = 0.69
FINGER_END = 0.29
ROW_PITCH = 13.5
TRACK_BOTTOM = 10.4
TRACK_WIDTH = 0.32
TRACK_PITCH = 0.52
STRAP_WIDTH = 0.4
STRAP_PITCH = 0.8


def outward(edge, side, near, far):
    """An interval from near to far beyond an edge, on the left (side -1) or right (+1)."""
    return tuple(sorted((edge + side * near, edge + side * far)))


def track_centre(bottom, index):
    return bottom + index * TRACK_PITCH + TRACK_WIDTH / 2


def drop(cell, x, start, centre):
    """Li from a contact to a track, and the mcon onto it."""
    end = centre + 0.085 if centre > start else centre - 0.085
    devices.box(cell, "li", x + 0.125, start, x + 0.295, end)
    devices.box(cell, "mcon", x + 0.125, centre - 0.085, x + 0.295, centre + 0.085)


def mirror_row(cell, placement, base):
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
        index = MIRROR_TRACKS.index(MIRROR_DRAINS[name])
        drop(cell, x, top - 0.31, track_centre(base + TRACK_BOTTOM, index))
    devices.box(cell, "psdm", first - 0.125, bottom - 0.125, last + 0.125, top + 0.125)
    devices.box(cell, "poly", first - 0.5, base, last + 0.5, base + FINGER_LENGTH)

    vias = []
    for edge, side in ((first, -1), (last, 1)):
        # vg contact column between the active fingers and the dummy
        column = outward(edge, side, 0.28, 0.45)
        devices.cuts(cell, "licon", column[0], base + 0.3, column[1], base + 9.7, 0.17, 0.34)
        devices.box(cell, "li", column[0], base + 0.245, column[1], base + 9.755)
        npc = outward(edge, side, 0.18, 0.55)
        devices.box(cell, "npc", npc[0], base + 0.2, npc[1], base + 9.8)
        devices.cuts(cell, "mcon", column[0], base + 3.9, column[1], base + 6.1, 0.17, 0.36)
        pad = outward(edge, side, 0.22, 0.51)
        devices.box(cell, "met1", pad[0], base + 3.8, pad[1], base + 6.2)
        via = outward(edge, side, 0.29, 0.44)
        devices.cuts(cell, "via1", via[0], base + 3.9, via[1], base + 6.1, 0.15, 0.32)
        vias.append((via[0], base + 3.9, via[1], base + 6.1))

        # dummy, gate and drain tied to the source rail
        dummy = outward(edge, side, 0.9, 1.32)
        devices.box(cell, "diffusion", dummy[0], bottom, dummy[1], top)
        poly = outward(edge, side, 0.75, 1.82)
        devices.box(cell, "poly", poly[0], base, poly[1], base + FINGER_LENGTH)
        implant = outward(edge, side, 0.775, 1.445)
        devices.box(cell, "psdm", implant[0], bottom - 0.125, implant[1], top + 0.125)
        contact = outward(edge, side, 1.025, 1.195)
        devices.box(cell, "licon", contact[0], bottom + 0.06, contact[1], bottom + 0.23)
        devices.box(cell, "licon", contact[0], top - 0.23, contact[1], top - 0.06)
        column = outward(edge, side, 1.6, 1.77)
        devices.cuts(cell, "licon", column[0], base + 0.3, column[1], base + 9.7, 0.17, 0.34)
        npc = outward(edge, side, 1.5, 1.87)
        devices.box(cell, "npc", npc[0], base + 0.2, npc[1], base + 9.8)
        devices.box(cell, "li", column[0], base - 1.0, column[1], top + 0.02)
        strap = outward(edge, side, 1.025, 1.77)
        devices.box(cell, "li", strap[0], top - 0.31, strap[1], top + 0.02)

    # n-tap and source rail
    devices.tap(cell, "n", first - 1.9, base - 1.0, last + 1.9, base - 0.59)
    devices.box(cell, "li", first - 1.9, base - 1.0, last + 1.9, base + 0.02)
    return first, last, vias


@drawn("nutrex_mirror")
def mirror():
    cell = gdstk.Cell("nutrex_mirror")
    rows = [mirror_row(cell, placement, index * ROW_PITCH) for index, placement in enumerate(MIRROR_ROWS)]
    left = min(first for first, _, _ in rows) - 1.9
    right = max(last for _, last, _ in rows) + 1.9

    # straps on met2: drains and vdd on the left, vdd on the right
    straps = {}
    for index, net in enumerate(MIRROR_TRACKS):
        edge = left - 0.4 - index * STRAP_PITCH
        straps[net] = (edge - STRAP_WIDTH, edge)
    outer = left - 0.4 - (len(MIRROR_TRACKS) - 1) * STRAP_PITCH - STRAP_WIDTH
    supply_left = (outer - 1.2, outer - 0.4)
    supply_right = (right + 0.4, right + 1.2)

    # drain tracks of each row, and the cascodes' tracks above the last row
    tracks = [index * ROW_PITCH + TRACK_BOTTOM for index in range(len(MIRROR_ROWS))]
    cascode_tracks = (len(MIRROR_ROWS) - 1) * ROW_PITCH + 12.58
    for bottom in tracks + [cascode_tracks]:
        end = right if bottom != cascode_tracks else 5.0
        for index, net in enumerate(MIRROR_TRACKS):
            y0 = bottom + index * TRACK_PITCH
            devices.box(cell, "met1", straps[net][0], y0, end, y0 + TRACK_WIDTH)
            devices.cuts(cell, "via1", straps[net][0] + 0.085, y0 + 0.085, straps[net][1] - 0.085, y0 + TRACK_WIDTH - 0.085, 0.15, 0.32)

    # source rails
    for index in range(len(MIRROR_ROWS)):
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
    for fingers, nets in units:
        strips, gates = devices.mos(cell, "pfet_01v8", x, base, 4.0, 0.5, fingers, head="top")
        heads += gates
        for strip, net in zip(strips, nets):
            centre = (strip[0] + strip[2]) / 2
            if net in MIRROR_TRACKS:
                drop(cell, centre - 0.21, base + 0.1, track_centre(cascode_tracks, MIRROR_TRACKS.index(net)))
            else:
                devices.via_stack(cell, centre - 0.16, base + 2.8, centre + 0.16, base + 3.9, "met1", "met2")
                devices.box(cell, "met2", centre - 0.16, base + 2.8, centre + 0.16, base + 6.4)
                devices.port(cell, "met2", centre - 0.16, base + 5.8, centre + 0.16, base + 6.4, net)
        x += devices.mos_span(fingers, 0.5) + 1.0
    devices.box(cell, "met1", heads[0][0], heads[0][1], heads[-1][2], heads[0][3])
    devices.port(cell, "met1", -width / 2 - 0.8, heads[0][1], heads[0][0], heads[0][3], "vcas")

    # n-taps beside the cascodes, fed from the vdd straps
    for side, strap in ((-1, supply_left), (1, supply_right)):
        tap = outward(side * width / 2, side, 1.0, 1.41)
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
    return cell


def ztc_finger(cell, x, y, width, length, tied):
    """One nfet finger on its own diffusion, gate joined on met1 to the tied strip
    (0 source, 1 drain); returns the met1 boxes of the free strip and of the gate head."""
    strips, gates = devices.mos(cell, "nfet_01v8", x, y, width, length, 1, head="top")
    strip, gate = strips[tied], gates[0]
    devices.box(cell, "met1", min(strip[0], gate[0]), gate[1], max(strip[2], gate[2]), gate[3])
    devices.box(cell, "met1", strip[0], strip[1], strip[2], gate[3])
    return strips[1 - tied], gate


def ztc_well(cell, x, y, count, width, length, tied, ring_bus):
    """Fingers in a row in one deep n-well, the strips tied to their gates on the top bus and
    the free strips on the bottom bus. Both tap rings take ring_bus ("top" or "bottom"), and
    the other bus leaves on met2 to the right. Returns the deep n-well box and the met2 end."""
    ring, clear, gap, bus = 0.34, 0.8, 1.0, 0.4
    span = devices.mos_span(1, length)
    inner_width = 2 * clear + count * span + (count - 1) * gap
    inner_height = 1.2 + width + 1.6
    # deep n-well edge to the p-tap ring's inner edge
    margin = 1.03 + 0.4 + ring
    x1, y1 = x + inner_width + 2 * margin, y + inner_height + 2 * margin
    well = devices.deep_nwell(cell, x, y, x1, y1)
    px0, py0, px1, py1 = well[0] + 0.4, well[1] + 0.4, well[2] - 0.4, well[3] - 0.4
    devices.guard_ring(cell, "p", px0, py0, px1, py1, ring)
    left, bottom = px0 + ring, py0 + ring
    right, top = px1 - ring, py1 - ring

    # fingers and buses
    row = bottom + 1.2
    low = (bottom + 0.3, bottom + 0.3 + bus)
    high = (row + width + 0.9, row + width + 0.9 + bus)
    for index in range(count):
        finger_x = left + clear + index * (span + gap)
        free, gate = ztc_finger(cell, finger_x, row, width, length, tied)
        devices.box(cell, "met1", free[0], low[0], free[2], free[3])
        centre = (gate[0] + gate[2]) / 2
        devices.box(cell, "met1", centre - 0.2, gate[1], centre + 0.2, high[1])
    buses = {"bottom": low, "top": high}
    for name, (b0, b1) in buses.items():
        if name == ring_bus:
            devices.box(cell, "met1", left, b0, right, b1)
        else:
            devices.box(cell, "met1", left + 0.3, b0, right - 0.3, b1)
            devices.via_stack(cell, right - 0.8, b0, right - 0.3, b1, "met1", "met2")
            devices.box(cell, "met2", right - 0.8, b0, x1 + 1.5, b1)
            other = (x1 + 1.5, b0, x1 + 1.5, b1)

    # p-tap ring onto the n-tap ring, on the left
    middle = (py0 + py1) / 2
    devices.box(cell, "met1", x + 0.2, middle - 0.3, px0, middle + 0.3)
    return (x, y, x1, y1), other


@drawn("nutrex_ztc")
def ztc():
    length = 2.0
    ztc_fingers, ztc_width = 3, 0.48
    replica_fingers, replica_width = 1, 0.42
    # deep n-well spacing (dnwell.3) with room
    spacing = 6.5

    cell = gdstk.Cell("nutrex_ztc")
    # ztc device: gate joined to the drain, p-well and n-well rings on a
    ztc_box, source = ztc_well(cell, 0.0, 0.0, ztc_fingers, ztc_width, length, 1, "top")
    # replica: gate joined to the source, p-well and n-well rings on b
    replica_x = ztc_box[2] + spacing
    replica_box, replica_source = ztc_well(cell, replica_x, 0.0, replica_fingers, replica_width,
                                           length, 0, "bottom")

    # substrate tap on s, which meets vss in the top cell
    _, s0, _, s1 = source
    middle = (ztc_box[2] + replica_x) / 2
    devices.tap(cell, "p", middle - 0.17, 0.0, middle + 0.17, replica_box[3])
    devices.box(cell, "met2", source[0], s0, middle + 0.25, s1)
    devices.via_stack(cell, middle - 0.25, s0, middle + 0.25, s1, "met1", "met2")
    devices.box(cell, "met1", middle - 0.25, s0, middle + 0.25, s1)

    # ports
    devices.port(cell, "met2", middle - 0.25, s0 - 1.0, middle + 0.25, s0, "s")
    devices.box(cell, "met2", middle - 0.25, s0 - 1.0, middle + 0.25, s1)
    _, r0, r1x, r1 = replica_source
    devices.port(cell, "met2", r1x - 0.5, r0, r1x, r1, "sr")
    devices.port(cell, "met1", 2.0, ztc_box[1] + 0.2, 3.0, ztc_box[1] + 0.54, "a")
    devices.port(cell, "met1", replica_x + 2.0, replica_box[1] + 0.2, replica_x + 3.0,
                 replica_box[1] + 0.54, "b")
    return cell


def rref_pad(cell, head):
    """Via1 pad at the centre of a resistor head, on the grid; returns its box."""
    x = devices.snap((head[0] + head[2]) / 2)
    y = devices.snap((head[1] + head[3]) / 2)
    devices.via_stack(cell, x - 0.4, y - 0.3, x + 0.4, y + 0.3, "met1", "met2")
    return (x - 0.4, y - 0.3, x + 0.4, y + 0.3)


def rref_link(cell, first, second):
    """Met1 between two resistor heads."""
    devices.box(cell, "met1", min(first[0], second[0]), min(first[1], second[1]),
                max(first[2], second[2]), max(first[3], second[3]))


@drawn("nutrex_rref")
def rref():
    segments = 129
    width, length = 1.0, 2.0
    # odd, so that every column leaves on its right
    rows = 43
    row_pitch = width + 0.6
    # marker end to the outer edge of the segment's rpm
    reach = 2.28
    column_pitch = length + 2 * reach + 1.0
    ring, clear = 0.34, 1.0

    cell = gdstk.Cell("nutrex_rref")
    columns = -(-segments // rows)
    heads = []
    dummies = []
    for column in range(columns):
        count = min(rows, segments - column * rows)
        upward = column % 2 == 0
        places = range(count) if upward else range(rows - 1, rows - 1 - count, -1)
        x = reach + column * column_pitch
        for place in places:
            heads.append(devices.res_high_po(cell, x, place * row_pitch, width, length))
        ends = (places[0] - 1, places[-1] + 1) if upward else (places[0] + 1, places[-1] - 1)
        for place in ends:
            dummies.append((place, devices.res_high_po(cell, x, place * row_pitch, width, length)))
        # one rpm and psdm box a column: the segments' own leave slivers under their spacing
        low, high = min(ends) * row_pitch - 0.29, max(ends) * row_pitch + width + 0.29
        for layer in ("rpm", "psdm"):
            devices.box(cell, layer, x - reach, low, x + length + reach, high)

    # series path: each column enters on its left and leaves on its right
    for index in range(len(heads) - 1):
        within = index % rows
        if within == rows - 1:
            rref_link(cell, heads[index][1], heads[index + 1][0])
        else:
            side = 1 if within % 2 == 0 else 0
            rref_link(cell, heads[index][side], heads[index + 1][side])

    # substrate ring on b
    left = -clear - ring
    right = (columns - 1) * column_pitch + length + 2 * reach + clear + ring
    bottom = -row_pitch - 0.29 - clear - ring
    top = rows * row_pitch + width + 0.29 + clear + ring
    devices.guard_ring(cell, "p", left, bottom, right, top, ring)

    # dummies shorted on met2 and tied to b
    for place, (head_left, head_right) in dummies:
        pads = [rref_pad(cell, head) for head in (head_left, head_right)]
        devices.box(cell, "met2", pads[0][0], pads[0][1], pads[1][2], pads[1][3])
        if place < 0:
            devices.box(cell, "met1", head_right[0], bottom, head_right[2], head_right[3])
        elif place >= rows:
            devices.box(cell, "met1", head_right[0], head_right[1], head_right[2], top)
        else:
            devices.box(cell, "met1", head_right[0], head_right[1], right, head_right[3])

    # ports
    end = heads[-1][1 if (segments - 1) % rows % 2 == 0 else 0]
    for name, head in (("p", heads[0][0]), ("n", end)):
        devices.port(cell, "met2", *rref_pad(cell, head), name)
    devices.port(cell, "met1", left + 2.0, bottom, left + 3.0, bottom + ring, "b")
    return cell


def li_run(cell, contact, y):
    """Li over a licon row, run up or down to y."""
    x0, y0, x1, y1 = contact
    return devices.box(cell, "li", x0, min(y0 - 0.08, y), x1, max(y1 + 0.08, y))


def li_join(cell, first, second):
    """Li over two licon rows at one height and the gap between them."""
    return devices.box(cell, "li", min(first[0], second[0]), first[1] - 0.08,
                       max(first[2], second[2]), first[3] + 0.08)


def contact_centre(contact):
    x0, y0, x1, y1 = contact
    return (x0 + x1) / 2, (y0 + y1) / 2


@drawn("nutrex_bias")
def bias():
    cell = gdstk.Cell("nutrex_bias")
    width, length, pitch = FINGER_WIDTH, FINGER_LENGTH, FINGER_PITCH
    left, right = -0.6, 5.5

    # pmos: six copies of the mirror finger on vg, then the vcas diode on its own gate
    row = 5.4
    copies, _ = devices.comb(cell, "pfet_01v8", 0.0, row, width, length, 6, pitch, (0.5, 0.13))
    diode_x = 5 * pitch + width + 0.53
    diode, _ = devices.comb(cell, "pfet_01v8", diode_x, row, width, length, 1, pitch, (0.13, 0.5))
    devices.box(cell, "psdm", 5 * pitch + width, row - 0.415, diode_x, row + length + 0.415)

    # nmos: vbn diode under the copies, its copy into the vcas diode under that diode
    nmos_width = 1.0
    diode_n = 1.5
    copy_n = diode_x + width / 2 - nmos_width / 2
    nmos, _ = devices.comb(cell, "nfet_01v8", diode_n, 0.0, nmos_width, 4.0, 2, copy_n - diode_n,
                           (0.5, 0.13))

    # vss: p-tap and source rail
    devices.tap(cell, "p", left, -1.0, right, -0.59)
    devices.box(cell, "li", left, -1.0, right, 0.02)

    # vdd: n-tap and source rail, n-well
    top = row + length
    devices.tap(cell, "n", left, top + 0.59, right, top + 1.0)
    devices.box(cell, "li", left, top - 0.02, right, top + 1.0)
    devices.box(cell, "nwell", left - 0.18, row - 0.57, right + 0.18, top + 1.18)

    # vbn: copies' drains, the nmos diode's drain and both nmos gates
    bar = li_join(cell, copies[0][0], copies[-1][0])
    li_run(cell, nmos[0][1], bar[1] + 0.1)
    gate_li, _ = devices.poly_column(cell, diode_n - 0.45, 0.4, 3.6)
    devices.box(cell, "li", gate_li[0], gate_li[1], gate_li[2], bar[3])
    x, y = contact_centre(copies[2][0])
    devices.port(cell, "met1", *devices.mcon_pad(cell, x + pitch / 2, y), "vbn")

    # vcas: the diode's drain and gate, and the nmos copy's drain
    li_run(cell, nmos[1][1], diode[0][0][3])
    column = diode_x + width + 0.28
    gate_li, gate_metal = devices.poly_column(cell, column, row + 0.4, top - 0.4)
    x0, y0, _, y1 = diode[0][0]
    devices.box(cell, "li", x0, y0 - 0.08, gate_li[2], y1 + 0.08)
    devices.box(cell, "li", gate_li[0], y0 - 0.08, gate_li[2], gate_li[1])
    devices.port(cell, "met1", *gate_metal, "vcas")

    # vg: the copies' gate
    _, gate_metal = devices.poly_column(cell, -0.45, row + 0.4, top - 0.4)
    devices.port(cell, "met1", *gate_metal, "vg")

    devices.port(cell, "met1", left + 0.5, top + 0.59, left + 1.5, top + 1.0, "vdd")
    devices.port(cell, "met1", left + 0.5, -1.0, left + 1.5, -0.59, "vss")
    return cell


@drawn("nutrex_startup")
def startup():
    cell = gdstk.Cell("nutrex_startup")
    width, pitch = FINGER_WIDTH, FINGER_PITCH
    left, right = -1.5, 8.6

    # weak sink: ten fingers in series under one gate on vdd, ns at the top of the first
    # and vss at the top of the last
    sink, _ = devices.comb(cell, "nfet_01v8", 0.0, 0.0, width, 18.0, 10, pitch, (0.5, 0.13))
    for index in range(9):
        end = 0 if index % 2 == 0 else 1
        li_join(cell, sink[index][end], sink[index + 1][end])
    _, sink_gate = devices.poly_column(cell, -0.45, 0.4, 17.6)
    devices.tap(cell, "p", left, -1.0, right, -0.59)

    # vss rail over the sink, sources of the inverter's nmos and of the pull-down above it
    rail = 18.59
    devices.tap(cell, "p", 0.6, rail, right, rail + 0.41)
    base = rail + 1.0
    devices.box(cell, "li", 0.6, rail, right, base + 0.02)
    li_run(cell, sink[9][1], rail + 0.2)
    inverter_n, _ = devices.comb(cell, "nfet_01v8", 1.5, base, width, 1.0, 1, pitch, (0.5, 0.13))
    pull, _ = devices.comb(cell, "nfet_01v8", 3.0, base, width, 1.0, 1, pitch, (0.5, 0.13))
    # the bottom tap joins the rail on the right
    devices.box(cell, "met1", right - 0.4, -1.0, right, rail + 0.41)

    # pmos: cascode, sense fingers above it, then the inverter's pmos and the bias feed
    cascode_y = base + 2.57
    cascode_x = 1.1
    cascode, _ = devices.comb(cell, "pfet_01v8", cascode_x, cascode_y, 4.0, 0.5, 1, pitch,
                              (0.13, 0.5))
    sense_y = cascode_y + 1.38
    length = FINGER_LENGTH
    sense, _ = devices.comb(cell, "pfet_01v8", 0.0, sense_y, width, length, 8, pitch, (0.5, 0.13))
    devices.box(cell, "psdm", cascode_x - 0.125, cascode_y + 0.79, cascode_x + 4.125,
                sense_y - 0.29)
    top = sense_y + length
    feed_x, inverter_x = 6.3, 7.25
    feed, _ = devices.comb(cell, "pfet_01v8", feed_x, top - 4.0, width, 4.0, 1, pitch, (0.5, 0.13))
    inverter_p, _ = devices.comb(cell, "pfet_01v8", inverter_x, top - 1.0, width, 1.0, 1, pitch,
                                 (0.13, 0.5))
    devices.box(cell, "psdm", feed_x + width, top - 1.29 - 0.125, inverter_x, top + 0.415)
    devices.tap(cell, "n", left, top + 0.59, right, top + 1.0)
    devices.box(cell, "li", 0.0, top - 0.02, right, top + 1.0)
    devices.box(cell, "nwell", left - 0.18, cascode_y - 0.57, right + 0.18, top + 1.18)

    # nsc: sense drains onto the cascode's source
    li_join(cell, sense[0][0], sense[-1][0])
    x0, y0, x1, y1 = cascode[0][1]
    devices.box(cell, "li", x0, y0 - 0.08, x1, sense[0][0][3] + 0.08)

    # ns: first sink finger, cascode drain, both inverter gates and the feed's gate
    x0, y0, x1, y1 = cascode[0][0]
    bar = devices.box(cell, "li", sink[0][1][0], y0 - 0.08, x1, y1 + 0.08)
    li_run(cell, sink[0][1], bar[3])
    gate_li, _ = devices.poly_column(cell, 1.05, base + 0.415, base + 0.585)
    devices.box(cell, "li", sink[0][1][0], base + 0.35, gate_li[2], base + 0.65)
    pad = devices.mcon_pad(cell, x1 - 0.2, (y0 + y1) / 2)
    feed_li, feed_metal = devices.poly_column(cell, feed_x - 0.45, top - 3.6, top - 0.4)
    inverter_li, inverter_metal = devices.poly_column(cell, inverter_x + width + 0.28,
                                                      top - 0.585, top - 0.415)
    low = cascode_y - 0.7
    devices.box(cell, "met1", pad[0], low, pad[2], pad[3])
    devices.box(cell, "met1", pad[0], low, feed_metal[2], low + 0.3)
    devices.box(cell, "met1", feed_metal[0], low, feed_metal[2], inverter_metal[3])
    devices.box(cell, "met1", feed_metal[0], inverter_metal[1], inverter_metal[2],
                inverter_metal[3])

    # st: inverter drains and the pull-down's gate, on met2 to the top
    st_li, st_metal = devices.poly_column(cell, 2.55, base + 0.415, base + 0.585)
    x0, y0, x1, y1 = inverter_n[0][1]
    devices.box(cell, "li", x0, y0 - 0.08, st_li[2], y1 + 0.08)
    devices.box(cell, "li", st_li[0], st_li[1], st_li[2], y1 + 0.08)
    low = devices.via1_pad(cell, (st_metal[0] + st_metal[2]) / 2, base + 0.5)
    x0, y0, x1, y1 = inverter_p[0][0]
    devices.box(cell, "li", x0, y0 - 0.12, x1, y1 + 0.08)
    x, y = contact_centre(inverter_p[0][0])
    devices.mcon_pad(cell, x, y)
    high = devices.via1_pad(cell, x, y)
    trunk = 8.25
    devices.box(cell, "met2", low[0], low[1], trunk + 0.15, low[3])
    devices.box(cell, "met2", trunk - 0.15, low[1], trunk + 0.15, high[3])
    devices.box(cell, "met2", high[0], high[1], trunk + 0.15, high[3])

    # vg: pull-down drain up the left side to the sense gate
    x0, y0, x1, y1 = pull[0][1]
    devices.box(cell, "li", x0, y0 - 0.08, x1, y1 + 0.12)
    x, y = contact_centre(pull[0][1])
    pad = devices.mcon_pad(cell, x, y)
    _, sense_gate = devices.poly_column(cell, -0.45, sense_y + 0.4, top - 0.4)
    devices.box(cell, "met1", -0.9, pad[1], pad[2], pad[3])
    devices.box(cell, "met1", -0.9, pad[1], -0.6, sense_gate[3])
    devices.box(cell, "met1", -0.9, sense_gate[1], sense_gate[2], sense_gate[3])
    devices.port(cell, "met1", -0.9, sense_gate[1] - 1.0, -0.6, sense_gate[1] - 0.5, "vg")

    # vdd on the sink's gate, up the left edge to the n-tap
    devices.box(cell, "met1", left, sink_gate[1], sink_gate[2], sink_gate[3])
    devices.box(cell, "met1", left, sink_gate[1], left + 0.4, top + 1.0)

    # vbn: the feed's drain
    x0, y0, x1, y1 = feed[0][0]
    devices.box(cell, "li", x0, y0 - 0.12, x1, y1 + 0.08)
    x, y = contact_centre(feed[0][0])
    devices.port(cell, "met1", *devices.mcon_pad(cell, x, y), "vbn")

    # vcas: the cascode's gate
    _, cascode_gate = devices.poly_column(cell, cascode_x + 4.28, cascode_y + 0.165,
                                          cascode_y + 0.335)
    devices.port(cell, "met1", *cascode_gate, "vcas")

    devices.port(cell, "met1", left, top + 0.59, left + 1.0, top + 1.0, "vdd")
    devices.port(cell, "met1", left, -1.0, left + 1.0, -0.59, "vss")
    return cell


# trim logic widths, as in the schematic
INVERTER_WN, INVERTER_WP = 0.42, 1.0
SWITCH_W = 0.42

# trim rows, A on sa and B on sb, each bit on its own poly
# Each row holds half of every bit, and the upper row mirrors the lower one about the tracks with
# A and B exchanged, so that both sides of a bit see the same neighbours. Bit 0 is two fingers in
# series on each side, a and b on vdd in the lower row and joined across the tracks to the
# output fingers above them.
TRIM_ROWS = (
    (("5", "ABBAABBAABBAABBA"), ("4", "ABBAABBA"), ("3", "ABBA"), ("2", "AB"), ("1", "A"), ("0", "ab")),
    (("5", "BAABBAABBAABBAAB"), ("4", "BAABBAAB"), ("3", "BAAB"), ("2", "BA"), ("1", "B"), ("0", "ab")),
)
TRIM_GAP = 0.86
TRIM_TRACKS = 10.4
TRIM_SPAN = 22.2

# logic: one column a device, nmos gates up and pmos gates down across a channel
TRIM_BIT_PITCH = 4.8
TRIM_COLUMN = 1.2
TRIM_CHANNEL = 2.5
TRIM_LEVEL = 0.7


def trim_row(cell, groups, base, direction, tracks, floating):
    """One row of trim fingers with their gate edge at base, running up (direction 1) or down,
    each bit's poly contacted on its left, a dummy at each end, the n-tap and vdd rail outside
    and the drains dropped to the tracks. Fingers named in floating keep their outer contact
    off the rail. Returns the fingers (bit, name, x), each bit's contact x and the tap's ends."""
    def y(u):
        return base + direction * u

    def ubox(layer, x0, u0, x1, u1):
        return devices.box(cell, layer, x0, y(u0), x1, y(u1))

    def ucuts(layer, x0, u0, x1, u1, size, pitch):
        y0, y1 = sorted((y(u0), y(u1)))
        devices.cuts(cell, layer, x0, y0, x1, y1, size, pitch)

    width, length, end = FINGER_WIDTH, FINGER_LENGTH, FINGER_END
    fingers, contacts = [], {}
    x = 0.0
    for bit, pattern in groups:
        first = x
        fingers += [(bit, name, first + index * FINGER_PITCH) for index, name in enumerate(pattern)]
        last = first + (len(pattern) - 1) * FINGER_PITCH + width
        ubox("poly", first - 0.5, 0.0, last + 0.13, length)
        ucuts("licon", first - 0.45, 0.3, first - 0.28, 9.7, 0.17, 0.34)
        ubox("li", first - 0.45, 0.245, first - 0.28, 9.755)
        ubox("npc", first - 0.55, 0.2, first - 0.18, 9.8)
        ucuts("mcon", first - 0.45, 3.9, first - 0.28, 6.1, 0.17, 0.36)
        ubox("met1", first - 0.51, 3.8, first - 0.22, 6.2)
        ucuts("via1", first - 0.44, 3.9, first - 0.29, 6.1, 0.15, 0.32)
        contacts[bit] = first - 0.365
        x = last + TRIM_GAP
    first, last = fingers[0][2], fingers[-1][2] + width

    for bit, name, x in fingers:
        ubox("diffusion", x, -end, x + width, length + end)
        ubox("licon", x + 0.125, -0.23, x + 0.295, -0.06)
        ubox("licon", x + 0.125, length + 0.06, x + 0.295, length + 0.23)
        if name in tracks:
            drop(cell, x, y(length + end - 0.31), tracks[name])
    ubox("psdm", first - 0.125, -end - 0.125, last + 0.125, length + end + 0.125)

    # dummies, gate and both ends on vdd
    for edge, side in ((first, -1), (last, 1)):
        dummy = outward(edge, side, 0.9, 1.32)
        ubox("diffusion", dummy[0], -end, dummy[1], length + end)
        poly = outward(edge, side, 0.75, 1.82)
        ubox("poly", poly[0], 0.0, poly[1], length)
        implant = outward(edge, side, 0.775, 1.445)
        ubox("psdm", implant[0], -end - 0.125, implant[1], length + end + 0.125)
        contact = outward(edge, side, 1.025, 1.195)
        ubox("licon", contact[0], -0.23, contact[1], -0.06)
        ubox("licon", contact[0], length + 0.06, contact[1], length + 0.23)
        column = outward(edge, side, 1.6, 1.77)
        ucuts("licon", column[0], 0.3, column[1], 9.7, 0.17, 0.34)
        npc = outward(edge, side, 1.5, 1.87)
        ubox("npc", npc[0], 0.2, npc[1], 9.8)
        ubox("li", column[0], -1.0, column[1], length + end + 0.02)
        strap = outward(edge, side, 1.025, 1.77)
        ubox("li", strap[0], length + end - 0.31, strap[1], length + end + 0.02)

    # n-tap and vdd rail, open round the floating contacts
    left, right = first - 1.9, last + 1.9
    y0, y1 = sorted((y(-1.0), y(-0.59)))
    devices.tap(cell, "n", left, y0, right, y1)
    gaps = [(x - 0.045, x + width + 0.045) for _, name, x in fingers if name in floating]
    start = left
    for gap_left, gap_right in sorted(gaps):
        ubox("li", start, -0.59, gap_left, 0.02)
        start = gap_right
    ubox("li", start, -0.59, right, 0.02)
    return fingers, contacts, (left, right)


def trim_logic(cell, x, y):
    """Pin inverter, second inverter, transmission gate and pull-up of one bit, nmos from y with
    gates up, pmos above the channel with gates down. Returns the trim pad, the x of the g line
    and the x of the two vg stubs."""
    column = [x + index * TRIM_COLUMN for index in range(4)]
    top = y + INVERTER_WN
    base = top + TRIM_CHANNEL
    n = [devices.short_mos(cell, "nfet_01v8", column[index], y, INVERTER_WN, head="top")
         for index in range(3)]
    p = [devices.short_mos(cell, "pfet_01v8", column[index], base, w, head="bottom")
         for index, w in enumerate((INVERTER_WP, INVERTER_WP, SWITCH_W, SWITCH_W))]
    # the inverters' and the switch's gates joined in poly across the channel
    for c in column[:3]:
        centre = c + 0.365
        devices.box(cell, "poly", centre - 0.135, top + 0.4, centre + 0.135, base - 0.4)

    def strip(device, side):
        x0, _, x1, _ = device[0][side]
        return (x0 + x1) / 2

    def head(device):
        x0, _, x1, _ = device[1][0]
        return (x0 + x1) / 2

    # supplies: nmos sources down to vss, pmos sources up to vdd
    for device in n[:2]:
        x0, y0, x1, _ = device[0][0]
        devices.box(cell, "met1", x0, y - 0.5, x1, y0 + 0.1)
    for device in p[:3]:
        x0, _, x1, y1 = device[0][0]
        devices.box(cell, "met1", x0, y1 - 0.1, x1, base + INVERTER_WP + 0.55)

    # nb and b: drains joined on met2, then to the gates on met1 levels in the channel
    first, second = top + 0.95, top + 1.5
    for index, level, gate in ((0, first, head(p[3])), (1, second, head(n[2]))):
        x_strip = strip(n[index], 1)
        devices.via1_pad(cell, x_strip, y + 0.21, 0.13)
        devices.via1_pad(cell, x_strip, base + 0.5, 0.13)
        devices.via1_pad(cell, x_strip, level, 0.13)
        devices.box(cell, "met2", x_strip - 0.13, y + 0.05, x_strip + 0.13, base + 0.66)
        devices.box(cell, "met1", x_strip - 0.13, level - 0.115, gate + 0.115, level + 0.115)
    g1 = head(n[1])
    devices.box(cell, "met1", g1 - 0.115, top + 0.3, g1 + 0.115, first + 0.115)
    g3 = head(p[3])
    devices.box(cell, "met1", g3 - 0.115, first - 0.115, g3 + 0.115, base - 0.3)
    g2 = head(n[2])
    devices.box(cell, "met1", g2 - 0.115, second - 0.115, g2 + 0.115, base - 0.3)

    # g: transmission gate and pull-up drains
    g = strip(n[2], 1)
    devices.via1_pad(cell, g, y + 0.21, 0.13)
    devices.via1_pad(cell, g, base + 0.21, 0.13)
    devices.box(cell, "met1", p[2][0][1][0], base + 0.05, p[3][0][0][2], base + 0.37)

    # vg: transmission gate sources
    vg_n, vg_p = strip(n[2], 0), strip(p[3], 1)
    devices.via1_pad(cell, vg_n, y + 0.21, 0.13)
    devices.via1_pad(cell, vg_p, base + 0.21, 0.13)
    return n[0][1][0], g, (vg_n, vg_p)


@drawn("nutrex_trim")
def trim():
    cell = gdstk.Cell("nutrex_trim")
    logic_y = 0.0
    # the lower row's n-tap 0.35 above the logic's pmos
    lower = logic_y + INVERTER_WN + TRIM_CHANNEL + INVERTER_WP + 1.35
    upper = lower + TRIM_SPAN
    centres = [lower + TRIM_TRACKS + index * TRACK_PITCH + TRACK_WIDTH / 2 for index in range(3)]
    sa_low, sb, sa_high = centres
    fingers, contacts, (left, right) = trim_row(cell, TRIM_ROWS[0], lower, 1,
                                                {"A": sa_low, "B": sb}, "")
    upper_fingers, _, _ = trim_row(cell, TRIM_ROWS[1], upper, -1, {"A": sa_high, "B": sb}, "ab")
    last = fingers[-1][2] + FINGER_WIDTH

    # tracks, the two sa tracks joined on met2 at the left
    start = left - 0.9
    for centre in centres:
        devices.box(cell, "met1", start, centre - TRACK_WIDTH / 2, last + 0.3, centre + TRACK_WIDTH / 2)
    strap = left - 0.64
    devices.box(cell, "met2", strap - 0.16, sa_low - 0.16, strap + 0.16, sa_high + 0.16)
    for centre in (sa_low, sa_high):
        devices.box(cell, "via1", strap - 0.075, centre - 0.075, strap + 0.075, centre + 0.075)

    # bit 0 pairs joined in li across the tracks, the upper fingers' outer ends to their tracks
    reach = FINGER_LENGTH + FINGER_END - 0.31
    for _, name, x in [f for f in upper_fingers if f[1] in "ab"]:
        devices.box(cell, "li", x + 0.125, lower + reach, x + 0.295, upper - reach)
        devices.box(cell, "li", x + 0.125, upper - 0.02, x + 0.295, upper + 0.31)
        devices.box(cell, "mcon", x + 0.125, upper + 0.06, x + 0.295, upper + 0.23)
        devices.box(cell, "met1", x + 0.05, upper - 0.015, x + 0.37, upper + 0.305)
        centre = x + 0.21
        devices.box(cell, "via1", centre - 0.075, upper + 0.07, centre + 0.075, upper + 0.22)
        track = sa_high if name == "a" else sb
        devices.box(cell, "met2", x + 0.05, track - 0.16, x + 0.37, upper + 0.305)
        devices.box(cell, "via1", centre - 0.075, track - 0.075, centre + 0.075, track + 0.075)

    # logic, one bit under each stretch of the rows, MSB on the left
    bits = [bit for bit, _ in TRIM_ROWS[0]]
    outputs, stubs = {}, []
    for index, bit in enumerate(bits):
        pad, g, vg = trim_logic(cell, left + 0.5 + index * TRIM_BIT_PITCH, logic_y)
        devices.port(cell, "met1", *pad, f"trim{bit}")
        outputs[bit] = g
        stubs.append(vg)
    logic_left = left + 0.5
    logic_right = left + 0.5 + (len(bits) - 1) * TRIM_BIT_PITCH + 3 * TRIM_COLUMN + 0.73

    # gate lines, met2 up from each bit's logic to its level, met3 across, met2 through both rows
    levels = {bit: lower + 0.4 + int(bit) * TRIM_LEVEL for bit in bits}
    starts = {bit: min(levels[bit] - 0.185, lower + 3.8) for bit in bits}
    for bit in bits:
        for other in bits:
            close = abs(outputs[bit] - contacts[other]) < 0.45
            if other != bit and close and starts[other] < levels[bit] + 0.35:
                raise ValueError(f"trim: gate line {bit} meets the contact column of bit {other}")
    for bit in bits:
        g, c = outputs[bit], contacts[bit]
        level = levels[bit]
        devices.box(cell, "met2", g - 0.13, logic_y + 0.05, g + 0.13, level)
        devices.via2_pad(cell, g, level)
        devices.via2_pad(cell, c, level)
        devices.box(cell, "met3", min(g, c) - 0.2, level - 0.2, max(g, c) + 0.2, level + 0.2)
        devices.box(cell, "met2", c - 0.16, starts[bit], c + 0.16, upper - 3.8)

    # vg bus on met3 across the channel
    channel = logic_y + INVERTER_WN + 1.225
    pmos_stub = logic_y + INVERTER_WN + TRIM_CHANNEL + 0.21
    for nmos, pmos in stubs:
        devices.box(cell, "met2", nmos - 0.13, logic_y + 0.21, nmos + 0.13, channel)
        devices.box(cell, "met2", pmos - 0.13, channel, pmos + 0.13, pmos_stub)
        devices.via2_pad(cell, nmos, channel)
        devices.via2_pad(cell, pmos, channel)
    west, east = stubs[0][0] - 0.2, stubs[-1][1] + 0.2
    devices.box(cell, "met3", west, channel - 0.2, east, channel + 0.2)
    devices.port(cell, "met3", west, channel - 0.2, west + 0.5, channel + 0.2, "vg")

    # implants, npc and well of the logic
    n_top = logic_y + INVERTER_WN
    p_base = n_top + TRIM_CHANNEL
    devices.box(cell, "nsdm", logic_left - 0.125, logic_y - 0.125, logic_right + 0.125, n_top + 0.125)
    devices.box(cell, "psdm", logic_left - 0.125, p_base - 0.125, logic_right + 0.125, p_base + INVERTER_WP + 0.125)
    devices.box(cell, "npc", logic_left, n_top + 0.16, logic_right, n_top + 0.53)
    devices.box(cell, "npc", logic_left, p_base - 0.53, logic_right, p_base - 0.16)
    devices.box(cell, "nwell", left - 0.3, p_base - 0.4, right + 0.3, upper + 1.3)

    # vss tap under the logic, vdd strap joining the n-taps on the right
    devices.tap(cell, "p", left, logic_y - 0.76, right, logic_y - 0.35)
    devices.box(cell, "met1", right - 0.4, lower - 1.0, right, upper + 1.0)

    # ports
    devices.port(cell, "met1", start, sa_low - TRACK_WIDTH / 2, start + 0.4, sa_low + TRACK_WIDTH / 2, "sa")
    devices.port(cell, "met1", start, sb - TRACK_WIDTH / 2, start + 0.4, sb + TRACK_WIDTH / 2, "sb")
    devices.port(cell, "met1", right - 0.4, lower - 1.0, right, lower - 0.59, "vdd")
    devices.port(cell, "met1", left, logic_y - 0.76, left + 1.0, logic_y - 0.35, "vss")
    return cell


def write(name: str, out: Path) -> Path:
    top = DRAWN[name]()
    library = gdstk.Library(unit=1e-6, precision=5e-9)
    library.add(top, *top.dependencies(True))
    path = out / f"{name}.gds"
    library.write_gds(str(path))
    return path


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="write the drawn core cells as GDS")
    parser.add_argument("--out", default="build/gds")
    parser.add_argument("cells", nargs="*", help="cells to write (default: every drawn cell)")
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    names = args.cells or sorted(DRAWN)
    unknown = [n for n in names if n not in DRAWN]
    if unknown:
        print(f"core.py: not drawn: {' '.join(unknown)}", file=sys.stderr)
        return 1
    for name in names:
        print(write(name, out))
    return 0


if __name__ == "__main__":
    sys.exit(main())

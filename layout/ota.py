"""nutrex_ota: one-stage folded cascode, every device one finger on its own diffusion."""
from __future__ import annotations

import sys

import gdstk

import devices
import output


# schematic devices: kind, W, L, drain, gate, source (um)
DEVICES = {
    "XMB0": ("nfet_01v8", 1, 4, "vbp", "vbn", "vss"),
    "XMB1": ("pfet_01v8_lvt", 16, 4, "vbp", "vbp", "vdd"),
    "XMT1": ("pfet_01v8_lvt", 16, 4, "tail", "vbp", "vdd"),
    "XMT2": ("pfet_01v8_lvt", 16, 4, "tail", "vbp", "vdd"),
    "XMT3": ("pfet_01v8_lvt", 16, 4, "tail", "vbp", "vdd"),
    "XMT4": ("pfet_01v8_lvt", 16, 4, "tail", "vbp", "vdd"),
    "XMT5": ("pfet_01v8_lvt", 16, 4, "tail", "vbp", "vdd"),
    "XMT6": ("pfet_01v8_lvt", 16, 4, "tail", "vbp", "vdd"),
    "XM1A": ("pfet_01v8_lvt", 16, 2, "fo", "inn", "tail"),
    "XM1B": ("pfet_01v8_lvt", 16, 2, "fo", "inn", "tail"),
    "XM2A": ("pfet_01v8_lvt", 16, 2, "fd", "inp", "tail"),
    "XM2B": ("pfet_01v8_lvt", 16, 2, "fd", "inp", "tail"),
    "XMS1A": ("nfet_01v8", 2, 8, "fo", "vbn", "vss"),
    "XMS1B": ("nfet_01v8", 2, 8, "fo", "vbn", "vss"),
    "XMS1C": ("nfet_01v8", 2, 8, "fo", "vbn", "vss"),
    "XMS1D": ("nfet_01v8", 2, 8, "fo", "vbn", "vss"),
    "XMS2A": ("nfet_01v8", 2, 8, "fd", "vbn", "vss"),
    "XMS2B": ("nfet_01v8", 2, 8, "fd", "vbn", "vss"),
    "XMS2C": ("nfet_01v8", 2, 8, "fd", "vbn", "vss"),
    "XMS2D": ("nfet_01v8", 2, 8, "fd", "vbn", "vss"),
    "XMN1": ("nfet_01v8", 8, 2, "out", "vbnc", "fo"),
    "XMN2": ("nfet_01v8", 8, 2, "cd", "vbnc", "fd"),
    "XML1": ("pfet_01v8_lvt", 16, 8, "pd", "cd", "vdd"),
    "XML2": ("pfet_01v8_lvt", 16, 8, "po", "cd", "vdd"),
    "XMP1": ("pfet_01v8_lvt", 32, 2, "cd", "vbpc", "pd"),
    "XMP2": ("pfet_01v8_lvt", 32, 2, "out", "vbpc", "po"),
    "XMBN0": ("pfet_01v8_lvt", 8, 4, "vbnc", "vbp", "vdd"),
    "XMBN1": ("nfet_01v8", 0.42, 16, "vbnc", "vbnc", "vss"),
    "XMBP0": ("nfet_01v8", 1, 8, "vbpc", "vbn", "vss"),
    "XMBP1": ("pfet_01v8_lvt", 1, 8, "vbpc", "vbpc", "vdd"),
}

# pair dummies: a half's size, every terminal on tail, so that LVS drops them
DUMMY = "dummy"

# a row of taps in a band, under the hooks that cross it (li alone, no met1)
TAP = "tap"

# devices drawn with the drain on the right
MIRRORED = {"XM2A", "XM1B", "XMS1B", "XMS2B", "XMS1D", "XMS2D", "XMN1", "XMN2", "XMP2", "XMP1"}

# blocks from the bottom: guard ring kind, ring net, then bands of met2 buses (nets from the
# bottom up) and rows of devices with the side of their gate heads
BLOCKS = (
    ("n", "tail", (
        ("band", ("fo", "fd", "tail")),
        ("row", "top", "centre", (DUMMY, "XM1A", "XM2A", "XM2B", "XM1B", DUMMY)),
        ("band", ("tail", "inp", "inn")),
    )),
    ("p", "vss", (
        ("band", ("vbn",)),
        ("row", "bottom", "centre", ("XMS1A", "XMS2A", "XMS2B", "XMS1B")),
        ("band", ("fo", "vss", "fd", "vbn")),
        ("row", "bottom", "centre", ("XMS2C", "XMS1C", "XMS1D", "XMS2D")),
        ("band", ("fo", "vss", "fd", TAP, "vbn", "vbnc")),
        ("row", "bottom", "right", ("XMB0", "XMBP0", "XMBN1", "XMN2", "XMN1")),
        ("band", ("vss", "vbp", "vbpc", "vbnc", "fo", "fd", "cd", "out")),
    )),
    ("n", "vdd", (
        ("band", ("out", "cd", "vbpc", "vbnc", "pd", "po", "vdd")),
        ("row", "top", "right", ("XMBN0", "XMBP1", "XML1", "XML2", "XMP1", "XMP2")),
        ("band", ("cd", "vbpc", TAP, "vbp")),
        ("row", "bottom", "centre", ("XMT1", "XMT2", "XMT3", "XMB1", "XMT4", "XMT5", "XMT6")),
        ("band", ("vdd", "tail", "vbp")),
    )),
)

# met3 trunk columns: west ones between the pair block and the nmos block, east ones beyond
WEST = ("fo", "fd", "tail", "vbn")
EAST = ("vbnc", "vbp", "vbpc", "cd")

BUS = 0.5
PITCH = 1.0
TRUNK = 0.5
GAP = 1.0
CLEAR = 0.8
RING = 0.34
INSET = 0.9
BLOCK_GAP = 2.0
SIDE = 6.0
MARGIN = RING + INSET


def hook(cell, metal, y):
    """Run met1 from a box's centre to the bus at y and drop a via1 on the bus; returns x."""
    x0, y0, x1, y1 = metal
    centre = (x0 + x1) / 2
    low, high = min(y0, y - BUS / 2), max(y1, y + BUS / 2)
    devices.box(cell, "met1", centre - 0.16, low, centre + 0.16, high)
    devices.cuts(cell, "via1", centre - 0.075, y - BUS / 2 + 0.085,
                 centre + 0.075, y + BUS / 2 - 0.085, 0.15, 0.32)
    return centre


def ring_tie(cell, x0, x1, y):
    """Via1 from a met2 bus onto a tap ring side between x0 and x1."""
    devices.cuts(cell, "via1", x0 + 0.085, y - BUS / 2 + 0.085,
                 x1 - 0.085, y + BUS / 2 - 0.085, 0.15, 0.32)


def tap_row(cell, kind, x0, x1, y):
    """Tap strip across a block at y with licon and li only; its ends join the ring's li."""
    implant = "nsdm" if kind == "n" else "psdm"
    low, high = y - RING / 2, y + RING / 2
    devices.box(cell, "tap", x0, low, x1, high)
    devices.box(cell, implant, x0 - 0.125, low - 0.125, x1 + 0.125, high + 0.125)
    devices.cuts(cell, "licon", x0 + RING + 0.2, low + 0.06, x1 - RING - 0.2, high - 0.06, 0.17, 0.34)
    devices.box(cell, "li", x0, low, x1, high)


def column_tap(cell, kind, x, y0, y1):
    """Upright tap strip centred on x from y0 to y1 with licon and li."""
    implant = "nsdm" if kind == "n" else "psdm"
    low, high = x - RING / 2, x + RING / 2
    devices.box(cell, "tap", low, y0, high, y1)
    devices.box(cell, implant, low - 0.125, y0 - 0.125, high + 0.125, y1 + 0.125)
    devices.cuts(cell, "licon", low + 0.06, y0 + 0.12, high - 0.06, y1 - 0.12, 0.17, 0.34)
    devices.box(cell, "li", low, y0, high, y1)


def size(name):
    return DEVICES["XM1A"] if name == DUMMY else DEVICES[name]


def nets(name):
    """Drain, gate and source of a device."""
    return ("tail",) * 3 if name == DUMMY else DEVICES[name][3:]


def row_width(names):
    return sum(devices.mos_span(1, size(name)[2]) for name in names) + GAP * (len(names) - 1)


def block_width(steps):
    return max(row_width(step[3]) for step in steps if step[0] == "row") + 2 * MARGIN


def draw_block(kind, ring_net, steps, width):
    """One block in its own frame, ring at the origin: devices, hooks, ring and its net's
    buses. Returns the cell, its height and the other buses as (net, y) -> hook xs."""
    cell = gdstk.Cell("block")
    buses = {}
    y = MARGIN
    pending = []
    band = {}
    for step in steps:
        if step[0] == "band":
            band = {}
            for net in step[1]:
                centre = y + BUS / 2
                if net == TAP:
                    tap_row(cell, kind, 0.0, width, centre)
                else:
                    band[net] = centre
                    buses[(net, centre)] = []
                y += PITCH
            y += CLEAR - (PITCH - BUS)
            # strips or gates of the row below hook up into this band
            for metal, net in pending:
                buses[(net, band[net])].append(hook(cell, metal, band[net]))
            pending = []
            continue
        _, head, align, names = step
        tallest = max(size(name)[1] for name in names)
        span = row_width(names)
        x = width - MARGIN - span if align == "right" else (width - span) / 2
        # devices level on the strip side: short strip hooks, the gate hooks cross the room
        for name in names:
            model, w, length = size(name)[:3]
            drain, gate, source = nets(name)
            bottom = y + tallest - w if head == "bottom" else y
            strips, gates = devices.mos(cell, model, x, bottom, w, length, 1, head=head)
            left, right = (source, drain) if name in MIRRORED else (drain, source)
            below = [(gates[0], gate)] if head == "bottom" else [(strips[0], left), (strips[1], right)]
            above = [(strips[0], left), (strips[1], right)] if head == "bottom" else [(gates[0], gate)]
            for metal, net in below:
                buses[(net, band[net])].append(hook(cell, metal, band[net]))
            pending += above
            x += devices.mos_span(1, length) + GAP
            # a tap in each gap keeps every diffusion within 15 um of one
            if name != names[-1]:
                column_tap(cell, kind, x - GAP / 2, y, y + tallest)
        y += tallest + CLEAR
    height = y - CLEAR + MARGIN
    devices.guard_ring(cell, kind, 0.0, 0.0, width, height)
    for net, centre in list(buses):
        if net == ring_net:
            devices.box(cell, "met2", 0.0, centre - BUS / 2, width, centre + BUS / 2)
            ring_tie(cell, 0.0, RING, centre)
            ring_tie(cell, width - RING, width, centre)
    return cell, height, buses


def draw():
    cell = gdstk.Cell("nutrex_ota")
    pair, nmos, pmos = BLOCKS
    pair_width = block_width(pair[2])
    core_width = max(block_width(pmos[2]), block_width(nmos[2]))
    drawn = [draw_block(*pair, pair_width), draw_block(*nmos, core_width),
             draw_block(*pmos, core_width)]

    # pmos block over the nmos block, pair block left of the pmos block, bottoms level
    core_x = devices.snap(pair_width + SIDE)
    pmos_y = devices.snap(drawn[1][1] + BLOCK_GAP)
    origins = [(0.0, pmos_y), (core_x, 0.0), (core_x, pmos_y)]
    widths = [pair_width, core_width, core_width]
    rings = [pair[1], nmos[1], pmos[1]]

    buses = []
    for (block, height, block_buses), (dx, dy), ring_net in zip(drawn, origins, rings):
        for polygon in block.polygons:
            cell.add(polygon.copy().translate(dx, dy))
        for (net, y), xs in block_buses.items():
            buses.append((net, y + dy, [x + dx for x in xs], net == ring_net, dx))

    # trunk columns
    column = {}
    for offset, net in enumerate(WEST):
        column[net] = core_x - 1.5 - offset * PITCH
    for offset, net in enumerate(EAST):
        column[net] = core_x + core_width + 2.0 + offset * PITCH
    # out: one short trunk beside the drains of XMN1 and XMP2, inside the blocks
    column["out"] = max(x for net, _, xs, _, _ in buses if net == "out" for x in xs) + 0.8
    port_x = -2.0

    # buses, each from its hooks to its trunk or port; the ring's own buses are drawn
    taps = {}
    for net, y, xs, on_ring, dx in buses:
        reach = list(xs)
        if net in column:
            reach.append(column[net])
            taps.setdefault(net, []).append(y)
        if net in ("inn", "inp"):
            reach.append(port_x)
        if on_ring and net not in column:
            continue
        if on_ring:
            reach.append(dx)
        low = min(reach) - (TRUNK / 2 if net in column and min(reach) == column[net] else 0.3)
        high = max(reach) + (TRUNK / 2 if net in column and max(reach) == column[net] else 0.3)
        devices.box(cell, "met2", low, y - BUS / 2, high, y + BUS / 2)

    for net, ys in taps.items():
        x = column[net]
        devices.box(cell, "met3", x - TRUNK / 2, min(ys) - BUS / 2, x + TRUNK / 2, max(ys) + BUS / 2)
        for y in ys:
            devices.cuts(cell, "via2", x - 0.165, y - 0.165, x + 0.165, y + 0.165, 0.2, 0.4)

    # ports
    for net, y, _, _, _ in buses:
        if net in ("inn", "inp"):
            devices.port(cell, "met2", port_x - 0.6, y - BUS / 2, port_x, y + BUS / 2, net)
    ys, x = taps["vbn"], column["vbn"]
    devices.port(cell, "met3", x - TRUNK / 2, min(ys) - 1.5, x + TRUNK / 2, min(ys) - BUS / 2, "vbn")
    ys, x = taps["out"], column["out"]
    devices.port(cell, "met3", x - TRUNK / 2, max(ys) - 1.0, x + TRUNK / 2, max(ys), "out")
    x, y = origins[2]
    top = y + drawn[2][1]
    devices.port(cell, "met1", x + 2.0, top - RING, x + 3.0, top, "vdd")
    devices.port(cell, "met1", core_x + 2.0, 0.0, core_x + 3.0, RING, "vss")

    # tail named for the benches' headroom probe
    devices.net_label(cell, "met3", column["tail"], taps["tail"][0], "tail")
    return cell


if __name__ == "__main__":
    sys.exit(output.main(draw))

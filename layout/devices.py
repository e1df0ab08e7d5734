"""SKY130 drawing primitives shared by the core cells."""
from __future__ import annotations

import gdstk

GRID = 0.005

LAYER = {
    "nwell": (64, 20), "diffusion": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44),
    "rpm": (86, 20), "polyres": (66, 13), "dnwell": (64, 18),
}

# label and pin purposes of each routing layer
LABEL = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
PIN = {"li": (67, 16), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16)}

# cut size, pitch, enclosure below, enclosure above (worst direction)
CUT = {
    "mcon": (0.17, 0.36, 0.0, 0.06),
    "via1": (0.15, 0.32, 0.085, 0.085),
    "via2": (0.20, 0.40, 0.085, 0.065),
    "via3": (0.20, 0.40, 0.09, 0.065),
}
STACK = ["li", "met1", "met2", "met3", "met4"]
CUT_ABOVE = {"li": "mcon", "met1": "via1", "met2": "via2", "met3": "via3"}

# contacted source/drain strip between gates, and the gate contact head
STRIP = 0.29
HEAD = 0.485

# long finger 0.42/10 of the mirror, trim, bias and start-up, drawn upright
FINGER_WIDTH = 0.42
FINGER_LENGTH = 10.0
FINGER_PITCH = 0.69
FINGER_END = 0.29

# met1 drain tracks above a row of long fingers
TRACK_WIDTH = 0.32
TRACK_PITCH = 0.52

KINDS = {
    "nfet_01v8": {"implant": "nsdm", "well": None, "threshold": None},
    "pfet_01v8": {"implant": "psdm", "well": "nwell", "threshold": None},
    "pfet_01v8_lvt": {"implant": "psdm", "well": "nwell", "threshold": "lvtn"},
}


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def box(cell, layer, x0, y0, x1, y1):
    """Add one rectangle on a named layer, corners snapped to the grid."""
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=LAYER[layer][0], datatype=LAYER[layer][1]))
    return (x0, y0, x1, y1)


def cuts(cell, layer, x0, y0, x1, y1, size, pitch):
    """Fill a region with a centred array of square cuts; at least one cut."""
    columns = max(1, int((x1 - x0 - size) / pitch + 1e-9) + 1)
    rows = max(1, int((y1 - y0 - size) / pitch + 1e-9) + 1)
    left = (x0 + x1 - size - (columns - 1) * pitch) / 2
    bottom = (y0 + y1 - size - (rows - 1) * pitch) / 2
    for column in range(columns):
        for row in range(rows):
            x = left + column * pitch
            y = bottom + row * pitch
            box(cell, layer, x, y, x + size, y + size)
    return columns * rows


def via_stack(cell, x0, y0, x1, y1, bottom="met1", top="met2"):
    """Metal on every layer from bottom to top over a rectangle, with cuts between."""
    levels = STACK[STACK.index(bottom):STACK.index(top) + 1]
    for level in levels:
        box(cell, level, x0, y0, x1, y1)
    for level in levels[:-1]:
        cut = CUT_ABOVE[level]
        size, pitch, below, above = CUT[cut]
        margin = max(below, above)
        cuts(cell, cut, x0 + margin, y0 + margin, x1 - margin, y1 - margin, size, pitch)


def diffusion_contact(cell, x0, y0, x1, y1):
    """Licon column, li and met1 over a contacted diffusion strip; returns the met1 box."""
    centre = (x0 + x1) / 2
    cuts(cell, "licon", centre - 0.085, y0 + 0.08, centre + 0.085, y1 - 0.08, 0.17, 0.34)
    box(cell, "li", centre - 0.085, y0, centre + 0.085, y1)
    cuts(cell, "mcon", centre - 0.085, y0 + 0.08, centre + 0.085, y1 - 0.08, 0.17, 0.36)
    return box(cell, "met1", centre - 0.115, y0 + 0.02, centre + 0.115, y1 - 0.02)


def gate_contact(cell, x0, x1, edge, direction):
    """Poly head beyond a diffusion edge with licon, li and met1; returns the met1 box.
    The caller draws npc over the heads (0.135 to 0.505 beyond the edge)."""
    def across(a, b):
        return (edge + direction * a, edge + direction * b)
    head = max(x1 - x0, 0.27)
    centre = (x0 + x1) / 2
    hx0, hx1 = centre - head / 2, centre + head / 2
    box(cell, "poly", hx0, edge, hx1, edge + direction * HEAD)
    ly0, ly1 = sorted(across(0.235, 0.405))
    cuts(cell, "licon", hx0 + 0.08, ly0, hx1 - 0.08, ly1, 0.17, 0.34)
    box(cell, "li", hx0, ly0, hx1, ly1)
    cuts(cell, "mcon", hx0 + 0.06, ly0, hx1 - 0.06, ly1, 0.17, 0.36)
    my0, my1 = across(0.205, 0.6)
    return box(cell, "met1", hx0 + 0.02, my0, hx1 - 0.02, my1)


def mos(cell, kind, x, y, width, length, fingers, head="top"):
    """A row of gates on one diffusion, every strip contacted; all gate heads on one side.

    Returns the met1 box of each source/drain strip (left to right) and of each gate head.
    """
    strips, gates = [], []
    span = fingers * length + (fingers + 1) * STRIP
    box(cell, "diffusion", x, y, x + span, y + width)
    for index in range(fingers + 1):
        left = x + index * (length + STRIP)
        strips.append(diffusion_contact(cell, left, y, left + STRIP, y + width))
    edge, direction = (y + width, 1) if head == "top" else (y, -1)
    for index in range(fingers):
        left = x + STRIP + index * (length + STRIP)
        far = y - 0.13 if head == "top" else y + width + 0.13
        box(cell, "poly", left, far, left + length, edge)
        gates.append(gate_contact(cell, left, left + length, edge, direction))
    # one npc strip over every head keeps npc spacing legal
    first, last = x + STRIP, x + span - STRIP
    box(cell, "npc", first - 0.05, edge + direction * 0.135, last + 0.05, edge + direction * 0.505)
    parts = KINDS[kind]
    box(cell, parts["implant"], x - 0.125, y - 0.125, x + span + 0.125, y + width + 0.125)
    if parts["threshold"]:
        box(cell, parts["threshold"], x - 0.18, y - 0.18, x + span + 0.18, y + width + 0.18)
    return strips, gates


def mos_span(fingers, length):
    """Diffusion length of a row drawn by mos()."""
    return fingers * length + (fingers + 1) * STRIP


def tap(cell, kind, x0, y0, x1, y1):
    """Substrate (p) or well (n) tap with contacts, li and met1 along its length."""
    implant = "nsdm" if kind == "n" else "psdm"
    box(cell, "tap", x0, y0, x1, y1)
    box(cell, implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    if x1 - x0 >= y1 - y0:
        cuts(cell, "licon", x0 + 0.12, y0 + 0.06, x1 - 0.12, y1 - 0.06, 0.17, 0.34)
        cuts(cell, "mcon", x0 + 0.12, y0 + 0.06, x1 - 0.12, y1 - 0.06, 0.17, 0.36)
    else:
        cuts(cell, "licon", x0 + 0.06, y0 + 0.12, x1 - 0.06, y1 - 0.12, 0.17, 0.34)
        cuts(cell, "mcon", x0 + 0.06, y0 + 0.12, x1 - 0.06, y1 - 0.12, 0.17, 0.36)
    box(cell, "li", x0, y0, x1, y1)
    box(cell, "met1", x0, y0, x1, y1)


def guard_ring(cell, kind, x0, y0, x1, y1, width=0.34):
    """Closed tap ring whose outer edge is the given box; an n ring gets its n-well."""
    tap(cell, kind, x0, y0, x1, y0 + width)
    tap(cell, kind, x0, y1 - width, x1, y1)
    tap(cell, kind, x0, y0 + width, x0 + width, y1 - width)
    tap(cell, kind, x1 - width, y0 + width, x1, y1 - width)
    if kind == "n":
        box(cell, "nwell", x0 - 0.18, y0 - 0.18, x1 + 0.18, y1 + 0.18)


def deep_nwell(cell, x0, y0, x1, y1, ring=0.34):
    """Deep n-well on the given box with its n-well ring (0.4 outside, 1.03 inside) and a
    closed n-tap ring in it; returns the box of the isolated p-well inside the n-well."""
    box(cell, "dnwell", x0, y0, x1, y1)
    inside, outside = 1.03, 0.4
    left, bottom, right, top = x0 - outside, y0 - outside, x1 + outside, y1 + outside
    box(cell, "nwell", left, bottom, right, y0 + inside)
    box(cell, "nwell", left, y1 - inside, right, top)
    box(cell, "nwell", left, bottom, x0 + inside, top)
    box(cell, "nwell", x1 - inside, bottom, right, top)
    edge = 0.2
    tap(cell, "n", x0 + edge, y0 + edge, x1 - edge, y0 + edge + ring)
    tap(cell, "n", x0 + edge, y1 - edge - ring, x1 - edge, y1 - edge)
    tap(cell, "n", x0 + edge, y0 + edge + ring, x0 + edge + ring, y1 - edge - ring)
    tap(cell, "n", x1 - edge - ring, y0 + edge + ring, x1 - edge, y1 - edge - ring)
    return (x0 + inside, y0 + inside, x1 - inside, y1 - inside)


def res_high_po(cell, x, y, width, length):
    """Horizontal res_high_po between two contact heads; returns the met1 box of each head.

    The poly resistor marker is drawn l long. Magic's own body ends 0.08 inside each end of
    the marker and it adds 0.16 back, so the extracted l is the l asked for here.
    """
    end = 2.08
    x0, x1 = x - end, x + length + end
    y0, y1 = y, y + width
    box(cell, "poly", x0, y0, x1, y1)
    box(cell, "polyres", x, y0, x + length, y1)
    box(cell, "rpm", x0 - 0.2, y0 - 0.29, x1 + 0.2, y1 + 0.29)
    box(cell, "psdm", x0 - 0.2, y0 - 0.29, x1 + 0.2, y1 + 0.29)
    box(cell, "npc", x0 - 0.095, y0 - 0.095, x1 + 0.095, y1 + 0.095)
    heads = []
    for inner, outer in ((x, x0), (x + length, x1)):
        sign = 1 if outer > inner else -1
        middle = (y0 + y1) / 2
        box(cell, "licon", inner, middle - 0.095, inner + sign * 2.0, middle + 0.095)
        box(cell, "li", inner - sign * 0.08, y0, outer, y1)
        lo, hi = sorted((inner, inner + sign * 2.0))
        cuts(cell, "mcon", lo, y0 + 0.09, hi, y1 - 0.09, 0.17, 0.36)
        lo, hi = sorted((inner - sign * 0.055, outer - sign * 0.03))
        heads.append(box(cell, "met1", lo, y0 + 0.03, hi, y1 - 0.03))
    return heads


def cap_mim_m3_1(cell, x, y, width, length, contact=3.0, edge="left", cover=True):
    """MIM capacitor: met3 bottom plate 0.2 beyond capm, met4 top plate on a via3 band
    of the given width along the left or right edge; returns the met3 and met4 boxes.
    With cover False the met4 covers the via3 band alone: Magic books met4 over met3 as
    wiring capacitance even where capm lies between them."""
    box(cell, "capm", x, y, x + width, y + length)
    bottom = box(cell, "met3", x - 0.2, y - 0.2, x + width + 0.2, y + length + 0.2)
    band = (x + 0.3, x + contact) if edge == "left" else (x + width - contact, x + width - 0.3)
    cuts(cell, "via3", band[0], y + 0.3, band[1], y + length - 0.3, 0.2, 0.4)
    if cover:
        top = box(cell, "met4", x + 0.2, y + 0.2, x + width - 0.2, y + length - 0.2)
    else:
        top = box(cell, "met4", band[0] - 0.1, y + 0.2, band[1] + 0.1, y + length - 0.2)
    return bottom, top


def net_label(cell, layer, x, y, name):
    """Name an inner net on a metal layer, so that benches can probe it extracted."""
    text = LABEL[layer]
    cell.add(gdstk.Label(name, (snap(x), snap(y)), layer=text[0], texttype=text[1]))


def port(cell, layer, x0, y0, x1, y1, name):
    """Pin shape and label of a port on a metal layer."""
    box(cell, layer, x0, y0, x1, y1)
    pin = PIN[layer]
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=pin[0], datatype=pin[1]))
    text = LABEL[layer]
    cell.add(gdstk.Label(name, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)), layer=text[0], texttype=text[1]))


def comb(cell, kind, x, y, width, length, count, pitch, overhang=(0.13, 0.13)):
    """Upright fingers at a pitch, each on its own diffusion across one shared gate, contacted
    below and above the gate; overhang is the poly beyond the outer fingers (left, right).

    Returns the licon row below and above each finger, and the gate's poly box.
    """
    bottom, top = y - STRIP, y + length + STRIP
    contacts = []
    for index in range(count):
        left = x + index * pitch
        box(cell, "diffusion", left, bottom, left + width, top)
        columns = max(1, int((width - 0.08 - 0.17) / 0.34 + 1e-9) + 1)
        span = columns * 0.17 + (columns - 1) * 0.17
        x0 = left + (width - span) / 2
        rows = []
        for y0 in (bottom + 0.06, top - 0.23):
            cuts(cell, "licon", x0, y0, x0 + span, y0 + 0.17, 0.17, 0.34)
            rows.append((snap(x0), snap(y0), snap(x0 + span), snap(y0 + 0.17)))
        contacts.append(tuple(rows))
    last = x + (count - 1) * pitch + width
    poly = box(cell, "poly", x - overhang[0], y, last + overhang[1], y + length)
    parts = KINDS[kind]
    box(cell, parts["implant"], x - 0.125, bottom - 0.125, last + 0.125, top + 0.125)
    if parts["threshold"]:
        box(cell, parts["threshold"], x - 0.18, bottom - 0.18, last + 0.18, top + 0.18)
    return contacts, poly


def poly_column(cell, x, y0, y1):
    """Licon column on poly from x to x + 0.17 between y0 and y1, with npc and li around it and
    a met1 pad on one mcon at its middle; returns the li and met1 boxes."""
    cuts(cell, "licon", x, y0, x + 0.17, y1, 0.17, 0.34)
    box(cell, "npc", x - 0.1, y0 - 0.1, x + 0.27, y1 + 0.1)
    li = box(cell, "li", x, y0 - 0.1, x + 0.17, y1 + 0.1)
    middle = (y0 + y1) / 2
    box(cell, "mcon", x, middle - 0.085, x + 0.17, middle + 0.085)
    metal = box(cell, "met1", x - 0.03, middle - 0.2, x + 0.2, middle + 0.2)
    return li, metal


def mcon_pad(cell, x, y):
    """One mcon centred at (x, y) with a met1 pad over it; the li under it is the caller's.
    Returns the met1 box."""
    box(cell, "mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    return box(cell, "met1", x - 0.145, y - 0.16, x + 0.145, y + 0.16)


def via1_pad(cell, x, y, half_width=0.16):
    """One via1 centred at (x, y) with met1 and met2 pads 0.32 tall; returns the met2 box.
    half_width 0.13 fits the strips of one short device."""
    box(cell, "via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    box(cell, "met1", x - half_width, y - 0.16, x + half_width, y + 0.16)
    return box(cell, "met2", x - half_width, y - 0.16, x + half_width, y + 0.16)


def via2_pad(cell, x, y):
    """One via2 centred at (x, y) with its met2 and met3 pads; returns the met3 box."""
    box(cell, "via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    box(cell, "met2", x - 0.14, y - 0.185, x + 0.14, y + 0.185)
    return box(cell, "met3", x - 0.165, y - 0.165, x + 0.165, y + 0.165)


def short_mos(cell, kind, x, y, width, head="top", length=0.15):
    """One short finger with both strips contacted and a gate head at least 0.33 wide that
    leaves the diffusion before it widens; the caller draws npc 0.16 to 0.53 beyond the head's
    edge. Returns the met1 boxes of the two strips and of the head, as mos() does."""
    span = mos_span(1, length)
    box(cell, "diffusion", x, y, x + span, y + width)
    strips = [diffusion_contact(cell, left, y, left + STRIP, y + width)
              for left in (x, x + STRIP + length)]
    edge, direction = (y + width, 1) if head == "top" else (y, -1)

    def across(a, b):
        return sorted((edge + direction * a, edge + direction * b))
    centre = x + STRIP + length / 2
    far = y - 0.13 if head == "top" else y + width + 0.13
    box(cell, "poly", centre - length / 2, far, centre + length / 2, edge + direction * 0.1)
    half = max(0.165, length / 2)
    box(cell, "poly", centre - half, across(0.1, 0.51)[0], centre + half, across(0.1, 0.51)[1])
    box(cell, "licon", centre - 0.085, across(0.26, 0.43)[0], centre + 0.085, across(0.26, 0.43)[1])
    box(cell, "li", centre - 0.165, across(0.18, 0.51)[0], centre + 0.165, across(0.18, 0.51)[1])
    box(cell, "mcon", centre - 0.085, across(0.26, 0.43)[0], centre + 0.085, across(0.26, 0.43)[1])
    gate = box(cell, "met1", centre - 0.145, across(0.2, 0.49)[0], centre + 0.145, across(0.2, 0.49)[1])
    parts = KINDS[kind]
    box(cell, parts["implant"], x - 0.125, y - 0.125, x + span + 0.125, y + width + 0.125)
    return strips, [gate]


def outward(edge, side, near, far):
    """An interval from near to far beyond an edge, on the left (side -1) or right (+1)."""
    return tuple(sorted((edge + side * near, edge + side * far)))


def drop(cell, x, start, centre):
    """Li from a contact to a track, and the mcon onto it."""
    end = centre + 0.085 if centre > start else centre - 0.085
    box(cell, "li", x + 0.125, start, x + 0.295, end)
    box(cell, "mcon", x + 0.125, centre - 0.085, x + 0.295, centre + 0.085)


def li_run(cell, contact, y):
    """Li over a licon row, run up or down to y."""
    x0, y0, x1, y1 = contact
    return box(cell, "li", x0, min(y0 - 0.08, y), x1, max(y1 + 0.08, y))


def li_join(cell, first, second):
    """Li over two licon rows at one height and the gap between them."""
    return box(cell, "li", min(first[0], second[0]), first[1] - 0.08,
               max(first[2], second[2]), first[3] + 0.08)


def contact_centre(contact):
    x0, y0, x1, y1 = contact
    return (x0 + x1) / 2, (y0 + y1) / 2

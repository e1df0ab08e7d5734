"""nutrex_trim: the 6-bit trim arrays on sa and sb with their switch logic."""
from __future__ import annotations

import sys

import gdstk

import devices
import output
from devices import FINGER_END, FINGER_LENGTH, FINGER_PITCH, FINGER_WIDTH, TRACK_PITCH, TRACK_WIDTH


# trim logic sizes, as in the schematic
INVERTER_WN, INVERTER_WP = 0.42, 1.0
SWITCH_W, SWITCH_L = 0.42, 0.5

# trim rows, A on sa and B on sb, each bit on its own poly
# Each row holds half of every bit, and the upper row mirrors the lower one about the tracks with
# A and B exchanged, so that both sides of a bit see the same neighbours. Bit 0 is two fingers in
# series on each side, a and b on vdd in the lower row and joined across the tracks to the
# output fingers above them.
ROWS = (
    (("5", "ABBAABBAABBAABBA"), ("4", "ABBAABBA"), ("3", "ABBA"), ("2", "AB"), ("1", "A"), ("0", "ab")),
    (("5", "BAABBAABBAABBAAB"), ("4", "BAABBAAB"), ("3", "BAAB"), ("2", "BA"), ("1", "B"), ("0", "ab")),
)
GAP = 0.86
TRACKS = 10.4
SPAN = 22.2

# logic: one column a device, nmos gates up and pmos gates down across a channel
# The columns' diffusions stand 0.27 apart, the least the rules allow, so that the longer
# switches keep the bit pitch under the arrays.
BIT_PITCH = 4.8
COLUMNS = (0.0, 1.0, 2.0, 3.35)
CHANNEL = 2.5
LEVEL = 0.7


def finger_row(cell, groups, base, direction, tracks, floating):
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
        x = last + GAP
    first, last = fingers[0][2], fingers[-1][2] + width

    for bit, name, x in fingers:
        ubox("diffusion", x, -end, x + width, length + end)
        ubox("licon", x + 0.125, -0.23, x + 0.295, -0.06)
        ubox("licon", x + 0.125, length + 0.06, x + 0.295, length + 0.23)
        if name in tracks:
            devices.drop(cell, x, y(length + end - 0.31), tracks[name])
    ubox("psdm", first - 0.125, -end - 0.125, last + 0.125, length + end + 0.125)

    # dummies, gate and both ends on vdd
    for edge, side in ((first, -1), (last, 1)):
        dummy = devices.outward(edge, side, 0.9, 1.32)
        ubox("diffusion", dummy[0], -end, dummy[1], length + end)
        poly = devices.outward(edge, side, 0.75, 1.82)
        ubox("poly", poly[0], 0.0, poly[1], length)
        implant = devices.outward(edge, side, 0.775, 1.445)
        ubox("psdm", implant[0], -end - 0.125, implant[1], length + end + 0.125)
        contact = devices.outward(edge, side, 1.025, 1.195)
        ubox("licon", contact[0], -0.23, contact[1], -0.06)
        ubox("licon", contact[0], length + 0.06, contact[1], length + 0.23)
        column = devices.outward(edge, side, 1.6, 1.77)
        ucuts("licon", column[0], 0.3, column[1], 9.7, 0.17, 0.34)
        npc = devices.outward(edge, side, 1.5, 1.87)
        ubox("npc", npc[0], 0.2, npc[1], 9.8)
        ubox("li", column[0], -1.0, column[1], length + end + 0.02)
        strap = devices.outward(edge, side, 1.025, 1.77)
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


def bit_logic(cell, x, y):
    """Pin inverter, second inverter, transmission gate and pull-up of one bit, nmos from y with
    gates up, pmos above the channel with gates down. Returns the trim pad, the x of the g line
    and the x of the two vg stubs."""
    column = [x + offset for offset in COLUMNS]
    top = y + INVERTER_WN
    base = top + CHANNEL
    lengths = (0.15, 0.15, SWITCH_L, SWITCH_L)
    n = [devices.short_mos(cell, "nfet_01v8", column[index], y, INVERTER_WN, "top", lengths[index])
         for index in range(3)]
    p = [devices.short_mos(cell, "pfet_01v8", column[index], base, w, "bottom", lengths[index])
         for index, w in enumerate((INVERTER_WP, INVERTER_WP, SWITCH_W, SWITCH_W))]
    # the inverters' and the switch's gates joined in poly across the channel
    for c, length in zip(column[:3], lengths):
        centre = c + devices.STRIP + length / 2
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


def draw():
    cell = gdstk.Cell("nutrex_trim")
    logic_y = 0.0
    # the lower row's n-tap 0.35 above the logic's pmos
    lower = logic_y + INVERTER_WN + CHANNEL + INVERTER_WP + 1.35
    upper = lower + SPAN
    centres = [lower + TRACKS + index * TRACK_PITCH + TRACK_WIDTH / 2 for index in range(3)]
    sa_low, sb, sa_high = centres
    fingers, contacts, (left, right) = finger_row(cell, ROWS[0], lower, 1,
                                                {"A": sa_low, "B": sb}, "")
    upper_fingers, _, _ = finger_row(cell, ROWS[1], upper, -1, {"A": sa_high, "B": sb}, "ab")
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
    bits = [bit for bit, _ in ROWS[0]]
    outputs, stubs = {}, []
    for index, bit in enumerate(bits):
        pad, g, vg = bit_logic(cell, left + 0.5 + index * BIT_PITCH, logic_y)
        devices.port(cell, "met1", *pad, f"trim{bit}")
        outputs[bit] = g
        stubs.append(vg)
    logic_left = left + 0.5
    logic_right = logic_left + (len(bits) - 1) * BIT_PITCH + COLUMNS[-1] + devices.mos_span(1, SWITCH_L)

    # gate lines, met2 up from each bit's logic to its level, met3 across, met2 through both rows
    levels = {bit: lower + 0.4 + int(bit) * LEVEL for bit in bits}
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
    pmos_stub = logic_y + INVERTER_WN + CHANNEL + 0.21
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
    p_base = n_top + CHANNEL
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


if __name__ == "__main__":
    sys.exit(output.main(draw))

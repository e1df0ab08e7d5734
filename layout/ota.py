"""nutrex_ota: two-stage Miller OTA, common-centroid input pair."""
from __future__ import annotations

import sys

import gdstk

import devices
import output


BUS = 0.5
PITCH = 1.0
TRUNK = 0.5
MILLER = 50.0


def bus(cell, y, x0, x1):
    """Horizontal met2 bus centred on y."""
    return devices.box(cell, "met2", x0, y - BUS / 2, x1, y + BUS / 2)


def hook(cell, metal, y):
    """Run a met1 box's centre up or down to the bus at y and drop a via1 on the bus."""
    x0, y0, x1, y1 = metal
    centre = (x0 + x1) / 2
    half = max((x1 - x0) / 2, 0.16)
    low, high = min(y0, y - BUS / 2), max(y1, y + BUS / 2)
    devices.box(cell, "met1", centre - half, low, centre + half, high)
    devices.cuts(cell, "via1", centre - half + 0.085, y - BUS / 2 + 0.085,
                 centre + half - 0.085, y + BUS / 2 - 0.085, 0.15, 0.32)


def trunk(cell, x, y0, y1, taps):
    """Vertical met3 line at x from y0 to y1 with a via2 onto the met2 bus at each tap y."""
    devices.box(cell, "met3", x - TRUNK / 2, y0, x + TRUNK / 2, y1)
    for y in taps:
        devices.cuts(cell, "via2", x - 0.165, y - 0.165, x + 0.165, y + 0.165, 0.2, 0.4)


def ring_tie(cell, x0, x1, y):
    """Via1 from a met2 bus onto a tap ring side between x0 and x1."""
    devices.cuts(cell, "via1", x0 + 0.085, y - BUS / 2 + 0.085,
                 x1 - 0.085, y + BUS / 2 - 0.085, 0.15, 0.32)


def enclose(cell, kind, left, width, base, top, ring, ties):
    """Guard ring around a block, tied on both sides to the buses at ties."""
    devices.guard_ring(cell, kind, left, base, left + width, top)
    for y in ties:
        ring_tie(cell, left, left + ring, y)
        ring_tie(cell, left + width - ring, left + width, y)


def draw():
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
        bus(cell, y, x0, x1)
        if net in taps:
            taps[net].append(y)
        return y

    def gate_row(model, x, row, finger_width, count, strip_nets, gate_net):
        """L = 4 um fingers, heads up, strips hooked to their buses and gates to one new bus."""
        strips, gates = devices.mos(cell, model, x, row, finger_width, 4.0, count, head="top")
        for strip, net in zip(strips, strip_nets):
            hook(cell, strip, net)
        gate_bus = line(gate_net, row + finger_width + 0.8 + BUS / 2)
        for gate in gates:
            hook(cell, gate, gate_bus)
        return gate_bus

    # compensation resistor along the bottom
    resistor_x = west["d2"] - 0.5 + 2.2
    heads = devices.res_high_po(cell, resistor_x, 0.0, 1.0, 120.0)
    x0, y0, x1, y1 = heads[0]
    devices.via_stack(cell, x0, y0, x1, y1, "met1", "met3")
    devices.box(cell, "met3", west["d2"] - TRUNK / 2, y0, x1, y1)
    nz_head = heads[1]

    # nmos block: XM6 and XMB0 (heads down), XM3/XM4 ABBAABBA (heads up)
    base = 4.0
    y = base + ring + inset
    vbn_bus = line("vbn", y + BUS / 2, x0=west["d2"] - 1.5)
    d2_gate = line("d2", vbn_bus + PITCH)
    row = d2_gate + BUS / 2 + 0.8
    strips6, gates6 = devices.mos(cell, "nfet_01v8", left + 2.0, row, 10.0, 1.0, 8, head="bottom")
    x_b0 = left + 2.0 + devices.mos_span(8, 1.0) + 3.0
    stripsb, gatesb = devices.mos(cell, "nfet_01v8", x_b0, row, 1.0, 4.0, 1, head="bottom")
    for gate in gates6:
        hook(cell, gate, d2_gate)
    hook(cell, gatesb[0], vbn_bus)
    band = row + 10.0 + 0.8
    out_n = line("out", band + BUS / 2)
    vss_low = line("vss", out_n + PITCH)
    vbp_n = line("vbp", vss_low + PITCH)
    vss_high = line("vss", vbp_n + PITCH)
    d2_n = line("d2", vss_high + PITCH)
    d1_n = line("d1", d2_n + PITCH)
    for index, strip in enumerate(strips6):
        hook(cell, strip, vss_low if index % 2 == 0 else out_n)
    hook(cell, stripsb[0], vbp_n)
    hook(cell, stripsb[1], vss_low)
    row = d1_n + BUS / 2 + 0.8
    d1_gate = gate_row("nfet_01v8", left + 2.0, row, 10.0, 8,
                       [d1_n, vss_high, d2_n, vss_high] * 2 + [d1_n], "d1")
    top = d1_gate + BUS / 2 + inset + ring
    enclose(cell, "p", left, width, base, top, ring, taps["vss"])
    nmos_top = top

    # input pair: ABBA over BAAB, A = XM1 (inn, d1), B = XM2 (inp, d2)
    base = nmos_top + 2.0
    y = base + ring + inset
    inn_low = line("inn", y + BUS / 2)
    inp_low = line("inp", inn_low + PITCH)
    row = inp_low + BUS / 2 + 0.8
    pair_x = left + (width - devices.mos_span(4, 8.0)) / 2
    strips2, gates2 = devices.mos(cell, "pfet_01v8_lvt", pair_x, row, 2.0, 8.0, 4, head="bottom")
    for gate, net in zip(gates2, "BAAB"):
        hook(cell, gate, inn_low if net == "A" else inp_low)
    band = row + 2.0 + 0.8
    d2_low = line("d2", band + BUS / 2)
    tail_low = line("tail", d2_low + PITCH)
    d1_low = line("d1", tail_low + PITCH)
    for strip, net in zip(strips2, [d2_low, tail_low, d1_low, tail_low, d2_low]):
        hook(cell, strip, net)
    # n-tap strip between the rows keeps every p-diffusion near a well tie
    middle = d1_low + PITCH
    devices.tap(cell, "n", left + ring, middle - ring / 2, left + width - ring, middle + ring / 2)
    d1_high = line("d1", d1_low + 2 * PITCH)
    tail_high = line("tail", d1_high + PITCH)
    d2_high = line("d2", tail_high + PITCH)
    row = d2_high + BUS / 2 + 0.8
    strips1, gates1 = devices.mos(cell, "pfet_01v8_lvt", pair_x, row, 2.0, 8.0, 4, head="top")
    for strip, net in zip(strips1, [d1_high, tail_high, d2_high, tail_high, d1_high]):
        hook(cell, strip, net)
    y = row + 2.0 + 0.8
    inn_high = line("inn", y + BUS / 2)
    inp_high = line("inp", inn_high + PITCH)
    for gate, net in zip(gates1, "ABBA"):
        hook(cell, gate, inn_high if net == "A" else inp_high)
    top = inp_high + BUS / 2 + inset + ring
    enclose(cell, "n", left, width, base, top, ring, (tail_low, tail_high))
    pair_top = top

    # pmos block: XMB1, XMT1, XMT2 and the seven load units on one diffusion
    base = pair_top + 2.0
    y = base + ring + inset
    out_p = line("out", y + BUS / 2)
    vbp_p = line("vbp", out_p + PITCH)
    vdd_p = line("vdd", vbp_p + PITCH)
    tail_p = line("tail", vdd_p + PITCH)
    row = tail_p + BUS / 2 + 0.8
    x_bias = left + (width - devices.mos_span(10, 4.0)) / 2
    vbp_gate = gate_row("pfet_01v8_lvt", x_bias, row, 16.0, 10,
                        [vbp_p, vdd_p, tail_p] + [vdd_p, out_p] * 4, "vbp")
    top = vbp_gate + BUS / 2 + inset + ring
    enclose(cell, "n", left, width, base, top, ring, taps["vdd"])
    pmos_top = top

    # trunks
    for net, x in list(west.items()) + list(east.items()):
        ys = taps[net]
        low, high = min(ys), max(ys)
        if net == "d2":
            low = heads[0][1]
        trunk(cell, x, low - 0.25, high + 0.25, ys)

    # miller capacitor, bottom plate (out) joined to the out trunk in met3
    # right edge just past the resistor's nz head, which the top plate must cover
    cap_x = max(east["out"] + 4.5, nz_head[2] + 3.0 - MILLER)
    cap_y = 6.0
    devices.cap_mim_m3_1(cell, cap_x, cap_y, MILLER, MILLER)
    devices.box(cell, "met3", cap_x - 2.0, cap_y - 0.2, cap_x, cap_y + MILLER + 0.2)
    strap = taps["out"][0]
    devices.box(cell, "met3", east["out"] - TRUNK / 2, strap - 1.0, cap_x - 1.0, strap + 1.0)

    # nz: resistor head up to the top plate in met4
    x0, y0, x1, y1 = nz_head
    devices.via_stack(cell, x0, y0, x1, y1, "met1", "met4")
    devices.box(cell, "met4", x0, y0, x1, cap_y + 2.0)

    # tail named for the loop bench's headroom probe
    devices.net_label(cell, "met3", west["tail"], taps["tail"][0], "tail")

    # ports
    half = TRUNK / 2
    for name, y in (("inn", pair_top - 3.0), ("inp", pair_top - 5.0)):
        x = west[name]
        devices.port(cell, "met3", x - half, y, x + half, y + 1.0, name)
    x = east["out"]
    devices.port(cell, "met3", x - half, strap + 3.0, x + half, strap + 4.0, "out")
    x = west["d2"]
    low, high = vbn_bus - BUS / 2, vbn_bus + BUS / 2
    devices.port(cell, "met2", x - 1.5, low, x - 0.7, high, "vbn")
    devices.port(cell, "met1", left + 10.0, pmos_top - ring, left + 11.0, pmos_top, "vdd")
    devices.port(cell, "met1", left + 10.0, 4.0, left + 11.0, 4.0 + ring, "vss")
    return cell


if __name__ == "__main__":
    sys.exit(output.main(draw))

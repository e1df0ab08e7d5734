"""nutrex_ztc: the ZTC device and its replica, each in its own deep n-well."""
from __future__ import annotations

import sys

import gdstk

import devices
import output


def finger(cell, x, y, width, length, tied):
    """One nfet finger on its own diffusion, gate joined on met1 to the tied strip
    (0 source, 1 drain); returns the met1 boxes of the free strip and of the gate head."""
    strips, gates = devices.mos(cell, "nfet_01v8", x, y, width, length, 1, head="top")
    strip, gate = strips[tied], gates[0]
    devices.box(cell, "met1", min(strip[0], gate[0]), gate[1], max(strip[2], gate[2]), gate[3])
    devices.box(cell, "met1", strip[0], strip[1], strip[2], gate[3])
    return strips[1 - tied], gate


def well_row(cell, x, y, count, width, length, tied, ring_bus):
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
        free, gate = finger(cell, finger_x, row, width, length, tied)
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


def draw():
    length = 2.0
    ztc_fingers, ztc_width = 3, 0.48
    replica_fingers, replica_width = 1, 0.42
    # deep n-well spacing (dnwell.3) with room
    spacing = 6.5

    cell = gdstk.Cell("nutrex_ztc")
    # ztc device: gate joined to the drain, p-well and n-well rings on a
    ztc_box, source = well_row(cell, 0.0, 0.0, ztc_fingers, ztc_width, length, 1, "top")
    # replica: gate joined to the source, p-well and n-well rings on b
    replica_x = ztc_box[2] + spacing
    replica_box, replica_source = well_row(cell, replica_x, 0.0, replica_fingers, replica_width,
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


if __name__ == "__main__":
    sys.exit(output.main(draw))

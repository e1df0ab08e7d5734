"""nutrex_bias: vcas and vbn from the gate line, vcas bypassed to vdd by a MIM plate."""
from __future__ import annotations

import sys

import gdstk

import devices
import output
from devices import FINGER_LENGTH, FINGER_PITCH, FINGER_WIDTH

# vcas bypass plate (schematic XCV) right of the devices
PLATE = 45.0
PLATE_X = 7.3
PLATE_Y = -0.8
CONTACT = 3.0

def draw():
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
    bar = devices.li_join(cell, copies[0][0], copies[-1][0])
    devices.li_run(cell, nmos[0][1], bar[1] + 0.1)
    gate_li, _ = devices.poly_column(cell, diode_n - 0.45, 0.4, 3.6)
    devices.box(cell, "li", gate_li[0], gate_li[1], gate_li[2], bar[3])
    x, y = devices.contact_centre(copies[2][0])
    devices.port(cell, "met1", *devices.mcon_pad(cell, x + pitch / 2, y), "vbn")

    # vcas: the diode's drain and gate, and the nmos copy's drain
    devices.li_run(cell, nmos[1][1], diode[0][0][3])
    column = diode_x + width + 0.28
    gate_li, gate_metal = devices.poly_column(cell, column, row + 0.4, top - 0.4)
    x0, y0, _, y1 = diode[0][0]
    devices.box(cell, "li", x0, y0 - 0.08, gate_li[2], y1 + 0.08)
    devices.box(cell, "li", gate_li[0], y0 - 0.08, gate_li[2], gate_li[1])
    devices.port(cell, "met1", *gate_metal, "vcas")
    vcas_pad = gate_metal

    # vg: the copies' gate
    _, gate_metal = devices.poly_column(cell, -0.45, row + 0.4, top - 0.4)
    devices.port(cell, "met1", *gate_metal, "vg")

    # vcas bypass: top plate on vcas, met3 bottom plate on vdd
    devices.cap_mim_m3_1(cell, PLATE_X, PLATE_Y, PLATE, PLATE, CONTACT, "left", cover=False)

    # vcas up to met4 beside the gate pad and across to the plate's via3 band, over n-well
    x0, y0, x1, y1 = vcas_pad
    middle = (y0 + y1) / 2
    devices.via_stack(cell, x1, middle - 0.25, x1 + 0.5, middle + 0.25, "met1", "met4")
    devices.box(cell, "met4", x1, middle - 0.25, PLATE_X + 0.5, middle + 0.25)
    devices.box(cell, "nwell", right, row - 0.57, x1 + 1.0, top + 1.18)

    # vdd: the n-tap rail up to met3 and across to the bottom plate
    devices.via_stack(cell, right - 1.5, top + 0.59, right, top + 1.0, "met1", "met3")
    devices.box(cell, "met3", right - 1.5, top + 0.59, PLATE_X, top + 1.0)

    devices.port(cell, "met1", left + 0.5, top + 0.59, left + 1.5, top + 1.0, "vdd")
    devices.port(cell, "met1", left + 0.5, -1.0, left + 1.5, -0.59, "vss")
    return cell


if __name__ == "__main__":
    sys.exit(output.main(draw))

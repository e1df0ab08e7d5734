"""nutrex_cvg: the gate line's capacitor to vdd, four MIM plates."""
from __future__ import annotations

import sys

import gdstk

import devices
import output

PLATE = 50.0
# capm spacing on one bottom plate (capm.2a asks 0.84)
GAP = 1.2
CONTACT = 1.5
# Run the bottom plate 1 um beyond every capm edge: vdd metal then lies under every vg edge
# and pin, so the gate line sees almost no substrate.
RIM = 1.0


def draw():
    cell = gdstk.Cell("nutrex_cvg")
    pitch = PLATE + GAP
    size = 2 * PLATE + GAP

    # plates two by two, their via3 bands along the middle gap
    for column, edge in ((0, "right"), (1, "left")):
        for row in range(2):
            devices.cap_mim_m3_1(cell, column * pitch, row * pitch, PLATE, PLATE, CONTACT, edge,
                                 cover=False)

    # vdd: one met3 sheet under all four plates
    devices.box(cell, "met3", -RIM, -RIM, size + RIM, size + RIM)

    # vg: one met4 spine over the four bands and the gap, out to the top edge
    spine = (PLATE - CONTACT - 0.1, pitch + CONTACT + 0.1)
    devices.box(cell, "met4", spine[0], 0.2, spine[1], size + RIM)

    # ports at the top edge
    middle = size / 2
    devices.port(cell, "met4", middle - 1.0, size + RIM - 0.5, middle + 1.0, size + RIM, "vg")
    devices.port(cell, "met3", -RIM, size + RIM - 0.5, -RIM + 2.0, size + RIM, "vdd")
    return cell


if __name__ == "__main__":
    sys.exit(output.main(draw))

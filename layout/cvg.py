"""nutrex_cvg: the gate line's capacitor to vdd, five MIM plates in two columns."""
from __future__ import annotations

import sys

import gdstk

import devices
import output

PLATE = 50.0
PLATES = 5
# capm spacing on one bottom plate (capm.2a asks 0.84)
GAP = 1.2
CONTACT = 1.5
# Run the bottom plate 1 um beyond every capm edge: vdd metal then lies under every vg edge
# and pin, so the gate line sees almost no substrate.
RIM = 1.0


def draw():
    cell = gdstk.Cell("nutrex_cvg")
    pitch = PLATE + GAP
    width = 2 * PLATE + GAP
    rows = (PLATES + 1) // 2
    height = rows * PLATE + (rows - 1) * GAP

    # plates two by two from the bottom, an odd one left; via3 bands along the middle gap
    for index in range(PLATES):
        column, row = index % 2, index // 2
        edge = "right" if column == 0 else "left"
        devices.cap_mim_m3_1(cell, column * pitch, row * pitch, PLATE, PLATE, CONTACT, edge,
                             cover=False)

    # vg: one met4 spine over the bands and the gap, out to the top edge
    spine = (PLATE - CONTACT - 0.1, pitch + CONTACT + 0.1)
    devices.box(cell, "met4", spine[0], 0.2, spine[1], height + RIM)

    # vdd: one met3 sheet under all the plates
    devices.box(cell, "met3", -RIM, -RIM, width + RIM, height + RIM)

    # ports at the top edge
    middle = width / 2
    devices.port(cell, "met4", middle - 1.0, height + RIM - 0.5, middle + 1.0, height + RIM, "vg")
    devices.port(cell, "met3", -RIM, height + RIM - 0.5, -RIM + 2.0, height + RIM, "vdd")
    return cell


if __name__ == "__main__":
    sys.exit(output.main(draw))

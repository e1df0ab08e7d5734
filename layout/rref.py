"""nutrex_rref: res_high_po segments in series, dummies at both ends."""
from __future__ import annotations

import sys

import gdstk

import devices
import output


def pad(cell, head):
    """Via1 pad at the centre of a resistor head, on the grid; returns its box."""
    x = devices.snap((head[0] + head[2]) / 2)
    y = devices.snap((head[1] + head[3]) / 2)
    devices.via_stack(cell, x - 0.4, y - 0.3, x + 0.4, y + 0.3, "met1", "met2")
    return (x - 0.4, y - 0.3, x + 0.4, y + 0.3)


def link(cell, first, second):
    """Met1 between two resistor heads."""
    devices.box(cell, "met1", min(first[0], second[0]), min(first[1], second[1]),
                max(first[2], second[2]), max(first[3], second[3]))


def draw():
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
            link(cell, heads[index][1], heads[index + 1][0])
        else:
            side = 1 if within % 2 == 0 else 0
            link(cell, heads[index][side], heads[index + 1][side])

    # substrate ring on b
    left = -clear - ring
    right = (columns - 1) * column_pitch + length + 2 * reach + clear + ring
    bottom = -row_pitch - 0.29 - clear - ring
    top = rows * row_pitch + width + 0.29 + clear + ring
    devices.guard_ring(cell, "p", left, bottom, right, top, ring)

    # dummies shorted on met2 and tied to b
    for place, (head_left, head_right) in dummies:
        pads = [pad(cell, head) for head in (head_left, head_right)]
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
        devices.port(cell, "met2", *pad(cell, head), name)
    devices.port(cell, "met1", left + 2.0, bottom, left + 3.0, bottom + ring, "b")
    return cell


if __name__ == "__main__":
    sys.exit(output.main(draw))

"""nutrex_startup: senses the branch current and pulls the gate line low until it flows."""
from __future__ import annotations

import sys

import gdstk

import devices
import output
from devices import FINGER_LENGTH, FINGER_PITCH, FINGER_WIDTH


def draw():
    cell = gdstk.Cell("nutrex_startup")
    width, pitch = FINGER_WIDTH, FINGER_PITCH
    left, right = -1.5, 8.6

    # weak sink: eleven fingers in series under one gate on vdd, ns at the top of the first
    # and vss at the bottom of the last, on the bottom tap
    sink, _ = devices.comb(cell, "nfet_01v8", 0.0, 0.0, width, 18.0, 11, pitch, (0.5, 0.13))
    for index in range(10):
        end = 0 if index % 2 == 0 else 1
        devices.li_join(cell, sink[index][end], sink[index + 1][end])
    _, sink_gate = devices.poly_column(cell, -0.45, 0.4, 17.6)
    devices.tap(cell, "p", left, -1.0, right, -0.59)
    devices.li_run(cell, sink[10][0], -0.7)

    # vss rail over the sink, sources of the inverter's nmos and of the two pull-downs above it
    rail = 18.59
    devices.tap(cell, "p", 0.6, rail, right, rail + 0.41)
    base = rail + 1.0
    devices.box(cell, "li", 0.6, rail, right, base + 0.02)
    kick = 4.0
    inverter_n, _ = devices.comb(cell, "nfet_01v8", 1.5, base, width, 1.0, 1, pitch, (0.5, 0.13))
    pull, _ = devices.comb(cell, "nfet_01v8", 3.0, base, width, kick, 1, pitch, (0.5, 0.13))
    cascode_pull, _ = devices.comb(cell, "nfet_01v8", 4.5, base, width, 1.0, 1, pitch,
                                   (0.5, 0.13))
    # the bottom tap joins the rail on the right
    devices.box(cell, "met1", right - 0.4, -1.0, right, rail + 0.41)

    # pmos: cascode, sense fingers above it, then the inverter's pmos and the bias feed
    cascode_y = base + kick + 1.57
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
    devices.li_join(cell, sense[0][0], sense[-1][0])
    x0, y0, x1, y1 = cascode[0][1]
    devices.box(cell, "li", x0, y0 - 0.08, x1, sense[0][0][3] + 0.08)

    # ns: first sink finger, cascode drain, both inverter gates and the feed's gate
    x0, y0, x1, y1 = cascode[0][0]
    bar = devices.box(cell, "li", sink[0][1][0], y0 - 0.08, x1, y1 + 0.08)
    devices.li_run(cell, sink[0][1], bar[3])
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

    # st: inverter drains and the pull-downs' gates, on met2 to the top
    st_li, st_metal = devices.poly_column(cell, 2.55, base + 0.415, base + 0.585)
    x0, y0, x1, y1 = inverter_n[0][1]
    devices.box(cell, "li", x0, y0 - 0.08, st_li[2], y1 + 0.08)
    devices.box(cell, "li", st_li[0], st_li[1], st_li[2], y1 + 0.08)
    low = devices.via1_pad(cell, (st_metal[0] + st_metal[2]) / 2, base + 0.5)
    x0, y0, x1, y1 = inverter_p[0][0]
    devices.box(cell, "li", x0, y0 - 0.12, x1, y1 + 0.08)
    x, y = devices.contact_centre(inverter_p[0][0])
    devices.mcon_pad(cell, x, y)
    high = devices.via1_pad(cell, x, y)
    trunk = 8.25
    devices.box(cell, "met2", low[0], low[1], trunk + 0.15, low[3])
    devices.box(cell, "met2", trunk - 0.15, low[1], trunk + 0.15, high[3])
    devices.box(cell, "met2", high[0], high[1], trunk + 0.15, high[3])
    _, cascode_pull_gate = devices.poly_column(cell, 4.05, base + 0.415, base + 0.585)
    devices.via1_pad(cell, (cascode_pull_gate[0] + cascode_pull_gate[2]) / 2, base + 0.5)

    # vg: pull-down drain up the left side to the sense gate
    x0, y0, x1, y1 = pull[0][1]
    devices.box(cell, "li", x0, y0 - 0.08, x1, y1 + 0.12)
    x, y = devices.contact_centre(pull[0][1])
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
    x, y = devices.contact_centre(feed[0][0])
    devices.port(cell, "met1", *devices.mcon_pad(cell, x, y), "vbn")

    # vcas: the cascode's gate, and the cascode pull-down's drain on met2 below it
    _, cascode_gate = devices.poly_column(cell, cascode_x + 4.28, cascode_y + 0.165,
                                          cascode_y + 0.335)
    devices.port(cell, "met1", *cascode_gate, "vcas")
    x0, y0, x1, y1 = cascode_pull[0][1]
    devices.box(cell, "li", x0, y0 - 0.08, x1, y1 + 0.12)
    x, y = devices.contact_centre(cascode_pull[0][1])
    devices.mcon_pad(cell, x, y)
    low = devices.via1_pad(cell, x, y)
    gate_x, gate_y = (cascode_gate[0] + cascode_gate[2]) / 2, (cascode_gate[1] + cascode_gate[3]) / 2
    high = devices.via1_pad(cell, gate_x, gate_y)
    devices.box(cell, "met2", low[0], low[1], low[2], high[3])
    devices.box(cell, "met2", low[0], high[1], high[2], high[3])

    devices.port(cell, "met1", left, top + 0.59, left + 1.0, top + 1.0, "vdd")
    devices.port(cell, "met1", left, -1.0, left + 1.0, -0.59, "vss")
    return cell


if __name__ == "__main__":
    sys.exit(output.main(draw))

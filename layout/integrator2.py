#!/usr/bin/env python3
"""Layout of ota2 and integrator2 for sky130A, drawn with klayout.db."""

import argparse
import os
import sys

import klayout.db as db

from integrator1 import (
    BAR_GAP, BAR_H, CAP_PITCH_X, CAP_TRACK, CAP_TRACK_PITCH, LVTN, M1, M2, M3, M4, NWELL,
    PLATE_CLEAR, Block, Canvas, Device, DoubleRow, FingerRow, MimGroup, MimUnit, Row,
    Stack, TrunkField, align, guard_ring, inverter, plate_tab, snap, strap_exit, tgate)


# ota2 blocks


def ota2_pair(layout):
    """lvt input pair in its own n-well on the tail, with guard rings."""
    block = Block(layout, "ota2_pair")
    c = block.canvas

    # ABBA of 4 um fingers, two around each drain, a dummy on the tail at each end
    stripes, gates = ["tail", "tail"], ["tail#left"]
    for gate, drain in (("INP", "xp"), ("INN", "xn"), ("INN", "xn"), ("INP", "xp")):
        gates += [gate, gate]
        stripes += [drain, "tail"]
    gates.append("tail#right")
    stripes.append("tail")
    pair = FingerRow("p", 4, 0.5, stripes, gates,
                     {"INP": 1, "INN": -1, "tail#left": 1, "tail#right": 1})
    pair.draw(c, 0, 0)
    c.box(LVTN, -180, -BAR_GAP + 130, pair.width + 180, pair.w + BAR_GAP - 130)

    left, right = -1200, pair.width + 1200
    top = pair.w + BAR_GAP + BAR_H + 900
    bottom = -BAR_GAP - BAR_H - 900
    ring = (left, bottom, right, top)
    guard_ring(c, "p", *ring)
    c.box(NWELL, ring[0] - 410 - 180, ring[1] - 410 - 180, ring[2] + 410 + 180,
          ring[3] + 410 + 180)
    outer = (ring[0] - 410 - 180 - 700, ring[1] - 410 - 180 - 700,
             ring[2] + 410 + 180 + 700, ring[3] + 410 + 180 + 700)
    guard_ring(c, "n", *outer)

    edge = outer[2] + 410 + 300
    exits = []
    for net, y in (("xn", 700), ("tail", 2000), ("xp", 3300)):
        pair.bus(c, net, y, 800, extend=(0, edge - pair.width))
        exits.append((net, y, 800))
    c.vias1(ring[2], 2000 - 300, ring[2] + 410, 2000 + 300)
    strap_exit(c, pair.bars["INP"], edge, exits, "INP")
    strap_exit(c, pair.bars["INN"], edge, exits, "INN")
    y = outer[1] + 800
    c.box(M2, outer[2], y - 300, edge, y + 300)
    c.vias1(outer[2], y - 200, outer[2] + 410, y + 200)
    exits.append(("VSS", y, 600))

    # dummy gates up to the tail ring
    for net in ("tail#left", "tail#right"):
        x0, y0, x1, y1 = pair.bars[net]
        c.box(M1, x0, y0, x1, ring[3] + 100)

    block.exits = exits
    block.edge = edge
    return block


def ota2_nfets(layout):
    """First-stage loads, output drivers and the bias nfet in one p-tap ring.

    The drivers stand in four rows, P N N P, around the two load rows. Each
    load row holds the diode of one side and the cross device of the other
    side on the same gate, in the same order, so that the two sides' diodes
    and cross devices have the same centroid along the rows."""
    block = Block(layout, "ota2_nfets")
    c = block.canvas
    exits = []

    def driver(out, gate):
        return FingerRow("n", 1, 1, ["VSS", out] * 7 + ["VSS"], [gate] * 14, {gate: 1})

    loads_xp = FingerRow("n", 1, 1, ["xn", "VSS", "xp", "VSS", "xn", "VSS", "xp", "VSS"],
                         ["xp"] * 7, {"xp": 1})
    loads_xn = FingerRow("n", 1, 1, ["xp", "VSS", "xn", "VSS", "xp", "VSS", "xn", "VSS"],
                         ["xn"] * 7, {"xn": 1})
    mnb = FingerRow("n", 2, 2, ["pbias", "VSS"], ["NBIAS"], {"NBIAS": 1})
    rows = [(driver("OUTP", "xp"), ("OUTP", "VSS")),
            (driver("OUTN", "xn"), ("OUTN", "VSS")),
            (loads_xp, ("xn", "VSS", "xp")),
            (loads_xn, ("xp", "VSS", "xn")),
            (driver("OUTN", "xn"), ("OUTN", "VSS")),
            (driver("OUTP", "xp"), ("OUTP", "VSS")),
            (mnb, ("pbias", "VSS"))]
    width = max(row.width for row, _ in rows)
    right = width + 1500
    edge = right + 410 + 300

    y0 = 0
    for row, buses in rows:
        x0 = (width - row.width) / 2
        row.draw(c, x0, y0)
        for net, y in zip(buses, (-700, -1600, -2500)):
            row.bus(c, net, y, 600, extend=(0, edge - x0 - row.width))
            exits.append((net, y0 + y, 600))
        gate = row.gates[0]
        strap_exit(c, row.bars[gate], edge, exits, gate)
        y0 += row.w + 4200

    bottom = -2500 - 300 - 700
    top = y0 - 4200 + BAR_GAP + BAR_H + 1000
    guard_ring(c, "n", -1500, bottom, right, top)
    for net, y, height in exits:
        if net == "VSS":
            c.vias1(right, y - height / 2 + 100, right + 410, y + height / 2 - 100)
    block.exits = exits
    block.edge = edge
    return block


def ota2_pfets(layout):
    """Bias diode, tail source and output loads in one n-well on VDD."""
    block = Block(layout, "ota2_pfets")
    c = block.canvas
    exits = []
    mpb = FingerRow("p", 8, 2, ["pbias", "VDD", "tail"], ["pbias", "pbias"], {"pbias": 1})
    # ABBA, drains OUTP (A) and OUTN (B)
    loads = FingerRow("p", 8, 2, ["OUTP", "VDD", "OUTN", "VDD", "OUTP"], ["cmfb"] * 4,
                      {"cmfb": -1})
    x = 0
    for row in (mpb, loads):
        row.draw(c, x, 0)
        x += row.width + 1200
    right = x - 1200 + 1500
    edge = right + 410 + 300
    for net, y in (("pbias", 900), ("tail", 2300), ("VDD", 3700), ("OUTN", 5100),
                   ("OUTP", 6500)):
        rows = [r for r in (mpb, loads) if net in r.stripes]
        first = rows[0]
        first.bus(c, net, y, 800, extend=(0, edge - first.x0 - first.width))
        for row in rows[1:]:
            row.bus(c, net, y, 800)
        exits.append((net, y, 800))
    strap_exit(c, mpb.bars["pbias"], edge, exits, "pbias")
    strap_exit(c, loads.bars["cmfb"], edge, exits, "cmfb")
    bottom, top = -1500, 8000 + BAR_GAP + BAR_H + 1500
    guard_ring(c, "p", -1500, bottom, right, top)
    c.box(NWELL, -1500 - 410 - 180, bottom - 410 - 180, right + 410 + 180, top + 410 + 180)
    for net, y, height in exits:
        if net == "VDD":
            c.vias1(right, y - height / 2 + 100, right + 410, y + height / 2 - 100)
    block.exits = exits
    block.edge = edge
    return block


def ota2_switches(layout):
    """CMFB switches, one minimum tgate_lvt each, and the Miller zero nfets."""
    gates = [
        tgate("XSWOUTP", "csp_top", "OUTP", "PH2", "PH2B", 0.42, 0.84),
        tgate("XSWREFP", "csp_top", "VCMO", "PH1", "PH1B", 0.42, 0.84),
        tgate("XSWFBP", "csp_bot", "cmfb", "PH2", "PH2B", 0.42, 0.84),
        tgate("XSWBIASP", "csp_bot", "pbias", "PH1", "PH1B", 0.42, 0.84),
        tgate("XSWBIASN", "csn_bot", "pbias", "PH1", "PH1B", 0.42, 0.84),
        tgate("XSWFBN", "csn_bot", "cmfb", "PH2", "PH2B", 0.42, 0.84),
        tgate("XSWREFN", "csn_top", "VCMO", "PH1", "PH1B", 0.42, 0.84),
        tgate("XSWOUTN", "csn_top", "OUTN", "PH2", "PH2B", 0.42, 0.84),
    ]
    align(gates)
    zeros = [Device("XMRZP", "n", 0.42, 1, "xp", "VDD", "zp"),
             Device("XMRZN", "n", 0.42, 1, "xn", "VDD", "zn")]
    x = 1000
    for device in zeros:
        device.x = x
        x += 2 * device.half_width() + Row.GAP + 1000
    nrow = DoubleRow(layout, "ota2_sw_n", "n", zeros, [g[0] for g in gates])
    prow = DoubleRow(layout, "ota2_sw_p", "p", [g[1] for g in gates], [])
    # Outputs, Miller nodes and first-stage outputs each between VSS shield tracks
    # (stubs at the stack's edge, empty slots along the channel): left
    # to the router, OUTP ran beside PH1 and PH2 for the whole channel, about
    # 3 fF each, and OUTN did not.
    orders = {
        0: ["VSS#c0", "zp", "VSS#c1", "xp", "VSS#c2", "VDD", "VSS#c3", "xn", "VSS#c4", "zn",
            "VSS#c5"],
        1: ["VSS#c6", "OUTP", "VSS#c7", "OUTN", "VSS#c8", "VCMO", "cmfb", "pbias", "VSS#c9",
            "PH1", "PH2", "PH1B", "PH2B", "VSS#c10", "csp_top", "VSS#c11", "csp_bot", "VSS#c12",
            "csn_bot", "VSS#c13", "csn_top", "VSS#c14"],
    }
    stack = Stack(layout, "ota2_switches", [nrow, prow],
                  external={"csp_top", "csp_bot", "csn_top", "csn_bot", "OUTP", "OUTN", "VCMO",
                            "cmfb", "pbias", "PH1", "PH1B", "PH2", "PH2B", "xp", "xn", "zp",
                            "zn", "VDD"},
                  orders=orders)
    return stack.build()


OTA2_PORTS = ["INP", "INN", "OUTP", "OUTN", "VCMO", "NBIAS", "PH1", "PH1B", "PH2", "PH2B",
              "VDD", "VSS"]


def ota2(layout):
    top = Canvas(layout, "ota2")
    c = top

    # transistor column, bottom to top
    blocks = [ota2_switches(layout), ota2_nfets(layout), ota2_pair(layout), ota2_pfets(layout)]
    y = 0
    placed = []
    for block in blocks:
        left, bottom, right, upper = block.bbox()
        dx, dy = -left, y - bottom
        c.place(block.canvas, dx, dy)
        placed.append((block, dx, dy))
        y = upper + dy + 2000
    column_right = max(b.edge + dx for b, dx, dy in placed)

    # each side's Miller loop together, the pair gates between VSS shields, the
    # clocks at the far end
    nets = ["VSS", "tail", "zp", "xp", "OUTP", "VSS#3", "OUTN", "xn", "zn", "VSS#0", "INP",
            "VSS#1", "INN", "VSS#2", "pbias", "cmfb", "csp_top", "csp_bot", "csn_top",
            "csn_bot", "VDD", "NBIAS", "VCMO", "PH1", "PH1B", "PH2", "PH2B"]
    shields = [n for n in nets if n.startswith("VSS#")]
    field = TrunkField(c, column_right + 600, nets)

    for block, dx, dy in placed:
        for net, y, height in block.exits:
            net = "VSS" if net.startswith("VSS#") else net
            x = field.x[net]
            c.box(M2, block.edge + dx, dy + y - height / 2, x + field.width[net] / 2,
                  dy + y + height / 2)
            field.via2(net, dy + y, height)

    # Miller and CMFB capacitors: P side left of the column, N side right of the field
    miller = MimUnit(layout, "mim_22p21")
    ccm = MimUnit(layout, "mim_6p92")
    csample = MimUnit(layout, "mim_4p85")
    reach = dict(field.x)
    x_p = -3000 - miller.m3.right
    x_n = field.right + 2000 - miller.m3.left
    rise = 2000
    lines = []
    for flip, x, zero, out, cs_top, cs_bot in ((False, x_p, "zp", "OUTP", "csp_top", "csp_bot"),
                                              (True, x_n, "zn", "OUTN", "csn_top", "csn_bot")):
        y0 = 6000 + flip * rise
        group = MimGroup(c, miller, 1, x, y0 - miller.m3.bottom, 0, flip=flip)
        lines += group.exits(zero, out, reach)
        y0 = group.boxes["m3"].top + 3500
        group = MimGroup(c, ccm, 1, x, y0 - ccm.m3.bottom, 0, flip=flip)
        lines += group.exits(out, "cmfb", reach)
        y0 = group.boxes["m3"].top + 3500
        group = MimGroup(c, csample, 1, x, y0 - csample.m3.bottom, 0, flip=flip)
        lines += group.exits(cs_top, cs_bot, reach)
    for net, x, y in lines:
        field.via3(net, y, 600)

    # ports at the bottom edge; the shields run beside the pair gates and join VSS there
    bottom = c.cell.bbox().bottom - 2500
    y_strap = bottom + 1200
    c.box(M2, field.x["VSS"] - 400, y_strap - 300, field.x["VSS#2"] + 300, y_strap + 300)
    for net in ["VSS"] + shields:
        field.via2(net, y_strap, 600)
    high = max(field.span[n][1] for n in ("INP", "INN", "OUTP", "OUTN"))
    for net in shields:
        field.touch(net, high)
    field.draw(bottom, full=OTA2_PORTS + shields)
    for net in OTA2_PORTS:
        x = field.x[net]
        w = field.width[net]
        c.pin(M3, x - w / 2, bottom - 200, x + w / 2, bottom + 600, net)
    top.inner = {}
    for net in ("pbias", "cmfb", "tail", "xp", "xn"):
        lo, hi = field.span[net]
        c.label(M3, field.x[net], (lo + hi) / 2, net)
        top.inner[net] = (field.x[net], (lo + hi) / 2)
    top.ports = {net: (field.x[net], bottom - 200, field.width[net]) for net in OTA2_PORTS}
    return top


# Common-centroid array of Cs2 and Cint2
#
# Two core rows of three slots, Cint2 plates a and b diagonal to each other
# and a Cs2 unit in each middle slot, inside a ring of dummy units on VSS.
# Cs2's 11.03 um units sit centred in the 15.66 um slots. The rows share one
# channel of metal3 tracks: the upper row drops its stubs from the left half
# of each unit and the lower row from the right half.

ARRAY_ROWS = [
    ["Ia", "Sp", "Ib"],
    ["Ib", "Sn", "Ia"],
]
ARRAY_NETS = {
    "Ia": ("int_a_sum", "int_a_out"), "Ib": ("int_b_sum", "int_b_out"),
    "Sp": ("cs_top_p", "cs_bot_p"), "Sn": ("cs_top_n", "cs_bot_n"),
    "D": ("VSS", "VSS"),
}
ARRAY_NETS_FLAT = [n for pair in ARRAY_NETS.values() for n in pair if n != "VSS"]


def array_tracks():
    """Channel tracks, bottom first, with a VSS shield between any two nets."""
    tracks = ["VSS#a0"]
    for kind in ("Ia", "Ib", "Sp", "Sn"):
        for net in ARRAY_NETS[kind]:
            tracks += [net, f"VSS#a{len(tracks) // 2 + 1}"]
    return tracks


ARRAY_TRACKS = array_tracks()


def cap_array(layout):
    block = Block(layout, "integrator2_caps")
    c = block.canvas
    units = {"I": MimUnit(layout, "mim_15p66"), "D": MimUnit(layout, "mim_15p66"),
             "S": MimUnit(layout, "mim_11p03")}
    big = units["I"]
    half = big.capm.height() / 2

    tracks = list(ARRAY_TRACKS)
    span = len(tracks) * CAP_TRACK + (len(tracks) - 1) * (CAP_TRACK_PITCH - CAP_TRACK)
    channel = 2 * PLATE_CLEAR + span
    near = 2 * half + 1600

    # slot centres, top down: dummies, core row 0, core row 1, dummies
    ys = [0, -near, -near - 2 * half - channel, -2 * near - 2 * half - channel]
    columns = len(ARRAY_ROWS[0]) + 2
    xs = [i * CAP_PITCH_X for i in range(columns)]

    grid = []
    for r, y in enumerate(ys):
        row = []
        for col, x in enumerate(xs):
            if r in (0, 3) or col in (0, columns - 1):
                kind = "D"
            else:
                kind = ARRAY_ROWS[r - 1][col - 1]
            unit = units[kind[0]]
            ox, oy = -unit.capm.center().x, -unit.capm.center().y
            c.cell.insert(db.CellInstArray(unit.cell.cell_index(),
                                           db.Trans(snap(x + ox), snap(y + oy))))
            row.append(kind)
        grid.append(row)

    # channel tracks
    y_top = ys[1] - half - PLATE_CLEAR
    track_y = {}
    for i, net in enumerate(tracks):
        track_y[net] = y_top - CAP_TRACK / 2 - i * CAP_TRACK_PITCH
    left = xs[0] - CAP_PITCH_X / 2
    right = xs[-1] + CAP_PITCH_X / 2
    for net, yc in track_y.items():
        c.box(M3, left + 2000, yc - CAP_TRACK / 2, right, yc + CAP_TRACK / 2)
    track_y["VSS"] = track_y["VSS#a0"]

    # stubs
    for r in (1, 2):
        down = r == 1
        sign = -1 if down else 1
        for col, x in enumerate(xs):
            kind = grid[r][col]
            unit_half = units[kind[0]].capm.height() / 2
            top_net, bottom_net = ARRAY_NETS[kind]
            edge = ys[r] + sign * unit_half
            x_top = x - 5000 if down else x + 5000
            x_bottom = x - 2000 if down else x + 2000
            yt = track_y[top_net]
            c.box(M4, x_top - 250, yt + sign * 250, x_top + 250, ys[r] + sign * (unit_half - 600))
            c.vias3(x_top - 250, yt - CAP_TRACK / 2, x_top + 250, yt + CAP_TRACK / 2)
            yb = track_y[bottom_net]
            plate_tab(c, x_bottom, edge, sign, yb)
            c.vias3(x_bottom - 250, yb - CAP_TRACK / 2, x_bottom + 250, yb + CAP_TRACK / 2)

    # dummy rows: plates shorted and joined to the dummies of the core rows
    for r, sign in ((0, 1), (3, -1)):
        for col, x in enumerate(xs):
            edge = ys[r] + sign * half
            far = plate_tab(c, x, edge, sign, None)
            c.box(M4, x - 250, min(far, ys[r] + sign * (half - 600)), x + 250,
                  max(far, ys[r] + sign * (half - 600)))
    m3 = big.m3
    ox, oy = -big.capm.center().x, -big.capm.center().y
    for r in (0, 3):
        y = ys[r]
        c.box(M3, xs[0] + ox + m3.left, y + oy + m3.bottom, xs[-1] + ox + m3.right,
              y + oy + m3.top)
    for col in (0, columns - 1):
        x = xs[col]
        for r0, r1 in ((0, 1), (2, 3)):
            c.box(M3, x + ox + m3.left, ys[r1] + oy + m3.bottom, x + ox + m3.right,
                  ys[r0] + oy + m3.top)

    # every track leaves at the right on metal4
    exits = []
    for net in tracks:
        yc = track_y[net]
        c.box(M4, right - 500, yc - CAP_TRACK / 2, right + 1000, yc + CAP_TRACK / 2)
        c.vias3(right - 500, yc - CAP_TRACK / 2, right, yc + CAP_TRACK / 2)
        exits.append((net, yc, CAP_TRACK))
    block.exits = exits
    block.edge = right + 1000
    return block


# integrator2 switches and local logic


def integrator2_switches():
    """tgate_lvt pairs, (nfet, pfet) each: Cs2's switches and the two choppers of Cint2.

    Each side has a channel of its own, in the same order, so that both sides
    see the same clock stubs and tracks."""
    cs_p = [
        tgate("XSWX1P", "cs_top_p", "X1P", "ph1_late", "ph1_late_b", 1, 2),
        tgate("XSWVCMOP", "cs_top_p", "VCMO", "ph2_late", "ph2_late_b", 1, 2),
        tgate("XSWVCMIP", "cs_bot_p", "VCMI", "PH1", "ph1b", 1, 2),
        tgate("XSWSUMP", "cs_bot_p", "sump", "PH2", "ph2b", 1, 2),
    ]
    cs_n = [
        tgate("XSWX1N", "cs_top_n", "X1N", "ph1_late", "ph1_late_b", 1, 2),
        tgate("XSWVCMON", "cs_top_n", "VCMO", "ph2_late", "ph2_late_b", 1, 2),
        tgate("XSWVCMIN", "cs_bot_n", "VCMI", "PH1", "ph1b", 1, 2),
        tgate("XSWSUMN", "cs_bot_n", "sumn", "PH2", "ph2b", 1, 2),
    ]
    chop_a = [
        tgate("XCHOA", "int_a_out", "OUTP", "straight_out", "straight_out_b", 2, 4),
        tgate("XCHOAX", "int_a_out", "OUTN", "cross_out", "cross_out_b", 2, 4),
        tgate("XCHSA", "int_a_sum", "sump", "straight", "straight_b", 2, 4),
        tgate("XCHSAX", "int_a_sum", "sumn", "cross", "cross_b", 2, 4),
    ]
    chop_b = [
        tgate("XCHOB", "int_b_out", "OUTN", "straight_out", "straight_out_b", 2, 4),
        tgate("XCHOBX", "int_b_out", "OUTP", "cross_out", "cross_out_b", 2, 4),
        tgate("XCHSB", "int_b_sum", "sumn", "straight", "straight_b", 2, 4),
        tgate("XCHSBX", "int_b_sum", "sump", "cross", "cross_b", 2, 4),
    ]
    return cs_p, cs_n, chop_a, chop_b


def integrator2_logic():
    """Phase delays, the hold latch, the break-before-make NORs and the chopper drivers."""
    phases = [
        inverter("XINVPH1", "PH1", "ph1b"),
        inverter("XDLYPH1A", "ph1b", "ph1_d1"),
        inverter("XDLYPH1B", "ph1_d1", "ph1_d2"),
        inverter("XDLYPH1C", "ph1_d2", "ph1_d3"),
        inverter("XDLYPH1D", "ph1_d3", "ph1_late_b"),
        inverter("XDLYPH1E", "ph1_late_b", "ph1_late"),
        inverter("XINVPH2", "PH2", "ph2b"),
        inverter("XDLYPH2A", "ph2b", "ph2_d1"),
        inverter("XDLYPH2B", "ph2_d1", "ph2_d2"),
        inverter("XDLYPH2C", "ph2_d2", "ph2_d3"),
        inverter("XDLYPH2D", "ph2_d3", "ph2_late_b"),
        inverter("XDLYPH2E", "ph2_late_b", "ph2_late"),
        inverter("XINVSLOW", "slow_b", "ph1_slow"),
        inverter("XINVCHOP", "CHOP_SYS", "chop_b"),
    ]
    drivers = [
        inverter("XINVSTRB", "straight_raw", "straight_b", 1, 2),
        inverter("XINVSTR", "straight_b", "straight", 1, 2),
        inverter("XDLYSTRA", "straight", "straight_d1"),
        inverter("XDLYSTRB", "straight_d1", "straight_d2"),
        inverter("XINVSTROB", "straight_d2", "straight_out_b", 1, 2),
        inverter("XINVSTRO", "straight_out_b", "straight_out", 1, 2),
        inverter("XINVCRB", "cross_raw", "cross_b", 1, 2),
        inverter("XINVCR", "cross_b", "cross", 1, 2),
        inverter("XDLYCRA", "cross", "cross_d1"),
        inverter("XDLYCRB", "cross_d1", "cross_d2"),
        inverter("XINVCROB", "cross_d2", "cross_out_b", 1, 2),
        inverter("XINVCRO", "cross_out_b", "cross_out", 1, 2),
    ]
    n, p = "n", "p"
    gates = [
        # slow copy of PH1 and the hold latch
        (Device("XMSLOWN", n, 0.42, 0.15, "slow_b", "PH1", "slow_source"),
         Device("XMSLOWP", p, 0.42, 0.15, "slow_b", "PH1", "VDD", back={"s"})),
        (Device("XMHELDN1", n, 0.42, 0.15, "held", "ph1_slow", "VSS", back={"s"}),
         Device("XMHELDP1", p, 0.84, 0.15, "held_mid", "ph1_slow", "VDD", back={"s"})),
        (Device("XMHELDN2", n, 0.42, 0.15, "held", "held_b", "VSS", back={"s"}),
         Device("XMHELDP2", p, 0.84, 0.15, "held", "held_b", "held_mid")),
        (Device("XMHELDBN1", n, 0.42, 0.15, "held_b", "PH2", "VSS", back={"s"}),
         Device("XMHELDBP1", p, 0.84, 0.15, "held_b_mid", "PH2", "VDD", back={"s"})),
        (Device("XMHELDBN2", n, 0.42, 0.15, "held_b", "held", "VSS", back={"s"}),
         Device("XMHELDBP2", p, 0.84, 0.15, "held_b", "held", "held_b_mid")),
        (Device("XMHOLDN1", n, 0.42, 0.15, "hold", "PH2", "VSS", back={"s"}),
         Device("XMHOLDP1", p, 0.84, 0.15, "hold_mid", "PH2", "VDD", back={"s"})),
        (Device("XMHOLDN2", n, 0.42, 0.15, "hold", "held_b", "VSS", back={"s"}),
         Device("XMHOLDP2", p, 0.84, 0.15, "hold", "held_b", "hold_mid")),
        # break-before-make NORs
        (Device("XMNORSN1", n, 0.42, 0.15, "straight_raw", "CHOP_SYS", "VSS", back={"s"}),
         Device("XMNORSP1", p, 1.26, 0.15, "nor_s_mid1", "CHOP_SYS", "VDD", back={"s"})),
        (Device("XMNORSN2", n, 0.42, 0.15, "straight_raw", "cross_out", "VSS", back={"s"}),
         Device("XMNORSP2", p, 1.26, 0.15, "nor_s_mid2", "cross_out", "nor_s_mid1")),
        (Device("XMNORSN3", n, 0.42, 0.15, "straight_raw", "hold", "VSS", back={"s"}),
         Device("XMNORSP3", p, 1.26, 0.15, "straight_raw", "hold", "nor_s_mid2")),
        (Device("XMNORXN1", n, 0.42, 0.15, "cross_raw", "chop_b", "VSS", back={"s"}),
         Device("XMNORXP1", p, 1.26, 0.15, "nor_x_mid1", "chop_b", "VDD", back={"s"})),
        (Device("XMNORXN2", n, 0.42, 0.15, "cross_raw", "straight_out", "VSS", back={"s"}),
         Device("XMNORXP2", p, 1.26, 0.15, "nor_x_mid2", "straight_out", "nor_x_mid1")),
        (Device("XMNORXN3", n, 0.42, 0.15, "cross_raw", "hold", "VSS", back={"s"}),
         Device("XMNORXP3", p, 1.26, 0.15, "cross_raw", "hold", "nor_x_mid2")),
    ]
    # the 2/2 current sink of the slow copy has no pfet partner
    sink = Device("XMSLOWI", n, 2, 2, "slow_source", "NBIAS", "VSS", back={"s"})
    return phases, drivers, gates, sink


def integrator2_stack(layout):
    cs_p, cs_n, chop_a, chop_b = integrator2_switches()
    phases, drivers, gates, sink = integrator2_logic()
    for group in (cs_p, cs_n, chop_a, chop_b):
        align(group)
    for group in (phases, drivers, gates):
        align(group, shift=0)
    last = gates[-1][0]
    sink.x = last.x + last.half_width() + Row.GAP + sink.half_width()

    def ns(group):
        return [g[0] for g in group]

    def ps(group):
        return [g[1] for g in group]

    levels = [
        DoubleRow(layout, "int2_n0", "n", [], ns(cs_p)),
        DoubleRow(layout, "int2_p1", "p", ps(cs_p), ps(cs_n)),
        DoubleRow(layout, "int2_n2", "n", ns(cs_n), ns(chop_a)),
        DoubleRow(layout, "int2_p3", "p", ps(chop_a), ps(chop_b)),
        DoubleRow(layout, "int2_n4", "n", ns(chop_b), ns(phases)),
        DoubleRow(layout, "int2_p5", "p", ps(phases), ps(drivers)),
        DoubleRow(layout, "int2_n6", "n", ns(drivers), ns(gates) + [sink]),
        DoubleRow(layout, "int2_p7", "p", ps(gates), []),
    ]
    external = set(ARRAY_NETS_FLAT) | {
        "X1P", "X1N", "VCMI", "VCMO", "NBIAS", "sump", "sumn", "OUTP", "OUTN", "PH1", "PH2",
        "ph1b", "ph2b", "CHOP_SYS", "ph1_d1", "ph1_d3", "ph2_d1", "ph2_d3", "slow_b"}

    # Every summing-node and plate track lies between VSS shield tracks (stubs at
    # the stack's edge, empty slots along the channel), away from the
    # clocks. The N side's channel is the P side's turned upside down (its pfets
    # lie below), so its order is the P side's reversed, and chopper b's is
    # chopper a's in the same way.
    cs_order = ["VSS#{k}a", "sum{s}", "VSS#{k}b", "VCMI", "VCMO", "X1{S}", "VSS#{k}c", "PH1",
                "PH2", "ph1_late", "ph2_late", "ph1b", "ph2b", "ph1_late_b", "ph2_late_b",
                "VSS#{k}d", "cs_bot_{s}", "VSS#{k}e", "cs_top_{s}", "VSS#{k}f"]
    chop_order = ["VSS#{k}a", "sum{s}", "VSS#{k}b", "sum{o}", "VSS#{k}c", "OUT{S}", "OUT{O}",
                  "VSS#{k}d", "straight", "cross", "straight_out", "cross_out", "straight_b",
                  "cross_b", "straight_out_b", "cross_out_b", "VSS#{k}e", "int_{c}_out",
                  "VSS#{k}f", "int_{c}_sum", "VSS#{k}g"]

    def fill(order, k, **names):
        return [net.format(k=k, **names) for net in order]

    orders = {
        1: fill(cs_order, 1, s="p", S="P"),
        2: fill(cs_order, 2, s="n", S="N")[::-1],
        3: fill(chop_order, 3, s="p", o="n", S="P", O="N", c="a"),
        4: fill(chop_order, 4, s="n", o="p", S="N", O="P", c="b")[::-1],
    }
    stack = Stack(layout, "integrator2_switches", levels, external=external, orders=orders)
    return stack.build()


INTEGRATOR2_PORTS = ["X1P", "X1N", "OUTP", "OUTN", "VCMI", "VCMO", "NBIAS", "PH1", "PH2",
                     "CHOP_SYS", "VDD", "VSS"]
# ota2's port lines, bottom first, the summing nodes apart with VSS between them
OTA2_LINES = ["OUTP", "OUTN", "VCMO", "NBIAS", "INP", "VSS", "INN", "VDD", "PH1", "PH1B",
              "PH2", "PH2B"]
# ota2 port -> integrator2 net
OTA2_NETS = {"INP": "sumn", "INN": "sump", "PH1B": "ph1b", "PH2B": "ph2b"}
# delay capacitors to VSS, one column right of the trunk field
DELAY_CAPS = [("mim_4p85", "ph1_d1"), ("mim_4p85", "ph1_d3"), ("mim_4p85", "ph2_d1"),
              ("mim_4p85", "ph2_d3"), ("mim_3p4", "slow_b")]


def integrator2_field(stack):
    """Trunk order: each capacitor's two nets side by side with VSS between them
    and around the summing nodes, then the ports, then the logic."""
    nets = ["VSS"] + ARRAY_TRACKS + ["sumn", "VSS#s0", "sump", "VSS#s1"]
    nets += [n for n in INTEGRATOR2_PORTS if n not in nets]
    nets += ["ph1b", "ph2b"]
    for net, _, _ in stack.exits:
        if not net.startswith("VSS") and net not in nets:
            nets.append(net)
    for _, net in DELAY_CAPS:
        if net not in nets:
            nets.append(net)
    return nets


def integrator2(layout, ota):
    top = Canvas(layout, "integrator2")
    c = top
    stack = integrator2_stack(layout)
    caps = cap_array(layout)

    # ota2 at the bottom left, its ports facing down onto a row of metal4 lines
    ob = ota.cell.bbox()
    lines_y = [1500 + k * 700 for k in range(len(OTA2_LINES))]
    y_ota = lines_y[-1] + 2500
    ota_dx, ota_dy = -ob.left, y_ota - ob.bottom
    c.place(ota, ota_dx, ota_dy)

    # switches and logic right of ota2, the capacitor array over both
    sl, sb, sr, st = stack.bbox()
    st_dx, st_dy = ob.width() + 3000 - sl, y_ota + 2000 - sb
    c.place(stack.canvas, st_dx, st_dy)
    cl, cb, cr, ct = caps.bbox()
    below = max(ob.height() + y_ota, st + st_dy)
    ca_dx, ca_dy = -cl, below + 4000 - cb
    c.place(caps.canvas, ca_dx, ca_dy)

    nets = integrator2_field(stack)
    shields = [n for n in nets if n.startswith("VSS#")]
    x_field = max(caps.edge + ca_dx, stack.edge + st_dx) + 1500
    field = TrunkField(c, x_field, nets, pitch=700)

    for net, y, height in stack.exits:
        net = "VSS" if net.startswith("VSS#") else net
        c.box(M2, stack.edge + st_dx, st_dy + y - height / 2, field.x[net] + field.width[net] / 2,
              st_dy + y + height / 2)
        field.via2(net, st_dy + y, height)
    for net, y, height in caps.exits:
        c.box(M4, caps.edge + ca_dx - 500, ca_dy + y - height / 2, field.x[net],
              ca_dy + y + height / 2)
        field.via3(net, ca_dy + y, height)

    # ota2 ports
    for port, yl in zip(OTA2_LINES, lines_y):
        x, y, w = ota.ports[port]
        net = OTA2_NETS.get(port, port)
        xa = x + ota_dx
        c.box(M3, xa - w / 2, yl - 300, xa + w / 2, y + ota_dy + 200)
        c.vias3(xa - w / 2, yl - 200, xa + w / 2, yl + 200)
        c.box(M4, xa - w / 2 - 100, yl - 200, field.x[net], yl + 200)
        field.via3(net, yl, 400)

    # The integrator2 bench reaches ota2's bias and CMFB nodes, which take these
    # names in the flat extraction.
    for net in ("pbias", "cmfb"):
        x, y = ota.inner[net]
        c.label(M3, x + ota_dx, y + ota_dy, "xota_" + net)

    # delay capacitors, one column right of the field
    x_pass = field.right + 4000
    reach = dict(field.x)
    lines = []
    y = y_ota
    for name, net in DELAY_CAPS:
        unit = MimUnit(layout, name)
        group = MimGroup(c, unit, 1, x_pass - unit.m3.left, y - unit.m3.bottom, 0, flip=True)
        lines += [(n, yl) for n, _, yl in group.exits(net, "VSS", reach)]
        y = group.boxes["m3"].top + 3000
    for net, yl in lines:
        field.via3(net, yl, 600)

    # shields and ports reach the bottom, where a metal2 strap ties the shields to VSS
    bottom = 0
    y_strap = 700
    c.box(M2, field.x["VSS"] - 400, y_strap - 300, field.x[shields[-1]] + 300, y_strap + 300)
    for net in ["VSS"] + shields:
        field.via2(net, y_strap, 600)
    high = max(field.span[n][1] for n in ("sump", "sumn"))
    for net in ("VSS#s0", "VSS#s1"):
        field.touch(net, high)
    field.draw(bottom, full=set(INTEGRATOR2_PORTS) | set(shields))
    for net in INTEGRATOR2_PORTS:
        x, w = field.x[net], field.width[net]
        c.pin(M3, x - w / 2, bottom - 200, x + w / 2, bottom + 400, net)
    for net in ["sump", "sumn"] + ARRAY_NETS_FLAT:
        lo, hi = field.span[net]
        c.label(M3, field.x[net], (lo + hi) / 2, net)
    return top


DEVICE_CELLS = ["mim_15p66", "mim_11p03", "mim_22p21", "mim_6p92", "mim_4p85", "mim_3p4"]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--devices", required=True, help="folder of the generated device GDS")
    parser.add_argument("--out", required=True, help="GDS to write")
    args = parser.parse_args()

    layout = db.Layout()
    layout.dbu = 0.001
    for name in DEVICE_CELLS:
        layout.read(os.path.join(args.devices, name + ".gds"))
    ota = ota2(layout)
    integrator2(layout, ota)
    layout.write(args.out)


if __name__ == "__main__":
    sys.exit(main())

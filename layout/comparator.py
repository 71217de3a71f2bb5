#!/usr/bin/env python3
"""Layout of the summer and the comparator for sky130A, drawn with klayout.db."""

import argparse
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from integrator1 import (  # noqa: E402
    CAPM, LI, LICON, LVTN, M1, M2, M3, M4, MCON, PSDM, TAP, TAP_H, VIA3,
    TRACK, Block, Canvas, Channel, Device, DoubleRow, IslandRow, MimGroup, MimUnit, Row, Stack,
    TrunkField, align_groups, columns, inverter, plate_tab, snap, stack, tgate, tgate_tied)


def standard_tgate(name, a, b, en, enb, wn, wp):
    """Transmission gate of the kit's standard-threshold devices (cells/tgate.spice)."""
    return (Device(name + "_n", "n", wn, 0.15, b, en, a),
            Device(name + "_p", "p", wp, 0.15, b, enb, a))


def nfet(name, w, l, d, g, s, **keys):
    return Device(name, "n", w, l, d, g, s, **keys)


def pfet(name, w, l, d, g, s, **keys):
    return Device(name, "p", w, l, d, g, s, **keys)


class GuardedRow(DoubleRow):
    """Double row of nfets inside a p-tap ring.

    The ring's top and bottom sides cross the rows' pin stubs, so they carry
    tap and li only and the stubs pass over them in metal1. The body strip
    between the rows meets the sides."""

    SIDE = 600                # row edge to the ring's inner edge

    def build(self):
        super().build()
        c = self.canvas

        # A row draws one lvt marker over all its lvt devices; open it over the
        # standard devices between them.
        lvtn = c.layer(LVTN)
        region = db.Region(c.cell.shapes(lvtn))
        for row in (self.lower, self.upper):
            lvt = [d.x for d in row.devices if d.lvt]
            for device in row.devices:
                if not device.lvt and lvt and min(lvt) < device.x < max(lvt):
                    reach = device.l / 2 + 600
                    region -= db.Region(db.Box(snap(device.x - reach), -100000,
                                               snap(device.x + reach), 100000))
        c.cell.shapes(lvtn).clear()
        c.cell.shapes(lvtn).insert(region)

        left, right = self.left - self.SIDE - TAP_H, self.right + self.SIDE + TAP_H
        top0, top1 = self.top + 300, self.top + 300 + TAP_H
        bottom1, bottom0 = self.bottom - 300, self.bottom - 300 - TAP_H
        for x, _ in self.upper.pins:
            c.box(M1, x - 130, self.top - 10, x + 130, top1 + 300)
        for x, _ in self.lower.pins:
            c.box(M1, x - 130, bottom0 - 300, x + 130, self.bottom + 10)
        self.top, self.bottom = top1 + 300, bottom0 - 300

        # body strip lengthened to meet the sides
        c.box(TAP, left, -TAP_H / 2, right, TAP_H / 2)
        c.box(PSDM, left - 150, -TAP_H / 2 - 150, right + 150, TAP_H / 2 + 150)
        for xs, inner in ((left, self.left + 400), (right - TAP_H, self.right - 400)):
            c.box(TAP, xs, bottom0, xs + TAP_H, top1)
            c.box(PSDM, xs - 150, bottom0 - 150, xs + TAP_H + 150, top1 + 150)
            xm = xs + TAP_H / 2
            lo, hi = bottom1 + 200, top0 - 200
            count = int((hi - lo - 170) // 340) + 1
            first = lo + (hi - lo - (count - 1) * 340 - 170) / 2
            for i in range(count):
                c.box(LICON, xm - 85, first + i * 340, xm + 85, first + i * 340 + 170)
            mcount = int((hi - lo - 170) // 360) + 1
            mfirst = lo + (hi - lo - (mcount - 1) * 360 - 170) / 2
            for i in range(mcount):
                c.box(MCON, xm - 85, mfirst + i * 360, xm + 85, mfirst + i * 360 + 170)
            c.box(LI, xm - 85, bottom0 + 120, xm + 85, top1 - 120)
            c.box(M1, xs, lo - 100, xs + TAP_H, hi + 100)
            # li along the strip joins the side to the body rail's li
            c.box(LI, min(xm, inner), -85, max(xm, inner), 85)
        for y0, y1 in ((top0, top1), (bottom0, bottom1)):
            c.box(TAP, left, y0, right, y1)
            c.box(PSDM, left - 150, y0 - 150, right + 150, y1 + 150)
            ym = (y0 + y1) / 2
            count = int((right - left - 240 - 170) // 340) + 1
            first = left + (right - left - (count - 1) * 340 - 170) / 2
            for i in range(count):
                c.box(LICON, first + i * 340, ym - 85, first + i * 340 + 170, ym + 85)
            c.box(LI, first - 80, ym - 85, first + (count - 1) * 340 + 250, ym + 85)


class SharedChannel(Channel):
    """A channel whose order may give two nets one track, as a tuple, where their spans never meet.

    An entry named gap#... leaves its track empty, and the VSS shields run the
    channel's whole length."""

    def route(self):
        entries = self.order
        if not entries:
            return super().route()
        self.order = [n for e in entries for n in (e if isinstance(e, tuple) else (e,))
                      if not n.startswith("gap#")]
        super().route()
        self.order = entries
        xs = [x for x, _, _ in self.pins]
        for net in self.span:
            if net.startswith("VSS#"):
                self.span[net] = (min(xs), max(xs + [self.reach.get(net, max(xs))]))
        tracks, index = {}, 0
        for e in entries:
            if isinstance(e, str) and e.startswith("gap#"):
                index += 1
                continue
            names = [n for n in (e if isinstance(e, tuple) else (e,)) if n in self.span]
            if len(names) == 2:
                (lo0, hi0), (lo1, hi1) = sorted(self.span[n] for n in names)
                if lo1 - hi0 < 2 * 160 + 160:
                    raise RuntimeError(f"channel {self.name}: {names} meet")
            if names:
                for n in names:
                    tracks[n] = index
                index += 1
        self.tracks = tracks
        self.count = index
        return self.height()


class LocalStack(Stack):
    """A stack whose internal nets join across channels on metal3 jumpers.

    A net in more than one channel that is not external gets one vertical
    metal3 jumper over the rows in place of a track out to the trunk field,
    which keeps the comparator's clock and decision nets short. The channels
    are kept, so that local nets can be labelled."""

    JUMPER_GAP = 1000

    def __init__(self, *args, places=None, reach=None, **keys):
        super().__init__(*args, **keys)
        self.places = places or {}
        self.reach = reach or {}

    def build(self):
        c = self.block.canvas
        for level in self.levels:
            level.build()
        right = max(level.right for level in self.levels) + self.margin
        self.block.edge = right
        exits = []

        channels = []
        for k in range(len(self.levels) + 1):
            channel = SharedChannel(f"{c.name}_{k}")
            if k > 0:
                for x, _, net, facing in self.levels[k - 1].pins():
                    if facing == 1:
                        channel.add(x, net, 1)
            if k < len(self.levels):
                for x, _, net, facing in self.levels[k].pins():
                    if facing == -1:
                        channel.add(x, net, -1)
            channel.order = self.orders.get(k)
            channel.full = self.full
            channels.append(channel)

        # one jumper a shared net, at the middle of its pins, kept apart from the others
        pins = {}
        for channel in channels:
            for x, net, _ in channel.pins:
                pins.setdefault(net, {}).setdefault(id(channel), []).append(x)
        shared = sorted(net for net, where in pins.items()
                        if len(where) > 1 and net not in self.external)
        self.jumpers = {net: x for net, x in self.places.items() if net in shared}
        for net in sorted(shared, key=lambda n: sorted(x for xs in pins[n].values() for x in xs)[
                len([x for xs in pins[n].values() for x in xs]) // 2]):
            xs = sorted(x for xs in pins[net].values() for x in xs)
            if net in self.jumpers:
                continue
            x = xs[len(xs) // 2]
            while any(abs(x - other) < self.JUMPER_GAP for other in self.jumpers.values()):
                x += self.JUMPER_GAP
            self.jumpers[net] = x

        for k, channel in enumerate(channels):
            for net in {p[1] for p in channel.pins}:
                if net in self.jumpers:
                    channel.reach[net] = self.jumpers[net]
                elif net in self.external or len(pins[net]) > 1:
                    channel.reach[net] = right
            for net, x in self.reach.get(k, {}).items():
                lo, hi = min(p[0] for p in channel.pins if p[1] == net), max(
                    p[0] for p in channel.pins if p[1] == net)
                if net in self.jumpers and not lo <= self.jumpers[net] <= hi:
                    raise RuntimeError(f"{net}: its jumper lies beyond its pins")
                channel.reach[net] = x
            for entry in channel.order or ():
                for net in entry if isinstance(entry, tuple) else (entry,):
                    if net.startswith("VSS#"):
                        channel.reach[net] = right
            if channel.pins:
                channel.route()

        self.drawn = []
        y = 0
        for k, level in enumerate(self.levels):
            channel = channels[k]
            if channel.pins:
                y = channel.draw(c, y)
                self.keep(channel, exits)
            y_level = y - level.bottom
            c.place(level.canvas, 0, y_level)
            y = y_level + level.top
            c.box(M2, level.right - 400, y_level - 300, right, y_level + 300)
            c.vias1(level.right - 400, y_level - 200, level.right, y_level + 200)
            exits.append((level.body, y_level, 600))
        if channels[-1].pins:
            channels[-1].draw(c, y)
            self.keep(channels[-1], exits)

        for net, x in self.jumpers.items():
            ys = [channel.y[net] for channel in self.drawn if net in channel.y]
            for yt in ys:
                c.box(M2, x - 300, yt - 150, x + 300, yt + 150)
                c.vias2(x - 300, yt - 150, x + 300, yt + 150)
            c.box(M3, x - 300, min(ys) - 250, x + 300, max(ys) + 250)
        self.block.exits = exits
        return self.block

    def keep(self, channel, exits):
        self.drawn.append(channel)
        for net, x in channel.reach.items():
            if net not in self.jumpers:
                exits.append((net, channel.y[net], TRACK))

    def track(self, net):
        """(x, y) of the middle of the net's first track, in the stack's frame."""
        for channel in self.drawn:
            if net in channel.y:
                lo, hi = channel.span[net]
                return (lo + hi) / 2, channel.y[net]
        raise KeyError(net)


def res_ends(c, res, x, y):
    """Place a resistor with its centre at (x, y) and stack both metal1 pads up to metal4.

    Returns the two ends, lower first. Unlike the timing resistors, this one
    comes with its own mcons and metal1 pads."""
    c.cell.insert(db.CellInstArray(res.cell_index(), db.Trans(snap(x), snap(y))))
    pads = sorted((p.bbox() for p in db.Region(res.begin_shapes_rec(
        c.layout.layer(*M1))).each()), key=lambda b: b.bottom)
    ends = []
    for b in pads:
        xc, ym = x + b.center().x, y + b.center().y
        stack(c, xc, ym, M1, M4)
        ends.append((xc, ym))
    return ends


def exits_to_field(c, field, block, dx, dy, pairs=(), share=1.0):
    """Metal2 exits onto their trunks.

    A channel's shields join the VSS trunk and run on across the whole field,
    so that the signal exits between them stay shielded up to their trunks.
    Of a pair of nets in pairs, the exit to the nearer trunk runs on towards
    the other's, by the share of the distance that gives both nets the same
    wiring capacitance in the extraction."""
    far = max(field.x[net] + field.width[net] / 2 for net in field.x)
    partner = {a: b for a, b in pairs} | {b: a for a, b in pairs}
    for net, y, height in block.exits:
        end = None
        if net.startswith("VSS#") and net not in field.x:
            net, end = "VSS", far
        elif net in partner and field.x[net] < field.x[partner[net]]:
            end = field.x[net] + share * (field.x[partner[net]] - field.x[net])
            end = max(end, field.x[net] + field.width[net] / 2)
        x1 = end or field.x[net] + field.width[net] / 2
        c.box(M2, block.edge + dx, dy + y - height / 2, x1, dy + y + height / 2)
        field.via2(net, dy + y, height)


def ports_at_bottom(c, field, ports, shields, bottom=0):
    """Shields tied to VSS on a metal2 strap, port trunks down to pins at the bottom."""
    y_strap = bottom + 700
    c.box(M2, field.x["VSS"] - 400, y_strap - 300, field.x[shields[-1]] + 300, y_strap + 300)
    for net in ["VSS"] + shields:
        field.via2(net, y_strap, 600)
    field.draw(bottom, full=set(ports) | set(shields))
    for net in ports:
        x, w = field.x[net], field.width[net]
        c.pin(M3, x - w / 2, bottom - 200, x + w / 2, bottom + 400, net)


def label_trunks(c, field, nets):
    for net in nets:
        lo, hi = field.span[net]
        c.label(M3, field.x[net], (lo + hi) / 2, net)


# Comparator
#
# The StrongARM is one double row of nfets inside a p-tap ring. The pair,
# its neutralisation devices and the tail face down onto their own channel,
# and the latch nfets face up onto a short channel shared with the pfets
# above, so that the latch nodes see few tracks and short stubs. The drains,
# the clock and the decision nets cross between channels on metal3 jumpers. Both rows are
# mirrored about their middle: the set side on the left, the reset side on
# the right.

def strongarm():
    """The pair row, and the latch as (nfet, pfet) columns, left to right."""
    # ABBA, two fingers of 1 um each: the A fingers' drains outwards, the B
    # fingers' drains together in the middle, every tail between an A and a B
    pair = [
        nfet("XMLIMIT", 0.42, 1.5, "VSS", "VDD", "limit", back={"d"}),
        nfet("XMNEUTP", 0.42, 1.8, "drainp", "INN", "drainp"),
        nfet("XMINP_a", 1, 1, "tail", "INP", "drainp", lvt=True),
        nfet("XMINN_a", 1, 1, "drainn", "INN", "tail", lvt=True),
        nfet("XMINN_b", 1, 1, "tail", "INN", "drainn", lvt=True),
        nfet("XMINP_b", 1, 1, "drainp", "INP", "tail", lvt=True),
        nfet("XMNEUTN", 0.42, 1.8, "drainn", "INP", "drainn"),
        nfet("XMTAIL", 0.42, 0.15, "tail", "clock", "limit"),
    ]
    latch = [
        (None, pfet("XMRDRAINP", 0.42, 0.5, "VDD", "clock", "drainp", back={"d"})),
        (nfet("XMSETN", 1, 0.15, "VSS", "setb", "set", back={"d"}),
         pfet("XMSETP", 0.42, 0.5, "VDD", "setb", "set", back={"d"})),
        (None, pfet("XMRSETB", 0.42, 0.5, "VDD", "clock", "setb", back={"d"})),
        (nfet("XMLATCHNP", 0.42, 0.5, "drainp", "resetb", "setb"),
         pfet("XMLATCHPP", 1, 0.15, "VDD", "resetb", "setb", back={"d"})),
        (nfet("XMLATCHNN", 0.42, 0.5, "resetb", "setb", "drainn"),
         pfet("XMLATCHPN", 1, 0.15, "resetb", "setb", "VDD", back={"s"})),
        (None, pfet("XMRRESETB", 0.42, 0.5, "resetb", "clock", "VDD", back={"s"})),
        (nfet("XMRESETN", 1, 0.15, "reset", "resetb", "VSS", back={"s"}),
         pfet("XMRESETP", 0.42, 0.5, "reset", "resetb", "VDD", back={"s"})),
        (None, pfet("XMRDRAINN", 0.42, 0.5, "drainn", "clock", "VDD", back={"s"})),
    ]
    return pair, latch


def centre(devices, axis):
    """Shift devices so that axis lands on x = 0."""
    for device in devices:
        device.x -= axis


def comparator_logic():
    """Reset delay, clock, lock and NAND latch as (nfet, pfet) pairs in two groups."""
    # The clock's devices stand over its jumper, the decision gates beside them.
    clock = [
        inverter("XINVD", "D", "dlow"),
        inverter("XINVDB", "DB", "dblow"),
        inverter("XDLYTAKENA", "taken_rc", "taken_rc_b"),
        inverter("XDLYTAKENB", "taken_rc_b", "taken"),
        inverter("XINVTAKEN", "takenb", "taken_now"),
        (nfet("XMTAKENN1", 0.42, 0.15, "takenb", "set", "takenset"),
         pfet("XMTAKENP1", 0.84, 0.15, "takenmid", "set", "VDD", back={"s"})),
        (nfet("XMTAKENN2", 0.42, 0.15, "takenset", "dblow", "VSS", back={"s"}),
         pfet("XMTAKENP2", 0.84, 0.15, "takenmid", "dblow", "VDD", back={"s"})),
        (nfet("XMTAKENN3", 0.42, 0.15, "takenb", "reset", "takenreset"),
         pfet("XMTAKENP3", 0.84, 0.15, "takenb", "reset", "takenmid")),
        (nfet("XMTAKENN4", 0.42, 0.15, "takenreset", "dlow", "VSS", back={"s"}),
         pfet("XMTAKENP4", 0.84, 0.15, "takenb", "dlow", "takenmid")),
        inverter("XINVCLOCK", "clock", "resetting"),
        (nfet("XMCLOCKN1", 0.42, 0.15, "clock", "PH1", "clockstack"),
         pfet("XMCLOCKP1", 0.42, 0.5, "clock", "PH1", "VDD", back={"s"})),
        (nfet("XMCLOCKN2", 0.42, 16, "clockstack", "pendingb", "VSS", back={"s"}),
         pfet("XMCLOCKP2", 0.42, 0.15, "clock", "pendingb", "VDD", back={"s"})),
        (nfet("XMPENDN", 0.42, 4, "pending", "PH1", "VSS", back={"s"}),
         pfet("XMPENDP", 0.42, 0.15, "pending", "PH1", "VDD", back={"s"})),
        inverter("XPENDB", "pending", "pendingb"),
    ]
    latch = [
        (nfet("XMLOCKN1", 0.42, 0.15, "lock", "resetting", "VSS", back={"s"}),
         pfet("XMLOCKP1", 0.84, 0.15, "lockmid", "resetting", "VDD", back={"s"})),
        (nfet("XMLOCKN2", 0.42, 0.15, "lock", "lockb", "VSS", back={"s"}),
         pfet("XMLOCKP2", 0.84, 0.15, "lock", "lockb", "lockmid")),
        (nfet("XMLOCKBN1", 0.42, 0.15, "lockb", "taken", "VSS", back={"s"}),
         pfet("XMLOCKBP1", 0.84, 0.15, "lockbmid", "taken", "VDD", back={"s"})),
        (nfet("XMLOCKBN2", 0.42, 0.15, "lockb", "lock", "VSS", back={"s"}),
         pfet("XMLOCKBP2", 0.84, 0.15, "lockb", "lock", "lockbmid")),
        (nfet("XMOPENN1", 0.42, 0.15, "open", "lock", "VSS", back={"s"}),
         pfet("XMOPENP1", 0.84, 0.15, "openmid", "lock", "VDD", back={"s"})),
        (nfet("XMOPENN2", 0.42, 0.15, "open", "resetting", "VSS", back={"s"}),
         pfet("XMOPENP2", 0.84, 0.15, "open", "resetting", "openmid")),
        (nfet("XMSETNN1", 0.84, 0.15, "setn", "set", "setnstack"),
         pfet("XMSETNP1", 0.42, 0.15, "setn", "set", "VDD", back={"s"})),
        (nfet("XMSETNN2", 0.84, 0.15, "setnstack", "open", "VSS", back={"s"}),
         pfet("XMSETNP2", 0.42, 0.15, "setn", "open", "VDD", back={"s"})),
        (nfet("XMDN1", 1, 0.15, "D", "setn", "dstack"),
         pfet("XMDP1", 1, 0.15, "D", "setn", "VDD", back={"s"})),
        (nfet("XMDN2", 1, 0.15, "dstack", "DB", "VSS", back={"s"}),
         pfet("XMDP2", 1, 0.15, "D", "DB", "VDD", back={"s"})),
        (nfet("XMDBN2", 1, 0.15, "dbstack", "D", "VSS", back={"s"}),
         pfet("XMDBP2", 1, 0.15, "DB", "D", "VDD", back={"s"})),
        (nfet("XMDBN1", 1, 0.15, "DB", "resetn", "dbstack"),
         pfet("XMDBP1", 1, 0.15, "DB", "resetn", "VDD", back={"s"})),
        (nfet("XMRESETNN2", 0.84, 0.15, "resetnstack", "open", "VSS", back={"s"}),
         pfet("XMRESETNP2", 0.42, 0.15, "resetn", "open", "VDD", back={"s"})),
        (nfet("XMRESETNN1", 0.84, 0.15, "resetn", "reset", "resetnstack"),
         pfet("XMRESETNP1", 0.42, 0.15, "resetn", "reset", "VDD", back={"s"})),
    ]
    return clock, latch


# StrongARM channels, bottom first. Each input lies between VSS shields and
# each order reads the same from either end with P and N exchanged, so that
# both halves see the same neighbours.
PAIR_TRACKS = ["VDD", "VSS#a0", "gap#a0", "INP", "gap#a1", "VSS#a1", "gap#a2", "INN", "gap#a3",
               "VSS#a2", "limit", "tail", "VSS#a3", "drainp", "drainn", "VSS#a4", "clock"]
LATCH_TRACKS = [("drainp", "drainn"), "VSS#b0", "setb", "clock", "resetb", "VSS#b1",
                ("set", "reset")]

COMPARATOR_PORTS = ["INP", "INN", "D", "DB", "PH1", "VDD", "VSS"]
# the inputs between VSS shields, the delay parts' nets last, beside them
COMPARATOR_HEAD = ["VSS", "VSS#0", "gap#0", "INP", "gap#1", "VSS#1", "gap#2", "INN", "gap#3",
                   "VSS#2", "VDD", "PH1", "D", "DB"]
COMPARATOR_TAIL = ["pending", "taken_now", "taken_rc", "VSS#3"]


def comparator(layout):
    pair, core = strongarm()
    clock, latch = comparator_logic()
    columns([(d, None) for d in pair])
    columns(core)
    # both rows mirrored about x = 0
    centre(pair, (pair[3].x + pair[4].x) / 2)
    # the tail devices stand off at the ends, away from either drain
    pair[0].x -= 1000
    pair[-1].x += 1000
    centre([d for column in core for d in column if d], (core[3][0].x + core[4][0].x) / 2)
    drain = (pair[1].x + pair[2].x) / 2
    places = {"clock": pair[-1].x, "drainp": drain, "drainn": -drain,
              "set": core[1][0].x - 420, "reset": core[6][0].x + 420}
    # Both drain tracks run the pair's whole width, so that they load the drains alike
    ends = {"drainp": pair[6].x + 1045, "drainn": pair[1].x - 1045}
    columns(clock)
    columns(latch)
    # the clock driver over the clock's jumper, the lock's set and reset gates
    # about the middle
    centre([d for column in clock for d in column], clock[10][0].x - places["clock"])
    centre([d for column in latch for d in column], (latch[6][0].x + latch[-1][0].x) / 2)
    levels = [
        GuardedRow(layout, "comparator_n0", "n", pair, [n for n, _ in core if n]),
        DoubleRow(layout, "comparator_p1", "p", [p for _, p in core if p], [p for _, p in clock]),
        DoubleRow(layout, "comparator_n2", "n", [n for n, _ in clock], [n for n, _ in latch]),
        DoubleRow(layout, "comparator_p3", "p", [p for _, p in latch], []),
    ]
    rows = LocalStack(layout, "comparator_devices", levels,
                          external=set(COMPARATOR_PORTS) | {"pending", "taken_now", "taken_rc"},
                          orders={0: PAIR_TRACKS, 1: LATCH_TRACKS}, places=places,
                        reach={0: ends})
    block = rows.build()


    top = Canvas(layout, "comparator")
    c = top
    left, bottom, right, upper = block.bbox()
    dx, dy = -left, 3000 - bottom
    c.place(block.canvas, dx, dy)
    nets = {net for net, _, _ in block.exits}
    middle = sorted(nets - set(COMPARATOR_HEAD) - set(COMPARATOR_TAIL))
    field = TrunkField(c, block.edge + dx + 1500, COMPARATOR_HEAD + middle + COMPARATOR_TAIL)
    exits_to_field(c, field, block, dx, dy, pairs=[("INP", "INN")])

    # delay parts in a column right of the field
    reach = dict(field.x)
    x_pass = field.right + 3000
    y = dy + bottom + 1000
    res = layout.cell("res_lock")
    rb = res.bbox()
    lines = []
    ends = res_ends(c, res, x_pass + 2000, y - rb.bottom)
    for net, (xe, ye) in zip(("taken_now", "taken_rc"), ends):
        c.box(M4, reach[net], ye - 300, xe, ye + 300)
        lines.append((net, ye))
    y += rb.height() + 3000
    for name, net in (("mim_4p85", "pending"), ("mim_6p92", "taken_rc")):
        unit = MimUnit(layout, name)
        group = MimGroup(c, unit, 1, x_pass - unit.m3.left, y - unit.m3.bottom, 0, flip=True)
        lines += [(n, yl) for n, _, yl in group.exits(net, "VSS#3", reach)]
        y = group.boxes["m3"].top + 3000
    for net, yl in lines:
        field.via3(net, yl, 600)

    # the input shields run the inputs' whole height
    shields = [n for n in field.x if n.startswith("VSS#")]
    for net in shields:
        for neighbour in ("INP", "INN"):
            for y in field.span[neighbour]:
                field.touch(net, y)
    ports_at_bottom(c, field, COMPARATOR_PORTS, shields)

    # latch nodes, local to the StrongARM's channel
    for net in ("setb", "resetb"):
        x, y = rows.track(net)
        c.label(M2, x + dx, y + dy, net)
    return top


# Summer
#
# Fourteen 100 fF units, seven a side, in two rows of seven inside a ring of
# dummy units on VSS. Each branch is common-centroid, P against N as well:
#
#     x2P x1P x2N uP x2N x1N x2P
#     x2N x1N x2P uN x2P x1P x2N
#
# The plates reach metal3 tracks in the channel between the two rows, with
# a VSS shield between any two tracks.

SUMMER_ROWS = [
    ["x2P", "x1P", "x2N", "uP", "x2N", "x1N", "x2P"],
    ["x2N", "x1N", "x2P", "uN", "x2P", "x1P", "x2N"],
]
SUMMER_NETS = {
    "uP": ("plateup", "SUMP"), "uN": ("plateun", "SUMN"),
    "x1P": ("platex1p", "SUMP"), "x1N": ("platex1n", "SUMN"),
    "x2P": ("platex2p", "SUMP"), "x2N": ("platex2n", "SUMN"),
    "D": ("VSS", "VSS"),
}
SUMMER_SIGNALS = ["SUMP", "plateup", "platex1p", "platex2p", "platex2n", "platex1n", "plateun",
                  "SUMN"]
SUMMER_TRACKS = ["VSS#0"]
for _net in SUMMER_SIGNALS:
    SUMMER_TRACKS += [_net, f"VSS#{len(SUMMER_TRACKS) // 2 + 1}"]

UNIT_PITCH_X = 9960       # capm pitch; Magic asks 1.34 um from a capm to other metal3
PLATE_CLEAR = 1400
CAP_TRACK = 400
CAP_TRACK_PITCH = 700
OUTPUT_CLEAR = 1500       # track pitch on either side of an output


def summer_caps(layout):
    block = Block(layout, "summer_caps")
    c = block.canvas
    unit = MimUnit(layout, "mim_6p92")
    half = unit.capm.height() / 2
    ox = -unit.capm.center().x
    oy = -unit.capm.center().y

    tracks = SUMMER_TRACKS
    # The outputs stand further from their shields: their wiring to ground
    # only divides the signal.
    offsets, y = [], 0
    for i, net in enumerate(tracks):
        if i and (net in ("SUMP", "SUMN") or tracks[i - 1] in ("SUMP", "SUMN")):
            y += OUTPUT_CLEAR - CAP_TRACK_PITCH
        offsets.append(y)
        y += CAP_TRACK_PITCH
    span = offsets[-1] + CAP_TRACK
    channel = 2 * PLATE_CLEAR + span
    near = 2 * half + 1600

    # capm centres, top down: dummies, row 0, row 1, dummies
    ys = [0, -near]
    ys.append(ys[-1] - 2 * half - channel)
    ys.append(ys[-1] - near)
    xs = [i * UNIT_PITCH_X for i in range(9)]
    grid = []
    for r, y in enumerate(ys):
        row = []
        for col, x in enumerate(xs):
            kind = "D" if r in (0, 3) or col in (0, 8) else SUMMER_ROWS[r - 1][col - 1]
            c.cell.insert(db.CellInstArray(unit.cell.cell_index(),
                                           db.Trans(snap(x + ox), snap(y + oy))))
            row.append(kind)
        grid.append(row)

    y_top = ys[1] - half - PLATE_CLEAR
    track_y = {net: y_top - CAP_TRACK / 2 - offset for net, offset in zip(tracks, offsets)}
    track_y["VSS"] = track_y["VSS#0"]
    left, right = xs[0] - UNIT_PITCH_X / 2, xs[-1] + UNIT_PITCH_X / 2
    for net in tracks:
        yc = track_y[net]
        c.box(M3, left + 1000, yc - CAP_TRACK / 2, right, yc + CAP_TRACK / 2)

    # Row 0 drops its stubs from the left half of each unit and row 1 from
    # the right half, so stubs of the two rows never meet.
    for r in (1, 2):
        sign = -1 if r == 1 else 1
        for col, x in enumerate(xs):
            top_net, bottom_net = SUMMER_NETS[grid[r][col]]
            edge = ys[r] + sign * half
            x_top = x + sign * 2000
            x_bottom = x + sign * 700
            yt = track_y[top_net]
            c.box(M4, x_top - 250, yt + sign * 250, x_top + 250, ys[r] + sign * (half - 600))
            c.vias3(x_top - 250, yt - CAP_TRACK / 2, x_top + 250, yt + CAP_TRACK / 2)
            yb = track_y[bottom_net]
            plate_tab(c, x_bottom, edge, sign, yb)
            c.vias3(x_bottom - 250, yb - CAP_TRACK / 2, x_bottom + 250, yb + CAP_TRACK / 2)

    # dummy rows: plates shorted and joined to the dummies at the row ends
    for r, sign in ((0, 1), (3, -1)):
        for x in xs:
            edge = ys[r] + sign * half
            far = plate_tab(c, x, edge, sign, None)
            c.box(M4, x - 250, min(far, ys[r] + sign * (half - 600)), x + 250,
                  max(far, ys[r] + sign * (half - 600)))
    m3 = unit.m3
    for r in (0, 3):
        c.box(M3, xs[0] + ox + m3.left, ys[r] + oy + m3.bottom, xs[-1] + ox + m3.right,
              ys[r] + oy + m3.top)
    for col in (0, 8):
        x = xs[col]
        for r0, r1 in ((0, 1), (2, 3)):
            c.box(M3, x + ox + m3.left, ys[r1] + oy + m3.bottom, x + ox + m3.right,
                  ys[r0] + oy + m3.top)

    # A unit's bottom-plate strip faces the next unit's top plate, which puts a
    # few tenths of a fF across the neighbouring branch. VSS lines on metal4
    # between the columns take that coupling, so the weights hold to 0.1 %.
    top_y = ys[0] + oy + unit.m3.top
    bottom_y = ys[-1] + oy + unit.m3.bottom
    for x, x_next in zip(xs, xs[1:]):
        xm = (x + ox + unit.strip.right + x_next + ox + unit.top.left) / 2
        c.box(M4, xm - 200, bottom_y, xm + 200, top_y)
        yv = track_y["VSS#0"]
        c.vias3(xm - 200, yv - CAP_TRACK / 2, xm + 200, yv + CAP_TRACK / 2)

    exits = []
    for net in tracks:
        yc = track_y[net]
        c.box(M4, right - 500, yc - CAP_TRACK / 2, right + 1000, yc + CAP_TRACK / 2)
        c.vias3(right - 500, yc - CAP_TRACK / 2, right, yc + CAP_TRACK / 2)
        exits.append((net, yc, CAP_TRACK))
    block.exits = exits
    block.edge = right + 1000
    return block


def summer_devices():
    inputs = [
        ("UCP", tgate_tied("XSUP", "UCP", "plateup", "ph1e", "ph1eb", 8, 32, 1, 4)),
        ("UCN", tgate_tied("XSUN", "UCN", "plateun", "ph1e", "ph1eb", 8, 32, 1, 4)),
    ]
    plates = [
        standard_tgate("XSUS", "plateup", "plateun", "ph2buf", "ph2b", 0.42, 0.84),
        tgate("XSX1P", "X1P", "platex1p", "ph1e", "ph1eb", 4, 8),
        tgate("XSX1S", "platex1p", "platex1n", "ph2buf", "ph2b", 0.42, 0.84),
        tgate("XSX1N", "X1N", "platex1n", "ph1e", "ph1eb", 4, 8),
        tgate("XSX2P", "X2P", "platex2p", "ph1e", "ph1eb", 4, 8),
        tgate("XSX2S", "platex2p", "platex2n", "ph2buf", "ph2b", 0.42, 0.84),
        tgate("XSX2N", "X2N", "platex2n", "ph1e", "ph1eb", 4, 8),
        tgate("XRESETP", "VCMO", "SUMP", "ph2buf", "ph2b", 0.42, 0.84),
        tgate("XRESETN", "VCMO", "SUMN", "ph2buf", "ph2b", 0.42, 0.84),
    ]
    logic = [
        inverter("XPH2B", "PH2", "ph2b"),
        inverter("XPH2BUF", "ph2b", "ph2buf"),
        inverter("XPH1B", "PH1", "ph1b"),
        (nfet("XMSLOWN", 0.42, 16, "slow", "ph1b", "VSS", back={"s"}),
         pfet("XMSLOWP", 0.42, 0.15, "slow", "ph1b", "VDD", back={"s"})),
        inverter("XSLOWB", "slow", "slowb"),
        (nfet("XMEN1", 0.42, 0.15, "ph1e", "ph1b", "nandstack"),
         pfet("XMEP1", 0.42, 0.15, "ph1e", "ph1b", "VDD", back={"s"})),
        (nfet("XMEN2", 0.42, 0.15, "nandstack", "slowb", "VSS", back={"s"}),
         pfet("XMEP2", 0.42, 0.15, "ph1e", "slowb", "VDD", back={"s"})),
        inverter("XPH1EB", "ph1e", "ph1eb", 2, 4),
    ]
    return inputs, plates, logic


# Switch channels, bottom first: the outputs between VSS shields, then the
# enables that the channel's stub crossings put below the plates, the
# plates, the other enables and the inputs. The u branch has a channel of its
# own between its standard pfets' wells and its nfets.
INPUT_TRACKS = ["UCP", "UCN", "VSS#u0", "ph1eb", "VSS#u1", "plateup", "VSS#u2", "ph1e",
                "VSS#u3", "plateun", "VSS#u4"]
SWITCH_TRACKS = ["VSS#s0", "ph2buf", "ph1e", "VSS#s1", "VSS#s2", "SUMP", "VSS#s3", "SUMN",
                 "VSS#s4", "VSS#s5", "plateun", "platex1n", "platex2n", "plateup", "platex1p",
                 "platex2p", "VSS#s6",
                 "ph1eb", "ph2b", "VSS#s7", "X1P", "X1N", "X2P", "X2N", "VCMO"]

SUMMER_PORTS = ["UCP", "UCN", "X1P", "X1N", "X2P", "X2N", "SUMP", "SUMN", "VCMI", "VCMO", "PH1",
                "PH2", "VDD", "VSS"]
# An empty slot on either side of each output trunk keeps its shields further off.
SUMMER_FIELD = (["VSS"] + [n for net in SUMMER_TRACKS for n in (
                    [f"gap#{net}a", net, f"gap#{net}b"] if net in ("SUMP", "SUMN") else [net])] +
                ["UCP", "UCN", "X1P", "X1N", "X2P", "X2N", "VCMO", "VCMI", "VDD", "PH1", "PH2",
                 "ph1e", "ph1eb", "ph2b", "ph2buf", "slow", "VSS#10"])


def summer(layout):
    inputs, plates, logic = summer_devices()
    align_groups([list(zip(n, p)) + [(None, q) for q in p[len(n):]] for _, (n, p) in inputs])
    columns(plates, shift=450)
    columns(logic)
    # The reset switches stand apart, so that neither output's stubs run beside
    # the other switch's VCMO stub. ph1e's jumper stands left of both outputs'
    # tracks, which start at the reset switches, so that it crosses neither.
    for device in plates[-1]:
        device.x += 1500
    levels = [
        IslandRow(layout, "summer_w0", [(net, p) for net, (_, p) in inputs]),
        DoubleRow(layout, "summer_n0", "n", [d for _, (n, _) in inputs for d in n],
                  [n for n, _ in plates]),
        DoubleRow(layout, "summer_p1", "p", [p for _, p in plates], [p for _, p in logic]),
        DoubleRow(layout, "summer_n2", "n", [n for n, _ in logic], []),
    ]
    rows = LocalStack(layout, "summer_devices", levels,
                          external=set(SUMMER_PORTS) | set(SUMMER_SIGNALS) | {"slow"},
                          orders={1: INPUT_TRACKS, 2: SWITCH_TRACKS},
                          places={"ph1e": (inputs[0][1][0][0].x + plates[1][0].x) / 2})
    block = rows.build()
    caps = summer_caps(layout)

    top = Canvas(layout, "summer")
    c = top
    left, bottom, right, upper = block.bbox()
    cl, cb, cr, ct = caps.bbox()
    ca_dx = -cl
    # the devices under the right-hand end of the array, so that their exits stay short
    dx, dy = caps.edge + ca_dx - block.edge, 3000 - bottom
    c.place(block.canvas, dx, dy)
    ca_dy = upper + dy + 4000 - cb
    c.place(caps.canvas, ca_dx, ca_dy)

    x_field = max(block.edge + dx, caps.edge + ca_dx) + 1500
    field = TrunkField(c, x_field, SUMMER_FIELD, pitch=700)
    exits_to_field(c, field, block, dx, dy, pairs=[("SUMP", "SUMN")], share=0.33)
    for net, y, height in caps.exits:
        end = field.x["SUMN"] if net == "SUMP" else field.x[net]
        c.box(M4, caps.edge + ca_dx - 500, ca_dy + y - height / 2, end, ca_dy + y + height / 2)
        field.via3(net, ca_dy + y, height)

    # stretch capacitor right of the field
    unit = MimUnit(layout, "mim_6p92")
    x_pass = field.right + 3000
    group = MimGroup(c, unit, 1, x_pass - unit.m3.left, dy + bottom + 1000 - unit.m3.bottom, 0,
                     flip=True)
    for net, _, yl in group.exits("slow", "VSS#10", dict(field.x)):
        field.via3(net, yl, 600)

    # VCMI reaches no device; its trunk carries only the pin
    field.touch("VCMI", 3000)
    shields = [n for n in field.x if n.startswith("VSS#")]
    ports_at_bottom(c, field, SUMMER_PORTS, shields)
    label_trunks(c, field, SUMMER_SIGNALS[1:-1])
    x, y = rows.track("ph1e")
    c.label(M2, x + dx, y + dy, "ph1e")
    return top


DEVICE_CELLS = ["mim_6p92", "mim_4p85", "res_lock"]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--devices", required=True, help="folder of the generated device GDS")
    parser.add_argument("--out", required=True, help="GDS to write")
    args = parser.parse_args()

    layout = db.Layout()
    layout.dbu = 0.001
    for name in DEVICE_CELLS:
        layout.read(os.path.join(args.devices, name + ".gds"))
    summer(layout)
    comparator(layout)
    layout.write(args.out)


if __name__ == "__main__":
    sys.exit(main())

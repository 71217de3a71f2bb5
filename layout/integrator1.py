#!/usr/bin/env python3
"""Layout of ota1 and integrator1 for sky130A, drawn with klayout.db."""

import argparse
import os
import sys
from itertools import zip_longest

import klayout.db as db

# layers (GDS layer, datatype)
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
NPC = (95, 20)
NSDM = (93, 44)
PSDM = (94, 20)
LVTN = (125, 44)
LI = (67, 20)
MCON = (67, 44)
M1 = (68, 20)
VIA1 = (68, 44)
M2 = (69, 20)
VIA2 = (69, 44)
M3 = (70, 20)
VIA3 = (70, 44)
M4 = (71, 20)
CAPM = (89, 44)
LABEL = {LI: (67, 5), M1: (68, 5), M2: (69, 5), M3: (70, 5), M4: (71, 5)}
PIN = {LI: (67, 16), M1: (68, 16), M2: (69, 16), M3: (70, 16), M4: (71, 16)}

# Every coordinate below is in nm (database unit 1 nm).

# contacted gate
SD = 290          # diffusion past the gate edge to the end of a contact stripe
ENDCAP = 130      # poly past diffusion
HEAD_LICON = 250  # diffusion edge to gate licon
HEAD_TOP = 450    # diffusion edge to the top of the gate's metal1 pad

# metal pitches used by the wiring
STUB = 260        # metal1 stub, wide enough for a via1 without a landing pad
TRACK = 300       # metal2 track
TRACK_PITCH = 460
TRUNK = 400       # metal3 trunk
TRUNK_PITCH = 800

# body strip between two rows
TAP_H = 410


def snap(value, grid=5):
    return int(round(value / grid)) * grid


class Canvas:
    """A cell with rectangle, via and label helpers."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.name = name

    def layer(self, spec):
        return self.layout.layer(*spec)

    def box(self, spec, x0, y0, x1, y1):
        if x1 < x0:
            x0, x1 = x1, x0
        if y1 < y0:
            y0, y1 = y1, y0
        self.cell.shapes(self.layer(spec)).insert(
            db.Box(snap(x0), snap(y0), snap(x1), snap(y1)))

    def centred(self, spec, x, y, width, height):
        self.box(spec, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def label(self, spec, x, y, text):
        self.cell.shapes(self.layer(LABEL[spec])).insert(
            db.Text(text, db.Trans(snap(x), snap(y))))

    def pin(self, spec, x0, y0, x1, y1, text):
        """Port label with its pin shape."""
        self.box(PIN[spec], x0, y0, x1, y1)
        self.label(spec, (x0 + x1) / 2, (y0 + y1) / 2, text)

    def place(self, child, x=0, y=0, mirror=False, rotation=0):
        trans = db.Trans(rotation, mirror, snap(x), snap(y))
        self.cell.insert(db.CellInstArray(child.cell.cell_index(), trans))

    # via arrays filling an overlap

    def vias2(self, x0, y0, x1, y1):
        self.array(VIA2, 200, 200, 85, x0, y0, x1, y1)

    def vias3(self, x0, y0, x1, y1):
        self.array(VIA3, 200, 200, 90, x0, y0, x1, y1)

    def vias1(self, x0, y0, x1, y1):
        self.array(VIA1, 150, 170, 85, x0, y0, x1, y1)

    def array(self, spec, size, space, margin, x0, y0, x1, y1):
        pitch = size + space
        nx = max(1, int((x1 - x0 - 2 * margin - size) // pitch) + 1)
        ny = max(1, int((y1 - y0 - 2 * margin - size) // pitch) + 1)
        sx = x0 + (x1 - x0 - (nx - 1) * pitch - size) / 2
        sy = y0 + (y1 - y0 - (ny - 1) * pitch - size) / 2
        for i in range(nx):
            for j in range(ny):
                self.box(spec, sx + i * pitch, sy + j * pitch,
                         sx + i * pitch + size, sy + j * pitch + size)


def stripe_contacts(canvas, xc, y0, y1, metal_min=370):
    """Contact stripe on diffusion from y0 to y1: licons, li, mcons and metal1.

    Returns the metal1 extent (bottom, top)."""
    height = y1 - y0
    count = max(1, int((height - 150 - 170) // 340) + 1)
    span = (count - 1) * 340 + 170
    first = y0 + (height - span) / 2
    for i in range(count):
        canvas.box(LICON, xc - 85, first + i * 340, xc + 85, first + i * 340 + 170)
    li_bottom, li_top = first - 80, first + span + 80
    if li_top - li_bottom < 350:
        li_bottom, li_top = (y0 + y1) / 2 - 175, (y0 + y1) / 2 + 175
    canvas.box(LI, xc - 85, li_bottom, xc + 85, li_top)
    mcount = max(1, int((li_top - li_bottom - 170) // 360) + 1)
    mspan = (mcount - 1) * 360 + 170
    mfirst = li_bottom + (li_top - li_bottom - mspan) / 2
    for i in range(mcount):
        canvas.box(MCON, xc - 85, mfirst + i * 360, xc + 85, mfirst + i * 360 + 170)
    m_bottom, m_top = mfirst - 60, mfirst + mspan + 60
    if m_top - m_bottom < metal_min:
        mid = (m_bottom + m_top) / 2
        m_bottom, m_top = mid - metal_min / 2, mid + metal_min / 2
    canvas.box(M1, xc - 115, m_bottom, xc + 115, m_top)
    return m_bottom, m_top


# Device rows
#
# A row holds single-finger devices side by side, drawn with the back edge of
# their diffusion on y = 0 and their front (gate heads and pin stubs) towards
# +y. Every front pin ends as a metal1 stub on the row's front line, where a
# channel picks it up. A source or drain marked back runs straight to the body
# rail behind the row instead.


class Device:
    def __init__(self, name, kind, w, l, d, g, s, lvt=False, back=(), both=()):
        self.name = name
        self.kind = kind          # "n" or "p"
        self.w = snap(w * 1000)
        self.l = snap(l * 1000)
        self.nets = {"d": d, "g": g, "s": s}
        self.lvt = lvt
        self.back = set(back) | set(both)   # subset of {"s", "d"}
        self.both = set(both)     # back terminals that also reach the front
        self.x = None

    def half_width(self):
        if self.back >= {"s", "d"}:
            return self.l / 2 + SD
        return max(self.l / 2 + SD, 550)


def tgate(name, a, b, en, enb, wn, wp):
    """Transmission gate of tgate_lvt: the nfet and the pfet, source on A."""
    return (Device(name + "_n", "n", wn, 0.15, b, en, a, lvt=True),
            Device(name + "_p", "p", wp, 0.35, b, enb, a, lvt=True))


def tgate_well(name, a, b, en, enb, wn, wp, fn, fp):
    """Transmission gate of tgate_well: its nfet in fn fingers and pfet in fp, then the
    well's nfet and pfet to A and its pfet to VDD. The pair's pfet and the well's pfet to
    A stand in the well itself, whose tap rail is the net name_well. Fingers keep every
    diffusion within the 15 um of a tap that latch-up rules allow."""
    well = name.lower() + "_well"
    return ([Device(f"{name}_n{k}", "n", wn / fn, 0.15, b, en, a, lvt=True) for k in range(fn)],
            [Device(f"{name}_p{k}", "p", wp / fp, 0.18, b, enb, a) for k in range(fp)],
            Device(name + "_wn", "n", 0.42, 0.15, well, en, a, lvt=True),
            Device(name + "_wp", "p", 0.42, 0.35, well, enb, a, both={"d"}),
            Device(name + "_wv", "p", 0.42, 0.35, well, en, "VDD", back={"s"}))


def tgate_tied(name, a, b, en, enb, wn, wp, fn, fp):
    """Transmission gate of tgate_tied in fn and fp fingers: the pfets in a well of their
    own, whose tap rail the first pfet's source ties to A."""
    return ([Device(f"{name}_n{k}", "n", wn / fn, 0.15, b, en, a, lvt=True) for k in range(fn)],
            [Device(f"{name}_p{k}", "p", wp / fp, 0.18, b, enb, a, both={"s"} if k == 0 else ())
             for k in range(fp)])


def inverter(name, a, y, wn=0.42, wp=0.84):
    return (Device(name + "_n", "n", wn, 0.15, y, a, "VSS", back={"s"}),
            Device(name + "_p", "p", wp, 0.15, y, a, "VDD", back={"s"}))


class Row:
    """One half of a double row: devices facing +y in the cell's own frame."""

    GAP = 270

    def __init__(self, layout, name, devices):
        self.canvas = Canvas(layout, name)
        self.devices = devices
        self.wmax = max(d.w for d in devices) if devices else 0
        self.front = self.wmax + HEAD_TOP
        self.pins = []            # (x, net) on the front line

    def span(self):
        left = min(d.x - d.l / 2 - SD for d in self.devices)
        right = max(d.x + d.l / 2 + SD for d in self.devices)
        return left, right

    def draw(self, back_rail):
        c = self.canvas
        for device in self.devices:
            self.draw_device(device, back_rail)
        if not self.devices:
            return
        left, right = self.span()
        kind = self.devices[0].kind
        c.box(NSDM if kind == "n" else PSDM, left - 150, -150, right + 150, self.wmax + 150)
        lvt = [d for d in self.devices if d.lvt]
        if lvt:
            gl = min(d.x - d.l / 2 for d in lvt) - 180
            gr = max(d.x + d.l / 2 for d in lvt) + 180
            c.box(LVTN, gl, -180, gr, self.wmax + 180)

    def draw_device(self, device, back_rail):
        c = self.canvas
        x, w, half = device.x, device.w, device.l / 2
        c.box(DIFF, x - half - SD, 0, x + half + SD, w)

        # gate and its head
        head = max(165, half)
        c.box(POLY, x - half, -ENDCAP, x + half, w + 170)
        c.box(POLY, x - head, w + 170, x + head, w + 500)
        c.box(LICON, x - 85, w + HEAD_LICON, x + 85, w + HEAD_LICON + 170)
        c.box(NPC, x - 185, w + 150, x + 185, w + 520)
        c.box(LI, x - 165, w + 235, x + 165, w + 435)
        c.box(MCON, x - 85, w + HEAD_LICON, x + 85, w + HEAD_LICON + 170)
        c.box(M1, x - 145, w + 220, x + 145, w + HEAD_TOP)
        c.box(M1, x - 130, w + 220, x + 130, self.front)
        self.pins.append((x, device.nets["g"]))

        # source left, drain right
        for side, sign in (("s", -1), ("d", 1)):
            xs = x + sign * (half + 145)
            bottom, top = stripe_contacts(c, xs, 0, w)
            if side in device.back:
                c.box(M1, xs - 115, back_rail, xs + 115, bottom + 10)
                if side not in device.both:
                    continue
            xo = x + sign * max(half + 145, 420)
            if xo != xs:
                c.box(M1, xs, top - 260, xo, top)
            c.box(M1, xo - 130, top - 260, xo + 130, self.front)
            self.pins.append((xo, device.nets[side]))


class DoubleRow:
    """Two rows back to back on a shared body strip at y = 0.

    The lower row faces down, the upper row faces up. Both use the same x
    coordinates."""

    OFFSET = 505              # strip centre to the back edge of either row

    def __init__(self, layout, name, kind, lower, upper, body=None):
        self.kind = kind
        self.body = body or ("VSS" if kind == "n" else "VDD")
        self.lower = Row(layout, name + "_lo", lower)
        self.upper = Row(layout, name + "_up", upper)
        self.canvas = Canvas(layout, name)

    def build(self):
        c = self.canvas
        for row in (self.lower, self.upper):
            row.draw(back_rail=-self.OFFSET)
            if row.devices:
                c.place(row.canvas, 0, self.OFFSET if row is self.upper else -self.OFFSET,
                        mirror=row is self.lower)
        spans = [r.span() for r in (self.lower, self.upper) if r.devices]
        left = min(s[0] for s in spans)
        right = max(s[1] for s in spans)
        self.left, self.right = left, right
        body_strip(c, self.kind, left, right, 0)
        if self.kind == "p":
            c.box(NWELL, left - 180, -self.OFFSET - self.lower.wmax - 180,
                  right + 180, self.OFFSET + self.upper.wmax + 180)
        self.top = self.OFFSET + self.upper.front
        self.bottom = -self.OFFSET - self.lower.front
        # Magic types diffusion cell by cell, so a row must sit in the same
        # cell as its well and body strip.
        c.cell.flatten(-1, True)

    def pins(self):
        """Front pins as (x, y, net, facing), facing +1 up or -1 down."""
        result = [(x, self.top, net, 1) for x, net in self.upper.pins]
        result += [(x, self.bottom, net, -1) for x, net in self.lower.pins]
        return result


class IslandRow:
    """One row of pfets facing up, in groups, each group in an n-well of its own.

    groups is a list of (body net, devices), left to right, with the devices
    already placed. Every group shares the row's front line. The stack ties
    the rightmost group's rail to its body net, and the other rails reach
    their nets through a device terminal marked both."""

    WELL_GAP = 1700           # device edge to device edge between groups: 1.27 um of well spacing

    def __init__(self, layout, name, groups):
        self.groups = [(net, DoubleRow(layout, f"{name}_{k}", "p", [], devices, body=net))
                       for k, (net, devices) in enumerate(groups)]
        self.canvas = Canvas(layout, name)
        self.body = groups[-1][0]
        front = max(d.w for _, devices in groups for d in devices) + HEAD_TOP
        for _, row in self.groups:
            row.upper.front = front

    def build(self):
        spans = []
        for _, row in self.groups:
            row.build()
            self.canvas.place(row.canvas)
            spans.append((row.left, row.right))
        for (_, right), (left, _) in zip(spans, spans[1:]):
            if left - right < self.WELL_GAP:
                raise RuntimeError(f"{self.canvas.name}: wells closer than {self.WELL_GAP} nm")
        self.left, self.right = spans[0][0], spans[-1][1]
        self.top = max(row.top for _, row in self.groups)
        self.bottom = min(row.bottom for _, row in self.groups)

    def pins(self):
        return [pin for _, row in self.groups for pin in row.pins()]


def columns(pairs, shift=0, x=0):
    """Place (lower, upper) device pairs left to right from x, either of which may be None.

    Returns the x where the next pair would start."""
    for first, second in pairs:
        half = max(d.half_width() for d in (first, second) if d)
        x += half
        if first:
            first.x = x
        if second:
            second.x = x + shift
        x += half + shift + Row.GAP
    return x


def align_groups(groups, shift=450):
    """columns() group by group, with room for the wells between groups."""
    x = 0
    for k, pairs in enumerate(groups):
        if k:
            x += IslandRow.WELL_GAP
        x = columns(pairs, shift, x)


def body_strip(c, kind, left, right, y):
    """Tap strip with its metal1 rail, centred on y: p-tap for nfets, n-tap in the well for pfets."""
    c.box(TAP, left, y - TAP_H / 2, right, y + TAP_H / 2)
    c.box(PSDM if kind == "n" else NSDM, left - 150, y - TAP_H / 2 - 150,
          right + 150, y + TAP_H / 2 + 150)
    count = max(1, int((right - left - 240 - 170) // 340) + 1)
    span = (count - 1) * 340 + 170
    first = left + (right - left - span) / 2
    for i in range(count):
        c.box(LICON, first + i * 340, y - 85, first + i * 340 + 170, y + 85)
    c.box(LI, first - 80, y - 85, first + span + 80, y + 85)
    mcount = max(1, int((span + 160 - 170) // 360) + 1)
    mspan = (mcount - 1) * 360 + 170
    mfirst = first - 80 + (span + 160 - mspan) / 2
    for i in range(mcount):
        c.box(MCON, mfirst + i * 360, y - 85, mfirst + i * 360 + 170, y + 85)
    c.box(M1, min(left, mfirst - 60), y - TAP_H / 2, max(right, mfirst + mspan + 60), y + TAP_H / 2)


class Channel:
    """Metal2 tracks between two facing rows, fed by metal1 stubs.

    Pins come from below (facing +1) or above (facing -1). A stub from below
    and one from above that overlap in x and carry different nets force the
    lower one's track below the upper one's; the left-edge fill honours that."""

    def __init__(self, name):
        self.name = name
        self.pins = []            # (x, net, facing)
        self.reach = {}           # net -> x that its track must reach
        self.tracks = {}          # net -> track index
        self.order = None         # nets bottom first, one track each, if given
        self.full = set()         # nets whose tracks run the whole channel
        self.whole_shields = False  # shields run the whole channel even where given a reach

    def add(self, x, net, facing):
        self.pins.append((x, net, facing))

    def route(self):
        span = {}
        for x, net, _ in self.pins:
            lo, hi = span.get(net, (x, x))
            span[net] = (min(lo, x), max(hi, x))
        for net, x in self.reach.items():
            lo, hi = span.get(net, (x, x))
            span[net] = (min(lo, x), max(hi, x))
        below = {}
        ups = [p for p in self.pins if p[2] == 1]
        downs = [p for p in self.pins if p[2] == -1]
        for xu, nu, _ in ups:
            for xd, nd, _ in downs:
                if nu != nd and abs(xu - xd) < STUB + 160:
                    below.setdefault(nd, set()).add(nu)
        if self.order:
            # shields: tracks with no pins over the whole channel; where the stack
            # gave them a reach to its edge, only in a channel with whole_shields
            xs = [x for x, _, _ in self.pins]
            for net in self.order:
                shield = net.startswith("VSS#") and (net not in span or self.whole_shields)
                if shield or (net in self.full and net in span):
                    span[net] = (min(xs), max(xs + [self.reach.get(net, max(xs))]))
            missing = set(span) - set(self.order)
            if missing:
                raise RuntimeError(f"channel {self.name}: order lacks {sorted(missing)}")
            order = [n for n in self.order if n in span]
            for index, net in enumerate(order):
                self.tracks[net] = index
            for net, lower in below.items():
                for other in lower:
                    if self.tracks[other] >= self.tracks[net]:
                        raise RuntimeError(f"channel {self.name}: {other} must lie below {net}")
            self.count = len(order)
            self.span = span
            return self.height()
        remaining = set(span)
        track = 0
        while remaining:
            ready = [n for n in remaining if not (below.get(n, set()) & remaining)]
            if not ready:
                raise RuntimeError(f"channel {self.name}: cyclic constraints among {sorted(remaining)}")
            # by left end, ties by name, so that the tracks do not follow the set's order
            ready.sort(key=lambda n: (span[n][0], n))
            edge = None
            for net in ready:
                lo, hi = span[net]
                if edge is None or lo > edge + 2 * 160 + 160:
                    self.tracks[net] = track
                    remaining.discard(net)
                    edge = hi
            track += 1
        self.count = track
        self.span = span
        return self.height()

    def height(self):
        return 600 + (max(self.count, 1) - 1) * TRACK_PITCH

    def draw(self, c, y0):
        """Tracks from y0 upwards; stubs from below start at y0, from above at y0 + height."""
        y1 = y0 + self.height()
        self.y = {}
        for net, index in self.tracks.items():
            yt = y0 + 300 + index * TRACK_PITCH
            self.y[net] = yt
            lo, hi = self.span[net]
            c.box(M2, lo - 160, yt - TRACK / 2, hi + 160, yt + TRACK / 2)
        for x, net, facing in self.pins:
            yt = self.y[net]
            if facing == 1:
                c.box(M1, x - STUB / 2, y0, x + STUB / 2, yt + 160)
            else:
                c.box(M1, x - STUB / 2, yt - 160, x + STUB / 2, y1)
            c.box(VIA1, x - 75, yt - 75, x + 75, yt + 75)
        return y1


# Multi-finger rows for matched devices
#
# One diffusion from y = 0 to y = w with gates between contact stripes. Gates
# of one net join on a poly bar above (side +1) or below (side -1) the
# diffusion; a bar carries li and a metal1 strap. Stripes of one net join on a
# metal2 bus laid across the diffusion.

BAR_GAP = 340             # diffusion edge to poly bar, clear of other gates' endcaps
BAR_H = 330


class FingerRow:
    def __init__(self, kind, w, l, stripes, gates, sides):
        assert len(stripes) == len(gates) + 1
        self.kind = kind
        self.w = snap(w * 1000)
        self.l = snap(l * 1000)
        self.stripes = stripes
        self.gates = gates
        self.sides = sides        # gate net -> +1 or -1
        self.pitch = self.l + SD
        self.width = len(gates) * self.pitch + SD
        self.bars = {}            # gate net -> metal1 strap box
        self.stripe_x = []
        self.stripe_metal = []

    def draw(self, c, x0, y0):
        w, l = self.w, self.l
        self.x0, self.y0 = x0, y0
        c.box(DIFF, x0, y0, x0 + self.width, y0 + w)
        c.box(NSDM if self.kind == "n" else PSDM, x0 - 150, y0 - 150,
              x0 + self.width + 150, y0 + w + 150)

        for i, net in enumerate(self.stripes):
            xc = x0 + SD / 2 + i * self.pitch
            self.stripe_x.append(xc)
            self.stripe_metal.append(stripe_contacts(c, xc, y0, y0 + w))

        gate_x = [x0 + SD + l / 2 + i * self.pitch for i in range(len(self.gates))]
        self.npc = {}
        for net in dict.fromkeys(self.gates):
            side = self.sides[net]
            xs = [x for x, g in zip(gate_x, self.gates) if g == net]
            head = max(165, l / 2)
            if side > 0:
                yb = y0 + w + BAR_GAP
            else:
                yb = y0 - BAR_GAP - BAR_H
            c.box(POLY, xs[0] - head, yb, xs[-1] + head, yb + BAR_H)
            for x in xs:
                if side > 0:
                    c.box(POLY, x - l / 2, y0 - ENDCAP, x + l / 2, yb)
                else:
                    c.box(POLY, x - l / 2, yb + BAR_H, x + l / 2, y0 + w + ENDCAP)
                c.box(LICON, x - 85, yb + 80, x + 85, yb + 250)
            npc = self.npc.get(side)
            box = (xs[0] - 185, yb - 20, xs[-1] + 185, yb + BAR_H + 20)
            if npc:
                box = (min(npc[0], box[0]), box[1], max(npc[2], box[2]), box[3])
            self.npc[side] = box
            c.box(LI, xs[0] - 165, yb + 80, xs[-1] + 165, yb + 250)
            # mcons at a 360 pitch along the li
            left, right = xs[0] - 165, xs[-1] + 165
            count = max(1, int((right - left - 170) // 360) + 1)
            span = (count - 1) * 360 + 170
            first = left + (right - left - span) / 2
            for i in range(count):
                c.box(MCON, first + i * 360, yb + 80, first + i * 360 + 170, yb + 250)
            strap = (min(left, first - 60), yb + 50, max(right, first + span + 60), yb + 280)
            c.box(M1, *strap)
            self.bars[net] = strap
        # one npc a side, since npc pieces must not come closer than 0.27 um
        for box in self.npc.values():
            c.box(NPC, *box)

    def bus(self, c, net, yc, height, extend=(0, 0)):
        """Metal2 bus across the row at yc (relative to the row) joining every stripe of net.

        A bus outside the diffusion is reached by extending the stripes in metal1."""
        y = self.y0 + yc
        c.box(M2, self.x0 - extend[0], y - height / 2, self.x0 + self.width + extend[1],
              y + height / 2)
        for xc, stripe_net, metal in zip(self.stripe_x, self.stripes, self.stripe_metal):
            if stripe_net != net:
                continue
            if y - height / 2 + 30 < metal[0]:
                c.box(M1, xc - 115, y, xc + 115, metal[1])
            elif y + height / 2 - 30 > metal[1]:
                c.box(M1, xc - 115, metal[0], xc + 115, y)
            c.box(M1, xc - 130, y - height / 2 + 30, xc + 130, y + height / 2 - 30)
            c.array(VIA1, 150, 170, 85, xc - 160, y - height / 2 + 30, xc + 160,
                    y + height / 2 - 30)


def guard_ring(c, kind, x0, y0, x1, y1, width=410):
    """Tap ring with a metal1 ring on top: p-tap (kind "n") or n-tap (kind "p").

    x0..y1 is the inner edge of the tap."""
    for bx0, by0, bx1, by1 in ((x0 - width, y0 - width, x1 + width, y0),
                               (x0 - width, y1, x1 + width, y1 + width),
                               (x0 - width, y0, x0, y1),
                               (x1, y0, x1 + width, y1)):
        horizontal = bx1 - bx0 > by1 - by0
        c.box(TAP, bx0, by0, bx1, by1)
        c.box(M1, bx0, by0, bx1, by1)
        if horizontal:
            ym = (by0 + by1) / 2
            n = int((bx1 - bx0 - 240 - 170) // 340) + 1
            first = bx0 + (bx1 - bx0 - (n - 1) * 340 - 170) / 2
            for i in range(n):
                c.box(LICON, first + i * 340, ym - 85, first + i * 340 + 170, ym + 85)
            c.box(LI, first - 80, ym - 85, first + (n - 1) * 340 + 250, ym + 85)
            m = int(((n - 1) * 340 + 330 - 170) // 360) + 1
            mfirst = first - 80 + ((n - 1) * 340 + 330 - (m - 1) * 360 - 170) / 2
            for i in range(m):
                c.box(MCON, mfirst + i * 360, ym - 85, mfirst + i * 360 + 170, ym + 85)
        else:
            xm = (bx0 + bx1) / 2
            # keep clear of the corners, which the horizontal sides contact
            ly0, ly1 = by0 + 300, by1 - 300
            if ly1 - ly0 < 600:
                continue
            n = int((ly1 - ly0 - 170) // 340) + 1
            first = ly0 + (ly1 - ly0 - (n - 1) * 340 - 170) / 2
            for i in range(n):
                c.box(LICON, xm - 85, first + i * 340, xm + 85, first + i * 340 + 170)
            c.box(LI, xm - 85, first - 80, xm + 85, first + (n - 1) * 340 + 250)
            m = int(((n - 1) * 340 + 330 - 170) // 360) + 1
            mfirst = first - 80 + ((n - 1) * 340 + 330 - (m - 1) * 360 - 170) / 2
            for i in range(m):
                c.box(MCON, xm - 85, mfirst + i * 360, xm + 85, mfirst + i * 360 + 170)
    implant = PSDM if kind == "n" else NSDM
    c.box(implant, x0 - width - 150, y0 - width - 150, x1 + width + 150, y0 + 150)
    c.box(implant, x0 - width - 150, y1 - 150, x1 + width + 150, y1 + width + 150)
    c.box(implant, x0 - width - 150, y0, x0 + 150, y1)
    c.box(implant, x1 - 150, y0, x1 + width + 150, y1)


class Block:
    """A group of devices in its own cell.

    exits lists (net, y, height) of the metal2 or metal4 lines that end on
    the block's edge, at x = edge."""

    def __init__(self, layout, name):
        self.canvas = Canvas(layout, name)
        self.exits = []
        self.edge = 0

    def bbox(self):
        b = self.canvas.cell.bbox()
        return b.left, b.bottom, b.right, b.top


# ota1 blocks


def pair_rows():
    """Input pair: units of two fingers sharing a drain, ABBA, two dummies each end."""
    stripes, gates = ["tail"], []
    for _ in range(2):
        gates.append("tail#left")
        stripes.append("tail")
    for unit in range(40):
        gate, drain = (("gp", "dp"), ("gn", "dn"))[(unit % 4) in (1, 2)]
        gates += [gate, gate]
        stripes += [drain, "tail"]
    for _ in range(2):
        gates.append("tail#right")
        stripes.append("tail")
    return FingerRow("p", 15, 0.25, stripes, gates,
                     {"gp": 1, "gn": -1, "tail#left": 1, "tail#right": 1})


def tail_well(layout):
    """Input pair over the cascodes in one n-well on the tail, with guard rings."""
    block = Block(layout, "ota1_tail_well")
    c = block.canvas
    pair = pair_rows()
    cascodes = []
    for unit in range(10):
        source, drain = (("dp", "ap"), ("dn", "an"))[unit % 2]
        cascodes.append(FingerRow("p", 10, 1, [source, drain, source], ["VSS", "VSS"], {"VSS": -1}))

    # cascodes centred under the pair
    pitch = cascodes[0].width + 270
    row = pitch * 10 - 270
    xc0 = (pair.width - row) / 2
    for i, unit in enumerate(cascodes):
        unit.draw(c, xc0 + i * pitch, 0)
    yp = 10000 + 2400 + BAR_GAP + BAR_H
    pair.draw(c, 0, yp)

    # cascode gates
    bars = [u.bars["VSS"] for u in cascodes]
    c.box(M1, bars[0][0], bars[0][1], bars[-1][2], bars[0][3])

    # buses
    left, right = -1200, pair.width + 1200
    for net, y in (("dn", 2500), ("tail", 7500), ("dp", 12500)):
        pair.bus(c, net, y, 1000, extend=(1200 if net == "dp" else 0, 1200))
    for net, y in (("dp", 1250), ("dn", 3750), ("ap", 6250), ("an", 8750)):
        for unit in cascodes:
            if net in unit.stripes:
                unit.bus(c, net, y, 1000)
        c.box(M2, xc0 - (1200 + xc0 if net == "dp" else 0), y - 500,
              right if net != "dp" else xc0 + row, y + 500)

    # pair drains down to the cascode sources, dp on the left and dn on the right
    for x, y_top, y_bottom in ((left + 300, yp + 12500, 1250), (right - 300, yp + 2500, 3750)):
        c.box(M3, x - 300, y_bottom - 400, x + 300, y_top + 400)
        c.vias2(x - 300, y_top - 500, x + 300, y_top + 500)
        c.vias2(x - 300, y_bottom - 500, x + 300, y_bottom + 500)

    # well, tail ring and substrate ring
    top = yp + pair.w + BAR_GAP + BAR_H + 900
    bottom = -BAR_GAP - BAR_H - 900
    ring = (left - 300, bottom, right + 300, top)
    guard_ring(c, "p", *ring)
    # middle strip, so that no pair finger is more than 15 um from an n-tap
    body_strip(c, "p", ring[0], ring[2], 11200)
    c.box(NWELL, ring[0] - 410 - 180, ring[1] - 410 - 180, ring[2] + 410 + 180, ring[3] + 410 + 180)
    outer = (ring[0] - 410 - 180 - 700, ring[1] - 410 - 180 - 700,
             ring[2] + 410 + 180 + 700, ring[3] + 410 + 180 + 700)
    guard_ring(c, "n", *outer)

    # everything leaves on metal2 at the right
    edge = outer[2] + 410 + 300
    exits = []
    for net, y in (("tail", yp + 7500),):
        c.box(M2, right, y - 500, edge, y + 500)
        c.vias1(ring[2], y - 400, ring[2] + 410, y + 400)
        exits.append((net, y, 1000))
    for net, y in (("ap", 6250), ("an", 8750)):
        c.box(M2, right, y - 500, edge, y + 500)
        exits.append((net, y, 1000))
    strap_exit(c, pair.bars["gp"], edge, exits, "gp")
    strap_exit(c, pair.bars["gn"], edge, exits, "gn")
    strap = (bars[0][0], bars[0][1], bars[-1][2], bars[0][3])
    strap_exit(c, strap, edge, exits, "VSS")
    y = (outer[1] + outer[3]) / 2
    c.box(M2, outer[2], y - 500, edge, y + 500)
    c.vias1(outer[2], y - 400, outer[2] + 410, y + 400)
    exits.append(("VSS", y, 1000))

    # dummy gates on the tail
    for net in ("tail#left", "tail#right"):
        x0, y0, x1, y1 = pair.bars[net]
        c.box(M1, x0, y0, x1, ring[3] + 100)

    block.exits = exits
    block.edge = edge
    return block


def strap_exit(c, strap, x_edge, exits, net):
    """Take a gate strap out on metal2 to the block's right edge."""
    x1, y0, x2, y1 = strap
    y = (y0 + y1) / 2
    c.box(M1, x2 - 320, y - 130, x2, y + 130)
    c.centred(VIA1, x2 - 160, y, 150, 150)
    c.box(M2, x2 - 320, y - 150, x_edge, y + 150)
    exits.append((net, y, 300))


def nfet_block(layout):
    """Output stage, CMFB and bias nfets, and the first-stage loads, in one p-tap ring."""
    block = Block(layout, "ota1_nfets")
    c = block.canvas
    exits = []

    # output-stage pulls, buses below them
    m7 = FingerRow("n", 1, 2, ["OUTP", "VSS", "OUTN"], ["CMFB", "CMFB"], {"CMFB": 1})
    m7.draw(c, 0, 0)
    small_right = m7.width

    # output stage, ABBA
    m5 = FingerRow("n", 10, 1, ["OUTP", "VSS", "OUTN", "VSS", "OUTP"], ["g1", "g2", "g2", "g1"],
                   {"g1": 1, "g2": -1})
    y5 = 2000 + BAR_GAP + BAR_H + 1200 + BAR_GAP + BAR_H
    m5.draw(c, 0, y5)

    # loads, two fingers each, cross-coupled in two rows; the inner bars coincide
    quad_low = FingerRow("n", 7.25, 16, ["an", "VSS", "ap"], ["NBIAS", "NBIAS"], {"NBIAS": 1})
    quad_high = FingerRow("n", 7.25, 16, ["ap", "VSS", "an"], ["NBIAS", "NBIAS"], {"NBIAS": -1})
    yq = y5 + 10000 + BAR_GAP + BAR_H + 2400
    quad_low.draw(c, 0, yq)
    yq2 = yq + 7250 + 2 * BAR_GAP + BAR_H
    quad_high.draw(c, 0, yq2)

    # bias copy of a load finger above the loads, past a p-tap strip
    mnb = FingerRow("n", 7.25, 16, ["pb", "VSS"], ["NBIAS"], {"NBIAS": 1})
    yb = yq2 + 7250 + 2400
    mnb.draw(c, 0, yb)

    # CMFB steering device and its replica, sharing a source
    mnc = FingerRow("n", 2, 2, ["pc", "VSS", "cmref"], ["CMFB", "cmref"], {"CMFB": 1, "cmref": -1})
    yc = yb + 7250 + 2 * (BAR_GAP + BAR_H) + 500
    mnc.draw(c, 0, yc)

    width = max(quad_low.width, small_right, m5.width, mnb.width)
    right = width + 1500      # ring inner edge
    edge = right + 410 + 300  # exits end here

    for net, y in (("OUTP", -700), ("OUTN", -1600), ("VSS", -2500)):
        m7.bus(c, net, y, 600)
        c.box(M2, m7.x0, y - 300, edge, y + 300)
        exits.append((net, y, 600))
    strap_exit(c, m7.bars["CMFB"], edge, exits, "CMFB")

    for net, y in (("OUTP", 1700), ("VSS", 5000), ("OUTN", 8300)):
        m5.bus(c, net, y, 1200, extend=(0, edge - m5.width))
        exits.append((net, y5 + y, 1200))
    strap_exit(c, m5.bars["g1"], edge, exits, "g1")
    strap_exit(c, m5.bars["g2"], edge, exits, "g2")

    for row, y0 in ((quad_low, yq), (quad_high, yq2)):
        for net, y in (("ap", 1300), ("VSS", 3625), ("an", 5950)):
            row.bus(c, net, y, 1000, extend=(0, edge - row.width))
            exits.append((net, y0 + y, 1000))
    strap_exit(c, quad_low.bars["NBIAS"], edge, exits, "NBIAS")

    for row, y0, buses, height in ((mnb, yb, (("pb", 1300), ("VSS", 3625)), 1000),
                                   (mnc, yc, (("pc", 350), ("VSS", 1000), ("cmref", 1650)), 500)):
        for net, y in buses:
            row.bus(c, net, y, height, extend=(0, edge - row.width))
            exits.append((net, y0 + y, height))
    strap_exit(c, mnb.bars["NBIAS"], edge, exits, "NBIAS")
    strap_exit(c, mnc.bars["CMFB"], edge, exits, "CMFB")
    strap_exit(c, mnc.bars["cmref"], edge, exits, "cmref")

    bottom = -2500 - 300 - 700
    top = yc + 2000 + BAR_GAP + BAR_H + 1000
    guard_ring(c, "n", -1500, bottom, right, top)
    for net, y, height in exits:
        if net == "VSS":
            c.vias1(right, y - height / 2 + 100, right + 410, y + height / 2 - 100)
    # p-tap between the output stage and the loads, for the 15 um latch-up rule
    body_strip(c, "n", -1500, right, yq - 1200)
    body_strip(c, "n", -1500, right, yb - 1200)
    block.exits = exits
    block.edge = edge
    return block


def vdd_pfets(layout):
    """Output-stage sources and the two tail mirrors in one n-well on VDD."""
    block = Block(layout, "ota1_pfets")
    c = block.canvas
    exits = []
    mpc = FingerRow("p", 6, 1, ["pc", "VDD", "tail", "VDD", "tail"], ["pc"] * 4, {"pc": 1})
    # The pb gates join below their rows, so that their exits pass under every bus.
    mpb = FingerRow("p", 4, 1, ["pb", "VDD", "tail"], ["pb", "pb"], {"pb": -1})
    # ABBA, drains OUTP (A) and OUTN (B)
    m6 = FingerRow("p", 9, 1, ["OUTP", "VDD", "OUTN", "VDD", "OUTP", "VDD", "OUTN", "VDD", "OUTP"],
                   ["pb"] * 8, {"pb": -1})
    mpr = FingerRow("p", 4, 1, ["cmref", "VDD"], ["pb"], {"pb": -1})
    x = 0
    for row in (mpc, mpb, m6, mpr):
        row.draw(c, x, 0)
        x += row.width + 1200
    right = x - 1200 + 1500
    edge = right + 410 + 300
    for net, y in (("cmref", 500), ("pb", 1400), ("tail", 2300), ("VDD", 3200), ("OUTN", 4100),
                   ("OUTP", 4900), ("pc", 5900)):
        rows = [r for r in (mpc, mpb, m6, mpr) if net in r.stripes]
        first = rows[0]
        first.bus(c, net, y, 600, extend=(0, edge - first.x0 - first.width))
        for row in rows[1:]:
            row.bus(c, net, y, 600)
        exits.append((net, y, 600))
    strap_exit(c, mpc.bars["pc"], edge, exits, "pc")
    strap_exit(c, mpb.bars["pb"], edge, exits, "pb")
    strap_exit(c, m6.bars["pb"], edge, exits, "pb")
    strap_exit(c, mpr.bars["pb"], edge, exits, "pb")
    bottom, top = -1500, 9000 + BAR_GAP + BAR_H + 1500
    guard_ring(c, "p", -1500, bottom, right, top)
    c.box(NWELL, -1500 - 410 - 180, bottom - 410 - 180, right + 410 + 180, top + 410 + 180)
    for net, y, height in exits:
        if net == "VDD":
            c.vias1(right, y - height / 2 + 100, right + 410, y + height / 2 - 100)
    block.exits = exits
    block.edge = edge
    return block


class Stack:
    """Double rows one above the other with a channel between each pair.

    Nets that leave the stack, or meet in more than one channel, run out on
    their channel tracks to the stack's right edge. The nets in full run the
    whole channel, so that the two sides of a pair cross the same stubs. The
    ordered shields of the channels in whole_shields run the whole channel too;
    elsewhere a shield that leaves the stack is drawn from the stack's right
    edge only, as a stub."""

    def __init__(self, layout, name, levels, external=(), margin=1500, orders=None, full=(),
                 whole_shields=()):
        self.orders = orders or {}
        self.block = Block(layout, name)
        self.levels = levels      # DoubleRow, bottom first
        self.external = set(external)
        self.margin = margin
        self.full = set(full)
        self.whole_shields = set(whole_shields)

    def build(self):
        c = self.block.canvas
        for level in self.levels:
            level.build()
        right = max(level.right for level in self.levels) + self.margin
        self.block.edge = right
        exits = []

        # channels: below level 0, between levels, above the last one
        channels = []
        for k in range(len(self.levels) + 1):
            channel = Channel(f"{self.block.canvas.name}_{k}")
            if k > 0:
                for x, y, net, facing in self.levels[k - 1].pins():
                    if facing == 1:
                        channel.add(x, net, 1)
            if k < len(self.levels):
                for x, y, net, facing in self.levels[k].pins():
                    if facing == -1:
                        channel.add(x, net, -1)
            channels.append(channel)
        seen = {}
        for channel in channels:
            for net in {p[1] for p in channel.pins}:
                seen[net] = seen.get(net, 0) + 1
        for channel in channels:
            # in name order, since the exits' order sets the trunk order of some fields
            for net in sorted({p[1] for p in channel.pins}):
                if net in self.external or seen[net] > 1:
                    channel.reach[net] = right
            channel.order = self.orders.get(channels.index(channel))
            channel.full = self.full
            channel.whole_shields = channels.index(channel) in self.whole_shields
            for net in channel.order or ():
                if net.startswith("VSS#"):
                    channel.reach[net] = right
            channel.route() if channel.pins else None

        # stack them up, each body rail out on metal2 too
        y = 0
        for k, level in enumerate(self.levels):
            channel = channels[k]
            if channel.pins:
                y = channel.draw(c, y)
                self.record(channel, exits)
            y_level = y - level.bottom
            c.place(level.canvas, 0, y_level)
            y = y_level + level.top
            c.box(M2, level.right - 400, y_level - 300, right, y_level + 300)
            c.vias1(level.right - 400, y_level - 200, level.right, y_level + 200)
            exits.append((level.body, y_level, 600))
        channel = channels[-1]
        if channel.pins:
            channel.draw(c, y)
            self.record(channel, exits)
        self.block.exits = exits
        return self.block

    def record(self, channel, exits):
        for net, x in channel.reach.items():
            exits.append((net, channel.y[net], TRACK))


def ota1_switches(layout):
    """Input and output choppers and the CMFB switches, one tgate_lvt each."""
    # A (left) is the outer net, B (right) the inner one, which the channel order needs
    gates = [
        tgate("XCI1", "INP", "gp", "CHOPB", "CHOP", 1, 2),
        tgate("XCI4", "INN", "gp", "CHOP", "CHOPB", 1, 2),
        tgate("XCI3", "INP", "gn", "CHOP", "CHOPB", 1, 2),
        tgate("XCI2", "INN", "gn", "CHOPB", "CHOP", 1, 2),
        tgate("XCO1", "ap", "g1", "CHOPB", "CHOP", 0.84, 1.68),
        tgate("XCO4", "an", "g1", "CHOP", "CHOPB", 0.84, 1.68),
        tgate("XCO3", "ap", "g2", "CHOP", "CHOPB", 0.84, 1.68),
        tgate("XCO2", "an", "g2", "CHOPB", "CHOP", 0.84, 1.68),
        tgate("XSR1", "OUTP", "rtp", "PH1", "PH1B", 0.42, 0.84),
        tgate("XSR3", "VCMO", "rtp", "PH2", "PH2B", 0.42, 0.84),
        tgate("XSR2", "CMFB", "rbp", "PH1", "PH1B", 0.42, 0.84),
        tgate("XSR4", "cmref", "rbp", "PH2", "PH2B", 0.42, 0.84),
        tgate("XSR8", "cmref", "rbn", "PH2", "PH2B", 0.42, 0.84),
        tgate("XSR6", "CMFB", "rbn", "PH1", "PH1B", 0.42, 0.84),
        tgate("XSR7", "VCMO", "rtn", "PH2", "PH2B", 0.42, 0.84),
        tgate("XSR5", "OUTN", "rtn", "PH1", "PH1B", 0.42, 0.84),
    ]
    align(gates)
    # Pair gates at the bottom and summing nodes at the top, away from the
    # clocks, each between two VSS shield tracks (stubs at the stack's edge, empty
    # slots along the channel) so that both sides see the same.
    order = ["VSS#0", "gp", "VSS#1", "gn", "VSS#2", "g1", "g2", "rtp", "rtn", "rbp", "rbn",
             "PH1", "PH2", "PH1B", "PH2B", "CHOP", "CHOPB", "VCMO", "cmref", "CMFB", "OUTP",
             "OUTN", "ap", "an", "VSS#3", "INP", "VSS#4", "INN", "VSS#5"]
    nrow = DoubleRow(layout, "ota1_sw_n", "n", [], [g[0] for g in gates])
    prow = DoubleRow(layout, "ota1_sw_p", "p", [g[1] for g in gates], [])
    stack = Stack(layout, "ota1_switches", [nrow, prow],
                  external={"INP", "INN", "gp", "gn", "ap", "an", "g1", "g2", "OUTP", "OUTN",
                            "VCMO", "CMFB", "cmref", "CHOP", "CHOPB", "PH1", "PH1B", "PH2",
                            "PH2B", "rtp", "rtn", "rbp", "rbn"},
                  orders={1: order})
    return stack.build()


def align(pairs, shift=450):
    """Put the two devices of each pair across a channel from each other, left to right.

    The second sits shift to the right, so that two gate stubs that carry
    different enables never meet in the channel. An inverter needs no shift,
    since its stubs carry the same nets on both sides."""
    x = 0
    for first, second in pairs:
        half = max(first.half_width(), second.half_width())
        x += half
        first.x = x
        second.x = x + shift
        x += half + shift + Row.GAP


# MIM capacitors
#
# Units come from Magic's generator: a metal3 bottom plate, capm, a metal4 top
# plate over it and, on one side, a metal4 strip tied to the bottom plate. A
# group of units on the same two nets shares one metal3 plate and one metal4
# top plate.

class MimUnit:
    def __init__(self, layout, name):
        self.cell = layout.cell(name)
        m3 = db.Region(self.cell.begin_shapes_rec(layout.layer(*M3)))
        m4 = sorted((p.bbox() for p in db.Region(self.cell.begin_shapes_rec(
            layout.layer(*M4))).each()), key=lambda b: -b.area())
        capm = db.Region(self.cell.begin_shapes_rec(layout.layer(*CAPM))).bbox()
        self.m3 = m3.bbox()
        self.top = m4[0]
        self.strip = m4[1]
        self.capm = capm


class MimGroup:
    """Units of one capacitor stacked in a column at a fixed pitch.

    flip turns the units round, so that the bottom-plate strip faces left."""

    def __init__(self, canvas, unit, count, x, y, pitch, flip=False):
        c = canvas
        self.unit = unit
        rotation = 2 if flip else 0
        boxes = {"m3": [], "top": [], "strip": []}
        for k in range(count):
            yk = y + k * pitch
            trans = db.Trans(rotation, False, snap(x), snap(yk))
            c.cell.insert(db.CellInstArray(unit.cell.cell_index(), trans))
            boxes["m3"].append(unit.m3.transformed(trans))
            boxes["top"].append(unit.top.transformed(trans))
            boxes["strip"].append(unit.strip.transformed(trans))
        self.boxes = {}
        for key, items in boxes.items():
            merged = items[0]
            for b in items[1:]:
                merged = merged + b
            self.boxes[key] = merged
        if count > 1:
            m3, strip = self.boxes["m3"], self.boxes["strip"]
            c.box(M3, m3.left, m3.bottom, m3.right, m3.top)
            c.box(M4, strip.left, strip.bottom, strip.right, strip.top)
            # Narrow bridges join the top plates: a full sheet of metal4 over
            # the gaps would add about 25 fF a gap across the capacitor.
            for lower, upper in zip(boxes["top"], boxes["top"][1:]):
                xm = lower.center().x
                c.box(M4, xm - 1000, lower.top - 100, xm + 1000, upper.bottom + 100)
        self.flip = flip
        self.canvas = c

    def exits(self, top_net, bottom_net, reach, clear=1000, width=600):
        """Metal4 lines from both plates to x = reach[net], if the net is there.

        The bottom plate leaves from its strip at mid height; the top plate
        goes up past the end of the strip first."""
        c = self.canvas
        strip, top, m3 = self.boxes["strip"], self.boxes["top"], self.boxes["m3"]
        lines = []
        if bottom_net in reach:
            ym = (strip.bottom + strip.top) / 2
            xs = strip.left if not self.flip else strip.right
            x_end = reach[bottom_net]
            c.box(M4, xs, ym - width / 2, x_end, ym + width / 2)
            lines.append((bottom_net, x_end, ym))
        y0 = m3.top + clear
        c.box(M4, top.left + 500, top.top - 100, top.left + 500 + width, y0 + width)
        xt = top.left + 500 if not self.flip else top.left + 500 + width
        x_end = reach[top_net]
        c.box(M4, xt, y0, x_end, y0 + width)
        lines.append((top_net, x_end, y0 + width / 2))
        return lines


OTA1_PORTS = ["INP", "INN", "OUTP", "OUTN", "VCMO", "NBIAS", "CHOP", "CHOPB", "PH1", "PH1B",
              "PH2", "PH2B", "CMFB", "VDD", "VSS"]


class TrunkField:
    """Vertical metal3 trunks, one a net, at a fixed pitch from x0."""

    def __init__(self, canvas, x0, nets, wide=("VDD", "VSS"), pitch=TRUNK_PITCH):
        self.c = canvas
        self.x = {}
        self.width = {}
        x = x0
        for net in nets:
            w = 800 if net in wide else TRUNK
            x += w / 2
            self.x[net] = x
            self.width[net] = w
            x += w / 2 + pitch - TRUNK
        self.right = x
        self.span = {}

    def touch(self, net, y):
        lo, hi = self.span.get(net, (y, y))
        self.span[net] = (min(lo, y), max(hi, y))

    def via2(self, net, y, height):
        """Metal2 line end on the trunk."""
        x = self.x[net]
        w = self.width[net]
        height = max(height, 300)
        self.c.box(M2, x - w / 2 - 100, y - height / 2, x + w / 2 + 100, y + height / 2)
        self.c.vias2(x - w / 2, y - height / 2, x + w / 2, y + height / 2)
        self.touch(net, y - height / 2)
        self.touch(net, y + height / 2)

    def via3(self, net, y, height):
        x = self.x[net]
        w = self.width[net]
        height = max(height, 400)
        self.c.box(M4, x - w / 2 - 100, y - height / 2, x + w / 2 + 100, y + height / 2)
        self.c.vias3(x - w / 2, y - height / 2, x + w / 2, y + height / 2)
        self.touch(net, y - height / 2 - 100)
        self.touch(net, y + height / 2 + 100)

    def draw(self, bottom=None, full=()):
        """Trunks over their connections; those in full go down to bottom."""
        for net, x in self.x.items():
            if net not in self.span:
                continue
            lo, hi = self.span[net]
            if net in full:
                lo = min(lo, bottom)
            w = self.width[net]
            self.c.box(M3, x - w / 2, lo - 200, x + w / 2, hi + 200)


def ota1(layout):
    top = Canvas(layout, "ota1")
    c = top

    # transistor column, bottom to top
    blocks = [ota1_switches(layout), nfet_block(layout), tail_well(layout), vdd_pfets(layout)]
    y = 0
    placed = []
    for block in blocks:
        left, bottom, right, upper = block.bbox()
        dx, dy = -left, y - bottom
        c.place(block.canvas, dx, dy)
        placed.append((block, dx, dy))
        y = upper + dy + 2000
    column_right = max(b.edge + dx for b, dx, dy in placed)

    # Pair-gate and summing-node trunks each sit between VSS shields, the
    # clocks at the far end.
    nets = ["VSS", "tail", "pb", "pc", "cmref", "g1", "g2", "OUTP", "OUTN", "ap", "an", "VSS#0",
            "gp", "VSS#1", "gn", "VSS#2", "rtp", "rbp", "rtn", "rbn", "CMFB", "VDD", "NBIAS",
            "VSS#3", "INP", "VSS#4", "INN", "VSS#5", "VCMO", "PH1", "PH1B", "PH2", "PH2B",
            "CHOP", "CHOPB"]
    shields = [n for n in nets if n.startswith("VSS#")]
    field = TrunkField(c, column_right + 600, nets)

    for block, dx, dy in placed:
        for net, y, height in block.exits:
            net = "VSS" if net.startswith("VSS#") else net
            x = field.x[net]
            c.box(M2, block.edge + dx, dy + y - height / 2, x + field.width[net] / 2,
                  dy + y + height / 2)
            field.via2(net, dy + y, height)

    # Miller, CMFB and zero parts: P side left of the column, N side right of the field
    unit = MimUnit(layout, "mim_15p66")
    cf = MimUnit(layout, "mim_9p85")
    cr = MimUnit(layout, "mim_6p92")
    reach = dict(field.x)
    pitch = unit.capm.height() + 840
    x_p = -3000 - unit.m3.right
    x_n = field.right + 2000 - unit.m3.left
    lines = []
    y_miller = 4000
    # the N side sits higher, so that no two metal4 lines share a height
    rise = 2000
    miller_p = MimGroup(c, unit, 5, x_p, y_miller, pitch)
    miller_n = MimGroup(c, unit, 5, x_n, y_miller + rise, pitch, flip=True)
    for group, top_net, zero in ((miller_p, "g1", "zp"), (miller_n, "g2", "zn")):
        lines += group.exits(top_net, zero, reach)
    y_small = miller_p.boxes["m3"].top + 3500
    for flip, x, cf_top, rt, rb in ((False, x_p, "OUTP", "rtp", "rbp"),
                                    (True, x_n, "OUTN", "rtn", "rbn")):
        group = MimGroup(c, cf, 1, x, y_small + flip * rise - cf.m3.bottom, 0, flip=flip)
        lines += group.exits(cf_top, "CMFB", reach)
        y_cr = group.boxes["m3"].top + 3500
        group = MimGroup(c, cr, 1, x, y_cr - cr.m3.bottom, 0, flip=flip)
        lines += group.exits(rt, rb, reach)
    for net, x, y in lines:
        field.via3(net, y, 600)

    # zero resistors under the Miller groups, pads joined to the strip and to the output
    res = layout.cell("res_zero")
    for group, out in ((miller_p, "OUTP"), (miller_n, "OUTN")):
        strip = group.boxes["strip"]
        xr = strip.center().x
        yr = group.boxes["m3"].bottom - 9500
        c.cell.insert(db.CellInstArray(res.cell_index(), db.Trans(snap(xr), snap(yr))))
        # upper pad to the strip, lower pad to the output trunk
        stack(c, xr, yr + 5900, M1, M4)
        c.box(M4, xr - 300, yr + 5600, xr + 300, strip.bottom + 200)
        stack(c, xr, yr - 5900, M1, M4)
        x_end = field.x[out]
        c.box(M4, xr, yr - 6200, x_end, yr - 5600)
        field.via3(out, yr - 5900, 600)

    # ports at the bottom edge, where the switches are; the shields join VSS there
    bottom = c.cell.bbox().bottom - 1000
    y_strap = bottom + 1200
    c.box(M2, field.x["VSS"] - 400, y_strap - 300, field.x[shields[-1]] + 300, y_strap + 300)
    for net in ["VSS"] + shields:
        field.via2(net, y_strap, 600)
    field.draw(bottom, full=OTA1_PORTS + shields)
    for net in OTA1_PORTS:
        x = field.x[net]
        w = field.width[net]
        c.pin(M3, x - w / 2, bottom - 200, x + w / 2, bottom + 600, net)
    for net in ("tail", "cmref"):
        lo, hi = field.span[net]
        c.label(M3, field.x[net], (lo + hi) / 2, net)
    top.ports = {net: (field.x[net], bottom - 200, field.width[net]) for net in OTA1_PORTS}
    return top


def stack(c, x, y, low, high):
    """Via stack on a point from one metal to another."""
    order = [M1, M2, M3, M4]
    i0, i1 = order.index(low), order.index(high)
    for spec in order[i0:i1 + 1]:
        if spec == M1:
            c.centred(M1, x, y, 260, 600)
        elif spec == M2:
            c.centred(M2, x, y, 600, 600)
        else:
            c.centred(spec, x, y, 600, 600)
    for spec in order[i0:i1]:
        if spec == M1:
            c.centred(VIA1, x, y, 150, 150)
        elif spec == M2:
            c.centred(VIA2, x, y, 200, 200)
        else:
            c.centred(VIA3, x, y, 200, 200)




# Common-centroid array of Cs, Cref and Cint1
#
# 28 units of 0.5 pF in four rows of seven, point-symmetric about the array's
# centre, inside a ring of dummy units on VSS. Rows 0 and 1 share the channel
# between them, as do rows 2 and 3; each unit drops two metal4 stubs, one from
# its top plate and one from a metal3 tab on its bottom plate, onto the
# metal3 tracks of its two nets. Row 0 and row 2 use the left half of a unit
# for their stubs and rows 1 and 3 the right half, so stubs never meet.

ARRAY_ROWS = [
    ["Ia", "Sa", "Ib", "Ra", "Ia", "Sb", "Ib"],
    ["Ib", "Sb", "Ia", "Rb", "Ib", "Sa", "Ia"],
    ["Ia", "Sa", "Ib", "Rb", "Ia", "Sb", "Ib"],
    ["Ib", "Sb", "Ia", "Ra", "Ib", "Sa", "Ia"],
]
ARRAY_NETS = {
    "Ia": ("int_sum_a", "int_out_a"), "Ib": ("int_sum_b", "int_out_b"),
    "Sa": ("cs_top_a", "cs_bot_a"), "Sb": ("cs_top_b", "cs_bot_b"),
    "Ra": ("ref_top_a", "ref_bot_a"), "Rb": ("ref_top_b", "ref_bot_b"),
    "D": ("VSS", "VSS"),
}


def array_tracks():
    """Channel tracks, bottom first, with a VSS shield between any two nets.

    A track beside its partner plate would add the same few tens of fF to
    every capacitor, whatever its size, and so change the ratios."""
    tracks = ["VSS#0"]
    for kind in ("Ia", "Ib", "Sa", "Sb", "Ra", "Rb"):
        for net in ARRAY_NETS[kind]:
            tracks += [net, f"VSS#{len(tracks) // 2 + 1}"]
    return tracks


ARRAY_TRACKS = array_tracks()

CAP_PITCH_X = 18700
PLATE_CLEAR = 1400        # capm edge to a metal3 track; Magic asks 1.34 um
CAP_TRACK = 400
CAP_TRACK_PITCH = 700


def plate_tab(c, x, edge, sign, y_track):
    """Metal3 tab on a bottom plate whose capm edge is at edge, facing sign,
    with via3 up to a metal4 stub that runs on to y_track (or stops).

    Returns the far end of the tab."""
    e3 = edge + sign * 200                # the plate's own metal3 edge
    far = e3 + sign * 700
    c.box(M3, x - 500, e3 - sign * 100, x + 500, far)
    # via3 keep 0.3 um off the capm
    v0, v1 = e3 + sign * 100, e3 + sign * 600
    c.vias3(x - 250, min(v0, v1), x + 250, max(v0, v1))
    near = e3 + sign * 30
    end = far if y_track is None else y_track + sign * 250
    c.box(M4, x - 250, min(near, end), x + 250, max(near, end))
    return far


def cap_array(layout):
    block = Block(layout, "integrator1_caps")
    c = block.canvas
    unit = MimUnit(layout, "mim_15p66")
    half = unit.capm.height() / 2
    ox = -unit.capm.center().x    # cell origin from the capm centre
    oy = -unit.capm.center().y

    tracks = list(ARRAY_TRACKS)
    span = len(tracks) * CAP_TRACK + (len(tracks) - 1) * (CAP_TRACK_PITCH - CAP_TRACK)
    channel = 2 * PLATE_CLEAR + span
    near = 2 * half + 1600        # capm pitch of two rows with no channel between

    # capm centres of the eight rows, top down: dummies, 0, 1, 2, 3, dummies
    ys = [0]
    ys.append(ys[-1] - near)                  # row 0
    ys.append(ys[-1] - 2 * half - channel)    # row 1
    ys.append(ys[-1] - near)                  # row 2
    ys.append(ys[-1] - 2 * half - channel)    # row 3
    ys.append(ys[-1] - near)                  # dummies
    xs = [i * CAP_PITCH_X for i in range(9)]

    grid = []
    for r, y in enumerate(ys):
        row = []
        for col, x in enumerate(xs):
            if r in (0, 5) or col in (0, 8):
                kind = "D"
            else:
                kind = ARRAY_ROWS[r - 1][col - 1]
            c.cell.insert(db.CellInstArray(unit.cell.cell_index(),
                                           db.Trans(snap(x + ox), snap(y + oy))))
            row.append(kind)
        grid.append(row)

    # channel tracks
    channel_y = {}
    for k, (upper, lower) in enumerate(((1, 2), (3, 4))):
        y_top = ys[upper] - half - PLATE_CLEAR
        for i, net in enumerate(tracks):
            yc = y_top - CAP_TRACK / 2 - i * CAP_TRACK_PITCH
            channel_y[(k, net)] = yc
    left = xs[0] - CAP_PITCH_X / 2
    right = xs[-1] + CAP_PITCH_X / 2
    for (k, net), yc in channel_y.items():
        c.box(M3, left + 2000, yc - CAP_TRACK / 2, right, yc + CAP_TRACK / 2)

    def track_y(k, net):
        if net == "VSS":
            net = "VSS#0"
        return channel_y[(k, net)]

    # stubs
    for r in range(1, 5):
        k = 0 if r in (1, 2) else 1
        down = r in (1, 3)
        for col, x in enumerate(xs):
            kind = grid[r][col]
            top_net, bottom_net = ARRAY_NETS[kind]
            sign = -1 if down else 1
            edge = ys[r] + sign * half
            x_top = x - 5000 if down else x + 5000
            x_bottom = x - 2000 if down else x + 2000
            # top plate
            yt = track_y(k, top_net)
            c.box(M4, x_top - 250, yt + sign * 250, x_top + 250, ys[r] + sign * (half - 600))
            c.vias3(x_top - 250, yt - CAP_TRACK / 2, x_top + 250, yt + CAP_TRACK / 2)
            # bottom plate, from a tab beyond the plate's edge
            plate_tab(c, x_bottom, edge, sign, track_y(k, bottom_net))
            yb = track_y(k, bottom_net)
            c.vias3(x_bottom - 250, yb - CAP_TRACK / 2, x_bottom + 250, yb + CAP_TRACK / 2)

    # dummy rows: plates shorted and joined to the dummies of the core rows
    for r, sign in ((0, 1), (5, -1)):
        for col, x in enumerate(xs):
            edge = ys[r] + sign * half
            far = plate_tab(c, x, edge, sign, None)
            c.box(M4, x - 250, min(far, ys[r] + sign * (half - 600)), x + 250,
                  max(far, ys[r] + sign * (half - 600)))
    m3 = unit.m3
    for r in (0, 5):
        y = ys[r]
        c.box(M3, xs[0] + ox + m3.left, y + oy + m3.bottom, xs[-1] + ox + m3.right, y + oy + m3.top)
    for col in (0, 8):
        x = xs[col]
        for r0, r1 in ((0, 1), (2, 3), (4, 5)):
            c.box(M3, x + ox + m3.left, ys[r1] + oy + m3.bottom, x + ox + m3.right,
                  ys[r0] + oy + m3.top)

    # all tracks leave at the right on metal4
    exits = []
    for (k, net), yc in channel_y.items():
        c.box(M4, right - 500, yc - CAP_TRACK / 2, right + 1000, yc + CAP_TRACK / 2)
        c.vias3(right - 500, yc - CAP_TRACK / 2, right, yc + CAP_TRACK / 2)
        exits.append((net, yc, CAP_TRACK))
    block.exits = exits
    block.edge = right + 1000
    return block


# integrator1 switches and local logic


def integrator_switches():
    """The input side's tgate_well gates, then tgate_lvt pairs, (nfet, pfet) each.

    A (left) is the input side, the capacitor side or an input, B (right) the shared node,
    except where a b side mirrors an a side."""
    well_gates = [
        tgate_well("XSYS1", "INP", "UCP", "sys_b", "sys", 16, 48, 2, 4),
        tgate_well("XSYS4", "INN", "UCP", "sys", "sys_b", 16, 48, 2, 4),
        tgate_well("XSYS2", "INN", "UCN", "sys_b", "sys", 16, 48, 2, 4),
        tgate_well("XSYS3", "INP", "UCN", "sys", "sys_b", 16, 48, 2, 4),
        tgate_well("XSTA1", "UCP", "cs_top_a", "ph1d", "ph1db", 12, 32, 1, 4),
        tgate_well("XSTB2", "UCP", "cs_top_b", "ph2d", "ph2db", 12, 32, 1, 4),
        tgate_well("XSTA2", "UCN", "cs_top_a", "ph2d", "ph2db", 12, 32, 1, 4),
        tgate_well("XSTB1", "UCN", "cs_top_b", "ph1d", "ph1db", 12, 32, 1, 4),
    ]
    sys_gates = [
        tgate("XSBA1", "cs_bot_a", "VCMI", "PH1", "ph1b", 2, 4),
        tgate("XSBA2", "cs_bot_a", "sumn", "PH2", "ph2b", 2, 4),
        # the b side mirrors the a side, bottom plate on the right
        tgate("XSBB2", "sump", "cs_bot_b", "PH2", "ph2b", 2, 4),
        tgate("XSBB1", "VCMI", "cs_bot_b", "PH1", "ph1b", 2, 4),
    ]
    ref_gates = [
        tgate("XRSA1", "REFP", "ref_sel_a", "D", "DB", 1, 2),
        tgate("XRSA2", "REFN", "ref_sel_a", "DB", "D", 1, 2),
        tgate("XRTA2", "ref_top_a", "ref_sel_a", "ph2d", "ph2db", 1, 2),
        tgate("XRTA1", "ref_top_a", "VCMO", "ph1d", "ph1db", 1, 2),
        tgate("XRBA1", "ref_bot_a", "VCMI", "PH1", "ph1b", 1, 2),
        tgate("XRBA2", "ref_bot_a", "sumn", "PH2", "ph2b", 1, 2),
        tgate("XRBB2", "ref_bot_b", "sump", "PH2", "ph2b", 1, 2),
        tgate("XRBB1", "ref_bot_b", "VCMI", "PH1", "ph1b", 1, 2),
        tgate("XRTB1", "ref_top_b", "VCMO", "ph1d", "ph1db", 1, 2),
        tgate("XRTB2", "ref_top_b", "ref_sel_b", "ph2d", "ph2db", 1, 2),
        tgate("XRSB2", "REFP", "ref_sel_b", "DB", "D", 1, 2),
        tgate("XRSB1", "REFN", "ref_sel_b", "D", "DB", 1, 2),
    ]
    int_gates = [
        tgate("XIOA1", "int_out_a", "OUTP", "out_straight", "out_straight_b", 3, 6),
        tgate("XIOA2", "int_out_a", "OUTN", "out_cross", "out_cross_b", 3, 6),
        tgate("XISA1", "int_sum_a", "sumn", "straight", "straight_b", 2, 4),
        tgate("XISA2", "int_sum_a", "sump", "cross", "cross_b", 2, 4),
        tgate("XISB2", "int_sum_b", "sumn", "cross", "cross_b", 2, 4),
        tgate("XISB1", "int_sum_b", "sump", "straight", "straight_b", 2, 4),
        tgate("XIOB2", "int_out_b", "OUTP", "out_cross", "out_cross_b", 3, 6),
        tgate("XIOB1", "int_out_b", "OUTN", "out_straight", "out_straight_b", 3, 6),
    ]
    return well_gates, sys_gates, ref_gates, int_gates


def integrator_logic():
    """Phase drivers, delays and the break-before-make cell, as (nfet, pfet) pairs."""
    drivers = [
        inverter("XPH1B", "PH1", "ph1b", 1, 2),
        inverter("XPH2B", "PH2", "ph2b", 1, 2),
        inverter("XD1A", "PH1", "ph1_d1"),
        inverter("XD1B", "ph1_d1", "ph1_d2"),
        inverter("XD1C", "ph1_d2", "ph1db", 1, 2),
        inverter("XD1D", "ph1db", "ph1d", 1, 2),
        inverter("XD2A", "PH2", "ph2_d1"),
        inverter("XD2B", "ph2_d1", "ph2_d2"),
        inverter("XD2C", "ph2_d2", "ph2db", 1, 2),
        inverter("XD2D", "ph2db", "ph2d", 1, 2),
        inverter("XCSA", "CHOP_SYS", "sys_b", 1, 2),
        inverter("XCSB", "sys_b", "sys", 1, 2),
        inverter("XDOA", "CHOP_OTA", "ota_rc_in"),
        inverter("XDOB", "ota_rc", "ota_chop"),
        inverter("XDOC", "ota_chop", "ota_chop_b"),
        inverter("XDSA", "CHOP_SYS", "sys_rc_in"),
        inverter("XDSB", "sys_rc", "sys_late"),
    ]
    # break-before-make, nonoverlap with IN = sys_late
    b = "xbbm_"
    n, p = "n", "p"
    bbm_inverters = [
        inverter("XBBM_INV", "sys_late", b + "inb"),
        inverter("XBBM_D1A", b + "m1", b + "m1x"),
        inverter("XBBM_D1B", b + "m1x", b + "m1d"),
        inverter("XBBM_D0A", b + "m0", b + "m0x"),
        inverter("XBBM_D0B", b + "m0x", b + "m0d"),
        inverter("XBBM_OI1A", b + "o1x", "out_cross", 1, 2),
        inverter("XBBM_OI1B", "out_cross", "out_cross_b", 2, 4),
        inverter("XBBM_OI0A", b + "o0x", "out_straight", 1, 2),
        inverter("XBBM_OI0B", "out_straight", "out_straight_b", 2, 4),
        inverter("XBBM_SI1A", b + "s1x", "cross"),
        inverter("XBBM_SI1B", "cross", "cross_b"),
        inverter("XBBM_SI0A", b + "s0x", "straight"),
        inverter("XBBM_SI0B", "straight", "straight_b"),
        inverter("XBBM_F1A", "out_cross", b + "f1"),
        inverter("XBBM_F1B", b + "f1", b + "hold1"),
        inverter("XBBM_F0A", "out_straight", b + "f0"),
        inverter("XBBM_F0B", b + "f0", b + "hold0"),
    ]
    bbm_devices = [
        (Device("XBBM_N1A", n, 0.42, 0.15, b + "m1", b + "inb", "VSS", back={"s"}),
         Device("XBBM_P1A", p, 1.68, 0.15, b + "p1", b + "inb", "VDD", back={"s"})),
        (Device("XBBM_N1B", n, 0.42, 0.15, b + "m1", b + "hold0", "VSS", back={"s"}),
         Device("XBBM_P1B", p, 1.68, 0.15, b + "m1", b + "hold0", b + "p1")),
        (Device("XBBM_N0A", n, 0.42, 0.15, b + "m0", "sys_late", "VSS", back={"s"}),
         Device("XBBM_P0A", p, 1.68, 0.15, b + "p0", "sys_late", "VDD", back={"s"})),
        (Device("XBBM_N0B", n, 0.42, 0.15, b + "m0", b + "hold1", "VSS", back={"s"}),
         Device("XBBM_P0B", p, 1.68, 0.15, b + "m0", b + "hold1", b + "p0")),
        (Device("XBBM_ON1A", n, 0.42, 0.15, b + "o1x", b + "m1", "VSS", back={"s"}),
         Device("XBBM_OP1A", p, 1.68, 0.15, b + "q1", b + "m1", "VDD", back={"s"})),
        (Device("XBBM_ON1B", n, 0.42, 0.15, b + "o1x", b + "m1d", "VSS", back={"s"}),
         Device("XBBM_OP1B", p, 1.68, 0.15, b + "o1x", b + "m1d", b + "q1")),
        (Device("XBBM_ON0A", n, 0.42, 0.15, b + "o0x", b + "m0", "VSS", back={"s"}),
         Device("XBBM_OP0A", p, 1.68, 0.15, b + "q0", b + "m0", "VDD", back={"s"})),
        (Device("XBBM_ON0B", n, 0.42, 0.15, b + "o0x", b + "m0d", "VSS", back={"s"}),
         Device("XBBM_OP0B", p, 1.68, 0.15, b + "o0x", b + "m0d", b + "q0")),
        (Device("XBBM_SN1A", n, 0.84, 0.15, b + "s1x", b + "m1", b + "r1"),
         Device("XBBM_SP1A", p, 0.84, 0.15, b + "s1x", b + "m1", "VDD", back={"s"})),
        (Device("XBBM_SN1B", n, 0.84, 0.15, b + "r1", b + "m1d", "VSS", back={"s"}),
         Device("XBBM_SP1B", p, 0.84, 0.15, b + "s1x", b + "m1d", "VDD", back={"s"})),
        (Device("XBBM_SN0A", n, 0.84, 0.15, b + "s0x", b + "m0", b + "r0"),
         Device("XBBM_SP0A", p, 0.84, 0.15, b + "s0x", b + "m0", "VDD", back={"s"})),
        (Device("XBBM_SN0B", n, 0.84, 0.15, b + "r0", b + "m0d", "VSS", back={"s"}),
         Device("XBBM_SP0B", p, 0.84, 0.15, b + "s0x", b + "m0d", "VDD", back={"s"})),
    ]
    return drivers, bbm_inverters, bbm_devices


def integrator_stack(layout):
    well_gates, sys_gates, ref_gates, int_gates = integrator_switches()
    drivers, bbm_inverters, bbm_devices = integrator_logic()
    # each gate's pfets in its own well, and the wells' pulls to VDD in one more
    align_groups([list(zip_longest(n, p)) + [(wn, wp)] for n, p, wn, wp, _ in well_gates] +
                 [[(None, wv) for *_, wv in well_gates]])
    for group in (sys_gates, ref_gates, int_gates):
        align(group)
    # the mirrored b side of the bottom-plate gates takes the shift the other way
    for n, p in sys_gates[2:]:
        n.x, p.x = p.x, n.x
    for group in (drivers, bbm_inverters, bbm_devices):
        align(group, shift=0)
    # The other rows end where the wells do, so that tracks that leave for the
    # trunk field run no further than their own rows.
    right = max(d.x + d.half_width() for g in well_gates for d in g[1] + [g[3], g[4]])
    for group in (sys_gates, ref_gates, int_gates, drivers, bbm_inverters, bbm_devices):
        devices = [d for pair in group for d in pair]
        shift = right - max(d.x + d.half_width() for d in devices)
        for d in devices:
            d.x += shift

    def ns(group):
        return [g[0] for g in group]

    def ps(group):
        return [g[1] for g in group]

    wells = [(g[2].name[:-3].lower() + "_well", g[1] + [g[3]]) for g in well_gates]
    levels = [
        IslandRow(layout, "int1_w0", wells + [("VDD", [g[4] for g in well_gates])]),
        DoubleRow(layout, "int1_n0", "n", [d for g in well_gates for d in g[0] + [g[2]]],
                  ns(sys_gates)),
        DoubleRow(layout, "int1_p1", "p", ps(sys_gates), ps(ref_gates)),
        DoubleRow(layout, "int1_n2", "n", ns(ref_gates), ns(int_gates)),
        DoubleRow(layout, "int1_p3", "p", ps(int_gates), ps(drivers)),
        DoubleRow(layout, "int1_n4", "n", ns(drivers), ns(bbm_inverters)),
        DoubleRow(layout, "int1_p5", "p", ps(bbm_inverters), ps(bbm_devices)),
        DoubleRow(layout, "int1_n6", "n", ns(bbm_devices), []),
    ]
    external = set(ARRAY_NETS_FLAT) | {
        "UCP", "UCN", "INP", "INN", "VCMI", "VCMO", "REFP", "REFN", "D", "DB", "sump", "sumn",
        "OUTP", "OUTN", "PH1", "PH2", "ph1b", "ph2b", "CHOP_SYS", "CHOP_OTA", "ota_chop",
        "ota_chop_b", "ph1_d1", "ph1_d2", "ph2_d1", "ph2_d2", "ota_rc_in", "ota_rc",
        "sys_rc_in", "sys_rc", "xbbm_m1x", "xbbm_m1d", "xbbm_m0x", "xbbm_m0d"}
    # In the input channel (1) and Cs's channel (2) whole VSS shields fence the
    # clock and well tracks off from the input, capacitor and summing-node
    # tracks. In the Cref (3) and Cint1 (4) channels the shields stay stubs at
    # the stack's edge, as first drawn: there a whole shield between sump and
    # OUTP takes away part of sump's coupling to OUTP, which sumn does not have
    # to OUTN and which the state inversion sees (design notes, "Shields drawn
    # as stubs").
    orders = {
        1: ["INP", "INN", "VSS#0a", "sys", "sys_b", "xsys1_well", "xsys4_well", "xsys2_well",
            "xsys3_well", "VSS#0b", "UCP", "UCN", "VSS#0c", "ph1db", "ph2db", "ph1d", "ph2d",
            "xsta1_well", "xstb2_well", "xsta2_well", "xstb1_well", "VSS#0d", "cs_top_a",
            "cs_top_b"],
        2: ["VCMI", "VSS#1f", "sumn", "sump", "VSS#1b", "PH1", "PH2", "ph1b", "ph2b", "VSS#1e",
            "cs_bot_a", "cs_bot_b"],
        3: ["ref_bot_a", "ref_bot_b", "VSS#2a", "ref_top_a", "ref_top_b", "VSS#2b", "REFP",
            "REFN", "VSS#2c", "D", "DB", "PH1", "PH2", "ph1b", "ph2b", "ph1d", "ph2d", "ph1db",
            "ph2db", "VSS#2d", "VCMO", "ref_sel_a", "ref_sel_b", "VSS#2e", "VCMI", "VSS#2f",
            "sumn", "sump", "VSS#2g"],
        4: ["VSS#3e", "sumn", "sump", "VSS#3a", "OUTP", "OUTN", "VSS#3b", "straight", "cross",
            "out_straight", "out_cross", "straight_b", "cross_b", "out_straight_b",
            "out_cross_b", "VSS#3c", "int_out_a", "int_out_b", "VSS#3d", "int_sum_a",
            "int_sum_b"],
    }
    # the bottom-plate and summing-node pairs of Cs's own channel
    stack = Stack(layout, "integrator1_switches", levels, external=external, orders=orders,
                  full={"cs_bot_a", "cs_bot_b", "sump", "sumn"}, whole_shields={1, 2})
    return stack.build()


ARRAY_NETS_FLAT = [n for pair in ARRAY_NETS.values() for n in pair if n != "VSS"]


# Delay capacitors and timing resistors stand in one column right of the
# trunk field and reach it on metal4, like the capacitors of ota1.


def res_drop(c, res, x, y):
    """Place a timing resistor with its centre at (x, y) and stack both ends up to metal4.

    Returns the two ends, lower-left first."""
    c.cell.insert(db.CellInstArray(res.cell_index(), db.Trans(snap(x), snap(y))))
    li = sorted((p.bbox() for p in db.Region(res.begin_shapes_rec(
        c.layout.layer(*LI))).each()), key=lambda b: b.bottom)
    ends = []
    for b in li:
        xc = x + b.center().x
        y0, y1 = y + b.bottom, y + b.top
        count = int((y1 - y0 - 170) // 360) + 1
        first = y0 + (y1 - y0 - (count - 1) * 360 - 170) / 2
        for i in range(count):
            c.box(MCON, xc - 85, first + i * 360, xc + 85, first + i * 360 + 170)
        c.box(M1, xc - 145, y0 - 30, xc + 145, y1 + 30)
        ym = (y0 + y1) / 2
        stack(c, xc, ym, M1, M4)
        ends.append((xc, ym))
    return ends


INTEGRATOR1_PORTS = ["INP", "INN", "UCP", "UCN", "OUTP", "OUTN", "D", "DB", "REFP", "REFN",
                     "VCMI", "VCMO", "NBIAS", "PH1", "PH2", "CHOP_OTA", "CHOP_SYS", "VDD", "VSS"]
# ota1's port lines, bottom first: the summing nodes with VSS between them and
# quiet nets outside, the clocks furthest away
OTA1_LINES = ["OUTP", "OUTN", "CMFB", "VCMO", "NBIAS", "INP", "VSS", "INN", "VDD", "PH1",
              "PH1B", "PH2", "PH2B", "CHOP", "CHOPB"]
# ota1 port -> integrator1 net
OTA1_NETS = {"INP": "sump", "INN": "sumn", "CHOP": "ota_chop", "CHOPB": "ota_chop_b",
             "PH1B": "ph1b", "PH2B": "ph2b", "CMFB": "ota_cmfb"}
# Trunk order: each capacitor's two nets side by side with VSS between
# capacitors and around the summing nodes; the logic further out, and the
# nets of the delay parts last, next to them.
INTEGRATOR1_FIELD = ["VSS"] + ARRAY_TRACKS + [
    "sumn", "sump", "VSS#13",
    "OUTP", "OUTN", "UCP", "UCN", "INP", "INN", "VCMI", "VCMO", "NBIAS", "ota_cmfb", "REFP",
    "REFN", "VDD", "D", "DB", "PH1", "ph1b", "PH2", "ph2b", "ph1d", "ph1db", "ph2d", "ph2db",
    "sys", "sys_b", "CHOP_SYS", "CHOP_OTA", "ota_chop", "ota_chop_b", "straight",
    "straight_b", "cross", "cross_b", "out_straight", "out_straight_b", "out_cross",
    "out_cross_b", "sys_late", "xbbm_inb", "xbbm_m1", "xbbm_m0", "xbbm_hold0", "xbbm_hold1",
    "xbbm_o1x", "xbbm_o0x", "xbbm_s1x", "xbbm_s0x", "ph1_d1", "ph1_d2", "ph2_d1", "ph2_d2",
    "ota_rc_in", "ota_rc", "sys_rc_in", "sys_rc", "xbbm_m1x", "xbbm_m1d", "xbbm_m0x",
    "xbbm_m0d", "VSS#14"]
SHIELDS = [n for n in INTEGRATOR1_FIELD if n.startswith("VSS#")]


def integrator1(layout, ota):
    top = Canvas(layout, "integrator1")
    c = top
    stack = integrator_stack(layout)
    caps = cap_array(layout)

    # ota1 at the bottom left, its ports facing down onto a row of metal4 lines
    ob = ota.cell.bbox()
    lines_y = [1500 + k * 700 for k in range(len(OTA1_LINES))]
    y_ota = lines_y[-1] + 2500
    ota_dx, ota_dy = -ob.left, y_ota - ob.bottom
    c.place(ota, ota_dx, ota_dy)

    # switches and logic right of ota1, the capacitor array over both
    sl, sb, sr, st = stack.bbox()
    st_dx, st_dy = ob.width() + 3000 - sl, y_ota + 2000 - sb
    c.place(stack.canvas, st_dx, st_dy)
    cl, cb, cr, ct = caps.bbox()
    below = max(ob.height() + y_ota, st + st_dy)
    ca_dx, ca_dy = -cl, below + 4000 - cb
    c.place(caps.canvas, ca_dx, ca_dy)

    x_field = max(caps.edge + ca_dx, stack.edge + st_dx) + 1500
    field = TrunkField(c, x_field, INTEGRATOR1_FIELD, pitch=700)

    # The shield between ph2b and Cs's bottom plates runs on as far as their
    # exits, so that ph2b stays as far from one plate's exit as from the other's.
    # The other shields stop at the VSS trunk: running them all on as well raised
    # the inversion error at ff_hot, 105 C from 0.14 to 0.29 %.
    for net, y, height in stack.exits:
        x = field.x["VSS" if net.startswith("VSS#") else net]
        end = x + field.width["VSS" if net.startswith("VSS#") else net] / 2
        if net == "VSS#1e":
            end = max([end] + [field.x[other] for other, yo, _ in stack.exits
                               if not other.startswith("VSS#") and other in field.x
                               and abs(yo - y) <= TRACK_PITCH + 10])
        net = "VSS" if net.startswith("VSS#") else net
        c.box(M2, stack.edge + st_dx, st_dy + y - height / 2, end, st_dy + y + height / 2)
        field.via2(net, st_dy + y, height)
    for net, y, height in caps.exits:
        x = field.x[net]
        c.box(M4, caps.edge + ca_dx - 500, ca_dy + y - height / 2, x, ca_dy + y + height / 2)
        field.via3(net, ca_dy + y, height)

    # ota1 ports
    for port, yl in zip(OTA1_LINES, lines_y):
        x, y, w = ota.ports[port]
        net = OTA1_NETS.get(port, port)
        xa = x + ota_dx
        c.box(M3, xa - w / 2, yl - 300, xa + w / 2, y + ota_dy + 200)
        c.vias3(xa - w / 2, yl - 200, xa + w / 2, yl + 200)
        c.box(M4, xa - w / 2 - 100, yl - 200, field.x[net], yl + 200)
        field.via3(net, yl, 400)
        if net == "ota_cmfb":
            c.label(M4, xa + 1000, yl, "ota_cmfb")

    # delay capacitors and timing resistors, one column right of the field
    x_pass = field.right + 4000
    reach = dict(field.x)
    lines = []
    y = y_ota
    res = layout.cell("res_timing")
    rb = res.bbox()
    for a, b in (("ota_rc_in", "ota_rc"), ("sys_rc_in", "sys_rc")):
        for net, (xe, ye) in zip((a, b), res_drop(c, res, x_pass + 10000, y - rb.bottom)):
            c.box(M4, reach[net], ye - 300, xe, ye + 300)
            lines.append((net, ye))
        y += rb.height() + 3000
    for name, count, nets in (("mim_15p66", 2, ["ota_rc", "sys_rc"]),
                              ("mim_13p99", 1, ["ph1_d1", "ph1_d2", "ph2_d1", "ph2_d2"]),
                              ("mim_6p92", 1, ["xbbm_m1x", "xbbm_m1d", "xbbm_m0x",
                                               "xbbm_m0d"])):
        unit = MimUnit(layout, name)
        pitch = unit.capm.height() + 840
        for net in nets:
            group = MimGroup(c, unit, count, x_pass - unit.m3.left, y - unit.m3.bottom, pitch,
                             flip=True)
            lines += [(n, yl) for n, _, yl in group.exits(net, "VSS#14", reach)]
            y = group.boxes["m3"].top + 3000
    for net, yl in lines:
        field.via3(net, yl, 600)

    # shields and ports reach the bottom, where a metal2 strap ties the shields to VSS
    bottom = 0
    y_strap = 700
    c.box(M2, field.x["VSS"] - 400, y_strap - 300, field.x[SHIELDS[-1]] + 300, y_strap + 300)
    for net in ["VSS"] + SHIELDS:
        field.via2(net, y_strap, 600)
    field.draw(bottom, full=set(INTEGRATOR1_PORTS) | set(SHIELDS))
    for net in INTEGRATOR1_PORTS:
        x, w = field.x[net], field.width[net]
        c.pin(M3, x - w / 2, bottom - 200, x + w / 2, bottom + 400, net)
    for net in ("sump", "sumn"):
        lo, hi = field.span[net]
        c.label(M3, field.x[net], (lo + hi) / 2, net)
    return top


DEVICE_CELLS = ["mim_15p66", "mim_13p99", "mim_9p85", "mim_6p92", "res_timing", "res_zero"]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--devices", required=True, help="folder of the generated device GDS")
    parser.add_argument("--out", required=True, help="GDS to write")
    args = parser.parse_args()

    layout = db.Layout()
    layout.dbu = 0.001
    for name in DEVICE_CELLS:
        layout.read(os.path.join(args.devices, name + ".gds"))
    ota = ota1(layout)
    integrator1(layout, ota)
    layout.write(args.out)


if __name__ == "__main__":
    sys.exit(main())

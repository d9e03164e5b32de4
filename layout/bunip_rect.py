#!/usr/bin/env python3
# ============================================================================
# bunip_rect.py             rectifier leaf layouts, one GDS a leaf
# ============================================================================

import os
import sys

import klayout.db as db

# ----------------------------------------------------------------------------
# Devices and pitches (um)
# ----------------------------------------------------------------------------

FOLLOWER_W       = 30.0
FOLLOWER_L       = 10.0
FOLLOWER_FINGERS = 2
SWITCH_W         = 4.0
SWITCH_L         = 0.5
SINK_W           = 5.0
SINK_L           = 20.0

DEVICE_GAP       = 0.7     # diffusion to diffusion within a row
SINK_GAP         = 0.8     # beside a sink's gate contact
CENTRE_GAP       = 0.7     # between main and replica halves
ROW_GAP          = 0.6     # diffusion or gate contact to a tap strip or track
TRACK_WIDTH      = 0.3
TRACK_PITCH      = 0.7
STRAP_WIDTH      = 0.32
RING_GAP         = 1.0     # diffusion to guard ring

# ----------------------------------------------------------------------------
# SKY130 layers and the rules the primitives are built on
# ----------------------------------------------------------------------------

DIFF      = (65, 20)
TAP       = (65, 44)
POLY      = (66, 20)
LICON     = (66, 44)
LI        = (67, 20)
MCON      = (67, 44)
MET1      = (68, 20)
VIA       = (68, 44)
MET2      = (69, 20)
NSDM      = (93, 44)
PSDM      = (94, 20)
NPC       = (95, 20)
LVTN      = (125, 44)
MET1_TEXT = (68, 5)
MET2_TEXT = (69, 5)

GRID          = 0.005
CONTACT       = 0.17       # licon and mcon
LICON_PITCH   = 0.34
MCON_PITCH    = 0.36
VIA_SIZE      = 0.15
SOURCE_DRAIN  = 0.29       # diffusion beyond the gate
ENDCAP        = 0.13
HEAD_GAP      = 0.3        # diffusion to the gate contact row
IMPLANT       = 0.125
LVT_ENCLOSURE = 0.18
TAP_WIDTH     = 0.41
DIFF_LICON    = 0.06       # diffusion around a licon
LI_LICON      = 0.08       # local interconnect or poly past a licon
NPC_LICON     = 0.1
MET1_MCON     = 0.06
PAD_INSET     = 0.26       # gate pad mcon from the gate edge, long gates


def snap(value):
    return round(value / GRID) * GRID


def row(length, size, pitch, margin):
    """Offsets of a centred row of cuts that fit in length."""
    count = max(1, int((length - 2 * margin - size) / pitch + 1e-6) + 1)
    span = (count - 1) * pitch + size
    first = snap((length - span) / 2)
    return [first + index * pitch for index in range(count)]


class Canvas:
    def __init__(self, cell, trans=None):
        self.cell = cell
        self.trans = trans or db.DCplxTrans()

    def moved(self, trans):
        return Canvas(self.cell, self.trans * db.DCplxTrans(trans))

    def rect(self, layer, left, bottom, right, top):
        index = self.cell.layout().layer(*layer)
        box = db.DBox(snap(left), snap(bottom), snap(right), snap(top))
        self.cell.shapes(index).insert(self.trans * box)

    def label(self, layer, name, x, y):
        index = self.cell.layout().layer(*layer)
        point = self.trans * db.DPoint(snap(x), snap(y))
        self.cell.shapes(index).insert(db.DText(name, db.DTrans(point.x, point.y)))


# ----------------------------------------------------------------------------
# Primitives
# ----------------------------------------------------------------------------

def nmos(canvas, trans, w, l, lvt=False):
    """NMOS finger, channel along x from 0 to l, gate contact above w.

    Returns the metal 1 boxes of both diffusions and of the gate contact.
    """
    device = canvas.moved(trans)
    sd = SOURCE_DRAIN

    device.rect(DIFF, -sd, 0, l + sd, w)
    device.rect(NSDM, -sd - IMPLANT, -IMPLANT, l + sd + IMPLANT, w + IMPLANT)
    if lvt:
        device.rect(LVTN, -sd - LVT_ENCLOSURE, -LVT_ENCLOSURE,
                    l + sd + LVT_ENCLOSURE, w + LVT_ENCLOSURE)

    # source and drain columns
    terminals = {}
    cut_bottom = row(w, CONTACT, LICON_PITCH, DIFF_LICON)
    li_bottom, li_top = cut_bottom[0] - LI_LICON, cut_bottom[-1] + CONTACT + LI_LICON
    mcon_bottom = [li_bottom + y for y in row(li_top - li_bottom, CONTACT, MCON_PITCH, 0)]
    for side, centre in (("left", -sd / 2), ("right", l + sd / 2)):
        x = snap(centre - CONTACT / 2)
        for y in cut_bottom:
            device.rect(LICON, x, y, x + CONTACT, y + CONTACT)
        device.rect(LI, x, li_bottom, x + CONTACT, li_top)
        for y in mcon_bottom:
            device.rect(MCON, x, y, x + CONTACT, y + CONTACT)
        box = db.DBox(snap(centre - sd / 2), mcon_bottom[0] - MET1_MCON,
                      snap(centre + sd / 2), mcon_bottom[-1] + CONTACT + MET1_MCON)
        device.rect(MET1, box.left, box.bottom, box.right, box.top)
        terminals[side] = box

    # gate and its contact row
    cut_y = w + HEAD_GAP
    head_top = cut_y + CONTACT + LI_LICON
    device.rect(POLY, 0, -ENDCAP, l, head_top)
    cuts = row(l, CONTACT, LICON_PITCH, LI_LICON)
    first, last = cuts[0], cuts[-1] + CONTACT
    for x in cuts:
        device.rect(LICON, x, cut_y, x + CONTACT, cut_y + CONTACT)
    device.rect(NPC, first - NPC_LICON, cut_y - NPC_LICON,
                last + NPC_LICON, cut_y + CONTACT + NPC_LICON)
    device.rect(LI, first - LI_LICON, cut_y - LI_LICON,
                last + LI_LICON, cut_y + CONTACT + LI_LICON)

    # a long gate keeps its pad clear of the diffusion metal beside it
    inset = PAD_INSET if l >= 1.0 else snap(l / 2 - CONTACT / 2)
    pads = row(l - 2 * inset, CONTACT, MCON_PITCH, 0)
    for x in pads:
        device.rect(MCON, inset + x, cut_y, inset + x + CONTACT, cut_y + CONTACT)
    pad = db.DBox(inset + pads[0] - MET1_MCON, cut_y - MET1_MCON,
                  inset + pads[-1] + CONTACT + MET1_MCON, cut_y + CONTACT + MET1_MCON)
    device.rect(MET1, pad.left, pad.bottom, pad.right, pad.top)
    terminals["gate"] = pad

    place = db.DCplxTrans(trans)
    return {name: place * box for name, box in terminals.items()}


def nmos_extent(w, l):
    """Bounding box of nmos() before placement."""
    return db.DBox(-SOURCE_DRAIN, -ENDCAP, l + SOURCE_DRAIN, w + HEAD_GAP + CONTACT + NPC_LICON)


def tap_strip(canvas, left, bottom, right, with_metal=False, margin=0.6):
    """P tap with contacts to local interconnect, optionally metal 1."""
    top = bottom + TAP_WIDTH
    canvas.rect(TAP, left, bottom, right, top)
    canvas.rect(PSDM, left - IMPLANT, bottom - IMPLANT, right + IMPLANT, top + IMPLANT)
    inner = left + margin, right - margin
    y = snap(bottom + (TAP_WIDTH - CONTACT) / 2)
    for x in row(inner[1] - inner[0], CONTACT, LICON_PITCH, 0):
        canvas.rect(LICON, inner[0] + x, y, inner[0] + x + CONTACT, y + CONTACT)
    canvas.rect(LI, left, y - LI_LICON, right, y + CONTACT + LI_LICON)
    if with_metal:
        for x in row(inner[1] - inner[0], CONTACT, MCON_PITCH, 0):
            canvas.rect(MCON, inner[0] + x, y, inner[0] + x + CONTACT, y + CONTACT)
        canvas.rect(MET1, left, bottom, right, top)


def guard_ring(canvas, box):
    """P tap ring with metal 1, outer edge on box."""
    width = TAP_WIDTH
    rotate = db.DCplxTrans(1, 90, False, 0, 0)
    tap_strip(canvas, box.left, box.bottom, box.right, True)
    tap_strip(canvas, box.left, box.top - width, box.right, True)
    for x in (box.left, box.right - width):
        # vertical sides, drawn as a strip turned by 90 degrees
        side = canvas.moved(db.DCplxTrans(x + width, 0) * rotate)
        tap_strip(side, box.bottom, 0, box.top, True)


def via1(canvas, x, y):
    half = VIA_SIZE / 2
    canvas.rect(VIA, x - half, y - half, x + half, y + half)
    pad = STRAP_WIDTH / 2
    canvas.rect(MET1, x - pad, y - pad, x + pad, y + pad)


def strap(canvas, x, y_from, y_to):
    """Metal 1 column ending in a via to the metal 2 track at y_to."""
    half = STRAP_WIDTH / 2
    low, high = sorted((y_from, y_to))
    canvas.rect(MET1, x - half, low - (half if y_to == low else 0),
                x + half, high + (half if y_to == high else 0))
    via1(canvas, x, y_to)


def track(canvas, y, left, right):
    half = TRACK_WIDTH / 2
    canvas.rect(MET2, left - STRAP_WIDTH / 2, y - half, right + STRAP_WIDTH / 2, y + half)


def port(canvas, name, layer, x, y):
    canvas.label(layer, name, x, y)


# ----------------------------------------------------------------------------
# bunip_rect_core
# ----------------------------------------------------------------------------

# The six followers share one row, two fingers each, dummy at each end. In
# each half M1, M3 and M2 have one finger either side of the half's centre at
# equal distances, so all three share one centroid and a linear gradient
# shifts M3 exactly as it shifts M1 or M2 (and M3r as M1r). The replica half
# is the main half reflected about the cell's vertical axis.
FOLLOWER_ORDER = ["m1", "m3", "m2", "m2", "m3", "m1"]

# The eight sink units are one row, dummy at each end, K1 K3 K3 K1 in each
# half, which puts both sinks of a half on one centroid.
SINK_ORDER = ["k1", "k3", "k3", "k1"]

# Each drain switch sits above the outer finger of its follower.
SWITCH_ABOVE = {"w1": 0, "w3": 1, "w2": 2}

MAIN = {
    "m1": "LC", "m2": "INV", "m3": "RECT",
    "s1": "S", "s3": "S3",
    "w1": "ON1", "w2": "ON2", "w3": "VDD",
}
REPLICA = {
    "m1": "TAP", "m2": "VSS", "m3": "REPL",
    "s1": "SR", "s3": "S3R",
    "w1": "VDD", "w2": "VSS", "w3": "VDD",
}


def core_half(canvas, nets, levels, ports):
    """Main half (x < 0); the replica is the same drawing mirrored."""
    assert FOLLOWER_ORDER.count("m1") == FOLLOWER_FINGERS
    finger_w = FOLLOWER_W / FOLLOWER_FINGERS
    follower_span = FOLLOWER_L + 2 * SOURCE_DRAIN
    sink_span = SINK_W + HEAD_GAP + CONTACT + LI_LICON

    connections = {}

    def connect(level, x):
        connections.setdefault(level, []).append(x)

    # follower row, dummy outermost
    followers = []
    for slot in range(len(FOLLOWER_ORDER) + 1):
        right = -CENTRE_GAP / 2 - slot * (follower_span + DEVICE_GAP)
        origin = right - follower_span + SOURCE_DRAIN
        followers.append(nmos(canvas, db.DTrans(origin, levels["follower"]),
                              finger_w, FOLLOWER_L))
    dummy = followers.pop()
    followers.reverse()

    canvas.rect(MET1, levels["ring_left"], dummy["left"].bottom,
                dummy["right"].right, dummy["gate"].top)

    for name, terminals in zip(FOLLOWER_ORDER, followers):
        source, drain, gate = terminals["left"], terminals["right"], terminals["gate"]
        source_net = "s3" if name == "m3" else "s1"
        strap(canvas, source.center().x, source.bottom, levels[source_net])
        connect(source_net, source.center().x)
        strap(canvas, drain.center().x, drain.top, levels["d" + name[1]])
        connect("d" + name[1], drain.center().x)
        if nets[name] == "VSS":
            # held off: tied straight to the tap strip above the row
            x = gate.center().x
            canvas.rect(MET1, x - STRAP_WIDTH / 2, gate.bottom, x + STRAP_WIDTH / 2,
                        levels["upper_tap"] + TAP_WIDTH)
            y = snap(levels["upper_tap"] + (TAP_WIDTH - CONTACT) / 2)
            canvas.rect(MCON, x - CONTACT / 2, y, x + CONTACT / 2, y + CONTACT)
        else:
            strap(canvas, gate.center().x, gate.top, levels[name])
            connect(name, gate.center().x)

    # drain switches above their followers
    for name, slot in SWITCH_ABOVE.items():
        centre = followers[slot]["gate"].center().x
        terminals = nmos(canvas, db.DTrans(snap(centre - SWITCH_L / 2), levels["switch"]),
                         SWITCH_W, SWITCH_L, lvt=True)
        source, drain, gate = terminals["left"], terminals["right"], terminals["gate"]
        strap(canvas, source.center().x, source.bottom, levels["d" + name[1]])
        connect("d" + name[1], source.center().x)

        x, y = drain.center().x, drain.center().y
        via1(canvas, x, y)
        canvas.rect(MET2, x - STRAP_WIDTH / 2, y - STRAP_WIDTH / 2,
                    x + STRAP_WIDTH / 2, levels["vdd"])
        connect("vdd", x)

        x = gate.center().x
        if nets[name] == "VSS":
            canvas.rect(MET1, x - STRAP_WIDTH / 2, gate.bottom, x + STRAP_WIDTH / 2,
                        levels["ring_top"] + TAP_WIDTH / 2)
        elif nets[name] == "VDD":
            strap(canvas, x, gate.top, levels["vdd"])
            connect("vdd", x)
        else:
            strap(canvas, x, gate.top, levels[name])
            connect(name, x)

    # sink row, turned so that drains face up and gate contacts face the centre
    turn = db.DTrans(db.DTrans.R270)
    sinks = []
    for slot in range(len(SINK_ORDER) + 1):
        right = -CENTRE_GAP / 2 - slot * (sink_span + SINK_GAP)
        place = db.DTrans(right - sink_span, levels["sink"]) * turn
        sinks.append(nmos(canvas, place, SINK_W, SINK_L))
    dummy = sinks.pop()
    sinks.reverse()

    box = dummy["left"] + dummy["right"] + dummy["gate"]
    canvas.rect(MET1, box.left, levels["ring_bottom"], box.right, box.top)

    for name, terminals in zip(SINK_ORDER, sinks):
        drain, source, gate = terminals["left"], terminals["right"], terminals["gate"]
        canvas.rect(MET1, source.left, levels["ring_bottom"], source.right, source.top)
        net = "s" + name[1]
        strap(canvas, drain.center().x, drain.top, levels[net])
        connect(net, drain.center().x)
        strap(canvas, gate.center().x, gate.top, levels["nb"])
        connect("nb", gate.center().x)

    # metal 2 tracks, split at the axis unless shared by both halves
    for level, xs in connections.items():
        shared = level in ("vdd", "nb")
        right = 0 if shared else max(xs)
        track(canvas, levels[level], min(xs), right)
        net = {"nb": "NB", "vdd": "VDD"}.get(level) or nets.get(level)
        if net and net not in ports:
            ports.add(net)
            port(canvas, net, MET2_TEXT, min(xs), levels[level])


def draw_core(layout):
    cell = layout.create_cell("bunip_rect_core")
    top = Canvas(cell)

    # vertical order, bottom up: ring, sinks, tracks, taps, followers,
    # tracks, switches, tracks, ring
    sink_height = SINK_L + 2 * SOURCE_DRAIN
    follower = nmos_extent(FOLLOWER_W / FOLLOWER_FINGERS, FOLLOWER_L)
    switch = nmos_extent(SWITCH_W, SWITCH_L)

    levels = {"ring_bottom": TAP_WIDTH / 2}
    y = TAP_WIDTH + RING_GAP
    levels["sink"] = y + sink_height - SOURCE_DRAIN
    y += sink_height + ROW_GAP
    for name in ("nb", "s1", "s3"):
        levels[name] = snap(y + TRACK_WIDTH / 2)
        y += TRACK_PITCH
    levels["lower_tap"] = y
    y += TAP_WIDTH + ROW_GAP - follower.bottom
    levels["follower"] = y
    y += follower.top + ROW_GAP
    levels["upper_tap"] = y
    y += TAP_WIDTH + ROW_GAP
    for name in ("m1", "m3", "m2", "d1", "d3", "d2"):
        levels[name] = snap(y + TRACK_WIDTH / 2)
        y += TRACK_PITCH
    y += ROW_GAP - TRACK_PITCH + TRACK_WIDTH - switch.bottom
    levels["switch"] = y
    y += switch.top + ROW_GAP
    for name in ("vdd", "w1", "w2"):
        levels[name] = snap(y + TRACK_WIDTH / 2)
        y += TRACK_PITCH
    y += ROW_GAP - TRACK_PITCH + TRACK_WIDTH
    levels["ring_top"] = y

    half_width = (len(FOLLOWER_ORDER) + 1) * (FOLLOWER_L + 2 * SOURCE_DRAIN + DEVICE_GAP) \
        - DEVICE_GAP + CENTRE_GAP / 2
    ring = db.DBox(-snap(half_width + RING_GAP + TAP_WIDTH), 0,
                   snap(half_width + RING_GAP + TAP_WIDTH), y + TAP_WIDTH)
    levels["ring_left"] = ring.left + TAP_WIDTH

    guard_ring(top, ring)
    for name in ("lower_tap", "upper_tap"):
        tap_strip(top, ring.left, levels[name], ring.right, margin=1.0)
    port(top, "VSS", MET1_TEXT, 0, TAP_WIDTH / 2)

    ports = set()
    core_half(top, MAIN, levels, ports)
    core_half(top.moved(db.DTrans(db.DTrans.M90)), REPLICA, levels, ports)
    return cell


# ----------------------------------------------------------------------------
# Leaves
# ----------------------------------------------------------------------------

LEAVES = {
    "bunip_rect_core": draw_core,
}


def main():
    outdir = sys.argv[1] if len(sys.argv) > 1 else "build/gds"
    os.makedirs(outdir, exist_ok=True)
    for name, draw in LEAVES.items():
        layout = db.Layout()
        layout.dbu = 0.001
        draw(layout)
        layout.write(os.path.join(outdir, name + ".gds"))


if __name__ == "__main__":
    main()

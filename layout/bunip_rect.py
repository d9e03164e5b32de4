#!/usr/bin/env python3
# ============================================================================
# bunip_rect.py             rectifier layouts, one GDS a cell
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
TIE_OFFSET       = 0.9     # last diffusion to a well tie
TAP_OVERHANG     = 1.5     # last diffusion to the end of a well's tap
PART_GAP         = 2.0     # between wells, resistors and capacitors
RES_PITCH        = 1.0     # strips of one resistor
LANE_PITCH       = 0.6     # metal 2 columns over resistor heads
LANE_INSET       = 0.25    # head metal edge to the first column
CAP_REACH        = 1.0     # capacitor plate edge to its via

# follower amplifier, a finger each unless noted
FAMP_PAIR_W        = 22.5    # two fingers a device
FAMP_PAIR_L        = 20.0
FAMP_TAIL_W        = 13.5
FAMP_TAIL_L        = 8.0
FAMP_SINK_W        = 10.0
FAMP_SINK_L        = 20.0
FAMP_CASCODE_W     = 4.0
FAMP_CASCODE_L     = 1.0
FAMP_MIRROR_W      = 11.0
FAMP_MIRROR_L      = 20.0
FAMP_OUT_W         = 10.0
FAMP_OUT_L         = 2.0
FAMP_OUT_SINK_W    = 7.5
FAMP_OUT_SINK_L    = 20.0
FAMP_ZERO_L        = 120.0   # res_high_po, one strip
FAMP_MILLER_SIDE   = 50.0    # cap_mim_m3_1, square

# inverting amplifier
IAMP_TAIL_W        = 10.0
IAMP_TAIL_L        = 20.0
IAMP_PAIR_W        = 10.0
IAMP_PAIR_L        = 20.0
IAMP_FOLD_W        = 14.0    # four fingers a device
IAMP_FOLD_L        = 20.0
IAMP_CASCODE_W     = 4.0
IAMP_CASCODE_L     = 1.0
IAMP_MIRROR_W      = 2.4
IAMP_MIRROR_L      = 20.0
IAMP_OUT_W         = 6.0
IAMP_OUT_L         = 2.0
IAMP_OUT_SOURCE_W  = 10.0    # four fingers, two rows
IAMP_OUT_SOURCE_L  = 4.0
IAMP_ZERO_L        = 25.0    # res_high_po, four strips in series
IAMP_ZERO_STRIPS   = 4
IAMP_MILLER_SIDE   = 38.0    # cap_mim_m3_1, square

# sign comparator
CMP_TAIL_W         = 10.0
CMP_TAIL_L         = 20.0
CMP_PAIR_W         = 8.0
CMP_PAIR_L         = 2.0
CMP_LOAD_W         = 2.0     # diode loads and output sources
CMP_LOAD_L         = 8.0
CMP_CROSS_W        = 1.0
CMP_CROSS_L        = 8.0
CMP_MIRROR_W       = 1.0
CMP_MIRROR_L       = 4.0
CMP_SLOW_N_W       = 0.5     # first inverter
CMP_SLOW_P_W       = 1.0
CMP_SLOW_L         = 1.0
CMP_LOGIC_N_W      = 0.5     # second inverter and the gates
CMP_LOGIC_P_W      = 1.0
CMP_GATE_P_W       = 2.0
CMP_LOGIC_L        = 0.5

# input and feedback resistors, their capacitors, local bias
RES_SEGMENT_L      = 252.0   # res_high_po, eight a resistor
RES_CAP_SIDE       = 55.0    # cap_mim_m3_1, square
BIAS_UNIT_W        = 4.5     # IBRECT mirror: eight units, four, one
BIAS_UNIT_L        = 8.0
BIAS_SINK_W        = 5.0
BIAS_SINK_L        = 20.0
BIAS_NC_W          = 0.7
BIAS_NC_L          = 20.0
BIAS_SOURCE_W      = 2.5     # sinks of PC and PO
BIAS_SOURCE_L      = 20.0
BIAS_PC_W          = 3.0
BIAS_PC_L          = 20.0
BIAS_PO_W          = 10.0
BIAS_PO_L          = 4.0

# parent floorplan and wiring
PARENT_LINE        = 0.3     # metal 2 to 4 between the leaves
PARENT_PITCH       = 0.8     # columns and tracks between the leaves
PARENT_MARGIN      = 0.8     # leaf edge to the first column or track
RES_IAMP_GAP       = 2.0     # holds the SUM and INV hops
IAMP_FAMP_GAP      = 1.5
CORE_FAMP_GAP      = 1.5
SUM_HOP            = 0.5     # resistor leaf's top edge to the SUM and INV vias
INV_HOP            = 1.3
INV_STEP           = 1.0     # INV's via stack right of its lane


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
VIA2      = (69, 44)
MET3      = (70, 20)
VIA3      = (70, 44)
MET4      = (71, 20)
NWELL     = (64, 20)
POLY_RES  = (66, 13)
RPM       = (86, 20)
CAPM      = (89, 44)
NSDM      = (93, 44)
PSDM      = (94, 20)
NPC       = (95, 20)
LVTN      = (125, 44)
MET1_TEXT = (68, 5)
MET2_TEXT = (69, 5)
MET4_TEXT = (71, 5)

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
MET1_SPACE    = 0.14
PAD_INSET     = 0.26       # gate pad mcon from the gate edge, long gates
WELL_EDGE     = 0.18       # n-well around p diffusion and n tap

RES_WIDTH     = 0.35       # res_high_po strip
RES_SLOT      = 2.0        # head licon, along the strip
SLOT_WIDTH    = 0.19       # head licon, across the strip
RES_SLOT_GAP  = 0.1        # body end to head licon
RES_NPC       = 0.095
RES_PSDM      = 0.11
RPM_WIDTH     = 1.27
RPM_END       = 0.2
RES_HEAD      = RES_SLOT_GAP + RES_SLOT + LI_LICON   # body end to strip end

VIA2_SIZE     = 0.2        # via2 and via3
VIA_PAD       = 0.5        # metal around a via2 or via3, met3 area
MIM_MET3      = 0.14       # bottom plate around capm
MIM_VIA_EDGE  = 0.2        # capm around via3
MIM_VIA_PITCH = 0.8
ISLAND_GAP    = 1.3        # other metal 3 from a bottom plate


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

def mosfet(canvas, trans, w, l, implant, lvt=False):
    """MOS finger, channel along x from 0 to l, gate contact above w.

    Returns the metal 1 boxes of both diffusions and of the gate contact.
    """
    device = canvas.moved(trans)
    sd = SOURCE_DRAIN

    device.rect(DIFF, -sd, 0, l + sd, w)
    device.rect(implant, -sd - IMPLANT, -IMPLANT, l + sd + IMPLANT, w + IMPLANT)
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


def nmos(canvas, trans, w, l, lvt=False):
    return mosfet(canvas, trans, w, l, NSDM, lvt)


def pmos(canvas, trans, w, l):
    """PMOS finger; the caller draws its n-well and lvtn."""
    return mosfet(canvas, trans, w, l, PSDM)


def nmos_extent(w, l):
    """Bounding box of nmos() before placement."""
    return db.DBox(-SOURCE_DRAIN, -ENDCAP, l + SOURCE_DRAIN, w + HEAD_GAP + CONTACT + NPC_LICON)


def tap_strip(canvas, left, bottom, right, with_metal=False, margin=0.6, implant=PSDM):
    """Tap with contacts to local interconnect, optionally metal 1."""
    top = bottom + TAP_WIDTH
    canvas.rect(TAP, left, bottom, right, top)
    canvas.rect(implant, left - IMPLANT, bottom - IMPLANT, right + IMPLANT, top + IMPLANT)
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


def track_column(canvas, x, y_from, y_to):
    half = TRACK_WIDTH / 2
    low, high = sorted((y_from, y_to))
    canvas.rect(MET2, x - half, low - STRAP_WIDTH / 2, x + half, high + STRAP_WIDTH / 2)


def port(canvas, name, layer, x, y):
    canvas.label(layer, name, x, y)


def tie(wiring, region, net, x, tap, upward):
    """Contact on a tap strip, strapped to a track above or below."""
    y = snap(tap + (TAP_WIDTH - CONTACT) / 2)
    wiring.canvas.rect(MCON, x - CONTACT / 2, y, x + CONTACT / 2, y + CONTACT)
    wiring.strap(region, net, x, tap if upward else tap + TAP_WIDTH)


def well_tap(wiring, left, bottom, device_right, region, net, upward):
    """N-tap strip past a PMOS row, tied to its net's track."""
    tap_strip(wiring.canvas, left, bottom, device_right + TAP_OVERHANG, implant=NSDM)
    tie(wiring, region, net, device_right + TIE_OFFSET, bottom, upward)


def via2(canvas, x, y):
    half, pad = VIA2_SIZE / 2, VIA_PAD / 2
    canvas.rect(VIA2, x - half, y - half, x + half, y + half)
    canvas.rect(MET2, x - pad, y - pad, x + pad, y + pad)
    canvas.rect(MET3, x - pad, y - pad, x + pad, y + pad)


def via3(canvas, x, y):
    half, pad = VIA2_SIZE / 2, VIA_PAD / 2
    canvas.rect(VIA3, x - half, y - half, x + half, y + half)
    canvas.rect(MET3, x - pad, y - pad, x + pad, y + pad)
    canvas.rect(MET4, x - pad, y - pad, x + pad, y + pad)


def resistor(canvas, left, y, length):
    """res_high_po strip along x, body from left to left + length, centred on y.

    Returns the metal 1 boxes of the left and right heads.
    """
    half = RES_WIDTH / 2
    start, end = left - RES_HEAD, left + length + RES_HEAD
    canvas.rect(POLY, start, y - half, end, y + half)
    canvas.rect(POLY_RES, left, y - half, left + length, y + half)
    canvas.rect(NPC, start - RES_NPC, y - half - RES_NPC, end + RES_NPC, y + half + RES_NPC)
    canvas.rect(PSDM, start - RES_PSDM, y - half - RES_PSDM, end + RES_PSDM, y + half + RES_PSDM)
    canvas.rect(RPM, start - RPM_END, y - RPM_WIDTH / 2, end + RPM_END, y + RPM_WIDTH / 2)

    heads = []
    for inner, outward in ((left, -1), (left + length, 1)):
        near = inner + outward * RES_SLOT_GAP
        far = near + outward * RES_SLOT
        low, high = sorted((near, far))
        canvas.rect(LICON, low, y - SLOT_WIDTH / 2, high, y + SLOT_WIDTH / 2)
        canvas.rect(LI, low - LI_LICON, y - half, high + LI_LICON, y + half)
        cuts = row(high - low, CONTACT, MCON_PITCH, 0)
        for x in cuts:
            canvas.rect(MCON, low + x, y - CONTACT / 2, low + x + CONTACT, y + CONTACT / 2)
        box = db.DBox(low + cuts[0] - MET1_MCON, y - half,
                      low + cuts[-1] + CONTACT + MET1_MCON, y + half)
        canvas.rect(MET1, box.left, box.bottom, box.right, box.top)
        heads.append(canvas.trans * box)
    return heads


def serpentine(canvas, left, bottom, length, count):
    """Strips stacked upward from bottom, joined head to head in series.

    Returns the free heads of the first and the last strip.
    """
    heads = [resistor(canvas, left, bottom + index * RES_PITCH, length)
             for index in range(count)]
    inverse = canvas.trans.inverted()
    for index in range(count - 1):
        side = 1 if index % 2 == 0 else 0
        box = inverse * (heads[index][side] + heads[index + 1][side])
        canvas.rect(MET1, box.left, box.bottom, box.right, box.top)
    last = heads[-1][0 if count % 2 == 0 else 1]
    return heads[0][0], last


def mim(canvas, left, bottom, width, length):
    """cap_mim_m3_1, bottom plate on metal 3, top plate on metal 4."""
    right, top = left + width, bottom + length
    canvas.rect(CAPM, left, bottom, right, top)
    canvas.rect(MET3, left - MIM_MET3, bottom - MIM_MET3, right + MIM_MET3, top + MIM_MET3)
    canvas.rect(MET4, left, bottom, right, top)
    inner = width - 2 * MIM_VIA_EDGE, length - 2 * MIM_VIA_EDGE
    for x in row(inner[0], VIA2_SIZE, MIM_VIA_PITCH, 0):
        for y in row(inner[1], VIA2_SIZE, MIM_VIA_PITCH, 0):
            x0, y0 = left + MIM_VIA_EDGE + x, bottom + MIM_VIA_EDGE + y
            canvas.rect(VIA3, x0, y0, x0 + VIA2_SIZE, y0 + VIA2_SIZE)
    return db.DBox(left, bottom, right, top)


def finger_top(w):
    return w + HEAD_GAP + CONTACT + NPC_LICON


def fet_row(canvas, devices, left, bottom, draw):
    """Fingers left to right from left, diffusions from bottom up.

    devices holds (name, w, l) and the terminals come back by name.
    """
    placed = {}
    x = left
    for name, w, l in devices:
        origin = x + SOURCE_DRAIN
        placed[name] = draw(canvas, db.DTrans(origin, bottom), w, l)
        x = origin + l + SOURCE_DRAIN + DEVICE_GAP
    return placed, x - DEVICE_GAP


def lvt_cover(canvas, left, bottom, right, top):
    """lvtn over a row of PMOS fingers whose diffusions span the box."""
    canvas.rect(LVTN, left - LVT_ENCLOSURE, bottom - LVT_ENCLOSURE,
                right + LVT_ENCLOSURE, top + LVT_ENCLOSURE)


def sink_terminals(wiring, terminals, nets, region, rail, rail_y=TAP_WIDTH / 2):
    """NMOS finger above a tap: rail diffusions down to it, the rest up to region."""
    for side, net in zip(("left", "gate", "right"), nets):
        box = terminals[side]
        if net == rail:
            wiring.canvas.rect(MET1, box.left, rail_y, box.right, box.top)
        else:
            wiring.terminal(region, net, box, True)


def source_terminals(wiring, terminals, nets, below, above):
    """PMOS finger between two regions: diffusions down to below, gate up to above."""
    for side, net in zip(("left", "gate", "right"), nets):
        gate = side == "gate"
        wiring.terminal(above if gate else below, net, terminals[side], gate)


def plate_island(wiring, island, plate_y, region, net):
    """Metal 4 from a capacitor's top plate edge to a via stack on a metal 2 track."""
    low = min(plate_y, island.y - VIA_PAD / 2)
    high = max(plate_y, island.y + VIA_PAD / 2)
    wiring.canvas.rect(MET4, island.x - VIA_PAD / 2, low, island.x + VIA_PAD / 2, high)
    via3(wiring.canvas, island.x, island.y)
    via2(wiring.canvas, island.x, island.y)
    wiring.reached(region, net, island.x)


class Wiring:
    """Metal 2 tracks by region and net, reached by metal 1 straps."""

    def __init__(self, canvas):
        self.canvas = canvas
        self.levels = {}
        self.reach = {}
        self.columns = []

    def region(self, name, nets, bottom):
        """Stacks the tracks of a region from bottom, returns the region's top."""
        for index, net in enumerate(nets):
            self.levels[name, net] = snap(bottom + TRACK_WIDTH / 2 + index * TRACK_PITCH)
        return bottom + (len(nets) - 1) * TRACK_PITCH + TRACK_WIDTH

    def reached(self, region, net, x):
        self.reach.setdefault((region, net), []).append(x)

    def strap(self, region, net, x, y_from):
        y_to = self.levels[region, net]
        strap(self.canvas, x, y_from, y_to)
        self.reached(region, net, x)
        self.columns.append((net, x, min(y_from, y_to), max(y_from, y_to)))

    def terminal(self, region, net, box, upward):
        x = box.center().x
        self.strap(region, net, x, box.top if upward else box.bottom)

    def jumper(self, net, x, regions):
        """Metal 1 column joining one net's tracks in several regions."""
        ys = [self.levels[region, net] for region in regions]
        half = STRAP_WIDTH / 2
        self.canvas.rect(MET1, x - half, min(ys) - half, x + half, max(ys) + half)
        for region, y in zip(regions, ys):
            via1(self.canvas, x, y)
            self.reached(region, net, x)
        self.columns.append((net, x, min(ys), max(ys)))

    def check(self):
        """Fails on straps of two nets that would touch."""
        pitch = STRAP_WIDTH + MET1_SPACE
        for index, (net, x, low, high) in enumerate(self.columns):
            for other, x2, low2, high2 in self.columns[index + 1:]:
                if net != other and abs(x - x2) < pitch and low < high2 + pitch \
                        and low2 < high + pitch:
                    raise ValueError(f"straps of {net} and {other} touch at x = {x:.3f}")

    def draw(self, ports):
        self.check()
        labelled = set()
        for (region, net), xs in self.reach.items():
            y = self.levels[region, net]
            track(self.canvas, y, min(xs), max(xs))
            if net in ports and net not in labelled:
                labelled.add(net)
                port(self.canvas, net, MET2_TEXT, min(xs), y)

    def exit(self, region, net, edge):
        """Carries a drawn track on to the cell's edge; returns where it ends."""
        y = self.levels[region, net]
        xs = self.reach[region, net]
        half = TRACK_WIDTH / 2
        left, right = (edge, min(xs)) if edge < min(xs) else (max(xs), edge)
        self.canvas.rect(MET2, left, y - half, right, y + half)
        return self.canvas.trans * db.DPoint(edge, y)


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

CORE_MAIN_EXITS    = ("s1", "s3", "m1", "m3", "m2", "vdd")
CORE_REPLICA_EXITS = ("s1", "s3", "m1", "m3")


def core_half(canvas, nets, levels, ports, exits, leaving, across=()):
    """Main half (x < 0); the replica is the same drawing mirrored.

    The tracks of the levels in leaving run on to the half's outer edge, and
    those in across over the other half to the far edge. Where they end goes
    into exits by net.
    """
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
        if level in across:
            y, half = levels[level], TRACK_WIDTH / 2
            canvas.rect(MET2, right, y - half, -levels["edge"], y + half)
            exits[nets[level]] = canvas.trans * db.DPoint(-levels["edge"], y)
        net = {"nb": "NB", "vdd": "VDD"}.get(level) or nets.get(level)
        if net and net not in ports:
            ports.add(net)
            port(canvas, net, MET2_TEXT, min(xs), levels[level])
        if level in leaving:
            y, half = levels[level], TRACK_WIDTH / 2
            canvas.rect(MET2, levels["edge"], y - half, min(xs), y + half)
            exits[net] = canvas.trans * db.DPoint(levels["edge"], y)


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
    # RECT lowest and LC highest, so that the parent's columns to the
    # follower amplifier, the inverting amplifier and the resistors nest
    for name in ("m3", "m2", "m1", "d1", "d3", "d2"):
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
    levels["edge"] = ring.left

    guard_ring(top, ring)
    for name in ("lower_tap", "upper_tap"):
        tap_strip(top, ring.left, levels[name], ring.right, margin=1.0)
    port(top, "VSS", MET1_TEXT, 0, TAP_WIDTH / 2)

    # The main tracks leave on the left and the replica's on the right. ON1
    # and ON2 cross the replica half under the ring to the sign comparator,
    # which sits right of the core.
    ports, exits = set(), {}
    core_half(top, MAIN, levels, ports, exits, CORE_MAIN_EXITS, ("w1", "w2"))
    core_half(top.moved(db.DTrans(db.DTrans.M90)), REPLICA, levels, ports, exits, CORE_REPLICA_EXITS)

    # NB is reached from below, between the two halves' sinks
    exits["NB"] = db.DPoint(0, levels["nb"])
    return cell, exits


# ----------------------------------------------------------------------------
# bunip_rect_famp
# ----------------------------------------------------------------------------

# Fingers as (name, left, gate, right). The fold sinks stack two devices a
# side, ordered A B B A so that both stacks share one centroid.
FAMP_SINKS = [
    ("os",  "vss", "nb", "out"),
    ("ca",  "fa",  "nc", "xa"),
    ("sa1", "fa",  "nb", "ma"),
    ("sb1", "fb",  "nb", "mb"),
    ("sb2", "mb",  "nb", "vss"),
    ("sa2", "ma",  "nb", "vss"),
    ("cb",  "xb",  "nc", "fb"),
]

# Input pair interdigitated A B B A A B B A, a dummy at each end.
FAMP_PAIR = "abbaabba"
FAMP_PAIR_NETS = {"a": ("tail", "inn", "fa"), "b": ("tail", "inp", "fb")}

FAMP_SOURCES = [
    ("mt", "vdd", "pb", "tail"),
    ("ta", "vdd", "xa", "xa"),
    ("tb", "vdd", "xa", "xb"),
    ("o",  "vdd", "xb", "out"),
]

FAMP_PORTS = ("vdd", "vss", "inp", "inn", "out", "pb", "nb", "nc")

# ports that the parent reaches at the channel side
FAMP_EXITS = [("inp", "b", "inp"), ("inn", "b", "inn"), ("out", "a", "out"),
              ("out_upper", "b", "out"), ("vdd", "b", "vdd"), ("nb", "a", "nb"),
              ("nc", "a", "nc"), ("pb", "c", "pb")]


def draw_famp(layout):
    cell = layout.create_cell("bunip_rect_famp")
    top = Canvas(cell)
    wiring = Wiring(top)

    sink_sizes = {"os": (FAMP_OUT_SINK_W, FAMP_OUT_SINK_L),
                  "ca": (FAMP_CASCODE_W, FAMP_CASCODE_L),
                  "cb": (FAMP_CASCODE_W, FAMP_CASCODE_L)}
    source_sizes = {"mt": (FAMP_TAIL_W, FAMP_TAIL_L), "ta": (FAMP_MIRROR_W, FAMP_MIRROR_L),
                    "tb": (FAMP_MIRROR_W, FAMP_MIRROR_L), "o": (FAMP_OUT_W, FAMP_OUT_L)}
    sinks = [(name, *sink_sizes.get(name, (FAMP_SINK_W, FAMP_SINK_L)))
             for name, *_ in FAMP_SINKS]
    sources = [(name, *source_sizes[name]) for name, *_ in FAMP_SOURCES]
    pair = [("dummy_left", FAMP_PAIR_W, FAMP_PAIR_L)] \
        + [(side + str(index), FAMP_PAIR_W, FAMP_PAIR_L) for index, side in enumerate(FAMP_PAIR)] \
        + [("dummy_right", FAMP_PAIR_W, FAMP_PAIR_L)]

    # vertical order, bottom up: ring, sinks, tracks, pair well, tracks,
    # supply well, tracks, ring
    jumpers = {"tail": ("a", "b"), "out": ("a", "b"),
               "xa": ("a", "b", "c"), "xb": ("a", "b", "c")}
    channel = TAP_WIDTH + RING_GAP
    well_left = channel + len(jumpers) * TRACK_PITCH + ROW_GAP
    left = well_left + WELL_EDGE + ROW_GAP

    y = TAP_WIDTH + RING_GAP + ENDCAP
    sink_bottom = y
    y += max(finger_top(w) for _, w, _ in sinks) + ROW_GAP
    y = wiring.region("a", ["nb", "nc", "ma", "mb", "fa", "fb", "xa", "xb", "out", "tail"], y)
    pair_tap = y + ROW_GAP
    pair_bottom = pair_tap + TAP_WIDTH + ROW_GAP + ENDCAP
    pair_cover = pair_bottom + finger_top(FAMP_PAIR_W) + ROW_GAP
    y = wiring.region("b", ["inn", "inp", "tail", "vdd", "xa", "xb", "out"],
                      pair_cover + TAP_WIDTH + ROW_GAP)
    supply_tap = y + ROW_GAP
    source_bottom = supply_tap + TAP_WIDTH + ROW_GAP + ENDCAP
    source_top = source_bottom + max(finger_top(w) for _, w, _ in sources)
    y = wiring.region("c", ["pb", "xa", "xb"], source_top + ROW_GAP)
    ring_top = y + RING_GAP

    # devices
    placed_sinks, sinks_right = fet_row(top, sinks, left, sink_bottom, nmos)
    placed_pair, pair_right = fet_row(top, pair, left, pair_bottom, pmos)
    placed_sources, sources_right = fet_row(top, sources, left, source_bottom, pmos)

    for bottom, right, devices in ((pair_bottom, pair_right, pair),
                                   (source_bottom, sources_right, sources)):
        lvt_cover(top, left, bottom, right, bottom + max(w for _, w, _ in devices))

    # wells and their taps
    pair_well_right = pair_right + TAP_OVERHANG + WELL_EDGE
    for tap, upward in ((pair_tap, False), (pair_cover, True)):
        well_tap(wiring, well_left + WELL_EDGE, tap, pair_right, "b" if upward else "a", "tail", upward)
    top.rect(NWELL, well_left, pair_tap - WELL_EDGE,
             pair_well_right, pair_cover + TAP_WIDTH + WELL_EDGE)

    supply_well_right = sources_right + TAP_OVERHANG + WELL_EDGE
    well_tap(wiring, well_left + WELL_EDGE, supply_tap, sources_right, "b", "vdd", False)
    top.rect(NWELL, well_left, supply_tap - WELL_EDGE,
             supply_well_right, source_top + WELL_EDGE)

    # device terminals to their tracks
    for name, *nets in FAMP_SINKS:
        sink_terminals(wiring, placed_sinks[name], nets, "a", "vss")

    for name, terminals in placed_pair.items():
        if name.startswith("dummy"):
            box = terminals["left"] + terminals["right"] + terminals["gate"]
            top.rect(MET1, box.left, box.bottom, box.right, box.top)
            wiring.terminal("a", "tail", box, False)
            continue
        source, gate, drain = FAMP_PAIR_NETS[name[0]]
        wiring.terminal("a", source, terminals["left"], False)
        wiring.terminal("a", drain, terminals["right"], False)
        wiring.terminal("b", gate, terminals["gate"], True)

    for name, *nets in FAMP_SOURCES:
        source_terminals(wiring, placed_sources[name], nets, "b", "c")

    for index, (net, regions) in enumerate(jumpers.items()):
        wiring.jumper(net, channel + index * TRACK_PITCH + STRAP_WIDTH / 2, regions)

    # zero resistor beside the supply well, from out to z
    res_left = supply_well_right + PART_GAP + RES_HEAD
    res_y = snap(source_bottom + FAMP_TAIL_W / 2)
    out_head, z_head = resistor(top, res_left, res_y, FAMP_ZERO_L)
    wiring.terminal("b", "out", out_head, False)

    # Miller capacitor, top plate xb reached from above, bottom plate z from the left
    side = FAMP_MILLER_SIDE
    cap_left = pair_well_right + PART_GAP + MIM_MET3
    island = db.DPoint(cap_left + CAP_REACH, wiring.levels["c", "xb"])
    cap_top = island.y - VIA_PAD / 2 - ISLAND_GAP - MIM_MET3
    plate = mim(top, cap_left, cap_top - side, side, side)
    plate_island(wiring, island, plate.top, "c", "xb")

    tab = cap_left - MIM_MET3 - CAP_REACH
    top.rect(MET3, tab - VIA_PAD / 2, res_y - VIA_PAD / 2, cap_left, res_y + VIA_PAD / 2)
    via2(top, tab, res_y)
    via1(top, z_head.center().x, res_y)
    track(top, res_y, z_head.center().x, tab)

    wiring.draw(FAMP_PORTS)

    ring = db.DBox(0, 0, plate.right + MIM_MET3 + RING_GAP + TAP_WIDTH, ring_top + TAP_WIDTH)
    guard_ring(top, ring)
    port(top, "vss", MET1_TEXT, ring.center().x, TAP_WIDTH / 2)
    exits = {name: wiring.exit(region, net, ring.left) for name, region, net in FAMP_EXITS}
    return cell, exits


# ----------------------------------------------------------------------------
# bunip_rect_iamp
# ----------------------------------------------------------------------------

# NMOS row: the input pair A B B A between dummies, mirror pair side by side.
IAMP_LOWER = [
    ("o",  "vss",  "yb",  "out"),
    ("mt", "vss",  "nb",  "tail"),
    ("dummy_left",),
    ("a1", "tail", "inn", "fa"),
    ("b1", "tail", "inp", "fb"),
    ("b2", "tail", "inp", "fb"),
    ("a2", "tail", "inn", "fa"),
    ("dummy_right",),
    ("ba", "vss",  "ya",  "ya"),
    ("bb", "vss",  "ya",  "yb"),
]

# PMOS rows: each fold source is four fingers in one row, A B B A twice, so
# that both stacks share one centroid. The lower halves of the stacks and
# both cascodes sit in the lower row, which is turned upside down to reach
# the tracks below it, so that the fold nodes stay off the upper tracks. One
# finger of 28 um left the middle of its diffusion over 15 um from either
# tap (LU.3).
IAMP_FOLD_NETS = {
    "sa1": ("vdd", "pb", "ma"),
    "sa2": ("ma",  "pb", "fa"),
    "sb1": ("vdd", "pb", "mb"),
    "sb2": ("mb",  "pb", "fb"),
}
IAMP_OUT_SOURCE = [("os", "vdd", "po", "out")] * 2
IAMP_MIDDLE = IAMP_OUT_SOURCE + [("ca", "fa", "pc", "ya")] \
    + [(name, *IAMP_FOLD_NETS[name]) for name in ["sa2", "sb2", "sb2", "sa2"] * 2] \
    + [("cb", "yb", "pc", "fb")]
IAMP_UPPER = IAMP_OUT_SOURCE \
    + [(name, *IAMP_FOLD_NETS[name]) for name in ["sa1", "sb1", "sb1", "sa1"] * 2]

IAMP_PORTS = ("vdd", "vss", "inp", "inn", "out", "pb", "po", "nb", "pc")

# ports that the parent reaches at the channel side
IAMP_EXITS = [(net, "a", net) for net in ("inn", "inp", "out", "nb", "pb", "pc", "po")] \
    + [("vdd", "c", "vdd")]


def pmos_turned(canvas, trans, w, l):
    """PMOS finger hanging down from trans, gate contact below."""
    return pmos(canvas, trans * db.DTrans(db.DTrans.M0), w, l)


def draw_iamp(layout):
    cell = layout.create_cell("bunip_rect_iamp")
    top = Canvas(cell)
    wiring = Wiring(top)

    sizes = {"o": (IAMP_OUT_W, IAMP_OUT_L), "mt": (IAMP_TAIL_W, IAMP_TAIL_L),
             "ba": (IAMP_MIRROR_W, IAMP_MIRROR_L), "bb": (IAMP_MIRROR_W, IAMP_MIRROR_L),
             "os": (IAMP_OUT_SOURCE_W, IAMP_OUT_SOURCE_L),
             "ca": (IAMP_CASCODE_W, IAMP_CASCODE_L), "cb": (IAMP_CASCODE_W, IAMP_CASCODE_L)}
    lower = [(str(index), *sizes.get(spec[0], (IAMP_PAIR_W, IAMP_PAIR_L)))
             for index, spec in enumerate(IAMP_LOWER)]
    middle, upper = [[(str(index), *sizes.get(spec[0], (IAMP_FOLD_W, IAMP_FOLD_L)))
                      for index, spec in enumerate(rows)]
                     for rows in (IAMP_MIDDLE, IAMP_UPPER)]

    # vertical order, bottom up: ring, NMOS row, tracks, supply well with
    # two PMOS rows between three taps, tracks, ring
    jumpers = ["vdd", "po", "out", "ma", "mb", "pb"]
    channel = TAP_WIDTH + RING_GAP
    well_left = channel + len(jumpers) * TRACK_PITCH + ROW_GAP
    left = well_left + WELL_EDGE + ROW_GAP

    lower_bottom = TAP_WIDTH + RING_GAP + ENDCAP
    y = lower_bottom + max(finger_top(w) for _, w, _ in lower) + ROW_GAP
    # nets of the NMOS row lowest, of the PMOS row highest, so that only
    # straps of shared nets can meet
    y = wiring.region("a", ["nb", "inn", "inp", "tail", "yb", "fa", "fb", "ya", "out",
                            "ma", "mb", "vdd", "pb", "pc", "po"], y)
    taps = [y + ROW_GAP]
    middle_top = taps[0] + TAP_WIDTH + ROW_GAP + max(finger_top(w) for _, w, _ in middle)
    taps.append(middle_top + ENDCAP + ROW_GAP)
    upper_bottom = taps[1] + TAP_WIDTH + ROW_GAP + ENDCAP
    taps.append(upper_bottom + max(finger_top(w) for _, w, _ in upper) + ROW_GAP)
    y = wiring.region("c", ["vdd", "po", "out", "ma", "mb", "pb"],
                      taps[2] + TAP_WIDTH + ROW_GAP)
    ring_top = y + RING_GAP

    # devices
    placed_lower, lower_right = fet_row(top, lower, left, lower_bottom, nmos)
    placed_middle, middle_right = fet_row(top, middle, left, middle_top, pmos_turned)
    placed_upper, upper_right = fet_row(top, upper, left, upper_bottom, pmos)
    fold_top = max(middle_right, upper_right)
    lvt_cover(top, left, middle_top - IAMP_FOLD_W, fold_top, middle_top)
    lvt_cover(top, left, upper_bottom, fold_top, upper_bottom + IAMP_FOLD_W)

    # supply well; the middle tap is tied past the end of the lower PMOS row
    well_right = fold_top + TAP_OVERHANG + WELL_EDGE
    for tap, region, upward in ((taps[0], "a", False), (taps[1], "a", False),
                                (taps[2], "c", True)):
        well_tap(wiring, well_left + WELL_EDGE, tap, fold_top, region, "vdd", upward)
    top.rect(NWELL, well_left, taps[0] - WELL_EDGE,
             well_right, taps[2] + TAP_WIDTH + WELL_EDGE)

    # device terminals to their tracks
    for index, (name, *nets) in enumerate(IAMP_LOWER):
        terminals = placed_lower[str(index)]
        if name.startswith("dummy"):
            box = terminals["left"] + terminals["right"] + terminals["gate"]
            top.rect(MET1, box.left, TAP_WIDTH / 2, box.right, box.top)
            continue
        sink_terminals(wiring, terminals, nets, "a", "vss")

    for rows, placed, region, upward in ((IAMP_MIDDLE, placed_middle, "a", False),
                                         (IAMP_UPPER, placed_upper, "c", True)):
        for index, (name, *nets) in enumerate(rows):
            terminals = placed[str(index)]
            for side, net in zip(("left", "gate", "right"), nets):
                wiring.terminal(region, net, terminals[side], upward)

    for index, net in enumerate(jumpers):
        wiring.jumper(net, channel + index * TRACK_PITCH + STRAP_WIDTH / 2, ("a", "c"))

    # zero resistor right of the NMOS row, from out to z
    side = IAMP_MILLER_SIDE
    column = max(lower_right, well_right) + PART_GAP
    res_left = column + PART_GAP + RES_HEAD
    z_head, out_head = serpentine(top, res_left, lower_bottom + RPM_WIDTH / 2,
                                  IAMP_ZERO_L, IAMP_ZERO_STRIPS)
    wiring.terminal("a", "out", out_head, True)

    # Miller capacitor above it, top plate yb reached from the tracks below,
    # bottom plate z by a metal 3 drop to the first strip
    cap_left = column + MIM_MET3
    island = db.DPoint(cap_left + side - CAP_REACH, wiring.levels["a", "yb"])
    cap_bottom = island.y + VIA_PAD / 2 + ISLAND_GAP + MIM_MET3
    plate = mim(top, cap_left, cap_bottom, side, side)
    ring_top = max(ring_top, plate.top + MIM_MET3 + RING_GAP)
    plate_island(wiring, island, plate.bottom, "a", "yb")

    drop = db.DPoint(cap_left + CAP_REACH, z_head.center().y)
    via1(top, z_head.center().x, drop.y)
    track(top, drop.y, drop.x, z_head.center().x)
    via2(top, drop.x, drop.y)
    top.rect(MET3, drop.x - VIA_PAD / 2, drop.y, drop.x + VIA_PAD / 2, plate.bottom)

    wiring.draw(IAMP_PORTS)

    ring = db.DBox(0, 0, max(plate.right + MIM_MET3, res_left + IAMP_ZERO_L + RES_HEAD)
                   + RING_GAP + TAP_WIDTH, ring_top + TAP_WIDTH)
    guard_ring(top, ring)
    port(top, "vss", MET1_TEXT, ring.center().x, TAP_WIDTH / 2)
    exits = {name: wiring.exit(region, net, ring.left) for name, region, net in IAMP_EXITS}
    return cell, exits

# ----------------------------------------------------------------------------
# bunip_rect_cmp
# ----------------------------------------------------------------------------

# Fingers as (name, left, gate, right). Every row takes its diffusions
# down and its gates up, because a strap from a 0.5 um gate and one from
# the diffusion beside it would touch.
CMP_LOWER = [
    ("mt",   "vss",  "nb",  "tail"),
    ("dummy_left",),
    ("na",   "tail", "inp", "xa"),
    ("nb",   "tail", "inn", "xb"),
    ("dummy_right",),
    ("ma",   "vss",  "ya",  "ya"),
    ("mb",   "vss",  "ya",  "y"),
    ("i1n",  "vss",  "y",   "p"),
    ("i2n",  "vss",  "p",   "pb"),
    ("gpn1", "vss",  "pb",  "gp"),
    ("gpn2", "vss",  "gn",  "gp"),
    ("gnn1", "vss",  "p",   "gn"),
    ("gnn2", "vss",  "gp",  "gn"),
]

CMP_UPPER = [
    ("ka",   "vdd",  "xb",  "xa"),
    ("la",   "vdd",  "xa",  "xa"),
    ("lb",   "vdd",  "xb",  "xb"),
    ("kb",   "vdd",  "xa",  "xb"),
    ("oa",   "vdd",  "xa",  "ya"),
    ("ob",   "vdd",  "xb",  "y"),
    ("i1p",  "vdd",  "y",   "p"),
    ("i2p",  "vdd",  "p",   "pb"),
    ("gpp1", "vdd",  "pb",  "qp"),
    ("gpp2", "qp",   "gn",  "gp"),
    ("gnp1", "vdd",  "p",   "qn"),
    ("gnp2", "qn",   "gp",  "gn"),
]

CMP_SIZES = {
    "mt": (CMP_TAIL_W, CMP_TAIL_L),
    "na": (CMP_PAIR_W, CMP_PAIR_L), "nb": (CMP_PAIR_W, CMP_PAIR_L),
    "dummy_left": (CMP_PAIR_W, CMP_PAIR_L), "dummy_right": (CMP_PAIR_W, CMP_PAIR_L),
    "ma": (CMP_MIRROR_W, CMP_MIRROR_L), "mb": (CMP_MIRROR_W, CMP_MIRROR_L),
    "i1n": (CMP_SLOW_N_W, CMP_SLOW_L), "i1p": (CMP_SLOW_P_W, CMP_SLOW_L),
    "i2n": (CMP_LOGIC_N_W, CMP_LOGIC_L), "i2p": (CMP_LOGIC_P_W, CMP_LOGIC_L),
    "la": (CMP_LOAD_W, CMP_LOAD_L), "lb": (CMP_LOAD_W, CMP_LOAD_L),
    "oa": (CMP_LOAD_W, CMP_LOAD_L), "ob": (CMP_LOAD_W, CMP_LOAD_L),
    "ka": (CMP_CROSS_W, CMP_CROSS_L), "kb": (CMP_CROSS_W, CMP_CROSS_L),
}

CMP_PORTS = ("vdd", "vss", "inp", "inn", "gp", "gn", "nb")

# ports that the parent reaches at the channel side
CMP_EXITS = [(net, "b", net) for net in ("inp", "inn", "nb", "vdd")] \
    + [(net, "c", net) for net in ("gp", "gn")]


def cmp_size(name):
    if name in CMP_SIZES:
        return CMP_SIZES[name]
    if name.endswith(("n1", "n2")):
        return CMP_LOGIC_N_W, CMP_LOGIC_L
    return CMP_GATE_P_W, CMP_LOGIC_L


def draw_cmp(layout):
    cell = layout.create_cell("bunip_rect_cmp")
    top = Canvas(cell)
    wiring = Wiring(top)

    lower = [(name, *cmp_size(name)) for name, *_ in CMP_LOWER]
    upper = [(name, *cmp_size(name)) for name, *_ in CMP_UPPER]

    # vertical order, bottom up: ring, tracks, substrate tap, NMOS row,
    # tracks, supply well, tracks, ring
    jumpers = {"xa": "abc", "xb": "abc", "ya": "ab", "y": "abc",
               "p": "abc", "pb": "abc", "gp": "abc", "gn": "abc"}
    channel = TAP_WIDTH + RING_GAP
    well_left = channel + len(jumpers) * TRACK_PITCH + ROW_GAP
    left = well_left + WELL_EDGE + ROW_GAP

    y = wiring.region("a", ["tail", "xa", "xb", "ya", "y", "p", "pb", "gp", "gn"],
                      TAP_WIDTH + RING_GAP)
    substrate_tap = y + ROW_GAP
    lower_bottom = substrate_tap + TAP_WIDTH + ROW_GAP + ENDCAP
    y = lower_bottom + max(finger_top(w) for _, w, _ in lower) + ROW_GAP
    # gate nets of the NMOS row lowest, diffusion nets of the PMOS row
    # highest, so that only straps of shared nets can meet
    y = wiring.region("b", ["nb", "inp", "inn", "ya", "y", "p", "pb", "gn", "gp",
                            "vdd", "xa", "xb", "qp", "qn"], y)
    supply_tap = y + ROW_GAP
    upper_bottom = supply_tap + TAP_WIDTH + ROW_GAP + ENDCAP
    upper_top = upper_bottom + max(finger_top(w) for _, w, _ in upper)
    # gp under gn, in the order of ON1 and ON2 in the core
    y = wiring.region("c", ["xa", "xb", "y", "p", "pb", "gp", "gn"], upper_top + ROW_GAP)
    ring_top = y + RING_GAP

    # The PMOS row moves right by the pair's dummies, so that every strap
    # keeps the place that it had against the NMOS row beneath.
    shift = sum(l + 2 * SOURCE_DRAIN + DEVICE_GAP for name, _, l in lower if name.startswith("dummy"))
    placed_lower, lower_right = fet_row(top, lower, left, lower_bottom, nmos)
    placed_upper, upper_right = fet_row(top, upper, left + shift, upper_bottom, pmos)
    lvt_cover(top, left + shift, upper_bottom, upper_right,
              upper_bottom + max(w for _, w, _ in upper))

    # substrate tap under the NMOS row, tied to the ring at its right end
    right = max(lower_right, upper_right)
    tap_strip(top, left - ROW_GAP, substrate_tap, right + TAP_OVERHANG)
    x = right + TIE_OFFSET
    y = snap(substrate_tap + (TAP_WIDTH - CONTACT) / 2)
    top.rect(MCON, x - CONTACT / 2, y, x + CONTACT / 2, y + CONTACT)
    top.rect(MET1, x - STRAP_WIDTH / 2, TAP_WIDTH / 2, x + STRAP_WIDTH / 2,
             substrate_tap + TAP_WIDTH)

    # supply well
    well_right = upper_right + TAP_OVERHANG + WELL_EDGE
    well_tap(wiring, well_left + WELL_EDGE, supply_tap, upper_right, "b", "vdd", False)
    top.rect(NWELL, well_left, supply_tap - WELL_EDGE,
             well_right, upper_top + WELL_EDGE)

    # device terminals to their tracks
    for rows, placed, below, above in ((CMP_LOWER, placed_lower, "a", "b"),
                                       (CMP_UPPER, placed_upper, "b", "c")):
        for name, *nets in rows:
            terminals = placed[name]
            if name.startswith("dummy"):
                # shorted to the ring, so LVS drops it
                box = terminals["left"] + terminals["right"] + terminals["gate"]
                top.rect(MET1, box.left, TAP_WIDTH / 2, box.right, box.top)
                continue
            for side, net in zip(("left", "gate", "right"), nets):
                box = terminals[side]
                if net == "vss":
                    top.rect(MET1, box.left, TAP_WIDTH / 2, box.right, box.bottom)
                elif side == "gate":
                    wiring.terminal(above, net, box, True)
                else:
                    wiring.terminal(below, net, box, False)

    for index, (net, regions) in enumerate(jumpers.items()):
        wiring.jumper(net, channel + index * TRACK_PITCH + STRAP_WIDTH / 2, tuple(regions))

    wiring.draw(CMP_PORTS)

    ring = db.DBox(0, 0, right + TAP_OVERHANG + WELL_EDGE + RING_GAP + TAP_WIDTH,
                   ring_top + TAP_WIDTH)
    guard_ring(top, ring)
    port(top, "vss", MET1_TEXT, ring.center().x, TAP_WIDTH / 2)
    exits = {name: wiring.exit(region, net, ring.left) for name, region, net in CMP_EXITS}
    return cell, exits


# ----------------------------------------------------------------------------
# bunip_rect_res
# ----------------------------------------------------------------------------

# R_in (i) and R_f (f) strips bottom up, A B B A, so that both resistors
# share one centroid, between a dummy strip (d) at each end. Each chain
# starts on the left head of its first strip and turns at alternate ends.
RES_ORDER = "d" + "iffiiffiiffiiffi" + "d"

BIAS_LOWER = [
    ("nbd1", "VSS", "NB", "NB"),
    ("nbd2", "VSS", "NB", "NB"),
    ("ncd",  "VSS", "NC", "NC"),
    ("npc",  "VSS", "NB", "PC"),
    ("npo",  "VSS", "NB", "PO"),
]

# IBRECT mirror in units, the reference split about the middle
BIAS_MIRROR = ["pref"] * 4 + ["pnb"] * 2 + ["pnc"] + ["pnb"] * 2 + ["pref"] * 4
BIAS_UPPER_NETS = {
    "pref": ("VDD", "IBRECT", "IBRECT"),
    "pnb":  ("VDD", "IBRECT", "NB"),
    "pnc":  ("VDD", "IBRECT", "NC"),
    "pcd":  ("VDD", "PC",     "PC"),
    "pod":  ("VDD", "PO",     "PO"),
}
BIAS_UPPER = [(name, *BIAS_UPPER_NETS[name]) for name in BIAS_MIRROR + ["pcd", "pod"]]

BIAS_SIZES = {
    "nbd1": (BIAS_SINK_W, BIAS_SINK_L), "nbd2": (BIAS_SINK_W, BIAS_SINK_L),
    "ncd": (BIAS_NC_W, BIAS_NC_L),
    "npc": (BIAS_SOURCE_W, BIAS_SOURCE_L), "npo": (BIAS_SOURCE_W, BIAS_SOURCE_L),
    "pref": (BIAS_UNIT_W, BIAS_UNIT_L), "pnb": (BIAS_UNIT_W, BIAS_UNIT_L),
    "pnc": (BIAS_UNIT_W, BIAS_UNIT_L),
    "pcd": (BIAS_PC_W, BIAS_PC_L), "pod": (BIAS_PO_W, BIAS_PO_L),
}

RES_PORTS = ("VDD", "VSS", "IBRECT", "NB", "NC", "PC", "PO", "LC", "SUM", "INV")

# the bias nets leave on the right, towards the other leaves
RES_EXITS = [(net, "b", net) for net in ("NB", "NC", "PC", "PO", "IBRECT", "VDD")]


def resistor_pair(canvas, left, bottom):
    """Both eight-strip resistors and the dummies.

    Returns each chain's free heads, the left lane and every strip's heads.
    """
    strips = [resistor(canvas, left, bottom + index * RES_PITCH, RES_SEGMENT_L)
              for index in range(len(RES_ORDER))]
    lanes = {"left": strips[0][0].left + LANE_INSET, "right": strips[0][1].left + LANE_INSET}
    inverse = canvas.trans.inverted()
    ends = {}
    for chain in "if":
        order = [index for index, name in enumerate(RES_ORDER) if name == chain]
        for step, (lower, upper) in enumerate(zip(order, order[1:])):
            side = 1 if step % 2 == 0 else 0
            first, second = strips[lower][side], strips[upper][side]
            if upper - lower == 1:
                box = inverse * (first + second)
                canvas.rect(MET1, box.left, box.bottom, box.right, box.top)
            else:
                x = lanes["right" if side else "left"]
                via1(canvas, x, first.center().y)
                via1(canvas, x, second.center().y)
                track_column(canvas, x, first.center().y, second.center().y)
        ends[chain] = (strips[order[0]][0], strips[order[-1]][0])
    return ends, lanes["left"], strips


def bias_rows(wiring, lower, upper, bottom):
    """Levels of the local bias from its substrate tap at bottom up; returns them and the top."""
    levels = {"tap": bottom}
    levels["lower"] = bottom + TAP_WIDTH + ROW_GAP + ENDCAP
    y = levels["lower"] + max(finger_top(w) for _, w, _ in lower) + ROW_GAP
    # shared nets lowest, those of the PMOS row alone highest
    y = wiring.region("b", ["NB", "NC", "PC", "PO", "IBRECT", "VDD"], y)
    levels["supply_tap"] = y + ROW_GAP
    levels["upper"] = levels["supply_tap"] + TAP_WIDTH + ROW_GAP + ENDCAP
    levels["upper_top"] = levels["upper"] + max(finger_top(w) for _, w, _ in upper)
    return levels, wiring.region("c", ["IBRECT", "PC", "PO"], levels["upper_top"] + ROW_GAP)


def draw_res(layout):
    cell = layout.create_cell("bunip_rect_res")
    top = Canvas(cell)
    wiring = Wiring(top)

    # capacitors bottom left, LC and INV plates on metal 3, SUM on metal 4
    side = RES_CAP_SIDE
    res_left = TAP_WIDTH + RING_GAP + RES_HEAD
    cap_bottom = TAP_WIDTH + RING_GAP + MIM_MET3
    cap_in = mim(top, res_left + CAP_REACH + MIM_MET3, cap_bottom, side, side)
    cap_f = mim(top, cap_in.right + 2 * MIM_MET3 + PART_GAP, cap_bottom, side, side)
    middle = cap_in.center().y
    top.rect(MET4, cap_in.right, middle - 2 * CAP_REACH, cap_f.left, middle + 2 * CAP_REACH)

    # resistors above the capacitors, their ends taken down in metal 2 columns
    island_y = cap_in.top + MIM_MET3 + ISLAND_GAP + VIA_PAD / 2
    inv_y = island_y + TRACK_PITCH
    strip_bottom = inv_y + TRACK_WIDTH / 2 + ROW_GAP + RPM_WIDTH / 2
    ends, chain_lane, strips = resistor_pair(top, res_left, strip_bottom)
    strip_top = strip_bottom + (len(RES_ORDER) - 1) * RES_PITCH + RPM_WIDTH / 2

    # local bias right of the capacitors, under the strips
    lower = [(name, *BIAS_SIZES[name]) for name, *_ in BIAS_LOWER]
    upper = [(str(index), *BIAS_SIZES[name]) for index, (name, *_) in enumerate(BIAS_UPPER)]
    channel = cap_f.right + MIM_MET3 + PART_GAP
    well_left = channel + 3 * TRACK_PITCH + ROW_GAP
    left = well_left + WELL_EDGE + ROW_GAP

    _, height = bias_rows(Wiring(top), lower, upper, 0)
    levels, _ = bias_rows(wiring, lower, upper,
                          snap(strip_bottom - RPM_WIDTH / 2 - ROW_GAP - height))

    placed_lower, lower_right = fet_row(top, lower, left, levels["lower"], nmos)
    placed_upper, upper_right = fet_row(top, upper, left, levels["upper"], pmos)
    lvt_cover(top, left, levels["upper"], upper_right,
              levels["upper"] + max(w for _, w, _ in upper))

    well_right = upper_right + TAP_OVERHANG + WELL_EDGE
    well_tap(wiring, well_left + WELL_EDGE, levels["supply_tap"], upper_right, "b", "VDD", False)
    top.rect(NWELL, well_left, levels["supply_tap"] - WELL_EDGE,
             well_right, levels["upper_top"] + WELL_EDGE)

    ring = db.DBox(0, 0, max(res_left + RES_SEGMENT_L + RES_HEAD + RPM_END, well_right)
                   + RING_GAP + TAP_WIDTH, strip_top + RING_GAP + TAP_WIDTH)

    # substrate tap under the NMOS row, run on into the ring
    tap_strip(top, left - ROW_GAP, levels["tap"], ring.right, True)
    for name, *nets in BIAS_LOWER:
        sink_terminals(wiring, placed_lower[name], nets, "b", "VSS", levels["tap"] + TAP_WIDTH / 2)
    for index, (name, *nets) in enumerate(BIAS_UPPER):
        source_terminals(wiring, placed_upper[str(index)], nets, "b", "c")
    for index, net in enumerate(("IBRECT", "PC", "PO")):
        wiring.jumper(net, channel + index * TRACK_PITCH + STRAP_WIDTH / 2, ("b", "c"))

    # dummy strips, both heads on the ring
    for index, name in enumerate(RES_ORDER):
        if name == "d":
            head_left, head_right = strips[index]
            top.rect(MET1, TAP_WIDTH / 2, head_left.bottom, head_left.right, head_left.top)
            top.rect(MET1, head_right.left, head_right.bottom, ring.right - TAP_WIDTH / 2,
                     head_right.top)

    # LC, SUM and INV lanes; SUM and INV run on up to the top edge
    lanes = {name: chain_lane + (index + 1) * LANE_PITCH
             for index, name in enumerate(("LC", "SUM", "INV"))}
    lc_head, sum_head = ends["i"]
    sum_start, inv_head = ends["f"]
    exits = {}

    x = lanes["LC"]
    lc_y = cap_in.top - 2 * CAP_REACH
    via1(top, x, lc_head.center().y)
    track_column(top, x, lc_head.center().y, lc_y)
    via2(top, x, lc_y)
    top.rect(MET3, x, lc_y - VIA_PAD / 2, cap_in.left, lc_y + VIA_PAD / 2)
    top.rect(MET2, ring.left, lc_y - TRACK_WIDTH / 2, x, lc_y + TRACK_WIDTH / 2)
    port(top, "LC", MET2_TEXT, x, lc_y)
    exits["LC"] = db.DPoint(ring.left, lc_y)

    x = lanes["SUM"]
    for head_box in (sum_head, sum_start):
        via1(top, x, head_box.center().y)
    track_column(top, x, ring.top, island_y)
    via2(top, x, island_y)
    via3(top, x, island_y)
    top.rect(MET4, x - VIA_PAD / 2, cap_in.top - 2 * CAP_REACH, cap_in.left + 2 * CAP_REACH,
             island_y + VIA_PAD / 2)
    port(top, "SUM", MET2_TEXT, x, island_y)
    exits["SUM"] = db.DPoint(x, ring.top)

    x = lanes["INV"]
    tab = cap_f.left + 2 * CAP_REACH
    via1(top, x, inv_head.center().y)
    track_column(top, x, ring.top, inv_y)
    track(top, inv_y, x, tab)
    via2(top, tab, inv_y)
    top.rect(MET3, tab - VIA_PAD / 2, cap_f.top, tab + VIA_PAD / 2, inv_y)
    port(top, "INV", MET2_TEXT, x, inv_y)
    exits["INV"] = db.DPoint(x, ring.top)

    wiring.draw(RES_PORTS)
    guard_ring(top, ring)
    port(top, "VSS", MET1_TEXT, ring.center().x, TAP_WIDTH / 2)
    exits.update({name: wiring.exit(region, net, ring.right) for name, region, net in RES_EXITS})
    return cell, exits


# ----------------------------------------------------------------------------
# bunip_rect
# ----------------------------------------------------------------------------

# Rows bottom up: resistors, inverting amplifier, main follower amplifier,
# core with the sign comparator on its replica side, replica follower
# amplifier turned half round. The main nets run in columns left of the
# rows, the bias nets right of them and under the resistors. ON1 and ON2
# cross the core under its ring and reach the comparator across a short gap
# between two VSS lines. The replica nets leave the core downwards and pass
# under the comparator to the right columns, so that none of them crosses
# ON1 or ON2 on its way up to the replica amplifier.

# left columns from the rows outward; the main nets nest, S innermost
LEFT_COLUMNS = ["S", "S3", "RECT", "INV", "LC", "PC", "PO", "NC", "IBRECT", "NB", "VB", "VDD"]

# replica side gap: replica columns from the core, then the comparator's
REPLICA_COLUMNS = ["SR", "S3R", "REPL", "TAP"]
CMP_COLUMNS     = ["VDD", "VB", "NB", "LC"]

# right columns from the rows outward
RIGHT_COLUMNS = ["REPL", "S3R", "SR", "PC", "PO", "NC", "IBRECT", "NB", "VDD"]

# tracks under the rows, top down, and in the gap under the core, bottom up;
# LC keeps a quiet net between itself and VB
BIAS_TRACKS = ["PC", "PO", "NC", "IBRECT", "NB", "VDD"]
GAP_TRACKS  = ["LC", "NB", "VB", "VDD"]


def ring_box(cell):
    return cell.dbbox().enlarged(-IMPLANT, -IMPLANT)


class Parent:
    """Leaf instances and the straight wiring between them."""

    def __init__(self, layout):
        self.cell = layout.create_cell("bunip_rect")
        self.canvas = Canvas(self.cell)

    def place(self, leaf, trans):
        cell, exits = leaf
        self.cell.insert(db.DCellInstArray(cell.cell_index(), trans))
        return trans * ring_box(cell), {name: trans * point for name, point in exits.items()}

    def line(self, layer, x1, y1, x2, y2):
        half = PARENT_LINE / 2
        self.canvas.rect(layer, min(x1, x2) - half, min(y1, y2) - half,
                         max(x1, x2) + half, max(y1, y2) + half)

    def stub(self, point, x):
        """Metal 2 from a leaf's exit to a column at x."""
        half = TRACK_WIDTH / 2
        self.canvas.rect(MET2, min(point.x, x), point.y - half, max(point.x, x), point.y + half)
        via2(self.canvas, x, point.y)

    def column(self, x, points, ends=()):
        """Metal 3 column at x reaching the exits in points and the heights in ends."""
        for point in points:
            self.stub(point, x)
        heights = [point.y for point in points] + list(ends)
        self.line(MET3, x, min(heights), x, max(heights))

    def track(self, y, x1, x2):
        """Metal 4 track between two columns, with a via at each end."""
        for x in (x1, x2):
            via3(self.canvas, x, y)
        self.line(MET4, x1, y, x2, y)

    def pin(self, name, x1, x2, y):
        """Metal 4 from a column out to the edge, labelled there."""
        via3(self.canvas, x1, y)
        self.line(MET4, x1, y, x2, y)
        port(self.canvas, name, MET4_TEXT, x2, y)

    def bridge(self, x, y1, y2):
        """Metal 1 joining two leaves' rings across a gap."""
        self.canvas.rect(MET1, x, y1, x + TAP_WIDTH, y2)


def draw_parent(layout):
    leaves = {name: draw(layout) for name, draw in LEAVES.items()}
    parent = Parent(layout)
    canvas = parent.canvas

    # rows
    res, res_exits = parent.place(leaves["bunip_rect_res"], db.DTrans(0, 0))
    iamp, iamp_exits = parent.place(leaves["bunip_rect_iamp"], db.DTrans(0, res.top + RES_IAMP_GAP))
    famp, famp_exits = parent.place(leaves["bunip_rect_famp"],
                                    db.DTrans(0, iamp.top + IAMP_FAMP_GAP))
    gap_bottom = famp.top
    core_bottom = gap_bottom + 2 * PARENT_MARGIN + (len(GAP_TRACKS) - 1) * PARENT_PITCH
    core_cell = leaves["bunip_rect_core"][0]
    core, core_exits = parent.place(leaves["bunip_rect_core"],
                                    db.DTrans(-ring_box(core_cell).left, core_bottom))
    cmp_left = core.right + 2 * PARENT_MARGIN \
        + (len(REPLICA_COLUMNS) + len(CMP_COLUMNS) - 1) * PARENT_PITCH
    lift = core_exits["ON1"].y - (core_bottom + leaves["bunip_rect_cmp"][1]["gp"].y)
    comparator, cmp_exits = parent.place(leaves["bunip_rect_cmp"],
                                         db.DTrans(cmp_left, core_bottom + lift))
    famp_box = ring_box(leaves["bunip_rect_famp"][0])
    replica, replica_exits = parent.place(
        leaves["bunip_rect_famp"],
        db.DTrans(db.DTrans.R180, famp_box.right,
                  max(core.top, comparator.top) + CORE_FAMP_GAP + famp_box.top))

    # column places
    left = {net: -(PARENT_MARGIN + index * PARENT_PITCH) for index, net in enumerate(LEFT_COLUMNS)}
    middle = {net: core.right + PARENT_MARGIN + index * PARENT_PITCH
              for index, net in enumerate(REPLICA_COLUMNS + CMP_COLUMNS)}
    edge = max(res.right, famp.right, replica.right, comparator.right)
    right = {net: edge + PARENT_MARGIN + index * PARENT_PITCH for index, net in enumerate(RIGHT_COLUMNS)}
    outer_left = left[LEFT_COLUMNS[-1]] - PARENT_MARGIN
    outer_right = right[RIGHT_COLUMNS[-1]] + PARENT_MARGIN
    bias_y = {net: res.bottom - PARENT_MARGIN - index * PARENT_PITCH
              for index, net in enumerate(BIAS_TRACKS)}
    gap_y = {net: gap_bottom + PARENT_MARGIN + index * PARENT_PITCH
             for index, net in enumerate(GAP_TRACKS)}
    turn_y = {net: core.bottom + PARENT_MARGIN + index * PARENT_PITCH
              for index, net in enumerate(REPLICA_COLUMNS)}

    # SUM and INV straight up from the resistor lanes; INV steps right first
    # so that its vias clear the SUM column
    point = res_exits["SUM"]
    y = res.top + SUM_HOP
    canvas.rect(MET2, point.x - TRACK_WIDTH / 2, point.y, point.x + TRACK_WIDTH / 2, y)
    via2(canvas, point.x, y)
    parent.line(MET3, point.x, y, point.x, iamp_exits["inn"].y)
    via2(canvas, point.x, iamp_exits["inn"].y)

    point = res_exits["INV"]
    y = res.top + INV_HOP
    step = point.x + INV_STEP
    canvas.rect(MET2, point.x - TRACK_WIDTH / 2, point.y, point.x + TRACK_WIDTH / 2, y)
    parent.line(MET2, point.x, y, step, y)
    via2(canvas, step, y)
    parent.track(y, step, left["INV"])

    # main columns
    parent.column(left["S"], [famp_exits["inp"], core_exits["S"]])
    parent.column(left["S3"], [famp_exits["inn"], core_exits["S3"]])
    parent.column(left["RECT"], [famp_exits["out"], core_exits["RECT"]])
    parent.column(left["INV"], [iamp_exits["out"], core_exits["INV"]], [res.top + INV_HOP])
    parent.column(left["LC"], [res_exits["LC"], core_exits["LC"]])
    parent.column(left["VB"], [iamp_exits["inp"]], [gap_y["VB"]])

    # bias and supply columns, fed from the tracks under the resistors
    taps = {
        "PC": [iamp_exits["pc"]],
        "PO": [iamp_exits["po"]],
        "NC": [famp_exits["nc"]],
        "IBRECT": [iamp_exits["pb"], famp_exits["pb"]],
        "NB": [iamp_exits["nb"], famp_exits["nb"]],
        "VDD": [iamp_exits["vdd"], famp_exits["vdd"], core_exits["VDD"]],
    }
    for net in BIAS_TRACKS:
        parent.column(left[net], taps[net], [bias_y[net]] + ([gap_y[net]] if net in gap_y else []))
        parent.track(bias_y[net], left[net], right[net])

    # under the core to the comparator, and NB up into the core's middle
    for net in GAP_TRACKS:
        parent.track(gap_y[net], left[net], middle[net])
        parent.column(middle[net], [cmp_exits[{"VDD": "vdd", "VB": "inn", "LC": "inp", "NB": "nb"}[net]]],
                      [gap_y[net]])
    point = core_exits["NB"]
    via3(canvas, point.x, gap_y["NB"])
    parent.line(MET3, point.x, gap_y["NB"], point.x, point.y)
    via2(canvas, point.x, point.y)

    # replica nets down the gap, under the comparator and up the right side
    for net in REPLICA_COLUMNS:
        parent.column(middle[net], [core_exits[net]], [turn_y[net]])
    parent.pin("TAP", middle["TAP"], outer_right, turn_y["TAP"])
    for net, exit_name in (("SR", "inp"), ("S3R", "inn"), ("REPL", "out_upper")):
        parent.track(turn_y[net], middle[net], right[net])
        parent.column(right[net], [replica_exits[exit_name]], [turn_y[net]])
    parent.pin("REPL", right["REPL"], outer_right, replica_exits["out_upper"].y)

    # bias of the replica amplifier and the resistor leaf's own
    for net in BIAS_TRACKS:
        points = [res_exits[net]]
        if net in ("NC", "IBRECT", "NB", "VDD"):
            points.append(replica_exits[{"NC": "nc", "IBRECT": "pb", "NB": "nb", "VDD": "vdd"}[net]])
        parent.column(right[net], points, [bias_y[net]])

    # ON1 and ON2 straight across, a VSS line either side
    for net in ("ON1", "ON2"):
        y = core_exits[net].y
        canvas.rect(MET2, core.right, y - TRACK_WIDTH / 2, comparator.left, y + TRACK_WIDTH / 2)
    for y in (core_exits["ON1"].y - TRACK_PITCH, core_exits["ON2"].y + TRACK_PITCH):
        ends = (core.right - TAP_WIDTH / 2, comparator.left + TAP_WIDTH / 2)
        canvas.rect(MET2, ends[0] - STRAP_WIDTH / 2, y - TRACK_WIDTH / 2,
                    ends[1] + STRAP_WIDTH / 2, y + TRACK_WIDTH / 2)
        for x in ends:
            via1(canvas, x, y)

    # VSS under the replica amplifier, between its inner tracks and the
    # comparator's ON1 and ON2
    y = (max(core.top, comparator.top) + replica.bottom) / 2
    canvas.rect(MET2, core.left, y - TRACK_WIDTH / 2, replica.right, y + TRACK_WIDTH / 2)
    for x in (core.left + TAP_WIDTH / 2, core.right - TAP_WIDTH / 2,
              comparator.left + TAP_WIDTH / 2, comparator.right - TAP_WIDTH / 2):
        via1(canvas, x, y)

    # rings joined across every gap
    for lower, upper in ((res, iamp), (iamp, famp), (famp, core), (core, replica),
                         (comparator, replica)):
        for x in (max(lower.left, upper.left), min(lower.right, upper.right) - TAP_WIDTH):
            parent.bridge(x, lower.top - TAP_WIDTH, upper.bottom + TAP_WIDTH)
    canvas.rect(MET1, core.right - TAP_WIDTH, core.top - TAP_WIDTH,
                comparator.left + TAP_WIDTH, core.top)

    # ports
    parent.pin("LC", left["LC"], outer_left, res_exits["LC"].y)
    parent.pin("VB", left["VB"], outer_left, iamp_exits["inp"].y)
    parent.pin("RECT", left["RECT"], outer_left, famp_exits["out"].y)
    for net in ("IBRECT", "VDD"):
        parent.pin(net, left[net], outer_left, bias_y[net])
    port(canvas, "VSS", MET1_TEXT, res.center().x, res.bottom + TAP_WIDTH / 2)
    return parent.cell


# ----------------------------------------------------------------------------
# Leaves
# ----------------------------------------------------------------------------

LEAVES = {
    "bunip_rect_core": draw_core,
    "bunip_rect_famp": draw_famp,
    "bunip_rect_iamp": draw_iamp,
    "bunip_rect_cmp": draw_cmp,
    "bunip_rect_res": draw_res,
}


def main():
    outdir = sys.argv[1] if len(sys.argv) > 1 else "build/gds"
    os.makedirs(outdir, exist_ok=True)
    for name, draw in {**LEAVES, "bunip_rect": draw_parent}.items():
        layout = db.Layout()
        layout.dbu = 0.001
        draw(layout)
        layout.write(os.path.join(outdir, name + ".gds"))


if __name__ == "__main__":
    main()

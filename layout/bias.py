# ---------------------------------------------------------------------------
# bias.py  drawn bias: reference, pmos mirror, loop, feeds and mode logic
# ---------------------------------------------------------------------------
# A channel of horizontal Metal2 tracks, one a net, crosses the block. The
# nmos devices stand under it on a substrate strip, the pmos devices over it
# under an n-tap strip; every terminal rises or drops to its net's track on a
# straight Metal3 line. The resistors stand on the channel to the right, the
# cap_cmim field over the mirror array, both in the open, away from the devices.
# Matching:
# - the reference cascodes (four-finger units) and the diode/copy pair
#   (two-finger units): each an ABBA row of equal units (A the reference
#   side, B the copy), one dummy finger on vss at each end, the units' nets on
#   Metal2 buses along the row;
# - the pmos mirror: 72 units of two 5 um fingers at L 1 um, all alike and in
#   one orientation, in three equal rows of 24. Each row is the half pattern
#   below and its mirror image, so every device's centroid is the array's
#   centre: unit (D, 1 of 12 units), replica feed (R, 7 of 12), sink feed
#   (S, 4 of 12); one dummy finger on vdd at each row's end.
# - the mode logic stands apart: its pmos at the right end of the pmos row,
#   its nmos under the resistors, where none of their lines comes down.
import os

import pya

# channel: tracks from the bottom up, nmos-side nets low, pmos-side nets high
TRACKS = ["vss", "ref_foot", "copy_foot", "ref_mid", "copy_mid", "ref_top", "iref",
          "pmirror", "en_on", "en_b", "en", "lg", "lg_b", "ibsf", "mirror", "rgate",
          "drive_hg", "drive_lg", "vmid", "hg_mid", "lg_mid", "pdiode", "replica",
          "sense_src", "pullup_top", "filtered", "vcas", "vcas_hg", "vcas_lg",
          "vdd"]
CH_Y          = 14.0                                # lowest track's centre
TRACK_SPACE   = 0.5
TRACK_WIDTH   = 0.3
# The supply and the replica feed carry the block's currents (vdd 1.3 mA, the
# replica 0.7 mA to the core, vss 0.3 mA): wider tracks, and via arrays at their lanes.
TRACK_WIDE    = {"vss": 1.0, "replica": 1.0, "vdd": 2.0}
CH_LEFT       = -14.0

track_w = {net: TRACK_WIDE.get(net, TRACK_WIDTH) for net in TRACKS}
track_y = {TRACKS[0]: CH_Y}
for below, net in zip(TRACKS, TRACKS[1:]):
    track_y[net] = track_y[below] + (track_w[below] + track_w[net]) / 2 + TRACK_SPACE
CH_TOP        = track_y[TRACKS[-1]] + track_w[TRACKS[-1]] / 2 - 0.15

# nmos side: substrate strip, device base line
PTAP_Y        = (0.0, 1.2)
N_BASE        = 2.5
LOGIC_X       = 172.5                               # the nmos half of the mode logic, under no pmos pin
# pmos side: top of the small devices' row and its n-tap strip above it
P_BASE        = CH_TOP + 8.0
NTAP_Y        = (P_BASE + 1.0, P_BASE + 2.0)
# pmos array: three rows above an n-tap strip, another over them
ARRAY_Y       = CH_TOP + 4.0
ARRAY_PITCH   = 7.2
ARRAY_ROWS    = 3
ARRAY_TOP     = ARRAY_Y + ARRAY_PITCH * (ARRAY_ROWS - 1) + 5.0 + 1.2    # its upper n-tap strip
HALF_ROW      = "RSRRSRRSRRSD"                       # left end to centre; the right half mirrors it

UNIT_GAP      = 0.7                                 # active to active between separate units: 0.34 um of pSD apart
LANE          = 0.9                                 # Metal3 columns beside an array

# resistors, standing on the channel, bottom head first
RES_X         = 158.0
RES_PITCH     = 2.4
RES_BASE      = CH_TOP + 2.0
RESISTORS = [  # name,          bottom net,  top net,     length
    ("Xlv_shift",      "iref",      "ref_top",    2.9),
    ("Xp_shift",       "pdiode",    "pmirror",    2.9),
    ("Xsense_degen",   "sense_src", "vdd",        7.7),
    ("Xfilter_series", "rgate",     "filtered",   4.75),
    ("Xpullup",        "rgate",     "pullup_top", 46.0),
    ("Xcascode_feed",  "vcas",      "en_on",      39.0),
    ("Xhg_feed",       "vcas_hg",   "drive_hg",   39.0),
    ("Xlg_feed",       "vcas_lg",   "drive_lg",   39.0),
    ("Xmid_upper",     "vmid",      "en_on",      192.0),
    ("Xmid_lower",     "vss",       "vmid",       192.0),
    ("Xfeed_p",        "gp",        "filtered",   19.5),
    ("Xfeed_n",        "gn",        "filtered",   19.5),
]

# The gate feeds stand last: their ends on gp and gn, RF nodes of the pair's gates, leave on
# short Metal2 stubs to the block's right edge, not along the channel (the core's gp/gn
# budget is 20 fF): gn's, the last, straight from its head; gp's over gn's body.
FEED_STUB_DY  = {"gp": 1.2, "gn": -0.28}            # from the resistors' base line

# caps: three columns of 30 um caps over the mirror array, rows from the bottom up;
# their Metal3 drops run down the array's left side, vmid's down its right
CAP_SIDE      = 30.0
CAP_GAP       = 2.0
CAP_PITCH     = CAP_SIDE + CAP_GAP
CAP_X         = 0.0
CAP_Y         = ARRAY_TOP + 3.0
CAP_DROP_X    = CAP_X - 12.0                        # first of the caps' Metal3 drops, 1.5 um apart
VMID_DROP_X   = 101.8                               # between the array's lanes and the holds
CAP_ROWS = [   # top plate of each column, bottom plate
    (("replica", "replica", "replica"), "vdd"),      # compensation, 8.1 pF in six
    (("replica", "replica", "replica"), "vdd"),
    (("filtered", "filtered", "filtered"), "vss"),   # gate filter, 5.4 pF in four
    (("vcas", "filtered", "vmid"), "vss"),           # cascode bypass, the filter's fourth, vmid's 26 um
    (("vcas_hg", "vcas_hg", "vcas_hg"), "vss"),      # 4.05 pF in three
    (("vcas_lg", "vcas_lg", "vcas_lg"), "vss"),
]
VMID_SIDE     = 26.0

OUT_GDS       = "build/layout/bias.gds"
OUT_PNG       = "doc/plots/bias_layout.png"

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("bias")
layers = {name: layout.layer(number, datatype) for name, (number, datatype) in {
    "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0), "Via1": (19, 0),
    "Via2": (29, 0), "Metal3": (30, 0), "Metal5": (67, 0), "TopMetal1": (126, 0),
    "NWell": (31, 0), "Metal1 text": (8, 25), "Metal2 text": (10, 25)}.items()}
pcells = {}
drops = []                                          # (net, x, y1, y2) of every Metal3 line


# drawing helpers
def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(name, "SG13_dev", params)
    return pcells[key]


def place(cell, trans):
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))


def box(layer, x1, y1, x2, y2, trans=pya.DTrans()):
    top.shapes(layers[layer]).insert(pya.DBox(x1, y1, x2, y2).transformed(trans))


def label(name, layer, x, y):
    top.shapes(layers[layer]).insert(pya.DText(name, pya.DTrans(x, y)))


def via12(x, y, trans=pya.DTrans()):
    # Metal1 to Metal2, the Metal1 widened under the via as on a 0.16 um stripe
    box("Metal1", x - 0.105, y - 0.15, x + 0.105, y + 0.15, trans)
    box("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095, trans)
    box("Metal2", x - 0.15, y - 0.25, x + 0.15, y + 0.25, trans)       # 0.15 um2, over Metal2's least area


def via2_grid(x, y, width, height):
    # Via2 squares on a 0.48 um pitch, at least 0.05 um inside a width x height box at (x, y)
    columns, rows = (max(1, int((size - 0.29) / 0.48) + 1) for size in (width, height))
    for i in range(columns):
        for j in range(rows):
            cx, cy = x + 0.48 * (i - (columns - 1) / 2), y + 0.48 * (j - (rows - 1) / 2)
            box("Via2", cx - 0.095, cy - 0.095, cx + 0.095, cy + 0.095)


def drop(net, x, y, pad=True, width=0.3):
    # Metal3 from a Metal2 pad at (x, y) (or a via stack's Metal3) to the net's track
    end = track_y[net]
    if pad:
        via2_grid(x, y, width, 0.5)
        box("Metal2", x - width / 2, y - 0.25, x + width / 2, y + 0.25)
    via2_grid(x, end, width, track_w[net])
    # past the via rows: half the track's width at its end, the pad's 0.25 um at the other
    ends = sorted([(y, 0.25 if pad else 0.15), (end, max(0.25, track_w[net] / 2))])
    y1, y2 = ends[0][0] - ends[0][1], ends[1][0] + ends[1][1]
    box("Metal3", x - width / 2, y1, x + width / 2, y2)
    drops.append((net, x - width / 2, x + width / 2, y1, y2))


def gate_bar(x1, x2, y, trans, pad_x):
    # poly bar 0.1 um beyond the finger ends, one contact at pad_x, Metal1 to a via beside it
    box("GatPoly", x1, y + 0.10, pad_x + 0.15, y + 0.54, trans)
    box("Cont", pad_x - 0.08, y + 0.31, pad_x + 0.08, y + 0.47, trans)
    box("Metal1", pad_x - 0.2, y + 0.26, pad_x + 0.75, y + 0.52, trans)
    box("Via1", pad_x + 0.405, y + 0.295, pad_x + 0.595, y + 0.485, trans)
    box("Metal2", pad_x + 0.35, y + 0.14, pad_x + 0.65, y + 0.64, trans)
    return trans * pya.DPoint(pad_x + 0.5, y + 0.39)


def tie_gate(x, finger_l, trans):
    # a dummy's gate: poly pad past the finger's outer end, contact, Metal1 to its first stripe
    box("GatPoly", x + 0.34, -0.54, x + 0.34 + finger_l, -0.05, trans)
    centre = x + 0.34 + finger_l / 2
    box("Cont", centre - 0.08, -0.47, centre + 0.08, -0.31, trans)
    box("Metal1", x + 0.07, -0.52, centre + 0.13, 0.0, trans)


def mos(kind, x, y, w, l, ng, d, g, s, flip=False):
    """One device; the channel is on its gate side. Returns its pins: net -> point."""
    trans = pya.DTrans(pya.DTrans.M0, x, y) if flip else pya.DTrans(x, y)
    finger = w / ng
    pitch = l + 0.38
    place(pcell(kind, w=f"{w:g}u", l=f"{l:g}u", ng=str(ng)), trans)
    stripes = [0.15 + pitch * k for k in range(ng + 1)]
    right = 0.3 + pitch * ng
    pins = [(g, gate_bar(0.34, right, finger, trans, right + 0.55))]
    rail_y = (y - NTAP_Y[0]) if flip else (PTAP_Y[1] - y)
    for net, ks, level in ((s, stripes[0::2], 0.35), (d, stripes[1::2], finger - 0.35)):
        if net in ("vss", "vdd"):
            for sx in ks:
                box("Metal1", sx - 0.08, rail_y, sx + 0.08, 0.0, trans)
            continue
        if ng == 1:
            level = finger - 0.25
        for sx in ks:
            via12(sx, level, trans)
        if len(ks) > 1:
            box("Metal2", ks[0] - 0.15, level - 0.2, ks[-1] + 0.15, level + 0.2, trans)
        pins.append((net, trans * pya.DPoint(ks[0], level)))
    return pins


def connect(pins):
    for net, point in pins:
        drop(net, point.x, point.y)


# rows of equal units with buses along them, dummies at the ends
def unit_row(x, y, kind, unit_w, l, ng, pattern, nets, gate, levels, rail, lanes):
    """pattern: letters; nets: letter -> (drain, source); levels: net -> bus height;
    lanes: net -> x of its Metal3 column. Returns the bus and gate points on the lanes."""
    finger = unit_w / ng
    pitch = l + 0.38
    unit_width = 0.3 + pitch * ng
    dummy_width = 0.3 + pitch
    trans = pya.DTrans(x, y)
    dummy = pcell(kind, w=f"{finger:g}u", l=f"{l:g}u", ng="1")
    place(dummy, pya.DTrans(x, y))
    ux = dummy_width + UNIT_GAP
    unit = pcell(kind, w=f"{unit_w:g}u", l=f"{l:g}u", ng=str(ng))
    first = ux
    for letter in pattern:
        place(unit, pya.DTrans(x + ux, y))
        drain, source = nets[letter]
        for k in range(ng + 1):
            net = source if k % 2 == 0 else drain
            via12(ux + 0.15 + pitch * k, levels[net], trans)
        ux += unit_width + UNIT_GAP
    last = ux - UNIT_GAP
    place(dummy, pya.DTrans(x + ux, y))
    row_right = ux + dummy_width
    for dx in (0.0, ux):
        tie_gate(dx, l, trans)
        if rail == "vss":
            box("Metal1", dx + 0.07, PTAP_Y[1] - y, dx + 0.3 + pitch - 0.07, 0.0, trans)
        else:
            for k in (0, 1):
                via12(dx + 0.15 + pitch * k, levels[rail], trans)
    points = {}
    for net, level in levels.items():
        lane = lanes[net] - x
        box("Metal2", 0.0, level - 0.2, lane + 0.15, level + 0.2, trans)
        points[net] = trans * pya.DPoint(lane, level)
    # common gate: a bar over the units, its via at the last unit, Metal2 on to the gate's lane
    pad = gate_bar(first + 0.34, last, finger, trans, last - 0.6)
    box("Metal2", pad.x - 0.15, pad.y - 0.15, lanes[gate] + 0.15, pad.y + 0.15)
    points[gate] = pya.DPoint(lanes[gate], pad.y)
    return points, x + row_right


# ---------------------------------------------------------------------------
# nmos side
# ---------------------------------------------------------------------------
# reference cascodes: ABBA of four-finger units, 6 um fingers at L 1 um
x = 0.0
lanes = {net: 33.0 + LANE * k for k, net in enumerate(["ref_mid", "copy_mid", "ref_top", "pmirror", "iref"])}
points, _ = unit_row(x, N_BASE, "nmos", 24.0, 1.0, 4, "ABBA",
                     {"A": ("ref_top", "ref_mid"), "B": ("pmirror", "copy_mid")}, "iref",
                     {"ref_mid": 0.45, "copy_mid": 1.85, "ref_top": 3.25, "pmirror": 4.65}, "vss", lanes)
connect(points.items())
# diode and copy: ABBA of two-finger units, 8 um fingers at L 2 um
lanes = {net: 75.0 + LANE * k for k, net in enumerate(["ref_foot", "copy_foot", "ref_mid", "copy_mid", "ref_top"])}
points, _ = unit_row(40.0, N_BASE, "nmos", 16.0, 2.0, 2, "ABBA",
                     {"A": ("ref_mid", "ref_foot"), "B": ("copy_mid", "copy_foot")}, "ref_top",
                     {"ref_foot": 0.45, "copy_foot": 2.25, "ref_mid": 4.05, "copy_mid": 5.85}, "vss", lanes)
connect(points.items())

# footers, holds and the loop's nmos
N_DEVICES = [  # kind, x, w, l, ng, drain, gate, source
    ("nmos", 81.0,  5.0, 0.13, 1, "ref_foot",  "en_on",  "vss"),
    ("nmos", 84.0,  5.0, 0.13, 1, "copy_foot", "en_on",  "vss"),
    ("nmos", 87.0,  1.0, 0.13, 1, "ibsf",      "en_b",   "vss"),
    ("nmos", 90.0,  1.0, 0.13, 1, "rgate",     "en_b",   "vss"),
    ("nmos", 93.0,  2.0, 0.5,  1, "mirror",    "mirror", "vss"),
    ("nmos", 97.0,  4.0, 0.5,  2, "rgate",     "mirror", "vss"),
    # mode logic, apart
    ("nmos", LOGIC_X + 0.0, 0.5, 0.13, 1, "en_b",      "en",     "vss"),
    ("nmos", LOGIC_X + 3.0, 0.5, 0.13, 1, "en_on",     "en_b",   "vss"),
    ("nmos", LOGIC_X + 6.0, 0.5, 0.13, 1, "lg_b",      "lg",     "vss"),
    ("nmos", LOGIC_X + 9.0, 0.5, 0.13, 1, "drive_hg",  "en_b",   "vmid"),
    ("nmos", LOGIC_X + 12.0, 0.5, 0.13, 1, "drive_hg",  "lg",     "vmid"),
    ("nmos", LOGIC_X + 15.0, 0.5, 0.13, 1, "drive_lg",  "en_b",   "vss"),
    ("nmos", LOGIC_X + 18.0, 0.5, 0.13, 1, "drive_lg",  "lg_b",   "vss"),
]
for kind, dx, w, l, ng, d, g, s in N_DEVICES:
    connect(mos(kind, dx, N_BASE, w, l, ng, d, g, s))

# substrate strip under the row, to the vss track at its left end
place(pcell("ptap1", w=f"{LOGIC_X + 23.0:g}u", l=f"{PTAP_Y[1] - PTAP_Y[0]:g}u"), pya.DTrans(-2.0, PTAP_Y[0]))
box("Metal1", -2.0, PTAP_Y[0], LOGIC_X + 21.0, PTAP_Y[1])
via12(-1.5, 0.6)
drop("vss", -1.5, 0.6, width=0.8)

# ---------------------------------------------------------------------------
# pmos side
# ---------------------------------------------------------------------------
# mirror array
pattern = HALF_ROW + HALF_ROW[::-1]
lanes = {"vdd": 96.0, "pdiode": 97.6, "replica": 98.6, "ibsf": 99.5, "pmirror": 100.9}
lane_w = {"vdd": 2.0, "replica": 0.8}
levels = {"vdd": 0.45, "pdiode": 1.75, "replica": 3.05, "ibsf": 4.35}
for row in range(ARRAY_ROWS):
    points, array_right = unit_row(0.0, ARRAY_Y + ARRAY_PITCH * row, "pmos", 10.0, 1.0, 2, pattern,
                                   {"D": ("pdiode", "vdd"), "R": ("replica", "vdd"), "S": ("ibsf", "vdd")},
                                   "pmirror", levels, "vdd", lanes)
    for net, point in points.items():
        drop(net, point.x, point.y, width=lane_w.get(net, 0.3))
# vdd: n-tap strips under and over the rows, one wide Metal3 lane down to the track
array_top = ARRAY_TOP
for y1 in (ARRAY_Y - 2.2, array_top):
    place(pcell("ntap1", w=f"{array_right + 2.0:g}u", l="1u"), pya.DTrans(-1.0, y1))
    box("Metal1", -1.0, y1, lanes["vdd"] + 0.5, y1 + 1.0)
    via12(lanes["vdd"], y1 + 0.5)
    drop("vdd", lanes["vdd"], y1 + 0.5, width=lane_w["vdd"])
box("NWell", -1.3, ARRAY_Y - 2.5, array_right + 1.3, array_top + 1.3)

# holds, the sense stage and the pull-up switch, flipped: the channel under their gates
P_DEVICES = [  # kind, x, w, l, ng, drain, gate, source
    ("pmos", 104.0, 10.0, 0.13, 2,  "iref",       "en_on",   "vdd"),
    ("pmos", 107.5, 1.0,  0.13, 1,  "pmirror",    "en_on",   "vdd"),
    ("pmos", 110.5, 1.0,  0.13, 1,  "replica",    "en_on",   "vdd"),
    ("pmos", 113.5, 64.0, 0.3,  16, "mirror",     "replica", "sense_src"),
    ("pmos", 127.0, 40.0, 0.3,  8,  "pullup_top", "en_b",    "vdd"),
    # mode logic, apart
    ("pmos", 136.0, 1.0,  0.13, 1,  "en_b",       "en",      "vdd"),
    ("pmos", 138.5, 8.0,  0.3,  2,  "en_on",      "en_b",    "vdd"),
    ("pmos", 142.0, 1.0,  0.13, 1,  "lg_b",       "lg",      "vdd"),
    ("pmos", 144.5, 2.0,  0.13, 1,  "hg_mid",     "en_b",    "vdd"),
    ("pmos", 147.0, 2.0,  0.13, 1,  "drive_hg",   "lg",      "hg_mid"),
    ("pmos", 149.5, 2.0,  0.13, 1,  "lg_mid",     "en_b",    "vdd"),
    ("pmos", 152.0, 2.0,  0.13, 1,  "drive_lg",   "lg_b",    "lg_mid"),
]
for kind, dx, w, l, ng, d, g, s in P_DEVICES:
    connect(mos(kind, dx, P_BASE, w, l, ng, d, g, s, flip=True))
place(pcell("ntap1", w="54u", l="1u"), pya.DTrans(102.0, NTAP_Y[0]))
box("Metal1", 102.0, NTAP_Y[0], 156.0, NTAP_Y[1])
box("NWell", 102.0 - 0.3, P_BASE - 5.0 - 1.2, 156.3, NTAP_Y[1] + 0.3)
via12(102.5, NTAP_Y[0] + 0.5)
drop("vdd", 102.5, NTAP_Y[0] + 0.5)

# ---------------------------------------------------------------------------
# resistors in the open
ch_right = max(LOGIC_X + 21.0, RES_X + RES_PITCH * len(RESISTORS))   # the block's right edge
# ---------------------------------------------------------------------------
for k, (name, bottom, top_net, length) in enumerate(RESISTORS):
    x = RES_X + RES_PITCH * k
    place(pcell("rppd", w="0.5u", l=f"{length:g}u", b="0"), pya.DTrans(x, RES_BASE))
    # bottom head: via at its middle, down to the track, or for a gate feed up to its stub
    via12(x + 0.25, RES_BASE - 0.28)
    if bottom in FEED_STUB_DY:
        stub_y = RES_BASE + FEED_STUB_DY[bottom]
        box("Metal2", x + 0.1, RES_BASE - 0.53, x + 0.4, stub_y + 0.15)
        box("Metal2", x + 0.1, stub_y - 0.15, ch_right, stub_y + 0.15)
        label(bottom, "Metal2 text", ch_right - 0.3, stub_y)
    else:
        drop(bottom, x + 0.25, RES_BASE - 0.28)
    # top head: Metal1 over to a line beside the body, down to the track
    head = RES_BASE + length + 0.28
    box("Metal1", x + 0.02, head - 0.15, x + 1.35, head + 0.15)
    via12(x + 1.25, head)
    drop(top_net, x + 1.25, head)

# ---------------------------------------------------------------------------
# cap_cmim field
# ---------------------------------------------------------------------------
cap_nets = ["replica", "vdd", "filtered", "vcas", "vcas_hg", "vcas_lg", "vss"]
cap_lane = {net: CAP_DROP_X + 1.5 * k for k, net in enumerate(cap_nets)}
cap30 = pcell("cmim", w=f"{CAP_SIDE:g}u", l=f"{CAP_SIDE:g}u")
for row, (tops, bottom) in enumerate(CAP_ROWS):
    y = CAP_Y + CAP_PITCH * row
    for column, net in enumerate(tops):
        side = VMID_SIDE if net == "vmid" else CAP_SIDE
        place(pcell("cmim", w=f"{side:g}u", l=f"{side:g}u"), pya.DTrans(CAP_X + CAP_PITCH * column, y))


def tm1_tab(net, y, x_from):
    # TopMetal1 from a top plate to the net's lane, via stack down to Metal3 there
    x = cap_lane[net]
    box("TopMetal1", x - 1.0, y - 1.0, x_from, y + 1.0)
    place(pcell("via_stack", b_layer="Metal3", t_layer="TopMetal1", vn_columns=2, vn_rows=2),
          pya.DTrans(x, y))
    drop(net, x, y, pad=False)


def m5_tab(net, y):
    x = cap_lane[net]
    box("Metal5", x - 0.6, y - 0.6, CAP_X, y + 0.6)
    place(pcell("via_stack", b_layer="Metal3", t_layer="Metal5", vn_columns=2, vn_rows=2),
          pya.DTrans(x, y))
    drop(net, x, y, pad=False)


FIELD_RIGHT = CAP_X + 2 * CAP_PITCH + CAP_SIDE
inset = 0.51
# compensation: one TopMetal1 sheet over rows 0 and 1, bottom plates on one vdd sheet
box("Metal5", CAP_X - 0.6, CAP_Y - 0.6, FIELD_RIGHT + 0.6, CAP_Y + CAP_PITCH + CAP_SIDE + 0.6)
box("TopMetal1", CAP_X + inset, CAP_Y + inset, FIELD_RIGHT - inset, CAP_Y + CAP_PITCH + CAP_SIDE - inset)
tm1_tab("replica", CAP_Y + CAP_PITCH + 15.0, CAP_X + 1.0)
m5_tab("vdd", CAP_Y + 5.0)
# filter: row 2 and the middle of row 3
y2 = CAP_Y + 2 * CAP_PITCH
box("TopMetal1", CAP_X + inset, y2 + inset, FIELD_RIGHT - inset, y2 + CAP_SIDE - inset)
box("TopMetal1", CAP_X + CAP_PITCH + inset, y2 + inset, CAP_X + CAP_PITCH + CAP_SIDE - inset,
    y2 + CAP_PITCH + CAP_SIDE - inset)
tm1_tab("filtered", y2 + 15.0, CAP_X + 1.0)
# cascode bypass, left of row 3
y3 = CAP_Y + 3 * CAP_PITCH
tm1_tab("vcas", y3 + 15.0, CAP_X + 1.0)
# vcas_hg and vcas_lg rows
for row, net in ((4, "vcas_hg"), (5, "vcas_lg")):
    y = CAP_Y + row * CAP_PITCH
    box("TopMetal1", CAP_X + inset, y + inset, FIELD_RIGHT - inset, y + CAP_SIDE - inset)
    tm1_tab(net, y + 15.0, CAP_X + 1.0)
# bottom plates of rows 2 to 5 are one vss sheet
box("Metal5", CAP_X - 0.6, y2 - 0.6, FIELD_RIGHT + 0.6, CAP_Y + 5 * CAP_PITCH + CAP_SIDE + 0.6)
m5_tab("vss", y2 + 5.0)
# vmid's cap, right of row 3: its own tab and lane at the right edge
vmid_x = VMID_DROP_X
box("TopMetal1", CAP_X + 2 * CAP_PITCH + 5.0, y3 + 12.0, vmid_x + 1.0, y3 + 14.0)
place(pcell("via_stack", b_layer="Metal3", t_layer="TopMetal1", vn_columns=2, vn_rows=2),
      pya.DTrans(vmid_x, y3 + 13.0))
drop("vmid", vmid_x, y3 + 13.0, pad=False)

# the channel
for net, y in track_y.items():
    box("Metal2", CH_LEFT, y - track_w[net] / 2, ch_right, y + track_w[net] / 2)

# ports, on their tracks at the left end
for net in ("iref", "vcas", "vcas_hg", "vcas_lg", "ibsf", "vmid", "replica", "rgate",
            "en", "lg", "vdd", "vss"):
    label(net, "Metal2 text", CH_LEFT + 0.5, track_y[net])
# inner nets that the safe-input bench reads: labels only, no LEF pins (layout/lef.tcl)
for net in ("filtered", "en_b", "mirror"):
    label(net, "Metal2 text", CH_LEFT + 0.5, track_y[net])

# Metal3 lines of different nets must keep 0.21 um apart
for i, (net_a, xa1, xa2, a1, a2) in enumerate(drops):
    for net_b, xb1, xb2, b1, b2 in drops[i + 1:]:
        if net_a != net_b and xa1 < xb2 + 0.209 and xb1 < xa2 + 0.209 and a1 < b2 + 0.209 and b1 < a2 + 0.209:
            print(f"bias.py: Metal3 of {net_a} and {net_b} meet at x {xa1:.2f}, {xb1:.2f}")

os.makedirs(os.path.dirname(OUT_GDS), exist_ok=True)
layout.write(OUT_GDS)

# picture
view = pya.LayoutView()
view.load_layout(OUT_GDS)
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image(OUT_PNG, 800, 1000)

# ---------------------------------------------------------------------------
# lna_core.py  drawn core of the amplifier
# ---------------------------------------------------------------------------
import os

import pya

# output trunks
# Centre of the outn trunk from the axis; outp is drawn at its mirror image.
# TopMetal1 is 0.72 um narrower a side: with Metal3-Metal5 at their 0.21 um
# minimum apart, the trunks' TopMetal1 still keeps its own 1.64 um.
TRUNK_X       = 8.0
TRUNK_WIDTH   = 3.2
TM1_INSET     = 0.72

# input row
# Each side's six slots (a dummy at either end) end one pitch from the replica's
# rfnmos on the axis, so that the inner dummies share their guard rings with
# it and are its dummies too.
RF_WIDTH      = 5.78
RF_PITCH      = 5.40
RF_X          = -RF_WIDTH / 2
ROW_X         = RF_X - 6 * RF_PITCH
BAR_WIDTH     = 0.5
S_STRIPES     = [1.30, 2.34, 3.38, 4.42]
D_STRIPES     = [1.82, 2.86, 3.90, 4.94]
GP_BUS        = (-0.45, 0.15)
SP_BUS        = (-3.00, -2.20)
SP_X          = ROW_X + 3 * RF_PITCH + 0.19

# cascode row
# Each side's cascodes XM2pa (7 fingers) and XM2pb (21) and the steering XM2ps
# (21) abut in one row of 49 fingers, far from the axis to near, sources on dp:
# neighbours share a stripe, so the steering device's sources join dp on the
# cascodes' comb, and of the row's two outer stripes dp takes only the far one.
# The row ends 3.95 um from the axis: the replica's seven fingers sit on the
# axis between the two rows, and the steering gate drops beside them.
M2_Y          = 7.20
M2_FINGERS    = (7, 21, 21)
M2_NEAR       = -3.95
PITCH         = 0.51
M2_LENGTH     = 0.30 + PITCH * sum(M2_FINGERS)
# gate lines
# The steering gate bar crosses the axis on Metal1. The 21 cascode fingers'
# gate line runs on Metal2 just above it, clear of the drain combs below and of
# the Cfix lines' vias above; the 7 fingers' line on Metal2 between the two Cfix
# lines. Both drop, on Metal4 and Metal5, between the trunk and the axis, where
# nothing on Metal3 or above comes near a trunk even when a layout fault moves
# the trunks to the axis, and join across the axis near the bottom edge.
# The Cfix lines are not mirror images (outn's runs 1.5 um below outp's): the
# 21 fingers' line is 0.2 um wide under outn's, the 7 fingers' line sits nearer
# outp's, so that outp and outn keep near-equal wiring capacitance.
GATE21_LINE   = (10.85, 11.05)
GATE7_LINE    = (12.385, 12.685)
GATE21_DROP_X = -4.4
GATE7_DROP_X  = -5.4
GATE21_PIN_Y  = -4.2
GATE7_PIN_Y   = -3.0

# supply and steering gate drops
# vdd leaves each side's comb at VDD_DROP_X and the steering gate at LG_DROP_X,
# both on Metal3 over the inner dummy (vss) down to the bottom edge, where each
# pair joins across the axis on Metal3. Both reach Metal3 below the trunks'
# level, so that nothing on Metal3 or above comes near a trunk even when a
# layout fault moves the trunks to the axis.
VDD_DROP_X    = -4.75
LG_DROP_X     = -3.50
DROP_VIA_Y    = M2_Y + 1.90
LG_VIA_Y      = M2_Y
VDD_JOIN_Y    = -5.40
LG_JOIN_Y     = -2.20

# replica stack
# XMr1 is an rfnmos of M1's size on the axis of M1's row, XMr2 seven plain
# fingers on the axis of the cascode row. XMr2's gate bar lies below it, so
# that the steering gates still join across the axis above it; vcas reaches
# it on Metal5 from the 7 fingers' drops.
MR2_LEFT      = -(0.30 + PITCH * 7) / 2
MR2_GATE_Y    = M2_Y - 0.39
MR2_GATE_X    = 1.0
TAP_X         = RF_X + 0.19
RGATE_PIN_Y   = -0.50
REPLICA_PIN_Y = -1.30

# gate-source extension
CEX_X         = ROW_X - 17.5
CEX_Y         = -4.0

# trim bank
CFIX_SIDE     = 13.2
UNIT_SIDE     = 5.9
BANK_X        = 11.6
BAND_Y        = 12.6
BAND_PITCH    = 8.0
CFIX_Y        = BAND_Y + 2.0
UNIT_PITCH    = 7.6
RESISTOR_X    = -BANK_X - 0.4
FAR_X         = RESISTOR_X - 38.28

# bit complements
# Each bit's inverter sits on the axis above its switch; its output runs the
# width of the band on Metal2, above the inverter and well clear of both
# combs, to the far ends of the bit's two resistors.
# Its gate and supply (vmid) rise on Metal3 4.6 um either side of the axis, so that
# near the axis the trunks stay the only wiring on Metal3 and above.
RETURN_DY     = 7.5
INVERTER_DY   = 5.6
RISER_X       = 4.6

# substrate ring
RING_X        = 57.0
RING_BOTTOM   = -6.0
RING_TOP      = BAND_Y + 2 * BAND_PITCH + 10.0

OUT_GDS       = "build/layout/lna_core.gds"
OUT_PNG       = "doc/plots/lna_core_layout.png"

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("lna_core")
layers = {name: layout.layer(number, datatype) for name, (number, datatype) in {
    "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0), "Via1": (19, 0),
    "Via2": (29, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
    "TopMetal1": (126, 0), "NWell": (31, 0), "Metal1 text": (8, 25),
    "Metal2 text": (10, 25)}.items()}
P_SIDE = pya.DTrans()
N_SIDE = pya.DTrans(pya.DTrans.M90)
pcells = {}


# drawing helpers
def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(name, "SG13_dev", params)
    return pcells[key]


def place(cell, trans, side=P_SIDE):
    top.insert(pya.DCellInstArray(cell.cell_index(), side * trans))


def box(layer, x1, y1, x2, y2, side=P_SIDE):
    top.shapes(layers[layer]).insert(pya.DBox(x1, y1, x2, y2).transformed(side))


def via(bottom, top_layer, x, y, columns=2, rows=2, side=P_SIDE):
    cell = pcell("via_stack", b_layer=bottom, t_layer=top_layer, vn_columns=columns, vn_rows=rows)
    place(cell, pya.DTrans(x, y), side)


def label(name, layer, x, y):
    top.shapes(layers[layer]).insert(pya.DText(name, pya.DTrans(x, y)))


def tie(x1, y1, x2, y2):
    place(pcell("ptap1", w=f"{x2 - x1:.3f}u", l=f"{y2 - y1:.3f}u"), pya.DTrans(x1, y1))
    box("Metal1", x1, y1, x2, y2)


def stripe_vias(x, heights, side=P_SIDE):
    # The plain nmos stripes are 0.16 um wide: Metal1 is widened under each Via1.
    box("Metal1", x - 0.105, heights[0] - 0.15, x + 0.105, heights[-1] + 0.15, side)
    for y in heights:
        box("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095, side)


def gate_bar(left, y, fingers, metal_end, below=False, side=P_SIDE):
    # The plain nmos has no gate contact: poly bar, contacts and Metal1 beyond
    # the finger ends, above the device or below it.
    right = left + 0.47 + 0.51 * (fingers - 1)
    sign = -1 if below else 1
    poly, cont, metal = [sorted((y + sign * near, y + sign * far))
                         for near, far in ((0.10, 0.54), (0.31, 0.47), (0.26, 0.52))]
    box("GatPoly", left + 0.34, poly[0], right, poly[1], side)
    x = left + 0.41
    while x + 0.16 <= right - 0.07 + 1e-6:
        box("Cont", x, cont[0], x + 0.16, cont[1], side)
        x += 0.34
    box("Metal1", left + 0.30, metal[0], metal_end, metal[1], side)


# input row
def input_row(side):
    device = pcell("rfnmos", w="24.5u", l="0.13u", ng="7")
    origins = [ROW_X + i * RF_PITCH for i in range(6)]
    for i, x in enumerate(origins):
        mirrored = i in (2, 4)
        trans = pya.DTrans(pya.DTrans.M90, x + RF_WIDTH, 0) if mirrored else pya.DTrans(x, 0)
        place(device, trans, side)
    # dummies on vss
    for x in (origins[0], origins[5]):
        for y in S_STRIPES + D_STRIPES:
            box("Metal1", x + 0.95, y - 0.04, x + 1.25, y + 0.24, side)
        box("Metal1", x + 0.30, 2.80, x + 0.76, 3.60, side)
    # source and drain bars
    # Neighbours share a guard ring; every other device is mirrored, so that
    # each bar in a shared ring takes the stripes of both.
    bars = {origins[1]: "s", origins[2]: "d", origins[3]: "s", origins[4]: "d", origins[5]: "s"}
    for x, kind in bars.items():
        centre = x + 0.19
        if kind == "s":
            box("Metal2", centre - BAR_WIDTH / 2, SP_BUS[0], centre + BAR_WIDTH / 2,
                S_STRIPES[-1] + 0.2, side)
        else:
            box("Metal2", centre - BAR_WIDTH / 2, D_STRIPES[0], centre + BAR_WIDTH / 2,
                M2_Y + 0.9, side)
        for y in (S_STRIPES if kind == "s" else D_STRIPES):
            if x != origins[1]:
                box("Metal2", x - 0.92, y, centre, y + 0.2, side)
            if x != origins[5]:
                box("Metal2", centre, y, x + 1.30, y + 0.2, side)
    # gates to the gp bus
    # They leave from the bottom of the gate ring, where they face sources
    # rather than drains.
    for x in origins[1:5]:
        box("Metal2", x + 2.00, GP_BUS[0], x + 3.78, 1.01, side)
        for k in range(4):
            via_x = x + 2.15 + 0.41 * k
            box("Via1", via_x - 0.095, 0.765, via_x + 0.095, 0.955, side)
            box("Via2", via_x - 0.095, -0.245, via_x + 0.095, -0.055, side)
    box("Metal3", CEX_X + 17.25, GP_BUS[0], origins[4] + 3.78, GP_BUS[1], side)
    # sp bus and exit
    box("Metal2", CEX_X + 16.55, SP_BUS[0], origins[5] + 0.44, SP_BUS[1], side)
    box("Metal2", SP_X - 1.5, RING_BOTTOM, SP_X + 1.5, SP_BUS[1], side)
    # guard rings to the ring
    for x in (origins[0] + 2.5, origins[3] + 0.03, origins[5] + 2.5):
        box("Metal1", x, RING_BOTTOM + 1.0, x + 0.32, 0.2, side)
    return origins


# gate-source extension
def cex(side):
    place(pcell("cmim", w="16u", l="16u"), pya.DTrans(CEX_X, CEX_Y), side)
    # bottom plate to the sp bus
    box("Metal5", CEX_X + 16.0, SP_BUS[0], CEX_X + 17.3, SP_BUS[1], side)
    via("Metal2", "Metal5", CEX_X + 16.9, sum(SP_BUS) / 2, side=side)
    # top plate to the gp bus
    gate_y = sum(GP_BUS) / 2
    via("Metal3", "TopMetal1", CEX_X + 17.6, gate_y, side=side)
    box("TopMetal1", CEX_X + 15.0, gate_y - 0.82, CEX_X + 18.42, gate_y + 0.82, side)
    # gp exit
    box("TopMetal1", -RING_X + 2.0, 1.0, CEX_X + 1.0, 2.8, side)
    via("Metal2", "TopMetal1", -RING_X + 3.0, 1.9, side=side)


# cascode row
def cascode(side):
    left = M2_NEAR - M2_LENGTH
    lefts = [left + PITCH * sum(M2_FINGERS[:i]) for i in range(3)]
    for x, fingers in zip(lefts, M2_FINGERS):
        place(pcell("nmos", w=f"{3.5 * fingers:g}u", l="0.13u", ng=str(fingers)),
              pya.DTrans(x, M2_Y), side)
    # Even stripes are dp, vias at the bottom; odd ones are drains, vias at the
    # top: outp on the cascodes' 14, vdd on the steering device's 11.
    stripe = [left + 0.15 + PITCH * k for k in range(sum(M2_FINGERS) + 1)]
    for k, x in enumerate(stripe):
        heights = [0.30, 0.71] if k % 2 == 0 else [2.79, 3.20]
        stripe_vias(x, [M2_Y + y for y in heights], side)
    last_outp = stripe[sum(M2_FINGERS[:2]) - 1]
    first_vdd = stripe[sum(M2_FINGERS[:2]) + 1]
    # source comb on the input row's drain bars: dp
    box("Metal2", left, M2_Y + 0.10, stripe[-2] + 0.25, M2_Y + 1.00, side)
    # outp comb, up to Metal3 and over to the trunk, above the vdd comb
    box("Metal2", left, M2_Y + 2.55, last_outp + 0.25, M2_Y + 3.35, side)
    via("Metal2", "Metal3", last_outp - 0.10, M2_Y + 2.95, side=side)
    box("Metal3", last_outp - 0.45, M2_Y + 2.55, -TRUNK_X, M2_Y + 3.35, side)
    # vdd comb, down on Metal2 below the trunks' level, then on Metal3 to the bottom
    # edge: each side's drop carries its steering device's current, about 2.1 mA
    box("Metal2", first_vdd - 0.25, M2_Y + 2.55, M2_NEAR + 0.10, M2_Y + 3.35, side)
    box("Metal2", VDD_DROP_X - 0.35, DROP_VIA_Y - 0.30, VDD_DROP_X + 0.35, M2_Y + 2.55, side)
    via("Metal2", "Metal3", VDD_DROP_X, DROP_VIA_Y, side=side)
    box("Metal3", VDD_DROP_X - 0.5, VDD_JOIN_Y - 0.5, VDD_DROP_X + 0.5, DROP_VIA_Y, side)
    # gates: the steering bar on to the axis, the cascodes' bars up to their lines
    bar_y = M2_Y + 3.50
    rights = [x + 0.47 + PITCH * (fingers - 1) for x, fingers in zip(lefts, M2_FINGERS)]
    gate_bar(lefts[0], bar_y, M2_FINGERS[0], rights[0], side=side)
    gate_bar(lefts[1], bar_y, M2_FINGERS[1], rights[1], side=side)
    gate_bar(lefts[2], bar_y, M2_FINGERS[2], 0.0, side=side)
    # steering gate down beside the replica on Metal1, then on Metal3 to the bottom edge
    box("Metal1", LG_DROP_X - 0.15, LG_VIA_Y - 0.56, LG_DROP_X + 0.15, bar_y + 0.52, side)
    via("Metal1", "Metal3", LG_DROP_X, LG_VIA_Y, 1, 3, side)
    box("Metal3", LG_DROP_X - 0.15, LG_JOIN_Y - 0.15, LG_DROP_X + 0.15, LG_VIA_Y + 0.1, side)
    x21 = rights[1] - 0.25
    box("Via1", x21 - 0.095, bar_y + 0.275, x21 + 0.095, bar_y + 0.465, side)
    box("Metal2", x21 - 0.15, GATE21_LINE[0], x21 + 0.15, bar_y + 0.47, side)
    box("Metal2", x21 - 0.15, GATE21_LINE[0], GATE21_DROP_X, GATE21_LINE[1], side)
    via("Metal2", "Metal4", GATE21_DROP_X, sum(GATE21_LINE) / 2, 3, 1, side)
    box("Metal4", GATE21_DROP_X - 0.15, GATE21_PIN_Y - 0.3, GATE21_DROP_X + 0.15,
        sum(GATE21_LINE) / 2, side)
    x7 = lefts[0] + 1.90
    box("Via1", x7 - 0.095, bar_y + 0.295, x7 + 0.095, bar_y + 0.485, side)
    box("Metal2", x7 - 0.15, bar_y + 0.29, x7 + 0.15, GATE7_LINE[1], side)
    box("Metal2", x7 - 0.15, GATE7_LINE[0], GATE7_DROP_X, GATE7_LINE[1], side)
    via("Metal2", "Metal5", GATE7_DROP_X, sum(GATE7_LINE) / 2, side=side)
    box("Metal5", GATE7_DROP_X - 0.15, GATE7_PIN_Y - 0.3, GATE7_DROP_X + 0.15,
        sum(GATE7_LINE) / 2, side)


# output trunk
def trunk(x):
    bottom = M2_Y + 2.50
    for layer in ("Metal3", "Metal4", "Metal5"):
        box(layer, x - TRUNK_WIDTH / 2, bottom, x + TRUNK_WIDTH / 2, RING_TOP)
    box("TopMetal1", x - TRUNK_WIDTH / 2 + TM1_INSET, bottom,
        x + TRUNK_WIDTH / 2 - TM1_INSET, RING_TOP)
    y = bottom + 2.0
    while y < RING_TOP - 1.0:
        via("Metal3", "TopMetal1", x, y)
        y += 4.0
    via("Metal2", "Metal3", x, RING_TOP - 0.5)


# fixed capacitor
def cfix(side, line_y):
    place(pcell("cmim", w=f"{CFIX_SIDE}u", l=f"{CFIX_SIDE}u"),
          pya.DTrans(-BANK_X - 0.6 - CFIX_SIDE, CFIX_Y), side)
    box("TopMetal1", -BANK_X - 1.2, CFIX_Y + 4.0, -TRUNK_X, CFIX_Y + 10.0, side)
    # bottom plate under both trunks to the far one
    box("Metal5", -BANK_X - 3.0, M2_Y + 3.8, -BANK_X, CFIX_Y - 0.5, side)
    via("Metal2", "Metal5", -BANK_X - 1.5, line_y, side=side)
    box("Metal2", -BANK_X - 1.85, line_y - 0.15, TRUNK_X + 0.35, line_y + 0.15, side)
    via("Metal2", "Metal3", TRUNK_X, line_y, side=side)


# units of one bit on one side
def units(side, origins, band_y, comb_y, strap_end):
    unit_y = band_y + 2.0
    for x in origins:
        place(pcell("cmim", w=f"{UNIT_SIDE}u", l=f"{UNIT_SIDE}u"), pya.DTrans(x, unit_y), side)
    outer = origins[-1] - 2.0
    box("Metal5", outer, unit_y - 0.6, origins[0] + UNIT_SIDE + 0.6, unit_y + UNIT_SIDE + 0.6, side)
    box("TopMetal1", origins[-1] + 0.44, unit_y + 1.5, strap_end, unit_y + 3.3, side)
    # bottom plates to the switch
    via("Metal2", "Metal5", outer + 0.7, comb_y, side=side)
    box("Metal2", outer + 0.35, comb_y - 0.25, 0.0, comb_y + 0.25, side)
    # bias resistor, inner end under the comb, outer end up to the bit's return line
    resistor = pcell("rppd", w="0.5u", l="38u", b="0")
    place(resistor, pya.DTrans(pya.DTrans.R90, RESISTOR_X, comb_y - 0.25), side)
    box("Via1", RESISTOR_X + 0.185, comb_y - 0.095, RESISTOR_X + 0.375, comb_y + 0.095, side)
    box("Via1", FAR_X - 0.095, comb_y - 0.095, FAR_X + 0.095, comb_y + 0.095, side)
    box("Metal2", FAR_X - 0.25, comb_y - 0.25, FAR_X + 0.25, band_y + RETURN_DY + 0.15, side)


# one bit: switch on the axis, units both sides
def bit(origins, fingers, width, band_y, name, strap_end=-TRUNK_X):
    switch_y = band_y + 1.8
    left = -(fingers * 0.51 + 0.30) / 2
    place(pcell("nmos", w=width, l="0.13u", ng=str(fingers)), pya.DTrans(left, switch_y))
    for k in range(fingers + 1):
        heights = [0.35, 0.76] if k % 2 == 0 else [1.74, 2.15]
        stripe_vias(left + 0.15 + 0.51 * k, [switch_y + y for y in heights])
    units(P_SIDE, origins, band_y, switch_y + 0.55, strap_end)
    units(N_SIDE, origins, band_y, switch_y + 1.95, strap_end)
    box("Metal2", left, switch_y + 0.05, -left, switch_y + 1.05)
    box("Metal2", left, switch_y + 1.45, -left, switch_y + 2.45)
    # gate out to the right edge
    pad_x = -left + 0.6
    gate_bar(left, switch_y, fingers, pad_x + 0.1, below=True)
    via("Metal1", "Metal2", pad_x, switch_y - 0.39, 1, 1)
    box("Metal2", pad_x - 0.1, switch_y - 0.52, RING_X - 0.5, switch_y - 0.26)
    label(name, "Metal2 text", RING_X - 1.0, switch_y - 0.39)
    inverter(band_y, switch_y - 0.39)


# complement of one bit: ntap on the axis, pmos, nmos
def inverter(band_y, gate_y):
    y = band_y + INVERTER_DY
    rail = band_y + BAND_PITCH if band_y < BAND_Y + 2 * BAND_PITCH else RING_TOP - 1.0
    place(pcell("ntap1", w="1u", l="1u"), pya.DTrans(-0.5, y))
    place(pcell("pmos", w="1u", l="0.13u", ng="1"), pya.DTrans(1.3, y))
    place(pcell("nmos", w="0.5u", l="0.13u", ng="1"), pya.DTrans(2.9, y))
    box("NWell", -0.74, y - 0.31, 2.42, y + 1.31)
    # pmos source on the tap, tap to the vmid riser
    box("Metal1", 0.3, y + 0.2, 1.53, y + 0.8)
    via("Metal1", "Metal2", 0.0, y + 0.5, 1, 1)
    box("Metal2", -RISER_X - 0.15, y + 0.35, 0.2, y + 0.65)
    via("Metal2", "Metal3", -RISER_X, y + 0.5, 1, 1)
    # nmos source up to the substrate strip above, the ring's for the top band
    box("Metal1", 3.48, y, 3.68, rail)
    # drains joined, up to the return line across the band
    box("Metal1", 1.88, y, 3.13, y + 0.3)
    box("Metal1", 1.855, y + 0.6, 2.065, y + 0.9)
    box("Via1", 1.865, y + 0.655, 2.055, y + 0.845)
    box("Metal2", 1.81, y + 0.6, 2.11, band_y + RETURN_DY + 0.15)
    box("Metal2", FAR_X - 0.25, band_y + RETURN_DY - 0.15, -FAR_X + 0.25, band_y + RETURN_DY + 0.15)
    # gates joined above the devices, contact, riser from the bit's gate line
    box("GatPoly", 3.24, y + 0.68, 3.37, y + 1.18)
    box("GatPoly", 1.64, y + 1.18, 3.37, y + 1.50)
    box("Cont", 2.42, y + 1.26, 2.58, y + 1.42)
    box("Metal1", 2.3, y + 1.19, 2.7, y + 1.49)
    via("Metal1", "Metal2", 2.5, y + 1.34, 1, 1)
    box("Metal2", 2.35, y + 1.19, RISER_X + 0.15, y + 1.49)
    via("Metal2", "Metal3", RISER_X, y + 1.34, 1, 1)
    box("Metal3", RISER_X - 0.15, gate_y - 0.1, RISER_X + 0.15, y + 1.44)
    via("Metal2", "Metal3", RISER_X, gate_y, 1, 1)


# replica stack on the axis
# XMr1 (gate rgate, source vss, drain gate_tap) under XMr2 (gate vcas, source
# gate_tap, drain replica). At both ends of its stripes, in the guard rings
# that it shares with the inner dummies, XMr1's sources drop on Via1 to the
# ring and its drains rise on Metal3 bars to XMr2's source comb; its gate
# leaves from the bottom of its gate ring like M1's.
def replica_stack():
    place(pcell("rfnmos", w="24.5u", l="0.13u", ng="7"), pya.DTrans(RF_X, 0))
    for side in (P_SIDE, N_SIDE):
        for y in S_STRIPES:
            box("Metal2", TAP_X - 0.15, y, RF_X + 1.30, y + 0.2, side)
            box("Via1", TAP_X - 0.095, y + 0.005, TAP_X + 0.095, y + 0.195, side)
        for y in D_STRIPES:
            box("Metal2", TAP_X - BAR_WIDTH / 2, y, RF_X + 1.30, y + 0.2, side)
            box("Via2", TAP_X - 0.095, y + 0.005, TAP_X + 0.095, y + 0.195, side)
        box("Metal3", TAP_X - BAR_WIDTH / 2, D_STRIPES[0], TAP_X + BAR_WIDTH / 2, M2_Y + 0.86, side)
        via("Metal2", "Metal3", TAP_X, M2_Y + 0.55, side=side)
    # gate: four vias on the bottom of the gate ring, centred on the axis, down to the pin
    box("Metal2", RF_X + 2.00, RGATE_PIN_Y - 0.2, RF_X + 3.78, 1.01)
    for k in range(4):
        via_x = 0.41 * (k - 1.5)
        box("Via1", via_x - 0.095, 0.765, via_x + 0.095, 0.955)
    # guard ring to the substrate ring: XMr1's 0.7 mA leaves here
    box("Metal1", -0.16, RING_BOTTOM + 1.0, 0.16, 0.2)
    # XMr2: even stripes gate_tap (vias at the bottom), odd ones replica (at the top)
    place(pcell("nmos", w="24.5u", l="0.13u", ng="7"), pya.DTrans(MR2_LEFT, M2_Y))
    for k in range(8):
        heights = [0.30, 0.71] if k % 2 == 0 else [2.79, 3.20]
        stripe_vias(MR2_LEFT + 0.15 + PITCH * k, [M2_Y + y for y in heights])
    box("Metal2", -TAP_X + BAR_WIDTH / 2, M2_Y + 0.10, TAP_X - BAR_WIDTH / 2, M2_Y + 1.00)
    box("Metal2", MR2_LEFT, M2_Y + 2.55, -MR2_LEFT, M2_Y + 3.35)
    # drain down on Metal2 below the trunks' level, then on Metal3 down the axis to its pin
    box("Metal2", -0.35, DROP_VIA_Y - 0.30, 0.35, M2_Y + 2.55)
    via("Metal2", "Metal3", 0.0, DROP_VIA_Y)
    box("Metal3", -0.15, REPLICA_PIN_Y, 0.15, DROP_VIA_Y)
    via("Metal2", "Metal3", 0.0, REPLICA_PIN_Y)
    # gate bar below the fingers, up to Metal5 at two points, joined to the 7
    # fingers' drops on vcas
    gate_bar(MR2_LEFT, M2_Y, 7, -MR2_LEFT - 0.30, below=True)
    for x in (-MR2_GATE_X, MR2_GATE_X):
        via("Metal1", "Metal5", x, MR2_GATE_Y, 3, 1)
    box("Metal5", GATE7_DROP_X - 0.15, MR2_GATE_Y - 0.15, -GATE7_DROP_X + 0.15, MR2_GATE_Y + 0.15)


# pair, both halves
for side in (P_SIDE, N_SIDE):
    input_row(side)
    cascode(side)
    cex(side)
replica_stack()
trunk(-TRUNK_X)
trunk(TRUNK_X)

# cascode gates and vdd to the bottom edge
# The two vdd drops join across the axis on Metal3 1 um wide: with the steering
# devices on, the join carries 21/28 of both sides' pair current, about 4.2 mA.
# The steering gate's two drops join above it, the replica's pins above that.
# The cascode lines' drops join across the axis on Metal4 and Metal5.
box("Metal3", VDD_DROP_X - 0.5, VDD_JOIN_Y - 0.5, -VDD_DROP_X + 0.5, VDD_JOIN_Y + 0.5)
via("Metal2", "Metal3", 0.0, VDD_JOIN_Y)
box("Metal3", LG_DROP_X - 0.15, LG_JOIN_Y - 0.15, -LG_DROP_X + 0.15, LG_JOIN_Y + 0.15)
via("Metal2", "Metal3", 0.0, LG_JOIN_Y)
box("Metal4", GATE21_DROP_X - 0.15, GATE21_PIN_Y - 0.3, -GATE21_DROP_X + 0.15, GATE21_PIN_Y + 0.3)
via("Metal2", "Metal4", 2.5, GATE21_PIN_Y)
box("Metal5", GATE7_DROP_X - 0.15, GATE7_PIN_Y - 0.3, -GATE7_DROP_X + 0.15, GATE7_PIN_Y + 0.3)
via("Metal2", "Metal5", -2.5, GATE7_PIN_Y)

# trim bank
# Cfix fills the two lower bands next to the trunks, with bit 1 and bit 0
# outside it; bit 2 takes the top band.
inner = [-BANK_X - UNIT_SIDE - 0.6 - UNIT_PITCH * c for c in range(4)]
outer = [x - 16.2 for x in inner[:2]]
cfix(P_SIDE, M2_Y + 4.5)
cfix(N_SIDE, M2_Y + 6.0)
bit(outer, 4, "10u", BAND_Y, "t1", -BANK_X - 2.0)
bit(outer[:1], 2, "5u", BAND_Y + BAND_PITCH, "t0", -BANK_X - 2.0)
bit(inner, 8, "20u", BAND_Y + 2 * BAND_PITCH, "t2")

# vmid riser from the top edge to the inverters: their pmos and its well sit on the mid-supply level
box("Metal3", -RISER_X - 0.15, BAND_Y + INVERTER_DY + 0.4, -RISER_X + 0.15, RING_TOP - 0.5)
via("Metal2", "Metal3", -RISER_X, RING_TOP - 0.5)

# substrate ring
tie(-RING_X, RING_BOTTOM, RING_X, RING_BOTTOM + 1.0)
tie(-RING_X, RING_TOP - 1.0, RING_X, RING_TOP)
tie(-RING_X, RING_BOTTOM + 1.5, -RING_X + 1.0, RING_TOP - 1.5)
tie(RING_X - 1.0, RING_BOTTOM + 1.5, RING_X, RING_TOP - 1.5)
box("Metal1", -RING_X, RING_BOTTOM, -RING_X + 1.0, RING_TOP)
box("Metal1", RING_X - 1.0, RING_BOTTOM, RING_X, RING_TOP)
# strips by the upper switches
for k in (1, 2):
    y = BAND_Y + k * BAND_PITCH
    tie(-RING_X + 1.5, y, RING_X - 1.5, y + 1.0)
    box("Metal1", -RING_X, y, RING_X, y + 1.0)

# ports
label("gp", "Metal2 text", -RING_X + 3.0, 1.9)
label("gn", "Metal2 text", RING_X - 3.0, 1.9)
label("sp", "Metal2 text", SP_X, RING_BOTTOM + 0.5)
label("sn", "Metal2 text", -SP_X, RING_BOTTOM + 0.5)
label("outp", "Metal2 text", -TRUNK_X, RING_TOP - 0.5)
label("outn", "Metal2 text", TRUNK_X, RING_TOP - 0.5)
# the 7 cascode fingers' gates on vcas, the 21 fingers' on vcas_hg, the
# steering fingers' on vcas_lg
label("vcas", "Metal2 text", -2.5, GATE7_PIN_Y)
label("vcas_hg", "Metal2 text", 2.5, GATE21_PIN_Y)
label("vcas_lg", "Metal2 text", 0.0, LG_JOIN_Y)
label("vdd", "Metal2 text", 0.0, VDD_JOIN_Y)
# the replica's drain, fed by the bias block, and its gate, driven by it
label("replica", "Metal2 text", 0.0, REPLICA_PIN_Y)
label("rgate", "Metal2 text", 0.0, RGATE_PIN_Y)
label("vmid", "Metal2 text", -RISER_X, RING_TOP - 0.5)
label("vss", "Metal1 text", -40.0, RING_BOTTOM + 0.5)

os.makedirs(os.path.dirname(OUT_GDS), exist_ok=True)
layout.write(OUT_GDS)

# picture
view = pya.LayoutView()
view.load_layout(OUT_GDS)
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image(OUT_PNG, 1000, 420)

# ---------------------------------------------------------------------------
# sf_buffer.py  drawn source-follower buffer
# ---------------------------------------------------------------------------
# Three rows about one axis, each mirror-symmetric: the pmos header on top (its
# drains vdd_f), the followers in the middle, the sinks at the bottom over the
# vss rail. In the follower and sink rows the two sides are interdigitated in
# units of two fingers that share a source (followers) or a drain (sinks);
# each side's units lie at mirror positions, so both sides share one centroid
# on the axis. The drain holder XM3d sits on the axis among the followers, the
# sink diode XM4d among the sinks. Each row ends in a dummy pair on vss.
# The follower gates join on Metal1 lines along the row, gate_p's above it and
# gate_n's below; each line runs out past its row's end to its stopper, gate_p's
# at the left, gate_n's at the right, so that the two gate nets are point images
# of each other. The en inverter stands apart, right of the header.
# Collectors run on Metal2 across each row, one track a net; Metal3 carries
# them between rows.
import os

import pya

# follower row: M3p/M3n, 48 fingers of 3.5 um a side, two halves of one PCell each
F_PITCH       = 0.51
F_LENGTH      = 0.13
F_FINGER      = 3.5
F_HALF        = 48            # fingers of one half: 12 units of each side
F_HALF_X      = 3.30          # the halves' inner edges from the axis
HOLDER        = 10            # XM3d's fingers, on the axis
ROW_GAP       = 0.6           # diffusion break between PCells of other nets
# Metal2 tracks over the row (y of the bottom and top edge): one a net. Each
# side's output runs beside its own gate line (bootstrapped: the follower's
# gain takes most of that coupling back), vdd_f between them as a shield.
F_MIXN        = (0.15, 0.55)
F_DIODE       = (0.92, 1.20)  # XM3d's sources, centre only
F_VDDF        = (1.45, 2.05)
F_IBSF        = (2.30, 2.58)  # XM3d's drains, centre only
F_MIXP        = (2.95, 3.35)

# sink row: M4p/M4n (40 fingers of 2.5 um a side) and XM4d (8), one PCell
S_Y           = -6.0
S_PITCH       = 0.58
S_LENGTH      = 0.20
S_FINGER      = 2.5
S_FINGERS     = 88
DIODE_UNITS   = (20, 21, 22, 23)    # the four units on the axis
S_MIXN        = (0.20, 0.50)
S_DIODE       = (1.11, 1.39)
S_MIXP        = (2.00, 2.30)

# Metal3 between rows: the two sides' drops, the holder's
MIXP_DROP_X   = 12.0
MIXN_DROP_X   = 13.2
VDDF_RISER_X  = (5.0, 9.0)
IBSF_DROP_X   = 2.2
DROP_WIDTH    = 0.6

# header: 32 fingers of 9.7 um at L 0.3, sources (even stripes) up to the vdd rail
H_Y           = 6.0
H_PITCH       = 0.68
H_LENGTH      = 0.30
H_FINGER      = 9.7
H_FINGERS     = 32
H_VDDF        = (0.30, 1.30)
VDD_RAIL      = (16.3, 17.3)
HOLDER_TAP_DY = 5.0           # XM3d's gate riser lands on the header's centre source

# gate stoppers, turned so that their current runs along x
STOP_P_X      = -31.5
STOP_P_Y      = 0.5
STOP_N_X      = 32.73
STOP_N_Y      = -3.9

# en inverter
INV_X         = 16.0
INV_Y         = 8.0

# substrate ring
RING_X        = 36.0
RING_BOTTOM   = -7.5
RING_TOP      = 19.3

OUT_GDS       = "build/layout/sf_buffer.gds"
OUT_PNG       = "doc/plots/sf_buffer_layout.png"

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("sf_buffer")
layers = {name: layout.layer(number, datatype) for name, (number, datatype) in {
    "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0), "Via1": (19, 0),
    "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0), "Metal1 text": (8, 25),
    "Metal2 text": (10, 25), "Metal1 net": (8, 0), "Metal2 net": (10, 0)}.items()}
pcells = {}


# drawing helpers
def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(name, "SG13_dev", params)
    return pcells[key]


def place(cell, x, y, rotation=0):
    # rotation in quarter turns
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(rotation, False, x, y)))


def box(layer, x1, y1, x2, y2):
    top.shapes(layers[layer]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def label(name, layer, x, y):
    top.shapes(layers[layer]).insert(pya.DText(name, pya.DTrans(x, y)))


def tie(x1, y1, x2, y2):
    place(pcell("ptap1", w=f"{x2 - x1:.3f}u", l=f"{y2 - y1:.3f}u"), x1, y1)
    box("Metal1", x1, y1, x2, y2)


def via1(x, y):
    box("Metal1", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    box("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box("Metal2", x - 0.15, y - 0.15, x + 0.15, y + 0.15)


def via2(x, y):
    box("Metal2", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    box("Via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box("Metal3", x - 0.15, y - 0.15, x + 0.15, y + 0.15)


def stripe_via(x, *heights):
    # The PCells' stripes are 0.16 um wide: Metal1 is widened under the Via1s.
    box("Metal1", x - 0.105, min(heights) - 0.245, x + 0.105, max(heights) + 0.245)
    for y in heights:
        box("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def stack(x, y):
    # Metal1 to Metal3 on one spot; Metal2 long enough for its least area
    box("Metal1", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    box("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box("Metal2", x - 0.15, y - 0.26, x + 0.15, y + 0.26)
    box("Via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box("Metal3", x - 0.15, y - 0.15, x + 0.15, y + 0.15)


def drop(x, y1, y2):
    box("Metal3", x - DROP_WIDTH / 2, y1 - 0.2, x + DROP_WIDTH / 2, y2 + 0.2)
    via2(x, y1)
    via2(x, y2)


def gate_bar(left, edge, first, last, pitch, length, below=False):
    # Poly bar, contacts and Metal1 beyond the ends of fingers first..last of
    # the PCell at x = left, above its activ edge at y = edge or below it.
    x1 = left + 0.34 + pitch * first
    x2 = left + 0.34 + length + pitch * last
    sign = -1 if below else 1
    poly, cont, metal = [sorted((edge + sign * near, edge + sign * far))
                         for near, far in ((0.10, 0.54), (0.31, 0.47), (0.26, 0.52))]
    box("GatPoly", x1, poly[0], x2, poly[1])
    x = x1 + 0.07
    while x + 0.16 <= x2 - 0.07 + 1e-6:
        box("Cont", x, cont[0], x + 0.16, cont[1])
        x += 0.34
    box("Metal1", x1 - 0.04, metal[0], x2 + 0.04, metal[1])
    return metal


def stripe_x(left, pitch, k):
    return left + 0.15 + pitch * k


def track(rows, x1, x2, y):
    box("Metal2", x1, rows[0] + y, x2, rows[1] + y)


def centre(rows, y=0.0):
    return y + sum(rows) / 2


# follower row
def follower_half(left, near_axis_last):
    # Units of two fingers share a source stripe between drains on vdd_f.
    # near_axis_last: the half's unit nearest the axis is its last (left half).
    place(pcell("nmos", w=f"{F_FINGER * F_HALF:g}u", l=f"{F_LENGTH:g}u", ng=str(F_HALF)), left, 0.0)
    units = F_HALF // 2
    for k in range(0, F_HALF + 1, 2):
        stripe_via(stripe_x(left, F_PITCH, k), centre(F_VDDF))
    tops = []
    for j in range(units):
        from_axis = units - 1 - j if near_axis_last else j
        p_side = from_axis % 2 == 0
        x = stripe_x(left, F_PITCH, 2 * j + 1)
        stripe_via(x, centre(F_MIXP if p_side else F_MIXN))
        tops.append(gate_bar(left, F_FINGER if p_side else 0.0, 2 * j, 2 * j + 1,
                             F_PITCH, F_LENGTH, below=not p_side))
    return left + 0.30 + F_PITCH * F_HALF


left_half = -F_HALF_X - (0.30 + F_PITCH * F_HALF)
follower_half(left_half, True)
follower_half(F_HALF_X, False)
left_end = left_half + 0.34
right_end = F_HALF_X + 0.34 + F_LENGTH + F_PITCH * (F_HALF - 1)
# the p side's outermost units: left unit 0 is n, left unit 1 is p; the right half mirrors
p_left = left_half + 0.34 + F_PITCH * 2
p_right = F_HALF_X + 0.34 + F_LENGTH + F_PITCH * (F_HALF - 3)
# gate_p: above the row, out to the left stopper, bridged on Metal2 over the holder's gate
gp_y = (F_FINGER + 0.26, F_FINGER + 0.52)
box("Metal1", STOP_P_X + 0.13, gp_y[0], -F_HALF_X - 0.30, gp_y[1])
box("Metal1", F_HALF_X + 0.30, gp_y[0], p_right + 0.04, gp_y[1])
for x in (-F_HALF_X - 0.45, F_HALF_X + 0.45):
    via1(x, sum(gp_y) / 2)
box("Metal2", -F_HALF_X - 0.65, sum(gp_y) / 2 - 0.2, F_HALF_X + 0.65, sum(gp_y) / 2 + 0.2)
# gate_n: below the row, across the axis, out to the right stopper
gn_y = (-0.52, -0.26)
box("Metal1", left_end - 0.04, gn_y[0], STOP_N_X - 0.93, gn_y[1])

# collectors over the whole row
row_x1 = stripe_x(left_half, F_PITCH, 0) - 0.2
row_x2 = stripe_x(F_HALF_X, F_PITCH, F_HALF) + 0.2
for rows in (F_MIXN, F_MIXP, F_VDDF):
    track(rows, row_x1, row_x2, 0.0)

# drain holder XM3d on the axis: drains (even stripes) ibsf, sources diode, gate vdd
holder_left = -(0.30 + F_PITCH * HOLDER) / 2
place(pcell("nmos", w=f"{F_FINGER * HOLDER:g}u", l=f"{F_LENGTH:g}u", ng=str(HOLDER)), holder_left, 0.0)
for k in range(HOLDER + 1):
    stripe_via(stripe_x(holder_left, F_PITCH, k), centre(F_IBSF if k % 2 == 0 else F_DIODE))
hx1 = stripe_x(holder_left, F_PITCH, 0) - 0.2
hx2 = stripe_x(holder_left, F_PITCH, HOLDER) + 0.2
track(F_IBSF, hx1, hx2, 0.0)
track(F_DIODE, hx1, hx2, 0.0)
gate_bar(holder_left, F_FINGER, 0, HOLDER - 1, F_PITCH, F_LENGTH)
# its gate rises on Metal1 past the bridge, then on Metal3 to the header's centre source
holder_tap_y = H_Y + HOLDER_TAP_DY
box("Metal1", -0.15, gp_y[0], 0.15, 4.8)
stack(0.0, 4.8)
box("Metal3", -0.3, 4.6, 0.3, holder_tap_y + 0.2)
stack(0.0, holder_tap_y)
stripe_via(0.0, holder_tap_y)

# dummies: the left pair tied at its bottom, the right pair at its top, each out to the ring
dummy = pcell("nmos", w=f"{2 * F_FINGER:g}u", l=f"{F_LENGTH:g}u", ng="2")
dummy_width = 0.30 + 2 * F_PITCH
dl = left_half - ROW_GAP - dummy_width
dr = -left_half + ROW_GAP
place(dummy, dl, 0.0)
place(dummy, dr, 0.0)
gate_bar(dl, 0.0, 0, 1, F_PITCH, F_LENGTH, below=True)
box("Metal1", -RING_X, -0.52, dl + dummy_width - 0.07, 0.05)
gate_bar(dr, F_FINGER, 0, 1, F_PITCH, F_LENGTH)
box("Metal1", dr + 0.07, F_FINGER - 0.05, RING_X, F_FINGER + 0.52)

# sink row: vss sources down to the rail, drains on the tracks, gates on ibsf above
s_left = -(0.30 + S_PITCH * S_FINGERS) / 2
place(pcell("nmos", w=f"{S_FINGER * S_FINGERS:g}u", l=f"{S_LENGTH:g}u", ng=str(S_FINGERS)),
      s_left, S_Y)
for k in range(0, S_FINGERS + 1, 2):
    x = stripe_x(s_left, S_PITCH, k)
    box("Metal1", x - 0.08, RING_BOTTOM + 1.0, x + 0.08, S_Y + 0.3)
units = S_FINGERS // 2
for u in range(units):
    if u in DIODE_UNITS:
        rows = S_DIODE
    else:
        from_axis = (DIODE_UNITS[0] - 1 - u) if u < DIODE_UNITS[0] else (u - DIODE_UNITS[-1] - 1)
        rows = S_MIXP if from_axis % 2 == 0 else S_MIXN
    stripe_via(stripe_x(s_left, S_PITCH, 2 * u + 1), centre(rows, S_Y))
sx1 = stripe_x(s_left, S_PITCH, 1) - 0.2
sx2 = stripe_x(s_left, S_PITCH, S_FINGERS - 1) + 0.2
track(S_MIXN, sx1, sx2, S_Y)
track(S_MIXP, sx1, sx2, S_Y)
track(S_DIODE, stripe_x(s_left, S_PITCH, 2 * DIODE_UNITS[0] + 1) - 0.2,
      stripe_x(s_left, S_PITCH, 2 * DIODE_UNITS[-1] + 1) + 0.2, S_Y)
ibsf_y = gate_bar(s_left, S_Y + S_FINGER, 0, S_FINGERS - 1, S_PITCH, S_LENGTH)
# dummies, gates to their stripes above, stripes down to the rail
s_dummy = pcell("nmos", w=f"{2 * S_FINGER:g}u", l=f"{S_LENGTH:g}u", ng="2")
s_dummy_width = 0.30 + 2 * S_PITCH
for x in (s_left - ROW_GAP - s_dummy_width, -s_left + ROW_GAP):
    place(s_dummy, x, S_Y)
    gate_bar(x, S_Y + S_FINGER, 0, 1, S_PITCH, S_LENGTH)
    box("Metal1", x + 0.07, S_Y + S_FINGER - 0.05, x + s_dummy_width - 0.07, S_Y + S_FINGER + 0.52)
    for k in range(3):
        sx = stripe_x(x, S_PITCH, k)
        box("Metal1", sx - 0.08, RING_BOTTOM + 1.0, sx + 0.08, S_Y + 0.3)

# between the rows
for side in (-1, 1):
    drop(side * MIXP_DROP_X, centre(S_MIXP, S_Y), centre(F_MIXP))
    drop(side * MIXN_DROP_X, centre(S_MIXN, S_Y), centre(F_MIXN))
    # ibsf: the holder's drains down to the sinks' gate line
    drop(side * IBSF_DROP_X, sum(ibsf_y) / 2, centre(F_IBSF))
    stack(side * IBSF_DROP_X, sum(ibsf_y) / 2)
# diode: the holder's sources down to the diode's drains
drop(0.0, centre(S_DIODE, S_Y), centre(F_DIODE))

# header
h_left = -(0.30 + H_PITCH * H_FINGERS) / 2
place(pcell("pmos", w=f"{H_FINGER * H_FINGERS:g}u", l=f"{H_LENGTH:g}u", ng=str(H_FINGERS)), h_left, H_Y)
for k in range(H_FINGERS + 1):
    x = stripe_x(h_left, H_PITCH, k)
    if k % 2 == 0:
        box("Metal1", x - 0.08, H_Y + H_FINGER - 0.3, x + 0.08, VDD_RAIL[0] + 0.1)
    else:
        stripe_via(x, H_Y + 0.55, H_Y + 1.05)
track(H_VDDF, stripe_x(h_left, H_PITCH, 1) - 0.2, stripe_x(h_left, H_PITCH, H_FINGERS - 1) + 0.2, H_Y)
en_b_y = gate_bar(h_left, H_Y, 0, H_FINGERS - 1, H_PITCH, H_LENGTH, below=True)
h_right = -h_left
box("Metal1", h_right - 0.5, en_b_y[0], h_right + 0.3, en_b_y[1])
# vdd_f down to the followers' drains
for x in VDDF_RISER_X:
    for side in (-1, 1):
        drop(side * x, centre(F_VDDF), centre(H_VDDF, H_Y))
# vdd rail on the well's ntap strip, Metal2 over it
place(pcell("ntap1", w=f"{2 * h_right:.3f}u", l=f"{VDD_RAIL[1] - VDD_RAIL[0]:g}u"), h_left, VDD_RAIL[0])
box("NWell", h_left - 0.31, H_Y - 0.31, h_right + 0.31, VDD_RAIL[1] + 0.24)
box("Metal1", h_left, VDD_RAIL[0], INV_X + 0.5, VDD_RAIL[1])
box("Metal2", h_left, VDD_RAIL[0], h_right, VDD_RAIL[1])
x = h_left + 0.4
while x < h_right - 0.3:
    box("Via1", x - 0.095, sum(VDD_RAIL) / 2 - 0.095, x + 0.095, sum(VDD_RAIL) / 2 + 0.095)
    x += 0.6

# en inverter (as the core's bit complements): ntap, pmos, nmos
y = INV_Y
place(pcell("ntap1", w="1u", l="1u"), INV_X - 0.5, y)
place(pcell("pmos", w="1u", l="0.13u", ng="1"), INV_X + 1.3, y)
place(pcell("nmos", w="0.5u", l="0.13u", ng="1"), INV_X + 2.9, y)
box("NWell", INV_X - 0.74, y - 0.31, INV_X + 2.42, y + 1.31)
# pmos source on the tap, tap up to the vdd rail
box("Metal1", INV_X + 0.3, y + 0.2, INV_X + 1.53, y + 0.8)
box("Metal1", INV_X - 0.2, y + 0.5, INV_X + 0.2, VDD_RAIL[1])
# nmos source down to its own substrate strip
tie(INV_X + 3.0, y - 1.6, RING_X - 1.0, y - 0.8)
box("Metal1", INV_X + 3.48, y - 0.8, INV_X + 3.68, y + 0.3)
box("Metal1", RING_X - 1.0, y - 1.6, RING_X, y - 0.8)
# drains joined: en_b, on Metal2 down and over to the header's gate line
box("Metal1", INV_X + 1.88, y, INV_X + 3.13, y + 0.3)
box("Metal1", INV_X + 1.855, y + 0.0, INV_X + 2.065, y + 0.9)
via1(INV_X + 1.96, y + 0.7)
en_b = sum(en_b_y) / 2
box("Metal2", INV_X + 1.76, en_b - 0.16, INV_X + 2.16, y + 0.9)
box("Metal2", h_right - 0.4, en_b - 0.16, INV_X + 2.16, en_b + 0.16)
via1(h_right - 0.2, en_b)
# gates joined above the devices, contact, en on Metal2
box("GatPoly", INV_X + 3.24, y + 0.68, INV_X + 3.37, y + 1.18)
box("GatPoly", INV_X + 1.64, y + 1.18, INV_X + 3.37, y + 1.50)
box("Cont", INV_X + 2.42, y + 1.26, INV_X + 2.58, y + 1.42)
box("Metal1", INV_X + 2.3, y + 1.19, INV_X + 2.7, y + 1.49)
via1(INV_X + 2.5, y + 1.55)
box("Metal2", INV_X + 2.3, y + 1.35, INV_X + 5.0, y + 1.75)

# gate stoppers: rppd turned by 90 degrees, gate end towards the row
stopper = pcell("rppd", w="4u", l="0.8u", b="0")
place(stopper, STOP_P_X, STOP_P_Y, 1)
outp_x = STOP_P_X - 1.08
via1(outp_x, STOP_P_Y + 2.0)
box("Metal2", -RING_X, STOP_P_Y + 1.8, outp_x + 0.2, STOP_P_Y + 2.2)
place(stopper, STOP_N_X, STOP_N_Y, 1)
outn_x = STOP_N_X + 0.28
via1(outn_x, STOP_N_Y + 2.0)
box("Metal2", outn_x - 0.2, STOP_N_Y + 1.8, RING_X, STOP_N_Y + 2.2)

# substrate ring
tie(-RING_X, RING_BOTTOM, RING_X, RING_BOTTOM + 1.0)
tie(-RING_X, RING_TOP - 1.0, RING_X, RING_TOP)
tie(-RING_X, RING_BOTTOM + 1.5, -RING_X + 1.0, RING_TOP - 1.5)
tie(RING_X - 1.0, RING_BOTTOM + 1.5, RING_X, RING_TOP - 1.5)
box("Metal1", -RING_X, RING_BOTTOM, -RING_X + 1.0, RING_TOP)
box("Metal1", RING_X - 1.0, RING_BOTTOM, RING_X, RING_TOP)

# ports, then the inner nets that benches read (vdd_f, gate_p, gate_n, en_b):
# lef.tcl makes pins of the schematic's ports only
label("outp", "Metal2 text", -RING_X + 0.5, STOP_P_Y + 2.0)
label("outn", "Metal2 text", RING_X - 0.5, STOP_N_Y + 2.0)
label("mixp", "Metal2 text", -20.0, centre(S_MIXP, S_Y))
label("mixn", "Metal2 text", 20.0, centre(S_MIXN, S_Y))
label("ibsf", "Metal1 text", 10.0, sum(ibsf_y) / 2)
label("en", "Metal2 text", INV_X + 4.8, y + 1.55)
label("vdd", "Metal2 text", 0.0, sum(VDD_RAIL) / 2)
label("vss", "Metal1 text", -RING_X + 0.5, 0.0 + RING_BOTTOM + 0.5)
label("vdd_f", "Metal2 text", 0.0, centre(H_VDDF, H_Y))
label("gate_p", "Metal1 text", -20.0, sum(gp_y) / 2)
label("gate_n", "Metal1 text", 20.0, sum(gn_y) / 2)
label("en_b", "Metal1 text", 0.0, en_b)

os.makedirs(os.path.dirname(OUT_GDS), exist_ok=True)
layout.write(OUT_GDS)

# picture
view = pya.LayoutView()
view.load_layout(OUT_GDS)
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image(OUT_PNG, 1000, 380)

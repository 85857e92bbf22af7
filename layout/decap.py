# ---------------------------------------------------------------------------
# decap.py  drawn supply decoupling: five cap_cmim behind the damping rppd
# ---------------------------------------------------------------------------
# One row of five 67 um caps between two straight rails, vss along the bottom
# (the caps' Metal5 bottom plates and a substrate strip), vdd along the top.
# The damping resistor lies between the row and the vdd rail, over the middle
# cap: its top head sits under the vdd rail, its bottom head drops on via
# stacks to the TopMetal1 sheet over the five top plates (damped).
import os

import pya

# caps
CAP_SIDE      = 67.0
CAP_GAP       = 1.2           # MIM to MIM: the bottom plates' 0.6 um margins meet, one vss plate
CAPS          = 5
CAP_PITCH     = CAP_SIDE + CAP_GAP
ROW_WIDTH     = CAPS * CAP_SIDE + (CAPS - 1) * CAP_GAP
PLATE_INSET   = 0.11          # the PCell's TopMetal1 inside its MIM

# damping resistor, 40 um wide and 0.75 um long, current upwards
RES_WIDTH     = 40.0
RES_X         = ROW_WIDTH / 2 - RES_WIDTH / 2
RES_Y         = 71.0
HEAD_LOW      = (-0.43, -0.13)                      # the PCell's Metal1 heads, from its body
HEAD_HIGH     = (0.88, 1.18)
DROP_Y        = 69.1                                # via stacks, bottom head to TopMetal1
DROP_PITCH    = 2.5

# rails
VDD_RAIL      = (RES_Y + 1.5, RES_Y + 5.5)          # Metal2
VSS_RAIL      = (-3.0, -1.0)                        # substrate strip and Metal1
VSS_VIA_Y     = -2.0
VSS_VIA_PITCH = 5.0
VIA1          = 0.19
VIA1_PITCH    = 0.6

OUT_GDS       = "build/layout/decap.gds"
OUT_PNG       = "doc/plots/decap_layout.png"

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("decap")
layers = {name: layout.layer(number, datatype) for name, (number, datatype) in {
    "Metal1": (8, 0), "Metal2": (10, 0), "Via1": (19, 0), "Metal5": (67, 0),
    "TopMetal1": (126, 0), "Metal1 text": (8, 25), "Metal2 text": (10, 25)}.items()}
pcells = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(name, "SG13_dev", params)
    return pcells[key]


def place(cell, x, y):
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))


def box(layer, x1, y1, x2, y2):
    top.shapes(layers[layer]).insert(pya.DBox(x1, y1, x2, y2))


def via1_array(x1, y1, x2, y2):
    # Via1 squares on a 0.6 um grid, kept 0.1 um inside the box
    y = y1 + 0.1
    while y + VIA1 <= y2 - 0.1 + 1e-6:
        x = x1 + 0.1
        while x + VIA1 <= x2 - 0.1 + 1e-6:
            box("Via1", x, y, x + VIA1, y + VIA1)
            x += VIA1_PITCH
        y += VIA1_PITCH


def label(name, layer, x, y):
    top.shapes(layers[layer]).insert(pya.DText(name, pya.DTrans(x, y)))


# caps: top plates damped, bottom plates vss
cap = pcell("cmim", w=f"{CAP_SIDE:g}u", l=f"{CAP_SIDE:g}u")
for k in range(CAPS):
    place(cap, k * CAP_PITCH, 0.0)
# The top plates are one TopMetal1 sheet: apart, or joined by a strap, the
# 1.42 um between them is under TopMetal1's 1.64 um space and notch.
box("TopMetal1", PLATE_INSET, PLATE_INSET, ROW_WIDTH - PLATE_INSET, CAP_SIDE - PLATE_INSET)

# damping resistor
place(pcell("rppd", w=f"{RES_WIDTH:g}u", l="0.75u", b="0"), RES_X, RES_Y)
# bottom head (damped) down to the via stacks and up to the top plates' strap
box("Metal1", RES_X + 0.02, DROP_Y - 0.31, RES_X + RES_WIDTH - 0.02, RES_Y + HEAD_LOW[1])
x = RES_X + 1.25
while x < RES_X + RES_WIDTH - 1.0:
    place(pcell("via_stack", b_layer="Metal1", t_layer="TopMetal1", vn_columns=2, vn_rows=2),
          x, DROP_Y)
    x += DROP_PITCH
box("TopMetal1", RES_X, CAP_SIDE - 1.0, RES_X + RES_WIDTH, DROP_Y + 0.82)
# top head (vdd) up under the vdd rail
box("Metal1", RES_X + 0.02, RES_Y + HEAD_HIGH[0], RES_X + RES_WIDTH - 0.02, VDD_RAIL[1] - 0.5)
via1_array(RES_X + 0.02, VDD_RAIL[0], RES_X + RES_WIDTH - 0.02, VDD_RAIL[1] - 0.5)
box("Metal2", 0.0, VDD_RAIL[0], ROW_WIDTH, VDD_RAIL[1])

# vss: substrate strip along the bottom, the bottom plates joined to it on via stacks
place(pcell("ptap1", w=f"{ROW_WIDTH:g}u", l=f"{VSS_RAIL[1] - VSS_RAIL[0]:g}u"), 0.0, VSS_RAIL[0])
box("Metal1", 0.0, VSS_RAIL[0], ROW_WIDTH, VSS_RAIL[1])
box("Metal5", -0.6, VSS_VIA_Y - 0.4, ROW_WIDTH + 0.6, 0.0)
x = 2.5
while x < ROW_WIDTH - 2.0:
    place(pcell("via_stack", b_layer="Metal1", t_layer="Metal5", vn_columns=2, vn_rows=2),
          x, VSS_VIA_Y)
    x += VSS_VIA_PITCH

# ports
label("vdd", "Metal2 text", 2.0, sum(VDD_RAIL) / 2)
label("vss", "Metal1 text", 2.0, sum(VSS_RAIL) / 2)

os.makedirs(os.path.dirname(OUT_GDS), exist_ok=True)
layout.write(OUT_GDS)

# picture
view = pya.LayoutView()
view.load_layout(OUT_GDS)
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image(OUT_PNG, 1000, 260)

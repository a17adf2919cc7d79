# Follower layout

import os
import sys

from pdk import db

CELL = "follower"
out_dir = sys.argv[1] if len(sys.argv) > 1 else "build/gds"
png = sys.argv[2] if len(sys.argv) > 2 else None

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell(CELL)

GATPOLY = layout.layer(5, 0)
METAL1 = layout.layer(8, 0)
THICK_OXIDE = layout.layer(44, 0)
METAL1_PIN = layout.layer(8, 25)


def place(name, params, x, y):
    cell = layout.create_cell(name, "SG13_dev", params)
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))
    return cell


def box(layer, x1, y1, x2, y2):
    top.shapes(layer).insert(db.DBox(x1, y1, x2, y2))


def label(text, x, y):
    top.shapes(METAL1_PIN).insert(db.DText(text, db.DTrans(x, y)))


# Tail M2, seven 0.3 um fingers at a 6.38 um pitch
print("placing M2 tail, ng=7")
place("nmosHV", {"w": "2.1u", "l": "6u", "ng": 7}, 0, 0)
pitch = 6.38
strips = [0.07 + pitch * k for k in range(8)]

# Join the tail gates below the channel and contact them at the left end
box(GATPOLY, -1.07, -0.5, 44.62, -0.18)
place("via_stack", {"b_layer": "GatPoly", "t_layer": "Metal1", "vn_columns": 2, "vn_rows": 1}, -0.75, -0.34)
box(METAL1, -1.8, -0.42, -0.45, -0.26)

# Take even strips down to vss and odd strips up to out
for k, x in enumerate(strips):
    if k % 2 == 0:
        box(METAL1, x, -1.5, x + 0.16, 0.3)
    else:
        box(METAL1, x, 0.3, x + 0.16, 1.3)
box(METAL1, strips[1], 1.0, strips[7] + 0.16, 1.3)

# Tie row under the tail, also the vss rail
print("placing substrate tie row")
place("ptap1", {"w": "44u", "l": "1u"}, 0.0, -2.3)
box(METAL1, 0.08, -2.22, 43.92, -1.38)

# Follower M1 above the tail, outer strips on vdd and the middle one on out
print("placing M1 follower, ng=2")
x1, y1 = 20.0, 2.6
place("nmosHV", {"w": "4u", "l": "0.5u", "ng": 2}, x1, y1)
box(METAL1, x1 + 0.95, 1.0, x1 + 1.11, y1)

# Join the follower gates above the channel and contact them on the right
box(GATPOLY, x1 + 0.34, y1 + 2.18, x1 + 2.92, y1 + 2.5)
place("via_stack", {"b_layer": "GatPoly", "t_layer": "Metal1", "vn_columns": 2, "vn_rows": 1}, x1 + 2.6, y1 + 2.34)
box(METAL1, x1 + 2.3, y1 + 2.26, x1 + 4.0, y1 + 2.42)

# vdd bar over the top of the follower
box(METAL1, x1 + 0.07, y1 + 2.0, x1 + 0.23, y1 + 3.2)
box(METAL1, x1 + 1.83, y1 + 2.0, x1 + 1.99, y1 + 3.2)
box(METAL1, x1 + 0.07, y1 + 2.9, x1 + 1.99, y1 + 3.3)

# One thick-oxide region over both devices
box(THICK_OXIDE, -0.27, -0.52, 45.23, y1 + 2.52)

# Ports
label("vss", 10.0, -1.8)
label("vbias", -1.6, -0.34)
label("out", 30.0, 1.15)
label("in", x1 + 3.8, y1 + 2.34)
label("vdd", x1 + 1.0, y1 + 3.1)

os.makedirs(out_dir, exist_ok=True)
path = os.path.join(out_dir, CELL + ".gds")
layout.write(path)
box_um = top.dbbox()
print(f"wrote {path}, {box_um.width():.2f} x {box_um.height():.2f} um")

# Picture for the README, only when a PNG path is given
if png:
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(path)
    view.load_layer_props(os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 900, 200)
    print(f"wrote {png}")

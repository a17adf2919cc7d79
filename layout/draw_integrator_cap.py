# Integrator capacitor layout

import os
import sys

from pdk import db

CELL = "integrator_cap"
out_dir = sys.argv[1] if len(sys.argv) > 1 else "build/gds"
png = sys.argv[2] if len(sys.argv) > 2 else None

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell(CELL)

METAL1 = layout.layer(8, 0)
METAL5 = layout.layer(67, 0)
TOPMETAL1 = layout.layer(126, 0)
METAL1_PIN = layout.layer(8, 25)
METAL5_PIN = layout.layer(67, 25)


def place(name, params, x, y, rotation=0):
    cell = layout.create_cell(name, "SG13_dev", params)
    top.insert(db.DCellInstArray(cell.cell_index(), db.DCplxTrans(1, rotation, False, x, y)))
    return cell


def box(layer, x1, y1, x2, y2):
    top.shapes(layer).insert(db.DBox(x1, y1, x2, y2))


def label(layer, text, x, y):
    top.shapes(layer).insert(db.DText(text, db.DTrans(x, y)))


# Read the sizes of C1 and R1 from the schematic netlist
def microns(text):
    return float(text[:-1]) if text.endswith("u") else float(text) * 1e6


sizes = {}
root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
with open(os.path.join(root, "build/netlist", CELL + ".spice")) as netlist:
    for line in netlist:
        fields = line.split()
        if fields and fields[0] in ("XC1", "XR1"):
            values = dict(field.split("=") for field in fields if "=" in field)
            sizes[fields[0]] = (microns(values["w"]), microns(values["l"]))
cap_w, cap_l = sizes["XC1"]
res_w, res_l = sizes["XR1"]
assert res_w == 1.0, "the resistor's heads are placed for a 1 um wide rppd"

# Capacitor, plate on TopMetal1 and bot on Metal5
print(f"placing cmim {cap_w:.2f} x {cap_l:.2f} um")
place("cmim", {"w": f"{cap_w:.3f}u", "l": f"{cap_l:.3f}u"}, 0, 0)

# Series rppd left of the plate, its lower head on the plate
print(f"placing rppd 1 x {res_l:.2f} um")
place("rppd", {"w": "1u", "l": f"{res_l:.3f}u", "b": 0}, -6.5, 26)

# Join the lower head to the plate through a stack up to TopMetal1
place("via_stack", {"b_layer": "Metal1", "t_layer": "TopMetal1", "vn_columns": 2, "vn_rows": 2}, -6.0, 23.0)
box(METAL1, -6.48, 22.69, -5.52, 25.87)
box(TOPMETAL1, -6.82, 22.18, 1.0, 23.82)

# Tie bot to the substrate beside the resistor
print("placing substrate tie")
place("ptap1", {"w": "2u", "l": "1u"}, -7.0, 18.0)
place("via_stack", {"b_layer": "Metal1", "t_layer": "Metal5", "vn_columns": 2, "vn_rows": 2}, -3.0, 18.5)
box(METAL1, -6.92, 18.08, -2.65, 18.92)
box(METAL5, -3.35, 18.19, 0.0, 18.81)

# Ports
label(METAL1_PIN, "top", -6.0, 26 + res_l + 0.28)
label(METAL5_PIN, "bot", -0.3, 40.0)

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
    view.save_image(png, 640, 580)
    print(f"wrote {png}")

# Bandpass filter core layout

import os
import sys

from pdk import db

CELL = "bandpass"
out_dir = sys.argv[1] if len(sys.argv) > 1 else "build/gds"
png = sys.argv[2] if len(sys.argv) > 2 else None

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell(CELL)

GATPOLY = layout.layer(5, 0)
METAL1 = layout.layer(8, 0)
METAL2 = layout.layer(10, 0)
METAL3 = layout.layer(30, 0)
METAL4 = layout.layer(50, 0)
METAL5 = layout.layer(67, 0)
NWELL = layout.layer(31, 0)
THICK_OXIDE = layout.layer(44, 0)
METAL3_PIN = layout.layer(30, 25)

PIN_LAYERS = {(8, 25): "Metal1", (10, 25): "Metal2", (30, 25): "Metal3", (67, 25): "Metal5"}

ROW_GAP = 3.0
EDGE_GAP = 2.0
BUS_PITCH = 1.0
BUS_WIDTH = 0.3
STRAP_WIDTH = 3.0
STUB_WIDTH = 0.3


def box(layer, x1, y1, x2, y2):
    top.shapes(layer).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def place(name, params, x, y):
    cell = layout.create_cell(name, "SG13_dev", params)
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))


def via(bottom, top_layer, x, y):
    place("via_stack", {"b_layer": bottom, "t_layer": top_layer, "vn_columns": 1, "vn_rows": 1}, x, y)
    # The stack's own Metal2 and Metal3 pads are under the minimum area, so patch them
    if bottom == "Metal1" and top_layer == "Metal4":
        for layer in (METAL2, METAL3):
            box(layer, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


# Read the drawn leaf cells and their port labels
# Sizes and ports are taken from the GDS at run time, because the leaf cells may change.

placed = []


class Leaf:

    def __init__(self, name):
        source = db.Layout()
        source.read(os.path.join(out_dir, name + ".gds"))
        source_top = source.top_cell()
        self.cell = layout.create_cell(name)
        self.cell.copy_tree(source_top)
        self.box = self.cell.dbbox()
        self.ports = {}
        for (number, datatype), metal in PIN_LAYERS.items():
            index = source.find_layer(number, datatype)
            if index is None:
                continue
            drawn = db.Region(source_top.begin_shapes_rec(source.layer(number, 0))).merged()
            for shape in source_top.shapes(index).each():
                if not shape.is_text():
                    continue
                point = db.Point() + shape.text_pos
                under = [polygon.bbox() for polygon in drawn.each() if polygon.inside(point)]
                if not under:
                    raise SystemExit(f"{name}: label {shape.text_string} lies on no {metal}")
                self.ports[shape.text_string] = (metal, db.DPoint() + shape.text_dpos, under[0].to_dtype(source.dbu))
        print(f"read {name}: {self.box.width():.1f} x {self.box.height():.1f} um, {len(self.ports)} ports")


class Instance:

    def __init__(self, leaf, orientation, bottom, left=None, right=None):
        self.leaf = leaf
        turned = db.DTrans(orientation, db.DVector()) * leaf.box
        if left is None:
            left = right - turned.width()
        self.trans = db.DTrans(orientation, db.DVector(left - turned.left, bottom - turned.bottom))
        top.insert(db.DCellInstArray(leaf.cell.cell_index(), self.trans))
        self.box = self.trans * leaf.box
        placed.append(self)

    def port(self, name):
        metal, point, trunk = self.leaf.ports[name]
        return metal, self.trans * point, self.trans * trunk


leaves = {name: Leaf(name) for name in ("ota", "ota_damping", "ota_negative", "follower", "integrator_cap")}
OTA_HEIGHT = leaves["ota"].box.height()


# Order the buses in the channel, left to right
# Nets that the left column uses lie left of those that only the right column uses, so a
# stub from either side never has to pass a bus of another net at its own height. The
# vss strap runs between n1 and n2 because side by side the two buses coupled 9.1 fF.
CODES = ["c0", "c1", "c2", "c3", "c4", "c0b", "c1b", "c2b", "c3b", "c4b"]
BUSES = ["vin", "vbias"] + CODES + ["vcm_buf", "n1", "vss", "n2", "vdd", "release", "releaseb", "bp_out", "lp_out"]
STRAPS = {"vss", "vdd"}
QUIET = {"n1", "n2"}
PORTS = ["vdd", "vss", "vbias", "vcm_buf", "release", "releaseb", "vin", "bp_out", "lp_out"] + CODES

bus_x = {}
x = EDGE_GAP
previous = None
for net in BUSES:
    half = STRAP_WIDTH / 2 if net in STRAPS else BUS_WIDTH / 2
    if net in QUIET or previous in QUIET:
        space = 3.0
    elif net in STRAPS or previous in STRAPS:
        space = 1.5
    else:
        space = BUS_PITCH - BUS_WIDTH
    x += space + half
    bus_x[net] = x
    x += half
    previous = net
right_edge = x + 1.5 + EDGE_GAP
print(f"channel {right_edge:.1f} um wide, {len(BUSES)} buses")


# Place the OTA columns either side of the channel
# The left column is mirrored so that its ports face the channel. The second row is
# flipped upside down, so the outputs of both rows meet near their common edge.
print("placing OTA columns")
row_y = [0.0, OTA_HEIGHT + ROW_GAP, 2 * (OTA_HEIGHT + ROW_GAP)]
gm2 = Instance(leaves["ota_damping"], db.DTrans.M90, row_y[0], right=0.0)
gm1 = Instance(leaves["ota_damping"], db.DTrans.R180, row_y[1], right=0.0)
dummy = Instance(leaves["ota_negative"], db.DTrans.R180, row_y[2], right=0.0)
gm4 = Instance(leaves["ota"], db.DTrans.R0, row_y[0], left=right_edge)
gm3 = Instance(leaves["ota"], db.DTrans.M0, row_y[1], left=right_edge)

# Stack caps, followers and hold switches above the right column
print("placing caps, followers and hold switches")
TRACK = {"vss": -3.7, "releaseb": -2.6, "release": -1.8, "vcm_buf": 1.5, "n1": 2.3, "n2": 3.1, "vdd": 3.9}
cap = leaves["integrator_cap"]
follower = leaves["follower"]
c1 = Instance(cap, db.DTrans.R0, row_y[2], left=right_edge + 1.0)
f1 = Instance(follower, db.DTrans.R0, c1.box.top + ROW_GAP, left=right_edge + 1.0)
hold_y = f1.box.top + ROW_GAP - TRACK["vss"] + 0.5
f2 = Instance(follower, db.DTrans.R0, hold_y + TRACK["vdd"] + 0.5 + ROW_GAP, left=right_edge + 1.0)
c2 = Instance(cap, db.DTrans.R0, f2.box.top + ROW_GAP, left=right_edge + 1.0)


# Join ports to buses with Metal4 stubs

stubs = []


def stub(net, x, y, from_layer="Metal3"):
    """Run a Metal4 stub at height y from a port at x to its bus, with a via at each end."""
    x_bus = bus_x[net]
    low, high = sorted((x, x_bus))
    for other_net, other_low, other_high, other_y in stubs:
        if other_net != net and abs(other_y - y) < 0.6 and low < other_high + 0.5 and other_low < high + 0.5:
            raise SystemExit(f"stub of {net} at y={y:.2f} runs into a stub of {other_net}")
    stubs.append((net, low, high, y))
    if from_layer == "Metal5":
        via("Metal4", "Metal5", x, y)
    elif from_layer is not None:
        via(from_layer, "Metal4", x, y)
    box(METAL4, low - 0.15, y - STUB_WIDTH / 2, high + 0.15, y + STUB_WIDTH / 2)
    via("Metal3", "Metal4", x_bus, y)


def connect(instance, port, net, toward=None):
    """Tap a port at its label, or at the point of its trunk nearest the height toward."""
    metal, point, trunk = instance.port(port)
    y = point.y
    if toward is not None:
        y = min(max(toward, trunk.bottom + 0.3), trunk.top - 0.3)
    stub(net, point.x, y, metal)


# Connect the OTAs
# n1 and n2 are tapped at the trunk end nearest their cap, to keep the node buses short.
NODE_HEIGHT = {"n1": c1.port("top")[1].y, "n2": c2.port("top")[1].y}
OTA_NETS = [
    (gm1, {"inp": "vin", "inn": "vcm_buf", "out": "n1"}),
    (gm2, {"inp": "vcm_buf", "inn": "n1", "out": "n1"}),
    (gm3, {"inp": "vcm_buf", "inn": "n2", "out": "n1"}),
    (gm4, {"inp": "n1", "inn": "vcm_buf", "out": "n2"}),
    (dummy, {"inp": "n1", "inn": "vcm_buf", "out": "vdd"}),
]
for instance, nets in OTA_NETS:
    for port in ["vdd", "vss", "vbias"] + CODES:
        connect(instance, port, port)
    for port, net in nets.items():
        connect(instance, port, net, NODE_HEIGHT.get(net))

# Connect the caps, top at its series resistor's head and the bottom plate to vss
for instance, net in ((c1, "n1"), (c2, "n2")):
    connect(instance, "top", net)
    metal, point, _ = instance.port("bot")
    x_via = instance.box.left - 0.5
    box(METAL5, x_via - 0.2, point.y - 0.3, point.x + 0.3, point.y + 0.3)
    stub("vss", x_via, point.y, "Metal5")

# Connect the followers
for instance, node, output in ((f1, "n1", "bp_out"), (f2, "n2", "lp_out")):
    for port, net in (("in", node), ("out", output), ("vbias", "vbias"), ("vss", "vss"), ("vdd", "vdd")):
        connect(instance, port, net)


# Draw the hold switches, an NMOS and a PMOS from each node to vcm_buf
# Gates drop to their tracks below the row, terminals rise to theirs above it.
print("drawing hold switches")
hx = right_edge + 3.0
hy = hold_y
NMOS = {"w": "0.3u", "l": "0.45u", "ng": 1}
PMOS = {"w": "0.3u", "l": "0.4u", "ng": 1}
switches = [
    ("nmosHV", NMOS, 0.0, "vcm_buf", "n1", "releaseb"),
    ("nmosHV", NMOS, 2.0, "vcm_buf", "n2", "releaseb"),
    ("pmosHV", PMOS, 6.0, "vcm_buf", "n1", "release"),
    ("pmosHV", PMOS, 8.0, "vcm_buf", "n2", "release"),
]
reach = {}


def rise(net, x, y_from):
    """Carry a terminal on Metal1 to its track and via up to Metal4."""
    box(METAL1, x - 0.1, y_from, x + 0.1, hy + TRACK[net])
    via("Metal1", "Metal4", x, hy + TRACK[net])
    reach[net] = max(reach.get(net, x), x)


for kind, params, dx, left, right, gate in switches:
    x = hx + dx
    length = float(params["l"].rstrip("u"))
    place(kind, params, x, hy)
    x_gate = x + 0.34 + length / 2
    box(GATPOLY, x_gate - length / 2, hy - 0.8, x_gate + length / 2, hy)
    via("GatPoly", "Metal1", x_gate, hy - 0.53)
    rise(gate, x_gate, hy - 0.53)
    rise(left, x + 0.15, hy)
    rise(right, x + length + 0.53, hy)

# Tie the NMOS to vss by a ptap below and the PMOS well to vdd by an ntap beside it
place("ptap1", {"w": "4u", "l": "1u"}, hx - 0.5, hy - 4.2)
rise("vss", hx + 1.5, hy - 3.7)
place("ntap1", {"w": "1u", "l": "1u"}, hx + 10.5, hy - 0.35)
rise("vdd", hx + 11.0, hy + 0.15)
box(NWELL, hx + 5.0, hy - 1.2, hx + 12.1, hy + 1.5)
box(THICK_OXIDE, hx - 0.6, hy - 1.1, hx + 9.7, hy + 1.0)

# Run each track from its farthest terminal to the channel
for net, x in reach.items():
    stub(net, x, hy + TRACK[net], None)


# Draw the buses and straps on Metal3, each as long as its stubs
# Port buses run down to the bottom edge, where the ports are labelled.
print("drawing buses")
bottom = min(cell.box.bottom for cell in (gm2, gm4))
for net in BUSES:
    heights = [y for other, _, _, y in stubs if other == net]
    if not heights:
        raise SystemExit(f"bus {net} has no stub")
    low, high = min(heights), max(heights)
    if net in PORTS:
        low = bottom
    half = STRAP_WIDTH / 2 if net in STRAPS else BUS_WIDTH / 2
    box(METAL3, bus_x[net] - half, low - 0.3, bus_x[net] + half, high + 0.3)
    if net in PORTS:
        box(METAL3_PIN, bus_x[net] - half, low - 0.3, bus_x[net] + half, low + 0.7)
        top.shapes(METAL3_PIN).insert(db.DText(net, db.DTrans(bus_x[net], low + 0.2)))
    print(f"  {net}: {high - low:.1f} um")

# Refuse a stub that crosses Metal4 inside a leaf cell
leaf_metal4 = db.Region()
for instance in placed:
    leaf_metal4 += db.Region(instance.leaf.cell.begin_shapes_rec(METAL4)).transformed(instance.trans.to_itype(layout.dbu))
for net, low, high, y in stubs:
    reach_box = db.DBox(low - 0.4, y - 0.4, high + 0.4, y + 0.4).to_itype(layout.dbu)
    if not leaf_metal4.interacting(db.Region(reach_box)).is_empty():
        raise SystemExit(f"stub of {net} at y={y:.2f} crosses Metal4 of a leaf cell")

os.makedirs(out_dir, exist_ok=True)
path = os.path.join(out_dir, CELL + ".gds")
layout.write(path)
box_um = top.dbbox()
print(f"wrote {path}, {box_um.width():.2f} x {box_um.height():.2f} um")

# Picture for the README, only when a PNG path is given
if png:
    import klayout.lay as lay
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(path)
    view.load_layer_props(os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 560, 1300)
    print(f"wrote {png}")

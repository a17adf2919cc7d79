# Bias source layout

import os
import sys

from pdk import db

CELL = "bias_source"
out_dir = sys.argv[1] if len(sys.argv) > 1 else "build/gds"
png = sys.argv[2] if len(sys.argv) > 2 else None

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell(CELL)

GATPOLY = layout.layer(5, 0)
METAL1 = layout.layer(8, 0)
METAL2 = layout.layer(10, 0)
METAL3 = layout.layer(30, 0)
METAL5 = layout.layer(67, 0)
TOPMETAL1 = layout.layer(126, 0)
NWELL = layout.layer(31, 0)
THICK_OXIDE = layout.layer(44, 0)
METAL1_PIN = layout.layer(8, 25)
METAL2_PIN = layout.layer(10, 25)


def place(name, params, x, y, mirror=False):
    cell = layout.create_cell(name, "SG13_dev", params)
    transform = db.DTrans(db.DTrans.M0 if mirror else db.DTrans.R0, db.DVector(x, y))
    top.insert(db.DCellInstArray(cell.cell_index(), transform))
    return cell


def box(layer, x1, y1, x2, y2):
    top.shapes(layer).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def via(bottom, top_layer, x, y, columns=1, rows=1):
    place("via_stack", {"b_layer": bottom, "t_layer": top_layer, "vn_columns": columns, "vn_rows": rows}, x, y)


# Channel of Metal2 tracks between the NMOS row (below) and the PMOS row (above).
# The vdd track separates the core's nodes from the enable and ready lines: with readyb
# beside vx the extracted coupling was 8.6 fF, and 0.18 fF in this order (pex of this cell).
TRACK_NAMES = ["vbias", "vx", "m", "d1", "vr", "pg", "pc", "s3", "vdd",
               "vcm", "vstart", "su", "st", "en", "enb", "readyb"]
TRACK_BOTTOM = 47.4
TRACK_PITCH = 0.6
track_y = {name: TRACK_BOTTOM + TRACK_PITCH * k for k, name in enumerate(TRACK_NAMES)}
track_x = {name: [] for name in TRACK_NAMES}

NMOS_TOP = 46.5
PMOS_BOTTOM = TRACK_BOTTOM + TRACK_PITCH * len(TRACK_NAMES) + 0.8
PTAP_Y = 39.5
NTAP_Y = PMOS_BOTTOM + 5.0


# Refuse a stub that would overlap another net's stub, because DRC cannot see that short.
stubs = []


def drop(net, x, y_from):
    """Run a Metal1 stub from a terminal at x to its net's track and via up to Metal2."""
    low, high = sorted((y_from, track_y[net]))
    for other_net, other_x, other_low, other_high in stubs:
        if other_net != net and abs(other_x - x) < 0.5 and low < other_high + 0.4 and other_low < high + 0.4:
            raise SystemExit(f"stub of {net} at x={x:.2f} runs into a stub of {other_net}")
    stubs.append((net, x, low, high))
    box(METAL1, x - 0.08, y_from, x + 0.08, track_y[net])
    via("Metal1", "Metal2", x, track_y[net])
    track_x[net].append(x)


def mos(kind, w, l, ng, x, strips, gate, rail_net):
    """One transistor facing the channel: strips and gate go to tracks, rail strips to the tie row."""
    finger = w / ng
    pitch = l + 0.38
    pmos = kind == "pmosHV"
    if pmos:
        y = PMOS_BOTTOM
        place(kind, {"w": f"{w}u", "l": f"{l}u", "ng": ng}, x, y)
        edge, far, side = y, y + finger, -1.0
        rail_y = NTAP_Y + 0.5
    else:
        y = NMOS_TOP
        place(kind, {"w": f"{w}u", "l": f"{l}u", "ng": ng}, x, y, mirror=True)
        edge, far, side = y, y - finger, 1.0
        rail_y = PTAP_Y + 0.5

    # Gate bar on the channel side, contacted left of the device
    last_gate = x + 0.34 + (ng - 1) * pitch + l
    box(GATPOLY, x - 0.7, edge + side * 0.18, last_gate, edge + side * 0.5)
    contact_y = edge + side * 0.34
    via("GatPoly", "Metal1", x - 0.55, contact_y)
    drop(gate, x - 0.55, contact_y)

    # Source and drain strips
    for k, net in enumerate(strips):
        strip_x = x + 0.15 + k * pitch
        if net == rail_net:
            box(METAL1, strip_x - 0.08, far + side * 0.1, strip_x + 0.08, rail_y)
        else:
            drop(net, strip_x, edge - side * 0.1)
    return x + 0.3 + ng * pitch


# PMOS row: start-up pull-up, mirror M1, M2, M7 with dummies, cascode M8, pc diode.
# The M1 and M2 units alternate about M7, so both centroids sit 0.67 of a unit from the feed copy.
print("placing PMOS row")
pmos_devices = [
    ("M21", 0.3, 50, 1, ["su", "vdd"], "vcm"),
    ("M22", 0.3, 0.4, 1, ["su", "st"], "enb"),
    ("M25", 0.3, 0.4, 1, ["vdd", "pg"], "en"),
    ("dummy", 4, 4, 1, ["vdd", "vdd"], "vdd"),
    ("M1a", 4, 4, 1, ["vdd", "d1"], "pg"),
    ("M2a", 4, 4, 1, ["vdd", "pg"], "pg"),
    ("M1b", 4, 4, 1, ["vdd", "d1"], "pg"),
    ("M7", 4, 4, 1, ["vdd", "s3"], "pg"),
    ("M2b", 4, 4, 1, ["vdd", "pg"], "pg"),
    ("M1c", 4, 4, 1, ["vdd", "d1"], "pg"),
    ("M2c", 4, 4, 1, ["vdd", "pg"], "pg"),
    ("dummy", 4, 4, 1, ["vdd", "vdd"], "vdd"),
    ("M8", 4, 1, 1, ["s3", "vx"], "pc"),
    ("M26", 0.3, 0.4, 1, ["vdd", "pc"], "en"),
    ("M5", 0.3, 10, 1, ["vdd", "pc"], "pc"),
]
x = 1.0
for name, w, l, ng, strips, gate in pmos_devices:
    x = mos("pmosHV", w, l, ng, x, strips, gate, "vdd") + 1.3
pmos_right = x - 1.3

# NMOS row: start-up, Vgs/R core, power-down, then the diodes beside M13 and M12.
# M23 is drawn as four 5 um fingers in place of two of 10 um to keep the row low; LVS sums them.
print("placing NMOS row")
nmos_devices = [
    ("M24", 0.3, 0.45, 1, ["st", "vss"], "enb"),
    ("M23", 20, 1, 4, ["vss", "st", "vss", "st", "vss"], "vr"),
    ("M19", 0.3, 2, 1, ["pg", "vss"], "st"),
    ("M27", 0.3, 0.45, 1, ["vr", "vss"], "enb"),
    ("M4", 2, 2, 1, ["vr", "pg"], "d1"),
    ("M3", 0.7, 2, 1, ["d1", "vss"], "vr"),
    ("M30", 0.3, 0.45, 1, ["d1", "vss"], "enb"),
    ("M6", 0.3, 6, 1, ["pc", "vss"], "vr"),
    ("M28", 0.3, 0.45, 1, ["vx", "vss"], "readyb"),
    ("M11", 0.9, 6, 3, ["vx", "m", "vx", "m"], "vx"),
    ("M10", 0.9, 6, 3, ["m", "vss", "m", "vss"], "m"),
    ("M13", 0.6, 20, 1, ["vss", "vbias"], "vx"),
    ("M12", 2.4, 4, 1, ["vbias", "vdd"], "vx"),
    ("M29", 0.3, 0.45, 1, ["vbias", "vss"], "readyb"),
]
x = 2.6
for name, w, l, ng, strips, gate in nmos_devices:
    x = mos("nmosHV", w, l, ng, x, strips, gate, "vss") + 1.3
nmos_right = x - 1.3
row_right = max(pmos_right, nmos_right)

# Tie rows: ntap above the PMOS row, ptap under the NMOS row
print("placing tie rows")
place("ntap1", {"w": f"{row_right:.2f}u", "l": "1u"}, 0.0, NTAP_Y)
box(METAL1, 0.23, NTAP_Y + 0.03, row_right - 0.23, NTAP_Y + 0.97)
place("ptap1", {"w": f"{row_right:.2f}u", "l": "1u"}, 0.0, PTAP_Y)
box(METAL1, 0.23, PTAP_Y + 0.03, row_right - 0.23, PTAP_Y + 0.97)
box(NWELL, -0.6, PMOS_BOTTOM - 0.62, row_right + 0.6, NTAP_Y + 1.24)
box(THICK_OXIDE, -0.5, PMOS_BOTTOM - 0.8, pmos_right + 0.62, PMOS_BOTTOM + 4.62)
box(THICK_OXIDE, -0.5, NMOS_TOP - 5.52, nmos_right + 0.27, NMOS_TOP + 0.8)

# vdd track up to the ntap row past the right end of the rows
vdd_x = row_right - 0.6
box(METAL1, vdd_x - 0.08, track_y["vdd"], vdd_x + 0.08, NTAP_Y + 0.5)
via("Metal1", "Metal2", vdd_x, track_y["vdd"])
track_x["vdd"].append(vdd_x)


def rise(net, x, y):
    """Carry a node from a resistor head up to its track on Metal3."""
    via("Metal1", "Metal3", x, y)
    box(METAL2, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    box(METAL3, x - 0.1, y, x + 0.1, track_y[net])
    via("Metal2", "Metal3", x, track_y[net])
    track_x[net].append(x)


def serpentine(kind, length, count, x, top_y, pitch):
    """Straight segments of one resistor joined head to head, tops aligned; returns the x of each segment."""
    heads = {"rppd": (0.13, 0.43), "rhigh": (0.15, 0.41)}[kind]
    xs = []
    for k in range(count):
        sx = x + k * pitch
        place(kind, {"w": "0.5u", "l": f"{length}u", "b": 0}, sx, top_y - length)
        xs.append(sx)
        if k + 1 < count:
            if k % 2 == 0:
                box(METAL1, sx + 0.02, top_y - length - heads[1], sx + pitch + 0.48, top_y - length - heads[0])
            else:
                box(METAL1, sx + 0.02, top_y + heads[0], sx + pitch + 0.48, top_y + heads[1])
    return xs


# R6 feed resistor: 20 segments of 32.75 um of rppd, 655 um in all
print("placing R6 serpentine, 20 x 32.75 um rppd")
R_TOP = 36.0
SEGMENT_PITCH = 1.4
r6 = serpentine("rppd", 32.75, 20, 1.0, R_TOP, SEGMENT_PITCH)
head = R_TOP + 0.28
rise("vr", r6[0] + 0.25, head)
box(METAL1, r6[-1] + 0.02, head, r6[-1] + 0.48, PTAP_Y + 0.5)

# Divider: R1 and R2 to vstart, R3 tap, R4 and R5 to vss, all rhigh
print("placing divider, rhigh")
divider_x = r6[-1] + 3.0
r1 = serpentine("rhigh", 35, 4, divider_x, R_TOP, SEGMENT_PITCH)
r2 = serpentine("rhigh", 33.75, 4, r1[-1] + SEGMENT_PITCH, R_TOP, SEGMENT_PITCH)
r3 = serpentine("rhigh", 5, 1, r2[-1] + SEGMENT_PITCH, R_TOP, SEGMENT_PITCH)
r4 = serpentine("rhigh", 35, 4, r3[-1] + SEGMENT_PITCH, R_TOP, SEGMENT_PITCH)
r5 = serpentine("rhigh", 35, 4, r4[-1] + SEGMENT_PITCH, R_TOP, SEGMENT_PITCH)
for left, right in ((r1[-1], r2[0]), (r2[-1], r3[0])):
    box(METAL1, left + 0.02, R_TOP + 0.15, right + 0.48, R_TOP + 0.41)
box(METAL1, r4[-1] + 0.02, R_TOP + 0.15, r5[0] + 0.48, R_TOP + 0.41)
rise("vdd", r1[0] + 0.25, head)
rise("vstart", r2[-1] + 0.25, head)
box(METAL1, r5[-1] + 0.02, head, r5[-1] + 0.48, PTAP_Y + 0.5)

# R3's lower head joins R4's upper head through Metal2, and vcm rises from R4
r3_bottom = R_TOP - 5 - 0.28
via("Metal1", "Metal2", r3[0] + 0.25, r3_bottom)
via("Metal1", "Metal2", r4[0] + 0.25, head - 1.0)
box(METAL1, r4[0] + 0.02, head - 1.0, r4[0] + 0.48, head)
box(METAL2, r3[0] + 0.15, r3_bottom - 0.1, r4[0] + 0.35, r3_bottom + 0.1)
box(METAL2, r4[0] + 0.15, r3_bottom - 0.1, r4[0] + 0.35, head - 1.0)
rise("vcm", r4[0] + 0.25, head)
divider_right = r5[-1] + 0.7

# Decoupling caps: C1 on vcm, C2 on vstart, bottom plates on the ptap row
print("placing C1 52 x 52 um and C2 36 x 36 um")
c1_x, c1_y = divider_right + 3.0, R_TOP - 52.0 - 2.0
place("cmim", {"w": "52u", "l": "52u"}, c1_x, c1_y)
c2_x, c2_y = c1_x + 52.0 + 4.0, R_TOP - 36.0 - 2.0
place("cmim", {"w": "36u", "l": "36u"}, c2_x, c2_y)
for plate_x, plate_top in ((c1_x + 20.0, c1_y + 52.6), (c2_x + 10.0, c2_y + 36.6)):
    box(METAL5, plate_x - 0.35, plate_top - 1.0, plate_x + 0.35, PTAP_Y + 0.5)
    via("Metal1", "Metal5", plate_x, PTAP_Y + 0.5, 2, 2)

# Top plates to their nodes on TopMetal1: vcm straight into C1, vstart over the top of C1 into C2
vcm_x = r4[0] + 0.25
via("Metal3", "TopMetal1", vcm_x, 20.0, 2, 2)
box(METAL3, vcm_x - 0.35, 20.0, vcm_x + 0.35, head)
box(TOPMETAL1, vcm_x - 0.82, 19.18, c1_x + 1.0, 20.82)
vstart_x = r2[-1] + 0.25
via("Metal3", "TopMetal1", vstart_x, R_TOP + 1.18, 2, 2)
box(TOPMETAL1, vstart_x - 0.82, R_TOP + 0.36, c2_x + 2.64, R_TOP + 2.0)
box(TOPMETAL1, c2_x + 1.0, R_TOP - 4.0, c2_x + 2.64, R_TOP + 2.0)

# Tracks, each as long as its vias need
for net, xs in track_x.items():
    if xs:
        box(METAL2, min(xs) - 0.3, track_y[net] - 0.1, max(max(xs) + 0.3, min(xs) + 1.2), track_y[net] + 0.1)

# Ports
for net in ("vdd", "en", "enb", "readyb", "vbias", "vcm", "vstart"):
    top.shapes(METAL2_PIN).insert(db.DText(net, db.DTrans(max(track_x[net]) + 0.2, track_y[net])))
top.shapes(METAL1_PIN).insert(db.DText("vss", db.DTrans(2.0, PTAP_Y + 0.5)))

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
    view.save_image(png, 900, 700)
    print(f"wrote {png}")

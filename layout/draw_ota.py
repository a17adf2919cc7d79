# OTA cell layouts

import os
import re
import sys

from pdk import db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

GATPOLY = (5, 0)
PSD = (14, 0)
NWELL = (31, 0)
TGO = (44, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL3_PIN = (30, 25)

PORTS = ["vdd", "vss", "vbias", "inp", "inn", "out",
         "c0", "c1", "c2", "c3", "c4", "c0b", "c1b", "c2b", "c3b", "c4b"]

TRACK_PITCH = 0.7
QUIET_NETS = {"xp", "xn", "yn"}
TRACK_WIDTH = 0.28
TRUNK_PITCH = 0.8
TRUNK_WIDTH = 0.3
STUB_WIDTH = 0.2
ROW_GAP = 2.0
DUMMY_GAP = 0.5


# Read device sizes and nets from the schematic netlist

def read_devices(cell):
    devices = {}
    with open(os.path.join(ROOT, "build/netlist", cell + ".spice")) as netlist:
        for line in netlist:
            fields = line.split()
            if not fields or not fields[0].startswith("XM"):
                continue
            values = dict(re.findall(r"(\w+)=([\w.]+)", line))
            ng = int(values["ng"])
            devices[fields[0][1:]] = {
                "drain": fields[1], "gate": fields[2], "source": fields[3],
                "kind": "pmosHV" if fields[5] == "sg13_hv_pmos" else "nmosHV",
                "l": float(values["l"].rstrip("u")),
                "w": float(values["w"].rstrip("u")) / ng,
                "ng": ng,
            }
    return devices


class Drawing:

    def __init__(self, cell):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(cell)
        self.devices = read_devices(cell)
        self.variants = {}
        self.rows = []
        self.used = {name: 0 for name in self.devices}

    def layer(self, spec):
        return self.layout.layer(*spec)

    def box(self, spec, x1, y1, x2, y2):
        self.top.shapes(self.layer(spec)).insert(
            db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def place(self, name, params, x, y, rotation=0):
        key = (name, tuple(sorted(params.items())))
        if key not in self.variants:
            self.variants[key] = self.layout.create_cell(name, "SG13_dev", params)
        cell = self.variants[key]
        trans = db.DCplxTrans(1.0, rotation, False, x, y)
        self.top.insert(db.DCellInstArray(cell.cell_index(), trans))
        return cell

    def via(self, bottom, top, x, y):
        self.place("via_stack", {"b_layer": bottom, "t_layer": top,
                                 "vn_columns": 1, "vn_rows": 1}, x, y)

    # Drop a stub onto its track; the mirror gate nets run on Metal4, above the rest
    def stub_via(self, net, x, y):
        if net not in QUIET_NETS:
            self.via("Metal1", "Metal2", x, y)
            return
        self.via("Metal1", "Metal4", x, y)
        for spec in (METAL2, METAL3):
            self.box(spec, x - 0.15, y - 0.25, x + 0.15, y + 0.25)

    # Series chain of single fingers sharing diffusion
    # Each piece is (device, fingers); a device's fingers alternate between its
    # source and drain, so the chain continues from whichever net it ends on.
    def chain(self, start, pieces, dummies=True):
        fingers = []
        net = start
        for name, count in pieces:
            device = self.devices[name]
            ends = (device["drain"], device["source"])
            for _ in range(count):
                if net not in ends:
                    raise ValueError(f"{name} does not continue from {net}")
                following = ends[1] if net == ends[0] else ends[0]
                fingers.append((device, device["gate"], net, following))
                net = following
            self.used[name] += count
        # End dummies have every terminal on the supply, so LVS drops them. One that
        # would abut a signal net stands apart on its own diffusion, to keep its gate
        # and junction off that net.
        if dummies:
            supply = "vdd" if fingers[0][0]["kind"] == "pmosHV" else "vss"
            first, last = fingers[0], fingers[-1]
            fingers.insert(0, (first[0], supply, supply, supply, first[2] != supply))
            fingers.append((last[0], supply, supply, supply, last[3] != supply))
        return fingers

    # One row of chains, left to right with a gap between chains
    def row(self, chains):
        self.rows.append(chains)


def draw(cell, plan):
    drawing = Drawing(cell)
    plan(drawing)

    for name, count in drawing.used.items():
        if count != drawing.devices[name]["ng"]:
            raise ValueError(f"{name}: {count} fingers drawn, {drawing.devices[name]['ng']} in the schematic")

    layout_rows(drawing)
    return drawing


# Place rows bottom up with a routing channel under each row and one above the last

def layout_rows(drawing):
    channels = []
    placed = []
    for chains in drawing.rows:
        fingers_at = []
        x = 0.0
        kind = chains[0][0][0]["kind"]
        width = max(device["w"] for chain in chains for device, *_ in chain)
        for chain in chains:
            for position, (device, gate, left, right, *apart) in enumerate(chain):
                if apart and apart[0] and position > 0:
                    x += 0.3 + DUMMY_GAP
                fingers_at.append((x, device, gate, left, right))
                x += device["l"] + 0.38
                if apart and apart[0] and position == 0:
                    x += 0.3 + DUMMY_GAP
            x += 0.3 + ROW_GAP
        placed.append((kind, width, fingers_at, x - ROW_GAP))

    # channel under each row holds the row below's terminals, a tie, and this row's gates
    nets_below = []
    for index, (kind, width, fingers_at, length) in enumerate(placed):
        gate_nets = sorted({gate for _, _, gate, _, _ in fingers_at})
        channels.append((nets_below, gate_nets))
        nets_below = []
        for _, device, gate, left, right in fingers_at:
            for net in (left, right):
                if net not in nets_below:
                    nets_below.append(net)
    channels.append((nets_below, []))

    # count tracks a net has, so nets on more than one track or ports get a trunk
    track_count = {}
    for below, above in channels:
        for net in below + above:
            track_count[net] = track_count.get(net, 0) + 1
    trunk_nets = [net for net in PORTS if net in track_count]
    trunk_nets += sorted(net for net, count in track_count.items()
                         if count > 1 and net not in trunk_nets)
    # mirror gate nets take their trunks on the free right side, away from other wires
    quiet_trunks = [net for net in trunk_nets if net in QUIET_NETS]
    trunk_nets = [net for net in trunk_nets if net not in QUIET_NETS]
    trunk_x = {net: 0.5 + TRUNK_PITCH * index for index, net in enumerate(trunk_nets)}
    x_array = 0.5 + TRUNK_PITCH * len(trunk_nets) + 2.0
    width_array = max(length for *_, length in placed)
    for index, net in enumerate(quiet_trunks):
        rows = [row for row, (kind, width, fingers_at, length) in enumerate(placed)
                if any(net in finger[2:] for finger in fingers_at)]
        right = max(placed[row][3] for row in range(min(rows), max(rows) + 1))
        trunk_x[net] = x_array + (width_array + right) / 2 + 2.0 + 4.0 * index

    well_rows = [kind == "pmosHV" for kind, *_ in placed]
    tracks = []   # net, y, x_min, x_max, role, row
    ties = []     # kind, y
    y = 0.0
    row_y = []
    for index in range(len(placed) + 1):
        below, above = channels[index]
        if below:
            y += 0.6
            for net in below:
                # the mirror gate nets set the OTA's excess phase, so keep their neighbours away
                quiet = net in QUIET_NETS
                y += TRACK_PITCH if quiet else 0
                tracks.append([net, y, None, None, "terminal", index - 1])
                y += TRACK_PITCH * (2 if quiet else 1)
        under_well = index > 0 and well_rows[index - 1]
        over_well = index < len(placed) and well_rows[index]
        if under_well == over_well or index in (0, len(placed)):
            y += 0.9
            ties.append(("ntap" if (under_well or over_well) else "ptap", y))
            y += 0.5 + 1.5 if (under_well or over_well) else 0.5 + 0.9
        else:
            # well edge between the NMOS and PMOS rows
            y += 3.0
        for net in above:
            quiet = net in QUIET_NETS
            y += TRACK_PITCH if quiet else 0
            tracks.append([net, y, None, None, "gate", index])
            y += TRACK_PITCH * (2 if quiet else 1)
        if index < len(placed):
            y += 0.9
            row_y.append(y)
            y += placed[index][1] + 0.1

    top_y = y + 1.0

    # devices, gate contacts and stubs
    def track_of(net, row_index, role):
        for track in tracks:
            if track[0] == net and track[5] == row_index and track[4] == role:
                return track
        raise KeyError((net, row_index, role))

    def reach(track, x):
        track[2] = x if track[2] is None else min(track[2], x)
        track[3] = x if track[3] is None else max(track[3], x)

    wells = []
    for index, (kind, width, fingers_at, length) in enumerate(placed):
        y0 = row_y[index]
        done_terminals = set()
        x_row = x_array + round((width_array - length) / 2, 1)
        for x_local, device, gate, left, right in fingers_at:
            x = x_row + x_local
            l = device["l"]
            w = device["w"]
            drawing.place(device["kind"], {"w": f"{w:.3f}u", "l": f"{l:.3f}u", "ng": 1},
                          x, y0)
            # gate contact under the finger
            x_gate = x + 0.34 + l / 2
            pad = min(l, 0.5)
            drawing.box(GATPOLY, x_gate - pad / 2, y0 - 0.8, x_gate + pad / 2, y0)
            drawing.via("GatPoly", "Metal1", x_gate, y0 - 0.53)
            track = track_of(gate, index, "gate")
            drawing.box(METAL1, x_gate - STUB_WIDTH / 2, y0 - 0.53, x_gate + STUB_WIDTH / 2, track[1])
            drawing.stub_via(gate, x_gate, track[1])
            reach(track, x_gate)
            # source and drain stubs up to their tracks
            for x_term, net in ((x + 0.15, left), (x + l + 0.53, right)):
                if round(x_term, 3) in done_terminals:
                    continue
                done_terminals.add(round(x_term, 3))
                track = track_of(net, index, "terminal")
                drawing.box(METAL1, x_term - STUB_WIDTH / 2, y0, x_term + STUB_WIDTH / 2, track[1])
                drawing.stub_via(net, x_term, track[1])
                reach(track, x_term)
        if kind == "pmosHV":
            wells.append((x_row - 1.0, y0 - 1.2, x_row + length + 1.0, y0 + width + 1.2))
        # one pSD over the row's PMOS strips keeps the implant continuous
        if kind == "pmosHV":
            drawing.box(PSD, x_row - 0.18, y0 - 1.0, x_row + length + 0.18, y0 + width + 0.4)

    x_right = x_array + width_array

    # ties across the whole array, joined to the vss or vdd trunk on Metal1
    for kind, y_tie in ties:
        if kind == "ptap":
            drawing.place("ptap1", {"w": "0.5u", "l": f"{width_array:.2f}u"}, x_array + width_array, y_tie, 90)
            net = "vss"
            half = 0.25
        else:
            drawing.place("ntap1", {"w": "1u", "l": f"{width_array:.2f}u"}, x_array + width_array, y_tie, 90)
            net = "vdd"
            half = 0.5
            wells.append((x_array - 1.0, y_tie - 1.2, x_right + 1.0, y_tie + 2 * half + 1.2))
        drawing.box(METAL1, trunk_x[net] - 0.15, y_tie + half - 0.1, x_array + 0.5, y_tie + half + 0.1)
        drawing.via("Metal1", "Metal3", trunk_x[net], y_tie + half)
        drawing.box(METAL2, trunk_x[net] - 0.3, y_tie + half - 0.15, trunk_x[net] + 0.3, y_tie + half + 0.15)
        tracks.append([net, y_tie + half, trunk_x[net], trunk_x[net], "tie", -1])

    # n-wells merged into one rectangle per group of rows
    wells.sort(key=lambda box: box[1])
    merged = []
    for box in wells:
        if merged:
            last = merged[-1]
            merged[-1] = (min(last[0], box[0]), last[1], max(last[2], box[2]), max(last[3], box[3]))
        else:
            merged.append(box)
    for box in merged:
        drawing.box(NWELL, *box)

    # Metal2 tracks (Metal4 for the mirror gate nets), and Metal3 trunks
    trunk_span = {}
    for net, y_track, x_min, x_max, role, _ in tracks:
        if x_min is None:
            continue
        quiet = net in QUIET_NETS
        if net in trunk_x:
            x_min = min(x_min, trunk_x[net])
            x_max = max(x_max, trunk_x[net])
            if role != "tie":
                drawing.via("Metal3" if quiet else "Metal2", "Metal4" if quiet else "Metal3", trunk_x[net], y_track)
            low, high = trunk_span.get(net, (y_track, y_track))
            trunk_span[net] = (min(low, y_track), max(high, y_track))
        if role != "tie":
            # keep a lone via's track above the Metal2 minimum area
            x_max = max(x_max, x_min + 0.6)
            drawing.box(METAL4 if quiet else METAL2, x_min - 0.15, y_track - TRACK_WIDTH / 2,
                        x_max + 0.15, y_track + TRACK_WIDTH / 2)
    for net, (low, high) in trunk_span.items():
        x = trunk_x[net]
        drawing.box(METAL3, x - TRUNK_WIDTH / 2, low - 0.3, x + TRUNK_WIDTH / 2, high + 0.3)
        if net in PORTS:
            drawing.box(METAL3_PIN, x - TRUNK_WIDTH / 2, low - 0.3, x + TRUNK_WIDTH / 2, low + 0.7)
            drawing.top.shapes(drawing.layer(METAL3_PIN)).insert(
                db.DText(net, db.DTrans(db.DVector(x, low + 0.2))))

    # one thick-oxide rectangle over every device
    drawing.box(TGO, x_array - 1.5, 0.0, x_right + 1.5, top_y)


# Cell plans

def input_slot(drawing, segment, net):
    """P and N fingers of one segment sharing its tail, in the order that continues from net."""
    stack = sorted((name for name in drawing.devices if re.fullmatch(f"MP{segment}\\d?", name)),
                   key=lambda name: drawing.devices[name]["drain"] != "xp")
    if segment == "base" or len(stack) == 1:
        stack = [f"MP{segment}"]
    pieces = [(name, 1) for name in stack]
    pieces += [(name.replace("MP", "MN"), 1) for name in reversed(stack)]
    return pieces if net == "xp" else pieces[::-1]


def input_row(drawing, segments, start):
    pieces = []
    net = start
    for segment in segments:
        pieces += input_slot(drawing, segment, net)
        net = "xn" if net == "xp" else "xp"
    return drawing.chain(start, pieces)


def plan_ota(drawing):
    # bias diode stack and code switches
    switches = drawing.chain("vbias", [("MSb4", 1), ("MDb4", 1), ("MDb3", 1), ("MSb3", 1),
                                       ("MSb2", 1), ("MDb2", 1), ("MDb1", 1), ("MSb1", 1),
                                       ("MSb0", 1), ("MDb0", 1)], dummies=False)
    drawing.row([drawing.chain("vcn", [(f"MBN{k}", 1) for k in range(1, 7)], dummies=False), switches])

    # tail rows, pairs sharing their tail node
    drawing.row([drawing.chain("vss", [("MTbase", 2), ("MTb4", 2), ("MTbase", 2), ("MTb2", 1)])])
    drawing.row([drawing.chain("vss", [("MTbase", 2), ("MTb3", 2), ("MTbase", 2), ("MTb12", 1), ("MTb11", 1)])])
    drawing.row([drawing.chain("vss", [("MTbase", 2), ("MTb4", 2), ("MTbase", 2), ("MTbase", 2)])])

    # bias sink, the quarter segment's tail stack, and its pair next to the array
    drawing.row([drawing.chain("vcp", [("MBS1", 1), ("MBS2", 1), ("MTb04", 1), ("MTb03", 1),
                                       ("MTb02", 1), ("MTb01", 1)], dummies=False),
                 drawing.chain("xp", [("MPb0", 1), ("MNb0", 1)], dummies=False)])

    # common-centroid input array, ABBA rows over BAAB rows
    drawing.row([input_row(drawing, ["base", "base", "base", "b4", "base", "base"], "xp")])
    drawing.row([input_row(drawing, ["base", "b4", "b3", "b2", "base"], "xn")])
    drawing.row([input_row(drawing, ["base", "b1", "b3", "b4", "base"], "xp")])
    drawing.row([input_row(drawing, ["base", "base", "b4", "base", "base", "base"], "xn")])

    # PMOS cascode bias stacks
    drawing.row([drawing.chain("vcp", [(f"MBP{k}", 1) for k in range(1, 5)] + [(f"MBC{k}", 1) for k in range(4, 0, -1)], dummies=False)])

    # PMOS loads: mirror and cascode of each side share one strip
    ng = {name: drawing.devices[name]["ng"] for name in ("M1a", "M2a", "M3a", "M4a", "M1b", "M2b", "M3b", "M4b")}
    drawing.row([drawing.chain("xp", [("M3a", ng["M3a"]), ("M1a", ng["M1a"]), ("M2a", ng["M2a"]), ("M4a", ng["M4a"])]),
                 drawing.chain("xn", [("M3b", ng["M3b"]), ("M1b", ng["M1b"]), ("M2b", ng["M2b"]), ("M4b", ng["M4b"])])])

    # NMOS output mirror above the loads, so that yn and out stay short
    ng = {name: drawing.devices[name]["ng"] for name in ("M5", "M6", "M7", "M8")}
    drawing.row([drawing.chain("yn", [("M7", ng["M7"]), ("M5", ng["M5"]), ("M6", ng["M6"]), ("M8", ng["M8"])])])


def plan_ota_negative(drawing):
    # bias diode, bias sink, code switches and the half-unit segment's tail stack
    drawing.row([drawing.chain("vcn", [("MBN1", 1), ("MBN2", 1), ("MBS2", 1), ("MBS1", 1)], dummies=False),
                 drawing.chain("vbias", [("MSb4", 1), ("MDb4", 1), ("MDb3", 1), ("MSb3", 1),
                                         ("MSb2", 1), ("MDb2", 1), ("MDb1", 1), ("MSb1", 1),
                                         ("MSb0", 1), ("MDb0", 1)], dummies=False),
                 drawing.chain("tail_b2", [(f"MTb2{k}", 1) for k in range(1, 5)], dummies=False)])

    # long tail stacks of the small segments
    drawing.row([drawing.chain("tail_b1", [(f"MTb1{k}", 1) for k in range(1, 9)])])
    drawing.row([drawing.chain("tail_b0", [(f"MTb0{k}", 1) for k in range(1, 9)])])
    drawing.row([drawing.chain("tt_b0_8", [(f"MTb0{k}", 1) for k in range(9, 17)])])

    # tail rows, each a four-high stack down and back up
    for segment in ["base", "base", "base", "b4", "base", "b3", "base", "b4", "base", "base"]:
        count = 4
        name = "MTbase" if segment == "base" else f"MT{segment}"
        drawing.row([drawing.chain(f"tail_{segment}", [(f"{name}{k}", 1) for k in range(1, count + 1)]
                                   + [(f"{name}{k}", 1) for k in range(count, 0, -1)])])

    # common-centroid input array, ABBA rows over BAAB rows
    drawing.row([input_row(drawing, ["base", "base", "b4", "base", "b0", "base"], "xp")])
    drawing.row([input_row(drawing, ["base", "b4", "b3", "base", "b2", "base", "b3", "b4", "base"], "xn")])
    drawing.row([input_row(drawing, ["base", "b1", "base", "b4", "base", "base", "base", "base"], "xp")])

    # PMOS loads and cascode bias
    ng = {name: drawing.devices[name]["ng"] for name in ("M1a", "M2a", "M3a", "M4a", "M1b", "M2b", "M3b", "M4b")}
    drawing.row([drawing.chain("xp", [("M3a", ng["M3a"]), ("M1a", ng["M1a"])]),
                 drawing.chain("op1", [("M2a", ng["M2a"]), ("M4a", ng["M4a"])]),
                 drawing.chain("vcp", [("MBP", 1), ("MBC", 1)], dummies=False)])
    drawing.row([drawing.chain("xn", [("M3b", ng["M3b"]), ("M1b", ng["M1b"]), ("M2b", ng["M2b"]), ("M4b", ng["M4b"])])])

    # NMOS output mirror above the loads
    ng = {name: drawing.devices[name]["ng"] for name in ("M5", "M6", "M7", "M8")}
    drawing.row([drawing.chain("yn", [("M7", ng["M7"]), ("M5", ng["M5"])]),
                 drawing.chain("no1", [("M6", ng["M6"]), ("M8", ng["M8"])])])


def save_image(drawing, path):
    import klayout.lay as lay
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.show_layout(drawing.layout, False)
    view.load_layer_props(os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    view.max_hier()
    view.zoom_fit()
    view.save_image(path, 700, 1000)


PLANS = {"ota": plan_ota, "ota_damping": plan_ota, "ota_negative": plan_ota_negative}


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds"
    images = sys.argv[3] if len(sys.argv) > 3 and sys.argv[2] == "--images" else None
    os.makedirs(out, exist_ok=True)
    for cell, plan in PLANS.items():
        print(f"drawing {cell}")
        drawing = draw(cell, plan)
        drawing.layout.write(os.path.join(out, cell + ".gds"))
        box = drawing.top.dbbox()
        print(f"{cell}: {box.width():.1f} x {box.height():.1f} um")
        if images:
            save_image(drawing, os.path.join(images, f"layout_{cell}.png"))


if __name__ == "__main__":
    main()

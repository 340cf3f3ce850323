# tidbuf_core layout
#
# Rows, bottom to top (finger width x length, fingers including dummies)
#   fold1-4   MN5/MN6 fold sinks      3 x 8     4 rows of 5, ABB BAA BAA ABB
#   mirror    MN22/MN23 | MN3         8 x 2, 6  | 11 x 0.25, 4
#   cascn     MN4 | MN3 | MN4         4 x 1, 6, ABBA
#   output    MP21/MP30 | MP24        4 x 0.5, 26 (1:5 in pairs) | 6.5 x 2, 4
#   pairb     MP1/MP2                 10 x 2, 12, BAABBAABBA
#   paira     MP0 | MP1/MP2           4 x 2, 4 | 10 x 2, 12, ABBAABBAAB
#   load      MP5 | MP3/MP4 | MP6     8 x 1, 2 | 8 x 2, 4 | 8 x 1, 2
# Metal1 runs vertically in the channels, Metal2 horizontally over the rows.
# The MIM column (Ca, Ra, Cm from the bottom) sits right of the right channel.
# This script also writes doc/tidbuf_core_layout.png.

import os

import pya

GDS = "build/gds/tidbuf_core.gds"
PNG = "doc/tidbuf_core_layout.png"

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0),
    "Metal1.text": (8, 25), "Via1": (19, 0), "Metal2": (10, 0), "Metal2.text": (10, 25),
    "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "NWell": (31, 0), "pSD": (14, 0),
}

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("tidbuf_core")
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}


def snap(value):
    return round(value * 200) / 200


def rect(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(pya.DBox(snap(x1), snap(y1), snap(x2), snap(y2)))


def place(device, params, x, y, rotation=0):
    cell = layout.create_cell(device, "SG13_dev", params)
    if cell is None:
        raise SystemExit(f"tidbuf_core: no PCell {device} in SG13_dev, run klayout with -zz and KLAYOUT_PATH")
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(rotation, False, snap(x), snap(y))))
    return cell


def via1(x, y):
    rect("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def via_array(name, x, y, size, pitch, count=2):
    offset = (count - 1) * pitch / 2
    for i in range(count):
        for j in range(count):
            cx, cy = x - offset + i * pitch, y - offset + j * pitch
            rect(name, cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)


def stack(x, y, low, high):
    # Stack vias from Metal<low> to Metal<high>, 6 being TopMetal1
    metals = ["", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
    for level in range(low, high + 1):
        half = 1.05 if level >= 5 and high == 6 else 0.45
        rect(metals[level], x - half, y - half, x + half, y + half)
    for level in range(low, high):
        if level == 5:
            via_array("TopVia1", x, y, 0.42, 0.84)
        else:
            via_array(["", "Via1", "Via2", "Via3", "Via4"][level], x, y, 0.19, 0.41)


# Left channel, VDD and VSS on one track
LEFT = ["VDD", "INP", "INM", "VBP", "VBPC", "VBNC", "VBN", "MIR", "FOLDA", "FOLDB"]
PORTS = ["INP", "INM", "VBP", "VBPC", "VBNC", "VBN", "VOUT"]
X0, X1 = 15.0, 58.6
vertical = {"VDD": 1.0, "VSS": 1.0}
for index, net in enumerate(LEFT[1:]):
    vertical[net] = 3.0 + 1.2 * index

# Right channel, VOUT two tracks from v1 and v2
for index, net in enumerate(["V1", "V2", "N2", "VOUT"]):
    vertical[net] = X1 + 2.0 + 1.5 * index
vertical["TAIL"] = 56.9
WIDE = {"VDD": 2.0, "VSS": 2.0, "VOUT": 1.0}
reach = {}


def connect(net, x, y):
    # Run a Metal2 line to the vertical
    if net not in vertical:
        return
    vx = vertical[net]
    end = 0.55 if net in WIDE else 0.2
    rect("Metal2", min(x, vx) - end, y - 0.2, max(x, vx) + end, y + 0.2)
    if net in WIDE:
        for dx in (-0.3, 0.3):
            via1(vx + dx, y)
    else:
        via1(vx, y)
    reach.setdefault(net, []).append(y)


def interdigitate(fingers, drain, source, gate, first="drain"):
    # Alternate drain and source columns, each drain shared within one device
    columns = []
    for i in range(len(fingers) + 1):
        if (i % 2 == 0) == (first == "drain"):
            beside = {fingers[j] for j in (i - 1, i) if 0 <= j < len(fingers)}
            assert len(beside) == 1, f"{fingers}: column {i} joins two devices"
            columns.append(drain[beside.pop()])
        else:
            columns.append(source)
    return columns, [gate[f] for f in fingers]


def segment(l, w, columns, gates, dummy=False):
    return {"l": l, "w": w, "columns": columns.split() if isinstance(columns, str) else columns,
            "gates": gates.split() if isinstance(gates, str) else gates, "dummy": dummy}


def dummies(l, w, columns, gates, supply):
    # Tie each end dummy to the supply, sharing the row's diffusion only where the end
    # column is the supply. Magic gives a shorted dummy's zero-length terminal the Metal1
    # area of its whole net, a false junction of tens of um2 that is harmless only there.
    columns = columns.split() if isinstance(columns, str) else list(columns)
    gates = gates.split() if isinstance(gates, str) else list(gates)
    left = right = None
    if columns[0] == supply:
        columns, gates = [supply] + columns, ["-"] + gates
    else:
        left = segment(l, w, [supply, supply], ["-"], dummy=True)
    if columns[-1] == supply:
        columns, gates = columns + [supply], gates + ["-"]
    else:
        right = segment(l, w, [supply, supply], ["-"], dummy=True)
    return [part for part in (left, segment(l, w, columns, gates), right) if part]


def row(device, x, y, segments, tracks, buses):
    # Bottom-aligned segments; tracks and buses are y offsets from the row
    widths = [0.3 + len(s["gates"]) * (s["l"] + 0.38) for s in segments]
    gaps = [0.4 if a["dummy"] or b["dummy"] else 1.0 for a, b in zip(segments, segments[1:])]
    total = sum(widths) + sum(gaps)
    x = {"left": X0, "right": X1 - total}.get(x, x)
    lines = {}
    for index, (seg, width, gap) in enumerate(zip(segments, widths, gaps + [0])):
        l, w, columns, gates = seg["l"], seg["w"], seg["columns"], seg["gates"]
        assert len(columns) == len(gates) + 1
        if device == "pmos" and index and gaps[index - 1] < 0.8:
            # Fill the pSD notch beside a dummy (pSD.b)
            low = min(w, segments[index - 1]["w"])
            rect("pSD", x - gaps[index - 1] - 0.18, y - 0.3, x + 0.18, y + low + 0.3)
        place(device, {"w": f"{w * len(gates):g}u", "l": f"{l:g}u", "ng": len(gates)}, x, y)
        pitch = l + 0.38

        # Drop a via from every column onto its net's track
        for i, net in enumerate(columns):
            cx = x + 0.15 + i * pitch
            ty = y + tracks[net]
            rect("Metal1", cx - 0.115, ty - 0.155, cx + 0.115, ty + 0.155)
            via1(cx, ty)
            lines.setdefault((net, ty), []).append(cx)

        # Contact each gate at its bus, or strap a dummy to its outer column
        for i, net in enumerate(gates):
            g0 = x + 0.34 + i * pitch
            gx = g0 + l / 2
            side, level = ("top", 0) if net == "-" else buses[net]
            gy = y + (w + 0.5 + 0.8 * level if side == "top" else -0.5 - 0.8 * level)
            rect("GatPoly", g0, min(gy, y + w / 2), g0 + l, max(gy, y + w / 2))
            pad = max(l, 0.3) / 2
            rect("GatPoly", gx - pad, gy - 0.15, gx + pad, gy + 0.15)
            rect("Cont", gx - 0.08, gy - 0.08, gx + 0.08, gy + 0.08)
            rect("Metal1", gx - 0.155, gy - 0.155, gx + 0.155, gy + 0.155)
            if net == "-":
                outer = 0 if i == 0 else len(gates)
                cx = x + 0.15 + outer * pitch
                rect("Metal1", min(cx, gx) - 0.08, gy - 0.155, max(cx, gx) + 0.08, gy + 0.155)
                rect("Metal1", cx - 0.08, y + w - 0.2, cx + 0.08, gy)
            else:
                via1(gx, gy)
                lines.setdefault((net, gy), []).append(gx)
        x += width + gap

    # Run each track and bus along its vias and on to the channel
    for (net, ly), xs in lines.items():
        rect("Metal2", min(xs) - 0.2, ly - 0.2, max(xs) + 0.2, ly + 0.2)
        if net in vertical:
            connect(net, min(xs) if vertical[net] < min(xs) else max(xs), ly)
    return lines


def tap(device, net, x1, x2, y):
    # Strap a 1 um tie strip to its supply
    place(device, {"w": f"{x2 - x1:g}u", "l": "1u"}, x1, y)
    rect("Metal2", x1 + 0.3, y + 0.3, x2 - 0.3, y + 0.7)
    x = x1 + 0.6
    while x < x2 - 0.5:
        via1(x, y + 0.5)
        x += 1.5
    connect(net, x1 + 0.3, y + 0.5)


# Fold sinks, common-centroid over four rows
sinks = {"A": "FOLDA", "B": "FOLDB"}
for y, fingers in ((3.0, "ABB"), (8.0, "BAA"), (13.0, "BAA"), (18.0, "ABB")):
    columns, gates = interdigitate(fingers, sinks, "VSS", {"A": "VBN", "B": "VBN"})
    row("nmos", "left", y, dummies(8, 3, columns, gates, "VSS"),
        {"FOLDA": 0.55, "VSS": 1.5, "FOLDB": 2.45}, {"VBN": ("bottom", 0)})

# Stage-two mirror and output NMOS
columns, gates = interdigitate("ABBA", {"A": "N2", "B": "V2"}, "VSS", {"A": "N2", "B": "N2"})
row("nmos", "right", 25.0,
    dummies(2, 8, columns, gates, "VSS") + [segment(0.25, 11, "VSS VOUT VSS VOUT VSS", "V2 V2 V2 V2")],
    {"VSS": 1.0, "N2": 3.0, "V2": 5.0, "VOUT": 10.2}, {"N2": ("top", 0), "V2": ("bottom", 0)})

# Stage-one NMOS cascodes, MN4 on both sides of MN3
row("nmos", "right", 37.2,
    [segment(1, 4, "VSS VSS", "-", dummy=True), segment(1, 4, "FOLDA V1", "VBNC"),
     segment(1, 4, "MIR FOLDB MIR", "VBNC VBNC"), segment(1, 4, "V1 FOLDA", "VBNC"),
     segment(1, 4, "VSS VSS", "-", dummy=True)],
    {"VSS": 0.45, "FOLDA": 1.225, "V1": 2.0, "MIR": 2.775, "FOLDB": 3.55}, {"VBNC": ("bottom", 0)})

# MP21 and MP30 in one row, ratio 1:5 in two-finger units
units = "BBBABBBBABBB"
columns, gates = interdigitate("".join(u * 2 for u in units), {"A": "N2", "B": "VOUT"}, "VDD",
                               {"A": "V1", "B": "V1"}, first="source")
OUTPUT_Y = 46.8
row("pmos", "right", OUTPUT_Y,
    dummies(0.5, 4, columns, gates, "VDD") + [segment(2, 6.5, "VDD V2 VDD V2 VDD", "VBP VBP VBP VBP")],
    {"VDD": 0.6, "N2": 1.8, "VOUT": 3.0, "V2": 5.6}, {"V1": ("top", 0), "VBP": ("bottom", 0)})

# Input pair over two rows, tail device beside the upper row
pair = {"A": "FOLDA", "B": "FOLDB"}
inputs = {"A": "INP", "B": "INM"}
pair_tracks = {"VDD": 0.8, "TAIL": 2.6, "FOLDA": 5.5, "FOLDB": 8.0}
pair_buses = {"INP": ("top", 0), "INM": ("bottom", 0), "VBP": ("bottom", 1)}
tail = segment(2, 4, "VDD TAIL VDD TAIL VDD", "VBP VBP VBP VBP")
X_PAIR = X0 + 0.3 + len(tail["gates"]) * 2.38 + 1.0
columns, gates = interdigitate("BAABBAABBA", pair, "TAIL", inputs)
row("pmos", X_PAIR, 54.6, dummies(2, 10, columns, gates, "VDD"), pair_tracks, pair_buses)
columns, gates = interdigitate("ABBAABBAAB", pair, "TAIL", inputs)
row("pmos", "left", 69.0, [tail] + dummies(2, 10, columns, gates, "VDD"), pair_tracks, pair_buses)

# Load mirror between its cascodes
columns, gates = interdigitate("AB", {"A": "PSA", "B": "PSB"}, "VDD", {"A": "MIR", "B": "MIR"})
LOAD_Y = 80.8
row("pmos", "right", LOAD_Y,
    dummies(1, 8, "MIR PSA", "VBPC", "VDD")[:-1] + dummies(2, 8, columns, gates, "VDD")
    + dummies(1, 8, "PSB V1", "VBPC", "VDD")[1:],
    {"VDD": 0.8, "MIR": 2.3, "PSA": 3.8, "PSB": 5.3, "V1": 6.8},
    {"MIR": ("top", 0), "VBPC": ("bottom", 0)})

# Substrate and well ties, rails
W = 129.6
tap("ptap1", "VSS", X0, X1, 0.3)
tap("ptap1", "VSS", X0, X1, 22.5)
tap("ptap1", "VSS", X0, X1, 42.6)
tap("ntap1", "VDD", X0, X1, 44.6)
tap("ntap1", "VDD", X0, vertical["TAIL"] - 0.9, 66.0)
tap("ntap1", "VDD", X0, X1, 90.2)
rect("NWell", X0 - 1.0, 44.0, X1 + 1.0, 91.6)
rect("Metal2", 0, 0, W, 1.6)
rect("Metal2", 0, 89.95, X1 + 1.0, 91.45)
reach["VSS"].append(0.8)

# Cm: bottom plate on VOUT, top plate on v1, beside the stage-one rows
CX = 67.4
place("cmim", {"w": "61u", "l": "61u"}, CX + 0.6, 44.2)
v1_y = LOAD_Y + 6.8
stack(vertical["V1"], v1_y, 2, 6)
rect("TopMetal1", vertical["V1"], v1_y - 1.05, CX + 2.0, v1_y + 1.05)
vout_y = OUTPUT_Y + 3.0
stack(vertical["VOUT"], vout_y, 2, 5)
rect("Metal5", vertical["VOUT"], vout_y - 0.45, CX + 1.0, vout_y + 0.45)

# Ca below, its bottom plate to the VSS rail
place("cmim", {"w": "36.5u", "l": "36.5u"}, CX + 25.1, 3.0)
stack(CX + 34.0, 0.8, 2, 5)
rect("Metal5", CX + 33.55, 0.35, CX + 34.45, 3.0)

# Ra as one straight bar between Ca and Cm, v2 at the channel end
ra_x, ra_y = CX + 50.0, 41.1
place("rhigh", {"w": "1u", "l": "49u", "b": 0}, ra_x, ra_y, rotation=1)
rect("Metal1", ra_x + 0.15, ra_y + 0.02, ra_x + 2.05, ra_y + 0.98)
stack(ra_x + 1.6, ra_y + 0.5, 1, 6)
rect("TopMetal1", ra_x + 0.55, 39.0, ra_x + 2.65, ra_y + 0.5)
rect("Metal1", CX - 1.0, ra_y + 0.02, ra_x - 49.15, ra_y + 0.98)
via1(CX - 0.8, ra_y + 0.5)
connect("V2", CX - 0.8, ra_y + 0.5)

# Channel verticals, ports down to the bottom edge
for net, ys in reach.items():
    low = 0.0 if net in PORTS else min(ys) - 0.35
    half = WIDE.get(net, 0.4) / 2
    rect("Metal1", vertical[net] - half, low, vertical[net] + half, max(ys) + 0.35)
for net in PORTS:
    top.shapes(layer["Metal1.text"]).insert(pya.DText(net, pya.DTrans(vertical[net], 0.3)))
top.shapes(layer["Metal2.text"]).insert(pya.DText("VSS", pya.DTrans(0.5, 0.8)))
top.shapes(layer["Metal2.text"]).insert(pya.DText("VDD", pya.DTrans(0.5, 90.7)))

# Write the layout and its picture
os.makedirs(os.path.dirname(GDS), exist_ok=True)
layout.write(GDS)
print(f"tidbuf_core: wrote {GDS}, {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")
view = pya.LayoutView()
view.show_layout(layout, False)
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(PNG, 1100, 900)
print(f"tidbuf_core: wrote {PNG}")

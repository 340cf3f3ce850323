# tidbuf_core layout
#
# Rows, bottom to top (finger width x length, fingers including dummies)
#   fold1-5   MN5/MN6 fold sinks        3 x 8      5 rows of 6, ABBA BAAB ABBA BAAB ABBA
#   cascn     MN4/MN3 fold cascodes     4 x 1      14, two-finger units ABBAAB
#   mirror    MN22/MN23 | MK | M3 | MH  8 x 2, 6 ABBA | 4 x 0.25 | 11 x 0.25, 4 | 6 x 0.5, 2, RH
#   output    MP21/MP30 | MP24 | MI     4 x 0.5, 36 (1:7.5 in pairs) | 6.5 x 2, 4 | 2 x 2
#   pairb     MP1/MP2                   10 x 2, 12, BAABBAABBA
#   paira     MP0 | MP1/MP2             4 x 2, 4 | 10 x 2, 12, ABBAABBAAB
#   cascp     MP5/MP6 load cascodes     8 x 1, 8, ABBAAB
#   load      MP3/MP4 load mirror       8 x 3, 8, ABBAAB
# Column right of the channel, in line with the rows
#   mirror    MIN | MR22/MR23 | MR3     replicas of stage two and three
#   output    MR24 | MR21 | MR30 | MIP
#   switch    MS1N, MH1N under MS1P, MH1P (own NWell on CM2)
# Metal1 runs vertically in the channels, Metal2 horizontally over the rows.
# XCR sits under the column, Ra, Ca, Ca2 and the Ca2 switch right of it, Cm2
# above them and Cm above the rows. This script also writes
# doc/tidbuf_core_layout.png.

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


def segment(l, w, columns, gates, dummy=False, diode=False, bus=None):
    return {"l": l, "w": w, "columns": columns.split() if isinstance(columns, str) else columns,
            "gates": gates.split() if isinstance(gates, str) else gates, "dummy": dummy, "diode": diode,
            "bus": bus}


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


def span(segments):
    widths = [0.3 + len(s["gates"]) * (s["l"] + 0.38) for s in segments]
    gaps = [0.4 if a["dummy"] or b["dummy"] else 1.0 for a, b in zip(segments, segments[1:])]
    return widths, gaps, sum(widths) + sum(gaps)


# Fold sinks set the width of the rows
X0 = 17.4
sinks = {"A": "FOLDA", "B": "FOLDB"}
FOLD = [dummies(8, 3, *interdigitate(pattern, sinks, "VSS", {"A": "VBN", "B": "VBN"}), "VSS")
        for pattern in ("ABBA", "BAAB", "ABBA", "BAAB", "ABBA")]
X1 = X0 + span(FOLD[0])[2]

# Left channel, VDD and VSS on one track
LEFT = ["INP", "INM", "VBP", "VBPC", "VBNC", "VBN", "MIR", "PSA", "PSB", "FOLDA", "FOLDB"]
vertical = {"VDD": 1.0, "VSS": 1.0}
for index, net in enumerate(LEFT):
    vertical[net] = 3.0 + 1.2 * index

# Right channel, VOUT three tracks from v1 and v2
for index, net in enumerate(["V1", "V2", "N2", "SG", "VOUT"]):
    vertical[net] = X1 + 1.5 + 1.5 * index
vertical["TAIL"] = X0 + 41.98  # just right of the pair rows
XC0 = vertical["VOUT"] + 1.7

# Column channel right of the column devices
mini = {}
for index, net in enumerate(["RANGEB", "RANGE", "V1REP", "V2REP", "N2R", "CM2"]):
    mini[net] = XC0 + 11.2 + 1.2 * index
mini["VSS"] = mini["CM2"] + 1.4
WIDTH = {vertical["VDD"]: 2.0, vertical["VOUT"]: 1.0, mini["VSS"]: 0.8}
reach = {}


def connect(net, x, y, channel=vertical, half=0.2):
    # Run a Metal2 line to the vertical
    if net not in channel:
        return
    vx = channel[net]
    thick = WIDTH.get(vx, 0.4) > 0.9
    end = 0.55 if thick else 0.2
    rect("Metal2", min(x, vx) - end, y - half, max(x, vx) + end, y + half)
    for dx in ((-0.3, 0.3) if thick else (0,)):
        via1(vx + dx, y)
    reach.setdefault((net, vx), []).append(y)


def row(device, x, y, segments, tracks, buses, channel=vertical, wide=()):
    # Bottom-aligned segments; tracks and buses are y offsets from the row
    widths, gaps, total = span(segments)
    x = {"left": X0, "right": X1 - total}.get(x, x)
    positions, lines = [], {}
    for index, (seg, width, gap) in enumerate(zip(segments, widths, gaps + [0])):
        l, w, columns, gates = seg["l"], seg["w"], seg["columns"], seg["gates"]
        assert len(columns) == len(gates) + 1
        if device == "pmos" and index and gaps[index - 1] < 0.8:
            # Fill the pSD notch beside a dummy (pSD.b)
            low = min(w, segments[index - 1]["w"])
            rect("pSD", x - gaps[index - 1] - 0.18, y - 0.3, x + 0.18, y + low + 0.3)
        place(device, {"w": f"{round(w * len(gates), 3):g}u", "l": f"{l:g}u", "ng": len(gates)}, x, y)
        positions.append(x)
        pitch = l + 0.38

        # Drop a via from every column onto its net's track
        # A track above a narrow device is reached by a Metal1 stub on the column.
        for i, net in enumerate(columns):
            if net not in tracks:
                continue
            cx = x + 0.15 + i * pitch
            ty = y + tracks[net]
            if tracks[net] > w - 0.16:
                rect("Metal1", cx - 0.08, y + w - 0.1, cx + 0.08, ty)
            rect("Metal1", cx - 0.115, ty - 0.155, cx + 0.115, ty + 0.155)
            via1(cx, ty)
            lines.setdefault((net, ty), []).append(cx)

        # Contact each gate at its bus, or strap a dummy to its outer column
        for i, net in enumerate(gates):
            g0 = x + 0.34 + i * pitch
            gx = g0 + l / 2
            side, level = ("top", 0) if net == "-" else seg["bus"] or buses[net]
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
                continue
            via1(gx, gy)
            lines.setdefault((net, gy), []).append(gx)

            # Strap a diode's drain to its gate contact
            for j in (i, i + 1):
                if seg["diode"] and columns[j] == net:
                    cx = x + 0.15 + j * pitch
                    edge = y + w - 0.2 if side == "top" else y + 0.2
                    rect("Metal1", cx - 0.08, min(edge, gy), cx + 0.08, max(edge, gy))
                    rect("Metal1", min(cx, gx) - 0.08, gy - 0.155, max(cx, gx) + 0.08, gy + 0.155)
        x += width + gap

    # Run each track and bus along its vias and on to the channel
    for (net, ly), xs in lines.items():
        half = 0.3 if net in wide else 0.2
        rect("Metal2", min(xs) - 0.2, ly - half, max(xs) + 0.2, ly + half)
        if net in channel:
            connect(net, min(xs) if channel[net] < min(xs) else max(xs), ly, channel, half)
    return positions, lines


def tap(device, x1, x2, y, net=None, channel=vertical):
    # Strap a 1 um tie strip, and run it to its supply
    place(device, {"w": f"{round(x2 - x1, 2):g}u", "l": "1u"}, x1, y)
    rect("Metal2", x1 + 0.3, y + 0.3, x2 - 0.3, y + 0.7)
    x = x1 + 0.6
    while x < x2 - 0.5:
        via1(x, y + 0.5)
        x += 1.5
    if net:
        connect(net, x1 + 0.3, y + 0.5, channel)


# Row heights
FOLD_Y = (3.0, 8.0, 13.0, 18.0, 23.0)
CASCN_Y, MIRROR_Y, OUTPUT_Y = 29.5, 35.5, 51.5
PAIRB_Y, PAIRA_Y, CASCP_Y, LOAD_Y = 59.3, 73.7, 85.0, 94.7
PTAP_Y, NTAP_Y, TOP_Y = 47.3, 49.3, 104.0
SWITCH_Y = 61.2

# Fold sinks, common-centroid in every row
for y, segments in zip(FOLD_Y, FOLD):
    row("nmos", "left", y, segments, {"FOLDA": 0.55, "VSS": 1.5, "FOLDB": 2.45}, {"VBN": ("bottom", 0)})

# Fold cascodes, two-finger units with the drain inside
units = {"A": segment(1, 4, "FOLDA V1 FOLDA", "VBNC VBNC"), "B": segment(1, 4, "FOLDB MIR FOLDB", "VBNC VBNC")}
edge = segment(1, 4, "VSS VSS", "-", dummy=True)
row("nmos", "right", CASCN_Y, [edge] + [units[u] for u in "ABBAAB"] + [edge],
    {"VSS": 0.45, "FOLDA": 1.225, "V1": 2.0, "MIR": 2.775, "FOLDB": 3.55}, {"VBNC": ("bottom", 0)})

# Stage-two mirror, M3 with its copy MK, and the slew helper MH
columns, gates = interdigitate("ABBA", {"A": "N2", "B": "V2"}, "VSS", {"A": "N2", "B": "N2"})
mirror = dummies(2, 8, columns, gates, "VSS") + [
    segment(0.25, 4, "VSS SG", "V2"), segment(0.25, 11, "VSS VOUT VSS VOUT VSS", "V2 V2 V2 V2"),
    segment(0.5, 6, "SH VDD SH", "SG SG", bus=("bottom", 1))]
positions, _ = row("nmos", X1 - span(mirror)[2] - 2.6, MIRROR_Y, mirror,
                   {"VSS": 1.0, "SG": 2.0, "N2": 3.0, "SH": 4.0, "V2": 5.0, "VOUT": 10.2},
                   {"N2": ("top", 0), "V2": ("bottom", 0), "SG": ("top", 1)}, wide=("VSS", "VOUT"))
MH_X = positions[-1]

# Helper drain straight up to the VDD tie, degeneration RH to VOUT
# MH and RH carry up to 250 uA while the output slews up, so their joints get two vias.
rect("Metal1", MH_X + 0.95, MIRROR_Y + 0.2, MH_X + 1.53, NTAP_Y + 0.5)
source_y = MIRROR_Y + 4.0
rect("Metal1", MH_X - 0.45, source_y - 0.155, MH_X + 0.23, source_y + 0.155)
via1(MH_X - 0.3, source_y)
RH_X = MH_X + 3.3
place("rhigh", {"w": "1u", "l": "0.7u", "b": 0}, RH_X, source_y + 0.28)
rect("Metal2", MH_X - 0.45, source_y - 0.3, RH_X + 0.95, source_y + 0.3)
vout_y = MIRROR_Y + 10.2
rect("Metal1", RH_X + 0.1, source_y + 1.13, RH_X + 0.9, vout_y + 0.3)
for dx in (0.25, 0.75):
    via1(RH_X + dx, source_y)
    via1(RH_X + dx, vout_y)

# Output row, MP21 and MP30 1:7.5 in two-finger units, MI at the end
units = "BBBBABBBBBBBABBBB"
columns, gates = interdigitate("".join(u * 2 for u in units), {"A": "N2", "B": "VOUT"}, "VDD",
                               {"A": "V1", "B": "V1"}, first="source")
row("pmos", "right", OUTPUT_Y,
    dummies(0.5, 4, columns, gates, "VDD")
    + [segment(2, 6.5, "VDD V2 VDD V2 VDD", "VBP VBP VBP VBP"), segment(2, 2, "VDD SG", "VBP")],
    {"VDD": 0.5, "SG": 1.3, "N2": 2.1, "VOUT": 3.1, "V2": 5.6}, {"V1": ("top", 0), "VBP": ("bottom", 0)},
    wide=("VDD", "VOUT"))

# Input pair over two rows, tail device beside the upper row
pair = {"A": "FOLDA", "B": "FOLDB"}
inputs = {"A": "INP", "B": "INM"}
pair_tracks = {"VDD": 0.8, "TAIL": 2.6, "FOLDA": 5.5, "FOLDB": 8.0}
pair_buses = {"INP": ("top", 0), "INM": ("bottom", 0), "VBP": ("bottom", 1)}
tail = segment(2, 4, "VDD TAIL VDD TAIL VDD", "VBP VBP VBP VBP")
X_PAIR = X0 + 0.3 + len(tail["gates"]) * 2.38 + 1.0
columns, gates = interdigitate("BAABBAABBA", pair, "TAIL", inputs)
row("pmos", X_PAIR, PAIRB_Y, dummies(2, 10, columns, gates, "VDD"), pair_tracks, pair_buses)
columns, gates = interdigitate("ABBAABBAAB", pair, "TAIL", inputs)
row("pmos", "left", PAIRA_Y, [tail] + dummies(2, 10, columns, gates, "VDD"), pair_tracks, pair_buses)

# Load cascodes, one finger per unit
units = {"A": segment(1, 8, "PSA MIR", "VBPC"), "B": segment(1, 8, "PSB V1", "VBPC")}
edge = segment(1, 8, "VDD VDD", "-", dummy=True)
row("pmos", "right", CASCP_Y, [edge] + [units[u] for u in "ABBAAB"] + [edge],
    {"VDD": 0.6, "PSA": 2.0, "PSB": 3.4, "MIR": 4.8, "V1": 6.2}, {"VBPC": ("top", 0)})

# Load mirror
columns, gates = interdigitate("ABBAAB", {"A": "PSA", "B": "PSB"}, "VDD", {"A": "MIR", "B": "MIR"})
row("pmos", "left", LOAD_Y, dummies(3, 8, columns, gates, "VDD"),
    {"VDD": 1.0, "PSA": 3.0, "PSB": 5.0}, {"MIR": ("bottom", 0)})

# Replica NMOS and the RANGE inverter's NMOS in line with the stage-two mirror
replica_n = [segment(0.13, 1, "VSS RANGEB", "RANGE"), segment(2, 4, "N2R VSS V2REP", "N2R N2R", diode=True),
             segment(0.25, 4, "VSS V1REP", "V2REP")]
row("nmos", XC0, MIRROR_Y, replica_n, {"VSS": 0.25, "RANGEB": 1.2, "V1REP": 2.2, "V2REP": 3.0},
    {"RANGE": ("bottom", 1), "N2R": ("top", 0), "V2REP": ("bottom", 0)}, mini)

# Replica PMOS and the inverter's PMOS in line with the output row, VDD and VBP shared
replica_p = [segment(2, 6.5, "VDD V2REP", "VBP"), segment(0.5, 4, "VDD N2R", "V1REP"),
             segment(0.5, 5.45, "VDD V1REP VDD", "V1REP V1REP", diode=True, bus=("top", 0.5)),
             segment(0.13, 2, "VDD RANGEB", "RANGE")]
row("pmos", XC0, OUTPUT_Y, replica_p, {"VDD": 0.5, "RANGEB": 1.4, "N2R": 3.4, "V2REP": 5.4},
    {"VBP": ("bottom", 0), "V1REP": ("top", 0), "RANGE": ("bottom", 0)},
    dict(mini, VDD=vertical["VDD"], VBP=vertical["VBP"]), wide=("VDD",))

# Cm2 switch, MS1P mirrored over MS1N with their gate buses facing
# MH1P's RANGE bus lies on MS1N's, so both gate wires run between the rows.
switch = dict(mini, V1=vertical["V1"])
switch_n = [segment(0.13, 8, "CM2 V1 CM2 V1 CM2", "RANGE RANGE RANGE RANGE"), segment(0.13, 1, "CM2 V1REP", "RANGEB")]
switch_p = [segment(0.13, 8, "CM2 V1 CM2 V1 CM2", "RANGEB RANGEB RANGEB RANGEB"), segment(0.13, 1, "CM2 V1REP", "RANGE")]
row("nmos", XC0, SWITCH_Y, switch_n, {"V1": 1.0, "CM2": 3.0, "V1REP": 5.0},
    {"RANGE": ("top", 0), "RANGEB": ("bottom", 0)}, switch)
row("pmos", XC0, SWITCH_Y + 9.8, switch_p, {"V1": 7.0, "CM2": 5.0, "V1REP": 3.0},
    {"RANGEB": ("bottom", 0), "RANGE": ("bottom", 1)}, switch)
SWITCH_W = span(switch_n)[2]

# Substrate and well ties, rails
replica_w = span(replica_p)[2]
tap("ptap1", X0, X1, 0.3, "VSS")
tap("ptap1", X0, X1, 27.2, "VSS")
tap("ptap1", X0, MH_X + 0.6, PTAP_Y, "VSS")
tap("ptap1", MH_X + 2.0, X1, PTAP_Y)
tap("ptap1", XC0, XC0 + span(replica_n)[2], PTAP_Y)
rect("Metal2", X0 + 0.3, PTAP_Y + 0.3, XC0 + span(replica_n)[2] - 0.3, PTAP_Y + 0.7)
tap("ntap1", X0, X1, NTAP_Y, "VDD")
tap("ntap1", XC0, XC0 + replica_w, NTAP_Y)
rect("Metal2", X0 + 0.3, NTAP_Y + 0.3, XC0 + replica_w - 0.3, NTAP_Y + 0.7)
tap("ntap1", X0, vertical["TAIL"] - 0.9, 70.7, "VDD")
tap("ntap1", X0, X1, TOP_Y, "VDD")
tap("ptap1", XC0, XC0 + SWITCH_W, SWITCH_Y - 2.0, "VSS", mini)
tap("ntap1", XC0, XC0 + SWITCH_W, SWITCH_Y + 18.6, "CM2", mini)
rect("NWell", X0 - 1.0, NTAP_Y - 0.6, X1 + 1.0, TOP_Y + 1.6)
rect("NWell", XC0 - 0.6, NTAP_Y - 0.6, XC0 + replica_w + 0.6, OUTPUT_Y + 7.1)
rect("NWell", XC0 - 0.6, SWITCH_Y + 9.1, XC0 + SWITCH_W + 0.6, SWITCH_Y + 19.9)
rect("Metal2", 0, TOP_Y - 0.25, X1 + 1.0, TOP_Y + 1.25)
reach[("VSS", vertical["VSS"])].append(0.8)
reach[("VSS", mini["VSS"])].append(0.8)
via1(mini["VSS"], 0.8)

# XCR under the column, top plate on V2REP
place("cmim", {"w": "18u", "l": "18u"}, XC0, 2.6)
stack(mini["V2REP"], 24.5, 1, 6)
rect("TopMetal1", mini["V2REP"] - 1.05, 19.5, mini["V2REP"] + 1.05, 24.5)
reach[("V2REP", mini["V2REP"])].append(24.5)

# Ra as one straight bar, v2 over the column on Metal3 at its top end
RA_X = mini["VSS"] + 1.5
ra_top = 55.7
place("rhigh", {"w": "1u", "l": "49u", "b": 0}, RA_X, ra_top - 49.28)
stack(RA_X + 0.5, ra_top, 1, 3)
stack(vertical["V2"], ra_top, 1, 3)
rect("Metal3", vertical["V2"], ra_top - 0.25, RA_X + 0.5, ra_top + 0.25)
reach[("V2", vertical["V2"])].append(ra_top)

# Ca right of Ra, its top plate on the lower end of Ra
CA_X = RA_X + 3.0
place("cmim", {"w": "36.5u", "l": "36.5u"}, CA_X, 2.6)
ra_low = ra_top - 50.5
stack(RA_X + 0.5, ra_low, 1, 6)
rect("Metal1", RA_X + 0.02, ra_low, RA_X + 0.98, ra_top - 49.28 - 0.15)
rect("TopMetal1", RA_X + 0.5, ra_low - 1.05, CA_X + 1.5, ra_low + 1.05)

# Ca2 beside Ca
CA2_X = CA_X + 38.7
place("cmim", {"w": "57.8u", "l": "57.8u"}, CA2_X, 2.6)

W = CA2_X + 58.4
rect("Metal2", 0, 0, W, 1.6)

# Bottom plates of XCR, Ca and Ca2 down to the VSS rail
for x in (XC0, CA_X, CA2_X):
    stack(x + 1.0, 0.8, 2, 5)
    rect("Metal5", x + 0.55, 0.35, x + 1.45, 2.6)

# Ca2 switch and hold above Ca, next to Ca2
S3_X, S3_Y = CA_X + 1.5, 43.0
hold = [segment(0.13, 1, "V2REP CA2", "RANGEB"), segment(0.13, 4, "CA2 RAC CA2", "RANGE RANGE")]
positions, _ = row("nmos", S3_X, S3_Y, hold, {"CA2": 1.0, "V2REP": 2.0, "RAC": 3.0},
                   {"RANGEB": ("bottom", 0), "RANGE": ("top", 0)}, mini)
tap("ptap1", S3_X, S3_X + span(hold)[2], S3_Y - 2.2, "VSS", mini)
rac_x = S3_X + span(hold)[2] + 1.6
rect("Metal2", positions[1], S3_Y + 2.8, rac_x, S3_Y + 3.2)
stack(rac_x, S3_Y + 3.0, 2, 6)
rect("TopMetal1", rac_x - 1.05, 38.0, rac_x + 1.05, S3_Y + 3.0)
ca2_x = rac_x + 4.0
rect("Metal2", positions[1], S3_Y + 0.8, ca2_x, S3_Y + 1.2)
stack(ca2_x, S3_Y + 1.0, 2, 6)
rect("TopMetal1", ca2_x, S3_Y - 0.05, CA2_X + 1.5, S3_Y + 2.05)

# Cm2 above Ca and Ca2 as four squares of a quarter of its area, top plate from the switch
# MIM.g allows at most 5625 um2 in one MIM, so one 96.6 um square cannot be drawn.
CM2_X, CM2_Y = W - 99.1, TOP_Y + 64.2 - 99.1  # top level with Cm
for i in range(2):
    for j in range(2):
        place("cmim", {"w": "48.3u", "l": "48.3u"}, CM2_X + 0.6 + 49.6 * i, CM2_Y + 0.6 + 49.6 * j)
rect("Metal5", CM2_X, CM2_Y, W, CM2_Y + 99.1)
for middle in (CM2_Y + 25.0, CM2_Y + 74.6):
    rect("TopMetal1", CM2_X + 48.0, middle - 2.0, CM2_X + 51.1, middle + 2.0)
for middle in (CM2_X + 25.0, CM2_X + 74.6):
    rect("TopMetal1", middle - 2.0, CM2_Y + 48.0, middle + 2.0, CM2_Y + 51.1)
cm2_y = SWITCH_Y + 21.8
stack(mini["CM2"], cm2_y, 1, 6)
rect("TopMetal1", mini["CM2"], cm2_y - 1.05, CM2_X + 1.5, cm2_y + 1.05)
reach[("CM2", mini["CM2"])].append(cm2_y)

# Cm above the rows, anchored at its right edge; top plate on v1
cm = 68.0
place("cmim", {"w": f"{cm:g}u", "l": f"{cm:g}u"}, 61.6 - cm, TOP_Y + 2.6)
v1_y = TOP_Y + 8.5
stack(vertical["V1"], v1_y, 1, 6)
rect("TopMetal1", 59.5, v1_y - 1.05, vertical["V1"], v1_y + 1.05)
reach[("V1", vertical["V1"])].append(v1_y)

# VOUT up to both bottom plates on Metal3, then across on Metal5
riser_y = OUTPUT_Y + 6.5
bridge_y = TOP_Y + 5.0
stack(vertical["VOUT"], riser_y, 1, 3)
rect("Metal3", vertical["VOUT"] - 1.0, riser_y - 0.45, vertical["VOUT"] + 1.0, bridge_y + 1.0)
stack(vertical["VOUT"], bridge_y, 3, 5)
rect("Metal5", 61.2, bridge_y - 1.0, CM2_X + 1.0, bridge_y + 1.0)
reach[("VOUT", vertical["VOUT"])].append(riser_y)

# Channel verticals, ports down to the bottom edge
PORTS = {net: vertical[net] for net in ("INP", "INM", "VBP", "VBPC", "VBNC", "VBN", "VOUT")}
PORTS["RANGE"] = mini["RANGE"]
for (net, vx), ys in reach.items():
    low = 0.0 if PORTS.get(net) == vx else min(ys) - 0.35
    half = WIDTH.get(vx, 0.4) / 2
    rect("Metal1", vx - half, low, vx + half, max(ys) + 0.35)
for net, vx in PORTS.items():
    top.shapes(layer["Metal1.text"]).insert(pya.DText(net, pya.DTrans(vx, 0.3)))
top.shapes(layer["Metal2.text"]).insert(pya.DText("VSS", pya.DTrans(0.5, 0.8)))
top.shapes(layer["Metal2.text"]).insert(pya.DText("VDD", pya.DTrans(0.5, TOP_Y + 0.5)))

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
view.save_image(PNG, 1000, 860)
print(f"tidbuf_core: wrote {PNG}")

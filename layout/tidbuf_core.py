# tidbuf_core layout
#
# Rows, bottom to top (finger width x length, fingers including dummies)
#   sinks1-10 MNR, MR24, MN24 on VBN     3 x 8      10 rows of 6 or fewer, taps every 4 or 5 rows
#   fold1-5   MN5/MN6 fold sinks        3 x 8      5 rows of 6, ABBA BAAB ABBA BAAB ABBA
#   cascn     MN4/MN3 fold cascodes     4 x 1      14, two-finger units ABBAAB
#   mirror    RH, MH | MK | MN3 | MN21  6 x 0.5, 2 | 4 x 0.25 | 4 x 0.25, 10 | 2 x 4, 6
#   output    MI | MPR/MP30 | MP22/MP23 2 x 2 | 4 x 0.5, 36 (1:7.5 in pairs) | 4 x 1, 10 ABBA
#   pairb     MP1/MP2                   10 x 2, 12, BAABBAABBA
#   paira     MP0 | MP1/MP2             4 x 2, 4 | 10 x 2, 12, ABBAABBAAB
#   cascp     MP5/MP6 load cascodes     8 x 1, 8, ABBAAB
#   load      MP3/MP4 load mirror       8 x 3, 8, ABBAAB
# Column right of the channel, in line with the rows
#   mirror    MIN | MR21/MRD | MRZ      replica of stage two and its hold level
#   output    MRS | MR22/MR23 | MIP
#   switch    MS1N, MH1N under MS1P, MH1P (own NWell on CM2), XRH1 beside them
# Metal1 runs vertically in the channels, Metal2 horizontally over the rows.
# Right of the column: Ra, Ca and Ca2 at the bottom, the XRB string and XRT
# above them, then XCC and XCZ, and Cm2 at the top. Cm sits above the rows.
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


def net_label(name, net, x, y):
    top.shapes(layer[name + ".text"]).insert(pya.DText(net, pya.DTrans(snap(x), snap(y))))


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


def sinks(pattern, drain):
    # VBN sinks in two-finger units between VSS columns
    columns, gates = interdigitate(pattern, drain, "VSS", {device: "VBN" for device in drain}, first="source")
    return dummies(8, 3, columns, gates, "VSS")


# Fold sinks set the width of the rows
X0 = 17.4
folds = {"A": "FOLDA", "B": "FOLDB"}
FOLD = [dummies(8, 3, *interdigitate(pattern, folds, "VSS", {"A": "VBN", "B": "VBN"}), "VSS")
        for pattern in ("ABBA", "BAAB", "ABBA", "BAAB", "ABBA")]
X1 = X0 + span(FOLD[0])[2]

# Left channel, VDD and VSS on one track
LEFT = ["INP", "INM", "VBP", "VBPC", "VBNC", "VBN", "MIR", "PSA", "PSB", "FOLDA", "FOLDB"]
vertical = {"VDD": 1.0, "VSS": 1.0}
for index, net in enumerate(LEFT):
    vertical[net] = 3.0 + 1.2 * index

# Right channel, VOUT at the far end from v1 and v2
for index, net in enumerate(["V1", "V2", "N2", "SG", "VB30", "VOUT"]):
    vertical[net] = X1 + 1.5 + 1.5 * index
XC0 = vertical["VOUT"] + 1.7

# Column channel right of the column devices
mini = {}
for index, net in enumerate(["RANGEB", "RANGE", "V1REP", "N2R", "VZ", "V1H", "CM2"]):
    mini[net] = XC0 + 14.0 + 1.2 * index
mini["VSS"] = mini["CM2"] + 1.4
XR0 = mini["VSS"] + 1.5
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
        for dy in ((-0.25, 0.25) if thick and half > 0.45 else (0,)):
            via1(vx + dx, y + dy)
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
        # A track above or below a narrow device is reached by a Metal1 stub on the column.
        for i, net in enumerate(columns):
            if net not in tracks:
                continue
            cx = x + 0.15 + i * pitch
            ty = y + tracks[net]
            if tracks[net] > w - 0.16:
                rect("Metal1", cx - 0.08, y + w - 0.1, cx + 0.08, ty)
            elif tracks[net] < 0.16:
                rect("Metal1", cx - 0.08, ty, cx + 0.08, y + 0.1)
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
        half = 0.5 if net in wide else 0.2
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


def bar(x, y, length):
    # Lay an rhigh bar along x, body from (x, y) to (x + length, y + 0.5)
    place("rhigh", {"w": "0.5u", "l": f"{length:g}u", "b": 0}, x, y + 0.5, rotation=3)
    return x - 0.28, x + length + 0.28, y + 0.25


# Row heights
SINK_Y = (-3.9, 3.0, 8.0, 13.0, 18.0, 23.0, 29.9, 34.9, 39.9, 44.9)
FOLD_Y = (51.8, 56.8, 61.8, 66.8, 71.8)
SINK_TAP_Y = (0.3, 27.2, 49.1, 76.0)
CASCN_Y, MIRROR_Y = 78.3, 84.3
PTAP_Y = MIRROR_Y + 7.4
NTAP_Y = PTAP_Y + 2.0
OUTPUT_Y = NTAP_Y + 3.6
PAIRB_Y = OUTPUT_Y + 7.8
PAIRA_Y, CASCP_Y, LOAD_Y, TOP_Y = PAIRB_Y + 14.4, PAIRB_Y + 25.7, PAIRB_Y + 35.4, PAIRB_Y + 44.7
SWITCH_Y = OUTPUT_Y + 9.7

# VBN sinks of stage two, stage three's bias and the replica
SINKS = [sinks("DDDD", {"D": "VB30"}), sinks("EEE", {"E": "VZ"}), sinks("DDEE", {"D": "VB30", "E": "VZ"}),
         sinks("DDDD", {"D": "VB30"}), sinks("DDDD", {"D": "VB30"})] + [sinks("CCCC", {"C": "V2"})] * 5
sink_channel = dict(vertical, VZ=mini["VZ"])
for y, segments in zip(SINK_Y, SINKS):
    row("nmos", "left", y, segments, {"V2": 0.55, "VB30": 0.55, "VSS": 1.5, "VZ": 2.45},
        {"VBN": ("bottom", 0)}, sink_channel)

# Fold sinks, common-centroid in every row
for y, segments in zip(FOLD_Y, FOLD):
    row("nmos", "left", y, segments, {"FOLDA": 0.55, "VSS": 1.5, "FOLDB": 2.45}, {"VBN": ("bottom", 0)})

# Fold cascodes, two-finger units with the drain inside
units = {"A": segment(1, 4, "FOLDA V1 FOLDA", "VBNC VBNC"), "B": segment(1, 4, "FOLDB MIR FOLDB", "VBNC VBNC")}
edge = segment(1, 4, "VSS VSS", "-", dummy=True)
row("nmos", "right", CASCN_Y, [edge] + [units[u] for u in "ABBAAB"] + [edge],
    {"VSS": 0.45, "FOLDA": 1.225, "V1": 2.0, "MIR": 2.775, "FOLDB": 3.55}, {"VBNC": ("bottom", 0)})

# Slew helper MH, MK, output sink MN3 and stage two's input MN21
# MN21 sits at the channel end so that its v1 bus reaches the channel without
# passing the VOUT drains. MH keeps its drains outside to strap them up to VDD.
RH_L = 3.0
helper_source = 4.26
columns, gates = interdigitate("AAAA", {"A": "N2"}, "VSS", {"A": "V1"}, first="source")
mirror = [segment(0.5, 6, "VDD SH VDD", "SG SG", bus=("top", 0)), segment(0.25, 4, "VSS SG", "V2"),
          segment(0.25, 4, " ".join(["VSS", "VOUT"] * 5 + ["VSS"]), " ".join(["V2"] * 10))]
mirror += dummies(4, 2, columns, gates, "VSS")
mirror_channel = {net: x for net, x in vertical.items() if net != "VOUT"}
mirror_tracks = {"VSS": 0.5, "N2": 1.5, "VOUT": 3.0, "SH": helper_source - 0.21}
positions, _ = row("nmos", "right", MIRROR_Y, mirror, mirror_tracks, {"V1": ("bottom", 0), "V2": ("top", 1)},
                   mirror_channel, wide=("VSS", "VOUT"))
MH_X, MK_X, MN3_X = positions[:3]

# Helper drains up to the VDD tie, away from the gate contacts
# MH and RH carry up to 300 uA while the output slews up, so their joints get two vias.
for x1, x2 in ((MH_X - 0.35, MH_X + 0.23), (MH_X + 1.83, MH_X + 2.41)):
    rect("Metal1", x1, MIRROR_Y + 5.8, x2, NTAP_Y + 0.5)

# Degeneration RH along the row left of MH, VOUT dropped from its outer end
source_y = MIRROR_Y + helper_source
RH_X = MH_X - 1.7 - RH_L
place("rhigh", {"w": "1u", "l": f"{RH_L:g}u", "b": 0}, RH_X, source_y + 0.5, rotation=3)
rect("Metal1", RH_X - 1.0, MIRROR_Y + 2.6, RH_X - 0.15, source_y + 0.48)
rect("Metal2", RH_X - 1.0, MIRROR_Y + 2.5, MN3_X + 1.0, MIRROR_Y + 3.5)
rect("Metal2", RH_X + RH_L + 0.1, source_y - 0.46, MH_X + 1.25, source_y + 0.46)
for dy in (-0.25, 0.25):
    via1(RH_X + RH_L + 0.28, source_y + dy)
for dx in (-0.8, -0.36):
    via1(RH_X + dx, MIRROR_Y + 3.0)
rect("Metal1", MH_X + 0.915, source_y - 0.365, MH_X + 1.145, source_y + 0.365)
via1(MH_X + 1.03, source_y + 0.21)

# MK drain up to the SG bus, stepped clear of its gate contact
jog = MK_X + 1.2
rect("Metal1", MK_X + 0.7, MIRROR_Y + 3.6, jog + 0.08, MIRROR_Y + 3.84)
rect("Metal1", jog - 0.08, MIRROR_Y + 3.6, jog + 0.08, MIRROR_Y + 6.655)
rect("Metal1", jog - 0.115, MIRROR_Y + 6.345, jog + 0.115, MIRROR_Y + 6.655)
via1(jog, MIRROR_Y + 6.5)

# Output row, MPR and MP30 1:7.5 in two-finger units, MI and the stage-two mirror at the ends
units = "BBBBABBBBBBBABBBB"
columns, gates = interdigitate("".join(u * 2 for u in units), {"A": "VB30", "B": "VOUT"}, "VDD",
                               {"A": "VB30", "B": "G30"}, first="source")
output = dummies(0.5, 4, columns, gates, "VDD")
output[0]["diode"] = True
columns, gates = interdigitate("AABBBBAA", {"A": "N2", "B": "V2"}, "VDD", {"A": "N2", "B": "N2"}, first="source")
output = [segment(2, 2, "VDD SG", "VBP")] + output + dummies(1, 4, columns, gates, "VDD")
output[-1]["diode"] = True
positions, lines = row("pmos", "right", OUTPUT_Y, output, {"VDD": 0.5, "VOUT": 3.0, "V2": -1.3, "SG": -2.1},
                       {"G30": ("top", 0), "VB30": ("top", 1), "N2": ("bottom", 0), "VBP": ("bottom", 0)},
                       wide=("VDD", "VOUT"))

# G30 onto Metal3 just past the row, on its way to XCC
g30_y = OUTPUT_Y + 4.5
g30_x = X1 + 0.6
g30_gates = next(xs for (net, _), xs in lines.items() if net == "G30")
rect("Metal2", max(g30_gates), g30_y - 0.2, g30_x + 0.2, g30_y + 0.2)
for dx in (-0.42, 0.0):
    rect("Via2", g30_x + dx - 0.095, g30_y - 0.095, g30_x + dx + 0.095, g30_y + 0.095)

# MN3 drains straight up to MP30's VOUT track
link = MN3_X + 3.3
for y in (MIRROR_Y + 3.0, OUTPUT_Y + 3.0):
    stack(link, y, 2, 3)
rect("Metal3", link - 0.5, MIRROR_Y + 3.0, link + 0.5, OUTPUT_Y + 3.0)

# Input pair over two rows, tail device beside the upper row
pair = {"A": "FOLDA", "B": "FOLDB"}
inputs = {"A": "INP", "B": "INM"}
pair_tracks = {"VDD": 0.8, "TAIL": 2.6, "FOLDA": 5.5, "FOLDB": 8.0}
pair_buses = {"INP": ("top", 0), "INM": ("bottom", 0), "VBP": ("bottom", 1)}
tail = segment(2, 4, "VDD TAIL VDD TAIL VDD", "VBP VBP VBP VBP")
X_PAIR = X0 + 0.3 + len(tail["gates"]) * 2.38 + 1.0
vertical["TAIL"] = X0 + 41.98  # just right of the pair rows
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

# Replica NMOS and the RANGE inverter's NMOS in line with the mirror row
replica_n = [segment(0.13, 1, "VSS RANGEB", "RANGE"),
             segment(4, 2, "N2R VSS V1REP", "V1REP V1REP", diode=True), segment(0.25, 4, "VSS V1REP", "VZ")]
row("nmos", XC0, MIRROR_Y, replica_n, {"VSS": 0.3, "RANGEB": 0.95, "N2R": 1.6, "V1REP": 2.5},
    {"RANGE": ("bottom", 1), "V1REP": ("top", 0), "VZ": ("bottom", 0)}, mini)

# Replica PMOS and the inverter's PMOS in line with the output row, VDD shared
replica_p = [segment(0.5, 4, "VDD V1REP VDD V1REP", "VB30 VB30 VB30"),
             segment(1, 4, "N2R VDD VZ", "N2R N2R", diode=True), segment(0.13, 2, "VDD RANGEB", "RANGE")]
row("pmos", XC0, OUTPUT_Y, replica_p, {"VDD": 0.5, "RANGEB": 1.45, "V1REP": 2.1, "VZ": 3.0},
    {"VB30": ("bottom", 0), "N2R": ("top", 0), "RANGE": ("bottom", 0)},
    dict(mini, VDD=vertical["VDD"], VB30=vertical["VB30"]), wide=("VDD",))

# Cm2 switch, MS1P mirrored over MS1N with their gate buses facing
# MH1P's RANGE bus lies on MS1N's, so both gate wires run between the rows.
switch = dict(mini, V1=vertical["V1"])
switch_n = [segment(0.13, 4, "CM2 V1 CM2", "RANGE RANGE"), segment(0.13, 1, "CM2 V1H", "RANGEB")]
switch_p = [segment(0.13, 4, "CM2 V1 CM2", "RANGEB RANGEB"), segment(0.13, 1, "CM2 V1H", "RANGE")]
row("nmos", XC0, SWITCH_Y, switch_n, {"CM2": 0.4, "V1": 1.6, "V1H": 2.8},
    {"RANGE": ("top", 0), "RANGEB": ("bottom", 0)}, switch)
row("pmos", XC0, SWITCH_Y + 5.8, switch_p, {"V1H": 0.5, "V1": 1.6, "CM2": 2.8},
    {"RANGEB": ("bottom", 0), "RANGE": ("bottom", 1)}, switch)
SWITCH_W = span(switch_n)[2]

# XRH1 beside the switches, V1H at its foot and V1REP at its head
RH1_X = XC0 + 6.0
rh1_low = SWITCH_Y + 2.8
place("rhigh", {"w": "0.5u", "l": "37u", "b": 0}, RH1_X, rh1_low + 0.28)
via1(RH1_X + 0.25, rh1_low)
rh1_high = rh1_low + 37.56
rect("Metal2", RH1_X + 0.05, rh1_high - 0.2, mini["V1REP"] + 0.2, rh1_high + 0.2)
via1(RH1_X + 0.25, rh1_high)
via1(mini["V1REP"], rh1_high)
reach[("V1REP", mini["V1REP"])].append(rh1_high)

# Substrate and well ties, rails
replica_w = span(replica_p)[2]
for y in SINK_TAP_Y:
    tap("ptap1", X0, X1, y, "VSS")
tap("ptap1", X0, MH_X - 0.7, PTAP_Y, "VSS")
tap("ptap1", MH_X + 2.9, X1, PTAP_Y)
tap("ptap1", XC0, XC0 + span(replica_n)[2], PTAP_Y)
rect("Metal2", X0 + 0.3, PTAP_Y + 0.3, XC0 + span(replica_n)[2] - 0.3, PTAP_Y + 0.7)
tap("ntap1", X0, X1, NTAP_Y, "VDD")
tap("ntap1", XC0, XC0 + replica_w, NTAP_Y)
rect("Metal2", X0 + 0.3, NTAP_Y + 0.3, XC0 + replica_w - 0.3, NTAP_Y + 0.7)
tap("ntap1", X0, vertical["TAIL"] - 0.9, PAIRB_Y + 11.4, "VDD")
tap("ntap1", X0, X1, TOP_Y, "VDD")
tap("ptap1", XC0, XC0 + SWITCH_W, SWITCH_Y - 2.0, "VSS", mini)
tap("ntap1", XC0, XC0 + SWITCH_W, SWITCH_Y + 10.6, "CM2", mini)
rect("NWell", X0 - 1.0, NTAP_Y - 0.6, X1 + 1.0, TOP_Y + 1.6)
rect("NWell", XC0 - 0.6, NTAP_Y - 0.6, XC0 + replica_w + 0.6, OUTPUT_Y + 7.1)
rect("NWell", XC0 - 0.6, SWITCH_Y + 5.1, XC0 + SWITCH_W + 0.6, SWITCH_Y + 11.9)
rect("Metal2", 0, TOP_Y - 0.25, X1 + 1.0, TOP_Y + 1.25)
reach[("VSS", vertical["VSS"])].append(0.8)
reach[("VSS", mini["VSS"])].append(0.8)
via1(mini["VSS"], 0.8)

# Ra as one straight bar, v2 over the channel on Metal3 at its top end
RA_X = XR0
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

# Bottom plates of Ca and Ca2 down to the VSS rail
for x in (CA_X, CA2_X):
    stack(x + 1.0, 0.8, 2, 5)
    rect("Metal5", x + 0.55, 0.35, x + 1.45, 2.6)

# XRT and the XRB string as bars over Ca and Ca2
# XRB1 to XRB4 fold back and forth, so that G30 and VB30 both end next to XCC.
BAR_X = CA_X + 2.0
rt_left, rt_right, rt_y = bar(BAR_X, 62.4, 74)
ends = [bar(BAR_X, 63.9 + 1.5 * index, 92) for index in range(4)]
for index, ((left, right, y), (_, _, above)) in enumerate(zip(ends, ends[1:])):
    x = left if index % 2 else right
    rect("Metal1", x - 0.13, y - 0.23, x + 0.13, above + 0.23)
vb30_x, _, vb30_y = ends[0]
string_x, _, string_y = ends[3]

# XRB4 back to the VB30 vertical
via1(vb30_x, vb30_y)
connect("VB30", vb30_x, vb30_y)

# Ca2 switch above Ca, next to Ca2, XRT across both plates
S3_X, S3_Y = rt_left + 1.6, 43.0
hold = [segment(0.13, 4, "CA2 RAC CA2", "RANGE RANGE")]
positions, _ = row("nmos", S3_X, S3_Y, hold, {"CA2": 1.0, "RAC": 3.0}, {"RANGE": ("bottom", 0)}, mini)
tap("ptap1", S3_X, S3_X + span(hold)[2], S3_Y - 2.2, "VSS", mini)
rect("Metal2", rt_left, S3_Y + 2.8, positions[0] + 0.8, S3_Y + 3.2)
stack(rt_left, S3_Y + 3.0, 2, 6)
stack(rt_left, rt_y, 1, 6)
rect("TopMetal1", rt_left - 1.05, 38.0, rt_left + 1.05, rt_y)
ca2_x = S3_X + span(hold)[2] + 1.6
rect("Metal2", positions[0], S3_Y + 0.8, ca2_x, S3_Y + 1.2)
stack(ca2_x, S3_Y + 1.0, 2, 6)
rect("TopMetal1", ca2_x, S3_Y - 0.05, CA2_X + 1.5, S3_Y + 2.05)
stack(rt_right, rt_y, 1, 6)
rect("TopMetal1", rt_right - 1.05, 59.0, rt_right + 1.05, rt_y)
net_label("Metal2", "rac", positions[0] + 0.78, S3_Y + 3.0)
net_label("Metal2", "ca2", positions[0] + 0.15, S3_Y + 1.0)

# XCC above the bars, G30 from XRB1 and from the output row on its bottom plate
XCC_X, XCC_Y = XR0 + 0.6, 73.1
place("cmim", {"w": "52u", "l": "52u"}, XCC_X, XCC_Y)
stack(string_x, string_y, 1, 5)
rect("Metal5", string_x - 0.45, string_y, string_x + 0.45, XCC_Y)
rect("Metal3", g30_x - 0.6, g30_y - 0.25, XR0 - 1.2, g30_y + 0.25)
stack(XR0 - 1.2, g30_y, 3, 5)
rect("Metal5", XR0 - 1.65, g30_y - 0.45, XCC_X, g30_y + 0.45)

# v1 to the top plate of XCC, below the VOUT riser
xcc_v1_y = OUTPUT_Y + 6.6
stack(vertical["V1"], xcc_v1_y, 1, 6)
rect("TopMetal1", vertical["V1"], xcc_v1_y - 1.05, XCC_X + 1.5, xcc_v1_y + 1.05)
reach[("V1", vertical["V1"])].append(xcc_v1_y)

# XCZ beside XCC, VZ under the bars' far end, bottom plate on Ca2's
XCZ_X = XCC_X + 54.2
place("cmim", {"w": "30u", "l": "30u"}, XCZ_X, XCC_Y)
vz_y = XCC_Y - 1.9
rect("Metal2", mini["VZ"] - 0.2, vz_y - 0.2, XCZ_X + 2.0, vz_y + 0.2)
via1(mini["VZ"], vz_y)
reach[("VZ", mini["VZ"])].append(vz_y)
stack(XCZ_X + 2.0, vz_y, 2, 6)
rect("TopMetal1", XCZ_X + 0.95, vz_y, XCZ_X + 3.05, XCC_Y + 1.5)
rect("Metal5", XCZ_X + 8.0, 60.0, XCZ_X + 10.0, XCC_Y)

# Cm2 above XCC and XCZ as four squares of a quarter of its area, top plate from the switch
# MIM.g allows at most 5625 um2 in one MIM, so one 96.6 um square cannot be drawn.
CM2_X, CM2_Y = W - 99.1, XCC_Y + 52.6 + 1.0
for i in range(2):
    for j in range(2):
        place("cmim", {"w": "48.3u", "l": "48.3u"}, CM2_X + 0.6 + 49.6 * i, CM2_Y + 0.6 + 49.6 * j)
rect("Metal5", CM2_X, CM2_Y, W, CM2_Y + 99.1)
for middle in (CM2_Y + 25.0, CM2_Y + 74.6):
    rect("TopMetal1", CM2_X + 48.0, middle - 2.0, CM2_X + 51.1, middle + 2.0)
for middle in (CM2_X + 25.0, CM2_X + 74.6):
    rect("TopMetal1", middle - 2.0, CM2_Y + 48.0, middle + 2.0, CM2_Y + 51.1)
cm2_y = CM2_Y + 3.0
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
riser_y = OUTPUT_Y + 9.0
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
    low = min(ys) - 0.35
    if PORTS.get(net) == vx:
        low = min(low, 0.0)
    half = WIDTH.get(vx, 0.4) / 2
    rect("Metal1", vx - half, low, vx + half, max(ys) + 0.35)
for net, vx in PORTS.items():
    top.shapes(layer["Metal1.text"]).insert(pya.DText(net, pya.DTrans(vx, 0.3)))
top.shapes(layer["Metal2.text"]).insert(pya.DText("VSS", pya.DTrans(0.5, 0.8)))
top.shapes(layer["Metal2.text"]).insert(pya.DText("VDD", pya.DTrans(0.5, TOP_Y + 0.5)))

# Core nets for the benches' probes
for net, vx in (("v1", vertical["V1"]), ("v2", vertical["V2"]), ("vb30", vertical["VB30"]),
                ("cm2", mini["CM2"]), ("v1rep", mini["V1REP"])):
    ys = reach[(net.upper(), vx)]
    net_label("Metal1", net, vx, (min(ys) + max(ys)) / 2)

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
view.save_image(PNG, round(860 * top.dbbox().width() / top.dbbox().height()), 860)
print(f"tidbuf_core: wrote {PNG}")

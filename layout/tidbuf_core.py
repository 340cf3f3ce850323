# tidbuf_core layout
#
# Rows, bottom to top (finger width x length, fingers including dummies)
#   sinks1    MQ31 | MNR on VBN          0.15 x 8 | 2.5 x 8
#   sinks2    MR24 on VBN                3 x 8, 4
#   sinks3-7  MN24 on VBN                3 x 8, 5 rows of 6, taps every 3 or 4 rows
#   fold1-5   MN5/MN6 fold sinks         3 x 8, 5 rows of 6, ABBA BAAB ABBA BAAB ABBA
#   cascn     MN4/MN3 fold cascodes      4 x 1, 14, two-finger units ABBAAB
#   mirror    MQ | MN3 | MK | MF | MN21  1.5 x 8 | 4 x 0.13, 5 | 0.5 x 0.13 | 2 x 0.13, 3 | 2 x 4, 6
#   output    MFS | MPR/MP30 | MP22/MP23 3 x 2, 2 | 4 x 0.5, 25 (MPR at the end) | 4 x 1, 10 ABBA
#   pullup    RS31 | MPR31, MP31 | MKD, MKM, MD | MPU, MA, MB
#                                        4 x 0.13, 2 | 48 + 1 | 3 | 9 + 1 (six MPU units)
#   pairb     MP1/MP2                    10 x 2, 12, BAABBAABBA
#   paira     MP0 | MP1/MP2              4 x 2, 4 | 10 x 2, 12, ABBAABBAAB
#   cascp     MP5/MP6 load cascodes      8 x 1, 8, ABBAAB
#   load      MP3/MP4 load mirror        8 x 3, 8, ABBAAB
# MF sits in an NWell of its own on F, between the mirror row's NMOS.
# Column right of the channel, in line with the rows
#   mirror    MIN | MR21 | MRD | MRZ     replica of stage two and its hold level
#   output    MRS | MR22/MR23 | MIP
#   switch    MS1N, MH1N under MS1P, MH1P (own NWell on CM2), XRH1 beside them
# Metal1 runs vertically in the channels, Metal2 horizontally over the rows,
# and Metal3 joins the stage-three rows straight up. CF lies over the channel
# beside the pull-up row, CS above it, Ra folds into three bars below the
# column, and the XRC string stands along the left edge. Right of the column:
# Ca and Ca2 at the bottom, the XRB string and XRT above them, then XCC and XCZ,
# and Cm2 at the top. Cm sits above the rows.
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


def hop(x, y, low, high):
    # Single vias on 0.4 um pads, for stacks squeezed between tracks
    metals = ["", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
    for level in range(low, high + 1):
        rect(metals[level], x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    for level in range(low, high):
        rect(["", "Via1", "Via2", "Via3", "Via4"][level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def jumper(x, y1, y2):
    # Join two Metal2 points on one Metal3 line
    hop(x, y1, 2, 3)
    hop(x, y2, 2, 3)
    rect("Metal3", x - 0.2, min(y1, y2) - 0.2, x + 0.2, max(y1, y2) + 0.2)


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


def pitch(seg):
    # Finger pitch; under 0.3 um the PCell draws a dogbone, its gate 0.03 um further in
    return seg["l"] + (0.44 if seg["w"] < 0.3 else 0.38)


def span(segments):
    widths = [0.3 + len(s["gates"]) * pitch(s) for s in segments]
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
LEFT = ["INP", "INM", "VBP", "VBPC", "VBNC", "VBN", "MIR", "PSA", "PSB", "FOLDA", "FOLDB", "VB31"]
vertical = {"VDD": 1.0, "VSS": 1.0}
for index, net in enumerate(LEFT):
    vertical[net] = 3.0 + 1.2 * index

# Right channel, VOUT at the far end from v1 and v2
for index, net in enumerate(["V1", "V2", "N2", "F", "VB30", "VOUT"]):
    vertical[net] = X1 + 1.5 + 1.5 * index
XC0 = vertical["VOUT"] + 1.7

# Column channel right of the column devices
mini = {}
for index, net in enumerate(["RANGEB", "RANGE", "V1REP", "N2R", "VZ", "V1H", "CM2"]):
    mini[net] = XC0 + 15.2 + 1.2 * index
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


def level(w, height):
    # Bus level that puts a w um device's gate contact at height above the row
    return (height - w - 0.5) / 0.8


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
        step = pitch(seg)
        lead = 0.37 if w < 0.3 else 0.34

        # Drop a via from every column onto its net's track
        # A track above or below a narrow device is reached by a Metal1 stub on the column.
        for i, net in enumerate(columns):
            if tracks.get(net) is None:
                continue
            cx = x + 0.15 + i * step
            ty = y + tracks[net]
            if tracks[net] > w - 0.16:
                rect("Metal1", cx - 0.08, y + w - 0.1, cx + 0.08, ty)
            elif tracks[net] < 0.16:
                rect("Metal1", cx - 0.08, ty, cx + 0.08, y + 0.1)
            rect("Metal1", cx - 0.115, ty - 0.155, cx + 0.115, ty + 0.155)
            via1(cx, ty)
            lines.setdefault((net, round(ty, 3)), []).append(cx)

        # Contact each gate at its bus, or strap a dummy to its outer column
        for i, net in enumerate(gates):
            g0 = x + lead + i * step
            gx = g0 + l / 2
            side, rung = ("top", 0) if net == "-" else seg["bus"] or buses[net]
            gy = y + (w + 0.5 + 0.8 * rung if side == "top" else -0.5 - 0.8 * rung)
            rect("GatPoly", g0, min(gy, y + w / 2), g0 + l, max(gy, y + w / 2))
            pad = max(l, 0.3) / 2
            rect("GatPoly", gx - pad, gy - 0.15, gx + pad, gy + 0.15)
            rect("Cont", gx - 0.08, gy - 0.08, gx + 0.08, gy + 0.08)
            rect("Metal1", gx - 0.155, gy - 0.155, gx + 0.155, gy + 0.155)
            if net == "-":
                outer = 0 if i == 0 else len(gates)
                cx = x + 0.15 + outer * step
                rect("Metal1", min(cx, gx) - 0.08, gy - 0.155, max(cx, gx) + 0.08, gy + 0.155)
                rect("Metal1", cx - 0.08, y + w - 0.2, cx + 0.08, gy)
                continue
            via1(gx, gy)
            lines.setdefault((net, round(gy, 3)), []).append(gx)

            # Strap a diode's drain to its gate contact
            for j in (i, i + 1):
                if seg["diode"] and columns[j] == net:
                    cx = x + 0.15 + j * step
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


def line(lines, net):
    # Height and extent of a net's one line in a row
    (ly, xs), = [(ly, xs) for (name, ly), xs in lines.items() if name == net]
    return ly, min(xs), max(xs)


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
SINK_Y = (3.0, 8.0, 13.0, 18.0, 24.9, 29.9, 34.9)
SINK_TAP_Y = (0.3, 22.2, 39.1, 66.0)
FOLD_Y = (41.8, 46.8, 51.8, 56.8, 61.8)
CASCN_Y, MIRROR_Y = 68.3, 74.3
PTAP_Y = MIRROR_Y + 7.4
NTAP_Y = PTAP_Y + 2.0
OUTPUT_Y = NTAP_Y + 3.6
PULLUP_Y = OUTPUT_Y + 8.2
PAIRB_Y = PULLUP_Y + 7.8
PAIRA_Y, CASCP_Y, LOAD_Y, TOP_Y = PAIRB_Y + 14.4, PAIRB_Y + 25.7, PAIRB_Y + 35.4, PAIRB_Y + 44.7
SWITCH_Y = OUTPUT_Y + 11.1

# VBN sinks of stage three's bias, the replica and stage two
SINKS = [[segment(8, 0.15, "VB31 VSS", "VBN"), segment(8, 2.5, "VSS VB30", "VBN")],
         sinks("EE", {"E": "VZ"})] + [sinks("CCCC", {"C": "V2"})] * 5
sink_channel = dict(vertical, VZ=mini["VZ"])
sink_tracks = {"V2": 0.55, "VB30": 0.55, "VB31": 0.55, "VSS": 1.5, "VZ": 2.45}
for y, segments in zip(SINK_Y, SINKS):
    row("nmos", "left", y, segments, sink_tracks if y == SINK_Y[-1] else dict(sink_tracks, V2=None),
        {"VBN": ("bottom", 0)}, sink_channel)

# Join MN24's drains on Metal3, and run v2 to the channel from the top sink row only
# A Metal2 track in each of the five rows put about 20 fF more on v2, whose load
# sets the inner loop's gain margin.
mn24 = SINKS[-1][0]
for i, net in enumerate(mn24["columns"]):
    if net != "V2":
        continue
    cx = X0 + 0.15 + i * pitch(mn24)
    for y in SINK_Y[2:-1]:
        hop(cx, y + 0.55, 1, 3)
    hop(cx, SINK_Y[-1] + 0.55, 2, 3)
    rect("Metal3", cx - 0.2, SINK_Y[2] + 0.35, cx + 0.2, SINK_Y[-1] + 0.75)

# Fold sinks, common-centroid in every row
for y, segments in zip(FOLD_Y, FOLD):
    row("nmos", "left", y, segments, {"FOLDA": 0.55, "VSS": 1.5, "FOLDB": 2.45}, {"VBN": ("bottom", 0)})

# Fold cascodes, two-finger units with the drain inside
units = {"A": segment(1, 4, "FOLDA V1 FOLDA", "VBNC VBNC"), "B": segment(1, 4, "FOLDB MIR FOLDB", "VBNC VBNC")}
edge = segment(1, 4, "VSS VSS", "-", dummy=True)
row("nmos", "right", CASCN_Y, [edge] + [units[u] for u in "ABBAAB"] + [edge],
    {"VSS": 0.45, "FOLDA": 1.225, "V1": 2.0, "MIR": 2.775, "FOLDB": 3.55}, {"VBNC": ("bottom", 0)})

# Mirror row, stage two's input MN21 at the channel end
# MN21 keeps the channel end so that its v1 bus reaches the channel without
# passing the VOUT drains. MN3, MK and MF share one v2 bus above the row.
V2_BUS = 5.3
mirror_channel = {net: x for net, x in vertical.items() if net != "VOUT"}
mirror_tracks = {"VSS": 0.5, "N2": 1.5, "B": 2.0, "KD": 2.0, "F": 2.5, "VOUT": 3.0}
columns, gates = interdigitate("AAAA", {"A": "N2"}, "VSS", {"A": "V1"}, first="source")
positions, _ = row("nmos", "right", MIRROR_Y, dummies(4, 2, columns, gates, "VSS"), mirror_tracks,
                   {"V1": ("bottom", 0)}, mirror_channel, wide=("VSS",))
MN21_X = positions[0]

# MF left of MN21, in a well of its own tied to F
# The well stays under 3 um tall, so that the deck generates no nBuLay in it
# beside the tie's own (NBL.a).
MF_X = MN21_X - 3.9
place("ntap1", {"w": "1u", "l": "1u"}, MF_X + 2.28, MIRROR_Y + 0.5)
rect("Metal1", MF_X + 1.6, MIRROR_Y + 0.8, MF_X + 2.6, MIRROR_Y + 1.2)
rect("NWell", MF_X - 0.31, MIRROR_Y - 0.31, MF_X + 3.52, MIRROR_Y + 2.31)
row("pmos", MF_X, MIRROR_Y, [segment(0.13, 2, "VSS F VSS F", "V2 V2 V2", bus=("top", level(2, V2_BUS)))],
    mirror_tracks, {}, mirror_channel, wide=("VSS",))

# MQ, MN3 and MK left of MF
columns, gates = interdigitate("AAA", {"A": "VOUT"}, "VSS", {"A": "V2"}, first="source")
sense = [segment(8, 1.5, "B VSS", "VBN")] + dummies(0.13, 4, columns, gates, "VSS")
sense += [segment(0.13, 0.5, "VSS KD", "V2", bus=("top", level(0.5, V2_BUS)))]
MQ_X = MF_X - 0.7 - span(sense)[2]
positions, _ = row("nmos", MQ_X, MIRROR_Y, sense, mirror_tracks, {"VBN": ("bottom", 0), "V2": ("top", 1)},
                   mirror_channel, wide=("VSS", "VOUT"))
MN3_X, MK_X = positions[1], positions[3]

# Output row: MFS, MPR at the end of MP30, and the stage-two mirror at the channel end
columns = ["VB30", "VDD"] + ["VOUT", "VDD"] * 11
output = [segment(2, 3, "VDD F VDD", "VBP VBP")] + dummies(0.5, 4, columns, ["VB30"] + ["G30"] * 22, "VDD")
output[2]["diode"] = True
columns, gates = interdigitate("AABBBBAA", {"A": "N2", "B": "V2"}, "VDD", {"A": "N2", "B": "N2"}, first="source")
output += dummies(1, 4, columns, gates, "VDD")
output[-1]["diode"] = True
_, lines = row("pmos", "right", OUTPUT_Y, output, {"VDD": 0.5, "F": 1.75, "VOUT": 3.0, "V2": -1.3},
               {"G30": ("top", 0), "VB30": ("top", 1), "N2": ("bottom", 0), "VBP": ("bottom", 0)},
               wide=("VDD", "VOUT"))

# G30 onto Metal3 just past the row, on its way to XCC
g30_y = OUTPUT_Y + 4.5
g30_x = X1 + 0.6
g30_gates = line(lines, "G30")[2]
rect("Metal2", g30_gates, g30_y - 0.2, g30_x + 0.2, g30_y + 0.2)
for dx in (-0.42, 0.0):
    rect("Via2", g30_x + dx - 0.095, g30_y - 0.095, g30_x + dx + 0.095, g30_y + 0.095)

# Pull-up row: MPR31 and MP31, then the translinear devices and MPU in 4 um units
# MD and MKM share PG, and MA and MB share A, so the eleven units make two
# diffusions. PG leaves on the top bus at the channel end, towards CF.
columns = ["S31", "VOUT"] * 24 + ["S31"]
drive = segment(0.13, 4, "VDD VOUT VDD VOUT VDD VOUT VDD A B", "PG PG PG PG PG PG A B", diode=True)
pullup = [segment(0.13, 4, "VDD VDD VB31", "- VB31", dummy=True, diode=True),
          segment(0.13, 4, columns, ["G31"] * 48), segment(0.13, 4, "VDD VDD", "-", dummy=True),
          segment(0.13, 4, "KD VDD PG VSS", "KD KD B", diode=True)]
pullup += dummies(0.13, 4, drive["columns"], drive["gates"], "VDD")
pullup[-2]["diode"] = True
positions, lines = row("pmos", "right", PULLUP_Y, pullup,
                       {"VDD": 0.45, "S31": 1.75, "VSS": 1.75, "VOUT": 3.2, "PG": 4.5},
                       {"G31": ("bottom", 0), "KD": ("bottom", 1), "B": ("bottom", 2), "VB31": ("top", 0),
                        "PG": ("top", 0), "A": ("top", 1)},
                       {net: vertical[net] for net in ("VDD", "VOUT", "VB31")}, wide=("VDD", "S31", "VOUT"))
PULLUP_X = positions[0]
g31_y, g31_left, g31_right = line(lines, "G31")
kd_y, kd_left, _ = line(lines, "KD")
b_y, b_left, _ = line(lines, "B")
pg_y, _, pg_right = line(lines, "PG")
s31_y, s31_left, _ = line(lines, "S31")
vss_y, vss_x, _ = line(lines, "VSS")

# RS31 left of MPR31, VDD on its left head and S31 on its right one
# The slew current of up to 400 uA passes here, so each head gets a row of vias.
RS31_X = PULLUP_X - 3.8
place("rhigh", {"w": "4u", "l": "2u", "b": 0}, RS31_X, PULLUP_Y + 4.0, rotation=3)
for x1, x2, y1 in ((RS31_X - 0.6, RS31_X - 0.1, PULLUP_Y - 0.05), (RS31_X + 2.1, RS31_X + 2.6, s31_y - 0.5)):
    rect("Metal1", x1, PULLUP_Y + 0.02, x2, PULLUP_Y + 3.98)
    rect("Metal2", x1, y1, x2, PULLUP_Y + 3.9)
    y = y1 + 0.35
    while y < PULLUP_Y + 3.7:
        via1((x1 + x2) / 2, y)
        y += 0.45
rect("Metal2", RS31_X + 2.1, s31_y - 0.5, s31_left, s31_y + 0.5)

# MN3 drains straight up to the VOUT tracks of MP30, MP31 and MPU
link = MN3_X + 1.68
for y in (MIRROR_Y + 3.0, OUTPUT_Y + 3.0, PULLUP_Y + 3.2):
    stack(link, y, 2, 3)
rect("Metal3", link - 0.5, MIRROR_Y + 3.0, link + 0.5, PULLUP_Y + 3.2)

# KD from MK and B from MQ up to their buses, MD's drain down to the tie row
kd_x = MK_X + 0.66
b_x = MQ_X + 0.15
rect("Metal2", kd_x - 0.2, kd_y - 0.2, kd_left, kd_y + 0.2)
rect("Metal2", b_x - 0.2, b_y - 0.2, b_left, b_y + 0.2)
jumper(kd_x, MIRROR_Y + 2.0, kd_y)
jumper(b_x, MIRROR_Y + 2.0, b_y)
jumper(vss_x, PTAP_Y + 0.5, vss_y)

# CF over the channel beside the pull-up row, PG on its bottom plate
CF_X, CF_Y = X1 + 0.3, PULLUP_Y + 3.5
place("cmim", {"w": "10u", "l": "10u"}, CF_X, CF_Y)
rect("Metal2", pg_right, pg_y - 0.2, X1 + 0.8, pg_y + 0.2)
stack(X1 + 0.6, pg_y, 2, 5)

# CS above CF, F on both top plates and down to its vertical between them
CS_X, CS_Y = X1 - 2.9, CF_Y + 14.3
place("cmim", {"w": "34u", "l": "34u"}, CS_X, CS_Y)
f_y = CF_Y + 12.0
stack(vertical["F"], f_y, 1, 6)
rect("TopMetal1", vertical["F"] - 1.05, CF_Y + 9.0, vertical["F"] + 1.05, CS_Y + 1.0)
reach[("F", vertical["F"])].append(f_y)

# G31 past MP31 on Metal4 and up to the bottom plate of CS
g31_x = CS_X + 0.3
rect("Metal2", g31_right, g31_y - 0.2, g31_right + 0.9, g31_y + 0.2)
hop(g31_right + 0.7, g31_y, 2, 4)
rect("Metal4", g31_right + 0.5, g31_y - 0.2, g31_x + 0.2, g31_y + 0.2)
rect("Metal4", g31_x - 0.2, g31_y - 0.2, g31_x + 0.2, CS_Y + 0.7)
hop(g31_x, CS_Y + 0.5, 4, 5)

# XRC string along the left edge, G31 from XRC1's head and VB31 from XRC4's
XRC_X = [-1.5 - 1.5 * index for index in range(4)]
xrc_low = g31_y - 92.28
for x in XRC_X:
    place("rhigh", {"w": "0.5u", "l": "92u", "b": 0}, x, xrc_low)
for index, (a, b) in enumerate(zip(XRC_X, XRC_X[1:])):
    y = g31_y if index % 2 else xrc_low - 0.28
    rect("Metal1", b + 0.02, y - 0.13, a + 0.48, y + 0.13)
rect("Metal2", XRC_X[0] + 0.05, g31_y - 0.2, g31_left, g31_y + 0.2)
via1(XRC_X[0] + 0.25, g31_y)
vb31_y = OUTPUT_Y + 4.7
rect("Metal1", XRC_X[3] - 0.75, vb31_y - 0.2, XRC_X[3] - 0.45, g31_y + 0.13)
rect("Metal1", XRC_X[3] - 0.75, g31_y - 0.13, XRC_X[3] + 0.48, g31_y + 0.13)
via1(XRC_X[3] - 0.6, vb31_y)
connect("VB31", XRC_X[3] - 0.6, vb31_y)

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
             segment(4, 0.8, "N2R VSS", "V1REP", bus=("top", level(0.8, 2.5))),
             segment(4, 0.5, "VSS V1REP", "V1REP", diode=True, bus=("top", level(0.5, 2.5))),
             segment(0.13, 0.5, "VSS V1REP", "VZ")]
row("nmos", XC0, MIRROR_Y, replica_n, {"VSS": 0.3, "RANGEB": 0.95, "N2R": 1.6, "V1REP": 2.5},
    {"RANGE": ("bottom", 1), "VZ": ("bottom", 0)}, mini)

# Replica PMOS and the inverter's PMOS in line with the output row, VDD shared
replica_p = [segment(0.5, 4, "VDD V1REP VDD", "VB30 VB30"),
             segment(1, 2, "N2R VDD VZ", "N2R N2R", diode=True, bus=("top", 2)),
             segment(0.13, 2, "VDD RANGEB", "RANGE")]
row("pmos", XC0, OUTPUT_Y, replica_p, {"VDD": 0.5, "RANGEB": 1.45, "V1REP": 2.1, "VZ": 3.0},
    {"VB30": ("bottom", 0), "RANGE": ("bottom", 0)},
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
tap("ptap1", X0, X1, PTAP_Y, "VSS")
tap("ptap1", XC0, XC0 + span(replica_n)[2], PTAP_Y)
rect("Metal2", X0 + 0.3, PTAP_Y + 0.3, XC0 + span(replica_n)[2] - 0.3, PTAP_Y + 0.7)
tap("ntap1", X0, X1, NTAP_Y, "VDD")
tap("ntap1", XC0, XC0 + replica_w, NTAP_Y)
rect("Metal2", X0 + 0.3, NTAP_Y + 0.3, XC0 + replica_w - 0.3, NTAP_Y + 0.7)
tap("ntap1", X0, vertical["TAIL"] - 0.9, PAIRB_Y + 11.4, "VDD")
tap("ntap1", X0, X1, TOP_Y, "VDD")
tap("ptap1", XC0, XC0 + SWITCH_W, SWITCH_Y - 2.0, "VSS", mini)
tap("ntap1", XC0, XC0 + SWITCH_W, SWITCH_Y + 10.6, "CM2", mini)
# Keep RS31 out of the well, so that its body is the substrate as drawn in the schematic
hole = (RS31_X - 0.9, PULLUP_Y - 0.5, RS31_X + 2.9, PULLUP_Y + 4.5)
rect("NWell", X0 - 1.0, NTAP_Y - 0.6, X1 + 1.0, hole[1])
rect("NWell", X0 - 1.0, hole[3], X1 + 1.0, TOP_Y + 1.6)
rect("NWell", X0 - 1.0, hole[1], hole[0], hole[3])
rect("NWell", hole[2], hole[1], X1 + 1.0, hole[3])
rect("NWell", XC0 - 0.6, NTAP_Y - 0.6, XC0 + replica_w + 0.6, OUTPUT_Y + 7.1)
rect("NWell", XC0 - 0.6, SWITCH_Y + 5.1, XC0 + SWITCH_W + 0.6, SWITCH_Y + 11.9)
rect("Metal2", 0, TOP_Y - 0.25, X1 + 1.0, TOP_Y + 1.25)
reach[("VSS", vertical["VSS"])].append(0.8)
reach[("VSS", mini["VSS"])].append(0.8)
via1(mini["VSS"], 0.8)

# Ra as three bars under the column, v2 on Metal2 at the head of the first
RA_X, RA_LOW = XC0 + 1.0, 4.0
ra_top = RA_LOW + 49.28
for index in range(3):
    place("rhigh", {"w": "1u", "l": "49u", "b": 0}, RA_X + 2.0 * index, RA_LOW)
for index, y in ((0, RA_LOW - 0.28), (1, ra_top)):
    rect("Metal1", RA_X + 2.0 * index + 0.02, y - 0.13, RA_X + 2.0 * index + 2.98, y + 0.13)
via1(RA_X + 0.5, ra_top)
rect("Metal2", vertical["V2"] - 0.2, ra_top - 0.2, RA_X + 0.7, ra_top + 0.2)
via1(vertical["V2"], ra_top)
reach[("V2", vertical["V2"])].append(ra_top)

# Ca right of the column, its top plate on the far end of Ra
CA_X = XR0 + 1.2
place("cmim", {"w": "21u", "l": "21u"}, CA_X, 2.6)
ra_low = RA_LOW - 0.28
stack(RA_X + 4.5, ra_low, 1, 6)
rect("TopMetal1", RA_X + 4.5, ra_low - 1.05, CA_X + 1.5, ra_low + 1.05)

# Ca2 right of Ca
CA2_X = XR0 + 40.5
place("cmim", {"w": "57.8u", "l": "57.8u"}, CA2_X, 2.6)

W = CA2_X + 58.4
rect("Metal2", 0, 0, W, 1.6)

# Bottom plates of Ca and Ca2 down to the VSS rail
for x in (CA_X, CA2_X):
    stack(x + 1.0, 0.8, 2, 5)
    rect("Metal5", x + 0.55, 0.35, x + 1.45, 2.6)

# XRT and the XRB string as bars over Ca and Ca2
# XRB1 to XRB4 fold back and forth, so that G30 and VB30 both end next to XCC.
BAR_X = XR0 + 3.8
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

# Ca2 switch above Ca, next to Ca2, XRT from Ca's top plate across to Ca2's
S3_X, S3_Y = rt_left + 1.6, 43.0
hold = [segment(0.13, 4, "CA2 RAC CA2", "RANGE RANGE")]
positions, _ = row("nmos", S3_X, S3_Y, hold, {"CA2": 1.0, "RAC": 3.0}, {"RANGE": ("bottom", 0)}, mini)
tap("ptap1", S3_X, S3_X + span(hold)[2], S3_Y - 2.2, "VSS", mini)
rect("Metal2", rt_left, S3_Y + 2.8, positions[0] + 0.8, S3_Y + 3.2)
stack(rt_left, S3_Y + 3.0, 2, 6)
stack(rt_left, rt_y, 1, 6)
rect("TopMetal1", rt_left - 1.05, 21.6, rt_left + 1.05, rt_y)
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

# v1 to the top plate of XCC, between the output row's buses and the pull-up row's VOUT
xcc_v1_y = PULLUP_Y - 0.5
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

# Cm above the rows, anchored at its right edge; top plate on v1
cm = 68.0
place("cmim", {"w": f"{cm:g}u", "l": f"{cm:g}u"}, 61.6 - cm, TOP_Y + 2.6)
v1_y = TOP_Y + 8.5
stack(vertical["V1"], v1_y, 1, 6)
rect("TopMetal1", 59.5, v1_y - 1.05, vertical["V1"], v1_y + 1.05)
reach[("V1", vertical["V1"])].append(v1_y)

# Cm2's plate fed above CS, clear of CS's top plate and of the VOUT bridge
cm2_y = v1_y
stack(mini["CM2"], cm2_y, 1, 6)
rect("TopMetal1", mini["CM2"], cm2_y - 1.05, CM2_X + 1.5, cm2_y + 1.05)
reach[("CM2", mini["CM2"])].append(cm2_y)

# VOUT up to both bottom plates on Metal3, then across on Metal5
riser_y = PULLUP_Y + 3.2
bridge_y = TOP_Y + 5.0
stack(vertical["VOUT"], riser_y, 2, 3)
rect("Metal3", vertical["VOUT"] - 0.5, riser_y - 0.45, vertical["VOUT"] + 0.5, bridge_y + 1.0)
stack(vertical["VOUT"], bridge_y, 3, 5)
rect("Metal5", 61.2, bridge_y - 1.0, CM2_X + 1.0, bridge_y + 1.0)
reach[("VOUT", vertical["VOUT"])].append(riser_y + 0.3)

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

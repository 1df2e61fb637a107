# cgm_bias layout

import os

import pya

# NMOS row, left to right: name, gate, drain, source, finger width, length, fingers
# The mirror is split into single fingers, MN1 and MN2 common-centroid inside the MN3 pair.
NMOS_ROW = [
    ("XMSkick", "sense", "gate_p", "vss", 1.0, 0.5, 1),
    ("XMSsense", "nbias", "sense", "vss", 2.0, 2.0, 1),
] + [(name, "nbias", drain, "vss", 4.0, 2.0, 1) for name, drain in (
    ("XMN3", "pbias"), ("XMN1", "gate_p"), ("XMN2", "nbias"),
    ("XMN2", "nbias"), ("XMN1", "gate_p"), ("XMN3", "pbias"))]

# PMOS row, left to right, in the same form
# The K = 4 pair is five single fingers, MP1 in the middle.
PMOS_ROW = [
    ("XMSpull", "vss", "sense", "vdd", 0.5, 10.0, 1),
    ("XMP3", "pbias", "pbias", "vdd", 6.0, 0.5, 4),
] + [(name, "gate_p", drain, source, 7.0, 0.65, 1) for name, drain, source in (
    ("XMP2", "nbias", "source_deg"), ("XMP2", "nbias", "source_deg"), ("XMP1", "gate_p", "vdd"),
    ("XMP2", "nbias", "source_deg"), ("XMP2", "nbias", "source_deg"))]

# Straight resistor arrays, bottom row first: name, width, length, left net, right net
# XRtop is folded into four 90.25 um segments in series, which LVS merges again.
DIVIDER_BOTTOM = 23.0
DIVIDER_PITCH = 2.0
DIVIDER_ROWS = [
    ("XRtop", 1.0, 90.25, "vdd", "top_1"),
    ("XRtop", 1.0, 90.25, "top_2", "top_1"),
    ("XRtop", 1.0, 90.25, "top_2", "top_3"),
    ("XRtop", 1.0, 90.25, "vcm", "top_3"),
    ("XRbot", 1.0, 96.0, "vcm", "vss"),
]
DEG_BOTTOM = 44.5
DEG_PITCH = 3.5
DEG_ROWS = [
    ("dummy", 2.0, 23.2, "vss", "vss"),
    ("XRdeg", 2.0, 23.2, "source_deg", "vdd"),
    ("dummy", 2.0, 23.2, "vss", "vss"),
]
# XRhold keeps the PCell's nine bends, so LVS sees one device as in the schematic
HOLD = {"w": "0.5u", "l": "60u", "b": "9"}
HOLD_BOTTOM = 34.5
CAP = 30.0
CAP_GAP = 3.0
CAP_LEFT = 30.0

# Floor plan in um
UNIT_GAP = 0.6
RAIL = 1.0
TAP_GAP = 1.0
NMOS_TRACKS = [("gate_p", 0.2, 0.8), ("sense", 1.2, 1.8), ("nbias", 2.2, 2.8), ("pbias", 3.2, 3.8)]
GATE_TRACKS = [("nbias", 5.2, 5.8), ("sense", 6.2, 6.8),
               ("vss", 7.2, 7.8), ("gate_p", 8.2, 8.8), ("pbias", 9.2, 9.8)]
PMOS_BOTTOM = 11.0
PMOS_TRACKS = [("sense", 0.05, 0.45), ("source_deg", 0.9, 1.7), ("gate_p", 2.1, 2.9),
               ("nbias", 3.3, 4.1), ("pbias", 4.5, 5.3)]
NTAP_BOTTOM = PMOS_BOTTOM + 8.0
# Metal3 risers beside the cell, one for each net that joins rows
RISERS = {"gate_p": -2.5, "nbias": -3.5, "pbias": -4.5, "sense": -5.5,
          "source_deg": -6.5, "vdd": -7.5, "vcm": -8.5, "vss": -9.5}
RISER_WIDTH = 0.6
DUMMY_TIE = 99.0
CUT = 0.19
CUT_PITCH = 0.48
CONTACT = 0.16
CONTACT_PITCH = 0.36
TOP_CUT = 0.42
TOP_CUT_PITCH = 0.84
OUTPUT = "build/gds/cgm_bias.gds"

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("cgm_bias")

ACTIV = layout.layer(1, 0)
PSD = layout.layer(14, 0)
POLY = layout.layer(5, 0)
CONT = layout.layer(6, 0)
METAL1 = layout.layer(8, 0)
METAL1_PIN = layout.layer(8, 2)
METAL1_TEXT = layout.layer(8, 25)
VIA1 = layout.layer(19, 0)
METAL2 = layout.layer(10, 0)
METAL2_PIN = layout.layer(10, 2)
METAL2_TEXT = layout.layer(10, 25)
VIA2 = layout.layer(29, 0)
METAL3 = layout.layer(30, 0)
VIA3 = layout.layer(49, 0)
METAL4 = layout.layer(50, 0)
VIA4 = layout.layer(66, 0)
METAL5 = layout.layer(67, 0)
TOP_VIA1 = layout.layer(125, 0)
TOP_METAL1 = layout.layer(126, 0)
NWELL = layout.layer(31, 0)


def rect(layer, left, bottom, right, upper):
    top.shapes(layer).insert(pya.DBox(left, bottom, right, upper))


def cuts(start, stop, size, pitch):
    count = max(1, int((stop - start - size) / pitch + 1e-6) + 1)
    first = (start + stop) / 2 - (count - 1) * pitch / 2
    return [first + index * pitch for index in range(count)]


def via_column(x, bottom, upper):
    # Widen the 0.16 um stripe where the cuts land
    centres = cuts(bottom, upper, CUT, CUT_PITCH)
    half = CUT / 2
    rect(METAL1, x - half - 0.05, centres[0] - half - 0.05, x + half + 0.05, centres[-1] + half + 0.05)
    for y in centres:
        rect(VIA1, x - half, y - half, x + half, y + half)


def via(layer, x, y, lower, upper):
    half = CUT / 2
    rect(layer, x - half, y - half, x + half, y + half)
    for metal in (lower, upper):
        rect(metal, x - half - 0.05, y - half - 0.05, x + half + 0.05, y + half + 0.05)


def riser_landing(net, y, from_metal1=False):
    # Drop from a net's Metal3 riser onto Metal2, and onto Metal1 where asked
    x = RISERS[net]
    via(VIA2, x, y, METAL2, METAL3)
    if from_metal1:
        via(VIA1, x, y, METAL1, METAL2)
        rect(METAL2, x - 0.225, y - 0.225, x + 0.225, y + 0.225)
    reach[net] = (min(reach[net][0], y), max(reach[net][1], y))


def pin(pin_layer, text_layer, name, left, bottom, right, upper):
    rect(pin_layer, left, bottom, right, upper)
    top.shapes(text_layer).insert(pya.DText(name, (left + right) / 2, (bottom + upper) / 2))


def size(value):
    return "%gu" % round(value, 3)


def gate_strap(poly, below, track):
    """Strap a unit's gate fingers on the side facing the gate channel and rise to its track."""
    if below:
        strap_bottom, strap_top = poly.bottom - 0.38, poly.bottom
        contact_bottom = strap_bottom + 0.11
        metal = (track[0], contact_bottom + CONTACT + 0.05)
    else:
        strap_bottom, strap_top = poly.top, poly.top + 0.38
        contact_bottom = strap_bottom + 0.11
        metal = (contact_bottom - 0.05, track[1])
    rect(POLY, poly.left, strap_bottom, poly.right, strap_top)
    for cx in cuts(poly.left + 0.07, poly.right - 0.07, CONTACT, CONTACT_PITCH):
        rect(CONT, cx - CONTACT / 2, contact_bottom, cx + CONTACT / 2, contact_bottom + CONTACT)
    rect(METAL1, poly.left, metal[0], poly.right, metal[1])
    for cx in cuts(poly.left + 0.05, poly.right - 0.05, CUT, CUT_PITCH):
        rect(VIA1, cx - CUT / 2, (track[0] + track[1] - CUT) / 2, cx + CUT / 2, (track[0] + track[1] + CUT) / 2)


def place_row(kind, devices, bottom, track_table, gate_table):
    """Place one transistor row left to right from x = 0; return its right edge and the x span of each track."""
    spans = {}
    x = 0.0
    for device in devices:
        _, gate, drain, source, width, length, fingers = device
        params = {"w": size(width * fingers), "l": size(length), "ng": str(fingers)}
        cell = layout.create_cell(kind, "SG13_dev", params)
        activ = cell.dbbox_per_layer(ACTIV)
        trans = pya.DTrans(pya.DVector(x - activ.left, bottom - activ.bottom))
        top.insert(pya.DCellInstArray(cell.cell_index(), trans))

        # Bring each stripe to its net's track, or the sources to their rail
        stripes = sorted({(trans * shape.dbox).center().x for shape in cell.shapes(METAL1).each()})
        for index, stripe in enumerate(stripes):
            net = source if index % 2 == 0 else drain
            if net == "vss":
                rect(METAL1, stripe - 0.08, -TAP_GAP - RAIL / 2, stripe + 0.08, bottom)
            elif net == "vdd":
                rect(METAL1, stripe - 0.08, bottom + width, stripe + 0.08, NTAP_BOTTOM + RAIL / 2)
            else:
                for track, track_bottom, track_top in track_table:
                    if track == net:
                        via_column(stripe, bottom + track_bottom + 0.1, bottom + track_top - 0.1)
                        spans.setdefault(net, []).append(stripe)

        # Strap the gate towards the gate channel
        poly = trans * cell.dbbox_per_layer(POLY)
        track = [(low, high) for net, low, high in gate_table if net == gate][0]
        gate_strap(poly, kind == "pmos", track)
        gate_spans.setdefault(gate, []).extend([poly.left, poly.right])

        x += activ.width() + UNIT_GAP
    return x - UNIT_GAP, spans



def via_array(layer, left, bottom, right, upper, cut, pitch):
    for x in cuts(left, right, cut, pitch):
        for y in cuts(bottom, upper, cut, pitch):
            rect(layer, x - cut / 2, y - cut / 2, x + cut / 2, y + cut / 2)


def resistor_rows(rows, bottom, pitch):
    """Place straight rppd rows with their heads left and right; return name, nets and head boxes."""
    placed = []
    for index, (name, width, length, left_net, right_net) in enumerate(rows):
        segment = layout.create_cell("rppd", "SG13_dev", {"w": size(width), "l": size(length), "b": "0"})
        y = bottom + index * pitch
        trans = pya.DTrans(pya.DTrans.R270, pya.DVector(0.0, y + width))
        top.insert(pya.DCellInstArray(segment.cell_index(), trans))
        left, right = sorted((trans * shape.dbox for shape in segment.shapes(METAL1).each()), key=lambda box: box.left)
        placed.append((name, left_net, left, right_net, right))
    return placed


def tie_left(net, box, y=None):
    # Run a left head to its riser
    y = box.center().y if y is None else y
    rect(METAL1, RISERS[net] - 0.3, y - 0.2, box.right, y + 0.2)
    riser_landing(net, y, from_metal1=True)


reach = {net: (1e9, -1e9) for net in RISERS}
gate_spans = {}

# Draw the NMOS row on its ptap rail
nmos_right, nmos_spans = place_row("nmos", NMOS_ROW, 0.0, NMOS_TRACKS, GATE_TRACKS)
print("cgm_bias: NMOS row %.2f um long" % nmos_right)
for net, low, high in NMOS_TRACKS:
    rect(METAL2, RISERS[net] - 0.3, low, max(nmos_spans[net]) + 0.3, high)
    riser_landing(net, (low + high) / 2)
    if net in ("pbias", "nbias"):
        pin(METAL2_PIN, METAL2_TEXT, net, -1.8, low, -0.8, high)

# Draw the PMOS row under its ntap rail
pmos_right, pmos_spans = place_row("pmos", PMOS_ROW, PMOS_BOTTOM, PMOS_TRACKS, GATE_TRACKS)
print("cgm_bias: PMOS row %.2f um long" % pmos_right)
for net, low, high in PMOS_TRACKS:
    low, high = PMOS_BOTTOM + low, PMOS_BOTTOM + high
    rect(METAL2, RISERS[net] - 0.3, low, max(pmos_spans[net]) + 0.3, high)
    riser_landing(net, (low + high) / 2)

# Run the gate channel between the rows
for net, low, high in GATE_TRACKS:
    rect(METAL2, RISERS[net] - 0.3, low, max(gate_spans[net]), high)
    riser_landing(net, (low + high) / 2)

# Cover the PMOS row with one pSD and one n-well
psd = pya.DBox()
for instance in top.each_inst():
    if instance.cell.name.startswith("pmos"):
        psd += instance.dbbox_per_layer(PSD)
rect(PSD, psd.left, psd.bottom, psd.right, psd.top)
ntap = layout.create_cell("ntap1", "SG13_dev", {"w": size(pmos_right + 1.0), "l": size(RAIL)})
top.insert(pya.DCellInstArray(ntap.cell_index(), pya.DTrans(pya.DVector(-0.5, NTAP_BOTTOM))))
rect(METAL1, RISERS["vdd"] - 0.3, NTAP_BOTTOM + 0.08, pmos_right + 0.42, NTAP_BOTTOM + RAIL - 0.08)
riser_landing("vdd", NTAP_BOTTOM + RAIL / 2, from_metal1=True)
rect(NWELL, -0.74, PMOS_BOTTOM - 0.31, pmos_right + 0.74, NTAP_BOTTOM + RAIL + 0.24)
pin(METAL1_PIN, METAL1_TEXT, "vdd", 0.0, NTAP_BOTTOM + 0.1, 1.0, NTAP_BOTTOM + RAIL - 0.1)

# Fold the vcm divider and join its segments
divider = resistor_rows(DIVIDER_ROWS, DIVIDER_BOTTOM, DIVIDER_PITCH)
for index in range(len(divider) - 1):
    for side in (1, 3):
        net, box = divider[index][side], divider[index][side + 1]
        upper_net, upper_box = divider[index + 1][side], divider[index + 1][side + 1]
        if net == upper_net and abs(box.left - upper_box.left) < 0.01:
            rect(METAL1, box.left, box.bottom, box.right, upper_box.top)
for name, left_net, box, right_net, right in divider:
    if left_net in RISERS:
        tie_left(left_net, box)
    if right_net == "vss":
        y = right.center().y
        rect(METAL1, right.left, y - 0.2, DUMMY_TIE + 0.3, y + 0.2)
        via(VIA1, DUMMY_TIE, y, METAL1, METAL2)
vcm_box = [box for _, net, box, _, _ in divider if net == "vcm"][0]
pin(METAL1_PIN, METAL1_TEXT, "vcm", vcm_box.left - 1.5, vcm_box.center().y - 0.2, vcm_box.left - 0.7, vcm_box.center().y + 0.2)

# Place the bent hold-off resistor, both heads on the left
hold = layout.create_cell("rppd", "SG13_dev", HOLD)
box = hold.dbbox()
trans = pya.DTrans(pya.DTrans.R270, pya.DVector(0.0, HOLD_BOTTOM + box.right))
top.insert(pya.DCellInstArray(hold.cell_index(), trans))
hold_heads = sorted((trans * shape.dbox for shape in hold.shapes(METAL1).each()), key=lambda head: head.bottom)
tie_left("vdd", hold_heads[0])
tie_left("gate_p", hold_heads[1])
print("cgm_bias: hold-off resistor %.1f by %.1f um" % ((trans * box).width(), (trans * box).height()))

# Place the degeneration resistor between its dummies
degeneration = resistor_rows(DEG_ROWS, DEG_BOTTOM, DEG_PITCH)
for name, left_net, box, right_net, right in degeneration:
    y = right.center().y
    if name == "dummy":
        tie_left(left_net, box)
        rect(METAL1, right.left, y - 0.2, DUMMY_TIE + 0.3, y + 0.2)
        via(VIA1, DUMMY_TIE, y, METAL1, METAL2)
    else:
        # Bring the far end back to the vdd riser on Metal2, above the near end's landing
        tie_left(left_net, box, box.bottom + 0.3)
        y = right.top - 0.3
        via(VIA1, right.center().x, y, METAL1, METAL2)
        rect(METAL2, RISERS["vdd"] - 0.3, y - 0.3, right.center().x + 0.3, y + 0.3)
        riser_landing("vdd", y)

# Place the vcm decoupling beside it
cap_bottom = DEG_BOTTOM
plates = []
for index in range(2):
    cap = layout.create_cell("cmim", "SG13_dev", {"w": size(CAP), "l": size(CAP)})
    left = CAP_LEFT + index * (CAP + CAP_GAP)
    top.insert(pya.DCellInstArray(cap.cell_index(), pya.DTrans(pya.DVector(left, cap_bottom))))
    plates.append(left)
caps_left, caps_right = plates[0] - 0.6, plates[-1] + CAP + 0.6

# Join the bottom plates below the caps and run them to the vss riser on Metal4
bar = (cap_bottom - 2.4, cap_bottom - 0.6)
rect(METAL5, caps_left, bar[0], caps_right, cap_bottom)
via_array(VIA4, caps_left + 0.1, bar[0] + 0.1, caps_left + 3.0, bar[1] - 0.1, CUT, CUT_PITCH)
rect(METAL4, RISERS["vss"] - 0.3, bar[0], caps_left + 3.1, bar[1])
via_array(VIA3, RISERS["vss"] - 0.25, bar[0] + 0.1, RISERS["vss"] + 0.25, bar[1] - 0.1, CUT, CUT_PITCH)
reach["vss"] = (reach["vss"][0], max(reach["vss"][1], bar[1]))

# Join the top plates above the caps and drop them to the vcm riser on Metal4
strap = (cap_bottom + CAP - 3.0, cap_bottom + CAP + 4.6)
island = (cap_bottom + CAP + 1.4, cap_bottom + CAP + 4.2)
rect(TOP_METAL1, plates[0] + 0.51, strap[0], plates[-1] + CAP - 0.51, strap[1])
rect(METAL5, caps_left, island[0], caps_left + 6.0, island[1])
via_array(TOP_VIA1, caps_left + 1.6, island[0] + 0.1, caps_left + 5.1, island[1] - 0.1, TOP_CUT, TOP_CUT_PITCH)
via_array(VIA4, caps_left + 0.1, island[0] + 0.1, caps_left + 5.9, island[1] - 0.1, CUT, CUT_PITCH)
rect(METAL4, RISERS["vcm"] - 0.3, island[0], caps_left + 6.0, island[1])
via_array(VIA3, RISERS["vcm"] - 0.25, island[0] + 0.1, RISERS["vcm"] + 0.25, island[1] - 0.1, CUT, CUT_PITCH)
reach["vcm"] = (reach["vcm"][0], max(reach["vcm"][1], island[1]))

# Lay the ptap rail under the NMOS row, wide enough for both vss lines
rail_left = RISERS["vss"] - 0.5
rail_right = DUMMY_TIE + 0.5
ptap = layout.create_cell("ptap1", "SG13_dev", {"w": size(rail_right - rail_left), "l": size(RAIL)})
top.insert(pya.DCellInstArray(ptap.cell_index(), pya.DTrans(pya.DVector(rail_left, -TAP_GAP - RAIL))))
rect(METAL1, rail_left + 0.08, -TAP_GAP - RAIL + 0.08, rail_right - 0.08, -TAP_GAP - 0.08)
pin(METAL1_PIN, METAL1_TEXT, "vss", 0.0, -TAP_GAP - RAIL + 0.1, 1.0, -TAP_GAP - 0.1)
rail_y = -TAP_GAP - RAIL / 2
riser_landing("vss", rail_y, from_metal1=True)
via(VIA1, DUMMY_TIE, rail_y, METAL1, METAL2)
tie_top = max(box.top for name, _, _, net, box in divider + degeneration if net == "vss")
rect(METAL2, DUMMY_TIE - 0.3, rail_y - 0.3, DUMMY_TIE + 0.3, tie_top)

# Draw the Metal3 risers over their landings
for net, x in RISERS.items():
    low, high = reach[net]
    rect(METAL3, x - RISER_WIDTH / 2, low - 0.3, x + RISER_WIDTH / 2, high + 0.3)

# Write the GDS
os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
box = top.dbbox()
print("cgm_bias: wrote %s, %.1f by %.1f um" % (OUTPUT, box.width(), box.height()))

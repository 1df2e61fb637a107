# cmfb layout

import os

import pya

# NMOS row, left to right: name, gate, drain, finger width, length, fingers
# The sinks are split into units of two fingers and interleaved ABBAABBA. A substrate-tie
# stripe as tall as the fingers stands on each side of every unit: the tops of the 20 um
# fingers are 21 um above the rail, past the kit's 20 um latch-up reach (LU.b), and with a
# stripe on both sides every unit sees the same neighbours.
SINK_FINGER = 20.0
TIE = ("tie", SINK_FINGER)
NMOS_ROW = [
    ("XMNbias", "nbias", "tail_gate", 4.0, 2.0, 1),
    ("XMNload", "mirror", "mirror", 6.0, 2.0, 1),
    ("XMNout", "mirror", "sink_gate", 6.0, 2.0, 1),
    TIE,
]
for side in "pnnppnnp":
    NMOS_ROW += [("XMsink_" + side, "sink_gate", "sink_" + side, SINK_FINGER, 2.0, 2), TIE]

# PMOS row, left to right: name, gate, drain, source, finger width, length, fingers
# The error pair is split into single fingers in a common-centroid ABBA.
PMOS_ROW = [
    ("XMPdiode", "tail_gate", "tail_gate", "vdd", 4.0, 1.0, 4),
    ("XMPtail", "tail_gate", "tail", "vdd", 4.0, 1.0, 4),
    ("XMPsense", "sense", "mirror", "tail", 4.0, 0.5, 1),
    ("XMPref", "ref_div", "sink_gate", "tail", 4.0, 0.5, 1),
    ("XMPref", "ref_div", "sink_gate", "tail", 4.0, 0.5, 1),
    ("XMPsense", "sense", "mirror", "tail", 4.0, 0.5, 1),
]

# Resistor arrays, bottom row first: name, length, left net, right net
# Each divider is split so that its halves mirror about the array's centre, with a dummy
# at each edge. Both ends of a dummy sit on vss, where LVS drops it.
SENSE_W = 1.0
SENSE_PITCH = 2.0
SENSE_ROWS = [
    ("dummy", 76.0, "vss", "vss"),
    ("XRsense_p", 76.0, "out_p", "sense"),
    ("XRsense_b", 47.5, "vss", "sense"),
    ("XRsense_n", 76.0, "out_n", "sense"),
    ("dummy", 76.0, "vss", "vss"),
]
REF_W = 0.5
REF_PITCH = 1.5
REF_ROWS = [
    ("dummy", 95.0, "vss", "vss"),
    ("XRref_b", 95.0, "ref_div", "bottom_mid"),
    ("XRref_t", 76.0, "ref_div", "top_mid"),
    ("XRref_t", 76.0, "vref", "top_mid"),
    ("XRref_b", 95.0, "vss", "bottom_mid"),
    ("dummy", 95.0, "vss", "vss"),
]

# Floor plan in um
UNIT_GAP = 0.6
RAIL = 1.0
TAP_GAP = 1.0
TIE_W = 0.3  # the narrowest ptap stripe that holds a contact
NMOS_TRACKS = [("mirror", 0.3, 1.1), ("sink_gate", 1.6, 2.4), ("tail_gate", 2.9, 3.7),
               ("sink_p", 8.0, 10.0), ("sink_n", 12.0, 14.0)]
GATE_TRACKS = [("sink_gate", 21.2, 21.8), ("mirror", 22.2, 22.8), ("nbias", 23.2, 23.8),
               ("ref_div", 24.2, 24.8), ("sense", 25.2, 25.8), ("tail_gate", 26.2, 26.8)]
PMOS_BOTTOM = 28.0
PMOS_TRACKS = [("tail", 0.2, 0.8), ("mirror", 1.2, 1.8), ("sink_gate", 2.2, 2.8), ("tail_gate", 3.2, 3.8)]
NTAP_BOTTOM = PMOS_BOTTOM + 5.0
SENSE_BOTTOM = 37.5
REF_BOTTOM = SENSE_BOTTOM + len(SENSE_ROWS) * SENSE_PITCH + 1.5
STUB = 1.5
# Metal3 risers beside the cell, one for each net that joins rows
RISERS = {"tail_gate": -2.5, "sink_gate": -3.5, "mirror": -4.5, "sense": -5.5, "ref_div": -6.5, "vss": -7.5}
RISER_WIDTH = 0.6
DUMMY_TIE = 99.0
CUT = 0.19
CUT_PITCH = 0.48
CONTACT = 0.16
CONTACT_PITCH = 0.36
OUTPUT = "build/gds/cmfb.gds"

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("cmfb")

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


def substrate_tie(left, upper):
    """Stand a ptap stripe on the ptap rail from its top edge up to upper, its Metal1 joined to the rail's."""
    height = upper + TAP_GAP
    tie = layout.create_cell("ptap1", "SG13_dev", {"w": size(TIE_W), "l": size(height)})
    top.insert(pya.DCellInstArray(tie.cell_index(), pya.DTrans(pya.DVector(left, -TAP_GAP))))
    rect(METAL1, left + 0.07, -TAP_GAP - 0.2, left + TIE_W - 0.07, -TAP_GAP + 0.3)


def place_row(kind, devices, bottom, track_table, gate_table):
    """Place one transistor row left to right from x = 0; return its right edge and the x span of each track."""
    spans = {}
    x = 0.0
    for device in devices:
        if device[0] == "tie":
            substrate_tie(x, bottom + device[1])
            x += TIE_W + UNIT_GAP
            continue
        if kind == "nmos":
            _, gate, drain, width, length, fingers = device
            source = "vss"
        else:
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


reach = {net: (1e9, -1e9) for net in RISERS}
gate_spans = {}

# Draw the NMOS row on its ptap rail
nmos_right, nmos_spans = place_row("nmos", NMOS_ROW, 0.0, NMOS_TRACKS, GATE_TRACKS)
print("cmfb: NMOS row %.2f um long" % nmos_right)
for net, low, high in NMOS_TRACKS:
    stripes = nmos_spans[net]
    if net in RISERS:
        rect(METAL2, RISERS[net] - 0.3, low, max(stripes) + 0.3, high)
        riser_landing(net, (low + high) / 2)
    else:
        rect(METAL2, min(stripes) - 0.3, low, nmos_right + 1.0, high)
        pin(METAL2_PIN, METAL2_TEXT, net, nmos_right, low, nmos_right + 1.0, high)

# Draw the PMOS row under its ntap rail
pmos_right, pmos_spans = place_row("pmos", PMOS_ROW, PMOS_BOTTOM, PMOS_TRACKS, GATE_TRACKS)
print("cmfb: PMOS row %.2f um long" % pmos_right)
for net, low, high in PMOS_TRACKS:
    stripes = pmos_spans[net]
    low, high = PMOS_BOTTOM + low, PMOS_BOTTOM + high
    if net in RISERS:
        rect(METAL2, RISERS[net] - 0.3, low, max(stripes) + 0.3, high)
        riser_landing(net, (low + high) / 2)
    else:
        rect(METAL2, min(stripes) - 0.3, low, max(stripes) + 0.3, high)

# Run the gate channel between the rows
for net, low, high in GATE_TRACKS:
    right = max(gate_spans[net])
    if net in RISERS:
        rect(METAL2, RISERS[net] - 0.3, low, right, high)
        riser_landing(net, (low + high) / 2)
    else:
        rect(METAL2, -1.8, low, right, high)
        pin(METAL2_PIN, METAL2_TEXT, net, -1.8, low, -0.8, high)

# Cover the PMOS row with one pSD and one n-well
psd = pya.DBox()
for instance in top.each_inst():
    if instance.cell.name.startswith("pmos"):
        psd += instance.dbbox_per_layer(PSD)
rect(PSD, psd.left, psd.bottom, psd.right, psd.top)
ntap = layout.create_cell("ntap1", "SG13_dev", {"w": size(pmos_right + 1.0), "l": size(RAIL)})
top.insert(pya.DCellInstArray(ntap.cell_index(), pya.DTrans(pya.DVector(-0.5, NTAP_BOTTOM))))
rect(METAL1, -0.42, NTAP_BOTTOM + 0.08, pmos_right + 0.42, NTAP_BOTTOM + RAIL - 0.08)
rect(NWELL, -0.74, PMOS_BOTTOM - 0.31, pmos_right + 0.74, NTAP_BOTTOM + RAIL + 0.24)
pin(METAL1_PIN, METAL1_TEXT, "vdd", 0.0, NTAP_BOTTOM + 0.1, 1.0, NTAP_BOTTOM + RAIL - 0.1)

# Draw the resistor arrays, heads on the left and right
heads = []
for rows, width, pitch, bottom in ((SENSE_ROWS, SENSE_W, SENSE_PITCH, SENSE_BOTTOM), (REF_ROWS, REF_W, REF_PITCH, REF_BOTTOM)):
    for index, (name, length, left_net, right_net) in enumerate(rows):
        segment = layout.create_cell("rppd", "SG13_dev", {"w": size(width), "l": size(length), "b": "0"})
        y = bottom + index * pitch
        trans = pya.DTrans(pya.DTrans.R270, pya.DVector(0.0, y + width))
        top.insert(pya.DCellInstArray(segment.cell_index(), trans))
        left, right = sorted((trans * shape.dbox for shape in segment.shapes(METAL1).each()), key=lambda box: box.left)
        heads.append((name, left_net, left, right_net, right))
print("cmfb: %d resistor rows, %d of them dummies" % (len(heads), sum(name == "dummy" for name, _, _, _, _ in heads)))

# Join the heads that share a net and sit in neighbouring rows
for index in range(len(heads) - 1):
    for side in (1, 3):
        net, box = heads[index][side], heads[index][side + 1]
        upper_net, upper_box = heads[index + 1][side], heads[index + 1][side + 1]
        if net == upper_net and net != "vss" and abs(box.left - upper_box.left) < 0.01:
            rect(METAL1, box.left, box.bottom, box.right, upper_box.top)

# Join the halves of the reference bottom resistor past the shorter top rows
ends = [right for name, _, _, net, right in heads if net == "bottom_mid"]
rect(METAL1, ends[0].left, ends[0].bottom, ends[0].right, ends[1].top)

# Collect the sense node on the right and run it to its riser
sense_heads = [right for _, _, _, net, right in heads if net == "sense"]
bar_left = max(box.left for box in sense_heads)
rect(METAL1, bar_left, min(box.bottom for box in sense_heads), bar_left + 0.3, max(box.top for box in sense_heads))
for box in sense_heads:
    if box.left < bar_left:
        rect(METAL1, box.left, box.bottom + 0.1, bar_left + 0.3, box.top - 0.1)
sense_y = sense_heads[1].center().y
via(VIA1, bar_left + 0.15, sense_y, METAL1, METAL2)
rect(METAL2, RISERS["sense"] - 0.3, sense_y - 0.3, bar_left + 0.3, sense_y + 0.3)
riser_landing("sense", sense_y)

# Tie the left heads to their risers or label them
for name, left_net, box, right_net, right in heads:
    y = box.center().y
    if left_net in RISERS:
        rect(METAL1, RISERS[left_net] - 0.3, y - 0.2, box.right, y + 0.2)
        riser_landing(left_net, y, from_metal1=True)
    elif left_net in ("out_p", "out_n", "vref"):
        rect(METAL1, box.left - STUB, y - 0.2, box.right, y + 0.2)
        pin(METAL1_PIN, METAL1_TEXT, left_net, box.left - STUB, y - 0.2, box.left - STUB + 0.8, y + 0.2)

# Tie the dummies' far ends to a Metal2 line on the right
for name, _, _, right_net, box in heads:
    if name == "dummy":
        y = box.center().y
        rect(METAL1, box.left, y - 0.2, DUMMY_TIE + 0.3, y + 0.2)
        via(VIA1, DUMMY_TIE, y, METAL1, METAL2)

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
dummy_top = max(box.top for name, _, _, _, box in heads if name == "dummy")
rect(METAL2, DUMMY_TIE - 0.3, rail_y - 0.3, DUMMY_TIE + 0.3, dummy_top)

# Draw the Metal3 risers over their landings
for net, x in RISERS.items():
    low, high = reach[net]
    rect(METAL3, x - RISER_WIDTH / 2, low - 0.3, x + RISER_WIDTH / 2, high + 0.3)

# Write the GDS
os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
box = top.dbbox()
print("cmfb: wrote %s, %.1f by %.1f um" % (OUTPUT, box.width(), box.height()))

# ds_tails layout

import os

import pya

# Device sizes
# Main fingers stay at 12.5 um, under the 13 um at which the kit's PSP model starts to raise the
# PMOS threshold, so the tail keeps its mirror ratio against the diode in cgm_bias.
MAIN_W = 12.5
MAIN_FINGERS = 108
UNIT_W = 6.5
LENGTH = 0.5
SWITCH_W = 4.0
LOGIC_L = 0.13

# Inverter and NOR sizes: PMOS width and fingers, NMOS width and fingers
INVERTER = (1.0, 1, 0.5, 1)
NOR = (9.0, 3, 1.5, 3)

# DAC slots left to right, one unit each (X dummy, B base, 0 to 2 the bits)
# Every bit has its centroid on the middle slot, so the code steps see no linear gradient.
DAC_ROW = ["X", "2", "1", "B", "2", "0", "2", "B", "1", "2", "X"]
DRAIN_NETS = {"B": "db", "0": "d0", "1": "d1", "2": "d2"}
ENABLE_NETS = {"B": "enb", "0": "en0", "1": "en1", "2": "en2"}

# Floor plan in um, y = 0 at the bottom of the array's fingers
UNIT_GAP = 0.5
RAIL = 1.0
RING_GAP = 1.0
MIDDLE_BAR = (-2.0, -1.0)
TAIL_MAIN_TRACK = (7.5, 11.5)
PBIAS_BUS = (13.5, 14.5)
DRAIN_TRACKS = {"db": (0.2, 1.2), "d0": (1.9, 2.9), "d1": (3.6, 4.6), "d2": (5.3, 6.3)}
SWITCH_TOP = -3.0
TAIL_AUX_TRACK = (-6.6, -5.2)
SOURCE_PAD_Y = -3.5
ENABLE_BUSES = {"enb": (-8.6, -8.1), "en0": (-9.4, -8.9), "en1": (-10.2, -9.7), "en2": (-11.0, -10.5)}
LOGIC_Y = -19.5
LOGIC_GAP = 1.2
LOGIC_PMOS_Y = 2.9
AUX_LINES = {"aux0": 1.0, "aux1": 1.6, "aux2": 2.2}
LINE_HALF = 0.15
CUT = 0.19
CUT_PITCH = 0.48
CONTACT = 0.16
CONTACT_PITCH = 0.36
OUTPUT = "build/gds/ds_tails.gds"

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("ds_tails")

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


def size(value):
    return "%gu" % round(value, 3)


def cuts(start, stop, cut, pitch):
    count = max(1, int((stop - start - cut) / pitch + 1e-6) + 1)
    first = (start + stop) / 2 - (count - 1) * pitch / 2
    return [first + index * pitch for index in range(count)]


def via(layer, x, y, lower, upper, pad=0.05):
    half = CUT / 2
    rect(layer, x - half, y - half, x + half, y + half)
    for metal in (lower, upper):
        rect(metal, x - half - pad, y - half - pad, x + half + pad, y + half + pad)


def via_column(x, bottom, upper):
    # Widen the 0.16 um stripe where the cuts land
    centres = cuts(bottom, upper, CUT, CUT_PITCH)
    half = CUT / 2
    rect(METAL1, x - half - 0.05, centres[0] - half - 0.05, x + half + 0.05, centres[-1] + half + 0.05)
    for y in centres:
        rect(VIA1, x - half, y - half, x + half, y + half)


def stack(x, y):
    # Drop from Metal3 to Metal1 with a Metal2 pad large enough for its minimum area
    via(VIA1, x, y, METAL1, METAL2, pad=0.105)
    via(VIA2, x, y, METAL2, METAL3, pad=0.105)


def pin(pin_layer, text_layer, name, left, bottom, right, upper):
    rect(pin_layer, left, bottom, right, upper)
    top.shapes(text_layer).insert(pya.DText(name, (left + right) / 2, (bottom + upper) / 2))


def place(kind, width, length, fingers, x, y, mirrored=False):
    """Place a PCell with its Activ's lower left corner at (x, y); return its stripe x and poly box."""
    cell = layout.create_cell(kind, "SG13_dev", {"w": size(width), "l": size(length), "ng": str(fingers)})
    activ = cell.dbbox_per_layer(ACTIV)
    if mirrored:
        trans = pya.DTrans(pya.DTrans.M90, pya.DVector(x + activ.right, y - activ.bottom))
    else:
        trans = pya.DTrans(pya.DVector(x - activ.left, y - activ.bottom))
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))
    stripes = [(trans * pya.DPoint(centre, 0)).x
               for centre in sorted({shape.dbox.center().x for shape in cell.shapes(METAL1).each()})]
    # The PCell may hold more than one GatPoly shape a finger
    fingers_x = {}
    for shape in cell.shapes(POLY).each():
        box = trans * shape.dbox
        key = round(box.center().x, 3)
        fingers_x[key] = box + fingers_x[key] if key in fingers_x else box
    polys = [fingers_x[key] for key in sorted(fingers_x)]
    assert len(polys) == fingers, "unexpected finger count in the %s PCell" % kind
    return stripes, polys, (trans * activ)


def gate_strap(poly, above):
    """Strap one or more gate fingers beyond the Activ; return the y span of the contacts' Metal1."""
    left, right = min(poly.left, poly.center().x - 0.17), max(poly.right, poly.center().x + 0.17)
    if above:
        bottom = poly.top
        contact = bottom + 0.11
    else:
        bottom = poly.bottom - 0.38
        contact = bottom + 0.11
    rect(POLY, left, bottom, right, bottom + 0.38)
    for cx in cuts(left + 0.07, right - 0.07, CONTACT, CONTACT_PITCH):
        rect(CONT, cx - CONTACT / 2, contact, cx + CONTACT / 2, contact + CONTACT)
    return left, right, contact - 0.05, contact + CONTACT + 0.05


def tie_up(stripe, start, stop):
    rect(METAL1, stripe - 0.08, min(start, stop), stripe + 0.08, max(start, stop))


# Check the plan
assert MAIN_FINGERS % 2 == 0 and (MAIN_FINGERS // 2) % 2 == 0, "each main half needs an even finger count"
assert DAC_ROW == DAC_ROW[::-1], "the DAC row must be symmetric"
for bit, units in (("B", 2), ("0", 1), ("1", 2), ("2", 4)):
    assert DAC_ROW.count(bit) == units, bit
print("ds_tails: DAC row " + " ".join(DAC_ROW))

middle_y = sum(MIDDLE_BAR) / 2
plate_top = PBIAS_BUS[1] + 0.05
top_bar = (plate_top + RING_GAP, plate_top + RING_GAP + RAIL)
top_y = sum(top_bar) / 2

# Draw the main halves with one dummy finger at each end
half_fingers = MAIN_FINGERS // 2 + 2
main_drains = []
main_boxes = []
x = 0.0
for side in ("left", "right"):
    if side == "right":
        x = dac_right + UNIT_GAP
    stripes, polys, activ = place("pmos", MAIN_W * half_fingers, LENGTH, half_fingers, x, 0.0)
    main_boxes.append(activ)
    for index, stripe in enumerate(stripes):
        if index % 2 == 0 and 0 < index < len(stripes) - 1:
            via_column(stripe, TAIL_MAIN_TRACK[0] + 0.1, TAIL_MAIN_TRACK[1] - 0.1)
            main_drains.append(stripe)
        else:
            tie_up(stripe, 0.0, middle_y)

    # Strap the working fingers to pbias and the end dummies to the top bar
    for group, end in ((polys[1:-1], plate_top), (polys[:1], top_y), (polys[-1:], top_y)):
        span = pya.DBox(group[0].left, group[0].bottom, group[-1].right, group[0].top)
        left, right, contact_bottom, _ = gate_strap(span, above=True)
        rect(METAL1, left, contact_bottom, right, end)
        if end == plate_top:
            for cx in cuts(left + 0.05, right - 0.05, CUT, CUT_PITCH):
                rect(VIA1, cx - CUT / 2, sum(PBIAS_BUS) / 2 - CUT / 2, cx + CUT / 2, sum(PBIAS_BUS) / 2 + CUT / 2)

    # Place the DAC after the left half
    if side == "left":
        x = activ.right + UNIT_GAP
        dac_left = x
        units = []
        for index, kind in enumerate(DAC_ROW):
            mirrored = index > len(DAC_ROW) // 2
            stripes, polys, unit = place("pmos", UNIT_W, LENGTH, 1, x, 0.0, mirrored)
            units.append((kind, stripes, polys[0], unit))
            x = unit.right + UNIT_GAP
        dac_right = x - UNIT_GAP

# Wire each DAC unit: source down to the bar, drain onto its bit's track, gate up to pbias
for kind, stripes, poly, unit in units:
    source, drain = stripes
    tie_up(source, 0.0, middle_y)
    left, right, contact_bottom, _ = gate_strap(poly, above=True)
    if kind == "X":
        tie_up(drain, 0.0, middle_y)
        rect(METAL1, left, contact_bottom, right, top_y)
        continue
    bottom, upper = DRAIN_TRACKS[DRAIN_NETS[kind]]
    via_column(drain, bottom + 0.1, upper - 0.1)
    rect(METAL1, left, contact_bottom, right, plate_top)
    via(VIA1, (left + right) / 2, sum(PBIAS_BUS) / 2, METAL1, METAL2)

# Run the array's tracks and the pbias bus
array_left = main_boxes[0].left
array_right = main_boxes[1].right
for net, (bottom, upper) in (("tail_main", TAIL_MAIN_TRACK), ("pbias", PBIAS_BUS)):
    rect(METAL2, array_left, bottom, array_right, upper)
    pin(METAL2_PIN, METAL2_TEXT, net, array_left, bottom, array_left + 1.0, upper)
for net, (bottom, upper) in DRAIN_TRACKS.items():
    rect(METAL2, dac_left, bottom, dac_right, upper)
print("ds_tails: array %.2f um long, %d main drain stripes" % (array_right - array_left, len(main_drains)))

# Place one switch under each DAC unit
switch_left = None
switch_right = None
for kind, _, _, unit in units:
    if kind == "X":
        continue
    x = unit.center().x - 0.405
    stripes, polys, activ = place("pmos", SWITCH_W, LOGIC_L, 1, x, SWITCH_TOP - SWITCH_W)
    source, drain = stripes
    switch_left = activ.left if switch_left is None else min(switch_left, activ.left)
    switch_right = activ.right if switch_right is None else max(switch_right, activ.right)

    # Lift the source to its bit's drain track on Metal3
    track = DRAIN_TRACKS[DRAIN_NETS[kind]]
    stack(source, SOURCE_PAD_Y)
    rect(METAL3, source - 0.15, SOURCE_PAD_Y, source + 0.15, sum(track) / 2)
    via(VIA2, source, sum(track) / 2, METAL2, METAL3)

    # Land the drain on the tail_aux track
    via_column(drain, TAIL_AUX_TRACK[0] + 0.1, TAIL_AUX_TRACK[1] - 0.1)

    # Strap the gate below and drop to its enable bus
    bus = ENABLE_BUSES[ENABLE_NETS[kind]]
    left, right, _, contact_top = gate_strap(polys[0], above=False)
    lowest = min(bottom for bottom, _ in ENABLE_BUSES.values())
    rect(METAL1, left, lowest - 0.05, right, contact_top)
    stack((left + right) / 2, sum(bus) / 2)

# Run the tail_aux track to its pin
tail_aux_left = switch_left - 1.5
rect(METAL2, tail_aux_left, TAIL_AUX_TRACK[0], switch_right, TAIL_AUX_TRACK[1])
pin(METAL2_PIN, METAL2_TEXT, "tail_aux", tail_aux_left, TAIL_AUX_TRACK[0], tail_aux_left + 1.0, TAIL_AUX_TRACK[1])

# Draw the logic columns left of the switches: three inverters and the NOR
logic_x = switch_left - 12.0
pmos_y = LOGIC_Y + LOGIC_PMOS_Y
columns = [("en0", INVERTER, ["aux0"]), ("en1", INVERTER, ["aux1"]), ("en2", INVERTER, ["aux2"]),
           ("enb", NOR, ["aux0", "aux1", "aux2"])]
gate_pads = {}
outputs = {}
logic_boxes = []
x = logic_x
for output, (pmos_w, pmos_fingers, nmos_w, nmos_fingers), inputs in columns:
    p_stripes, p_polys, p_box = place("pmos", pmos_w, LOGIC_L, pmos_fingers, x, pmos_y)
    n_stripes, n_polys, n_box = place("nmos", nmos_w, LOGIC_L, nmos_fingers, x, LOGIC_Y)
    logic_boxes += [p_box, n_box]

    # Join each PMOS gate to the NMOS gate below it and contact it at its input's level
    for p_poly, n_poly, net in zip(p_polys, n_polys, inputs):
        rect(POLY, n_poly.left, n_poly.top - 0.05, n_poly.right, p_poly.bottom + 0.05)
        y = LOGIC_Y + AUX_LINES[net]
        cx = n_poly.center().x
        rect(POLY, cx - 0.15, y - 0.15, cx + 0.15, y + 0.15)
        rect(CONT, cx - CONTACT / 2, y - CONTACT / 2, cx + CONTACT / 2, y + CONTACT / 2)
        rect(METAL1, cx - 0.13, y - LINE_HALF, cx + 0.13, y + LINE_HALF)
        gate_pads[net] = max(gate_pads.get(net, cx), cx)

    # Tie the sources to their rails and join the drains on Metal2
    if output == "enb":
        tie_up(p_stripes[0], pmos_y, LOGIC_Y + 7.4)
        for stripe in n_stripes[0::2]:
            tie_up(stripe, LOGIC_Y, LOGIC_Y - 1.5)
        drains = [n_stripes[1], n_stripes[3]]
        rect(METAL2, drains[0] - 0.15, LOGIC_Y + 0.1, drains[1] + 0.15, LOGIC_Y + 0.4)
        column = p_stripes[3]
    else:
        tie_up(p_stripes[0], pmos_y, LOGIC_Y + 7.4)
        tie_up(n_stripes[0], LOGIC_Y, LOGIC_Y - 1.5)
        drains = [n_stripes[1]]
        column = p_stripes[1]
    for stripe in drains:
        via(VIA1, stripe, LOGIC_Y + 0.25, METAL1, METAL2)
    via(VIA1, column, pmos_y + 0.5, METAL1, METAL2)

    # Rise to the enable bus
    bus = ENABLE_BUSES[output]
    rect(METAL2, column - 0.15, LOGIC_Y + 0.1, column + 0.15, sum(bus) / 2 + 0.2)
    via(VIA2, column, sum(bus) / 2, METAL2, METAL3)
    outputs[output] = column
    x = max(p_box.right, n_box.right) + LOGIC_GAP

# Run the enable buses from the logic to the last switch
for net, (bottom, upper) in ENABLE_BUSES.items():
    rect(METAL3, outputs[net] - 0.2, bottom, switch_right, upper)

# Run the code inputs out to the left edge of the logic
logic_left = logic_x - 1.5
for net, level in AUX_LINES.items():
    y = LOGIC_Y + level
    rect(METAL1, logic_left, y - LINE_HALF, gate_pads[net] + 0.13, y + LINE_HALF)
    pin(METAL1_PIN, METAL1_TEXT, net, logic_left, y - LINE_HALF, logic_left + 1.0, y + LINE_HALF)
logic_right = max(box.right for box in logic_boxes) + 1.0

# Lay the logic rails, vss below and vdd above
ptap = layout.create_cell("ptap1", "SG13_dev", {"w": size(logic_right - logic_left), "l": size(RAIL)})
top.insert(pya.DCellInstArray(ptap.cell_index(), pya.DTrans(pya.DVector(logic_left, LOGIC_Y - 2.0))))
rect(METAL1, logic_left + 0.08, LOGIC_Y - 1.92, logic_right - 0.08, LOGIC_Y - 1.08)
pin(METAL1_PIN, METAL1_TEXT, "vss", logic_left + 0.2, LOGIC_Y - 1.9, logic_left + 1.2, LOGIC_Y - 1.1)
ntap = layout.create_cell("ntap1", "SG13_dev", {"w": size(logic_right - logic_left), "l": size(RAIL)})
top.insert(pya.DCellInstArray(ntap.cell_index(), pya.DTrans(pya.DVector(logic_left, LOGIC_Y + 6.9))))
rect(METAL1, logic_left + 0.08, LOGIC_Y + 6.98, logic_right - 0.08, LOGIC_Y + 7.82)
rect(NWELL, logic_left - 0.24, pmos_y - 0.45, logic_right + 0.24, LOGIC_Y + 8.14)

# Tie the logic's vdd rail up to the middle bar
rect(METAL1, logic_left + 0.08, LOGIC_Y + 7.0, logic_left + 0.92, middle_y)

# Cover each PMOS row with one pSD to avoid notches between devices
for low, high in ((-1.0, 20.0), (SWITCH_TOP - SWITCH_W - 1.0, SWITCH_TOP + 1.0), (pmos_y - 0.5, pmos_y + 4.0)):
    psd = pya.DBox()
    for instance in top.each_inst():
        box = instance.dbbox_per_layer(PSD)
        if instance.cell.name.startswith("pmos") and low < box.center().y < high:
            psd += box
    rect(PSD, psd.left, psd.bottom, psd.right, psd.top)

# Close the ntap ring around the array and the switches
ring_left = min(array_left, logic_left) - RING_GAP - RAIL
ring_right = array_right + RING_GAP + RAIL
side_bottom = MIDDLE_BAR[1] + 0.4
side_top = top_bar[0] - 0.4
bars = [
    (ring_left, MIDDLE_BAR[0], ring_right - ring_left, RAIL),
    (ring_left, top_bar[0], ring_right - ring_left, RAIL),
    (ring_left, side_bottom, RAIL, side_top - side_bottom),
    (ring_right - RAIL, side_bottom, RAIL, side_top - side_bottom),
]
for left, bottom, width, height in bars:
    tap = layout.create_cell("ntap1", "SG13_dev", {"w": size(width), "l": size(height)})
    top.insert(pya.DCellInstArray(tap.cell_index(), pya.DTrans(pya.DVector(left, bottom))))
rect(METAL1, ring_left + 0.08, MIDDLE_BAR[0] + 0.08, ring_right - 0.08, MIDDLE_BAR[1] - 0.08)
rect(METAL1, ring_left + 0.08, top_bar[0] + 0.08, ring_right - 0.08, top_bar[1] - 0.08)

# Join the side bars to the others on Metal1
# The bars stop short of each other to keep their contact arrays apart.
for left in (ring_left, ring_right - RAIL):
    rect(METAL1, left + 0.08, MIDDLE_BAR[0] + 0.08, left + RAIL - 0.08, top_bar[1] - 0.08)
rect(NWELL, ring_left - 0.24, SWITCH_TOP - SWITCH_W - 0.6, ring_right + 0.24, top_bar[1] + 0.24)
pin(METAL1_PIN, METAL1_TEXT, "vdd", ring_left + 0.2, top_bar[0] + 0.1, ring_left + 1.2, top_bar[1] - 0.1)

# Write the GDS
os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
box = top.dbbox()
print("ds_tails: wrote %s, %.1f by %.1f um, %.0f um^2" % (OUTPUT, box.width(), box.height(), box.width() * box.height()))

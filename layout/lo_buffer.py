# lo_buffer layout

import os

import pya

# Stages of each chain, clock to LO: PMOS width and fingers, NMOS width and fingers
# Fingers stop at 5 um. With the 7 ohm/sq of silicided poly a finger contacted at one end adds
# about 90 ohm, so the last stage's gates see under 30 ohm, a small part of the third stage's drive.
LO_P_STAGES = [
    (1.0, 1, 0.5, 1),
    (3.0, 1, 1.5, 1),
    (10.0, 2, 4.0, 1),
    (30.0, 6, 15.0, 3),
]
LO_N_STAGES = [
    (1.0, 1, 0.5, 1),
    (3.0, 1, 1.5, 1),
    (10.0, 2, 4.0, 1),
    (30.0, 6, 15.0, 3),
]
LATCH = (2.5, 1, 1.2, 1)
LATCH_AFTER = 3
LENGTH = 0.13

# Floor plan in um, upper chain, the axis at y = 0
RAIL = 1.0
TAP_GAP = 1.0
FINGER_MAX = 5.0
GATE_GAP = 1.8
DRAIN_TRACK = 0.8
COLUMN = 0.4
STAGE_GAP = 0.8
OUTPUT_RUN = 4.0
OUTPUT_WIDTH = 1.0
STRAP = 1.0
CUT = 0.19
CUT_PITCH = 0.48
CONTACT = 0.16
CONTACT_PITCH = 0.36
OUTPUT = "build/gds/lo_buffer.gds"

NMOS_TOP = RAIL / 2 + TAP_GAP + FINGER_MAX
PMOS_BOTTOM = NMOS_TOP + GATE_GAP
BAND = (NMOS_TOP + 0.24, PMOS_BOTTOM - 0.24)
BAND_Y = (BAND[0] + BAND[1]) / 2
NTAP_BOTTOM = PMOS_BOTTOM + FINGER_MAX + TAP_GAP
NTAP_Y = NTAP_BOTTOM + RAIL / 2

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("lo_buffer")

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


def size(value):
    return "%gu" % round(value, 3)


def cuts(start, stop, cut, pitch):
    count = max(1, int((stop - start - cut) / pitch + 1e-6) + 1)
    first = (start + stop) / 2 - (count - 1) * pitch / 2
    return [first + index * pitch for index in range(count)]


class Side:
    """Draws one chain, the lower one mirrored about the axis."""

    def __init__(self, mirrored):
        self.trans = pya.DTrans(pya.DTrans.M0 if mirrored else pya.DTrans.R0)

    def rect(self, layer, left, bottom, right, upper):
        top.shapes(layer).insert(pya.DBox(left, bottom, right, upper).transformed(self.trans))

    def place(self, cell, x, y):
        trans = self.trans * pya.DTrans(pya.DVector(x, y))
        top.insert(pya.DCellInstArray(cell.cell_index(), trans))

    def via(self, layer, x, y, lower=None, upper=None):
        half = CUT / 2
        self.rect(layer, x - half, y - half, x + half, y + half)
        for metal in (lower, upper):
            if metal is not None:
                self.rect(metal, x - half - 0.05, y - half - 0.05, x + half + 0.05, y + half + 0.05)

    def pin(self, pin_layer, text_layer, name, left, bottom, right, upper):
        self.rect(pin_layer, left, bottom, right, upper)
        centre = self.trans * pya.DPoint((left + right) / 2, (bottom + upper) / 2)
        top.shapes(text_layer).insert(pya.DText(name, centre.x, centre.y))


def transistor(kind, width, fingers):
    params = {"w": size(width), "l": size(LENGTH), "ng": str(fingers)}
    return layout.create_cell(kind, "SG13_dev", params)


def draw_device(side, kind, width, fingers, x):
    """Place one device with its left Activ edge at x; return its drain stripes, poly span and drain track."""
    cell = transistor(kind, width, fingers)
    finger = width / fingers
    assert finger <= FINGER_MAX + 1e-9, "a finger wider than the floor plan allows"
    activ = cell.dbbox_per_layer(ACTIV)
    y = PMOS_BOTTOM if kind == "pmos" else NMOS_TOP - finger
    side.place(cell, x - activ.left, y - activ.bottom)
    stripes = sorted({x - activ.left + shape.dbox.center().x for shape in cell.shapes(METAL1).each()})

    # Run the sources out to their rail
    if kind == "pmos":
        far, rail = PMOS_BOTTOM + finger, NTAP_Y
    else:
        far, rail = NMOS_TOP - finger, 0.0
    for stripe in stripes[0::2]:
        side.rect(METAL1, stripe - 0.08, min(far, rail), stripe + 0.08, max(far, rail))

    # Drop the drains onto a Metal2 track beside the gate band
    height = min(DRAIN_TRACK, finger - 0.2)
    if kind == "pmos":
        track = (PMOS_BOTTOM + 0.1, PMOS_BOTTOM + 0.1 + height)
    else:
        track = (NMOS_TOP - 0.1 - height, NMOS_TOP - 0.1)
    drains = stripes[1::2]
    for stripe in drains:
        for y in cuts(track[0] + 0.05, track[1] - 0.05, CUT, CUT_PITCH):
            side.via(VIA1, stripe, y, METAL1, None)

    # Strap the gate fingers next to the gate band
    poly = cell.dbbox_per_layer(POLY).moved(pya.DVector(x - activ.left, 0))
    middle = (poly.left + poly.right) / 2
    left, right = min(poly.left, middle - 0.17), max(poly.right, middle + 0.17)
    if kind == "pmos":
        strap = (PMOS_BOTTOM - 0.56, PMOS_BOTTOM - 0.18)
    else:
        strap = (NMOS_TOP + 0.18, NMOS_TOP + 0.56)
    side.rect(POLY, left, strap[0], right, strap[1])
    for cx in cuts(left + 0.07, right - 0.07, CONTACT, CONTACT_PITCH):
        side.rect(CONT, cx - CONTACT / 2, strap[0] + 0.11, cx + CONTACT / 2, strap[0] + 0.11 + CONTACT)
    return drains, (left, right), track


def draw_inverter(side, sizes, x, input_x, output_from=None):
    """Draw one stage at x with its gate band reaching input_x; return the x of its output column."""
    pmos_width, pmos_fingers, nmos_width, nmos_fingers = sizes
    pmos = draw_device(side, "pmos", pmos_width, pmos_fingers, x)
    nmos = draw_device(side, "nmos", nmos_width, nmos_fingers, x)
    column = max(pmos[1][1], nmos[1][1], max(pmos[0] + nmos[0]) + 0.2) + STAGE_GAP / 2 + COLUMN / 2

    # Join both gates in one Metal1 band
    side.rect(METAL1, input_x - 0.25, BAND[0], max(pmos[1][1], nmos[1][1]), BAND[1])

    # Run both drain tracks to the output column
    start = min(pmos[0] + nmos[0]) - 0.2 if output_from is None else output_from - COLUMN / 2
    for track in (pmos[2], nmos[2]):
        side.rect(METAL2, start, track[0], column + COLUMN / 2, track[1])
    side.rect(METAL2, column - COLUMN / 2, nmos[2][0], column + COLUMN / 2, pmos[2][1])
    return column, pmos[2]


def draw_chain(side, stages, cross, landing):
    """Draw a chain and its half of the latch; return its output column."""
    input_x = 0.3
    x = input_x + 0.6
    for index, sizes in enumerate(stages):
        column, _ = draw_inverter(side, sizes, x, input_x)
        if index > 0:
            side.via(VIA1, input_x, BAND_Y, METAL1, METAL2)
        input_x = column
        x = column + STAGE_GAP

        # Draw this side's latch half after the third stage
        # Its gate comes from the other chain over Metal3, and the crossing is point-symmetric
        # because a mirrored one would put both lines in one column.
        if index + 1 == LATCH_AFTER:
            columns = (column + STAGE_GAP, column + 2 * STAGE_GAP)
            latch_x = columns[1] + STAGE_GAP
            latch_column, pmos_track = draw_inverter(side, LATCH, latch_x, columns[cross], output_from=column)
            gate_x = columns[cross]
            side.via(VIA1, gate_x, BAND_Y, METAL1, METAL2)
            side.via(VIA2, gate_x, BAND_Y, None, METAL3)
            side.rect(METAL2, gate_x - 0.2, BAND_Y - 0.2, gate_x + 0.2, BAND_Y + 0.2)
            landing_y = (pmos_track[0] + pmos_track[1]) / 2
            side.via(VIA2, columns[landing], landing_y, None, METAL3)
            side.rect(METAL3, gate_x - 0.2, -landing_y - 0.2, gate_x + 0.2, BAND_Y + 0.2)
            input_x = latch_column
            x = latch_column + STAGE_GAP
    return input_x


# Draw both chains
upper = Side(False)
lower = Side(True)
lo_p_end = draw_chain(upper, LO_P_STAGES, 0, 1)
lo_n_end = draw_chain(lower, LO_N_STAGES, 1, 0)
right = max(lo_p_end, lo_n_end) + OUTPUT_RUN
left = -STRAP - 1.0
print("lo_buffer: chains end at %.2f and %.2f um" % (lo_p_end, lo_n_end))

# Run equal output lines to the quad side
for side, end, name in ((upper, lo_p_end, "lo_p"), (lower, lo_n_end, "lo_n")):
    half = OUTPUT_WIDTH / 2
    side.rect(METAL2, end - COLUMN / 2, BAND_Y - half, right, BAND_Y + half)
    side.pin(METAL2_PIN, METAL2_TEXT, name, right - 1.0, BAND_Y - half, right, BAND_Y + half)

# Label the clock inputs on the first gate bands
for side, name in ((upper, "clk_p"), (lower, "clk_n")):
    side.pin(METAL1_PIN, METAL1_TEXT, name, 0.05, BAND[0], 0.55, BAND[1])

# Cover each PMOS row with one pSD
for sign in (1, -1):
    psd = pya.DBox()
    for instance in top.each_inst():
        box = instance.dbbox_per_layer(PSD)
        if instance.cell.name.startswith("pmos") and box.center().y * sign > 0:
            psd += box
    top.shapes(PSD).insert(psd)

# Lay the ptap rail on the axis and an ntap rail over each PMOS row
ptap = layout.create_cell("ptap1", "SG13_dev", {"w": size(right - left), "l": size(RAIL)})
upper.place(ptap, left, -RAIL / 2)
upper.rect(METAL1, left + 0.08, -RAIL / 2 + 0.08, right - 0.08, RAIL / 2 - 0.08)
upper.pin(METAL1_PIN, METAL1_TEXT, "vss", right - 2.0, -RAIL / 2 + 0.1, right - 1.0, RAIL / 2 - 0.1)
ntap = layout.create_cell("ntap1", "SG13_dev", {"w": size(right - left), "l": size(RAIL)})
for side in (upper, lower):
    side.place(ntap, left, NTAP_BOTTOM)
    side.rect(METAL1, left + 0.08, NTAP_BOTTOM + 0.08, right - 0.08, NTAP_BOTTOM + RAIL - 0.08)
    side.rect(NWELL, left - 0.24, PMOS_BOTTOM - 0.6, right + 0.24, NTAP_BOTTOM + RAIL + 0.24)
upper.pin(METAL1_PIN, METAL1_TEXT, "vdd", right - 2.0, NTAP_BOTTOM + 0.1, right - 1.0, NTAP_BOTTOM + RAIL - 0.1)

# Tie the two ntap rails together on Metal2 at the clock end
strap_x = left + 0.5 + STRAP / 2
upper.rect(METAL2, strap_x - STRAP / 2, -NTAP_Y - 0.4, strap_x + STRAP / 2, NTAP_Y + 0.4)
for side in (upper, lower):
    for x in (strap_x - 0.24, strap_x + 0.24):
        side.via(VIA1, x, NTAP_Y, METAL1, None)

# Write the GDS
os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
box = top.dbbox()
print("lo_buffer: wrote %s, %.1f by %.1f um, %.0f um^2" % (OUTPUT, box.width(), box.height(), box.width() * box.height()))

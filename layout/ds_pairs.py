# ds_pairs layout

import os

import pya

# Device sizes
# Keep fingers at 13 um or less. Above about 12 um the kit's PSP model raises the PMOS
# threshold with finger width, by 84 mV at 26 um (L = 0.65 um) and 130 mV at 25 um (L = 0.13 um).
MAIN_W = 13.0
MAIN_L = 0.65
MAIN_FINGERS = 60
MAIN_UNITS = 6
AUX_W = 12.5
AUX_L = 0.13
AUX_FINGERS = 24
AUX_UNITS = 2
DUMMY_FINGERS = 2

# Floor plan in um
UNIT_GAP = 0.5
RING_GAP = 1.0
RING_WIDTH = 1.0
# All units sit on y = 0, so the shorter auxiliary fingers set the track span.
TRACK_SPAN = (0.2, AUX_W - 0.2)
GATE_BUSES = {"in_n": (MAIN_W + 1.0, MAIN_W + 2.0), "in_p": (MAIN_W + 2.4, MAIN_W + 3.4)}
CUT = 0.19
CUT_PITCH = 0.48
CONTACT = 0.16
CONTACT_PITCH = 0.36
OUTPUT = "build/gds/ds_pairs.gds"

# Gate, drain, source, finger width, length and fingers of each unit kind
KINDS = {
    "A": ("in_p", "out_n", "tail_main", MAIN_W, MAIN_L, MAIN_FINGERS // MAIN_UNITS),
    "B": ("in_n", "out_p", "tail_main", MAIN_W, MAIN_L, MAIN_FINGERS // MAIN_UNITS),
    "C": ("in_p", "out_p", "tail_aux", AUX_W, AUX_L, AUX_FINGERS // AUX_UNITS),
    "D": ("in_n", "out_n", "tail_aux", AUX_W, AUX_L, AUX_FINGERS // AUX_UNITS),
    "X": ("vdd", "vdd", "vdd", MAIN_W, MAIN_L, DUMMY_FINGERS),
}

# Source and drain tracks over the devices, bottom to top, with their widths
TRACKS = [("tail_aux", 0.6), ("out_p", 1.0), ("tail_main", 1.6), ("out_n", 1.0), ("tail_aux", 0.6)]

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("ds_pairs")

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


def pin(pin_layer, text_layer, name, left, bottom, right, upper):
    rect(pin_layer, left, bottom, right, upper)
    top.shapes(text_layer).insert(pya.DText(name, (left + right) / 2, (bottom + upper) / 2))


def size(value):
    return "%gu" % round(value, 3)


# Check the unit split
for fingers, units in ((MAIN_FINGERS, MAIN_UNITS), (AUX_FINGERS, AUX_UNITS)):
    assert fingers % units == 0 and units % 2 == 0, "each device needs an even number of equal units"

# Order the units about one centre, mirrored on the right
left_half = ["X"] + ["ABBA"[index % 4] for index in range(MAIN_UNITS)] + ["CDDC"[index % 4] for index in range(AUX_UNITS)]
row = [(kind, False) for kind in left_half] + [(kind, True) for kind in reversed(left_half)]
print("ds_pairs: row " + " ".join(kind for kind, _ in row))

# Make one PCell for each unit kind
cells = {}
for kind, (_, _, _, width, length, fingers) in KINDS.items():
    params = {"w": size(width * fingers), "l": size(length), "ng": str(fingers)}
    cells[kind] = layout.create_cell("pmos", "SG13_dev", params)

# Spread the tracks evenly over the fingers
track_gap = (TRACK_SPAN[1] - TRACK_SPAN[0] - sum(width for _, width in TRACKS)) / (len(TRACKS) - 1)
tracks = []
bottom = TRACK_SPAN[0]
for net, width in TRACKS:
    tracks.append((net, bottom, bottom + width))
    bottom += width + track_gap
plate_top = max(upper for _, upper in GATE_BUSES.values()) + 0.05
ring_bottom = -RING_GAP
ring_top = plate_top + RING_GAP

# Place the units and wire each one
x = 0.0
for kind, mirrored in row:
    gate, drain, source, _, _, _ = KINDS[kind]
    cell = cells[kind]
    activ = cell.dbbox_per_layer(ACTIV)
    if mirrored:
        trans = pya.DTrans(pya.DTrans.M90, pya.DVector(x + activ.right, 0))
    else:
        trans = pya.DTrans(pya.DVector(x - activ.left, 0))
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))

    # Bring each source and drain stripe to its track
    stripes = sorted({shape.dbox.center().x for shape in cell.shapes(METAL1).each()})
    for index, stripe in enumerate(stripes):
        net = source if index % 2 == 0 else drain
        centre = trans * pya.DPoint(stripe, 0)
        if net == "vdd":
            rect(METAL1, centre.x - 0.08, ring_bottom - RING_WIDTH / 2, centre.x + 0.08, 0.0)
        else:
            for track, bottom, upper in tracks:
                if track == net:
                    via_column(centre.x, bottom + 0.1, upper - 0.1)

    # Strap the gates above the row
    poly = trans * cell.dbbox_per_layer(POLY)
    strap_bottom = poly.top
    contact_bottom = strap_bottom + 0.11
    rect(POLY, poly.left, strap_bottom, poly.right, contact_bottom + CONTACT + 0.11)
    for cx in cuts(poly.left + 0.07, poly.right - 0.07, CONTACT, CONTACT_PITCH):
        rect(CONT, cx - CONTACT / 2, contact_bottom, cx + CONTACT / 2, contact_bottom + CONTACT)
    # Tie the dummy gates to the ring and the others to their buses
    if gate == "vdd":
        rect(METAL1, poly.left, contact_bottom - 0.05, poly.right, ring_top + RING_WIDTH / 2)
    else:
        rect(METAL1, poly.left, contact_bottom - 0.05, poly.right, plate_top)
        bottom, upper = GATE_BUSES[gate]
        for cx in cuts(poly.left + 0.05, poly.right - 0.05, CUT, CUT_PITCH):
            rect(VIA1, cx - CUT / 2, (bottom + upper - CUT) / 2, cx + CUT / 2, (bottom + upper + CUT) / 2)

    x += activ.width() + UNIT_GAP

row_left, row_right = 0.0, x - UNIT_GAP
print("ds_pairs: %d units in a row %.2f um long" % (len(row), row_right - row_left))

# Run the tracks and gate buses along the row, one pin a net
labelled = set()
for net, bottom, upper in tracks + [(net, bottom, upper) for net, (bottom, upper) in GATE_BUSES.items()]:
    rect(METAL2, row_left, bottom, row_right, upper)
    if net not in labelled:
        pin(METAL2_PIN, METAL2_TEXT, net, row_left, bottom, row_left + 1.0, upper)
        labelled.add(net)

# Cover the row with one pSD to avoid notches between units
psd = pya.DBox()
for instance in top.each_inst():
    psd += instance.dbbox_per_layer(PSD)
rect(PSD, psd.left, psd.bottom, psd.right, psd.top)

# Close the ntap ring around one n-well
ring_left = row_left - RING_GAP - RING_WIDTH
ring_right = row_right + RING_GAP + RING_WIDTH
side_bottom = ring_bottom + 0.4
side_top = ring_top - 0.4
bars = [
    (ring_left, ring_bottom - RING_WIDTH, ring_right - ring_left, RING_WIDTH),
    (ring_left, ring_top, ring_right - ring_left, RING_WIDTH),
    (ring_left, side_bottom, RING_WIDTH, side_top - side_bottom),
    (ring_right - RING_WIDTH, side_bottom, RING_WIDTH, side_top - side_bottom),
]
for left, bottom, width, height in bars:
    tap = layout.create_cell("ntap1", "SG13_dev", {"w": size(width), "l": size(height)})
    top.insert(pya.DCellInstArray(tap.cell_index(), pya.DTrans(pya.DVector(left, bottom))))

# Join the side bars to the others on Metal1
# The bars stop short of each other to keep their contact arrays apart.
for left in (ring_left, ring_right - RING_WIDTH):
    rect(METAL1, left + 0.08, ring_bottom - RING_WIDTH + 0.08, left + RING_WIDTH - 0.08, ring_top + RING_WIDTH - 0.08)
rect(NWELL, ring_left - 0.24, ring_bottom - RING_WIDTH - 0.24, ring_right + 0.24, ring_top + RING_WIDTH + 0.24)
middle = (side_bottom + side_top) / 2
pin(METAL1_PIN, METAL1_TEXT, "vdd", ring_left + 0.2, middle - 0.5, ring_left + RING_WIDTH - 0.2, middle + 0.5)

# Write the GDS
os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
print("ds_pairs: wrote %s, %.1f by %.1f um" % (OUTPUT, top.dbbox().width(), top.dbbox().height()))

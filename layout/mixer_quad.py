# mixer_quad layout

import os

import pya

# Device sizes
UNIT_W = 17.5
LENGTH = 0.13
UNIT_FINGERS = 2

# Floor plan in um
UNIT_GAP = 0.6
TRACK_SPAN = (0.2, 8.55)
TRACK_WIDTH = 1.6
BUS_WIDTH = 0.6
BUS_NEAR = 0.9
BUS_FAR = 1.9
CHANNEL_HALF_GAP = 0.25
JOIN_WIDTH = 0.6
JOIN_GAP = 0.4
RING_GAP = 1.0
RING_WIDTH = 1.0
CUT = 0.19
CUT_PITCH = 0.48
CONTACT = 0.16
CONTACT_PITCH = 0.36
OUTPUT = "build/gds/mixer_quad.gds"

# Drain, gate and source of each switch
DEVICES = {
    "XM1": ("rf_p", "lo_p", "bb_p"),
    "XM2": ("rf_n", "lo_p", "bb_n"),
    "XM3": ("rf_p", "lo_n", "bb_n"),
    "XM4": ("rf_n", "lo_n", "bb_p"),
}

# Units, tracks from the LO channel outwards, and near and far LO buses of each row
# The lower row holds the upper one turned about the centre, so every switch has its centroid
# there. Its tracks and buses swap p and n, so that rf_p, rf_n, bb_p and bb_n each get one
# track beside the LO channel and one at the outer edge.
ROWS = [
    ("upper", ["XM1", "XM2", "XM3", "XM4"], ["bb_n", "rf_n", "rf_p", "bb_p"], ["lo_p", "lo_n"]),
    ("lower", ["XM4", "XM3", "XM2", "XM1"], ["bb_p", "rf_p", "rf_n", "bb_n"], ["lo_n", "lo_p"]),
]

# Side of the joins, innermost first: LO on Metal2, RF on Metal2, baseband on Metal3
JOINS = [("lo_p", "lo_n", 2), ("rf_p", "rf_n", 2), ("bb_p", "bb_n", 3)]

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("mixer_quad")

ACTIV = layout.layer(1, 0)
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


def rect(layer, left, bottom, right, upper, trans=pya.DTrans()):
    top.shapes(layer).insert(trans * pya.DBox(left, bottom, right, upper))


def cuts(start, stop, size, pitch):
    count = max(1, int((stop - start - size) / pitch + 1e-6) + 1)
    first = (start + stop) / 2 - (count - 1) * pitch / 2
    return [first + index * pitch for index in range(count)]


def via_column(x, bottom, upper, trans, metal3=False):
    # Widen the 0.16 um stripe where the cuts land
    centres = cuts(bottom, upper, CUT, CUT_PITCH)
    half = CUT / 2
    low, high = centres[0] - half - 0.05, centres[-1] + half + 0.05
    rect(METAL1, x - half - 0.05, low, x + half + 0.05, high, trans)
    for y in centres:
        rect(VIA1, x - half, y - half, x + half, y + half, trans)
    if metal3:
        rect(METAL2, x - half - 0.05, low, x + half + 0.05, high, trans)
        for y in centres:
            rect(VIA2, x - half, y - half, x + half, y + half, trans)


def pin(pin_layer, text_layer, name, left, bottom, right, upper):
    rect(pin_layer, left, bottom, right, upper)
    top.shapes(text_layer).insert(pya.DText(name, (left + right) / 2, (bottom + upper) / 2))


def size(value):
    return "%gu" % round(value, 3)


# Make the unit PCell
unit = layout.create_cell("nmos", "SG13_dev", {"w": size(UNIT_W), "l": size(LENGTH), "ng": str(UNIT_FINGERS)})
activ = unit.dbbox_per_layer(ACTIV)
poly = unit.dbbox_per_layer(POLY)
stripes = sorted({shape.dbox.center().x for shape in unit.shapes(METAL1).each()})
assert len(stripes) == UNIT_FINGERS + 1, "unexpected stripe count in the nmos PCell"
height = activ.height()
units_per_row = len(ROWS[0][1])
array_right = units_per_row * activ.width() + (units_per_row - 1) * UNIT_GAP

# Check that every switch has one unit in each row
for name in DEVICES:
    assert all(order.count(name) == 1 for _, order, _, _ in ROWS), name

# Place tracks in each row's own frame, LO channel above
track_gap = (TRACK_SPAN[1] - TRACK_SPAN[0] - 4 * TRACK_WIDTH) / 3
track_spans = [(TRACK_SPAN[1] - index * (TRACK_WIDTH + track_gap) - TRACK_WIDTH,
                TRACK_SPAN[1] - index * (TRACK_WIDTH + track_gap)) for index in range(4)]
strap_bottom = poly.top
contact_bottom = strap_bottom + 0.11
bus_spans = [(height + BUS_NEAR, height + BUS_NEAR + BUS_WIDTH), (height + BUS_FAR, height + BUS_FAR + BUS_WIDTH)]
centre = bus_spans[1][1] + CHANNEL_HALF_GAP

# Find the x span of every join, innermost first
join_spans = {}
offset = 0.0
for left_net, right_net, _ in JOINS:
    offset += JOIN_GAP
    join_spans[left_net] = (-offset - JOIN_WIDTH, -offset)
    join_spans[right_net] = (array_right + offset, array_right + offset + JOIN_WIDTH)
    offset += JOIN_WIDTH
join_metal = {net: metal for left_net, right_net, metal in JOINS for net in (left_net, right_net)}


def reach(net):
    # Run each line from the far end of the array to its own join
    left, right = join_spans[net]
    return (left, array_right) if right < 0 else (0.0, right)


# Draw both rows, the upper one mirrored about the centre line
ends = {}
for row_name, order, track_nets, bus_nets in ROWS:
    if row_name == "upper":
        trans = pya.DTrans(pya.DTrans.M0, pya.DVector(0, centre))
    else:
        trans = pya.DTrans(pya.DVector(0, -centre))

    for index, name in enumerate(order):
        drain, gate, source = DEVICES[name]
        x = index * (activ.width() + UNIT_GAP) - activ.left
        top.insert(pya.DCellInstArray(unit.cell_index(), trans * pya.DTrans(pya.DVector(x, 0))))

        # Bring drains to their Metal2 track and sources up to Metal3
        for number, stripe in enumerate(stripes):
            net = drain if number % 2 else source
            bottom, upper = track_spans[track_nets.index(net)]
            via_column(x + stripe, bottom + 0.1, upper - 0.1, trans, metal3=net.startswith("bb"))

        # Strap the gates and rise to the near or far bus
        left, right = x + poly.left, x + poly.right
        rect(POLY, left, strap_bottom, right, contact_bottom + CONTACT + 0.11, trans)
        for cx in cuts(left + 0.07, right - 0.07, CONTACT, CONTACT_PITCH):
            rect(CONT, cx - CONTACT / 2, contact_bottom, cx + CONTACT / 2, contact_bottom + CONTACT, trans)
        bottom, upper = bus_spans[bus_nets.index(gate)]
        rect(METAL1, left, contact_bottom - 0.05, right, upper, trans)
        for cx in cuts(left + 0.05, right - 0.05, CUT, CUT_PITCH):
            rect(VIA1, cx - CUT / 2, (bottom + upper - CUT) / 2, cx + CUT / 2, (bottom + upper + CUT) / 2, trans)

    # Run tracks and buses along the row to their joins
    for net, (bottom, upper) in list(zip(track_nets, track_spans)) + list(zip(bus_nets, bus_spans)):
        left, right = reach(net)
        metal = METAL3 if join_metal[net] == 3 else METAL2
        rect(metal, left, bottom, right, upper, trans)
        ends.setdefault(net, []).append(trans * pya.DBox(left, bottom, right, upper))

print("mixer_quad: array %.2f um wide, rows %s" % (array_right, " | ".join(" ".join(order) for _, order, _, _ in ROWS)))

# Join each net's two lines at the side and label it there
for net, boxes in ends.items():
    left, right = join_spans[net]
    bottom = min(box.bottom for box in boxes)
    upper = max(box.top for box in boxes)
    middle = (bottom + upper) / 2
    if join_metal[net] == 3:
        rect(METAL3, left, bottom, right, upper)
        # Drop to a Metal2 patch for the pin
        for y in cuts(middle - 0.5, middle + 0.5, CUT, CUT_PITCH):
            for x in cuts(left + 0.05, right - 0.05, CUT, CUT_PITCH):
                rect(VIA2, x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)
        rect(METAL2, left, middle - 0.5, right, middle + 0.5)
    else:
        rect(METAL2, left, bottom, right, upper)
    pin(METAL2_PIN, METAL2_TEXT, net, left, middle - 0.5, right, middle + 0.5)

# Close the ptap ring around everything
inner = top.dbbox()
ring_left = inner.left - RING_GAP - RING_WIDTH
ring_right = inner.right + RING_GAP + RING_WIDTH
ring_bottom = inner.bottom - RING_GAP - RING_WIDTH
ring_top = inner.top + RING_GAP + RING_WIDTH
side_bottom = ring_bottom + RING_WIDTH + 0.4
side_top = ring_top - RING_WIDTH - 0.4
bars = [
    (ring_left, ring_bottom, ring_right - ring_left, RING_WIDTH),
    (ring_left, ring_top - RING_WIDTH, ring_right - ring_left, RING_WIDTH),
    (ring_left, side_bottom, RING_WIDTH, side_top - side_bottom),
    (ring_right - RING_WIDTH, side_bottom, RING_WIDTH, side_top - side_bottom),
]
for left, bottom, width, tall in bars:
    tap = layout.create_cell("ptap1", "SG13_dev", {"w": size(width), "l": size(tall)})
    top.insert(pya.DCellInstArray(tap.cell_index(), pya.DTrans(pya.DVector(left, bottom))))

# Join the side bars to the others on Metal1
# The bars stop short of each other to keep their contact arrays apart.
for left in (ring_left, ring_right - RING_WIDTH):
    rect(METAL1, left + 0.08, ring_bottom + 0.08, left + RING_WIDTH - 0.08, ring_top - 0.08)
middle = (side_bottom + side_top) / 2
pin(METAL1_PIN, METAL1_TEXT, "vss", ring_left + 0.2, middle - 0.5, ring_left + RING_WIDTH - 0.2, middle + 0.5)

# Write the GDS
os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
print("mixer_quad: wrote %s, %.1f by %.1f um" % (OUTPUT, top.dbbox().width(), top.dbbox().height()))

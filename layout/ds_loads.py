# ds_loads layout

import os

import pya

# Unit size, two in parallel for each load
UNIT_W = 3.0
UNIT_L = 10.6

# Floor plan in um
UNIT_GAP = 1.0
STRAP = 0.6
TRACKS = {"out_p": (1.0, 1.6), "out_n": (2.2, 2.8)}
TAP_GAP = 1.2
TAP_HEIGHT = 1.0
CUT = 0.19
CUT_PITCH = 0.48
OUTPUT = "build/gds/ds_loads.gds"

# Units from left to right, ABBA between dummies
ROW = ["dummy", "out_p", "out_n", "out_n", "out_p", "dummy"]

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("ds_loads")

METAL1 = layout.layer(8, 0)
METAL1_PIN = layout.layer(8, 2)
METAL1_TEXT = layout.layer(8, 25)
VIA1 = layout.layer(19, 0)
METAL2 = layout.layer(10, 0)
METAL2_PIN = layout.layer(10, 2)
METAL2_TEXT = layout.layer(10, 25)


def rect(layer, left, bottom, right, upper):
    top.shapes(layer).insert(pya.DBox(left, bottom, right, upper))


def cuts(start, stop, size, pitch):
    count = max(1, int((stop - start - size) / pitch + 1e-6) + 1)
    first = (start + stop) / 2 - (count - 1) * pitch / 2
    return [first + index * pitch for index in range(count)]


def pin(pin_layer, text_layer, name, left, bottom, right, upper):
    rect(pin_layer, left, bottom, right, upper)
    top.shapes(text_layer).insert(pya.DText(name, (left + right) / 2, (bottom + upper) / 2))


def size(value):
    return "%gu" % round(value, 3)


# Make the unit PCell and find its contact bars
unit = layout.create_cell("rppd", "SG13_dev", {"w": size(UNIT_W), "l": size(UNIT_L)})
bars = sorted((shape.dbox for shape in unit.shapes(METAL1).each()), key=lambda box: box.bottom)
assert len(bars) == 2, "unexpected contact bars in the rppd PCell"
low_bar, high_bar = bars
pitch = unit.dbbox().width() + UNIT_GAP

# Place the units and bring each top contact up to its track
lefts = []
for index, net in enumerate(ROW):
    x = index * pitch - unit.dbbox().left
    top.insert(pya.DCellInstArray(unit.cell_index(), pya.DTrans(pya.DVector(x, 0))))
    left, right = x + low_bar.left, x + low_bar.right
    lefts.append(left)
    if net == "dummy":
        continue
    bottom, upper = TRACKS[net]
    rect(METAL1, left, high_bar.bottom, right, UNIT_L + upper)
    for cx in cuts(left + 0.05, right - 0.05, CUT, CUT_PITCH):
        rect(VIA1, cx - CUT / 2, UNIT_L + (bottom + upper - CUT) / 2, cx + CUT / 2, UNIT_L + (bottom + upper + CUT) / 2)

row_left = lefts[0]
row_right = lefts[-1] + low_bar.width()
print("ds_loads: row " + " ".join(ROW))

# Run the output tracks and label them
for net, (bottom, upper) in TRACKS.items():
    rect(METAL2, row_left, UNIT_L + bottom, row_right, UNIT_L + upper)
    pin(METAL2_PIN, METAL2_TEXT, net, row_left, UNIT_L + bottom, row_left + 1.0, UNIT_L + upper)

# Tie every bottom contact to the substrate tap below the row
side = STRAP + 0.6
tap_left, tap_right = row_left - side, row_right + side
tap_top = low_bar.bottom - TAP_GAP
tap_bottom = tap_top - TAP_HEIGHT
rect(METAL1, tap_left, tap_top - 0.1, tap_right, low_bar.top)
tap = layout.create_cell("ptap1", "SG13_dev", {"w": size(tap_right - tap_left), "l": size(TAP_HEIGHT)})
top.insert(pya.DCellInstArray(tap.cell_index(), pya.DTrans(pya.DVector(tap_left, tap_bottom))))
rect(METAL1, tap_left, tap_bottom, tap_right, tap_top)
pin(METAL1_PIN, METAL1_TEXT, "vss", tap_left + 0.2, tap_bottom + 0.2, tap_left + 1.2, tap_top - 0.2)

# Short each dummy's top contact to the tap down its outer side
dummy_right = lefts[0] + low_bar.width()
dummy_left = lefts[-1]
rect(METAL1, tap_left, tap_top - 0.1, tap_left + STRAP, high_bar.top)
rect(METAL1, tap_left, high_bar.bottom, dummy_right, high_bar.top)
rect(METAL1, tap_right - STRAP, tap_top - 0.1, tap_right, high_bar.top)
rect(METAL1, dummy_left, high_bar.bottom, tap_right, high_bar.top)

# Write the GDS
os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
print("ds_loads: wrote %s, %.1f by %.1f um" % (OUTPUT, top.dbbox().width(), top.dbbox().height()))

# rf_bias and bb_keeper layout
# Run with klayout -zz -rd cell=CELL, where CELL is rf_bias or bb_keeper.

import os

import pya

# Resistor size and the nets at the top of each resistor, left to right
CELLS = {
    "rf_bias": (1.0, 19.0, ["rf_p", "rf_n"]),
    "bb_keeper": (1.0, 115.0, ["bb_p", "bb_n"]),
}

# Floor plan in um
UNIT_GAP = 1.0
STRAP = 0.6
TAP_GAP = 1.2
TAP_HEIGHT = 1.0
PIN_HEIGHT = 1.0

CELL = globals().get("cell", "rf_bias")
WIDTH, LENGTH, ENDS = CELLS[CELL]
OUTPUT = "build/gds/%s.gds" % CELL

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell(CELL)

METAL1 = layout.layer(8, 0)
METAL1_PIN = layout.layer(8, 2)
METAL1_TEXT = layout.layer(8, 25)


def rect(left, bottom, right, upper):
    top.shapes(METAL1).insert(pya.DBox(left, bottom, right, upper))


def pin(name, left, bottom, right, upper):
    top.shapes(METAL1_PIN).insert(pya.DBox(left, bottom, right, upper))
    top.shapes(METAL1_TEXT).insert(pya.DText(name, (left + right) / 2, (bottom + upper) / 2))


def size(value):
    return "%gu" % round(value, 3)


# Make the resistor PCell and find its contact bars
unit = layout.create_cell("rppd", "SG13_dev", {"w": size(WIDTH), "l": size(LENGTH)})
bars = sorted((shape.dbox for shape in unit.shapes(METAL1).each()), key=lambda box: box.bottom)
assert len(bars) == 2, "unexpected contact bars in the rppd PCell"
low_bar, high_bar = bars
pitch = unit.dbbox().width() + UNIT_GAP

# Place the pair between two dummies
row = ["dummy"] + ENDS + ["dummy"]
lefts = []
for index, net in enumerate(row):
    x = index * pitch - unit.dbbox().left
    top.insert(pya.DCellInstArray(unit.cell_index(), pya.DTrans(pya.DVector(x, 0))))
    lefts.append(x + low_bar.left)
print("%s: row %s" % (CELL, " ".join(row)))

# Label each free end above its resistor
for left, net in zip(lefts[1:-1], ENDS):
    right = left + low_bar.width()
    rect(left, high_bar.bottom, right, high_bar.top + PIN_HEIGHT)
    pin(net, left, high_bar.top, right, high_bar.top + PIN_HEIGHT)

# Join the common ends to vcm under the pair
vcm_left, vcm_right = lefts[1], lefts[-2] + low_bar.width()
rect(vcm_left, low_bar.bottom - PIN_HEIGHT, vcm_right, low_bar.top)
pin("vcm", vcm_left, low_bar.bottom - PIN_HEIGHT, vcm_right, low_bar.bottom)

# Lay the substrate tap below, labelled vss
side = STRAP + 0.6
tap_left, tap_right = lefts[0] - side, lefts[-1] + low_bar.width() + side
tap_top = low_bar.bottom - PIN_HEIGHT - TAP_GAP
tap_bottom = tap_top - TAP_HEIGHT
tap = layout.create_cell("ptap1", "SG13_dev", {"w": size(tap_right - tap_left), "l": size(TAP_HEIGHT)})
top.insert(pya.DCellInstArray(tap.cell_index(), pya.DTrans(pya.DVector(tap_left, tap_bottom))))
rect(tap_left, tap_bottom, tap_right, tap_top)
pin("vss", tap_left + 0.2, tap_bottom + 0.2, tap_left + 1.2, tap_top - 0.2)

# Short both ends of each dummy to the tap down its outer side
dummy_right = lefts[0] + low_bar.width()
dummy_left = lefts[-1]
rect(tap_left, tap_bottom, tap_left + STRAP, high_bar.top)
rect(tap_right - STRAP, tap_bottom, tap_right, high_bar.top)
for bar in (low_bar, high_bar):
    rect(tap_left, bar.bottom, dummy_right, bar.top)
    rect(dummy_left, bar.bottom, tap_right, bar.top)

# Write the GDS
os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
print("%s: wrote %s, %.1f by %.1f um" % (CELL, OUTPUT, top.dbbox().width(), top.dbbox().height()))

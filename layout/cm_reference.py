# cm_reference layout

import os

import pya

# Device sizes
# The 215 um replica resistor is folded into five straight 43 um segments joined in series on
# Metal1. LVS merges them back into the schematic's one device.
PMOS_W = 6.0
PMOS_L = 0.5
RES_W = 1.0
RES_SEGMENTS = 5
RES_SEGMENT_L = 43.0

# Floor plan in um
RES_PITCH = 2.0
TAP_WIDTH = 1.0
TAP_GAP = 1.0
WELL_GAP = 3.0
RES_GAP = 3.0
RAIL_GAP = 2.0
VREF_TRACK = (0.3, 1.1)
CUT = 0.19
CUT_PITCH = 0.48
CONTACT = 0.16
CONTACT_PITCH = 0.36
OUTPUT = "build/gds/cm_reference.gds"

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("cm_reference")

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
NWELL = layout.layer(31, 0)


def rect(layer, left, bottom, right, upper):
    top.shapes(layer).insert(pya.DBox(left, bottom, right, upper))


def cuts(start, stop, size, pitch):
    count = max(1, int((stop - start - size) / pitch + 1e-6) + 1)
    first = (start + stop) / 2 - (count - 1) * pitch / 2
    return [first + index * pitch for index in range(count)]


def via_column(x, bottom, upper):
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


def pmos_island(x):
    """Place a PMOS with its ntap on the left at x; return the source and drain stripes and the gate strap."""
    tap_left = x
    device_left = x + TAP_WIDTH + TAP_GAP
    tap = layout.create_cell("ntap1", "SG13_dev", {"w": size(TAP_WIDTH), "l": size(PMOS_W)})
    top.insert(pya.DCellInstArray(tap.cell_index(), pya.DTrans(pya.DVector(tap_left, 0))))
    cell = layout.create_cell("pmos", "SG13_dev", {"w": size(PMOS_W), "l": size(PMOS_L), "ng": "1"})
    activ = cell.dbbox_per_layer(ACTIV)
    trans = pya.DTrans(pya.DVector(device_left - activ.left, 0))
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))
    stripes = sorted({(trans * shape.dbox).center().x for shape in cell.shapes(METAL1).each()})
    well = (trans * cell.dbbox_per_layer(NWELL))
    rect(NWELL, tap_left - 0.31, well.bottom, well.right, well.top)

    # Join the source to the tap
    rect(METAL1, tap_left + 0.5, PMOS_W / 2 - 0.5, stripes[0] + 0.08, PMOS_W / 2 + 0.5)

    # Strap the gate above the device
    poly = trans * cell.dbbox_per_layer(POLY)
    contact_bottom = poly.top + 0.11
    rect(POLY, poly.left, poly.top, poly.right, contact_bottom + CONTACT + 0.11)
    for cx in cuts(poly.left + 0.07, poly.right - 0.07, CONTACT, CONTACT_PITCH):
        rect(CONT, cx - CONTACT / 2, contact_bottom, cx + CONTACT / 2, contact_bottom + CONTACT)
    strap = pya.DBox(poly.left, contact_bottom - 0.05, poly.right, contact_bottom + CONTACT + 0.25)
    rect(METAL1, strap.left, strap.bottom, strap.right, strap.top)
    return stripes, strap, well.right


# Place the clamp and the replica PMOS, each in its own n-well
clamp_stripes, clamp_strap, clamp_right = pmos_island(0.0)
replica_left = clamp_right + WELL_GAP + 0.31
replica_stripes, replica_strap, replica_right = pmos_island(replica_left)
print("cm_reference: clamp at 0.00 um, replica PMOS at %.2f um" % replica_left)

# Fold the replica resistor beside them
segment = layout.create_cell("rppd", "SG13_dev", {"w": size(RES_W), "l": size(RES_SEGMENT_L), "b": "0"})
res_left = replica_right + RES_GAP
heads = []
for index in range(RES_SEGMENTS):
    bottom = index * RES_PITCH
    trans = pya.DTrans(pya.DTrans.R270, pya.DVector(res_left, bottom + RES_W))
    top.insert(pya.DCellInstArray(segment.cell_index(), trans))
    ends = sorted((trans * shape.dbox for shape in segment.shapes(METAL1).each()), key=lambda box: box.left)
    heads.append(ends)
res_right = res_left + RES_SEGMENT_L

# Join the segments in series, alternating ends
for index in range(RES_SEGMENTS - 1):
    side = 1 if index % 2 == 0 else 0
    lower, upper = heads[index][side], heads[index + 1][side]
    rect(METAL1, lower.left, lower.bottom, lower.right, upper.top)
top_head = heads[-1][1 if RES_SEGMENTS % 2 == 1 else 0]
print("cm_reference: %d segments of %g um, %.2f um long" % (RES_SEGMENTS, RES_SEGMENT_L, res_right - res_left))

# Lay the ptap rail over the whole cell
rail_left = -0.5
rail_right = res_right + 2.0
rail_bottom = heads[-1][0].top + RAIL_GAP
ptap = layout.create_cell("ptap1", "SG13_dev", {"w": size(rail_right - rail_left), "l": size(TAP_WIDTH)})
top.insert(pya.DCellInstArray(ptap.cell_index(), pya.DTrans(pya.DVector(rail_left, rail_bottom))))
rect(METAL1, rail_left + 0.08, rail_bottom + 0.08, rail_right - 0.08, rail_bottom + TAP_WIDTH - 0.08)
pin(METAL1_PIN, METAL1_TEXT, "vss", rail_left + 1.0, rail_bottom + 0.1, rail_left + 2.0, rail_bottom + TAP_WIDTH - 0.1)

# Tie the resistor's far end to the rail
rect(METAL1, top_head.left, top_head.bottom, rail_right - 1.0, top_head.top)
rect(METAL1, rail_right - 1.5, top_head.bottom, rail_right - 1.0, rail_bottom + 0.5)

# Tie the clamp's gate and drain to the rail
drain = clamp_stripes[1]
rect(METAL1, drain - 0.08, PMOS_W / 2, drain + 0.08, clamp_strap.top)
rect(METAL1, clamp_strap.left, clamp_strap.bottom, drain + 0.08, rail_bottom + 0.5)

# Run vref from the replica drain to the resistor and the clamp's source
drain = replica_stripes[1]
first = heads[0][0]
rect(METAL1, drain - 0.08, first.bottom + 0.1, first.right, first.top - 0.1)
via_column(drain, VREF_TRACK[0] + 1.5, VREF_TRACK[1] + 1.5)
via_column(clamp_stripes[0], VREF_TRACK[0] + 1.5, VREF_TRACK[1] + 1.5)
rect(METAL2, clamp_stripes[0] - 0.3, VREF_TRACK[0] + 1.5, drain + 0.3, VREF_TRACK[1] + 1.5)
pin(METAL2_PIN, METAL2_TEXT, "vref", clamp_stripes[0] - 0.3, VREF_TRACK[0] + 1.5, clamp_stripes[0] + 0.7, VREF_TRACK[1] + 1.5)

# Label the replica's gate and its tap
pin(METAL1_PIN, METAL1_TEXT, "pbias", replica_strap.left, replica_strap.bottom, replica_strap.right, replica_strap.top)
pin(METAL1_PIN, METAL1_TEXT, "vdd", replica_left + 0.2, 0.5, replica_left + TAP_WIDTH - 0.2, 1.5)

# Write the GDS
os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
box = top.dbbox()
print("cm_reference: wrote %s, %.1f by %.1f um" % (OUTPUT, box.width(), box.height()))

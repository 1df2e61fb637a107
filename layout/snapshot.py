# Layout pictures
# Generates doc/CELL_layout.png from build/gds/CELL.gds, run with klayout -zz -rd cell=CELL.

import os

import pya

CELL = globals().get("cell", "ds_pairs")
GDS = "build/gds/%s.gds" % CELL
PICTURE = "doc/%s_layout.png" % CELL
WIDTH = 1800
# Layer, colour and KLayout fill pattern of what is shown
SHOWN = [("31/0", 0x808080, 1), ("1/0", 0x9ad29a, 0), ("5/0", 0xd04040, 0),
         ("10/0", 0x3050c0, 1), ("19/0", 0x000000, 0), ("200/0", 0x000000, 0)]
SMALL_CELL_SHOWN = [("8/0", 0x30a0a0, 1), ("8/25", 0x000000, 0), ("10/25", 0x000000, 0)]
HALF_GAP = 8.0
# Rows longer than this many times their height are drawn in two halves
LONG_ROW = 4.0
# Columns taller than this many times their width are turned on their side
TALL_COLUMN = 2.0

layout = pya.Layout()
layout.read(GDS)
core = layout.top_cell()
if core.name != CELL:
    raise RuntimeError("%s holds top cell %s, not %s" % (GDS, core.name, CELL))
bounds = core.dbbox()
print("snapshot: read %s, %.1f by %.1f um" % (GDS, bounds.width(), bounds.height()))


def ds_pairs_labels():
    """Name each unit by its gate length and the output track its drain vias land on."""
    outputs = {}
    for text in core.shapes(layout.layer(10, 25)).each():
        if text.text_string in ("out_p", "out_n"):
            outputs[text.text_string] = text.dtext.position().y
    via1 = layout.layer(19, 0)
    poly = layout.layer(5, 0)
    units = []
    for instance in core.each_inst():
        if not instance.cell.name.startswith("pmos"):
            continue
        box = instance.dbbox()
        length = min(shape.dbox.width() for shape in instance.cell.shapes(poly).each())
        counts = {net: 0 for net in outputs}
        for shape in core.shapes(via1).each_touching(pya.DBox(box.left, 0, box.right, box.top)):
            for net, y in outputs.items():
                if abs(shape.dbox.center().y - y) < 0.6:
                    counts[net] += 1
        units.append((box, length, counts))
    longest = max(length for _, length, _ in units)
    labels = []
    for box, length, counts in units:
        if not any(counts.values()):
            name = "dummy"
        else:
            drain = max(counts, key=counts.get)
            if abs(length - longest) < 0.001:
                name = "XMN" if drain == "out_p" else "XMP"
            else:
                name = "XAP" if drain == "out_p" else "XAN"
        labels.append((box, name))
    return labels


# Label the units of the core, and show the pins of every other cell
if CELL == "ds_pairs":
    labels = ds_pairs_labels()
    shown = SHOWN
else:
    labels = []
    shown = SMALL_CELL_SHOWN + SHOWN

# Split a long row into two halves, one above the other
picture = layout.create_cell("picture")
note = layout.layer(200, 0)
if bounds.height() > TALL_COLUMN * bounds.width():
    # Turn a tall column on its side
    picture.insert(pya.DCellInstArray(core.cell_index(), pya.DTrans(pya.DTrans.R90, pya.DVector(bounds.top, -bounds.left))))
    halves = []
elif bounds.width() > LONG_ROW * bounds.height():
    middle = (bounds.left + bounds.right) / 2
    halves = [pya.DBox(bounds.left, bounds.bottom, middle + 1.0, bounds.top),
              pya.DBox(middle - 1.0, bounds.bottom, bounds.right, bounds.top)]
else:
    halves = [bounds]
for index, half in enumerate(halves):
    clipped = layout.clip(core.cell_index(), half.to_itype(layout.dbu))
    shift = pya.DVector(-half.left, -index * (bounds.height() + HALF_GAP))
    picture.insert(pya.DCellInstArray(clipped, pya.DTrans(shift)))
    for box, name in labels:
        if half.left <= box.center().x <= half.right:
            at = box.center() + shift
            picture.shapes(note).insert(pya.DText(name, pya.DTrans(at.x, bounds.bottom + shift.y - 1.8), 1.2, -1))

# Render the chosen layers
view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-color", "#000000")
view.set_config("apply-text-trans", "true")
view.set_config("default-text-size", "1.2")
view.show_layout(layout, False)
view.active_cellview().cell = picture
for source, colour, fill in shown:
    props = pya.LayerPropertiesNode()
    props.source = source
    props.frame_color = colour
    props.fill_color = colour
    props.dither_pattern = fill
    props.width = 1
    view.insert_layer(view.end_layers(), props)
view.max_hier()
view.zoom_fit()
extent = picture.dbbox()
height = int(WIDTH * extent.height() / extent.width()) + 20
os.makedirs(os.path.dirname(PICTURE), exist_ok=True)
view.save_image(PICTURE, WIDTH, height)
print("snapshot: wrote %s, %d by %d pixels" % (PICTURE, WIDTH, height))

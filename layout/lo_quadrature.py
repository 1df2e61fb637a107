# lo_quadrature layout

import os

import pya

LENGTH = 0.13

# Floor plan in um: ptap rail at y = 0, NMOS row, gate band with the Metal3 buses, PMOS row, ntap rail
RAIL = 1.0
TAP_GAP = 1.0
NMOS_FINGER_MAX = 5.0
PMOS_FINGER_MAX = 5.0
GAP = 1.1
COLUMN = 0.4
TRACK_WIDTH = 0.3
TRACK_PITCH = 0.7
TRACK_COUNT = 9
PIN_RUN = 1.2
CUT = 0.19
CUT_PITCH = 0.48
CONTACT = 0.16
CONTACT_PITCH = 0.36
OUTPUT = "build/gds/lo_quadrature.gds"

NMOS_TOP = RAIL / 2 + TAP_GAP + NMOS_FINGER_MAX
TRACK_TOP = NMOS_TOP + 0.9 + (TRACK_COUNT - 1) * TRACK_PITCH
PMOS_BOTTOM = TRACK_TOP + 0.9
BAND = (NMOS_TOP + 0.24, PMOS_BOTTOM - 0.24)
BAND_Y = (BAND[0] + BAND[1]) / 2
NTAP_BOTTOM = PMOS_BOTTOM + PMOS_FINGER_MAX + TAP_GAP
NTAP_Y = NTAP_BOTTOM + RAIL / 2

# Bus tracks in the gate band, top to bottom
# The clocked inverters' gates are split: the PMOS half reaches down to a track near the top and
# the NMOS half up to one below it. The slave needs clk_p above clk_n, the master the reverse, so
# clk_n has a second track at the bottom of the band, joined to the first at the left end.
TRACKS = {"clk_n": 0, "clk_p": 1, "xm": 2, "i4xm": 2, "xbm": 3, "i4xbm": 3, "xs": 4, "i4xs": 4,
          "xbs": 5, "i4xbs": 5, "lo_rst": 6, "vss": 7}
CLK_N_LOW = 8
LO_BUSES = ["i4xm", "i4xbm", "i4xs", "i4xbs"]

# Series nodes, joined on Metal1 between the neighbouring stripes of two one-finger devices
BRIDGED = {"M1_p", "M1_n", "M2_p", "M2_n", "S1_p", "S1_n", "S2_p", "S2_n", "rm", "rmd", "rs", "rsd"}
RAILS = {"pmos": "vdd", "nmos": "vss"}

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("lo_quadrature")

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


def rect(layer, left, bottom, right, upper):
    top.shapes(layer).insert(pya.DBox(left, bottom, right, upper))


def cuts(start, stop, cut, pitch):
    count = max(1, int((stop - start - cut) / pitch + 1e-6) + 1)
    first = (start + stop) / 2 - (count - 1) * pitch / 2
    return [first + index * pitch for index in range(count)]


def via(layer, x, y, lower=None, upper=None):
    half = CUT / 2
    rect(layer, x - half, y - half, x + half, y + half)
    for metal in (lower, upper):
        if metal is not None:
            rect(metal, x - half - 0.05, y - half - 0.05, x + half + 0.05, y + half + 0.05)


def stack(x, y):
    """Metal1 to Metal3 at one point, with a Metal2 pad above the minimum area."""
    via(VIA1, x, y, METAL1, None)
    via(VIA2, x, y, None, METAL3)
    rect(METAL2, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def pin(pin_layer, text_layer, name, left, bottom, right, upper):
    rect(pin_layer, left, bottom, right, upper)
    top.shapes(text_layer).insert(pya.DText(name, (left + right) / 2, (bottom + upper) / 2))


def track_y(net, kind):
    if net == "clk_n" and kind == "nmos":
        return TRACK_TOP - CLK_N_LOW * TRACK_PITCH
    return TRACK_TOP - TRACKS[net] * TRACK_PITCH


def device(name, width, fingers, even, odd, gate):
    return {"name": name, "w": width, "ng": fingers, "nets": (even, odd), "gate": gate}


# Device table, column by column, each column a PMOS over an NMOS, and after each column the net
# of the Metal2 column in the gap that follows it
def latch(tag, a, a_data, b, b_data, pmos_clock, nmos_clock, keeper_names):
    """One clocked-inverter latch with its keepers, its set stack and the dummy stack."""
    first, second = tag + "1", tag + "2"
    k1, k2 = keeper_names
    if tag == "M":
        set_names, stack_names = ("XNRM", "XNRMC", "XNRMD", "XNRMDC"), ("rm", "rmd")
    else:
        set_names, stack_names = ("XNRS", "XNRSC", "XNRSD", "XNRSDC"), ("rs", "rsd")
    return [
        ((device("XPC" + first, 4.0, 1, "vdd", first + "_p", pmos_clock),
          device("XNC" + first, 2.0, 1, "vss", first + "_n", nmos_clock)), None),
        ((device("XPD" + first, 3.0, 1, first + "_p", a, a_data),
          device("XND" + first, 1.5, 1, first + "_n", a, a_data)), a),
        ((device("XP" + k2, 0.2, 1, a, "vdd", b),
          device("XN" + k2, 0.15, 1, a, "vss", b)), None),
        ((device("XP" + k1, 0.2, 1, "vdd", b, a),
          device("XN" + k1, 0.15, 1, "vss", b, a)), b),
        ((device("XPD" + second, 3.0, 1, b, second + "_p", b_data),
          device("XND" + second, 1.5, 1, b, second + "_n", b_data)), None),
        ((device("XPC" + second, 4.0, 1, second + "_p", "vdd", pmos_clock),
          device("XNC" + second, 2.0, 1, second + "_n", "vss", nmos_clock)), b),
        ((None, device(set_names[0], 0.5, 1, b, stack_names[0], "lo_rst")), None),
        ((None, device(set_names[1], 0.5, 1, stack_names[0], "vss", pmos_clock)), a),
        ((None, device(set_names[2], 0.5, 1, a, stack_names[1], "vss")), None),
        ((None, device(set_names[3], 0.5, 1, stack_names[1], "vss", nmos_clock)), None),
    ]


CHAIN_STAGES = [(0.6, 1, 0.3, 1), (1.2, 1, 0.6, 1), (3.6, 1, 1.8, 1), (9.6, 2, 4.8, 1)]


def chain(node):
    """Four inverters from a divider node to a NOR input bus."""
    columns = []
    previous = node
    for index, (pmos_width, pmos_fingers, nmos_width, nmos_fingers) in enumerate(CHAIN_STAGES):
        output = "i%d%s" % (index + 1, node)
        columns.append(((device("XPI%d%s" % (index + 1, node), pmos_width, pmos_fingers, "vdd", output, previous),
                         device("XNI%d%s" % (index + 1, node), nmos_width, nmos_fingers, "vss", output, previous)),
                        output))
        previous = output
    return columns


def slice_columns(phase, start_input, end_input):
    """NOR2 of two adjacent phases and its two-stage buffer."""
    gate, inner, buffer, output = "g%d" % phase, "g%d_i" % phase, "b%d" % phase, "lo%d" % phase
    return [
        ((device("XPG%da" % phase, 14.6, 3, "vdd", inner, end_input),
          device("XNG%da" % phase, 6.6, 2, "vss", gate, end_input)), None),
        ((device("XPG%db" % phase, 14.6, 3, inner, gate, start_input),
          device("XNG%db" % phase, 12.0, 3, "vss", gate, start_input)), gate),
        ((device("XPB1_%d" % phase, 10.0, 2, "vdd", buffer, gate),
          device("XNB1_%d" % phase, 5.0, 1, "vss", buffer, gate)), buffer),
        ((device("XPB2_%d" % phase, 24.0, 5, "vdd", output, buffer),
          device("XNB2_%d" % phase, 18.0, 4, "vss", output, buffer)), output),
    ]


# The two latches side by side, the four chains, then the four slices
# Each phase is the NOR of the chain outputs that end and start its quarter.
SLICES = [(0, "i4xbm", "i4xbs"), (90, "i4xs", "i4xbm"), (180, "i4xm", "i4xs"), (270, "i4xbs", "i4xm")]
COLUMNS = (latch("M", "xm", "xbs", "xbm", "xs", "clk_n", "clk_p", ("KM1", "KM2"))
           + latch("S", "xs", "xm", "xbs", "xbm", "clk_p", "clk_n", ("KS1", "KS2")))
for node in ("xm", "xbm", "xs", "xbs"):
    COLUMNS += chain(node)
for phase, start_input, end_input in SLICES:
    COLUMNS += slice_columns(phase, start_input, end_input)
DEVICE_COUNT = sum(1 for pair, _ in COLUMNS for entry in pair if entry is not None)
print("lo_quadrature: %d columns, %d devices" % (len(COLUMNS), DEVICE_COUNT))
assert DEVICE_COUNT == 96, "the schematic holds 96 devices"

# Place the devices, left Activ edges aligned in each column
LEFT_END = 3.2
placed = []
x = LEFT_END
for pair, gap_net in COLUMNS:
    entries = []
    right = x
    for kind, entry in zip(("pmos", "nmos"), pair):
        if entry is None:
            entries.append(None)
            continue
        cell = layout.create_cell(kind, "SG13_dev",
                                  {"w": size(entry["w"]), "l": size(LENGTH), "ng": str(entry["ng"])})
        activ = cell.dbbox_per_layer(ACTIV)
        finger = activ.height()
        limit = PMOS_FINGER_MAX if kind == "pmos" else NMOS_FINGER_MAX
        assert finger <= limit + 1e-9, "%s: a finger taller than the row" % entry["name"]
        y = PMOS_BOTTOM if kind == "pmos" else NMOS_TOP - finger
        shift = pya.DVector(x - activ.left, y - activ.bottom)
        top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(shift)))
        stripes = sorted({round(shape.dbox.center().x + shift.x, 3) for shape in cell.shapes(METAL1).each()})
        assert len(stripes) == entry["ng"] + 1, "%s: unexpected stripe count" % entry["name"]
        fingers = [shape.dbox.moved(shift) for shape in cell.shapes(POLY).each()]
        entries.append(dict(entry, kind=kind, cell=cell, stripes=stripes, height=finger, fingers=fingers,
                            left=x, right=x + activ.width()))
        right = max(right, x + activ.width())
    placed.append({"devices": entries, "left": x, "right": right, "gap_net": gap_net, "gap_x": right + GAP / 2})
    x = right + GAP
RIGHT_END = x + 0.6

# Collect what each Metal2 gap column and each Metal3 bus must reach
column_spans = {}
bus_taps = {}


def reach_column(index, low, high):
    span = column_spans.setdefault(index, [low, high])
    span[0], span[1] = min(span[0], low), max(span[1], high)


def tap_bus(net, kind, x):
    key = (net, track_y(net, kind))
    bus_taps.setdefault(key, []).append(x)


def level_span(kind, height, level):
    """Rows of the Metal2 track of one level over a device, from its edge at the band."""
    if level == 1:
        span = (1.3, 2.1)
    elif height >= 1.0:
        span = (0.1, 0.9)
    else:
        span = (height / 2 - 0.2, height / 2 + 0.2)
    if kind == "pmos":
        return PMOS_BOTTOM + span[0], PMOS_BOTTOM + span[1]
    return NMOS_TOP - span[1], NMOS_TOP - span[0]


# Wire sources, drains and series nodes of every device
for index, column in enumerate(placed):
    for entry in column["devices"]:
        if entry is None:
            continue
        kind = entry["kind"]
        middle = PMOS_BOTTOM + entry["height"] / 2 if kind == "pmos" else NMOS_TOP - entry["height"] / 2
        rail_y = NTAP_Y if kind == "pmos" else 0.0
        for parity, net in enumerate(entry["nets"]):
            stripes = entry["stripes"][parity::2]

            # Run rail stripes out to their rail
            # The run starts mid-finger because a narrow device's stripe stops short of its Activ edge.
            if net == RAILS[kind]:
                for stripe in stripes:
                    rect(METAL1, stripe - 0.08, min(middle, rail_y), stripe + 0.08, max(middle, rail_y))
                continue

            # Join a series node to the neighbouring device on Metal1
            if net in BRIDGED:
                if parity == 1:
                    neighbour = placed[index + 1]["devices"][0 if kind == "pmos" else 1]
                    assert neighbour["nets"][0] == net, "%s: series node %s not beside its partner" % (entry["name"], net)
                    height = min(entry["height"], neighbour["height"])
                    low, high = (PMOS_BOTTOM, PMOS_BOTTOM + height) if kind == "pmos" else (NMOS_TOP - height, NMOS_TOP)
                    rect(METAL1, stripes[-1] - 0.08, low, neighbour["stripes"][0] + 0.08, high)
                continue

            # Drop the other stripes onto a Metal2 track and run it to its gap column or its neighbour
            level = 1 if net.endswith("_i") else 0
            low, high = level_span(kind, entry["height"], level)
            if high - low > 0.5:
                rows = cuts(low + 0.05, high - 0.05, CUT, CUT_PITCH)
            else:
                rows = [(low + high) / 2]
            for stripe in stripes:
                for y in rows:
                    via(VIA1, stripe, y)
                rect(METAL1, stripe - 0.145, min(rows) - 0.2, stripe + 0.145, max(rows) + 0.2)
            left, right = stripes[0] - 0.2, stripes[-1] + 0.2
            side = 0 if kind == "pmos" else 1
            if index > 0 and (placed[index - 1]["gap_net"] == net or (
                    placed[index - 1]["devices"][side] is not None and net in placed[index - 1]["devices"][side]["nets"])):
                left = placed[index - 1]["gap_x"] - COLUMN / 2
            if column["gap_net"] == net or (
                    index + 1 < len(placed) and placed[index + 1]["devices"][side] is not None
                    and net in placed[index + 1]["devices"][side]["nets"]):
                right = column["gap_x"] + COLUMN / 2
            if column["gap_net"] == net:
                reach_column(index, low, high)
            if index > 0 and placed[index - 1]["gap_net"] == net:
                reach_column(index - 1, low, high)
            assert (column["gap_net"] == net or placed[index - 1]["gap_net"] == net
                    or right > stripes[-1] + 0.2 or left < stripes[0] - 0.2), "%s: %s reaches nothing" % (entry["name"], net)
            rect(METAL2, left, low, right, high)

print("lo_quadrature: devices placed, %.1f um of row" % (RIGHT_END - LEFT_END))

# Strap the gates and join them to the driving gap column or to their bus
for index, column in enumerate(placed):
    straps = {}
    for entry in column["devices"]:
        if entry is None:
            continue
        kind = entry["kind"]
        poly = pya.DBox()
        for finger in entry["fingers"]:
            poly += finger
        middle = (poly.left + poly.right) / 2
        left, right = min(poly.left, middle - 0.17), max(poly.right, middle + 0.17)
        if kind == "pmos":
            strap = (PMOS_BOTTOM - 0.56, PMOS_BOTTOM - 0.18)
        else:
            strap = (NMOS_TOP + 0.18, NMOS_TOP + 0.56)
        rect(POLY, left, strap[0], right, strap[1])

        # Reach short fingers down or up to the strap
        for finger in entry["fingers"]:
            if kind == "pmos" and finger.bottom > strap[1]:
                rect(POLY, finger.left, strap[1] - 0.02, finger.right, finger.bottom + 0.02)
            if kind == "nmos" and finger.top < strap[0]:
                rect(POLY, finger.left, finger.top - 0.02, finger.right, strap[0] + 0.02)
        for cx in cuts(left + 0.07, right - 0.07, CONTACT, CONTACT_PITCH):
            rect(CONT, cx - CONTACT / 2, strap[0] + 0.11, cx + CONTACT / 2, strap[0] + 0.11 + CONTACT)
        straps[kind] = (left, right, entry["gate"])

    # A bus net is always tapped from its bus, so that the four slices stay alike
    nets = {gate for _, _, gate in straps.values()}
    driven = index > 0 and placed[index - 1]["gap_net"] in nets and not nets & set(TRACKS)
    if len(nets) == 1 and driven:
        # Extend one band left to the previous stage's column
        gap_x = placed[index - 1]["gap_x"]
        right = max(s[1] for s in straps.values())
        rect(METAL1, gap_x - 0.25, BAND[0], right, BAND[1])
        via(VIA1, gap_x, BAND_Y, METAL1, None)
        reach_column(index - 1, BAND_Y - 0.2, BAND_Y + 0.2)
    elif len(nets) == 1 and len(straps) == 2:
        # Tap one band onto its bus
        net = nets.pop()
        left = min(s[0] for s in straps.values())
        right = max(s[1] for s in straps.values())
        rect(METAL1, left, BAND[0], right, BAND[1])
        x = (max(s[0] for s in straps.values()) + min(s[1] for s in straps.values())) / 2
        stack(x, track_y(net, "pmos"))
        tap_bus(net, "pmos", x)
    else:
        # Split the band, each half reaching its own bus
        for kind, (left, right, net) in straps.items():
            x = (left + right) / 2
            y = track_y(net, kind)
            if kind == "pmos":
                rect(METAL1, left, y - 0.2, right, BAND[1])
            else:
                rect(METAL1, left, BAND[0], right, y + 0.2)
            stack(x, y)
            tap_bus(net, kind, x)

# Draw the gap columns, tapping the buses of the divider nodes and chain outputs
outputs = {}
for index, column in enumerate(placed):
    net = column["gap_net"]
    if net is None:
        continue
    low, high = column_spans[index]
    gap_x = column["gap_x"]
    if net in TRACKS:
        y = track_y(net, "pmos")
        via(VIA2, gap_x, y, None, METAL3)
        low, high = min(low, y - 0.2), max(high, y + 0.2)
        tap_bus(net, "pmos", gap_x)
    if net.startswith("lo"):
        high = NTAP_BOTTOM + RAIL + PIN_RUN
        outputs[net] = gap_x
    rect(METAL2, gap_x - COLUMN / 2, low, gap_x + COLUMN / 2, high)

# Lay the left end: vss column to the rail, the clk_n join and the input pins
VSS_X = 0.4
CLK_N_X = 1.2
PIN_X = 2.1
bus_taps.setdefault(("vss", track_y("vss", "nmos")), []).append(VSS_X)
bus_taps.setdefault(("clk_n", track_y("clk_n", "pmos")), []).append(CLK_N_X)
bus_taps.setdefault(("clk_n", track_y("clk_n", "nmos")), []).append(CLK_N_X)
bus_taps.setdefault(("clk_p", track_y("clk_p", "pmos")), []).append(PIN_X)
bus_taps.setdefault(("lo_rst", track_y("lo_rst", "pmos")), []).append(PIN_X)
vss_y = track_y("vss", "nmos")
rect(METAL2, VSS_X - COLUMN / 2, -0.45, VSS_X + COLUMN / 2, vss_y + 0.2)
via(VIA2, VSS_X, vss_y, None, METAL3)
for y in (-0.25, 0.25):
    via(VIA1, VSS_X, y, METAL1, None)
clk_n_high, clk_n_low = track_y("clk_n", "pmos"), track_y("clk_n", "nmos")
rect(METAL2, CLK_N_X - COLUMN / 2, clk_n_low - 0.2, CLK_N_X + COLUMN / 2, clk_n_high + 0.2)
for y in (clk_n_high, clk_n_low):
    via(VIA2, CLK_N_X, y, None, METAL3)
middle = (clk_n_high + clk_n_low) / 2
pin(METAL2_PIN, METAL2_TEXT, "clk_n", CLK_N_X - COLUMN / 2, middle - 0.4, CLK_N_X + COLUMN / 2, middle + 0.4)
for net in ("clk_p", "lo_rst"):
    y = track_y(net, "pmos")
    via(VIA2, PIN_X, y, None, METAL3)
    rect(METAL2, PIN_X - 0.25, y - 0.3, PIN_X + 0.25, y + 0.3)
    pin(METAL2_PIN, METAL2_TEXT, net, PIN_X - 0.25, y - 0.3, PIN_X + 0.25, y + 0.3)

# Run every bus over its taps; the four NOR input buses span the whole slice row alike
slice_end = max(outputs.values())
for net in LO_BUSES:
    key = (net, track_y(net, "pmos"))
    bus_taps[key].append(slice_end)
spans = {}
for (net, y), taps in bus_taps.items():
    left, right = min(taps) - 0.3, max(taps) + 0.3
    for (other, other_y), (other_left, other_right) in spans.items():
        assert other_y != y or right < other_left - 0.3 or left > other_right + 0.3, \
            "buses %s and %s overlap on one track" % (net, other)
    spans[(net, y)] = (left, right)
    rect(METAL3, left, y - TRACK_WIDTH / 2, right, y + TRACK_WIDTH / 2)
print("lo_quadrature: %d bus segments, NOR input buses %.1f um each" % (
    len(spans), spans[("i4xm", track_y("i4xm", "pmos"))][1] - spans[("i4xm", track_y("i4xm", "pmos"))][0]))

# Label the LO outputs at the top edge, one equal line per phase
for net, gap_x in sorted(outputs.items()):
    high = NTAP_BOTTOM + RAIL + PIN_RUN
    pin(METAL2_PIN, METAL2_TEXT, net, gap_x - COLUMN / 2, high - 0.8, gap_x + COLUMN / 2, high)

# Cover the PMOS row with one pSD
psd = pya.DBox()
for instance in top.each_inst():
    if instance.cell.name.startswith("pmos"):
        psd += instance.dbbox_per_layer(PSD)
top.shapes(PSD).insert(psd)

# Lay the ptap and ntap rails and the NWell
left, right = 0.0, RIGHT_END
ptap = layout.create_cell("ptap1", "SG13_dev", {"w": size(right - left), "l": size(RAIL)})
top.insert(pya.DCellInstArray(ptap.cell_index(), pya.DTrans(pya.DVector(left, -RAIL / 2))))
rect(METAL1, left + 0.08, -RAIL / 2 + 0.08, right - 0.08, RAIL / 2 - 0.08)
pin(METAL1_PIN, METAL1_TEXT, "vss", right - 2.0, -RAIL / 2 + 0.1, right - 1.0, RAIL / 2 - 0.1)
ntap = layout.create_cell("ntap1", "SG13_dev", {"w": size(right - left), "l": size(RAIL)})
top.insert(pya.DCellInstArray(ntap.cell_index(), pya.DTrans(pya.DVector(left, NTAP_BOTTOM))))
rect(METAL1, left + 0.08, NTAP_BOTTOM + 0.08, right - 0.08, NTAP_BOTTOM + RAIL - 0.08)
rect(NWELL, left - 0.24, PMOS_BOTTOM - 0.6, right + 0.24, NTAP_BOTTOM + RAIL + 0.24)
pin(METAL1_PIN, METAL1_TEXT, "vdd", right - 2.0, NTAP_BOTTOM + 0.1, right - 1.0, NTAP_BOTTOM + RAIL - 0.1)

# Write the GDS
os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
box = top.dbbox()
print("lo_quadrature: wrote %s, %.1f by %.1f um, %.0f um^2" % (OUTPUT, box.width(), box.height(), box.width() * box.height()))

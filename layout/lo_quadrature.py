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
GAP_NARROW = 0.55
COLUMN = 0.4
TRACK_WIDTH = 0.3
TRACK_PITCH = 0.7
TRACK_COUNT = 12
LANE_WIDTH = 0.3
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
# Clock gates are split, so that the PMOS halves tap the clocks at the top of the band and the
# NMOS halves at the bottom, and no clock track runs beside a divider node. The divider nodes sit
# on every other track, because a neighbouring track at the 0.7 um pitch adds about 0.1 fF/um.
# Only xm and xs lie side by side, and their spans barely overlap.
# The NOR input buses share no neighbour, because i4xm beside i4xs over the whole slice row
# coupled 5 fF between two inputs that switch a quarter apart.
TRACKS = {"clk_n": 0, "clk_p": 1, "lo_rst": 2, "xm": 3, "i4xm": 3, "xs": 4, "i4xs": 5,
          "xbm": 6, "i4xbm": 7, "xbs": 8, "i4xbs": 9}
NMOS_TRACKS = {"clk_p": 10, "clk_n": 11}
LO_BUSES = ["i4xm", "i4xbm", "i4xs", "i4xbs"]

# Metal3 lanes over the PMOS row carry the first chain stages' outputs from the divider to the
# chains. The chains follow the order of their first stages, so that the lanes come out nearly
# equal, and they lie at twice the track pitch to keep their coupling small.
LANES = {"i1xm": 3, "i1xs": 2, "i1xbs": 1, "i1xbm": 0}
LANE_BOTTOM = 0.9
LANE_PITCH = 1.4

# Series nodes, joined on Metal1 between the neighbouring stripes of two one-finger devices
BRIDGED = {"M1_n", "M2_n", "S1_n", "S2_n", "rm", "rmd", "rs", "rsd"}

# Series nodes of the two-finger clocked PMOS, on the upper Metal2 level beside the output
UPPER = {"M1_p", "M2_p", "S1_p", "S2_p"}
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
    if kind == "nmos" and net in NMOS_TRACKS:
        return TRACK_TOP - NMOS_TRACKS[net] * TRACK_PITCH
    return TRACK_TOP - TRACKS[net] * TRACK_PITCH


def lane_y(net):
    return PMOS_BOTTOM + LANE_BOTTOM + LANES[net] * LANE_PITCH


def device(name, width, fingers, even, odd, gate):
    return {"name": name, "w": width, "ng": fingers, "nets": (even, odd), "gate": gate}


# Device table, column by column, each column a PMOS over an NMOS, and after each column the net
# of the Metal2 column in the gap that follows it
def inverter(name, pmos_width, nmos_width, output, gate):
    """One inverter column, rails on the left stripe."""
    return (device("XP" + name, pmos_width, 1, "vdd", output, gate),
            device("XN" + name, nmos_width, 1, "vss", output, gate))


def clocked(tag, output, data, pmos_clock, nmos_clock, flip=False):
    """Clock column and data column of one clocked inverter, the data device at the output."""
    clock = (device("XPC" + tag, 8.0, 2, "vdd", tag + "_p", pmos_clock),
             device("XNC" + tag, 4.0, 1, "vss", tag + "_n", nmos_clock))
    data_pair = (device("XPD" + tag, 6.0, 2, tag + "_p", output, data),
                 device("XND" + tag, 3.0, 1, tag + "_n", output, data))
    if not flip:
        return [(clock, None), (data_pair, output)]
    clock = tuple(dict(entry, nets=entry["nets"][::-1]) for entry in clock)
    data_pair = tuple(dict(entry, nets=entry["nets"][::-1]) for entry in data_pair)
    return [(data_pair, None), (clock, None)]


def nmos_only(name, even, odd, gate):
    return ((None, device(name, 0.5, 1, even, odd, gate)), None)


# Divider in ring order, master node xm on the left, each first chain stage beside its node
# The ring xbs -> xm -> xs -> xbm -> xbs is folded so that no node spans the whole divider.
DIVIDER = [
    nmos_only("XNRMDC", "vss", "rmd", "clk_p"),
    ((None, device("XNRMD", 0.5, 1, "rmd", "xm", "vss")), "xm"),
] + clocked("M1", "xm", "xbs", "clk_n", "clk_p", flip=True) + [
    (inverter("KM2", 0.2, 0.15, "xm", "xbm"), "xm"),
    (inverter("I1xm", 1.2, 0.6, "i1xm", "xm"), "i1xm"),
    (inverter("KM1", 0.2, 0.15, "xbm", "xm"), "xbm"),
] + clocked("S1", "xs", "xm", "clk_p", "clk_n") + [
    ((None, device("XNRSD", 0.5, 1, "xs", "rsd", "vss")), None),
    nmos_only("XNRSDC", "rsd", "vss", "clk_n"),
    (inverter("KS2", 0.2, 0.15, "xs", "xbs"), "xs"),
    (inverter("I1xs", 1.2, 0.6, "i1xs", "xs"), "i1xs"),
    (inverter("KS1", 0.2, 0.15, "xbs", "xs"), "xbs"),
    nmos_only("XNRS", "xbs", "rs", "lo_rst"),
    nmos_only("XNRSC", "rs", "vss", "clk_p"),
] + clocked("S2", "xbs", "xbm", "clk_p", "clk_n") + [
    (inverter("I1xbs", 1.2, 0.6, "i1xbs", "xbs"), "i1xbs"),
] + clocked("M2", "xbm", "xs", "clk_n", "clk_p") + [
    nmos_only("XNRM", "xbm", "rm", "lo_rst"),
    nmos_only("XNRMC", "rm", "vss", "clk_n"),
    (inverter("I1xbm", 1.2, 0.6, "i1xbm", "xbm"), "i1xbm"),
]


CHAIN_STAGES = [(1.2, 1, 0.6, 1), (3.6, 1, 1.8, 1), (9.6, 2, 4.8, 1)]


def chain(node):
    """Second to fourth inverters from a lane drop to a NOR input bus."""
    previous = "i1" + node
    columns = [((None, None), previous)]
    for index, (pmos_width, pmos_fingers, nmos_width, nmos_fingers) in enumerate(CHAIN_STAGES, start=2):
        output = "i%d%s" % (index, node)
        columns.append(((device("XPI%d%s" % (index, node), pmos_width, pmos_fingers, "vdd", output, previous),
                         device("XNI%d%s" % (index, node), nmos_width, nmos_fingers, "vss", output, previous)),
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


# The divider, the four chains in the order of their first stages, then the four slices
# Each phase is the NOR of the chain outputs that end and start its quarter.
SLICES = [(0, "i4xbm", "i4xbs"), (90, "i4xs", "i4xbm"), (180, "i4xm", "i4xs"), (270, "i4xbs", "i4xm")]
COLUMNS = list(DIVIDER)
for node in ("xm", "xs", "xbs", "xbm"):
    COLUMNS += chain(node)
for phase, start_input, end_input in SLICES:
    COLUMNS += slice_columns(phase, start_input, end_input)
DEVICE_COUNT = sum(1 for pair, _ in COLUMNS for entry in pair if entry is not None)
print("lo_quadrature: %d columns, %d devices" % (len(COLUMNS), DEVICE_COUNT))
assert DEVICE_COUNT == 96, "the schematic holds 96 devices"

# Place the devices, left Activ edges aligned in each column
LEFT_END = 4.0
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
    gap = GAP if gap_net else GAP_NARROW
    placed.append({"devices": entries, "left": x, "right": right, "gap_net": gap_net, "gap_x": right + gap / 2})
    x = right + gap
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
            level = 1 if net.endswith("_i") or net in UPPER else 0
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

        # Tie a dummy's gate down to the ptap rail, which keeps vss off the band
        if entry["gate"] == "vss":
            pad_y = poly.bottom - 0.5
            rect(POLY, poly.left, pad_y, poly.right, poly.bottom + 0.02)
            rect(POLY, middle - 0.18, pad_y - 0.18, middle + 0.18, pad_y + 0.18)
            rect(CONT, middle - CONTACT / 2, pad_y - CONTACT / 2, middle + CONTACT / 2, pad_y + CONTACT / 2)
            rect(METAL1, middle - 0.13, 0.0, middle + 0.13, pad_y + 0.13)
            continue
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
        rect(METAL1, left, strap[0] + 0.06, right, strap[0] + 0.32)
        straps[kind] = (left, right, entry["gate"])

    # Join both straps with one narrow Metal1 stripe, which keeps the gate wiring small
    # A bus net is always tapped from its bus, so that the four slices stay alike.
    nets = {gate for _, _, gate in straps.values()}
    driven = index > 0 and placed[index - 1]["gap_net"] in nets and not nets & set(TRACKS)
    if len(nets) == 1 and len(straps) == 2:
        x = round((max(s[0] for s in straps.values()) + min(s[1] for s in straps.values())) / 0.02) * 0.01
        rect(METAL1, x - 0.17, BAND[0], x + 0.17, BAND[1])
        net = nets.pop()
        if driven:
            # Run left at mid band to the previous stage's column
            gap_x = placed[index - 1]["gap_x"]
            rect(METAL1, gap_x - 0.2, BAND_Y - 0.2, x, BAND_Y + 0.2)
            via(VIA1, gap_x, BAND_Y, METAL1, None)
            reach_column(index - 1, BAND_Y - 0.2, BAND_Y + 0.2)
        else:
            stack(x, track_y(net, "pmos"))
            tap_bus(net, "pmos", x)
    else:
        # Split the band, each half reaching its own bus
        for kind, (left, right, net) in straps.items():
            x = round((left + right) / 0.02) * 0.01
            y = track_y(net, kind)
            if kind == "pmos":
                rect(METAL1, x - 0.17, y - 0.2, x + 0.17, BAND[1])
            else:
                rect(METAL1, x - 0.17, BAND[0], x + 0.17, y + 0.2)
            stack(x, y)
            tap_bus(net, kind, x)

# Draw the gap columns, tapping the buses of the divider nodes and chain outputs
outputs = {}
lane_ends = {}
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
    if net in LANES:
        high = lane_y(net) + 0.2
        lane_ends.setdefault(net, []).append(gap_x)
    rect(METAL2, gap_x - COLUMN / 2, low, gap_x + COLUMN / 2, high)

# Run each lane from its first stage to its chain, the shorter ones padded on past their chain
# Equal lanes load the four first stages alike, which keeps the quarters from skewing.
lane_length = max(max(ends) - min(ends) for ends in lane_ends.values())
for net, ends in sorted(lane_ends.items()):
    assert len(ends) == 2, "lane %s needs two ends" % net
    y = lane_y(net)
    assert y + LANE_WIDTH / 2 < NTAP_BOTTOM, "lane %s over the ntap rail" % net
    for end in ends:
        via(VIA2, end, y, None, None)
    rect(METAL3, min(ends) - COLUMN / 2, y - LANE_WIDTH / 2, min(ends) + lane_length + COLUMN / 2, y + LANE_WIDTH / 2)
print("lo_quadrature: four lanes of %.1f um" % lane_length)

# Lay the left end: each clock's two tracks joined by a Metal2 column, and the input pins
CLOCK_X = {"clk_n": 0.6, "clk_p": 1.5}
PIN_X = 2.5
for net, clock_x in CLOCK_X.items():
    high, low = track_y(net, "pmos"), track_y(net, "nmos")
    rect(METAL2, clock_x - COLUMN / 2, low - 0.2, clock_x + COLUMN / 2, high + 0.2)
    for y in (high, low):
        via(VIA2, clock_x, y, None, METAL3)
    bus_taps.setdefault((net, high), []).append(clock_x)
    bus_taps.setdefault((net, low), []).append(clock_x)
    middle = (high + low) / 2
    pin(METAL2_PIN, METAL2_TEXT, net, clock_x - COLUMN / 2, middle - 0.4, clock_x + COLUMN / 2, middle + 0.4)
y = track_y("lo_rst", "pmos")
bus_taps.setdefault(("lo_rst", y), []).append(PIN_X)
via(VIA2, PIN_X, y, None, METAL3)
rect(METAL2, PIN_X - 0.25, y - 0.3, PIN_X + 0.25, y + 0.3)
pin(METAL2_PIN, METAL2_TEXT, "lo_rst", PIN_X - 0.25, y - 0.3, PIN_X + 0.25, y + 0.3)

# Run every bus over its taps; the four NOR input buses span the chains and the slice row alike
slice_end = max(outputs.values())
chain_start = min(min(bus_taps[(net, track_y(net, "pmos"))]) for net in LO_BUSES)
for net in LO_BUSES:
    key = (net, track_y(net, "pmos"))
    bus_taps[key] += [chain_start, slice_end]
spans = {}
for (net, y), taps in bus_taps.items():
    left, right = min(taps) - 0.3, max(taps) + 0.3
    for (other, other_y), (other_left, other_right) in spans.items():
        assert other_y != y or right < other_left - 0.3 or left > other_right + 0.3, \
            "buses %s and %s overlap on one track: %s, %s" % (net, other, (left, right), spans[(other, other_y)])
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

# bias_dac layout

from draw import LAYERS, Canvas, db

# Mirror array, one row of 0.5u/4u units with a dummy at each end
# R is the reference diode, 0 to 4 the binary branches and D a dummy. The row is mirrored about
# branch 0 in its middle, so every group has its centroid there.
UNIT = ("0.5u", "4u")
ARRAY_ROW = "D4R34R24R34R14R34R24R340" + "43R42R43R41R43R42R43R4D"
ARRAY_NET = {"R": "reference", "0": "branch0", "1": "branch1", "2": "branch2", "3": "branch3", "4": "branch4"}

# Device sizes, as in the schematic
FILTER = ("0.5u", "17u", 4)
DIODE = ("2u", "2u", "2")
PMOS_ROW = [
    # name, w, l, left strip, gate, right strip
    ("park", "0.3u", "0.13u", "VBP", "LPE", "VDD"),
    ("lpe_invert_p", "0.5u", "0.13u", "lpe_bar", "LPE", "VDD"),
    ("cut", "1u", "0.13u", "IREF", "lpe_bar", "reference"),
]
NMOS_ROW = [
    ("lpe_invert_n", "0.3u", "0.13u", "lpe_bar", "LPE", "VSS"),
    ("clamp", "0.3u", "0.13u", "IREF", "lpe_bar", "VSS"),
    ("disable", "0.3u", "0.13u", "VB", "lpe_bar", "VSS"),
    ("diode",),
    ("enable", "0.3u", "0.13u", "VB", "LPE", "sum"),
    ("switch0", "0.3u", "0.13u", "branch0", "CODE0", "sum"),
    ("switch1", "0.3u", "0.13u", "branch1", "CODE1", "sum"),
    ("switch2", "0.3u", "0.13u", "branch2", "CODE2", "sum"),
    ("switch3", "0.3u", "0.13u", "branch3", "CODE3", "sum"),
    ("switch4", "0.3u", "0.13u", "branch4", "CODE4", "sum"),
]

# Wiring pitch and widths
PITCH = 0.9
WIRE = 0.3
WIDE = 0.6
WIDE_NETS = {"VDD", "VSS"}

LAYERS["pSD"] = (14, 0)
canvas = Canvas("bias_dac", WIDE_NETS, WIRE, WIDE)
box, pcell, via, riser, column, label = canvas.box, canvas.pcell, canvas.via, canvas.riser, canvas.column, canvas.label


# Rows and channels, bottom to top
ARRAY_PITCH = 1.2
UNIT_TOP = 4.68
RAIL_Y = -1.9
BAND_Y = 2.34
LOWER_NETS = ["VBP", "reference", "branch0", "branch1", "branch2", "branch3", "branch4",
              "sum", "VB", "IREF", "lpe_bar", "VSS", "VDD"]
LOWER_TRACK = {net: 5.55 + PITCH * index for index, net in enumerate(LOWER_NETS)}
ROW_Y = LOWER_TRACK["VDD"] + 0.95
GATE_TRACK = {"CODE": ROW_Y + 2.2, "LPE": ROW_Y + 3.1, "lpe_bar": ROW_Y + 4.0}
FILTER_X = 58.5
FILTER_PITCH = 2.0

# Draw the mirror array, every unit's source down to the rail and its drain up to its track
print("bias_dac: mirror array")
units = []
for index, kind in enumerate(ARRAY_ROW):
    x = index * ARRAY_PITCH
    # Turn each unit a quarter clockwise, so that its gate runs across the row
    device = canvas.device("pmos", w=UNIT[0], l=UNIT[1], ng="1").place(x, UNIT_TOP, turns=3)
    source, drain = device.strips()
    units.append((kind, device))
    box("Metal1", source.left, RAIL_Y + 0.3, source.right, source.top)
    if kind == "D":
        continue
    net = ARRAY_NET[kind]
    riser(drain.center().x, drain.center().y, LOWER_TRACK[net])
    canvas.track(net, LOWER_TRACK[net], drain.center().x)
array_left = units[0][1].active().left
array_right = units[-1][1].active().right
unit_risers = [device.strips()[1].center().x for kind, device in units if kind != "D"]

# Tie the NWell along the rail
pcell("ntap1", array_left - 1.0, RAIL_Y, w="%gu" % (array_right - array_left + 2.0), l="0.78u")
box("Metal1", array_left - 1.0, RAIL_Y + 0.09, array_right + 1.0, RAIL_Y + 0.69)
box("NWell", array_left - 1.3, RAIL_Y - 0.3, array_right + 1.3, UNIT_TOP + 0.6)

# Cover the array with one pSD region, because the units' own are too close to stand apart
implant = db.DBox()
for kind, device in units:
    for item in device.boxes("pSD"):
        implant += item
box("pSD", implant.left, implant.bottom, implant.right, implant.top)

# Tie each dummy's gate and drain to VDD through an outer bar
dummy_bars = []
for (kind, device), side in ((units[0], -1), (units[-1], 1)):
    gate = device.boxes("GatPoly")[0]
    drain = device.strips()[1]
    bar_x = (device.active().left - 0.6) if side < 0 else (device.active().right + 0.6)
    tab_end = gate.left if side < 0 else gate.right
    box("GatPoly", bar_x, BAND_Y - 0.2, tab_end, BAND_Y + 0.2)
    via(bar_x, BAND_Y, "GatPoly", "Metal1")
    box("Metal1", bar_x - 0.08, RAIL_Y + 0.3, bar_x + 0.08, drain.top)
    box("Metal1", bar_x, drain.bottom, drain.center().x, drain.top)
    dummy_bars.append(bar_x)

# Join the unit gates with one poly band, contacted to VBP in the gaps next to the outer units
first_gate = units[1][1].boxes("GatPoly")[0]
last_gate = units[-2][1].boxes("GatPoly")[0]
box("GatPoly", first_gate.left, BAND_Y - 0.3, last_gate.right, BAND_Y + 0.3)
for index in (1, len(units) - 3):
    x = units[index][1].active().right + (ARRAY_PITCH - 0.5) / 2
    via(x, BAND_Y, "GatPoly", "Metal1")
    riser(x, BAND_Y, LOWER_TRACK["VBP"])
    canvas.track("VBP", LOWER_TRACK["VBP"], x)
    unit_risers.append(x)

# Take VDD from the left bar up to its track
riser(dummy_bars[0], BAND_Y, LOWER_TRACK["VDD"])
canvas.track("VDD", LOWER_TRACK["VDD"], dummy_bars[0])


def clear_of_array(x):
    # Risers that go down into the drain tracks must pass between the unit risers
    return all(abs(x - unit) > 0.5 for unit in unit_risers)


def shift_clear(device, cursor, strips):
    offsets = [device.strips()[index].center().x for index in strips]
    while not all(clear_of_array(cursor + offset) for offset in offsets):
        cursor += 0.05
    return round(cursor, 2)


# Place the PMOS group, its NWell tie and the NMOS row
print("bias_dac: device row")
row = []
cursor = 1.0
nwell_left = cursor - 0.6
for name, w, l, left_net, gate_net, right_net in PMOS_ROW:
    device = canvas.device("pmos", w=w, l=l, ng="1")
    low = [side for side, net in enumerate((left_net, right_net)) if LOWER_NETS.index(net) <= 6]
    device.place(shift_clear(device, cursor, low), ROW_Y)
    row.append((device, [left_net, right_net], gate_net))
    cursor = device.active().right + 1.2
pcell("ntap1", cursor, ROW_Y, w="1u", l="0.78u")
riser(cursor + 0.5, ROW_Y + 0.39, LOWER_TRACK["VDD"])
canvas.track("VDD", LOWER_TRACK["VDD"], cursor + 0.5)
nwell_right = cursor + 1.6
box("NWell", nwell_left, ROW_Y - 0.6, nwell_right, ROW_Y + 2.1)
cursor = nwell_right + 1.2

ptaps = []
for entry in NMOS_ROW:
    if entry[0] == "diode":
        # Tie the substrate on both sides of the output diode
        ptaps.append(cursor)
        cursor += 2.2
        diode = canvas.device("nmos", w=DIODE[0], l=DIODE[1], ng=DIODE[2]).place(round(cursor, 2), ROW_Y)
        row.append((diode, ["VSS", "VB", "VSS"], None))
        cursor = diode.active().right + 1.2
        ptaps.append(cursor)
        cursor += 2.2
        continue
    name, w, l, left_net, gate_net, right_net = entry
    device = canvas.device("nmos", w=w, l=l, ng="1")
    low = [side for side, net in enumerate((left_net, right_net)) if LOWER_NETS.index(net) <= 6]
    device.place(shift_clear(device, cursor, low), ROW_Y)
    row.append((device, [left_net, right_net], gate_net))
    cursor = device.active().right + 1.2
ptaps.append(cursor)
for x in ptaps:
    pcell("ptap1", x, ROW_Y, w="1u", l="0.78u")
    riser(x + 0.5, ROW_Y + 0.39, LOWER_TRACK["VSS"])
    canvas.track("VSS", LOWER_TRACK["VSS"], x + 0.5)

# Wire sources and drains down, gates up
for device, nets, gate_net in row:
    for strip, net in zip(device.strips(), nets):
        x = strip.center().x
        riser(x, ROW_Y + 0.05, LOWER_TRACK[net])
        canvas.track(net, LOWER_TRACK[net], x)
    if gate_net is None:
        continue
    x, y = device.gate_contact()
    track_y = GATE_TRACK["CODE" if gate_net.startswith("CODE") else gate_net]
    riser(x, y, track_y)
    canvas.track(gate_net, track_y, x)
    if gate_net.startswith("CODE"):
        label(gate_net, x, track_y)

# Join the diode's gates over its active and contact them to its drain
first, second = diode.boxes("GatPoly")[:2]
top_edge = diode.active().top
middle = diode.strips()[1]
box("GatPoly", first.left, top_edge + 0.12, second.right, top_edge + 0.42)
via(middle.center().x, top_edge + 0.27, "GatPoly", "Metal1")
box("Metal1", middle.left, middle.top - 0.1, middle.right, top_edge + 0.35)

# Place the filter resistor in four segments, joined alternately at the top and the bottom
print("bias_dac: filter")
stripes = [canvas.device("rhigh", w=FILTER[0], l=FILTER[1]).place(FILTER_X + FILTER_PITCH * index, 0.0)
           for index in range(FILTER[2])]


def ends(device):
    pads = device.boxes("Metal1")
    return pads[0], pads[-1]


bottoms = [ends(device)[0] for device in stripes]
tops = [ends(device)[1] for device in stripes]
for index in range(FILTER[2] - 1):
    pads = tops if index % 2 == 0 else bottoms
    box("Metal1", pads[index].left, pads[index].bottom, pads[index + 1].right, pads[index].top)

# Take the filter's ends out beside the stripes and up to the reference and VBP tracks
for pad, side, net in ((bottoms[0], -1, "reference"), (bottoms[-1], 1, "VBP")):
    x = pad.center().x + 0.8 * side
    box("Metal1", pad.center().x, pad.bottom, x, pad.top)
    riser(x, pad.bottom, LOWER_TRACK[net])
    canvas.track(net, LOWER_TRACK[net], x)

# Join the two lpe_bar tracks
print("bias_dac: columns")
cut = row[2][0]
column("lpe_bar", cut.active().right + 0.9, LOWER_TRACK["lpe_bar"], GATE_TRACK["lpe_bar"])

# Draw the tracks and label the ports
canvas.draw_tracks()
for net in ("IREF", "VB", "VBP", "VDD", "VSS"):
    label(net, canvas.points[(net, LOWER_TRACK[net])][0], LOWER_TRACK[net])
label("LPE", canvas.points[("LPE", GATE_TRACK["LPE"])][0], GATE_TRACK["LPE"])

# Write the layout and its picture
canvas.write()

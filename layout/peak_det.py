# peak_det layout

from draw import Canvas

# Device sizes, as in the schematic
FOLLOWER_UNIT = ("6u", "2u")
FOLLOWER_ROW = ["peak", "replica", "replica", "peak", "threshold_p", "threshold_n", "threshold_n", "threshold_p"]
SINK_UNIT = ("0.75u", "24u")
SINK_COLUMN = ["diode", "peak", "replica", "replica", "peak", "threshold_p", "threshold_n", "threshold_n",
               "threshold_p", "diode"]
GATE_BIAS = ("0.5u", "17u", 10)
COUPLE = "16.3u"
HOLD = "36.5u"
COPY = ("3u", "4u", "6")
SMALL_ROW = [
    # name, kind, w, l, left strip, gate, right strip
    ("invert_n", "nmos", "0.15u", "0.13u", "disable", "DET_EN", "VSS"),
    ("clamp", "nmos", "0.3u", "0.13u", "sink_gate", "disable", "VSS"),
    ("switch", "nmos", "0.5u", "0.13u", "mirror", "DET_EN", "sink_gate"),
    ("invert_p", "pmos", "0.3u", "0.13u", "disable", "DET_EN", "VDD"),
]

# Nets of the followers and sinks
OUTPUT = {"peak": "PK", "replica": "RP", "threshold_p": "TP", "threshold_n": "TN", "diode": "sink_gate"}
GATE = {"peak": "peak_gate", "replica": "replica_gate", "threshold_p": "VTHP", "threshold_n": "VTHN"}

# Wiring pitch and widths
PITCH = 0.9
WIRE = 0.3
WIDE = 0.6
WIDE_NETS = {"XI", "VDD", "VSS"}

canvas = Canvas("peak_det", WIDE_NETS, WIRE, WIDE)
box, pcell, via, riser, column, label = canvas.box, canvas.pcell, canvas.via, canvas.riser, canvas.column, canvas.label
Device = canvas.device

# Rows, channels and columns
RAIL_Y = 0.0
LOWER = [1.6 + PITCH * index for index in range(4)]
SMALL_Y = LOWER[-1] + 1.1
SMALL_GATES = [SMALL_Y + 1.8 + PITCH * index for index in range(3)]
ROW_Y = 5.2
GATES = [12.4 + PITCH * index for index in range(5)]
SINK_GATE_Y = GATES[-1] + PITCH
ARRAY_X, ARRAY_Y, ARRAY_PITCH = 38.0, 18.0, 2.0
COUPLE_AT = {"couple": (1.0, 18.0), "dummy": (20.0, 18.0)}
ROW_X, ROW_PITCH = 81.0, 3.6
COLUMN_X = {"sink_gate": 110.6, "PK": 111.5, "RP": 112.4, "TP": 113.3, "TN": 114.2}
SINK_X, SINK_Y, SINK_PITCH = 115.6, 5.4, 1.4
UPPER = {"PK": 37.0, "RP": 37.9, "TP": 38.8, "TN": 39.7}
HOLD_Y, HOLD_PITCH = 41.5, 39.0
HOLD_TAP = {"PK": 30.0, "RP": 60.0, "TP": 100.0, "TN": 130.0}
TOP_PLATE = 1.64

LOWER_TRACK = {"PK": LOWER[0], "RP": LOWER[1], "TP": LOWER[2], "TN": LOWER[3],
               "mirror": LOWER[0], "disable": LOWER[1], "sink_gate": LOWER[2], "VDD": LOWER[3]}
SMALL_GATE_TRACK = {"DET_EN": SMALL_GATES[0], "disable": SMALL_GATES[1], "VBP": SMALL_GATES[2]}
GATE_TRACK = {"peak_gate": GATES[0], "replica_gate": GATES[1], "VTHP": GATES[2], "VTHN": GATES[3], "VDD": GATES[4]}


def tap(net, x, y):
    # Drop a Metal3 column onto a Metal2 track
    via(x, y, "Metal2", "Metal3")
    canvas.track(net, y, x)


# Draw the follower row, every unit with its drain on the left
print("peak_det: follower row")
followers = []
for index, name in enumerate(FOLLOWER_ROW):
    device = Device("nmos", w=FOLLOWER_UNIT[0], l=FOLLOWER_UNIT[1], ng="1").place(ROW_X + ROW_PITCH * index, ROW_Y)
    followers.append(device)
    drain, source = device.strips()
    riser(drain.center().x, ROW_Y + 0.05, GATE_TRACK["VDD"])
    canvas.track("VDD", GATE_TRACK["VDD"], drain.center().x)
    net = OUTPUT[name]
    riser(source.center().x, ROW_Y + 0.05, LOWER_TRACK[net])
    canvas.track(net, LOWER_TRACK[net], source.center().x)
    x, y = device.gate_contact()
    riser(x, y, GATE_TRACK[GATE[name]])
    canvas.track(GATE[name], GATE_TRACK[GATE[name]], x)

# Draw the sink column, one unit above the other with one poly sheet for every gate
print("peak_det: sink column")
sinks = []
for index, name in enumerate(SINK_COLUMN):
    sinks.append(Device("nmos", w=SINK_UNIT[0], l=SINK_UNIT[1], ng="1").place(SINK_X, SINK_Y + SINK_PITCH * index))
lowest_gate = sinks[0].boxes("GatPoly")[0]
highest_gate = sinks[-1].boxes("GatPoly")[0]
box("GatPoly", lowest_gate.left, lowest_gate.bottom, highest_gate.right, highest_gate.top)

# Tie the sink sources to a substrate column beside them
tie_x = sinks[0].active().right + 0.62
tie_y = RAIL_Y + 1.2
tie_top = sinks[-1].active().top + 0.3
pcell("ptap1", tie_x, tie_y, w="1u", l="%gu" % round(tie_top - tie_y, 2))
box("Metal1", tie_x + 0.08, RAIL_Y + 0.3, tie_x + 0.92, tie_y + 0.5)

for index, name in enumerate(SINK_COLUMN):
    drain, source = sinks[index].strips()
    box("Metal1", source.left, source.bottom, tie_x + 0.5, source.top)

    # Take each drain out to its net's column
    net = OUTPUT[name]
    y = drain.center().y
    via_x = SINK_X - 0.45
    box("Metal1", via_x - 0.15, y - 0.13, drain.right, y + 0.13)
    via(via_x, y, "Metal1", "Metal2")
    canvas.track(net, y, via_x)
    tap(net, COLUMN_X[net], y)

# Contact the poly sheet above the top diode and join it to the diode's drain
contact_x = highest_gate.left + 0.26
contact_y = highest_gate.top + 0.3
box("GatPoly", highest_gate.left, highest_gate.top - 0.1, highest_gate.left + 0.52, contact_y + 0.2)
via(contact_x, contact_y, "GatPoly", "Metal1")
top_drain = sinks[-1].strips()[0]
box("Metal1", top_drain.left, top_drain.top - 0.15, contact_x + 0.13, contact_y + 0.13)

# Draw the bias copy, the enable inverter, the switch and the clamp
print("peak_det: bias row")
small = {}
cursor = ARRAY_X + 0.5
nwell = None
for name, kind, w, l, left_net, gate_net, right_net in SMALL_ROW:
    if kind == "pmos" and nwell is None:
        cursor += 1.2
        nwell = [cursor - 0.6, None]
    device = Device(kind, w=w, l=l, ng="1").place(round(cursor, 2), SMALL_Y)
    small[name] = (device, left_net, gate_net, right_net)
    cursor = device.active().right + 1.2

# Tie the NWell between the inverter and the copy
ntap_x = cursor
pcell("ntap1", ntap_x, SMALL_Y, w="1u", l="0.78u")
riser(ntap_x + 0.5, SMALL_Y + 0.39, LOWER_TRACK["VDD"])
canvas.track("VDD", LOWER_TRACK["VDD"], ntap_x + 0.5)
cursor = ntap_x + 2.2

copy = Device("pmos", w=COPY[0], l=COPY[1], ng=COPY[2]).place(cursor, SMALL_Y)

# Tie it again past the copy, which is longer than the latch-up distance
ntap_x = copy.active().right + 1.0
pcell("ntap1", ntap_x, SMALL_Y, w="1u", l="0.78u")
riser(ntap_x + 0.5, SMALL_Y + 0.39, LOWER_TRACK["VDD"])
canvas.track("VDD", LOWER_TRACK["VDD"], ntap_x + 0.5)
nwell[1] = ntap_x + 1.6
box("NWell", nwell[0], SMALL_Y - 0.6, nwell[1], SMALL_Y + 1.5)

for name, (device, left_net, gate_net, right_net) in small.items():
    for strip, net in zip(device.strips(), (left_net, right_net)):
        x = strip.center().x
        if net == "VSS":
            box("Metal1", strip.left, RAIL_Y + 0.3, strip.right, SMALL_Y + 0.05)
            continue
        riser(x, SMALL_Y + 0.05, LOWER_TRACK[net])
        canvas.track(net, LOWER_TRACK[net], x)
    x, y = device.gate_contact()
    riser(x, y, SMALL_GATE_TRACK[gate_net])
    canvas.track(gate_net, SMALL_GATE_TRACK[gate_net], x)

# Wire the copy's sources and drains down and join its fingers with a poly bar
for index, strip in enumerate(copy.strips()):
    net = "VDD" if index % 2 == 0 else "mirror"
    riser(strip.center().x, SMALL_Y + 0.05, LOWER_TRACK[net])
    canvas.track(net, LOWER_TRACK[net], strip.center().x)
fingers = copy.boxes("GatPoly")
bar_y = (copy.active().top + 0.12, copy.active().top + 0.48)
box("GatPoly", fingers[0].left, bar_y[0], fingers[-1].right, bar_y[1])
for finger in (fingers[1], fingers[-2]):
    x = finger.center().x
    via(x, sum(bar_y) / 2, "GatPoly", "Metal1")
    riser(x, sum(bar_y) / 2, SMALL_GATE_TRACK["VBP"])
    canvas.track("VBP", SMALL_GATE_TRACK["VBP"], x)

# Place the gate bias resistors side by side, each as ten segments in series
print("peak_det: gate bias")
stripes = []
for index in range(2 * GATE_BIAS[2]):
    stripes.append(Device("rhigh", w=GATE_BIAS[0], l=GATE_BIAS[1]).place(ARRAY_X + ARRAY_PITCH * index, ARRAY_Y))


def ends(device):
    pads = device.boxes("Metal1")
    return pads[0].center(), pads[-1].center()


bottoms = [ends(device)[0] for device in stripes]
tops = [ends(device)[1] for device in stripes]

# Chain each resistor's segments, joined alternately at the top and the bottom
for first, gate_net in ((0, "peak_gate"), (GATE_BIAS[2], "replica_gate")):
    for index in range(first, first + GATE_BIAS[2] - 1):
        joined = tops if (index - first) % 2 == 0 else bottoms
        point_a, point_b = joined[index], joined[index + 1]
        box("Metal1", point_a.x, point_a.y - 0.13, point_b.x, point_a.y + 0.13)
    supply, gate = bottoms[first], bottoms[first + GATE_BIAS[2] - 1]
    riser(supply.x, supply.y, GATE_TRACK["VDD"])
    canvas.track("VDD", GATE_TRACK["VDD"], supply.x)
    riser(gate.x, gate.y, GATE_TRACK[gate_net])
    canvas.track(gate_net, GATE_TRACK[gate_net], gate.x)

# Join the channels with Metal3 columns
print("peak_det: columns")
column("disable", ARRAY_X - 0.4, LOWER_TRACK["disable"], SMALL_GATE_TRACK["disable"])
column("sink_gate", ROW_X - 2.2, LOWER_TRACK["sink_gate"], SINK_GATE_Y)
column("VDD", ROW_X - 1.3, LOWER_TRACK["VDD"], GATE_TRACK["VDD"])
column("sink_gate", COLUMN_X["sink_gate"], sinks[0].strips()[0].center().y, SINK_GATE_Y)
for net in ("PK", "RP", "TP", "TN"):
    column(net, COLUMN_X[net], LOWER_TRACK[net], UPPER[net])
sink_gate_top = sinks[-1].strips()[0].center().y
box("Metal3", COLUMN_X["sink_gate"] - WIRE / 2, SINK_GATE_Y, COLUMN_X["sink_gate"] + WIRE / 2, sink_gate_top + 0.2)

# Place the MIM capacitors
print("peak_det: capacitors")


def top_plate_tap(plate, x, y):
    # Take the top plate down to a Metal5 island and on to Metal2
    half = TOP_PLATE / 2
    box("TopMetal1", x - half, y - half, x + half, plate.bottom + 1.0)
    box("Metal5", x - half, y - half, x + half, y + half)
    box("TopVia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
    via(x, y, "Metal2", "Metal5")


couple = canvas.capacitor(COUPLE, *COUPLE_AT["couple"])
dummy = canvas.capacitor(COUPLE, *COUPLE_AT["dummy"])
top_plate_tap(couple, couple.left + 9.0, GATE_TRACK["peak_gate"])
canvas.track("peak_gate", GATE_TRACK["peak_gate"], couple.left + 9.0)
top_plate_tap(dummy, dummy.left + 10.0, GATE_TRACK["replica_gate"])
canvas.track("replica_gate", GATE_TRACK["replica_gate"], dummy.left + 10.0)

# Bring XI up from the coupling capacitor's bottom plate
xi_x, xi_y = couple.left + 1.0, couple.bottom + 0.5
via(xi_x, xi_y, "Metal2", "Metal5")
canvas.track("XI", xi_y, xi_x)
canvas.track("XI", xi_y, xi_x + 2.0)

# Hold capacitors side by side, bottom plates joined on Metal5
holds = {}
for index, net in enumerate(("PK", "RP", "TP", "TN")):
    holds[net] = canvas.capacitor(HOLD, 0.6 + HOLD_PITCH * index, HOLD_Y)
    top_plate_tap(holds[net], HOLD_TAP[net], UPPER[net])
    canvas.track(net, UPPER[net], HOLD_TAP[net])
plates = [item.enlarged(0.6, 0.6) for item in holds.values()]
for left, right in zip(plates, plates[1:]):
    box("Metal5", left.right, left.bottom + 4.0, right.left, left.top - 4.0)

# Take the ground plates down to the rail
dummy_plate = dummy.enlarged(0.6, 0.6)
box("Metal5", dummy_plate.left + 0.1, RAIL_Y, dummy_plate.left + 1.7, dummy_plate.bottom)
box("Metal5", dummy_plate.left + 1.1, dummy_plate.top, dummy_plate.left + 2.7, plates[0].bottom)

# Tie the substrate along the bottom
print("peak_det: rail")
rail_right = tie_x + 1.0
pcell("ptap1", 0.0, RAIL_Y, w="%gu" % round(rail_right, 2), l="0.78u")
box("Metal1", 0.0, RAIL_Y + 0.09, rail_right, RAIL_Y + 0.69)
via(dummy_plate.left + 0.9, RAIL_Y + 0.39, "Metal1", "Metal5", columns=4, rows=1)

# Draw the tracks and label the ports
for net in ("VTHP", "VTHN"):
    canvas.track(net, GATE_TRACK[net], ROW_X)
canvas.draw_tracks()
label("XI", xi_x + 1.0, xi_y)
label("VTHP", ROW_X, GATE_TRACK["VTHP"])
label("VTHN", ROW_X, GATE_TRACK["VTHN"])
label("VBP", fingers[1].center().x + 1.0, SMALL_GATE_TRACK["VBP"])
label("DET_EN", ARRAY_X + 1.0, SMALL_GATE_TRACK["DET_EN"])
for net in ("PK", "RP", "TP", "TN"):
    label(net, (HOLD_TAP[net] + COLUMN_X[net]) / 2, UPPER[net])
label("VDD", ROW_X + 1.0, GATE_TRACK["VDD"])
label("VSS", 5.0, RAIL_Y + 0.39, "Metal1")

# Write the layout and its picture
canvas.write()

# gm_lpm layout

from draw import Canvas

# Device sizes, as in the schematic
TAIL_UNIT = ("1u", "2u")
TAIL_ROW = "D31323231313231323231D"
LOADS = {"load3": ("0.5u", "44u"), "load2": ("0.5u", "40u"), "load1": ("0.5u", "40u")}
GATE_BIAS = ("0.5u", "50u", 4)
QUENCH_R = ("1u", "9u")
BYPASS = {"bypass1": "32u", "bypass2": "32u", "bypass3": "45u"}
COUPLE = "11.5u"
NMOS_ROW = [
    # name, kind, w, l, left strip, gate, right strip
    ("lpe_invert_n", "nmos", "0.3u", "0.13u", "lpe_bar", "LPE", "VSS"),
    ("quench_invert_n", "nmos", "0.3u", "0.13u", "quench_bar", "QUENCH", "VSS"),
    ("lpe_invert_p", "pmos", "0.5u", "0.13u", "lpe_bar", "LPE", "VDD"),
    ("quench_invert_p", "pmos", "0.5u", "0.13u", "quench_bar", "QUENCH", "VDD"),
    ("quench_p", "pmos", "1.5u", "0.13u", "quench_mid", "quench_bar", "XO"),
    ("quench_n", "nmos", "1.5u", "0.13u", "XO", "QUENCH", "quench_mid"),
    ("input3", "nmos", "2u", "0.13u", "XO", "gate3", "source3"),
    ("enable3", "nmos", "2u", "0.13u", "source3", "LPE", "tail3"),
    ("input2", "nmos", "2u", "0.5u", "drain2", "drain1", "source2"),
    ("enable2", "nmos", "1u", "0.13u", "source2", "LPE", "tail2"),
    ("input1", "nmos", "2u", "0.5u", "drain1", "XI", "source1"),
    ("enable1", "nmos", "1u", "0.13u", "source1", "LPE", "tail1"),
]
LOAD_SWITCH = ("1u", "0.13u")
# Space left after a device, where the quench pull-down stood before it moved to gm_hpm, so that the
# stage devices and their tracks keep their place clear of the XO track
ROW_SPACE = {"quench_n": 10.44}

# Wiring pitch and widths
PITCH = 0.9
WIRE = 0.3
WIDE = 0.6
WIDE_NETS = {"XI", "XO", "VDD", "VSS"}

canvas = Canvas("gm_lpm", WIDE_NETS, WIRE, WIDE)
box, pcell, via, riser, column, label = canvas.box, canvas.pcell, canvas.via, canvas.riser, canvas.column, canvas.label
Device = canvas.device

# Rows and channels, bottom to top
TAIL_PITCH = 3.3
RAIL_Y = -1.9
BAR_Y = (1.12, 1.42)
VB_Y = 1.95
TAIL_TRACK = {"1": 2.85, "2": 3.75, "3": 4.65}
LOWER = [5.55 + PITCH * index for index in range(6)]
ROW_Y = 11.0
GATES = [14.2 + PITCH * index for index in range(4)]
BOTTOMS = [GATES[-1] + PITCH * (index + 1) for index in range(4)]
ARRAY_Y = BOTTOMS[-1] + 1.1
ARRAY_X = 20.5
ARRAY_PITCH = 2.0

# Draw the tail row, every unit with its drain on the left
print("gm_lpm: tail row")
units = []
for index, kind in enumerate(TAIL_ROW):
    x = index * TAIL_PITCH
    device = Device("nmos", w=TAIL_UNIT[0], l=TAIL_UNIT[1], ng="1").place(x, 0.0)
    drain, source = device.strips()
    units.append((kind, device))
    box("Metal1", source.left, RAIL_Y + 0.3, source.right, 0.05)
    if kind == "D":
        box("Metal1", drain.left, RAIL_Y + 0.3, drain.right, 0.05)
        continue
    riser(drain.center().x, 0.95, TAIL_TRACK[kind])
    canvas.track("tail" + kind, TAIL_TRACK[kind], drain.center().x)

# Tie the substrate along the row
row_right = units[-1][1].active().right
pcell("ptap1", -0.3, RAIL_Y, w="%gu" % (row_right + 0.6), l="0.78u")
box("Metal1", -0.3, RAIL_Y + 0.09, row_right + 0.3, RAIL_Y + 0.69)

# Tie each dummy's gate to its outer strip
for (kind, device), side in ((units[0], 0), (units[-1], 1)):
    gate = device.boxes("GatPoly")[0]
    strip = device.strips()[side]
    contact_x = gate.left + 0.26 if side == 0 else gate.right - 0.26
    box("GatPoly", contact_x - 0.26, BAR_Y[0] - 0.02, contact_x + 0.26, BAR_Y[1])
    via(contact_x, sum(BAR_Y) / 2, "GatPoly", "Metal1")
    box("Metal1", strip.left, RAIL_Y + 0.3, strip.right, 1.35)
    box("Metal1", min(strip.left, contact_x), 1.19, max(strip.right, contact_x), 1.35)

# Join the tail gates with one poly bar, contacted to VB at both ends
first_gate = units[1][1].boxes("GatPoly")[0]
last_gate = units[-2][1].boxes("GatPoly")[0]
vb_left = first_gate.left - 0.65
vb_right = last_gate.right + 0.65
box("GatPoly", vb_left - 0.24, BAR_Y[0], vb_right + 0.24, BAR_Y[1])
for x in (vb_left, vb_right):
    via(x, sum(BAR_Y) / 2, "GatPoly", "Metal1")
    riser(x, sum(BAR_Y) / 2, VB_Y)
    canvas.track("VB", VB_Y, x)
label("VB", vb_left, VB_Y)

# Place the row of switches, inputs and control inverters
print("gm_lpm: device row")
tail_drains = [device.strips()[0].center().x for kind, device in units if kind != "D"]


def clear_of_tail_drains(x):
    return all(abs(x - drain) > 0.75 for drain in tail_drains)


row = {}
cursor = 1.0
nwell = None
for name, kind, w, l, left_net, gate_net, right_net in NMOS_ROW:
    if kind == "pmos" and nwell is None:
        cursor += 1.2
        nwell = [cursor - 0.6, None]
    if kind == "nmos" and nwell is not None and nwell[1] is None:
        # Tie the NWell at the end of the PMOS group
        pcell("ntap1", cursor, ROW_Y, w="1u", l="0.78u")
        riser(cursor + 0.5, ROW_Y + 0.39, LOWER[3])
        canvas.track("VDD", LOWER[3], cursor + 0.5)
        nwell[1] = cursor + 1.6
        cursor = nwell[1] + 1.2
    device = Device(kind, w=w, l=l, ng="1")
    if right_net.startswith("tail"):
        # Keep the tail net's riser clear of the tail drains below
        offset = device.strips()[1].center().x
        while not clear_of_tail_drains(cursor + offset):
            cursor += 0.05
    device.place(round(cursor, 2), ROW_Y)
    row[name] = (device, left_net, gate_net, right_net)
    cursor = device.active().right + 1.2 + ROW_SPACE.get(name, 0.0)

# Wire sources and drains down, gates up
LOWER_TRACK = {
    "VSS": LOWER[0], "lpe_bar": LOWER[1], "quench_bar": LOWER[2], "VDD": LOWER[3],
    "quench_mid": LOWER[4], "XO": LOWER[5],
    "source3": LOWER[1], "source2": LOWER[2], "source1": LOWER[3], "drain2": LOWER[4], "drain1": LOWER[5],
}
GATE_TRACK = {
    "QUENCH": GATES[0], "drain1": GATES[0], "LPE": GATES[1], "quench_bar": GATES[2], "gate3": GATES[2],
    "XI": GATES[3],
}

for name, (device, left_net, gate_net, right_net) in row.items():
    for strip, net in zip(device.strips(), (left_net, right_net)):
        x = strip.center().x
        y = TAIL_TRACK[net[-1]] if net.startswith("tail") else LOWER_TRACK[net]
        riser(x, ROW_Y + 0.05, y)
        canvas.track(net, y, x)
    x, y = device.gate_contact()
    riser(x, y, GATE_TRACK[gate_net])
    canvas.track(gate_net, GATE_TRACK[gate_net], x)

# Cover the PMOS group and its tie with NWell
box("NWell", nwell[0], ROW_Y - 0.6, nwell[1], ROW_Y + 2.1)

# Place the quench resistor, the gate bias in five segments and the loads side by side
print("gm_lpm: resistor array")
stripes = []
quench_r = Device("rppd", w=QUENCH_R[0], l=QUENCH_R[1]).place(ARRAY_X, ARRAY_Y)
stripes.append(quench_r)
for index in range(GATE_BIAS[2]):
    stripes.append(Device("rhigh", w=GATE_BIAS[0], l=GATE_BIAS[1]).place(ARRAY_X + ARRAY_PITCH * (len(stripes) + 0.25), ARRAY_Y))
for name, (w, l) in LOADS.items():
    stripes.append(Device("rhigh", w=w, l=l).place(ARRAY_X + ARRAY_PITCH * (len(stripes) + 0.25), ARRAY_Y))


def ends(device):
    pads = device.boxes("Metal1")
    return pads[0].center(), pads[-1].center()


bottoms = [ends(device)[0] for device in stripes]
tops = [ends(device)[1] for device in stripes]

# Chain the gate bias segments, joined alternately at the top and the bottom
for index in range(1, GATE_BIAS[2]):
    ends_joined = tops if index % 2 == 1 else bottoms
    point_a, point_b = ends_joined[index], ends_joined[index + 1]
    box("Metal1", point_a.x, point_a.y - 0.13, point_b.x, point_a.y + 0.13)

# Wire the bottom ends down
BOTTOM_TRACK = {"drain1": BOTTOMS[0], "XO": BOTTOMS[1], "XI": BOTTOMS[1], "drain2": BOTTOMS[2], "gate3": BOTTOMS[3]}
bottom_nets = {0: "XI", 1: "XI", GATE_BIAS[2]: "gate3", GATE_BIAS[2] + 1: "XO", GATE_BIAS[2] + 2: "drain2",
               GATE_BIAS[2] + 3: "drain1"}
for index, net in bottom_nets.items():
    point = bottoms[index]
    riser(point.x, point.y, BOTTOM_TRACK[net])
    canvas.track(net, BOTTOM_TRACK[net], point.x)

# Take the quench resistor's upper end down to the switches
quench_x = tops[0].x
via(quench_x, tops[0].y, "Metal1", "Metal3")
box("Metal3", quench_x - WIRE / 2, LOWER_TRACK["quench_mid"] - 0.2, quench_x + WIRE / 2, tops[0].y + 0.2)
via(quench_x, LOWER_TRACK["quench_mid"], "Metal2", "Metal3")
canvas.track("quench_mid", LOWER_TRACK["quench_mid"], quench_x)

# Wire the top ends to the supply and the stage 3 load switch
print("gm_lpm: load switch")
highest = max(point.y for point in tops)
SUPPLY_TRACK = {"VDD": highest + 1.3, "load3": highest + 2.2}
switch_y = SUPPLY_TRACK["load3"] + 1.4
load3_top = tops[GATE_BIAS[2] + 1]
for index in (GATE_BIAS[2] + 2, GATE_BIAS[2] + 3):
    riser(tops[index].x, tops[index].y, SUPPLY_TRACK["VDD"])
    canvas.track("VDD", SUPPLY_TRACK["VDD"], tops[index].x)
riser(load3_top.x, load3_top.y, SUPPLY_TRACK["load3"])
canvas.track("load3", SUPPLY_TRACK["load3"], load3_top.x)

switch = Device("pmos", w=LOAD_SWITCH[0], l=LOAD_SWITCH[1], ng="1").place(load3_top.x - 2.0, switch_y)
drain, source = switch.strips()
riser(drain.center().x, switch_y + 0.05, SUPPLY_TRACK["load3"])
canvas.track("load3", SUPPLY_TRACK["load3"], drain.center().x)
riser(source.center().x, switch_y + 0.05, SUPPLY_TRACK["VDD"])
canvas.track("VDD", SUPPLY_TRACK["VDD"], source.center().x)
gate_x, gate_y = switch.gate_contact()
switch_gate_y = gate_y + 0.9
riser(gate_x, gate_y, switch_gate_y)
canvas.track("lpe_bar", switch_gate_y, gate_x)

# Tie the switch's NWell
tap_x = switch.active().right + 2.0
pcell("ntap1", tap_x, switch_y, w="1u", l="0.78u")
riser(tap_x + 0.5, switch_y + 0.39, SUPPLY_TRACK["VDD"])
canvas.track("VDD", SUPPLY_TRACK["VDD"], tap_x + 0.5)
box("NWell", switch.active().left - 0.6, switch_y - 0.6, tap_x + 1.6, switch_y + 1.6)

# Join the channels with Metal3 columns
print("gm_lpm: columns")
column("VDD", 12.0, LOWER_TRACK["VDD"], SUPPLY_TRACK["VDD"])
column("lpe_bar", 13.0, LOWER_TRACK["lpe_bar"], switch_gate_y)
column("quench_bar", 9.6, LOWER_TRACK["quench_bar"], GATE_TRACK["quench_bar"])
xi_x = (bottoms[0].x + bottoms[1].x) / 2
column("XI", xi_x, GATE_TRACK["XI"], BOTTOM_TRACK["XI"])
column("XO", bottoms[GATE_BIAS[2] + 1].x - 0.8, LOWER_TRACK["XO"], BOTTOM_TRACK["XO"])
column("gate3", bottoms[GATE_BIAS[2]].x - 0.6, GATE_TRACK["gate3"], BOTTOM_TRACK["gate3"])
column("drain2", bottoms[GATE_BIAS[2] + 2].x - 0.6, LOWER_TRACK["drain2"], BOTTOM_TRACK["drain2"])
drain1_x = bottoms[GATE_BIAS[2] + 3].x + 0.7
column("drain1", drain1_x, LOWER_TRACK["drain1"], BOTTOM_TRACK["drain1"])
via(drain1_x, GATE_TRACK["drain1"], "Metal2", "Metal3")
canvas.track("drain1", GATE_TRACK["drain1"], drain1_x)

# Take the ground down to the rail
vss_x = 2.4
box("Metal3", vss_x - WIDE / 2, RAIL_Y + 0.2, vss_x + WIDE / 2, LOWER_TRACK["VSS"] + 0.2)
via(vss_x, RAIL_Y + 0.39, "Metal1", "Metal3")
via(vss_x, LOWER_TRACK["VSS"], "Metal2", "Metal3")
canvas.track("VSS", LOWER_TRACK["VSS"], vss_x)

# Place the MIM capacitors
print("gm_lpm: capacitors")
COUPLE_AT = (38.6, ARRAY_Y + 1.4)
BYPASS_AT = {"bypass1": (53.2, 6.6), "bypass2": (53.2, 40.8), "bypass3": (87.0, 0.6)}
TOP_PLATE = 1.64


def top_plate_tap(plate, x, y):
    # Take the top plate out to a Metal5 island and down to Metal2
    half = TOP_PLATE / 2
    if x < plate.left:
        box("TopMetal1", x - half, y - half, plate.left + 1.0, y + half)
    else:
        box("TopMetal1", x - half, y - half, x + half, plate.bottom + 1.0)
    box("Metal5", x - half, y - half, x + half, y + half)
    box("TopVia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
    via(x, y, "Metal2", "Metal5")


# Join the coupling capacitor below the stage 2 load
couple = canvas.capacitor(COUPLE, *COUPLE_AT)
gate3_x = couple.left + 0.4
box("Metal5", gate3_x - 0.5, BOTTOM_TRACK["gate3"] - 0.5, gate3_x + 0.5, couple.bottom)
via(gate3_x, BOTTOM_TRACK["gate3"], "Metal2", "Metal5")
canvas.track("gate3", BOTTOM_TRACK["gate3"], gate3_x)
top_plate_tap(couple, couple.left + 6.4, BOTTOM_TRACK["drain2"])
canvas.track("drain2", BOTTOM_TRACK["drain2"], couple.left + 6.4)

bypass = {name: canvas.capacitor(BYPASS[name], *BYPASS_AT[name]) for name in BYPASS}

# Join the bottom plates on Metal5 and take them down to the rail
plates = [item.enlarged(0.6, 0.6) for item in bypass.values()]
box("Metal5", plates[0].left, plates[0].top, plates[1].right, plates[1].bottom)
box("Metal5", plates[0].right, plates[0].bottom, plates[2].left, plates[1].top)
box("Metal5", plates[2].left, RAIL_Y, plates[2].right, plates[2].bottom)
cell_right = plates[2].right
box("Metal1", row_right, RAIL_Y + 0.09, cell_right, RAIL_Y + 0.69)
for index in range(5):
    via(plates[2].left + 3.0 + 10.0 * index, RAIL_Y + 0.39, "Metal1", "Metal5", columns=4, rows=1)

# Wire the stage sources to the top plates
top_plate_tap(bypass["bypass1"], 50.02, LOWER_TRACK["source1"])
canvas.track("source1", LOWER_TRACK["source1"], 50.02)

source2_x, source2_y = 48.5, bypass["bypass2"].bottom + 1.2
top_plate_tap(bypass["bypass2"], source2_x, source2_y)
box("Metal3", source2_x - WIRE / 2, LOWER_TRACK["source2"] - 0.2, source2_x + WIRE / 2, source2_y)
via(source2_x, LOWER_TRACK["source2"], "Metal2", "Metal3")
canvas.track("source2", LOWER_TRACK["source2"], source2_x)

source3_x, source3_y = bypass["bypass3"].left - 3.78, bypass["bypass3"].bottom + 1.72
top_plate_tap(bypass["bypass3"], source3_x, source3_y)
box("Metal3", source3_x - WIRE / 2, source3_y, source3_x + WIRE / 2, LOWER_TRACK["source3"] + 0.2)
via(source3_x, LOWER_TRACK["source3"], "Metal2", "Metal3")
canvas.track("source3", LOWER_TRACK["source3"], source3_x)

# Draw the tracks and label the ports
canvas.draw_tracks()
label("XI", xi_x + 1.0, GATE_TRACK["XI"])
label("XO", 20.0, LOWER_TRACK["XO"])
label("LPE", 5.0, GATE_TRACK["LPE"])
label("QUENCH", 5.0, GATE_TRACK["QUENCH"])
label("VDD", 20.0, SUPPLY_TRACK["VDD"])
label("VSS", 2.0, LOWER_TRACK["VSS"])

# Write the layout and its picture
canvas.write()

# strongarm_latch layout

from draw import Canvas

# Input quad, two rows of 10u/1u units with a dummy at each end
# A is signal_a, B signal_b, C threshold_a and D threshold_b. Mirrored, the lower row reads as
# itself with A and B, C and D exchanged, and the upper row is that exchange, so every device has
# its centroid at the middle of the quad and the two halves are mirror images.
UNIT = ("10u", "1u")
LOWER_ROW = "ACBDCADB"
SWAP = {"A": "B", "B": "A", "C": "D", "D": "C"}
UPPER_ROW = "".join(SWAP[kind] for kind in LOWER_ROW)
INPUTS = {"A": ("PK", "drain_a"), "B": ("RP", "drain_b"), "C": ("TN", "drain_a"), "D": ("TP", "drain_b")}
UNIT_PITCH = 2.2
TAIL = ("0.3u", "3u")

# Latch stacks, left half from the middle outwards, mirrored on the right
# name: NMOS (w, l, inner strip, outer strip), PMOS (w, l, inner strip, outer strip), gate net,
# side of the gate contacts
STACKS = [
    ("cross", ("8u", "1u", "drain_a", "out_a"), ("4u", "1u", "VDD", "out_a"), "out_b", "middle"),
    ("precharge_d", None, ("1u", "0.13u", "drain_a", "VDD"), "DET_CLK", "outer"),
    ("precharge_o", None, ("1u", "0.13u", "out_a", "VDD"), "DET_CLK", "outer"),
    ("sense", ("0.3u", "0.13u", "set", "VSS"), ("0.5u", "0.13u", "set", "VDD"), "out_a", "outer"),
    ("hold_c", ("0.3u", "0.13u", "VSS", "held_n"), ("0.5u", "0.13u", "VDD", "hold_mid_n"), "set", "inner"),
    ("hold_d", ("0.3u", "0.13u", "VSS", "held_n"), ("0.5u", "0.13u", "hold_mid_n", "held_n"), "held", "inner"),
    ("out", ("0.5u", "0.13u", "DET", "VSS"), ("1u", "0.13u", "DET", "VDD"), "held_n", "outer"),
]
MIRROR = {"drain_a": "drain_b", "out_a": "out_b", "out_b": "out_a", "set": "clear", "held_n": "held",
          "held": "held_n", "hold_mid_n": "hold_mid"}
STACK_GAP = 1.0
FIRST_STACK = 0.6

# Wiring widths
WIRE = 0.3
WIDE = 0.6
WIDE_NETS = {"VDD", "VSS", "tail"}

canvas = Canvas("strongarm_latch", WIDE_NETS, WIRE, WIDE)
box, pcell, via, riser, column, label = canvas.box, canvas.pcell, canvas.via, canvas.riser, canvas.column, canvas.label
Device = canvas.device

# Heights, bottom to top
RAIL_Y = 0.0
CLOCK_LOW = 1.5
TAIL_Y = 2.3
TAIL_LOW = 2.95
SHIELD_LOW = 3.65
GATES_LOW = {"PK": 4.4, "RP": 5.2, "TP": 6.0, "TN": 6.8}
ROW1_Y = 7.65
ROW_HEIGHT = 10.0
CHANNEL = {"drain_a": 18.45, "drain_b": 19.25, "tail": 20.05}
CHANNEL_HIGH = {"drain_a": 20.85, "drain_b": 21.65}
ROW2_Y = 22.45
GATES_HIGH = {"RP": 33.55, "PK": 34.35, "TN": 35.15, "TP": 35.95}
TIE_Y = 36.6
LATCH_DRAIN = 38.1
NMOS_TOP = 47.7
MIDDLE = {"set": 48.8, "clear": 48.8, "DET": 48.8, "held_n": 49.6, "out_a": 50.4, "DET_CLK": 51.2, "out_b": 52.0,
          "held": 52.8}
PMOS_Y = 53.9
JUMPER_Y = 55.0
SUPPLY_Y = 58.7

# Side columns, a side on the left and b side on the right
SIDE = {"drain_a": -11.5, "TN": -12.4, "PK": -13.3, "clock_left": -14.2,
        "drain_b": 11.5, "TP": 12.4, "RP": 13.3, "clock_right": 14.2}
EDGE = 14.7


def gate_tab(device, above, x=None):
    """Contact the gate above or below the active area, at x if given."""
    gate = device.boxes("GatPoly")[0]
    active = device.active()
    x = gate.center().x if x is None else x
    edge = active.top if above else active.bottom
    y = edge + 0.35 if above else edge - 0.35
    box("GatPoly", gate.left, edge, gate.right, y)
    box("GatPoly", min(x - 0.15, gate.left), y - 0.15, max(x + 0.15, gate.right), y + 0.15)
    via(x, y, "GatPoly", "Metal1")
    return x, y


def strip_x(device):
    left, right = device.strips()
    return left.center().x, right.center().x


# Tie the substrate under the block
print("strongarm_latch: tail")
pcell("ptap1", -EDGE, RAIL_Y, w="%gu" % (2 * EDGE), l="0.78u")
box("Metal1", -EDGE, RAIL_Y + 0.09, EDGE, RAIL_Y + 0.69)

# Place the tail with its drain on the axis, under the tail column
tail = Device("nmos", w=TAIL[0], l=TAIL[1], ng="1")
tail.place(-tail.strips()[1].center().x, TAIL_Y)
source_x, drain_x = strip_x(tail)
box("Metal1", source_x - 0.08, RAIL_Y + 0.3, source_x + 0.08, TAIL_Y + 0.05)
box("Metal1", drain_x - 0.08, TAIL_Y + 0.25, drain_x + 0.08, TAIL_LOW)
via(drain_x, TAIL_LOW, "Metal1", "Metal3")
box("Metal3", -WIDE / 2, TAIL_LOW - 0.2, WIDE / 2, CHANNEL["tail"] + 0.2)
via(0.0, CHANNEL["tail"], "Metal2", "Metal3")
canvas.track("tail", CHANNEL["tail"], 0.0)
x, y = gate_tab(tail, above=False)
riser(x, y, CLOCK_LOW)
canvas.track("DET_CLK", CLOCK_LOW, x)

# Place the input quad
print("strongarm_latch: input quad")
for row_y, kinds, above in ((ROW1_Y, "V" + LOWER_ROW + "V", False), (ROW2_Y, "V" + UPPER_ROW + "V", True)):
    gate_tracks = GATES_HIGH if above else GATES_LOW
    for index, kind in enumerate(kinds):
        center = (index - 4.5) * UNIT_PITCH
        unit = Device("nmos", w=UNIT[0], l=UNIT[1], ng="1")
        unit.place(round(center - unit.active().width() / 2, 3), row_y)
        left_x, right_x = strip_x(unit)
        gate_x, gate_y = gate_tab(unit, above)
        if kind == "V":
            # Tie the dummy's gate and strips to the line from rail to rail
            outer_x = left_x if index == 0 else right_x
            box("Metal1", left_x - 0.08, gate_y - 0.08, right_x + 0.08, gate_y + 0.08)
            for x in (left_x, right_x):
                box("Metal1", x - 0.08, min(gate_y, row_y), x + 0.08, max(gate_y, row_y + ROW_HEIGHT))
            box("Metal1", outer_x - 0.08, RAIL_Y + 0.3, outer_x + 0.08, TIE_Y + 0.3)
            if not above:
                # Tap the grounded track that keeps the clock track off the gate tracks
                via(outer_x, SHIELD_LOW, "Metal1", "Metal2")
                canvas.track("VSS", SHIELD_LOW, outer_x)
            continue
        gate_net, drain_net = INPUTS[kind]
        riser(gate_x, gate_y, gate_tracks[gate_net])
        canvas.track(gate_net, gate_tracks[gate_net], gate_x)

        # Drain on the inner strip, tail on the outer one
        source, drain = (left_x, right_x) if center < 0 else (right_x, left_x)
        if above:
            riser(drain, row_y + 0.05, CHANNEL_HIGH[drain_net])
            canvas.track(drain_net, CHANNEL_HIGH[drain_net], drain)
        else:
            riser(drain, row_y + ROW_HEIGHT - 0.05, CHANNEL[drain_net])
            canvas.track(drain_net, CHANNEL[drain_net], drain)
            box("Metal1", source - 0.08, row_y + ROW_HEIGHT - 0.05, source + 0.08, ROW2_Y + 0.05)
            via(source, CHANNEL["tail"], "Metal1", "Metal2")
            canvas.track("tail", CHANNEL["tail"], source)

# Run every drain track over the whole tail track
# The lower row's b drains and the upper row's a drains sit next to the tail track but span
# different lengths of it, so each drain track is carried to the far end of the tail track.
tail_xs = canvas.points[("tail", CHANNEL["tail"])]
for tracks in (CHANNEL, CHANNEL_HIGH):
    canvas.track("drain_a", tracks["drain_a"], max(tail_xs))
    canvas.track("drain_b", tracks["drain_b"], min(tail_xs))

# Join the gate tracks and the drain tracks at the sides
for net in ("PK", "TN", "RP", "TP"):
    column(net, SIDE[net], GATES_LOW[net], GATES_HIGH[net])
for net in ("drain_a", "drain_b"):
    column(net, SIDE[net], CHANNEL[net], LATCH_DRAIN)
    via(SIDE[net], CHANNEL_HIGH[net], "Metal2", "Metal3")
    canvas.track(net, CHANNEL_HIGH[net], SIDE[net])
for name in ("clock_left", "clock_right"):
    column("DET_CLK", SIDE[name], CLOCK_LOW, MIDDLE["DET_CLK"])

# Tie the substrate under the latch
# A grounded Metal2 track on the tie shields the input tracks below from the latch drains above.
pcell("ptap1", -EDGE, TIE_Y, w="%gu" % (2 * EDGE), l="0.78u")
box("Metal1", -EDGE, TIE_Y + 0.09, EDGE, TIE_Y + 0.69)
for index in range(8):
    x = round(-EDGE + 0.6 + index * (2 * EDGE - 1.2) / 7, 2)
    via(x, TIE_Y + 0.39, "Metal1", "Metal2")
    canvas.track("VSS", TIE_Y + 0.39, x)

# Place the latch stacks, NMOS hanging from one line and PMOS standing on another
print("strongarm_latch: latch")
cursor = FIRST_STACK
jumpers = {-1: [], 1: []}
taps = {}
for name, nmos, pmos, gate_net, contact_side in STACKS:
    sizes = [(kind, size) for kind, size in (("nmos", nmos), ("pmos", pmos)) if size]
    width = max(Device(kind, w=size[0], l=size[1], ng="1").active().width() for kind, size in sizes)
    for sign in (-1, 1):
        if name == "out" and sign > 0:
            continue
        left = -cursor - width if sign < 0 else cursor
        gates = []
        drains = {}
        for kind, (w, l, inner_net, outer_net) in sizes:
            device = Device(kind, w=w, l=l, ng="1")
            device.place(round(left, 3), NMOS_TOP - device.active().height() if kind == "nmos" else PMOS_Y)
            active = device.active()
            left_x, right_x = strip_x(device)
            inner_x, outer_x = (right_x, left_x) if sign < 0 else (left_x, right_x)
            contact_x = {"middle": None, "inner": inner_x, "outer": outer_x}[contact_side]
            gates.append(gate_tab(device, kind == "nmos", contact_x))

            # Take the supplies to the ties and the latch drains down, the rest to the middle
            for x, net in ((inner_x, inner_net), (outer_x, outer_net)):
                net = net if sign < 0 else MIRROR.get(net, net)
                if net == "VSS":
                    box("Metal1", x - 0.08, TIE_Y + 0.3, x + 0.08, active.bottom + 0.05)
                elif net == "VDD":
                    box("Metal1", x - 0.08, active.top - 0.05, x + 0.08, SUPPLY_Y + 0.3)
                elif net.startswith("hold_mid"):
                    jumpers[sign].append((x, active.top))
                elif net.startswith("drain"):
                    riser(x, active.bottom + 0.05, LATCH_DRAIN)
                    canvas.track(net, LATCH_DRAIN, x)
                else:
                    drains.setdefault(net, []).append((x, active.top if kind == "nmos" else active.bottom))

        # Join the stack's gates and drains and tap each at its track
        gate_net_here = gate_net if sign < 0 else MIRROR.get(gate_net, gate_net)
        for net, points in [(gate_net_here, gates)] + list(drains.items()):
            x = points[0][0]
            if len(points) == 2:
                box("Metal1", x - 0.08, points[0][1] - 0.05, x + 0.08, points[1][1] + 0.05)
                via(x, MIDDLE[net], "Metal1", "Metal2")
            else:
                riser(x, points[0][1], MIDDLE[net])
            canvas.track(net, MIDDLE[net], x)
            taps[net] = x
    cursor += width + STACK_GAP

# Join the series PMOS of each hold gate above the row
for points in jumpers.values():
    (x1, y1), (x2, y2) = points
    for x, y in points:
        box("Metal1", x - 0.08, y - 0.05, x + 0.08, JUMPER_Y + 0.08)
    box("Metal1", min(x1, x2) - 0.08, JUMPER_Y - 0.08, max(x1, x2) + 0.08, JUMPER_Y + 0.08)

# Tie the NWell along the top and cover the PMOS row
pcell("ntap1", -EDGE, SUPPLY_Y, w="%gu" % (2 * EDGE), l="0.78u")
box("Metal1", -EDGE, SUPPLY_Y + 0.09, EDGE, SUPPLY_Y + 0.69)
box("NWell", -EDGE - 0.24, PMOS_Y - 0.6, EDGE + 0.24, SUPPLY_Y + 1.02)

# Draw the tracks and label the ports
canvas.draw_tracks()
label("PK", SIDE["PK"], GATES_LOW["PK"])
label("TN", SIDE["TN"], GATES_LOW["TN"])
label("RP", SIDE["RP"], GATES_LOW["RP"])
label("TP", SIDE["TP"], GATES_LOW["TP"])
label("DET_CLK", 0.0, CLOCK_LOW)
label("DET", taps["DET"], MIDDLE["DET"])
label("VSS", 0.0, RAIL_Y + 0.39, "Metal1")
label("VDD", 0.0, SUPPLY_Y + 0.39, "Metal1")

# Write the layout and its picture
canvas.write()

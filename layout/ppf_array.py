from drawing import Drawing, db, snap

# STAGE SIZES
# Half A fixed unit, half B fixed unit, bit unit (w, l) and rppd segment (w, l), as in cells/ppf_array.spice
STAGES = [
    ((9.45, 9.5), (9.85, 9.9), (4.45, 4.45), (3.46, 39.76)),
    ((11.85, 11.9), (12.25, 12.25), (5.55, 5.55), (2.0, 22.9)),
    ((13.9, 13.95), (14.3, 14.35), (6.5, 6.55), (2.0, 22.9)),
    ((8.15, 8.25), (8.6, 8.65), (3.85, 3.9), (2.0, 22.9)),
]
BITS = [0, 1, 1, 2, 2, 2, 2]  # bit of each column, with one unit of each half above it
FIXED_ORDER = "ABBA"
SWITCH = {"w": "4u", "l": "0.13u", "ng": "1"}
BAND_SWITCH = {"w": "32u", "l": "0.13u", "ng": "8"}

# ACROSS THE ROWS
# v runs from the resistor row's centre line outwards. Tracks and channels keep to their own
# row's ends, and the arms and supply lines sit beyond stage 1's long segments in every stage,
# so the later stages' arms reach down to their channels on longer stacks, alike on all four phases.
ROW_HALF = max(resistor[1] for _, _, _, resistor in STAGES) / 2
PIN_OFFSET = 0.28  # from the body's end to the centre of its contact strip
TRACK = [0.9, 3.4]  # Metal5 straps joining an arm's two segments, inner and outer pair
TRACK_WIDTH = 0.2
SHIELD = [4.05 + 2.0 * index for index in range(7)]  # vss lines between the channel lines
LINE = [5.05 + 2.0 * index for index in range(6)]
LINE_WIDTH = 0.5
SHIELD_WIDTH = 0.3
PAD_V = ROW_HALF + SHIELD[-1] + 1.5  # out runs along the arm here, below its fixed units
TOP_PAD = 0.82  # half a top via's TopMetal1
SPINE_GAP = 1.65  # from a spine to the MIMs it passes, since a plate's inset can be as little as 0.035 um
FIXED_MIM_V = PAD_V + TOP_PAD + SPINE_GAP
FIXED_L_MAX = max(max(fixed_a[1], fixed_b[1]) for fixed_a, fixed_b, _, _ in STAGES)
HALF_SPINE = (FIXED_MIM_V + FIXED_L_MAX + SPINE_GAP, FIXED_MIM_V + FIXED_L_MAX + SPINE_GAP + 1.8)
LAG_PAD_V = FIXED_MIM_V - 0.3  # the lag stack lands in the plate's rim, clear of the out spine
SUPPLY_V = {name: FIXED_MIM_V + FIXED_L_MAX + 1.35 + index
            for index, name in enumerate(("vdd", "band", "trim2", "trim1", "trim0"))}
BANDN_V = SUPPLY_V["trim0"] + 1.0  # bandn has no arm line, only its pull-up's on the lower side
SWITCH_V = SUPPLY_V["trim0"] + 1.4  # the switches' 4 um fingers start here
LAG_V = SWITCH_V + 2.0
DRAIN_V = SWITCH_V + 4.9
BAND_OUT_V = SWITCH_V + 3.7  # band switch bars, out on the drains and half on the sources
BAND_HALF_V = SWITCH_V + 0.3
ROW_A_MIM_V = DRAIN_V + 0.5
ROW_GAP = 2.0

# ALONG THE ROWS
# u runs from a tile's centre line outwards.
SEGMENT_GAP = 0.85  # between neighbouring bodies, the least that keeps their salicide blocks 0.42 um apart
ARM_INNER = 4.0  # half the gap between facing arms, wide to keep their plates apart
OUT_STRAP = 2.0  # out rises at the arm's inner edge, from its pad to half A's bits
OUT_PAD_U = ARM_INNER + 1.0
LAG_PAD_U = ARM_INNER + 4.0
BIT_START = ARM_INNER + 2.5
FIXED_START = ARM_INNER + OUT_STRAP + 1.7  # the first fixed unit's plate clears the out strap
MIM_GAP = 2.0
FINGER = 2.0  # TopMetal1 from a spine to a fixed unit's plate
COLUMN_HALF = 2.3  # NWell of a bit's two switches and their tie
BAND_GAP = 0.9  # between the last column's NWell and the band switch's
HALF_STRAP = 2.0
LINE_OVERHANG = 2.0  # inputs run from the left edge past the last resistor end, outputs from before it to the right edge
EDGE_STRAPS = 10.0
TILE_GAP = 27.0  # a channel for the gm stage's gate and drain straps, drawn by the top cell
STRAP_PITCH = 1.2

# NETS
# Channel lines from the resistor row outwards
CHANNEL = {
    +1: ["in_ip", "in_qp", "in_in", "in_qn", "out_ip", "out_qp"],
    -1: ["in_ip", "in_qp", "in_in", "in_qn", "out_qn", "out_in"],
}
# Cross-quad arms as phase, u sign, v sign and the phase whose input feeds the capacitors
ARMS = [("ip", -1, +1, "qp"), ("qp", +1, +1, "in"), ("in", +1, -1, "qn"), ("qn", -1, -1, "ip")]
# Resistor row ABCD DCBA as position, phase and net at the channel end, with dummies at 0 and 9
SEGMENTS = {
    1: ("ip", "out_ip"), 2: ("qp", "in_qp"), 3: ("in", "in_in"), 4: ("qn", "out_qn"),
    5: ("qn", "in_qn"), 6: ("in", "out_in"), 7: ("qp", "out_qp"), 8: ("ip", "in_ip"),
}
CHANNEL_SIDE = {"ip": +1, "qp": +1, "in": -1, "qn": -1}
MIDDLE_TRACK = {"ip": 1, "qp": 0, "in": 1, "qn": 0}

# PIN PULLS
# Columns from the trim straps leftwards, each an NMOS above the vss line and a PMOS below it,
# as (NMOS drain, PMOS drain), None where a column has no such device. Both devices stand
# upright so their long gates run along the array's end.
PULL_COLUMNS = [("trim1", "trim2"), ("trim0", "bandn"), ("band", None)]
NMOS_LENGTH = {"trim1": 60.0, "trim0": 60.0, "band": 44.0}  # band carries the most gate leakage
PMOS_LENGTH = 16.0
PULL_PMOS = {"w": "0.15u", "l": f"{PMOS_LENGTH:g}u", "ng": "1"}
DIFFUSION_ENDS = 0.74  # the PCell's active runs this much beyond the gate length
PULL_PITCH = 3.0
PULL_MARGIN = 3.5  # from the trim straps to the first column
NMOS_BOTTOM = 1.0
PMOS_BOTTOM = 0.8 - SUPPLY_V["vdd"]
PULLS_WIDTH = 12.0
PULL_LINE_V = SUPPLY_V | {"bandn": BANDN_V}


class ArmPlan:
    """Where an arm's parts sit along u in one stage."""

    def __init__(self, stage):
        fixed_a, fixed_b, bit, _ = STAGES[stage]
        self.fixed_size = {"A": fixed_a, "B": fixed_b}
        self.bit_w, self.bit_l = bit
        self.pitch = self.bit_w + MIM_GAP
        self.centres = [BIT_START + 0.6 + column * self.pitch + self.bit_w / 2 for column in range(len(BITS))]
        self.bit_end = self.centres[-1] + self.bit_w / 2  # the last unit's MIM edge
        self.fixed = []
        left = FIXED_START
        for half in FIXED_ORDER:
            self.fixed.append((half, left))
            left += self.fixed_size[half][0] + MIM_GAP
        self.fixed_end = left - MIM_GAP
        self.band_x = self.centres[-1] + COLUMN_HALF + BAND_GAP + 0.31  # the band switch's active
        self.out_tap = self.bit_end + 1.3  # out comes down here from half A's bits to the band switch
        self.half_strap = self.out_tap + TOP_PAD + 1.7
        self.tie = self.band_x + 4.38 + 0.68
        self.end = max(self.fixed_end + 0.6, self.tie + 1.24, self.half_strap + HALF_STRAP)
        self.row_b_mim = ROW_A_MIM_V + self.bit_l + ROW_GAP


def arm_end(stage):
    return ArmPlan(stage).end


# ARM
def draw_arm(drawing, stage):
    """One arm in the top-right quadrant, with both halves of its bank, its switches and straps."""
    plan = ArmPlan(stage)
    cell = drawing.layout.create_cell(f"ppf_arm{stage + 1}")

    def box(layer, *corners):
        drawing.box(cell, layer, *corners)

    # FIXED UNITS
    # A and B units share the lag plate. Out reaches the A units from a spine below the row
    # and half the B units from a spine above it, so neither crosses the other.
    tallest = max(size[1] for size in plan.fixed_size.values())
    box("Metal5", FIXED_START - 0.6, FIXED_MIM_V - 0.6, plan.fixed_end + 0.6, FIXED_MIM_V + tallest + 0.6)
    fingers = {"A": [], "B": []}
    for half, left in plan.fixed:
        width, length = plan.fixed_size[half]
        unit = drawing.device("cmim", {"w": f"{width:g}u", "l": f"{length:g}u"})
        drawing.place(cell, unit, left, FIXED_MIM_V)
        plate = drawing.top_plate(unit)
        centre = left + width / 2
        fingers[half].append(centre)
        if half == "A":
            box("TopMetal1", centre - FINGER / 2, PAD_V, centre + FINGER / 2, FIXED_MIM_V + plate.bottom + 1.0)
        else:
            box("TopMetal1", centre - FINGER / 2, FIXED_MIM_V + plate.top - 1.0, centre + FINGER / 2, HALF_SPINE[0] + 0.5)
    box("TopMetal1", ARM_INNER, PAD_V - TOP_PAD, max(fingers["A"]) + FINGER / 2, PAD_V + TOP_PAD)
    box("TopMetal1", min(fingers["B"]) - FINGER / 2, HALF_SPINE[0], plan.half_strap + HALF_STRAP, HALF_SPINE[1])

    # LAG INPUT
    # The plate reaches up to the switch sources and down to the channel.
    lag_u = FIXED_START - 0.1
    box("Metal5", lag_u - 0.5, FIXED_MIM_V, lag_u + 0.5, LAG_V + 0.4)
    drawing.via(cell, lag_u, LAG_V, 2, 5)
    box("Metal2", lag_u - 0.2, LAG_V - 0.2, plan.centres[-1] + 1.55, LAG_V + 0.2)
    drawing.via(cell, LAG_PAD_U, LAG_PAD_V, 4, 5)

    # OUTPUT
    bit = drawing.device("cmim", {"w": f"{plan.bit_w:g}u", "l": f"{plan.bit_l:g}u"})
    bit_plate = drawing.top_plate(bit)
    row_a_top = ROW_A_MIM_V + bit_plate.top
    box("TopMetal1", ARM_INNER, PAD_V - TOP_PAD, ARM_INNER + OUT_STRAP, row_a_top)
    drawing.top_via(cell, OUT_PAD_U, PAD_V)
    drawing.via(cell, OUT_PAD_U, PAD_V, 4, 5)

    # BITS
    # Each column holds one unit of each half, half A's nearer the switches. A bit's switches
    # flank the column's well tie, the A switch on the inner side, and the B switch's drain
    # reaches its plate on Metal4 under half A's unit.
    switch = drawing.device("pmos", SWITCH)
    tap = drawing.device("ntap1", {"w": "1u", "l": "1u"})
    gate_contact = drawing.device("via_stack", {"b_layer": "GatPoly", "t_layer": "Metal1", "vn_columns": 1, "vn_rows": 1})

    def gate(x, line):
        box("GatPoly", x - 0.15, SWITCH_V - 0.6, x + 0.15, SWITCH_V - 0.18)
        drawing.place(cell, gate_contact, x, SWITCH_V - 0.63)
        box("Metal1", x - 0.15, SUPPLY_V[line] - 0.2, x + 0.15, SWITCH_V - 0.55)
        drawing.via(cell, x, SUPPLY_V[line], 1, 2)

    def well_tie(x):
        drawing.place(cell, tap, x - 0.5, SWITCH_V + 1.5)
        box("Metal1", x - 0.15, SUPPLY_V["vdd"] - 0.2, x + 0.15, SWITCH_V + 2.0)
        drawing.via(cell, x, SUPPLY_V["vdd"], 1, 2)

    for centre, number in zip(plan.centres, BITS):
        left = centre - plan.bit_w / 2
        drawing.place(cell, bit, left, ROW_A_MIM_V)
        drawing.place(cell, bit, left, plan.row_b_mim)
        box("NWell", centre - COLUMN_HALF, SWITCH_V - 0.31, centre + COLUMN_HALF, SWITCH_V + 4.31)
        well_tie(centre)
        for side in (-1, +1):
            x = centre - 1.99 if side < 0 else centre + 1.18
            drawing.place(cell, switch, x, SWITCH_V)
            gate(x + 0.405, f"trim{number}")

            # source to lag, on the strip next to the tie
            source = centre + side * 1.33
            box("Metal1", source - 0.115, LAG_V - 0.2, source + 0.115, LAG_V + 0.2)
            drawing.via(cell, source, LAG_V, 1, 2)

            # drain to its unit's plate
            drain = centre + side * 1.84
            box("Metal1", drain - 0.08, SWITCH_V + 3.9, drain + 0.08, DRAIN_V)
            box("Metal1", drain - 0.2, DRAIN_V - 0.2, drain + 0.2, DRAIN_V + 0.2)
            if side < 0:
                drawing.via(cell, drain, DRAIN_V, 1, 5)
            else:
                drawing.via(cell, drain, DRAIN_V, 1, 4)
                box("Metal4", drain - 0.2, DRAIN_V, drain + 0.2, plan.row_b_mim - 0.3)
                drawing.via(cell, drain, plan.row_b_mim - 0.3, 4, 5)

    # one bottom plate a bit in each half
    for number in sorted(set(BITS)):
        columns = [column for column, value in enumerate(BITS) if value == number]
        first = plan.centres[columns[0]] - plan.bit_w / 2 - 0.6
        last = plan.centres[columns[-1]] + plan.bit_w / 2 + 0.6
        box("Metal5", first, DRAIN_V - 0.3, last, ROW_A_MIM_V + plan.bit_l + 0.6)
        box("Metal5", first, plan.row_b_mim - 0.6, last, plan.row_b_mim + plan.bit_l + 0.6)

    # half A's tops on out, which runs on to the band switch
    box("TopMetal1", ARM_INNER, ROW_A_MIM_V + bit_plate.bottom, plan.out_tap + TOP_PAD, row_a_top)
    row_a_middle = ROW_A_MIM_V + plan.bit_l / 2
    drawing.top_via(cell, plan.out_tap, row_a_middle)
    drawing.via(cell, plan.out_tap, row_a_middle, 2, 5)
    box("Metal2", plan.out_tap - 0.2, BAND_OUT_V - 0.2, plan.out_tap + 0.2, row_a_middle)

    # half B's tops on half, down the arm's outer edge to its spine
    half_tap = plan.half_strap + HALF_STRAP / 2
    box("TopMetal1", plan.centres[0] - plan.bit_w / 2 + bit_plate.left, plan.row_b_mim + bit_plate.bottom,
        plan.half_strap + HALF_STRAP, plan.row_b_mim + bit_plate.top)
    box("TopMetal1", plan.half_strap, HALF_SPINE[0], plan.half_strap + HALF_STRAP, plan.row_b_mim + bit_plate.top)

    # BAND SWITCH
    # Eight fingers beside the last column, drains on out and sources on half. Out sees this
    # one junction and no trim switch.
    x = plan.band_x
    drawing.place(cell, drawing.device("pmos", BAND_SWITCH), x, SWITCH_V)
    box("NWell", x - 0.31, SWITCH_V - 0.31, plan.tie + 1.24, SWITCH_V + 4.31)
    well_tie(plan.tie + 0.5)
    box("GatPoly", x + 0.34, SWITCH_V - 0.6, x + 4.04, SWITCH_V - 0.18)
    drawing.place(cell, gate_contact, x + 2.19, SWITCH_V - 0.63)
    box("Metal1", x + 2.04, SUPPLY_V["band"] - 0.2, x + 2.34, SWITCH_V - 0.55)
    drawing.via(cell, x + 2.19, SUPPLY_V["band"], 1, 2)
    strips = [x + 0.15 + 0.51 * index for index in range(9)]
    for index, strip in enumerate(strips):
        v = BAND_OUT_V if index % 2 else BAND_HALF_V
        box("Metal1", strip - 0.115, v - 0.2, strip + 0.115, v + 0.2)
        drawing.via(cell, strip, v, 1, 2)
    box("Metal2", min(plan.out_tap, strips[1]) - 0.2, BAND_OUT_V - 0.2, strips[7] + 0.2, BAND_OUT_V + 0.2)
    box("Metal2", strips[0] - 0.2, BAND_HALF_V - 0.2, max(half_tap, strips[8]) + 0.2, BAND_HALF_V + 0.2)
    drawing.via(cell, half_tap, BAND_HALF_V, 2, 5)
    drawing.top_via(cell, half_tap, BAND_HALF_V)
    return cell, plan.end


# TILE
def draw_tile(drawing, top, stage, centre):
    """A stage, with four arms in a cross-quad about its resistor row and a channel on each side of the row."""
    arm, end = draw_arm(drawing, stage)
    left, right = centre - end - EDGE_STRAPS, centre + end + 1.0
    k = stage + 1
    for _, u_sign, v_sign, _ in ARMS:
        drawing.place(top, arm, centre, 0, u_sign, v_sign)

    # RESISTOR ROW
    width, length = STAGES[stage][3]
    segment = drawing.device("rppd", {"w": f"{width:g}u", "l": f"{length:g}u", "b": 0, "ps": "0.18u"})
    pitch = width + SEGMENT_GAP
    pin_v = length / 2 + PIN_OFFSET
    shields = [length / 2 + offset for offset in SHIELD]
    lines = [length / 2 + offset for offset in LINE]
    line_reach = 3.5 * pitch + LINE_OVERHANG
    pins = {}
    for position in range(10):
        x = centre + (position - 4.5) * pitch
        drawing.place(top, segment, x - width / 2, -length / 2)
        pins[position] = x

    # dummies shorted to vss
    for position, side in ((0, -1), (9, 1)):
        x = pins[position]
        strap = x + side * (width / 2 + 0.8)
        drawing.box(top, "Metal1", strap - 0.2, -pin_v - 0.15, strap + 0.2, pin_v + 0.15)
        for v in (-pin_v, pin_v):
            drawing.box(top, "Metal1", x - (width / 2 - 0.02) * side, v - 0.15, strap, v + 0.15)
        tap = x + side * (width / 2 + 2.5)
        drawing.place(top, drawing.device("ptap1", {"w": "1u", "l": "1u"}), tap - 0.5, -0.5)
        drawing.box(top, "Metal1", tap, -0.3, strap, 0.3)
        drawing.via(top, tap, 0, 1, 2)

    # MIDDLE OF EACH ARM
    # Nested pairs on two narrow Metal5 tracks well apart. Capacitance on an arm's middle node
    # turns the phase of its resistor current, which shows in network 1's ratio at twice the notch.
    half = TRACK_WIDTH / 2
    for phase, track in MIDDLE_TRACK.items():
        ends = [pins[position] for position, (name, _) in SEGMENTS.items() if name == phase]
        side = -CHANNEL_SIDE[phase]
        v = side * (length / 2 + TRACK[track])
        for x in ends:
            drawing.via(top, x, side * pin_v, 1, 5)
            drawing.box(top, "Metal5", x - half, side * pin_v, x + half, v + side * half)
        drawing.box(top, "Metal5", min(ends) - half, v - half, max(ends) + half, v + half)

    # CHANNELS
    # Every line has a vss line on each side so that no phase couples to another.
    for side, nets in CHANNEL.items():
        for v in shields:
            drawing.box(top, "Metal3", left, side * v - SHIELD_WIDTH / 2, right, side * v + SHIELD_WIDTH / 2)
            drawing.via(top, left + EDGE_STRAPS - 1.0, side * v, 2, 3)
        for index, net in enumerate(nets):
            v = side * lines[index]
            start, stop = (left, centre + line_reach) if net.startswith("in") else (centre - line_reach, right)
            drawing.box(top, "Metal3", start, v - LINE_WIDTH / 2, stop, v + LINE_WIDTH / 2)

        # resistor ends
        for position, (phase, net) in SEGMENTS.items():
            if CHANNEL_SIDE[phase] != side:
                continue
            x, line_v = pins[position], side * lines[nets.index(net)]
            drawing.via(top, x, side * pin_v, 1, 2)
            drawing.box(top, "Metal2", x - 0.2, side * pin_v, x + 0.2, line_v)
            drawing.via(top, x, line_v, 2, 3)

        # arm pads
        for phase, u_sign, v_sign, lag in ARMS:
            if v_sign != side:
                continue
            for u, pad_v, net in ((OUT_PAD_U, PAD_V, f"out_{phase}"), (LAG_PAD_U, LAG_PAD_V, f"in_{lag}")):
                x, line_v = centre + u_sign * u, side * lines[nets.index(net)]
                drawing.box(top, "Metal4", x - 0.2, side * pad_v, x + 0.2, line_v)
                drawing.via(top, x, line_v, 3, 4)

    # shield connector to the vss line
    reach = shields[-1] + SHIELD_WIDTH / 2
    drawing.box(top, "Metal2", left + EDGE_STRAPS - 1.2, -reach, left + EDGE_STRAPS - 0.8, reach)

    # INPUTS
    # Straps of equal length join each input's two channels at the tile's left edge, with vss between them.
    reach = lines[3] + 0.3
    for index in range(5):
        x = left + 0.2 + index * 2.0
        drawing.box(top, "Metal4", x - 0.15, -reach, x + 0.15, reach)
        drawing.via(top, x, 0, 2, 4)
    for index, phase in enumerate(("ip", "qp", "in", "qn")):
        x = left + 1.2 + index * 2.0
        drawing.box(top, "Metal4", x - 0.3, -reach, x + 0.3, reach)
        drawing.via(top, x, lines[index], 3, 4)
        drawing.via(top, x, -lines[index], 3, 4)
        drawing.label(top, "Metal4", f"in{k}{phase}", x, 0)

    # OUTPUTS
    for side, nets in CHANNEL.items():
        for index, net in enumerate(nets):
            if net.startswith("out"):
                drawing.label(top, "Metal3", f"out{k}{net[4:]}", right - 0.5, side * lines[index])
    return left, right


# PULLS
def draw_pulls(drawing, top, right):
    """The five pin pulls left of the array's straps, on the supply, trim and band lines carried over."""
    def box(layer, *corners):
        drawing.box(top, layer, *corners)

    def upright(device, x, y):
        top.insert(db.DCellInstArray(device.cell_index(), db.DTrans(db.DTrans.R90, db.DVector(snap(x), snap(y)))))

    nmos = {net: drawing.device("nmos", {"w": "0.15u", "l": f"{length:g}u", "ng": "1"}) for net, length in NMOS_LENGTH.items()}
    pmos = drawing.device("pmos", PULL_PMOS)
    gate_contact = drawing.device("via_stack", {"b_layer": "GatPoly", "t_layer": "Metal1", "vn_columns": 1, "vn_rows": 1})
    columns = [right - PULL_MARGIN - index * PULL_PITCH for index in range(len(PULL_COLUMNS))]

    def terminal(x, y, net, side):
        """A drain to its line on its own side through a Metal1 riser."""
        v = side * PULL_LINE_V[net]
        box("Metal1", x - 0.3, y - 0.15, x + 0.95, y + 0.15)
        box("Metal1", x + 0.65, min(v, y) - 0.15, x + 0.95, max(v, y) + 0.15)
        drawing.via(top, x + 0.8, v, 1, 2)

    def gate(x, y, net_v):
        box("GatPoly", x - 1.3, y - 0.15, x - 0.35, y + 0.15)
        drawing.place(top, gate_contact, x - 1.15, y)
        box("Metal1", x - 1.3, min(y, net_v) - 0.15, x - 1.0, max(y, net_v) + 0.15)
        drawing.via(top, x - 1.15, net_v, 1, 2)

    for x, (pulled_down, pulled_up) in zip(columns, PULL_COLUMNS):
        # NMOS, source on vss and gate on vdd
        if pulled_down:
            length = NMOS_LENGTH[pulled_down] + DIFFUSION_ENDS
            upright(nmos[pulled_down], x, NMOS_BOTTOM)
            box("Metal1", x - 0.3, -0.15, x, NMOS_BOTTOM + 0.3)
            drawing.via(top, x - 0.15, 0, 1, 2)
            terminal(x, NMOS_BOTTOM + length - 0.15, pulled_down, +1)
            gate(x, min(SUPPLY_V["vdd"] - 1.2, NMOS_BOTTOM + length - 1.0), SUPPLY_V["vdd"])

        # PMOS, source on vdd and gate on vss
        if pulled_up:
            length = PMOS_LENGTH + DIFFUSION_ENDS
            upright(pmos, x, PMOS_BOTTOM)
            box("Metal1", x - 0.3, -SUPPLY_V["vdd"] - 0.15, x, PMOS_BOTTOM + 0.3)
            drawing.via(top, x - 0.15, -SUPPLY_V["vdd"], 1, 2)
            terminal(x, PMOS_BOTTOM + length - 0.15, pulled_up, -1)
            gate(x, PMOS_BOTTOM + length - 1.0, 0)

    # WELL AND TIES
    # The well is wide enough for the kit to generate buried layer under it, so the tap sits at
    # least 1.3 um inside every well edge, where the generated layer covers the tap's own.
    # The substrate tie runs the NMOS columns' whole height, since the kit's latch-up rule (LU.b)
    # wants every part of an N+ active outside a well within 20 um of one.
    tie = columns[0] + 2.0
    tie_length = max(NMOS_LENGTH.values()) + DIFFUSION_ENDS
    well_left = min(x for x, (_, pulled_up) in zip(columns, PULL_COLUMNS) if pulled_up) - 0.8
    well_top = PMOS_BOTTOM + PMOS_LENGTH + DIFFUSION_ENDS + 0.4
    tie_v = (PMOS_BOTTOM + well_top) / 2
    box("NWell", well_left, PMOS_BOTTOM - 0.4, tie + 1.8, well_top)
    drawing.place(top, drawing.device("ntap1", {"w": "1u", "l": "1u"}), tie - 0.5, tie_v - 0.5)
    box("Metal1", tie - 0.15, -SUPPLY_V["vdd"] - 0.15, tie + 0.15, tie_v)
    drawing.via(top, tie, -SUPPLY_V["vdd"], 1, 2)
    drawing.place(top, drawing.device("ptap1", {"w": "1u", "l": f"{tie_length:g}u"}), tie - 0.5, NMOS_BOTTOM)
    box("Metal1", tie - 0.15, -0.15, tie + 0.15, NMOS_BOTTOM + 0.5)
    drawing.via(top, tie, 0, 1, 2)
    return right - PULLS_WIDTH


def main():
    drawing = Drawing()
    top = drawing.layout.create_cell("ppf_array")

    # STAGES, LEFT TO RIGHT IN SIGNAL ORDER
    edges = []
    cursor = 0.0
    for stage in range(len(STAGES)):
        centre = cursor + EDGE_STRAPS + arm_end(stage)
        edges.append(draw_tile(drawing, top, stage, centre))
        cursor = edges[-1][1] + TILE_GAP
    straps = ["bandn", *SUPPLY_V]
    array_left = edges[0][0] - (STRAP_PITCH * len(straps) + 0.7)
    array_right = edges[-1][1]

    pulls_left = draw_pulls(drawing, top, array_left)

    # SUPPLY, TRIM AND BAND LINES
    # Both switch rows run the length of the array and meet in straps at its left end.
    for index, net in enumerate(straps):
        x = array_left + 0.6 + index * STRAP_PITCH
        if net == "bandn":
            drawing.box(top, "Metal2", pulls_left, -BANDN_V - 0.2, x + 0.3, -BANDN_V + 0.2)
            drawing.via(top, x, -BANDN_V, 2, 3)
            drawing.box(top, "Metal3", x - 0.3, -BANDN_V - 0.3, x + 0.3, 0.3)
        else:
            v = SUPPLY_V[net]
            for side in (+1, -1):
                drawing.box(top, "Metal2", pulls_left, side * v - 0.2, array_right, side * v + 0.2)
                drawing.via(top, x, side * v, 2, 3)
            drawing.box(top, "Metal3", x - 0.3, -v - 0.3, x + 0.3, v + 0.3)
        drawing.label(top, "Metal3", net, x, 0)
    drawing.box(top, "Metal2", pulls_left, -0.3, array_right, 0.3)
    drawing.label(top, "Metal2", "vss", array_left + 5.0, 0)

    drawing.write(top)


if __name__ == "__main__":
    main()

from drawing import Drawing

# CELL
WIDTH = 130.0  # the two banks are mirrored about WIDTH / 2
BANK_TOP = 67.3  # top edge of the banks' top row of MIMs
LINE_WIDTH = 0.4
TRACK_PITCH = 1.2  # a vss shield runs between every two tracks
SHIELD_WIDTH = 0.3

# RAILS AND CONTROL LINES
# Horizontal Metal2 across the whole cell, labelled at the left edge. The control lines run
# under the banks' top row of MIMs, with the switches.
LINES = {
    "vdd": (BANK_TOP + 0.9, 0.8),
    "vbn": (BANK_TOP + 1.9, LINE_WIDTH),
    "vss": (BANK_TOP + 2.9, 0.8),
    "trim2": (BANK_TOP - 6.4, LINE_WIDTH),
    "trim1": (BANK_TOP - 7.2, LINE_WIDTH),
    "trim0": (BANK_TOP - 8.0, LINE_WIDTH),
    "band": (BANK_TOP - 8.8, LINE_WIDTH),
    "bandn": (BANK_TOP - 9.6, LINE_WIDTH),
}
RISER_END = BANK_TOP + 3.6  # bank risers hand over to the top cell here

# TRACKS
# Sources below the input row, gates and drains above it, bottom track first. Neighbouring
# tracks of I and Q couple a few fF, enough to unbalance the pairs by 0.02 dB, so every track
# lies between vss shields.
SOURCE_TRACKS = ["si2", "si1", "sq1", "sq2"]
# I on the outer tracks and Q on the inner ones, so a gradient up the tracks loads I and Q alike
GATE_TRACKS = ["gip", "gqp", "gqn", "gin"]
DRAIN_TRACKS = ["din", "dqn", "dqp", "dip"]
SOURCE_Y = {net: BANK_TOP + 3.74 + TRACK_PITCH * index for index, net in enumerate(SOURCE_TRACKS)}
SOURCE_SHIELDS = [y + TRACK_PITCH / 2 for y in SOURCE_Y.values()]  # the vss rail shields the lowest
SOURCE_SPAN = (2.0, 121.0)
SHIELD_END = 121.45  # on the resistor row's dummy strap

# INPUT ROW
# Single 5 um fingers, ABCD DCBA four times, as device, gate, drain and source. Each row
# end holds a dummy and a tie, and a tie sits in the middle of the row.
INPUT_FINGERS = [
    ("xmi1", "gip", "din", "si1"),
    ("xmq1", "gqp", "dqn", "sq1"),
    ("xmi2", "gin", "dip", "si2"),
    ("xmq2", "gqn", "dqp", "sq2"),
    ("xmq2", "gqn", "dqp", "sq2"),
    ("xmi2", "gin", "dip", "si2"),
    ("xmq1", "gqp", "dqn", "sq1"),
    ("xmi1", "gip", "din", "si1"),
    ("xmi1", "gip", "din", "si1"),
    ("xmq1", "gqp", "dqn", "sq1"),
    ("xmi2", "gin", "dip", "si2"),
    ("xmq2", "gqn", "dqp", "sq2"),
    ("xmq2", "gqn", "dqp", "sq2"),
    ("xmi2", "gin", "dip", "si2"),
    ("xmq1", "gqp", "dqn", "sq1"),
    ("xmi1", "gip", "din", "si1"),
    ("xmi1", "gip", "din", "si1"),
    ("xmq1", "gqp", "dqn", "sq1"),
    ("xmi2", "gin", "dip", "si2"),
    ("xmq2", "gqn", "dqp", "sq2"),
    ("xmq2", "gqn", "dqp", "sq2"),
    ("xmi2", "gin", "dip", "si2"),
    ("xmq1", "gqp", "dqn", "sq1"),
    ("xmi1", "gip", "din", "si1"),
    ("xmi1", "gip", "din", "si1"),
    ("xmq1", "gqp", "dqn", "sq1"),
    ("xmi2", "gin", "dip", "si2"),
    ("xmq2", "gqn", "dqp", "sq2"),
    ("xmq2", "gqn", "dqp", "sq2"),
    ("xmi2", "gin", "dip", "si2"),
    ("xmq1", "gqp", "dqn", "sq1"),
    ("xmi1", "gip", "din", "si1"),
]
INPUT_FINGER = {"w": "5u", "l": "0.5u", "ng": "1"}
INPUT_PITCH = 1.7
INPUT_Y = BANK_TOP + 8.1  # bottom of the fingers' active
INPUT_ROW_LEFT = WIDTH / 2 - 18.5 * INPUT_PITCH  # 37 slots: tie, dummy, 16, tie, 16, dummy, tie
GATE_PITCH = 2.0  # the gates load the network outputs, so they keep further from their shields
GATE_Y = {net: INPUT_Y + 6.9 + GATE_PITCH * index for index, net in enumerate(GATE_TRACKS)}
GATE_TOP = GATE_Y[GATE_TRACKS[-1]] + GATE_PITCH / 2
DRAIN_Y = {net: GATE_TOP + TRACK_PITCH * (index + 0.5) for index, net in enumerate(DRAIN_TRACKS)}
UPPER_SHIELDS = [y - GATE_PITCH / 2 for y in GATE_Y.values()] + [y + TRACK_PITCH / 2 for y in (GATE_TOP - TRACK_PITCH / 2, *DRAIN_Y.values())]

# TAIL ROW
# Two-finger units of 9 um, ABCD DCBA, as device and drain, sharing vss strips between them.
# The PCell draws one more finger at each end, which is the dummy.
TAIL_UNITS = [
    ("xmti1", "si1"),
    ("xmtq1", "sq1"),
    ("xmti2", "si2"),
    ("xmtq2", "sq2"),
    ("xmtq2", "sq2"),
    ("xmti2", "si2"),
    ("xmtq1", "sq1"),
    ("xmti1", "si1"),
]
TAIL_FINGER_W = 9.0
TAIL_L = 1.0
TAIL_PITCH = 1.38  # strip pitch of the PCell at l = 1 um
TAIL_X = 3.0
TAIL_Y = BANK_TOP + 8.1

# RESISTOR ROW
# One rppd a column, w = 2 um, as name, length, net at the top end and net at the bottom end.
RESISTORS = [
    ("dummy", 16.60, "vss", "vss"),
    ("xrli1", 16.60, "din", "vdd"),
    ("xrlq1", 16.60, "dqn", "vdd"),
    ("xrsi", 17.3, "si1", "si2"),
    ("xrsq", 17.3, "sq1", "sq2"),
    ("xrlq2", 16.60, "dqp", "vdd"),
    ("xrli2", 16.60, "dip", "vdd"),
    ("dummy", 16.60, "vss", "vss"),
]
RESISTOR_W = 2.0
RESISTOR_PITCH = RESISTOR_W + 0.85
RESISTOR_X = 98.5
RESISTOR_TOP = BANK_TOP + 28.1  # top of every body, so the far ends keep clear of the tracks whatever the lengths
CONTACT = 0.28  # from a body's end to the centre of its contact strip

# PORT STUBS
STUBS = ["gip", "gqp", "gqn", "gin", "dip", "dqp", "dqn", "din"]
STUB_X = [54.5 + 3.0 * index for index in range(len(STUBS))]

# BANK
# ppf_boost is drawn once, in bank coordinates with x from the cell's outer edge, and placed
# mirrored on the right for the Q pair. Sources a and b are si1 and si2 (sq1 and sq2).
# Capacitors as name, w, l, left edge and top edge of the MIM, top plate and bottom plate.
COLUMN = [0.6, 24.85, 46.9]
CAPACITORS = [
    ("xcf", 22.45, 22.5, COLUMN[0], BANK_TOP, "sa", "sb"),
    ("xcfa", 10.95, 10.95, COLUMN[0], BANK_TOP - 24.3, "sa", "xa"),
    ("xc0c", 6.95, 6.95, 13.35, BANK_TOP - 24.3, "sa", "bit0c"),
    ("xc0a", 10.05, 10.1, COLUMN[0], BANK_TOP - 37.05, "sa", "bit0a"),
    ("xc1c", 9.85, 9.85, 12.45, BANK_TOP - 37.05, "sa", "bit1c"),
    ("xc2c", 13.95, 13.95, COLUMN[0], BANK_TOP - 48.95, "sa", "bit2c"),
    ("xc2a", 20.25, 20.25, COLUMN[1], BANK_TOP, "sa", "bit2a"),
    ("xc2b", 20.25, 20.25, COLUMN[1], BANK_TOP - 22.05, "sb", "bit2b"),
    ("xcfb", 10.95, 10.95, COLUMN[1], BANK_TOP - 44.1, "sb", "xb"),
    ("xc0d", 6.95, 6.95, 38.15, BANK_TOP - 44.1, "sb", "bit0d"),
    ("xc1d", 9.85, 9.85, 35.25, BANK_TOP - 56.85, "sb", "bit1d"),
    ("xc1a", 14.3, 14.3, COLUMN[2], BANK_TOP, "sa", "bit1a"),
    ("xc1b", 14.3, 14.3, COLUMN[2], BANK_TOP - 16.1, "sb", "bit1b"),
    ("xc2d", 13.95, 13.95, COLUMN[2], BANK_TOP - 32.2, "sb", "bit2d"),
    ("xc0b", 10.05, 10.1, COLUMN[2], BANK_TOP - 47.95, "sb", "bit0b"),
]
# Neighbouring top plates of one source, joined by a TopMetal1 bridge across their gap
BRIDGES = [
    ("xcf", "xc2a"), ("xc2a", "xc1a"), ("xcf", "xcfa"), ("xcf", "xc0c"), ("xcfa", "xc0a"),
    ("xc0c", "xc1c"), ("xc0a", "xc2c"),
    ("xc2b", "xc1b"), ("xc2b", "xcfb"), ("xc2b", "xc0d"), ("xc0d", "xc1d"), ("xc1b", "xc2d"),
    ("xc2d", "xc0b"),
]
BRIDGE_WIDTH = 2.0
# Switches as name, device, w, ng, left edge, drain, gate and source, left to right
SWITCHES = [
    ("xs0a", "pmos", 8, 2, 1.0, "bit0a", "trim0", "vdd"),
    ("xs2c", "pmos", 16, 4, 5.0, "bit2c", "trim2", "topa"),
    ("xbanda", "pmos", 32, 8, 8.3, "topa", "band", "vdd"),
    ("xs0c", "pmos", 4, 1, 13.6, "bit0c", "trim0", "topa"),
    ("xs1c", "pmos", 8, 2, 15.4, "bit1c", "trim1", "topa"),
    ("xs2b", "pmos", 32, 8, 24.0, "bit2b", "trim2", "vdd"),
    ("xs2a", "pmos", 32, 8, 31.0, "bit2a", "trim2", "vdd"),
    ("xs1d", "pmos", 8, 2, 36.3, "bit1d", "trim1", "topb"),
    ("xs0d", "pmos", 4, 1, 38.4, "bit0d", "trim0", "topb"),
    ("xbandb", "pmos", 32, 8, 40.0, "topb", "band", "vdd"),
    ("xs2d", "pmos", 16, 4, 46.5, "bit2d", "trim2", "topb"),
    ("xs0b", "pmos", 8, 2, 49.7, "bit0b", "trim0", "vdd"),
    ("xs1b", "pmos", 16, 4, 51.9, "bit1b", "trim1", "vdd"),
    ("xs1a", "pmos", 16, 4, 55.1, "bit1a", "trim1", "vdd"),
    ("xna", "nmos", 8, 4, 5.0, "xa", "bandn", "sb"),
    ("xnb", "nmos", 8, 4, 29.0, "xb", "bandn", "sa"),
]
PMOS_Y = BANK_TOP - 5.0  # bottom of the switches' 4 um fingers
NMOS_Y = BANK_TOP - 12.6  # bottom of the NMOS switches' 2 um fingers
SWITCH_PITCH = 0.51
UPPER_STRAP = PMOS_Y + 3.3
LOWER_STRAP = PMOS_Y + 0.7
NMOS_DRAIN_STRAP = NMOS_Y + 1.5
NMOS_SOURCE_STRAP = NMOS_Y + 0.7
NWELL_TIES = [3.0, 18.5, 29.0, 58.6]  # left edges of the 1 um ties, clear of the source straps
SUBSTRATE_TIES = [11.5, 27.0]
# Lanes of the NMOS drains and the band switches' vdd risers, where they leave the strap
DRAIN_LANE = {"xna": 3.5, "xnb": 31.0}
SOURCE_LANE = {"xna": 10.0, "xnb": 29.5}
VDD_RISER = {"xbanda": 9.0, "xbandb": 41.0}
# Source risers into the core: a from its pad above xc2a, b from xcf and from a pad under xc0b
SOURCE_A_X = 29.5
SOURCE_B_X = [10.0, 54.0]
SOURCE_B_PAD_Y = 7.0
TOP_VIA_Y = BANK_TOP + 1.25


def vertical(drawing, cell, layer, x, y1, y2, width):
    drawing.box(cell, layer, x - width / 2, y1, x + width / 2, y2)


def shield_via(drawing, cell, x, y):
    """Via1 onto a shield, with pads no taller than the shield so they keep clear of the tracks."""
    drawing.box(cell, "Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    drawing.box(cell, "Metal1", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    drawing.box(cell, "Metal2", x - 0.2, y - SHIELD_WIDTH / 2, x + 0.2, y + SHIELD_WIDTH / 2)


# BANK
def draw_bank(drawing):
    cell = drawing.layout.create_cell("ppf_boost")

    # CAPACITORS
    plates, mims = {}, {}
    for name, width, length, left, top, top_net, bottom_net in CAPACITORS:
        capacitor = drawing.device("cmim", {"w": f"{width:g}u", "l": f"{length:g}u"})
        drawing.place(cell, capacitor, left, top - length)
        plates[bottom_net] = (left, top - length, left + width, top)
        mims[name] = plates[bottom_net]
    for first, second in BRIDGES:
        drawing.box(cell, "TopMetal1", *bridge(mims[first], mims[second]))

    # SWITCHES
    gate_contact = drawing.device("via_stack", {"b_layer": "GatPoly", "t_layer": "Metal1", "vn_columns": 1, "vn_rows": 1})
    upper_spans = {}
    for name, kind, width, fingers, left, drain, gate, source in SWITCHES:
        finger_w = width / fingers
        device = drawing.device(kind, {"w": f"{width:g}u", "l": "0.13u", "ng": str(fingers)})
        bottom = PMOS_Y if kind == "pmos" else NMOS_Y
        drawing.place(cell, device, left, bottom)
        strips = [left + 0.15 + SWITCH_PITCH * index for index in range(fingers + 1)]
        centre = left + (0.3 + SWITCH_PITCH * fingers) / 2

        # gate bar and contact on the side of the control lines
        gate_left, gate_right = left + 0.34, left + 0.47 + SWITCH_PITCH * (fingers - 1)
        line_y = LINES[gate][0]
        if kind == "pmos":
            bar = (bottom - 0.6, bottom - 0.18)
            contact_y = bottom - 0.63
        else:
            bar = (bottom + finger_w + 0.18, bottom + finger_w + 0.6)
            contact_y = bottom + finger_w + 0.63
        drawing.box(cell, "GatPoly", gate_left, bar[0], gate_right, bar[1])
        drawing.box(cell, "GatPoly", centre - 0.15, min(bar[0], contact_y - 0.15), centre + 0.15, max(bar[1], contact_y + 0.15))
        drawing.place(cell, gate_contact, centre, contact_y)
        vertical(drawing, cell, "Metal1", centre, min(contact_y, line_y), max(contact_y, line_y), 0.3)
        drawing.via(cell, centre, line_y, 1, 2)

        if kind == "pmos":
            # sources on the upper strap and drains on the lower one, except the band switches,
            # whose drains carry top and whose vdd sources leave the lower strap on Metal3
            band_switch = drain.startswith("top")
            upper_net, lower_net = (drain, source) if band_switch else (source, drain)
            upper_parity = 1 if band_switch else 0
            upper_y, lower_y = UPPER_STRAP, LOWER_STRAP
        else:
            upper_net, lower_net, upper_parity = drain, source, 1
            upper_y, lower_y = NMOS_DRAIN_STRAP, NMOS_SOURCE_STRAP
        upper = [x for index, x in enumerate(strips) if index % 2 == upper_parity]
        lower = [x for index, x in enumerate(strips) if index % 2 != upper_parity]
        for x in upper:
            drawing.via(cell, x, upper_y, 1, 2)
        for x in lower:
            drawing.via(cell, x, lower_y, 1, 2)

        if kind == "nmos":
            # drains to their capacitor's lane, sources to the bank's own source risers
            lane = DRAIN_LANE[name]
            drawing.box(cell, "Metal2", min(upper + [lane]) - 0.2, upper_y - 0.2, max(upper + [lane]) + 0.2, upper_y + 0.2)
            lane_to_plate(drawing, cell, lane, upper_y, plates[upper_net])
            lane = SOURCE_LANE[name]
            drawing.box(cell, "Metal2", min(lower + [lane]) - 0.2, lower_y - 0.2, max(lower + [lane]) + 0.2, lower_y + 0.2)
            drawing.via(cell, lane, lower_y, 2, 4)
            continue

        span = upper_spans.setdefault(upper_net if upper_net.startswith("top") else name, [min(upper), max(upper)])
        span[0], span[1] = min(span[0], min(upper)), max(span[1], max(upper))
        if upper_net == "vdd":
            vertical(drawing, cell, "Metal2", (min(upper) + max(upper)) / 2, upper_y, LINES["vdd"][0], 0.4)
        drawing.box(cell, "Metal2", min(lower) - 0.2, lower_y - 0.2, max(lower) + 0.2, lower_y + 0.2)
        if lower_net == "vdd":
            riser = VDD_RISER[name]
            drawing.via(cell, riser, lower_y, 2, 3)
            vertical(drawing, cell, "Metal3", riser, lower_y, LINES["vdd"][0], 0.4)
            drawing.via(cell, riser, LINES["vdd"][0], 2, 3)
        else:
            lane_to_plate(drawing, cell, (min(lower) + max(lower)) / 2, lower_y, plates[lower_net])

    # upper straps, one for each band switch's top and one for each vdd switch
    for span in upper_spans.values():
        drawing.box(cell, "Metal2", span[0] - 0.2, UPPER_STRAP - 0.2, span[1] + 0.2, UPPER_STRAP + 0.2)

    # WELL AND TIES
    # The well is tall enough for the kit to generate buried layer, so every tie sits at least
    # 1.3 um inside the well's edges, where the generated layer covers it whole.
    pmos_left = min(left for _, kind, _, _, left, _, _, _ in SWITCHES if kind == "pmos")
    well_right = NWELL_TIES[-1] + 2.4
    drawing.box(cell, "NWell", pmos_left - 0.31, PMOS_Y - 0.31, well_right, PMOS_Y + 4.31)
    nwell_tie = drawing.device("ntap1", {"w": "1u", "l": "1u"})
    tie_y = PMOS_Y + 1.5
    for left in NWELL_TIES:
        drawing.place(cell, nwell_tie, left, tie_y)
        drawing.via(cell, left + 0.5, tie_y + 0.5, 1, 2)
        vertical(drawing, cell, "Metal2", left + 0.5, tie_y + 0.5, LINES["vdd"][0], 0.4)
    substrate_tie = drawing.device("ptap1", {"w": "1u", "l": "1u"})
    for left in SUBSTRATE_TIES:
        y = NMOS_Y + 0.5
        drawing.place(cell, substrate_tie, left, y)
        drawing.via(cell, left + 0.5, y + 0.5, 1, 3)
        vertical(drawing, cell, "Metal3", left + 0.5, y + 0.5, LINES["vss"][0], 0.4)
        drawing.via(cell, left + 0.5, LINES["vss"][0], 2, 3)

    # SOURCE A
    # A TopMetal1 finger leaves xc2a's plate upwards to a pad clear of every MIM. From the pad,
    # Metal3 rises into the core and Metal4 comes down to xnb's source.
    drawing.box(cell, "TopMetal1", SOURCE_A_X - 0.82, BANK_TOP - 2.0, SOURCE_A_X + 0.82, TOP_VIA_Y)
    drawing.top_via(cell, SOURCE_A_X, TOP_VIA_Y)
    drawing.via(cell, SOURCE_A_X, TOP_VIA_Y, 3, 5)
    vertical(drawing, cell, "Metal3", SOURCE_A_X, TOP_VIA_Y, RISER_END, 0.4)
    vertical(drawing, cell, "Metal4", SOURCE_A_X, NMOS_SOURCE_STRAP, TOP_VIA_Y, 0.4)

    # SOURCE B
    # From xcf's bottom plate (and xna's source) and from a pad under xc0b, whose plate
    # joins the other b top plates.
    first, second = SOURCE_B_X
    drawing.via(cell, first, BANK_TOP - 17.0, 4, 5)
    vertical(drawing, cell, "Metal4", first, BANK_TOP - 17.0, RISER_END, 0.4)
    drawing.box(cell, "TopMetal1", second - 0.82, SOURCE_B_PAD_Y, second + 0.82, mims["xc0b"][1] + 1.0)
    drawing.top_via(cell, second, SOURCE_B_PAD_Y)
    drawing.via(cell, second, SOURCE_B_PAD_Y, 4, 5)
    vertical(drawing, cell, "Metal4", second, SOURCE_B_PAD_Y, RISER_END, 0.4)
    return cell


def bridge(first, second):
    """A bridge across the gap of two MIMs, centred on the stretch where they face each other."""
    overlap_x = (max(first[0], second[0]), min(first[2], second[2]))
    overlap_y = (max(first[1], second[1]), min(first[3], second[3]))
    if overlap_x[0] < overlap_x[1]:
        x = (overlap_x[0] + overlap_x[1]) / 2
        return x - BRIDGE_WIDTH / 2, overlap_y[1] - 1.0, x + BRIDGE_WIDTH / 2, overlap_y[0] + 1.0
    y = (overlap_y[0] + overlap_y[1]) / 2
    return overlap_x[1] - 1.0, y - BRIDGE_WIDTH / 2, overlap_x[0] + 1.0, y + BRIDGE_WIDTH / 2


def lane_to_plate(drawing, cell, x, y, plate):
    """A Metal4 lane from a switch's strap down (or up) to the middle of its capacitor's bottom plate."""
    left, bottom, right, top = plate
    target = (bottom + top) / 2
    if bottom + 0.6 < y < top - 0.6:
        drawing.via(cell, x, y, 2, 5)
        return
    drawing.via(cell, x, y, 2, 4)
    vertical(drawing, cell, "Metal4", x, min(y, target), max(y, target), 0.3)
    drawing.via(cell, x, target, 4, 5)


# INPUT ROW
def draw_inputs(drawing, top):
    finger = drawing.device("nmos", INPUT_FINGER)
    gate_contact = drawing.device("via_stack", {"b_layer": "GatPoly", "t_layer": "Metal1", "vn_columns": 1, "vn_rows": 1})
    tie = drawing.device("ptap1", {"w": "1u", "l": "1u"})
    half = len(INPUT_FINGERS) // 2
    slots = (["tie", "dummy"] + INPUT_FINGERS[:half] + ["tie"] + INPUT_FINGERS[half:] + ["dummy", "tie"])
    tie_y = INPUT_Y + 2.0
    for index, entry in enumerate(slots):
        slot = INPUT_ROW_LEFT + INPUT_PITCH * index
        if entry == "tie":
            drawing.place(top, tie, slot + 0.35, tie_y)
            x = slot + 0.85
            vertical(drawing, top, "Metal1", x, LINES["vss"][0], UPPER_SHIELDS[-1] if index == 0 else tie_y + 0.5, 0.3)
            drawing.via(top, x, LINES["vss"][0], 1, 2)
            continue
        x = slot + 0.26
        drawing.place(top, finger, x, INPUT_Y)
        source_x, gate_x, drain_x = x + 0.15, x + 0.59, x + 1.03
        drawing.box(top, "GatPoly", x + 0.34, INPUT_Y + 5.0, x + 0.84, INPUT_Y + 5.58)
        drawing.place(top, gate_contact, gate_x, INPUT_Y + 5.43)
        if entry == "dummy":
            # gate, source and drain on the neighbouring tie
            drawing.box(top, "Metal1", x + 0.07, INPUT_Y + 5.0, x + 0.23, INPUT_Y + 5.6)
            drawing.box(top, "Metal1", x + 0.95, INPUT_Y + 5.0, x + 1.11, INPUT_Y + 5.6)
            drawing.box(top, "Metal1", x + 0.07, INPUT_Y + 5.35, x + 1.11, INPUT_Y + 5.6)
            near_tie = slot - INPUT_PITCH + 0.85 if slots[index - 1] == "tie" else slot + INPUT_PITCH + 0.85
            strip = source_x if near_tie < x else drain_x
            drawing.box(top, "Metal1", min(near_tie, strip), tie_y + 0.3, max(near_tie, strip), tie_y + 0.7)
            continue
        _, gate, drain, source = entry
        vertical(drawing, top, "Metal1", source_x, SOURCE_Y[source], INPUT_Y, 0.16)
        drawing.via(top, source_x, SOURCE_Y[source], 1, 2)
        vertical(drawing, top, "Metal1", gate_x, INPUT_Y + 5.35, GATE_Y[gate], 0.16)
        drawing.via(top, gate_x, GATE_Y[gate], 1, 2)
        vertical(drawing, top, "Metal1", drain_x, INPUT_Y + 5.0, DRAIN_Y[drain], 0.16)
        drawing.via(top, drain_x, DRAIN_Y[drain], 1, 2)
    row_right = INPUT_ROW_LEFT + INPUT_PITCH * len(slots)
    return INPUT_ROW_LEFT, row_right


# TAIL ROW
def draw_tails(drawing, top):
    fingers = 2 * len(TAIL_UNITS) + 2
    device = drawing.device("nmos", {"w": f"{TAIL_FINGER_W * fingers:g}u", "l": f"{TAIL_L:g}u", "ng": str(fingers)})
    drawing.place(top, device, TAIL_X, TAIL_Y)
    strips = [TAIL_X + 0.15 + TAIL_PITCH * index for index in range(fingers + 1)]
    gate_centres = [TAIL_X + 0.34 + TAIL_L / 2 + TAIL_PITCH * index for index in range(fingers)]
    gate_contact = drawing.device("via_stack", {"b_layer": "GatPoly", "t_layer": "Metal1", "vn_columns": 1, "vn_rows": 1})

    # drains to their source tracks, every other strip to vss
    for index, x in enumerate(strips):
        if index % 2 == 0 and 0 < index < fingers:
            net_y = SOURCE_Y[TAIL_UNITS[index // 2 - 1][1]]
        else:
            net_y = LINES["vss"][0]
        vertical(drawing, top, "Metal1", x, net_y, TAIL_Y, 0.16)
        drawing.via(top, x, net_y, 1, 2)

    # gate bar under the active, one contact a unit down to vbn
    bar_y = TAIL_Y - 0.33
    drawing.box(top, "GatPoly", gate_centres[1] - TAIL_L / 2, TAIL_Y - 0.48, gate_centres[-2] + TAIL_L / 2, TAIL_Y - 0.18)
    for unit in range(len(TAIL_UNITS)):
        x = gate_centres[2 * unit + 1]
        drawing.place(top, gate_contact, x, bar_y)
        vertical(drawing, top, "Metal1", x, LINES["vbn"][0], bar_y + 0.08, 0.16)
        drawing.via(top, x, LINES["vbn"][0], 1, 2)

    # dummy gates on their outer strips
    top_y = TAIL_Y + TAIL_FINGER_W
    for finger, strip in ((0, strips[0]), (fingers - 1, strips[-1])):
        x = gate_centres[finger]
        drawing.box(top, "GatPoly", x - TAIL_L / 2, top_y, x + TAIL_L / 2, top_y + 0.6)
        drawing.place(top, gate_contact, x, top_y + 0.4)
        drawing.box(top, "Metal1", strip - 0.08, top_y, strip + 0.08, top_y + 0.56)
        drawing.box(top, "Metal1", min(x, strip) - 0.13, top_y + 0.32, max(x, strip) + 0.13, top_y + 0.56)

    # substrate ties at both ends
    tie = drawing.device("ptap1", {"w": "1u", "l": "1u"})
    tie_y = TAIL_Y + 4.0
    for left in (TAIL_X - 1.8, strips[-1] + 0.65):
        drawing.place(top, tie, left, tie_y)
        vertical(drawing, top, "Metal1", left + 0.5, LINES["vss"][0], tie_y + 0.5, 0.3)
        drawing.via(top, left + 0.5, LINES["vss"][0], 1, 2)


# RESISTOR ROW
def draw_resistors(drawing, top):
    for index, (name, length, top_net, bottom_net) in enumerate(RESISTORS):
        left = RESISTOR_X + RESISTOR_PITCH * index
        x = left + RESISTOR_W / 2
        segment = drawing.device("rppd", {"w": f"{RESISTOR_W:g}u", "l": f"{length:g}u", "b": 0, "ps": "0.18u"})
        drawing.place(top, segment, left, RESISTOR_TOP - length)
        low, high = RESISTOR_TOP - length - CONTACT, RESISTOR_TOP + CONTACT
        if name == "dummy":
            # both ends on vss through a strap beside the row
            side = -1 if index == 0 else 1
            strap = x + side * (RESISTOR_W / 2 + 0.8)
            vertical(drawing, top, "Metal1", strap, LINES["vss"][0], high + 0.15, 0.4)
            drawing.via(top, strap, LINES["vss"][0], 1, 2)
            for y in (low, high):
                drawing.box(top, "Metal1", min(x, strap), y - 0.15, max(x, strap), y + 0.15)
            continue
        for net, y in ((top_net, high), (bottom_net, low)):
            if net in DRAIN_Y:
                vertical(drawing, top, "Metal1", x, DRAIN_Y[net], y, 0.3)
                drawing.via(top, x, DRAIN_Y[net], 1, 2)
            elif net == "vdd":
                vertical(drawing, top, "Metal1", x, LINES["vdd"][0], y, 0.3)
                drawing.via(top, x, LINES["vdd"][0], 1, 2)
            elif y == low:
                vertical(drawing, top, "Metal1", x, SOURCE_Y[net], y, 0.3)
                drawing.via(top, x, SOURCE_Y[net], 1, 2)
            else:
                # the far end comes down on Metal3 over its own body
                drawing.via(top, x, y, 1, 3)
                vertical(drawing, top, "Metal3", x, SOURCE_Y[net], y, 0.4)
                drawing.via(top, x, SOURCE_Y[net], 2, 3)


def main():
    drawing = Drawing()
    top = drawing.layout.create_cell("ppf_gm")

    # BANKS
    # The Q bank is the I bank mirrored, so only their risers differ, each ending on its own track.
    bank = draw_bank(drawing)
    drawing.place(top, bank, 0, 0)
    drawing.place(top, bank, WIDTH, 0, u_sign=-1)
    for mirrored, (source_a, source_b) in ((False, ("si1", "si2")), (True, ("sq1", "sq2"))):
        x = WIDTH - SOURCE_A_X if mirrored else SOURCE_A_X
        vertical(drawing, top, "Metal3", x, RISER_END, SOURCE_Y[source_a], 0.4)
        drawing.via(top, x, SOURCE_Y[source_a], 2, 3)
        for u in SOURCE_B_X:
            x = WIDTH - u if mirrored else u
            vertical(drawing, top, "Metal4", x, RISER_END, SOURCE_Y[source_b], 0.4)
            drawing.via(top, x, SOURCE_Y[source_b], 2, 4)

    # CORE
    row_left, row_right = draw_inputs(drawing, top)
    draw_tails(drawing, top)
    draw_resistors(drawing, top)
    core_top = RESISTOR_TOP + CONTACT + 0.8
    load_right = RESISTOR_X + RESISTOR_PITCH * (len(RESISTORS) - 1)

    # TRACKS AND SHIELDS
    # source shields start on the tail row's tie, the others on the input row's
    for shields, start in ((SOURCE_SHIELDS, TAIL_X - 1.5), (UPPER_SHIELDS, INPUT_ROW_LEFT + 0.65)):
        for y in shields:
            drawing.box(top, "Metal2", start, y - SHIELD_WIDTH / 2, SHIELD_END, y + SHIELD_WIDTH / 2)
            shield_via(drawing, top, start + 0.2, y)
            shield_via(drawing, top, SHIELD_END - 0.2, y)
    for y in SOURCE_Y.values():
        drawing.box(top, "Metal2", SOURCE_SPAN[0], y - LINE_WIDTH / 2, SOURCE_SPAN[1], y + LINE_WIDTH / 2)
    for y in GATE_Y.values():
        drawing.box(top, "Metal2", row_left, y - LINE_WIDTH / 2, row_right, y + LINE_WIDTH / 2)
    for y in DRAIN_Y.values():
        drawing.box(top, "Metal2", row_left, y - LINE_WIDTH / 2, load_right, y + LINE_WIDTH / 2)

    # RAILS AND LINES
    for net, (y, width) in LINES.items():
        drawing.box(top, "Metal2", 0, y - width / 2, WIDTH, y + width / 2)
        drawing.label(top, "Metal2", net, 0.5, y)

    # PORT STUBS
    for net, x in zip(STUBS, STUB_X):
        track_y = GATE_Y.get(net, DRAIN_Y.get(net))
        vertical(drawing, top, "Metal3", x, track_y, core_top, 0.4)
        drawing.via(top, x, track_y, 2, 3)
        drawing.label(top, "Metal3", net, x, core_top - 0.3)

    drawing.write(top)


if __name__ == "__main__":
    main()

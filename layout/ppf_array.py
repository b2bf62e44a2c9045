import os
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "build" / "gds" / "ppf_array.gds"

# The kit's PCell code writes bytecode and scratch files next to itself unless told otherwise.
sys.dont_write_bytecode = True
(ROOT / "build" / "tmp").mkdir(parents=True, exist_ok=True)
tempfile.tempdir = str(ROOT / "build" / "tmp")
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"
sys.path[0:0] = [str(KIT), str(KIT / "pycell4klayout-api" / "source" / "python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

# LAYERS
LAYERS = {
    "GatPoly": (5, 0), "Metal1": (8, 0), "Metal2": (10, 0), "Via1": (19, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "NWell": (31, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
LABEL_DATATYPE = 25

# STAGE SIZES
# (fixed unit w, l), (bit unit w, l), (rppd segment w, l), as in cells/ppf_array.spice
STAGES = [
    ((9.7, 9.8), (6.15, 6.25), (3.46, 39.76)),
    ((12.1, 12.2), (7.7, 7.75), (2.0, 22.9)),
    ((14.2, 14.25), (9.05, 9.05), (2.0, 22.9)),
    ((8.45, 8.5), (5.35, 5.4), (2.0, 22.9)),
]
BITS = [0, 1, 1, 2, 2, 2, 2]  # bit of each unit along the row, one switch a unit
FIXED_UNITS = 4
PMOS = {"w": "8u", "l": "0.13u", "ng": "2"}

# ACROSS THE ROWS
# v runs from the resistor row's centre line outwards. Tracks and channels keep to their own
# row's ends, and the arms and supply lines sit beyond stage 1's long segments in every stage,
# so the later stages' arms reach down to their channels on longer stacks, alike on all four phases.
ROW_HALF = max(resistor[1] for _, _, resistor in STAGES) / 2
PIN_OFFSET = 0.28  # from the body's end to the centre of its contact strip
TRACK = [0.9, 3.4]  # Metal5 straps joining an arm's two segments, inner and outer pair
TRACK_WIDTH = 0.2
SHIELD = [4.05 + 2.0 * index for index in range(7)]  # vss lines between the channel lines
LINE = [5.05 + 2.0 * index for index in range(6)]
LINE_WIDTH = 0.5
SHIELD_WIDTH = 0.3
PAD_V = ROW_HALF + SHIELD[-1] + 1.5  # stacks that bring an arm's out and lag nets down to its channel
FIXED_HEIGHT = max(fixed[1] for fixed, _, _ in STAGES) + 1.2
FIXED_PLATE = (PAD_V + 1.2, PAD_V + 1.2 + FIXED_HEIGHT)  # the largest unit's height in every stage, so the lines run straight
SUPPLY_V = {name: FIXED_PLATE[1] + 0.75 + index for index, name in enumerate(("vdd", "trim2", "trim1", "trim0"))}
SWITCH_V = SUPPLY_V["trim0"] + 1.4  # the switches' 4 um fingers start here
LAG_V = SWITCH_V + 2.0
DRAIN_V = SWITCH_V + 4.9
BIT_PLATE_V = DRAIN_V - 0.3
BIT_MIM_V = BIT_PLATE_V + 0.8

# ALONG THE ROWS
# u runs from a tile's centre line outwards.
SEGMENT_GAP = 0.85  # between neighbouring bodies, the least that keeps their salicide blocks 0.42 um apart
ARM_INNER = 4.0  # half the gap between facing arms, wide to keep their plates apart
OUT_PAD_U = ARM_INNER + 1.0
LAG_PAD_U = ARM_INNER + 4.0
BIT_START = ARM_INNER + 2.5
MIM_GAP = 2.0
LINE_OVERHANG = 2.0  # inputs run from the left edge past the last resistor end, outputs from before it to the right edge
EDGE_STRAPS = 10.0
TILE_GAP = 3.0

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
PULL_COLUMNS = [("trim1", "trim2"), ("trim0", None)]
NMOS_LENGTH = 60.0
PMOS_LENGTH = 16.0
PULL_NMOS = {"w": "0.15u", "l": f"{NMOS_LENGTH:g}u", "ng": "1"}
PULL_PMOS = {"w": "0.15u", "l": f"{PMOS_LENGTH:g}u", "ng": "1"}
DIFFUSION_ENDS = 0.74  # the PCell's active runs this much beyond the gate length
PULL_PITCH = 3.0
PULL_MARGIN = 3.5  # from the trim straps to the first column
NMOS_BOTTOM = 1.0
PMOS_BOTTOM = 0.8 - SUPPLY_V["vdd"]
PULLS_WIDTH = 9.0


def snap(value):
    return round(value / 0.005) * 0.005


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.layers = {name: self.layout.layer(*number) for name, number in LAYERS.items()}
        self.variants = {}

    def device(self, name, parameters):
        key = (name, tuple(sorted(parameters.items())))
        if key not in self.variants:
            self.variants[key] = self.layout.create_cell(name, "SG13_dev", parameters)
        return self.variants[key]

    def top_plate(self, capacitor):
        """The TopMetal1 that the kit's capacitor draws, which a strap must cover exactly."""
        return capacitor.dbbox_per_layer(self.layers["TopMetal1"])

    def place(self, cell, child, x, y, u_sign=1, v_sign=1):
        orientation = {(1, 1): db.DTrans.R0, (-1, 1): db.DTrans.M90, (1, -1): db.DTrans.M0, (-1, -1): db.DTrans.R180}
        trans = db.DTrans(orientation[(u_sign, v_sign)], db.DVector(snap(x), snap(y)))
        cell.insert(db.DCellInstArray(child.cell_index(), trans))

    def box(self, cell, layer, x1, y1, x2, y2):
        cell.shapes(self.layers[layer]).insert(
            db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))

    def label(self, cell, layer, text, x, y):
        cell.shapes(self.layout.layer(LAYERS[layer][0], LABEL_DATATYPE)).insert(
            db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))

    def via(self, cell, x, y, lower, upper):
        """Single vias stacked from Metal<lower> to Metal<upper>, with square pads."""
        for level in range(lower, upper):
            self.box(cell, f"Via{level}", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        for level in range(lower, upper + 1):
            pad = 0.2 if level > 1 else 0.15
            self.box(cell, f"Metal{level}", x - pad, y - pad, x + pad, y + pad)

    def top_via(self, cell, x, y):
        self.box(cell, "TopVia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
        self.box(cell, "Metal5", x - 0.4, y - 0.4, x + 0.4, y + 0.4)
        self.box(cell, "TopMetal1", x - 0.82, y - 0.82, x + 0.82, y + 0.82)


def arm_reach(stage):
    (fixed_w, _), (bit_w, _), _ = STAGES[stage]
    bit_end = BIT_START + len(BITS) * (bit_w + MIM_GAP) - MIM_GAP + 1.2
    fixed_end = BIT_START + FIXED_UNITS * (fixed_w + MIM_GAP) - MIM_GAP + 1.2
    return bit_end, fixed_end


# ARM
def draw_arm(drawing, stage):
    """One arm in the top-right quadrant, with its capacitors, switches and straps."""
    (fixed_w, fixed_l), (bit_w, bit_l), _ = STAGES[stage]
    cell = drawing.layout.create_cell(f"ppf_arm{stage + 1}")

    def box(layer, *corners):
        drawing.box(cell, layer, *corners)

    bit_pitch = bit_w + MIM_GAP
    fixed_pitch = fixed_w + MIM_GAP
    bit_end, fixed_end = arm_reach(stage)
    end = max(bit_end, fixed_end)

    # FIXED CAPACITOR
    fixed = drawing.device("cmim", {"w": f"{fixed_w}u", "l": f"{fixed_l}u"})
    for unit in range(FIXED_UNITS):
        drawing.place(cell, fixed, BIT_START + 0.6 + unit * fixed_pitch, FIXED_PLATE[0] + 0.6)
    box("Metal5", ARM_INNER, FIXED_PLATE[0], fixed_end, FIXED_PLATE[1])
    plate = drawing.top_plate(fixed)
    box("TopMetal1", ARM_INNER, FIXED_PLATE[0] + 0.6 + plate.bottom, fixed_end - 0.77, FIXED_PLATE[0] + 0.6 + plate.top)

    # LAG INPUT
    # The bottom plate reaches up to the switch sources and down to the channel.
    box("Metal5", ARM_INNER, FIXED_PLATE[1], ARM_INNER + 1.0, LAG_V + 0.4)
    drawing.via(cell, ARM_INNER + 0.5, LAG_V, 2, 5)
    box("Metal2", ARM_INNER + 0.3, LAG_V - 0.2, end, LAG_V + 0.2)
    box("Metal5", LAG_PAD_U - 0.5, PAD_V - 0.3, LAG_PAD_U + 0.5, FIXED_PLATE[0])
    drawing.via(cell, LAG_PAD_U, PAD_V + 0.1, 4, 5)

    # OUTPUT
    box("TopMetal1", ARM_INNER, PAD_V - 0.8, ARM_INNER + 2.0, BIT_MIM_V + bit_l / 2)
    drawing.top_via(cell, OUT_PAD_U, PAD_V)
    drawing.via(cell, OUT_PAD_U, PAD_V, 4, 5)

    # BITS
    bit = drawing.device("cmim", {"w": f"{bit_w}u", "l": f"{bit_l}u"})
    switch = drawing.device("pmos", PMOS)
    tap = drawing.device("ntap1", {"w": "1u", "l": "1u"})
    gate_contact = drawing.device("via_stack", {"b_layer": "GatPoly", "t_layer": "Metal1", "vn_columns": 1, "vn_rows": 1})
    for unit, number in enumerate(BITS):
        left = BIT_START + 0.6 + unit * bit_pitch
        centre = left + bit_w / 2
        drawing.place(cell, bit, left, BIT_MIM_V)
        x = centre - 0.66  # drain finger under the unit's centre
        drawing.place(cell, switch, x, SWITCH_V)
        drawing.place(cell, tap, x + 2.0, SWITCH_V + 1.5)
        box("NWell", x - 0.31, SWITCH_V - 0.31, x + 3.24, SWITCH_V + 4.31)

        # gate, the same strap for every switch of a bit
        box("GatPoly", x + 0.34, SWITCH_V - 0.6, x + 0.98, SWITCH_V - 0.18)
        drawing.place(cell, gate_contact, centre, SWITCH_V - 0.63)
        line = SUPPLY_V[f"trim{number}"]
        box("Metal1", centre - 0.15, line - 0.2, centre + 0.15, SWITCH_V - 0.55)
        drawing.via(cell, centre, line, 1, 2)

        # sources to lag
        for source in (x + 0.15, x + 1.17):
            box("Metal1", source - 0.115, LAG_V - 0.2, source + 0.115, LAG_V + 0.2)
            drawing.via(cell, source, LAG_V, 1, 2)

        # drain to the unit's plate
        box("Metal1", centre - 0.08, SWITCH_V + 3.9, centre + 0.08, DRAIN_V)
        box("Metal1", centre - 0.2, DRAIN_V - 0.2, centre + 0.2, DRAIN_V + 0.2)
        drawing.via(cell, centre, DRAIN_V, 1, 5)

        # well tie
        tie = x + 2.5
        box("Metal1", tie - 0.15, SUPPLY_V["vdd"] - 0.2, tie + 0.15, SWITCH_V + 2.0)
        drawing.via(cell, tie, SUPPLY_V["vdd"], 1, 2)

    # one bottom plate a bit
    for number in sorted(set(BITS)):
        units = [unit for unit, value in enumerate(BITS) if value == number]
        first = BIT_START + units[0] * bit_pitch
        last = BIT_START + units[-1] * bit_pitch + bit_w + 1.2
        box("Metal5", first, BIT_PLATE_V, last, BIT_MIM_V + bit_l + 0.6)
    plate = drawing.top_plate(bit)
    box("TopMetal1", ARM_INNER, BIT_MIM_V + plate.bottom, bit_end - 0.77, BIT_MIM_V + plate.top)
    return cell, end


# TILE
def draw_tile(drawing, top, stage, centre):
    """A stage, with four arms in a cross-quad about its resistor row and a channel on each side of the row."""
    arm, end = draw_arm(drawing, stage)
    left, right = centre - end - EDGE_STRAPS, centre + end + 1.0
    k = stage + 1
    for _, u_sign, v_sign, _ in ARMS:
        drawing.place(top, arm, centre, 0, u_sign, v_sign)

    # RESISTOR ROW
    width, length = STAGES[stage][2]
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
            for u, pad_v, net in ((OUT_PAD_U, PAD_V, f"out_{phase}"), (LAG_PAD_U, PAD_V + 0.1, f"in_{lag}")):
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
    """The three pin pulls left of the array's trim straps, on the supply and trim lines carried over."""
    def box(layer, *corners):
        drawing.box(top, layer, *corners)

    def upright(device, x, y):
        top.insert(db.DCellInstArray(device.cell_index(), db.DTrans(db.DTrans.R90, db.DVector(snap(x), snap(y)))))

    nmos = drawing.device("nmos", PULL_NMOS)
    pmos = drawing.device("pmos", PULL_PMOS)
    gate_contact = drawing.device("via_stack", {"b_layer": "GatPoly", "t_layer": "Metal1", "vn_columns": 1, "vn_rows": 1})
    columns = [right - PULL_MARGIN - index * PULL_PITCH for index in range(len(PULL_COLUMNS))]

    def terminal(x, y, net, side):
        """A drain to its trim line on its own side through a Metal1 riser."""
        v = side * SUPPLY_V[net]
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
            length = NMOS_LENGTH + DIFFUSION_ENDS
            upright(nmos, x, NMOS_BOTTOM)
            box("Metal1", x - 0.3, -0.15, x, NMOS_BOTTOM + 0.3)
            drawing.via(top, x - 0.15, 0, 1, 2)
            terminal(x, NMOS_BOTTOM + length - 0.15, pulled_down, +1)
            gate(x, SUPPLY_V["vdd"] - 1.2, SUPPLY_V["vdd"])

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
    tie = columns[0] + 2.0
    well_left = min(x for x, (_, pulled_up) in zip(columns, PULL_COLUMNS) if pulled_up) - 0.8
    well_top = PMOS_BOTTOM + PMOS_LENGTH + DIFFUSION_ENDS + 0.4
    tie_v = (PMOS_BOTTOM + well_top) / 2
    box("NWell", well_left, PMOS_BOTTOM - 0.4, tie + 1.8, well_top)
    drawing.place(top, drawing.device("ntap1", {"w": "1u", "l": "1u"}), tie - 0.5, tie_v - 0.5)
    box("Metal1", tie - 0.15, -SUPPLY_V["vdd"] - 0.15, tie + 0.15, tie_v)
    drawing.via(top, tie, -SUPPLY_V["vdd"], 1, 2)
    drawing.place(top, drawing.device("ptap1", {"w": "1u", "l": "1u"}), tie - 0.5, NMOS_BOTTOM)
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
        centre = cursor + EDGE_STRAPS + max(arm_reach(stage))
        edges.append(draw_tile(drawing, top, stage, centre))
        cursor = edges[-1][1] + TILE_GAP
    array_left, array_right = edges[0][0] - 5.5, edges[-1][1]

    pulls_left = draw_pulls(drawing, top, array_left)

    # SUPPLY AND TRIM LINES
    # Both switch rows run the length of the array and meet in straps at its left end.
    for index, (net, v) in enumerate(SUPPLY_V.items()):
        x = array_left + 0.6 + index * 1.2
        for side in (+1, -1):
            drawing.box(top, "Metal2", pulls_left, side * v - 0.2, array_right, side * v + 0.2)
            drawing.via(top, x, side * v, 2, 3)
        drawing.box(top, "Metal3", x - 0.3, -v - 0.3, x + 0.3, v + 0.3)
        drawing.label(top, "Metal3", net, x, 0)
    drawing.box(top, "Metal2", pulls_left, -0.3, array_right, 0.3)
    drawing.label(top, "Metal2", "vss", array_left + 5.0, 0)

    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False  # the same script gives the same file
    drawing.layout.write(str(OUTPUT), options)
    box = top.dbbox()
    print(f"{OUTPUT.relative_to(ROOT)}: {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    main()

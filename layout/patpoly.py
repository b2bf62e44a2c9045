from drawing import GDS, Drawing, db, snap
from ppf_array import LINE, LINE_WIDTH, STAGES

LEGS = ("ip", "qp", "qn", "in")  # the gm stage's port order along its top edge
ARRAY_IN = ("ip", "qp", "in", "qn")  # the array's input lines, nearest the resistor row first
MARGIN = 1.0  # from the outermost block to the macro's edge

# GM STAGE PORTS
# Metal3 stubs on the stage's top edge at a 3 um pitch, gates then drains, and the rails and
# control lines on Metal2 across the whole stage, each as (bottom, top) at its edges.
GM_STUB = 54.5
GM_STUB_Y = 96.18
GM_TOP = 96.48
PITCH = 3.0
GM_LINES = {
    "bandn": (57.5, 57.9), "band": (58.3, 58.7), "trim0": (59.1, 59.5), "trim1": (59.9, 60.3),
    "trim2": (60.7, 61.1), "vdd": (67.8, 68.6), "vbn": (69.0, 69.4), "vss": (69.8, 70.6),
}

# STAGE CHANNELS
# Between two tiles the gate straps come down from the tile's outputs and the drain straps go
# up to the next tile's inputs, all on Metal4 at the stage's own pitch with a vss shield on every
# side. Each strap spans the same height and each jog the same length on the four phases, so the
# four routes carry the same capacitance whatever point a strap is tapped at.
FIRST_STRAP = 3.0  # from the tile's right edge to the first gate strap
STRAP_WIDTH = 0.5
SHIELD_WIDTH = 0.3

# CHANNEL UNDER THE ARRAY
# The control lines and both supplies run from the macro's left edge to the drop beside the bias,
# where they go down to the first gm stage. The vdd line lies on the bias's own vdd rail.
CHANNEL_LINES = ["vdd", "vss", "trim2", "trim1", "trim0", "band", "bandn"]
CHANNEL_WIDTH = {"vdd": 2.0, "vss": 2.0}
LINE_SPACE = 0.6
ARRAY_CLEARANCE = 1.5
ARRAY_STRAPS = {"bandn": -7.3, "vdd": -6.1, "band": -4.9, "trim2": -3.7, "trim1": -2.5, "trim0": -1.3}
ARRAY_STRAP_BOTTOM = {"bandn": -60.9, "vdd": -55.9, "band": -56.9, "trim2": -57.9, "trim1": -58.9, "trim0": -59.9}
ARRAY_LEFT = -19.9  # the pulls' end of the array's vss line

# DROP BESIDE THE BIAS
# Metal3 columns from the bias's right edge, each as (offset, width)
DROP = {"vcm": (1.0, 0.4), "vbn": (2.2, 0.4), "vss": (4.0, 2.0), "vdd": (6.6, 2.0),
        "trim2": (8.6, 0.4), "trim1": (9.6, 0.4), "trim0": (10.6, 0.4), "band": (11.6, 0.4), "bandn": (12.6, 0.4)}
DROP_WIDTH = 14.0

# BIAS PORTS
# Full-width Metal2 tracks, labelled at the bias's edges, and their widths. Their places come from
# the labels, because the bias's rows set its height and its tracks' heights.
BIAS_TRACK_WIDTH = {"vss": 1.0, "vbn": 0.4, "vcm": 0.4, "vdd": 1.0}

# FOLLOWERS
# Turned a quarter left above the last stage, so their inputs face the drain straps and their
# outputs the macro's right edge. Their supplies come up from the last stage's rails.
FOLLOWER_GAP = 5.0  # above the last gm stage, for the three supply lines under the followers
FOLLOWER_INPUT = 8.25  # first input's centre along the cell, one phase every 7 um
FOLLOWER_ORDER = ("ip", "qp", "in", "qn")
FOLLOWER_RAILS = {"vss": (22.5, 1.0), "vbn": (20.6, 2.0), "vdd": (1.5, 3.0)}  # across the cell, and how far below it
RISER = {"vss": 1.5, "vbn": 2.7, "vdd": 3.9}  # from the last stage's right edge


class Top:
    def __init__(self):
        self.drawing = Drawing()
        self.layout = self.drawing.layout
        self.cell = self.layout.create_cell("patpoly")
        self.leaves = {}
        options = db.LoadLayoutOptions()
        options.cell_conflict_resolution = db.LoadLayoutOptions.CellConflictResolution.RenameCell
        for name in ("ppf_array", "ppf_gm", "ppf_bias", "ppf_follower"):
            self.layout.read(str(GDS / f"{name}.gds"), options)
            self.leaves[name] = self.layout.cell(name)

    def place(self, name, x, y, rotation=db.DTrans.R0):
        self.cell.insert(db.DCellInstArray(self.leaves[name].cell_index(), db.DTrans(rotation, db.DVector(snap(x), snap(y)))))

    def box(self, layer, x1, y1, x2, y2):
        self.drawing.box(self.cell, layer, x1, y1, x2, y2)

    def horizontal(self, layer, x1, x2, y, width):
        self.box(layer, min(x1, x2), y - width / 2, max(x1, x2), y + width / 2)

    def vertical(self, layer, x, y1, y2, width):
        self.box(layer, x - width / 2, min(y1, y2), x + width / 2, max(y1, y2))

    def via(self, x, y, lower, upper):
        self.drawing.via(self.cell, x, y, lower, upper)

    def vias(self, x1, y1, x2, y2, lower, upper):
        """A field of single vias for a wide supply joint, with both metals drawn over it."""
        columns = max(1, int((x2 - x1 - 0.2) / 0.5))
        rows = max(1, int((y2 - y1 - 0.2) / 0.5))
        for column in range(columns):
            for row in range(rows):
                x = x1 + (x2 - x1) * (column + 0.5) / columns
                y = y1 + (y2 - y1) * (row + 0.5) / rows
                for level in range(lower, upper):
                    self.box(f"Via{level}", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        for level in range(lower, upper + 1):
            self.box(f"Metal{level}", x1, y1, x2, y2)

    def label(self, layer, text, x, y):
        self.drawing.label(self.cell, layer, text, x, y)


def array_lines(stage):
    """The array's channel line centres of one stage, nearest the resistor row first."""
    return [STAGES[stage][3][1] / 2 + offset for offset in LINE]


def main():
    top = Top()
    pins = labels(top.leaves["ppf_array"])
    gm_ports = labels(top.leaves["ppf_gm"])
    for index, name in enumerate([f"g{leg}" for leg in LEGS] + [f"d{leg}" for leg in LEGS]):
        if abs(gm_ports[name][0] - GM_STUB - PITCH * index) > 0.01 or abs(gm_ports[name][1] + 0.3 - GM_TOP) > 0.01:
            raise SystemExit(f"the gm stage's port {name} is not where its straps land")
    for name, (bottom, upper) in GM_LINES.items():
        if abs(gm_ports[name][1] - (bottom + upper) / 2) > 0.01:
            raise SystemExit(f"the gm stage's line {name} is not where it is bridged")
    gm_width = top.leaves["ppf_gm"].dbbox().width()
    follower_depth = top.leaves["ppf_follower"].dbbox().height()  # across the followers once turned
    bias = labels(top.leaves["ppf_bias"])
    bias_box = top.leaves["ppf_bias"].dbbox()
    bias_tracks = {net: (bias[net][1] - width / 2, bias[net][1] + width / 2) for net, width in BIAS_TRACK_WIDTH.items()}
    if abs(bias_tracks["vdd"][1] - bias_box.top) > 0.01 or abs(bias_tracks["vss"][0] - bias_box.bottom) > 0.01:
        raise SystemExit("the bias's vdd and vss tracks are not at its top and bottom edges")
    tiles = [(pins[f"in{stage}ip"][0] - 1.2, pins[f"out{stage}ip"][0] + 0.5) for stage in range(1, 5)]
    array_box = top.leaves["ppf_array"].dbbox()
    array_bottom, array_top = array_box.bottom, array_box.top

    # FLOOR PLAN
    # The array sits with its origin at (0, 0). Under it run the channel, then the bias and the
    # gm stages side by side, each stage's ports under the gap behind its tile.
    channel = {}
    cursor = array_bottom - ARRAY_CLEARANCE
    for net in reversed(CHANNEL_LINES):
        width = CHANNEL_WIDTH.get(net, 0.4)
        channel[net] = (cursor - width, cursor)
        cursor -= width + LINE_SPACE
    bias_top = channel["vdd"][0] + 0.5
    bias_y = bias_top - bias_box.top
    gm_y = bias_y
    gm_x = [right + FIRST_STRAP - GM_STUB for _, right in tiles]
    bias_right = gm_x[0] - DROP_WIDTH
    bias_x = bias_right - bias_box.width()
    left_edge = bias_x - 3.0
    bottom_edge = bias_y - MARGIN
    top_edge = array_top + MARGIN

    top.place("ppf_array", 0, 0)
    top.place("ppf_bias", bias_x, bias_y)
    for x in gm_x:
        top.place("ppf_gm", x, gm_y)

    # GM ROW
    # Rails and control lines bridge every gap between neighbouring stages.
    for left, right in zip(gm_x, gm_x[1:]):
        for bottom, upper in GM_LINES.values():
            top.box("Metal2", left + gm_width, gm_y + bottom, right, gm_y + upper)

    # STAGE CHANNELS
    gm_top = gm_y + GM_TOP
    strap_bottom = gm_y + GM_STUB_Y
    follower_x = gm_x[3] + gm_width - follower_depth
    follower_y = gm_top + FOLLOWER_GAP
    follower_pins = {leg: follower_y + FOLLOWER_INPUT + 7.0 * index for index, leg in enumerate(FOLLOWER_ORDER)}  # inputs and outputs alike
    for stage, (_, right) in enumerate(tiles, start=1):
        first = right + FIRST_STRAP
        gates = {leg: first + PITCH * index for index, leg in enumerate(LEGS)}
        drains = {leg: first + PITCH * (index + 4) for index, leg in enumerate(LEGS)}
        outputs = array_lines(stage - 1)
        out_y = {"ip": outputs[4], "qp": outputs[5], "qn": -outputs[4], "in": -outputs[5]}
        gate_top = outputs[5] + STRAP_WIDTH / 2

        # gates, from the tile's outputs down to the stage
        for leg, x in gates.items():
            top.vertical("Metal4", x, strap_bottom, gate_top, STRAP_WIDTH)
            top.via(x, strap_bottom, 3, 4)
            top.horizontal("Metal3", right - 0.5, gates["in"] + STRAP_WIDTH / 2, out_y[leg], LINE_WIDTH)
            top.via(x, out_y[leg], 3, 4)

        # drains, up to the next tile's inputs or to the followers
        if stage < 4:
            next_left = tiles[stage][0]
            inputs = array_lines(stage)
            in_y = {leg: -inputs[ARRAY_IN.index(leg)] for leg in LEGS}
            drain_top = -inputs[0] + STRAP_WIDTH / 2
            for leg in LEGS:
                top.horizontal("Metal3", drains["ip"] - STRAP_WIDTH / 2, next_left + 0.3, in_y[leg], LINE_WIDTH)
        else:
            in_y = follower_pins
            drain_top = max(in_y.values()) + STRAP_WIDTH / 2
            for leg in LEGS:
                top.horizontal("Metal3", drains["ip"] - STRAP_WIDTH / 2, follower_x + 0.5, in_y[leg], LINE_WIDTH)
                top.via(follower_x + 0.3, in_y[leg], 2, 3)
        for leg, x in drains.items():
            top.vertical("Metal4", x, strap_bottom, drain_top, STRAP_WIDTH)
            top.via(x, strap_bottom, 3, 4)
            top.via(x, in_y[leg], 3, 4)

        # shields, on the array's vss line where they cross it, carried on past the array's end
        shield_top = max(gate_top, drain_top) + 0.5
        if stage == 4:
            top.box("Metal2", right - 0.5, -0.3, first + PITCH * 7.5 + SHIELD_WIDTH, 0.3)
        for index in range(9):
            x = first - PITCH / 2 + PITCH * index
            top.vertical("Metal4", x, gm_top + 1.0, shield_top, SHIELD_WIDTH)
            top.via(x, 0, 2, 4)

    # FOLLOWERS
    top.place("ppf_follower", follower_x + follower_depth, follower_y, db.DTrans.R90)
    last_right = gm_x[3] + gm_width
    for net, (across, below) in FOLLOWER_RAILS.items():
        x, y = follower_x + across, follower_y - below
        riser = last_right + RISER[net]
        if net == "vbn":
            top.vertical("Metal2", x, y - 0.2, follower_y + 0.3, 0.6)
        else:
            top.vertical("Metal1", x, y - 0.2, follower_y + 0.3, 1.0)
            top.via(x, y, 1, 2)
        top.horizontal("Metal2", x - 0.3, riser + 0.3, y, 0.6)
        bottom, upper = GM_LINES[net]
        top.box("Metal2", last_right, gm_y + bottom, riser + 0.3, gm_y + upper)
        top.vertical("Metal3", riser, gm_y + (bottom + upper) / 2, y, 0.6)
        top.via(riser, y, 2, 3)
        top.via(riser, gm_y + (bottom + upper) / 2, 2, 3)
    right_edge = last_right + max(RISER.values()) + 0.3 + MARGIN
    for leg, y in follower_pins.items():
        top.horizontal("Metal3", follower_x + 23.5, right_edge, y, 1.0)
        top.label("Metal3", f"out{leg}", right_edge - 0.3, y)

    # CHANNEL AND DROP
    drop = {net: bias_right + offset for net, (offset, _) in DROP.items()}
    for net in CHANNEL_LINES:
        bottom, upper = channel[net]
        top.box("Metal2", left_edge, bottom, drop[net] + DROP[net][1] / 2, upper)
        top.label("Metal2", net, left_edge + 0.3, (bottom + upper) / 2)
        x, width = drop[net], DROP[net][1]
        line_bottom, line_top = GM_LINES[net]
        top.vertical("Metal3", x, gm_y + line_bottom, upper, width)
        top.box("Metal2", x - width / 2, gm_y + line_bottom, gm_x[0], gm_y + line_top)
        top.vias(x - width / 2, bottom, x + width / 2, upper, 2, 3)
        top.vias(x - width / 2, gm_y + line_bottom, x + width / 2, gm_y + line_top, 2, 3)

    # the array's straps down to their lines
    for net, x in ARRAY_STRAPS.items():
        bottom, upper = channel[net]
        top.vertical("Metal3", x, (bottom + upper) / 2, ARRAY_STRAP_BOTTOM[net] + 0.3, 0.6)
        top.vias(x - 0.3, bottom, x + 0.3, upper, 2, 3)

    # the array's ground on its own column from the vss pin, apart from the stages' ground
    column = left_edge + 1.5
    top.box("Metal2", column - 0.5, -0.3, ARRAY_LEFT + 0.5, 0.3)
    top.vertical("Metal3", column, channel["vss"][0], 0.3, 1.0)
    top.vias(column - 0.5, channel["vss"][0], column + 0.5, channel["vss"][1], 2, 3)
    top.vias(column - 0.5, -0.3, column + 0.5, 0.3, 2, 3)

    # bias tracks into the drop
    for net in ("vss", "vbn", "vcm"):
        bottom, upper = bias_tracks[net]
        x, width = drop[net], DROP[net][1]
        top.box("Metal2", bias_right - 0.5, bias_y + bottom, x + width / 2, bias_y + upper)
    vss_x, vss_width = drop["vss"], DROP["vss"][1]
    top.vertical("Metal3", vss_x, bias_y, gm_y + GM_LINES["vss"][0], vss_width)
    top.vias(vss_x - vss_width / 2, bias_y + bias_tracks["vss"][0], vss_x + vss_width / 2, bias_y + bias_tracks["vss"][1], 2, 3)
    vbn_y = bias_y + bias["vbn"][1]
    top.vertical("Metal3", drop["vbn"], vbn_y, gm_y + GM_LINES["vbn"][1], 0.4)
    top.via(drop["vbn"], vbn_y, 2, 3)
    top.box("Metal2", drop["vbn"] - 0.2, gm_y + GM_LINES["vbn"][0], gm_x[0], gm_y + GM_LINES["vbn"][1])
    top.via(drop["vbn"], gm_y + sum(GM_LINES["vbn"]) / 2, 2, 3)
    vcm_y = bias_y + bias["vcm"][1]
    top.vertical("Metal3", drop["vcm"], bottom_edge, vcm_y, 0.4)
    top.via(drop["vcm"], vcm_y, 2, 3)
    top.label("Metal3", "vcm", drop["vcm"], bottom_edge + 0.3)

    # INPUTS
    # The first tile's input straps and the vss straps between them run on to the top edge.
    for index in range(5):
        top.vertical("Metal4", 0.2 + 2.0 * index, 31.0, top_edge, 0.4)
    for index, leg in enumerate(ARRAY_IN):
        x = 1.2 + 2.0 * index
        top.vertical("Metal4", x, 31.0, top_edge, 0.6)
        top.label("Metal4", f"in{leg}", x, top_edge - 0.3)

    # MACRO AT THE ORIGIN
    top.cell.transform(db.DTrans(db.DVector(snap(-left_edge), snap(-bottom_edge))))
    box = top.cell.dbbox()
    expected = (right_edge - left_edge, top_edge - bottom_edge)
    if abs(box.width() - expected[0]) > 0.01 or abs(box.height() - expected[1]) > 0.01:
        raise SystemExit(f"the macro is {box.width():.2f} x {box.height():.2f} um, not the planned {expected[0]:.2f} x {expected[1]:.2f}")
    top.drawing.write(top.cell)


def labels(cell):
    layout = cell.layout()
    found = {}
    for index in layout.layer_indexes():
        if layout.get_info(index).datatype == 25:
            for shape in cell.shapes(index).each():
                if shape.is_text():
                    found[shape.text_string] = (shape.dtext.x, shape.dtext.y)
    return found


if __name__ == "__main__":
    main()

from drawing import Drawing, db, snap

# DEVICES
# Each phase is a column, its follower above its sink. Name, role and column, as in cells/ppf_follower.spice.
FOLLOWER = {"w": "20u", "l": "0.25u", "ng": "4"}
SINK = {"w": "34u", "l": "1u", "ng": "4"}
DEVICES = [
    ("xmfip", "follower", 0, FOLLOWER),
    ("xmfqp", "follower", 1, FOLLOWER),
    ("xmfin", "follower", 2, FOLLOWER),
    ("xmfqn", "follower", 3, FOLLOWER),
    ("xmsip", "sink", 0, SINK),
    ("xmsqp", "sink", 1, SINK),
    ("xmsin", "sink", 2, SINK),
    ("xmsqn", "sink", 3, SINK),
]
PHASES = ["ip", "qp", "in", "qn"]

# Half-width dummies at both row ends, every terminal on vss
DUMMIES = [
    ("follower", -1, {"w": "10u", "l": "0.25u", "ng": "2"}),
    ("sink", -1, {"w": "17u", "l": "1u", "ng": "2"}),
    ("follower", +1, {"w": "10u", "l": "0.25u", "ng": "2"}),
    ("sink", +1, {"w": "17u", "l": "1u", "ng": "2"}),
]

# ACROSS THE ROW, BOTTOM TO TOP
VSS_RAIL = (0.5, 2.5)
TAP_V = 1.0
VBN_V = 3.4
VBN_WIDTH = 0.6
SINK_V = 4.6  # the sink's active starts here
OUT_STRAP = (SINK_V + 8.8, SINK_V + 9.8)  # between the sink's drains and the follower's sources
FOLLOWER_V = OUT_STRAP[1] + 0.3
INPUT_VIA_V = FOLLOWER_V + 6.1
VDD_RAIL = (FOLLOWER_V + 6.8, FOLLOWER_V + 8.8)
TOP = VDD_RAIL[1] + 0.5

# ALONG THE ROW
PITCH = 7.0
FINGER_PITCH = {"follower": 0.63, "sink": 1.38}  # contact strip pitch for each length
STRIP_HALF = 0.08
OUT_WIDTH = 1.0  # the output wires carry the 1 pF load's current
INPUT_WIDTH = 0.4
SPINE_GAP = 0.6  # from the dummies' outer edge to the vss spine
EDGE_GAP = 0.5


def fingers(parameters):
    return int(parameters["ng"])


def device_width(role, parameters):
    return FINGER_PITCH[role] * fingers(parameters) + 0.3


def strap_strips(box, positions, drains, sources):
    """Each contact strip on Metal1 over its span, drains on odd strips and sources on even ones."""
    for index, x in enumerate(positions):
        low, high = drains if index % 2 else sources
        box("Metal1", x - STRIP_HALF, low, x + STRIP_HALF, high)


def strips(role, parameters, left):
    """Centres of the contact strips, sources on even indices and drains on odd ones."""
    return [left + 0.15 + index * FINGER_PITCH[role] for index in range(fingers(parameters) + 1)]


def main():
    drawing = Drawing()
    top = drawing.layout.create_cell("ppf_follower")
    gate_contact = drawing.device("via_stack", {"b_layer": "GatPoly", "t_layer": "Metal1", "vn_columns": 1, "vn_rows": 1})

    def box(layer, *corners):
        drawing.box(top, layer, *corners)

    centres = [index * PITCH for index in range(len(PHASES))]

    # The dummies keep the real devices' spacing, so the end columns see the same neighbours.
    real = {"follower": FOLLOWER, "sink": SINK}
    outer = {}
    for role, side, parameters in DUMMIES:
        end = centres[0 if side < 0 else -1] + side * device_width(role, real[role]) / 2
        gap = PITCH - device_width(role, real[role])
        outer[(role, side)] = end + side * (gap + device_width(role, parameters))
    spine = {-1: min(outer.values()) - SPINE_GAP, +1: max(outer.values()) + SPINE_GAP}
    left, right = spine[-1] - EDGE_GAP, spine[+1] + EDGE_GAP

    def follower_gate(strip_positions, contact_x):
        box("GatPoly", strip_positions[0] + 0.19, FOLLOWER_V + 5.18, strip_positions[-1] - 0.19, FOLLOWER_V + 5.6)
        drawing.place(top, gate_contact, contact_x, FOLLOWER_V + 5.63)

    def sink_gate(strip_positions, contact_xs):
        box("GatPoly", strip_positions[0] + 0.19, SINK_V - 0.6, strip_positions[-1] - 0.19, SINK_V - 0.18)
        for x in contact_xs:
            drawing.place(top, gate_contact, x, SINK_V - 0.63)

    # FOLLOWERS AND SINKS
    for name, role, column, parameters in DEVICES:
        centre = centres[column]
        origin = centre - device_width(role, parameters) / 2
        positions = strips(role, parameters, origin)
        if role == "follower":
            drawing.place(top, drawing.device("nmos", parameters), origin, FOLLOWER_V)
            strap_strips(box, positions, drains=(FOLLOWER_V + 5.0, VDD_RAIL[0]), sources=(OUT_STRAP[1], FOLLOWER_V))
            follower_gate(positions, centre)
            box("Metal1", centre - 0.15, FOLLOWER_V + 5.63, centre + 0.15, INPUT_VIA_V)
        else:
            drawing.place(top, drawing.device("nmos", parameters), origin, SINK_V)
            strap_strips(box, positions, drains=(SINK_V + 8.5, OUT_STRAP[0]), sources=(VSS_RAIL[1], SINK_V))
            drains = positions[1::2]
            sink_gate(positions, drains)
            for x in drains:
                box("Metal1", x - 0.15, VBN_V, x + 0.15, SINK_V - 0.63)
                drawing.via(top, x, VBN_V, 1, 2)

    # INPUTS AND OUTPUTS
    # Every phase has the same stub, vias and strap, with the output stub over its own sink.
    for phase, centre in zip(PHASES, centres):
        drawing.via(top, centre, INPUT_VIA_V, 1, 2)
        box("Metal2", centre - INPUT_WIDTH / 2, INPUT_VIA_V - 0.2, centre + INPUT_WIDTH / 2, TOP)
        drawing.label(top, "Metal2", f"in{phase}", centre, TOP - 0.2)

        box("Metal1", centre - 1.6, OUT_STRAP[0], centre + 1.6, OUT_STRAP[1])
        strap_v = (OUT_STRAP[0] + OUT_STRAP[1]) / 2
        box("Metal2", centre - OUT_WIDTH / 2, OUT_STRAP[0], centre + OUT_WIDTH / 2, OUT_STRAP[1])
        for du in (-0.25, 0.25):
            for dv in (-0.25, 0.25):
                box("Via1", centre + du - 0.095, strap_v + dv - 0.095, centre + du + 0.095, strap_v + dv + 0.095)
                box("Via2", centre + du - 0.095, strap_v + dv - 0.095, centre + du + 0.095, strap_v + dv + 0.095)
        box("Metal3", centre - OUT_WIDTH / 2, 0.0, centre + OUT_WIDTH / 2, OUT_STRAP[1])
        drawing.label(top, "Metal3", f"out{phase}", centre, 0.2)

    # DUMMIES
    # All strips and the gate reach vss, the sink dummy's straight down to the rail and the
    # follower dummy's through a bar above its gate and a spine outside the row.
    for role, side, parameters in DUMMIES:
        width = device_width(role, parameters)
        origin = outer[(role, side)] if side < 0 else outer[(role, side)] - width
        positions = strips(role, parameters, origin)
        middle = positions[len(positions) // 2]
        if role == "follower":
            drawing.place(top, drawing.device("nmos", parameters), origin, FOLLOWER_V)
            for x in positions:
                box("Metal1", x - STRIP_HALF, FOLLOWER_V + 5.0, x + STRIP_HALF, INPUT_VIA_V + 0.15)
            follower_gate(positions, middle)
            box("Metal1", min(spine[side], positions[0]) - 0.15, INPUT_VIA_V - 0.15,
                max(spine[side], positions[-1]) + 0.15, INPUT_VIA_V + 0.15)
            box("Metal1", spine[side] - 0.15, VSS_RAIL[1], spine[side] + 0.15, INPUT_VIA_V + 0.15)
        else:
            drawing.place(top, drawing.device("nmos", parameters), origin, SINK_V)
            for x in positions:
                box("Metal1", x - STRIP_HALF, VSS_RAIL[1], x + STRIP_HALF, SINK_V)
            sink_gate(positions, [positions[1]])
            box("Metal1", positions[1] - 0.15, VSS_RAIL[1], positions[1] + 0.15, SINK_V - 0.63)

    # RAILS, BIAS LINE AND SUBSTRATE TIE
    box("Metal1", left, VSS_RAIL[0], right, VSS_RAIL[1])
    box("Metal1", left, VDD_RAIL[0], right, VDD_RAIL[1])
    box("Metal2", left, VBN_V - VBN_WIDTH / 2, right, VBN_V + VBN_WIDTH / 2)
    tap_width = snap(right - left - 2.0)
    drawing.place(top, drawing.device("ptap1", {"w": f"{tap_width:g}u", "l": "1u"}), left + 1.0, TAP_V)
    drawing.label(top, "Metal1", "vss", left + 0.3, sum(VSS_RAIL) / 2)
    drawing.label(top, "Metal1", "vdd", left + 0.3, sum(VDD_RAIL) / 2)
    drawing.label(top, "Metal2", "vbn", left + 0.3, VBN_V)

    top.transform(db.DTrans(db.DVector(-left, 0.0)))  # origin at the lower left corner
    drawing.write(top)


if __name__ == "__main__":
    main()

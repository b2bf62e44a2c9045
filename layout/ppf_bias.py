from drawing import Drawing, db, snap

# ROWS
# Entries run left to right as (name, kind, sizes, nets). A MOS is (w, l, ng) with nets
# (drain, gate, source), and its strips alternate source and drain from the left. A resistor
# segment is (w, l) with nets (top end, bottom end), a MIM (w, l) with (top plate, bottom plate).
# None leaves a gap between groups.
PTAP = ("tap", "ptap1", None, ("vss",))
NTAP = ("tap", "ntap1", None, ("vdd",))
NMOS_DUMMY = ("dummy", "nmos", (9, 1, 1), ("vss", "vss", "vss"))
CORE = {
    "xm1": ((18, 1, 2), ("vn", "vn", "vss")),
    "xm2": ((18, 1, 2), ("vm2", "vn", "sb")),  # a quarter of M2 a unit
    "xmc2": ((18, 1, 2), ("vpb", "vcc", "vm2")),
}
CORE_ORDER = ["xmc2", "xmc2", "xm2", "xm2", "xm1", "xm2", "xm2", "xmc2", "xmc2"]

NMOS_ROW = [
    PTAP,
    NMOS_DUMMY,
    *[(name, "nmos", *CORE[name]) for name in CORE_ORDER],
    NMOS_DUMMY,
    PTAP,
    ("xmt1", "nmos", (9, 1, 1), ("sr1", "vbn", "vss")),
    ("xmt2", "nmos", (9, 1, 1), ("sr2", "vbn", "vss")),
    ("xmp1", "nmos", (10, 0.5, 2), ("vcm", "vcm", "sr1")),
    ("xmp2", "nmos", (10, 0.5, 2), ("vcm", "vcm", "sr2")),
    ("xmr", "nmos", (8, 1, 1), ("sref", "gr", "vss")),
    PTAP,
    ("xmon", "nmos", (2.25, 1, 1), ("vpo", "vn", "vss")),
    ("xmla", "nmos", (2, 2, 1), ("oa", "oa", "vss")),
    ("xmlb", "nmos", (2, 2, 1), ("gr", "oa", "vss")),
    ("xmdc", "nmos", (9, 0.5, 2), ("vcd", "vcd", "vss")),
    ("xms2", "nmos", (4, 0.5, 1), ("st", "vn", "vss")),
    ("xms3", "nmos", (1, 0.5, 1), ("vpb", "st", "vn")),  # start-up injector
    PTAP,
]

# Each load side is a serpentine of four segments, mirrored about the row's middle.
RL = (2, 16.60)
RS = (2, 17.3)
RB = (2, 22)
RESISTOR_ROW = [
    ("dummy", "rppd", RL, ("vss", "vss")),
    ("xrl1a", "rppd", RL, ("vdd", "rl1a")),
    ("xrl1b", "rppd", RL, ("rl1b", "rl1a")),
    ("xrl1c", "rppd", RL, ("rl1b", "rl1c")),
    ("xrl1d", "rppd", RL, ("vcm", "rl1c")),
    ("xrl2d", "rppd", RL, ("vcm", "rl2c")),
    ("xrl2c", "rppd", RL, ("rl2b", "rl2c")),
    ("xrl2b", "rppd", RL, ("rl2b", "rl2a")),
    ("xrl2a", "rppd", RL, ("vdd", "rl2a")),
    ("dummy", "rppd", RL, ("vss", "vss")),
    None,
    ("dummy", "rppd", RS, ("vss", "vss")),
    ("xrsa", "rppd", RS, ("sr1", "rsa")),
    ("xrsb", "rppd", RS, ("rsb", "rsa")),
    ("xrsc", "rppd", RS, ("rsb", "rsc")),
    ("xrsd", "rppd", RS, ("sr2", "rsc")),
    ("dummy", "rppd", RS, ("vss", "vss")),
    None,
    ("dummy", "rppd", RB, ("vss", "vss")),
    ("xrb", "rppd", RB, ("sb", "vss")),
    ("dummy", "rppd", RB, ("vss", "vss")),
    None,
    ("xrc", "rppd", (1, 18), ("vcc", "rc")),  # xrc and xrf each in two halves
    ("xrc", "rppd", (1, 18), ("vcd", "rc")),
    ("xrf", "rppd", (1, 20), ("gr", "rf")),
    ("xrf", "rppd", (1, 20), ("vbn", "rf")),
    None,
    ("xcc", "cmim", (7, 7), ("gr", "sref")),
]

AMPLIFIER_ROW = [
    NTAP,
    ("xms1", "pmos", (0.15, 20, 1), ("st", "vss", "vdd")),
    ("xmpu", "pmos", (2.4, 2, 1), ("gr", "vpb", "vdd")),
    NTAP,
    ("xmod", "pmos", (40, 1, 8), ("vpo", "vpo", "vdd")),
    ("xmot", "pmos", (80, 1, 16), ("ot", "vpo", "vdd")),
    ("xmoa", "pmos", (40, 0.5, 8), ("oa", "sref", "ot")),
    ("xmob", "pmos", (40, 0.5, 8), ("gr", "sr1", "ot")),
    NTAP,
]

# PMOS mirror in units of two fingers, each device twice in every row and at two row ends.
# Every point of a PMOS must lie within 20 um of a well tie, so a tie follows every second unit.
MIRROR = {"xm3": "vn", "xm4": "vpb", "xm5": "sref", "xm6": "vcc"}
MIRROR_ORDER = [
    ["xm3", "xm4", "xm5", "xm6", "xm6", "xm5", "xm4", "xm3"],
    ["xm4", "xm5", "xm6", "xm3", "xm3", "xm6", "xm5", "xm4"],
    ["xm5", "xm6", "xm3", "xm4", "xm4", "xm3", "xm6", "xm5"],
    ["xm6", "xm3", "xm4", "xm5", "xm5", "xm4", "xm3", "xm6"],
]
MIRROR_UNITS = [[(name, "pmos", (12, 4, 2), (MIRROR[name], "vpb", "vdd")) for name in order] for order in MIRROR_ORDER]
MIRROR_ROWS = [[NTAP, *units[0:2], NTAP, *units[2:4], NTAP, *units[4:6], NTAP, *units[6:8], NTAP] for units in MIRROR_UNITS]

ROWS = [NMOS_ROW, RESISTOR_ROW, AMPLIFIER_ROW, *MIRROR_ROWS]
FIRST_PMOS_ROW = 2

# SPACING
MOS_GAP = 0.4
TAP_GAP = 1.0
SEGMENT_GAP = 0.45  # between rppd outlines, so the bodies sit 0.85 um apart
GROUP_GAP = 2.0
EDGE = 2.0
TRACK_WIDTH = 0.4
RAIL_WIDTH = 1.0
TRACK_SPACE = 0.4
TRACK_END_SPACE = 0.6
TRUNK_PITCH = 1.0
WELL_MARGIN = 1.5  # the generated buried layer must cover the ntaps, so they sit well inside the well

# NETS
# Rails and lines that run the whole width, by channel and side: a channel lies below its row,
# and its lower side takes the row beneath it.
FULL_WIDTH = {("vss", 0, "upper"): RAIL_WIDTH, ("vbn", 0, "upper"): TRACK_WIDTH,
              ("vcm", 1, "lower"): TRACK_WIDTH, ("vdd", len(ROWS), "lower"): RAIL_WIDTH}
PORT_LABELS = {"vss": "left", "vdd": "left", "vbn": "right", "vcm": "right"}
INNER_LABELS = ["vn", "vpb", "sb", "sref", "sr1"]


def unique_boxes(cell, layer):
    boxes = set()
    shapes = cell.begin_shapes_rec(layer)
    while not shapes.at_end():
        boxes.add(shapes.shape().dbbox().transformed(shapes.dtrans()))
        shapes.next()
    return sorted(boxes, key=lambda box: (box.left, box.bottom))


class Row:
    """One row drawn in its own cell from y = 0, with the pins that leave it up and down."""

    def __init__(self, drawing, index, entries):
        self.drawing = drawing
        self.cell = drawing.layout.create_cell(f"ppf_bias_row{index}")
        self.up = []  # (x, y, net, layer, width)
        self.down = []
        self.outlines = []
        x = 0.0
        previous = None
        for entry in entries:
            if entry is None:
                x += GROUP_GAP
                previous = None
                continue
            kind = entry[1]
            if previous is not None:
                if "tap" in kind or "tap" in previous:
                    x += TAP_GAP
                elif kind == "rppd" and previous == "rppd":
                    x += SEGMENT_GAP
                else:
                    x += MOS_GAP
            x = self.draw(entry, x)
            previous = kind
        self.width = x
        self.top = max(box.top for box in self.outlines)
        self.bottom = min(box.bottom for box in self.outlines)

    def box(self, layer, *corners):
        self.drawing.box(self.cell, layer, *corners)

    def put(self, device, x, y):
        """Places a PCell variant with its outline's left edge at x and its origin at height y."""
        outline = device.dbbox()
        left = x - outline.left
        self.drawing.place(self.cell, device, left, y)
        self.outlines.append(outline.moved(left, y))
        return left, x + outline.width()

    def draw(self, entry, x):
        name, kind, sizes, nets = entry
        drawing = self.drawing
        if kind in ("ptap1", "ntap1"):
            left, right = self.put(drawing.device(kind, {"w": "1u", "l": "1u"}), x, 0)
            self.up.append((left + 0.5, 0.97, nets[0], "Metal1", 0.2))
            return right
        if kind == "rppd":
            width, length = sizes
            device = drawing.device("rppd", {"w": f"{width:g}u", "l": f"{length:g}u", "b": 0, "ps": "0.18u"})
            left, right = self.put(device, x, 0)
            self.up.append((left + width / 2, length + 0.43, nets[0], "Metal1", 0.2))
            self.down.append((left + width / 2, -0.43, nets[1], "Metal1", 0.2))
            return right
        if kind == "cmim":
            return self.draw_mim(sizes, nets, x)
        return self.draw_mos(kind, sizes, nets, x)

    def draw_mos(self, kind, sizes, nets, x):
        width, length, fingers = sizes
        device = self.drawing.device(kind, {"w": f"{width:g}u", "l": f"{length:g}u", "ng": str(fingers)})
        left, right = self.put(device, x, 0)
        drain, gate, source = nets
        strips = unique_boxes(device, self.drawing.layers["Metal1"])
        for index, strip in enumerate(strips):
            self.up.append((left + strip.center().x, strip.top, drain if index % 2 else source, "Metal1", 0.16))

        # gate strap under the finger ends, contacted in its middle
        poly = unique_boxes(device, self.drawing.layers["GatPoly"])
        middle = left + (poly[0].left + poly[-1].right) / 2
        if fingers > 1:
            self.box("GatPoly", left + poly[0].left, -0.6, left + poly[-1].right, poly[0].bottom)
        else:
            self.box("GatPoly", middle - 0.15, -0.6, middle + 0.15, poly[0].bottom)
        contact = self.drawing.device("via_stack", {"b_layer": "GatPoly", "t_layer": "Metal1", "vn_columns": 1, "vn_rows": 1})
        self.drawing.place(self.cell, contact, middle, -0.63)
        self.outlines.append(db.DBox(middle - 0.15, -0.78, middle + 0.15, -0.48))
        self.down.append((middle, -0.71, gate, "Metal1", 0.2))
        return right

    def draw_mim(self, sizes, nets, x):
        """The top plate leaves upwards through a top via beside the bottom plate, the bottom plate downwards on Metal5."""
        width, length = sizes
        device = self.drawing.device("cmim", {"w": f"{width:g}u", "l": f"{length:g}u"})
        left, right = self.put(device, x, 0.6)
        plate = self.drawing.top_plate(device).moved(left, 0.6)
        centre = left + width / 2
        via_y = snap(0.6 + length + 0.6 + 0.21 + 0.4)
        self.box("TopMetal1", centre - 0.82, plate.top - 1.0, centre + 0.82, via_y)
        self.drawing.top_via(self.cell, centre, via_y)
        self.outlines.append(db.DBox(centre - 0.82, 0, centre + 0.82, via_y + 0.82))
        self.up.append((centre, via_y, nets[0], "Metal5", 0.4))
        self.down.append((centre, 0, nets[1], "Metal5", 0.4))
        return right


def pack(tracks):
    """Left-edge packing of one channel side's tracks into slots, nearest the row first."""
    slots = []
    for left, right, net in sorted(tracks):
        for slot in slots:
            if slot[-1][1] + TRACK_END_SPACE <= left:
                slot.append((left, right, net))
                break
        else:
            slots.append([(left, right, net)])
    return slots


def main():
    drawing = Drawing()
    top = drawing.layout.create_cell("ppf_bias")
    rows = [Row(drawing, index, entries) for index, entries in enumerate(ROWS)]
    width = snap(max(row.width for row in rows) + 2 * EDGE)
    offsets = [snap((width - row.width) / 2) for row in rows]

    # CHANNEL SIDES
    # Every pin runs on Metal1 (Metal5 for the MIM) straight up or down to its net's Metal2 track in
    # the channel beside its row, so no two wires of a layer ever cross.
    sides = {}  # (channel, side) -> {net: [pins]}
    for index, row in enumerate(rows):
        for key, pins in (((index + 1, "lower"), row.up), ((index, "upper"), row.down)):
            for x, y, net, layer, stub in pins:
                sides.setdefault(key, {}).setdefault(net, []).append((offsets[index] + x, y, layer, stub))
    for net, channel, side in FULL_WIDTH:
        sides.setdefault((channel, side), {}).setdefault(net, [])

    # TRUNKS
    # A net on more than one channel side gets a Metal3 trunk of its own column, near its pins.
    places = {}
    for key, nets in sides.items():
        for net in nets:
            places.setdefault(net, []).append(key)
    blocked = [x + offsets[1] for x, _, _, layer, _ in rows[1].up if layer == "Metal5"]
    columns = [snap(EDGE + index * TRUNK_PITCH) for index in range(int((width - 2 * EDGE) / TRUNK_PITCH) + 1)]
    columns = [x for x in columns if all(abs(x - mim) > 1.2 for mim in blocked)]
    trunk = {}
    for net in sorted(places, key=lambda net: -len(places[net])):
        if len(places[net]) < 2:
            continue
        pins = [pin[0] for key in places[net] for pin in sides[key][net]]
        wanted = sum(pins) / len(pins) if pins else width / 2
        trunk[net] = min(columns, key=lambda x: abs(x - wanted))
        columns.remove(trunk[net])

    # TRACKS
    slots = {}
    for key, nets in sides.items():
        tracks, full = [], []
        for net, pins in nets.items():
            if (net, *key) in FULL_WIDTH:
                full.append([(0, width, net)])
                continue
            xs = [pin[0] for pin in pins] + ([trunk[net]] if net in trunk else [])
            tracks.append((min(xs) - 0.2, max(xs) + 0.2, net))
        full.sort(key=lambda slot: FULL_WIDTH[(slot[0][2], *key)])
        slots[key] = pack(tracks) + full

    # STACK
    # Upwards: a channel's lower side from the row beneath, its upper side outermost first, then the row.
    track_y = {}  # (channel, side, net) -> y
    bases = []
    cursor = 0.0
    for channel in range(len(rows) + 1):
        lower = slots.get((channel, "lower"), [])
        upper = slots.get((channel, "upper"), [])
        for side, ordered in (("lower", lower), ("upper", upper[::-1])):
            for slot in ordered:
                thickness = FULL_WIDTH.get((slot[0][2], channel, side), TRACK_WIDTH)
                centre = cursor + thickness / 2
                for left, right, net in slot:
                    drawing.box(top, "Metal2", left, centre - thickness / 2, right, centre + thickness / 2)
                    track_y[(channel, side, net)] = centre
                cursor += thickness + TRACK_SPACE
        if channel < len(rows):
            bases.append(snap(cursor - rows[channel].bottom))
            cursor = bases[-1] + rows[channel].top + TRACK_SPACE
    height = snap(cursor - TRACK_SPACE)

    for row, x, y in zip(rows, offsets, bases):
        drawing.place(top, row.cell, x, y)

    # STUBS
    for (channel, side), nets in sides.items():
        base = bases[channel - 1] if side == "lower" else bases[channel] if channel < len(rows) else 0
        for net, pins in nets.items():
            y = track_y[(channel, side, net)]
            for x, pin_y, layer, stub in pins:
                drawing.box(top, layer, x - stub / 2, base + pin_y, x + stub / 2, y)
                drawing.via(top, x, y, 1 if layer == "Metal1" else 2, 2 if layer == "Metal1" else 5)

    # TRUNK COLUMNS
    for net, x in trunk.items():
        ys = [y for (channel, side, name), y in track_y.items() if name == net]
        drawing.box(top, "Metal3", x - 0.2, min(ys) - 0.2, x + 0.2, max(ys) + 0.2)
        for y in ys:
            drawing.via(top, x, y, 2, 3)

    # WELL
    pmos = [(box.moved(offsets[index], bases[index])) for index in range(FIRST_PMOS_ROW, len(rows)) for box in rows[index].outlines]
    drawing.box(top, "NWell", min(box.left for box in pmos) - WELL_MARGIN, bases[FIRST_PMOS_ROW] - WELL_MARGIN,
                max(box.right for box in pmos) + WELL_MARGIN, max(box.top for box in pmos) + WELL_MARGIN)

    # LABELS
    for (channel, side, net), y in track_y.items():
        if PORT_LABELS.get(net) and (net, channel, side) in FULL_WIDTH:
            drawing.label(top, "Metal2", net, 0.5 if PORT_LABELS[net] == "left" else width - 0.5, y)
    for net in INNER_LABELS:
        channel, side = places[net][0]
        y = track_y[(channel, side, net)]
        left = min(pin[0] for pin in sides[(channel, side)][net])
        drawing.label(top, "Metal2", net, left, y)

    drawing.write(top)


if __name__ == "__main__":
    main()

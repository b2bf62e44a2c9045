from collections import defaultdict
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "extracted" / "ppf_array.spice"
GDS = ROOT / "build" / "gds" / "ppf_array.gds"
LAG = {"ip": "qp", "qp": "in", "in": "qn", "qn": "ip"}
SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}
MIM_LAYER = (36, 0)


def number(text):
    text = text.lower()
    if text[-1] in SCALE:
        return float(text[:-1]) * SCALE[text[-1]]
    return float(text)


def read(path):
    """Every extracted capacitor that is not a device, as total[net] and coupling[(net, net)], and the band switches' fingers."""
    total, coupling = defaultdict(float), defaultdict(float)
    fingers = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0].upper().startswith("C"):
            first, second, value = fields[1], fields[2], number(fields[3])
            total[first] += value
            total[second] += value
            coupling[frozenset((first, second))] += value
        elif fields[0].upper().startswith("X") and len(fields) > 5 and fields[2] == "band" and fields[5].endswith("mos"):
            values = dict(field.split("=", 1) for field in fields[6:] if "=" in field)
            fingers.append((fields[1], fields[3], values))
    return total, coupling, fingers


def spread(values):
    mean = sum(values) / len(values)
    return 100 * (max(values) - min(values)) / mean


def junctions(fingers, net):
    """Summed junction area (pm2) and perimeter (um) that the band switch's fingers put on a net."""
    area = perimeter = 0.0
    for drain, source, values in fingers:
        for node, side in ((drain, "d"), (source, "s")):
            if node == net:
                area += number(values[f"a{side}"]) * 1e12
                perimeter += number(values[f"p{side}"]) * 1e6
    return area, perimeter


def main():
    total, coupling, fingers = read(NETLIST)

    # ARMS
    print("| arm | out (fF) | lag (fF) | half (fF) | out to lag (fF) | half to lag (fF) | out to half (fF) |")
    print("|---|---|---|---|---|---|---|")
    summary = []
    for stage in range(1, 5):
        columns = defaultdict(list)
        for phase, lag in LAG.items():
            out, lag_net, half = f"out{stage}{phase}", f"in{stage}{lag}", f"xarm{stage}{phase}_half"
            row = {
                "out": total[out], "lag": total[lag_net], "half": total[half],
                "out_lag": coupling[frozenset((out, lag_net))],
                "half_lag": coupling[frozenset((half, lag_net))],
                "out_half": coupling[frozenset((out, half))],
            }
            for key, value in row.items():
                columns[key].append(value * 1e15)
            print(f"| {stage}{phase} | " + " | ".join(f"{value * 1e15:.2f}" for value in row.values()) + " |")
        summary.append((stage, columns))
    print()

    # STAGES
    print("| network | out to lag mean (fF) | half to lag mean (fF) | out spread (%) | lag spread (%) | out to lag spread (%) |")
    print("|---|---|---|---|---|---|")
    for stage, columns in summary:
        mean = {key: sum(values) / len(values) for key, values in columns.items()}
        print(f"| {stage} | {mean['out_lag']:.2f} | {mean['half_lag']:.2f} | {spread(columns['out']):.1f} "
              f"| {spread(columns['lag']):.1f} | {spread(columns['out_lag']):.1f} |")
    print()

    # BAND SWITCH
    area, perimeter = junctions(fingers, "out1ip")
    print(f"band switch of arm 1ip: {len([f for f in fingers if 'out1ip' in f[:2]])} fingers, "
          f"{area:.2f} pm2 and {perimeter:.2f} um of junction on out, "
          "{:.2f} pm2 and {:.2f} um on half".format(*junctions(fingers, "xarm1ip_half")))
    print(f"band line: {total['band'] * 1e15:.1f} fF, bandn line: {total['bandn'] * 1e15:.1f} fF")

    layout = db.Layout()
    layout.read(str(GDS))
    top = layout.cell("ppf_array")
    box = top.dbbox()
    mim = db.Region(top.begin_shapes_rec(layout.layer(*MIM_LAYER))).area() * layout.dbu ** 2
    print()
    print(f"array: {box.width():.1f} x {box.height():.1f} um, {box.area() * 1e-6:.4f} mm2, MIM {mim * 1e-6:.4f} mm2")


if __name__ == "__main__":
    main()

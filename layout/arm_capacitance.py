from collections import defaultdict
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "extracted" / "ppf_array.spice"
GDS = ROOT / "build" / "gds" / "ppf_array.gds"
LAG = {"ip": "qp", "qp": "in", "in": "qn", "qn": "ip"}
SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9}


def farads(text):
    text = text.lower()
    if text[-1] in SCALE:
        return float(text[:-1]) * SCALE[text[-1]]
    return float(text)


def wiring(path):
    """Every extracted capacitor that is not a device, as total[net] and coupling[(net, net)]."""
    total, coupling = defaultdict(float), defaultdict(float)
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields or not fields[0].upper().startswith("C"):
            continue
        first, second, value = fields[1], fields[2], farads(fields[3])
        total[first] += value
        total[second] += value
        coupling[frozenset((first, second))] += value
    return total, coupling


def spread(values):
    mean = sum(values) / len(values)
    return 100 * (max(values) - min(values)) / mean


def main():
    total, coupling = wiring(NETLIST)
    print("| arm | out (fF) | lag (fF) | out to lag (fF) |")
    print("|---|---|---|---|")
    summary = []
    for stage in range(1, 5):
        outs, lags, couplings = [], [], []
        for phase, lag in LAG.items():
            out, lag_net = f"out{stage}{phase}", f"in{stage}{lag}"
            outs.append(total[out] * 1e15)
            lags.append(total[lag_net] * 1e15)
            couplings.append(coupling[frozenset((out, lag_net))] * 1e15)
            print(f"| {stage}{phase} | {outs[-1]:.1f} | {lags[-1]:.1f} | {couplings[-1]:.2f} |")
        summary.append((stage, spread(outs), spread(lags), spread(couplings)))
    print()
    print("| network | out spread (%) | lag spread (%) | out to lag spread (%) |")
    print("|---|---|---|---|")
    for stage, out, lag, couple in summary:
        print(f"| {stage} | {out:.1f} | {lag:.1f} | {couple:.1f} |")

    layout = db.Layout()
    layout.read(str(GDS))
    box = layout.cell("ppf_array").dbbox()
    print()
    print(f"array: {box.width():.1f} x {box.height():.1f} um, {box.area() * 1e-6:.4f} mm2")


if __name__ == "__main__":
    main()

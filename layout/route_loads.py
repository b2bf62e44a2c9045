import argparse
import re
import sys
from collections import defaultdict
from decimal import Decimal
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build" / "extracted"
TOP = ROOT / "cells" / "patpoly.spice"
OUTPUT = ROOT / "build" / "route_loads.spice"
MACRO = "patpoly"
LEAVES = ("ppf_array", "ppf_gm", "ppf_bias", "ppf_follower")
SUPPLIES = ("vdd", "vss")
SCALE = {"": Decimal(1), "a": Decimal("1e-18"), "f": Decimal("1e-15"), "p": Decimal("1e-12"),
         "n": Decimal("1e-9"), "u": Decimal("1e-6")}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([afpnu]?)", re.IGNORECASE)


class RouteError(Exception):
    pass


# NETLIST READING

def shown(path):
    try:
        return str(Path(path).resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def statements(path):
    """Each statement of a SPICE file with its line number, continuations joined and comments dropped."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise RouteError(f"cannot read {shown(path)}: {error.strerror}") from None
    joined = []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split(";", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise RouteError(f"{shown(path)}:{number}: continuation line with nothing to continue")
            joined[-1][1] += " " + line[1:].strip()
        else:
            joined.append([number, line])
    return [(number, line.lower()) for number, line in joined]


def farads(text):
    match = NUMBER.fullmatch(text)
    if not match:
        return None
    return Decimal(match[1]) * SCALE[match[2].lower()]


class Extraction:
    """The ports of one extracted cell and every net's total capacitance, whatever the other terminal."""

    def __init__(self, path, cell):
        self.path, self.cell = path, cell
        # Decimal sums are exact, so a route of exactly zero is never reported as a clamp through rounding.
        self.total = defaultdict(Decimal)
        subckts = []
        for number, line in statements(path):
            fields = line.split()
            if fields[0] == ".subckt":
                subckts.append(fields[1:])
            elif fields[0].startswith("c"):
                value = farads(fields[3]) if len(fields) == 4 else None
                if value is None:
                    raise RouteError(f"{shown(path)}:{number}: capacitor line not understood: {line!r}")
                first, second = fields[1], fields[2]
                self.total[first] += value
                if second != first:
                    self.total[second] += value
        if len(subckts) != 1 or subckts[0][0] != cell:
            names = ", ".join(subckt[0] for subckt in subckts) or "none"
            raise RouteError(f"{shown(path)} should hold exactly one .subckt {cell}, and holds {names}")
        self.ports = subckts[0][1:]

    def capacitance(self, net, purpose):
        if net not in self.total:
            raise RouteError(f"net {net} ({purpose}) has no capacitor in {shown(self.path)}")
        return self.total[net]


class Top:
    """The macro's ports, its leaf instances and the nets between them, from cells/patpoly.spice."""

    def __init__(self, path):
        self.path = path
        self.ports, self.instances = None, []
        for number, line in statements(path):
            fields = line.split()
            if fields[0] == ".subckt" and fields[1] == MACRO:
                self.ports = fields[2:]
            elif fields[0].startswith(".ends"):
                continue
            elif fields[0].startswith("x") and fields[-1] in LEAVES:
                self.instances.append((fields[0], fields[-1], fields[1:-1]))
            else:
                # an ideal element here would be counted on top of the extracted routes
                raise RouteError(f"{shown(path)}:{number}: not a leaf instance: {line!r}")
        if self.ports is None:
            raise RouteError(f"no .subckt {MACRO} in {shown(path)}")

    def nets(self):
        """Every net but the supplies, ports in their order first and then the internal nets as they appear."""
        order = list(self.ports)
        for _, _, nodes in self.instances:
            order += [node for node in nodes if node not in order]
        return [net for net in order if net not in SUPPLIES]

    def leaf_ports(self, net):
        return [(instance, cell, port_index) for instance, cell, nodes in self.instances
                for port_index, node in enumerate(nodes) if node == net]


# ROUTE LOADS

class Route:
    def __init__(self, net, macro, leaves):
        self.net, self.macro, self.leaves = net, float(macro), float(leaves)
        self.capacitance = float(max(macro - leaves, 0))
        self.clamped = macro < leaves


def route_loads(extracted=EXTRACTED, top_path=TOP):
    extracted = Path(extracted)
    top = Top(top_path)
    macro = Extraction(extracted / f"{MACRO}.spice", MACRO)
    if macro.ports != top.ports:
        raise RouteError(f"the ports of {shown(macro.path)} are not those of {shown(top_path)}: "
                         f"{' '.join(macro.ports)} against {' '.join(top.ports)}")
    leaves = {cell: Extraction(extracted / f"{cell}.spice", cell) for cell in sorted({cell for _, cell, _ in top.instances})}
    for instance, cell, nodes in top.instances:
        if len(nodes) != len(leaves[cell].ports):
            raise RouteError(f"{instance} binds {len(nodes)} nets, and {cell} in {shown(leaves[cell].path)} has {len(leaves[cell].ports)} ports")

    routes = []
    for net in top.nets():
        total = macro.capacitance(net, "top level")
        inside = Decimal(0)
        for instance, cell, port_index in top.leaf_ports(net):
            port = leaves[cell].ports[port_index]
            inside += leaves[cell].capacitance(port, f"port of {instance} on {net}")
        routes.append(Route(net, total, inside))
    sources = [macro.path, *(leaf.path for leaf in leaves.values()), Path(top_path)]
    return routes, sources


def netlist_text(routes, sources):
    nets = [route.net for route in routes]
    lines = ["* Generated by layout/route_loads.py from these files, not to be edited:"]
    lines += [f"*   {shown(path)}" for path in sources]
    lines += ["* Each net's capacitance in the macro's extraction less that of the leaf ports on it, lumped to vss.",
              f".subckt patpoly_routes vss {' '.join(nets[:12])}"]
    lines += [f"+ {' '.join(nets[start:start + 12])}" for start in range(12, len(nets), 12)]
    lines += [f"croute_{route.net} {route.net} vss {route.capacitance:.6g}" for route in routes]
    lines.append(".ends patpoly_routes")
    return "\n".join(lines) + "\n"


def table(routes):
    rows = [f"{'net':<8} {'macro fF':>10} {'leaves fF':>10} {'route fF':>10}"]
    rows += [f"{route.net:<8} {route.macro * 1e15:10.3f} {route.leaves * 1e15:10.3f} {route.capacitance * 1e15:10.3f}"
             for route in routes]
    return "\n".join(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description="route loads of the macro's top level from its extraction and its leaves'")
    parser.add_argument("--extracted", type=Path, default=EXTRACTED, help="folder of patpoly.spice and the leaves' extractions")
    parser.add_argument("--top", type=Path, default=TOP, help="top-level netlist")
    parser.add_argument("--out", type=Path, default=OUTPUT, help="route loads netlist to write")
    args = parser.parse_args(argv)
    try:
        routes, sources = route_loads(args.extracted, args.top)
    except RouteError as error:
        print(f"route_loads: {error}", file=sys.stderr)
        return 1

    for route in routes:
        if route.clamped:
            print(f"clamped {route.net} to 0: {route.macro * 1e15:.3f} fF in the macro, {route.leaves * 1e15:.3f} fF in the leaves")
    print(table(routes))
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(netlist_text(routes, sources))
    print(f"{shown(args.out)}: {len(routes)} nets")
    return 0


if __name__ == "__main__":
    sys.exit(main())

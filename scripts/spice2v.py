#!/usr/bin/env python3
"""Structural Verilog from a standard-cell SPICE subcircuit."""
import argparse
import pathlib
import re
import sys

# kit supply pin: the rail it must reach
SUPPLY_PINS = {"VDD": "power", "VSS": "ground"}
NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")


class NetlistError(Exception):
    pass


def logical_lines(path):
    """SPICE lines with continuations joined and comments removed, with line numbers."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"{path}: {error.strerror}") from None
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = re.split(r"\s[;$]", raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"{path}:{number}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return lines


def kit_pins(path):
    """Pin order of every .subckt in the kit's SPICE library."""
    pins = {}
    for _, line in logical_lines(path):
        words = line.split()
        if words[0].lower() == ".subckt":
            pins[words[1].lower()] = [w for w in words[2:] if "=" not in w]
    if not pins:
        raise NetlistError(f"{path}: no .subckt found")
    return pins


def kit_directions(path):
    """Port directions of every module in the kit's Verilog models."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"{path}: {error.strerror}") from None
    modules = {}
    for match in re.finditer(r"\bmodule\s+(\w+)\s*\((.*?)\);(.*?)\bendmodule", text, re.S):
        name, body = match.group(1).lower(), match.group(3)
        directions = {}
        for kind, names in re.findall(r"\b(input|output|inout)\s+([\w\s,]+);", body):
            for pin in names.replace(",", " ").split():
                directions[pin] = kind
        modules[name] = directions
    if not modules:
        raise NetlistError(f"{path}: no module found")
    return modules


def read_subckt(path, name, pins, directions):
    """Ports and instances of one subcircuit, each instance checked against the kit."""
    ports, instances, inside, found = None, [], False, False
    for number, line in logical_lines(path):
        words = line.split()
        head = words[0].lower()
        where = f"{path}:{number}"
        if head == ".subckt":
            if words[1].lower() == name:
                ports, inside, found = words[2:], True, True
            continue
        if head == ".ends":
            inside = False
            continue
        if not inside:
            continue
        if head[0] != "x":
            raise NetlistError(f"{where}: only kit-cell instances are read here: {line}")
        if any("=" in w for w in words):
            raise NetlistError(f"{where}: a kit cell takes no parameters: {line}")
        cell, nodes = words[-1].lower(), words[1:-1]
        if cell not in pins:
            raise NetlistError(f"{where}: {cell} is not a cell of the kit's SPICE library")
        if cell not in directions:
            raise NetlistError(f"{where}: {cell} has no Verilog model")
        if len(nodes) != len(pins[cell]):
            raise NetlistError(f"{where}: {cell} has {len(pins[cell])} pins, "
                               f"the instance gives {len(nodes)}")
        for node in nodes:
            if not NAME.match(node):
                raise NetlistError(f"{where}: net name {node!r} is not a Verilog name")
        instances.append((words[0], cell, dict(zip(pins[cell], nodes)), where))
    if not found:
        raise NetlistError(f"{path}: no .subckt {name}")
    if inside:
        raise NetlistError(f"{path}: .subckt {name} has no .ends")
    if not instances:
        raise NetlistError(f"{path}: .subckt {name} has no instances")
    return ports, instances


def check_rails(ports, instances, rails):
    """Every kit supply pin on its own rail, both rails ports of the subcircuit."""
    if rails["power"] == rails["ground"]:
        raise NetlistError(f"power and ground are both {rails['power']}")
    for role, rail in rails.items():
        if rail not in ports:
            raise NetlistError(f"{role} rail {rail} is not a port of the subcircuit")
    for name, cell, pinmap, where in instances:
        for pin, role in SUPPLY_PINS.items():
            if pin not in pinmap:
                raise NetlistError(f"{where}: {cell} has no supply pin {pin}")
            if pinmap[pin] != rails[role]:
                raise NetlistError(f"{where}: {name} has {pin} on {pinmap[pin]}, "
                                   f"not on the {role} rail {rails[role]}")


def connect(ports, instances, directions, rails):
    """Module port directions and internal wires, with every net driven once."""
    for _, cell, pinmap, where in instances:
        for pin in pinmap:
            if pin not in SUPPLY_PINS and pin not in directions[cell]:
                raise NetlistError(f"{where}: pin {pin} of {cell} is not in its Verilog model")
    supplies = set(rails.values())
    drivers = {}
    for name, cell, pinmap, where in instances:
        for pin, node in pinmap.items():
            if pin in SUPPLY_PINS:
                continue
            if node in supplies:
                raise NetlistError(f"{where}: {name} ties signal pin {pin} to supply {node}")
            if directions[cell][pin] != "input":
                if node in drivers:
                    raise NetlistError(f"{where}: net {node} is driven by {drivers[node]} "
                                       f"and {name}")
                drivers[node] = name
    loads = {node for _, cell, pinmap, _ in instances for pin, node in pinmap.items()
             if pin not in SUPPLY_PINS and directions[cell][pin] == "input"}
    signals = [p for p in ports if p not in supplies]
    io = [(p, "output" if p in drivers else "input") for p in signals]
    for port, kind in io:
        if kind == "input" and port not in loads:
            raise NetlistError(f"port {port} is neither driven nor read")
    wires = sorted((drivers.keys() | loads) - set(signals))
    for wire in wires:
        if wire not in drivers:
            raise NetlistError(f"net {wire} is read but never driven")
    return io, wires


def verilog(module, source, io, wires, instances, rails):
    lines = [
        f"// {module}: kit-cell netlist of {source}",
        f"// Generated by scripts/spice2v.py from {source}; do not edit.",
        f"// Supply pins checked and left out: VDD on {rails['power']}, VSS on {rails['ground']}.",
        f"module {module} (",
        ",\n".join(f"  {kind:6s} wire {port}" for port, kind in io),
        ");",
    ]
    lines += [f"  wire {w};" for w in wires]
    for name, cell, pinmap, _ in instances:
        pins = ", ".join(f".{pin}({node})" for pin, node in pinmap.items()
                         if pin not in SUPPLY_PINS)
        lines.append(f"  {cell} {name} ({pins});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--spice", required=True, help="hand-written subcircuit file")
    parser.add_argument("--subckt", required=True, help="subcircuit name")
    parser.add_argument("--cells", required=True, help="kit SPICE library of the cells")
    parser.add_argument("--models", required=True, help="kit Verilog models of the cells")
    parser.add_argument("--power", required=True, help="subcircuit port of the VDD pins")
    parser.add_argument("--ground", required=True, help="subcircuit port of the VSS pins")
    parser.add_argument("--module", required=True, help="Verilog module name to write")
    parser.add_argument("--out", required=True, help="Verilog file to write")
    args = parser.parse_args()
    try:
        pins = kit_pins(args.cells)
        directions = kit_directions(args.models)
        ports, instances = read_subckt(args.spice, args.subckt.lower(), pins, directions)
        rails = {"power": args.power, "ground": args.ground}
        check_rails(ports, instances, rails)
        io, wires = connect(ports, instances, directions, rails)
    except NetlistError as error:
        print(f"spice2v: {error}", file=sys.stderr)
        return 1
    out = pathlib.Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    print(f"spice2v: VDD on {args.power} and VSS on {args.ground} at all {len(instances)} cells")
    out.write_text(verilog(args.module, args.spice, io, wires, instances, rails))
    print(f"spice2v: {len(instances)} cells of {args.spice} written to {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

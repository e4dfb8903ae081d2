"""Gate-level Verilog of kit cells written out as a SPICE subcircuit of the kit's cell views."""

import argparse
import re
import sys
from pathlib import Path

from karif.errors import MeasurementError

SUPPLY_PINS = ("VDD", "VSS")


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"\(\*.*?\*\)", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", " ", text)


def read_cell_pins(spice_text):
    """Pin order of every .subckt in a SPICE library, by cell name."""
    pins = {}
    lines = spice_text.replace("\n+", " ").splitlines()
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            pins[words[1]] = [word for word in words[2:] if "=" not in word]
    if not pins:
        raise MeasurementError("the cell library holds no .subckt")
    return pins


IDENTIFIER = r"(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)(?:\s*\[\d+\])?"


def net_name(text):
    """A Verilog net reference as a plain name: escapes dropped, bit selects as suffixes."""
    text = text.strip()
    if text.startswith("\\"):
        text = text[1:]
    text = re.sub(r"\s+", "", text)
    text = re.sub(r"\[(\d+)\]", r"_\1", text)
    return re.sub(r"[^A-Za-z0-9_]", "_", text)


def parse_module(text):
    """Ports, aliases and instances of the single module in a gate-level netlist."""
    text = strip_comments(text)
    header = re.search(r"\bmodule\s+(\S+)\s*\((.*?)\)\s*;", text, flags=re.S)
    if not header or "endmodule" not in text[header.end():]:
        raise MeasurementError("no complete module in the netlist")
    name = header.group(1)
    ports = [net_name(port) for port in header.group(2).split(",") if port.strip()]
    body = text[header.end():text.index("endmodule", header.end())]

    directions = {}
    assigns = []
    instances = []
    for statement in body.split(";"):
        statement = statement.strip()
        if not statement:
            continue
        keyword = statement.split()[0]
        if keyword in ("input", "output", "inout"):
            declared = re.sub(r"^\w+\s+(wire\s+)?", "", statement)
            if re.match(r"\[", declared):
                raise MeasurementError(f"bus port not supported: {statement}")
            for port in declared.split(","):
                directions[net_name(port)] = keyword
        elif keyword == "wire":
            continue
        elif keyword == "assign":
            match = re.fullmatch(rf"assign\s+({IDENTIFIER})\s*=\s*({IDENTIFIER}|1'b[01])", statement)
            if not match:
                raise MeasurementError(f"unreadable assign: {statement}")
            assigns.append((net_name(match.group(1)), match.group(2)))
        else:
            match = re.fullmatch(r"(\S+)\s+(\S+)\s*\((.*)\)", statement, flags=re.S)
            if not match:
                raise MeasurementError(f"unreadable statement: {statement[:60]}")
            connections = {}
            for pin, net in re.findall(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)", match.group(3)):
                connections[pin] = net
            if re.sub(r"\.\w+\s*\(\s*[^()]*?\s*\)|[\s,]", "", match.group(3)):
                raise MeasurementError(f"unreadable connections of {match.group(2)}")
            instances.append((match.group(1), net_name(match.group(2)), connections))

    missing = [port for port in ports if port not in directions]
    if missing:
        raise MeasurementError(f"ports without a direction: {', '.join(missing)}")
    return name, ports, assigns, instances


def to_spice(verilog_text, cell_pins, port_names, supplies=("VDDD", "VSS"), source=""):
    """The netlist as one .subckt. port_names maps each Verilog port to its SPICE name, in the
    order of the subcircuit's ports."""
    name, ports, assigns, instances = parse_module(verilog_text)
    power, ground = supplies
    if sorted(port_names) != sorted(ports):
        raise MeasurementError(f"ports given as {sorted(port_names)}, netlist has {sorted(ports)}")

    # net aliases from assign statements
    alias = {port: port_names[port] for port in ports}

    def resolve(net):
        seen = set()
        while net in alias and alias[net] != net:
            if net in seen:
                raise MeasurementError(f"assign loop at {net}")
            seen.add(net)
            net = alias[net]
        return net

    for left, right in assigns:
        target = {"1'b0": ground, "1'b1": power}.get(right) or resolve(net_name(right))
        left = resolve(left)
        if left == target:
            continue
        outer = set(port_names.values()) | {power, ground}
        if left in outer and target in outer:
            raise MeasurementError(f"assign joins two ports: {left} and {target}")
        if left in outer:
            alias[target] = left
        else:
            alias[left] = target

    taken = {}
    for spice_name in list(port_names.values()) + [power, ground]:
        key = spice_name.lower()
        if key in taken:
            raise MeasurementError(f"ports {taken[key]} and {spice_name} differ only in case")
        taken[key] = spice_name

    lines = [f"* {name} as kit cells{', from ' + source if source else ''}"]
    lines.append(f".subckt {name} {' '.join(port_names.values())} {power} {ground}")
    for cell, instance, connections in instances:
        if cell not in cell_pins:
            raise MeasurementError(f"{instance}: {cell} is not in the cell library")
        nodes = []
        for pin in cell_pins[cell]:
            if pin in SUPPLY_PINS:
                nodes.append(power if pin == "VDD" else ground)
                continue
            net = connections.pop(pin, "")
            if not net:
                nodes.append(f"open_{instance}_{pin}")
                continue
            node = {"1'b0": ground, "1'b1": power}.get(net) or resolve(net_name(net))
            owner = taken.setdefault(node.lower(), node)
            if owner != node:
                raise MeasurementError(f"nets {owner} and {node} differ only in case")
            nodes.append(node)
        if connections:
            raise MeasurementError(f"{instance}: {cell} has no pin {', '.join(connections)}")
        lines.append(f"x{instance} {' '.join(nodes)} {cell}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("verilog")
    parser.add_argument("library", help="the kit's standard-cell SPICE")
    parser.add_argument("output")
    parser.add_argument("--ports", required=True,
                        help="every port in subcircuit order, as NAME or VERILOG=SPICE")
    parser.add_argument("--supplies", default="VDDD,VSS")
    args = parser.parse_args(argv)

    try:
        verilog = Path(args.verilog).read_text()
        pins = read_cell_pins(Path(args.library).read_text())
        names = {}
        for pair in args.ports.split():
            port, _, spice_name = pair.partition("=")
            names[port] = spice_name or port
        netlist = to_spice(verilog, pins, names, tuple(args.supplies.split(",")), Path(args.verilog).name)
    except (MeasurementError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text(netlist)
    return 0


if __name__ == "__main__":
    sys.exit(main())

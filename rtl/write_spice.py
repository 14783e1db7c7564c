"""Write a Yosys JSON netlist of kit standard cells as an ngspice subcircuit."""

import argparse
import json
import re
import sys

SUPPLY_PINS = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
CONSTANTS = {"0": "VSS", "1": "VDD"}
SPARE_OUTPUTS = {"Q_N", "HI", "LO"}


def read_subckt_ports(path):
    ports = {}
    with open(path) as handle:
        text = re.sub(r"\n\+", " ", handle.read())
    for line in text.splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            ports[fields[1]] = fields[2:]
    return ports


def bit_names(name, width, offset, upto):
    if width == 1:
        return [name]
    # least significant first, as Yosys lists a port's bits
    indices = range(offset, offset + width)
    if upto:
        indices = reversed(indices)
    return [f"{name}{index}" for index in indices]


def net_names(module):
    names = {}
    port_bits = []
    for name, port in module["ports"].items():
        width = len(port["bits"])
        labels = bit_names(name, width, port.get("offset", 0), port.get("upto", 0))
        for bit, label in zip(port["bits"], labels):
            if bit in CONSTANTS or not isinstance(bit, int):
                sys.exit(f"port bit {label} is tied to a constant")
            if bit in names:
                sys.exit(f"ports {names[bit]} and {label} share one net")
            names[bit] = label
        port_bits.append(list(reversed(labels)))
    for name, net in module["netnames"].items():
        if net.get("hide_name"):
            continue
        width = len(net["bits"])
        labels = bit_names(name, width, net.get("offset", 0), net.get("upto", 0))
        for bit, label in zip(net["bits"], labels):
            if isinstance(bit, int) and bit not in names:
                names[bit] = re.sub(r"[^A-Za-z0-9_]", "_", label)
    return names, [label for labels in port_bits for label in labels]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist", help="Yosys write_json output")
    parser.add_argument("cells", help="kit SPICE netlist of the standard cells")
    parser.add_argument("output")
    parser.add_argument("--top", required=True)
    args = parser.parse_args()

    with open(args.netlist) as handle:
        module = json.load(handle)["modules"][args.top]
    subckt_ports = read_subckt_ports(args.cells)
    names, ports = net_names(module)

    def net(bit):
        if bit in CONSTANTS:
            return CONSTANTS[bit]
        if not isinstance(bit, int):
            sys.exit(f"undriven bit {bit!r} in the netlist")
        return names.setdefault(bit, f"net{bit}")

    lines = [f"* {args.top}, written from the Yosys netlist by rtl/write_spice.py",
             f".subckt {args.top} {' '.join(ports)} VDD VSS"]
    for number, cell in enumerate(module["cells"].values(), start=1):
        kind = cell["type"]
        if kind not in subckt_ports:
            sys.exit(f"cell {kind} is not a subcircuit of {args.cells}")
        connections = cell["connections"]
        pins = set(connections) | set(SUPPLY_PINS)
        unknown = pins - set(subckt_ports[kind])
        if unknown:
            sys.exit(f"{kind} has no SPICE port {sorted(unknown)}")
        nodes = []
        for pin in subckt_ports[kind]:
            if pin in SUPPLY_PINS:
                nodes.append(SUPPLY_PINS[pin])
            elif pin in connections:
                bits = connections[pin]
                if len(bits) != 1:
                    sys.exit(f"{kind} pin {pin} is {len(bits)} bits wide")
                nodes.append(net(bits[0]))
            elif pin in SPARE_OUTPUTS:
                nodes.append(f"spare{number}_{pin}")
            else:
                sys.exit(f"{kind} pin {pin} is not connected")
        lines.append(f"X{number} {' '.join(nodes)} {kind}")
    lines.append(f".ends {args.top}")

    with open(args.output, "w") as handle:
        handle.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()

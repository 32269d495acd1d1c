#!/usr/bin/env python3
"""Turns a flat gate-level Verilog netlist of sky130_fd_sc_hd cells into a SPICE subcircuit."""
import argparse
import os
import pathlib
import re
import sys

DEFAULT_KIT = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
SUPPLY_PINS = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
TOKEN = re.compile(r"""
    (?P<escaped>\\\S+)
  | (?P<constant>\d*'[bBhHdD][0-9a-fA-FxXzZ_]+)
  | (?P<number>\d+)
  | (?P<name>[A-Za-z_$][A-Za-z0-9_$]*)
  | (?P<symbol>[()\[\]{},.;:=])
  | (?P<space>\s+)
  | (?P<other>.)
""", re.VERBOSE)


class NetlistError(Exception):
    pass


def tokenize(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.DOTALL)
    text = re.sub(r"//[^\n]*", " ", text)
    tokens = []
    for match in TOKEN.finditer(text):
        kind = match.lastgroup
        if kind == "space":
            continue
        if kind == "other":
            raise NetlistError(f"unexpected character {match.group()!r}")
        value = match.group()
        if kind == "escaped":
            kind, value = "name", value[1:]
        tokens.append((kind, value))
    return tokens


class Parser:
    def __init__(self, tokens):
        self.tokens = tokens
        self.position = 0

    def peek(self):
        if self.position >= len(self.tokens):
            raise NetlistError("unexpected end of file")
        return self.tokens[self.position]

    def take(self, expected=None):
        kind, value = self.peek()
        if expected is not None and value != expected:
            raise NetlistError(f"expected {expected!r}, found {value!r}")
        self.position += 1
        return kind, value

    def name(self):
        kind, value = self.take()
        if kind != "name":
            raise NetlistError(f"expected a name, found {value!r}")
        return value

    def number(self):
        kind, value = self.take()
        if kind != "number":
            raise NetlistError(f"expected a number, found {value!r}")
        return int(value)

    def net(self):
        """One bit: a name, a bit select or a one-bit constant."""
        kind, value = self.take()
        if kind == "constant":
            width, _, digits = value.partition("'")
            level = digits[1:].replace("_", "")
            if (width and int(width) != 1) or level not in ("0", "1"):
                raise NetlistError(f"constant {value} is not a single 0 or 1")
            return ("const", level)
        if kind != "name":
            raise NetlistError(f"expected a net, found {value!r}")
        if self.peek()[1] == "[":
            self.take("[")
            index = self.number()
            self.take("]")
            return ("bit", value, index)
        return ("net", value)


def parse(text):
    parser = Parser(tokenize(text))
    parser.take("module")
    module = parser.name()
    ports = []
    if parser.peek()[1] == "(":
        parser.take("(")
        while parser.peek()[1] != ")":
            ports.append(parser.name())
            if parser.peek()[1] == ",":
                parser.take(",")
        parser.take(")")
    parser.take(";")

    directions, widths, assigns, instances = {}, {}, [], []
    while True:
        kind, word = parser.peek()
        if word == "endmodule":
            parser.take()
            break
        if word in ("input", "output", "inout", "wire"):
            parser.take()
            bits = None
            if parser.peek()[1] == "[":
                parser.take("[")
                high = parser.number()
                parser.take(":")
                low = parser.number()
                parser.take("]")
                bits = (high, low)
            while True:
                net = parser.name()
                if word != "wire":
                    directions[net] = word
                if bits is not None:
                    widths[net] = bits
                if parser.peek()[1] != ",":
                    break
                parser.take(",")
            parser.take(";")
        elif word == "assign":
            parser.take()
            target = parser.net()
            parser.take("=")
            source = parser.net()
            parser.take(";")
            assigns.append((target, source))
        elif kind == "name":
            cell = parser.take()[1]
            instance = parser.name()
            parser.take("(")
            pins = {}
            while parser.peek()[1] != ")":
                parser.take(".")
                pin = parser.name()
                if pin in pins:
                    raise NetlistError(f"{instance}: pin {pin} given twice")
                parser.take("(")
                pins[pin] = None if parser.peek()[1] == ")" else parser.net()
                parser.take(")")
                if parser.peek()[1] == ",":
                    parser.take(",")
            parser.take(")")
            parser.take(";")
            instances.append((cell, instance, pins))
        else:
            raise NetlistError(f"unexpected {word!r} in module {module}")
    if parser.position != len(parser.tokens):
        raise NetlistError("text after endmodule")

    for port in ports:
        if port not in directions:
            raise NetlistError(f"port {port} has no direction")
    return module, ports, widths, assigns, instances


def kit_ports(path):
    """Port order of every subcircuit in the kit's SPICE, continuation lines included."""
    ports = {}
    lines = pathlib.Path(path).read_text().splitlines()
    for number, line in enumerate(lines):
        if not line.lower().startswith(".subckt"):
            continue
        words = line.split()[1:]
        following = number + 1
        while following < len(lines) and lines[following].startswith("+"):
            words += lines[following][1:].split()
            following += 1
        ports[words[0]] = [word for word in words[1:] if "=" not in word]
    return ports


def spice_name(net):
    if net[0] == "const":
        return "VDD" if net[1] == "1" else "VSS"
    text = net[1] if net[0] == "net" else f"{net[1]}_{net[2]}"
    return re.sub(r"[^A-Za-z0-9_]", "_", text)


def convert(text, kit, source_name):
    module, ports, widths, assigns, instances = parse(text)

    # port bits, upper case, supplies first
    port_nets = []
    for port in ports:
        if port in widths:
            high, low = widths[port]
            step = -1 if high >= low else 1
            port_nets += [("bit", port, index) for index in range(high, low + step, step)]
        else:
            port_nets.append(("net", port))
    port_names = [spice_name(net).upper() for net in port_nets]
    if len({name.lower() for name in port_names + ["VDD", "VSS"]}) != len(port_names) + 2:
        raise NetlistError("port names collide with each other or with VDD and VSS")

    # one name for each electrical net, with assigns merged
    alias = {}

    def resolve(name):
        while name in alias:
            name = alias[name]
        return name

    for net, name in zip(port_nets, port_names):
        alias[spice_name(net)] = name
    for target, source in assigns:
        first, second = resolve(spice_name(target)), resolve(spice_name(source))
        if first == second:
            continue
        keep_first = first in port_names + ["VDD", "VSS"]
        keep_second = second in port_names + ["VDD", "VSS"]
        if keep_first and keep_second:
            raise NetlistError(f"assign joins {first} and {second}")
        if keep_first:
            alias[second] = first
        else:
            alias[first] = second

    reserved = {name.lower() for name in port_names + ["VDD", "VSS"]}

    def node(net):
        name = resolve(spice_name(net))
        if name in port_names or name in ("VDD", "VSS"):
            return name
        if name.lower() in reserved:
            return f"n_{name}"
        return name

    lines = [
        f"* Generated by tools/spice_netlist.py from {source_name}; do not edit",
        f".subckt {module} VDD VSS {' '.join(port_names)}",
    ]
    for cell, instance, pins in instances:
        if cell not in kit:
            raise NetlistError(f"{instance}: cell {cell} is not in the kit's SPICE")
        order = kit[cell]
        for pin in pins:
            if pin not in order or pin in SUPPLY_PINS:
                raise NetlistError(f"{instance}: {cell} has no signal pin {pin}")
        label = re.sub(r"[^A-Za-z0-9_]", "_", instance)
        nodes = []
        for pin in order:
            if pin in SUPPLY_PINS:
                nodes.append(SUPPLY_PINS[pin])
            elif pins.get(pin) is None:
                # unused output, such as the LO side of a tie cell
                nodes.append(f"nc_{label}_{pin}")
            else:
                nodes.append(node(pins[pin]))
        lines.append(f"x{label} {' '.join(nodes)} {cell}")
    lines.append(f".ends {module}")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("verilog")
    parser.add_argument("spice")
    parser.add_argument("--kit", default=DEFAULT_KIT)
    args = parser.parse_args()

    try:
        kit = kit_ports(os.path.expandvars(args.kit))
        text = pathlib.Path(args.verilog).read_text()
        spice = convert(text, kit, args.verilog)
    except (OSError, NetlistError) as error:
        print(f"spice_netlist: {args.verilog}: {error}", file=sys.stderr)
        return 1
    pathlib.Path(args.spice).write_text(spice)
    return 0


if __name__ == "__main__":
    sys.exit(main())

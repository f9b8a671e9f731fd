#!/usr/bin/env python3
#==============================================================================
# netlist.py  Gate-level Verilog to a SPICE subcircuit of kit cells
#==============================================================================
"""Usage: netlist.py NETLIST.v OUT.sp [--name NAME] [--ports a,b,...]

Writes the flat gate-level netlist that the flow routed as one subcircuit
whose instances are the kit's standard cells, with their pins in the order
of the kit's SPICE netlists and VDD, VSS on the subcircuit's vddd and vss.
Anything it does not understand stops it."""
import argparse
import os
import pathlib
import re
import sys

KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
SUPPLIES = {"VDD": "vddd", "VSS": "vss"}

TOKEN = re.compile(r"\s*(?:(\\\S+)|([A-Za-z_][A-Za-z0-9_$]*)|(\d+'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_]+)"
                   r"|(\d+)|([().,;:=\[\]{}]))")


class NetlistError(RuntimeError):
    pass


#------------------------------------------------------------------------------
# Kit views
#------------------------------------------------------------------------------
def spice_pins(text):
    """Pin order of every .subckt in the kit's SPICE netlist."""
    pins = {}
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            if len(words) < 2:
                raise NetlistError("a .subckt line without a name")
            pins[words[1]] = [word for word in words[2:] if "=" not in word]
    if not pins:
        raise NetlistError("no .subckt in the kit's SPICE netlist")
    return pins


def verilog_outputs(text):
    """Output pins of every module of the kit's Verilog cell models."""
    outputs = {}
    for match in re.finditer(r"^\s*module\s+(\w+)\b(.*?)^\s*endmodule", text,
                             re.MULTILINE | re.DOTALL):
        names = set()
        for declaration in re.findall(r"^\s*output\s+([^;]+);", match.group(2), re.MULTILINE):
            names.update(name.strip() for name in declaration.split(","))
        outputs[match.group(1)] = names
    return outputs


#------------------------------------------------------------------------------
# Gate-level Verilog
#------------------------------------------------------------------------------
def tokens(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.DOTALL)
    text = re.sub(r"//[^\n]*", " ", text)
    position, found = 0, []
    while position < len(text):
        if text[position:].strip() == "":
            break
        match = TOKEN.match(text, position)
        if not match or match.end() == position:
            raise NetlistError(f"unreadable Verilog near: {text[position:position + 40]!r}")
        escaped, name, literal, number, mark = match.groups()
        if escaped:
            found.append(("name", escaped[1:]))
        elif name:
            found.append(("name", name))
        elif literal:
            found.append(("literal", literal))
        elif number:
            found.append(("number", number))
        else:
            found.append(("mark", mark))
        position = match.end()
    return found


class Parser:
    def __init__(self, text):
        self.items = tokens(text)
        self.index = 0

    def peek(self):
        return self.items[self.index] if self.index < len(self.items) else ("end", "")

    def take(self, kind=None, value=None):
        item = self.peek()
        if item[0] == "end":
            raise NetlistError("the Verilog ends early")
        if (kind and item[0] != kind) or (value and item[1] != value):
            raise NetlistError(f"expected {value or kind}, found {item[1]!r}")
        self.index += 1
        return item[1]

    def net(self):
        kind, value = self.peek()
        if kind == "literal":
            raise NetlistError(f"constant {value} on a pin; the flow ties constants with tie cells")
        if kind == "mark" and value == "{":
            raise NetlistError("a concatenation on a pin")
        name = self.take("name")
        if self.peek() == ("mark", "["):
            self.take("mark", "[")
            bit = self.take("number")
            self.take("mark", "]")
            name = f"{name}[{bit}]"
        return name

    def names(self):
        found = [self.take("name")]
        while self.peek() == ("mark", ","):
            self.take("mark", ",")
            found.append(self.take("name"))
        self.take("mark", ";")
        return found

    def module(self):
        self.take("name", "module")
        name = self.take("name")
        self.take("mark", "(")
        order = []
        order.append(self.take("name"))
        while self.peek() == ("mark", ","):
            self.take("mark", ",")
            order.append(self.take("name"))
        self.take("mark", ")")
        self.take("mark", ";")
        directions, instances, aliases = {}, [], []
        while self.peek() != ("name", "endmodule"):
            keyword = self.take("name")
            if keyword in ("input", "output", "inout", "wire"):
                if self.peek() == ("mark", "["):
                    raise NetlistError(f"a vector declaration ({keyword}); write the netlist bit-blasted")
                for port in self.names():
                    if keyword != "wire":
                        directions[port] = keyword
            elif keyword == "assign":
                left = self.net()
                self.take("mark", "=")
                right = self.net()
                self.take("mark", ";")
                aliases.append((left, right))
            else:
                instance = self.take("name")
                self.take("mark", "(")
                pins = {}
                while self.peek() != ("mark", ")"):
                    if pins:
                        self.take("mark", ",")
                    self.take("mark", ".")
                    pin = self.take("name")
                    self.take("mark", "(")
                    net = None if self.peek() == ("mark", ")") else self.net()
                    self.take("mark", ")")
                    if pin in pins:
                        raise NetlistError(f"pin {pin} of {instance} connected twice")
                    pins[pin] = net
                self.take("mark", ")")
                self.take("mark", ";")
                instances.append((keyword, instance, pins))
        self.take("name", "endmodule")
        if self.peek()[0] != "end":
            raise NetlistError("more than one module; the flow's netlist is flat")
        if set(order) != set(directions):
            raise NetlistError("the port list and the port declarations differ")
        return name, order, directions, instances, aliases


#------------------------------------------------------------------------------
# Nets
#------------------------------------------------------------------------------
def merge(aliases, ports):
    """Map every net of an assign to one name, a port's where there is one."""
    parent = {}

    def root(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    for left, right in aliases:
        a, b = root(left), root(right)
        if a == b:
            continue
        if a in ports and b in ports:
            raise NetlistError(f"ports {a} and {b} are joined; a SPICE subcircuit needs a device between them")
        if b in ports:
            a, b = b, a
        parent[b] = a
    return root


def spice_name(net):
    return re.sub(r"[^A-Za-z0-9_]", "_", net)


def convert(verilog, kit_spice, kit_verilog, name="sequencer_gates", ports=None, source="",
            filename="sequencer.sp"):
    module, order, directions, instances, aliases = Parser(verilog).module()
    pins_of = spice_pins(kit_spice)
    outputs_of = verilog_outputs(kit_verilog)
    ports = ports or order
    if sorted(ports) != sorted(order):
        raise NetlistError(f"ports {', '.join(ports)} differ from the module's {', '.join(order)}")
    if set(ports) & {"vddd", "vss"}:
        raise NetlistError("a signal port is named like a supply")
    root = merge(aliases, set(order))

    names = {}

    def node(net):
        net = root(net)
        if net in SUPPLIES:
            return SUPPLIES[net]
        spice = spice_name(net)
        if names.setdefault(spice, net) != net:
            raise NetlistError(f"nets {names[spice]} and {net} map to one SPICE name")
        return spice

    lines = []
    instance_names = set()
    for cell, instance, pins in instances:
        if cell not in pins_of:
            raise NetlistError(f"{cell} ({instance}) is not a cell of the kit's SPICE netlist")
        label = "x" + spice_name(instance)
        if label in instance_names:
            raise NetlistError(f"instances named alike: {label}")
        instance_names.add(label)
        unknown = set(pins) - set(pins_of[cell])
        if unknown:
            raise NetlistError(f"{instance}: {cell} has no pin {', '.join(sorted(unknown))}")
        nodes = []
        for pin in pins_of[cell]:
            net = pins.get(pin)
            if pin in SUPPLIES:
                if net is not None and root(net) != pin:
                    raise NetlistError(f"{instance}: supply pin {pin} on {net}")
                nodes.append(SUPPLIES[pin])
            elif net is not None:
                nodes.append(node(net))
            elif pin in outputs_of.get(cell, ()):
                nodes.append(f"open_{spice_name(instance)}_{pin}")
            else:
                raise NetlistError(f"{instance}: input {pin} of {cell} is not connected")
        lines.append(" ".join([label] + nodes + [cell]))

    for port in order:
        if root(port) != port:
            raise NetlistError(f"port {port} is merged into another net")

    text = [
        "*" + "=" * 78,
        f"* {filename}  Routed {module} as kit cells, generated",
        "*" + "=" * 78,
        f"* Written by flow/netlist.py from {source or 'the flow netlist'}. Do not edit.",
        f".subckt {name} vddd vss {' '.join(ports)}",
        *lines,
        f".ends {name}",
        "",
    ]
    return "\n".join(text), len(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist")
    parser.add_argument("output")
    parser.add_argument("--name", default="sequencer_gates")
    parser.add_argument("--ports", help="subcircuit port order, comma separated")
    parser.add_argument("--kit-spice", default=str(KIT / "spice" / "sg13g2_stdcell.spice"))
    parser.add_argument("--kit-verilog", default=str(KIT / "verilog" / "sg13g2_stdcell.v"))
    arguments = parser.parse_args(argv)
    try:
        texts = []
        for path in (arguments.netlist, arguments.kit_spice, arguments.kit_verilog):
            if not pathlib.Path(path).is_file():
                raise NetlistError(f"missing {path}")
            texts.append(pathlib.Path(path).read_text())
        ports = arguments.ports.split(",") if arguments.ports else None
        text, cells = convert(*texts, name=arguments.name, ports=ports, source=arguments.netlist,
                              filename=pathlib.Path(arguments.output).name)
    except NetlistError as error:
        print(f"netlist: {error}", file=sys.stderr)
        return 1
    pathlib.Path(arguments.output).write_text(text)
    print(f"cells = {cells}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

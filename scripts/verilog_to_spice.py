#!/usr/bin/env python3
# Gate netlist to SPICE subcircuit

import argparse
import os
import re
import sys
import tempfile

POWER_PINS = ("VPWR", "VPB")
GROUND_PINS = ("VGND", "VNB")
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
KIT_PINS = "sky130A/libs.ref/sky130_fd_sc_hd/verilog/sky130_fd_sc_hd__blackbox.v"

TOKEN = re.compile(
    r"\s*(?:(\\\S+)|([A-Za-z_][A-Za-z0-9_$]*)|(\d+'[bBhHdDoO][0-9a-fA-FxXzZ_]+|\d+)|(\S))"
)


class NetlistError(Exception):
    pass


def kit_path(relative):
    root = os.environ.get("PDK_ROOT")
    if not root:
        return None
    return os.path.join(root, relative)


def read_text(path, what):
    if path is None:
        raise NetlistError(f"no {what} given and PDK_ROOT is not set")
    try:
        with open(path, encoding="utf-8") as handle:
            return handle.read()
    except OSError as error:
        raise NetlistError(f"cannot read {what} {path}: {error.strerror}") from None


# Read the kit subcircuit pin orders
def read_cell_pins(path):
    text = read_text(path, "cell library")
    joined = re.sub(r"\n\+", " ", text)
    cells = {}
    for line in joined.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            cells[words[1]] = words[2:]
    if not cells:
        raise NetlistError(f"no .subckt found in cell library {path}")
    return cells


# Read which kit pins are outputs
def read_cell_outputs(path):
    text = read_text(path, "pin directions")
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    outputs = {}
    for match in re.finditer(r"\bmodule\s+(\S+)\s*\((.*?)endmodule", text, flags=re.S):
        body = match.group(2)
        names = set()
        for declaration in re.finditer(r"\boutput\s+([^;]+);", body):
            names.update(name.strip() for name in declaration.group(1).split(","))
        outputs[match.group(1)] = names
    if not outputs:
        raise NetlistError(f"no module found in pin directions {path}")
    return outputs


def tokenize(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    text = re.sub(r"\(\*.*?\*\)", " ", text, flags=re.S)
    tokens = []
    position = 0
    while True:
        match = TOKEN.match(text, position)
        if not match:
            if text[position:].strip():
                raise NetlistError(f"cannot read netlist near '{text[position:position + 30]}'")
            return tokens
        escaped, name, number, symbol = match.groups()
        if escaped:
            tokens.append(("name", escaped[1:]))
        elif name:
            tokens.append(("name", name))
        elif number:
            tokens.append(("number", number))
        else:
            tokens.append(("symbol", symbol))
        position = match.end()


class Parser:
    def __init__(self, tokens):
        self.tokens = tokens
        self.index = 0

    def peek(self):
        if self.index < len(self.tokens):
            return self.tokens[self.index]
        return ("end", "")

    def take(self):
        token = self.peek()
        if token[0] == "end":
            raise NetlistError("netlist ends early, a statement is not closed")
        self.index += 1
        return token

    def expect(self, value):
        token = self.take()
        if token[1] != value:
            raise NetlistError(f"expected '{value}' in netlist, found '{token[1]}'")

    def name(self):
        token = self.take()
        if token[0] != "name":
            raise NetlistError(f"expected a name in netlist, found '{token[1]}'")
        return token[1]

    def number(self):
        token = self.take()
        if token[0] != "number" or not token[1].isdigit():
            raise NetlistError(f"expected an index in netlist, found '{token[1]}'")
        return int(token[1])

    def range(self):
        if self.peek()[1] != "[":
            return None
        self.take()
        high = self.number()
        self.expect(":")
        low = self.number()
        self.expect("]")
        return high, low

    # Read one net reference, a name or one bit of a bus
    def reference(self):
        token = self.peek()
        if token[0] == "number":
            raise NetlistError(f"constant {token[1]} on a pin, map constants to tie cells first")
        if token[1] == "{":
            raise NetlistError("concatenation on a pin is not supported")
        base = self.name()
        if self.peek()[1] == "[":
            self.take()
            bit = self.number()
            if self.peek()[1] == ":":
                raise NetlistError(f"bus slice of {base} on a pin is not supported")
            self.expect("]")
            return (base, bit)
        return (base, None)


def parse_modules(text):
    parser = Parser(tokenize(text))
    modules = {}
    while parser.peek()[0] != "end":
        keyword = parser.name()
        if keyword != "module":
            raise NetlistError(f"expected 'module' in netlist, found '{keyword}'")
        module = parse_module(parser)
        modules[module["name"]] = module
    if not modules:
        raise NetlistError("netlist holds no module")
    return modules


def parse_module(parser):
    module = {"name": parser.name(), "ports": [], "widths": {}, "directions": {},
              "instances": [], "assigns": []}
    parser.expect("(")
    while parser.peek()[1] != ")":
        module["ports"].append(parser.name())
        if parser.peek()[1] == ",":
            parser.take()
    parser.expect(")")
    parser.expect(";")

    while True:
        word = parser.name()
        if word == "endmodule":
            return module
        if word in ("input", "output", "inout", "wire"):
            width = parser.range()
            while True:
                net = parser.name()
                if word != "wire":
                    module["directions"][net] = word
                if width is not None or net not in module["widths"]:
                    module["widths"][net] = width
                if parser.peek()[1] != ",":
                    break
                parser.take()
            parser.expect(";")
        elif word == "assign":
            left = parser.reference()
            parser.expect("=")
            right = parser.reference()
            parser.expect(";")
            module["assigns"].append((left, right))
        else:
            module["instances"].append(parse_instance(parser, word))


def parse_instance(parser, cell):
    instance = {"cell": cell, "name": parser.name(), "pins": {}}
    parser.expect("(")
    while parser.peek()[1] != ")":
        parser.expect(".")
        pin = parser.name()
        parser.expect("(")
        if parser.peek()[1] == ")":
            net = None
        else:
            net = parser.reference()
        parser.expect(")")
        if pin in instance["pins"]:
            raise NetlistError(f"pin {pin} of {instance['name']} is connected twice")
        instance["pins"][pin] = net
        if parser.peek()[1] == ",":
            parser.take()
    parser.expect(")")
    parser.expect(";")
    return instance


def spice_name(reference):
    base, bit = reference
    text = base if bit is None else f"{base}_{bit}"
    return re.sub(r"[^A-Za-z0-9_]", "_", text)


# Merge assigned nets, keeping port names
def resolve_nets(module):
    ports = set(module["ports"])
    parent = {}

    def find(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    for left, right in module["assigns"]:
        for side in (left, right):
            if side[1] is None and module["widths"].get(side[0]) is not None:
                raise NetlistError(f"whole-bus assign of {side[0]} is not supported")
        first, second = find(left), find(right)
        if first == second:
            continue
        if first[0] in ports and second[0] in ports:
            raise NetlistError(f"ports {first[0]} and {second[0]} are shorted by an assign")
        if second[0] in ports:
            first, second = second, first
        parent[second] = first
    return find


def convert(netlist_path, cells_path, pins_path, top, power, ground):
    modules = parse_modules(read_text(netlist_path, "netlist"))
    if top not in modules:
        raise NetlistError(f"module {top} not found in {netlist_path}")
    module = modules[top]
    cell_pins = read_cell_pins(cells_path)
    cell_outputs = read_cell_outputs(pins_path)
    find = resolve_nets(module)

    # Check that every reference is a declared net
    def net_of(reference, where):
        base, bit = reference
        if base not in module["widths"]:
            raise NetlistError(f"net {base} on {where} is not declared")
        width = module["widths"][base]
        if width is None and bit is not None:
            raise NetlistError(f"net {base} on {where} is not a bus")
        if width is not None:
            if bit is None:
                raise NetlistError(f"bus {base} on {where} needs a bit index")
            if not min(width) <= bit <= max(width):
                raise NetlistError(f"bit {bit} of {base} on {where} is out of range")
        return spice_name(find(reference))

    # List the subcircuit ports
    port_names = []
    for port in module["ports"]:
        if module["directions"].get(port) is None:
            raise NetlistError(f"port {port} has no direction")
        width = module["widths"].get(port)
        if width is None:
            port_names.append(spice_name((port, None)))
        else:
            step = -1 if width[0] >= width[1] else 1
            for bit in range(width[0], width[1] + step, step):
                port_names.append(spice_name((port, bit)))
    used = set(port_names)
    if power in used or ground in used:
        raise NetlistError(f"supply name {power} or {ground} is already a port")
    if len(used) != len(port_names):
        raise NetlistError("two ports map to the same SPICE name")

    # Build one line per instance in kit pin order
    lines = []
    origin = {}
    for instance in module["instances"]:
        cell, name = instance["cell"], instance["name"]
        if cell not in cell_pins:
            raise NetlistError(f"unknown cell {cell} (instance {name}) in {cells_path}")
        if cell not in cell_outputs:
            raise NetlistError(f"unknown cell {cell} (instance {name}) in {pins_path}")
        for pin in instance["pins"]:
            if pin not in cell_pins[cell]:
                raise NetlistError(f"cell {cell} has no pin {pin} (instance {name})")
            if pin in POWER_PINS + GROUND_PINS:
                raise NetlistError(f"supply pin {pin} of {name} is connected in the netlist")
        nodes = []
        for pin in cell_pins[cell]:
            if pin in POWER_PINS:
                nodes.append(power)
            elif pin in GROUND_PINS:
                nodes.append(ground)
            elif instance["pins"].get(pin) is not None:
                node = net_of(instance["pins"][pin], f"{name}.{pin}")
                nodes.append(node)
                source = find(instance["pins"][pin])
                if origin.setdefault(node, source) != source:
                    raise NetlistError(f"nets {origin[node]} and {source} both map to {node}")
            elif pin in cell_outputs[cell]:
                nodes.append(spice_name((f"open_{name}_{pin}", None)))
            else:
                raise NetlistError(f"input pin {pin} of {name} ({cell}) is not connected")
        lines.append(f"X{spice_name((name, None))} {' '.join(nodes)} {cell}")

    if not lines:
        raise NetlistError(f"module {top} holds no cell")
    header = f".subckt {top} {' '.join(port_names)} {power} {ground}"
    title = f"* {top} gate netlist"
    return "\n".join([title, header] + lines + [f".ends {top}", ""]), len(lines)


def write_atomic(path, text):
    folder = os.path.dirname(os.path.abspath(path))
    handle, temporary = tempfile.mkstemp(dir=folder, prefix=".verilog_to_spice.")
    try:
        with os.fdopen(handle, "w", encoding="utf-8") as stream:
            stream.write(text)
        os.replace(temporary, path)
    except BaseException:
        os.unlink(temporary)
        raise


def main(argv=None):
    arguments = argparse.ArgumentParser(
        description="Write a Yosys gate netlist of sky130_fd_sc_hd cells as a SPICE subcircuit.")
    arguments.add_argument("netlist", help="Verilog netlist from Yosys")
    arguments.add_argument("-o", "--output", required=True, help="SPICE file to write")
    arguments.add_argument("--top", required=True, help="module to convert")
    arguments.add_argument("--cells", default=kit_path(KIT_CELLS), help="kit cell SPICE")
    arguments.add_argument("--pins", default=kit_path(KIT_PINS), help="kit black-box Verilog")
    arguments.add_argument("--power", default="dvdd")
    arguments.add_argument("--ground", default="vss")
    options = arguments.parse_args(argv)

    try:
        print(f"verilog_to_spice: reading {options.netlist}")
        text, count = convert(options.netlist, options.cells, options.pins,
                              options.top, options.power, options.ground)
        write_atomic(options.output, text)
    except NetlistError as error:
        # Drop a stale netlist so that make never takes it for a result
        if os.path.exists(options.output):
            os.unlink(options.output)
        print(f"verilog_to_spice: error: {error}", file=sys.stderr)
        return 1
    print(f"verilog_to_spice: wrote {count} cells to {options.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

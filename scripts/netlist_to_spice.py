#!/usr/bin/env python3
"""Gate netlist to kit-cell SPICE."""

import argparse
import os
import re
import sys
from pathlib import Path

SUBCKT = "kudsa13_ctrl"

PORTS = (
    ["clk", "rst_n", "ce", "we"]
    + [f"a{i}" for i in range(6)]
    + [f"d{i}" for i in range(4)]
    + ["speed", "stby"]
    + [f"row{i}" for i in range(4)]
    + [f"col{i}" for i in range(4)]
    + ["wlen", "pre_b", "wden"]
    + [f"din{i}" for i in range(4)]
    + ["sae"]
)

SUPPLIES = {"VDD": "vdd", "VSS": "vss"}
OUTPUT_PINS = {"X", "Y", "Q", "Q_N", "Z", "L_HI", "L_LO", "GCLK"}
CONSTANTS = {"0": "vss", "1": "vdd"}

TOKEN = re.compile(
    r"""
    (?P<space>\s+)
  | (?P<escaped>\\\S+)
  | (?P<number>(?:\d+)?'[sS]?[bBhHdDoO][0-9a-fA-FxXzZ_?]+|\d+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<punct>[()\[\]{},;:.=])
    """,
    re.VERBOSE,
)


class NetlistError(Exception):
    pass


def fail(message):
    raise NetlistError(message)


# Tokenise the Verilog text
def tokenize(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    tokens = []
    pos = 0
    while pos < len(text):
        match = TOKEN.match(text, pos)
        if not match:
            line = text.count("\n", 0, pos) + 1
            fail(f"unexpected text on line {line}: {text[pos:pos + 40]!r}")
        kind = match.lastgroup
        if kind == "escaped":
            tokens.append(("name", match.group()[1:]))
        elif kind != "space":
            tokens.append((kind, match.group()))
        pos = match.end()
    return tokens


class Parser:
    def __init__(self, tokens):
        self.tokens = tokens
        self.pos = 0

    def peek(self, offset=0):
        index = self.pos + offset
        return self.tokens[index] if index < len(self.tokens) else ("eof", "")

    def take(self, value=None, kind=None):
        token = self.peek()
        if value is not None and token[1] != value:
            fail(f"expected {value!r}, found {token[1]!r} (token {self.pos})")
        if kind is not None and token[0] != kind:
            fail(f"expected a {kind}, found {token[1]!r} (token {self.pos})")
        self.pos += 1
        return token[1]

    def number(self):
        return int(self.take(kind="number"))


# Expand a sized literal into bits, MSB first
def literal_bits(text):
    if "'" not in text:
        value, width = int(text), 32
        return [str((value >> i) & 1) for i in reversed(range(width))]
    size, rest = text.split("'", 1)
    rest = rest.lstrip("sS")
    base, digits = rest[0].lower(), rest[1:].replace("_", "").lower()
    if any(c in "xz?" for c in digits):
        fail(f"undefined constant {text}")
    value = int(digits, {"b": 2, "o": 8, "d": 10, "h": 16}[base])
    width = int(size) if size else max(1, value.bit_length())
    return [str((value >> i) & 1) for i in reversed(range(width))]


class Module:
    def __init__(self):
        self.name = None
        self.port_names = []
        self.directions = {}
        self.ranges = {}
        self.instances = []
        self.assigns = []

    # Bits of a declared signal, MSB first
    def bits(self, name, select=None):
        if name not in self.ranges:
            fail(f"undeclared signal {name!r}")
        msb, lsb = self.ranges[name]
        if msb is None:
            if select is not None:
                fail(f"bit select on scalar {name!r}")
            return [(name, None)]
        step = -1 if msb >= lsb else 1
        declared = list(range(msb, lsb + step, step))
        if select is None:
            picked = declared
        else:
            high, low = select
            sel_step = -1 if high >= low else 1
            picked = list(range(high, low + sel_step, sel_step))
            for bit in picked:
                if bit not in declared:
                    fail(f"{name}[{bit}] outside its range")
        return [(name, bit) for bit in picked]


# Parse one expression into bits
def parse_expression(parser, module):
    kind, value = parser.peek()
    if value == "{":
        parser.take("{")
        bits = []
        while True:
            bits += parse_expression(parser, module)
            if parser.peek()[1] == ",":
                parser.take(",")
                continue
            parser.take("}")
            return bits
    if kind == "number":
        parser.take()
        return [("const", bit) for bit in literal_bits(value)]
    if kind == "name":
        name = parser.take()
        if parser.peek()[1] == "[":
            parser.take("[")
            high = parser.number()
            low = high
            if parser.peek()[1] == ":":
                parser.take(":")
                low = parser.number()
            parser.take("]")
            return module.bits(name, (high, low))
        return module.bits(name)
    fail(f"cannot parse expression at {value!r}")


# Parse the declaration list after input/output/wire
def parse_declaration(parser, module, keyword):
    msb = lsb = None
    if parser.peek()[1] == "[":
        parser.take("[")
        msb = parser.number()
        parser.take(":")
        lsb = parser.number()
        parser.take("]")
    while True:
        name = parser.take(kind="name")
        previous = module.ranges.get(name)
        if previous is not None and previous != (msb, lsb):
            fail(f"{name!r} declared with two ranges")
        module.ranges[name] = (msb, lsb)
        if keyword in ("input", "output"):
            module.directions[name] = keyword
        if parser.peek()[1] == ",":
            parser.take(",")
            continue
        parser.take(";")
        return


# Parse one cell instance
def parse_instance(parser, module, cell):
    instance = parser.take(kind="name")
    parser.take("(")
    pins = {}
    while parser.peek()[1] != ")":
        parser.take(".")
        pin = parser.take(kind="name")
        parser.take("(")
        if parser.peek()[1] == ")":
            bits = []
        else:
            bits = parse_expression(parser, module)
        parser.take(")")
        if len(bits) > 1:
            fail(f"{instance}.{pin} connects {len(bits)} bits")
        if pin in pins:
            fail(f"{instance}.{pin} connected twice")
        pins[pin] = bits[0] if bits else None
        if parser.peek()[1] == ",":
            parser.take(",")
    parser.take(")")
    parser.take(";")
    module.instances.append((cell, instance, pins))


# Parse the whole netlist
def parse_netlist(text):
    parser = Parser(tokenize(text))
    modules = []
    while parser.peek()[0] != "eof":
        parser.take("module")
        module = Module()
        module.name = parser.take(kind="name")
        parser.take("(")
        while parser.peek()[1] != ")":
            module.port_names.append(parser.take(kind="name"))
            if parser.peek()[1] == ",":
                parser.take(",")
        parser.take(")")
        parser.take(";")
        while True:
            kind, value = parser.peek()
            if value == "endmodule":
                parser.take()
                break
            if value in ("input", "output", "wire"):
                parser.take()
                parse_declaration(parser, module, value)
            elif value == "assign":
                parser.take()
                left = parse_expression(parser, module)
                parser.take("=")
                right = parse_expression(parser, module)
                parser.take(";")
                if len(left) != len(right):
                    fail(f"assign of {len(right)} bits to {len(left)} bits")
                module.assigns += list(zip(left, right))
            elif kind == "name" and parser.peek(1)[0] == "name":
                cell = parser.take()
                parse_instance(parser, module, cell)
            else:
                fail(f"unsupported statement at {value!r} in module {module.name}")
        modules.append(module)
    return modules


# Read pin orders and MOS counts from the kit's cell SPICE
def read_kit_cells(path):
    pins, mos = {}, {}
    current = None
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            current = fields[1]
            pins[current] = fields[2:]
            mos[current] = 0
        elif keyword == ".ends":
            current = None
        elif current and keyword.startswith("x") and any(f.startswith("sg13_") for f in fields):
            mos[current] += 1
    if not pins:
        fail(f"no .subckt lines in {path}")
    return pins, mos


# Read the total capacitance of each net from a SPEF file, in farads
def read_spef(path, module):
    units = {"PF": 1e-12, "FF": 1e-15, "NF": 1e-9}
    names = {}
    capacitances = {}
    scale = None
    in_map = False
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "*C_UNIT":
            if len(fields) != 3 or fields[2].upper() not in units:
                fail(f"{path}: cannot read {line.strip()!r}")
            scale = float(fields[1]) * units[fields[2].upper()]
        elif fields[0] == "*NAME_MAP":
            in_map = True
        elif in_map and len(fields) == 2 and fields[0].startswith("*") and fields[0][1:].isdigit():
            names[fields[0]] = fields[1]
        elif fields[0] == "*D_NET":
            in_map = False
            if len(fields) != 3 or scale is None:
                fail(f"{path}: cannot read {line.strip()!r}")
            name = names.get(fields[1], fields[1]).replace("\\", "")
            match = re.fullmatch(r"(.+)\[(\d+)\]", name)
            if match and module.ranges.get(match.group(1), (None, None))[0] is not None:
                bit = (match.group(1), int(match.group(2)))
            elif name in module.ranges:
                bit = (name, None)
            else:
                fail(f"{path}: net {name} is not in the netlist")
            if bit in capacitances:
                fail(f"{path}: net {name} given twice")
            capacitances[bit] = float(fields[2]) * scale
    if not capacitances:
        fail(f"{path}: no *D_NET entries")
    return capacitances


def flat_name(bit):
    name, index = bit
    return name if index is None else f"{name}{index}"


def spice_name(text):
    cleaned = re.sub(r"[^A-Za-z0-9_]+", "_", text).rstrip("_")
    if not cleaned[:1].isalpha():
        cleaned = "n" + cleaned
    return cleaned


class Nets:
    """Union of nets joined by assign statements."""

    def __init__(self):
        self.parent = {}

    def find(self, key):
        self.parent.setdefault(key, key)
        while self.parent[key] != key:
            self.parent[key] = self.parent[self.parent[key]]
            key = self.parent[key]
        return key

    def join(self, first, second):
        self.parent[self.find(first)] = self.find(second)


# Build the SPICE text
def convert(module, kit_pins, kit_mos, header_notes, capacitances=None):
    port_bits = []
    for name in module.port_names:
        port_bits += list(reversed(module.bits(name)))
    port_of = {bit: flat_name(bit) for bit in port_bits}
    if sorted(port_of.values()) != sorted(PORTS):
        missing = sorted(set(PORTS) - set(port_of.values()))
        extra = sorted(set(port_of.values()) - set(PORTS))
        fail(f"port mismatch: missing {missing}, unexpected {extra}")

    # Join assigned nets
    nets = Nets()
    for left, right in module.assigns:
        if left[0] == "const":
            fail("assign to a constant")
        nets.join(left, right)

    # Name each group after its port, supply or first member
    groups = {}
    for key in list(nets.parent):
        groups.setdefault(nets.find(key), []).append(key)
    group_name = {}
    for root, members in groups.items():
        ports = [port_of[m] for m in members if m in port_of]
        constants = [CONSTANTS[m[1]] for m in members if m[0] == "const"]
        if len(ports) + len(set(constants)) > 1:
            fail(f"assign shorts {sorted(ports) + sorted(set(constants))}")
        if ports:
            group_name[root] = ports[0]
        elif constants:
            group_name[root] = constants[0]

    used = set(PORTS) | {"vdd", "vss"}
    internal = {}

    def net_of(bit):
        if bit[0] == "const":
            return CONSTANTS[bit[1]]
        root = nets.find(bit) if bit in nets.parent else bit
        if root in group_name:
            return group_name[root]
        if bit in port_of:
            return port_of[bit]
        if root not in internal:
            base = spice_name(flat_name(root))
            name, count = base, 1
            while name in used:
                count += 1
                name = f"{base}_{count}"
            used.add(name)
            internal[root] = name
        return internal[root]

    # Track drivers and loads for the checks below
    driven = {}
    loads = {}
    lines = []
    instance_names = set()
    transistors = 0
    counts = {}
    open_nodes = set()
    for cell, instance, pins in module.instances:
        if cell not in kit_pins:
            fail(f"{instance}: {cell} is not a kit cell")
        order = kit_pins[cell]
        known = set(order) - set(SUPPLIES)
        for pin in pins:
            if pin not in known:
                fail(f"{instance}: {cell} has no pin {pin}")
        nodes = []
        for pin in order:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
            elif pins.get(pin) is None:
                if pin in OUTPUT_PINS:
                    nodes.append(net_of(("open", f"_{instance}_{pin}")))
                    open_nodes.add(nodes[-1])
                else:
                    fail(f"{instance}: input {pin} of {cell} left open")
            else:
                node = net_of(pins[pin])
                nodes.append(node)
                if pin in OUTPUT_PINS:
                    if node in driven:
                        fail(f"{node} driven by both {driven[node]} and {instance}")
                    driven[node] = instance
                else:
                    loads.setdefault(node, instance)
        name = "x" + spice_name(instance)
        base, count = name, 1
        while name.lower() in instance_names:
            count += 1
            name = f"{base}_{count}"
        instance_names.add(name.lower())
        lines.append(f"{name} {' '.join(nodes)} {cell}")
        counts[cell] = counts.get(cell, 0) + 1
        transistors += kit_mos[cell]

    # Check that every output and every cell input has a driver
    sources = set(driven) | {"vdd", "vss"}
    for name in module.port_names:
        direction = module.directions.get(name)
        if direction is None:
            fail(f"port {name} has no direction")
        for bit in module.bits(name):
            if direction == "input":
                if net_of(bit) in driven:
                    fail(f"input {flat_name(bit)} is driven by {driven[net_of(bit)]}")
                sources.add(net_of(bit))
            elif net_of(bit) not in driven:
                fail(f"output {flat_name(bit)} has no driver")
    for node, instance in loads.items():
        if node not in sources:
            fail(f"{node} at {instance} has no driver")

    # Add one wiring capacitor to vss for each net
    wiring = []
    if capacitances is not None:
        nodes = {}
        for bit, farads in capacitances.items():
            node = net_of(bit)
            if node in ("vdd", "vss"):
                fail(f"SPEF net {flat_name(bit)} is a supply")
            nodes[node] = nodes.get(node, 0.0) + farads
        used_nodes = set(driven) | set(loads)
        missing = sorted(used_nodes - set(nodes) - open_nodes - {"vdd", "vss"})
        if missing:
            fail(f"no SPEF capacitance for {missing}")
        for node in sorted(nodes):
            wiring.append(f"cw_{node} {node} vss {nodes[node] * 1e15:.4f}f")
        total = sum(nodes.values())
        header_notes = header_notes + [f"{len(nodes)} nets, {total * 1e15:.1f} fF of wiring in all"]

    # Assemble the file
    header = [f"* {note}" for note in header_notes] + [
        f"* {len(module.instances)} kit cells, {transistors} MOS",
    ]
    for cell in sorted(counts):
        header.append(f"*   {counts[cell]:3d} {cell}")
    port_line = [f".subckt {SUBCKT}"]
    current = port_line[0]
    wrapped = []
    for node in PORTS + ["vdd", "vss"]:
        if len(current) + len(node) + 1 > 78:
            wrapped.append(current)
            current = "+"
        current += " " + node
    wrapped.append(current)
    body = header + [""] + wrapped + lines
    if wiring:
        body += ["", "* wiring"] + wiring
    body += [".ends", ""]
    return "\n".join(body), len(module.instances), transistors


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="yosys write_verilog output")
    parser.add_argument("spice", help="SPICE file to write")
    parser.add_argument("--kit-spice", help="kit standard-cell SPICE (default from $PDK_ROOT)")
    parser.add_argument("--spef", help="the flow's SPEF; adds each net's wiring capacitance to vss")
    args = parser.parse_args()

    kit_spice = args.kit_spice
    if kit_spice is None:
        root = os.environ.get("PDK_ROOT")
        if not root:
            fail("PDK_ROOT is not set and --kit-spice was not given")
        kit_spice = f"{root}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

    # Read inputs
    print(f"netlist_to_spice: reading kit pin order from {kit_spice}")
    kit_pins, kit_mos = read_kit_cells(kit_spice)
    print(f"netlist_to_spice: parsing {args.netlist}")
    modules = parse_netlist(Path(args.netlist).read_text())
    tops = [m for m in modules if m.name == SUBCKT]
    if len(tops) != 1:
        fail(f"expected one module {SUBCKT}, found {[m.name for m in modules]}")

    # Convert and write
    notes = [f"{SUBCKT}: generated by scripts/netlist_to_spice.py from {args.netlist}, do not edit"]
    capacitances = None
    if args.spef:
        print(f"netlist_to_spice: reading wiring capacitance from {args.spef}")
        capacitances = read_spef(args.spef, tops[0])
        notes += [
            f"wiring capacitance: total of each net in {args.spef}, the flow's own",
            "OpenRCX extraction of the routed layout, coupling included, lumped to vss",
            "fill cells hold no device and are left out (the flow's netlist drops them),",
            "the kit has no tap cells, and antenna diodes stay as kit cells",
        ]
    text, cells, transistors = convert(tops[0], kit_pins, kit_mos, notes, capacitances)
    Path(args.spice).parent.mkdir(parents=True, exist_ok=True)
    Path(args.spice).write_text(text)
    print(f"netlist_to_spice: wrote {args.spice} ({cells} cells, {transistors} MOS)")


if __name__ == "__main__":
    try:
        main()
    except NetlistError as error:
        print(f"netlist_to_spice: error: {error}", file=sys.stderr)
        sys.exit(1)

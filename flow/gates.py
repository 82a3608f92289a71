#!/usr/bin/env python3
import argparse
import os
import re
import sys

POWER = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
OTHER_SUPPLIES = {"KAPWR", "LOWLVPWR", "VPWRIN"}
SUPPLIES = ("vdd", "vss")
CONSTANTS = {"0": "vss", "1": "vdd"}
C_UNITS = {"FF": 1e-15, "PF": 1e-12, "NF": 1e-9, "UF": 1e-6}


class GatesError(Exception):
    pass


def default_library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise GatesError("PDK_ROOT is not set, so the kit's cell netlist cannot be found")
    return os.path.join(root, "sky130A", "libs.ref", "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice")


def read_text(path, what):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise GatesError(f"cannot read the {what} {path}: {error.strerror}")


# kit cells

def read_library(path):
    lines = []
    for raw in read_text(path, "cell library").splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)

    cells = {}
    current = None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None or len(words) < 2:
                raise GatesError(f"{path}: malformed .subckt line: {line.strip()}")
            current = words[1]
            pins = [word for word in words[2:] if "=" not in word]
            cells[current] = {"pins": pins, "devices": 0}
        elif keyword == ".ends":
            if current is None:
                raise GatesError(f"{path}: .ends without .subckt")
            current = None
        elif current is not None and not keyword.startswith("."):
            cells[current]["devices"] += 1
    if current is not None:
        raise GatesError(f"{path}: subcircuit {current} has no .ends")
    if not cells:
        raise GatesError(f"{path}: no subcircuit found")
    return cells


# structural verilog

TOKEN = re.compile(r"""
    (?P<space>\s+|//[^\n]*|/\*.*?\*/)
  | (?P<escaped>\\\S+)
  | (?P<constant>\d*'[bB][01]+)
  | (?P<number>\d+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<symbol>[()\[\]{},;.:=])
""", re.VERBOSE | re.DOTALL)


def tokenize(text, path):
    tokens = []
    position = 0
    line = 1
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise GatesError(f"{path}:{line}: cannot parse near {text[position:position + 30]!r}")
        kind = match.lastgroup
        value = match.group()
        if kind == "escaped":
            tokens.append((kind, value[1:], line))
        elif kind != "space":
            tokens.append((kind, value, line))
        line += value.count("\n")
        position = match.end()
    return tokens


class Parser:
    def __init__(self, tokens, path):
        self.tokens = tokens
        self.index = 0
        self.path = path

    def peek(self):
        if self.index < len(self.tokens):
            return self.tokens[self.index]
        return ("end", "", self.tokens[-1][2] if self.tokens else 0)

    def fail(self, message):
        raise GatesError(f"{self.path}:{self.peek()[2]}: {message}")

    def take(self, value=None, kind=None):
        token = self.peek()
        if token[0] == "end":
            self.fail("unexpected end of file")
        if value is not None and token[1] != value:
            self.fail(f"expected {value!r}, found {token[1]!r}")
        if kind is not None and token[0] not in kind:
            self.fail(f"expected a name, found {token[1]!r}")
        self.index += 1
        return token

    def accept(self, value):
        if self.peek()[1] == value and self.peek()[0] == "symbol":
            self.index += 1
            return True
        return False

    def identifier(self):
        return self.take(kind=("name", "escaped"))[1]

    def number(self):
        return int(self.take(kind=("number",))[1])


def parse_verilog(text, path):
    tokens = tokenize(text, path)
    parser = Parser(tokens, path)
    modules = []
    while parser.peek()[0] != "end":
        if parser.peek()[1] != "module":
            parser.fail(f"expected module, found {parser.peek()[1]!r}")
        modules.append(parse_module(parser))
    if len(modules) != 1:
        raise GatesError(f"{path}: expected exactly one flat module, found {len(modules)}")
    return modules[0]


def parse_module(parser):
    parser.take("module")
    module = {"name": parser.identifier(), "header": [], "ports": {}, "wires": {},
              "instances": [], "instance_names": set(), "assigns": []}
    if parser.accept("("):
        if not parser.accept(")"):
            while True:
                module["header"].append(parser.identifier())
                if parser.accept(")"):
                    break
                parser.take(",")
    parser.take(";")

    while True:
        token = parser.peek()
        if token[1] == "endmodule" and token[0] == "name":
            parser.take()
            break
        if token[1] in ("input", "output", "inout", "wire") and token[0] == "name":
            parse_declaration(parser, module)
        elif token[1] == "assign" and token[0] == "name":
            parser.take()
            left = parse_expression(parser)
            parser.take("=")
            right = parse_expression(parser)
            parser.take(";")
            module["assigns"].append((left, right, token[2]))
        elif token[0] in ("name", "escaped"):
            parse_instance(parser, module)
        else:
            parser.fail(f"unexpected {token[1]!r}")

    for name in module["header"]:
        if name not in module["ports"]:
            raise GatesError(f"{parser.path}: port {name} of module {module['name']} has no direction")
    for name in module["ports"]:
        if name not in module["header"]:
            raise GatesError(f"{parser.path}: {name} is declared as a port but is not in the module header")
    return module


def parse_declaration(parser, module):
    kind = parser.take()[1]
    width = None
    if parser.accept("["):
        high = parser.number()
        parser.take(":")
        low = parser.number()
        parser.take("]")
        width = (high, low)
    while True:
        line = parser.peek()[2]
        name = parser.identifier()
        if kind == "wire":
            if name in module["wires"] and module["wires"][name] != width:
                parser.fail(f"wire {name} is declared twice with different widths")
            module["wires"][name] = width
        else:
            if name in module["ports"]:
                raise GatesError(f"{parser.path}:{line}: port {name} is declared twice")
            module["ports"][name] = (kind, width)
            module["wires"][name] = width
        if parser.accept(";"):
            break
        parser.take(",")


def parse_expression(parser):
    token = parser.peek()
    if token[0] == "symbol" and token[1] == "{":
        parser.take()
        parts = []
        while True:
            parts.append(parse_expression(parser))
            if parser.accept("}"):
                break
            parser.take(",")
        return ("concat", parts)
    if token[0] == "constant":
        parser.take()
        return ("constant", token[1].split("'")[1][1:], token[2])
    name = parser.identifier()
    if parser.accept("["):
        bit = parser.number()
        parser.take("]")
        return ("bit", name, bit, token[2])
    return ("net", name, token[2])


def parse_instance(parser, module):
    cell = parser.identifier()
    line = parser.peek()[2]
    name = parser.identifier()
    parser.take("(")
    pins = {}
    if not parser.accept(")"):
        while True:
            parser.take(".")
            pin = parser.identifier()
            parser.take("(")
            expression = None
            if not parser.accept(")"):
                expression = parse_expression(parser)
                parser.take(")")
            if pin in pins:
                parser.fail(f"pin {pin} of {name} is connected twice")
            pins[pin] = expression
            if parser.accept(")"):
                break
            parser.take(",")
    parser.take(";")
    if name in module["instance_names"]:
        raise GatesError(f"{parser.path}:{line}: instance {name} appears twice")
    module["instance_names"].add(name)
    module["instances"].append({"cell": cell, "name": name, "pins": pins, "line": line})


def expand(expression, module, path):
    kind = expression[0]
    if kind == "concat":
        return [bit for part in expression[1] for bit in expand(part, module, path)]
    if kind == "constant":
        return [("const", value) for value in expression[1]]
    name = expression[1]
    if name not in module["wires"]:
        raise GatesError(f"{path}:{expression[-1]}: net {name} is not declared")
    width = module["wires"][name]
    if kind == "bit":
        bit = expression[2]
        if width is None or not min(width) <= bit <= max(width):
            raise GatesError(f"{path}:{expression[-1]}: {name}[{bit}] is outside its declaration")
        return [("net", name, bit)]
    if width is None:
        return [("net", name, None)]
    high, low = width
    step = -1 if high >= low else 1
    return [("net", name, bit) for bit in range(high, low + step, step)]


def declared_bits(module, name):
    width = module["wires"][name]
    if width is None:
        return [(name, None)]
    high, low = width
    step = -1 if high >= low else 1
    return [(name, bit) for bit in range(high, low + step, step)]


# spef

def spef_unescape(text):
    return re.sub(r"\\(.)", r"\1", text)


def spef_net_key(text):
    match = re.fullmatch(r"(.*?)(?<!\\)\[(\d+)\]", text)
    if match:
        return (spef_unescape(match.group(1)), int(match.group(2)))
    return (spef_unescape(text), None)


def parse_spef(text, path):
    lines = [line.strip() for line in text.splitlines()]
    if not lines or not lines[0].startswith("*SPEF"):
        raise GatesError(f"{path}: not a SPEF file (no *SPEF line)")

    names = {}
    scale = None
    ports = set()
    nets = {}
    section = None
    net = None

    def lookup(word, number):
        if word.startswith("*"):
            if word not in names:
                raise GatesError(f"{path}:{number}: {word} is not in the name map")
            return names[word]
        return word

    for number, line in enumerate(lines, 1):
        if not line or line.startswith("//"):
            continue
        words = line.split()
        head = words[0]
        if net is None:
            if head == "*C_UNIT":
                if len(words) != 3 or words[2].upper() not in C_UNITS:
                    raise GatesError(f"{path}:{number}: unknown capacitance unit: {line}")
                try:
                    scale = float(words[1]) * C_UNITS[words[2].upper()]
                except ValueError:
                    raise GatesError(f"{path}:{number}: unknown capacitance unit: {line}")
            elif head in ("*NAME_MAP", "*PORTS"):
                section = head
            elif head == "*D_NET":
                if len(words) != 3:
                    raise GatesError(f"{path}:{number}: malformed *D_NET line: {line}")
                name = lookup(words[1], number)
                try:
                    total = float(words[2])
                except ValueError:
                    raise GatesError(f"{path}:{number}: malformed total capacitance: {line}")
                key = spef_net_key(name)
                if key in nets:
                    raise GatesError(f"{path}:{number}: net {name} appears twice")
                net = {"name": name, "total": total, "listed": 0.0, "ports": set(),
                       "pins": set(), "line": number}
                nets[key] = net
                section = None
            elif head in ("*R_NET", "*D_PNET", "*R_PNET"):
                raise GatesError(f"{path}:{number}: {head} is not supported")
            elif re.fullmatch(r"\*[A-Z_]+", head):
                section = None
            elif section == "*NAME_MAP" and re.fullmatch(r"\*\d+", head):
                if len(words) != 2:
                    raise GatesError(f"{path}:{number}: malformed name map line: {line}")
                names[head] = words[1]
            elif section == "*PORTS":
                if len(words) < 2 or words[1] not in ("I", "O", "B"):
                    raise GatesError(f"{path}:{number}: malformed port line: {line}")
                ports.add(spef_net_key(lookup(head, number)))
            else:
                raise GatesError(f"{path}:{number}: unexpected line: {line}")
            continue

        # inside a net
        if head == "*END":
            if abs(net["listed"] - net["total"]) > 1e-3 * net["total"] + 1e-9:
                raise GatesError(f"{path}:{net['line']}: net {net['name']} totals {net['total']:g} "
                                 f"but its capacitors add up to {net['listed']:g}")
            net = None
        elif head in ("*CONN", "*CAP", "*RES"):
            section = head
        elif section == "*CONN" and head in ("*P", "*I"):
            if len(words) < 3:
                raise GatesError(f"{path}:{number}: malformed connection: {line}")
            if head == "*P":
                net["ports"].add(spef_net_key(lookup(words[1], number)))
            else:
                instance, separator, pin = words[1].rpartition(":")
                if not separator or not instance:
                    raise GatesError(f"{path}:{number}: malformed pin {words[1]}")
                net["pins"].add((spef_unescape(lookup(instance, number)), spef_unescape(pin)))
        elif section == "*CAP":
            if len(words) not in (3, 4) or not words[0].isdigit():
                raise GatesError(f"{path}:{number}: malformed capacitor: {line}")
            try:
                value = float(words[-1])
            except ValueError:
                raise GatesError(f"{path}:{number}: malformed capacitor: {line}")
            if value < 0:
                raise GatesError(f"{path}:{number}: negative capacitor: {line}")
            net["listed"] += value
        elif section == "*RES":
            if len(words) != 4 or not words[0].isdigit():
                raise GatesError(f"{path}:{number}: malformed resistor: {line}")
        else:
            raise GatesError(f"{path}:{number}: unexpected line in net {net['name']}: {line}")

    if net is not None:
        raise GatesError(f"{path}: net {net['name']} has no *END")
    if scale is None:
        raise GatesError(f"{path}: no *C_UNIT line")
    if not nets:
        raise GatesError(f"{path}: no *D_NET found")
    for net in nets.values():
        net["farads"] = net["total"] * scale
    return {"ports": ports, "nets": nets}


# netlist

def node_name(key):
    name, bit = key
    text = re.sub(r"[^A-Za-z0-9_]", "_", name)
    return text if bit is None else f"{text}{bit}"


def label(key):
    name, bit = key
    return name if bit is None else f"{name}[{bit}]"


def first_net(items):
    return min((item[1:] for item in items if item[0] == "net"),
               key=lambda key: (key[0], -1 if key[1] is None else key[1]))


def is_declared(module, key):
    name, bit = key
    if name not in module["wires"]:
        return False
    width = module["wires"][name]
    if width is None or bit is None:
        return width is None and bit is None
    return min(width) <= bit <= max(width)


class Groups:
    def __init__(self):
        self.parent = {}

    def find(self, item):
        self.parent.setdefault(item, item)
        while self.parent[item] != item:
            self.parent[item] = self.parent[self.parent[item]]
            item = self.parent[item]
        return item

    def join(self, first, second):
        self.parent[self.find(first)] = self.find(second)


def convert(module, spef, cells, subckt, port_order, verilog_path):
    groups = Groups()

    # port bits and their subcircuit names
    port_bits = {}
    for name in module["header"]:
        for key in declared_bits(module, name):
            node = node_name(key)
            if node.lower() in SUPPLIES or node.lower() in (other.lower() for other in port_bits):
                raise GatesError(f"port {label(key)} becomes node {node}, which is already taken")
            port_bits[node] = key
            groups.find(("net",) + key)
    port_keys = set(port_bits.values())
    if port_order is None:
        port_order = list(port_bits) + list(SUPPLIES)
    for supply in SUPPLIES:
        if supply not in port_order:
            raise GatesError(f"the port list lacks {supply}")
    missing = [name for name in port_bits if name not in port_order]
    if missing:
        raise GatesError(f"module {module['name']} has ports that the port list lacks: {' '.join(missing)}")
    unknown = [name for name in port_order if name not in port_bits and name not in SUPPLIES]
    if unknown:
        raise GatesError(f"module {module['name']} has no port for {' '.join(unknown)}")
    if len(set(port_order)) != len(port_order):
        raise GatesError("the port list names a port twice")

    # An assign makes one node of its nets. Two ports on one node stay apart, tied by a zero-volt source.
    for left, right, line in module["assigns"]:
        left_bits = expand(left, module, verilog_path)
        right_bits = expand(right, module, verilog_path)
        if len(left_bits) != len(right_bits):
            raise GatesError(f"{verilog_path}:{line}: assign of {len(right_bits)} bits to {len(left_bits)}")
        for first, second in zip(left_bits, right_bits):
            groups.join(first, second)

    # instances
    kept = []
    connections = {}
    for instance in module["instances"]:
        cell = cells.get(instance["cell"])
        where = f"{verilog_path}:{instance['line']}"
        if cell is None:
            raise GatesError(f"{where}: cell {instance['cell']} of {instance['name']} is not in the kit library")
        for pin, expression in instance["pins"].items():
            if pin not in cell["pins"]:
                raise GatesError(f"{where}: {instance['cell']} has no pin {pin}")
            if pin in POWER or pin in OTHER_SUPPLIES:
                raise GatesError(f"{where}: supply pin {pin} of {instance['name']} is connected in the netlist")
            if expression is None:
                continue
            bits = expand(expression, module, verilog_path)
            if len(bits) != 1:
                raise GatesError(f"{where}: pin {pin} of {instance['name']} is given {len(bits)} bits")
            connections[(instance["name"], pin)] = bits[0]
            groups.find(bits[0])
        for pin in cell["pins"]:
            if pin in OTHER_SUPPLIES:
                raise GatesError(f"{where}: {instance['cell']} needs supply {pin}, which this netlist lacks")
        # taps and fill hold no device
        if cell["devices"]:
            kept.append(instance)

    # spef against the netlist
    for key, net in spef["nets"].items():
        if not is_declared(module, key):
            raise GatesError(f"net {net['name']} of the SPEF is not in the netlist")
        groups.find(("net",) + key)
    for key in spef["ports"]:
        if key not in port_keys:
            raise GatesError(f"port {label(key)} of the SPEF is not a port of the netlist")
    for key in port_keys:
        if key not in spef["ports"]:
            raise GatesError(f"port {label(key)} is missing from the SPEF")
    spef_pins = {}
    for key, net in spef["nets"].items():
        for pin in net["pins"]:
            if pin in spef_pins:
                raise GatesError(f"pin {pin[1]} of {pin[0]} is on two nets of the SPEF")
            spef_pins[pin] = key
        for port in net["ports"]:
            if groups.find(("net",) + port) != groups.find(("net",) + key):
                raise GatesError(f"the SPEF puts port {label(port)} on {net['name']}, the netlist does not")
    for pin, key in spef_pins.items():
        bit = connections.get(pin)
        if bit is None:
            raise GatesError(f"pin {pin[1]} of {pin[0]} is on net {spef['nets'][key]['name']} "
                             "in the SPEF but not connected in the netlist")
        if groups.find(bit) != groups.find(("net",) + key):
            raise GatesError(f"pin {pin[1]} of {pin[0]} is on net {spef['nets'][key]['name']} in the SPEF "
                             f"but on {label(bit[1:])} in the netlist")
    for pin, bit in connections.items():
        if bit[0] == "net" and pin not in spef_pins:
            raise GatesError(f"pin {pin[1]} of {pin[0]} on {label(bit[1:])} is missing from the SPEF")

    # one node a group
    members = {}
    for item in list(groups.parent):
        members.setdefault(groups.find(item), []).append(item)
    order = {name: index for index, name in enumerate(port_order)}
    node_of = {}
    sources = []
    owners = {}
    for root, items in members.items():
        supplies = sorted({CONSTANTS[item[1]] for item in items if item[0] == "const"})
        if len(supplies) > 1:
            raise GatesError("a net is tied to both 1'b0 and 1'b1")
        ports = sorted((node_name(item[1:]) for item in items
                        if item[0] == "net" and item[1:] in port_keys), key=order.get)
        if supplies:
            node, tied = supplies[0], ports
        elif ports:
            node, tied = ports[0], ports[1:]
        else:
            node, tied = node_name(first_net(items)), []
        node_of[root] = node
        sources += [(port, node) for port in tied]

        # ngspice folds case, so names are compared in lower case
        for name in ([] if supplies else [node]) + tied:
            if name.lower() in SUPPLIES:
                raise GatesError(f"net {label(first_net(items))} becomes node {name}, a supply")
            owner = owners.setdefault(name.lower(), root)
            if owner != root:
                raise GatesError(f"nets {label(first_net(members[owner]))} and {label(first_net(items))} "
                                 f"both become node {name}")

    # deck
    body = []
    instance_names = set()
    used_nodes = set(port_order)
    for instance in kept:
        cell = cells[instance["cell"]]
        name = "x" + re.sub(r"[^A-Za-z0-9_]", "_", instance["name"])
        if name.lower() in instance_names:
            raise GatesError(f"instance {instance['name']} becomes {name}, a name already used")
        instance_names.add(name.lower())
        nodes = []
        for pin in cell["pins"]:
            if pin in POWER:
                nodes.append(POWER[pin])
            elif (instance["name"], pin) in connections:
                nodes.append(node_of[groups.find(connections[(instance["name"], pin)])])
            else:
                open_node = f"{name}_{pin}"
                if open_node.lower() in owners:
                    raise GatesError(f"the open pin {pin} of {instance['name']} becomes {open_node}, a net's name")
                nodes.append(open_node)
        used_nodes.update(nodes)
        body.append(f"{name} {' '.join(nodes)} {instance['cell']}")

    if sources:
        body.append("* ports that are one net in the netlist, joined by zero-volt sources")
        body += [f"vtie{index} {port} {node} 0" for index, (port, node) in enumerate(sources)]

    # a net that reaches no pin and no port carries no capacitor, to keep the node out of the deck
    farads = {}
    for key, net in spef["nets"].items():
        node = node_of[groups.find(("net",) + key)]
        if node in used_nodes and node != "vss":
            farads[node] = farads.get(node, 0.0) + net["farads"]
    body.append("* total capacitance of each net to vss, coupling capacitors lumped to ground")
    body += [f"cw{index} {node} vss {value * 1e15:.6g}f"
             for index, (node, value) in enumerate(sorted(farads.items())) if value > 0]

    header = [f"* {module['name']} as routed, with the wire capacitance of its SPEF",
              f".subckt {subckt} {' '.join(port_order)}"]
    used = sorted({instance["cell"] for instance in kept})
    return "\n".join(header + body + [".ends"]) + "\n", used, len(kept), sum(farads.values())


def write_atomic(path, text):
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    temporary = f"{path}.{os.getpid()}.tmp"
    try:
        with open(temporary, "w") as stream:
            stream.write(text)
        os.replace(temporary, path)
    except BaseException:
        if os.path.exists(temporary):
            os.unlink(temporary)
        raise


def cell_entries(used):
    """signoff configuration entries that take each kit cell from its extracted layout."""
    header = "# generated by flow/gates.py from the routed netlist: its kit cells, each extracted\n"
    return header + "".join(f'\n[[cell]]\nname = "{name}"\nschematic = ""\nparasitics = "c"\n' for name in used)


def main(argv=None):
    arguments = argparse.ArgumentParser(description="routed netlist and SPEF to a SPICE subcircuit of kit cells")
    arguments.add_argument("verilog")
    arguments.add_argument("spef")
    arguments.add_argument("output")
    arguments.add_argument("--subckt", help="subcircuit name, the module's name with _gates by default")
    arguments.add_argument("--ports", help="subcircuit ports in order, vdd and vss included")
    arguments.add_argument("--library", help="the kit's cell netlist")
    arguments.add_argument("--cells", help="list of cells used, cells.txt beside the output by default")
    arguments.add_argument("--toml", help="signoff [[cell]] entries that simulate each cell used from its extracted layout")
    options = arguments.parse_args(argv)

    try:
        library = options.library or default_library()
        cells = read_library(library)
        module = parse_verilog(read_text(options.verilog, "netlist"), options.verilog)
        spef = parse_spef(read_text(options.spef, "SPEF"), options.spef)
        ports = options.ports.split() if options.ports is not None else None
        subckt = options.subckt or module["name"] + "_gates"
        text, used, count, total = convert(module, spef, cells, subckt, ports, options.verilog)
    except GatesError as error:
        print(f"gates: {error}", file=sys.stderr)
        return 1

    cell_list = options.cells or os.path.join(os.path.dirname(os.path.abspath(options.output)), "cells.txt")
    write_atomic(options.output, text)
    write_atomic(cell_list, "\n".join(used) + "\n")
    if options.toml:
        write_atomic(options.toml, cell_entries(used))
    for name in used:
        print(name)
    print(f"{count} instances of {len(used)} cells, {total * 1e15:.1f} fF of wire", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# gates_to_spice.py   Gate-level Verilog netlist to SPICE subcircuit
# ----------------------------------------------------------------------------

import argparse
import os
import re
import sys

SUPPLY_PINS = ("VDD", "VSS")
RESERVED_NETS = {"vdd", "vss", "0", "gnd"}
CONST0 = ("$const", 0)
CONST1 = ("$const", 1)


class ConversionError(Exception):
    pass


# ---- kit subcircuits ----------------------------------------------------------

def read_text(path, what):
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            return handle.read()
    except OSError as error:
        raise ConversionError(f"cannot read {what} {path}: {error.strerror}")


def read_subckt_pins(path):
    """Map lower-case subcircuit name to (name, pin list) from a SPICE library."""
    lines = []
    for raw in read_text(path, "cell library").splitlines():
        stripped = raw.strip()
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)

    subckts = {}
    for line in lines:
        fields = line.split()
        if len(fields) < 2 or fields[0].lower() != ".subckt":
            continue
        pins = []
        for field in fields[2:]:
            if "=" in field or field.lower() == "params:":
                break
            pins.append(field)
        subckts[fields[1].lower()] = (fields[1], pins)

    if not subckts:
        raise ConversionError(f"no .subckt found in cell library {path}")
    return subckts


# ---- Verilog tokens -----------------------------------------------------------

TOKEN_PATTERN = re.compile(r"""
      (?P<space>[ \t\r\f\v]+)
    | (?P<newline>\n)
    | (?P<line_comment>//[^\n]*)
    | (?P<block_comment>/\*.*?\*/)
    | (?P<attribute>\(\*.*?\*\))
    | (?P<escaped>\\\S+)
    | (?P<constant>\d*\s*'[sS]?[bBoOdDhH]\s*[0-9a-fA-FxXzZ_?]+)
    | (?P<number>\d+)
    | (?P<identifier>[A-Za-z_][A-Za-z0-9_$]*)
    | (?P<symbol>[()\[\]{},;.:=\#])
""", re.VERBOSE | re.DOTALL)


class Token:
    __slots__ = ("kind", "text", "line")

    def __init__(self, kind, text, line):
        self.kind = kind
        self.text = text
        self.line = line

    def __repr__(self):
        return f"{self.kind}:{self.text!r}@{self.line}"


def tokenize(text, path):
    tokens = []
    line = 1
    position = 0
    while position < len(text):
        match = TOKEN_PATTERN.match(text, position)
        if not match:
            snippet = text[position:].split("\n", 1)[0][:60]
            raise ConversionError(f"{path}:{line}: unparsed text '{snippet}'")
        kind = match.lastgroup
        value = match.group()
        if kind in ("identifier", "escaped", "constant", "number", "symbol"):
            if kind == "escaped":
                value = value[1:]
            tokens.append(Token(kind, value, line))
        line += value.count("\n")
        position = match.end()
    return tokens


# ---- Verilog module -------------------------------------------------------------

class Module:
    def __init__(self, name):
        self.name = name
        self.ports = []
        self.directions = {}
        self.ranges = {}
        self.declared = []
        self.assigns = []
        self.instances = []


class Parser:
    def __init__(self, tokens, path):
        self.tokens = tokens
        self.path = path
        self.index = 0

    def peek(self, offset=0):
        position = self.index + offset
        return self.tokens[position] if position < len(self.tokens) else None

    def fail(self, message, token=None):
        token = token or self.peek() or (self.tokens[-1] if self.tokens else None)
        where = f"{self.path}:{token.line}" if token else self.path
        found = f" near '{token.text}'" if token else " at end of file"
        raise ConversionError(f"{where}: unparsed statement, {message}{found}")

    def next(self):
        token = self.peek()
        if token is None:
            self.fail("unexpected end of file")
        self.index += 1
        return token

    def expect(self, text):
        token = self.next()
        if token.text != text or token.kind not in ("symbol", "identifier"):
            self.index -= 1
            self.fail(f"expected '{text}'")
        return token

    def accept(self, text):
        token = self.peek()
        if token is not None and token.text == text and token.kind in ("symbol", "identifier"):
            self.index += 1
            return True
        return False

    def name(self):
        token = self.next()
        if token.kind not in ("identifier", "escaped"):
            self.index -= 1
            self.fail("expected a name")
        return token.text

    def integer(self):
        token = self.next()
        if token.kind != "number":
            self.index -= 1
            self.fail("expected an integer")
        return int(token.text)

    # ---- modules

    def modules(self):
        found = {}
        while self.peek() is not None:
            if self.peek().text != "module":
                self.fail("expected 'module'")
            module = self.module()
            found[module.name] = module
        return found

    def module(self):
        self.expect("module")
        module = Module(self.name())
        if self.accept("("):
            if not self.accept(")"):
                self.header_ports(module)
                self.expect(")")
        self.expect(";")

        while not self.accept("endmodule"):
            token = self.peek()
            if token is None:
                self.fail("missing 'endmodule'")
            if token.text in ("input", "output", "inout"):
                self.declaration(module, direction=self.next().text)
            elif token.text in ("wire", "reg"):
                self.next()
                self.declaration(module, direction=None)
            elif token.text == "assign":
                self.next()
                self.assignments(module)
            elif token.kind in ("identifier", "escaped"):
                self.instance(module)
            else:
                self.fail("expected a declaration, assign or cell instance")

        for port in module.ports:
            if port not in module.directions:
                raise ConversionError(f"{self.path}: port {port} of module {module.name} has no direction")
        return module

    def header_ports(self, module):
        direction = None
        while True:
            if self.peek().text in ("input", "output", "inout"):
                direction = self.next().text
                if not self.accept("wire"):
                    self.accept("reg")
                bits = self.optional_range()
                name = self.name()
                self.declare(module, name, bits, direction)
            else:
                name = self.name()
                if direction is not None:
                    self.declare(module, name, module.ranges.get(name), direction)
            module.ports.append(name)
            if not self.accept(","):
                return

    def optional_range(self):
        if not self.accept("["):
            return None
        msb = self.integer()
        self.expect(":")
        lsb = self.integer()
        self.expect("]")
        return (msb, lsb)

    def declare(self, module, name, bits, direction):
        if name in module.ranges and module.ranges[name] != bits:
            self.fail(f"conflicting widths for {name}")
        if name not in module.ranges:
            module.declared.append(name)
        module.ranges[name] = bits
        if direction is not None:
            module.directions[name] = direction

    def declaration(self, module, direction):
        if direction is not None and not self.accept("wire"):
            self.accept("reg")
        bits = self.optional_range()
        while True:
            name = self.name()
            self.declare(module, name, bits, direction)
            if self.accept("="):
                module.assigns.append((self.peek().line, [("name", name)], self.expression()))
            if not self.accept(","):
                break
        self.expect(";")

    def assignments(self, module):
        while True:
            line = self.peek().line
            left = self.expression()
            self.expect("=")
            right = self.expression()
            module.assigns.append((line, left, right))
            if not self.accept(","):
                break
        self.expect(";")

    def instance(self, module):
        cell_token = self.next()
        if self.peek() is not None and self.peek().text == "#":
            self.fail(f"parameters on cell {cell_token.text} are not supported")
        instance = self.name()
        if self.peek() is not None and self.peek().text == "[":
            self.fail(f"instance array {instance} is not supported")
        self.expect("(")
        connections = {}
        if not self.accept(")"):
            while True:
                if not self.accept("."):
                    self.fail(f"instance {instance} must use named connections")
                pin = self.name()
                self.expect("(")
                expression = None if self.peek().text == ")" else self.expression()
                self.expect(")")
                if pin in connections:
                    self.fail(f"pin {pin} of instance {instance} connected twice")
                connections[pin] = expression
                if not self.accept(","):
                    break
            self.expect(")")
        self.expect(";")
        module.instances.append((cell_token.line, cell_token.text, instance, connections))

    # ---- expressions, as lists of parts

    def expression(self):
        token = self.peek()
        if token is None:
            self.fail("expected an expression")
        if token.text == "{" and token.kind == "symbol":
            self.next()
            parts = []
            while True:
                parts.extend(self.expression())
                if not self.accept(","):
                    break
            self.expect("}")
            return parts
        if token.kind == "constant":
            self.next()
            return [("constant", token.text, token.line)]
        if token.kind in ("identifier", "escaped"):
            name = self.next().text
            if self.accept("["):
                msb = self.integer()
                lsb = self.integer() if self.accept(":") else msb
                self.expect("]")
                return [("slice", name, msb, lsb)]
            return [("name", name)]
        self.fail("expected a net, constant or concatenation")


# ---- bits and nets ----------------------------------------------------------------

def constant_bits(text, path, line):
    compact = re.sub(r"[\s_]", "", text)
    match = re.fullmatch(r"(\d*)'[sS]?([bBoOdDhH])([0-9a-fA-FxXzZ?]+)", compact)
    if not match or not match.group(1):
        raise ConversionError(f"{path}:{line}: unsized constant {text}")
    width = int(match.group(1))
    base = match.group(2).lower()
    digits = match.group(3).lower()
    if re.search(r"[xz?]", digits):
        raise ConversionError(f"{path}:{line}: undefined constant {text} has no supply to map to")
    value = int(digits, {"b": 2, "o": 8, "d": 10, "h": 16}[base])
    return [CONST1 if (value >> bit) & 1 else CONST0 for bit in range(width - 1, -1, -1)]


def name_bits(module, name, path):
    if name not in module.ranges:
        module.ranges[name] = None
        module.declared.append(name)
    bits = module.ranges[name]
    if bits is None:
        return [(name, None)]
    msb, lsb = bits
    step = -1 if msb >= lsb else 1
    return [(name, index) for index in range(msb, lsb + step, step)]


def expand(module, parts, path):
    bits = []
    for part in parts:
        if part[0] == "constant":
            bits.extend(constant_bits(part[1], path, part[2]))
        elif part[0] == "name":
            bits.extend(name_bits(module, part[1], path))
        else:
            _, name, msb, lsb = part
            declared = module.ranges.get(name)
            if declared is None:
                raise ConversionError(f"{path}: {name}[{msb}] indexes a net that is not a vector")
            low, high = sorted(declared)
            if not (low <= msb <= high and low <= lsb <= high):
                raise ConversionError(f"{path}: {name}[{msb}:{lsb}] is outside [{declared[0]}:{declared[1]}]")
            step = -1 if msb >= lsb else 1
            bits.extend((name, index) for index in range(msb, lsb + step, step))
    return bits


class Nets:
    """Union of bits joined by assigns, with one SPICE name for each group."""

    def __init__(self):
        self.parent = {}

    def find(self, bit):
        self.parent.setdefault(bit, bit)
        while self.parent[bit] != bit:
            self.parent[bit] = self.parent[self.parent[bit]]
            bit = self.parent[bit]
        return bit

    def join(self, first, second):
        self.parent[self.find(first)] = self.find(second)


def legal_name(bit):
    name, index = bit
    text = re.sub(r"[^A-Za-z0-9_]", "_", name)
    if index is not None:
        text = f"{text}_{index}"
    return text


def claim(text, used):
    """Return text, or text_N for the first free N, and mark it used."""
    candidate = text
    suffix = 1
    while candidate.lower() in used:
        suffix += 1
        candidate = f"{text}_{suffix}"
    used.add(candidate.lower())
    return candidate


def name_nets(module, nets, port_bits, path):
    """Give every bit group a legal, unique SPICE net name."""
    used = set(RESERVED_NETS)
    names = {}

    group_port = {}
    for bit in port_bits:
        root = nets.find(bit)
        if root in group_port:
            raise ConversionError(
                f"{path}: ports {legal_name(group_port[root])} and {legal_name(bit)} are joined by an assign, "
                "which a subcircuit cannot express without a buffer cell")
        group_port[root] = bit

    for constant, supply in ((CONST0, "VSS"), (CONST1, "VDD")):
        root = nets.find(constant)
        if root in group_port:
            raise ConversionError(
                f"{path}: port {legal_name(group_port[root])} is tied to {supply} by an assign, "
                "map constants to tie cells first")
        names[root] = supply
    if nets.find(CONST0) == nets.find(CONST1):
        raise ConversionError(f"{path}: assigns join constant 0 and constant 1")

    port_names = []
    for bit in port_bits:
        text = legal_name(bit)
        if text.lower() in used:
            raise ConversionError(f"{path}: port {text} clashes with a reserved or earlier port name")
        names[nets.find(bit)] = claim(text, used)
        port_names.append(names[nets.find(bit)])

    # Internal groups take the first public name they hold, so the netlist
    # keeps readable names where synthesis left them.
    members = {}
    for name in module.declared:
        for bit in name_bits(module, name, path):
            members.setdefault(nets.find(bit), []).append(bit)
    for root, bits in members.items():
        if root in names:
            continue
        public = [bit for bit in bits if not bit[0].startswith(("_", "$"))]
        names[root] = claim(legal_name((public or bits)[0]), used)

    return names, port_names


# ---- conversion ---------------------------------------------------------------------

def convert(netlist_path, cells_path, top, source, output_path):
    subckts = read_subckt_pins(cells_path)
    tokens = tokenize(read_text(netlist_path, "netlist"), netlist_path)
    modules = Parser(tokens, netlist_path).modules()
    if top not in modules:
        found = ", ".join(sorted(modules)) or "none"
        raise ConversionError(f"module {top} not found in {netlist_path} (found: {found})")
    module = modules[top]

    # ---- join assigned nets

    nets = Nets()
    for line, left, right in module.assigns:
        left_bits = expand(module, left, netlist_path)
        right_bits = expand(module, right, netlist_path)
        if len(left_bits) != len(right_bits):
            raise ConversionError(
                f"{netlist_path}:{line}: assign of {len(right_bits)} bits to {len(left_bits)} bits")
        for first, second in zip(left_bits, right_bits):
            nets.join(first, second)

    # ---- resolve every instance before naming, so implicit nets are declared

    resolved = []
    for line, cell, instance, connections in module.instances:
        entry = subckts.get(cell.lower())
        if entry is None:
            raise ConversionError(
                f"{netlist_path}:{line}: cell {cell} (instance {instance}) is not in {cells_path}")
        cell_name, pins = entry
        signal_pins = [pin for pin in pins if pin.upper() not in SUPPLY_PINS]
        by_upper = {pin.upper(): pin for pin in pins}

        mapped = {}
        for pin, parts in connections.items():
            spice_pin = pin if pin in pins else by_upper.get(pin.upper())
            if spice_pin is None:
                raise ConversionError(
                    f"{netlist_path}:{line}: instance {instance} connects pin {pin}, "
                    f"which {cell_name} does not have ({' '.join(pins)})")
            if parts is None:
                mapped[spice_pin] = None
                continue
            bits = expand(module, parts, netlist_path)
            if len(bits) != 1:
                raise ConversionError(
                    f"{netlist_path}:{line}: pin {pin} of instance {instance} gets {len(bits)} bits")
            mapped[spice_pin] = bits[0]

        missing = [pin for pin in signal_pins if pin not in mapped]
        if missing:
            raise ConversionError(
                f"{netlist_path}:{line}: instance {instance} connects {len(connections)} pins, "
                f"{cell_name} has {len(signal_pins)} signal pins (missing {' '.join(missing)})")
        resolved.append((cell_name, instance, pins, mapped))

    port_bits = []
    for port in module.ports:
        port_bits.extend(name_bits(module, port, netlist_path))
    names, port_names = name_nets(module, nets, port_bits, netlist_path)

    # ---- instance lines

    used_instances = set()
    body = []
    for cell_name, instance, pins, mapped in resolved:
        label = claim("X" + re.sub(r"[^A-Za-z0-9_]", "_", instance), used_instances)

        nodes = []
        for pin in pins:
            if pin in mapped and mapped[pin] is not None:
                nodes.append(names[nets.find(mapped[pin])])
            elif pin in mapped:
                nodes.append(f"{label}_{pin}_open")
            else:
                nodes.append(pin.upper())
        body.append(f"{label} {' '.join(nodes)} {cell_name}")

    # ---- write

    title = os.path.basename(output_path)
    rule = "* " + "-" * 76
    text = "\n".join([
        rule,
        f"* {title}   Generated by scripts/gates_to_spice.py from {source}",
        rule,
        "",
        f".subckt {top} {' '.join(port_names + list(SUPPLY_PINS))}",
        *body,
        f".ends {top}",
        "",
    ])
    directory = os.path.dirname(output_path)
    if directory:
        os.makedirs(directory, exist_ok=True)
    temporary = output_path + ".tmp"
    with open(temporary, "w", encoding="utf-8") as handle:
        handle.write(text)
    os.replace(temporary, output_path)
    return len(body)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Convert a Yosys gate-level netlist to a SPICE subcircuit.")
    parser.add_argument("netlist", help="gate-level Verilog from write_verilog -noattr")
    parser.add_argument("cells", help="SPICE library of the standard cells, read for pin order")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--top", default="sequencer", help="module to convert (default: sequencer)")
    parser.add_argument("--source", default=None, help="RTL named in the header (default: the netlist)")
    arguments = parser.parse_args(argv)

    try:
        count = convert(arguments.netlist, arguments.cells, arguments.top,
                        arguments.source or arguments.netlist, arguments.output)
    except ConversionError as error:
        print(f"gates_to_spice: error: {error}", file=sys.stderr)
        return 1
    print(f"gates_to_spice: {count} cells written to {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

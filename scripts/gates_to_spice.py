#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# gates_to_spice.py   Yosys JSON gate netlist to SPICE subcircuit
# ----------------------------------------------------------------------------

import argparse
import json
import os
import re
import sys

SUPPLY_PINS = ("VDD", "VSS")
RESERVED_NETS = {"vdd", "vss", "0", "gnd"}
CONSTANT_NETS = {"0": "VSS", "1": "VDD"}


class ConversionError(Exception):
    pass


def read_text(path, what):
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            return handle.read()
    except OSError as error:
        raise ConversionError(f"cannot read {what} {path}: {error.strerror}")


# ---- kit subcircuits ----------------------------------------------------------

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


# ---- Yosys JSON ---------------------------------------------------------------

def read_netlist(path):
    text = read_text(path, "netlist")
    try:
        design = json.loads(text)
    except json.JSONDecodeError as error:
        raise ConversionError(f"{path}:{error.lineno}: garbled JSON, {error.msg} (column {error.colno})")
    if not isinstance(design, dict) or not isinstance(design.get("modules"), dict):
        raise ConversionError(f"{path}: no 'modules' object, not a Yosys JSON netlist")
    return design["modules"]


def field(container, key, kind, where):
    value = container.get(key) if isinstance(container, dict) else None
    if not isinstance(value, kind):
        raise ConversionError(f"{where}: missing or malformed '{key}'")
    return value


def check_bits(bits, where):
    if not isinstance(bits, list):
        raise ConversionError(f"{where}: bits are not a list")
    for bit in bits:
        if isinstance(bit, bool) or not isinstance(bit, (int, str)):
            raise ConversionError(f"{where}: bit {bit!r} is neither a net number nor a constant")
        if isinstance(bit, str) and bit not in ("0", "1", "x", "z"):
            raise ConversionError(f"{where}: unknown constant bit '{bit}'")
        if isinstance(bit, str) and bit in ("x", "z"):
            raise ConversionError(f"{where}: undefined constant '{bit}' has no supply to map to")
    return bits


def ordered_bits(name, entry, bits):
    """Bits of a vector as (suffix index, bit), most significant first."""
    if len(bits) == 1 and "offset" not in entry and "upto" not in entry:
        return [(None, bits[0])]
    offset = int(entry.get("offset", 0))
    indexed = [(offset + position, bit) for position, bit in enumerate(bits)]
    return indexed if entry.get("upto") else list(reversed(indexed))


def legal_name(name, index=None):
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


# ---- net names --------------------------------------------------------------------

def name_nets(module, path):
    """Name every net bit: ports, then public wires, then hidden wires."""
    used = set(RESERVED_NETS)
    names = dict(CONSTANT_NETS)
    port_names = []

    ports = field(module, "ports", dict, f"{path}: module")
    for port, entry in ports.items():
        where = f"{path}: port {port}"
        bits = check_bits(field(entry, "bits", list, where), where)
        for index, bit in ordered_bits(port, entry, bits):
            text = legal_name(port, index)
            if isinstance(bit, str):
                raise ConversionError(
                    f"{where}: {text} is tied to {CONSTANT_NETS[bit]}, map constants to tie cells first")
            if bit in names:
                raise ConversionError(
                    f"{where}: ports {names[bit]} and {text} are one net, "
                    "which a subcircuit cannot express without a buffer cell")
            if text.lower() in used:
                raise ConversionError(f"{where}: {text} clashes with a reserved or earlier port name")
            names[bit] = claim(text, used)
            port_names.append(names[bit])

    # Public wires first, so nets keep the names synthesis left them
    netnames = field(module, "netnames", dict, f"{path}: module")
    for hidden in (False, True):
        for wire, entry in netnames.items():
            where = f"{path}: wire {wire}"
            if bool(field(entry, "hide_name", int, where)) != hidden:
                continue
            bits = field(entry, "bits", list, where)
            for index, bit in ordered_bits(wire, entry, bits):
                if not isinstance(bit, int) or bit in names:
                    continue
                names[bit] = claim(f"n{bit}" if hidden else legal_name(wire, index), used)

    return names, port_names


# ---- conversion ---------------------------------------------------------------------

def convert(netlist_path, cells_path, top, source, output_path):
    subckts = read_subckt_pins(cells_path)
    modules = read_netlist(netlist_path)
    if top not in modules:
        found = ", ".join(sorted(name for name, module in modules.items()
                                 if not module.get("attributes", {}).get("blackbox"))) or "none"
        raise ConversionError(f"module {top} not found in {netlist_path} (found: {found})")
    module = modules[top]
    names, port_names = name_nets(module, netlist_path)
    used = set(name.lower() for name in names.values())

    # ---- instance lines

    cells = field(module, "cells", dict, f"{netlist_path}: module {top}")
    labels = set()
    body = []
    for number, (instance, cell) in enumerate(cells.items()):
        where = f"{netlist_path}: instance {instance}"
        cell_type = field(cell, "type", str, where)
        connections = field(cell, "connections", dict, where)

        entry = subckts.get(cell_type.lower())
        if entry is None:
            raise ConversionError(f"{where}: cell {cell_type} is not in {cells_path}")
        cell_name, pins = entry
        signal_pins = [pin for pin in pins if pin.upper() not in SUPPLY_PINS]
        by_upper = {pin.upper(): pin for pin in pins}

        hidden = cell.get("hide_name", 1 if instance.startswith("$") else 0)
        label = claim("X" + (str(number) if hidden else legal_name(instance)), labels)

        mapped = {}
        for pin, bits in connections.items():
            spice_pin = by_upper.get(pin.upper())
            if spice_pin is None or spice_pin.upper() in SUPPLY_PINS:
                raise ConversionError(
                    f"{where}: connects pin {pin}, which {cell_name} does not have ({' '.join(signal_pins)})")
            check_bits(bits, f"{where} pin {pin}")
            if len(bits) > 1:
                raise ConversionError(f"{where}: pin {pin} gets {len(bits)} bits")
            if not bits:
                mapped[spice_pin] = claim(f"{label}_{pin}_open", used)
            elif bits[0] not in names:
                mapped[spice_pin] = names[bits[0]] = claim(f"n{bits[0]}", used)
            else:
                mapped[spice_pin] = names[bits[0]]

        missing = [pin for pin in signal_pins if pin not in mapped]
        if missing:
            raise ConversionError(
                f"{where}: connects {len(connections)} pins, {cell_name} has "
                f"{len(signal_pins)} signal pins (missing {' '.join(missing)})")

        nodes = [mapped.get(pin, pin.upper()) for pin in pins]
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
    parser = argparse.ArgumentParser(description="Convert a Yosys JSON gate netlist to a SPICE subcircuit.")
    parser.add_argument("netlist", help="gate netlist from Yosys write_json")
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

#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# vco_contrib.py      Ring mismatch netlists and shares by device group
# ----------------------------------------------------------------------------
import csv
import math
import re
import sys
from pathlib import Path

# ---- device groups ----------------------------------------------------------------
# A device belongs to the first group that one of its selectors matches, and to
# "rest" if none does. A selector is a cell and an instance name, "*" for every
# device of the cell, or "@NET" for the devices whose drain or source is NET.
# The five stages share one definition, so a vco_stage device stands for its
# five copies.

GROUPS = (
    ("mpb",      (("refcore", "@ibias"),)),
    ("core",     (("refcore", "*"),)),
    ("mnb",      (("vco_bias", "XMNB"),)),
    ("mnm",      (("vco_bias", "XMNM"), ("vco_bias", "XMPB"))),
    ("starving", (("vco_stage", "XMPS"), ("vco_stage", "XMNS"))),
)
PARTS = [name for name, _ in GROUPS] + ["rest"]

# "bench" leaves only the deck's own devices drawing, "full" every device.
CHOICES = PARTS + ["bench", "full"]

# The kit's models that draw mismatch and take mm_ok
MISMATCH_MODELS = {"sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim"}
MOS_MODELS = MISMATCH_MODELS - {"cap_cmim"}

USAGE = """usage: scripts/vco_contrib.py netlists GROUP OUT NETLIST ...
       scripts/vco_contrib.py table RUN CORNER GROUP ..."""

MM_OK = re.compile(r"\s+mm_ok\s*=\s*\S+", re.IGNORECASE)


class ContribError(Exception):
    pass


# ---- netlists -------------------------------------------------------------------

def logical_lines(text):
    """Lines with their '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def device(line):
    """(name, model, nodes) of a kit device line that draws mismatch, else None."""
    fields = line.split()
    if not fields or fields[0][0] not in "xX":
        return None
    nodes = []
    for field in fields[1:]:
        if "=" in field:
            break
        nodes.append(field)
    if not nodes:
        return None
    model = nodes[-1].lower()
    if model not in MISMATCH_MODELS:
        return None
    return fields[0], model, [node.lower() for node in nodes[:-1]]


def matches(selector, cell, name, model, nodes):
    selector_cell, pattern = selector
    if cell != selector_cell.lower():
        return False
    if pattern == "*":
        return True
    if pattern.startswith("@"):
        return model in MOS_MODELS and len(nodes) == 4 and pattern[1:].lower() in (nodes[0], nodes[2])
    return name.lower() == pattern.lower()


def group_of(cell, name, model, nodes, hits):
    for group, selectors in GROUPS:
        for selector in selectors:
            if matches(selector, cell, name, model, nodes):
                hits[selector] += 1
                return group
    return "rest"


def switch_off(line):
    return MM_OK.sub("", line).rstrip() + " mm_ok=0"


def write_netlists(group, out, paths):
    """Copies of the netlists with mm_ok=0 on every device outside the group."""
    if group not in CHOICES:
        raise ContribError(f"unknown group {group}, choose from {', '.join(CHOICES)}")
    hits = {selector: 0 for _, selectors in GROUPS for selector in selectors}
    drawing = 0
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    for path in paths:
        path = Path(path)
        if not path.is_file() or path.stat().st_size == 0:
            raise ContribError(f"missing netlist {path}")
        cell, cells, lines = None, 0, []
        for line in logical_lines(path.read_text()):
            words = line.split()
            keyword = words[0].lower() if words else ""
            if keyword == ".subckt":
                if cell is not None or len(words) < 2:
                    raise ContribError(f"{path}: unexpected '{line.strip()}' inside {cell}")
                cell, cells = words[1].lower(), cells + 1
            elif keyword == ".ends":
                if cell is None:
                    raise ContribError(f"{path}: .ends outside a subcircuit")
                cell = None
            else:
                found = device(line)
                if found and cell is None:
                    raise ContribError(f"{path}: device {found[0]} outside a subcircuit")
                if found:
                    own = group_of(cell, *found, hits)
                    if group == "full" or own == group:
                        drawing += 1
                    else:
                        line = switch_off(line)
            lines.append(line)
        if cell is not None:
            raise ContribError(f"{path}: subcircuit {cell} has no .ends")
        if cells == 0:
            raise ContribError(f"{path}: no subcircuit")
        (out / path.name).write_text("\n".join(lines) + "\n")
    unmatched = [f"{cell}:{pattern}" for (cell, pattern), count in hits.items() if count == 0]
    if unmatched:
        raise ContribError(f"no device matches {', '.join(unmatched)}")
    if group != "bench" and drawing == 0:
        raise ContribError(f"group {group} has no device in these netlists")
    return drawing


# ---- table ------------------------------------------------------------------------

def spread(values_csv, corner):
    """Sigma over mean of vco.f_khz from a run's values.csv, row vco_mismatch."""
    path = Path(values_csv)
    if not path.is_file():
        raise ContribError(f"missing {path}")
    with path.open(newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows or "row" not in rows[0] or "value" not in rows[0]:
        raise ContribError(f"{path}: no row and value columns")
    # where reads "tt, sigma/mean of 30 samples"
    found = [row for row in rows
             if row["row"] == "vco_mismatch" and (row.get("where") or "").split(",")[0].strip() == corner]
    if len(found) != 1:
        raise ContribError(f"{path}: {len(found)} vco_mismatch rows at {corner}")
    try:
        value = float(found[0]["value"])
    except ValueError:
        raise ContribError(f"{path}: vco_mismatch reads '{found[0]['value']}'")
    if not math.isfinite(value) or value < 0:
        raise ContribError(f"{path}: vco_mismatch reads {value}")
    return value


def table(run, corner, groups):
    """Table of each group's spread and the parts' sum in quadrature, and the failures."""
    spreads, failures = {}, []
    for group in groups:
        try:
            spreads[group] = spread(Path(run) / group / "run" / "spec" / "values.csv", corner)
        except ContribError as error:
            failures.append(str(error))
    lines = [f"{'group':<10} {'sigma/mean %':>12}"]
    lines += [f"{group:<10} {spreads[group] * 100:12.2f}" if group in spreads
              else f"{group:<10} {'no figure':>12}" for group in groups]
    parts = [group for group in groups if group in PARTS]
    if parts and all(group in spreads for group in parts):
        total = math.sqrt(sum(spreads[group] ** 2 for group in parts))
        lines.append(f"{'quadrature':<10} {total * 100:12.2f}")
    return "\n".join(lines), failures


def main(argv):
    try:
        if len(argv) >= 4 and argv[0] == "netlists":
            count = write_netlists(argv[1], argv[2], argv[3:])
            print(f"{argv[2]}: {count} devices draw mismatch ({argv[1]})")
        elif len(argv) >= 4 and argv[0] == "table":
            text, failures = table(argv[1], argv[2], argv[3:])
            print(text)
            if failures:
                raise ContribError("; ".join(failures))
        else:
            print(USAGE, file=sys.stderr)
            return 2
    except ContribError as error:
        print(f"vco_contrib: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

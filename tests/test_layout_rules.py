# ----------------------------------------------------------------------------
# test_layout_rules.py   Tests of the latch-up and wide-space script
# ----------------------------------------------------------------------------

import os
import struct
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "layout_rules.py"

ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)
METAL1_TEXT = (8, 25)
METAL2_TEXT = (10, 25)


class Label(tuple):
    """A text (name, layer, x, y) among the boxes of a case."""


def label(name, layer, x, y):
    return Label((name, layer, x, y))


def tie(x, y):
    """A 1 um p+ tap, contacted and strapped on Metal1 to a VSS label."""
    return [
        (ACTIV, x, y, x + 1, y + 1),
        (PSD, x - 0.1, y - 0.1, x + 1.1, y + 1.1),
        (CONT, x + 0.42, y + 0.42, x + 0.58, y + 0.58),
        (METAL1, x + 0.2, y + 0.2, x + 0.8, y + 0.8),
        label("VSS", METAL1_TEXT, x + 0.5, y + 0.5),
    ]


# A tie far from everything else, so that every case holds the layers the
# script insists on and a VSS net.
BASE = tie(-200, -200)
BARE = [shape for shape in BASE if not isinstance(shape, Label)]


# ---- GDS writer --------------------------------------------------------------

def real8(value):
    if value == 0:
        return bytes(8)
    exponent = 64
    while value >= 1:
        value /= 16
        exponent += 1
    while value < 1 / 16:
        value *= 16
        exponent -= 1
    return bytes([exponent]) + round(value * 2 ** 56).to_bytes(7, "big")


def record(kind, datatype, payload=b""):
    return struct.pack(">HBB", 4 + len(payload), kind, datatype) + payload


def text(value):
    data = value.encode()
    return data + b"\0" if len(data) % 2 else data


def draw(path, shapes, cell="top", labels=()):
    """Write boxes given in um, and labels (name, layer, x, y), as a GDS with a 1 nm grid."""
    stamp = struct.pack(">12h", 2026, 1, 1, 0, 0, 0, 2026, 1, 1, 0, 0, 0)
    data = record(0x00, 0x02, struct.pack(">h", 600))
    data += record(0x01, 0x02, stamp) + record(0x02, 0x06, text("cases"))
    data += record(0x03, 0x05, real8(1e-3) + real8(1e-9))
    data += record(0x05, 0x02, stamp) + record(0x06, 0x06, text(cell))
    boxes = [shape for shape in shapes if not isinstance(shape, Label)]
    labels = list(labels) + [shape for shape in shapes if isinstance(shape, Label)]
    for (layer, datatype), x1, y1, x2, y2 in boxes:
        x1, y1, x2, y2 = (round(v * 1000) for v in (x1, y1, x2, y2))
        points = [x1, y1, x2, y1, x2, y2, x1, y2, x1, y1]
        data += record(0x08, 0x00)
        data += record(0x0D, 0x02, struct.pack(">h", layer)) + record(0x0E, 0x02, struct.pack(">h", datatype))
        data += record(0x10, 0x03, struct.pack(">10i", *points)) + record(0x11, 0x00)
    for name, (layer, texttype), x, y in labels:
        data += record(0x0C, 0x00)
        data += record(0x0D, 0x02, struct.pack(">h", layer)) + record(0x16, 0x02, struct.pack(">h", texttype))
        data += record(0x10, 0x03, struct.pack(">2i", round(x * 1000), round(y * 1000)))
        data += record(0x19, 0x06, text(name)) + record(0x11, 0x00)
    data += record(0x07, 0x00) + record(0x04, 0x00)
    path.write_bytes(data)
    return path


# ---- runner ------------------------------------------------------------------

@pytest.fixture(scope="session")
def python_exe():
    exe = os.environ.get("PYTHON_EXE")
    if not exe:
        pytest.fail("PYTHON_EXE is not set, so the layout script can't run")
    probe = subprocess.run([exe, "-c", "import klayout.db"], capture_output=True, text=True, check=False)
    if probe.returncode != 0:
        pytest.fail(f"{exe} has no klayout module: {probe.stderr.strip()}")
    return exe


def run(python_exe, gds, cell="top", netlist=None):
    extra = [] if netlist is None else ["--netlist", str(netlist)]
    return subprocess.run([python_exe, str(SCRIPT), str(gds), cell] + extra,
                          capture_output=True, text=True, check=False, timeout=120)


def figures(python_exe, tmp_path, shapes):
    result = run(python_exe, draw(tmp_path / "case.gds", BASE + shapes))
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        values[name] = int(value)
    return values


def nplus(x1, y1, x2, y2):
    return [(ACTIV, x1, y1, x2, y2)]


# ---- LU.b --------------------------------------------------------------------

@pytest.mark.parametrize("far_edge, expected", [(21.0, 0), (21.01, 1)])
def test_nplus_edge_at_the_reach_and_10nm_beyond(python_exe, tmp_path, far_edge, expected):
    values = figures(python_exe, tmp_path, tie(0, 0) + nplus(5, 0, far_edge, 1))
    assert values["lu_b_violations"] == expected
    assert values["lu_b_nplus_areas"] == 1
    assert values["lu_b_substrate_ties"] == 2


@pytest.mark.parametrize("far_edge, expected", [(-20.0, 0), (-20.01, 1)])
def test_reach_below_the_tie(python_exe, tmp_path, far_edge, expected):
    values = figures(python_exe, tmp_path, tie(0, 0) + nplus(0, far_edge, 1, -4))
    assert values["lu_b_violations"] == expected


def test_diagonal_reach_is_euclidean(python_exe, tmp_path):
    # Far corners 14 and 15 um beyond the tie's corner in x and y, 19.80 and 21.21 um away.
    assert figures(python_exe, tmp_path, tie(0, 0) + nplus(14, 14, 15, 15))["lu_b_violations"] == 0
    assert figures(python_exe, tmp_path, tie(0, 0) + nplus(14, 14, 16, 16))["lu_b_violations"] == 1


@pytest.mark.parametrize("gap, expected", [(40.0, 0), (40.02, 1)])
def test_nplus_between_two_ties_takes_the_nearer(python_exe, tmp_path, gap, expected):
    shapes = tie(-1, 0) + tie(gap, 0) + nplus(0.5, 0, gap - 0.5, 1)
    assert figures(python_exe, tmp_path, shapes)["lu_b_violations"] == expected


def test_nplus_in_a_well_is_exempt(python_exe, tmp_path):
    shapes = tie(0, 0) + nplus(50, 0, 60, 1) + [(NWELL, 49, -1, 61, 2)]
    values = figures(python_exe, tmp_path, shapes)
    assert values["lu_b_violations"] == 0
    assert values["lu_b_nplus_areas"] == 0


def test_pplus_in_a_well_is_no_tie(python_exe, tmp_path):
    shapes = tie(0, 0) + [(NWELL, -1, -1, 2, 2)] + nplus(5, 0, 10, 1)
    values = figures(python_exe, tmp_path, shapes)
    assert values["lu_b_substrate_ties"] == 1
    assert values["lu_b_violations"] == 1


# ---- tap wiring --------------------------------------------------------------

def ring(x1, y1, x2, y2, contacts=True):
    """A 0.3 um p+ tap ring with a Metal1 strap on its top side, the strap left unlabelled."""
    shapes = []
    for box in [(x1, y1, x2, y1 + 0.3), (x1, y2 - 0.3, x2, y2),
                (x1, y1, x1 + 0.3, y2), (x2 - 0.3, y1, x2, y2)]:
        shapes.append((ACTIV,) + box)
        shapes.append((PSD, box[0] - 0.1, box[1] - 0.1, box[2] + 0.1, box[3] + 0.1))
    shapes.append((METAL1, x1, y2 - 0.3, x2, y2))
    if contacts:
        shapes += [(CONT, x + 0.07, y2 - 0.23, x + 0.23, y2 - 0.07) for x in (x1, (x1 + x2) / 2, x2 - 0.3)]
    return shapes


# A ring round an N+ area that lies 30 um from the nearest other tap
RING = ring(0, 0, 10, 5)
INSIDE = nplus(4, 2, 6, 3)
STRAP = (5, 4.85)


def test_floating_ring_is_no_tie(python_exe, tmp_path):
    values = figures(python_exe, tmp_path, RING + INSIDE)
    assert values["lu_b_violations"] == 1
    assert values["lu_b_substrate_taps"] == 2
    assert values["lu_b_substrate_ties"] == 1


def test_ring_labelled_vss_is_a_tie(python_exe, tmp_path):
    values = figures(python_exe, tmp_path, RING + INSIDE + [label("VSS", METAL1_TEXT, *STRAP)])
    assert values["lu_b_violations"] == 0
    assert values["lu_b_substrate_ties"] == 2


def test_ring_labelled_another_net_is_no_tie(python_exe, tmp_path):
    values = figures(python_exe, tmp_path, RING + INSIDE + [label("VDD", METAL1_TEXT, *STRAP)])
    assert values["lu_b_violations"] == 1


def test_strap_without_contacts_is_no_tie(python_exe, tmp_path):
    shapes = ring(0, 0, 10, 5, contacts=False) + INSIDE + [label("VSS", METAL1_TEXT, *STRAP)]
    assert figures(python_exe, tmp_path, shapes)["lu_b_violations"] == 1


@pytest.mark.parametrize("via, expected", [(True, 0), (False, 1)])
def test_ring_reaches_vss_through_a_via(python_exe, tmp_path, via, expected):
    # Metal2 runs 40 um to a VSS label, so only the via joins the ring to it
    shapes = RING + INSIDE + [(METAL2, 4.8, 4.7, 45, 4.9), label("VSS", METAL2_TEXT, 44.5, 4.8)]
    if via:
        shapes.append((VIA1, 4.85, 4.75, 5.05, 4.95))
    assert figures(python_exe, tmp_path, shapes)["lu_b_violations"] == expected


@pytest.mark.parametrize("tied_side", ["left", "right"])
def test_only_the_area_beside_the_floating_ring_fails(python_exe, tmp_path, tied_side):
    left = ring(0, 0, 10, 5) + nplus(4, 2, 6, 3)
    right = ring(100, 0, 110, 5) + nplus(104, 2, 106, 3)
    strap = (5, 4.85) if tied_side == "left" else (105, 4.85)
    result = run(python_exe, draw(tmp_path / "case.gds", BASE + left + right + [label("VSS", METAL1_TEXT, *strap)]))
    assert result.returncode == 0, result.stderr
    assert "lu_b_violations = 1" in result.stdout
    floating = "(104.000, 2.000)" if tied_side == "left" else "(4.000, 2.000)"
    assert floating in result.stderr


# ---- wide-line spacing -------------------------------------------------------

def pair(layer, wide, narrow, space, wide_below=True, wide_run=5.0, narrow_run=5.0):
    """A wide and a narrow horizontal line, both starting at x = 0."""
    lower, upper = (wide, narrow) if wide_below else (narrow, wide)
    lower_run, upper_run = (wide_run, narrow_run) if wide_below else (narrow_run, wide_run)
    return [(layer, 0, 0, lower_run, lower), (layer, 0, lower + space, upper_run, lower + space + upper)]


@pytest.mark.parametrize("wide_below", [True, False])
@pytest.mark.parametrize("space, expected", [(0.22, 0), (0.21, 1)])
def test_metal1_space_beside_a_wide_line(python_exe, tmp_path, wide_below, space, expected):
    values = figures(python_exe, tmp_path, pair(METAL1, 0.5, 0.16, space, wide_below))
    assert values["m1_e_violations"] == expected
    assert values["wide_space_violations"] == expected


@pytest.mark.parametrize("width, expected", [(0.30, 0), (0.31, 1)])
def test_metal1_line_counts_as_wide_above_0u3(python_exe, tmp_path, width, expected):
    assert figures(python_exe, tmp_path, pair(METAL1, width, 0.16, 0.21))["m1_e_violations"] == expected


@pytest.mark.parametrize("wide_below", [True, False])
@pytest.mark.parametrize("run, expected", [(1.0, 0), (1.01, 1)])
def test_run_is_the_shorter_line_on_either_side(python_exe, tmp_path, wide_below, run, expected):
    longer_wide = pair(METAL1, 0.5, 0.16, 0.21, wide_below, wide_run=8.0, narrow_run=run)
    longer_narrow = pair(METAL1, 0.5, 0.16, 0.21, wide_below, wide_run=run, narrow_run=8.0)
    assert figures(python_exe, tmp_path, longer_wide)["m1_e_violations"] == expected
    assert figures(python_exe, tmp_path, longer_narrow)["m1_e_violations"] == expected


def test_run_is_the_overlap_of_offset_lines(python_exe, tmp_path):
    shapes = [(METAL1, 0, 0, 5, 0.5), (METAL1, 4.5, 0.71, 10, 0.87)]
    assert figures(python_exe, tmp_path, shapes)["m1_e_violations"] == 0
    shapes = [(METAL1, 0, 0, 5, 0.5), (METAL1, 3.9, 0.71, 10, 0.87)]
    assert figures(python_exe, tmp_path, shapes)["m1_e_violations"] == 1


def test_two_wide_lines_close_together(python_exe, tmp_path):
    assert figures(python_exe, tmp_path, pair(METAL1, 0.5, 0.5, 0.21))["m1_e_violations"] == 1


@pytest.mark.parametrize("layer, name", [(METAL2, "m2_e"), (METAL5, "m5_e")])
@pytest.mark.parametrize("space, expected", [(0.24, 0), (0.23, 1)])
def test_upper_metal_space_beside_a_wide_line(python_exe, tmp_path, layer, name, space, expected):
    values = figures(python_exe, tmp_path, pair(layer, 0.40, 0.2, space))
    assert values[f"{name}_violations"] == expected
    assert values["m1_e_violations"] == 0


def test_metal2_line_of_0u39_is_not_wide(python_exe, tmp_path):
    assert figures(python_exe, tmp_path, pair(METAL2, 0.39, 0.2, 0.23))["m2_e_violations"] == 0


@pytest.mark.parametrize("wide_below", [True, False])
@pytest.mark.parametrize("space, expected", [(0.6, 0), (0.59, 1)])
def test_space_beside_a_10um_line(python_exe, tmp_path, wide_below, space, expected):
    values = figures(python_exe, tmp_path, pair(METAL2, 10.5, 0.2, space, wide_below, 20, 12))
    assert values["m2_f_violations"] == expected
    assert values["m2_e_violations"] == 0


@pytest.mark.parametrize("width, run, expected", [(10.0, 12, 0), (10.5, 10.0, 0), (10.5, 10.01, 1)])
def test_10um_rule_needs_both_width_and_run(python_exe, tmp_path, width, run, expected):
    values = figures(python_exe, tmp_path, pair(METAL1, width, 0.2, 0.59, True, 20, run))
    assert values["m1_f_violations"] == expected


@pytest.mark.parametrize("wide_below", [True, False])
@pytest.mark.parametrize("space, run, expected", [(5.0, 60, 0), (4.99, 60, 1), (4.99, 50.0, 0)])
def test_topmetal2_space_beside_a_5um_line(python_exe, tmp_path, wide_below, space, run, expected):
    values = figures(python_exe, tmp_path, pair(TOPMETAL2, 5.5, 2.0, space, wide_below, 70, run))
    assert values["tm2_br_violations"] == expected
    assert values["wide_space_violations"] == expected


# ---- inputs that must fail ---------------------------------------------------

def test_missing_file_fails(python_exe, tmp_path):
    result = run(python_exe, tmp_path / "absent.gds")
    assert result.returncode != 0
    assert "no such file" in result.stderr
    assert "violations" not in result.stdout


def test_garbled_file_fails(python_exe, tmp_path):
    gds = draw(tmp_path / "case.gds", BASE + tie(0, 0))
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(gds.read_bytes()[:40] + b"\x13\x37" * 50)
    result = run(python_exe, garbled)
    assert result.returncode != 0
    assert "violations" not in result.stdout


def test_unknown_cell_fails(python_exe, tmp_path):
    result = run(python_exe, draw(tmp_path / "case.gds", BASE), cell="refcore")
    assert result.returncode != 0
    assert "no cell named refcore" in result.stderr


def test_layout_without_a_vss_label_fails(python_exe, tmp_path):
    shapes = BARE + RING + INSIDE
    result = run(python_exe, draw(tmp_path / "case.gds", shapes))
    assert result.returncode != 0
    assert "no label VSS" in result.stderr
    assert "violations" not in result.stdout


def test_vss_label_off_its_metal_fails(python_exe, tmp_path):
    shapes = BARE + [label("VSS", METAL2_TEXT, -199.5, -199.5)]
    result = run(python_exe, draw(tmp_path / "case.gds", shapes))
    assert result.returncode != 0
    assert "lies on its metal" in result.stderr


@pytest.mark.parametrize("drop", [ACTIV, PSD, CONT, METAL1])
def test_layout_without_a_needed_layer_fails(python_exe, tmp_path, drop):
    shapes = [shape for shape in BASE + pair(METAL2, 0.5, 0.2, 0.3) if isinstance(shape, Label) or shape[0] != drop]
    result = run(python_exe, draw(tmp_path / "case.gds", shapes))
    assert result.returncode != 0
    assert "can't be judged" in result.stderr


# ---- netlist ports -----------------------------------------------------------

PORT_LABELS = [("VDD", METAL1_TEXT, -199.5, -199.5), ("VSS", METAL1_TEXT, -199.3, -199.3)]


def netlist(tmp_path, text_lines):
    path = tmp_path / "top.spice"
    path.write_text("\n".join(text_lines) + "\n")
    return path


def test_ports_of_the_netlist_labelled(python_exe, tmp_path):
    gds = draw(tmp_path / "case.gds", BARE, labels=PORT_LABELS)
    spice = netlist(tmp_path, ["* case", ".subckt top VDD", "+ VSS", "M1 VDD VSS VSS VSS nmos w=1u l=1u", ".ends"])
    result = run(python_exe, gds, netlist=spice)
    assert result.returncode == 0, result.stderr
    assert "lu_b_violations = 0" in result.stdout


def test_unlabelled_port_fails(python_exe, tmp_path):
    gds = draw(tmp_path / "case.gds", BARE, labels=PORT_LABELS[:1])
    spice = netlist(tmp_path, [".subckt top VDD VSS", ".ends"])
    result = run(python_exe, gds, netlist=spice)
    assert result.returncode != 0
    assert "ports VSS" in result.stderr
    assert "violations" not in result.stdout


def test_netlist_of_another_cell_fails(python_exe, tmp_path):
    gds = draw(tmp_path / "case.gds", BARE, labels=PORT_LABELS)
    spice = netlist(tmp_path, [".subckt other VDD VSS", ".ends"])
    result = run(python_exe, gds, netlist=spice)
    assert result.returncode != 0
    assert "no subcircuit named top" in result.stderr


def test_missing_netlist_fails(python_exe, tmp_path):
    gds = draw(tmp_path / "case.gds", BARE, labels=PORT_LABELS)
    result = run(python_exe, gds, netlist=tmp_path / "absent.spice")
    assert result.returncode != 0
    assert "no such file" in result.stderr

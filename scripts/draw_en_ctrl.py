#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# draw_en_ctrl.py     Places and wires the en_ctrl schematic
# ----------------------------------------------------------------------------
# usage: scripts/draw_en_ctrl.py xschem/en_ctrl.sch
# Device places and wire routes are chosen here by hand. The script writes
# them out and refuses a wire end or pin that touches another net.
import sys
from collections import defaultdict

PMOS = "sg13g2_pr/sg13_hv_pmos.sym"
NMOS = "sg13g2_pr/sg13_hv_nmos.sym"
CMIM = "sg13g2_pr/cap_cmim.sym"
CPARA = "sg13g2_pr/cap_cpara.sym"

items = []          # text lines of instances and texts
pins = []           # (x, y, net) of every instance pin
wires = defaultdict(list)   # net -> list of polylines
labels = []


def mos(kind, name, x, y, w, l, d, g, s, b, flip=0):
    sym = PMOS if kind == "p" else NMOS
    model = "sg13_hv_pmos" if kind == "p" else "sg13_hv_nmos"
    sx = -1 if flip else 1
    items.append(f"C {{{sym}}} {x} {y} 0 {flip} {{name={name}\nl={l}\nw={w}\nng=1\nm=1\nmodel={model}\nspiceprefix=X\n}}")
    if kind == "p":
        pins.extend([(x + 20 * sx, y - 30, s), (x + 20 * sx, y + 30, d)])
    else:
        pins.extend([(x + 20 * sx, y - 30, d), (x + 20 * sx, y + 30, s)])
    pins.extend([(x - 20 * sx, y, g), (x + 20 * sx, y, b)])


def cap(sym, name, x, y, top, bottom, attrs):
    items.append(f"C {{{sym}}} {x} {y} 0 0 {{name={name}\n{attrs}\nspiceprefix=X\n}}")
    pins.extend([(x, y - 30, top), (x, y + 30, bottom)])


def pin(kind, name, x, y, net, flip=0):
    items.append(f"C {{devices/{kind}.sym}} {x} {y} 0 {flip} {{name={name} lab={net}}}")
    pins.append((x, y, net))


def label(kind, name, x, y, net, rot=0, flip=0):
    items.append(f"C {{devices/{kind}.sym}} {x} {y} {rot} {flip} {{name={name} sig_type=std_logic lab={net}}}")
    if kind == "lab_pin":
        pins.append((x, y, net))
    else:
        labels.append((x, y, net))


def text(x, y, body, size=0.2):
    items.append(f"T {{{body}}} {x} {y} 0 0 {size} {size} {{}}")


def wire(net, *points):
    wires[net].append(list(points))


VH, VS = -260, 600


def wire_load(name, net, x, y, tap, value, note=None, note_at=None):
    """cparasitic from net to VSS, below the tap point on the net's wire."""
    cap(CPARA, name, x, y, net, "VSS", f"model=cparasitic C={value}")
    wire(net, (x, tap), (x, y - 30))
    wire("VSS", (x, y + 30), (x, VS))
    if note:
        text(*note_at, note)
XR = 2680

# ---- pins ----------------------------------------------------------------------
pin("ipin", "p1", 0, 160, "en")
pin("ipin", "p2", 0, -380, "core_ok")
pin("ipin", "p9", 0, -340, "pg")
pin("iopin", "p3", 0, -300, "VDDL", flip=1)
pin("iopin", "p4", 0, VH, "VDDH", flip=1)
pin("iopin", "p5", 0, VS, "VSS", flip=1)
pin("opin", "p6", XR, 700, "en_h")
pin("opin", "p7", XR, 660, "pd_h")
pin("opin", "p8", XR, 100, "run_h")

# ---- Schmitt input --------------------------------------------------------------
mos("p", "MP1", 200, -180, "1u", "0.5u", "sp", "en", "VDDH", "VDDH")
mos("p", "MP2", 200, -60, "1u", "0.5u", "sn", "en", "sp", "VDDH")
text(20, -140, "1/0.5: shortest L\nrated for VDDH\non the gate")
mos("n", "MN2", 200, 100, "0.5u", "0.6u", "sn", "en", "nm", "VSS")
mos("n", "MN1", 200, 260, "0.5u", "0.6u", "nm", "en", "VSS", "VSS")
text(20, 290, "0.5/0.6: shortest L\nrated for VDDH\non the gate")
mos("n", "MN3", 520, 150, "0.5u", "0.6u", "VDDH", "sn", "nm", "VSS")
text(392, 215, "0.5/0.6: raises\nthe rising threshold")
mos("p", "MP3", 360, -40, "0.5u", "0.5u", "VSS", "sn", "sp", "VDDH")
text(400, -10, "0.5/0.5: lowers\nthe falling threshold")

wire("en", (0, 160), (100, 160), (160, 160))
wire("en", (180, -180), (160, -180), (160, -60), (160, 100), (160, 160), (160, 260), (180, 260))
wire("en", (160, -60), (180, -60))
wire("en", (160, 100), (180, 100))
wire("VDDH", (220, -260), (220, -230), (220, -210), (220, -180))
wire("VDDH", (220, -60), (228, -60), (228, -230), (220, -230))
wire("sp", (220, -150), (220, -120), (220, -90))
wire("sn", (220, -30), (220, 20), (220, 70))
wire("nm", (220, 130), (220, 180), (220, 230))
wire("VSS", (220, 260), (220, 290), (220, 330), (220, VS))
wire("VSS", (220, 100), (228, 100), (228, 330), (220, 330))
wire("sp", (220, -120), (380, -120), (380, -70))
wire("VSS", (380, -10), (380, VS))
wire("VDDH", (380, -40), (388, -40), (388, VH))
wire("VDDH", (540, 120), (540, VH))
wire("VSS", (540, 150), (548, 150), (548, VS))
wire("nm", (220, 180), (540, 180))
wire("sn", (220, 20), (320, 20), (480, 20), (600, 20), (660, 20))
wire("sn", (320, 20), (320, -40), (340, -40))
wire("sn", (480, 20), (480, 150), (500, 150))
label("lab_wire", "l1", 300, -120, "sp")
label("lab_wire", "l2", 280, 20, "sn")
label("lab_wire", "l3", 300, 180, "nm")

wire_load("C0", "en", 100, 230, 160, "10f", "input\nwire", (108, 240))
wire_load("C4", "sn", 600, 80, 20, "5f")

# ---- enable buffers ---------------------------------------------------------------
mos("p", "MP4", 680, -180, "1u", "0.5u", "en_h", "sn", "VDDH", "VDDH")
mos("n", "MN4", 680, 400, "0.5u", "0.6u", "en_h", "sn", "VSS", "VSS")
mos("p", "MP5", 940, -180, "1u", "0.5u", "pm", "en_h", "VDDH", "VDDH")
mos("n", "MN5", 940, 400, "0.5u", "0.6u", "pd_h", "en_h", "VSS", "VSS")
text(720, -150, "1/0.5")
text(720, 440, "0.5/0.6")
for x0 in (680, 940):
    xs = x0 + 20
    wire("VDDH", (xs, VH), (xs, -210), (xs, -180))
    wire("VSS", (xs, 400), (xs, 430), (xs, VS))

wire("sn", (660, -180), (640, -180), (640, 20), (640, 400), (660, 400))
wire("en_h", (700, -150), (700, 300), (700, 370))
wire("en_h", (700, 300), (740, 300), (780, 300), (900, 300))
wire("en_h", (740, 300), (740, 700), (XR, 700))
wire_load("C1", "en_h", 780, 480, 300, "8f", "en_h wire", (790, 530))

# ---- pd_h gate -------------------------------------------------------------------
# pd_h is a NOR of en_h and run_h. It rises only after run_h has fallen, and
# slowly, so ready and clk are low before the core clamps pull vref.
mos("p", "MP11", 940, -90, "0.5u", "20u", "pd_h", "run_h", "pm", "VDDH")
text(990, -120, "0.5/20: weak pull-up,\npd_h rises slowly\nafter run_h falls")
mos("n", "MN11", 1140, 400, "0.5u", "0.6u", "pd_h", "run_h", "VSS", "VSS")
text(1180, 440, "0.5/0.6: holds pd_h\nlow until run_h falls")

wire("en_h", (920, -180), (900, -180))
label("lab_pin", "l14", 900, -180, "en_h")
wire("en_h", (900, 300), (900, 400), (920, 400))
wire("run_h", (920, -90), (900, -90))
label("lab_pin", "l15", 900, -90, "run_h")
wire("run_h", (1120, 400), (1100, 400))
label("lab_pin", "l16", 1100, 400, "run_h")
wire("pm", (960, -150), (960, -120))
label("lab_wire", "l17", 960, -135, "pm", rot=3)
wire("VDDH", (960, -90), (968, -90), (968, -230), (960, -230))
wire("pd_h", (960, -60), (960, 300), (960, 370))
wire("VSS", (1160, 400), (1160, 430), (1160, VS))

wire("pd_h", (960, 300), (1000, 300), (1040, 300), (1160, 300), (1160, 370))
wire("pd_h", (1000, 300), (1000, 660), (XR, 660))
wire_load("C2", "pd_h", 1040, 480, 300, "8f", "pd_h wire", (1050, 530))

# ---- VDDL-present flag -----------------------------------------------------------
mos("p", "MPF1", 1360, -180, "0.5u", "20u", "fl", "pg", "VDDH", "VDDH")
text(1400, -85, "0.5/20: copy of the 4/20 core mirror,\nabout 2 nA at any VDDH")
mos("p", "MPFC", 1480, -180, "0.5u", "0.5u", "fl", "en_h", "VDDH", "VDDH")
text(1520, -170, "0.5/0.5:\nfl high in\npower-down")
mos("n", "MNF", 1360, 100, "0.5u", "10u", "fl", "VDDL", "fm", "VSS")
text(1400, 60, "0.5/10: trips near VDDL 0.5 V\nagainst the copy, at any VDDH")
mos("n", "MNFE", 1360, 260, "0.5u", "2u", "fm", "en_h", "VSS", "VSS")
text(1400, 290, "0.5/2: flag path open\nin power-down")
cap(CMIM, "C5", 1620, -150, "VDDH", "fl", "model=cap_cmim\nw=5e-6\nl=5e-6\nm=1")
text(1635, -210, "5x5 to VDDH,\nfl follows the\nramp until the\ncore conducts")

wire("pg", (0, -340), (1320, -340), (1320, -180), (1340, -180))
wire("VDDL", (0, -300), (1300, -300), (1300, 100), (1340, 100))
wire("VDDH", (1380, VH), (1380, -210), (1380, -180))
wire("VDDH", (1500, VH), (1500, -210), (1500, -180))
wire("VDDH", (1620, VH), (1620, -180))
wire("fl", (1380, -150), (1380, -100), (1380, 70))
wire("fl", (1380, -100), (1500, -100), (1620, -100), (1740, -100))
wire("fl", (1500, -150), (1500, -100))
wire("fl", (1620, -120), (1620, -100))
wire("fm", (1380, 130), (1380, 230))
wire("VSS", (1380, 260), (1380, 290), (1380, 330), (1380, VS))
wire("VSS", (1380, 100), (1388, 100), (1388, 330), (1380, 330))
wire("en_h", (1460, -180), (1440, -180))
label("lab_pin", "l4", 1440, -180, "en_h")
wire("en_h", (1340, 260), (1320, 260))
label("lab_pin", "l5", 1320, 260, "en_h")
label("lab_wire", "l6", 1420, -100, "fl")
label("lab_wire", "l7", 1380, 180, "fm", rot=3)

mos("p", "MP6", 1780, -180, "1u", "0.5u", "vddl_ok", "fl", "VDDH", "VDDH")
mos("n", "MN6", 1780, 400, "0.5u", "0.6u", "vddl_ok", "fl", "VSS", "VSS")
wire("VDDH", (1800, VH), (1800, -210), (1800, -180))
wire("VSS", (1800, 400), (1800, 430), (1800, VS))
wire("fl", (1760, -180), (1740, -180), (1740, -100), (1740, 400), (1760, 400))
wire("vddl_ok", (1800, -150), (1800, 300), (1800, 370))

# ---- run gate ------------------------------------------------------------------
mos("p", "MP7", 2060, -180, "1u", "0.5u", "rn", "en_h", "VDDH", "VDDH")
mos("p", "MP8", 2200, -180, "1u", "0.5u", "rn", "core_ok", "VDDH", "VDDH")
mos("p", "MP9", 2360, -180, "1u", "0.5u", "rn", "vddl_ok", "VDDH", "VDDH")
mos("n", "MN7", 2060, 100, "1u", "0.6u", "rn", "en_h", "r1", "VSS")
mos("n", "MN8", 2060, 240, "1u", "0.6u", "r1", "core_ok", "r2", "VSS")
mos("n", "MN9", 2060, 380, "1u", "0.6u", "r2", "vddl_ok", "VSS", "VSS")
text(2100, 420, "1/0.6: NAND stack")
mos("p", "MP10", 2460, -180, "1u", "0.5u", "run_h", "rn", "VDDH", "VDDH")
mos("n", "MN10", 2460, 400, "0.5u", "0.6u", "run_h", "rn", "VSS", "VSS")

for xs in (2080, 2220, 2380, 2480):
    wire("VDDH", (xs, VH), (xs, -210), (xs, -180))
for xs in (2080, 2220, 2380):
    wire("rn", (xs, -150), (xs, -100))
wire("rn", (2080, -100), (2220, -100), (2380, -100), (2420, -100))
wire("rn", (2080, -100), (2080, 70))
wire("r1", (2080, 130), (2080, 210))
wire("r2", (2080, 270), (2080, 350))
wire("VSS", (2080, 380), (2080, 410), (2080, 450), (2080, VS))
wire("VSS", (2080, 100), (2088, 100), (2088, 240), (2088, 450), (2080, 450))
wire("VSS", (2080, 240), (2088, 240))
wire("en_h", (2040, -180), (2020, -180), (2020, 100), (2040, 100))
label("lab_pin", "l8", 2020, -180, "en_h")
wire("core_ok", (0, -380), (1960, -380), (2180, -380), (2180, -180))
wire("core_ok", (1960, -380), (1960, 240), (2040, 240))
wire("vddl_ok", (1800, 300), (1940, 300), (1940, 380), (2040, 380))
wire("vddl_ok", (2340, -180), (2320, -180))
label("lab_pin", "l9", 2320, -180, "vddl_ok")
label("lab_wire", "l10", 1820, 300, "vddl_ok")
label("lab_wire", "l11", 2300, -100, "rn")
label("lab_wire", "l12", 2080, 180, "r1", rot=3)
label("lab_wire", "l13", 2080, 320, "r2", rot=3)

wire("rn", (2440, -180), (2420, -180), (2420, -100), (2420, 400), (2440, 400))
wire("VSS", (2480, 400), (2480, 430), (2480, VS))
wire("run_h", (2480, -150), (2480, 100), (2480, 370))
wire("run_h", (2480, 100), (2560, 100), (XR, 100))
wire_load("C3", "run_h", 2560, 180, 100, "4f", "run_h wire", (2570, 230))

# ---- rails ------------------------------------------------------------------------
vh_taps = sorted({p[0] for net in ("VDDH",) for line in wires[net] for p in line if p[1] == VH} | {0})
vs_taps = sorted({p[0] for line in wires["VSS"] for p in line if p[1] == VS} | {0})
wire("VDDH", *[(x, VH) for x in vh_taps])
wire("VSS", *[(x, VS) for x in vs_taps])


# ---- split and check -----------------------------------------------------------------
def on_segment(p, a, b):
    (x, y), (x1, y1), (x2, y2) = p, a, b
    if x1 == x2 == x:
        return min(y1, y2) <= y <= max(y1, y2)
    if y1 == y2 == y:
        return min(x1, x2) <= x <= max(x1, x2)
    return False


segments = []
for net, lines in wires.items():
    for line in lines:
        for a, b in zip(line, line[1:]):
            assert a[0] == b[0] or a[1] == b[1], (net, a, b)
            segments.append((net, a, b))

points = defaultdict(set)
for net, a, b in segments:
    points[a].add(net)
    points[b].add(net)
for x, y, net in pins:
    points[(x, y)].add(net)

errors = []
split = []
for net, a, b in segments:
    cuts = [a, b]
    for p, nets in points.items():
        if on_segment(p, a, b):
            others = nets - {net}
            if others:
                errors.append(f"{p} of {sorted(others)} touches a {net} wire")
            if net in nets and p not in (a, b):
                cuts.append(p)
    cuts = sorted(set(cuts))
    split.extend((net, c, d) for c, d in zip(cuts, cuts[1:]))
for p, nets in points.items():
    if len(nets) > 1:
        errors.append(f"{p} joins {sorted(nets)}")
for x, y, net in labels:
    if not any(on_segment((x, y), a, b) for n, a, b in split if n == net):
        errors.append(f"label {net} at {(x, y)} is off its wire")
# Every pin must meet a wire end.
ends = {p for _, a, b in split for p in (a, b)}
for x, y, net in pins:
    if (x, y) not in ends:
        errors.append(f"pin of {net} at {(x, y)} is unwired")
if errors:
    print("\n".join(errors))
    sys.exit(1)

banner = ("T {------------------------------------------------------------\n"
          "en_ctrl.sch         Enable Schmitt buffer, VDDL flag and run gate\n"
          "------------------------------------------------------------} -400 -700 0 0 0.4 0.4 {}")
with open(sys.argv[1], "w") as out:
    out.write("v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n")
    out.write(banner + "\n")
    out.write("T {Written by scripts/draw_en_ctrl.py} -400 -560 0 0 0.3 0.3 {}\n")
    for item in items:
        out.write(item + "\n")
    for net, a, b in split:
        out.write(f"N {a[0]} {a[1]} {b[0]} {b[1]} {{}}\n")
print(f"{len(split)} wires, {len(pins)} pins")

#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# draw_en_ctrl.py     Places and wires the en_ctrl schematic
# ----------------------------------------------------------------------------
# usage: scripts/draw_en_ctrl.py xschem/en_ctrl.sch
# Device places and wire routes are chosen here by hand. The script writes
# them out and refuses a wire end or pin that touches another net.
import sys

from draw_leaves import CMIM, CPARA, Sheet

VH, VS = -260, 600
s = Sheet({"VDDH": VH, "VSS": VS}, writer="scripts/draw_en_ctrl.py")


def wire_load(name, net, x, y, tap, value, note=None, note_at=None):
    """cparasitic from net to VSS, below the tap point on the net's wire."""
    s.cap(CPARA, name, x, y, net, "VSS", f"model=cparasitic C={value}")
    s.wire(net, (x, tap), (x, y - 30))
    s.wire("VSS", (x, y + 30), (x, VS))
    if note:
        s.text(*note_at, note)


XR = 2680

# ---- pins ----------------------------------------------------------------------
s.pin("ipin", "p1", 0, 160, "en")
s.pin("ipin", "p2", 0, -380, "core_ok")
s.pin("ipin", "p9", 0, -340, "pg")
s.pin("iopin", "p3", 0, -300, "VDDL", flip=1)
s.pin("iopin", "p4", 0, VH, "VDDH", flip=1)
s.pin("iopin", "p5", 0, VS, "VSS", flip=1)
s.pin("opin", "p6", XR, 700, "en_h")
s.pin("opin", "p7", XR, 660, "pd_h")
s.pin("opin", "p8", XR, 100, "run_h")

# ---- Schmitt input --------------------------------------------------------------
s.mos("p", "MP1", 200, -180, "1u", "0.5u", "sp", "en", "VDDH", "VDDH")
s.mos("p", "MP2", 200, -60, "1u", "0.5u", "sn", "en", "sp", "VDDH")
s.text(20, -140, "1/0.5: shortest L\nrated for VDDH\non the gate")
s.mos("n", "MN2", 200, 100, "0.5u", "0.6u", "sn", "en", "nm", "VSS")
s.mos("n", "MN1", 200, 260, "0.5u", "0.6u", "nm", "en", "VSS", "VSS")
s.text(20, 290, "0.5/0.6: shortest L\nrated for VDDH\non the gate")
s.mos("n", "MN3", 520, 150, "0.5u", "0.6u", "VDDH", "sn", "nm", "VSS")
s.text(392, 215, "0.5/0.6: raises\nthe rising threshold")
s.mos("p", "MP3", 360, -40, "0.5u", "0.5u", "VSS", "sn", "sp", "VDDH")
s.text(400, -10, "0.5/0.5: lowers\nthe falling threshold")

s.wire("en", (0, 160), (100, 160), (160, 160))
s.wire("en", (180, -180), (160, -180), (160, -60), (160, 100), (160, 160), (160, 260), (180, 260))
s.wire("en", (160, -60), (180, -60))
s.wire("en", (160, 100), (180, 100))
s.wire("VDDH", (220, -260), (220, -230), (220, -210), (220, -180))
s.wire("VDDH", (220, -60), (228, -60), (228, -230), (220, -230))
s.wire("sp", (220, -150), (220, -120), (220, -90))
s.wire("sn", (220, -30), (220, 20), (220, 70))
s.wire("nm", (220, 130), (220, 180), (220, 230))
s.wire("VSS", (220, 260), (220, 290), (220, 330), (220, VS))
s.wire("VSS", (220, 100), (228, 100), (228, 330), (220, 330))
s.wire("sp", (220, -120), (380, -120), (380, -70))
s.wire("VSS", (380, -10), (380, VS))
s.wire("VDDH", (380, -40), (388, -40), (388, VH))
s.wire("VDDH", (540, 120), (540, VH))
s.wire("VSS", (540, 150), (548, 150), (548, VS))
s.wire("nm", (220, 180), (540, 180))
s.wire("sn", (220, 20), (320, 20), (480, 20), (600, 20), (660, 20))
s.wire("sn", (320, 20), (320, -40), (340, -40))
s.wire("sn", (480, 20), (480, 150), (500, 150))
s.label("lab_wire", 300, -120, "sp", name="l1")
s.label("lab_wire", 280, 20, "sn", name="l2")
s.label("lab_wire", 300, 180, "nm", name="l3")

wire_load("C0", "en", 100, 230, 160, "10f", "input\nwire", (108, 240))
wire_load("C4", "sn", 600, 80, 20, "5f")

# ---- enable buffers ---------------------------------------------------------------
s.mos("p", "MP4", 680, -180, "1u", "0.5u", "en_h", "sn", "VDDH", "VDDH")
s.mos("n", "MN4", 680, 400, "0.5u", "0.6u", "en_h", "sn", "VSS", "VSS")
s.mos("p", "MP5", 940, -180, "1u", "0.5u", "pm", "en_h", "VDDH", "VDDH")
s.mos("n", "MN5", 940, 400, "0.5u", "0.6u", "pd_h", "en_h", "VSS", "VSS")
s.text(720, -150, "1/0.5")
s.text(720, 440, "0.5/0.6")
for x0 in (680, 940):
    xs = x0 + 20
    s.wire("VDDH", (xs, VH), (xs, -210), (xs, -180))
    s.wire("VSS", (xs, 400), (xs, 430), (xs, VS))

s.wire("sn", (660, -180), (640, -180), (640, 20), (640, 400), (660, 400))
s.wire("en_h", (700, -150), (700, 300), (700, 370))
s.wire("en_h", (700, 300), (740, 300), (780, 300), (900, 300))
s.wire("en_h", (740, 300), (740, 700), (XR, 700))
wire_load("C1", "en_h", 780, 480, 300, "8f", "en_h wire", (790, 530))

# ---- pd_h gate -------------------------------------------------------------------
# pd_h is a NOR of en_h and run_h. It rises only after run_h has fallen, and
# slowly, so ready and clk are low before the core clamps pull vref.
s.mos("p", "MP11", 940, -90, "0.5u", "20u", "pd_h", "run_h", "pm", "VDDH")
s.text(990, -120, "0.5/20: weak pull-up,\npd_h rises slowly\nafter run_h falls")
s.mos("n", "MN11", 1140, 400, "0.5u", "0.6u", "pd_h", "run_h", "VSS", "VSS")
s.text(1180, 440, "0.5/0.6: holds pd_h\nlow until run_h falls")

s.wire("en_h", (920, -180), (900, -180))
s.label("lab_pin", 900, -180, "en_h", name="l14")
s.wire("en_h", (900, 300), (900, 400), (920, 400))
s.wire("run_h", (920, -90), (900, -90))
s.label("lab_pin", 900, -90, "run_h", name="l15")
s.wire("run_h", (1120, 400), (1100, 400))
s.label("lab_pin", 1100, 400, "run_h", name="l16")
s.wire("pm", (960, -150), (960, -120))
s.label("lab_wire", 960, -135, "pm", rot=3, name="l17")
s.wire("VDDH", (960, -90), (968, -90), (968, -230), (960, -230))
s.wire("pd_h", (960, -60), (960, 300), (960, 370))
s.wire("VSS", (1160, 400), (1160, 430), (1160, VS))

s.wire("pd_h", (960, 300), (1000, 300), (1040, 300), (1160, 300), (1160, 370))
s.wire("pd_h", (1000, 300), (1000, 660), (XR, 660))
wire_load("C2", "pd_h", 1040, 480, 300, "8f", "pd_h wire", (1050, 530))

# ---- VDDL-present flag -----------------------------------------------------------
s.mos("p", "MPF1", 1360, -180, "0.5u", "20u", "fl", "pg", "VDDH", "VDDH")
s.text(1400, -85, "0.5/20: copy of the 4/20 core mirror,\nabout 2 nA at any VDDH")
s.mos("p", "MPFC", 1480, -180, "0.5u", "0.5u", "fl", "en_h", "VDDH", "VDDH")
s.text(1520, -170, "0.5/0.5:\nfl high in\npower-down")
s.mos("n", "MNF", 1360, 100, "0.5u", "10u", "fl", "VDDL", "fm", "VSS")
s.text(1400, 60, "0.5/10: trips near VDDL 0.5 V\nagainst the copy, at any VDDH")
s.mos("n", "MNFE", 1360, 260, "0.5u", "2u", "fm", "en_h", "VSS", "VSS")
s.text(1400, 290, "0.5/2: flag path open\nin power-down")
s.cap(CMIM, "C5", 1620, -150, "VDDH", "fl", "model=cap_cmim\nw=5e-6\nl=5e-6\nm=1")
s.text(1635, -210, "5x5 to VDDH,\nfl follows the\nramp until the\ncore conducts")

s.wire("pg", (0, -340), (1320, -340), (1320, -180), (1340, -180))
s.wire("VDDL", (0, -300), (1300, -300), (1300, 100), (1340, 100))
s.wire("VDDH", (1380, VH), (1380, -210), (1380, -180))
s.wire("VDDH", (1500, VH), (1500, -210), (1500, -180))
s.wire("VDDH", (1620, VH), (1620, -180))
s.wire("fl", (1380, -150), (1380, -100), (1380, 70))
s.wire("fl", (1380, -100), (1500, -100), (1620, -100), (1740, -100))
s.wire("fl", (1500, -150), (1500, -100))
s.wire("fl", (1620, -120), (1620, -100))
s.wire("fm", (1380, 130), (1380, 230))
s.wire("VSS", (1380, 260), (1380, 290), (1380, 330), (1380, VS))
s.wire("VSS", (1380, 100), (1388, 100), (1388, 330), (1380, 330))
s.wire("en_h", (1460, -180), (1440, -180))
s.label("lab_pin", 1440, -180, "en_h", name="l4")
s.wire("en_h", (1340, 260), (1320, 260))
s.label("lab_pin", 1320, 260, "en_h", name="l5")
s.label("lab_wire", 1420, -100, "fl", name="l6")
s.label("lab_wire", 1380, 180, "fm", rot=3, name="l7")

s.mos("p", "MP6", 1780, -180, "1u", "0.5u", "vddl_ok", "fl", "VDDH", "VDDH")
s.mos("n", "MN6", 1780, 400, "0.5u", "0.6u", "vddl_ok", "fl", "VSS", "VSS")
s.wire("VDDH", (1800, VH), (1800, -210), (1800, -180))
s.wire("VSS", (1800, 400), (1800, 430), (1800, VS))
s.wire("fl", (1760, -180), (1740, -180), (1740, -100), (1740, 400), (1760, 400))
s.wire("vddl_ok", (1800, -150), (1800, 300), (1800, 370))

# ---- run gate ------------------------------------------------------------------
s.mos("p", "MP7", 2060, -180, "1u", "0.5u", "rn", "en_h", "VDDH", "VDDH")
s.mos("p", "MP8", 2200, -180, "1u", "0.5u", "rn", "core_ok", "VDDH", "VDDH")
s.mos("p", "MP9", 2360, -180, "1u", "0.5u", "rn", "vddl_ok", "VDDH", "VDDH")
s.mos("n", "MN7", 2060, 100, "1u", "0.6u", "rn", "en_h", "r1", "VSS")
s.mos("n", "MN8", 2060, 240, "1u", "0.6u", "r1", "core_ok", "r2", "VSS")
s.mos("n", "MN9", 2060, 380, "1u", "0.6u", "r2", "vddl_ok", "VSS", "VSS")
s.text(2100, 420, "1/0.6: NAND stack")
s.mos("p", "MP10", 2460, -180, "1u", "0.5u", "run_h", "rn", "VDDH", "VDDH")
s.mos("n", "MN10", 2460, 400, "0.5u", "0.6u", "run_h", "rn", "VSS", "VSS")

for xs in (2080, 2220, 2380, 2480):
    s.wire("VDDH", (xs, VH), (xs, -210), (xs, -180))
for xs in (2080, 2220, 2380):
    s.wire("rn", (xs, -150), (xs, -100))
s.wire("rn", (2080, -100), (2220, -100), (2380, -100), (2420, -100))
s.wire("rn", (2080, -100), (2080, 70))
s.wire("r1", (2080, 130), (2080, 210))
s.wire("r2", (2080, 270), (2080, 350))
s.wire("VSS", (2080, 380), (2080, 410), (2080, 450), (2080, VS))
s.wire("VSS", (2080, 100), (2088, 100), (2088, 240), (2088, 450), (2080, 450))
s.wire("VSS", (2080, 240), (2088, 240))
s.wire("en_h", (2040, -180), (2020, -180), (2020, 100), (2040, 100))
s.label("lab_pin", 2020, -180, "en_h", name="l8")
s.wire("core_ok", (0, -380), (1960, -380), (2180, -380), (2180, -180))
s.wire("core_ok", (1960, -380), (1960, 240), (2040, 240))
s.wire("vddl_ok", (1800, 300), (1940, 300), (1940, 380), (2040, 380))
s.wire("vddl_ok", (2340, -180), (2320, -180))
s.label("lab_pin", 2320, -180, "vddl_ok", name="l9")
s.label("lab_wire", 1820, 300, "vddl_ok", name="l10")
s.label("lab_wire", 2300, -100, "rn", name="l11")
s.label("lab_wire", 2080, 180, "r1", rot=3, name="l12")
s.label("lab_wire", 2080, 320, "r2", rot=3, name="l13")

s.wire("rn", (2440, -180), (2420, -180), (2420, -100), (2420, 400), (2440, 400))
s.wire("VSS", (2480, 400), (2480, 430), (2480, VS))
s.wire("run_h", (2480, -150), (2480, 100), (2480, 370))
s.wire("run_h", (2480, 100), (2560, 100), (XR, 100))
wire_load("C3", "run_h", 2560, 180, 100, "4f", "run_h wire", (2570, 230))

# ---- write ----------------------------------------------------------------------
s.write(sys.argv[1], "en_ctrl.sch         Enable Schmitt buffer, VDDL flag and run gate",
        origin=(-400, -700))

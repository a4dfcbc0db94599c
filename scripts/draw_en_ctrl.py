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


def wire_load(name, net, x, y, tap, value, note=None, note_at=None, vss_label=None):
    """cparasitic from net to VSS, below the tap point on the net's wire. With
    vss_label, VSS is a pin label of that name just below the capacitor, for one
    drawn above other devices, in place of a wire down to the VSS rail."""
    s.cap(CPARA, name, x, y, net, "VSS", f"model=cparasitic C={value}")
    s.wire(net, (x, tap), (x, y - 30))
    if vss_label:
        s.wire("VSS", (x, y + 30), (x, y + 50))
        s.label("lab_pin", x, y + 50, "VSS", flip=1, name=vss_label)
    else:
        s.wire("VSS", (x, y + 30), (x, VS))
    if note:
        s.text(*note_at, note)


XR = 3140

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

# sp is held only by MP3 while en is high. Without its wire load a transient
# stalled there (timestep too small) as core_ok rose.
wire_load("C8", "sp", 290, -60, -120, "1f", vss_label="l28")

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
# MNS has its source on VDDL and its gate one MR drop above R, so it overtakes
# the pull-up of P once VDDL falls to R plus the PTAT term of the MNS to MR
# ratio. Below that its current grows tenfold every 80 mV, so P drops at once
# and MPQ gives a full swing on Q, with no node slewing on nA.
s.mos("p", "MPA", 1360, -180, "0.3u", "20u", "G", "pg", "VDDH", "VDDH")
s.text(1170, -150, "0.3/20: copy of the\ncore mirror, 2 nA")
s.mos("n", "MR", 1360, 0, "0.3u", "40u", "G", "G", "R", "VSS")
s.text(1170, 30, "0.3/40: ratio to\nMNS sets the trip")
s.mos("n", "MD", 1360, 160, "0.3u", "40u", "R", "R", "VSS", "VSS")
s.text(1170, 190, "0.3/40: moderate\ninversion, R drifts\nlittle with T")
s.mos("n", "MCG", 1480, 60, "0.5u", "0.6u", "G", "pd_h", "VSS", "VSS")
s.text(1420, 140, "0.5/0.6:\nG to VSS\nin power-down")

s.wire("pg", (0, -340), (1320, -340), (1320, -180), (1340, -180))
s.wire("VDDL", (0, -300), (60, -300))
s.label("lab_pin", 60, -300, "VDDL", name="l18")
s.wire("VDDH", (1380, VH), (1380, -210))
s.wire("VDDH", (1380, -180), (1388, -180), (1388, -230), (1380, -230))
s.wire("G", (1380, -150), (1380, -90), (1380, -30))
s.wire("G", (1340, 0), (1320, 0), (1320, -90), (1380, -90), (1500, -90), (1500, 30))
s.wire("R", (1380, 30), (1380, 80), (1380, 130))
s.wire("R", (1340, 160), (1320, 160), (1320, 80), (1380, 80))
s.wire("VSS", (1380, 0), (1396, 0), (1396, 160), (1396, 330))
s.wire("VSS", (1380, 160), (1396, 160))
s.wire("VSS", (1380, 190), (1380, 330), (1380, VS))
s.wire("VSS", (1396, 330), (1380, 330))
s.wire("pd_h", (1460, 60), (1440, 60))
s.label("lab_pin", 1440, 60, "pd_h", name="l19")
s.wire("VSS", (1500, 90), (1500, 120), (1500, VS))
s.wire("VSS", (1500, 60), (1508, 60), (1508, 120), (1500, 120))
s.label("lab_wire", 1440, -90, "G", name="l6")
s.label("lab_wire", 1320, 120, "R", rot=3, name="l7")
wire_load("C5", "R", 1260, 400, 80, "2f")
s.wire("R", (1320, 80), (1260, 80))

s.mos("p", "MPB1", 1640, -180, "0.3u", "40u", "b1", "pg", "VDDH", "VDDH")
s.mos("p", "MPB2", 1640, -80, "0.3u", "40u", "P", "pg", "b1", "VDDH")
s.text(1680, -130, "two 0.3/40: 0.3 nA pull-up,\nsmall against MNS below the trip")
s.mos("n", "MNS", 1640, 80, "5u", "0.6u", "P", "G", "VDDL", "VSS")
s.text(1680, 130, "5/0.6: wide against MR for\nthe PTAT term, L for G at VDDH")
s.mos("p", "MPPC", 1800, -180, "0.5u", "0.5u", "P", "en_h", "VDDH", "VDDH")
s.text(1840, -230, "0.5/0.5: P high\nin power-down")
s.wire("VDDH", (1660, VH), (1660, -230), (1660, -210))
s.wire("VDDH", (1660, -180), (1668, -180), (1668, -230), (1660, -230))
s.wire("VDDH", (1660, -80), (1676, -80), (1676, -240), (1660, -240))
s.wire("b1", (1660, -150), (1660, -110))
s.label("lab_wire", 1660, -130, "b1", rot=3, name="l27")
s.wire("pg", (1620, -180), (1600, -180), (1600, -80), (1620, -80))
s.label("lab_pin", 1600, -180, "pg", name="l20")
s.wire("P", (1660, -50), (1660, 0), (1660, 50))
s.wire("P", (1660, 0), (1820, 0), (1900, 0))
s.wire("P", (1820, -150), (1820, 0))
s.wire("G", (1620, 80), (1600, 80))
s.label("lab_pin", 1600, 80, "G", name="l21")
s.wire("VDDL", (1660, 110), (1660, 160))
s.label("lab_pin", 1660, 160, "VDDL", name="l22")
s.wire("VSS", (1660, 80), (1668, 80), (1668, 200))
s.label("lab_pin", 1668, 200, "VSS", name="l23")
s.wire("VDDH", (1820, VH), (1820, -210))
s.wire("VDDH", (1820, -180), (1828, -180), (1828, -230), (1820, -230))
s.wire("en_h", (1780, -180), (1760, -180))
s.label("lab_pin", 1760, -180, "en_h", name="l4")
s.label("lab_wire", 1740, 0, "P", name="l24")
wire_load("C6", "P", 1740, 260, 0, "2f")

s.mos("p", "MPQ", 1960, -180, "0.5u", "0.5u", "Q", "P", "VDDH", "VDDH")
s.text(1860, -120, "0.5/0.5: on with\nP at VDDL")
s.mos("n", "MNQ", 1960, 160, "0.3u", "40u", "Q", "R", "VSS", "VSS")
s.text(2000, 190, "0.3/40: copy of\nMD, 2 nA sink")
s.mos("p", "MPQC", 2100, -180, "0.5u", "0.5u", "Q", "en_h", "VDDH", "VDDH")
s.wire("P", (1900, 0), (1900, -180), (1940, -180))
s.wire("VDDH", (1980, VH), (1980, -210))
s.wire("VDDH", (1980, -180), (1988, -180), (1988, -230), (1980, -230))
s.wire("VDDH", (2120, VH), (2120, -210))
s.wire("VDDH", (2120, -180), (2128, -180), (2128, -230), (2120, -230))
s.wire("Q", (1980, -150), (1980, 40), (1980, 130))
s.wire("Q", (1980, 40), (2120, 40), (2200, 40))
s.wire("Q", (2120, -150), (2120, 40))
s.wire("R", (1940, 160), (1920, 160))
s.label("lab_pin", 1920, 160, "R", name="l25")
s.wire("VSS", (1980, 190), (1980, 220), (1980, VS))
s.wire("VSS", (1980, 160), (1988, 160), (1988, 220), (1980, 220))
s.wire("en_h", (2080, -180), (2060, -180))
s.label("lab_pin", 2060, -180, "en_h", name="l5")
s.label("lab_wire", 2060, 40, "Q", name="l26")
wire_load("C7", "Q", 2160, 260, 40, "1f")

s.mos("p", "MP6", 2240, -180, "1u", "0.5u", "vddl_ok", "Q", "VDDH", "VDDH")
s.mos("n", "MN6", 2240, 400, "0.5u", "0.6u", "vddl_ok", "Q", "VSS", "VSS")
s.wire("VDDH", (2260, VH), (2260, -210), (2260, -180))
s.wire("VSS", (2260, 400), (2260, 430), (2260, VS))
s.wire("Q", (2220, -180), (2200, -180), (2200, 40), (2200, 400), (2220, 400))
s.wire("vddl_ok", (2260, -150), (2260, 300), (2260, 370))

# ---- run gate ------------------------------------------------------------------
s.mos("p", "MP7", 2520, -180, "1u", "0.5u", "rn", "en_h", "VDDH", "VDDH")
s.mos("p", "MP8", 2660, -180, "1u", "0.5u", "rn", "core_ok", "VDDH", "VDDH")
s.mos("p", "MP9", 2820, -180, "1u", "0.5u", "rn", "vddl_ok", "VDDH", "VDDH")
s.mos("n", "MN7", 2520, 100, "1u", "0.6u", "rn", "en_h", "r1", "VSS")
s.mos("n", "MN8", 2520, 240, "1u", "0.6u", "r1", "core_ok", "r2", "VSS")
s.mos("n", "MN9", 2520, 380, "1u", "0.6u", "r2", "vddl_ok", "VSS", "VSS")
s.text(2560, 420, "1/0.6: NAND stack")
s.mos("p", "MP10", 2920, -180, "1u", "0.5u", "run_h", "rn", "VDDH", "VDDH")
s.mos("n", "MN10", 2920, 400, "0.5u", "0.6u", "run_h", "rn", "VSS", "VSS")

for xs in (2540, 2680, 2840, 2940):
    s.wire("VDDH", (xs, VH), (xs, -210), (xs, -180))
for xs in (2540, 2680, 2840):
    s.wire("rn", (xs, -150), (xs, -100))
s.wire("rn", (2540, -100), (2680, -100), (2840, -100), (2880, -100))
s.wire("rn", (2540, -100), (2540, 70))
s.wire("r1", (2540, 130), (2540, 210))
s.wire("r2", (2540, 270), (2540, 350))
s.wire("VSS", (2540, 380), (2540, 410), (2540, 450), (2540, VS))
s.wire("VSS", (2540, 100), (2548, 100), (2548, 240), (2548, 450), (2540, 450))
s.wire("VSS", (2540, 240), (2548, 240))
s.wire("en_h", (2500, -180), (2480, -180), (2480, 100), (2500, 100))
s.label("lab_pin", 2480, -180, "en_h", name="l8")
s.wire("core_ok", (0, -380), (2420, -380), (2640, -380), (2640, -180))
s.wire("core_ok", (2420, -380), (2420, 240), (2500, 240))
s.wire("vddl_ok", (2260, 300), (2400, 300), (2400, 380), (2500, 380))
s.wire("vddl_ok", (2800, -180), (2780, -180))
s.label("lab_pin", 2780, -180, "vddl_ok", name="l9")
s.label("lab_wire", 2280, 300, "vddl_ok", name="l10")
s.label("lab_wire", 2760, -100, "rn", name="l11")
s.label("lab_wire", 2540, 180, "r1", rot=3, name="l12")
s.label("lab_wire", 2540, 320, "r2", rot=3, name="l13")

s.wire("rn", (2900, -180), (2880, -180), (2880, -100), (2880, 400), (2900, 400))
s.wire("VSS", (2940, 400), (2940, 430), (2940, VS))
s.wire("run_h", (2940, -150), (2940, 100), (2940, 370))
s.wire("run_h", (2940, 100), (3020, 100), (XR, 100))
wire_load("C3", "run_h", 3020, 180, 100, "4f", "run_h wire", (3030, 230))

# ---- write ----------------------------------------------------------------------
s.write(sys.argv[1], "en_ctrl.sch         Enable Schmitt buffer, VDDL flag and run gate",
        origin=(-400, -700))

#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# draw_leaves.py      Places and wires the vco and level-shifter schematics
# ----------------------------------------------------------------------------
# usage: scripts/draw_leaves.py xschem [CELL ...]
# Device places and wire routes are chosen here by hand. The script writes
# them out and refuses a wire end or pin that touches another net.
import sys
from collections import defaultdict

PMOS = "sg13g2_pr/sg13_hv_pmos.sym"
NMOS = "sg13g2_pr/sg13_hv_nmos.sym"
CMIM = "sg13g2_pr/cap_cmim.sym"
CPARA = "sg13g2_pr/cap_cpara.sym"


class Sheet:
    def __init__(self, rails, writer="scripts/draw_leaves.py"):
        self.rails = rails          # net -> y of its horizontal rail
        self.writer = writer
        self.items, self.pins, self.labels = [], [], []
        self.wires = defaultdict(list)
        self.count = defaultdict(int)

    def mos(self, kind, name, x, y, w, l, d, g, s, b, flip=0):
        sym = PMOS if kind == "p" else NMOS
        model = "sg13_hv_pmos" if kind == "p" else "sg13_hv_nmos"
        sx = -1 if flip else 1
        self.items.append(f"C {{{sym}}} {x} {y} 0 {flip} {{name={name}\nl={l}\nw={w}\nng=1\nm=1\nmodel={model}\nspiceprefix=X\n}}")
        top, bottom = (s, d) if kind == "p" else (d, s)
        self.pins += [(x + 20 * sx, y - 30, top), (x + 20 * sx, y + 30, bottom),
                      (x - 20 * sx, y, g), (x + 20 * sx, y, b)]

    def cap(self, sym, name, x, y, top, bottom, attrs):
        self.items.append(f"C {{{sym}}} {x} {y} 0 0 {{name={name}\n{attrs}\nspiceprefix=X\n}}")
        self.pins += [(x, y - 30, top), (x, y + 30, bottom)]

    def pin(self, kind, name, x, y, net, flip=0):
        self.items.append(f"C {{devices/{kind}.sym}} {x} {y} 0 {flip} {{name={name} lab={net}}}")
        self.pins.append((x, y, net))

    def label(self, kind, x, y, net, rot=0, flip=0, name=None):
        self.count["l"] += 1
        name = name or f"l{self.count['l']}"
        self.items.append(f"C {{devices/{kind}.sym}} {x} {y} {rot} {flip} {{name={name} sig_type=std_logic lab={net}}}")
        (self.pins if kind == "lab_pin" else self.labels).append((x, y, net))

    def text(self, x, y, body, size=0.2):
        self.items.append(f"T {{{body}}} {x} {y} 0 0 {size} {size} {{}}")

    def wire(self, net, *points):
        self.wires[net].append(list(points))

    def write(self, path, banner, origin):
        # Each rail runs through every tap that lies on it.
        for net, y in self.rails.items():
            taps = sorted({p[0] for line in self.wires[net] for p in line if p[1] == y}
                          | {x for x, yy, n in self.pins if n == net and yy == y})
            self.wire(net, *[(x, y) for x in taps])
        split = self.check()
        x0, y0 = origin
        with open(path, "w") as out:
            out.write("v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n")
            out.write("T {------------------------------------------------------------\n"
                      f"{banner}\n"
                      f"------------------------------------------------------------}} {x0} {y0} 0 0 0.4 0.4 {{}}\n")
            out.write(f"T {{Written by {self.writer}}} {x0} {y0 + 140} 0 0 0.3 0.3 {{}}\n")
            for item in self.items:
                out.write(item + "\n")
            for net, a, b in split:
                out.write(f"N {a[0]} {a[1]} {b[0]} {b[1]} {{}}\n")
        print(f"{path}: {len(split)} wires, {len(self.pins)} pins")

    def check(self):
        def on(p, a, b):
            (x, y), (x1, y1), (x2, y2) = p, a, b
            if x1 == x2 == x:
                return min(y1, y2) <= y <= max(y1, y2)
            if y1 == y2 == y:
                return min(x1, x2) <= x <= max(x1, x2)
            return False

        def overlap(a1, b1, a2, b2):
            for axis in (0, 1):
                other = 1 - axis
                if a1[other] == b1[other] == a2[other] == b2[other]:
                    low = max(min(a1[axis], b1[axis]), min(a2[axis], b2[axis]))
                    high = min(max(a1[axis], b1[axis]), max(a2[axis], b2[axis]))
                    return high > low
            return False

        segments = []
        for net, lines in self.wires.items():
            for line in lines:
                for a, b in zip(line, line[1:]):
                    assert a != b and (a[0] == b[0] or a[1] == b[1]), (net, a, b)
                    segments.append((net, a, b))
        points = defaultdict(set)
        for net, a, b in segments:
            points[a].add(net)
            points[b].add(net)
        for x, y, net in self.pins:
            points[(x, y)].add(net)
        errors, split = [], []
        for net, a, b in segments:
            cuts = [a, b]
            for p, nets in points.items():
                if on(p, a, b):
                    others = nets - {net}
                    if others:
                        errors.append(f"{p} of {sorted(others)} touches a {net} wire")
                    if net in nets and p not in (a, b):
                        cuts.append(p)
            cuts = sorted(set(cuts))
            split += [(net, c, d) for c, d in zip(cuts, cuts[1:])]
        for p, nets in points.items():
            if len(nets) > 1:
                errors.append(f"{p} joins {sorted(nets)}")
        for x, y, net in self.labels:
            if not any(on((x, y), a, b) for n, a, b in split if n == net):
                errors.append(f"label {net} at {(x, y)} is off its wire")
        ends = {p for _, a, b in split for p in (a, b)}
        for x, y, net in self.pins:
            if (x, y) not in ends:
                errors.append(f"pin of {net} at {(x, y)} is unwired")
        for i, (n1, a1, b1) in enumerate(split):
            for n2, a2, b2 in split[i + 1:]:
                if n1 != n2 and overlap(a1, b1, a2, b2):
                    errors.append(f"{n1} and {n2} run along each other at {a1}-{b1}")
        if errors:
            raise SystemExit("\n".join(errors))
        return split


def vco_bias(folder):
    VH, VS, XR = -260, 400, 900
    s = Sheet({"VDDL": VH, "VSS": VS})

    # pins
    s.pin("ipin", "p1", 0, 140, "ibias")
    s.pin("ipin", "p2", 0, -340, "run_l")
    s.pin("iopin", "p3", 0, VH, "VDDL", flip=1)
    s.pin("iopin", "p4", 0, VS, "VSS", flip=1)
    s.pin("opin", "p5", XR, 480, "pbias")
    s.pin("opin", "p6", XR, 40, "run_b")

    # I_S mirror
    s.mos("n", "MNB", 200, 200, "20u", "20u", "ibias", "ibias", "VSS", "VSS", flip=1)
    s.text(10, 290, "20/20: I_S diode,\n400 um2, weighs on\nboth ring currents,\nnever clamped (R6)")
    s.mos("n", "MNM", 400, 200, "11u", "20u", "pbias", "ibias", "VSS", "VSS")
    s.text(240, 290, "11/20: I_S/2 to the\nPMOS diode, so pbias\nsettles before core_ok")
    s.mos("p", "MPB", 400, -100, "7u", "14u", "pbias", "pbias", "VDDL", "VDDL")
    s.text(440, -30, "7/14: diode at I_S/2, 98 um2\nfor a fast pbias, never\nclamped (R6)")

    s.wire("ibias", (0, 140), (180, 140), (240, 140), (240, 200))
    s.wire("ibias", (180, 140), (180, 170))
    s.wire("ibias", (220, 200), (240, 200), (380, 200))
    s.wire("VSS", (180, 200), (172, 200), (172, 260), (180, 260))
    s.wire("VSS", (180, 230), (180, 260), (180, VS))
    s.wire("VSS", (420, 200), (428, 200), (428, 260), (420, 260))
    s.wire("VSS", (420, 230), (420, 260), (420, VS))
    s.wire("pbias", (380, -100), (360, -100), (360, -40), (420, -40))
    s.wire("pbias", (420, -70), (420, -40), (420, 40), (420, 170))
    s.wire("pbias", (420, 40), (500, 40), (500, 480), (XR, 480))
    s.wire("VDDL", (420, -100), (428, -100), (428, -160), (420, -160))
    s.wire("VDDL", (420, -130), (420, -160), (420, VH))
    s.label("lab_wire", 300, 200, "ibias")

    # run_b inverter
    s.mos("p", "MRP", 640, -100, "0.6u", "0.45u", "run_b", "run_l", "VDDL", "VDDL")
    s.mos("n", "MRN", 640, 200, "0.3u", "0.45u", "run_b", "run_l", "VSS", "VSS")
    s.text(680, 250, "run_b for the\nbypass devices")
    s.wire("run_l", (0, -340), (600, -340), (600, -100), (600, 200), (620, 200))
    s.wire("run_l", (600, -100), (620, -100))
    s.wire("run_b", (660, -70), (660, 40), (660, 170))
    s.wire("run_b", (660, 40), (XR, 40))
    s.wire("VDDL", (660, -100), (668, -100), (668, -160), (660, -160))
    s.wire("VDDL", (660, -130), (660, -160), (660, VH))
    s.wire("VSS", (660, 200), (668, 200), (668, 260), (660, 260))
    s.wire("VSS", (660, 230), (660, 260), (660, VS))

    s.write(f"{folder}/vco_bias.sch", "vco_bias.sch        Ring bias mirror and run_b inverter", origin=(-20, -520))


def vco_stage(folder):
    VH, VS, XR = -280, 440, 1240
    s = Sheet({"VDDL": VH, "VSS": VS})

    # pins
    s.pin("ipin", "p1", 0, 20, "in")
    s.pin("opin", "p2", XR, 20, "out")
    s.pin("ipin", "p3", 0, 320, "ibias")
    s.pin("ipin", "p4", 0, -180, "pbias")
    s.pin("ipin", "p5", 0, -230, "run_l")
    s.pin("ipin", "p6", 0, 380, "run_b")
    s.pin("ipin", "p7", 0, 200, "hold_l")
    s.pin("iopin", "p8", 0, VH, "VDDL", flip=1)
    s.pin("iopin", "p9", 0, VS, "VSS", flip=1)

    # starved inverter
    s.mos("p", "MPS", 400, -180, "3.2u", "3.2u", "sp", "pbias", "VDDL", "VDDL")
    s.text(160, -150, "3.2/3.2: starving device,\nsmall for a fast pbias")
    s.mos("p", "MP", 400, -60, "0.5u", "0.45u", "out", "in", "sp", "VDDL")
    s.mos("n", "MN", 400, 80, "0.5u", "0.45u", "out", "in", "nc", "VSS")
    s.text(160, -10, "0.5/0.45: small load on in")
    s.mos("n", "MNC", 400, 200, "0.5u", "0.45u", "nc", "hold_l", "sn", "VSS")
    s.text(530, 150, "0.5/0.45: opens the pull-down\nwhile hold_l is low")
    s.mos("n", "MNS", 400, 320, "6.4u", "8.5u", "sn", "ibias", "VSS", "VSS")
    s.text(440, 370, "6.4/8.5: starving device,\n54 um2, L sets 0.63 I_S")

    s.wire("pbias", (0, -180), (380, -180))
    s.wire("in", (0, 20), (340, 20))
    s.wire("in", (380, -60), (340, -60), (340, 20), (340, 80), (380, 80))
    s.wire("hold_l", (0, 200), (380, 200))
    s.wire("run_l", (0, -230), (60, -230))
    s.label("lab_pin", 60, -230, "run_l", flip=1)
    s.wire("ibias", (0, 320), (380, 320))
    s.wire("VDDL", (420, -210), (420, -240), (420, VH))
    s.wire("VDDL", (420, -60), (428, -60), (428, -180), (428, -240), (420, -240))
    s.wire("VDDL", (420, -180), (428, -180))
    s.wire("sp", (420, -150), (420, -120), (420, -90))
    s.wire("out", (420, -30), (420, 20), (420, 50))
    s.wire("nc", (420, 110), (420, 140), (420, 170))
    s.wire("sn", (420, 230), (420, 260), (420, 290))
    s.wire("VSS", (420, 350), (420, 400), (420, VS))
    s.wire("VSS", (420, 80), (428, 80), (428, 200), (428, 320), (428, 400), (420, 400))
    s.wire("VSS", (420, 200), (428, 200))
    s.wire("VSS", (420, 320), (428, 320))
    s.label("lab_wire", 420, -100, "sp", rot=3)
    s.label("lab_wire", 420, 160, "nc", rot=3)
    s.label("lab_wire", 540, 260, "sn")

    # bypass while held
    s.mos("p", "MPB", 640, -180, "0.3u", "0.45u", "sp", "run_l", "VDDL", "VDDL")
    s.mos("n", "MNB", 640, 320, "0.3u", "0.45u", "sn", "run_b", "VSS", "VSS")
    s.text(680, -130, "0.3/0.45: bypass while\nheld, no node floats\nat I_S = 0")
    s.text(680, 370, "0.3/0.45: bypass\nwhile held")
    s.wire("sp", (420, -120), (660, -120), (660, -150))
    s.wire("sn", (420, 260), (660, 260), (660, 290))
    s.wire("run_l", (620, -180), (580, -180))
    s.label("lab_pin", 580, -180, "run_l")
    s.wire("run_b", (620, 320), (580, 320))
    s.label("lab_pin", 580, 320, "run_b")
    s.wire("run_b", (0, 380), (60, 380))
    s.label("lab_pin", 60, 380, "run_b", flip=1)
    s.wire("VDDL", (660, -180), (668, -180), (668, -240), (660, -240))
    s.wire("VDDL", (660, -210), (660, -240), (660, VH))
    s.wire("VSS", (660, 320), (668, 320), (668, 400), (660, 400))
    s.wire("VSS", (660, 350), (660, 400), (660, VS))

    # hold out high
    s.mos("p", "MPC", 840, -60, "0.5u", "0.45u", "out", "hold_l", "VDDL", "VDDL")
    s.text(700, 40, "0.5/0.45: holds out high\nwhile hold_l is low")
    s.wire("hold_l", (820, -60), (780, -60))
    s.label("lab_pin", 780, -60, "hold_l")
    s.wire("out", (420, 20), (860, 20), (960, 20), (1160, 20), (XR, 20))
    s.wire("out", (860, -30), (860, 20))
    s.wire("VDDL", (860, -60), (868, -60), (868, -120), (860, -120))
    s.wire("VDDL", (860, -90), (860, -120), (860, VH))

    # stage load
    s.cap(CMIM, "C", 960, 160, "out", "VSS", "model=cap_cmim\nw=3.2u\nl=3.2u\nm=1")
    s.text(970, 210, "3.2x3.2: stage\nload, sets f")
    s.wire("out", (960, 20), (960, 130))
    s.wire("VSS", (960, 190), (960, VS))
    s.cap(CPARA, "CP", 1160, 160, "out", "VSS", "model=cparasitic C=2f")
    s.text(1170, 210, "ring wire")
    s.wire("out", (1160, 20), (1160, 130))
    s.wire("VSS", (1160, 190), (1160, VS))

    s.write(f"{folder}/vco_stage.sch", "vco_stage.sch       One current-starved ring stage", origin=(-20, -540))


def vco_squarer(folder):
    VH, VS, XR = -400, 440, 1520
    s = Sheet({"VDDL": VH, "VSS": VS})

    # pins
    s.pin("ipin", "p1", 0, 20, "in")
    s.pin("ipin", "p2", 0, 320, "ibias")
    s.pin("ipin", "p3", 0, -300, "pbias")
    s.pin("ipin", "p4", 0, -360, "run_l")
    s.pin("ipin", "p5", 0, 380, "run_b")
    s.pin("iopin", "p6", 0, VH, "VDDL", flip=1)
    s.pin("iopin", "p7", 0, VS, "VSS", flip=1)
    s.pin("opin", "p8", XR, 20, "clk_l")

    # starved Schmitt stack
    s.mos("p", "MQPS", 400, -300, "3.2u", "3.2u", "qsp", "pbias", "VDDL", "VDDL")
    s.mos("p", "MQP1", 400, -180, "0.3u", "0.45u", "qp", "in", "qsp", "VDDL")
    s.mos("p", "MQP2", 400, -60, "0.3u", "0.45u", "qx", "in", "qp", "VDDL")
    s.mos("n", "MQN2", 400, 80, "0.3u", "0.45u", "qx", "in", "qn", "VSS")
    s.mos("n", "MQN1", 400, 200, "0.3u", "0.45u", "qn", "in", "qsn", "VSS")
    s.mos("n", "MQNS", 400, 320, "3.2u", "3.2u", "qsn", "ibias", "VSS", "VSS")
    s.text(160, -270, "3.2/3.2: starving\ndevice, sets only\nthe squarer delay")
    s.text(160, 350, "3.2/3.2: starving\ndevice, sets only\nthe squarer delay")
    s.text(160, -10, "0.3/0.45: Schmitt input,\nsmall load on in")

    s.wire("pbias", (0, -300), (380, -300))
    s.wire("ibias", (0, 320), (380, 320))
    s.wire("in", (0, 20), (340, 20))
    s.wire("in", (380, -180), (340, -180), (340, -60), (340, 20), (340, 80), (340, 200), (380, 200))
    s.wire("in", (340, -60), (380, -60))
    s.wire("in", (340, 80), (380, 80))
    s.wire("VDDL", (420, -330), (420, -360), (420, VH))
    s.wire("VDDL", (420, -60), (428, -60), (428, -180), (428, -300), (428, -360), (420, -360))
    s.wire("VDDL", (420, -180), (428, -180))
    s.wire("VDDL", (420, -300), (428, -300))
    s.wire("qsp", (420, -270), (420, -240), (420, -210))
    s.wire("qp", (420, -150), (420, -120), (420, -90))
    s.wire("qx", (420, -30), (420, 20), (420, 50))
    s.wire("qn", (420, 110), (420, 140), (420, 170))
    s.wire("qsn", (420, 230), (420, 260), (420, 290))
    s.wire("VSS", (420, 350), (420, 400), (420, VS))
    s.wire("VSS", (420, 80), (428, 80), (428, 200), (428, 320), (428, 400), (420, 400))
    s.wire("VSS", (420, 200), (428, 200))
    s.wire("VSS", (420, 320), (428, 320))
    s.label("lab_wire", 420, -230, "qsp", rot=3)
    s.label("lab_wire", 420, 250, "qsn", rot=3)

    # hysteresis feedback
    s.mos("p", "MQP3", 800, -90, "0.3u", "0.45u", "VSS", "qx", "qp", "VDDL")
    s.text(840, -200, "0.3/0.45: feedback,\nfalling threshold")
    s.mos("n", "MQN3", 800, 110, "0.3u", "0.45u", "VDDL", "qx", "qn", "VSS")
    s.text(840, 160, "0.3/0.45: feedback,\nrising threshold")
    s.wire("qp", (420, -120), (700, -120), (820, -120))
    s.wire("qn", (420, 140), (700, 140), (820, 140))
    s.wire("qx", (420, 20), (760, 20), (920, 20), (1000, 20))
    s.wire("qx", (780, -90), (760, -90), (760, 20), (760, 110), (780, 110))
    s.wire("VSS", (820, -60), (820, -40), (860, -40))
    s.label("lab_pin", 860, -40, "VSS", flip=1)
    s.wire("VDDL", (820, 80), (820, 60), (860, 60))
    s.label("lab_pin", 860, 60, "VDDL", flip=1)
    s.wire("VDDL", (820, -90), (828, -90), (828, VH))
    s.wire("VSS", (820, 110), (828, 110), (828, VS))
    s.label("lab_wire", 500, -120, "qp")
    s.label("lab_wire", 500, 140, "qn")
    s.label("lab_wire", 880, 20, "qx")

    # bypass while held
    s.mos("p", "MQPB", 620, -300, "0.3u", "0.45u", "qsp", "run_l", "VDDL", "VDDL")
    s.mos("n", "MQNB", 620, 320, "0.3u", "0.45u", "qsn", "run_b", "VSS", "VSS")
    s.text(660, -250, "0.3/0.45: bypass while held")
    s.text(660, 360, "0.3/0.45: bypass while held")
    s.wire("qsp", (420, -240), (640, -240), (640, -270))
    s.wire("qsn", (420, 260), (640, 260), (640, 290))
    s.wire("VDDL", (640, -330), (640, -360), (640, VH))
    s.wire("VDDL", (640, -300), (648, -300), (648, -360), (640, -360))
    s.wire("VSS", (640, 350), (640, 400), (640, VS))
    s.wire("VSS", (640, 320), (648, 320), (648, 400), (640, 400))
    s.wire("run_l", (0, -360), (60, -360))
    s.label("lab_pin", 60, -360, "run_l", flip=1)
    s.wire("run_l", (600, -300), (580, -300))
    s.label("lab_pin", 580, -300, "run_l")
    s.wire("run_b", (0, 380), (60, 380))
    s.label("lab_pin", 60, 380, "run_b", flip=1)
    s.wire("run_b", (600, 320), (580, 320))
    s.label("lab_pin", 580, 320, "run_b")

    # output inverters
    s.mos("p", "MIP1", 1040, -60, "0.3u", "0.45u", "qy", "qx", "VDDL", "VDDL")
    s.mos("n", "MIN1", 1040, 100, "0.3u", "0.45u", "qy", "qx", "VSS", "VSS")
    s.text(1080, 170, "0.3/0.45: minimum size,\nshort crowbar on\nthe starved edge")
    s.mos("p", "MIP2", 1280, -60, "1u", "0.45u", "clk_l", "qy", "VDDL", "VDDL")
    s.mos("n", "MIN2", 1280, 100, "0.5u", "0.45u", "clk_l", "qy", "VSS", "VSS")
    s.text(1320, 170, "1/0.45, 0.5/0.45:\ndrive the sequencer\nclock, fast edge")
    for x0, a, b in ((1040, "qx", "qy"), (1280, "qy", "clk_l")):
        xs = x0 + 20
        s.wire(a, (x0 - 20, -60), (x0 - 40, -60), (x0 - 40, 20), (x0 - 40, 100), (x0 - 20, 100))
        s.wire(b, (xs, -30), (xs, 20), (xs, 70))
        s.wire("VDDL", (xs, -90), (xs, -120), (xs, VH))
        s.wire("VDDL", (xs, -60), (xs + 8, -60), (xs + 8, -120), (xs, -120))
        s.wire("VSS", (xs, 130), (xs, VS))
        s.wire("VSS", (xs, 100), (xs + 8, 100), (xs + 8, 160), (xs, 160))
    s.wire("qy", (1060, 20), (1240, 20))
    s.wire("clk_l", (1300, 20), (1400, 20), (XR, 20))
    s.label("lab_wire", 1140, 20, "qy")

    # wire loads
    s.cap(CPARA, "CPX", 920, 260, "qx", "VSS", "model=cparasitic C=2f")
    s.wire("qx", (920, 20), (920, 230))
    s.wire("VSS", (920, 290), (920, VS))
    s.cap(CPARA, "CPQP", 700, -80, "qp", "VSS", "model=cparasitic C=1f")
    s.wire("qp", (700, -120), (700, -110))
    s.wire("VSS", (700, -50), (700, -40), (670, -40))
    s.label("lab_pin", 670, -40, "VSS")
    s.cap(CPARA, "CPQN", 700, 200, "qn", "VSS", "model=cparasitic C=1f")
    s.wire("qn", (700, 140), (700, 170))
    s.wire("VSS", (700, 230), (700, 240), (670, 240))
    s.label("lab_pin", 670, 240, "VSS")
    s.cap(CPARA, "CPC", 1400, 260, "clk_l", "VSS", "model=cparasitic C=3f")
    s.wire("clk_l", (1400, 20), (1400, 230))
    s.wire("VSS", (1400, 290), (1400, VS))
    s.text(1410, 300, "clock wire")

    s.write(f"{folder}/vco_squarer.sch", "vco_squarer.sch     Starved Schmitt squarer and clock drivers", origin=(-20, -660))


def ls_down(folder):
    VH, VS, XR = -200, 300, 760
    s = Sheet({"VDDL": VH, "VSS": VS})

    # pins
    s.pin("ipin", "p1", 0, 20, "run_h")
    s.pin("iopin", "p2", 0, VH, "VDDL", flip=1)
    s.pin("iopin", "p3", 0, VS, "VSS", flip=1)
    s.pin("opin", "p4", XR, 20, "run_l")

    # hv input inverter and output inverter
    s.mos("p", "MP1", 200, -60, "0.5u", "0.5u", "run_b", "run_h", "VDDL", "VDDL")
    s.text(60, -140, "0.5/0.5: gate sees VDDH,\noff while run_h is\nabove VDDL")
    s.mos("n", "MN1", 200, 100, "0.5u", "0.6u", "run_b", "run_h", "VSS", "VSS")
    s.text(60, 160, "0.5/0.6: gate\nsees VDDH")
    s.mos("p", "MP2", 520, -60, "1u", "0.45u", "run_l", "run_b", "VDDL", "VDDL")
    s.mos("n", "MN2", 520, 100, "0.5u", "0.45u", "run_l", "run_b", "VSS", "VSS")
    s.text(560, 160, "output inverter")
    for x0, a, b in ((200, "run_h", "run_b"), (520, "run_b", "run_l")):
        xs = x0 + 20
        s.wire(a, (x0 - 20, -60), (x0 - 40, -60), (x0 - 40, 20), (x0 - 40, 100), (x0 - 20, 100))
        s.wire(b, (xs, -30), (xs, 20), (xs, 70))
        s.wire("VDDL", (xs, -90), (xs, -120), (xs, VH))
        s.wire("VDDL", (xs, -60), (xs + 8, -60), (xs + 8, -120), (xs, -120))
        s.wire("VSS", (xs, 130), (xs, 160), (xs, VS))
        s.wire("VSS", (xs, 100), (xs + 8, 100), (xs + 8, 160), (xs, 160))
    s.wire("run_h", (0, 20), (160, 20))
    s.wire("run_b", (220, 20), (360, 20), (480, 20))
    s.wire("run_l", (540, 20), (XR, 20))
    s.label("lab_wire", 300, 20, "run_b")

    # wire load
    s.cap(CPARA, "CP1", 360, 180, "run_b", "VSS", "model=cparasitic C=2f")
    s.wire("run_b", (360, 20), (360, 150))
    s.wire("VSS", (360, 210), (360, VS))
    s.text(370, 230, "local wire")

    s.write(f"{folder}/ls_down.sch", "ls_down.sch         Run signal from VDDH down to VDDL", origin=(-20, -380))


def ls_up(folder):
    VH, VL, VS, XR = -300, -220, 380, 2260
    s = Sheet({"VDDH": VH, "VDDL": VL, "VSS": VS})

    # pins
    s.pin("ipin", "p1", 0, 20, "in_l")
    s.pin("ipin", "p2", 0, -380, "run_h")
    s.pin("iopin", "p3", 0, VL, "VDDL", flip=1)
    s.pin("iopin", "p4", 0, VH, "VDDH", flip=1)
    s.pin("iopin", "p5", 0, VS, "VSS", flip=1)
    s.pin("opin", "p6", XR, 20, "out_h")
    s.pin("ipin", "p7", 0, -420, "pg")
    s.wire("run_h", (0, -380), (60, -380))
    s.label("lab_pin", 60, -380, "run_h")
    s.wire("pg", (0, -420), (60, -420))
    s.label("lab_pin", 60, -420, "pg")

    # complement on VDDL
    s.mos("p", "MPI", 200, -60, "1u", "0.45u", "in_b", "in_l", "VDDL", "VDDL")
    s.mos("n", "MNI", 200, 100, "0.5u", "0.45u", "in_b", "in_l", "VSS", "VSS")
    s.text(240, 150, "VDDL inverter\nfor the complement")
    s.wire("in_l", (0, 20), (160, 20))
    s.wire("in_l", (180, -60), (160, -60), (160, 20), (160, 100), (180, 100))
    s.wire("in_b", (220, -30), (220, 20), (220, 70))
    s.wire("in_b", (220, 20), (300, 20))
    s.label("lab_wire", 280, 20, "in_b")
    s.wire("VDDL", (220, -90), (220, -120), (220, VL))
    s.wire("VDDL", (220, -60), (228, -60), (228, -120), (220, -120))
    s.wire("VSS", (220, 130), (220, 160), (220, VS))
    s.wire("VSS", (220, 100), (228, 100), (228, 160), (220, 160))

    # cross-coupled latch on VDDH
    s.mos("p", "MP1", 520, -60, "0.3u", "4u", "lat_a", "lat_b", "VDDH", "VDDH", flip=1)
    s.mos("p", "MP2", 680, -60, "0.3u", "4u", "lat_b", "lat_a", "VDDH", "VDDH")
    s.text(560, -200, "0.3/4: long, NMOS wins by\n3.8 at VDDH 3.3 V (R4)")
    s.mos("n", "MN1", 480, 220, "1u", "0.45u", "lat_a", "in_l", "VSS", "VSS")
    s.mos("n", "MN2", 680, 220, "1u", "0.45u", "lat_b", "in_b", "VSS", "VSS")
    s.text(540, 300, "1/0.45: 0.28 V overdrive at\nss 0 C must beat MP1 (R4)")
    s.wire("VDDH", (500, -90), (500, -120), (500, VH))
    s.wire("VDDH", (500, -60), (492, -60), (492, -120), (500, -120))
    s.wire("VDDH", (700, -90), (700, -120), (700, VH))
    s.wire("VDDH", (700, -60), (708, -60), (708, -120), (700, -120))
    s.wire("lat_b", (540, -60), (560, -60), (560, 0), (700, 0))
    s.wire("lat_a", (660, -60), (640, -60), (640, 40), (500, 40))
    s.wire("lat_a", (500, -30), (500, 40), (500, 100), (500, 190))
    s.wire("lat_b", (700, -30), (700, 0), (700, 100), (700, 190))
    s.wire("in_l", (460, 220), (440, 220))
    s.label("lab_pin", 440, 220, "in_l")
    s.wire("in_b", (660, 220), (640, 220))
    s.label("lab_pin", 640, 220, "in_b")
    for xs in (500, 700):
        s.wire("VSS", (xs, 250), (xs, 280), (xs, VS))
        s.wire("VSS", (xs, 220), (xs + 8, 220), (xs + 8, 280), (xs, 280))
    s.label("lab_wire", 500, 140, "lat_a", rot=3)
    s.label("lab_wire", 700, 140, "lat_b", rot=3)

    s.cap(CPARA, "CP1", 380, 160, "lat_a", "VSS", "model=cparasitic C=2f")
    s.wire("lat_a", (500, 100), (380, 100), (380, 130))
    s.wire("VSS", (380, 190), (380, VS))
    s.text(300, 230, "latch\nwire")
    s.cap(CPARA, "CP2", 820, 160, "lat_b", "VSS", "model=cparasitic C=2f")
    s.wire("lat_b", (700, 100), (820, 100), (880, 100))
    s.wire("lat_b", (820, 100), (820, 130))
    s.wire("VSS", (820, 190), (820, VS))
    s.label("lab_pin", 880, 100, "lat_b")
    s.text(830, 230, "latch\nwire")

    # VDDL-lost detector
    # det is pulled up by a copy of the core current and held low by whichever
    # input is high. With VDDL gone neither input holds it, so det rises and dk
    # falls, which forces out_h low whatever state the latch kept.
    s.mos("p", "MPD", 1000, -160, "0.3u", "20u", "det", "pg", "VDDH", "VDDH")
    s.text(960, -260, "0.3/20: copy of the\ncore mirror, 1.5 nA")
    s.mos("p", "MPDR", 1160, -160, "0.5u", "0.5u", "det", "run_h", "VDDH", "VDDH")
    s.text(1190, -250, "0.5/0.5: det high\nwhile run_h is low")
    s.mos("n", "MND1", 1000, 40, "0.5u", "0.45u", "det", "in_l", "dm", "VSS")
    s.mos("n", "MND2", 1160, 40, "0.5u", "0.45u", "det", "in_b", "dm", "VSS")
    s.text(1060, 70, "0.5/0.45:\nVDDL gates")
    s.mos("n", "MNDR", 1000, 220, "0.5u", "0.6u", "dm", "run_h", "VSS", "VSS")
    s.text(860, 300, "0.5/0.6: no path\nin power-down")
    for x0, net in ((1000, "pg"), (1160, "run_h")):
        xs = x0 + 20
        s.wire("VDDH", (xs, VH), (xs, -190))
        s.wire("VDDH", (xs, -160), (xs + 8, -160), (xs + 8, -220), (xs, -220))
        s.wire(net, (x0 - 20, -160), (x0 - 40, -160))
        s.label("lab_pin", x0 - 40, -160, net)
    s.wire("det", (1020, -130), (1020, -60), (1020, 10))
    s.wire("det", (1180, -130), (1180, -60), (1180, 10))
    s.wire("det", (1020, -60), (1100, -60), (1180, -60))
    s.label("lab_wire", 1100, -60, "det")
    s.wire("dm", (1020, 70), (1020, 120), (1020, 190))
    s.wire("dm", (1180, 70), (1180, 120), (1020, 120))
    s.label("lab_wire", 1100, 120, "dm")
    for x0, net in ((1000, "in_l"), (1160, "in_b")):
        s.wire(net, (x0 - 20, 40), (x0 - 40, 40))
        s.label("lab_pin", x0 - 40, 40, net)
    s.wire("VSS", (1020, 40), (1028, 40), (1028, 100))
    s.label("lab_pin", 1028, 100, "VSS")
    s.wire("VSS", (1180, 40), (1188, 40), (1188, 100))
    s.label("lab_pin", 1188, 100, "VSS")
    s.wire("run_h", (980, 220), (960, 220))
    s.label("lab_pin", 960, 220, "run_h")
    s.wire("VSS", (1020, 250), (1020, 280), (1020, VS))
    s.wire("VSS", (1020, 220), (1028, 220), (1028, 280), (1020, 280))

    # dk trips near the NMOS threshold, so det need not reach mid-rail
    s.mos("p", "MPK", 1300, -160, "0.3u", "20u", "dk", "pg", "VDDH", "VDDH")
    s.mos("n", "MNK", 1300, 100, "1u", "0.6u", "dk", "det", "VSS", "VSS")
    s.text(1340, 130, "1/0.6: trips near\nVtn against 1.5 nA")
    s.wire("VDDH", (1320, VH), (1320, -190))
    s.wire("VDDH", (1320, -160), (1328, -160), (1328, -220), (1320, -220))
    s.wire("pg", (1280, -160), (1260, -160))
    s.label("lab_pin", 1260, -160, "pg")
    s.wire("dk", (1320, -130), (1320, 20), (1320, 70))
    s.label("lab_wire", 1320, -40, "dk", rot=3)
    s.wire("det", (1280, 100), (1260, 100))
    s.label("lab_pin", 1260, 100, "det")
    s.wire("VSS", (1320, 130), (1320, 160), (1320, VS))
    s.wire("VSS", (1320, 100), (1328, 100), (1328, 160), (1320, 160))
    s.cap(CPARA, "CP4", 1400, 160, "dk", "VSS", "model=cparasitic C=1f")
    s.wire("dk", (1320, 20), (1400, 20), (1400, 130))
    s.wire("VSS", (1400, 190), (1400, VS))

    # NAND of lat_b, run_h and dk
    s.mos("p", "MPA1", 1500, -60, "0.5u", "0.5u", "nd", "lat_b", "VDDH", "VDDH")
    s.mos("p", "MPA2", 1660, -60, "0.5u", "0.5u", "nd", "run_h", "VDDH", "VDDH")
    s.mos("p", "MPA3", 1820, -60, "0.5u", "0.5u", "nd", "dk", "VDDH", "VDDH")
    s.mos("n", "MNA1", 1500, 100, "0.5u", "0.6u", "nd", "lat_b", "na", "VSS")
    s.mos("n", "MNA2", 1500, 200, "0.5u", "0.6u", "na", "run_h", "nb", "VSS")
    s.mos("n", "MNA3", 1500, 300, "0.5u", "0.6u", "nb", "dk", "VSS", "VSS")
    s.text(1560, 250, "out_h low unless run_h (R1)\nand one input high (R28)")
    for x0, net in ((1500, "lat_b"), (1660, "run_h"), (1820, "dk")):
        xs = x0 + 20
        s.wire("VDDH", (xs, -90), (xs, -120), (xs, VH))
        s.wire("VDDH", (xs, -60), (xs + 8, -60), (xs + 8, -120), (xs, -120))
        s.wire(net, (x0 - 20, -60), (x0 - 40, -60))
        s.label("lab_pin", x0 - 40, -60, net)
    for y0, net in ((100, "lat_b"), (200, "run_h"), (300, "dk")):
        s.wire(net, (1480, y0), (1460, y0))
        s.label("lab_pin", 1460, y0, net)
    s.wire("nd", (1520, -30), (1520, 20), (1520, 70))
    s.wire("nd", (1680, -30), (1680, 20))
    s.wire("nd", (1840, -30), (1840, 20))
    s.wire("nd", (1520, 20), (1680, 20), (1840, 20), (1960, 20))
    s.wire("na", (1520, 130), (1520, 170))
    s.wire("nb", (1520, 230), (1520, 270))
    s.wire("VSS", (1520, 330), (1520, 350), (1520, VS))
    s.wire("VSS", (1520, 100), (1528, 100), (1528, 200), (1528, 300), (1528, 350), (1520, 350))
    s.wire("VSS", (1520, 200), (1528, 200))
    s.wire("VSS", (1520, 300), (1528, 300))
    s.label("lab_wire", 1760, 20, "nd")
    s.label("lab_wire", 1520, 150, "na", rot=3)
    s.label("lab_wire", 1520, 250, "nb", rot=3)

    # output inverter on VDDH
    s.mos("p", "MPO", 2000, -60, "1u", "0.5u", "out_h", "nd", "VDDH", "VDDH")
    s.text(2040, -160, "1/0.5: drives 115 fF\nin a few ns")
    s.mos("n", "MNO", 2000, 100, "0.5u", "0.6u", "out_h", "nd", "VSS", "VSS")
    s.wire("nd", (1980, -60), (1960, -60), (1960, 20), (1960, 100), (1980, 100))
    s.wire("out_h", (2020, -30), (2020, 20), (2020, 70))
    s.wire("out_h", (2020, 20), (2140, 20), (XR, 20))
    s.wire("VDDH", (2020, -90), (2020, -120), (2020, VH))
    s.wire("VDDH", (2020, -60), (2028, -60), (2028, -120), (2020, -120))
    s.wire("VSS", (2020, 130), (2020, 160), (2020, VS))
    s.wire("VSS", (2020, 100), (2028, 100), (2028, 160), (2020, 160))
    s.cap(CPARA, "CP3", 2140, 160, "out_h", "VSS", "model=cparasitic C=3f")
    s.wire("out_h", (2140, 20), (2140, 130))
    s.wire("VSS", (2140, 190), (2140, VS))
    s.text(2150, 230, "output wire")

    s.write(f"{folder}/ls_up.sch", "ls_up.sch           Latching up-shifter, output gated by run_h", origin=(-20, -560))


CELLS = {"vco_bias": vco_bias, "vco_stage": vco_stage, "vco_squarer": vco_squarer,
         "ls_down": ls_down, "ls_up": ls_up}

if __name__ == "__main__":
    folder, names = sys.argv[1], sys.argv[2:] or list(CELLS)
    for name in names:
        CELLS[name](folder)

import os
import random

import pya

OUT_GDS = "build/gds/path.gds"
OUT_PNG = "doc/path_layout.png"

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
    "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Metal3.text": (30, 25),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "NWell": (31, 0), "ThickGateOx": (44, 0), "pSD": (14, 0),
}

# rules used below (um)
CUT = 0.19
PAD = 0.30
LANDING = 0.38
WIRE = 0.20
TRACK = 0.20
WIRE_SPACE = 0.50
COLUMN_PITCH = 0.60
TAP_EVERY = 12.0
FINGER_MAX = 3.0
PAD_OFFSET = 0.45
BAR_OFFSET = 0.65
RAIL = 0.30

PORTS = ["vin", "vout", "vdd", "vss", "ibias", "en", "code3", "code2", "code1", "code0", "toff"]

# nets whose strips face away from the channel between the rows
OUTER_NETS = {"n": {"vss", "ibias", "nt1", "n4"}, "p": {"vdd", "vin", "vout", "s1", "np3",
                                                    "nu0", "nu1", "nu2", "nu3"}}


class Device:
    def __init__(self, name, kind, w, l, d="", g="", s="", fingers=1, strips=None, gate="outer"):
        # fingers of at most FINGER_MAX on the 10 nm grid keep the rows low
        if strips is None and kind.endswith("mosHV") and w / fingers > FINGER_MAX:
            fingers = next(count for count in range(fingers, 100)
                           if w / count <= FINGER_MAX + 1e-9 and abs(round(w / count, 2) - w / count) < 1e-9)
        self.name, self.kind, self.w, self.l, self.fingers = name, kind, w, l, fingers
        self.d, self.g, self.s = d, g, s
        self.gate = gate
        # nets of the source and drain strips left to right, where the
        # fingers of one pcell belong to several devices
        self.strips = strips or [s if number % 2 == 0 else d for number in range(fingers + 1)]


def nmos(name, w, l, d, g, s, fingers=1, strips=None, gate="outer"):
    return Device(name, "nmosHV", w, l, d, g, s, fingers, strips, gate)


def pmos(name, w, l, d, g, s, fingers=1, strips=None, gate="outer"):
    return Device(name, "pmosHV", w, l, d, g, s, fingers, strips, gate)


def tap(name, kind, net):
    return Device(name, kind, 1.0, 1.0, s=net)


# the path's own gates, as in ip/path.spice, each input a poly column through
# an nmos and a pmos; strips are ordered so that the nodes inside a stack
# touch and the output lies at one end
def inv(name, y, a, wn=0.5, wp=1.0, l=0.45):
    return [nmos(name + "_n", wn, l, y, a, "vss", strips=["vss", y])], \
        [pmos(name + "_p", wp, max(l, 0.4), y, a, "vdd", strips=["vdd", y])]


# an inverter whose pull-down goes through a current limit, drawn just
# before its column
def inv_lim(name, y, a, wp=1.0, lp=0.4, units=1):
    return Group([limit(name, units), nmos(name + "_n", 0.5, 0.45, y, a, name + "_x", strips=[name + "_x", y])],
                 [pmos(name + "_p", wp, lp, y, a, "vdd", strips=["vdd", y])], kind="limited")


# the current limit of an inv_lim, in 2 um fingers like the bias diode, with
# a drain strip at the end that meets the inverter's source
def limit(name, units):
    fingers = units // 4
    x = name + "_x"
    return nmos(name + "_l", units * 0.5, 2.0, x, "ibias", "vss", fingers,
                [x if number % 2 == fingers % 2 else "vss" for number in range(fingers + 1)])


def nor2(name, y, a, b, wn=0.5, wp=2.0):
    x = name + "_x"
    return ([nmos(name + "_na", wn, 0.45, y, a, "vss", strips=["vss", y]),
             nmos(name + "_nb", wn, 0.45, y, b, "vss", strips=[y, "vss"])],
            [pmos(name + "_pa", wp, 0.4, x, a, "vdd", strips=["vdd", x]),
             pmos(name + "_pb", wp, 0.4, y, b, x, strips=[x, y])])


def nand2(name, y, a, b, wn=1.0, wp=1.0):
    x = name + "_x"
    return ([nmos(name + "_na", wn, 0.45, y, a, x, strips=[y, x]),
             nmos(name + "_nb", wn, 0.45, x, b, "vss", strips=[x, "vss"])],
            [pmos(name + "_pa", wp, 0.4, y, a, "vdd", strips=["vdd", y]),
             pmos(name + "_pb", wp, 0.4, y, b, "vdd", strips=[y, "vdd"])])


def nand3(name, y, a, b, c, wn=1.0, wp=1.0):
    x1, x2 = name + "_x1", name + "_x2"
    return ([nmos(name + "_na", wn, 0.45, y, a, x1, strips=[y, x1]),
             nmos(name + "_nb", wn, 0.45, x1, b, x2, strips=[x1, x2]),
             nmos(name + "_nc", wn, 0.45, x2, c, "vss", strips=[x2, "vss"])],
            [pmos(name + "_pa", wp, 0.4, y, a, "vdd", strips=[y, "vdd"]),
             pmos(name + "_pb", wp, 0.4, y, b, "vdd", strips=["vdd", y]),
             pmos(name + "_pc", wp, 0.4, y, c, "vdd", strips=[y, "vdd"])])


# sensing pair and its copies in halves (abba), with dummies at both ends
def sense_row():
    half = {
        "a": lambda n: pmos(n, 2.0, 0.5, "ng", "ng", "s1", gate="inner"),          # m1 half
        "b": lambda n: pmos(n, 2.0, 0.5, "cmp", "ng", "vin", gate="inner"),        # m2 half
        "c": lambda n: pmos(n, 2.0, 0.5, "out2", "ng", "s1", gate="inner"),        # mp3 half
        "d": lambda n: pmos(n, 0.6, 0.5, "np3", "ng", "s1", gate="inner"),         # mp3o half
        "y": lambda n: pmos(n, 2.0, 0.5, "vdd", "vdd", "vdd"),                     # dummy
    }
    return [half[key](f"sense_{key}1") for key in "ydcab"] + [half[key](f"sense_{key}2") for key in "bacdy"]


# the dac's fifteen units in one pcell, the eight-unit branch spread over it;
# each branch's switches touch, so that nv needs no track and the out2
# drains join in pairs
def dac_row():
    strips = ["s1", "nu3", "s1", "nu2", "s1", "nu3", "s1", "nu1", "s1", "nu3", "s1", "nu2", "s1", "nu3", "s1", "nu0"]
    return [pmos("dac_x", 2.0, 1.0, "vdd", "vdd", "vdd"),
            pmos("dac", 30.0, 1.0, "", "ng", "", 15, strips, gate="inner"), tap("dac_tap", "ntap1", "vdd")]


def switch_row():
    return [pmos("xmd3", 2.4, 0.4, "nv3", "code3", "nu3", strips=["nu3", "nv3"]),
            pmos("xmv3", 2.4, 0.4, "out2", "onbc", "nv3", strips=["nv3", "out2"]),
            pmos("xmv2", 1.2, 0.4, "out2", "onbc", "nv2", strips=["out2", "nv2"]),
            pmos("xmd2", 1.2, 0.4, "nv2", "code2", "nu2", strips=["nv2", "nu2"]),
            pmos("xmd1", 0.6, 0.4, "nv1", "code1", "nu1", strips=["nu1", "nv1"]),
            pmos("xmv1", 0.6, 0.4, "out2", "onbc", "nv1", strips=["nv1", "out2"]),
            pmos("xmv0", 0.3, 0.4, "out2", "onbc", "nv0", strips=["out2", "nv0"]),
            pmos("xmd0", 0.3, 0.4, "nv0", "code0", "nu0", strips=["nv0", "nu0"]),
            pmos("xmp3s", 0.5, 0.4, "out2", "on", "np3", strips=["np3", "out2"])]


# nmos mirror of m2 in one pcell of twelve fingers: diode a (4), half-current
# b (2) and switched c (6), each drain strip shared by two fingers
def mirror_row():
    strips = ["vss", "cmp", "vss", "out2", "n4", "out2", "n4", "out2", "n4", "out2", "vss", "cmp", "vss"]
    return [nmos("mirror_y1", 0.5, 1.0, "vss", "vss", "vss"),
            nmos("mirror", 6.0, 1.0, "", "cmp", "", 12, strips, gate="inner"),
            nmos("mirror_y2", 0.5, 1.0, "vss", "vss", "vss"), tap("mirror_tap0", "ptap1", "vss")]


class Group:
    def __init__(self, n_devices, p_devices, kind="plain"):
        self.n, self.p, self.kind = n_devices, p_devices, kind


def gates(items):
    return [item if isinstance(item, Group) else Group(*item, kind="linked") for item in items]


# lower strip: the dac, the sensing devices, the decision inverter and the
# dac's switches over the mirror, which lies under the sensing devices, and
# the tail and bias
def core_groups():
    decision_n, decision_p = inv("xia", "c", "out2", 2.0, 0.5)
    copy_n, copy_p = inv("xobc", "onbc", "on", 1.0, 2.0)
    p_devices = dac_row() + sense_row() + [tap("sense_tap2", "ntap1", "vdd")] + decision_p + copy_p + switch_row() + \
        [tap("switch_tap", "ntap1", "vdd"), pmos("xrss", 2.0, 0.4, "s1", "onbc", "vdd", strips=["s1", "vdd"], gate="inner")]
    left = [nmos("xmi1", 2.0, 8.0, "ng", "ibias", "vss", strips=["vss", "ng"]), tap("bias_tap", "ptap1", "vss")]
    right = decision_n + copy_n + [nmos("xmn4s", 1.0, 0.45, "n4", "onbc", "vss", strips=["n4", "vss"], gate="inner"),
                          tap("mirror_tap", "ptap1", "vss"),
                          nmos("xms1", 1.0, 0.45, "ng", "win", "nt1", strips=["ng", "nt1"]),
                          nmos("xmt1", 24.0, 2.0, "nt1", "ibias", "vss", 12,
                               ["nt1" if number % 2 == 0 else "vss" for number in range(13)]),
                          tap("tail_tap", "ptap1", "vss"),
                          nmos("xmt1_2", 24.0, 2.0, "nt1", "ibias", "vss", 12),
                          nmos("xmb", 2.0, 2.0, "ibias", "ibias", "vss")]
    group = Group(left + mirror_row() + right, p_devices, kind="core")
    group.left, group.right = len(left), len(right)
    group.pairs = [(decision_n[0], decision_p[0]), (copy_n[0], copy_p[0])]
    return [group]


# upper strip: lockout, window, blanking and the switch state, then the
# driver and the switch at the end
def logic_groups():
    groups = ordered(gates([nand2("xan", "aon", "held", "onb", 0.3, 0.3),
                            inv("xso", "setok", "held", 0.3, 0.6),
                            nand2("xlv", "held", "lockb", "vhigh", 0.3, 0.3),
                            nor2("xl2", "lockb", "md", "lock", 0.3, 1.2),
                            nor2("xl1", "lock", "vlow", "lockb", 0.3, 1.2),
                            inv("xwh3", "vlow", "vhigh", 0.3, 0.3),
                            nand2("xwn", "winb", "vhigh", "aon", 0.5, 0.5),
                            inv("xwi", "win", "winb", 1.0, 1.0),
                            inv("xwh2", "vhigh", "vhighb", 0.3, 0.6),
                            inv_lim("xwh", "vhighb", "vin", wp=0.3, lp=1.0, units=32),
                            inv("xmk3", "mdb", "md", 0.3, 0.6),
                            inv("xmk2", "md", "mdx", 0.3, 0.3),
                            inv_lim("xmk1", "mdx", "on", wp=0.6, units=32),
                            nand3("xx2", "x2", "on", "mdb", "en", 0.5, 0.5),
                            nand3("xx1", "x1", "c", "setok", "en", 1.2, 1.2)]))
    groups += gates([nand3("xx3", "x3", "on", "c", "en", 1.0, 1.0),
                     nand3("xy", "on", "x1", "x2", "x3", 2.5, 1.5),
                     inv("xob", "onb", "on", 1.5, 3.0),
                     inv("xpn", "ngd", "onb", 2.0, 1.0),
                     inv("xpp", "pg", "onb", 2.0, 3.0),
                     inv("xtf", "toff", "ngd", 0.5, 1.0)])
    groups.append(Group([nmos("xdn", 3.0, 0.45, "gate", "ngd", "vss", strips=["vss", "gate"])],
                        [pmos("xdp", 6.0, 0.4, "gate", "pg", "vdd", 2, strips=["gate", "vdd", "gate"])], kind="driver"))
    return groups + [Group([], [SWITCH], kind="switch")]


# the gates ahead of the decision chain in the order that keeps their nets
# shortest, the chain's own nets counting three times; a fixed-seed search
# of swaps, so the order is the same on every run
def ordered(groups):
    def nets(group):
        return {net for device in group.n + group.p for net in device.strips + [device.g]} - {"vdd", "vss"}

    widths = [len(group.p) * 1.3 + sum(1.8 + 5.0 * (device.l > 1) * device.fingers for device in group.n)
              for group in groups]
    weight = {net: 3.0 for net in ("c", "x1", "x2", "x3", "on", "onb", "setok", "mdb")}

    def cost(order):
        at, where = 0.0, {}
        for index in order:
            centre = at + widths[index] / 2
            for net in nets(groups[index]):
                where.setdefault(net, []).append(centre)
            at += widths[index]
        # the last group meets the chain that follows
        for net in ("c", "on", "en", "x1", "x2", "onb"):
            where.setdefault(net, []).append(at + 3.0)
        return sum(weight.get(net, 1.0) * (max(xs) - min(xs)) for net, xs in where.items())

    generator = random.Random(1)
    order = list(range(len(groups) - 1))
    best = cost(order + [len(groups) - 1])
    for _ in range(4000):
        first, second = generator.sample(range(len(order)), 2)
        order[first], order[second] = order[second], order[first]
        trial = cost(order + [len(groups) - 1])
        if trial <= best:
            best = trial
        else:
            order[first], order[second] = order[second], order[first]
    return [groups[index] for index in order] + [groups[-1]]


# the switch in ten fingers of 5.5 um: fewer, taller fingers than the logic's
SWITCH = pmos("xsw", 55.0, 0.4, "vin", "gate", "vout", 10, ["vout" if number % 2 == 0 else "vin" for number in range(11)],
              gate="inner")
RESISTOR = ("xrs", "vdd", "s1")


WIDE = {"p_out": {"vin": 1.0, "vout": 1.0, "vdd": 0.6}, "n_out": {"vss": 0.6}}


class Row:
    def __init__(self, drawing, name, role):
        self.drawing = drawing
        self.role = role
        self.sign = 1 if role == "n" else -1
        self.cell = drawing.layout.create_cell(name)
        self.terminals = {"inner": [], "outer": []}
        self.pads = []
        self.runs = [[]]
        self.links = []
        self.rails, self.tap_rails = [], []
        self.strip_spans, self.bars = [], []
        self.lo, self.hi = 0.0, 0.0

    def box(self, layer, x0, y0, x1, y1):
        self.cell.shapes(self.drawing.index[layer]).insert(pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def place(self, cell, x, y, rotation=0):
        trans = pya.DCplxTrans(1.0, rotation, False, 0, 0)
        box = cell.dbbox().transformed(trans)
        shift = pya.DCplxTrans(x - box.left, y) * trans
        self.cell.insert(pya.DCellInstArray(cell.cell_index(), shift))
        return shift

    def edge(self, side, width):
        # the activ edge of a device of this width on the given side
        return width if (side == "inner") == (self.role == "n") else 0.0

    def outward(self, side):
        # the direction away from the activ on the given side
        return self.sign if side == "inner" else -self.sign

    def reach(self, y, margin=PAD / 2):
        self.lo = min(self.lo, y - margin)
        self.hi = max(self.hi, y + margin)

    # one mos from its pcell: every source and drain strip gets a contacted
    # pad on its side, or joins the rail; gates are contacted on one side
    # and joined on metal1, or linked by poly to the device across
    def mos(self, device, x, strap=0.0, linked=False, rails=False):
        width = device.w / device.fingers
        cell = self.drawing.pcell(device.kind, {"w": f"{device.w:g}u", "l": f"{device.l:g}u", "ng": str(device.fingers)})
        activ = self.drawing.shapes_of(cell, "Activ")
        trans = self.place(cell, x - (min(box.left for box in activ) - cell.dbbox().left), -min(box.bottom for box in activ))
        strips = [box.transformed(trans) for box in self.drawing.shapes_of(cell, "Metal1")]
        poly = [box.transformed(trans) for box in self.drawing.shapes_of(cell, "GatPoly")]
        rail_net = "vss" if self.role == "n" else "vdd"
        used = set()
        for net, strip in zip(device.strips, strips):
            xc = strip.center().x
            self.strip_spans.append((xc, strip.bottom, strip.top))
            if rails and net == rail_net:
                self.rails.append(xc)
                y = self.edge("outer", width)
                self.box("Metal1", strip.left, y, strip.right, self.rail_y())
                continue
            side = "outer" if net in OUTER_NETS[self.role] else "inner"
            used.add(side)
            edge = self.edge(side, width)
            pad_y = edge + self.outward(side) * PAD_OFFSET
            if strap:
                # the switch carries 1.5 mA peaks: each strip gets its own
                # via column and a wide metal2 strap
                self.box("Metal1", xc - 0.13, strip.bottom, xc + 0.13, pad_y + self.outward(side) * PAD / 2)
                y = strip.bottom + 0.25
                while y < strip.top - 0.2:
                    self.square("Via1", xc, y, CUT)
                    y += 0.45
                self.box("Metal2", xc - strap / 2, min(strip.bottom, pad_y), xc + strap / 2, max(strip.top, pad_y))
            else:
                self.box("Metal1", strip.left, edge - self.outward(side) * 0.01, strip.right, pad_y)
            self.square("Metal1", xc, pad_y, PAD)
            if strap:
                self.square("Via1", xc, pad_y, CUT)
            self.pads.append((net, xc, pad_y, side, strap or WIRE, device.name))
            self.reach(pad_y)
        left = min(box.transformed(trans).left for box in activ)
        right = max(box.transformed(trans).right for box in activ)
        self.runs[-1].append((left, right, width))
        self.reach(width, 0.0)
        if rails:
            self.reach(self.rail_y(), RAIL / 2)

        # a linked column takes its gate from the poly joining the pair
        if linked:
            inner = self.edge("inner", width)
            end = max(box.top for box in poly) if self.role == "n" else min(box.bottom for box in poly)
            self.links.append((device.g, poly[0].center().x, device.l, end, inner))
            return right

        # every finger's gate contacted, joined on metal1, one riser; beyond
        # the pads where there are pads on that side
        side = device.gate
        edge = self.edge(side, width)
        offset = PAD_OFFSET + BAR_OFFSET if side in used else 0.5
        if rails and side == "outer":
            offset = abs(self.rail_y() - edge) + BAR_OFFSET
        bar_y = edge + self.outward(side) * offset
        for gate in poly:
            start = gate.top if self.outward(side) > 0 else gate.bottom
            self.box("GatPoly", gate.left, start - self.outward(side) * 0.01, gate.right,
                     bar_y + self.outward(side) * 0.22)
            self.square("Cont", gate.center().x, bar_y, 0.16)
            self.square("Metal1", gate.center().x, bar_y, PAD)
        xc = poly[len(poly) // 2].center().x
        # the riser steps off a pad riser that would run beside it
        beside = [pad[1] for pad in self.pads if pad[5] == device.name and pad[3] == side and abs(pad[1] - xc) < 0.42]
        if beside:
            if any(x > xc for x in beside) and any(x < xc for x in beside):
                raise RuntimeError(f"path layout: no room for the gate riser of {device.name}")
            xc += -0.22 if beside[0] > xc else 0.22
        self.box("Metal1", min(poly[0].center().x, xc) - 0.15, bar_y - 0.15, max(poly[-1].center().x, xc) + 0.15,
                 bar_y + 0.15)
        self.bars.append((min(poly[0].center().x, xc) - 0.15, max(poly[-1].center().x, xc) + 0.15, bar_y))
        self.terminals[side].append((device.g, xc, bar_y, WIRE))
        self.reach(bar_y)
        return right

    def tap(self, kind, x, net, rails=False):
        params = {"w": "1u", "l": "1u"} if kind == "ntap1" else {}
        cell = self.drawing.pcell(kind, params)
        self.runs.append([])
        activ = self.drawing.shapes_of(cell, "Activ")[0]
        trans = self.place(cell, x - (activ.left - cell.dbbox().left), -activ.bottom)
        box = activ.transformed(trans)
        centre = box.center()
        self.strip_spans.append((centre.x, box.bottom - 0.05, box.top + 0.05))
        self.reach(box.top, 0.0)
        if rails:
            self.rails.append(centre.x)
            self.tap_rails.append(centre.x)
            self.box("Metal1", centre.x - 0.25, centre.y, centre.x + 0.25, self.rail_y())
        side = "outer" if net in OUTER_NETS[self.role] else "inner"
        self.pads.append((net, centre.x, centre.y, side, WIRE, ""))
        return box.right

    # the rails of linked gates lie outside the tallest logic device
    def rail_y(self):
        return -0.75 if self.role == "n" else FINGER_MAX + 0.75

    # one rail for each run of linked columns; a run with no tap of its own
    # is reached by a riser of its own
    def lay_rails(self):
        xs = sorted(self.rails)
        runs = []
        for x in xs:
            if runs and x - runs[-1][-1] <= 20.0:
                runs[-1].append(x)
            else:
                runs.append([x])
        net = "vss" if self.role == "n" else "vdd"
        for run in runs:
            self.box("Metal1", run[0] - 0.3, self.rail_y() - RAIL / 2, run[-1] + 0.3, self.rail_y() + RAIL / 2)
            if not any(x in self.tap_rails for x in run):
                self.pads.append((net, run[len(run) // 2], self.rail_y(), "outer", WIRE, ""))

    # one implant over each run of pmos between taps, so that devices of
    # unequal width leave no pSD notch
    def implant(self):
        for run in self.runs:
            if run:
                top = max(width for _, _, width in run)
                self.box("pSD", run[0][0] - 0.18, -0.40, run[-1][1] + 0.18, top + 0.40)

    # inner stack nodes whose pads touch are joined on metal1 at the pads
    def join_pads(self):
        joined = []
        for side in ("inner", "outer"):
            pads = sorted((pad for pad in self.pads if pad[3] == side), key=lambda pad: pad[1])
            joined += self.join_run(pads)
        return joined

    def join_run(self, pads):
        joined = []
        for first, second in zip(pads, pads[1:]):
            net, x0, y0, side = first[:4]
            # pads of unequal height meet at the lower one, where the taller
            # device's strip already runs
            if second[0] == net and second[1] - x0 < 5.0 \
                    and net not in ("vdd", "vss", "vin", "vout"):
                upward = (side == "inner") == (self.role == "n")
                y = min(y0, second[2]) if upward else max(y0, second[2])
                between = [(bottom, top) for x, bottom, top in self.strip_spans if x0 + 0.01 < x < second[1] - 0.01]
                if any(bottom - 0.33 < y < top + 0.33 for bottom, top in between):
                    continue
                if any(left < second[1] + 0.33 and right > x0 - 0.33 and abs(bar - y) < PAD + 0.18
                       for left, right, bar in self.bars):
                    continue
                self.box("Metal1", x0, y - PAD / 2, second[1], y + PAD / 2)
                joined.append((first, second))
        return joined


class Drawing:
    def __init__(self):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell("path")
        self.index = {name: self.layout.layer(*spec) for name, spec in LAYERS.items()}
        self.cells = {}

    def box(self, layer, x0, y0, x1, y1):
        self.top.shapes(self.index[layer]).insert(pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def pcell(self, kind, params):
        key = (kind, tuple(sorted(params.items())))
        if key not in self.cells:
            cell = self.layout.create_cell(kind, "SG13_dev", params)
            if cell is None:
                raise RuntimeError(f"path layout: the kit's PCell {kind} did not load (KLAYOUT_PATH)")
            self.cells[key] = cell
        return self.cells[key]

    def activ_width(self, device):
        if device.kind.endswith("tap1"):
            return 1.1
        cell = self.pcell(device.kind, {"w": f"{device.w:g}u", "l": f"{device.l:g}u", "ng": str(device.fingers)})
        activ = self.shapes_of(cell, "Activ")
        return max(box.right for box in activ) - min(box.left for box in activ)

    def shapes_of(self, cell, layer):
        return sorted((shape.dbbox() for shape in cell.shapes(self.index[layer]).each()), key=lambda box: box.left)


# left-edge packing of a channel's nets onto tracks: the nets that switch the
# comparator and the switch are packed first, nearest the nmos row, so that
# their risers stay short; power and wide nets go farthest out
CRITICAL = ["out2", "cmp", "c", "x1", "x3", "on", "onb", "onbc", "pg", "ngd", "gate", "ng", "n4", "np3", "s1", "x2", "md",
            "mdx", "mdb", "win", "winb", "vhigh", "vhighb", "held", "setok", "aon", "lock", "lockb", "vlow",
            "toff", "nt1", "nu3", "nu2", "nu1", "nu0", "nv3", "nv2", "nv1", "nv0"]


def rank(net, widths=()):
    return CRITICAL.index(net) if net in CRITICAL else len(CRITICAL) + (net in widths)


# left-edge packing, one track at a time from the channel's edge
def pack(spans, widths):
    remaining = sorted(spans, key=lambda net: (rank(net, widths), spans[net][0], net))
    tracks = []
    while remaining:
        track = {"nets": [], "spans": [], "width": None}
        for net in remaining:
            left, right = spans[net]
            width = widths.get(net, TRACK)
            if track["width"] is not None and abs(track["width"] - width) > 1e-9:
                continue
            if any(left <= end + WIRE_SPACE + 0.3 and right >= start - WIRE_SPACE - 0.3 for start, end in track["spans"]):
                continue
            track["nets"].append(net)
            track["spans"].append((left, right))
            track["width"] = width
        remaining = [net for net in remaining if net not in track["nets"]]
        tracks.append(track)
    return tracks


# a row of nmos under a row of pmos, facing each other across one channel,
# with a channel outside each row
class Strip:

    def __init__(self, drawing, name, groups, x0):
        self.n_row, self.p_row = Row(drawing, name + "_nmos", "n"), Row(drawing, name + "_pmos", "p")
        self.wells, self.switch = [], None
        self.groups = groups
        # logic strips join each gate's output on metal1 between the rows and
        # route every net under the nmos row
        self.bus = name in ("logic", "trial")
        self.place(drawing, groups, x0)

    def place(self, drawing, groups, x0):
        n_row, p_row = self.n_row, self.p_row
        x = x0
        last_n = last_p = x0
        well_start = x - 1.0
        self.start = x
        rails = self.bus
        xn = n_row.tap("ptap1", x, "vss", rails=rails) + 0.6
        xp = p_row.tap("ntap1", x, "vdd", rails=rails) + 0.6
        x = max(xn, xp)
        for group in groups:
            xn = xp = x
            if group.kind == "switch":
                # the switch in a well of its own on vout, the limits under it
                xn = n_row.tap("ptap1", x, "vss", rails=self.bus) + 0.6
                last_n = xn
                for device in group.n:
                    if xn + drawing.activ_width(device) - last_n > TAP_EVERY:
                        last_n = xn
                        xn = n_row.tap("ptap1", xn, "vss") + 0.6
                    xn = n_row.mos(device, xn) + 0.5
                xn = n_row.tap("ptap1", xn, "vss")
                self.wells.append((well_start, p_row.tap("ntap1", x, "vdd", rails=self.bus) + 0.9))
                switch_start = self.wells[-1][1] + 2.5
                at = p_row.tap("ntap1", switch_start, "vout") + 0.6
                at = p_row.mos(group.p[0], at, strap=0.5) + 0.6
                switch_end = p_row.tap("ntap1", at, "vout")
                self.switch = (switch_start, switch_end)
                self.end = max(switch_end + 1.0, xn + 1.0)
                return
            if group.kind == "core":
                # pmos left to right; the mirror under the sensing devices,
                # with the tail and bias to either side
                linked = {p_device.name: n_device for n_device, p_device in group.pairs}
                aligned = {}
                mirror = group.n[group.left:len(group.n) - group.right]
                width = sum(drawing.activ_width(device) + 0.5 for device in mirror) - 0.5
                at = xn
                for device in group.n[:group.left]:
                    at = (n_row.tap(device.kind, at, device.s) + 0.6 if device.kind.endswith("tap1")
                          else n_row.mos(device, at) + 0.5)
                left_end = at
                at = xp
                for device in group.p:
                    if device.kind.endswith("tap1"):
                        at = p_row.tap(device.kind, at, device.s) + 0.6
                    elif device.name in linked:
                        # far enough along for its nmos to clear the mirror
                        offset = (linked[device.name].l - device.l) / 2
                        mirror_start = max(left_end, (sense_start + sense_end) / 2 - width / 2)
                        at = max(at, mirror_start + width + 0.5 + offset)
                        aligned[linked[device.name].name] = at - offset
                        at = p_row.mos(device, at, linked=True) + 0.5
                    else:
                        at = p_row.mos(device, at) + 0.5
                    if device.name == "sense_y1":
                        sense_start = at
                    if device.name == "sense_y2":
                        sense_end = at
                xp = at
                centre = (sense_start + sense_end) / 2
                at = max(left_end, centre - width / 2)
                for device in mirror + group.n[len(group.n) - group.right:]:
                    if device.name in aligned:
                        if at > aligned[device.name] + 1e-6:
                            raise RuntimeError(f"path layout: no room under the pmos of {device.name}")
                        at = n_row.mos(device, aligned[device.name], linked=True) + 0.5
                        continue
                    at = (n_row.tap(device.kind, at, device.s) + 0.6 if device.kind.endswith("tap1")
                          else n_row.mos(device, at) + 0.5)
                xn = at
                x = max(xn, xp)
                continue
            if group.kind == "driver":
                xn = xp = max(xn, xp)
                xn = n_row.mos(group.n[0], xn, rails=True) + 0.5
                xp = p_row.mos(group.p[0], xp, rails=True) + 0.5
                x = max(xn, xp) + 0.3
                continue
            if group.kind == "limited":
                if xn + drawing.activ_width(group.n[0]) + 1.5 - min(last_n, last_p) > TAP_EVERY \
                        and xn - min(last_n, last_p) > 2.0:
                    last_n = last_p = xn
                    xn = n_row.tap("ptap1", xn, "vss", rails=True) + 0.6
                    xp = p_row.tap("ntap1", xp, "vdd", rails=True) + 0.6
                    xn = xp = max(xn, xp)
                xn = n_row.mos(group.n[0], xn, rails=True) + 0.5
                xn = xp = max(xn, xp)
                xn = n_row.mos(group.n[1], xn, linked=True, rails=True) + 0.5
                xp = p_row.mos(group.p[0], xp + (group.n[1].l - group.p[0].l) / 2, linked=True, rails=True) + 0.5
                x = max(xn, xp) + 0.3
                continue
            if group.kind == "linked":
                # gates: one poly column a pair, sources on the rails, taps
                # between gates only
                xn = xp = max(xn, xp)
                if xn + 1.5 * len(group.n) - min(last_n, last_p) > TAP_EVERY and xn - min(last_n, last_p) > 2.0:
                    last_n = last_p = xn
                    xn = n_row.tap("ptap1", xn, "vss", rails=True) + 0.6
                    xp = p_row.tap("ntap1", xp, "vdd", rails=True) + 0.6
                for nmos_device, pmos_device in zip(group.n, group.p):
                    xn = xp = max(xn, xp)
                    xn = n_row.mos(nmos_device, xn, linked=True, rails=True) + 0.5
                    xp = p_row.mos(pmos_device, xp + (nmos_device.l - pmos_device.l) / 2, linked=True, rails=True) + 0.5
                x = max(xn, xp) + 0.3
                continue
            for device in group.n:
                if xn + drawing.activ_width(device) - last_n > TAP_EVERY:
                    last_n = xn
                    xn = n_row.tap("ptap1", xn, "vss") + 0.6
                xn = n_row.mos(device, xn) + 0.5
            for device in group.p:
                if xp + drawing.activ_width(device) - last_p > TAP_EVERY:
                    last_p = xp
                    xp = p_row.tap("ntap1", xp, "vdd") + 0.6
                xp = p_row.mos(device, xp) + 0.5
            x = max(xn, xp) + 0.3
        n_row.tap("ptap1", x, "vss", rails=self.bus)
        self.wells.append((well_start, p_row.tap("ntap1", x, "vdd", rails=self.bus) + 0.9))
        self.end = self.wells[-1][1]


def spans_of(terminals, column):
    result = {}
    for net, xc, _, _ in terminals:
        left, right = result.get(net, (xc, xc))
        result[net] = (min(left, xc), max(right, xc))
    for net in result:
        if net in column:
            left, right = result[net]
            result[net] = (min(left, column[net]), max(right, column[net]))
    for net, (left, right) in result.items():
        if right - left < 0.6:
            result[net] = (left - 0.3, right + 0.3)
    return result


# track depths from the channel's edge
def lay_channel(spans, kind):
    offsets, depth = {}, 0.0
    for track in pack(spans, WIDE.get(kind, {})):
        depth += track["width"] / 2
        for net in track["nets"]:
            offsets[net] = (depth, track["width"])
        depth += track["width"] / 2 + WIRE_SPACE
    return offsets, depth


def build():
    drawing = Drawing()
    core = Strip(drawing, "core", core_groups(), 3.0)
    # the decision inverter over the dac switches, where out2 ends
    trial = Strip(Drawing(), "trial", logic_groups(), 0.0)
    lead = next(x for net, x, *_ in trial.n_row.links if net == "c")
    out2_end = next(x for net, x, *_ in core.n_row.links if net == "out2")
    logic = Strip(drawing, "logic", logic_groups(), max(3.0, out2_end - lead))
    strips = [core, logic]

    # per strip: stack nodes joined on metal1, linked outputs strapped
    # across the channel, and one terminal for each piece of a net
    pieces, terminals_of = {}, {}
    for strip in strips:
        strip.p_row.implant()
        n_row, p_row = strip.n_row, strip.p_row
        n_row.lay_rails()
        p_row.lay_rails()
        pads = [(row, pad) for row in (n_row, p_row) for pad in row.pads]
        parent = list(range(len(pads)))

        def find(index):
            while parent[index] != index:
                parent[index] = parent[parent[index]]
                index = parent[index]
            return index

        def join(first, second):
            parent[find(first)] = find(second)

        key = {(id(row), pad[1], pad[2]): index for index, (row, pad) in enumerate(pads)}
        for row in (n_row, p_row):
            for first, second in row.join_pads():
                join(key[(id(row), first[1], first[2])], key[(id(row), second[1], second[2])])

        # linked outputs: the nmos pad of the output is strapped to the
        # nearest pmos pad of it
        strip.straps = []
        outputs = [group for group in strip.groups if group.kind in ("linked", "limited", "driver")]
        outputs += [Group([n_device], [p_device], kind="linked") for group in strip.groups
                    for n_device, p_device in getattr(group, "pairs", [])]
        for group in outputs:
            nets = ({net for device in group.n for net in device.strips} &
                    {net for device in group.p for net in device.strips}) - {"vdd", "vss"}
            out = nets.pop()
            if group.kind == "driver" and strip.bus:
                # the switch's gate contact joins the driver's bus
                bar = next(term for term in p_row.terminals["inner"] if term[0] == out)
                p_row.terminals["inner"].remove(bar)
                p_row.pads.append((out, bar[1], bar[2], "inner", WIRE, group.p[0].name))
                pads.append((p_row, p_row.pads[-1]))
                parent.append(len(parent))
            xs = {device.name for device in group.n + group.p}
            n_pads = [index for index, (row, pad) in enumerate(pads) if row is n_row and pad[0] == out
                      and pad[5] in xs]
            p_pads = [index for index, (row, pad) in enumerate(pads) if row is p_row and pad[0] == out
                      and pad[5] in xs]
            n_index = n_pads[0]
            if strip.bus:
                strip.straps.append(([pads[index][1] for index in n_pads], [pads[index][1] for index in p_pads]))
                for index in n_pads[1:] + p_pads:
                    join(index, n_index)
                continue
            p_index = min(p_pads, key=lambda index: abs(pads[index][1][1] - pads[n_index][1][1]))
            strip.straps.append(([pads[n_index][1]], [pads[p_index][1]]))
            join(p_index, n_index)

        strip.channel_terms = {"n_out": [], "mid": [], "p_out": []}
        seen = set()
        for index, (row, pad) in enumerate(pads):
            net, x, y, side, width = pad[:5]
            kind = "mid" if side == "inner" else ("n_out" if row is n_row else "p_out")
            if strip.bus and kind == "mid":
                kind = "n_out"
            root = (find(index), kind)
            pieces.setdefault(net, set()).add((id(strip), root))
            if root in seen:
                continue
            seen.add(root)
            strip.channel_terms[kind].append((net, x, y, width, row, True))
        for row in (n_row, p_row):
            for side, terminals in row.terminals.items():
                kind = "mid" if side == "inner" else ("n_out" if row is n_row else "p_out")
                if strip.bus and kind == "mid":
                    kind = "n_out"
                for net, x, y, width in terminals:
                    strip.channel_terms[kind].append((net, x, y, width, row, True))
                    pieces.setdefault(net, set()).add((id(strip), kind, x, y))

        strip.pin_y = n_row.hi + 0.35
        if n_row.links:
            n_row.reach(strip.pin_y)
        strip.bus_y = strip.pin_y + 0.5
        if strip.bus:
            n_row.reach(strip.bus_y)
        for net, xc, *_ in n_row.links:
            pieces.setdefault(net, set()).add((id(strip), "pin", xc))

    # a net that is one piece already needs no track
    for strip in strips:
        for kind in strip.channel_terms:
            strip.channel_terms[kind] = [term for term in strip.channel_terms[kind]
                                         if len(pieces[term[0]]) > 1 or term[0] in PORTS]

    for strip in strips:
        if strip.bus:
            for term in strip.channel_terms["n_out"]:
                if term[4] is strip.p_row:
                    raise RuntimeError(f"path layout: pmos pad of {term[0]} at x = {term[1]:.3f} has no way down")

    # linked gates: one contact on each poly column, just inside the nmos
    # row's pads, moved off the column where a riser or strap runs beside it
    for strip in strips:
        pin_kind = "n_out" if strip.bus else "mid"
        verticals = [term[1] for term in strip.channel_terms[pin_kind] if term[4] is strip.n_row] + \
            [pad[1] for n_pads, _ in strip.straps for pad in n_pads]
        strip.pins = []
        for net, xc, length, end, inner in strip.n_row.links:
            near = [x for x in verticals if 0.05 < abs(x - xc) < 0.45]
            shift = 0.0
            if near:
                if any(x > xc for x in near) and any(x < xc for x in near):
                    raise RuntimeError(f"path layout: no room for the gate contact of {net} at x = {xc:.3f}")
                shift = -0.2 if near[0] > xc else 0.2
            strip.pins.append((net, xc, xc + shift))
            strip.channel_terms[pin_kind].append((net, xc + shift, strip.pin_y, WIRE, strip.n_row, False))

    # the poly resistor lies over the core strip, its pads reached from the
    # core's outer pmos channel, where s1 runs
    resistor = drawing.pcell("rppd", {"w": "0.5u", "l": "29u"})
    rotate = pya.DCplxTrans(1.0, 90, False, 0, 0)
    resistor_box = resistor.dbbox().transformed(rotate)
    resistor_pads = sorted((box.transformed(rotate) for box in drawing.shapes_of(resistor, "Metal1")),
                           key=lambda box: box.left)
    risers = sorted(x for net, x, *_ in core.channel_terms["p_out"])
    resistor_x = core.start + 2.0
    while any(abs(resistor_x - resistor_box.left + pad.center().x - x) < 0.7 for pad in resistor_pads for x in risers):
        resistor_x += 0.1
    resistor_terms = [(net, resistor_x - resistor_box.left + pad.center().x, pad.center().y - resistor_box.bottom)
                      for pad, net in zip(resistor_pads, RESISTOR[1:])]
    for net, x, pad_y in resistor_terms:
        core.channel_terms["p_out"].append((net, x, pad_y, WIRE, None, False))

    # a net on more than one channel is joined by one metal5 column near the
    # middle of its terminals, clear of the pmos risers on metal4
    where = {}
    for strip in strips:
        for kind, terminals in strip.channel_terms.items():
            for net, x, *_ in terminals:
                where.setdefault(net, {}).setdefault((id(strip), kind), []).append(x)
    def falls(strip, kind, term):
        # risers that come down on metal4: the pmos row's into the middle
        # channel, and the logic strip's into the shared one
        return (kind == "mid" and term[4] is strip.p_row) or term[4] in (logic.n_row, logic.p_row) and strip is core

    column_x = {}
    taken = [term[1] for strip in strips for kind, terms in strip.channel_terms.items() for term in terms
             if falls(strip, kind, term)]
    for net in sorted(where, key=lambda name: (rank(name), name)):
        if len(where[net]) < 2:
            continue
        # the column where the tracks it joins grow least
        xs = sorted(x for group in where[net].values() for x in group)

        def growth(x):
            return sum(max(max(group), x) - min(min(group), x) for group in where[net].values())

        middle = min(xs, key=lambda x: (round(growth(x), 3), abs(x - xs[len(xs) // 2])))
        for shift in [step * COLUMN_PITCH / 2 * sign for step in range(0, 400) for sign in (1, -1)]:
            x = round((middle + shift) / 0.01) * 0.01
            if all(abs(x - other) >= COLUMN_PITCH for other in taken):
                break
        column_x[net] = x
        taken.append(x)

    # channels and rows, bottom to top
    placed = {}
    y = 0.0
    for strip in strips:
        n_row, p_row = strip.n_row, strip.p_row
        layouts = {}
        for kind, terminals in strip.channel_terms.items():
            nets = {term[0] for term in terminals}
            spans = spans_of([(net, x, 0, 0) for net, x, *_ in terminals],
                             {net: x for net, x in column_x.items() if net in nets})
            # straps cross the whole middle channel beside nmos risers
            if kind == "mid":
                for n_pads, _ in strip.straps:
                    for term in terminals:
                        if not strip.bus and term[4] is n_row and term[0] != n_pads[0][0] \
                                and abs(term[1] - n_pads[0][1]) < 0.42:
                            raise RuntimeError(f"path layout: {term[0]} rises beside the strap of {n_pads[0][0]}")
            layouts[kind] = (spans,) + lay_channel(spans, kind)

        spans, offsets, depth = layouts["n_out"]
        if strip.bus:
            # a logic strip's tracks run over its own nmos row, just under
            # the gate contacts, so that the risers stay short
            under = strip.pin_y - 0.6
            strip.n_base = n_row.base = max(y + 0.5 + depth - under, y + 0.5 - n_row.lo)
            top = strip.n_base + under
        else:
            top = y + depth
            strip.n_base = n_row.base = top + 0.5 - n_row.lo
        placed[(id(strip), "n_out")] = (spans, {net: (top - d, w) for net, (d, w) in offsets.items()})
        spans, offsets, depth = layouts["mid"]
        start = strip.n_base + n_row.hi + 0.5
        placed[(id(strip), "mid")] = (spans, {net: (start + d, w) for net, (d, w) in offsets.items()})
        strip.p_base = p_row.base = start + depth + 0.5 - p_row.lo
        spans, offsets, depth = layouts["p_out"]
        start = strip.p_base + p_row.hi + 0.5
        placed[(id(strip), "p_out")] = (spans, {net: (start + d, w) for net, (d, w) in offsets.items()})
        y = start + depth + 1.0
        if strip is core:
            resistor_y = y
            y += resistor_box.height() + 1.2

    # resistor
    drawing.top.insert(pya.DCellInstArray(resistor.cell_index(), pya.DCplxTrans(
        resistor_x - resistor_box.left, resistor_y - resistor_box.bottom) * rotate))
    for net, x, pad_y in resistor_terms:
        drawing.square("Via1", x, resistor_y + pad_y, CUT)

    # rows, wells, thick oxide, rails, links and straps
    for strip in strips:
        n_row, p_row = strip.n_row, strip.p_row
        left, right = strip.start - 1.6, max(strip.end, strip.wells[-1][1])
        n_height = max(width for _, _, width in sum(n_row.runs, []))
        p_height = max(width for _, _, width in sum(p_row.runs, []))
        n_row.cell.shapes(drawing.index["ThickGateOx"]).insert(pya.DBox(left, n_row.lo - 0.3, right, n_height + 0.4))
        for well_left, well_right in strip.wells:
            p_row.cell.shapes(drawing.index["NWell"]).insert(pya.DBox(well_left, -1.0, well_right, p_height + 1.0))
        if strip.switch:
            switch_start, switch_end = strip.switch
            p_row.cell.shapes(drawing.index["NWell"]).insert(pya.DBox(switch_start - 1.0, -1.0, switch_end + 1.0,
                                                                      p_height + 1.0))
        p_row.cell.shapes(drawing.index["ThickGateOx"]).insert(pya.DBox(left, -1.0, right, p_row.hi + 0.3))

        for (net, xc, length, end, inner), (_, _, x_pin) in zip(n_row.links, strip.pins):
            p_link = next(link for link in p_row.links if abs(link[1] - xc) < 0.1)
            poly = min(length, p_link[2])
            drawing.box("GatPoly", xc - poly / 2, strip.n_base + end - 0.01, xc + poly / 2, strip.p_base + p_link[3] + 0.01)
            pin = strip.n_base + strip.pin_y
            drawing.box("GatPoly", min(xc, x_pin) - 0.15, pin - 0.15, max(xc, x_pin) + 0.15, pin + 0.15)
            drawing.square("Cont", x_pin, pin, 0.16)
            drawing.square("Metal1", x_pin, pin, PAD)
            drawing.square("Via1", x_pin, pin, CUT)
        for n_pads, p_pads in strip.straps:
            if strip.bus:
                # metal1 bus between the rows: down from each pmos pad, up
                # from each nmos pad, joined above the gate contacts
                bus = strip.n_base + strip.bus_y
                xs = [pad[1] for pad in n_pads + p_pads]
                for pad in n_pads:
                    drawing.box("Metal1", pad[1] - 0.08, strip.n_base + pad[2], pad[1] + 0.08, bus)
                for pad in p_pads:
                    drawing.box("Metal1", pad[1] - 0.08, bus, pad[1] + 0.08, strip.p_base + pad[2])
                drawing.box("Metal1", min(xs) - 0.15, bus - 0.15, max(xs) + 0.15, bus + 0.15)
                continue
            n_pad, p_pad = n_pads[0], p_pads[0]
            x_n, y_n = n_pad[1], strip.n_base + n_pad[2]
            x_p, y_p = p_pad[1], strip.p_base + p_pad[2]
            drawing.square("Via1", x_p, y_p, CUT)
            drawing.box("Metal2", x_n - WIRE / 2, y_n - 0.15, x_n + WIRE / 2, y_p + 0.15)
            if abs(x_n - x_p) > 0.01:
                drawing.box("Metal2", min(x_n, x_p) - 0.15, y_p - 0.15, max(x_n, x_p) + 0.15, y_p + 0.15)
        drawing.top.insert(pya.DCellInstArray(n_row.cell.cell_index(), pya.DCplxTrans(0, strip.n_base)))
        drawing.top.insert(pya.DCellInstArray(p_row.cell.cell_index(), pya.DCplxTrans(0, strip.p_base)))

    # tracks on metal3, risers on metal2
    track_y, channel_spans = {}, {}
    for strip in strips:
        for kind, terminals in strip.channel_terms.items():
            spans, where_y = placed[(id(strip), kind)]
            for net, (left, right) in spans.items():
                y, width = where_y[net]
                drawing.box("Metal3", left - 0.15, y - width / 2, right + 0.15, y + width / 2)
                track_y.setdefault(net, []).append(y)
                channel_spans.setdefault(net, []).append((left, right, y))
            for term in terminals:
                net, xc, pad_y, width, row, via = term
                pad_y += resistor_y if row is None else row.base
                if via and width <= WIRE:
                    drawing.square("Via1", xc, pad_y, CUT)
                y = where_y[net][0]
                low, high = min(pad_y, y) - 0.15, max(pad_y, y) + 0.15
                if high - low < 0.8:
                    low, high = (low, low + 0.8) if y > pad_y else (high - 0.8, high)
                if falls(strip, kind, term):
                    # these come down on metal4, so that they never meet the
                    # metal2 risers that go up into the same channel
                    for layer in ("Metal2", "Metal3"):
                        drawing.square(layer, xc, pad_y, LANDING)
                    drawing.square("Via2", xc, pad_y, CUT)
                    drawing.square("Via3", xc, pad_y, CUT)
                    drawing.box("Metal4", xc - WIRE / 2, low, xc + WIRE / 2, high)
                    drawing.square("Via3", xc, y, CUT)
                    continue
                drawing.box("Metal2", xc - width / 2, low, xc + width / 2, high)
                drawing.square("Via2", xc, y, CUT)

    # metal5 columns
    for net, x in column_x.items():
        ys = track_y[net]
        drawing.box("Metal5", x - TRACK / 2, min(ys) - 0.15, x + TRACK / 2, max(ys) + 0.15)
        for y in ys:
            drawing.square("Via3", x, y, CUT)
            drawing.square("Metal4", x, y, LANDING)
            drawing.square("Via4", x, y, CUT)

    # port labels on their tracks
    for net in PORTS:
        left, right, y = channel_spans[net][0]
        drawing.top.shapes(drawing.index["Metal3.text"]).insert(pya.DText(net, pya.DTrans(pya.DVector(left, y))))
    return drawing


def picture(path, png):
    view = pya.LayoutView()
    view.load_layout(path, True)
    lyp = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    if os.path.exists(lyp):
        view.load_layer_props(lyp)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 1200, 700)


if __name__ == "__main__":
    os.makedirs(os.path.dirname(OUT_GDS), exist_ok=True)
    drawing = build()
    drawing.layout.write(OUT_GDS)
    picture(OUT_GDS, OUT_PNG)
    print(f"path layout: {OUT_GDS}, {OUT_PNG}")

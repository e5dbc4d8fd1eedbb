import os

import pya

OUT_GDS = "build/gds/path.gds"
OUT_PNG = "doc/path_layout.png"

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
    "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Metal3.text": (30, 25),
    "NWell": (31, 0), "ThickGateOx": (44, 0), "pSD": (14, 0),
}

# rules used below (um)
CUT = 0.19
PAD = 0.30
WIRE = 0.20
TRACK = 0.30
WIRE_SPACE = 0.50
SLOT = 0.60
TAP_EVERY = 12.0
FINGER_MAX = 3.0

PORTS = ["vin", "vout", "vdd", "vss", "ibias", "en", "code3", "code2", "code1", "code0", "toff"]


class Device:
    def __init__(self, name, kind, w, l, d="", g="", s="", fingers=1, strips=None):
        # fingers of at most FINGER_MAX on the 10 nm grid keep the rows low
        if strips is None and kind.endswith("mosHV") and w / fingers > FINGER_MAX:
            fingers = next(count for count in range(fingers, 100)
                           if w / count <= FINGER_MAX + 1e-9 and abs(round(w / count, 2) - w / count) < 1e-9)
        self.name, self.kind, self.w, self.l, self.fingers = name, kind, w, l, fingers
        self.d, self.g, self.s = d, g, s
        # nets of the source and drain strips left to right, where the
        # fingers of one pcell belong to several devices
        self.strips = strips or [s if number % 2 == 0 else d for number in range(fingers + 1)]


def nmos(name, w, l, d, g, s, fingers=1, strips=None):
    return Device(name, "nmosHV", w, l, d, g, s, fingers, strips)


def pmos(name, w, l, d, g, s, fingers=1, strips=None):
    return Device(name, "pmosHV", w, l, d, g, s, fingers, strips)


# the path's own gates, as in ip/path.spice
def inv(name, y, a, wn=0.5, wp=1.0, l=0.45):
    return [nmos(name + "_n", wn, l, y, a, "vss")], [pmos(name + "_p", wp, max(l, 0.4), y, a, "vdd")]


def inv_lim(name, y, a, wp=1.0, lp=0.4, units=1):
    x = name + "_x"
    limit_fingers = max(1, units // 8)
    return ([nmos(name + "_n", 0.5, 0.45, y, a, x), nmos(name + "_l", units * 0.5, 2.0, x, "ibias", "vss", limit_fingers)],
            [pmos(name + "_p", wp, lp, y, a, "vdd")])


def nor2(name, y, a, b, wn=0.5, wp=2.0):
    x = name + "_x"
    return ([nmos(name + "_na", wn, 0.45, y, a, "vss"), nmos(name + "_nb", wn, 0.45, y, b, "vss")],
            [pmos(name + "_pa", wp, 0.4, x, a, "vdd"), pmos(name + "_pb", wp, 0.4, y, b, x)])


def nand2(name, y, a, b, wn=1.0, wp=1.0):
    x = name + "_x"
    return ([nmos(name + "_na", wn, 0.45, y, a, x), nmos(name + "_nb", wn, 0.45, x, b, "vss")],
            [pmos(name + "_pa", wp, 0.4, y, a, "vdd"), pmos(name + "_pb", wp, 0.4, y, b, "vdd")])


def nand3(name, y, a, b, c, wn=1.0, wp=1.0):
    x1, x2 = name + "_x1", name + "_x2"
    return ([nmos(name + "_na", wn, 0.45, y, a, x1), nmos(name + "_nb", wn, 0.45, x1, b, x2),
             nmos(name + "_nc", wn, 0.45, x2, c, "vss")],
            [pmos(name + "_pa", wp, 0.4, y, a, "vdd"), pmos(name + "_pb", wp, 0.4, y, b, "vdd"),
             pmos(name + "_pc", wp, 0.4, y, c, "vdd")])


# sensing pair and its copies (abba, halves) about the dac's lone unit, the
# other dac units in two pcells of seven fingers mirrored about it
def sense_row():
    half = {
        "a": lambda n: pmos(n, 2.0, 0.5, "ng", "ng", "s1"),          # m1 half
        "b": lambda n: pmos(n, 2.0, 0.5, "cmp", "ng", "vin"),        # m2 half
        "c": lambda n: pmos(n, 1.375, 0.5, "out2", "ng", "s1"),      # mp3 half
        "d": lambda n: pmos(n, 0.625, 0.5, "np3", "ng", "s1"),       # mp3o half
        "y": lambda n: pmos(n, 2.0, 0.5, "vdd", "vdd", "vdd"),       # dummy
    }
    left = ["s1", "nu3", "s1", "nu2", "s1", "nu3", "s1", "nu1"]
    row = [pmos("sense_x1", 2.0, 1.0, "vdd", "vdd", "vdd"), pmos("dac_left", 14.0, 1.0, "", "ng", "", 7, left)]
    row += [Device("sense_tap1", "ntap1", 1.0, 1.0, s="vdd")]
    row += [half[key](f"sense_{key}1") for key in "ydcab"]
    row += [pmos("dac_unit0", 2.0, 1.0, "nu0", "ng", "s1")]
    row += [half[key](f"sense_{key}2") for key in "bacdy"]
    row += [Device("sense_tap2", "ntap1", 1.0, 1.0, s="vdd")]
    row += [pmos("dac_right", 14.0, 1.0, "", "ng", "", 7, left[::-1]), pmos("sense_x2", 2.0, 1.0, "vdd", "vdd", "vdd")]
    return row


# nmos mirror of m2 in one pcell of twelve fingers: diode a (4), half-current
# b (2) and switched c (6), each drain strip shared by two fingers
def mirror_row():
    strips = ["vss", "cmp", "vss", "out2", "n4", "out2", "n4", "out2", "n4", "out2", "vss", "cmp", "vss"]
    return [nmos("mirror_y1", 0.5, 1.0, "vss", "vss", "vss"),
            nmos("mirror", 6.0, 1.0, "", "cmp", "", 12, strips),
            nmos("mirror_y2", 0.5, 1.0, "vss", "vss", "vss")]


class Group:
    def __init__(self, n_devices, p_devices, centred=False):
        self.n, self.p, self.centred = n_devices, p_devices, centred


def columns():
    groups = [Group([nmos("xmb", 2.0, 2.0, "ibias", "ibias", "vss", 4), nmos("xmt1", 16.0, 2.0, "nt1", "ibias", "vss"),
                    nmos("xmt1_2", 16.0, 2.0, "nt1", "ibias", "vss")], [])]

    # analog core: the mirror centred under the sense row, the devices on
    # out2, cmp and ng beside it
    groups.append(Group(mirror_row(), sense_row(), centred="both"))
    groups.append(Group([nmos("xmi1", 2.0, 8.0, "ng", "ibias", "vss"), nmos("xms1", 1.0, 0.45, "ng", "win", "nt1"),
                         nmos("xmn4s", 1.0, 0.45, "n4", "onb", "vss")],
                        [pmos("xmv3", 1.0, 0.4, "out2", "onb", "nv3"), pmos("xmp3s", 0.5, 0.4, "out2", "on", "np3"),
                         pmos("xmv2", 0.6, 0.4, "out2", "onb", "nv2"), pmos("xmv1", 0.4, 0.4, "out2", "onb", "nv1"),
                         pmos("xmv0", 0.3, 0.4, "out2", "onb", "nv0"),
                         pmos("xmd3", 1.0, 0.4, "nv3", "code3", "nu3"), pmos("xmd2", 0.6, 0.4, "nv2", "code2", "nu2"),
                         pmos("xmd1", 0.4, 0.4, "nv1", "code1", "nu1"), pmos("xmd0", 0.3, 0.4, "nv0", "code0", "nu0"),
                         pmos("xrss", 2.0, 0.4, "s1", "onb", "vdd")]))

    # decision, state and driver between the core and the switch; blanking,
    # lockout and window beyond it
    groups.append(inv("xia", "c", "out2", 1.0, 0.5))
    groups.append(nand3("xx1", "x1", "c", "setok", "en", 1.2, 0.6))
    groups.append(nand3("xx3", "x3", "on", "c", "en", 1.0, 0.5))
    groups.append(nand3("xx2", "x2", "on", "mdb", "en", 0.5, 0.5))
    groups.append(nand3("xy", "on", "x1", "x2", "x3", 1.5, 1.5))
    groups.append(inv("xob", "onb", "on", 1.5, 3.0))
    groups.append(inv_lim("xmk1", "mdx", "on", wp=0.6, units=16))
    groups.append(inv("xmk2", "md", "mdx", 0.3, 0.3))
    groups.append(inv("xmk3", "mdb", "md", 0.3, 0.6))
    groups.append(inv("xpp", "pg", "onb", 1.0, 3.0))
    groups.append(inv("xpn", "ngd", "onb", 2.0, 1.0))
    groups.append(inv("xtf", "toff", "ngd", 0.5, 1.0))
    groups.append(([nmos("xdn", 3.0, 0.45, "gate", "ngd", "vss")], [pmos("xdp", 6.0, 0.4, "gate", "pg", "vdd", 2)]))
    groups.append(SWITCH_SLOT)
    groups.append(nand2("xan", "aon", "held", "onb", 0.3, 0.3))
    groups.append(inv("xso", "setok", "held", 0.3, 0.6))
    groups.append(nand2("xlv", "held", "lockb", "vhigh", 0.3, 0.3))
    groups.append(nor2("xl2", "lockb", "md", "lock", 0.3, 1.2))
    groups.append(nor2("xl1", "lock", "vlow", "lockb", 0.3, 1.2))
    groups.append(inv("xwh3", "vlow", "vhigh", 0.3, 0.3))
    groups.append(nand2("xwn", "winb", "vhigh", "aon", 0.5, 0.5))
    groups.append(inv("xwi", "win", "winb", 1.0, 1.0))
    groups.append(inv("xwh2", "vhigh", "vhighb", 0.3, 0.6))
    groups.append(inv_lim("xwh", "vhighb", "vin", wp=0.3, lp=1.0, units=32))
    return [group if isinstance(group, Group) else Group(*group) for group in groups]


SWITCH_SLOT = Group([], [], centred="switch")


SWITCH = pmos("xsw", 55.0, 0.4, "vin", "gate", "vout", 20)
RESISTOR = ("xrs", "vdd", "s1")


WIDE = {"p_sd": {"vin": 1.0, "vout": 1.0, "vdd": 0.6}, "n_sd": {"vss": 0.6}}


class Row:
    def __init__(self, drawing, name):
        self.drawing = drawing
        self.cell = drawing.layout.create_cell(name)
        self.up, self.down = [], []
        self.runs = [[]]
        self.links, self.straps = [], []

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

    # one mos from its pcell, with a contacted pad under every gate finger and
    # one over every source and drain strip
    def mos(self, device, x, strap=0.0, role=None, strapped=()):
        width = device.w / device.fingers
        cell = self.drawing.pcell(device.kind, {"w": f"{device.w:g}u", "l": f"{device.l:g}u", "ng": str(device.fingers)})
        activ = self.drawing.shapes_of(cell, "Activ")
        trans = self.place(cell, x - (min(box.left for box in activ) - cell.dbbox().left), -min(box.bottom for box in activ))
        strips = [box.transformed(trans) for box in self.drawing.shapes_of(cell, "Metal1")]
        gates = [box.transformed(trans) for box in self.drawing.shapes_of(cell, "GatPoly")]
        pad_y = width + 0.40
        for number, (net, strip) in enumerate(zip(device.strips, strips)):
            xc = strip.center().x
            if role == "p" and number in strapped:
                # reached from the nmos drain below by a strap
                self.box("Metal1", strip.left, -0.60, strip.right, strip.bottom + 0.01)
                self.square("Metal1", xc, -0.45, PAD)
                self.square("Via1", xc, -0.45, CUT)
                self.straps.append((xc, -0.45))
                continue
            if strap:
                # the switch carries 1.5 mA peaks: each strip gets its own
                # via column and a wide metal2 strap
                self.box("Metal1", xc - 0.13, strip.bottom, xc + 0.13, pad_y + PAD / 2)
                y = strip.bottom + 0.25
                while y < pad_y - 0.45:
                    self.square("Via1", xc, y, CUT)
                    y += 0.45
                self.box("Metal2", xc - strap / 2, strip.bottom, xc + strap / 2, pad_y)
            else:
                self.box("Metal1", strip.left, strip.top - 0.01, strip.right, pad_y)
            self.square("Metal1", xc, pad_y, PAD)
            self.square("Via1", xc, pad_y, CUT)
            self.up.append((net, xc, pad_y, strap or WIRE))
            if role == "n" and number in strapped:
                self.straps.append((xc, pad_y))
        left = min(box.transformed(trans).left for box in activ)
        right = max(box.transformed(trans).right for box in activ)
        self.runs[-1].append((left, right, width))

        # a linked column takes its gate from the poly joining the pair
        if role:
            self.links.append((device.g, gates[0].center().x, device.l, gates[0].top if role == "n" else gates[0].bottom))
            return right

        # every finger's gate contacted, joined on metal1, one riser
        for gate in gates:
            self.box("GatPoly", gate.left, -0.72, gate.right, gate.bottom + 0.01)
            self.square("Cont", gate.center().x, -0.50, 0.16)
            self.square("Metal1", gate.center().x, -0.50, PAD)
        self.box("Metal1", gates[0].center().x, -0.65, gates[-1].center().x, -0.35)
        xc = gates[len(gates) // 2].center().x
        self.square("Via1", xc, -0.50, CUT)
        self.down.append((device.g, xc, -0.50, WIRE))
        return right

    def tap(self, kind, x, net):
        params = {"w": "1u", "l": "1u"} if kind == "ntap1" else {}
        cell = self.drawing.pcell(kind, params)
        self.runs.append([])
        activ = self.drawing.shapes_of(cell, "Activ")[0]
        trans = self.place(cell, x - (activ.left - cell.dbbox().left), -activ.bottom)
        centre = activ.transformed(trans).center()
        self.square("Via1", centre.x, centre.y, CUT)
        self.up.append((net, centre.x, centre.y, WIRE))
        return activ.transformed(trans).right

    # one implant over each run of pmos between taps, so that devices of
    # unequal width leave no pSD notch
    def implant(self):
        for run in self.runs:
            if run:
                top = max(width for _, _, width in run)
                self.box("pSD", run[0][0] - 0.18, -0.40, run[-1][1] + 0.18, top + 0.40)

    def resistor(self, x):
        name, first_net, second_net = RESISTOR
        cell = self.drawing.pcell("rppd", {"w": "0.5u", "l": "29u"})
        trans = self.place(cell, x, 0.2, rotation=90)
        pads = sorted((box.transformed(trans) for box in self.drawing.shapes_of(cell, "Metal1")), key=lambda box: box.left)
        for pad, net in zip(pads, (first_net, second_net)):
            centre = pad.center()
            self.square("Via1", centre.x, centre.y, CUT)
            self.up.append((net, centre.x, centre.y, WIRE))
        return cell.dbbox().transformed(trans).right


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
                raise SystemExit(f"path layout: the kit's PCell {kind} did not load (KLAYOUT_PATH)")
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
# comparator and the switch are packed first, nearest their row, so that
# their risers stay short; power and wide nets go farthest out
CRITICAL = ["out2", "cmp", "ng", "c", "on", "onb", "gate", "s1", "np3", "n4", "pg", "ngd", "md", "mdx", "mdb",
            "x1", "x2", "x3", "win", "winb", "vhigh", "vhighb", "held", "setok", "aon", "lock", "lockb", "vlow",
            "toff", "nt1", "nu3", "nu2", "nu1", "nu0", "nv3", "nv2", "nv1", "nv0"]


def pack(spans, widths):
    def order(item):
        net, (left, _) = item
        rank = CRITICAL.index(net) if net in CRITICAL else len(CRITICAL) + (net in widths)
        return rank, left, net

    tracks = []
    for net, (left, right) in sorted(spans.items(), key=order):
        width = widths.get(net, TRACK)
        for track in tracks:
            if all(left > end + WIRE_SPACE + 0.3 or right < start - WIRE_SPACE - 0.3 for start, end in track["spans"]) \
                    and abs(track["width"] - width) < 1e-9:
                track["nets"].append(net)
                track["spans"].append((left, right))
                break
        else:
            tracks.append({"nets": [net], "spans": [(left, right)], "width": width})
    return tracks


def place_rows(drawing, groups, slots):
    n_row, p_row = Row(drawing, "path_nmos"), Row(drawing, "path_pmos")
    x = n_row.resistor(0.0) + 2.5
    row_start = x
    last_n = last_p = -1e9
    crossing_x, gap_x = {}, []
    wells = []
    well_start = row_start - 1.0
    for number, group in enumerate(groups):
        xn = xp = x
        if group.centred == "switch":
            n_row.tap("ptap1", x, "vss")
            wells.append((well_start, p_row.tap("ntap1", x, "vdd") + 0.9))
            switch_start = wells[-1][1] + 2.5
            at = p_row.tap("ntap1", switch_start, "vout") + 0.6
            at = p_row.mos(SWITCH, at, strap=0.5) + 0.6
            switch_end = p_row.tap("ntap1", at, "vout")
            well_start = switch_end + 2.5
            xn = xp = well_start + 1.0
            xp = p_row.tap("ntap1", xp, "vdd") + 0.6
            xn = n_row.tap("ptap1", xn, "vss") + 0.6
            last_n = last_p = well_start + 1.0
        elif group.centred:
            # a matched half: its tap at the outer end, each row centred in the
            # group, so that the two halves mirror each other about the middle
            taps = {"left": "first", "right": "last"}.get(group.centred, "both")
            widths = [sum(drawing.activ_width(device) + 0.5 for device in devices) + 1.6 * (1 + (taps == "both"))
                      for devices in (group.n, group.p)]
            xn += (max(widths) - widths[0]) / 2
            xp += (max(widths) - widths[1]) / 2
            for row, devices, kind, net in ((n_row, group.n, "ptap1", "vss"), (p_row, group.p, "ntap1", "vdd")):
                at = xn if row is n_row else xp
                if taps in ("first", "both"):
                    at = row.tap(kind, at, net) + 0.6
                for device in devices:
                    at = (row.tap(device.kind, at, device.s) + 0.1 if device.kind.endswith("tap1") else row.mos(device, at)) + 0.5
                if taps in ("last", "both"):
                    at = row.tap(kind, at + 0.1, net) + 0.6
                if row is n_row:
                    xn, last_n = at, at
                else:
                    xp, last_p = at, at
        else:
            # pairs with one gate net share a poly column, and drains of one
            # net are strapped straight across
            pairs = 0
            while pairs < min(len(group.n), len(group.p)) and group.n[pairs].g == group.p[pairs].g \
                    and group.n[pairs].fingers == 1 and group.p[pairs].fingers == 1:
                pairs += 1
            for index in range(pairs):
                nmos_device, pmos_device = group.n[index], group.p[index]
                xn = xp = max(xn, xp)
                if xn + 1.5 - min(last_n, last_p) > TAP_EVERY:
                    last_n = last_p = xn
                    xn = n_row.tap("ptap1", xn, "vss") + 0.6
                    xp = p_row.tap("ntap1", xp, "vdd") + 0.6
                    xn = xp = max(xn, xp)
                strapped = [index for index, (low, high) in enumerate(zip(nmos_device.strips, pmos_device.strips))
                            if low == high and low not in ("vdd", "vss")]
                xn = n_row.mos(nmos_device, xn, role="n", strapped=strapped) + 0.5
                xp = p_row.mos(pmos_device, xp + (nmos_device.l - pmos_device.l) / 2, role="p", strapped=strapped) + 0.5
            for device in group.n[pairs:]:
                if xn + drawing.activ_width(device) - last_n > TAP_EVERY:
                    last_n = xn
                    xn = n_row.tap("ptap1", xn, "vss") + 0.6
                xn = n_row.mos(device, xn) + 0.5
            for device in group.p[pairs:]:
                if xp + drawing.activ_width(device) - last_p > TAP_EVERY:
                    last_p = xp
                    xp = p_row.tap("ntap1", xp, "vdd") + 0.6
                xp = p_row.mos(device, xp) + 0.5
        x = max(xn, xp) + 0.3
        gap_x.append(x)
        for net in slots.get(number, []):
            crossing_x[net] = x
            x += SLOT
        x += 0.3
    n_row.tap("ptap1", x, "vss")
    wells.append((well_start, p_row.tap("ntap1", x, "vdd") + 0.9))
    return n_row, p_row, (row_start, wells, switch_start, switch_end), crossing_x, gap_x


def channels_of(n_row, p_row):
    return {"n_gate": n_row.down, "n_sd": n_row.up, "p_gate": p_row.down, "p_sd": p_row.up}


def build():
    drawing = Drawing()
    groups = columns()

    # a first placement finds the nets that cross between channels; each gets
    # a slot in the gap nearest the median of its terminals
    n_row, p_row, _, _, gap_x = place_rows(drawing, groups, {})
    where = {}
    for channel, terminals in list(channels_of(n_row, p_row).items()) + [("n_sd", n_row.links)]:
        for net, xc, _, _ in terminals:
            where.setdefault(net, (set(), []))
            where[net][0].add(channel)
            where[net][1].append(xc)
    slots = {}
    for net in sorted(where):
        names, xs = where[net]
        if len(names) > 1:
            middle = sorted(xs)[len(xs) // 2]
            nearest = min(range(len(gap_x)), key=lambda number: abs(gap_x[number] - middle))
            slots.setdefault(nearest, []).append(net)
    drawing.layout.delete_cell(n_row.cell.cell_index())
    drawing.layout.delete_cell(p_row.cell.cell_index())
    n_row, p_row, edges, crossing_x, _ = place_rows(drawing, groups, slots)
    row_start, wells, switch_start, switch_end = edges
    p_row.implant()

    # wells and thick oxide
    n_top = max(1.0, max(y for _, _, y, _ in n_row.up) + 0.15)
    p_top = max(y for _, _, y, _ in p_row.up) + 0.15
    row_end = wells[-1][1]
    n_row.cell.shapes(drawing.index["ThickGateOx"]).insert(pya.DBox(row_start - 0.6, -1.0, row_end, n_top + 0.4))
    for left, right in wells:
        p_row.cell.shapes(drawing.index["NWell"]).insert(pya.DBox(left, -1.0, right, p_top + 0.4))
    p_row.cell.shapes(drawing.index["NWell"]).insert(pya.DBox(switch_start - 1.0, -1.0, switch_end + 1.0, p_top + 0.4))
    p_row.cell.shapes(drawing.index["ThickGateOx"]).insert(pya.DBox(row_start - 1.0, -1.0, row_end, p_top + 0.4))

    # channels, bottom to top: nmos gates, nmos row, nmos drains, pmos gates, pmos row, pmos drains
    def spans(terminals, channel):
        result = {}
        for net, xc, _, _ in terminals:
            left, right = result.get(net, (xc, xc))
            result[net] = (min(left, xc), max(right, xc))
        for net in list(result):
            if net in crossing_x:
                left, right = result[net]
                result[net] = (min(left, crossing_x[net]), max(right, crossing_x[net]))
        for net, (left, right) in result.items():
            if right - left < 0.6:
                result[net] = (left - 0.3, right + 0.3)
        return result

    # track centres from the channel's edge nearest its row
    def lay_channel(terminals, channel):
        offsets, depth = {}, 0.0
        for track in pack(spans(terminals, channel), WIDE.get(channel, {})):
            depth += track["width"] / 2
            for net in track["nets"]:
                offsets[net] = (depth, track["width"])
            depth += track["width"] / 2 + WIRE_SPACE
        return offsets, depth

    def toward(offsets, edge, sign):
        return {net: (edge + sign * depth, width) for net, (depth, width) in offsets.items()}

    # linked gates: one contact on each poly column just above the nmos row
    pin_y = n_top + 0.50
    for net, xc, length, _ in n_row.links:
        n_row.up.append((net, xc, pin_y, WIRE))

    track_y = {}
    offsets, depth = lay_channel(n_row.down, "n_gate")
    n_gate = toward(offsets, depth, -1)
    n_base = depth + 0.6
    offsets, depth = lay_channel(n_row.up, "n_sd")
    n_sd = toward(offsets, n_base + n_top + 0.5, 1)
    y = n_base + n_top + 0.5 + depth + 0.6
    offsets, depth = lay_channel(p_row.down, "p_gate")
    p_gate = toward(offsets, y + depth, -1)
    p_base = y + depth + 1.4
    offsets, depth = lay_channel(p_row.up, "p_sd")
    p_sd = toward(offsets, p_base + p_top + 0.6, 1)
    for (net, xc, length, top), (_, _, p_length, bottom) in zip(n_row.links, p_row.links):
        poly = min(length, p_length)
        drawing.box("GatPoly", xc - poly / 2, n_base + top - 0.01, xc + poly / 2, p_base + bottom + 0.01)
        drawing.square("Cont", xc, n_base + pin_y, 0.16)
        drawing.square("Metal1", xc, n_base + pin_y, PAD)
        drawing.square("Via1", xc, n_base + pin_y, CUT)
    for (xc, pad_y), (x_top, y_top) in zip(n_row.straps, p_row.straps):
        drawing.box("Metal2", xc - WIRE / 2, n_base + pad_y - 0.15, xc + WIRE / 2, p_base + y_top + 0.15)
        drawing.box("Metal2", min(xc, x_top) - WIRE / 2, p_base + y_top - 0.15, max(xc, x_top) + WIRE / 2, p_base + y_top + 0.15)
    drawing.top.insert(pya.DCellInstArray(n_row.cell.cell_index(), pya.DCplxTrans(0, n_base)))
    drawing.top.insert(pya.DCellInstArray(p_row.cell.cell_index(), pya.DCplxTrans(0, p_base)))

    # tracks on metal3, risers on metal2
    channel_spans = {}
    for terminals, placed, base, channel in ((n_row.down, n_gate, n_base, "n_gate"), (n_row.up, n_sd, n_base, "n_sd"),
                                             (p_row.down, p_gate, p_base, "p_gate"), (p_row.up, p_sd, p_base, "p_sd")):
        for net, (left, right) in spans(terminals, channel).items():
            y, width = placed[net]
            drawing.box("Metal3", left - 0.15, y - width / 2, right + 0.15, y + width / 2)
            track_y.setdefault(net, []).append(y)
            channel_spans.setdefault(net, []).append((left, right, y))
        for net, xc, pad_y, width in terminals:
            y = placed[net][0]
            low, high = min(base + pad_y, y) - 0.15, max(base + pad_y, y) + 0.15
            if high - low < 0.8:
                low, high = (low, low + 0.8) if y > base + pad_y else (high - 0.8, high)
            drawing.box("Metal2", xc - width / 2, low, xc + width / 2, high)
            drawing.square("Via2", xc, y, CUT)
    for net, xc in crossing_x.items():
        ys = track_y[net]
        drawing.box("Metal2", xc - WIRE / 2, min(ys) - 0.15, xc + WIRE / 2, max(ys) + 0.15)
        for y in ys:
            drawing.square("Via2", xc, y, CUT)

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

#!/usr/bin/env python3
import sys

import klayout.db as db

GRID = 0.005
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44),
}
LABEL = (69, 5)

# finger geometry: contact 0.17 with 0.075 to each gate
SD = 0.32
TAP = 0.41
UNIT = 5.62
PITCH_X = 7.1
PITCH_Y = 7.65


def snap(value):
    return round(value / GRID) * GRID


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*value) for key, value in LAYERS.items()}
        self.label_index = self.layout.layer(*LABEL)

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.shapes(self.index[layer]).insert(db.DBox(x0, y0, x1, y1))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, x, y, text):
        """met2 text"""
        self.cell.shapes(self.label_index).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))

    # vias with their landing pads
    def via1(self, x, y):
        self.square("via1", x, y, 0.15)
        self.square("met1", x, y, 0.32)
        self.square("met2", x, y, 0.32)

    def via2(self, x, y):
        self.square("via2", x, y, 0.2)
        self.square("met2", x, y, 0.38)
        self.square("met3", x, y, 0.5)

    def via3(self, x, y):
        self.square("via3", x, y, 0.2)
        self.square("met3", x, y, 0.5)
        self.square("met4", x, y, 0.5)

    def contacts(self, x, y0, y1, top=True):
        """licon column over diffusion or tap from y0 to y1, with li1, mcon and met1"""
        count = max(1, int((y1 - y0 - 0.16 - 0.17) / 0.36 + 1e-6) + 1)
        first = (y0 + y1) / 2 - (count - 1) * 0.18
        for k in range(count):
            self.square("licon", x, first + 0.36 * k, 0.17)
            if top:
                self.square("mcon", x, first + 0.36 * k, 0.17)
        self.box("li1", x - 0.085, first - 0.165, x + 0.085, first + 0.36 * (count - 1) + 0.165)
        return first - 0.145, first + 0.36 * (count - 1) + 0.145

    def poly_contact(self, x, y):
        self.square("poly", x, y, 0.33)
        self.square("licon", x, y, 0.17)
        self.square("npc", x, y, 0.37)
        self.square("li1", x, y, 0.33)
        self.square("mcon", x, y, 0.17)
        self.box("met1", x - 0.13, y - 0.145, x + 0.13, y + 0.145)

    def tap(self, kind, x, y0, y1):
        """substrate (n) or well (p) tap column, met1 down to the caller"""
        self.box("tap", x - TAP / 2, y0, x + TAP / 2, y1)
        self.box("psdm" if kind == "n" else "nsdm", x - TAP / 2 - 0.125, y0 - 0.125, x + TAP / 2 + 0.15, y1 + 0.125)
        return self.contacts(x, y0, y1)

    def fingers(self, kind, lvt, x, y, w, l, count):
        """one diffusion strip under count gates; returns node centres, gate lefts, right edge, contact spans"""
        right = x + 2 * SD + count * l + (count - 1) * SD
        self.box("diff", x, y, right, y + w)
        self.box("nsdm" if kind == "n" else "psdm", x - 0.15, y - 0.125, right + 0.125, y + w + 0.125)
        if lvt:
            self.box("lvtn", x - 0.18, y - 0.18, right + 0.18, y + w + 0.18)
        nodes = [x + SD / 2 + i * (l + SD) for i in range(count + 1)]
        lefts = [x + SD + i * (l + SD) for i in range(count)]
        tops = []
        for node in nodes:
            tops.append(self.contacts(node, y, y + w))
        return nodes, lefts, right, tops

    # mim unit: met3 plate with a via tab below the capm
    def mim(self, x, y, side, plate=UNIT):
        """capm at (x, y); returns the tab's via row y"""
        self.box("met3", x - 0.14, y - 0.65, x + plate + 0.14, y + plate + 0.14)
        offset = (plate - side) / 2
        self.box("capm", x + offset, y + offset, x + offset + side, y + offset + side)
        return y - 0.4

    def top_vias(self, x, y, side, plate=UNIT):
        centre_x, centre_y = x + plate / 2, y + plate / 2
        spots = [(centre_x, centre_y)] if side < 1.5 else [
            (centre_x + dx, centre_y + dy) for dx in (-0.3, 0.3) for dy in (-0.3, 0.3)]
        for spot in spots:
            self.square("via3", *spot, 0.2)
        return spots

    def write(self, path):
        self.layout.write(path)


# rows face down: every pin is a met1 strip that the channel below carries on to its track
BAR_S, BAR_D, BAR_E, PIN_EDGE = -0.9, -1.4, -1.9, -2.3


def mos(d, pins, x, kind, w, l, nf, gate, source, drain, bulk, lvt=False):
    """tap, nf fingers and a gate pad on the right, diffusion bottom at y = 0"""
    w = w / nf
    tap_x = x + TAP / 2
    low, high = d.tap(kind, tap_x, 0, w)
    pins.append((tap_x, high, bulk))
    nodes, lefts, right, tops = d.fingers(kind, lvt, x + TAP + 0.3, 0, w, l, nf)
    if kind == "p":
        # well tap along the top too, so no pdiff is 15 um from one
        d.box("tap", x, w, x + TAP, w + 0.76)
        d.box("tap", x, w + 0.35, right, w + 0.76)
        d.box("nsdm", x - 0.125, w + 0.225, right + 0.125, w + 0.885)
        d.box("nsdm", x - 0.125, w, x + TAP + 0.15, w + 0.885)
        for k in range(int((right - x - 0.4) / 0.5) + 1):
            d.square("licon", tap_x + 0.5 * k, w + 0.555, 0.17)
        d.box("li1", x + 0.04, w + 0.47, tap_x + 0.5 * k + 0.165, w + 0.64)
        d.box("li1", tap_x - 0.085, high - 0.3, tap_x + 0.085, w + 0.64)
    for k, node in enumerate(nodes):
        net = source if k % 2 == 0 else drain
        bar = BAR_S if k % 2 == 0 else BAR_D
        if len(nodes[k % 2::2]) > 1:
            d.via1(node, bar)
        if k < 2:
            pins.append((node, tops[k][1], net))
        else:
            d.box("met1", node - 0.13, bar, node + 0.13, tops[k][1])
    for parity, bar in ((0, BAR_S), (1, BAR_D)):
        spots = nodes[parity::2]
        if nf > 1 and len(spots) > 1:
            d.box("met2", spots[0] - 0.16, bar - 0.16, spots[-1] + 0.16, bar + 0.16)
    gate_x, gate_y = right + 0.45, -0.315
    for left in lefts:
        d.box("poly", left, -0.48, left + l, w + 0.13)
    d.box("poly", lefts[0], -0.48, gate_x, -0.15)
    d.poly_contact(gate_x, gate_y)
    pins.append((gate_x, gate_y + 0.145, gate))
    return gate_x + 0.165


class Stack:
    """rows stacked upwards, each over its own channel of met2 tracks, joined by met3 risers"""

    def __init__(self, d):
        self.d, self.rows, self.top = d, [], d.cell

    def row(self, name):
        cell = self.d.layout.create_cell(name)
        self.d.cell, pins = cell, []
        self.rows.append((cell, pins))
        return pins

    def build(self, ports):
        d = self.d
        top = d.cell = self.top
        y, channels = 0.0, []
        for cell, pins in self.rows:
            tracks, y_track = {}, y + 0.4
            for net in order_tracks({net for _, _, net in pins}):
                width = WIDE.get(net, 0.32)
                if net:
                    tracks[net] = y_track + width / 2
                y_track += width + 0.18
            row_y = y_track + 0.4 - PIN_EDGE
            top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(0, snap(row_y)))))
            channels.append((tracks, [(x, row_y + pin_y, net) for x, pin_y, net in pins]))
            y = row_y + cell.dbbox().top + 1.0

        # met3 risers join a net's channels, each near the middle of its own pins
        # the summing nodes' and gates' risers run between two vss bars, so no plate riser lands beside them
        risers, placed, shields = {}, [], []
        for net in sorted({net for tracks, _ in channels for net in tracks}):
            ys = [tracks[net] for tracks, _ in channels if net in tracks]
            if len(ys) < 2:
                continue
            xs = sorted(x for _, pins in channels for x, _, pin_net in pins if pin_net == net)
            width = 2 * WIDE.get(net, 0.2)
            span = width + 2 * (SHIELD_GAP + SHIELD) if net in SHIELDED else width
            for step in range(400):
                x = snap(xs[len(xs) // 2] + 0.5 * ((step + 1) // 2) * (-1) ** step)
                if all(abs(x - other) >= (span + other_span) / 2 + 0.4 or low > max(ys) + 1 or high < min(ys) - 1
                       for other, other_span, low, high in placed):
                    break
            else:
                raise RuntimeError(f"no room for the riser of {net}")
            placed.append((x, span, min(ys), max(ys)))
            risers[net] = x
            d.box("met3", x - width / 2, min(ys) - 0.25, x + width / 2, max(ys) + 0.25)
            if net in SHIELDED:
                for side in (-1, 1):
                    bar = snap(x + side * (width / 2 + SHIELD_GAP + SHIELD / 2))
                    d.box("met3", bar - SHIELD / 2, min(ys) - 0.25, bar + SHIELD / 2, max(ys) + 0.25)
                    shields.append([bar, min(ys), max(ys), 0])

        for tracks, pins in channels:
            for net, track_y in tracks.items():
                xs = [x for x, _, pin_net in pins if pin_net == net]
                if net in risers:
                    xs.append(risers[net])
                    d.via2(risers[net], track_y)
                if net == "vss":
                    for shield in shields:
                        if shield[1] <= track_y <= shield[2]:
                            xs.append(shield[0])
                            d.via2(shield[0], track_y)
                            shield[3] += 1
                half = WIDE.get(net, 0.32) / 2
                d.box("met2", min(xs) - 0.16, track_y - half, max(xs) + 0.16, track_y + half)
            for x, pin_y, net in pins:
                d.box("met1", x - 0.13, tracks[net], x + 0.13, pin_y)
                d.via1(x, tracks[net])
        if any(joins == 0 for *_, joins in shields):
            raise RuntimeError("a riser shield crosses no vss track")
        for net in ports:
            tracks, pins = next((tracks, pins) for tracks, pins in channels if net in tracks)
            d.label(min(x for x, _, pin_net in pins if pin_net == net), tracks[net], net)


# outputs, summing nodes and gates each sit between steady tracks, or an empty one
# a plate or phase track beside a summing node adds its step to the residue: a few fF from the calibration
# plates' tracks moved the calibration step by 0.8%
WIDE = {"vdda": 0.8, "vss": 0.8}
SHIELDED = {"gp", "gn", "sump", "sumn"}
SHIELD, SHIELD_GAP = 0.4, 0.6
STEADY = {"vdda", "vss", "vcm", "vcmi", "vrefp", "vrefn", "vcmo_res", "ib", "vbn", "vbnc", "vbpc", "vbcm"}
SENSITIVE = ["gp", "gn", "sump", "sumn", "fold_p", "fold_n", "resp", "resn"]


def order_tracks(nets):
    steady = sorted(nets & STEADY, key=lambda net: (net not in WIDE, net))
    others = sorted(nets - STEADY - set(SENSITIVE))
    order = []
    for net in SENSITIVE:
        if net in nets:
            order += [steady.pop(0) if steady else None, net]
    return order + [None] + steady + others + [None]


def pair(d, pins, x, pattern, w, l):
    """input pair in its own well on the tail, pairs of fingers sharing a drain, a dummy at each end"""
    gates = {"a": "gp", "b": "gn"}
    drains = {"a": "fold_p", "b": "fold_n"}
    left_pin = x + 0.16
    tap_x = left_pin + 0.7
    low, high = d.tap("p", tap_x, 0, w)
    pins.append((tap_x, high, "tail"))
    nets = ["tail", "tail"]
    for letter in pattern:
        nets += [drains[letter], "tail"]
    nets.append("tail")
    nodes, lefts, right, tops = d.fingers("p", False, tap_x + TAP / 2 + 0.3, 0, w, l, len(nets) - 1)
    bars = {"tail": BAR_S, "fold_p": BAR_D, "fold_n": BAR_E}
    pinned = set()
    for node, net, (low, high) in zip(nodes, nets, tops):
        d.via1(node, bars[net])
        if net in pinned:
            d.box("met1", node - 0.13, bars[net], node + 0.13, high)
        else:
            pinned.add(net)
            pins.append((node, high, net))
    for net, bar in bars.items():
        spots = [node for node, node_net in zip(nodes, nets) if node_net == net]
        d.box("met2", spots[0] - 0.16, bar - 0.16, spots[-1] + 0.16, bar + 0.16)

    # gate straps over each pair, dummies tied to their outer tail node
    strap = w + 0.365
    for left in lefts:
        d.box("poly", left, -0.13, left + l, w + 0.25)
    for gate_left, outer, (low, high) in ((lefts[0], nodes[0], tops[0]), (lefts[-1], nodes[-1], tops[-1])):
        centre = gate_left + l / 2
        d.poly_contact(centre, strap)
        d.box("met1", min(outer, centre) - 0.13, high - 0.3, max(outer, centre) + 0.13, strap + 0.16)
    bar_y = {"a": w + 1.0, "b": w + 1.6}
    for k, letter in enumerate(pattern):
        first, drain = lefts[1 + 2 * k], nodes[2 + 2 * k]
        d.box("poly", first, w + 0.2, first + 2 * l + SD, w + 0.53)
        d.poly_contact(drain, strap)
        d.box("met1", drain - 0.13, strap, drain + 0.13, bar_y[letter])
        d.via1(drain, bar_y[letter])
    right_pin = right + 0.6
    for letter, pin_x in (("a", left_pin), ("b", right_pin)):
        spots = [nodes[2 + 2 * k] for k, item in enumerate(pattern) if item == letter] + [pin_x]
        d.box("met2", min(spots) - 0.16, bar_y[letter] - 0.16, max(spots) + 0.16, bar_y[letter] + 0.16)
        d.via1(pin_x, bar_y[letter])
        pins.append((pin_x, bar_y[letter] + 0.16, gates[letter]))
    d.box("nwell", tap_x - TAP / 2 - 0.4, -0.2, right + 0.4, w + 0.2)
    return right_pin + 0.16


# capacitor array, p half on the left; n mirrors it about the centre gap
# f feedback, x and y the x1 and x2 units, u0-u5 dac, c calibration, d0 d1 dither
PLAN = [
    "d0 x  x  y  x  x ",
    "x  u0 f  u2 u4 x ",
    "y  y  f  f  y  y ",
    "x  u5 u3 c  u1 x ",
    "x  x  y  x  x  d1",
]
BOTTOM = {"f": "res{s}", "x": "bx1_{s}", "y": "bx2_{s}", "c": "bcal_{s}", "d0": "bd0_{s}", "d1": "bd1_{s}"}
SIDES = {"d0": 2.0, "d1": 2.735}


def bottom_net(item, side):
    if item.startswith("u"):
        return f"bu_{side}{item[1]}"
    if item in SIDES and side == "n":
        return "vcm"
    return BOTTOM[item].format(s=side)


def array(d, pins, base):
    rows, columns = len(PLAN) + 2, 2 * len(PLAN[0].split()) + 2
    gap = 2.0
    xs = [k * PITCH_X + (gap if k >= columns // 2 else 0) for k in range(columns)]
    ys = [base + k * PITCH_Y for k in range(rows)]
    centre = (xs[columns // 2 - 1] + UNIT + xs[columns // 2]) / 2
    units = {}
    for row, line in enumerate(reversed(PLAN)):
        for column, item in enumerate(line.split()):
            units[(row + 1, columns // 2 - 1 - column)] = ("p", item)
            units[(row + 1, columns // 2 + column)] = ("n", item)

    # the dummy ring is shorted plate to plate and tied to vss, so no plate floats
    def net_at(row, column):
        return bottom_net(units[(row, column)][1], units[(row, column)][0]) if (row, column) in units else "vss"

    # bottom plates down to met1, one track per net and column
    for column in range(columns):
        nets = sorted({net_at(row, column) for row in range(rows)})
        track = {net: xs[column] + 0.4 + 0.55 * k for k, net in enumerate(nets)}
        for row in range(rows):
            x, y = xs[column], ys[row]
            net = net_at(row, column)
            if (row, column) not in units:
                # the short sits on the outer corner, clear of the summing-node strap in the centre gap
                tab = d.mim(x, y, UNIT)
                short = x + 0.4 if column < columns // 2 else x + UNIT - 0.4
                d.square("via3", short, y + 0.4, 0.2)
                d.via3(short, tab)
                d.box("met4", short - 0.25, tab - 0.25, short + 0.25, y + 0.65)
            else:
                side, item = units[(row, column)]
                tab = d.mim(x, y, SIDES.get(item, UNIT))
                d.top_vias(x, y, SIDES.get(item, UNIT))
            d.via2(track[net], tab)
            d.box("met2", track[net] - 0.16, tab - 0.6, track[net] + 0.16, tab)
            d.via1(track[net], tab - 0.6)
        for net, x in track.items():
            high = max(row for row in range(rows) if net_at(row, column) == net)
            pins.append((x, ys[high] - 1.0 + 0.16, net))

    # top plates: met4 down each column, joined below the first active row and strapped down the centre gap
    # narrow strips keep the summing node off the bottom plates' tabs
    bar = ys[0] + UNIT + 0.29
    for side, first, last, strap in (("p", 1, columns // 2 - 1, -1.1), ("n", columns // 2, columns - 2, 1.1)):
        for column in range(first, last + 1):
            middle = xs[column] + UNIT / 2
            d.box("met4", middle - 0.5, bar, middle + 0.5, ys[rows - 2] + UNIT / 2 + 0.5)
        x = centre + strap
        d.box("met4", min(x, xs[first] + UNIT / 2) - 0.8, bar, max(x, xs[last] + UNIT / 2) + 0.8, bar + 0.8)
        d.box("met4", x - 0.8, base - 2.25, x + 0.8, bar + 0.8)
        top_pin(d, pins, x, base, f"sum{side}")
    return xs[0] - 0.14, xs[-1] + UNIT + 0.14


def top_pin(d, pins, x, base, net):
    """met4 down to met1 below the array, clear of every capm by more than 1.34"""
    d.via3(x, base - 2.0)
    d.box("met3", x - 0.25, base - 2.6, x + 0.25, base - 2.0)
    d.via2(x, base - 2.6)
    d.box("met2", x - 0.16, base - 3.2, x + 0.16, base - 2.6)
    d.via1(x, base - 3.2)
    pins.append((x, base - 3.2 + 0.16, net))


def cmfb_caps(d, pins, x, base):
    """the two common-mode capacitor sets, 2 x 2 to the left of the array"""
    # capm keeps 1.34 from the next plate's met3 on every side
    side, pitch_x, pitch_y = 5.71, 7.2, 7.8
    caps = [("cm_a_out_p", "cm_a"), ("cm_a_out_n", "cm_a"), ("cm_b_out_p", "cm_b"), ("cm_b_out_n", "cm_b")]
    for k, (top, bottom) in enumerate(caps):
        column, row = k % 2, k // 2
        left, y = x + column * pitch_x, base + row * pitch_y
        tab = d.mim(left, y, side, plate=side)
        d.top_vias(left, y, side, plate=side)
        pin_x = left + 0.5 + row
        d.via2(pin_x, tab)
        d.box("met2", pin_x - 0.16, tab - 0.6, pin_x + 0.16, tab)
        d.via1(pin_x, tab - 0.6)
        pins.append((pin_x, tab - 0.6 + 0.16, bottom))
        centre_x, centre_y = left + side / 2, y + side / 2
        strap = centre_x + 0.14 + 1.2 * row
        d.box("met4", centre_x - 0.56, centre_y - 0.56, max(centre_x + 0.54, strap + 0.3), centre_y + 0.54)
        d.box("met4", strap - 0.3, base - 2.25, strap + 0.3, centre_y + 0.54)
        top_pin(d, pins, strap, base, top)
    return x + pitch_x + side


def place(d, pins, devices, x=0.0):
    """devices left to right; a pfet on another well net starts a new well"""
    bulk, start, top = None, x, 0
    for kind, w, l, nf, gate, source, drain, body, lvt in devices:
        if kind == "p" and bulk not in (None, body):
            d.box("nwell", start - 0.4, -0.2, x - 0.2, top + 0.96)
            x += 1.6
            start, top = x, 0
        top = max(top, w / nf)
        x = mos(d, pins, x, kind, w, l, nf, gate, source, drain, body, lvt) + 0.6
        bulk = body
    if kind == "p":
        d.box("nwell", start - 0.4, -0.2, x - 0.2, top + 0.96)
    return x


def nfet(w, l, gate, source, drain, nf=1, lvt=False):
    return ("n", w, l, nf, gate, source, drain, "vss", lvt)


def pfet(w, l, gate, source, drain, nf=1, lvt=False, bulk="vdda"):
    return ("p", w, l, nf, gate, source, drain, bulk, lvt)


def switches(side):
    """sampling and reference switches of one half, in the order of its plates"""
    other = "n" if side == "p" else "p"
    lower, upper = [], []
    for k in range(6):
        plate = f"bu_{side}{k}"
        lower += [nfet(1, 0.15, "phi1du", "u" + side, plate, lvt=True), nfet(0.5, 0.15, "phi1dh", "vcm", plate, lvt=True),
                  nfet(1, 0.15, f"d{other}{k}", "vrefn", plate)]
        upper += [pfet(1, 0.35, "phi1dub", "u" + side, plate, lvt=True), pfet(0.5, 0.35, "phi1dhb", "vcm", plate, lvt=True),
                  pfet(2, 0.35, f"d{side}b{k}", "vrefp", plate, lvt=True)]
    lower += [nfet(4, 0.15, "phi1d", f"x1{side}", f"bx1_{side}"), nfet(2, 0.15, "phi1d", f"x2{side}", f"bx2_{side}")]
    cal_lo, cal_hi = ("cal_lo", "cal_hi_b") if side == "p" else ("cal_hi", "cal_lo_b")
    lower += [nfet(0.5, 0.15, "phi1d", "vcm", f"bcal_{side}", lvt=True), nfet(1, 0.15, cal_lo, "vrefn", f"bcal_{side}")]
    upper += [pfet(0.5, 0.35, "phi1db", "vcm", f"bcal_{side}", lvt=True), pfet(2, 0.35, cal_hi, "vrefp", f"bcal_{side}", lvt=True)]
    if side == "p":
        for k in range(2):
            lower += [nfet(0.5, 0.15, "phi1d", "vcm", f"bd{k}_p", lvt=True), nfet(0.5, 0.15, f"d{k}_lo", "vrefn", f"bd{k}_p")]
            upper += [pfet(0.5, 0.35, "phi1db", "vcm", f"bd{k}_p", lvt=True), pfet(1, 0.35, f"d{k}_hi_b", "vrefp", f"bd{k}_p", lvt=True)]
    return lower, upper


def cmfb(kind):
    """both common-mode sets and the output short; each set senses in one phase and drives in the other"""
    devices = []
    for cap, sense, drive in (("a", "1", "2"), ("b", "2", "1")):
        for phase, source, plate in ((sense, "resp", "out_p"), (sense, "resn", "out_n"), (drive, "vcmo_res", "out_p"),
                                     (drive, "vcmo_res", "out_n")):
            if kind == "n":
                devices.append(nfet(0.5, 0.15, f"phi{phase}d", source, f"cm_{cap}_{plate}", lvt=True))
            else:
                devices.append(pfet(0.5, 0.35, f"phi{phase}db", source, f"cm_{cap}_{plate}", lvt=True))
        for phase, source in ((sense, "ncm"), (drive, "vbcm")):
            if kind == "n":
                devices.append(nfet(0.5, 0.15, f"phi{phase}", source, f"cm_{cap}", lvt=True))
            else:
                devices.append(pfet(0.5, 0.35, f"phi{phase}b", source, f"cm_{cap}", lvt=True))
    if kind == "n":
        devices.append(nfet(1, 0.15, "phi1", "resp", "resn", lvt=True))
    else:
        devices.append(pfet(1, 0.35, "phi1b", "resp", "resn", lvt=True))
    return devices


PORTS = """up un x1p x1n x2p x2n dp0 dp1 dp2 dp3 dp4 dp5 dn0 dn1 dn2 dn3 dn4 dn5 dpb0 dpb1 dpb2 dpb3 dpb4 dpb5
dnb0 dnb1 dnb2 dnb3 dnb4 dnb5 cal_hi cal_hi_b cal_lo cal_lo_b d0_hi_b d0_lo d1_hi_b d1_lo phi1 phi1b phi1d phi1db
phi2 phi2b phi2d phi2db phi1du phi1dub phi1dh phi1dhb vrefp vrefn vcm vcmi vcmo_res ib resp resn vdda vss""".split()


def main(path):
    d = Drawing("residue_amp")
    stack = Stack(d)

    # tail, bias mirrors, input pair and pmos cascodes
    pins = stack.row("ota_pmos")
    x = place(d, pins, [
        pfet(196, 0.5, "ib", "vdda", "tail", nf=98),
        pfet(2, 0.5, "ib", "vdda", "ib"),
        pfet(4, 0.5, "ib", "vdda", "vbn", nf=2),
        pfet(2, 0.5, "vbcm", "vdda", "vbcm"),
        pfet(2, 0.5, "ib", "vdda", "vbnc"),
        pfet(0.7, 1, "vbpc", "vdda", "vbpc"),
    ])
    x = pair(d, pins, x + 1.6, "abbaabbaab", 10, 0.2) + 2.2
    place(d, pins, [
        pfet(108, 0.5, "vbpc", "top_p", "resp", nf=18, bulk="top_p"),
        pfet(108, 0.5, "vbpc", "top_n", "resn", nf=18, bulk="top_n"),
    ], x)

    pins = stack.row("ota_sources")
    place(d, pins, [pfet(136, 0.5, "ncm", "vdda", "top_p", nf=68), pfet(136, 0.5, "ncm", "vdda", "top_n", nf=68)])

    pins = stack.row("ota_nmos")
    place(d, pins, [
        # each sink in two halves, each with its tap, so no finger is 15 um from one
        nfet(92, 0.5, "vbn", "vss", "fold_p", nf=23),
        nfet(92, 0.5, "vbn", "vss", "fold_p", nf=23),
        nfet(70, 0.25, "vbnc", "fold_p", "resp", nf=14),
        nfet(70, 0.25, "vbnc", "fold_n", "resn", nf=14),
        nfet(92, 0.5, "vbn", "vss", "fold_n", nf=23),
        nfet(92, 0.5, "vbn", "vss", "fold_n", nf=23),
        nfet(4, 0.5, "vbn", "vss", "vbn"),
        nfet(1.335, 0.5, "vbn", "vss", "vbcm"),
        nfet(0.42, 0.95, "vbnc", "vss", "vbnc"),
        nfet(2, 0.5, "vbn", "vss", "vbpc"),
    ])

    # common mode, resets and joins
    pins = stack.row("cmfb_nmos")
    place(d, pins, cmfb("n") + [
        nfet(2, 0.15, "phi1", "vcmi", "sump"), nfet(1, 0.15, "phi1", "vcmi", "gp"), nfet(4, 0.15, "phi2", "gp", "sump"),
        nfet(4, 0.15, "phi2", "gn", "sumn"), nfet(1, 0.15, "phi1", "vcmi", "gn"), nfet(2, 0.15, "phi1", "vcmi", "sumn"),
    ])
    pins = stack.row("cmfb_pmos")
    place(d, pins, cmfb("p"))

    # plate switches, p half under the p plates and n mirrored
    p_lower, p_upper = switches("p")
    n_lower, n_upper = switches("n")
    pins = stack.row("plate_nmos")
    place(d, pins, p_lower + [nfet(4, 0.15, "phi2d", "bx1_p", "bx1_n"), nfet(2, 0.15, "phi2d", "bx2_p", "bx2_n")]
          + n_lower[::-1])
    pins = stack.row("plate_pmos")
    place(d, pins, p_upper + n_upper[::-1])

    pins = stack.row("capacitors")
    base = 1.3
    array(d, pins, base)
    cmfb_caps(d, pins, -14.9, base)

    stack.build(PORTS)
    d.write(path)


def picture(gds, png):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.max_hier()
    for layer in ("nwell", "diff", "poly", "met1", "met2", "met3", "capm", "met4"):
        number, datatype = LAYERS[layer]
        props = lay.LayerPropertiesNode()
        props.source = f"{number}/{datatype}"
        props.fill_color = props.frame_color = {
            "nwell": 0x6a7f3f, "diff": 0x2fbf3f, "poly": 0xd02020, "met1": 0x3050ff, "met2": 0xd050d0,
            "met3": 0x20b0b0, "capm": 0xe0e040, "met4": 0xe08020}[layer]
        props.dither_pattern = 1
        view.insert_layer(view.end_layers(), props)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    view.save_image(png, 900, 1000)


if __name__ == "__main__":
    main(sys.argv[1])
    if "--png" in sys.argv:
        picture(sys.argv[1], sys.argv[sys.argv.index("--png") + 1])

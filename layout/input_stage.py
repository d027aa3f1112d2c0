import os
import struct
import sys
import zlib

import klayout.db as db
import klayout.lay as lay

LAYERS = {
    "nwell": (64, 20), "dnwell": (64, 18), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "npc": (95, 20),
    "rpm": (86, 20), "polyres": (66, 13), "capm": (89, 44),
}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# cut size, spacing, least enclosure by either metal, enclosure on two adjacent sides
CUTS = {
    "mcon": (0.17, 0.19, 0.03, 0.06),
    "via": (0.15, 0.17, 0.055, 0.085),
    "via2": (0.2, 0.2, 0.065, 0.085),
    "via3": (0.2, 0.2, 0.065, 0.09),
}
METALS = ["li", "met1", "met2", "met3", "met4"]
CUT_ABOVE = {"li": "mcon", "met1": "via", "met2": "via2", "met3": "via3"}

UNIT_WIDTH, UNIT_LENGTH = 2.85, 16.3
HEAD = 2.08
UNIT_PITCH = UNIT_WIDTH + 0.48

# gate bars stand clear of the other device's finger ends, and their licons 0.235 from p diffusion
GATE_GAP, BAR = 0.34, 0.33


def snap(value):
    return round(value / 0.005) * 0.005


class Drawing:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(db.DBox(x1, y1, x2, y2))
        return x1, y1, x2, y2

    def label(self, metal, text, x, y):
        self.cell.shapes(self.layout.layer(*LABELS[metal])).insert(db.DText(text, snap(x), snap(y)))

    def cuts(self, layer, x1, y1, x2, y2, size, space):
        """fill a box with a centred array of square cuts; returns how many fit"""
        if x2 - x1 < size - 1e-6 or y2 - y1 < size - 1e-6:
            return 0
        pitch = size + space
        across = int((x2 - x1 - size) / pitch + 1e-6) + 1
        up = int((y2 - y1 - size) / pitch + 1e-6) + 1
        left = snap((x1 + x2 - (across - 1) * pitch - size) / 2)
        bottom = snap((y1 + y2 - (up - 1) * pitch - size) / 2)
        for i in range(across):
            for j in range(up):
                self.box(layer, left + i * pitch, bottom + j * pitch, left + i * pitch + size, bottom + j * pitch + size)
        return across * up


def via(drawing, cut, x1, y1, x2, y2, across=None, along=None):
    """cuts of one via layer inside a box that both metals cover, kept across and along from its x and y edges"""
    size, space, least, adjacent = CUTS[cut]
    across = least if across is None else across
    along = adjacent if along is None else along
    if drawing.cuts(cut, x1 + across, y1 + along, x2 - across, y2 - along, size, space) == 0:
        raise ValueError(f"no {cut} fits in ({x1}, {y1}; {x2}, {y2})")


def licon_column(drawing, x, y1, y2):
    """licons centred on x from y1 to y2 under an li strip; returns the strip's ends"""
    count = int((y2 - y1 - 0.17) / 0.34 + 1e-6) + 1
    first = snap((y1 + y2 - (count - 1) * 0.34 - 0.17) / 2)
    for n in range(count):
        drawing.box("licon", x - 0.085, first + n * 0.34, x + 0.085, first + n * 0.34 + 0.17)
    top = first + (count - 1) * 0.34 + 0.17
    drawing.box("li", x - 0.085, first - 0.08, x + 0.085, top + 0.08)
    return first - 0.08, top + 0.08


def mcon_column(drawing, x, y1, y2, width=0.26):
    """mcons along an li column, with a met1 strip over them"""
    count = int((y2 - y1 - 0.17) / 0.36 + 1e-6) + 1
    first = snap((y1 + y2 - (count - 1) * 0.36 - 0.17) / 2)
    for n in range(count):
        drawing.box("mcon", x - 0.085, first + n * 0.36, x + 0.085, first + n * 0.36 + 0.17)
    drawing.box("met1", x - width / 2, first - 0.06, x + width / 2, first + (count - 1) * 0.36 + 0.17 + 0.06)


def contact_row(drawing, x1, x2, y, metal=True):
    """licons along a horizontal strip centred on y, with li and optionally mcons and met1"""
    count = int((x2 - x1 - 0.17) / 0.34 + 1e-6) + 1
    first = snap((x1 + x2 - (count - 1) * 0.34 - 0.17) / 2)
    for n in range(count):
        drawing.box("licon", first + n * 0.34, y - 0.085, first + n * 0.34 + 0.17, y + 0.085)
    last = first + (count - 1) * 0.34 + 0.17
    drawing.box("li", first - 0.08, y - 0.085, last + 0.08, y + 0.085)
    if metal:
        drawing.cuts("mcon", first - 0.02, y - 0.085, last + 0.02, y + 0.085, 0.17, 0.19)
        drawing.box("met1", first - 0.08, y - 0.13, last + 0.08, y + 0.13)
    return first - 0.08, last + 0.08


# transistors

class Row:
    def __init__(self, x, y, width, length, fingers):
        self.x, self.y, self.width, self.length, self.fingers = x, y, width, length, fingers
        self.pitch = 0.29 + length
        self.bars = {}

    def column_x(self, n):
        return snap(self.x + 0.145 + n * self.pitch)

    def finger_x(self, n):
        return snap(self.x + 0.29 + n * self.pitch)

    @property
    def right(self):
        return snap(self.x + len(self.fingers) * self.pitch + 0.29)

    @property
    def top(self):
        return snap(self.y + self.width)


def mos_row(drawing, kind, x, y, width, length, fingers, columns, sides):
    """one diffusion strip of vertical fingers; a "dummy" finger is tied to its outer column"""
    row = Row(x, y, width, length, fingers)
    assert len(columns) == len(fingers) + 1
    drawing.box("diff", x, y, row.right, row.top)

    for n in range(len(columns)):
        low, high = licon_column(drawing, row.column_x(n), y + 0.06, row.top - 0.06)
        mcon_column(drawing, row.column_x(n), low, high)

    bars = {"top": row.top + GATE_GAP + BAR / 2, "bottom": y - GATE_GAP - BAR / 2}
    for device in dict.fromkeys(fingers):
        if device == "dummy":
            continue
        side = sides[device]
        centre = bars[side]
        # every bar spans all working fingers, so a gate can be picked up anywhere along the row
        spots = [n for n, name in enumerate(fingers) if name != "dummy"]
        overhang = max(0.0, 0.135 - length / 2)
        left, right = row.finger_x(spots[0]) - overhang, row.finger_x(spots[-1]) + length + overhang
        drawing.box("poly", left, centre - BAR / 2, right, centre + BAR / 2)
        ends = contact_row(drawing, left + 0.05, right - 0.05, centre)
        drawing.box("npc", left - 0.05, centre - 0.185, right + 0.05, centre + 0.185)
        row.bars[device] = (*ends, centre)

    for n, device in enumerate(fingers):
        finger = row.finger_x(n)
        # a dummy's gate is contacted above its outer column, whose li runs straight up to it
        if device == "dummy":
            outer = n if n == 0 else n + 1
            column = row.column_x(outer)
            centre = bars["top"]
            drawing.box("poly", finger, y - 0.13, finger + length, centre + BAR / 2)
            drawing.box("poly", min(column - 0.135, finger), centre - BAR / 2, max(column + 0.135, finger + length), centre + BAR / 2)
            drawing.box("licon", column - 0.085, centre - 0.085, column + 0.085, centre + 0.085)
            drawing.box("li", column - 0.085, row.top - 0.3, column + 0.085, centre + 0.165)
            drawing.box("npc", column - 0.185, centre - 0.185, column + 0.185, centre + 0.185)
        elif sides[device] == "top":
            drawing.box("poly", finger, y - 0.13, finger + length, bars["top"])
        else:
            drawing.box("poly", finger, bars["bottom"], finger + length, row.top + 0.13)

    implant = {"nfet": "nsdm", "nfet_lvt": "nsdm", "pfet": "psdm"}[kind]
    drawing.box(implant, x - 0.125, y - 0.125, row.right + 0.125, row.top + 0.125)
    if kind == "nfet_lvt":
        drawing.box("lvtn", x - 0.18, y - 0.18, row.right + 0.18, row.top + 0.18)
    return row


def drop(drawing, x, y, top, bottom="met1"):
    """a single-cut via stack centred on (x, y) from met1 or met2 up to top"""
    # an off-grid centre would round the cut's two edges apart and widen it
    x, y = snap(x), snap(y)
    levels = METALS[METALS.index(bottom):METALS.index(top) + 1]
    for lower, upper in zip(levels, levels[1:]):
        cut = CUT_ABOVE[lower]
        size = CUTS[cut][0]
        drawing.box(cut, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
        if lower == "met1":
            drawing.box("met1", x - 0.16, y - 0.13, x + 0.16, y + 0.13)
        drawing.box(upper, x - 0.3, y - 0.3, x + 0.3, y + 0.3)


def centroid_rows(orders, source, drains, fingers):
    """rows of finger pairs in the orders given (for example "ABBA" and "BAAB"), each pair on its own
    drain between two sources, with a dummy at both ends; drains maps each letter to its drain net"""
    assert fingers % (2 * len(orders[0])) == 0, "each letter must stand for an even number of fingers"
    rows = []
    for order in orders:
        names = ["dummy"] + [device for device in order for _ in range(fingers // len(order))] + ["dummy"]
        columns = [source, source]
        for n in range(1, len(names) - 1):
            columns.append(drains[names[n]] if n % 2 == 1 else source)
        columns.append(source)
        rows.append((names, columns))
    return rows


def stacked(kind, width, length, order, devices):
    """single-device rows stacked in the order given (for example "ABBA"); devices maps each letter to
    (fingers, source, drain, gate), and its fingers are shared out over its rows, the earlier rows taking any extra"""
    specs = []
    for n, letter in enumerate(order):
        fingers, source, drain, gate = devices[letter]
        rows = order.count(letter)
        share = fingers // rows + (order[:n].count(letter) < fingers % rows)
        specs += mos(kind, width, length, single_row(letter, share, source, drain), {letter: ("top", gate)})
    return specs


def chain(source, *devices):
    """devices given as (letter, fingers, drain) along one strip between dummies, each starting on the
    source; only the last may have an odd number of fingers"""
    names, columns = ["dummy"], [source, source]
    for letter, fingers, drain in devices:
        names += [letter] * fingers
        columns += [drain if n % 2 == 0 else source for n in range(fingers)]
    return [(names + ["dummy"], columns + columns[-1:])]


def single_row(device, fingers, source, drain):
    """one device of several fingers between dummies, sources and drains alternating"""
    columns = [source] + [source if n % 2 == 0 else drain for n in range(fingers + 1)]
    columns.append(columns[-1])
    return [(["dummy"] + [device] * fingers + ["dummy"], columns)]


# groups

STRAP_PITCH, STRAP_WIDTH = 0.8, 0.5
TAP_GAP = 1.41


def mos(kind, width, length, rows, gates):
    """rows of one transistor size; gates maps each device to (side, net)"""
    return [("mos", kind, width, length, names, columns, gates) for names, columns in rows]


def small(kind, *devices):
    """single-finger devices given as (w, l, drain, gate, source)"""
    return [("small", kind, devices)]


def resistors(*units):
    """res_high_po units given as (top head net, bottom head net, body length)"""
    return [("res", units)]


def beside(rows):
    """mos rows of one size drawn side by side rather than stacked"""
    return [("beside", rows)]


def draw_mos(drawing, x, y, spec, nets=None):
    """a mos_row with its straps inside the fingers, in the order of nets where given"""
    _, kind, width, length, names, columns, gates = spec
    sides = {device: side for device, (side, _) in gates.items()}
    row = mos_row(drawing, kind, x, y + GATE_GAP + BAR, width, length, names, columns, sides)
    nets = nets or list(dict.fromkeys(columns))
    pitch = width / len(nets)
    if pitch < 0.8:
        raise ValueError(f"{len(nets)} straps do not fit in fingers {width} wide")
    straps = []
    for n, net in enumerate(nets):
        centre, strap = row.y + pitch * (n + 0.5), min(0.64, pitch - 0.3)
        for column, name in enumerate(columns):
            if name == net:
                via(drawing, "via", row.column_x(column) - 0.13, centre - strap / 2, row.column_x(column) + 0.13, centre + strap / 2)
        straps.append((net, centre, strap))
    bars = [(net, row.bars[device]) for device, (_, net) in gates.items()]
    return row.top + GATE_GAP + BAR, row.right, straps, bars


def draw_beside(drawing, x, y, spec):
    """rows side by side with a tap column between each two, which keeps wide rows of tall fingers
    within 15 um of a tap (LU.2 and LU.3)"""
    straps, bars = [], []
    # every strip puts each net's strap at the same height, since the straps run across all of them
    nets = list(dict.fromkeys(net for part in spec[1] for net in part[5]))
    for n, part in enumerate(spec[1]):
        if n:
            tap_column(drawing, right + 1.0, y - 1.0, top + 1.0, "n" if part[1] == "pfet" else "p")
            x = right + 2.41
        top, right, part_straps, part_bars = draw_mos(drawing, x, y, part, nets)
        straps += [strap for strap in part_straps if strap not in straps]
        bars += part_bars
    return top, right, straps, bars


def draw_small(drawing, x, y, spec):
    """devices side by side, sources and drains strapped below them and gates above"""
    _, kind, devices = spec
    lower = list(dict.fromkeys(net for _, _, drain, _, source in devices for net in (source, drain)))
    upper = list(dict.fromkeys(gate for _, _, _, gate, _ in devices))
    base = y + len(lower) * STRAP_PITCH + 0.6
    ceiling = base + max(width for width, *_ in devices) + GATE_GAP + BAR + 0.6
    below = {net: y + STRAP_PITCH * (n + 0.5) for n, net in enumerate(lower)}
    above = {net: ceiling + STRAP_PITCH * (n + 0.5) for n, net in enumerate(upper)}
    for width, length, drain, gate, source in devices:
        row = mos_row(drawing, kind, x, base, width, length, ["m"], [source, drain], {"m": "top"})
        for column, net in enumerate((source, drain)):
            at = row.column_x(column)
            # the li of a 0.42 um finger is at its least area, so it is lengthened
            drawing.box("li", at - 0.085, base - 0.1, at + 0.085, base + width + 0.1)
            drawing.box("met1", at - 0.13, below[net] - 0.25, at + 0.13, base + width / 2)
            via(drawing, "via", at - 0.13, below[net] - 0.25, at + 0.13, below[net] + 0.25)
        left, right, centre = row.bars["m"]
        at = (left + right) / 2
        drawing.box("met1", at - 0.13, centre, at + 0.13, above[gate] + 0.25)
        via(drawing, "via", at - 0.13, above[gate] - 0.25, at + 0.13, above[gate] + 0.25)
        x = row.right + 0.7
    straps = [(net, at, STRAP_WIDTH) for net, at in (*below.items(), *above.items())]
    return ceiling + len(upper) * STRAP_PITCH, x - 0.7, straps, []


def draw_res(drawing, x, y, spec):
    """units side by side, every head wired down or up to a strap of its net"""
    units = spec[1]
    lower = list(dict.fromkeys(bottom for _, bottom, _ in units))
    upper = list(dict.fromkeys(top for top, _, _ in units))
    base = y + len(lower) * STRAP_PITCH + 0.6
    height = max(length for *_, length in units) + 2 * HEAD
    ceiling = base + height + 0.6
    below = {net: y + STRAP_PITCH * (n + 0.5) for n, net in enumerate(lower)}
    above = {net: ceiling + STRAP_PITCH * (n + 0.5) for n, net in enumerate(upper)}
    for n, (top, bottom, length) in enumerate(units):
        heads = resistor(drawing, x + n * UNIT_PITCH, base, length)
        for (head_x, head_y), level in zip(heads, (below[bottom], above[top])):
            drawing.box("met1", head_x - 0.5, min(head_y, level - 0.25), head_x + 0.5, max(head_y, level + 0.25))
            via(drawing, "via", head_x - 0.5, level - 0.25, head_x + 0.5, level + 0.25, 0.085, 0.085)
    right = x + (len(units) - 1) * UNIT_PITCH + UNIT_WIDTH
    resistor_implants(drawing, x, base, right, base + height)
    straps = [(net, at, STRAP_WIDTH) for net, at in (*below.items(), *above.items())]
    return ceiling + len(upper) * STRAP_PITCH, right, straps, []


def group(layout, name, ring, body, rows):
    """rows stacked upwards inside a guard ring, every net on a met3 riser at an even x of the cell;
    returns the cell, the risers and the size"""
    drawing = Drawing(layout, name)
    draw = {"mos": draw_mos, "beside": draw_beside, "small": draw_small, "res": draw_res}
    y, right, tops, straps, bars = 1.41, 0, [], [], []
    for spec in rows:
        top, end, row_straps, row_bars = draw[spec[0]](drawing, 1.41, y, spec)
        tops.append(top)
        straps += row_straps
        bars += row_bars
        right = max(right, end)
        y = top + TAP_GAP

    # one riser a net on every second micron; a group too narrow for its risers is widened
    nets = list(dict.fromkeys([net for net, *_ in straps] + [net for net, _ in bars] + [body]))
    end = max(right + 0.2, 2 * len(nets) + 0.3)
    slots = int((end - 0.3) / 2 + 1e-6)
    risers = {net: 2 * (1 + round(n * (slots - 1) / max(1, len(nets) - 1))) for n, net in enumerate(nets)}
    inner = (0.41, 0.41, end + 0.8, tops[-1] + 1.0)
    width, height = inner[2] + 0.41, inner[3] + 0.41

    # a tap strip between rows keeps every diffusion within 15 um of a tap (latch-up rules LU.2 and LU.3)
    implant = "nsdm" if ring == "n" else "psdm"
    for top in tops[:-1]:
        strip = top + 0.5
        drawing.box("tap", inner[0], strip, inner[2], strip + 0.41)
        drawing.box(implant, inner[0], strip - 0.125, inner[2], strip + 0.535)
        contact_row(drawing, inner[0] + 0.2, inner[2] - 0.2, strip + 0.205, metal=False)
        drawing.box("li", inner[0], strip + 0.12, inner[2], strip + 0.29)
        drawing.box("met1", inner[0], strip + 0.06, inner[2], strip + 0.35)
        drawing.cuts("mcon", inner[0] + 0.1, strip + 0.12, inner[2] - 0.1, strip + 0.29, 0.17, 0.19)

    for net, at, strap in straps:
        drawing.box("met2", 1.21, at - strap / 2, end, at + strap / 2)
        drop(drawing, risers[net], at, "met3", "met2")
    for net, (left, right, at) in bars:
        drawing.box("met1", min(left, risers[net] - 0.16), at - 0.13, max(right, risers[net] + 0.16), at + 0.13)
        drop(drawing, risers[net], at, "met3")
    for at in risers.values():
        drawing.box("met3", at - 0.3, 0, at + 0.3, height)
    tap_ring(drawing, *inner, "n" if ring == "n" else "p")
    drop(drawing, risers[body], height - 0.205, "met3")
    if ring == "isolated":
        return isolate(layout, drawing.cell, risers, (width, height))
    return drawing.cell, risers, (width, height)


def isolate(layout, inner, risers, size, margin=6):
    """a p-ringed group set in a deep n-well, whose n-well ring is tapped to vdd; the margin keeps the
    deep n-well 4.5 um from the n-wells of the neighbouring groups (Magic's dnwell spacing)"""
    drawing = Drawing(layout, inner.name + "_isolated")
    drawing.cell.insert(db.DCellInstArray(inner.cell_index(), db.DTrans(db.DVector(margin, margin))))
    x1, y1, x2, y2 = margin, margin, margin + size[0], margin + size[1]

    # the n-well ring reaches 0.45 um past the deep n-well and 1.08 um inside it (nwell.5 and nwell.6)
    drawing.box("dnwell", x1 - 2.08, y1 - 2.08, x2 + 2.08, y2 + 2.08)
    for side in ((x1 - 2.53, y1 - 2.53, x1 - 1.0, y2 + 2.53), (x2 + 1.0, y1 - 2.53, x2 + 2.53, y2 + 2.53),
                 (x1 - 1.0, y1 - 2.53, x2 + 1.0, y1 - 1.0), (x1 - 1.0, y2 + 1.0, x2 + 1.0, y2 + 2.53)):
        drawing.box("nwell", *side)
    tap_ring(drawing, x1 - 1.69, y1 - 1.69, x2 + 1.69, y2 + 1.69, "n", well=False)

    risers = {net: at + margin for net, at in risers.items()}
    for at in risers.values():
        drawing.box("met3", at - 0.3, 0, at + 0.3, margin)
    drop(drawing, risers["vdd"], y1 - 1.895, "met3")
    return drawing.cell, risers, (size[0] + 2 * margin, size[1] + 2 * margin)


# capacitor

def capacitor(layout, name, width, length, top, bottom):
    """a cap_mim_m3_1 whose plates come down to the cell's lower edge on met3 risers"""
    drawing = Drawing(layout, name)
    x, y = 1.6, 2.8
    drawing.box("capm", x, y, x + width, y + length)
    drawing.box("met3", x - 0.2, y - 0.2, x + width + 0.2, y + length + 0.2)
    drawing.box("met4", x + 0.195, y + 0.195, x + width - 0.195, y + length - 0.195)
    drawing.cuts("via3", x + 0.4, y + 0.4, x + width - 0.4, y + 1.2, 0.2, 0.2)
    plate, finger = 4.0, 6.0
    drawing.box("met3", plate - 0.3, 0, plate + 0.3, y)
    # the top plate's riser stays 1.34 um from capm (Magic's capm.11)
    drawing.box("met4", finger - 0.3, 0.6, finger + 0.3, y + 1.0)
    drop(drawing, finger, 0.9, "met4", "met3")
    drawing.box("met3", finger - 0.3, 0, finger + 0.3, 1.2)
    return drawing.cell, {bottom: plate, top: finger}, (x + width + 1.6, y + length + 1.6)


# taps and rings

def tap_ring(drawing, x1, y1, x2, y2, kind, width=0.41, well=True):
    """a tap ring whose inner edge is the box given, contacted to li and met1 all round"""
    implant, well = ("psdm", None) if kind == "p" else ("nsdm", "nwell" if well else None)
    outer = (x1 - width, y1 - width, x2 + width, y2 + width)
    for side in ((outer[0], outer[1], x1, outer[3]), (x2, outer[1], outer[2], outer[3]),
                 (x1, outer[1], x2, y1), (x1, y2, x2, outer[3])):
        drawing.box("tap", *side)
    middle = width / 2
    licon_column(drawing, x1 - middle, y1 - middle + 0.2, y2 + middle - 0.2)
    licon_column(drawing, x2 + middle, y1 - middle + 0.2, y2 + middle - 0.2)
    contact_row(drawing, x1 - middle + 0.2, x2 + middle - 0.2, y1 - middle, metal=False)
    contact_row(drawing, x1 - middle + 0.2, x2 + middle - 0.2, y2 + middle, metal=False)
    for metal in ("li", "met1"):
        for side in ((outer[0], outer[1], x1, outer[3]), (x2, outer[1], outer[2], outer[3]),
                     (x1, outer[1], x2, y1), (x1, y2, x2, outer[3])):
            drawing.box(metal, *side)
    for side in ((outer[0], outer[1] + 0.1, x1, outer[3] - 0.1), (x2, outer[1] + 0.1, outer[2], outer[3] - 0.1)):
        drawing.cuts("mcon", side[0] + 0.12, side[1], side[2] - 0.12, side[3], 0.17, 0.19)
    for side in ((x1 + 0.2, outer[1], x2 - 0.2, y1), (x1 + 0.2, y2, x2 - 0.2, outer[3])):
        drawing.cuts("mcon", side[0], side[1] + 0.12, side[2], side[3] - 0.12, 0.17, 0.19)
    for side in ((outer[0], outer[1], x1, outer[3]), (x2, outer[1], outer[2], outer[3]),
                 (x1, outer[1], x2, y1), (x1, y2, x2, outer[3])):
        drawing.box(implant, side[0] - 0.125, side[1] - 0.125, side[2] + 0.125, side[3] + 0.125)
    if well:
        drawing.box(well, outer[0] - 0.18, outer[1] - 0.18, outer[2] + 0.18, outer[3] + 0.18)
    return outer


def tap_column(drawing, x, y1, y2, kind, width=0.41):
    """a contacted tap strip from y1 to y2, with li but no met1, so gate wires can cross it"""
    drawing.box("tap", x, y1, x + width, y2)
    drawing.box("nsdm" if kind == "n" else "psdm", x - 0.125, y1, x + width + 0.125, y2)
    licon_column(drawing, x + width / 2, y1 + 0.2, y2 - 0.2)
    drawing.box("li", x + width / 2 - 0.085, y1, x + width / 2 + 0.085, y2)


# resistors

def resistor(drawing, x, y, length=UNIT_LENGTH):
    """one res_high_po unit standing on (x, y), its body 2.85 wide; returns the two head centres"""
    total = length + 2 * HEAD
    drawing.box("poly", x, y, x + UNIT_WIDTH, y + total)
    drawing.box("polyres", x, y + HEAD, x + UNIT_WIDTH, y + HEAD + length)
    low, high = y + HEAD, y + HEAD + length
    heads = []
    # slotted licons 0.19 by 2.0 are the only contact that the kit allows on this resistor
    for slot, li in (((y + 0.08, low), (y, low + 0.08)), ((high, high + 2.0), (high - 0.08, high + HEAD))):
        for n in range(4):
            left = x + 0.265 + n * 0.71
            drawing.box("licon", left, slot[0], left + 0.19, slot[1])
        drawing.box("li", x, li[0], x + UNIT_WIDTH, li[1])
        drawing.cuts("mcon", x + 0.06, li[0] + 0.1, x + UNIT_WIDTH - 0.06, li[1] - 0.1, 0.17, 0.19)
        drawing.box("met1", x + 0.02, li[0] + 0.055, x + UNIT_WIDTH - 0.02, li[1] - 0.055)
        heads.append((x + UNIT_WIDTH / 2, (li[0] + li[1]) / 2))
    return heads


def resistor_implants(drawing, x1, y1, x2, y2):
    """the marker and implant layers over units whose poly spans the box given"""
    drawing.box("rpm", x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)
    drawing.box("psdm", x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)
    drawing.box("npc", x1 - 0.095, y1 - 0.095, x2 + 0.095, y2 + 0.095)


# channel

# the channel between the conveyor's rows, two tracks to a slot (met2 and met4), from the bottom
TRACKS = ["vss", "vdd", "xf", "xs", "xm", "z", "y", "vref", "nb", "pb", "pd", "pdb", "tn", "ft1", "ft2", "tp",
          "fb1", "fb2", "sw", "vsw", "dl", "sum", "vcp", "vcn", "cz", "cx", "drive", "gn", "pa", "zp", "na", "zn",
          "vpc", "vnc", "vzp", "vzn", "cr", "cn", "dab", "vab", "vta"]


def track(net):
    slot = TRACKS.index(net)
    return 0.8 + slot // 2, ("met2", "met4")[slot % 2]


def stub(drawing, at, end, net, floor=0.0):
    """a met3 riser from end to the track of net, whose channel floor is at floor, dropped onto a piece of it"""
    level, metal = track(net)
    level += floor
    drawing.box("met3", at - 0.3, min(end, level - 0.3), at + 0.3, max(end, level + 0.3))
    drop(drawing, at, level, *(("met3", "met2") if metal == "met2" else ("met4", "met3")))
    drawing.box(metal, at - 0.4, level - 0.25, at + 0.4, level + 0.25)


def landing(unit, width):
    """x of a riser onto the network at a unit counted from the left, on an even x of the stage, whose
    axis is the network's middle"""
    origin = snap(-width / 2)
    return 2 * round((origin + 1.41 + unit * UNIT_PITCH + UNIT_WIDTH / 2) / 2)


# resistor network

# units left to right, with p and n the two r1 strings and a and b the two r2 strings.
# r1 and r2 are both centred, though p and n alone sit 0.1 unit either side of the middle
NETWORK = ["dummy", "n", "a", "b", "p", "p", "n", "p", "a", "b", "b", "a", "n", "p", "n", "n", "b", "a", "p", "dummy"]

# wires between heads as (net, side, level, units), with levels counted outwards from the row.
# a unit of -1 or len(NETWORK) runs the wire on to the ring on that side
NETWORK_WIRES = [
    ("r1n4", "top", 0, [1, 6]), ("xm", "top", 0, [8, 9, 10, 11]), ("r1n2", "top", 0, [12, 14]),
    ("r1p2", "top", 1, [5, 7]), ("r1p4", "top", 1, [13, 18]),
    ("xp", "top", 2, [-1, 2, 3]), ("xn", "top", 2, [16, 17, 20]),
    ("zp", "top", 3, [-1, 4]), ("zn", "top", 3, [15, 20]),
    ("r1p1", "bottom", 0, [4, 5]), ("r1n3", "bottom", 0, [6, 12]), ("r1n1", "bottom", 0, [14, 15]),
    ("r2a1", "bottom", 1, [2, 8]), ("r2b3", "bottom", 1, [10, 16]),
    ("r2b1", "bottom", 2, [3, 9]), ("r2a3", "bottom", 2, [11, 17]),
    ("r1p3", "bottom", 3, [7, 13]),
    ("vref", "bottom", 4, [-1, 1, 18, 20]),
]
WIRE_WIDTH, WIRE_PITCH = 1.2, 1.6
NETWORK_PINS = ["zp", "zn", "xp", "xn", "vref", "xm"]

# the conveyors' shared nets land on the network's wires at these units, counted from the left
SHARED_LANDINGS = [("xm", 8.5), ("vref", 9.5), ("vss", 10.5)]


def input_network(layout):
    """both r1 strings and r2 in one row inside a p ring; returns the cell, its wires and the size of its ring"""
    drawing = Drawing(layout, "input_network")
    top_levels = 1 + max(level for _, side, level, _ in NETWORK_WIRES if side == "top")
    bottom_levels = 1 + max(level for _, side, level, _ in NETWORK_WIRES if side == "bottom")
    height = UNIT_LENGTH + 2 * HEAD
    row_y = 0.41 + 1.0 + bottom_levels * WIRE_PITCH
    heads = [resistor(drawing, 1.41 + n * UNIT_PITCH, row_y) for n in range(len(NETWORK))]
    right = 1.41 + (len(NETWORK) - 1) * UNIT_PITCH + UNIT_WIDTH
    resistor_implants(drawing, 1.41, row_y, right, row_y + height)
    ring = tap_ring(drawing, 0.41, 0.41, right + 1.0, row_y + height + top_levels * WIRE_PITCH + 1.0, "p")

    wires = {}
    for net, side, level, units in NETWORK_WIRES:
        if side == "top":
            centre = row_y + height + 0.2 + level * WIRE_PITCH + WIRE_WIDTH / 2
        else:
            centre = row_y - 0.2 - level * WIRE_PITCH - WIRE_WIDTH / 2
        spots = [heads[unit][0 if side == "bottom" else 1] for unit in units if 0 <= unit < len(NETWORK)]
        left = 0.81 if units[0] < 0 else spots[0][0] - 0.6
        end = right + 0.6 if units[-1] >= len(NETWORK) else spots[-1][0] + 0.6
        drawing.box("met2", left, centre - WIRE_WIDTH / 2, end, centre + WIRE_WIDTH / 2)
        for head_x, head_y in spots:
            drawing.box("met1", head_x - 0.5, min(head_y, centre - WIRE_WIDTH / 2), head_x + 0.5, max(head_y, centre + WIRE_WIDTH / 2))
            via(drawing, "via", head_x - 0.5, centre - WIRE_WIDTH / 2, head_x + 0.5, centre + WIRE_WIDTH / 2, 0.085, 0.085)
        wires[net] = centre

    # dummies tie to the ring at both heads
    for unit, edge in ((0, ring[0] + 0.2), (len(NETWORK) - 1, ring[2] - 0.2)):
        for head_x, head_y in heads[unit]:
            drawing.box("met1", min(edge, head_x), head_y - 0.8, max(edge, head_x), head_y + 0.8)
    wires["vss"] = ring[3] - 0.205

    # pins
    for net, side, level, units in NETWORK_WIRES:
        if net in NETWORK_PINS:
            spots = [unit for unit in units if 0 <= unit < len(NETWORK)]
            at = 1.41 + (spots[0] + spots[-1]) / 2 * UNIT_PITCH + UNIT_WIDTH / 2
            drawing.label("met2", net, at, wires[net])
    drawing.label("met1", "vss", ring[2] / 2, wires["vss"])

    # risers of the nets that both conveyors share, up to their tracks in the channel above the ring
    origin = snap(-ring[2] / 2)
    for net, unit in SHARED_LANDINGS:
        at = landing(unit, ring[2]) - origin
        drop(drawing, at, wires[net], "met3", "met1" if net == "vss" else "met2")
        stub(drawing, at, wires[net], net, ring[3])
    return drawing.cell, wires, (ring[2], ring[3])


# conveyor, drawn for the p side and mirrored for the n side

CONVEYOR_GROUPS = {
    "input_nmos": ("p", "vss", mos("nfet_lvt", 15, 2, centroid_rows(("ABBA", "BAAB"), "tn", {"A": "ft1", "B": "ft2"}, 8),
                                   {"A": ("top", "xs"), "B": ("bottom", "y")})),
    "input_pmos": ("n", "tp", mos("pfet", 28, 0.25, centroid_rows(("ABBA",), "tp", {"A": "fb1", "B": "fb2"}, 40),
                                  {"A": ("top", "xs"), "B": ("bottom", "y")})),
    "tail_switch": ("n", "tp", mos("pfet", 25, 0.25, single_row("M", 8, "tp", "sw"), {"M": ("top", "vsw")})),
    # four narrow strips keep every finger of the long devices within reach of a tap
    "load": ("n", "vdd", beside(mos("pfet", 49.5, 2.8, centroid_rows(("AB", "BA", "BA", "AB"), "vdd", {"A": "ft1", "B": "ft2"}, 4),
                                    {"A": ("top", "pb"), "B": ("bottom", "pb")}))),
    "output_pmos": ("n", "vdd", mos("pfet", 10, 1, centroid_rows(("ABBAA", "BAABB"), "vdd", {"A": "pa", "B": "zp"}, 10),
                                    {"A": ("top", "drive"), "B": ("bottom", "drive")})
                    + mos("pfet", 12.5, 1, single_row("M", 1, "vdd", "dab"), {"M": ("top", "drive")})),
    "output_cascode_pmos": ("n", "vdd", stacked("pfet", 10, 0.25, "ABBA",
                                                {"A": (10, "pa", "xf", "vpc"), "B": (10, "zp", "z", "vzp")})
                            + mos("pfet", 10, 0.25, single_row("M", 2, "cr", "vpc"), {"M": ("top", "vpc")})
                            + mos("pfet", 4.5, 0.25, single_row("M", 1, "pa", "vzp"), {"M": ("top", "vzp")})),
    "cascode_pmos": ("n", "vdd", mos("pfet", 10, 0.5, single_row("M", 6, "ft1", "dl"), {"M": ("top", "vcp")})
                     + mos("pfet", 10, 0.5, single_row("M", 6, "ft2", "sum"), {"M": ("top", "vcp")})),
    "bias_pmos": ("n", "vdd", mos("pfet", 13, 1, single_row("M", 8, "vdd", "tp"), {"M": ("top", "pb")})
                  + mos("pfet", 10, 1, [(["dummy", "A", "B", "dummy"], ["vsw", "vsw", "vdd", "vcn", "vcn"])],
                        {"A": ("top", "pb"), "B": ("bottom", "pb")})
                  + mos("pfet", 10, 1, chain("vdd", ("A", 2, "vab"), ("B", 1, "vnc")),
                        {"A": ("top", "pb"), "B": ("bottom", "pb")})),
    "small_pmos": ("n", "vdd", small("pfet", (1, 1, "vcp", "vcp", "vdd"), (2, 0.15, "drive", "pdb", "vdd"),
                                     (8, 2, "vzn", "pb", "vdd"))),
    # five finger pairs each cannot share two rows evenly, so this quad is centred across and 0.2 rows apart in height
    "output_nmos": ("p", "vss", mos("nfet", 10, 1, centroid_rows(("ABBAA", "BAABB"), "vss", {"A": "na", "B": "zn"}, 10),
                                    {"A": ("top", "gn"), "B": ("bottom", "gn")})
                    + mos("nfet_lvt", 9, 1, single_row("M", 12, "gn", "vdd"), {"M": ("top", "vab")})
                    + mos("nfet", 10, 1, single_row("M", 4, "vss", "vta"), {"M": ("top", "vta")})
                    + mos("nfet_lvt", 10, 1, single_row("M", 2, "vta", "vab"), {"M": ("top", "vab")})
                    + mos("nfet_lvt", 10, 1, single_row("M", 1, "vss", "cn"), {"M": ("top", "cn")})
                    + mos("nfet", 2.5, 0.5, chain("vss", ("A", 16, "gn"), ("B", 1, "dab")),
                          {"A": ("top", "dab"), "B": ("bottom", "dab")})),
    "output_cascode_nmos": ("p", "vss", stacked("nfet", 10, 0.25, "ABBA",
                                                {"A": (5, "na", "xf", "vnc"), "B": (5, "zn", "z", "vzn")})
                            + mos("nfet", 10, 0.25, single_row("M", 1, "cn", "vnc"), {"M": ("top", "vnc")})
                            + mos("nfet", 4.6, 0.25, single_row("M", 1, "na", "vzn"), {"M": ("top", "vzn")})),
    "sink": ("p", "vss", mos("nfet", 7, 2, centroid_rows(("ABBA",), "vss", {"A": "fb1", "B": "fb2"}, 8),
                             {"A": ("top", "dl"), "B": ("bottom", "dl")})
             + mos("nfet", 10, 0.5, single_row("M", 3, "fb1", "dl"), {"M": ("top", "vcn")})
             + mos("nfet", 10, 0.5, single_row("M", 3, "fb2", "sum"), {"M": ("top", "vcn")})
             + mos("nfet_lvt", 10, 0.5, single_row("M", 24, "drive", "vdd"), {"M": ("top", "sum")})),
    "bias_nmos": ("p", "vss", mos("nfet", 10, 2, single_row("M", 4, "vss", "drive"), {"M": ("top", "nb")})
                  + mos("nfet", 7, 2, single_row("M", 2, "vss", "sw"), {"M": ("top", "sw")})
                  + mos("nfet", 5.05, 2, single_row("M", 2, "vss", "tn"), {"M": ("top", "sw")})),
    "small_nmos": ("p", "vss", small("nfet", (1, 0.15, "sum", "pd", "vss"), (1, 0.15, "gn", "pd", "vss"),
                                     (1, 0.15, "vab", "pd", "vss"))
                   + small("nfet", (0.42, 2, "tn", "nb", "vss"), (2, 2, "vcp", "nb", "vss"), (0.6, 2, "vcn", "vcn", "vss"),
                           (0.84, 2, "vzp", "nb", "vss"), (2, 2, "vpc", "nb", "vss"))
                   + small("nfet_lvt", (4, 1, "vsw", "vsw", "vss"))),
    "cascode_reference": ("isolated", "cr", small("nfet_lvt", (10, 1, "vdd", "vdd", "cr"))),
    "compensation": ("p", "vss", resistors(("vss", "vss", UNIT_LENGTH), ("sum", "cz", UNIT_LENGTH), ("sum", "cx", 8),
                                           ("vss", "vss", UNIT_LENGTH))),
}
CAPACITORS = {"miller": (48, 48, "cz", "vss"), "cross_miller": (44.5, 44.5, "cx", "xm"),
              "cascode_decoupling_p": (22, 22, "vpc", "vdd"), "cascode_decoupling_n": (22, 22, "vnc", "vss"),
              "class_ab_decoupling": (22, 22, "vab", "vss")}

# each row from the middle outwards; the network stands in the middle of the lower row
LOWER = ["output_pmos", "output_cascode_pmos", "output_nmos", "output_cascode_nmos", "sink", "cross_miller", "bias_pmos",
         "input_nmos", "cascode_pmos", "small_pmos", "cascode_decoupling_p"]
UPPER = ["compensation", "miller", "load", "input_pmos", "bias_nmos", "small_nmos", "tail_switch", "cascode_decoupling_n",
         "class_ab_decoupling", "cascode_reference"]
GAP = 2.0

PINS = ["vdd", "vss", "y", "xf", "xs", "xm", "z", "vref", "nb", "pb", "pd", "pdb"]
SHARED = ["vdd", "vss", "vref", "nb", "pb", "pd", "pdb", "xm"]

# the p conveyor's own risers land on the network's wires at these units, counted from the left, and the
# mirror n conveyor's at the mirror units. the sense riser lands between the heads of the two r2 strings and
# the force riser beside them, so the two meet only at r2's own terminal
LANDINGS = [("xs", "xp", 2.5), ("xf", "xp", 1.0), ("z", "zp", 3.5)]


def conveyor(layout, wires, size):
    """one conveyor, its groups in two rows about a channel of tracks, with a bay in the lower row for half
    the network of the size given; returns the cell and the ends of its pin tracks"""
    drawing = Drawing(layout, "conveyor")
    cells = {name: group(layout, name, *spec) for name, spec in CONVEYOR_GROUPS.items()}
    cells |= {name: capacitor(layout, name, *spec) for name, spec in CAPACITORS.items()}
    width, height = size
    channel = (len(TRACKS) + 1) // 2 + 0.6
    risers = {}

    # rows of groups, the lower on even x and the upper on odd x, so that their risers never meet in the channel.
    # every cell turns its riser ends to the channel, so the lower row is flipped
    for names, parity, edge, y, turn in ((LOWER, 0, -width / 2 - GAP, 0, db.DTrans.M0),
                                         (UPPER, 1, -GAP / 2, channel, db.DTrans.R0)):
        for name in names:
            cell, nets, (size_x, _) = cells[name]
            x = 2 * ((edge - size_x - parity) // 2) + parity
            drawing.cell.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(turn, db.DVector(x, y))))
            for net, at in nets.items():
                risers.setdefault(net, []).append((x + at, y))
            edge = x - GAP

    # landings on the network's wires
    for net, wire, unit in LANDINGS:
        at, level = landing(unit, width), wires[wire] - height
        # the pad lies inside the network's wire, and lets the cell pass DRC alone
        drawing.box("met2", at - 0.3, level - 0.3, at + 0.3, level + 0.3)
        drop(drawing, at, level, "met3", "met2")
        risers[net].append((at, level))

    # tracks, with a stub from each riser; a shared track runs on past the axis to meet its mirror
    # a shared pin that no device uses (vref) is only a piece of track at the axis, where the network's riser lands
    ends = {}
    for net in SHARED:
        risers.setdefault(net, [])
    for net, spots in risers.items():
        if len(spots) < 2 and net not in PINS:
            continue
        level, metal = track(net)
        for at, end in spots:
            stub(drawing, at, end, net)
        spread = [at for at, _ in spots] or [0.0]
        left, right = min(spread) - 0.4, max(spread) + 0.4
        if net in SHARED:
            right = max(right, 0.4)
        drawing.box(metal, left, level - 0.25, right, level + 0.25)
        if net in PINS:
            drawing.label(metal, net, (left + right) / 2, level)
            ends[net] = (left, right)
    missing = set(PINS) - set(ends)
    if missing:
        raise ValueError(f"no track for the pins {sorted(missing)}")
    return drawing.cell, ends


# pins of the stage on the p conveyor's tracks and the n conveyor's mirror ones
STAGE_PINS = {"y": ("yp", "yn"), "z": ("zp", "zn"), "xf": ("xp", "xn")} | {net: (net,) for net in SHARED[:-1]}


def input_stage(layout):
    """two conveyors, the n one mirrored, with the network in the bay between them"""
    network, wires, (width, height) = input_network(layout)
    unit, ends = conveyor(layout, wires, (width, height))
    drawing = Drawing(layout, "input_stage")

    # the network's ring top is the channel's floor
    for cell, x, y, turn in ((network, snap(-width / 2), -height, db.DTrans.R0), (unit, 0, 0, db.DTrans.R0),
                             (unit, 0, 0, db.DTrans.M90)):
        drawing.cell.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(turn, db.DVector(x, y))))
    for net, (left, right) in ends.items():
        level, metal = track(net)
        for sign, name in zip((1, -1), STAGE_PINS.get(net, ())):
            drawing.label(metal, name, sign * (left + right) / 2, level)
    return drawing.cell


def picture(gds, png):
    """a picture of the layout, whose PNG text names this script"""
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 1600, 420)
    text = b"Software\0layout/input_stage.py"
    chunk = struct.pack(">I", len(text)) + b"tEXt" + text + struct.pack(">I", zlib.crc32(b"tEXt" + text))
    with open(png, "rb") as file:
        data = file.read()
    with open(png, "wb") as file:
        file.write(data[:33] + chunk + data[33:])


def leaf_conveyor(layout):
    # the conveyor lands on the network's wires, so the network is drawn aside for its size and wires
    _, wires, size = input_network(db.Layout())
    return conveyor(layout, wires, size)[0]


CELLS = {"conveyor": leaf_conveyor, "input_network": lambda layout: input_network(layout)[0], "input_stage": input_stage}


def main(name, path, png=None):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = CELLS[name](layout)
    layout.write(path)
    box = cell.dbbox()
    print(f"{name}: {box.width():.2f} um x {box.height():.2f} um, {box.width() * box.height():,.0f} um2")
    if png:
        picture(path, png)


# python3 layout/input_stage.py conveyor build/gds/conveyor.gds
# python3 layout/input_stage.py input_stage build/plots/input_stage.gds doc/input_stage.png
if __name__ == "__main__":
    main(*sys.argv[1:])

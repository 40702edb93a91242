# ----------------------------------------------------------------------------
# core.py   Drawn LO quad and IF amplifier cells
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import klayout.db as db

# ----------------------------------------------------------------------------
# Kit layers and rules (nm)
# ----------------------------------------------------------------------------

LAYERS = {
    "diff":    (65, 20),
    "tap":     (65, 44),
    "poly":    (66, 20),
    "polyres": (66, 13),
    "licon":   (66, 44),
    "npc":     (95, 20),
    "nsdm":    (93, 44),
    "psdm":    (94, 20),
    "lvtn":    (125, 44),
    "rpm":     (86, 20),
    "li":      (67, 20),
    "mcon":    (67, 44),
    "m1":      (68, 20),
    "via1":    (68, 44),
    "m2":      (69, 20),
    "via2":    (69, 44),
    "m3":      (70, 20),
    "via3":    (70, 44),
    "m4":      (71, 20),
    "capm":    (89, 44),
    "outline": (235, 4),
}
PIN_PURPOSE   = 16
LABEL_PURPOSE = 5

METALS = ["li", "m1", "m2", "m3", "m4"]
CUTS   = {                      # cut, size, space, inset from the metals around it
    "li": ("mcon", 170, 190, 60),
    "m1": ("via1", 150, 170, 85),
    "m2": ("via2", 200, 200, 85),
    "m3": ("via3", 200, 200, 90),
}

STRIP      = 310                # source or drain strip, one licon column
GATE_GAP   = 340                # diffusion edge to gate bar
BAR        = 330                # gate bar and dummy pad height
GATE_END   = 130                # poly past the diffusion
TRACK_GAP  = 300
GROUP_GAP  = 600                # diffusion break inside a row
TAP        = 410                # tap strip width
ROW_RISE   = 1340               # tap edge to a row's diffusion, past its lower strap
HEAD       = 2080               # poly resistor end, holding a 2 um licon
RES_GAP    = 500                # between resistor stripes
RES_TAP    = 500                # resistor poly to its tap column
WIRE       = 1000               # m2 channel lines and m3 risers
WIRE_GAP   = 600


def snap(value):
    return value // 5 * 5


# ----------------------------------------------------------------------------
# Drawing primitives
# ----------------------------------------------------------------------------

class Sheet:

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)

    def layer(self, name, purpose=None):
        number, datatype = LAYERS[name]
        return self.layout.layer(number, datatype if purpose is None else purpose)

    def box(self, name, x0, y0, x1, y1):
        self.cell.shapes(self.layer(name)).insert(db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def cuts(self, name, x0, y0, x1, y1, size, space):
        """A centred array of square cuts inside the box; at least one cut."""
        def places(low, high):
            count = max(1, (high - low + space) // (size + space))
            start = snap(low + (high - low - count * size - (count - 1) * space) // 2)
            return [start + index * (size + space) for index in range(count)]
        for x in places(x0, x1):
            for y in places(y0, y1):
                self.box(name, x, y, x + size, y + size)

    def stack(self, x0, y0, x1, y1, low, high):
        """Metal on every level from low to high over the box, joined by cut arrays."""
        levels = METALS[METALS.index(low):METALS.index(high) + 1]
        for metal in levels:
            self.box(metal, x0, y0, x1, y1)
        for metal in levels[:-1]:
            cut, size, space, inset = CUTS[metal]
            self.cuts(cut, x0 + inset, y0 + inset, x1 - inset, y1 - inset, size, space)

    def riser(self, x, y0, y1, width=WIRE):
        self.box("m3", x - width // 2, y0, x + width // 2, y1)

    def pin(self, metal, x0, y0, x1, y1, name):
        self.box(metal, x0, y0, x1, y1)
        self.cell.shapes(self.layer(metal, PIN_PURPOSE)).insert(db.Box(x0, y0, x1, y1))
        self.cell.shapes(self.layer(metal, LABEL_PURPOSE)).insert(db.Text(name, db.Trans((x0 + x1) // 2, (y0 + y1) // 2)))

    def write(self, path):
        bbox = self.cell.bbox()
        self.box("outline", bbox.left, bbox.bottom, bbox.right, bbox.top)
        self.layout.write(str(path))


def tap_strip(sheet, x0, y0, x1, y1):
    """ptap with li and m1 over the box, its cuts clear of the short ends."""
    for name in ["tap", "li", "m1"]:
        sheet.box(name, x0, y0, x1, y1)
    sheet.box("psdm", x0 - 125, y0 - 125, x1 + 125, y1 + 125)
    across, along = (120, 200) if x1 - x0 > y1 - y0 else (200, 120)
    for cut in ["licon", "mcon"]:
        sheet.cuts(cut, x0 + across, y0 + along, x1 - across, y1 - along, 170, 330)


def tap_ring(sheet, x0, y0, x1, y1):
    """ptap ring around the inner box; returns the outer box."""
    tap_strip(sheet, x0 - TAP, y0 - TAP, x1 + TAP, y0)
    tap_strip(sheet, x0 - TAP, y1, x1 + TAP, y1 + TAP)
    tap_strip(sheet, x0 - TAP, y0, x0, y1)
    tap_strip(sheet, x1, y0, x1 + TAP, y1)
    return x0 - TAP, y0 - TAP, x1 + TAP, y1 + TAP


# ----------------------------------------------------------------------------
# MOS finger row
# ----------------------------------------------------------------------------

class Row:
    """nfet fingers in one row, in groups of shared diffusion.

    Each group is (strips, gates): the net of every source or drain strip and
    of every finger between them. A finger whose gate and both strips are one
    net is a dummy, tied in li to the outer strip. bars gives the side (top or
    bottom) where each real gate net is strapped.
    """

    def __init__(self, sheet, x, y, width, length, groups, bars, lvt=False):
        self.sheet, self.y, self.width, self.length, self.bars = sheet, y, width, length, bars
        self.pitch = STRIP + length
        self.strips, self.fingers = [], []
        left = x
        for index, (strips, gates) in enumerate(groups):
            assert len(strips) == len(gates) + 1
            for position, net in enumerate(strips):
                self.strips.append((net, left + position * self.pitch))
            for position, net in enumerate(gates):
                dummy = net == strips[position] == strips[position + 1]
                self.fingers.append((net, left + STRIP + position * self.pitch, index, dummy, position))
            right = left + len(gates) * self.pitch + STRIP
            sheet.box("diff", left, y, right, y + width)
            left = right + GROUP_GAP
        self.left, self.right = x, right

        self._strips()
        self._gates(groups)
        sheet.box("nsdm", self.left - 125, y - 125, self.right + 125, y + width + 125)
        if lvt:
            sheet.box("lvtn", self.left + STRIP - 180, y - 180, self.right - STRIP + 180, y + width + 180)

    @staticmethod
    def span(count, length):
        """Width of one group of count fingers."""
        return count * (STRIP + length) + STRIP

    def band(self, side):
        """Height of the gate bars and dummy pads on one side."""
        if side == "top":
            return self.y + self.width + GATE_GAP, self.y + self.width + GATE_GAP + BAR
        return self.y - GATE_GAP - BAR, self.y - GATE_GAP

    def top(self):
        return self.y + self.width + GATE_GAP + BAR + 70

    def bottom(self):
        return self.y - GATE_GAP - BAR - 70

    def strap(self, net):
        """The m1 strap of a gate net."""
        low, high = self.straps[net]
        bottom, top = self.band(self.bars[net])
        return (low, bottom, high, top + 70) if self.bars[net] == "top" else (low, bottom - 70, high, top)

    def _strips(self):
        sheet, y0, y1 = self.sheet, self.y, self.y + self.width
        for _, left in self.strips:
            centre = left + STRIP // 2
            sheet.cuts("licon", centre - 85, y0 + 100, centre + 85, y1 - 100, 170, 170)
            sheet.box("li", centre - 85, y0 + 20, centre + 85, y1 - 20)
            sheet.cuts("mcon", centre - 85, y0 + 100, centre + 85, y1 - 100, 170, 190)
            sheet.box("m1", centre - 130, y0, centre + 130, y1)

    def _gates(self, groups):
        sheet, y0, y1 = self.sheet, self.y, self.y + self.width
        spans = {}
        for net, left, group, dummy, _ in self.fingers:
            if not dummy:
                low, high = spans.get((group, net), (left, left + self.length))
                spans[group, net] = (min(low, left), max(high, left + self.length))
        sides = [(group, self.bars[net]) for group, net in spans]
        assert len(sides) == len(set(sides)), "two gate nets on one side of a group"

        # fingers, reaching their bars
        for net, left, group, dummy, position in self.fingers:
            side = self._pad_side(groups[group], position) if dummy else self.bars[net]
            low, high = self.band(side)
            bottom, top = (y0 - GATE_END, high) if side == "top" else (low, y1 + GATE_END)
            sheet.box("poly", left, bottom, left + self.length, top)

        # poly and li bars, m1 straps across groups
        for (group, net), (low, high) in spans.items():
            bottom, top = self.band(self.bars[net])
            sheet.box("poly", low, bottom, high, top)
            sheet.box("li", low, bottom, high, top)
            sheet.cuts("licon", low + 80, bottom + 80, high - 80, top - 80, 170, 170)
            sheet.cuts("mcon", low + 80, bottom + 80, high - 80, top - 80, 170, 190)
        self.straps = {}
        for (group, net), (low, high) in spans.items():
            old = self.straps.get(net, (low, high))
            self.straps[net] = (min(old[0], low), max(old[1], high))
        for net in self.straps:
            sheet.box("m1", *self.strap(net))

        # dummies, gate tied to the outer strip
        for net, left, group, dummy, position in self.fingers:
            if not dummy:
                continue
            bottom, top = self.band(self._pad_side(groups[group], position))
            centre = left + self.length // 2
            half = max(self.length, BAR) // 2
            sheet.box("poly", centre - half, bottom, centre + half, top)
            sheet.box("li", centre - half, bottom, centre + half, top)
            sheet.box("licon", centre - 85, bottom + 80, centre + 85, top - 80)
            outer = left - STRIP // 2 if position == 0 else left + self.length + STRIP // 2
            sheet.box("li", outer - 85, min(bottom, y0 + 20), outer + 85, max(top, y1 - 20))
            sheet.box("li", min(outer - 85, centre - half), bottom, max(outer + 85, centre + half), top)

        # nitride cut over every poly licon
        for side in ["top", "bottom"]:
            bottom, top = self.band(side)
            sheet.box("npc", self.left, bottom - 20, self.right, top + 20)

    def _pad_side(self, group, position):
        """A dummy's pad goes on the side away from its neighbour's bar."""
        _, gates = group
        neighbour = gates[1] if position == 0 else gates[-2]
        return "bottom" if self.bars.get(neighbour) == "top" else "top"

    def even_bands(self, order):
        """Equal track heights over the fingers, top first."""
        count = len(order)
        height = snap((self.width - 300 - (count - 1) * TRACK_GAP) // count)
        top = self.y + self.width - 150
        bands = []
        for net in order:
            bands.append((net, top - height, top))
            top -= height + TRACK_GAP
        return bands

    def tracks(self, bands):
        """Horizontal m2 tracks, with a via column on every strip of the track's net.

        A band is (net, bottom, top), over the row, or (net, bottom, top, left, right).
        """
        self.track = {}
        for net, bottom, top, *ends in bands:
            left, right = ends or (self.left, self.right)
            self.track.setdefault(net, []).append((bottom, top))
            self.sheet.box("m2", left, bottom, right, top)
            for strip_net, strip_left in self.strips:
                if strip_net == net:
                    centre = strip_left + STRIP // 2
                    self.sheet.cuts("via1", centre - 75, bottom + 85, centre + 75, top - 85, 150, 170)
        return self.track


def gates_between(strips, gate_of):
    """The gate of each finger, from the drain strip beside it. A finger between two strips of one net is a dummy."""
    gates = []
    for left, right in zip(strips, strips[1:]):
        drain = left if left in gate_of else right
        gates.append(gate_of.get(drain, left))
    return gates


# ----------------------------------------------------------------------------
# Poly resistors and MIM capacitors
# ----------------------------------------------------------------------------

class Bank:
    """Vertical res_high_po stripes side by side, with a tap column at each end.

    nets holds (bottom, top) for each stripe, or None for a dummy, whose two
    ends are tied to the tap column beside it.
    """

    def __init__(self, sheet, x, y, width, length, nets, tap_span):
        self.y, self.width, self.length = y, width, length
        self.height = length + 2 * HEAD
        self.left, self.right = x, x + self.span(width, len(nets))
        first = x + TAP + RES_TAP
        last = first + len(nets) * width + (len(nets) - 1) * RES_GAP
        self.stripes = []
        for index, ends in enumerate(nets):
            left = first + index * (width + RES_GAP)
            self.stripes.append((left, ends))
            self._stripe(sheet, left, y)

        # implant, marker and nitride cut over the whole bank
        sheet.box("psdm", x, y - 110, self.right, y + self.height + 110)
        sheet.box("rpm", first - 200, y - 200, last + 200, y + self.height + 200)
        sheet.box("npc", first - 95, y - 95, last + 95, y + self.height + 95)

        # tap columns and dummy ties
        tap_strip(sheet, x, tap_span[0], x + TAP, tap_span[1])
        tap_strip(sheet, self.right - TAP, tap_span[0], self.right, tap_span[1])
        for index, (left, ends) in enumerate(self.stripes):
            if ends is None:
                for x0, y0, x1, y1 in self.heads(index):
                    if index == 0:
                        sheet.box("m1", x + TAP - 10, y0, x1, y1)
                    else:
                        sheet.box("m1", x0, y0, self.right - TAP + 10, y1)

    @staticmethod
    def span(width, count):
        return 2 * (TAP + RES_TAP) + count * width + (count - 1) * RES_GAP

    def _stripe(self, sheet, x, y):
        width, top = self.width, y + self.height
        sheet.box("poly", x, y, x + width, top)
        sheet.box("polyres", x, y + HEAD, x + width, top - HEAD)
        columns = max(1, (width - 160 + 520) // 710)
        start = snap(x + (width - columns * 190 - (columns - 1) * 520) // 2)
        for column in range(columns):
            left = start + column * 710
            sheet.box("licon", left, y + 80, left + 190, y + HEAD)
            sheet.box("licon", left, top - HEAD, left + 190, top - 80)
        for y0, y1 in [(y, y + HEAD + 80), (top - HEAD - 80, top)]:
            sheet.box("li", x, y0, x + width, y1)
        for x0, y0, x1, y1 in self._head_boxes(x, y):
            sheet.box("m1", x0, y0, x1, y1)
            sheet.cuts("mcon", x0 + 60, y0 + 60, x1 - 60, y1 - 60, 170, 190)

    def _head_boxes(self, x, y):
        top = y + self.height
        return [(x + 30, y + 30, x + self.width - 30, y + HEAD + 20),
                (x + 30, top - HEAD - 20, x + self.width - 30, top - 30)]

    def heads(self, index):
        """m1 boxes of a stripe's bottom and top ends."""
        return self._head_boxes(self.stripes[index][0], self.y)

    def centre(self, index):
        return self.stripes[index][0] + self.width // 2


def mim_pair(sheet, x, y, size):
    """Two cap_mim_m3_1 on one bottom plate; returns each top plate's m4 box."""
    gap = 1200
    sheet.box("m3", x - 200, y - 200, x + 2 * size + gap + 200, y + size + 200)
    plates = []
    for left in [x, x + size + gap]:
        sheet.box("capm", left, y, left + size, y + size)
        sheet.cuts("via3", left + 300, y + 300, left + size - 300, y + size - 300, 200, 200)
        plates.append((left + 195, y + 195, left + size - 195, y + size - 195))
        sheet.box("m4", *plates[-1])
    return plates


# ----------------------------------------------------------------------------
# lo_quad
# ----------------------------------------------------------------------------

def lo_quad():
    """Two segments of 20 fingers, srcp and srcn strips between outp and outn strips."""
    sheet = Sheet("lo_quad")

    # Each segment holds five fingers of every switch. The second swaps srcp
    # and srcn, so each source carries two dummies and one extra end strip.
    switches = {("outp", "srcp"): "gatep", ("outn", "srcp"): "gaten",
                ("outp", "srcn"): "gaten", ("outn", "srcn"): "gatep"}
    groups = []
    for pattern in [["srcp", "outn", "srcn", "outp"], ["srcn", "outp", "srcp", "outn"]]:
        strips = pattern[:1] + [pattern[index % 4] for index in range(21)] + pattern[:1]
        gates = [switches.get(tuple(sorted(pair)), pair[0]) for pair in zip(strips, strips[1:])]
        groups.append((strips, gates))

    quad = Row(sheet, 0, 0, 4000, 150, groups, {"gatep": "top", "gaten": "bottom"}, lvt=True)
    tracks = quad.tracks(quad.even_bands(["srcp", "outp", "outn", "srcn"]))
    for net, [(bottom, top)] in tracks.items():
        sheet.stack(quad.left, bottom, quad.right, top, "m2", "m3")
    x0, y0, x1, y1 = tap_ring(sheet, quad.left - 600, quad.bottom() - 400, quad.right + 600, quad.top() + 400)

    # ports
    for net, [(bottom, top)] in tracks.items():
        sheet.pin("m2", quad.left, bottom, quad.left + 1000, top, net)
    for net in quad.straps:
        left, bottom, _, top = quad.strap(net)
        sheet.pin("m1", left, bottom, left + 1000, top, net)
    sheet.pin("m1", x0, y0, x0 + 2000, y0 + TAP, "vss")
    return sheet


# ----------------------------------------------------------------------------
# if_amplifier
# ----------------------------------------------------------------------------

def if_amplifier():
    """Stage 2 between its tail halves at the bottom, then R_S1, tail 1, R_1
    and R_F, then stage 1, the routing channel, and the mixer loads on top."""
    sheet = Sheet("if_amplifier")

    def join(x, band, low="m2", high="m3"):
        sheet.stack(x - WIRE // 2, band[0], x + WIRE // 2, band[1], low, high)

    def climb(head, x, band):
        """From a resistor end in m3 to a horizontal m2 band."""
        sheet.stack(*head, "m1", "m3")
        sheet.riser(x, min(head[1], band[0]), max(head[3], band[1]))
        join(x, band)

    # ------------------------------------------------------------------
    # Stage 2 with tail 2 halves either side
    # ------------------------------------------------------------------
    drains = ["outp"] * 2 + ["outn"] * 4 + ["outp"] * 2
    strips = ["tail2"] * 2 + [net for drain in drains for net in (drain, "tail2")] + ["tail2"]
    gates = gates_between(strips, {"outp": "d1p", "outn": "d1n"})
    base = ROW_RISE
    width = Row.span(len(gates), 250)
    stage2 = Row(sheet, -width // 2, base, 8000, 250, [(strips, gates)], {"d1p": "top", "d1n": "bottom"}, lvt=True)

    strips = ["vss"] * 2 + ["tail2", "vss"] * 12 + ["vss"]
    gates = gates_between(strips, {"tail2": "nif"})
    width = Row.span(len(gates), 500)
    tails = [Row(sheet, stage2.left - 1000 - width, base + 2000, 4000, 500, [(strips, gates)], {"nif": "top"}),
             Row(sheet, stage2.right + 1000, base + 2000, 4000, 500, [(strips, gates)], {"nif": "top"})]
    inner_left, inner_right = tails[0].left - 600, tails[1].right + 600

    # tail2 band through all three rows, vss bands out to the ring
    tail2_band = (base + 3150, base + 4850)
    vss_bands = [("vss", base + 5150, base + 5850), ("vss", base + 2150, base + 2850)]
    stage2.tracks([("outp", base + 5150, base + 7850), ("tail2", *tail2_band), ("outn", base + 150, base + 2850)])
    tails[0].tracks([band + (inner_left - TAP, tails[0].right) for band in vss_bands]
                    + [("tail2", *tail2_band, tails[0].left, stage2.left)])
    tails[1].tracks([band + (tails[1].left, inner_right + TAP) for band in vss_bands]
                    + [("tail2", *tail2_band, stage2.right, tails[1].right)])
    for left in [inner_left - TAP, inner_right]:
        for _, low, high in vss_bands:
            sheet.cuts("via1", left + 85, low + 85, left + TAP - 85, high - 85, 150, 170)

    # nif line over stage 2, fed from each tail's strap
    nif = (stage2.top() + 400, stage2.top() + 400 + WIRE)
    centres = [(tail.left + tail.right) // 2 for tail in tails]
    sheet.box("m2", centres[0] - WIRE // 2, nif[0], centres[1] + WIRE // 2, nif[1])
    for tail, centre in zip(tails, centres):
        sheet.box("m1", centre - WIRE // 2, tail.strap("nif")[3], centre + WIRE // 2, nif[1])
        join(centre, nif, "m1", "m2")
    sheet.pin("m2", centres[0] - WIRE // 2, nif[0], centres[0] + 1500, nif[1], "nif")
    floor = nif[1] + 400 + TAP
    tap_strip(sheet, inner_left, floor - TAP, inner_right, floor)

    # ------------------------------------------------------------------
    # R_S1, tail 1, R_1 and R_F
    # ------------------------------------------------------------------
    # R_F, the tallest bank, sets the height
    ceiling = floor + 700 + 7500 + 2 * HEAD + 700
    span = (floor, ceiling)
    # R_S1's lower ends sit level with the tail1 track
    nets = [None, ("tail1", "s1p"), ("tail1", "s1n"), None]
    degeneration = Bank(sheet, inner_left, floor + ROW_RISE - 100, 2850, 1100, nets, span)
    strips = ["vss"] * 2 + ["tail1", "vss"] * 9 + ["vss"]
    gates = gates_between(strips, {"tail1": "nif"})
    tail1 = Row(sheet, degeneration.right + 400, floor + ROW_RISE, 4000, 500, [(strips, gates)], {"nif": "bottom"})
    nets = [None, ("fbp", "outp"), ("fbn", "outn"), None]
    feedback = Bank(sheet, inner_right - Bank.span(1410, 4), floor + 700, 1410, 7500, nets, span)
    nets = [None, ("vdd", "d1p"), ("vdd", "d1n"), None]
    first_loads = Bank(sheet, feedback.left + TAP - Bank.span(1410, 4), floor + 700, 1410, 4200, nets, span)

    # tail1 to the R_S1 ends, vss over the resistors to the ring
    tail1_band = (tail1.y + 150, tail1.y + 1850)
    vss_band = (tail1.y + 2150, tail1.y + 3850)
    tail1.tracks([("tail1", *tail1_band, degeneration.left + TAP, tail1.right),
                  ("vss", *vss_band, tail1.left, inner_right + TAP)])
    for index in [1, 2]:
        x0, _, x1, _ = degeneration.heads(index)[0]
        sheet.cuts("via1", x0 + 85, tail1_band[0] + 85, x1 - 85, tail1_band[1] - 85, 150, 170)
    for left in [first_loads.left, feedback.left, feedback.right - TAP, inner_right]:
        sheet.cuts("via1", left + 85, vss_band[0] + 85, left + TAP - 85, vss_band[1] - 85, 150, 170)

    # feedback returns leave from the R_F ends
    for index, net in [(1, "fbp"), (2, "fbn")]:
        head = feedback.heads(index)[0]
        sheet.stack(*head, "m1", "m2")
        sheet.pin("m2", *head, net)

    # nif from the tail 1 strap down to the line over stage 2
    strap = tail1.strap("nif")
    join(-6500, strap[1::2], "m1", "m3")
    sheet.riser(-6500, nif[0], strap[3])
    join(-6500, nif)
    tap_strip(sheet, inner_left, ceiling, inner_right, ceiling + TAP)
    floor = ceiling + TAP

    # ------------------------------------------------------------------
    # Stage 1, ABBA with a diffusion break between groups
    # ------------------------------------------------------------------
    # Every group ends in a dummy on both sides, so that the inp and inn
    # fingers all see the same diffusion edge stress.
    gate_of = {"d1p": "inp", "d1n": "inn"}
    outer = ["s1p"] + ["s1p", "d1p"] * 6 + ["s1p", "s1p"]
    centre = ["s1n"] + ["s1n", "d1n"] * 12 + ["s1n", "s1n"]
    groups = [(outer, gates_between(outer, gate_of)),
              (centre, gates_between(centre, gate_of)),
              (outer[::-1], gates_between(outer[::-1], gate_of))]
    width = sum(Row.span(len(gates), 500) for _, gates in groups) + GROUP_GAP * (len(groups) - 1)
    stage1 = Row(sheet, -width // 2, floor + ROW_RISE, 4000, 500, groups, {"inp": "top", "inn": "bottom"}, lvt=True)
    stage1.tracks(stage1.even_bands(["d1p", "s1p", "s1n", "d1n"]))

    # R_S1 and R_1 up to the stage 1 tracks
    for bank, nets in [(degeneration, ["s1p", "s1n"]), (first_loads, ["d1p", "d1n"])]:
        for index, net in zip([1, 2], nets):
            climb(bank.heads(index)[1], bank.centre(index), stage1.track[net][0])
    channel_floor = stage1.top() + 600 + TAP
    tap_strip(sheet, inner_left, channel_floor - TAP, inner_right, channel_floor)

    # ------------------------------------------------------------------
    # Channel, mixer loads, caps and the vdd bus
    # ------------------------------------------------------------------
    # Lines that sit side by side couple only where the coupling is negative
    # feedback (outp beside d1p, d1p beside inp) or differential.
    lines = {}
    top = channel_floor + 600 + 6 * WIRE + 5 * WIRE_GAP
    for net in ["outn", "outp", "d1p", "inp", "inn", "d1n"]:
        lines[net] = (top - WIRE, top)
        sheet.box("m2", inner_left + 300, top - WIRE, inner_right - 300, top)
        sheet.pin("m2", inner_left + 300, top - WIRE, inner_left + 1300, top, net)
        top -= WIRE + WIRE_GAP

    # MIM plates keep 1.34 um from unrelated m3, the channel's included
    capacitor_bottom = lines["outn"][1] + 1600
    summit = capacitor_bottom + 10500
    ceiling = summit + 700
    span = (lines["outn"][1] + 600, ceiling)
    nets = [None, ("inp", "vdd"), ("inn", "vdd"), None]
    mixer_loads = Bank(sheet, inner_left, summit - 1800 - 2 * HEAD, 2850, 1800, nets, span)
    plates = mim_pair(sheet, -(2 * 8000 + 1200) // 2, capacitor_bottom, 8000)
    nets = [None, ("outp", "vdd"), ("outn", "vdd"), None]
    second_loads = Bank(sheet, inner_right - Bank.span(2850, 4), summit - 3600 - 2 * HEAD, 2850, 3600, nets, span)

    bus = (summit - 2100, summit - 30)
    sheet.stack(mixer_loads.left + TAP, bus[0], second_loads.right - TAP, bus[1], "m2", "m3")
    sheet.box("m3", plates[0][0] - 395, capacitor_bottom, plates[1][2] + 395, bus[1])
    for bank in [mixer_loads, second_loads]:
        for index in [1, 2]:
            x0, y0, x1, y1 = bank.heads(index)[1]
            sheet.cuts("via1", x0 + 85, y0 + 85, x1 - 85, y1 - 85, 150, 170)
    sheet.pin("m2", mixer_loads.left + TAP, bus[0], mixer_loads.left + TAP + 2000, bus[1], "vdd")

    # resistor ends into the channel
    ends = [(mixer_loads, ["inp", "inn"], 0), (second_loads, ["outp", "outn"], 0), (feedback, ["outp", "outn"], 1)]
    for bank, nets, end in ends:
        for index, net in zip([1, 2], nets):
            climb(bank.heads(index)[end], bank.centre(index), lines[net])

    # vdd from the cap plate down to the R_1 ends
    x = plates[1][2] + 395 - WIRE // 2
    x0, y0, _, y1 = first_loads.heads(1)[0]
    x1 = first_loads.heads(2)[0][2]
    sheet.box("m2", x - WIRE // 2, y0, x1, y1)
    join(x, (y0, y1))
    for index in [1, 2]:
        x0, y0, x1, y1 = first_loads.heads(index)[0]
        sheet.cuts("via1", x0 + 85, y0 + 85, x1 - 85, y1 - 85, 150, 170)
    sheet.riser(x, y0, capacitor_bottom)

    # top plates in m4 over the channel, then on down to the stage 1 gates
    for plate, net in zip(plates, ["inp", "inn"]):
        x = (plate[0] + plate[2]) // 2
        sheet.box("m4", x - WIRE // 2, lines[net][0], x + WIRE // 2, plate[3])
        join(x, lines[net], "m2", "m4")
        strap = stage1.strap(net)
        sheet.riser(x, strap[1], lines[net][1])
        join(x, strap[1::2], "m1", "m3")

    # down to stage 2, d1 touching the stage 1 drains on the way
    for net, x in [("d1p", -800), ("d1n", 800)]:
        strap = stage2.strap(net)
        sheet.riser(x, strap[1], lines[net][1])
        join(x, strap[1::2], "m1", "m3")
        join(x, stage1.track[net][0])
        join(x, lines[net])
    for net, x in [("outp", -2400), ("outn", 2400)]:
        band = stage2.track[net][0]
        sheet.riser(x, band[0], lines[net][1])
        join(x, band)
        join(x, lines[net])

    # ------------------------------------------------------------------
    # Substrate ring and the vss bus
    # ------------------------------------------------------------------
    x0, y0, x1, _ = tap_ring(sheet, inner_left, 0, inner_right, ceiling)
    sheet.stack(x0, y0, x1, 250, "m2", "m3")
    sheet.cuts("via1", x0 + 85, y0 + 85, x1 - 85, -85, 150, 170)
    sheet.box("m2", x0, y0, inner_left + 300, base + 5850)
    sheet.box("m2", inner_right - 300, y0, x1, vss_band[1])
    sheet.pin("m2", -1000, y0, 1000, 250, "vss")
    return sheet


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else "build/gds")
    folder.mkdir(parents=True, exist_ok=True)
    for build in [lo_quad, if_amplifier]:
        sheet = build()
        sheet.write(folder / f"{sheet.cell.name}.gds")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

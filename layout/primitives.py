# ----------------------------------------------------------------------------
# primitives.py   Drawing primitives of the Birlo cells
# ----------------------------------------------------------------------------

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
    "m1res":   (68, 13),
    "via1":    (68, 44),
    "m2":      (69, 20),
    "via2":    (69, 44),
    "m3":      (70, 20),
    "via3":    (70, 44),
    "m4":      (71, 20),
    "via4":    (71, 44),
    "m5":      (72, 20),
    "capm":    (89, 44),
    "outline": (235, 4),
}
PIN_PURPOSE   = 16
LABEL_PURPOSE = 5

METALS = ["li", "m1", "m2", "m3", "m4", "m5"]
LEF_LAYERS = {"li": "li1", "m1": "met1", "m2": "met2", "m3": "met3", "m4": "met4", "m5": "met5"}
SUPPLIES   = {"vdd": "POWER", "vss": "GROUND"}
CUTS   = {                      # cut, size, space, inset from the metals around it
    "li": ("mcon", 170, 190, 60),
    "m1": ("via1", 150, 170, 85),
    "m2": ("via2", 200, 200, 85),
    "m3": ("via3", 200, 200, 90),
    "m4": ("via4", 800, 800, 310),
}

# Resistance for the supply drop budgets, ohm a square and ohm a cut
SHEET_OHMS = {"m1": 0.125, "m2": 0.125, "m3": 0.047, "m4": 0.047, "m5": 0.0285}
CUT_OHMS   = {"via1": 4.5, "via2": 3.41, "via3": 3.41, "via4": 0.38}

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

    def pins(self):
        """Every labelled pin of the top cell: net to a list of (metal, box)."""
        pins = {}
        for metal in METALS:
            labels = self.cell.shapes(self.layer(metal, LABEL_PURPOSE))
            for shape in self.cell.shapes(self.layer(metal, PIN_PURPOSE)).each():
                texts = [text.text.string for text in labels.each() if shape.box.contains(text.text.trans.disp)]
                if len(texts) != 1:
                    raise ValueError(f"{self.cell.name}: a {metal} pin box holds {len(texts)} labels, one expected")
                pins.setdefault(texts[0], []).append((metal, shape.box))
        return pins

    def place(self, leaf, x, y, rotation=0, mirror=False):
        """An instance of another sheet's cell, its tree copied in once.

        Returns the leaf's pins, moved to where the instance puts them. mirror
        flips about the x axis before the rotation (in quarter turns).
        """
        target = self.layout.cell(leaf.cell.name)
        if target is None:
            target = self.layout.create_cell(leaf.cell.name)
            target.copy_tree(leaf.cell)
        trans = db.Trans(rotation, mirror, x, y)
        self.cell.insert(db.CellInstArray(target.cell_index(), trans))
        return {net: [(metal, box.transformed(trans)) for metal, box in boxes] for net, boxes in leaf.pins().items()}

    def write_lef(self, path):
        """Abstract of the cell: every labelled pin on its own metal, the rest of each metal,
        instances included, as obstruction.

        Coordinates stay those of the GDS, and ORIGIN moves the lower left
        corner to 0,0, as Magic writes it.
        """
        bbox, name = self.cell.bbox(), self.cell.name
        um = self.layout.dbu
        pins = self.pins()

        def rect(box):
            return f"RECT {box.left * um:.3f} {box.bottom * um:.3f} {box.right * um:.3f} {box.top * um:.3f} ;"

        lines = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
                 f"MACRO {name}", "  CLASS BLOCK ;", f"  FOREIGN {name} ;",
                 f"  ORIGIN {-bbox.left * um:.3f} {-bbox.bottom * um:.3f} ;",
                 f"  SIZE {bbox.width() * um:.3f} BY {bbox.height() * um:.3f} ;"]
        for net, boxes in pins.items():
            lines += [f"  PIN {net}", "    DIRECTION INOUT ;", f"    USE {SUPPLIES.get(net, 'SIGNAL')} ;", "    PORT"]
            for metal, box in boxes:
                lines += [f"      LAYER {LEF_LAYERS[metal]} ;", f"        {rect(box)}"]
            lines += ["    END", f"  END {net}"]
        lines.append("  OBS")
        for metal in METALS:
            rest = db.Region(self.cell.begin_shapes_rec(self.layer(metal)))
            rest -= db.Region([box for boxes in pins.values() for layer, box in boxes if layer == metal])
            if rest.is_empty():
                continue
            lines.append(f"    LAYER {LEF_LAYERS[metal]} ;")
            for polygon in rest.merged().decompose_trapezoids():
                lines.append(f"      {rect(polygon.bbox())}")
        lines += ["  END", f"END {name}", "", "END LIBRARY", ""]
        Path(path).write_text("\n".join(lines))


def tap_strip(sheet, x0, y0, x1, y1, implant="psdm"):
    """ptap (or with nsdm, ntap) with li and m1 over the box, its cuts clear of the short ends."""
    for name in ["tap", "li", "m1"]:
        sheet.box(name, x0, y0, x1, y1)
    sheet.box(implant, x0 - 125, y0 - 125, x1 + 125, y1 + 125)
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
# PMOS finger row, n-tap, single MIM and riser routing
# ----------------------------------------------------------------------------

LAYERS["nwell"] = (64, 20)

RISER      = 400                # m3 or m4 riser and its stack pad
RISER_GAP  = 300
MIM_CLEAR  = 1340               # MIM plate to unrelated m3


class _PImplant:
    """Hands shapes on to a sheet, with p+ implant in place of n+."""

    def __init__(self, sheet):
        self.sheet = sheet

    def box(self, name, *corners):
        self.sheet.box("psdm" if name == "nsdm" else name, *corners)

    def cuts(self, *arguments):
        self.sheet.cuts(*arguments)


class PRow(Row):
    """pfet fingers in one row, drawn as Row draws them under p+ implant. The caller draws the n-well."""

    def __init__(self, sheet, x, y, width, length, groups, bars):
        super().__init__(_PImplant(sheet), x, y, width, length, groups, bars)


def ntap_strip(sheet, x0, y0, x1, y1):
    """ntap with li and m1 over the box, for an n-well tie."""
    tap_strip(sheet, x0, y0, x1, y1, "nsdm")


def widen_gate(row, net, width=1400):
    """Widen a short gate bar and its strap, so that one finger's bar holds a licon and a via stack."""
    low, high = row.straps[net]
    if high - low >= width:
        return
    centre = (low + high) // 2
    x0, x1 = snap(centre - width // 2), snap(centre + width // 2)
    bottom, top = row.band(row.bars[net])
    row.sheet.box("poly", x0, bottom, x1, top)
    row.sheet.box("li", x0, bottom, x1, top)
    _, y0, _, y1 = row.strap(net)
    row.sheet.box("m1", x0, y0, x1, y1)
    row.straps[net] = (x0, x1)


def mim(sheet, x, y, width, height):
    """One cap_mim_m3_1 on a bottom plate of its own; returns the m3 plate and the m4 top plate."""
    plate = (x - 200, y - 200, x + width + 200, y + height + 200)
    sheet.box("m3", *plate)
    sheet.box("capm", x, y, x + width, y + height)
    sheet.cuts("via3", x + 300, y + 300, x + width - 300, y + height - 300, 200, 200)
    top = (x + 195, y + 195, x + width - 195, y + height - 195)
    sheet.box("m4", *top)
    return plate, top


class Risers:
    """Vertical risers on one metal, each placed clear of every other net's shapes on it."""

    def __init__(self, sheet, metal="m3"):
        self.sheet, self.metal, self.taken = sheet, metal, []

    def block(self, net, box, shared=True):
        """Metal already drawn. A shared box, such as a plate, may be met by a riser of its own net."""
        self.taken.append((net, box, shared))

    def free(self, net, box):
        x0, y0, x1, y1 = box
        for other, (a0, b0, a1, b1), shared in self.taken:
            near = a0 < x1 + RISER_GAP and x0 < a1 + RISER_GAP and b0 < y1 + RISER_GAP and y0 < b1 + RISER_GAP
            if near and (other != net or not shared):
                return False
        return True

    def place(self, net, low, high, y0, y1, prefer=None, below=None, stubs=()):
        """Centre of a riser of net between low and high, nearest prefer (their middle), over y0 to y1.

        stubs are spans where the riser also needs the metal below, as held by below.
        """
        prefer = (low + high) // 2 if prefer is None else prefer
        for x in sorted(range(snap(low), high + 1, 50), key=lambda x: abs(x - prefer)):
            box = (x - RISER // 2, min(y0, y1), x + RISER // 2, max(y0, y1))
            pads = [(x - RISER // 2, bottom, x + RISER // 2, top) for bottom, top in stubs]
            if self.free(net, box) and all(below.free(net, pad) for pad in pads):
                self.block(net, box, False)
                for pad in pads:
                    below.block(net, pad, False)
                if self.sheet:
                    self.sheet.box(self.metal, *box)
                return x
        raise ValueError(f"no room for a {net} riser on {self.metal} between {low} and {high}")


# ----------------------------------------------------------------------------
# Isolated p-well in deep n-well
# ----------------------------------------------------------------------------

HOLE_GAP   = 700                # body ring to the n-well ring's inner edge
WELL_RING  = 2000               # n-well ring width
DEEP_INSET = 1400               # n-well ring overlap inside the deep n-well
NTAP_INSET = 795                # n-well ring's inner edge to its ntap

LAYERS["dnwell"] = (64, 18)


def tub(sheet, x0, y0, x1, y1):
    """A p-well of its own around the inner box: a body ring of ptap, then an
    n-well ring with its ntap over the edge of a deep n-well.

    Returns the body ring's outer box and the ntap ring's outer box.
    """
    body = tap_ring(sheet, x0, y0, x1, y1)
    hole = (body[0] - HOLE_GAP, body[1] - HOLE_GAP, body[2] + HOLE_GAP, body[3] + HOLE_GAP)
    outer = (hole[0] - WELL_RING, hole[1] - WELL_RING, hole[2] + WELL_RING, hole[3] + WELL_RING)
    sheet.box("nwell", outer[0], outer[1], hole[0], outer[3])
    sheet.box("nwell", hole[2], outer[1], outer[2], outer[3])
    sheet.box("nwell", hole[0], outer[1], hole[2], hole[1])
    sheet.box("nwell", hole[0], hole[3], hole[2], outer[3])
    sheet.box("dnwell", hole[0] - DEEP_INSET, hole[1] - DEEP_INSET, hole[2] + DEEP_INSET, hole[3] + DEEP_INSET)

    a0, b0, a1, b1 = hole[0] - NTAP_INSET, hole[1] - NTAP_INSET, hole[2] + NTAP_INSET, hole[3] + NTAP_INSET
    ntap_strip(sheet, a0 - TAP, b0 - TAP, a1 + TAP, b0)
    ntap_strip(sheet, a0 - TAP, b1, a1 + TAP, b1 + TAP)
    ntap_strip(sheet, a0 - TAP, b0, a0, b1)
    ntap_strip(sheet, a1, b0, a1 + TAP, b1)
    return body, (a0 - TAP, b0 - TAP, a1 + TAP, b1 + TAP)


# ----------------------------------------------------------------------------
# Generic poly resistors
# ----------------------------------------------------------------------------

GENERIC_HEAD = 700              # res_generic_po end, one licon row clear of the marker


class GenericBank:
    """Vertical res_generic_po stripes side by side, poly with the 66/13 marker only.

    nets holds (bottom, top) for each stripe, or None for a dummy. A dummy is
    covered in m1 from end to end and down to tie, the top of a tap strip
    below the bank.
    """

    def __init__(self, sheet, x, y, width, length, nets, tie):
        self.y, self.width, self.length = y, width, length
        self.height = length + 2 * GENERIC_HEAD
        self.left = x
        self.right = x + len(nets) * width + (len(nets) - 1) * RES_GAP
        self.stripes = []
        for index, ends in enumerate(nets):
            left = x + index * (width + RES_GAP)
            self.stripes.append((left, ends))
            self._stripe(sheet, left)

        # nitride cut over the licon rows only
        top = y + self.height
        sheet.box("npc", self.left - 100, y - 100, self.right + 100, y + GENERIC_HEAD - 150)
        sheet.box("npc", self.left - 100, top - GENERIC_HEAD + 150, self.right + 100, top + 100)

        for index, (left, ends) in enumerate(self.stripes):
            if ends is None:
                sheet.box("m1", left + 30, tie - 10, left + width - 30, top - 30)

    def _stripe(self, sheet, x):
        width, y, top = self.width, self.y, self.y + self.height
        sheet.box("poly", x, y, x + width, top)
        sheet.box("polyres", x, y + GENERIC_HEAD, x + width, top - GENERIC_HEAD)
        for y0, y1 in [(y, y + GENERIC_HEAD - 170), (top - GENERIC_HEAD + 170, top)]:
            sheet.cuts("licon", x + 100, y0 + 100, x + width - 100, y1 - 100, 170, 170)
            sheet.box("li", x + 20, y0 + 20, x + width - 20, y1 - 20)
        for x0, y0, x1, y1 in self._head_boxes(x):
            sheet.box("m1", x0, y0, x1, y1)
            sheet.cuts("mcon", x0 + 60, y0 + 60, x1 - 60, y1 - 60, 170, 190)

    def _head_boxes(self, x):
        top = self.y + self.height
        return [(x + 30, self.y + 30, x + self.width - 30, self.y + GENERIC_HEAD - 180),
                (x + 30, top - GENERIC_HEAD + 180, x + self.width - 30, top - 30)]

    def heads(self, index):
        """m1 boxes of a stripe's bottom and top ends."""
        return self._head_boxes(self.stripes[index][0])

    def centre(self, index):
        return self.stripes[index][0] + self.width // 2

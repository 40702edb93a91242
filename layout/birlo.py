# ----------------------------------------------------------------------------
# birlo.py   Assembled Birlo macro with its supply grid
# ----------------------------------------------------------------------------

import sys

import klayout.db as db

import bias_generator
import if_amplifier
import lo_input
import lo_quad
import output_buffer
import transconductor
from primitives import CUT_OHMS, CUTS, HEAD, MIM_CLEAR, SHEET_OHMS, TAP, WIRE, Bank, Sheet

# ----------------------------------------------------------------------------
# Floor plan (nm)
# ----------------------------------------------------------------------------
# Leaf origins, rotation in quarter turns and mirror about the x axis.
# The RF axis of the transconductor sits 7.3 um above the quad, so that the
# srcp and srcn taps fall between its R_S and gate risers. The IF amplifier
# sits 1 um under lo_input, and the buffer and the bias generator keep their
# spacing below it.

PLACES = {
    "transconductor": (0,      7300,    1, False),
    "lo_quad":        (21320,  -2000,   0, False),
    "lo_input":       (32050,  53095,   0, True),
    "if_amplifier":   (86590,  -67685,  0, False),
    "output_buffer":  (81110,  -90230,  0, False),
    "bias_generator": (-71500, -103960, 0, False),
}

WEST, EAST, SOUTH, NORTH = -78200, 122220, -104650, 53730

# ring sides: m4 west and east, m5 south and north, vss outside vdd
RING      = 2000
VSS_WEST  = (WEST, WEST + RING)
VDD_WEST  = (WEST + RING + 300, WEST + 2 * RING + 300)
VDD_EAST  = (EAST - 2 * RING - 300, EAST - RING - 300)
VSS_EAST  = (EAST - RING, EAST)
VSS_SOUTH = (SOUTH, SOUTH + RING)
VDD_SOUTH = (SOUTH + RING + 1600, SOUTH + 2 * RING + 1600)
VDD_NORTH = (NORTH - 2 * RING - 1600, NORTH - RING - 1600)
VSS_NORTH = (NORTH - RING, NORTH)

# m5 straps: rail, the edge that feeds it, x span and y span
# The shared vss strap is fed from both edges, the bias generator from the
# west and the buffer sinks from the east.
STRAPS = {
    "tail_vss":   ("vss", WEST, (WEST, 0),      (2300, 14300)),
    "if_vdd":     ("vdd", EAST, (46000, EAST),  (-8400, 4200)),
    "if_vss":     ("vss", EAST, (46000, EAST),  (-72150, -51750)),
    "buffer_vdd": ("vdd", EAST, (46000, EAST),  (-79150, -73750)),
    "bias_vdd":   ("vdd", WEST, (WEST, -59500), (-57350, -52950)),
    "shared_vss": ("vss", None, (WEST, EAST),   (-90250, -80750)),
}

# Supply current of each block: the 12 mA budget at tt, split as the
# schematic splits its 7.94 mA at tt with the LO running. At ff_hot it draws
# 11.4 mA, under this split in every block but the transconductor, whose
# tail takes 4.21 mA there against a share of 4.10 mA, so it carries that.
CURRENTS = {
    ("vdd", "if_amplifier"):   8.56e-3,
    ("vdd", "output_buffer"):  2.45e-3,
    ("vdd", "bias_generator"): 0.99e-3,
    ("vss", "transconductor"): 4.21e-3,
    ("vss", "if_amplifier"):   4.46e-3,
    ("vss", "output_buffer"):  2.45e-3,
    ("vss", "bias_generator"): 0.99e-3,
}

# Both IF amplifier tails, on ngm and nif, return through its own vss bus.
MIRRORS = ["transconductor", "if_amplifier", "output_buffer"]

# termination R_T, width and body length
TERMINATION = (2850, 590)

# tap implant past the ring of a leaf, which sets its outline
IMPLANT = 125

# m4 lines across a landing: gap to its pads, shortest pad kept
CROSSING_GAP = 500
MIN_SPAN     = 2000


def inside(box, other):
    return (max(box[0], other[0]), max(box[1], other[1]), min(box[2], other[2]), min(box[3], other[3]))


def count(box, inset, size, space):
    """Cuts that Sheet.cuts puts in a box shrunk by inset."""
    width, height = box[2] - box[0] - 2 * inset, box[3] - box[1] - 2 * inset
    return max(1, (width + space) // (size + space)) * max(1, (height + space) // (size + space))


def between(low, high, crossings, half_width=250):
    """Spans from low to high that keep clear of the m4 lines centred on crossings.

    A span left too short for a via4 array is dropped.
    """
    edges = [low]
    for x in sorted(crossings):
        if low < x + half_width + CROSSING_GAP and x - half_width - CROSSING_GAP < high:
            edges += [x - half_width - CROSSING_GAP, x + half_width + CROSSING_GAP]
    edges.append(high)
    spans = zip(edges[::2], edges[1::2])
    return [(x0, min(x1, high)) for x0, x1 in spans if min(x1, high) - x0 >= MIN_SPAN]


# ----------------------------------------------------------------------------
# Macro
# ----------------------------------------------------------------------------

def draw():
    sheet = Sheet("birlo")
    sheet.landings = []
    trans = {name: db.Trans(rotation, mirror, x, y) for name, (x, y, rotation, mirror) in PLACES.items()}
    pins, outlines = {}, {}
    for module in [transconductor, lo_quad, lo_input, if_amplifier, output_buffer, bias_generator]:
        name = module.__name__
        leaf = module.draw()
        pins[name] = sheet.place(leaf, *PLACES[name])
        outlines[name] = leaf.cell.bbox().transformed(trans[name])

    def pin(leaf, net):
        return pins[leaf][net][0][1]

    def local(leaf, x0, y0, x1, y1):
        box = db.Box(x0, y0, x1, y1).transformed(trans[leaf])
        return box.left, box.bottom, box.right, box.top

    def box(metal, *corners):
        sheet.box(metal, *corners)

    def stack(corners, low, high):
        sheet.stack(*corners, low, high)

    def cuts(metal, corners):
        name, size, space, inset = CUTS[metal]
        x0, y0, x1, y1 = corners
        sheet.cuts(name, x0 + inset, y0 + inset, x1 - inset, y1 - inset, size, space)
        return count(corners, inset, size, space)

    # ------------------------------------------------------------------
    # Termination R_T on the west edge
    # ------------------------------------------------------------------
    width, length = TERMINATION
    axis = PLACES["transconductor"][1]
    termination = Bank(sheet, -73535, axis - (length + 2 * HEAD) // 2, width, length, [("rfp", "rfn")],
                       (3470, 11130))
    bottom, top = termination.heads(0)
    for head, (y0, y1), name in [(bottom, (5300, 6800), "rfp"), (top, (7800, 9300), "rfn")]:
        stack(head, "m1", "m4")
        box("m3", WEST, y0, head[0] + 500, y1)
        sheet.pin("m3", WEST, y0, WEST + 1000, y1, name)

    # heads up to the coupling plates, mirrored about the RF axis
    plate = pin("transconductor", "rfp")
    box("m4", bottom[0], 5000, plate.left + 1000, 6000)
    box("m4", plate.left, plate.top - 600, plate.left + 1000, 6000)
    plate = pin("transconductor", "rfn")
    box("m4", top[0], 8600, plate.left + 1000, 9600)
    box("m4", plate.left, 8600, plate.left + 1000, plate.bottom + 600)

    # tap columns tied across the top and on to the transconductor ring
    box("m1", termination.left, 10400, outlines["transconductor"].left + IMPLANT + TAP, 10900)

    # ------------------------------------------------------------------
    # srcp and srcn, gm drains to the quad sources
    # ------------------------------------------------------------------
    # Both m3 lines start over the outp track, so each crosses the other's
    # track and the two carry the same length. They start 1.34 um clear of
    # the rfp capm (capm.11), which comes closer than that to the track.
    capacitor_edge = pin("transconductor", "rfp").right + 195
    drains = {"srcp": pin("transconductor", "outp"), "srcn": pin("transconductor", "outn")}
    start = max(drains["srcp"].left, capacitor_edge + MIM_CLEAR)
    for net in ["srcp", "srcn"]:
        track = pin("lo_quad", net)
        y0, y1 = (track.top - 400, track.top) if net == "srcp" else (track.bottom, track.bottom + 400)
        box("m3", start, y0, track.right, y1)
        drain = drains[net]
        cuts("m2", (max(start, drain.left), y0, drain.right, y1))

    # ------------------------------------------------------------------
    # mixp and mixn, quad drains to the IF amplifier inputs
    # ------------------------------------------------------------------
    # Each steps down in m3 beside the quad. mixn turns first, so the two
    # never cross, and mixp carries a stub to match mixn's length.
    for net, riser, end in [("mixp", (45300, 45900), 47100), ("mixn", (44300, 44900), 44900)]:
        drain = pin("lo_quad", "outp" if net == "mixp" else "outn")
        gate = pin("if_amplifier", "inp" if net == "mixp" else "inn")
        y0, y1 = drain.bottom, drain.top
        box("m2", 42280, y0, end, y1)
        box("m3", riser[0], min(y0, gate.bottom), riser[1], max(y1, gate.top))
        box("m2", riser[0], gate.bottom, gate.center().x, gate.top)
        cuts("m2", (riser[0], y0, riser[1], y1))
        cuts("m2", (riser[0], gate.bottom, riser[1], gate.top))

    # ------------------------------------------------------------------
    # LO gates, straight down from lo_input over the quad
    # ------------------------------------------------------------------
    # Both m4 lines run from the pins to the gaten strap, mirrored about the
    # LO axis. gatep lands on its strap above the tracks on the way.
    low = pin("lo_quad", "gaten").bottom
    for net in ["gatep", "gaten"]:
        entry, strap = pin("lo_input", net), pin("lo_quad", net)
        box("m4", entry.left, low, entry.right, entry.top)
        stack((entry.left, entry.bottom, entry.right, entry.top), "m3", "m4")
        stack((entry.left, strap.bottom, entry.right, strap.top), "m1", "m4")

    # ------------------------------------------------------------------
    # Bias lines from the generator
    # ------------------------------------------------------------------
    # Each leaves its generator line on a via stack where m3 and m4 are free.
    def tap(net, x):
        line = pin("bias_generator", net)
        stack((x - 400, line.bottom, x + 400, line.top), "m2", "m4")
        return line

    # ngm to the transconductor tail strap
    line = tap("ngm", -2100)
    tail = pin("transconductor", "ngm")
    middle = tail.center().y
    box("m4", -2350, line.bottom, -1850, middle + 500)
    box("m4", -2350, middle - 500, tail.right, middle + 500)
    stack((tail.left, middle - 500, tail.right, middle + 500), "m1", "m4")

    # ngm on to the IF stage-1 tail, from the east end of the line
    # The branch runs under the buffer inside the nif route and rises on m4
    # straight to the pin. ampp closes every way in from the west, and the
    # amplifier's vss bus is m2 and m3 across its whole width.
    line = tap("ngm", 15800)
    entry = pin("if_amplifier", "ngm")
    ngm_x = entry.center().x
    box("m4", 15400, line.bottom, 21750, line.bottom + 500)
    box("m4", 21250, -93500, 21750, line.bottom + 500)
    box("m4", 21250, -93500, ngm_x + 250, -93000)
    box("m4", ngm_x - 250, -93500, ngm_x + 250, entry.top)
    stack((ngm_x - 500, entry.bottom, ngm_x + 500, entry.top), "m2", "m4")

    # vrf round the rfp plate and into the gap between the plates
    line = tap("vrf", -38500)
    head = pin("transconductor", "vrf")
    middle = head.center().y
    box("m4", -38750, line.bottom, -38250, -37500)
    box("m4", -38750, -38000, -32250, -37500)
    box("m4", -32750, -38000, -32250, middle + 250)
    box("m4", head.left + 460, middle - 250, -32250, middle + 250)
    stack((head.left + 460, middle - 600, head.right - 460, middle + 600), "m1", "m4")

    # vlo up the LO axis to the far end of the lo_input bank
    line = tap("vlo", 11500)
    head = pin("lo_input", "vlo")
    middle = head.center().x
    box("m4", 11250, line.bottom, 11750, -9750)
    box("m4", 11250, -10250, middle + 250, -9750)
    box("m4", middle - 250, -10250, middle + 250, head.top - 100)
    stack((middle - 800, head.bottom + 100, middle + 800, head.top - 100), "m1", "m4")

    # nif under the output buffer, then up between its tubs to both blocks
    line = tap("nif", 14500)
    nif_x = if_amplifier.NIF_DROP + PLACES["if_amplifier"][0]
    landing = pin("if_amplifier", "nif")
    sinks = pin("output_buffer", "nif")
    box("m4", 14250, line.bottom, 20500, line.bottom + 500)
    box("m4", 20000, -96750, 20500, line.bottom + 500)
    box("m4", 20000, -96750, nif_x + 250, -96250)
    box("m4", nif_x - 250, -96750, nif_x + 250, landing.top)
    riser = (nif_x - WIRE // 2, landing.bottom, nif_x + WIRE // 2, landing.top)
    box("m4", *riser)
    cuts("m3", riser)
    stack((nif_x - 500, sinks.bottom, nif_x + 500, sinks.top), "m1", "m4")

    # pd along the generator's west edge to the south edge
    line = pin("bias_generator", "pd")
    box("m2", -73350, line.bottom, line.left, line.top)
    stack((-73350, line.bottom, -72850, line.top), "m2", "m3")
    box("m3", -73250, SOUTH, -72850, line.top)
    sheet.pin("m3", -73250, SOUTH, -72850, SOUTH + 1000, "pd")

    # ------------------------------------------------------------------
    # IF amplifier outputs to the output buffer gates
    # ------------------------------------------------------------------
    # ampp and ampn run the same length, mirrored about the buffer axis,
    # each crossing over the other's line.
    buffer_axis = PLACES["output_buffer"][0]
    outputs = {"ampp": buffer_axis - 13090, "ampn": buffer_axis + 13090}
    summit = max(pin("if_amplifier", net).top for net in ["outp", "outn"])
    for net, line_net, gate_net in [("ampp", "outp", "inp"), ("ampn", "outn", "inn")]:
        x, line, gate = outputs[net], pin("if_amplifier", line_net), pin("output_buffer", gate_net)
        box("m4", x - 250, gate.bottom, x + 250, summit)
        stack((x - 300, line.bottom, x + 300, line.top), "m2", "m4")
        stack((x - 300, gate.bottom, x + 300, gate.top), "m1", "m4")

    # ------------------------------------------------------------------
    # Cherry-Hooper feedback links
    # ------------------------------------------------------------------
    # Metal-1 resistors over the R_F bodies, 0.5 um by 2 um under the 68/13
    # marker, from each R_F lower end up to a stack into m4. fbp climbs to the
    # d1p line and fbn to the d1n line, fbn with a stub to the same height.
    # Both drop to their lines midway between the two R_F ends.
    ends = {net: pin("if_amplifier", net) for net in ["fbp", "fbn"]}
    lines = {"fbp": pin("if_amplifier", "d1p"), "fbn": pin("if_amplifier", "d1n")}
    middle = (ends["fbp"].right + ends["fbn"].left) // 2
    summit = max(line.top for line in lines.values())
    for net, centre in [("fbp", ends["fbp"].left + 450), ("fbn", ends["fbn"].right - 450)]:
        x0, x1, head = centre - 250, centre + 250, ends[net].top
        pad = (centre - 500, head + 2710, centre + 500, head + 3710)
        box("m1", x0, head - 100, x1, pad[1])
        box("m1res", x0, head + 310, x1, head + 2310)
        stack(pad, "m1", "m4")
        box("m4", x0, pad[1], x1, summit)
        line = lines[net]
        drop = (middle - 500, line.bottom, middle + 500, line.top)
        box("m4", min(x0, drop[0]), drop[1], max(x1, drop[2]), drop[3])
        stack(drop, "m2", "m4")

    # ------------------------------------------------------------------
    # Output pins
    # ------------------------------------------------------------------
    for net in ["ifp", "ifn"]:
        track = pin("output_buffer", net)
        x0, _, x1, _ = local("output_buffer", 12400, 0, 13900, 0)
        cuts("m2", (x0, track.bottom, x1, track.top))
        box("m3", x0, track.bottom + 100, EAST, track.top - 100)
        sheet.pin("m3", EAST - 1000, track.bottom + 100, EAST, track.top - 100, net)
    for net in ["lop", "lon"]:
        plate = pin("lo_input", net)
        centre = plate.center().x
        box("m4", centre - 1000, plate.top - 2000, centre + 1000, NORTH)
        sheet.pin("m4", centre - 1000, NORTH - 1000, centre + 1000, NORTH, net)

    # ------------------------------------------------------------------
    # Substrate ties without supply current
    # ------------------------------------------------------------------
    # lo_input and the quad reach vss through the transconductor ring.
    for y in [10000, 25000, 40000]:
        box("m1", 0, y, 2070, y + 500)
    for x in [28000, 35100]:
        box("m1", x, 3500, x + 1000, 4900)

    # ------------------------------------------------------------------
    # Rings
    # ------------------------------------------------------------------
    for x0, x1 in [VSS_WEST, VSS_EAST]:
        box("m4", x0, SOUTH, x1, NORTH)
    for y0, y1 in [VSS_SOUTH, VSS_NORTH]:
        box("m5", WEST, y0, EAST, y1)
    for x0, x1 in [VDD_WEST, VDD_EAST]:
        box("m4", x0, VDD_SOUTH[0], x1, VDD_NORTH[1])
    for y0, y1 in [VDD_SOUTH, VDD_NORTH]:
        box("m5", VDD_WEST[0], y0, VDD_EAST[1], y1)
    for (x0, x1), (y0, y1) in [(VSS_WEST, VSS_SOUTH), (VSS_WEST, VSS_NORTH), (VSS_EAST, VSS_SOUTH),
                               (VSS_EAST, VSS_NORTH), (VDD_WEST, VDD_SOUTH), (VDD_WEST, VDD_NORTH),
                               (VDD_EAST, VDD_SOUTH), (VDD_EAST, VDD_NORTH)]:
        cuts("m4", (x0, y0, x1, y1))

    # ------------------------------------------------------------------
    # Straps, ending on their own ring side and, as pins, on the edge
    # ------------------------------------------------------------------
    for rail, feed, (x0, x1), (y0, y1) in STRAPS.values():
        box("m5", x0, y0, x1, y1)
        sides = [VSS_WEST, VSS_EAST] if rail == "vss" else [VDD_WEST, VDD_EAST]
        edges = [WEST, EAST] if feed is None else [feed]
        for side in sides:
            if x0 <= side[0] and side[1] <= x1:
                cuts("m4", (side[0], y0, side[1], y1))
        for edge in edges:
            left = edge if edge == WEST else EAST - RING
            sheet.pin("m5", left, y0, left + RING, y1, rail)

    # ------------------------------------------------------------------
    # Landings, strap down to each block
    # ------------------------------------------------------------------
    def landing(strap, block, levels):
        """Metal from the lowest level up to m4 pads, cuts between levels, via4 up to the strap.

        levels maps each metal, from the block's own up to m4, to its boxes.
        The block's own level is not drawn.
        """
        rail, feed, _, (y0, y1) = STRAPS[strap]
        names = list(levels)
        counts = {}

        def join(metal, lower, upper):
            _, size, _, inset = CUTS[metal]
            area = inside(lower, upper)
            if min(area[2] - area[0], area[3] - area[1]) >= size + 2 * inset:
                counts[CUTS[metal][0]] = counts.get(CUTS[metal][0], 0) + cuts(metal, area)

        for index, metal in enumerate(names):
            for corners in levels[metal]:
                if index:
                    box(metal, *corners)
                if metal != "m4":
                    for upper in levels[names[index + 1]]:
                        join(metal, corners, upper)
        for pad in levels["m4"]:
            join("m4", pad, (pad[0], y0, pad[2], y1))
        pads = levels["m4"]
        reach = (min(pad[0] for pad in pads), max(pad[2] for pad in pads))
        edge = feed if feed is not None else (WEST if reach[0] < 0 else EAST)
        length = max(abs(edge - reach[0]), abs(edge - reach[1]))
        sheet.landings.append((rail, block, strap, length, counts))

    # Transconductor tail, on its vss track. The strap and pad stay clear of
    # srcp, which would otherwise carry more load than srcn.
    pad = (-4100, 2200, -1580, 14000)
    landing("tail_vss", "transconductor", {"m2": [pad], "m3": [pad], "m4": [(-8000, 2200, -1000, 14000)]})

    # IF amplifier bus tops and bottom, between the m4 lines that cross it
    amplifier = outlines["if_amplifier"]
    entry = pin("if_amplifier", "vdd")
    bus = (entry.left, entry.bottom, amplifier.right - IMPLANT - 2 * TAP, entry.top)
    landing("if_vdd", "if_amplifier", {"m3": [bus], "m4": [bus]})
    floor = pin("if_amplifier", "vss")
    crossings = [outputs["ampp"], outputs["ampn"], ngm_x, nif_x]
    spans = between(amplifier.left + IMPLANT + 100, amplifier.right - IMPLANT - 100, crossings)
    landing("if_vss", "if_amplifier", {"m3": [(x0, floor.bottom, x1, floor.top) for x0, x1 in spans],
                                       "m4": [(x0, floor.bottom - 400, x1, floor.top + 400) for x0, x1 in spans]})

    # output buffer drains on the follower vdd tracks, sinks on their vss
    # track, with room for the ngm branch and clear of the source risers
    branch = ngm_x - buffer_axis
    spans = between(-31975, -6310, [branch]) + [(6310, 31975)]
    bands = [local("output_buffer", x0, 13140, x1, 15340) for x0, x1 in spans]
    landing("buffer_vdd", "output_buffer", {"m2": bands, "m3": bands, "m4": bands})
    spans = between(-33000, -2400, [branch]) + [(2400, 12000)]
    bands = [local("output_buffer", x0, 1490, x1, 2520) for x0, x1 in spans]
    pads = [(x0, y0 - 235, x1, y1 + 235) for x0, y0, x1, y1 in bands]
    landing("shared_vss", "output_buffer", {"m2": bands, "m3": bands, "m4": pads})

    # bias generator: vdd line at its west end, vss on the tap strip under its mirrors
    line = pin("bias_generator", "vdd")
    x0, _, x1, _ = local("bias_generator", 700, 0, 11700, 0)
    vdd_line = (x0, line.bottom, x1, line.top)
    landing("bias_vdd", "bias_generator", {"m2": [vdd_line], "m3": [vdd_line],
                                           "m4": [(x0, line.bottom - 350, x1, line.top + 350)]})
    spans = [(5200, 12800), (25000, 31200), (34000, 39000)]
    strips = [local("bias_generator", x0, 22060, x1, 22470) for x0, x1 in spans]
    pads = [local("bias_generator", x0, 21865, x1, 22665) for x0, x1 in spans]
    landing("shared_vss", "bias_generator", {"m1": strips, "m2": pads, "m3": pads,
                                             "m4": [local("bias_generator", x0, 21515, x1, 23015)
                                                    for x0, x1 in spans]})
    return sheet


# ----------------------------------------------------------------------------
# Supply drops
# ----------------------------------------------------------------------------

def supply_drops(sheet=None):
    """Drop from the pins to each block, per rail, in volts, with the path behind it.

    Each block is fed from its strap's pin edge alone, its whole current
    drawn at the far end of its landing. Every cut array carries the block's
    current and the m4 pads are taken as equipotential.
    """
    sheet = sheet or draw()
    drops = {}
    for rail, block, strap, length, counts in sheet.landings:
        y0, y1 = STRAPS[strap][3]
        strap_ohms = length / (y1 - y0) * SHEET_OHMS["m5"]
        cut_ohms = sum(CUT_OHMS[cut] / number for cut, number in counts.items())
        current = CURRENTS.get((rail, block), 0.0)
        drops[rail, block] = {"drop": current * (strap_ohms + cut_ohms), "current": current, "strap": strap,
                              "width": y1 - y0, "length": length, "strap_ohms": strap_ohms,
                              "cut_ohms": cut_ohms, "cuts": counts}
    return drops


def mirror_offsets(drops):
    """vss of each mirrored tail against the bias generator's own vss, in volts."""
    reference = drops["vss", "bias_generator"]["drop"]
    return {block: drops["vss", block]["drop"] - reference for block in MIRRORS}


def main():
    sheet = draw()
    drops = supply_drops(sheet)
    print("rail block            current  strap       width  length  strap    cuts     drop")
    for (rail, block), path in sorted(drops.items()):
        print(f"{rail:4} {block:16} {path['current'] * 1e3:5.2f} mA  {path['strap']:10} "
              f"{path['width'] / 1e3:5.1f}  {path['length'] / 1e3:6.1f}  {path['strap_ohms']:.4f}  "
              f"{path['cut_ohms']:.4f}  {path['drop'] * 1e3:5.3f} mV")
    for block, offset in mirror_offsets(drops).items():
        print(f"vss  {block:16} {offset * 1e3:+6.3f} mV against bias_generator")
    return 0


if __name__ == "__main__":
    sys.exit(main())

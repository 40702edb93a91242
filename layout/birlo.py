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
from primitives import CUT_OHMS, CUTS, SHEET_OHMS, Bank, Sheet

# ----------------------------------------------------------------------------
# Floor plan (nm)
# ----------------------------------------------------------------------------
# Leaf origins, rotation in quarter turns and mirror about the x axis.
# The RF axis of the transconductor sits 7.3 um above the quad, so that the
# srcp and srcn taps fall between its R_S and gate risers.

PLACES = {
    "transconductor": (0,      7300,   1, False),
    "lo_quad":        (21320,  -2000,  0, False),
    "lo_input":       (32050,  53095,  0, True),
    "if_amplifier":   (86590,  -60935, 0, False),
    "output_buffer":  (81110,  -83480, 0, False),
    "bias_generator": (-71500, -97210, 0, False),
}

WEST, EAST, SOUTH, NORTH = -78200, 120600, -97900, 53730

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
    "if_vss":     ("vss", EAST, (46000, EAST),  (-65400, -45000)),
    "buffer_vdd": ("vdd", EAST, (46000, EAST),  (-72400, -67000)),
    "bias_vdd":   ("vdd", WEST, (WEST, -59500), (-50600, -46200)),
    "shared_vss": ("vss", None, (WEST, EAST),   (-83500, -74000)),
}

# Supply current of each block: the 12 mA budget at tt, split as the tt
# operating point of the schematic splits its 8.08 mA. The ff_hot operating
# point draws 11.2 mA and stays under this split in every block.
CURRENTS = {
    ("vdd", "if_amplifier"):   8.52e-3,
    ("vdd", "output_buffer"):  2.45e-3,
    ("vdd", "bias_generator"): 1.03e-3,
    ("vss", "transconductor"): 3.54e-3,
    ("vss", "if_amplifier"):   4.98e-3,
    ("vss", "output_buffer"):  2.45e-3,
    ("vss", "bias_generator"): 1.03e-3,
}

MIRRORS    = ["transconductor", "if_amplifier", "output_buffer"]


def inside(box, other):
    return (max(box[0], other[0]), max(box[1], other[1]), min(box[2], other[2]), min(box[3], other[3]))


def count(box, inset, size, space):
    """Cuts that Sheet.cuts puts in a box shrunk by inset."""
    width, height = box[2] - box[0] - 2 * inset, box[3] - box[1] - 2 * inset
    return max(1, (width + space) // (size + space)) * max(1, (height + space) // (size + space))


# ----------------------------------------------------------------------------
# Macro
# ----------------------------------------------------------------------------

def draw():
    sheet = Sheet("birlo")
    sheet.landings = []
    trans = {name: db.Trans(rotation, mirror, x, y) for name, (x, y, rotation, mirror) in PLACES.items()}
    pins = {}
    for module in [transconductor, lo_quad, lo_input, if_amplifier, output_buffer, bias_generator]:
        name = module.__name__
        pins[name] = sheet.place(module.draw(), *PLACES[name])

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
    termination = Bank(sheet, -73535, 4970, 2850, 510, [("rfp", "rfn")], (3470, 11130))
    bottom, top = termination.heads(0)
    for head, (y0, y1), name in [(bottom, (5300, 6800), "rfp"), (top, (7800, 9300), "rfn")]:
        stack(head, "m1", "m4")
        box("m3", WEST, y0, head[0] + 500, y1)
        sheet.pin("m3", WEST, y0, WEST + 1000, y1, name)

    # heads up to the coupling plates, mirrored about the RF axis
    box("m4", bottom[0], 5000, -65235, 6000)
    box("m4", -66235, -500, -65235, 6000)
    box("m4", top[0], 8600, -65235, 9600)
    box("m4", -66235, 8600, -65235, 15100)

    # tap columns tied across the top and on to the transconductor ring
    box("m1", termination.left, 10400, -67330, 10900)

    # ------------------------------------------------------------------
    # srcp and srcn, gm drains to the quad sources
    # ------------------------------------------------------------------
    # Both m3 lines start over the srcp track, so each crosses the other's
    # track and the two carry the same length.
    for net, y0, y1 in [("srcp", 1450, 1850), ("srcn", -1850, -1450)]:
        quad_track = pins["lo_quad"][net][0][1]
        box("m3", -30830, y0, quad_track.left + 1000, y1)
    for (x0, x1), (y0, y1) in [((-30830, -29130), (1450, 1850)), ((-24830, -23130), (-1850, -1450))]:
        cuts("m2", (x0, y0, x1, y1))

    # ------------------------------------------------------------------
    # mixp and mixn, quad drains to the IF amplifier inputs
    # ------------------------------------------------------------------
    # Each steps down in m3 beside the quad. mixn turns first, so the two
    # never cross, and mixp carries a stub to match mixn's length.
    for upper, riser, lower in [((150, 850, 47100), (45300, 45900), (-15435, -14435)),
                                  ((-850, -150, 44900), (44300, 44900), (-17035, -16035))]:
        y0, y1, end = upper
        box("m2", 42280, y0, end, y1)
        box("m3", riser[0], min(y0, lower[0]), riser[1], max(y1, lower[1]))
        box("m2", riser[0], lower[0], 48335, lower[1])
        cuts("m2", (riser[0], y0, riser[1], y1))
        cuts("m2", (riser[0], lower[0], riser[1], lower[1]))

    # ------------------------------------------------------------------
    # LO gates, straight down from lo_input over the quad
    # ------------------------------------------------------------------
    # Both m4 lines run from the pins to the gaten strap, mirrored about the
    # LO axis. gatep lands on its strap above the tracks on the way.
    for net, strap_y in [("gatep", (2340, 2740)), ("gaten", (-2740, -2340))]:
        pin = pins["lo_input"][net][0][1]
        box("m4", pin.left, -2740, pin.right, pin.top)
        stack((pin.left, pin.bottom, pin.right, pin.top), "m3", "m4")
        stack((pin.left, strap_y[0], pin.right, strap_y[1]), "m1", "m4")

    # ------------------------------------------------------------------
    # Bias lines from the generator
    # ------------------------------------------------------------------
    # Each leaves its generator line on a via stack where m3 and m4 are free.
    def tap(net, x):
        line = pins["bias_generator"][net][0][1]
        stack((x - 400, line.bottom, x + 400, line.top), "m2", "m4")

    # ngm to the transconductor tail strap
    tap("ngm", -2100)
    box("m4", -2350, -56000, -1850, -11700)
    box("m4", -2350, -12700, -600, -11700)
    stack((-1000, -12700, -600, -11700), "m1", "m4")

    # vrf round the rfp plate and into the gap between the plates
    tap("vrf", -38500)
    box("m4", -38750, -52000, -38250, -37500)
    box("m4", -38750, -38000, -32250, -37500)
    box("m4", -32750, -38000, -32250, 7550)
    box("m4", -57600, 7050, -32250, 7550)
    stack((-57600, 6700, -56450, 7900), "m1", "m4")

    # vlo up the LO axis to the far end of the lo_input bank
    tap("vlo", 11500)
    box("m4", 11250, -59200, 11750, -9750)
    box("m4", 11250, -10250, 32300, -9750)
    box("m4", 31800, -10250, 32300, 52300)
    stack((31250, 50400, 32850, 52300), "m1", "m4")

    # nif under the output buffer, then up between its tubs to both blocks
    tap("nif", 14500)
    box("m4", 14250, -58400, 20500, -57900)
    box("m4", 20000, -90000, 20500, -57900)
    box("m4", 20000, -90000, 80340, -89500)
    box("m4", 79840, -90000, 80340, -49455)
    riser = local("if_amplifier", -7000, 10480, -6000, 11480)
    box("m4", *riser)
    cuts("m3", riser)
    stack((79590, -84220, 80590, -83820), "m1", "m4")

    # pd along the generator's west edge to the south edge
    line = pins["bias_generator"]["pd"][0][1]
    box("m2", -73350, line.bottom, line.left, line.top)
    stack((-73350, line.bottom, -72850, line.top), "m2", "m3")
    box("m3", -73250, SOUTH, -72850, line.top)
    sheet.pin("m3", -73250, SOUTH, -72850, SOUTH + 1000, "pd")

    # ------------------------------------------------------------------
    # IF amplifier outputs to the output buffer gates
    # ------------------------------------------------------------------
    # ampp and ampn run the same length, mirrored about the buffer axis,
    # each crossing over the other's line.
    for net, x, line in [("ampp", 68020, (-12235, -11235)), ("ampn", 94200, (-10635, -9635))]:
        box("m4", x - 250, -67650, x + 250, -9635)
        stack((x - 300, line[0], x + 300, line[1]), "m2", "m4")
        stack((x - 300, -67650, x + 300, -67250), "m1", "m4")

    # ------------------------------------------------------------------
    # Cherry-Hooper feedback links
    # ------------------------------------------------------------------
    # Metal-1 resistors over the R_F bodies, 0.5 um by 2 um under the 68/13
    # marker, from each R_F lower end up to a stack into m4. fbp climbs to the
    # d1p line and fbn to the d1n line, fbn with a stub to the same height.
    for centre, line in [(18185, (47100, 48100)), (23425, (42300, 43300))]:
        x0, _, x1, _ = local("if_amplifier", centre - 250, 0, centre + 250, 0)
        _, head, _, _ = local("if_amplifier", 0, 15090, 0, 15090)
        _, body0, _, body1 = local("if_amplifier", 0, 15400, 0, 17400)
        pad = local("if_amplifier", centre - 500, 17800, centre + 500, 18800)
        box("m1", x0, head - 100, x1, pad[1])
        box("m1res", x0, body0, x1, body1)
        stack(pad, "m1", "m4")
        top = local("if_amplifier", 0, 48100, 0, 48100)[1]
        box("m4", x0, pad[1], x1, top)
        drop = local("if_amplifier", 20305, line[0], 21305, line[1])
        box("m4", min(x0, drop[0]), drop[1], max(x1, drop[2]), drop[3])
        stack(drop, "m2", "m4")

    # ------------------------------------------------------------------
    # Output pins
    # ------------------------------------------------------------------
    for net, band in [("ifp", (2820, 3850)), ("ifn", (160, 1190))]:
        x0, y0, x1, y1 = local("output_buffer", 12400, band[0], 13900, band[1])
        cuts("m2", (x0, y0, x1, y1))
        box("m3", x0, y0 + 100, EAST, y1 - 100)
        sheet.pin("m3", EAST - 1000, y0 + 100, EAST, y1 - 100, net)
    for net in ["lop", "lon"]:
        plate = pins["lo_input"][net][0][1]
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

    # IF amplifier bus tops and bottom, between the lines that cross it
    bus = local("if_amplifier", -38645, 61300, 27755, 63370)
    landing("if_vdd", "if_amplifier", {"m3": [bus], "m4": [bus]})
    floor = local("if_amplifier", -39465, -410, 28575, 250)
    spans = [(47200, 67270), (68770, 79340), (80840, 93450), (94950, 115000)]
    landing("if_vss", "if_amplifier", {"m3": [(x0, floor[1], x1, floor[3]) for x0, x1 in spans],
                                       "m4": [(x0, floor[1] - 400, x1, floor[3] + 400) for x0, x1 in spans]})

    # output buffer drains on the follower vdd tracks, sinks on their vss track
    bands = [local("output_buffer", x0, 13140, x1, 15340) for x0, x1 in [(-31975, -6310), (6310, 31975)]]
    landing("buffer_vdd", "output_buffer", {"m2": bands, "m3": bands, "m4": bands})
    bands = [local("output_buffer", x0, 1490, x1, 2520) for x0, x1 in [(-33000, -2400), (2400, 12000)]]
    pads = [(x0, y0 - 235, x1, y1 + 235) for x0, y0, x1, y1 in bands]
    landing("shared_vss", "output_buffer", {"m2": bands, "m3": bands, "m4": pads})

    # bias generator: vdd line at its west end, vss on the tap strip under its mirrors
    line = pins["bias_generator"]["vdd"][0][1]
    vdd_line = (-70800, line.bottom, -59800, line.top)
    landing("bias_vdd", "bias_generator", {"m2": [vdd_line], "m3": [vdd_line],
                                           "m4": [(-70800, line.bottom - 350, -59800, line.top + 350)]})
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

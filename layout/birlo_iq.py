# ----------------------------------------------------------------------------
# birlo_iq.py   Drawn quadrature macro on the six leaf cells
# ----------------------------------------------------------------------------

import klayout.db as db

import bias_generator
import if_amplifier
import lo_input
import lo_quad
import output_buffer
import transconductor
from primitives import CUT_OHMS, CUTS, HEAD, METALS, SHEET_OHMS, TAP, Bank, Sheet


# ----------------------------------------------------------------------------
# Floor plan (nm), I path north of the axis y = 0
# ----------------------------------------------------------------------------
# Each leaf of a path is placed for I and mirrored about the axis for Q. The
# routes of a path are drawn once on a half sheet and unfolded the same way,
# from the pins of the I instances.

GM_X,    GM_Y    = 0,      11500       # transconductor, caps north
QUAD_X,  QUAD_Y  = 46600,  42500       # lo_quad beside the gm drains
LO_X,    LO_Y    = 72500,  98595       # lo_input, flipped, gates south
BIAS_X,  BIAS_Y  = 45935,  -31610      # bias_generator, its vss line on the axis
IF_X,    IF_Y    = 185795, 3535        # if_amplifier
BUF_X,   BUF_Y   = 180350, 98230       # output_buffer, flipped, gates south, 2.33 um over the amplifier

LEAVES = [("gm",     transconductor, GM_X,   GM_Y,   False),
          ("quad",   lo_quad,        QUAD_X, QUAD_Y, False),
          ("lo",     lo_input,       LO_X,   LO_Y,   True),
          ("if",     if_amplifier,   IF_X,   IF_Y,   False),
          ("buffer", output_buffer,  BUF_X,  BUF_Y,  True)]

# Drawn leaf metal that the macro lands on besides the pins, each found as
# the shape that holds a pin. The generator's lines all end together.
FEATURES = {"if":   {"channel": ("m2", "d1p"), "vss bus": ("m2", "vss"), "vdd bus": ("m2", "vdd")},
            "bias": {"channel": ("m2", "vss")}}

# The quad's nets sit more than 8 um above the generator, beyond the halo in
# which Magic extracts coupling, because the generator's two halves differ
# and would otherwise load the I and Q nets differently.

# routes between the blocks, x (nm)
SOURCE_JOG = {"srcp": 39300, "srcn": 41300}     # m2, srcp kept above srcn
GATEN_X    = QUAD_X + 19700                     # gaten stack on the quad's strap
JOG_X      = {"outp": 143000, "outn": 144200}   # quad drains up to the amplifier inputs, m3
AMP_X      = {"outp": IF_X - 14000, "outn": IF_X + 12000}   # clear of the amplifier's caps, climbs and vdd riser
LINK_GAP   = 1300                               # amplifier outline to the feedback links
SUPPLY_X   = (134000, 137000)                   # generator vdd and vss line ends
VLO_X      = 138300                             # bias spines, m4
NIF_X      = 140100
PD_X       = 141700                             # m3
NGM_X      = 143500                             # m4
R_T        = (2850, 590)                        # termination, width and length

# ----------------------------------------------------------------------------
# Edge, rings and straps (nm)
# ----------------------------------------------------------------------------

WEST, EAST, NORTH = -47000, 228920, 107700
RING        = 3000              # m4 ring width, vss outside, vdd inside
RING_GAP    = 1000
LINK_CLEAR  = 1500              # feedback links to the vdd ring

VSS_WEST    = 18000             # half height of the m5 plate over the transconductors
VSS_AXIS    = 9000              # half height of the m5 strap along the axis
VSS_NORTH   = (92750, 99750)    # m5 strap over the buffer sinks
VDD_NORTH   = (70250, 86250)    # m5 strap over the amplifier loads and the followers
PLATE_END   = GM_X + 39500
VSS_NORTH_X = BUF_X - 34000

# tap spans (nm, relative to each leaf), clear of the RF spines and the
# buffer's source risers
TAIL_BAND    = (1500, 4190)
TAIL_TAPS    = [(-37500, -24000), (24000, 37500)]
OUTPUT_GAP   = 800              # amplifier output riser to the vdd taps either side
BUF_VSS_BAND = (-2520, -1490)
BUF_VSS_TAPS = [(-33000, -3000), (3000, 33000)]
BUF_VDD_BAND = (-15340, -13140)
BUF_VDD_TAPS = [(-31975, -6310), (6310, 31975)]
BIAS_VSS     = (SUPPLY_X[0], -800, SUPPLY_X[1], 800)
BIAS_VDD     = (SUPPLY_X[0], 16800, SUPPLY_X[1], 17600)
BIAS_PADS    = {"vss": (131000, -2400, SUPPLY_X[1], 2400), "vdd": (131000, 16800, SUPPLY_X[1], 20000)}


def check(condition, message):
    if not condition:
        raise ValueError(f"birlo_iq: {message}")


def draw():
    sheet = Sheet("birlo_iq")
    half = Sheet("birlo_iq_half")
    pins = place(sheet)
    rf_input(sheet, half, pins)
    path(half, pins)
    bias(sheet, half, pins)
    supply(sheet, half, pins)
    unfold(sheet, half)
    ports(sheet, pins)
    return sheet


def place(sheet):
    """Each leaf drawn once, placed for I and mirrored for Q; the bias generator once.

    Returns the pins of the I instances and of the generator, as net to box,
    with each outline and the features listed for it.
    """
    pins = {}
    for name, module, x, y, flipped in LEAVES + [("bias", bias_generator, BIAS_X, BIAS_Y, False)]:
        leaf = module.draw()
        trans = db.Trans(0, flipped, x, y)
        pins[name] = first(sheet.place(leaf, x, y, 0, flipped))
        pins[name]["outline"] = corners(leaf.cell.bbox().transformed(trans))
        for feature, (metal, net) in FEATURES.get(name, {}).items():
            pins[name][feature] = reach(leaf, trans, metal, pins[name][net])
        if name != "bias":
            sheet.place(leaf, x, -y, 0, not flipped)
    return pins


def corners(box):
    return box.left, box.bottom, box.right, box.top


def first(found):
    """The first box of each pin, as a tuple."""
    return {net: corners(box) for net, [(_, box), *_] in found.items()}


def reach(leaf, trans, metal, box):
    """The whole of the leaf's drawn metal that holds box, both in the macro's frame."""
    drawn = db.Region(leaf.cell.begin_shapes_rec(leaf.layer(metal))).merged()
    held = drawn.interacting(db.Region(db.Box(*box).transformed(trans.inverted())))
    check(held.count() == 1, f"{leaf.cell.name}: {metal} at {box} is not one shape")
    return corners(held.bbox().transformed(trans))


def unfold(sheet, half):
    """Copy the I half's routes into the macro and mirror them into the Q half."""
    for index in half.layout.layer_indexes():
        info = half.layout.get_info(index)
        target = sheet.cell.shapes(sheet.layout.layer(info.layer, info.datatype))
        target.insert(half.cell.shapes(index))
        target.insert(half.cell.shapes(index), db.Trans.M0)


def middle(box, height):
    """A band of the given height centred on a pin box."""
    centre = (box[1] + box[3]) // 2
    return centre - height // 2, centre + height // 2


# ----------------------------------------------------------------------------
# RF input
# ----------------------------------------------------------------------------

def rf_input(sheet, half, pins):
    """R_T on the axis between the pin stubs, and an m4 spine from each stub to both gm caps."""
    gm = pins["gm"]
    termination = Bank(sheet, -34000, -(R_T[1] + 2 * HEAD) // 2, *R_T, [("rfn", "rfp")], (-2800, 2800))
    for (x0, y0, x1, y1), (low, high) in zip(termination.heads(0), [(-2000, -1000), (1000, 2000)]):
        sheet.cuts("via1", x0 + 85, low + 85, x1 - 85, high - 85, 150, 170)
    for net, low, high in [("rfp", 1000, 2000), ("rfn", -2000, -1000)]:
        plate = gm[net]
        x = (plate[0] + plate[2]) // 2
        sheet.box("m2", WEST, low, x + 1000, high)
        sheet.stack(x - 1000, low, x + 1000, high, "m2", "m4")
        half.box("m4", x - 1000, 0, x + 1000, plate[1] + 1000)

    # termination body tied up to the transconductor ring
    ring = gm["vss"]
    half.box("m1", termination.left, 2000, termination.left + TAP, ring[3])


# ----------------------------------------------------------------------------
# Signal path, I half
# ----------------------------------------------------------------------------

def path(half, pins):
    gm, quad, lo, amplifier, buffer = (pins[name] for name in ["gm", "quad", "lo", "if", "buffer"])

    # gm drains to the quad sources; the tracks run across the pair, which is
    # symmetric about the transconductor's axis
    for drain, source in [("outp", "srcp"), ("outn", "srcn")]:
        jog, track, end = SOURCE_JOG[source], quad[source], 2 * GM_X - gm[drain][2]
        low, high = middle(gm[drain], track[3] - track[1])
        half.box("m2", end, low, jog + 700, high)
        half.box("m2", jog, low, jog + 700, track[3])
        half.box("m2", jog, track[1], QUAD_X + 500, track[3])

    # quad gates from the LO input, gaten in m4 over the quad
    pin = lo["gatep"]
    x = (pin[0] + pin[2]) // 2
    strap = quad["gatep"]
    half.stack(x - 500, strap[1], x + 500, strap[3], "m1", "m3")
    half.box("m3", x - 500, strap[1], x + 500, pin[1] + 500)

    pin = lo["gaten"]
    x, strap = (pin[0] + pin[2]) // 2, quad["gaten"]
    over = (QUAD_Y + 6200, QUAD_Y + 7200)
    half.stack(GATEN_X - 500, strap[1], GATEN_X + 500, strap[3], "m1", "m4")
    half.box("m4", GATEN_X - 500, strap[1], GATEN_X + 500, over[1])
    half.box("m4", GATEN_X - 500, over[0], x + 500, over[1])
    half.box("m4", x - 500, over[0], x + 500, pin[1] + 1000)
    half.stack(x - 500, pin[1], x + 500, pin[1] + 1000, "m3", "m4")

    # quad drains to the amplifier inputs
    for drain, line in [("outp", "inp"), ("outn", "inn")]:
        jog, track, line = JOG_X[drain], quad[drain], amplifier[line]
        half.box("m2", QUAD_X + 21000, track[1], jog + 350, track[3])
        half.stack(jog - 350, track[1], jog + 350, track[3], "m2", "m3")
        half.box("m3", jog - 350, track[1], jog + 350, line[3])
        half.stack(jog - 350, line[1], jog + 350, line[3], "m2", "m3")
        half.box("m2", jog - 350, line[1], line[2], line[3])

    # amplifier outputs over its loads to the follower gates
    for line, gate in [("outp", "inp"), ("outn", "inn")]:
        x, line, strap = AMP_X[line], amplifier[line], buffer[gate]
        half.stack(x - 500, line[1], x + 500, line[3], "m2", "m4")
        half.box("m4", x - 500, line[1], x + 500, strap[3])
        half.stack(x - 500, strap[1], x + 500, strap[3], "m1", "m4")

    # Cherry-Hooper feedback links, res_generic_m1 east of the amplifier
    link, line_end = amplifier["outline"][2] + LINK_GAP, amplifier["channel"][2]
    check(link + 3000 + LINK_CLEAR <= EAST - 2 * RING - RING_GAP, "the feedback links reach the vdd ring")
    for end, line in [("fbp", "d1p"), ("fbn", "d1n")]:
        head, (_, bottom, _, top) = amplifier[end], amplifier[line]
        riser, centre = (head[0] + head[2]) // 2, (bottom + top) // 2
        half.stack(*head, "m2", "m4")
        half.box("m4", riser - 500, head[1], riser + 500, top)
        half.box("m4", riser - 500, bottom, link + 3000, top)
        half.stack(link + 2000, bottom, link + 3000, top, "m1", "m4")
        half.box("m1", link, centre - 250, link + 2000, centre + 250)
        half.box("m1res", link, centre - 250, link + 2000, centre + 250)
        half.stack(link - 1000, bottom, link, top, "m1", "m2")
        half.box("m2", line_end - 500, bottom, link, top)

    # IF outputs to the east edge, from the sink tracks' far end
    for net in ["ifp", "ifn"]:
        track = buffer[net]
        half.box("m2", 2 * BUF_X - track[0] - 500, track[1], EAST, track[3])

    # LO pins to the north edge, in m3 1.34 um clear of the coupling caps' bottom plates
    for net in ["lop", "lon"]:
        pad = lo[net]
        x = (pad[0] + pad[2]) // 2
        half.box("m4", x - 1000, pad[1], x + 1000, LO_Y - 9600)
        half.stack(x - 1000, LO_Y - 10600, x + 1000, LO_Y - 9600, "m3", "m4")
        half.box("m3", x - 1000, LO_Y - 10600, x + 1000, NORTH)


# ----------------------------------------------------------------------------
# Bias lines and pd
# ----------------------------------------------------------------------------
# Each line leaves the generator once and meets a spine that is symmetric
# about the axis, so the two paths see mirrored branches.

def bias(sheet, half, pins):
    gm, lo, amplifier, buffer, generator = (pins[name] for name in ["gm", "lo", "if", "buffer", "bias"])
    end = generator["channel"][2]

    # ngm, west of the generator, up to each tail strap
    line, strap = generator["ngm"], gm["ngm"]
    sheet.box("m2", 39500, line[1], line[2], line[3])
    sheet.stack(39500, line[1], 40500, line[3], "m2", "m4")
    half.box("m4", 39500, 0, 40500, strap[3])
    half.stack(39500, strap[1], 40500, strap[3], "m3", "m4")
    half.box("m3", 2 * GM_X - strap[2], strap[1], 40500, strap[3])
    half.stack(2 * GM_X - strap[2], strap[1], 2 * GM_X - strap[0], strap[3], "m1", "m3")

    # ngm again, east of the generator, to the amplifier's stage 1 tail
    # The branch stays on m4 as far as the pin, because the amplifier's vss
    # bus and tail tracks take m2 and m3 beneath it.
    line, pin = generator["ngm"], amplifier["ngm"]
    sheet.box("m2", end - 500, line[1], NGM_X + 500, line[3])
    sheet.stack(NGM_X - 500, line[1], NGM_X + 500, line[3], "m2", "m4")
    half.box("m4", NGM_X - 500, 0, NGM_X + 500, pin[3])
    half.box("m4", NGM_X - 500, pin[1], pin[2], pin[3])
    half.stack(*pin, "m2", "m4")

    # vrf, along the axis and up between the gm caps
    line, pin = generator["vrf"], gm["vrf"]
    sheet.box("m2", 41700, line[1], line[2], line[3])
    sheet.stack(41700, line[1], 42300, line[3], "m2", "m3")
    sheet.box("m3", 41700, -300, 42300, line[3])
    sheet.box("m3", -500, -300, 42300, 300)
    sheet.stack(-500, -300, 500, 300, "m3", "m4")
    half.box("m4", -500, 0, 500, pin[3])
    half.stack(-1000, pin[1], 1000, pin[3], "m1", "m4")

    # vlo, east of the generator and over the top of the LO input
    line, pin = generator["vlo"], lo["vlo"]
    low, high = middle(pin, 1000)
    sheet.box("m2", end - 500, line[1], VLO_X + 500, line[3])
    sheet.stack(VLO_X - 500, line[1], VLO_X + 500, line[3], "m2", "m4")
    half.box("m4", VLO_X - 500, 0, VLO_X + 500, high)
    half.stack(VLO_X - 500, low, VLO_X + 500, high, "m2", "m4")
    half.box("m2", LO_X - 1500, low, VLO_X + 500, high)
    half.stack(LO_X - 1500, low, LO_X + 1500, high, "m1", "m2")

    # nif, east of the generator, to the amplifier tail line and the buffer sinks
    line, tails, sinks = generator["nif"], amplifier["nif"], buffer["nif"]
    sheet.box("m2", end - 500, line[1], NIF_X + 500, line[3])
    sheet.stack(NIF_X - 500, line[1], NIF_X + 500, line[3], "m2", "m4")
    half.box("m4", NIF_X - 500, 0, NIF_X + 500, sinks[3])
    half.box("m4", NIF_X - 500, tails[1], tails[2], tails[3])
    half.stack(*tails, "m2", "m4")
    half.stack(NIF_X - 500, sinks[1], NIF_X + 500, sinks[3], "m3", "m4")
    half.box("m3", NIF_X - 500, sinks[1], sinks[2], sinks[3])
    half.stack(*sinks, "m1", "m3")

    # pd, along the axis to the east edge
    line = generator["pd"]
    sheet.box("m2", end - 500, line[1], PD_X + 300, line[3])
    sheet.stack(PD_X - 300, line[1], PD_X + 300, line[3], "m2", "m3")
    sheet.box("m3", PD_X - 300, -300, PD_X + 300, line[3])
    sheet.box("m3", PD_X - 300, -300, EAST, 300)


# ----------------------------------------------------------------------------
# Supply
# ----------------------------------------------------------------------------

def supply(sheet, half, pins):
    # quad and LO input rings tied to the transconductor ring, no current
    ring = pins["quad"]["vss"]
    half.box("m1", GM_X + 37900, ring[1], QUAD_X - 600, ring[3])
    half.box("m1", 60000, QUAD_Y + 5140, 61000, LO_Y - 47860)

    # m4 rings, vss outside
    for inset in [0, RING + RING_GAP]:
        x0, y0, x1, y1 = WEST + inset, -NORTH + inset, EAST - inset, NORTH - inset
        for box in [(x0, y0, x1, y0 + RING), (x0, y1 - RING, x1, y1), (x0, y0, x0 + RING, y1), (x1 - RING, y0, x1, y1)]:
            sheet.box("m4", *box)

    # vss: plate over the transconductors, strap along the axis, straps over the sinks
    sheet.box("m5", WEST, -VSS_WEST, PLATE_END, VSS_WEST)
    sheet.box("m5", WEST, -VSS_AXIS, EAST, VSS_AXIS)
    half.box("m5", VSS_NORTH_X, VSS_NORTH[0], EAST, VSS_NORTH[1])
    sheet.stack(WEST, -VSS_WEST, WEST + RING, VSS_WEST, "m4", "m5")
    sheet.stack(EAST - RING, -VSS_AXIS, EAST, VSS_AXIS, "m4", "m5")
    half.stack(EAST - RING, VSS_NORTH[0], EAST, VSS_NORTH[1], "m4", "m5")

    # Block taps. The amplifier's vss bus is only 0.66 um tall, so its m4
    # cover is widened towards the axis to hold a row of via4.
    for places in taps(pins).values():
        for place in places:
            for box, low, high in place:
                half.stack(*box, low, high)

    # generator vss line at its east end
    end = pins["bias"]["channel"][2]
    sheet.box("m2", end - 500, BIAS_VSS[1] + 400, SUPPLY_X[1], BIAS_VSS[3] - 400)
    sheet.stack(*BIAS_VSS, "m2", "m3")
    sheet.stack(*BIAS_PADS["vss"], "m3", "m5")

    # vdd: strap over the amplifier loads and the followers, fed from the east edge
    half.box("m5", BIAS_PADS["vdd"][0], VDD_NORTH[0], EAST, VDD_NORTH[1])
    half.stack(EAST - 2 * RING - RING_GAP, VDD_NORTH[0], EAST - RING - RING_GAP, VDD_NORTH[1], "m4", "m5")

    # Generator vdd line at its east end, up to the strap. The stub is drawn
    # on the Q side too, where it meets nothing, because the mix lines pass
    # under it and must see the same m5 in both paths.
    sheet.box("m2", end - 500, BIAS_VDD[1], SUPPLY_X[1], BIAS_VDD[3])
    sheet.stack(*BIAS_VDD, "m2", "m3")
    sheet.stack(*BIAS_PADS["vdd"], "m3", "m5")
    half.box("m5", BIAS_PADS["vdd"][0], BIAS_PADS["vdd"][3], SUPPLY_X[1], VDD_NORTH[0])


def taps(pins):
    """Via stacks from the straps down into the blocks of the I half, by rail and block.

    Each entry is a list of places, and each place a list of stacks in series,
    (box, low metal, high metal). The amplifier's vss tap feeds both of its
    tails, the stage 1 tail on ngm included.
    """
    amplifier = pins["if"]
    vss, bus = amplifier["vss"], amplifier["vss bus"]
    vdd, rail = amplifier["vdd"], amplifier["vdd bus"]
    edges = [rail[0]] + [x + side * OUTPUT_GAP for x in sorted(AMP_X.values()) for side in (-1, 1)] + [rail[2]]
    return {
        ("vss", "transconductor"): [[((GM_X + x0, GM_Y + TAIL_BAND[0], GM_X + x1, GM_Y + TAIL_BAND[1]), "m2", "m5")]
                                    for x0, x1 in TAIL_TAPS],
        ("vss", "if_amplifier"):   [[((bus[0], vss[1], bus[2], vss[3]), "m3", "m4"),
                                     ((bus[0], 1000, bus[2], vss[3]), "m4", "m5")]],
        ("vss", "output_buffer"):  [[((BUF_X + x0, BUF_Y + BUF_VSS_BAND[0], BUF_X + x1, BUF_Y + BUF_VSS_BAND[1]), "m2", "m3"),
                                     ((BUF_X + x0, BUF_Y + BUF_VSS_BAND[0] - 280, BUF_X + x1, BUF_Y + BUF_VSS_BAND[1] + 290),
                                      "m3", "m5")]
                                    for x0, x1 in BUF_VSS_TAPS],
        ("vdd", "if_amplifier"):   [[((x0, vdd[1], x1, vdd[3]), "m3", "m5")] for x0, x1 in zip(edges[::2], edges[1::2])],
        ("vdd", "output_buffer"):  [[((BUF_X + x0, BUF_Y + BUF_VDD_BAND[0], BUF_X + x1, BUF_Y + BUF_VDD_BAND[1]), "m2", "m5")]
                                    for x0, x1 in BUF_VDD_TAPS],
    }


def ports(sheet, pins):
    sheet.pin("m2", WEST, 1000, WEST + 1000, 2000, "rfp")
    sheet.pin("m2", WEST, -2000, WEST + 1000, -1000, "rfn")
    for name in ["p", "n"]:
        pad = pins["lo"][f"lo{name}"]
        x = (pad[0] + pad[2]) // 2
        sheet.pin("m3", x - 1000, NORTH - 1000, x + 1000, NORTH, f"loi{name}")
        sheet.pin("m3", x - 1000, -NORTH, x + 1000, -NORTH + 1000, f"loq{name}")
        track = pins["buffer"][f"if{name}"]
        sheet.pin("m2", EAST - 1000, track[1], EAST, track[3], f"ifi{name}")
        sheet.pin("m2", EAST - 1000, -track[3], EAST, -track[1], f"ifq{name}")
    sheet.pin("m3", EAST - 1000, -300, EAST, 300, "pd")
    sheet.pin("m5", WEST, -VSS_WEST, WEST + RING, VSS_WEST, "vss")
    sheet.pin("m5", EAST - RING, -VSS_AXIS, EAST, VSS_AXIS, "vss")
    for sign in [1, -1]:
        bottom, top = sorted([sign * VSS_NORTH[0], sign * VSS_NORTH[1]])
        sheet.pin("m5", EAST - RING, bottom, EAST, top, "vss")
        bottom, top = sorted([sign * VDD_NORTH[0], sign * VDD_NORTH[1]])
        sheet.pin("m5", EAST - RING, bottom, EAST, top, "vdd")


# ----------------------------------------------------------------------------
# Supply drops
# ----------------------------------------------------------------------------
# Static drops from the pins to the blocks at ff_hot, from the drawn strap
# widths and lengths and the cut counts of the stacks. Every pin box is taken
# as fed. The rings and the m4 under the straps are left out, which can only
# raise the figures.


# Block currents (A) from an operating point of the birlo_iq schematic at
# ff_hot, 22.49 mA in all. That is over the 22 mA budget, so the currents
# are taken as they are rather than scaled up to it.
CURRENTS = {("vss", "transconductor"): 4.330e-3, ("vss", "if_amplifier"): 4.208e-3, ("vdd", "if_amplifier"): 8.537e-3,
            ("vss", "output_buffer"): 2.221e-3, ("vdd", "output_buffer"): 2.221e-3,
            ("vss", "bias_generator"): 0.977e-3, ("vdd", "bias_generator"): 0.978e-3}
SLICE    = 8000                 # a wider tap is cut into slices of at most this width, each its share of the load


def stack_ohms(box, low, high):
    """Cuts of a Sheet.stack over box, counted as Sheet.cuts places them, in parallel at each level."""
    x0, y0, x1, y1 = box
    metals = METALS[METALS.index(low):METALS.index(high) + 1]
    ohms = 0.0
    for metal in metals[:-1]:
        cut, size, space, inset = CUTS[metal]
        across = max(1, (x1 - x0 - 2 * inset + space) // (size + space))
        along = max(1, (y1 - y0 - 2 * inset + space) // (size + space))
        ohms += CUT_OHMS[cut] / (across * along)
    return ohms


def solve(resistors, loads, grounded):
    """Node voltages of a resistor network with currents injected at nodes and the pins held at 0 V."""
    names = sorted({node for a, b, _ in resistors for node in (a, b)} - set(grounded))
    index = {name: n for n, name in enumerate(names)}
    matrix = [[0.0] * (len(names) + 1) for _ in names]
    for a, b, ohms in resistors:
        for p, q in [(a, b), (b, a)]:
            if p in index:
                matrix[index[p]][index[p]] += 1 / ohms
                if q in index:
                    matrix[index[p]][index[q]] -= 1 / ohms
    for node, amps in loads.items():
        matrix[index[node]][-1] += amps
    for column in range(len(names)):
        pivot = max(range(column, len(names)), key=lambda row: abs(matrix[row][column]))
        matrix[column], matrix[pivot] = matrix[pivot], matrix[column]
        for row in range(len(names)):
            if row != column and matrix[row][column]:
                factor = matrix[row][column] / matrix[column][column]
                matrix[row] = [a - factor * b for a, b in zip(matrix[row], matrix[column])]
    return {name: matrix[index[name]][-1] / matrix[index[name]][index[name]] for name in names} | dict.fromkeys(grounded, 0.0)


class Strap:
    """An m5 strap along x, cut into segments at every tap."""

    def __init__(self, name, spans, pins):
        self.name, self.spans, self.pins, self.taps = name, spans, pins, []

    def width(self, x):
        return next(width for x0, x1, width in self.spans if x0 <= x <= x1)

    def node(self, x):
        self.taps.append(x)
        return f"{self.name}@{x}"

    def resistors(self):
        places = sorted(set(self.taps + self.pins + [edge for x0, x1, _ in self.spans for edge in (x0, x1)]))
        return [(f"{self.name}@{a}", f"{self.name}@{b}", SHEET_OHMS["m5"] * (b - a) / self.width((a + b) / 2))
                for a, b in zip(places, places[1:])]


def drops(pins):
    """Worst static drop (V) from the pins to each block on each rail at ff_hot, and the
    vss difference between the bias generator and each tail that it mirrors."""
    resistors, loads, blocks = [], {}, {}

    def tap(strap, block, place, amps, extra=0.0):
        """Stacks in series at one place, cut into slices along x."""
        x0, x1 = place[0][0][0], place[0][0][2]
        count = -(-(x1 - x0) // SLICE)
        for k in range(count):
            a, b = x0 + (x1 - x0) * k // count, x0 + (x1 - x0) * (k + 1) // count
            node = f"{block}@{a}"
            ohms = sum(stack_ohms((a, box[1], b, box[3]), low, high) for box, low, high in place) + extra
            resistors.append((node, strap.node((a + b) // 2), ohms))
            loads[node] = amps / count
            blocks.setdefault(block, []).append(node)

    axis = Strap("vss_axis", [(WEST, PLATE_END, 2 * VSS_WEST), (PLATE_END, EAST, 2 * VSS_AXIS)], [WEST, EAST])
    straps = [axis]
    for path in ["i", "q"]:
        north = Strap(f"vss_north_{path}", [(VSS_NORTH_X, EAST, VSS_NORTH[1] - VSS_NORTH[0])], [EAST])
        vdd = Strap(f"vdd_{path}", [(BIAS_PADS["vdd"][0], EAST, VDD_NORTH[1] - VDD_NORTH[0])], [EAST])
        straps += [north, vdd]
        for (rail, block), places in taps(pins).items():
            strap = vdd if rail == "vdd" else north if block == "output_buffer" else axis
            width = sum(place[0][0][2] - place[0][0][0] for place in places)
            for place in places:
                amps = CURRENTS[rail, block] * (place[0][0][2] - place[0][0][0]) / width
                tap(strap, f"{block}_{rail}_{path}", place, amps)

    # the generator, on the axis strap and, through its m5 stub, on the I path's vdd strap
    tap(axis, "bias_generator_vss", [(BIAS_VSS, "m2", "m3"), (BIAS_PADS["vss"], "m3", "m5")], CURRENTS["vss", "bias_generator"])
    pad = BIAS_PADS["vdd"]
    stub = SHEET_OHMS["m5"] * (VDD_NORTH[0] - pad[3]) / (pad[2] - pad[0])
    tap(straps[2], "bias_generator_vdd", [(BIAS_VDD, "m2", "m3"), (pad, "m3", "m5")], CURRENTS["vdd", "bias_generator"], stub)

    for strap in straps:
        resistors += strap.resistors()
    volts = solve(resistors, loads, [f"{strap.name}@{pin}" for strap in straps for pin in strap.pins])
    worst = {block: max(volts[node] for node in nodes) for block, nodes in blocks.items()}
    mirrored = [block for block in worst if "_vss_" in block and block != "bias_generator_vss"]
    return worst, {block: worst["bias_generator_vss"] - worst[block] for block in mirrored}


if __name__ == "__main__":
    worst, difference = drops(place(Sheet("birlo_iq")))
    for name, value in sorted(worst.items()):
        print(f"{name:26s} {value * 1e3:7.3f} mV")
    for name, value in sorted(difference.items()):
        print(f"vss difference to {name:22s} {value * 1e3:+7.3f} mV")

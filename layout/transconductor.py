# ----------------------------------------------------------------------------
# transconductor.py   Drawn degenerated RF transconductor
# ----------------------------------------------------------------------------

from primitives import (HEAD, RES_GAP, ROW_RISE, TAP, TRACK_GAP, Bank, GenericBank, Row, Sheet, mim, tap_ring,
                        tap_strip)

# ----------------------------------------------------------------------------
# Device sizes (nm)
# ----------------------------------------------------------------------------

GM_FINGER_WIDTH = 11000             # xm1, xm2
GM_FINGERS      = 10                # a side, in two groups
GM_LENGTH       = 250
TAIL_FINGERS    = 62                # xmt
TAIL_WIDTH      = 6000
TAIL_LENGTH     = 500
RS_WIDTH        = 13000             # xrsp, xrsn
RS_LENGTH       = 9370
RB_WIDTH        = 1410              # xrbp, xrbn
RB_LENGTH       = 20500
CAPACITOR       = (30000, 33000)    # xccp, xccn, capm width and height

# ----------------------------------------------------------------------------
# Floor plan (nm)
# ----------------------------------------------------------------------------
# The plates and the ngm pin hold the places where the macro's termination
# lines and bias line land. The plates rise above PLATE_FLOOR only when the
# pair's tracks would reach under them.

RISER       = 600
PLATE_GAP   = 7000                  # capm edge to the axis
PLATE_FLOOR = 33430                 # lowest capm edge
NGM_PIN     = (-20095, -18095)
PIN         = 1000                  # outp and outn pin width


def draw():
    """Tail row at the bottom, R_S, the gm pair, then the bias resistors
    between the coupling caps, all mirrored about x = 0."""
    assert TAIL_FINGERS % 2 == 0, "the tail row needs an even finger count"
    assert GM_FINGERS % 4 == 2, "each gm group needs an odd finger count"
    sheet = Sheet("transconductor")

    def join(x, band, low="m2", high="m3"):
        sheet.stack(x - RISER // 2, band[0], x + RISER // 2, band[1], low, high)

    def riser(x, y0, y1):
        sheet.box("m3", x - RISER // 2, min(y0, y1), x + RISER // 2, max(y0, y1))

    inner_right = PLATE_GAP + CAPACITOR[0] + 200 + 700
    inner_left  = -inner_right

    # ------------------------------------------------------------------
    # Tail between two dummies
    # ------------------------------------------------------------------
    strips = ["vss"] * 2 + ["tail", "vss"] * (TAIL_FINGERS // 2) + ["vss"]
    gates = [strip if strip == after else "ngm" for strip, after in zip(strips, strips[1:])]
    width = Row.span(len(gates), TAIL_LENGTH)
    tail = Row(sheet, -width // 2, ROW_RISE, TAIL_WIDTH, TAIL_LENGTH, [(strips, gates)], {"ngm": "bottom"})
    tail_band, vss_band = [band[1:] for band in tail.even_bands(["tail", "vss"])]
    tail.tracks([("tail", *tail_band), ("vss", *vss_band, inner_left - TAP, inner_right + TAP)])
    for left in [inner_left - TAP, inner_right]:
        sheet.cuts("via1", left + 85, vss_band[0] + 85, left + TAP - 85, vss_band[1] - 85, 150, 170)

    # ngm pin
    left, bottom, right, top = tail.strap("ngm")
    assert left <= NGM_PIN[0] and NGM_PIN[1] <= right, "ngm pin off the tail strap"
    sheet.pin("m1", NGM_PIN[0], bottom, NGM_PIN[1], top, "ngm")

    lower_tie = tail.top() + 600
    tap_strip(sheet, inner_left, lower_tie, inner_right, lower_tie + TAP)

    # ------------------------------------------------------------------
    # R_S between dummies
    # ------------------------------------------------------------------
    nets = [None, ("tail", "sp"), ("tail", "sn"), None]
    span = len(nets) * RS_WIDTH + (len(nets) - 1) * RES_GAP
    degeneration = GenericBank(sheet, -span // 2, lower_tie + TAP + 500, RS_WIDTH, RS_LENGTH, nets,
                               lower_tie + TAP)

    # lower ends on one bar, down to the tail track
    x0, y0, _, y1 = degeneration.heads(1)[0]
    x1 = degeneration.heads(2)[0][2]
    sheet.box("m1", x0, y0, x1, y1)
    join(0, (y0, y1), "m1", "m3")
    riser(0, tail_band[0], y1)
    join(0, tail_band)

    # ------------------------------------------------------------------
    # gm pair, ABBA with dummies
    # ------------------------------------------------------------------
    # An odd count a group leaves a source and a drain end, so one dummy of
    # each group sits on its drain. Every group has the same strips, which
    # keeps the drain diffusion of outp and outn equal.
    def group(source, drain, gate, count):
        body = [source if index % 2 == 0 else drain for index in range(count + 1)]
        strips = [source] + body + body[-1:]
        return strips, [a if a == b else gate for a, b in zip(strips, strips[1:])]

    def mirrored(group):
        return group[0][::-1], group[1][::-1]

    outer = group("sp", "outp", "gp", GM_FINGERS // 2)
    inner = group("sn", "outn", "gn", GM_FINGERS // 2)
    groups = [outer, inner, mirrored(inner), mirrored(outer)]
    pair_y = degeneration.y + degeneration.height + 600 + 740
    width = sum(Row.span(len(gates), GM_LENGTH) for _, gates in groups) + 3 * 600
    pair = Row(sheet, -width // 2, pair_y, GM_FINGER_WIDTH, GM_LENGTH, groups, {"gp": "top", "gn": "bottom"})
    tracks = pair.tracks(pair.even_bands(["outp", "sp", "sn", "outn"]))
    for net in ["outp", "outn"]:
        bottom, top = tracks[net][0]
        sheet.pin("m2", pair.left, bottom, pair.left + PIN, top, net)

    # R_S upper ends to the source tracks
    for index, net in [(1, "sp"), (2, "sn")]:
        _, y0, _, y1 = degeneration.heads(index)[1]
        x = degeneration.centre(index)
        join(x, (y0, y1), "m1", "m3")
        riser(x, y0, tracks[net][0][1])
        join(x, tracks[net][0])

    upper_tie = pair.top() + 600
    tap_strip(sheet, inner_left, upper_tie, inner_right, upper_tie + TAP)
    floor = upper_tie + TAP

    # ------------------------------------------------------------------
    # Bias resistors between the coupling caps
    # ------------------------------------------------------------------
    # The caps may come down over the upper tie and the top gate strap of the
    # pair, which are m1 only. The tabs stay above that strap.
    track_top = max(top for bands in tracks.values() for _, top in bands)
    plate_y = max(PLATE_FLOOR, track_top + TRACK_GAP + 200)
    bias_y = floor + 700
    ceiling = max(plate_y + CAPACITOR[1] + 200 + 700, bias_y + RB_LENGTH + 2 * HEAD + 700)

    nets = [None, ("gp", "vrf"), ("gn", "vrf"), None]
    span = Bank.span(RB_WIDTH, len(nets))
    bias = Bank(sheet, -span // 2, bias_y, RB_WIDTH, RB_LENGTH, nets, (floor, ceiling))
    line = (bias.y + 300, bias.y + 1300)
    plates = {}
    for net, side, index in [("gp", -1, 1), ("gn", 1, 2)]:
        def flip(x0, y0, x1, y1):
            return (x0, y0, x1, y1) if side > 0 else (-x1, y0, -x0, y1)

        left = PLATE_GAP if side > 0 else -PLATE_GAP - CAPACITOR[0]
        bottom, plates[net] = mim(sheet, left, plate_y, *CAPACITOR)

        # plate tab past the bank's tap column, gate line over the R_B lower end
        tab = (line[0] - 500, max(line[1], bottom[1]) + 500)
        sheet.box("m3", *flip(span // 2 + 500, tab[0], PLATE_GAP, tab[1]))
        sheet.box("m2", *flip(700, line[0], PLATE_GAP - 600, line[1]))
        join(side * (PLATE_GAP - 1100), line)
        head = bias.heads(index)[0]
        x0, x1 = (700, head[2]) if side > 0 else (head[0], -700)
        sheet.cuts("via1", x0 + 85, line[0] + 85, x1 - 85, line[1] - 85, 150, 170)

        # gate riser over the whole pair, so both gates see the same tracks
        x = side * 2300
        riser(x, pair.bottom(), line[1])
        join(x, line)
        join(x, pair.strap(net)[1::2], "m1", "m3")

    # vrf across both upper R_B ends
    x0, y0, _, y1 = bias.heads(1)[1]
    x1 = bias.heads(2)[1][2]
    sheet.pin("m1", x0, y0, x1, y1, "vrf")
    sheet.pin("m4", *plates["gp"], "rfp")
    sheet.pin("m4", *plates["gn"], "rfn")

    # ------------------------------------------------------------------
    # Substrate ring
    # ------------------------------------------------------------------
    x0, y0, _, _ = tap_ring(sheet, inner_left, 0, inner_right, ceiling)
    sheet.pin("m1", x0, y0, x0 + 2000, y0 + TAP, "vss")
    return sheet

# ----------------------------------------------------------------------------
# transconductor.py   Drawn degenerated RF transconductor
# ----------------------------------------------------------------------------

from primitives import TAP, Bank, GenericBank, Row, Sheet, mim, tap_ring, tap_strip

RISER = 600


def draw():
    """Tail row at the bottom, R_S, the gm pair, then the bias resistors
    between the coupling caps, all mirrored about x = 0."""
    sheet = Sheet("transconductor")

    def join(x, band, low="m2", high="m3"):
        sheet.stack(x - RISER // 2, band[0], x + RISER // 2, band[1], low, high)

    def riser(x, y0, y1):
        sheet.box("m3", x - RISER // 2, min(y0, y1), x + RISER // 2, max(y0, y1))

    # ------------------------------------------------------------------
    # Floor plan
    # ------------------------------------------------------------------
    capacitor = (30000, 33000)
    plate_gap = 7000                    # capm edge to the axis
    inner_right = plate_gap + capacitor[0] + 200 + 700
    inner_left = -inner_right

    # ------------------------------------------------------------------
    # Tail, 50 fingers between two dummies
    # ------------------------------------------------------------------
    strips = ["vss"] * 2 + ["tail", "vss"] * 25 + ["vss"]
    gates = [strip if strip == after else "ngm" for strip, after in zip(strips, strips[1:])]
    width = Row.span(len(gates), 500)
    tail = Row(sheet, -width // 2, 1340, 6000, 500, [(strips, gates)], {"ngm": "bottom"})
    tail_band, vss_band = [band[1:] for band in tail.even_bands(["tail", "vss"])]
    tail.tracks([("tail", *tail_band), ("vss", *vss_band, inner_left - TAP, inner_right + TAP)])
    for left in [inner_left - TAP, inner_right]:
        sheet.cuts("via1", left + 85, vss_band[0] + 85, left + TAP - 85, vss_band[1] - 85, 150, 170)
    left, bottom, _, top = tail.strap("ngm")
    sheet.pin("m1", left, bottom, left + 2000, top, "ngm")

    lower_tie = tail.top() + 600
    tap_strip(sheet, inner_left, lower_tie, inner_right, lower_tie + TAP)

    # ------------------------------------------------------------------
    # R_S, matched between dummies
    # ------------------------------------------------------------------
    nets = [None, ("tail", "sp"), ("tail", "sn"), None]
    degeneration = GenericBank(sheet, -(4 * 13000 + 3 * 500) // 2, lower_tie + TAP + 500, 13000, 10650, nets,
                               lower_tie + TAP)

    # both lower ends on one m1 bar, down to the tail track at the axis
    x0, y0, _, y1 = degeneration.heads(1)[0]
    x1 = degeneration.heads(2)[0][2]
    sheet.box("m1", x0, y0, x1, y1)
    join(0, (y0, y1), "m1", "m3")
    riser(0, tail_band[0], y1)
    join(0, tail_band)

    # ------------------------------------------------------------------
    # gm pair, ABBA with a dummy at both ends of every group
    # ------------------------------------------------------------------
    # Five fingers a group leave a source and a drain end, so one dummy of
    # each group sits on its drain. Every group has the same strips, which
    # keeps the drain diffusion of outp and outn equal.
    def group(source, drain, gate, count):
        body = [source if index % 2 == 0 else drain for index in range(count + 1)]
        strips = [source] + body + body[-1:]
        return strips, [a if a == b else gate for a, b in zip(strips, strips[1:])]

    def mirrored(group):
        return group[0][::-1], group[1][::-1]

    outer = group("sp", "outp", "gp", 5)
    inner = group("sn", "outn", "gn", 5)
    groups = [outer, inner, mirrored(inner), mirrored(outer)]
    pair_y = degeneration.y + degeneration.height + 600 + 740
    width = sum(Row.span(len(gates), 250) for _, gates in groups) + 3 * 600
    pair = Row(sheet, -width // 2, pair_y, 8000, 250, groups, {"gp": "top", "gn": "bottom"})
    tracks = pair.tracks(pair.even_bands(["outp", "sp", "sn", "outn"]))
    for net in ["outp", "outn"]:
        bottom, top = tracks[net][0]
        sheet.pin("m2", pair.left, bottom, pair.left + 1000, top, net)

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
    ceiling = floor + 700 + capacitor[1] + 200 + 700
    nets = [None, ("gp", "vrf"), ("gn", "vrf"), None]
    span = Bank.span(1410, 4)
    bias = Bank(sheet, -span // 2, floor + 700, 1410, 20500, nets, (floor, ceiling))
    line = (bias.y + 300, bias.y + 1300)
    plates = {}
    for net, side, index in [("gp", -1, 1), ("gn", 1, 2)]:
        def flip(x0, y0, x1, y1):
            return (x0, y0, x1, y1) if side > 0 else (-x1, y0, -x0, y1)

        left = plate_gap if side > 0 else -plate_gap - capacitor[0]
        bottom, plates[net] = mim(sheet, left, floor + 700, *capacitor)

        # plate tab in past the bias bank's tap column, gate line over the R_B lower end
        sheet.box("m3", *flip(span // 2 + 500, bottom[1], plate_gap, bottom[1] + 3000))
        sheet.box("m2", *flip(700, line[0], plate_gap - 600, line[1]))
        join(side * (plate_gap - 1100), line)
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

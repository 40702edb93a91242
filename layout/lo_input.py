# ----------------------------------------------------------------------------
# lo_input.py   Drawn LO coupling caps and gate bias
# ----------------------------------------------------------------------------

from primitives import HEAD, TAP, WIRE, Bank, Sheet, mim, tap_ring

CAP_WIDTH  = 22000
CAP_HEIGHT = 23000
CAP_GAP    = 2500               # bank tap column to a cap's capm


def draw():
    """The bias bank in the middle, a coupling cap either side, mirrored about x = 0."""
    sheet = Sheet("lo_input")

    # bias resistors between dummies
    nets = [None, ("vlo", "gatep"), ("vlo", "gaten"), None]
    span = Bank.span(1410, len(nets))
    ceiling = 700 + 42300 + 2 * HEAD + 700
    bank = Bank(sheet, -span // 2, 700, 1410, 42300, nets, (0, ceiling))

    # vlo joins the lower ends
    left, bottom, _, top = bank.heads(1)[0]
    right = bank.heads(2)[0][2]
    sheet.pin("m1", left, bottom, right, top, "vlo")

    # coupling caps, each bottom plate up to its resistor's upper end
    y = (ceiling - CAP_HEIGHT) // 2
    sides = [(1, -1, "lop", "gatep"), (2, 1, "lon", "gaten")]
    plates = []
    for index, side, pad, gate in sides:
        inner = span // 2 + CAP_GAP
        x = inner if side > 0 else -inner - CAP_WIDTH
        plate, top_plate = mim(sheet, x, y, CAP_WIDTH, CAP_HEIGHT)
        plates.append(plate)
        head = bank.heads(index)[1]
        sheet.stack(*head, "m1", "m3")
        edge = plate[0] if side > 0 else plate[2]
        sheet.box("m3", edge, plate[3] - 200, edge + side * WIRE, head[3])
        sheet.box("m3", edge, head[1], head[0] if side > 0 else head[2], head[3])
        sheet.pin("m3", min(edge, edge + side * WIRE), head[1], max(edge, edge + side * WIRE), head[3], gate)
        centre_x, centre_y = (top_plate[0] + top_plate[2]) // 2, (top_plate[1] + top_plate[3]) // 2
        sheet.pin("m4", centre_x - 1000, centre_y - 1000, centre_x + 1000, centre_y + 1000, pad)

    # substrate ring
    x0, y0, _, _ = tap_ring(sheet, plates[0][0] - 800, 0, plates[1][2] + 800, ceiling)
    sheet.pin("m1", x0, y0, x0 + 2000, y0 + TAP, "vss")
    return sheet

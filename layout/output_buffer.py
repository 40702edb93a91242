# ----------------------------------------------------------------------------
# output_buffer.py   Drawn source-follower pair and sinks
# ----------------------------------------------------------------------------

from primitives import TAP, WIRE, Row, Sheet, gates_between, tap_ring, tub

WELL_GAP = 5200                 # n-well rings apart, so the deep n-wells keep 6.3 um
RISERS   = {"ifp": -1500, "ifn": 1500}


def follower(sheet, left, y, gate, source, side):
    """One follower in its own p-well, body ring tied to the source.

    side is -1 for the left tub and 1 for the right one. vdd leaves on the
    outer side through the n-well ring, the source on the inner side.
    """
    strips = [source] + [source, "vdd"] * 16 + [source, source]
    row = Row(sheet, left, y, 5000, 350, [(strips, gates_between(strips, {"vdd": gate}))], {gate: "top"}, lvt=True)
    body, ring = tub(sheet, row.left - 600, row.bottom() - 400, row.right + 600, row.top() + 400)

    (_, vdd_low, vdd_high), (_, low, high) = row.even_bands(["vdd", source])
    riser = RISERS[source]
    if side < 0:
        vdd_band = ("vdd", vdd_low, vdd_high, ring[0], row.right)
        source_band = (source, low, high, body[0], riser + WIRE // 2)
        column = ring[0]
    else:
        vdd_band = ("vdd", vdd_low, vdd_high, row.left, ring[2])
        source_band = (source, low, high, riser - WIRE // 2, body[2])
        column = ring[2] - TAP
    row.tracks([vdd_band, source_band])
    sheet.cuts("via1", column + 85, vdd_low + 85, column + TAP - 85, vdd_high - 85, 150, 170)
    for column in [body[0], body[2] - TAP]:
        sheet.cuts("via1", column + 85, low + 85, column + TAP - 85, high - 85, 150, 170)

    strap = row.strap(gate)
    sheet.pin("m1", strap[0], strap[1], strap[0] + 1000, strap[3], gate)
    return row, ring


def draw():
    """Interdigitated sinks at the bottom, a tub for each follower above them."""
    sheet = Sheet("output_buffer")

    # ------------------------------------------------------------------
    # Sinks, ABBA by drain strip between dummies
    # ------------------------------------------------------------------
    drains = ["ifp", "ifn", "ifn", "ifp"] * 4
    strips = ["vss", "vss"] + [net for drain in drains for net in (drain, "vss")] + ["vss"]
    gates = gates_between(strips, {"ifp": "nif", "ifn": "nif"})
    width = Row.span(len(gates), 500)
    sinks = Row(sheet, -width // 2, 0, 4000, 500, [(strips, gates)], {"nif": "bottom"})
    bands = sinks.even_bands(["ifp", "vss", "ifn"])

    # ------------------------------------------------------------------
    # Followers
    # ------------------------------------------------------------------
    width = Row.span(34, 350)
    y = sinks.top() + 5750
    inner = WELL_GAP // 2 + 3110 + 600
    left_row, left_ring = follower(sheet, -inner - width, y, "inp", "ifp", -1)
    right_row, right_ring = follower(sheet, inner, y, "inn", "ifn", 1)

    # sources down to the sink tracks
    for (net, low, high), row in [(bands[0], left_row), (bands[2], right_row)]:
        x = RISERS[net]
        top = row.track[net][0]
        sheet.stack(x - WIRE // 2, low, x + WIRE // 2, high, "m2", "m3")
        sheet.stack(x - WIRE // 2, top[0], x + WIRE // 2, top[1], "m2", "m3")
        sheet.riser(x, low, top[1])

    # vdd across the top of both n-well rings
    sheet.box("m1", left_ring[2] - TAP, left_ring[3] - TAP, right_ring[0] + TAP, left_ring[3])
    sheet.pin("m1", -1000, left_ring[3] - TAP, 1000, left_ring[3], "vdd")

    # ------------------------------------------------------------------
    # Substrate ring, vss and the ports on the sinks
    # ------------------------------------------------------------------
    x0, y0, x1, y1 = tap_ring(sheet, left_ring[0] - 1500, sinks.bottom() - 400, right_ring[2] + 1500, left_ring[3] + 1500)
    _, low, high = bands[1]
    sinks.tracks([("ifp", *bands[0][1:]), ("vss", low, high, x0, x1), ("ifn", *bands[2][1:])])
    for column in [x0, x1 - TAP]:
        sheet.cuts("via1", column + 85, low + 85, column + TAP - 85, high - 85, 150, 170)

    for net, low, high in [bands[0], bands[2]]:
        sheet.pin("m2", sinks.left, low, sinks.left + 1000, high, net)
    strap = sinks.strap("nif")
    sheet.pin("m1", strap[0], strap[1], strap[0] + 1000, strap[3], "nif")
    sheet.pin("m1", x0, y0, x0 + 2000, y0 + TAP, "vss")
    return sheet

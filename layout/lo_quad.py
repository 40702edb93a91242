# ----------------------------------------------------------------------------
# lo_quad.py   Drawn LO switching quad
# ----------------------------------------------------------------------------

from primitives import Row, Sheet, TAP, tap_ring


def draw():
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

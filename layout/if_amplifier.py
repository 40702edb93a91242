# ----------------------------------------------------------------------------
# if_amplifier.py   Drawn Cherry-Hooper IF amplifier
# ----------------------------------------------------------------------------

from primitives import (GROUP_GAP, HEAD, ROW_RISE, TAP, TRACK_GAP, WIRE, WIRE_GAP, Bank, Row, Sheet,
                        gates_between, mim_pair, tap_ring, tap_strip)

# ----------------------------------------------------------------------------
# Sizes (nm)
# ----------------------------------------------------------------------------
# Pair finger counts are a side. Tail 2 is split over two rows.

STAGE1_FINGERS = 24
STAGE1_WIDTH   = 10000
STAGE1_LENGTH  = 500
STAGE2_FINGERS = 8
STAGE2_WIDTH   = 8000
STAGE2_LENGTH  = 250
TAIL1_FINGERS  = 20
TAIL1_WIDTH    = 6000
TAIL2_FINGERS  = 40
TAIL2_WIDTH    = 4000
TAIL_LENGTH    = 500
MIM_SIDE       = 8000

# resistor banks, (width, length)
R_L  = (5730, 3610)
R_S1 = (5730, 4160)
R_1  = (1410, 3720)
R_F  = (2850, 17300)
R_D2 = (2850, 4685)

# ----------------------------------------------------------------------------
# Floor plan (nm)
# ----------------------------------------------------------------------------
# The west edge and the nif landing stay where birlo's mixer lines and nif
# route meet the cell. The tail tracks keep their height at the foot of each
# row, so tail1's vss track stays under the pads of birlo's metal-1 feedback
# links over R_F.

WEST       = -39055
NIF_DROP   = -6500
TAIL_TRACK = 1700


def check(condition, message):
    if not condition:
        raise ValueError(f"if_amplifier: {message}")


def draw():
    """Stage 2 between its tail halves at the bottom, then R_S1, tail 1, R_1
    and R_F, then stage 1, the routing channel, and the mixer loads on top."""
    check(STAGE1_FINGERS % 4 == 0, "stage 1 needs a multiple of 4 fingers a side for ABBA")
    check(STAGE2_FINGERS % 4 == 0, "stage 2 needs a multiple of 4 fingers a side for ABBA")
    check(TAIL1_FINGERS % 2 == 0 and TAIL2_FINGERS % 4 == 0, "tail fingers come in pairs on every row")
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
    quarter = STAGE2_FINGERS // 4
    drains = ["outp"] * quarter + ["outn"] * 2 * quarter + ["outp"] * quarter
    strips = ["tail2"] * 2 + [net for drain in drains for net in (drain, "tail2")] + ["tail2"]
    gates = gates_between(strips, {"outp": "d1p", "outn": "d1n"})
    base = ROW_RISE
    width = Row.span(len(gates), STAGE2_LENGTH)
    stage2 = Row(sheet, -width // 2, base, STAGE2_WIDTH, STAGE2_LENGTH, [(strips, gates)],
                 {"d1p": "top", "d1n": "bottom"}, lvt=True)

    strips = ["vss"] * 2 + ["tail2", "vss"] * (TAIL2_FINGERS // 4) + ["vss"]
    gates = gates_between(strips, {"tail2": "nif"})
    width = Row.span(len(gates), TAIL_LENGTH)
    axis = base + STAGE2_WIDTH // 2
    tail_y = axis - TAIL2_WIDTH // 2
    tails = [Row(sheet, left, tail_y, TAIL2_WIDTH, TAIL_LENGTH, [(strips, gates)], {"nif": "top"})
             for left in [stage2.left - 1000 - width, stage2.right + 1000]]

    # the middle banks set the width, the wide R_S1 and R_F above all
    middle = (Bank.span(R_S1[0], 4) + 400 + Row.span(TAIL1_FINGERS + 2, TAIL_LENGTH) + 800
              + Bank.span(R_1[0], 4) - TAP + Bank.span(R_F[0], 4))
    inner_left = min(WEST, tails[0].left - 600)
    inner_right = max(tails[1].right + 600, inner_left + middle)

    # tail2 band through all three rows, vss bands out to the ring
    tail2_band = (axis - TAIL_TRACK // 2, axis + TAIL_TRACK // 2)
    vss_bands = [("vss", tail2_band[1] + TRACK_GAP, tail_y + TAIL2_WIDTH - 150),
                 ("vss", tail_y + 150, tail2_band[0] - TRACK_GAP)]
    stage2.tracks([("outp", tail2_band[1] + TRACK_GAP, base + STAGE2_WIDTH - 150), ("tail2", *tail2_band),
                   ("outn", base + 150, tail2_band[0] - TRACK_GAP)])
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
    join(NIF_DROP, nif)

    # ngm line under it over the left tail, its pin beside the nif pin
    ngm = (nif[0] - WIRE_GAP - WIRE, nif[0] - WIRE_GAP)
    ngm_x = NIF_DROP - 2 * WIRE - WIRE_GAP
    ngm_left = centres[0] + 1500 + WIRE_GAP
    sheet.box("m2", ngm_left, ngm[0], ngm_x + WIRE // 2, ngm[1])
    sheet.pin("m2", ngm_left, ngm[0], ngm_left + 2000, ngm[1], "ngm")
    floor = nif[1] + 400 + TAP
    tap_strip(sheet, inner_left, floor - TAP, inner_right, floor)

    # ------------------------------------------------------------------
    # R_S1, tail 1, R_1 and R_F
    # ------------------------------------------------------------------
    # R_F, the tallest bank, sets the height
    ceiling = floor + 700 + R_F[1] + 2 * HEAD + 700
    span = (floor, ceiling)
    # R_S1's lower ends sit level with the tail1 track
    nets = [None, ("tail1", "s1p"), ("tail1", "s1n"), None]
    degeneration = Bank(sheet, inner_left, floor + ROW_RISE - 100, *R_S1, nets, span)
    strips = ["vss"] * 2 + ["tail1", "vss"] * (TAIL1_FINGERS // 2) + ["vss"]
    gates = gates_between(strips, {"tail1": "ngm"})
    tail1 = Row(sheet, degeneration.right + 400, floor + ROW_RISE, TAIL1_WIDTH, TAIL_LENGTH, [(strips, gates)],
                {"ngm": "bottom"})
    nets = [None, ("fbp", "outp"), ("fbn", "outn"), None]
    feedback = Bank(sheet, inner_right - Bank.span(R_F[0], 4), floor + 700, *R_F, nets, span)
    nets = [None, ("vdd", "d1p"), ("vdd", "d1n"), None]
    first_loads = Bank(sheet, feedback.left + TAP - Bank.span(R_1[0], 4), floor + 700, *R_1, nets, span)

    # tail1 to the R_S1 ends, vss over the resistors to the ring
    tail1_band = (tail1.y + 150, tail1.y + 150 + TAIL_TRACK)
    vss_band = (tail1_band[1] + TRACK_GAP, tail1_band[1] + TRACK_GAP + TAIL_TRACK)
    check(first_loads.heads(1)[1][1] > vss_band[1] + WIRE_GAP, "the R_1 upper ends reach the tail1 vss track")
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

    # ngm from the tail 1 strap down to its line
    strap = tail1.strap("ngm")
    check(strap[0] + WIRE // 2 <= ngm_x <= strap[2] - WIRE // 2, "the ngm riser misses the tail 1 strap")
    join(ngm_x, strap[1::2], "m1", "m3")
    sheet.riser(ngm_x, ngm[0], strap[3])
    join(ngm_x, ngm)
    tap_strip(sheet, inner_left, ceiling, inner_right, ceiling + TAP)
    floor = ceiling + TAP

    # ------------------------------------------------------------------
    # Stage 1, ABBA with a diffusion break between groups
    # ------------------------------------------------------------------
    # Every group ends in a dummy on both sides, so that the inp and inn
    # fingers all see the same diffusion edge stress.
    gate_of = {"d1p": "inp", "d1n": "inn"}
    quarter = STAGE1_FINGERS // 4
    outer = ["s1p"] + ["s1p", "d1p"] * quarter + ["s1p", "s1p"]
    centre = ["s1n"] + ["s1n", "d1n"] * 2 * quarter + ["s1n", "s1n"]
    groups = [(outer, gates_between(outer, gate_of)),
              (centre, gates_between(centre, gate_of)),
              (outer[::-1], gates_between(outer[::-1], gate_of))]
    width = sum(Row.span(len(gates), STAGE1_LENGTH) for _, gates in groups) + GROUP_GAP * (len(groups) - 1)
    stage1 = Row(sheet, -width // 2, floor + ROW_RISE, STAGE1_WIDTH, STAGE1_LENGTH, groups,
                 {"inp": "top", "inn": "bottom"}, lvt=True)
    stage1.tracks(stage1.even_bands(["d1p", "s1p", "s1n", "d1n"]))

    # R_S1 and R_1 up to the stage 1 tracks, which reach out to the wide R_S1
    for bank, nets in [(degeneration, ["s1p", "s1n"]), (first_loads, ["d1p", "d1n"])]:
        for index, net in zip([1, 2], nets):
            band = stage1.track[net][0]
            x = bank.centre(index)
            if x < stage1.left:
                sheet.box("m2", x - WIRE // 2, band[0], stage1.left + WIRE, band[1])
            climb(bank.heads(index)[1], x, band)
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
    summit = capacitor_bottom + MIM_SIDE + 2500
    ceiling = summit + 700
    span = (lines["outn"][1] + 600, ceiling)
    nets = [None, ("inp", "vdd"), ("inn", "vdd"), None]
    mixer_loads = Bank(sheet, inner_left, summit - R_L[1] - 2 * HEAD, *R_L, nets, span)
    plates = mim_pair(sheet, -(2 * MIM_SIDE + 1200) // 2, capacitor_bottom, MIM_SIDE)
    nets = [None, ("outp", "vdd"), ("outn", "vdd"), None]
    second_loads = Bank(sheet, inner_right - Bank.span(R_D2[0], 4), summit - R_D2[1] - 2 * HEAD, *R_D2, nets, span)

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

    # vdd from the bus down to the R_1 ends, over the right dummy
    # The riser goes up to the bus rather than the cap plate, because the
    # bank sits east of the plate and m3 beside it would break capm.11.
    x = first_loads.centre(3)
    x0, y0, _, y1 = first_loads.heads(1)[0]
    sheet.box("m2", x0, y0, x + WIRE // 2, y1)
    join(x, (y0, y1))
    for index in [1, 2]:
        x0, y0, x1, y1 = first_loads.heads(index)[0]
        sheet.cuts("via1", x0 + 85, y0 + 85, x1 - 85, y1 - 85, 150, 170)
    check(x - WIRE // 2 > plates[1][2] + 195 + 1340, "the R_1 vdd riser passes within 1.34 um of a cap plate")
    sheet.riser(x, y0, bus[1])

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
    sheet.box("m2", x0, y0, inner_left + 300, vss_bands[0][2])
    sheet.box("m2", inner_right - 300, y0, x1, vss_band[1])
    sheet.pin("m2", -1000, y0, 1000, 250, "vss")
    return sheet

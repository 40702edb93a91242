# ----------------------------------------------------------------------------
# bias_generator.py   Drawn constant-gm and V/R bias generator
# ----------------------------------------------------------------------------

from primitives import (HEAD, RISER, TAP, Bank, MIM_CLEAR, PRow, Risers, Row, Sheet, gates_between, mim,
                        ntap_strip, tap_strip, widen_gate)

DEVICE_GAP = 2200               # room for a drain jog and a source jog
LINE_GAP   = 1000
TRACK      = 400
TRACK_GAP  = 400
SUPPLY     = 800

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
# Each entry is width and length (nm) and its groups of strips and gates.

SMALL_NMOS = [
    (6000, 500,   [["vss", "vlo"], ["ngm"]]),
    (420,  1000,  [["vss", "pd_in_b"], ["pd"]]),
    (1000, 150,   [["vss", "sleep"], ["pd_in_b"]]),
    (2000, 150,   [["vss", "pd_b"], ["sleep"]]),
    (2000, 500,   [["vss", "kick"], ["ncore"]]),
    (420,  150,   [["vss", "kick"], ["sleep"]]),
    (2000, 500,   [["vss", "pbias"], ["kick"]]),
    (1000, 150,   [["vss", "ncore"], ["sleep"]]),
    (2000, 150,   [["vss", "ngm"], ["sleep"]]),
    (2000, 150,   [["vss", "nif"], ["sleep"]]),
    (4000, 150,   [["vss", "rf_bot"], ["pd_b"]]),
    (1000, 300,   [["vss", "late_r"], ["pd_b"]]),
    (2000, 300,   [["boost_m", "boost_b"], ["pd_b"]]),
    (2000, 150,   [["vss", "boost_m"], ["late"]]),
]

SMALL_PMOS = [
    (420,  10000, [["vdd", "pd_pull", "pd"], ["vss", "vss"]]),
    (420,  10000, [["vdd", "kick"], ["sleep"]]),
    (420,  500,   [["vdd", "pd_in_b"], ["pd"]]),
    (2000, 150,   [["vdd", "sleep"], ["pd_in_b"]]),
    (2000, 150,   [["vdd", "pd_b"], ["sleep"]]),
    (1000, 150,   [["vdd", "pbias"], ["pd_b"]]),
    (4000, 300,   [["vdd", "if_top", "vdd", "if_top", "vdd"], ["sleep"] * 4]),
    (1000, 150,   [["vdd", "vrf"], ["pd_b"]]),
    (1000, 150,   [["vdd", "late"], ["pd_b"]]),
    (2000, 150,   [["vdd", "boost_b"], ["pd_b"]]),
    (2000, 150,   [["vdd", "boost_b"], ["late"]]),
    (2000, 300,   [["vdd", "ngm"], ["boost_b"]]),
    (4000, 300,   [["vdd", "nif"], ["boost_b"]]),
    (4000, 150,   [["vdd", "ncore"], ["boost_b"]]),
]

LOCAL = {"pd_pull"}

# channel lines, top first
LINES = ["vdd", "pd", "pd_in_b", "sleep", "pd_b", "pbias", "ncore", "kick", "ngm", "nif", "if_top", "vrf",
         "late", "boost_b", "vlo", "boost_m", "late_r", "nsource", "rf_source", "rf_tail", "rf_bot", "vss"]
PORTS = ["pd", "ngm", "nif", "vrf", "vlo", "vdd", "vss"]


def draw():
    """Resistors and MIMs at the bottom, then the NMOS line, the channel, the
    PMOS mirror bank and the small PMOS line on top."""
    sheet = Sheet("bias_generator")
    blocks, wants = [], []

    # ------------------------------------------------------------------
    # Terminals, joined to the channel once it is placed
    # ------------------------------------------------------------------
    def stacked(net, box, prefer=None, metal="m3"):
        x0, y0, x1, y1 = box

        def join(x):
            sheet.stack(x - RISER // 2, y0, x + RISER // 2, y1, "m1", metal)
        wants.append((net, x0 + RISER // 2, x1 - RISER // 2, y0, y1, prefer, join, metal))

    def banded(net, low, high, band, strap=None):
        def join(x):
            sheet.cuts("via2", x - 115, band[0] + 85, x + 115, band[1] - 85, 200, 200)
            if strap:
                sheet.stack(x - RISER // 2, strap[1], x + RISER // 2, strap[3], "m1", "m3")
        y0, y1 = (min(band[0], strap[1]), max(band[1], strap[3])) if strap else band
        wants.append((net, low + RISER // 2, high - RISER // 2, y0, y1, None, join, "m3"))

    def jogged(net, centre, middle, step):
        low, high = sorted([centre + step * 650, centre + step * 1300])

        def join(x):
            sheet.cuts("via1", centre - 75, middle - 75, centre + 75, middle + 75, 150, 170)
            sheet.box("m2", min(centre - 130, x - RISER // 2), middle - 200, max(centre + 130, x + RISER // 2),
                      middle + 200)
            sheet.cuts("via2", x - 100, middle - 100, x + 100, middle + 100, 200, 200)
        wants.append((net, low, high, middle - 200, middle + 200, None, join, "m3"))

    def mos(row, supply, tap_edge):
        """Gate stacks, supply strips to the tap, jogs on lone end strips, bands on the rest."""
        nets = [net for net, _ in row.strips]
        for net in row.straps:
            widen_gate(row, net)
            if net not in nets:
                stacked(net, row.strap(net))
        banded_nets = []
        for index, (net, left) in enumerate(row.strips):
            centre = left + 155
            if net == supply:
                sheet.box("m1", centre - 130, min(tap_edge, row.y), centre + 130, max(tap_edge, row.y + row.width))
            elif net in LOCAL:
                continue
            elif nets.count(net) == 1 and index in (0, len(nets) - 1):
                jogged(net, centre, row.y + row.width // 2, -1 if index == 0 else 1)
            elif net not in banded_nets:
                banded_nets.append(net)
        if banded_nets:
            row.tracks(row.even_bands(banded_nets))
            for net in banded_nets:
                if net in row.straps:
                    strap = row.strap(net)
                    banded(net, max(row.left, strap[0]), min(row.right, strap[2]), row.track[net][0], strap)
                else:
                    banded(net, row.left, row.right, row.track[net][0])

    def line(devices, x, y, side, kind, supply, tap_edge):
        """One device a row, left to right, each gate strapped on the channel side."""
        rows = []
        for width, length, (strips, gates) in devices:
            bars = {net: side for net in gates}
            row = kind(sheet, x, y, width, length, [(strips, gates)], bars)
            mos(row, supply, tap_edge)
            rows.append(row)
            x = row.right + DEVICE_GAP
        return rows

    # ------------------------------------------------------------------
    # Resistors and MIMs
    # ------------------------------------------------------------------
    banks = [(2850, 15550, [None, ("vss", "nsource"), None]),
             (1410, 16950, [("nif", "if_top")]),
             (1410, 11800, [("vdd", "vlo")]),
             (2850, 3290,  [("rf_tail", "rf_source"), ("rf_tail", "rf_source")]),
             (2850, 13770, [("rf_bot", "rf_tail"), ("rf_bot", "rf_tail")]),
             (350,  17100, [("mid", "late"), ("mid", "late_r")])]
    res_top = max(length + 2 * HEAD for _, length, _ in banks)
    tap_low, tap_high = res_top + 800, res_top + 800 + TAP
    x = 0
    for width, length, nets in banks:
        bank = Bank(sheet, x, res_top - length - 2 * HEAD, width, length, nets, (-500, tap_low + 10))
        real = [(index, ends) for index, ends in enumerate(nets) if ends]
        for end in [0, 1]:
            heads = [bank.heads(index)[end] for index, _ in real]
            net = real[0][1][end]
            if len(heads) > 1 and all(ends[end] == net for _, ends in real):
                sheet.box("m1", heads[0][0], heads[0][1], heads[-1][2], heads[0][3])
            if net == "mid":
                continue
            if net == "vss":
                x0, y0, x1, y1 = heads[0]
                sheet.box("m1", bank.left + TAP - 10, y0, x1, y1)
                continue
            if width < 1000:
                for head, step in zip(heads, [-1, 1]):
                    x0, y0, x1, y1 = head
                    pad = (x0 - 350, y0, x0 + 50, y1) if step < 0 else (x1 - 50, y0, x1 + 350, y1)
                    sheet.box("m1", min(pad[0], x0), y0, max(pad[2], x1), y1)
                    stacked(real[heads.index(head)][1][end], pad, metal="m4")
                continue
            x0, y0, x1, y1 = heads[0]
            stacked(net, heads[0], x0 if end else x1, "m4")
        x = bank.right + 1000

    # MIMs, each top plate rising in m4 and each bottom plate led out in m3
    # to a via3 pad clear of the plate
    x += 3000 + MIM_CLEAR
    for size, top_net, bottom_net in [(10000, "late", "vss"), (5000, "vdd", "kick")]:
        y = res_top - size - 200
        plate, top = mim(sheet, x, y, size, size)
        blocks.append(("m4", top_net, top))
        wants.append((top_net, top[0] + RISER // 2, top[2] - RISER // 2, top[3] - RISER, top[3], None,
                      lambda x: None, "m4"))
        pad = (y + size // 2 - 200, y + size // 2 + 200)

        def tongue(x, plate=plate, pad=pad):
            sheet.box("m3", x - RISER // 2, pad[0], plate[0], pad[1])
            sheet.cuts("via3", x - 100, pad[0] + 100, x + 100, pad[1] - 100, 200, 200)
            sheet.box("m4", x - RISER // 2, pad[0], x + RISER // 2, pad[1])
        reach = plate[0] - MIM_CLEAR - RISER // 2
        wants.append((bottom_net, reach - 2500, reach, pad[0], pad[1], reach, tongue, "m4"))
        x = plate[2] + 2 * MIM_CLEAR + RISER + 3000

    # ------------------------------------------------------------------
    # NMOS line: the beta-multiplier pair, mirrors and small devices
    # ------------------------------------------------------------------
    base = tap_high + LINE_GAP

    # Four units of the bias side either side of the single unit, each group
    # with a dummy at both ends, so the pair is common-centroid.
    side = ["nsource", "nsource", "pbias", "nsource", "pbias", "nsource", "nsource"]
    middle = ["vss", "vss", "ncore", "vss", "vss"]
    groups = [(strips, gates_between(strips, {"pbias": "ncore", "ncore": "ncore"})) for strips in [side, middle, side]]
    pair = Row(sheet, 0, base, 4000, 1000, groups, {"ncore": "top"})
    mos(pair, "vss", tap_high)
    x = pair.right + DEVICE_GAP
    mirrors = [(6000, 500, [["vss", "ngm", "vss"], ["ngm"] * 2]),
               (4000, 500, [["vss", "nif", "vss", "nif", "vss"], ["nif"] * 4]),
               (3200, 250, [["rf_source", "vrf", "rf_source", "vrf", "rf_source"], ["vrf"] * 4])]
    rows = line(mirrors + SMALL_NMOS, x, base, "top", Row, "vss", tap_high)
    rows.append(pair)
    right = max(row.right for row in rows)
    tap_strip(sheet, -1000, tap_low, right + 1000, tap_high)
    stacked("vss", (-1000, tap_low, right + 1000, tap_high), -500)
    channel = max(row.top() for row in rows) + LINE_GAP

    # ------------------------------------------------------------------
    # Channel
    # ------------------------------------------------------------------
    heights = [SUPPLY if net in ("vdd", "vss") else TRACK for net in LINES]
    channel_top = channel + sum(heights) + TRACK_GAP * (len(LINES) - 1)

    # ------------------------------------------------------------------
    # PMOS mirror bank and the small PMOS line, in one n-well
    # ------------------------------------------------------------------
    # The drains of the core pair, the ngm mirror and the vrf replica are
    # interleaved in a sequence that reads the same from both ends, each drain
    # strip between two vdd strips, with a dummy at each end.
    unit = ["vrf", "ngm", "vrf", "ncore", "pbias", "vrf", "ngm", "vrf"]
    order = (unit + unit[::-1]) * 2
    strips = ["vdd", "vdd"] + [net for drain in order for net in (drain, "vdd")] + ["vdd"]
    gates = gates_between(strips, {net: "pbias" for net in order})
    bank_y = channel_top + LINE_GAP + 740
    ntap_low = bank_y + 5000 + LINE_GAP
    bank = PRow(sheet, 0, bank_y, 5000, 1000, [(strips, gates)], {"pbias": "bottom"})
    mos(bank, "vdd", ntap_low)
    small_y = ntap_low + TAP + LINE_GAP + 740
    small_top = small_y + 4000 + LINE_GAP
    small = line(SMALL_PMOS, 1100, small_y, "bottom", PRow, "vdd", small_top)
    right = max([right, bank.right] + [row.right for row in small])
    for low in [ntap_low, small_top]:
        ntap_strip(sheet, -1000, low, right + 1000, low + TAP)
        stacked("vdd", (-1000, low, right + 1000, low + TAP), -500)
    sheet.box("nwell", -1500, bank_y - 900, right + 1500, small_top + TAP + 500)

    # ------------------------------------------------------------------
    # Risers, tightest first, then the lines and pins
    # ------------------------------------------------------------------
    # Lines that the upper devices reach most sit highest, so that fewer
    # risers from above and below meet in the channel.
    def reach(net):
        return sum(1 if want[3] > channel else -1 for want in wants if want[0] == net)
    inner = sorted(LINES[1:-1], key=reach, reverse=True)
    tracks, y = {}, channel_top
    for net in ["vdd"] + inner + ["vss"]:
        height = SUPPLY if net in ("vdd", "vss") else TRACK
        tracks[net] = (y - height, y)
        y -= height + TRACK_GAP

    # Placed greedily, tightest first. A riser that finds no room moves to the
    # front and the placing starts again.
    order = sorted(range(len(wants)), key=lambda index: (wants[index][7], wants[index][2] - wants[index][1]))
    for _ in range(200):
        failed = route(None, blocks, wants, order, tracks)
        if failed is None:
            break
        order.remove(failed)
        order.insert(0, failed)
    else:
        raise ValueError("bias_generator: the risers do not fit")
    route(sheet, blocks, wants, order, tracks)
    left = -1000
    for net, (bottom, top) in tracks.items():
        sheet.box("m2", left, bottom, right + 1000, top)
        if net in PORTS:
            sheet.pin("m2", left, bottom, left + 1000, top, net)
    return sheet


def route(sheet, blocks, wants, order, tracks):
    """Risers from every terminal to its line; the index of the first that finds no room, or None."""
    lower, upper = Risers(sheet), Risers(sheet, "m4")
    for metal, net, box in blocks:
        (lower if metal == "m3" else upper).block(net, box)
    for index in order:
        net, low, high, y0, y1, prefer, join, metal = wants[index]
        track = tracks[net]
        try:
            if metal == "m3":
                x = lower.place(net, low, high, min(y0, track[0]), max(y1, track[1]), prefer)
            else:
                stub = (track[0] - 150, track[1] + 150)
                x = upper.place(net, low, high, min(y0, track[0]), max(y1, track[1]), prefer, lower, [stub, (y0, y1)])
        except ValueError:
            return index
        if sheet:
            if metal == "m3":
                sheet.cuts("via2", x - 115, track[0] + 85, x + 115, track[1] - 85, 200, 200)
            else:
                sheet.stack(x - RISER // 2, track[0], x + RISER // 2, track[1], "m2", "m4")
                sheet.box("m3", x - RISER // 2, stub[0], x + RISER // 2, stub[1])
            join(x)
    return None

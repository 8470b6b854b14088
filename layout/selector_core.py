# Selector core layout

import os

from draw import TAP_HEIGHT, Drawing, contact_column, gate_contact, stack, tap

OUTPUT = os.path.join("build", "gds", "selector_core.gds")

# Positive and negative gate line of each pair. Pairs 0 to 8 are the selector, 9 to 15 the
# balance pairs, and dummy slot s takes the lines of pair s.
PAIR_LINES = {
    0: (0, 8), 1: (1, 9), 2: (2, 10), 3: (3, 11), 4: (4, 12), 5: (5, 13), 6: (6, 14), 7: (7, 15),
    8: (8, 0), 9: (9, 1), 10: (10, 2), 11: (11, 3), 12: (12, 4), 13: (13, 5), 14: (14, 6),
    15: (15, 7),
}

# Pairs of a row, left to right: (dummy, unit, which of the row's pairs). Units a and b of a
# pair, and the dummies of each slot, sit symmetric about the middle of the row.
BLOCKS = [
    [(True, "a", 0), (True, "a", 8)],
    [(False, "a", 0), (False, "a", 8), (False, "b", 8), (False, "b", 0)],
    [(True, "b", 8), (True, "b", 0)],
]

# Pair cell, x from the left edge of its diffusion; neighbouring pairs share a drain
WIDTH = 4.0
DRAIN = 0.36
GATE = 0.15
SOURCE = 0.36
PAIR_PITCH = 2 * GATE + SOURCE + DRAIN
ENDCAP = 0.13
DUMMY_GAP = 0.2
GATE_CONTACT = 0.295

# Rows, y from the bottom of the row's diffusion
ROW_PITCH = 6.2
SHIELD_Y = -1.1
SHIELD = 0.34
LINE = 0.36
BLOCK_GAP = 2.0
SEL_WIDTH = 0.3
DRAIN_STRAP = 0.55
MIDDLE_Y = 2.0
SEL_N_Y = 1.45
SEL_P_Y = 2.55
STRAP_Y = {"sel_n": SEL_N_Y, "sel_p": SEL_P_Y, "vdd": MIDDLE_Y}
# Drain contacts stop short of the diffusion's ends, which takes about 3 fF off each output for
# a drain resistance that is small beside the 1 kohm load
DRAIN_SPAN = {"sel_n": (0.74, 3.26), "sel_p": (0.74, 3.26), "vdd": (0.06, 3.94)}

# Tail tracks on met2 across the diffusions, four below the sel bars and four above. A source
# further right takes a track nearer the gate contacts, so no source strap crosses a track.
TRACK = 0.14
TRACK_Y = [0.17, 0.53, 0.89, 1.25, 2.75, 3.11, 3.47, 3.83]
TRACK_ORDER = [4, 3, 5, 2, 6, 1, 7, 0]

# Tail exits at the left edge, eight a row about 0.78 um apart and symmetric about the row's middle,
# and the three columns of met1 jogs that lead each track to its exit
EXIT_Y = [MIDDLE_Y + offset for offset in (-2.715, -1.94, -1.165, -0.39, 0.39, 1.165, 1.94, 2.715)]
JOG_COLUMN = [0, 1, 2, 0, 0, 2, 1, 0]
JOG_X = [-2.4, -2.9, -3.4]
EDGE_X = -3.8

# Balance patches: extra width (um) of an output line where it crosses an LO line. A row leaves
# three unit drains on one output and two on the other, and each bar lies nearer one line, so
# without them a line couples up to 0.047 fF more to one output. The widths come from make extract.
BALANCE = {
    0: ("sel_p", 0.68), 2: ("sel_p", 0.79), 4: ("sel_p", 0.79), 6: ("sel_p", 0.79),
    1: ("sel_n", 0.1), 3: ("sel_n", 0.1), 5: ("sel_n", 0.1),
    9: ("sel_n", 0.95), 11: ("sel_n", 0.95), 13: ("sel_n", 0.95), 15: ("sel_n", 1.18),
}

# Load resistors, res_high_po 1.41 um wide; the marked body is the schematic length
RES_WIDTH = 1.41
RES_LENGTH = 7.48
RES_HEAD = 2.08
RES_GAP = 1.0
RES_ORDER = ["dummy", "p", "n", "n", "p", "dummy"]


def block(drawing, x0, y0, pairs, drains, tail_index, sources):
    """Pairs in one diffusion, neighbours sharing a drain, dummy poly at both ends.

    Each pair is (left gate side, right gate side, tail), with the side "top" or "bottom", and
    drains holds the net of every drain, one more than the pairs. tail_index counts the row's
    sources to the left of this diffusion, and each source is added to sources."""
    length = DRAIN + len(pairs) * PAIR_PITCH
    drawing.box("diff", x0, y0, x0 + length, y0 + WIDTH)
    drawing.box("nsdm", x0 - 0.3, y0 - 0.125, x0 + length + 0.3, y0 + WIDTH + 0.125)
    for x in (x0 - DUMMY_GAP - GATE, x0 + length + DUMMY_GAP):
        drawing.box("poly", x, y0 - ENDCAP, x + GATE, y0 + WIDTH + ENDCAP)

    # gates, each contacted on the side of its line
    contacts = {"top": [], "bottom": []}
    for index, (left, right, tail) in enumerate(pairs):
        base = x0 + DRAIN + index * PAIR_PITCH
        for x, side in ((base, left), (base + GATE + SOURCE, right)):
            if side == "top":
                y = y0 + WIDTH + GATE_CONTACT
                drawing.box("poly", x, y0 - ENDCAP, x + GATE, y)
            else:
                y = y0 - GATE_CONTACT
                drawing.box("poly", x, y, x + GATE, y0 + WIDTH + ENDCAP)
            gate_contact(drawing, x + GATE / 2, y)
            drawing.box("met2", x + GATE / 2 - 0.14, y - 0.185, x + GATE / 2 + 0.14, y + 0.185)
            drawing.square("via2", x + GATE / 2, y, 0.2)
            contacts[side].append((x + GATE / 2, y))

        # shared source, strapped only at its tail track
        source = base + GATE + SOURCE / 2
        track = y0 + TRACK_Y[TRACK_ORDER[tail_index + index]]
        contact_column(drawing, source, y0 + 0.06, y0 + WIDTH - 0.06, (track - 0.09, track + 0.09))
        drawing.box("li1", source - 0.085, track - 0.1, source + 0.085, track + 0.1)
        sources.append((source, track, tail))
    for places in contacts.values():
        if places:
            xs = [x for x, _ in places]
            y = places[0][1]
            drawing.box("npc", min(xs) - 0.185, y - 0.185, max(xs) + 0.185, y + 0.185)

    # drains strapped at the height of their bar
    positions = []
    for index, net in enumerate(drains):
        x = x0 + DRAIN / 2 + index * PAIR_PITCH
        y = y0 + STRAP_Y[net]
        low, high = DRAIN_SPAN[net]
        contact_column(drawing, x, y0 + low, y0 + high, (y - DRAIN_STRAP / 2, y + DRAIN_STRAP / 2))
        drawing.square("via", x, y, 0.15)
        positions.append(x)
    return positions


def tail_exit(drawing, source_x, track_y, exit_y, jog_x, tail):
    """A met2 track from a source to its jog, a met1 jog to the exit height and a met1 exit to the
    left edge, labelled there."""
    half = TRACK / 2
    drawing.box("met1", source_x - 0.13, track_y - 0.16, source_x + 0.13, track_y + 0.16)
    for x in (source_x, jog_x):
        drawing.square("via", x, track_y, 0.15)
        drawing.box("met2", x - 0.16, track_y - 0.13, x + 0.16, track_y + 0.13)
    drawing.box("met2", jog_x, track_y - half, source_x, track_y + half)
    low, high = min(track_y, exit_y), max(track_y, exit_y)
    drawing.box("met1", jog_x - 0.13, low - 0.16, jog_x + 0.13, high + 0.16)
    drawing.box("met1", EDGE_X, exit_y - half, jog_x, exit_y + half)
    drawing.label("met1", tail, EDGE_X + 0.1, exit_y)


def tap_strip(drawing, x1, x2, y, ties):
    """Substrate tap along a row, tied up to the met3 shield above it."""
    tap(drawing, x1, x2, y)
    drawing.box("met1", x1, y - TAP_HEIGHT / 2 - 0.02, x2, y + TAP_HEIGHT / 2 + 0.02)
    for x in ties:
        stack(drawing, x, y, "met1", "met3")


def resistor(drawing, x0, top):
    """A res_high_po with a contact head at each end; returns the middles of the two heads."""
    body_top = top - RES_HEAD
    body_bottom = body_top - RES_LENGTH
    bottom = body_bottom - RES_HEAD
    drawing.box("poly", x0, bottom, x0 + RES_WIDTH, top)
    drawing.box("polyres", x0, body_bottom, x0 + RES_WIDTH, body_top)
    heads = []
    for inner, sign in ((body_top, 1), (body_bottom, -1)):
        for slot in (0.255, 0.965):
            drawing.box("licon", x0 + slot, inner, x0 + slot + 0.19, inner + sign * 2.0)
        drawing.box("li1", x0, inner - sign * 0.08, x0 + RES_WIDTH, inner + sign * 2.08)
        for column in (0.265, 0.975):
            for row in range(5):
                y = inner + sign * (0.1 + row * 0.36)
                drawing.box("mcon", x0 + column, y, x0 + column + 0.17, y + sign * 0.17)
        drawing.box("met1", x0, inner - sign * 0.08, x0 + RES_WIDTH, inner + sign * 2.08)
        heads.append(inner + sign * 1.04)
    return heads


def main():
    drawing = Drawing("selector_core")
    rows = 8
    print(f"drawing {sum(len(pairs) for pairs in BLOCKS) * rows} pairs in {rows} rows, with their tails out to the left edge")

    # blocks of a row, left to right, with the sel_n and sel_p lines in the gaps beside the units
    starts = []
    x = 0.0
    for pairs in BLOCKS:
        starts.append(x)
        x += DRAIN + len(pairs) * PAIR_PITCH + BLOCK_GAP
    row_end = x - BLOCK_GAP
    sel_n_x = starts[1] - BLOCK_GAP / 2
    sel_p_x = starts[2] - BLOCK_GAP / 2
    vdd_x = (-1.2, row_end + 1.2)

    # pairs, row k on lines k (below) and k + 8 (above)
    for row in range(rows):
        y0 = row * ROW_PITCH
        drains_of = {}
        sources = []
        for place, pairs in enumerate(BLOCKS):
            specs, nets = [], []
            for index, (dummy, unit, offset) in enumerate(pairs):
                number = row + offset
                positive, negative = PAIR_LINES[number]
                if {positive, negative} != {row, row + 8}:
                    raise SystemExit(f"pair {number} is not on lines {row} and {row + 8}")
                devices = {line: ("vdd" if dummy else "sel_n" if line == positive else "sel_p")
                           for line in (positive, negative)}

                # units alternate their drains, n p n p n in even rows and p n p n p in odd rows, so that
                # each output has 20 unit drains; the right dummies mirror the left
                if dummy:
                    left = row if place == 0 else row + 8
                else:
                    wanted = "sel_n" if (index + row) % 2 == 0 else "sel_p"
                    left = next(line for line, net in devices.items() if net == wanted)
                right = row + 8 if left == row else row
                side = {row: "bottom", row + 8: "top"}
                tail = f"{'tdum' if dummy else 'tail'}_{unit}{number}"
                specs.append((side[left], side[right], tail))
                if nets and nets[-1] != devices[left]:
                    raise SystemExit(f"row {row}: pair {number} cannot share a drain")
                if not nets:
                    nets.append(devices[left])
                nets.append(devices[right])
            positions = block(drawing, starts[place], y0, specs, nets, len(sources), sources)
            for x, net in zip(positions, nets):
                drains_of.setdefault((place, net), []).append(x)

        # drain bars on met2 out to the vertical lines
        bars = [
            ("sel_n", drains_of[(1, "sel_n")], sel_n_x),
            ("sel_p", drains_of[(1, "sel_p")], sel_p_x),
            ("vdd", drains_of[(0, "vdd")], vdd_x[0]),
            ("vdd", drains_of[(2, "vdd")], vdd_x[1]),
        ]
        for net, xs, line_x in bars:
            y = y0 + STRAP_Y[net]
            drawing.box("met2", min(xs + [line_x]) - 0.17, y - 0.13, max(xs + [line_x]) + 0.17, y + 0.13)
            stack(drawing, line_x, y, "met2", "met4")

        # tails out to the left edge
        for index, (x, y, tail) in enumerate(sources):
            tail_exit(drawing, x, y, y0 + EXIT_Y[TRACK_ORDER[index]], JOG_X[JOG_COLUMN[TRACK_ORDER[index]]], tail)

    # LO lines on met3 between vss shields, each over the gate contacts of its side
    print("drawing LO lines, shields and substrate taps")
    lo_left, lo_right = vdd_x[0] - 0.8, vdd_x[1] + 1.0
    shield_left = lo_left - 1.0
    for row in range(rows):
        y0 = row * ROW_PITCH
        for line, y in ((row, y0 - GATE_CONTACT), (row + 8, y0 + WIDTH + GATE_CONTACT)):
            drawing.box("met3", lo_left, y - LINE / 2, lo_right, y + LINE / 2)
            drawing.label("met3", f"lo{line}", lo_right - 0.3, y)
    ties = [vdd_x[0] + 0.8 + index * 1.6 for index in range(int((vdd_x[1] - vdd_x[0] - 1.6) / 1.6) + 1)]
    for boundary in range(rows + 1):
        y = boundary * ROW_PITCH + SHIELD_Y
        drawing.box("met3", shield_left, y - SHIELD / 2, lo_right, y + SHIELD / 2)
        tap_strip(drawing, -0.7, row_end + 0.7, y, ties)
    drawing.box("met3", shield_left, SHIELD_Y - SHIELD / 2, shield_left + SHIELD,
                rows * ROW_PITCH + SHIELD_Y + SHIELD / 2)
    drawing.label("met1", "vss", -0.5, SHIELD_Y)

    # load resistors p n n p between dummies, above the rows and centred on the units
    print("drawing the load resistors")
    top_shield = rows * ROW_PITCH + SHIELD_Y + SHIELD / 2
    jog_y = top_shield + 0.55
    p_bar_y = jog_y + 0.7
    res_bottom = p_bar_y + 0.7
    span = len(RES_ORDER) * RES_WIDTH + (len(RES_ORDER) - 1) * RES_GAP
    res_x = (sel_n_x + sel_p_x) / 2 - span / 2
    res_top = res_bottom + 2 * RES_HEAD + RES_LENGTH
    heads = {}
    for index in range(len(RES_ORDER)):
        x0 = res_x + index * (RES_WIDTH + RES_GAP)
        heads[index] = (x0, *resistor(drawing, x0, res_top))
    drawing.box("rpm", res_x - 0.2, res_bottom - 0.2, res_x + span + 0.2, res_top + 0.2)
    drawing.box("psdm", res_x - 0.11, res_bottom - 0.11, res_x + span + 0.11, res_top + 0.11)
    drawing.box("npc", res_x - 0.095, res_bottom - 0.095, res_x + span + 0.095, res_top + 0.095)
    (x_p1, top, bottom), (x_n1, _, _), (x_n2, _, _), (x_p2, _, _) = (heads[index] for index in (1, 2, 3, 4))

    # n heads tied on met1, reached from the sel_n line by a met4 jog below the resistors
    drawing.box("met1", x_n1, res_bottom, x_n2 + RES_WIDTH, res_bottom + 1.6)
    n_tie = (x_n1 + x_n2 + RES_WIDTH) / 2
    stack(drawing, n_tie, bottom, "met1", "met4")
    drawing.box("met4", sel_n_x - SEL_WIDTH / 2, jog_y - SEL_WIDTH / 2, n_tie + SEL_WIDTH / 2, jog_y + SEL_WIDTH / 2)
    drawing.box("met4", n_tie - SEL_WIDTH / 2, jog_y - SEL_WIDTH / 2, n_tie + SEL_WIDTH / 2, bottom + 0.17)

    # p heads down to a met2 bar below the resistors, which meets the sel_p line
    for x in (x_p1, x_p2):
        middle = x + RES_WIDTH / 2
        drawing.box("met1", middle - 0.2, p_bar_y - 0.2, middle + 0.2, res_bottom + 0.3)
        drawing.square("via", middle, p_bar_y, 0.15)
    drawing.box("met2", x_p1 + RES_WIDTH / 2 - 0.2, p_bar_y - 0.2, max(x_p2 + RES_WIDTH / 2, sel_p_x) + 0.2,
                p_bar_y + 0.2)
    stack(drawing, sel_p_x, p_bar_y, "met2", "met4")

    # widen the output lines where they cross an LO line
    for line, (net, width) in BALANCE.items():
        x = sel_n_x if net == "sel_n" else sel_p_x
        y = (line % 8) * ROW_PITCH + (WIDTH + GATE_CONTACT if line >= 8 else -GATE_CONTACT)
        drawing.box("met4", x - (SEL_WIDTH + width) / 2, y - LINE / 2 - 0.1, x + (SEL_WIDTH + width) / 2,
                    y + LINE / 2 + 0.1)

    # sel_n and sel_p lines up the gaps beside the units
    # Start every vertical line below the bottom shield, so that lo0 crosses each as the other lines do.
    bottom = SHIELD_Y - 0.5
    drawing.box("met4", sel_n_x - SEL_WIDTH / 2, bottom, sel_n_x + SEL_WIDTH / 2, jog_y + 0.17)
    drawing.box("met4", sel_p_x - SEL_WIDTH / 2, bottom, sel_p_x + SEL_WIDTH / 2, p_bar_y + 0.17)

    # vdd heads, and both heads of each dummy, on a met2 bar to the two vdd lines
    for index, (x0, _, _) in heads.items():
        drawing.square("via", x0 + RES_WIDTH / 2, top, 0.15)
    drawing.box("met2", vdd_x[0] - 0.2, top - 0.2, vdd_x[1] + 0.2, top + 0.2)
    for index, side in ((0, -1), (len(RES_ORDER) - 1, 1)):
        x0 = heads[index][0]
        edge = x0 if side < 0 else x0 + RES_WIDTH
        drawing.box("met1", edge, res_bottom, edge + side * 0.6, res_top)
    for x in vdd_x:
        stack(drawing, x, top, "met2", "met4")
        drawing.box("met4", x - SEL_WIDTH / 2, bottom, x + SEL_WIDTH / 2, top + 0.17)

    # port labels
    drawing.label("met4", "sel_p", sel_p_x, p_bar_y)
    drawing.label("met4", "sel_n", sel_n_x, jog_y)
    drawing.label("met4", "vdd", vdd_x[0], top)

    drawing.write(OUTPUT)
    box = drawing.cell.dbbox()
    print(f"wrote {OUTPUT}, {box.width():.2f} um x {box.height():.2f} um")


if __name__ == "__main__":
    main()

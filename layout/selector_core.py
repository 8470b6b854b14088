# Selector core layout

import os

import klayout.db as db

OUTPUT = os.path.join("build", "gds", "selector_core.gds")

LAYERS = {
    "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "npc": (95, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "rpm": (86, 20), "polyres": (66, 13),
    "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
}
LABELS = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# Positive and negative gate line of each pair. Pairs 0 to 8 are the selector, 9 to 15 the
# balance pairs, and dummy slot s takes the lines of pair s.
PAIR_LINES = {
    0: (0, 8), 1: (1, 9), 2: (2, 10), 3: (3, 11), 4: (4, 12), 5: (5, 13), 6: (6, 14), 7: (7, 15),
    8: (8, 0), 9: (9, 1), 10: (10, 2), 11: (11, 3), 12: (12, 4), 13: (13, 5), 14: (14, 6),
    15: (15, 7),
}

# Rows of a column, bottom up: (dummy, unit, which of the column's pairs). Units a and b of a
# pair, and the dummies of each slot, sit symmetric about the middle of the column.
ROWS = [
    (True, "a", 0), (True, "a", 8), (False, "a", 0), (False, "a", 8),
    (False, "b", 8), (False, "b", 0), (True, "b", 8), (True, "b", 0),
]

# Pair cell, x from the left edge of its diffusion
WIDTH = 4.0
DRAIN = 0.36
GATE = 0.15
SOURCE = 0.36
LEFT_GATE = DRAIN
RIGHT_GATE = DRAIN + GATE + SOURCE
DIFF_LENGTH = 2 * DRAIN + 2 * GATE + SOURCE
MIDDLE = DIFF_LENGTH / 2
ENDCAP = 0.13
DUMMY_GAP = 0.2
GATE_CONTACT_Y = 4.295

# Column, x from the same origin: shields and lines mirror about the pair's middle
INNER_SHIELD = (-0.66, -0.32)
LINE = (-1.32, -0.96)
OUTER_SHIELD = (-1.96, -1.62)
COLUMN_PITCH = 2 * MIDDLE - OUTER_SHIELD[1] - OUTER_SHIELD[0]
ROW_PITCH = 5.6
TAP_STRIP = (-0.85, -0.44)
LOW_TAP_Y = 0.6
HIGH_TAP_Y = 3.4
BOUNDARY_Y = 4.8
SEL_WIDTH = 0.34
DRAIN_STRAP = 0.9
VIA_INSET = 0.16
VDD_Y = 2.0

# Load resistors, res_high_po 1.41 um wide; the marked body is the schematic length
RES_WIDTH = 1.41
RES_LENGTH = 7.48
RES_HEAD = 2.08
RES_GAP = 1.0
RES_ORDER = ["dummy", "p", "n", "n", "p", "dummy"]


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell("selector_core")
        self.index = {name: self.layout.layer(*spec) for name, spec in LAYERS.items()}
        self.label_index = {name: self.layout.layer(*spec) for name, spec in LABELS.items()}

    def box(self, layer, x1, y1, x2, y2):
        nm = [int(round(value * 1000)) for value in (min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))]
        self.cell.shapes(self.index[layer]).insert(db.Box(*nm))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y):
        point = db.Trans(int(round(x * 1000)), int(round(y * 1000)))
        self.cell.shapes(self.label_index[layer]).insert(db.Text(text, point))

    def write(self, path):
        os.makedirs(os.path.dirname(path), exist_ok=True)
        self.layout.write(path)


def via_up(drawing, x, y, top):
    """Via stack from met1 at (x, y) up to met2, met3 or met4."""
    drawing.square("via", x, y, 0.15)
    drawing.box("met2", x - 0.14, y - 0.185, x + 0.14, y + 0.185)
    if top == "met2":
        return
    drawing.square("via2", x, y, 0.2)
    drawing.box("met3", x - 0.2, y - 0.3, x + 0.2, y + 0.3)
    if top == "met3":
        return
    drawing.square("via3", x, y, 0.2)


def contact_column(drawing, x, y1, y2, strap=None):
    """Licons and li1 along one source or drain, with mcons and met1 over the strap range."""
    count = int((y2 - y1 - 0.17) / 0.34) + 1
    start = y1 + (y2 - y1 - (count * 0.34 - 0.17)) / 2
    for index in range(count):
        drawing.box("licon", x - 0.085, start + index * 0.34, x + 0.085, start + index * 0.34 + 0.17)
    low, high = start - 0.08, start + count * 0.34 - 0.17 + 0.08
    drawing.box("li1", x - 0.085, low, x + 0.085, high)

    low, high = strap or (low, high)
    count = int((high - low + 0.19) / 0.36)
    start = low + (high - low - (count * 0.36 - 0.19)) / 2
    for index in range(count):
        drawing.box("mcon", x - 0.085, start + index * 0.36, x + 0.085, start + index * 0.36 + 0.17)
    drawing.box("met1", x - 0.13, start - 0.06, x + 0.13, start + count * 0.36 - 0.19 + 0.06)


def gate_contact(drawing, x, y):
    """Poly pad, licon, li1, mcon and met1 at the top of one gate, with the via to met2."""
    drawing.box("poly", x - 0.135, y - 0.165, x + 0.135, y + 0.165)
    drawing.square("licon", x, y, 0.17)
    drawing.box("li1", x - 0.085, y - 0.165, x + 0.085, y + 0.165)
    drawing.square("mcon", x, y, 0.17)
    drawing.box("met1", x - 0.145, y - 0.16, x + 0.145, y + 0.16)
    drawing.square("via", x, y, 0.15)


def pair(drawing, x0, y0, drains, tail, below=None):
    """One differential pair: drain, gate, shared source, gate, drain, dummy poly at both ends."""
    drawing.box("diff", x0, y0, x0 + DIFF_LENGTH, y0 + WIDTH)
    drawing.box("nsdm", x0 - 0.3, y0 - 0.22, x0 + DIFF_LENGTH + 0.3, y0 + WIDTH + 0.125)

    # gates and their contacts
    for gate in (LEFT_GATE, RIGHT_GATE):
        drawing.box("poly", x0 + gate, y0 - ENDCAP, x0 + gate + GATE, y0 + GATE_CONTACT_Y)
        gate_contact(drawing, x0 + gate + GATE / 2, y0 + GATE_CONTACT_Y)
    drawing.box("npc", x0 + LEFT_GATE + GATE / 2 - 0.185, y0 + GATE_CONTACT_Y - 0.185,
                x0 + RIGHT_GATE + GATE / 2 + 0.185, y0 + GATE_CONTACT_Y + 0.185)

    # dummy poly
    for x in (x0 - DUMMY_GAP - GATE, x0 + DIFF_LENGTH + DUMMY_GAP):
        drawing.box("poly", x, y0 - ENDCAP, x + GATE, y0 + WIDTH + ENDCAP)

    # source and drains
    left_drain = x0 + DRAIN / 2
    right_drain = x0 + DIFF_LENGTH - DRAIN / 2
    source = x0 + MIDDLE
    contact_column(drawing, source, y0 + 0.06, y0 + WIDTH - 0.06, (y0 + 1.55, y0 + 2.45))
    drawing.label("met1", tail, source, y0 + WIDTH / 2)

    # drains to vdd on met2, or down or up to the sel_p and sel_n lines between rows
    for x, net in zip((left_drain, right_drain), drains):
        if net == "vdd":
            y = y0 + VDD_Y
        else:
            y = y0 + (LOW_TAP_Y if net == below else HIGH_TAP_Y)
        strap = (y - DRAIN_STRAP / 2, y + DRAIN_STRAP / 2)
        contact_column(drawing, x, y0 + 0.06, y0 + WIDTH - 0.06, strap)
        if net == "vdd":
            drawing.square("via", x, y, 0.15)
            continue

        # stack up at the end of the strap nearest the line, then drop or climb on met4
        if net == below:
            line = y0 + BOUNDARY_Y - ROW_PITCH
            stack = strap[0] + VIA_INSET
        else:
            line = y0 + BOUNDARY_Y
            stack = strap[1] - VIA_INSET
        via_up(drawing, x, stack, "met4")
        drawing.box("met4", x - 0.165, min(line, stack - 0.165), x + 0.165, max(line, stack + 0.165))


def gate_taps(drawing, x0, y0):
    """Equal met2 taps from the two gates to the line on each side of the column."""
    y = y0 + GATE_CONTACT_Y
    left_line = x0 + sum(LINE) / 2
    right_line = x0 + 2 * MIDDLE - sum(LINE) / 2
    left_gate = x0 + LEFT_GATE + GATE / 2
    right_gate = x0 + RIGHT_GATE + GATE / 2
    drawing.box("met2", left_line - 0.185, y - 0.14, left_gate + 0.16, y + 0.14)
    drawing.box("met2", right_gate - 0.16, y - 0.14, right_line + 0.185, y + 0.14)
    for x in (left_line, right_line):
        drawing.square("via2", x, y, 0.2)

    # vss between the taps of neighbouring columns, tied to the outer shields
    for x in (x0 + sum(OUTER_SHIELD) / 2, x0 + 2 * MIDDLE - sum(OUTER_SHIELD) / 2):
        drawing.box("met2", x - 0.15, y - 0.185, x + 0.15, y + 0.185)
        drawing.square("via2", x, y, 0.2)


def tap_strip(drawing, x1, x2, y0, shields, islands=False):
    """Substrate tap along a whole row, or only under the shields, tied up to the met3 shields."""
    y1, y2 = y0 + TAP_STRIP[0], y0 + TAP_STRIP[1]
    middle = (y1 + y2) / 2
    if islands:
        for x in shields:
            drawing.box("tap", x - 0.3, y1, x + 0.3, y2)
            drawing.box("psdm", x - 0.425, y1 - 0.125, x + 0.425, y0 - 0.22)
            drawing.square("licon", x, middle, 0.17)
            drawing.box("li1", x - 0.2, middle - 0.17, x + 0.2, middle + 0.17)
            drawing.square("mcon", x, middle, 0.17)
            drawing.box("met1", x - 0.2, y1 - 0.02, x + 0.2, y2 + 0.02)
    else:
        drawing.box("tap", x1, y1, x2, y2)
        drawing.box("psdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y0 - 0.22)
        count = int((x2 - x1 - 0.24) / 0.5)
        for index in range(count):
            x = x1 + 0.2 + index * 0.5
            drawing.box("licon", x, middle - 0.085, x + 0.17, middle + 0.085)
            drawing.box("mcon", x, middle - 0.085, x + 0.17, middle + 0.085)
        drawing.box("li1", x1 + 0.12, middle - 0.17, x2 - 0.12, middle + 0.17)
        drawing.box("met1", x1, y1 - 0.02, x2, y2 + 0.02)
    for x in shields:
        drawing.square("via", x, middle, 0.15)
        drawing.box("met2", x - 0.185, middle - 0.14, x + 0.185, middle + 0.14)
        drawing.square("via2", x, middle, 0.2)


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
    drawing = Drawing()
    columns = 8
    origins = [index * COLUMN_PITCH for index in range(columns)]
    left_edge = origins[0] + OUTER_SHIELD[0]
    right_edge = origins[-1] + 2 * MIDDLE - OUTER_SHIELD[0]
    rows = len(ROWS)

    # sel_p and sel_n lines alternate on the row boundaries of the units
    active = [row for row, (dummy, _unit, _offset) in enumerate(ROWS) if not dummy]
    idle = [row for row, (dummy, _unit, _offset) in enumerate(ROWS) if dummy]
    boundaries = {row: ("sel_p", "sel_n")[index % 2]
                  for index, row in enumerate(range(min(active), max(active) + 2))}

    # pairs, column k on lines k and k + 8
    print(f"drawing {columns * rows} pairs in {columns} columns of {rows}")
    for column, x0 in enumerate(origins):
        for row, (dummy, unit, offset) in enumerate(ROWS):
            y0 = row * ROW_PITCH
            number = column + offset
            positive, negative = PAIR_LINES[number]
            if dummy:
                drains = ("vdd", "vdd")
                tail = f"tdum_{unit}{number}"
            elif positive == column:
                drains = ("sel_n", "sel_p")
                tail = f"tail_{unit}{number}"
            else:
                drains = ("sel_p", "sel_n")
                tail = f"tail_{unit}{number}"
            if {positive, negative} != {column, column + 8}:
                raise SystemExit(f"pair {number} is not on lines {column} and {column + 8}")
            pair(drawing, x0, y0, drains, tail, boundaries.get(row))
            gate_taps(drawing, x0, y0)

    # LO lines between vss shields on met3
    bottom = TAP_STRIP[0] - 0.35
    top = rows * ROW_PITCH + 1.2
    shields = []
    for x0 in origins:
        for x1, x2 in (OUTER_SHIELD, INNER_SHIELD):
            shields.append((x0 + x1, x0 + x2))
            shields.append((x0 + 2 * MIDDLE - x2, x0 + 2 * MIDDLE - x1))
    shields = sorted(set((round(x1, 3), round(x2, 3)) for x1, x2 in shields))
    for x1, x2 in shields:
        drawing.box("met3", x1, bottom, x2, top)
    for column, x0 in enumerate(origins):
        for line, (x1, x2) in ((column, LINE), (column + 8, (2 * MIDDLE - LINE[1], 2 * MIDDLE - LINE[0]))):
            drawing.box("met3", x0 + x1, bottom, x0 + x2, top)
            drawing.label("met3", f"lo{line}", x0 + (x1 + x2) / 2, top - 0.3)

    # substrate taps below every row and above the last. Under a sel line the tap is cut
    # back to islands under the shields, to keep vss away from the line.
    print("drawing substrate taps and shield ties")
    for row in range(rows + 1):
        tap_strip(drawing, left_edge - 0.6, right_edge + 0.6, row * ROW_PITCH,
                  [(x1 + x2) / 2 for x1, x2 in shields], row in boundaries)
    drawing.label("met1", "vss", left_edge, TAP_STRIP[0] / 2 + TAP_STRIP[1] / 2)

    # sel_p, sel_n and vdd across the rows
    sel_p_spine = (left_edge - 2.0, left_edge - 1.5)
    sel_n_spine = (right_edge + 1.0, right_edge + 1.5)
    sel_n_start = left_edge - 1.0
    line_y = {row: row * ROW_PITCH + BOUNDARY_Y - ROW_PITCH for row in boundaries}
    for row, net in boundaries.items():
        y = line_y[row]
        if net == "sel_p":
            drawing.box("met4", sel_p_spine[0], y - SEL_WIDTH / 2, right_edge + 0.5, y + SEL_WIDTH / 2)
        else:
            drawing.box("met4", sel_n_start, y - SEL_WIDTH / 2, sel_n_spine[1], y + SEL_WIDTH / 2)
    for row in active:
        y = row * ROW_PITCH + VDD_Y
        drawing.box("met4", sel_p_spine[1] + 0.3, y - SEL_WIDTH / 2, sel_n_spine[0] - 0.3, y + SEL_WIDTH / 2)
        for x1, x2 in shields:
            drawing.square("via3", (x1 + x2) / 2, y, 0.2)
    ends = {net: [y for row, y in line_y.items() if boundaries[row] == net] for net in ("sel_p", "sel_n")}
    drawing.box("met4", sel_p_spine[0], min(ends["sel_p"]) - SEL_WIDTH / 2,
                sel_p_spine[1], max(ends["sel_p"]) + SEL_WIDTH / 2)
    drawing.box("met4", sel_n_spine[0], min(ends["sel_n"]) - SEL_WIDTH / 2,
                sel_n_spine[1], max(ends["sel_n"]) + SEL_WIDTH / 2)

    # load resistors p n n p between dummies, left of the sel_p spine and level with the
    # upper sel_n line, so that neither output needs a run down to a load row
    print("drawing the load resistors")
    span = len(RES_ORDER) * RES_WIDTH + (len(RES_ORDER) - 1) * RES_GAP
    res_x = sel_p_spine[0] - 1.5 - span
    res_top = max(ends["sel_n"]) + 0.8
    heads = {}
    for index in range(len(RES_ORDER)):
        x0 = res_x + index * (RES_WIDTH + RES_GAP)
        heads[index] = (x0, *resistor(drawing, x0, res_top))
    res_bottom = res_top - 2 * RES_HEAD - RES_LENGTH
    drawing.box("rpm", res_x - 0.2, res_bottom - 0.2, res_x + span + 0.2, res_top + 0.2)
    drawing.box("psdm", res_x - 0.11, res_bottom - 0.11, res_x + span + 0.11, res_top + 0.11)
    drawing.box("npc", res_x - 0.095, res_bottom - 0.095, res_x + span + 0.095, res_top + 0.095)

    # n heads on met1, then met3 under the sel_p spine into the upper sel_n line
    (x_p1, _, bottom), (x_n1, _, _), (x_n2, _, _), (x_p2, _, _) = (heads[index] for index in (1, 2, 3, 4))
    drawing.box("met1", x_n1, res_top - 1.6, x_n2 + RES_WIDTH, res_top)
    sel_n_stub = (x_n1 + x_n2 + RES_WIDTH) / 2
    sel_n_y = max(ends["sel_n"])
    via_up(drawing, sel_n_stub, sel_n_y, "met3")
    drawing.box("met3", sel_n_stub - 0.2, sel_n_y - 0.2, sel_n_start + 0.4, sel_n_y + 0.2)
    drawing.square("via3", sel_n_start + 0.2, sel_n_y, 0.2)

    # p heads on met2 above the row, then up to the sel_p spine
    for x in (x_p1, x_p2):
        drawing.box("met1", x + RES_WIDTH / 2 - 0.2, res_top - 0.2, x + RES_WIDTH / 2 + 0.2, res_top + 0.9)
        drawing.square("via", x + RES_WIDTH / 2, res_top + 0.7, 0.15)
    sel_p_stub = sum(sel_p_spine) / 2
    drawing.box("met2", x_p1 + RES_WIDTH / 2 - 0.2, res_top + 0.5, sel_p_stub + 0.2, res_top + 0.9)
    drawing.square("via2", sel_p_stub, res_top + 0.7, 0.2)
    drawing.box("met3", sel_p_stub - 0.2, res_top + 0.4, sel_p_stub + 0.2, res_top + 1.0)
    drawing.square("via3", sel_p_stub, res_top + 0.7, 0.2)

    # vdd heads, and both heads of each dummy, on a met2 bar to the vdd spine
    vdd_spine = (res_x - 1.6, res_x - 1.2)
    for index, (x0, _, _) in heads.items():
        drawing.square("via", x0 + RES_WIDTH / 2, bottom, 0.15)
    drawing.box("met2", vdd_spine[0], bottom - 0.2, heads[len(RES_ORDER) - 1][0] + RES_WIDTH / 2 + 0.2,
                bottom + 0.2)
    for index, side in ((0, -1), (len(RES_ORDER) - 1, 1)):
        x0 = heads[index][0]
        edge = x0 if side < 0 else x0 + RES_WIDTH
        drawing.box("met1", edge, res_bottom, edge + side * 0.6, res_top)
    for row in idle:
        y0 = row * ROW_PITCH
        drawing.box("met2", vdd_spine[0], y0 + VDD_Y - 0.2, right_edge + 0.5, y0 + VDD_Y + 0.2)
    drawing.box("met2", vdd_spine[0], min(idle) * ROW_PITCH + VDD_Y - 0.2, vdd_spine[1],
                max(idle) * ROW_PITCH + VDD_Y + 0.2)

    # port labels
    drawing.label("met4", "sel_p", sum(sel_p_spine) / 2, max(ends["sel_p"]))
    drawing.label("met4", "sel_n", sum(sel_n_spine) / 2, max(ends["sel_n"]))
    drawing.label("met2", "vdd", sum(vdd_spine) / 2, max(idle) * ROW_PITCH + VDD_Y)

    drawing.write(OUTPUT)
    box = drawing.cell.dbbox()
    print(f"wrote {OUTPUT}, {box.width():.2f} um x {box.height():.2f} um")


if __name__ == "__main__":
    main()

# Layout drawing primitives

import os

import klayout.db as db

LAYERS = {
    "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "npc": (95, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "rpm": (86, 20), "polyres": (66, 13),
    "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "via4": (71, 44),
    "met5": (72, 20), "nwell": (64, 20), "capm": (89, 44),
}
TAP_HEIGHT = 0.41
LABELS = {"li1": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5), "met5": (72, 5)}


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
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
    """Poly pad, licon, li1, mcon and met1 at the end of one gate, with the via to met2."""
    drawing.box("poly", x - 0.135, y - 0.165, x + 0.135, y + 0.165)
    drawing.square("licon", x, y, 0.17)
    drawing.box("li1", x - 0.085, y - 0.165, x + 0.085, y + 0.165)
    drawing.square("mcon", x, y, 0.17)
    drawing.box("met1", x - 0.145, y - 0.16, x + 0.145, y + 0.16)
    drawing.square("via", x, y, 0.15)


def stack(drawing, x, y, bottom, top):
    """Via stack at (x, y) from met1 or met2 up to met2, met3 or met4."""
    if bottom == "met1":
        drawing.square("via", x, y, 0.15)
    drawing.box("met2", x - 0.14, y - 0.185, x + 0.14, y + 0.185)
    if top == "met2":
        return
    drawing.square("via2", x, y, 0.2)
    drawing.box("met3", x - 0.2, y - 0.3, x + 0.2, y + 0.3)
    if top == "met3":
        return
    drawing.square("via3", x, y, 0.2)
    drawing.box("met4", x - 0.17, y - 0.17, x + 0.17, y + 0.17)


def mim(drawing, x0, y0, width, length, pitch=1.0, comb=None):
    """cap_mim_m3_1 of capm width x length at (x0, y0): met3 bottom plate with a tab of via3s below the
    capm, top plate on met4 through a via3 array. Returns the heights at which to reach the top plate
    and the tab.

    With comb (a column pitch in um) the top plate is contacted by via3 columns at that pitch, each under
    a 0.4 um met4 finger, and along a met4 bar across the middle that joins them. Magic counts met4 over the bottom plate
    as wiring, so a full met4 plate adds about 0.09 fF/um2 across the capacitor."""
    drawing.box("capm", x0, y0, x0 + width, y0 + length)
    drawing.box("met3", x0 - 0.2, y0 - 2.0, x0 + width + 0.2, y0 + length + 0.2)
    drawing.box("met4", x0 + 0.3, y0 - 1.2, x0 + width - 0.3, y0 - 0.8)
    column_pitch = comb or pitch
    columns = int((width - 1.0) / column_pitch) + 1
    rows = int((length - 1.0) / pitch) + 1
    left = x0 + (width - (columns - 1) * column_pitch) / 2
    bottom = y0 + (length - (rows - 1) * pitch) / 2
    if comb:
        for column in range(columns):
            x = left + column * column_pitch
            drawing.box("met4", x - 0.2, y0 + 0.3, x + 0.2, y0 + length - 0.3)
        drawing.box("met4", x0 + 0.3, y0 + length / 2 - 0.2, x0 + width - 0.3, y0 + length / 2 + 0.2)
    else:
        drawing.box("met4", x0 + 0.3, y0 + 0.3, x0 + width - 0.3, y0 + length - 0.3)
    for column in range(columns):
        for row in range(rows):
            drawing.square("via3", left + column * column_pitch, bottom + row * pitch, 0.2)
    if comb:
        middle = y0 + length / 2
        fingers = [left + column * column_pitch for column in range(columns)]
        place = x0 + 0.5 + 0.2
        while place < x0 + width - 0.5 - 0.2:
            if all(abs(place - finger) >= 0.6 for finger in fingers):
                drawing.square("via3", place, middle, 0.2)
            place += pitch
    tab_columns = int((width - 1.0) / pitch) + 1
    tab_left = x0 + (width - (tab_columns - 1) * pitch) / 2
    for column in range(tab_columns):
        drawing.square("via3", tab_left + column * pitch, y0 - 1.0, 0.2)
    return y0 + length / 2, y0 - 1.0


def tap(drawing, x1, x2, y, implant="psdm"):
    """A tap strip along a row with its licons, mcons and li1; the met1 over it is the caller's."""
    y1, y2 = y - TAP_HEIGHT / 2, y + TAP_HEIGHT / 2
    drawing.box("tap", x1, y1, x2, y2)
    drawing.box(implant, x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    count = int((x2 - x1 - 0.24) / 0.5)
    for index in range(count):
        x = x1 + 0.2 + index * 0.5
        drawing.box("licon", x, y - 0.085, x + 0.17, y + 0.085)
        drawing.box("mcon", x, y - 0.085, x + 0.17, y + 0.085)
    drawing.box("li1", x1 + 0.12, y - 0.17, x2 - 0.12, y + 0.17)

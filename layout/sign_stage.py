# Sign stage layout

import os

from draw import TAP_HEIGHT, Drawing, contact_column, gate_contact, stack, tap

OUTPUT = os.path.join("build", "gds", "sign_stage.gds")

# Gate, source and drain of each device, as in the netlist
DEVICES = {
    "xa_p": ("sel_p", "sgn_a", "lo_n"),
    "xa_n": ("sel_n", "sgn_a", "lo_p"),
    "xb_p": ("sel_p", "sgn_b", "lo_p"),
    "xb_n": ("sel_n", "sgn_b", "lo_n"),
}
FINGERS = 4

# Diffusion strips left to right, mirrored about the middle one. Each gate belongs to the device on the
# nets of the strips beside it, so the fingers run xa_p xb_n xb_p xa_n xa_n xb_p xb_n xa_p twice.
HALF = ["sgn_a", "lo_n", "sgn_b", "lo_p", "sgn_a", "lo_p", "sgn_b", "lo_n"]
STRIPS = HALF + ["sgn_a"] + HALF[::-1]

# Finger row, x from the left edge of the diffusion and y from its bottom
WIDTH = 6.0
STRIP = 0.36
GATE = 0.15
PITCH = STRIP + GATE
ENDCAP = 0.13
DUMMY_GAP = 0.2
GATE_CONTACT = 0.295
BAR = 0.3

# Straps across the fingers, mirrored about the middle of the row, each lo bar level with its load
# A sgn bar stands between each lo bar and the sel bar beyond it. Without it sel_p coupled 0.3 fF more to
# lo_p than to lo_n, a feedthrough that the sign does not invert, and the two sign states differed by 0.35 deg.
MIDDLE = WIDTH / 2
RES_PITCH = 3.85
STRAP_Y = {"lo_p": MIDDLE + RES_PITCH / 2, "sgn_a": MIDDLE + 2.6, "sgn_b": MIDDLE - 2.6,
           "lo_n": MIDDLE - RES_PITCH / 2}
GATE_Y = {"sel_p": WIDTH + GATE_CONTACT, "sel_n": -GATE_CONTACT}

# Inputs on the left, taps above and below, supplies in the gap before the loads
PORT_X = -1.2
TAP_Y = (-1.1, WIDTH + 1.1)
VSS_X = 9.5
VDD_X = 10.3

# Loads, res_high_po 2.85 um wide lying along x; the marked body is the schematic length
RES_WIDTH = 2.85
RES_LENGTH = 3.4
RES_HEAD = 2.08
RES_X = 11.0
SLOTS = 4
SLOT_PITCH = 0.71


def fingers():
    """Device of each gate, from the strips on either side of it."""
    by_nets = {frozenset((source, drain)): name for name, (_, source, drain) in DEVICES.items()}
    names = []
    for left, right in zip(STRIPS, STRIPS[1:]):
        name = by_nets.get(frozenset((left, right)))
        if name is None:
            raise SystemExit(f"no device between strips on {left} and {right}")
        names.append(name)

    # check that every device has its fingers about the middle of the row
    middle = (len(names) - 1) / 2
    for name in DEVICES:
        places = [index for index, other in enumerate(names) if other == name]
        if len(places) != FINGERS or abs(sum(places) / FINGERS - middle) > 1e-9:
            raise SystemExit(f"{name} has fingers {places}, not {FINGERS} about {middle}")
    return names


def strip_x(index):
    return STRIP / 2 + index * PITCH


def finger_row(drawing, names):
    """Diffusion, gates with their contacts, and strips strapped to their bars; returns the row length."""
    length = len(STRIPS) * STRIP + len(names) * GATE
    drawing.box("diff", 0, 0, length, WIDTH)
    drawing.box("nsdm", -0.3, -0.125, length + 0.3, WIDTH + 0.125)
    for x in (-DUMMY_GAP - GATE, length + DUMMY_GAP):
        drawing.box("poly", x, -ENDCAP, x + GATE, WIDTH + ENDCAP)

    # contact each gate on the side of its input
    pads = {net: [] for net in GATE_Y}
    for index, name in enumerate(names):
        net = DEVICES[name][0]
        x = STRIP + index * PITCH
        y = GATE_Y[net]
        if y > WIDTH:
            drawing.box("poly", x, -ENDCAP, x + GATE, y)
        else:
            drawing.box("poly", x, y, x + GATE, WIDTH + ENDCAP)
        gate_contact(drawing, x + GATE / 2, y)
        pads[net].append(x + GATE / 2)
    for net, xs in pads.items():
        y = GATE_Y[net]
        drawing.box("npc", min(xs) - 0.185, y - 0.185, max(xs) + 0.185, y + 0.185)
        drawing.box("met2", PORT_X - 0.14, y - 0.185, max(xs) + 0.14, y + 0.185)

    # strap each strip, with one via to its bar
    for index, net in enumerate(STRIPS):
        x = strip_x(index)
        contact_column(drawing, x, 0.06, WIDTH - 0.06)
        drawing.square("via", x, STRAP_Y[net], 0.15)
    return length


def tap_strip(drawing, x1, x2, y):
    """Substrate tap along the row, strapped on met1."""
    tap(drawing, x1, x2, y)
    drawing.box("met1", x1, y - TAP_HEIGHT / 2 - 0.02, VSS_X + 0.3, y + TAP_HEIGHT / 2 + 0.02)


def resistor(drawing, x0, middle):
    """A res_high_po along x with a contact head at each end; returns the middles of the two heads."""
    y0 = middle - RES_WIDTH / 2
    body_left = x0 + RES_HEAD
    body_right = body_left + RES_LENGTH
    drawing.box("poly", x0, y0, body_right + RES_HEAD, y0 + RES_WIDTH)
    drawing.box("polyres", body_left, y0, body_right, y0 + RES_WIDTH)
    heads = []
    offset = (RES_WIDTH - (SLOTS * SLOT_PITCH - 0.52)) / 2
    for inner, sign in ((body_left, -1), (body_right, 1)):
        for slot in range(SLOTS):
            y = y0 + offset + slot * SLOT_PITCH
            drawing.box("licon", inner, y, inner + sign * 2.0, y + 0.19)
            for column in range(5):
                x = inner + sign * (0.1 + column * 0.36)
                drawing.box("mcon", x, y + 0.01, x + sign * 0.17, y + 0.18)
        drawing.box("li1", inner - sign * 0.08, y0, inner + sign * 2.08, y0 + RES_WIDTH)
        drawing.box("met1", inner - sign * 0.08, y0, inner + sign * 2.08, y0 + RES_WIDTH)
        heads.append(inner + sign * 1.04)
    return heads


def main():
    drawing = Drawing("sign_stage")
    names = fingers()
    print(f"drawing {len(names)} fingers: {' '.join(names)}")
    length = finger_row(drawing, names)

    # run the bars across the fingers, the sgn bars out to the left and the lo bars on to their loads
    lo_end = RES_X + 2 * RES_HEAD + RES_LENGTH - 1.04
    for net, y in STRAP_Y.items():
        if net.startswith("lo"):
            x1, x2 = strip_x(1) - 0.2, lo_end + 0.7
        else:
            x1, x2 = PORT_X - 0.14, strip_x(len(STRIPS) - 1) + 0.2
        drawing.box("met2", x1, y - BAR / 2, x2, y + BAR / 2)

    # tap the substrate above and below the row, and join both taps on the vss bar
    print("drawing substrate taps and the loads")
    for y in TAP_Y:
        tap_strip(drawing, -0.7, length + 0.7, y)
    drawing.box("met1", VSS_X, TAP_Y[0] - 0.225, VSS_X + 0.3, TAP_Y[1] + 0.225)

    # place the loads between dummies, each level with its bar
    middles = {"lo_p": STRAP_Y["lo_p"], "lo_n": STRAP_Y["lo_n"]}
    middles["dummy_top"] = middles["lo_p"] + RES_PITCH
    middles["dummy_bottom"] = middles["lo_n"] - RES_PITCH
    top = middles["dummy_top"] + RES_WIDTH / 2
    bottom = middles["dummy_bottom"] - RES_WIDTH / 2
    right = RES_X + 2 * RES_HEAD + RES_LENGTH
    heads = {name: resistor(drawing, RES_X, y) for name, y in middles.items()}
    drawing.box("rpm", RES_X - 0.2, bottom - 0.2, right + 0.2, top + 0.2)
    drawing.box("psdm", RES_X - 0.11, bottom - 0.11, right + 0.11, top + 0.11)
    drawing.box("npc", RES_X - 0.095, bottom - 0.095, right + 0.095, top + 0.095)

    # tie the left heads to the vdd bar, and short the dummies along their outer edges
    drawing.box("met1", VDD_X, bottom, RES_X + 0.2, top)
    drawing.box("met1", RES_X, top, right, top + 0.6)
    drawing.box("met1", RES_X, bottom - 0.6, right, bottom)

    # drop the lo bars onto the right heads
    for net in ("lo_p", "lo_n"):
        x = heads[net][1]
        y = middles[net]
        for index in range(3):
            drawing.square("via", x - 0.36 + index * 0.36, y, 0.15)

    # take the sel inputs up to met4 at the left edge
    for net, y in GATE_Y.items():
        stack(drawing, PORT_X, y, "met2", "met4")
        drawing.box("met4", PORT_X - 0.8, y - 0.17, PORT_X + 0.17, y + 0.17)

    # label the ports
    for net, y in GATE_Y.items():
        drawing.label("met4", net, PORT_X - 0.6, y)
    for net in ("sgn_a", "sgn_b"):
        drawing.label("met2", net, PORT_X, STRAP_Y[net])
    for net in ("lo_p", "lo_n"):
        drawing.label("met2", net, heads[net][1], middles[net])
    drawing.label("met1", "vdd", VDD_X + 0.2, 0.5 * (top + bottom))
    drawing.label("met1", "vss", -0.5, TAP_Y[0])

    drawing.write(OUTPUT)
    box = drawing.cell.dbbox()
    print(f"wrote {OUTPUT}, {box.width():.2f} um x {box.height():.2f} um")


if __name__ == "__main__":
    main()

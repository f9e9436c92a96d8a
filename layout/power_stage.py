#!/usr/bin/env python3
"""spurcal power stage: CS and cascode arrays with the replica at their centre, and its switches."""

import sys

import klayout.db as db

# array sizes (um); the schematic's widths are fingers x FINGER_W
FINGER_W = 5.0
CS_L = 0.15
CASCODE_L = 0.5
SIDE_FINGERS = 88
REPLICA_FINGERS = 30
FINGERS_PER_COLUMN = 2
DUMMY_COLUMNS = 1

# replica cascode-gate switches (w, l)
SERIES_SWITCH = (2.0, 0.5)
SHUNT_SWITCH = (2.0, 0.5)
SHIFT_NFET = (1.0, 0.5)
SHIFT_PULLUP = (0.42, 20.0)

# floorplan (um)
PITCH = 2.2
BUS_W = 0.8
BUS_GAP = 0.4
SD = 0.29
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "hvi": (75, 20), "hvntm": (125, 20),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "met1_label": (68, 5), "met1_pin": (68, 16), "met2_label": (69, 5), "met2_pin": (69, 16),
    "boundary": (235, 4),
}

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("power_stage")
index = {name: layout.layer(*number) for name, number in LAYERS.items()}


def snap(value):
    return round(value / 0.005) * 0.005


def box(layer, x1, y1, x2, y2):
    top.shapes(index[layer]).insert(db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))


def cuts(layer, x1, y1, x2, y2, size, space):
    """As many cuts as fit, centred in the box; returns the span they take."""
    pitch = size + space
    nx = int((x2 - x1 - size) / pitch + 1e-6) + 1
    ny = int((y2 - y1 - size) / pitch + 1e-6) + 1
    x0 = snap((x1 + x2 - (nx - 1) * pitch - size) / 2)
    y0 = snap((y1 + y2 - (ny - 1) * pitch - size) / 2)
    for i in range(nx):
        for j in range(ny):
            box(layer, x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + size, y0 + j * pitch + size)
    return x0, y0, x0 + (nx - 1) * pitch + size, y0 + (ny - 1) * pitch + size


def sd_strip(x, y1, y2, metal_from=None, metal_to=None):
    """Contacts down a source or drain from y1 to y2, and its metal1 strip stretched as asked."""
    _, low, _, high = cuts("licon", x - 0.085, y1 + 0.06, x + 0.085, y2 - 0.06, 0.17, 0.17)
    box("li", x - 0.085, low - 0.08, x + 0.085, high + 0.08)
    _, low, _, high = cuts("mcon", x - 0.085, low, x + 0.085, high, 0.17, 0.19)
    box("met1", x - 0.16, min(low - 0.06, metal_from if metal_from is not None else low), x + 0.16,
        max(high + 0.06, metal_to if metal_to is not None else high))


def poly_contact(x, y):
    box("licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    box("npc", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    box("li", x - 0.165, y - 0.115, x + 0.165, y + 0.115)
    box("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)


def vias(x, y):
    for offset in (-0.16, 0.16):
        box("via", x - 0.075, y + offset - 0.075, x + 0.075, y + offset + 0.075)


def label(name, layer, x, y):
    box(layer + "_pin", x - 0.07, y - 0.07, x + 0.07, y + 0.07)
    top.shapes(index[layer + "_label"]).insert(db.DText(name, db.DTrans(db.DVector(snap(x), snap(y)))))


def switch(x, y, w, l, pad_below, pad_shift, p_type):
    """One-finger thick-oxide switch; returns the x of source, gate pad and drain, and the pad's y."""
    box("diff", x, y, x + 2 * SD + l, y + w)
    box("psdm" if p_type else "nsdm", x - 0.125, y - 0.125, x + 2 * SD + l + 0.125, y + w + 0.125)
    if not p_type:
        box("hvntm", x - 0.185, y - 0.185, x + 2 * SD + l + 0.185, y + w + 0.185)
    gate = x + SD + l / 2
    box("poly", x + SD, y - 0.25, x + SD + l, y + w + 0.25)
    pad_y = y - 0.385 if pad_below else y + w + 0.385
    box("poly", x + SD, pad_y - 0.135, x + SD + l, pad_y + 0.135)
    poly_contact(gate + pad_shift, pad_y)
    box("met1", gate + pad_shift - 0.115, pad_y - 0.2, gate + pad_shift + 0.115, pad_y + 0.2)
    return x + SD / 2, gate + pad_shift, x + 1.5 * SD + l, pad_y


NETS = {  # CS gate, CS drain and cascode source, cascode gate, cascode drain
    "p": ("gp", "sp", "vcas", "dp"),
    "n": ("gn", "sn", "vcas", "dn"),
    "replica": ("ibias", "rs", "rcg", "irep"),
}
PORTS = ("gp", "gn", "ibias", "dp", "dn", "irep", "vcas")


def column_kinds():
    """Sides interleaved in pairs p p n n ... from each end inwards, mirrored, with the replica at the centre.

    Pairs halve the p-to-n boundaries, where the two sides' middle strips sit 0.3 um apart.
    """
    assert SIDE_FINGERS % (4 * FINGERS_PER_COLUMN) == 0 and REPLICA_FINGERS % FINGERS_PER_COLUMN == 0
    half = ["p", "p", "n", "n"] * (SIDE_FINGERS // FINGERS_PER_COLUMN // 4)
    replica = ["replica"] * (REPLICA_FINGERS // FINGERS_PER_COLUMN)
    dummies = ["dummy"] * DUMMY_COLUMNS
    return dummies + half + replica + half[::-1] + dummies


def main(path):
    kinds = column_kinds()
    centres = [i * PITCH for i in range(len(kinds))]
    left, right = centres[0] - PITCH / 2, centres[-1] + PITCH / 2

    # rows and channels, bottom up
    cs_y = 0.0
    cascode_y = FINGER_W + 4.6
    cascode_top = cascode_y + FINGER_W
    bus_pitch = BUS_W + BUS_GAP
    bus_y = {name: -0.9 - BUS_W - i * bus_pitch for i, name in enumerate(["gp", "vss", "gn", "ibias"])}
    bus_y |= {name: FINGER_W + 0.6 + i * bus_pitch for i, name in enumerate(["sp", "rs", "sn"])}
    bus_y |= {name: cascode_top + 0.9 + i * bus_pitch for i, name in enumerate(["dp", "vcas", "dn", "irep", "rcg"])}
    ring_bottom = bus_y["ibias"] - 0.5
    ring_top = bus_y["rcg"] + BUS_W + 0.6

    # CS row: one diffusion, sources shared at the column edges
    box("diff", left - 0.145, cs_y, right + 0.145, cs_y + FINGER_W)
    box("nsdm", left - 0.27, cs_y - 0.125, right + 0.27, cs_y + FINGER_W + 0.125)
    for edge in [left + i * PITCH for i in range(len(kinds) + 1)]:
        sd_strip(edge, cs_y, cs_y + FINGER_W, metal_from=ring_bottom - 0.3)
        vias(edge, bus_y["vss"] + BUS_W / 2)

    # cascode row: one island a column, so every column sees the same diffusion
    island = 3 * SD + 2 * CASCODE_L
    row_left, row_right = centres[0] - island / 2, centres[-1] + island / 2
    box("hvi", row_left - 0.4, cascode_y - 0.5, row_right + 0.4, cascode_top + 0.8)
    box("hvntm", row_left - 0.185, cascode_y - 0.185, row_right + 0.185, cascode_top + 0.185)
    box("nsdm", row_left - 0.125, cascode_y - 0.125, row_right + 0.125, cascode_top + 0.125)

    used = {}
    for kind, c in zip(kinds, centres):
        cs_gate, middle, cascode_gate, drain = NETS.get(kind, ("vss",) * 4)

        # CS fingers with their gate bar below
        for side in (-1, 1):
            box("poly", c + side * SD / 2, cs_y - 0.25, c + side * (SD / 2 + CS_L), cs_y + FINGER_W + 0.15)
        box("poly", c - SD / 2 - CS_L, cs_y - 0.52, c + SD / 2 + CS_L, cs_y - 0.25)
        poly_contact(c, cs_y - 0.385)

        # cascode island with its drain at the centre and its gate bar above, contacted over the left source
        edge_sd = island / 2 - SD / 2
        box("diff", c - island / 2, cascode_y, c + island / 2, cascode_top)
        for side in (-1, 1):
            box("poly", c + side * SD / 2, cascode_y - 0.15, c + side * (SD / 2 + CASCODE_L), cascode_top + 0.25)
        box("poly", c - edge_sd - 0.165, cascode_top + 0.25, c + SD / 2 + CASCODE_L, cascode_top + 0.52)
        poly_contact(c - edge_sd, cascode_top + 0.385)

        # drains up, sources down, CS and cascode sharing the middle bus
        if kind == "dummy":
            spine = left if c < PITCH else right
            sd_strip(c, cs_y, cs_y + FINGER_W, metal_to=bus_y["sp"] + 0.5)
            for x in (c - edge_sd, c + edge_sd):
                sd_strip(x, cascode_y, cascode_top, metal_from=bus_y["sp"])
            sd_strip(c, cascode_y, cascode_top, metal_to=cascode_top + 1.4)
            box("met1", c - edge_sd - 0.16, cascode_top + 0.23, c - edge_sd + 0.16, cascode_top + 1.4)
            box("met1", c - 0.16, cs_y - 1.2, c + 0.16, cs_y - 0.24)
            box("met1", min(spine, c - edge_sd), cascode_top + 0.9, max(spine, c), cascode_top + 1.4)
            box("met1", min(spine, c), cs_y - 1.2, max(spine, c), cs_y - 0.8)
            box("met1", min(spine, c - edge_sd), bus_y["sp"], max(spine, c + edge_sd), bus_y["sp"] + 0.5)
            continue
        top_of = {name: bus_y[name] + BUS_W for name in bus_y}
        sd_strip(c, cs_y, cs_y + FINGER_W, metal_to=top_of[middle])
        vias(c, bus_y[middle] + BUS_W / 2)
        for x in (c - edge_sd, c + edge_sd):
            sd_strip(x, cascode_y, cascode_top, metal_from=bus_y[middle])
            vias(x, bus_y[middle] + BUS_W / 2)
        sd_strip(c, cascode_y, cascode_top, metal_to=top_of[drain])
        vias(c, bus_y[drain] + BUS_W / 2)
        box("met1", c - 0.16, bus_y[cs_gate], c + 0.16, cs_y - 0.24)
        vias(c, bus_y[cs_gate] + BUS_W / 2)
        box("met1", c - edge_sd - 0.16, cascode_top + 0.23, c - edge_sd + 0.16, top_of[cascode_gate])
        vias(c - edge_sd, bus_y[cascode_gate] + BUS_W / 2)
        for name in (cs_gate, middle, cascode_gate, drain):
            low, high = used.get(name, (c, c))
            used[name] = (min(low, c - edge_sd), max(high, c + edge_sd))

    # vss spines at both array ends, from ring to ring
    for x in (left, right):
        box("met1", x - 0.16, ring_bottom - 0.3, x + 0.16, ring_top + 0.3)


    # switches: shunt and level-shift nfets, then the series pfet and the pull-up in their nwell
    xs = right + 2.9
    shunt_y = cascode_y + 2.4
    source, shunt_gate, shunt_drain, shunt_pad = switch(xs, shunt_y, *SHUNT_SWITCH, True, 0.05, False)
    sd_strip(source, shunt_y, shunt_y + SHUNT_SWITCH[0], metal_from=ring_bottom - 0.3)
    sd_strip(shunt_drain, shunt_y, shunt_y + SHUNT_SWITCH[0], metal_to=bus_y["rcg"] + BUS_W)
    vias(shunt_drain, bus_y["rcg"] + BUS_W / 2)
    label("cal_done", "met1", shunt_gate, shunt_pad)

    shift_y = 2.0
    _, shift_gate, shift_drain, shift_pad = switch(xs, shift_y, *SHIFT_NFET, False, 0.05, False)
    sd_strip(source, shift_y, shift_y + SHIFT_NFET[0])
    swing_y = 0.3
    sd_strip(shift_drain, shift_y, shift_y + SHIFT_NFET[0], metal_from=swing_y)
    vias(shift_drain, swing_y + BUS_W / 2)
    label("cal_done_n", "met1", shift_gate, shift_pad)

    series_x = xs + 1.9
    series_source, series_gate, series_drain, series_pad = switch(series_x, shunt_y, *SERIES_SWITCH, True, 0.0, True)
    sd_strip(series_source, shunt_y, shunt_y + SERIES_SWITCH[0], metal_to=bus_y["vcas"] + BUS_W)
    vias(series_source, bus_y["vcas"] + BUS_W / 2)
    sd_strip(series_drain, shunt_y, shunt_y + SERIES_SWITCH[0], metal_to=bus_y["rcg"] + BUS_W)
    vias(series_drain, bus_y["rcg"] + BUS_W / 2)
    box("met1", series_gate - 0.16, swing_y, series_gate + 0.16, series_pad + 0.145)
    vias(series_gate, swing_y + BUS_W / 2)

    # pull-up, drawn with its channel upright: drain at the bottom, source at the top, gate pad to the right
    pullup_w, pullup_l = SHIFT_PULLUP
    pullup_x = xs + 4.3
    pullup_y = swing_y - 0.1
    pullup_top = pullup_y + 2 * SD + pullup_l
    box("diff", pullup_x, pullup_y, pullup_x + pullup_w, pullup_top)
    box("psdm", pullup_x - 0.125, pullup_y - 0.125, pullup_x + pullup_w + 0.125, pullup_top + 0.125)
    box("poly", pullup_x - 0.2, pullup_y + SD, pullup_x + pullup_w + 0.67, pullup_y + SD + pullup_l)
    pullup_pad = pullup_y + SD + pullup_l / 2
    poly_contact(pullup_x + pullup_w + 0.5, pullup_pad)
    pullup_mid = pullup_x + pullup_w / 2
    for y in (pullup_y + SD / 2, pullup_top - SD / 2):
        cuts("licon", pullup_mid - 0.085, y - 0.085, pullup_mid + 0.085, y + 0.085, 0.17, 0.17)
        box("li", pullup_mid - 0.165, y - 0.135, pullup_mid + 0.165, y + 0.135)
        box("mcon", pullup_mid - 0.085, y - 0.085, pullup_mid + 0.085, y + 0.085)
        box("met1", pullup_mid - 0.16, y - 0.15, pullup_mid + 0.16, y + 0.15)
    box("met1", pullup_mid - 0.16, pullup_y, pullup_mid + 0.16, swing_y + BUS_W)
    vias(pullup_mid, swing_y + BUS_W / 2)

    # nwell tap on vaux, between the series pfet and the pull-up
    tap_x = xs + 3.5
    box("tap", tap_x, pullup_y + 0.5, tap_x + 0.41, pullup_top - 0.5)
    box("nsdm", tap_x - 0.125, pullup_y + 0.375, tap_x + 0.535, pullup_top - 0.375)
    sd_strip(tap_x + 0.205, pullup_y + 0.5, pullup_top - 0.5, metal_to=pullup_top)
    box("met1", tap_x + 0.045, pullup_top - SD / 2 - 0.15, pullup_mid + 0.16, pullup_top - SD / 2 + 0.15)
    label("vaux", "met1", tap_x + 0.205, pullup_top - 2.0)
    box("nwell", series_x - 0.33, pullup_y - 0.33, pullup_x + pullup_w + 0.33, pullup_top + 0.33)
    box("hvi", xs - 0.4, pullup_y - 0.4, pullup_x + pullup_w + 0.4, pullup_top + 0.4)

    # substrate ring
    ring_right = pullup_x + pullup_w + 1.3
    ring = [(left - 1.4, ring_bottom - 0.6, ring_right + 0.6, ring_bottom),
            (left - 1.4, ring_top, ring_right + 0.6, ring_top + 0.6),
            (left - 1.4, ring_bottom, left - 0.8, ring_top),
            (ring_right, ring_bottom, ring_right + 0.6, ring_top)]
    for x1, y1, x2, y2 in ring:
        box("tap", x1, y1, x2, y2)
        box("psdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
        box("li", x1, y1, x2, y2)
        box("met1", x1, y1, x2, y2)
    for x1, y1, x2, y2 in ring[:2]:
        cuts("licon", x1 + 0.2, y1 + 0.2, x2 - 0.2, y2 - 0.2, 0.17, 0.17)
        cuts("mcon", x1 + 0.2, y1 + 0.2, x2 - 0.2, y2 - 0.2, 0.17, 0.19)
    for x1, y1, x2, y2 in ring[2:]:
        cuts("licon", x1 + 0.2, y1 + 0.4, x2 - 0.2, y2 - 0.4, 0.17, 0.17)
        cuts("mcon", x1 + 0.2, y1 + 0.4, x2 - 0.2, y2 - 0.4, 0.17, 0.19)
    box("met1", pullup_x + pullup_w + 0.34, pullup_pad - 0.15, ring_right, pullup_pad + 0.15)
    label("vss", "met1", left - 1.1, ring_bottom - 0.3)

    # buses, each as long as the columns it serves, labelled where they are ports
    used["vcas"] = (used["vcas"][0], series_source + 0.3)
    used["rcg"] = (used["rcg"][0], series_drain + 0.3)
    used["vss"] = (left, right)
    for name, (x1, x2) in used.items():
        box("met2", x1 - 0.3, bus_y[name], x2 + 0.3, bus_y[name] + BUS_W)
        if name in PORTS:
            label(name, "met2", x1, bus_y[name] + BUS_W / 2)
    box("met2", shift_drain - 0.3, swing_y, pullup_mid + 0.3, swing_y + BUS_W)

    box("boundary", left - 1.4, ring_bottom - 0.6, ring_right + 0.6, ring_top + 0.6)
    layout.write(path)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/layout/power_stage.gds")

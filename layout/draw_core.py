#!/usr/bin/env python3
# Drawn analog core
import math
import os
import sys

import klayout.db as db

# layers
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "npc": (95, 20), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "boundary": (235, 4),
    "capm": (89, 44), "rpm": (86, 20), "poly_res": (66, 13),
}
PIN_PURPOSE = 16
TEXT_PURPOSE = 5

DEVICES = {
    "nfet_01v8": {"well": "p", "lvt": False},
    "nfet_01v8_lvt": {"well": "p", "lvt": True},
    "pfet_01v8": {"well": "n", "lvt": False},
    "pfet_01v8_lvt": {"well": "n", "lvt": True},
}

# rules in um
CONTACT = 0.17
CONTACT_SPACE = 0.17
MCON_SPACE = 0.19
POLY_TO_CONTACT = 0.06
DIFF_END = 0.29
IMPLANT_ENCLOSURE = 0.125
LVT_ENCLOSURE = 0.18
GATE_CONTACT_GAP = 0.235
METAL1_WIDTH = 0.23
VIA1 = 0.15
VIA1_PAD = 0.32
VIA2 = 0.2
VIA2_PAD2 = 0.37
VIA2_PAD3 = 0.5
TAP_WIDTH = 0.29
WELL_ENCLOSURE = 0.18

_layout = None


def layout():
    """Return the shared layout, creating it on first use (dbu 1 nm)."""
    global _layout
    if _layout is None:
        _layout = db.Layout()
        _layout.dbu = 0.001
    return _layout


def layer(name, purpose=None, target=None):
    """Layer index of a named layer in target (a Layout; the shared one by default)."""
    number, datatype = LAYERS[name]
    if purpose is not None:
        datatype = purpose
    return (target or layout()).layer(number, datatype)


def snap(value):
    return round(value / 0.005) * 0.005


def rect(cell, name, x1, y1, x2, y2):
    """Draw a rectangle on a named layer, in um, snapped to the 5 nm grid."""
    box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    cell.shapes(layer(name, target=cell.layout())).insert(box)
    return box


def square(cell, name, x, y, size):
    return rect(cell, name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def cut_positions(start, stop, size, space, margin):
    """Centres of a row of cuts of a given size between start and stop, on the 5 nm grid."""
    length = stop - start - 2 * margin
    count = int((length - size) // (size + space) + 1e-9) + 1 if length >= size - 1e-9 else 0
    while count > 0:
        used = count * size + (count - 1) * space
        first = start + margin + (length - used) / 2 + size / 2
        # Try the nearest grid point first, because floor() of a centre that
        # already sits on the grid can fall one step short in floating point.
        for centre in (snap(first), math.floor(first / 0.005) * 0.005, math.ceil(first / 0.005) * 0.005):
            last = centre + (count - 1) * (size + space)
            if centre - size / 2 >= start + margin - 1e-9 and last + size / 2 <= stop - margin + 1e-9:
                return [round(centre + i * (size + space), 3) for i in range(count)]
        count -= 1
    return []


def wire(cell, name, x1, y1, x2, y2, width):
    """Straight horizontal or vertical wire from centre point to centre point."""
    half = width / 2
    if abs(y1 - y2) < 1e-9:
        return rect(cell, name, min(x1, x2) - half, y1 - half, max(x1, x2) + half, y1 + half)
    if abs(x1 - x2) < 1e-9:
        return rect(cell, name, x1 - half, min(y1, y2) - half, x1 + half, max(y1, y2) + half)
    raise ValueError("wire must be horizontal or vertical")


def via(cell, x, y, bottom="met1", top="met2"):
    """Stack of cuts with their landing pads from bottom to top metal at (x, y)."""
    order = ["li", "met1", "met2", "met3", "met4"]
    for index in range(order.index(bottom), order.index(top)):
        lower = order[index]
        if lower == "li":
            square(cell, "li", x, y, 0.33)
            square(cell, "mcon", x, y, CONTACT)
            square(cell, "met1", x, y, 0.29)
        elif lower == "met1":
            square(cell, "met1", x, y, VIA1_PAD)
            square(cell, "via", x, y, VIA1)
            square(cell, "met2", x, y, VIA1_PAD)
        elif lower == "met2":
            square(cell, "met2", x, y, VIA2_PAD2)
            square(cell, "via2", x, y, VIA2)
            square(cell, "met3", x, y, VIA2_PAD3)
        else:
            square(cell, "met3", x, y, VIA2_PAD3)
            square(cell, "via3", x, y, VIA2)
            square(cell, "met4", x, y, 0.5)


def port(cell, name, metal, x1, y1, x2, y2):
    """Pin shape and port label on a metal, over metal that is already drawn."""
    box = db.DBox(snap(x1), snap(y1), snap(x2), snap(y2))
    pin = layer(metal, PIN_PURPOSE, cell.layout())
    cell.shapes(pin).insert(box)
    text = db.DText(name, db.DTrans(box.center().x, box.center().y))
    cell.shapes(pin).insert(text)
    cell.shapes(layer(metal, TEXT_PURPOSE, cell.layout())).insert(text)


class Mos:
    """Where a drawn MOS row put its terminals."""

    def __init__(self, **values):
        self.__dict__.update(values)

    def gate_stub(self, cell, finger, y):
        """Run the gate's metal 1 from its contact out to y."""
        x = self.fingers[finger]
        wire(cell, "met1", x, self.gate_y, x, y, METAL1_WIDTH)

    def column_stub(self, cell, column, y):
        """Run a source or drain column's metal 1 out of the diffusion to y."""
        x = self.columns[column]
        edge = self.diff[3] if self.gate_side == "bottom" else self.diff[1]
        wire(cell, "met1", x, edge, x, y, METAL1_WIDTH)


def mos(cell, device, x, y, w, l, fingers=1, gate_side="top", gate_bar=False, short_columns=None):
    """
    Draw a row of MOS fingers sharing source and drain diffusion.

    (x, y) is the lower left corner of the diffusion. Every source and drain
    column gets licon, li1, mcon and a metal 1 strip as tall as the diffusion,
    and every finger a poly contact with li1 and mcon on gate_side ("top" or
    "bottom"). The n-well of a pfet comes from guard_ring or well. gate_bar
    joins the fingers' poly across the row, for lengths too short to contact
    each finger alone. short_columns maps a column index to a shorter length
    of contact, kept at the edge away from the gates, which cuts the
    capacitance between that column and the gates beside it.
    """
    kind = DEVICES[device]
    pitch = l + 2 * POLY_TO_CONTACT + CONTACT
    width = fingers * pitch + CONTACT + 2 * POLY_TO_CONTACT
    x1, y1, x2, y2 = x, y, x + width, y + w
    rect(cell, "diff", x1, y1, x2, y2)
    implant = "psdm" if kind["well"] == "n" else "nsdm"
    rect(cell, implant, x1 - IMPLANT_ENCLOSURE, y1 - IMPLANT_ENCLOSURE,
         x2 + IMPLANT_ENCLOSURE, y2 + IMPLANT_ENCLOSURE)

    # contact the source and drain columns
    columns = [snap(x1 + DIFF_END / 2 + i * pitch) for i in range(fingers + 1)]
    for index, cx in enumerate(columns):
        low, high = y1, y2
        length = (short_columns or {}).get(index)
        if length is not None and gate_side == "top":
            high = snap(y1 + length)
        elif length is not None:
            low = snap(y2 - length)
        rect(cell, "li", cx - CONTACT / 2, low - 0.02, cx + CONTACT / 2, high + 0.02)
        rect(cell, "met1", cx - METAL1_WIDTH / 2, low, cx + METAL1_WIDTH / 2, high)
        for cy in cut_positions(low, high, CONTACT, CONTACT_SPACE, 0.06):
            square(cell, "licon", cx, cy, CONTACT)
        for cy in cut_positions(low, high, CONTACT, MCON_SPACE, 0.06):
            square(cell, "mcon", cx, cy, CONTACT)

    # draw the gates and their contacts
    centres = [snap(columns[i] + pitch / 2) for i in range(fingers)]
    pad = max(l, 0.35)
    sign = 1 if gate_side == "top" else -1
    edge = y2 if gate_side == "top" else y1
    gate_y = snap(edge + sign * (GATE_CONTACT_GAP + CONTACT / 2))
    outer = gate_y + sign * (CONTACT / 2 + 0.08)
    endcap = (y1 - 0.15) if gate_side == "top" else (y2 + 0.15)
    for gx in centres:
        rect(cell, "poly", gx - l / 2, endcap, gx + l / 2, outer)
        rect(cell, "poly", gx - pad / 2, edge + sign * GATE_CONTACT_GAP - sign * 0.05,
             gx + pad / 2, outer)
        square(cell, "licon", gx, gate_y, CONTACT)
        rect(cell, "li", gx - 0.175, gate_y - CONTACT / 2, gx + 0.175, gate_y + CONTACT / 2)
        square(cell, "mcon", gx, gate_y, CONTACT)
        rect(cell, "met1", gx - METAL1_WIDTH / 2, gate_y - sign * (CONTACT / 2 + 0.06),
             gx + METAL1_WIDTH / 2, gate_y + sign * (CONTACT / 2 + 0.14))
    if gate_bar and fingers > 1:
        rect(cell, "poly", centres[0] - pad / 2, gate_y - CONTACT / 2 - 0.08,
             centres[-1] + pad / 2, gate_y + CONTACT / 2 + 0.08)
        rect(cell, "li", centres[0] - 0.175, gate_y - CONTACT / 2,
             centres[-1] + 0.175, gate_y + CONTACT / 2)
    rect(cell, "npc", centres[0] - pad / 2 - 0.05, gate_y - CONTACT / 2 - 0.1,
         centres[-1] + pad / 2 + 0.05, gate_y + CONTACT / 2 + 0.1)

    # add the threshold implant
    if kind["lvt"]:
        rect(cell, "lvtn", centres[0] - l / 2 - LVT_ENCLOSURE, y1 - LVT_ENCLOSURE,
             centres[-1] + l / 2 + LVT_ENCLOSURE, y2 + LVT_ENCLOSURE)

    bottom = min(endcap, outer, y1 - IMPLANT_ENCLOSURE)
    top = max(endcap, outer, y2 + IMPLANT_ENCLOSURE)
    return Mos(device=device, w=w, l=l, pitch=pitch, columns=columns, fingers=centres,
               gate_y=gate_y, gate_side=gate_side, diff=(x1, y1, x2, y2),
               bbox=(x1 - IMPLANT_ENCLOSURE, bottom, x2 + IMPLANT_ENCLOSURE, top))


def mos_width(l, fingers):
    """Diffusion width of a row drawn by mos."""
    return fingers * (l + 2 * POLY_TO_CONTACT + CONTACT) + CONTACT + 2 * POLY_TO_CONTACT


def well(cell, x1, y1, x2, y2):
    rect(cell, "nwell", x1, y1, x2, y2)


def tap_strip(cell, kind, x1, y1, x2, y2, margin=0.12):
    """A straight tap with licon, li1, mcon and metal 1 ("n" in an n-well, "p" on substrate)."""
    rect(cell, "tap", x1, y1, x2, y2)
    implant = "nsdm" if kind == "n" else "psdm"
    rect(cell, implant, x1 - IMPLANT_ENCLOSURE, y1 - IMPLANT_ENCLOSURE,
         x2 + IMPLANT_ENCLOSURE, y2 + IMPLANT_ENCLOSURE)
    rect(cell, "li", x1, y1, x2, y2)
    rect(cell, "met1", x1, y1, x2, y2)
    horizontal = (x2 - x1) >= (y2 - y1)
    if horizontal:
        cy = (y1 + y2) / 2
        for cx in cut_positions(x1, x2, CONTACT, CONTACT_SPACE, margin):
            square(cell, "licon", cx, cy, CONTACT)
        for cx in cut_positions(x1, x2, CONTACT, MCON_SPACE, margin):
            square(cell, "mcon", cx, cy, CONTACT)
    else:
        cx = (x1 + x2) / 2
        for cy in cut_positions(y1, y2, CONTACT, CONTACT_SPACE, margin):
            square(cell, "licon", cx, cy, CONTACT)
        for cy in cut_positions(y1, y2, CONTACT, MCON_SPACE, margin):
            square(cell, "mcon", cx, cy, CONTACT)


def guard_ring(cell, kind, x1, y1, x2, y2, width=TAP_WIDTH):
    """
    Tap ring whose outer edge is the given box, with li1 and metal 1 all round.
    An "n" ring also gets an n-well over the whole box and its margin.
    """
    tap_strip(cell, kind, x1, y1, x2, y1 + width)
    tap_strip(cell, kind, x1, y2 - width, x2, y2)
    tap_strip(cell, kind, x1, y1 + width, x1 + width, y2 - width)
    tap_strip(cell, kind, x2 - width, y1 + width, x2, y2 - width)
    if kind == "n":
        well(cell, x1 - WELL_ENCLOSURE, y1 - WELL_ENCLOSURE, x2 + WELL_ENCLOSURE, y2 + WELL_ENCLOSURE)


STRAP = 0.5


def strap(cell, y, xs, extra=()):
    """Horizontal metal 2 strap at y spanning the given x positions."""
    points = list(xs) + list(extra)
    wire(cell, "met2", min(points) - 0.3, y, max(points) + 0.3, y, STRAP)


def comparator(cell):
    """Draw the comparator of spice/comparator.spice into cell."""

    # lay out the bias mirror rows
    # Three rows of paired fingers put the 20 tail and 10 gain-stage units on one
    # centroid, in x and in y.
    row_patterns = [["stage2", "tail", "tail", "tail", "stage2"],
                    ["tail", "tail", "stage2", "tail", "tail"],
                    ["tail", "stage2", "tail", "stage2", "tail"]]
    row_pitch = 8.9
    fingers = 2 * len(row_patterns[0]) + 2
    width = mos_width(2, fingers)
    rows = []
    for r, pattern in enumerate(row_patterns):
        row = mos(cell, "pfet_01v8_lvt", 0, (len(row_patterns) - 1 - r) * row_pitch, 4, 2,
                  fingers, gate_side="top")
        row.nets = ["VDD"] * (fingers + 1)
        for k, net in enumerate(pattern):
            row.nets[2 * k + 2] = net
        row.gates = ["VDD"] + ["pbias"] * (fingers - 2) + ["VDD"]
        rows.append(row)

    # place the input pair, ABBA three times
    # Each dummy has diffusion of its own, so it is shorted on VDD and LVS drops it.
    dummy_width = mos_width(0.35, 1)
    pair_x = snap((width - mos_width(0.35, 12)) / 2)
    pair = mos(cell, "pfet_01v8_lvt", pair_x, -30.5, 25, 0.35, 12, gate_side="bottom")
    pair_nets = ["diode", "tail", "stage1", "tail", "diode", "tail", "stage1",
                 "tail", "diode", "tail", "stage1", "tail", "diode"]
    pair_gates = []
    for f in range(12):
        drain = pair_nets[f] if pair_nets[f] != "tail" else pair_nets[f + 1]
        pair_gates.append("inp" if drain == "diode" else "inn")
    dummies = [mos(cell, "pfet_01v8_lvt", x, -30.5, 25, 0.35, 1, gate_side="top")
               for x in (snap(pair.diff[0] - 0.3 - dummy_width), snap(pair.diff[2] + 0.3))]

    # place the inverter pmos under a VDD column of the bottom row
    inverter_p = mos(cell, "pfet_01v8", rows[-1].columns[-2] - DIFF_END / 2, -7.5, 1, 8, 1,
                     gate_side="bottom")

    # choose the met3 line positions
    diode_x = snap(pair.diff[0] - 1.0)
    stage1_x = snap(pair.diff[2] + 1.0)
    tail_x = snap((pair.diff[0] + pair.diff[2]) / 2)
    pbias_x = -3.0
    comp_x = inverter_p.columns[1]
    stage2_x = inverter_p.fingers[0]

    # draw the n-well ring
    top_row = rows[0].diff[3]
    ring_n = (-2.0, -33.645, snap(inverter_p.diff[2] + 2.0), snap(top_row + 2.245))
    guard_ring(cell, "n", *ring_n)
    ring_n_top = ring_n[3] - TAP_WIDTH / 2
    ring_n_bottom = ring_n[1] + TAP_WIDTH / 2
    ring_n_left = ring_n[0] + TAP_WIDTH / 2
    ring_n_right = ring_n[2] - TAP_WIDTH / 2

    # route the mirror rows
    # A row's dummy gates reach up to the VDD strap of the row above.
    vdd_above = ring_n_top
    for row in rows:
        bottom = row.diff[1]
        pbias_y = row.diff[3] + 1.2
        for f, net in enumerate(row.gates):
            row.gate_stub(cell, f, vdd_above if net == "VDD" else pbias_y)
            via(cell, row.fingers[f], vdd_above if net == "VDD" else pbias_y)
        strap(cell, pbias_y, row.fingers[1:-1], [pbias_x])
        via(cell, pbias_x, pbias_y, "met2", "met3")

        levels = {"VDD": bottom - 1.0, "stage2": bottom - 1.9, "tail": bottom - 2.8}
        for c, net in enumerate(row.nets):
            row.column_stub(cell, c, levels[net])
            via(cell, row.columns[c], levels[net])
        strap(cell, levels["VDD"], [ring_n_left, ring_n_right])
        via(cell, ring_n_left, levels["VDD"])
        via(cell, ring_n_right, levels["VDD"])
        strap(cell, levels["stage2"], [c for c, n in zip(row.columns, row.nets) if n == "stage2"],
              [stage2_x])
        via(cell, stage2_x, levels["stage2"], "met2", "met3")
        strap(cell, levels["tail"], [c for c, n in zip(row.columns, row.nets) if n == "tail"],
              [tail_x])
        via(cell, tail_x, levels["tail"], "met2", "met3")
        vdd_above = levels["VDD"]
    wire(cell, "met3", pbias_x, rows[-1].diff[3] + 1.2, pbias_x, rows[0].diff[3] + 1.2, 0.4)
    wire(cell, "met3", tail_x, levels["tail"], tail_x, rows[0].diff[1] - 2.8, 0.4)
    pbias_y = rows[0].diff[3] + 1.2

    # route pair drains and sources up
    levels.update({"stage1": -3.7, "diode": -4.6})
    for c, net in enumerate(pair_nets):
        pair.column_stub(cell, c, levels[net])
        via(cell, pair.columns[c], levels[net])
    strap(cell, levels["stage1"], [c for c, n in zip(pair.columns, pair_nets) if n == "stage1"],
          [stage1_x])
    strap(cell, levels["diode"], [c for c, n in zip(pair.columns, pair_nets) if n == "diode"],
          [diode_x])

    # route pair gates down to inp and inn
    gate_levels = {"inp": -31.7, "inn": -32.6}
    for f, net in enumerate(pair_gates):
        pair.gate_stub(cell, f, gate_levels[net])
        via(cell, pair.fingers[f], gate_levels[net])
    for net in ("inp", "inn"):
        strap(cell, gate_levels[net],
              [x for x, n in zip(pair.fingers, pair_gates) if n == net], [-3.0])

    # short the dummies to the n-well ring
    for dummy in dummies:
        for c, x in enumerate(dummy.columns):
            dummy.column_stub(cell, c, ring_n_bottom)
            wire(cell, "met1", x, dummy.diff[3], x, dummy.gate_y, METAL1_WIDTH)
        rect(cell, "met1", dummy.columns[0] - METAL1_WIDTH / 2, dummy.diff[3],
             dummy.columns[1] + METAL1_WIDTH / 2, dummy.gate_y + CONTACT / 2 + 0.14)

    # cover the pair and dummies with one p implant
    rect(cell, "psdm", dummies[0].diff[0] - IMPLANT_ENCLOSURE, pair.diff[1] - IMPLANT_ENCLOSURE,
         dummies[1].diff[2] + IMPLANT_ENCLOSURE, pair.diff[3] + IMPLANT_ENCLOSURE)

    # add well taps beside the pair
    # The middle of the 25 um pair is out of the ring's 15 um latch-up reach.
    for x in (dummies[0].diff[0] - 0.4 - TAP_WIDTH, dummies[1].diff[2] + 0.4):
        tap_strip(cell, "n", x, ring_n[1] + TAP_WIDTH, x + TAP_WIDTH, pair.diff[3], margin=0.2)

    # route the inverter pmos
    comp_top = -5.9
    inverter_p.column_stub(cell, 0, levels["VDD"])
    via(cell, inverter_p.columns[0], levels["VDD"])
    inverter_p.column_stub(cell, 1, comp_top)
    via(cell, comp_x, comp_top, "met1", "met3")
    inverter_p.gate_stub(cell, 0, -8.6)
    via(cell, stage2_x, -8.6, "met1", "met3")

    # place the load and gain devices, pairs of fingers sharing a drain
    # Xgain's drains are contacted over 1 um only. Full-length contacts put
    # 3 fF between stage1 and stage2, which the gain stage multiplies.
    nmos_pattern = ["stage2", "diode", "stage1", "stage1", "diode", "stage2"]
    fingers = 2 * len(nmos_pattern) + 2
    nmos_x = snap((pair.diff[0] + pair.diff[2] - mos_width(2, fingers)) / 2)
    nmos = mos(cell, "nfet_01v8_lvt", nmos_x, -46.2, 8, 2, fingers, gate_side="top",
               short_columns={2: 1.0, 12: 1.0})
    nmos_nets = ["VSS"] * (fingers + 1)
    nmos_gates = ["VSS"] * fingers
    for k, net in enumerate(nmos_pattern):
        nmos_nets[2 * k + 2] = net
        gate = "stage1" if net == "stage2" else "diode"
        nmos_gates[2 * k + 1] = gate
        nmos_gates[2 * k + 2] = gate

    # place the inverter nmos
    inverter_n = mos(cell, "nfet_01v8", snap(comp_x - 2.435), -45.2, 2, 2, 1, gate_side="bottom",
                     short_columns={1: 0.6})

    # draw the substrate ring
    ring_p = (snap(nmos_x - 2.0), -50.045, snap(comp_x + 3.0), -35.055)
    guard_ring(cell, "p", *ring_p)
    ring_p_top = -35.2
    ring_p_bottom = -49.9

    # route nmos gates up
    gate_levels = {"diode": -37.0, "stage1": -36.1, "VSS": ring_p_top}
    for f, net in enumerate(nmos_gates):
        nmos.gate_stub(cell, f, gate_levels[net])
        if net != "VSS":
            via(cell, nmos.fingers[f], gate_levels[net])
    strap(cell, gate_levels["diode"], [x for x, n in zip(nmos.fingers, nmos_gates) if n == "diode"],
          [diode_x])
    strap(cell, gate_levels["stage1"], [x for x, n in zip(nmos.fingers, nmos_gates) if n == "stage1"],
          [stage1_x])

    # route nmos drains and sources down
    column_levels = {"VSS": ring_p_bottom, "stage2": -47.2, "diode": -48.1, "stage1": -49.0}
    for c, net in enumerate(nmos_nets):
        nmos.column_stub(cell, c, column_levels[net])
        if net != "VSS":
            via(cell, nmos.columns[c], column_levels[net])
    for net, line in (("diode", diode_x), ("stage1", stage1_x), ("stage2", stage2_x)):
        extra = [line, inverter_n.fingers[0]] if net == "stage2" else [line]
        strap(cell, column_levels[net], [c for c, n in zip(nmos.columns, nmos_nets) if n == net], extra)

    # route the inverter nmos
    inverter_n.gate_stub(cell, 0, column_levels["stage2"])
    via(cell, inverter_n.fingers[0], column_levels["stage2"])
    inverter_n.column_stub(cell, 0, ring_p_top)
    comp_bottom = -42.6
    inverter_n.column_stub(cell, 1, comp_bottom)
    via(cell, comp_x, comp_bottom, "met1", "met3")

    # join the pmos and nmos straps on met3
    wire(cell, "met3", diode_x, levels["diode"], diode_x, column_levels["diode"], 0.4)
    for y in (levels["diode"], -37.0, column_levels["diode"]):
        via(cell, diode_x, y, "met2", "met3")
    wire(cell, "met3", stage1_x, levels["stage1"], stage1_x, column_levels["stage1"], 0.4)
    for y in (levels["stage1"], -36.1, column_levels["stage1"]):
        via(cell, stage1_x, y, "met2", "met3")
    wire(cell, "met3", stage2_x, rows[0].diff[1] - 1.9, stage2_x, column_levels["stage2"], 0.4)
    via(cell, stage2_x, column_levels["stage2"], "met2", "met3")
    wire(cell, "met3", comp_x, comp_bottom, comp_x, comp_top, 0.4)

    # label the ports
    port(cell, "VDD", "met1", 10.0, ring_n[3] - TAP_WIDTH, 11.0, ring_n[3])
    port(cell, "VSS", "met1", ring_p[0] + 5.0, ring_p[1], ring_p[0] + 6.0, ring_p[1] + TAP_WIDTH)
    port(cell, "pbias", "met2", -3.3, pbias_y - 0.25, -2.8, pbias_y + 0.25)
    port(cell, "inp", "met2", -3.3, -31.95, -2.8, -31.45)
    port(cell, "inn", "met2", -3.3, -32.85, -2.8, -32.35)
    port(cell, "comp", "met3", comp_x - 0.2, -30.0, comp_x + 0.2, -29.5)



# reference buffer
TRACK_WIDTH = 0.4
TRACK_PITCH = 0.8
TRACK_OFFSET = 0.75
GATE_TRACK_OFFSET = 0.6
TRUNK_WIDTH = 0.5
TRUNK_PITCH = 1.2
RING_MARGIN = 1.2
ROW_GAP = 0.6

# sheet resistance of the routing metals in ohm/sq
# Typical figures of the kit's Magic technology file (extract style ngspice).
SHEET = {"met1": 0.125, "met2": 0.125, "met3": 0.047, "met4": 0.047}
STRING_CURRENT = 14.8e-6


def mim_cap(cell, x, y, w, l):
    """
    MIM capacitor with its capm corner at (x, y): met3 bottom plate, met4 top
    plate over a via3 array. Returns the top plate's box.
    """
    rect(cell, "capm", x, y, x + w, y + l)
    rect(cell, "met3", x - 0.2, y - 0.2, x + w + 0.2, y + l + 0.2)
    plate = (x + 0.195, y + 0.195, x + w - 0.195, y + l - 0.195)
    rect(cell, "met4", *plate)
    for cx in cut_positions(x, x + w, 0.2, 0.2, 0.3):
        for cy in cut_positions(y, y + l, 0.2, 0.2, 0.3):
            square(cell, "via3", cx, cy, 0.2)
    return plate


def poly_resistor(cell, x, y, l, w=1.41, count=1):
    """
    Vertical res_high_po strips of width w in series, the first centred on
    (x, y) and the rest to its east, drawn as the kit's Magic generator draws
    them, with one p-tap guard ring on li1 round them all. Returns the centres
    of the two free metal 1 terminals, the first strip's bottom one first.
    """
    half = l / 2
    strips = [snap(x + k * (w + 0.48)) for k in range(count)]
    west, east = strips[0] - w / 2, strips[-1] + w / 2

    # draw the bodies and implants
    for sx in strips:
        rect(cell, "poly_res", sx - w / 2, y - half, sx + w / 2, y + half)
        rect(cell, "poly", sx - w / 2, y - half - 2.08, sx + w / 2, y + half + 2.08)
        rect(cell, "npc", sx - w / 2 - 0.095, y - half - 2.175, sx + w / 2 + 0.095,
             y + half + 2.175)
    margin = max(0.2, (1.27 - w) / 2)
    rect(cell, "rpm", west - margin, y - half - 2.28, east + margin, y + half + 2.28)
    rect(cell, "psdm", west - 0.775, y - half - 2.855, east + 0.775, y + half + 2.855)

    # contact both ends of each strip
    ends = []
    for sx in strips:
        for sign in (-1, 1):
            inner = y + sign * half
            outer = y + sign * (half + 2.0)
            low, high = sorted((inner, outer))
            for cx in cut_positions(sx - w / 2, sx + w / 2, 0.19, 0.52, 0.08):
                rect(cell, "licon", cx - 0.095, low, cx + 0.095, high)
            rect(cell, "li", sx - w / 2, inner - sign * 0.08, sx + w / 2, outer + sign * 0.08)
            rect(cell, "met1", sx - w / 2 + 0.05, inner - sign * 0.055, sx + w / 2 - 0.05,
                 outer + sign * 0.05)
            for cx in cut_positions(sx - w / 2, sx + w / 2, 0.17, 0.19, 0.0):
                for cy in cut_positions(low, high, 0.17, 0.19, 0.0):
                    square(cell, "mcon", cx, cy, 0.17)
        ends.append([(sx, snap(y - half - 1.0)), (sx, snap(y + half + 1.0))])

    # join the strips top and bottom in turn
    for k in range(count - 1):
        (x1, y1), (x2, _) = ends[k][1 - k % 2], ends[k + 1][1 - k % 2]
        wire(cell, "met1", x1, y1, x2, y1, 0.5)

    # add the guard ring
    # The ring needs no metal, because the substrate joins it to the VSS taps.
    x1, x2, y1, y2 = west - 0.48, east + 0.48, y - half - 2.56, y + half + 2.56
    for name in ("tap", "li"):
        rect(cell, name, x1 - 0.17, y1 - 0.17, x2 + 0.17, y1)
        rect(cell, name, x1 - 0.17, y2, x2 + 0.17, y2 + 0.17)
        rect(cell, name, x1 - 0.17, y1, x1, y2)
        rect(cell, name, x2, y1, x2 + 0.17, y2)
    for cx in cut_positions(x1, x2, 0.17, 0.17, 0.0):
        square(cell, "licon", cx, y1 - 0.085, 0.17)
        square(cell, "licon", cx, y2 + 0.085, 0.17)
    for cy in cut_positions(y1, y2, 0.17, 0.17, 0.17):
        square(cell, "licon", x1 - 0.085, cy, 0.17)
        square(cell, "licon", x2 + 0.085, cy, 0.17)
    return ends[0][0], ends[-1][count % 2]


class Row:
    """
    Diffusion islands of one device on a line, with a metal 2 track for each
    net: source and drain tracks below, gate tracks above. Each island is
    (column nets, gate nets), or (column nets, gate nets, w, l) for a size of
    its own.
    """

    def __init__(self, cell, device, x, y, w, l, islands, below, above, gap=1.0):
        self.islands = []
        for columns, gates, *size in islands:
            drawn = mos(cell, device, x, y, *(size or (w, l)), fingers=len(gates))
            self.islands.append((drawn, columns, gates))
            x = snap(drawn.diff[2] + gap)
        self.left = self.islands[0][0].diff[0]
        self.right = self.islands[-1][0].diff[2]
        self.below = {net: snap(y - TRACK_OFFSET - k * TRACK_PITCH) for k, net in enumerate(below)}
        top = max(drawn.gate_y for drawn, _, _ in self.islands) + 0.225
        self.above = {net: snap(top + GATE_TRACK_OFFSET + k * TRACK_PITCH)
                      for k, net in enumerate(above)}
        self.bottom = min(self.below.values()) - TRACK_WIDTH / 2
        self.top = max(self.above.values()) + TRACK_WIDTH / 2

        # join every column and gate to its track
        self.reach = {}
        for drawn, columns, gates in self.islands:
            for index, net in enumerate(columns):
                drawn.column_stub(cell, index, self.below[net] - 0.16)
                via(cell, drawn.columns[index], self.below[net])
                self.reach.setdefault(net, []).append(drawn.columns[index])
            for index, net in enumerate(gates):
                drawn.gate_stub(cell, index, self.above[net] + 0.16)
                via(cell, drawn.fingers[index], self.above[net])
                self.reach.setdefault(net, []).append(drawn.fingers[index])

    def tracks(self, net):
        return [side[net] for side in (self.below, self.above) if net in side]

    def nets(self):
        return sorted(set(self.below) | set(self.above))

    def run(self, cell, net, west=None, east=None):
        """Draw a net's tracks from its outermost vias, or further out to west and east."""
        x1 = min(self.reach[net]) - 0.3 if west is None else west
        x2 = max(self.reach[net]) + 0.3 if east is None else east
        for y in self.tracks(net):
            wire(cell, "met2", x1, y, x2, y, TRACK_WIDTH)


def height_below(nets):
    """Room from a row's diffusion down to the lower edge of its tracks."""
    return TRACK_OFFSET + (len(nets) - 1) * TRACK_PITCH + TRACK_WIDTH / 2


def draw_ref_buffer(layout):
    cell = layout.create_cell("ref_buffer")
    x0 = 2.0

    # Tie every terminal of a dummy to one net, because LVS drops only such
    # shorted devices.

    # draw the second stage and the nbias units, which share L = 2
    stage = (["VSS", "VSS", "vtop", "VSS", "vtop", "VSS", "vtop", "VSS", "VSS"],
             ["VSS"] + ["stage1"] * 6 + ["VSS"], 10.0, 2.0)
    units = (["VSS", "VSS", "ptail", "VSS", "pcasc", "VSS", "VSS"],
             ["VSS"] + ["nbias"] * 4 + ["VSS"], 2.0, 2.0)
    outputs = Row(cell, "nfet_01v8", x0, 5.0, 10.0, 2.0, [stage, units],
                  ["VSS", "vtop", "ptail", "pcasc"], ["stage1", "nbias", "VSS"])

    # draw the mirror load, ABBA in fingers of half a unit
    below = ["VSS", "mirror", "stage1"]
    load = Row(cell, "nfet_01v8", x0, snap(outputs.top + ROW_GAP + height_below(below)), 2.0, 4.0,
               [(["VSS", "VSS", "mirror", "VSS", "stage1", "VSS", "stage1", "VSS", "mirror", "VSS",
                  "VSS"], ["VSS"] + ["mirror"] * 8 + ["VSS"])], below, ["mirror", "VSS"])
    p_ring = [snap(outputs.bottom - RING_MARGIN - 0.29), snap(load.top + RING_MARGIN + 0.29)]

    # draw the pmos tail, the source units and the cascodes in the VDD well
    below = ["VDD", "tail", "ptail"]
    y = snap(p_ring[1] + 2.5 + 0.29 + RING_MARGIN + height_below(below))
    tail = Row(cell, "pfet_01v8_lvt", x0, y, 16.0, 8.0,
               [(["VDD", "tail", "VDD", "ptail", "VDD", "tail", "VDD"], ["ptail"] * 6)],
               below, ["ptail"])
    # The second source row ends in the reference diode.
    sources = []
    for columns in (["VDD"] + ["VDD", "source_mid"] * 4 + ["VDD", "VDD"],
                    ["VDD"] + ["VDD", "source_mid"] * 4 + ["VDD", "reference_mid"]):
        below = ["VDD", "source_mid", "reference_mid"][:len(set(columns))]
        y = snap((sources or [tail])[-1].top + (ROW_GAP if sources else 2.0) + height_below(below))
        gates = ["VDD"] + ["pbias"] * 8 + ["VDD" if columns[-1] == "VDD" else "pbias"]
        sources.append(Row(cell, "pfet_01v8_lvt", x0, y, 2.0, 4.0, [(columns, gates)], below,
                           ["pbias", "VDD"]))
    below = ["source_mid", "vtop", "reference_mid", "pbias"]
    y = snap(sources[-1].top + ROW_GAP + height_below(below))
    cascodes = Row(cell, "pfet_01v8_lvt", x0, y, 4.0, 1.0,
                   [(["source_mid", "vtop", "source_mid", "vtop", "source_mid"], ["pcasc"] * 4),
                    (["reference_mid", "pbias"], ["pcasc"], 1.0, 1.0)], below, ["pcasc"])
    n_ring = [snap(p_ring[1] + 2.5), snap(cascodes.top + RING_MARGIN + 0.29)]

    # draw the input pair in a well of its own on tail
    # Two rows, D D A B A B D D over D D B A B A D D in units of two fingers:
    # every unit of either half is 2 to 5 fingers from its diffusion's end,
    # which one common-centroid row cannot give with two dummies a side.
    pairs = []
    for ref, feedback in (("stage1", "mirror"), ("mirror", "stage1")):
        units = [ref, feedback, ref, feedback]
        columns = ["tail"] * 3 + sum(([net, "tail"] for net in units), []) + ["tail"] * 2
        gate = {"stage1": "vref", "mirror": "vtop"}
        gates = ["tail"] * 2 + sum(([gate[net]] * 2 for net in units), []) + ["tail"] * 2
        below = ["tail", "stage1", "mirror"]
        y = snap((pairs[-1].top + ROW_GAP if pairs else n_ring[1] + 2.5 + 0.29 + RING_MARGIN)
                 + height_below(below))
        pairs.append(Row(cell, "pfet_01v8_lvt", x0, y, 10.0, 2.0, [(columns, gates)], below,
                         ["vref", "vtop", "tail"]))
    pair_ring = [snap(n_ring[1] + 2.5), snap(pairs[-1].top + RING_MARGIN + 0.29)]

    # ring the three groups, with a tap across the VDD well for latch-up
    rows = [outputs, load, tail, *sources, cascodes, *pairs]
    west = snap(x0 - RING_MARGIN - 1.5)
    east = snap(max(row.right for row in rows) + RING_MARGIN + 0.29)
    guard_ring(cell, "p", west, p_ring[0], east, p_ring[1])
    guard_ring(cell, "n", west, n_ring[0], east, n_ring[1])
    tap_strip(cell, "n", west + TAP_WIDTH, tail.top + 0.855, east - TAP_WIDTH, tail.top + 1.145,
              margin=0.2)
    guard_ring(cell, "n", west, pair_ring[0], east, pair_ring[1])

    # place the metal 3 trunks east of the rings, vtop nearest the Miller capacitor
    names = ["vtop", "tail", "vref", "mirror", "stage1", "source_mid", "reference_mid", "pbias",
             "pcasc", "ptail"]
    trunk_x = {net: snap(east + 1.5 + k * TRUNK_PITCH) for k, net in enumerate(names)}
    trunk_ys = {net: [] for net in names}

    # run the tracks, supplies and the pair's well to their rings and signals to the trunks
    ring_x = snap(west + 0.145)
    ports = {"VSS": outputs, "nbias": outputs, "VDD": tail, "vref": pairs[0]}
    for row in rows:
        for net in row.nets():
            start = row.left - 1.0 if ports.get(net) is row else None
            if net in ("VSS", "VDD") or (net == "tail" and row in pairs):
                start = ring_x - 0.2
                for y in row.tracks(net):
                    via(cell, ring_x, y)
            end = None
            if net in trunk_x:
                end = trunk_x[net] + 0.2
                for y in row.tracks(net):
                    via(cell, trunk_x[net], y, "met2", "met3")
                    trunk_ys[net].append(y)
            row.run(cell, net, start, end)

    # place the cascode bias resistor east of the trunks, three strips in series
    strip_x = snap(trunk_x["ptail"] + 0.25 + 1.5 + 0.65 + 0.175)
    pbias_end, pcasc_end = poly_resistor(cell, strip_x, snap(p_ring[0] + 3.0 + 2.73 + 47.35 / 2),
                                         47.35, 0.35, 3)
    for net, (x, y) in (("pbias", pbias_end), ("pcasc", pcasc_end)):
        via(cell, x, y)
        wire(cell, "met2", trunk_x[net] - 0.2, y, x, y, TRACK_WIDTH)
        via(cell, trunk_x[net], y, "met2", "met3")
        trunk_ys[net].append(y)

    # place the nulling resistor above it and join its stage1 end to the trunk
    stage1_end, miller_end = poly_resistor(cell, snap(strip_x + 0.83),
                                           pairs[0].below["stage1"] + 8.0, 14.0)
    via(cell, *stage1_end)
    wire(cell, "met2", trunk_x["stage1"] - 0.2, stage1_end[1], stage1_end[0], stage1_end[1],
         TRACK_WIDTH)
    via(cell, trunk_x["stage1"], stage1_end[1], "met2", "met3")
    trunk_ys["stage1"].append(stage1_end[1])

    # stack the capacitors over the rings, the hold capacitors on one VDD plate
    # No metal 3 runs under them, and the hold plate's tap sits on the VDD ring.
    cap_x = snap(east - 1.0 - 32.0)
    caps = {"tail_hold": (p_ring[0] + 1.0, 20.0), "casc_hold": (p_ring[0] + 22.0, 20.0),
            "source_hold": (p_ring[0] + 43.0, 30.0), "miller": (p_ring[0] + 75.0, 32.0)}
    plates = {name: mim_cap(cell, cap_x + 32.0 - size, y, size, size)
              for name, (y, size) in caps.items()}
    rect(cell, "met3", cap_x + 1.8, p_ring[0] + 0.8, cap_x + 32.2, p_ring[0] + 73.2)
    tap_y = snap(n_ring[0] + 0.145)
    via(cell, cap_x, tap_y, "met1", "met3")
    wire(cell, "met3", cap_x, tap_y, cap_x + 2.0, tap_y, 0.5)

    # join the top plates to their trunks on metal 4
    for name, net in (("tail_hold", "ptail"), ("casc_hold", "pcasc"), ("source_hold", "pbias")):
        x, y = trunk_x[net], snap((plates[name][1] + plates[name][3]) / 2)
        via(cell, x, y, "met3", "met4")
        wire(cell, "met4", plates[name][2] - 1.0, y, x, y, 0.8)
        trunk_ys[net].append(y)
    via(cell, *miller_end, "met1", "met4")
    wire(cell, "met4", plates["miller"][2] - 1.0, miller_end[1], *miller_end, 0.8)

    # strap the Miller bottom plate to vtop below the sense tap
    strap_y = snap(caps["miller"][0] + 1.0)
    wire(cell, "met3", cap_x + 32.0, strap_y, trunk_x["vtop"], strap_y, 1.0)
    trunk_ys["vtop"].append(strap_y)

    # draw the trunks
    for net, x in trunk_x.items():
        wire(cell, "met3", x, min(trunk_ys[net]) - 0.1, x, max(trunk_ys[net]) + 0.1, TRUNK_WIDTH)

    # label the ports
    for net, row in ports.items():
        y = row.tracks(net)[0]
        port(cell, net, "met2", row.left - 1.0, y - TRACK_WIDTH / 2, row.left, y + TRACK_WIDTH / 2)

    # put the vtop pin where the lower pair row's feedback gates join the output trunk
    # The upper row's tap sits above it on a stub that carries no current, so
    # the sense point is the pin.
    sense_y = pairs[0].above["vtop"]
    port(cell, "vtop", "met3", trunk_x["vtop"] - 0.25, sense_y - 0.25, trunk_x["vtop"] + 0.25,
         sense_y + 0.25)
    # Count the trunk from the tap's centre to the pin's far edge.
    ohms = 0.25 / TRUNK_WIDTH * SHEET["met3"]
    print(f"ref_buffer: sense tap to pin {ohms:.3f} ohm, {ohms * STRING_CURRENT * 1e3:.5f} mV "
          f"at {STRING_CURRENT * 1e6:.1f} uA")

    # name the inner nets for probes
    for net in ("tail", "stage1", "mirror"):
        text = db.DText(net, db.DTrans(min(pairs[0].reach[net]), pairs[0].tracks(net)[0]))
        cell.shapes(layer("met2", TEXT_PURPOSE, layout)).insert(text)
    text = db.DText("miller", db.DTrans(*miller_end))
    cell.shapes(layer("met4", TEXT_PURPOSE, layout)).insert(text)
    return cell


def draw_comparator(target):
    cell = target.create_cell("comparator")
    comparator(cell)
    return cell


def main(folder):
    """Draw each cell in a layout of its own, so each GDS holds one top cell."""
    global _layout
    os.makedirs(folder, exist_ok=True)
    for name, draw in (("comparator", draw_comparator), ("ref_buffer", draw_ref_buffer)):
        _layout = None
        print(f"drawing {name}")
        top = draw(layout())
        path = os.path.join(folder, f"{name}.gds")
        layout().write(path)
        box = top.dbbox()
        print(f"wrote {path} ({box.width():.2f} x {box.height():.2f} um)")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/layout")

# ragtempsense_buffer layout

import sys

import klayout.db as db

import layers
from layers import (NWELL, DIFF, TAP, POLY, LICON, POLYRES, LI, MCON, MET1, MET2, MET3, MET4, CAPM,
                    VIA3, NSDM, PSDM, NPC, RPM, LVTN, BOUNDARY, CONTACT, LICON_PITCH, MCON_PITCH,
                    SD, ENDCAP, IMPLANT, WELL)


class Drawer(layers.Drawer):
    """The shared drawer with the buffer's own devices and wiring."""

    # transistors
    def mos(self, x, y, width, length, fingers, kind, lvt=False, gate_side="top"):
        """Fingers side by side in x from (x, y), W along y.

        Returns the met1 boxes of the source/drain strips, left to right, and of the gate bus.
        """
        pitch = length + SD
        x0, y0, x1, y1 = x, y, x + fingers * pitch + SD, y + width
        self.rect(DIFF, x0, y0, x1, y1)
        self.rect(PSDM if kind == "p" else NSDM, x0 - IMPLANT, y0 - IMPLANT, x1 + IMPLANT, y1 + IMPLANT)

        # draw the source and drain strips
        strips = []
        for i in range(fingers + 1):
            sx = x0 + i * pitch + 0.06
            self.cuts(LICON, sx, y0 + 0.1, sx + CONTACT, y1 - 0.1, CONTACT, LICON_PITCH)
            self.rect(LI, sx, y0, sx + CONTACT, y1)
            self.li_to_met1(sx, y0, sx + CONTACT, y1)
            strips.append(db.DBox(sx - 0.03, y0, sx + CONTACT + 0.03, y1))

        # draw the gates, heads beyond the diffusion
        short = length < CONTACT + 0.16
        gap = 0.3 if short else 0.235 if kind == "p" else 0.19
        reach = gap + CONTACT + 0.08
        if gate_side == "top":
            head0, head1 = y1 + gap, y1 + gap + CONTACT
            poly0, poly1 = y0 - ENDCAP, y1 + reach
            outward = (0.03, 0.09)
        else:
            head0, head1 = y0 - gap - CONTACT, y0 - gap
            poly0, poly1 = y0 - reach, y1 + ENDCAP
            outward = (0.09, 0.03)
        for i in range(fingers):
            gx0 = x0 + SD + i * pitch
            self.rect(POLY, gx0, poly0, gx0 + length, poly1)

        # give a gate narrower than a contact a poly pad of its own
        if short:
            middle = x0 + SD + length / 2
            self.rect(POLY, middle - 0.165, head0 - 0.08, middle + 0.165, head1 + 0.08)
            self.rect(LICON, middle - 0.085, head0, middle + 0.085, head1)
            self.rect(NPC, middle - 0.185, head0 - 0.1, middle + 0.185, head1 + 0.1)
            self.rect(LI, middle - 0.085, head0 - 0.1, middle + 0.085, head1 + 0.1)
            self.rect(MCON, middle - 0.085, head0, middle + 0.085, head1)
            gate = self.rect(MET1, middle - 0.165, head0 - outward[0], middle + 0.165, head1 + outward[1])
        else:
            bus0, bus1 = x0 + SD, x1 - SD
            for i in range(fingers):
                gx0 = x0 + SD + i * pitch
                self.cuts(LICON, gx0 + 0.08, head0, gx0 + length - 0.08, head1, CONTACT, LICON_PITCH)
            self.rect(NPC, bus0 - 0.05, head0 - 0.1, bus1 + 0.05, head1 + 0.1)
            self.rect(LI, bus0, head0, bus1, head1)
            self.cuts(MCON, bus0 + 0.06, head0, bus1 - 0.06, head1, CONTACT, MCON_PITCH)
            gate = self.rect(MET1, bus0, head0 - 0.03, bus1, head1 + 0.03)
        if lvt:
            self.rect(LVTN, x0 + SD - 0.18, poly0 - 0.18, x1 - SD + 0.18, poly1 + 0.18)
        return strips, gate

    # taps
    def tap_strip(self, x0, y0, x1, y1, kind, metal=True):
        """A tap with li1 over it, and met1 where metal is set; kind n is an n-well tap."""
        self.rect(TAP, x0, y0, x1, y1)
        self.rect(NSDM if kind == "n" else PSDM, x0 - IMPLANT, y0 - IMPLANT, x1 + IMPLANT, y1 + IMPLANT)
        self.cuts(LICON, x0 + 0.12, y0 + 0.12, x1 - 0.12, y1 - 0.12, CONTACT, LICON_PITCH)
        self.rect(LI, x0, y0, x1, y1)
        if metal:
            self.cuts(MCON, x0 + 0.06, y0 + 0.06, x1 - 0.06, y1 - 0.06, CONTACT, MCON_PITCH)
            self.rect(MET1, x0, y0, x1, y1)

    def ring(self, x0, y0, x1, y1, kind, bare=(), width=0.5):
        """Guard ring of four tap strips; the sides named in bare stay without met1 so that met1 can cross."""
        self.tap_strip(x0, y0, x1, y0 + width, kind, "bottom" not in bare)
        self.tap_strip(x0, y1 - width, x1, y1, kind, "top" not in bare)
        self.tap_strip(x0, y0 + width, x0 + width, y1 - width, kind, "left" not in bare)
        self.tap_strip(x1 - width, y0 + width, x1, y1 - width, kind, "right" not in bare)
        if kind == "n":
            self.rect(NWELL, x0 - WELL, y0 - WELL, x1 + WELL, y1 + WELL)

    # resistors
    def res_high_po(self, x, y, length, width=0.69):
        """res_high_po strip along x from (x, y); returns the met1 boxes of its left and right heads."""
        head = 2.08
        total = length + 2 * head
        self.rect(POLY, x, y, x + total, y + width)
        self.rect(POLYRES, x + head, y, x + total - head, y + width)
        middle = y + width / 2
        heads = []
        for c0 in (0.08, total - 2.08):
            self.rect(LICON, x + c0, middle - 0.095, x + c0 + 2.0, middle + 0.095)
            self.rect(LI, x + c0 - 0.08, y, x + c0 + 2.08, y + width)
            for k in range(6):
                u = x + c0 + 0.075 + k * MCON_PITCH
                self.rect(MCON, u, middle - 0.265, u + CONTACT, middle - 0.095)
                self.rect(MCON, u, middle + 0.095, u + CONTACT, middle + 0.265)
            heads.append(self.rect(MET1, x + c0 - 0.08, y, x + c0 + 2.08, y + width))
        return heads

    # wiring
    def hwire(self, layer, x0, x1, y, width=0.32):
        return self.rect(layer, x0, y - width / 2, x1, y + width / 2)

    def vwire(self, layer, x, y0, y1, width=0.32):
        return self.rect(layer, x - width / 2, y0, x + width / 2, y1)

    def via12(self, x, y):
        self.via1(x - 0.16, y - 0.16, x + 0.16, y + 0.16)

    def via23(self, x, y):
        self.via2(x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def via34(self, x, y):
        self.via3(x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def centre(box):
    return (box.left + box.right) / 2


# floorplan, in um
RING = 0.5
TRACK_PITCH = 0.7
GAP = 1.0
SWITCH_GAP = 1.2
WIDTH = 48.0

# NMOS bias row, gates below: name, W, L, fingers, lvt, strip nets, gate net
BIAS_ROW = [
    ("XMSB", 4.5, 1.0, 6, False, ("VSS", "OUT") * 3 + ("VSS",), "BSW"),
    ("XMTB", 4.5, 1.0, 2, False, ("VSS", "TAIL", "VSS"), "BSW"),
    ("XMTA", 3.0, 1.0, 1, False, ("VSS", "TAIL"), "IB"),
    ("XMREF", 4.0, 1.0, 1, False, ("VSS", "IB"), "IB"),
    ("XMSA", 4.5, 1.0, 2, False, ("VSS", "OUT", "VSS"), "IB"),
    ("XSWB", 1.0, 0.15, 1, True, ("IB", "BSW"), "LPB"),
    ("XSWL", 1.0, 0.15, 1, False, ("BSW", "VSS"), "LP"),
    ("XINVN", 0.5, 0.15, 1, False, ("LPB", "VSS"), "LP"),
    ("XSWZ", 4.0, 0.15, 1, True, ("ZB", "OUT"), "LPB"),
]
BIAS_CHANNEL = ("VSS", "TAIL", "IB", "BSW", "LPB", "LP", "OUT", "ZB", "INN", "INP")

# input quad: A is XM1 (STG1, gate INP), B is XM2 (DIO, gate INN)
QUAD_ROWS = (("XM1A", "XM2A"), ("XM2B", "XM1B"))
QUAD_W = 5.0
QUAD_L = 1.0
QUAD_FINGERS = 4
QUAD_GAP = 0.8
QUAD_ROW_GAP = 0.8

# PMOS row, gates above: name, W, L, fingers, strip nets, gate net
PMOS_ROW = [
    ("XINVP", 1.0, 0.15, 1, ("VDD", "LPB"), "LP"),
    ("XM3_XM4", 6.0, 0.5, 2, ("DIO", "VDD", "STG1"), "DIO"),
    ("XM5", 6.0, 0.5, 6, ("VDD", "OUT") * 3 + ("VDD",), "STG1"),
]
UPPER_CHANNEL = ("INP", "INN", "OUT", "STG1", "DIO", "LPB", "LP", "VDD")

# met3 trunks: the quad's own nets straight over it, the rest right of it
QUAD_TRUNK_X = {"DIO": 4.7, "STG1": 7.2, "TAIL": 13.9}
TRUNK_X = {"OUT": 19.0, "LP": 20.0, "INP": 21.0, "LPB": 22.0, "INN": 23.0}

# zero resistor: fifteen 11 um segments, RZA the first five, a dummy strip at each end
SEGMENT = 11.0
SEGMENTS = 15
RES_X = 31.8
RES_Y = 1.3
RES_PITCH = 1.5

# Miller capacitor
CAP_SIDE = 15.0
CAP_X = 32.0


def draw_bias_row(d, tracks, reach):
    """The mirror outputs and switches, each strip and gate raised to its channel track."""
    x, y = 1.5, 2.0
    gates = []
    for name, width, length, fingers, lvt, nets, gate_net in BIAS_ROW:
        strips, gate = d.mos(x, y, width, length, fingers, "n", lvt=lvt, gate_side="bottom")
        for strip, net in zip(strips, nets):
            level = tracks[net]
            d.rect(MET1, strip.left, strip.top, strip.right, level + 0.16)
            d.via1(strip.left, level - 0.16, strip.right, level + 0.16)
            reach[net].append(centre(strip))
        gates.append((gate_net, gate))
        x = strips[-1].right + 0.03 + (GAP if length >= 0.5 else SWITCH_GAP)

    # join neighbours on one gate line below the row and rise in the gap after the first
    groups = []
    for net, gate in gates:
        if groups and groups[-1][0] == net:
            groups[-1][1].append(gate)
        else:
            groups.append((net, [gate]))
    for net, group in groups:
        first, last = group[0], group[-1]
        if len(group) > 1:
            rx = (group[0].right + group[1].left) / 2
        else:
            rx = first.left - 0.8
        d.rect(MET1, min(rx - 0.16, first.left), first.bottom, last.right, first.top)
        d.vwire(MET1, rx, first.bottom, tracks[net] + 0.16)
        d.via12(rx, tracks[net])
        reach[net].append(rx)


def draw_quad(d, y, lower_tracks, upper_tracks, lower_reach, upper_reach):
    """Two rows of dummy, unit, unit, dummy; sources joined between rows, drains on tracks over each row."""
    unit_span = QUAD_FINGERS * (QUAD_L + SD) + SD
    dummy_span = QUAD_L + 2 * SD
    x_start = 1.5
    rows = []
    for j, (first, second) in enumerate(QUAD_ROWS):
        row_y = y + j * (QUAD_W + QUAD_ROW_GAP)
        side = "bottom" if j == 0 else "top"
        cx = x_start
        cells = []
        for name in ("dummy", first, second, "dummy"):
            if name == "dummy":
                strips, gate = d.mos(cx, row_y, QUAD_W, QUAD_L, 1, "n", gate_side=side)
                cx += dummy_span + QUAD_GAP
            else:
                strips, gate = d.mos(cx, row_y, QUAD_W, QUAD_L, QUAD_FINGERS, "n", gate_side=side)
                cx += unit_span + QUAD_GAP
            cells.append((name, strips, gate))
        rows.append({"y": row_y, "cells": cells})
    right = cx - QUAD_GAP
    top = y + 2 * QUAD_W + QUAD_ROW_GAP
    d.rect(LVTN, x_start + SD - 0.18, y - 0.62, right - SD + 0.18, top + 0.62)

    # tie each dummy's gate to its strips
    for j, row in enumerate(rows):
        for name, strips, gate in row["cells"]:
            if name != "dummy":
                continue
            source, drain = strips
            if j == 0:
                d.rect(MET1, source.left, gate.bottom, gate.left + 0.31, source.bottom + 0.3)
                d.rect(MET1, gate.right - 0.31, gate.bottom, drain.right, drain.bottom + 0.3)
            else:
                d.rect(MET1, source.left, source.top - 0.3, gate.left + 0.31, gate.top)
                d.rect(MET1, gate.right - 0.31, drain.top - 0.3, drain.right, gate.top)

    # join sources and dummies across the row gap
    lower, upper = rows
    for (name, strips, _), (_, strips_up, _) in zip(lower["cells"], upper["cells"]):
        step = 1 if name == "dummy" else 2
        for k in range(0, len(strips), step):
            d.rect(MET1, strips[k].left, strips[k].top, strips[k].right, strips_up[k].bottom)

    # land the strips on tracks over each row, dummies on VSS in the lower row
    drain_net = {"XM1A": "STG1", "XM1B": "STG1", "XM2A": "DIO", "XM2B": "DIO"}
    gate_net = {"XM1A": "INP", "XM1B": "INP", "XM2A": "INN", "XM2B": "INN"}
    levels = [{"VSS": 0.7, "TAIL": 1.7, "STG1": 2.7, "DIO": 3.7}, {"STG1": 2.3, "DIO": 1.3}]
    for j, row in enumerate(rows):
        spans = {net: [QUAD_TRUNK_X.get(net, RING / 2)] for net in levels[j]}
        for name, strips, gate in row["cells"]:
            if name == "dummy":
                if j == 0:
                    level = row["y"] + levels[0]["VSS"]
                    for strip in strips:
                        d.via1(strip.left, level - 0.16, strip.right, level + 0.16)
                        spans["VSS"].append(centre(strip))
                continue
            for k, strip in enumerate(strips):
                net = "TAIL" if k % 2 == 0 else drain_net[name]
                if net in levels[j]:
                    level = row["y"] + levels[j][net]
                    d.via1(strip.left, level - 0.16, strip.right, level + 0.16)
                    spans[net].append(centre(strip))

            # run the gate stub into the channel
            tracks, reach = (lower_tracks, lower_reach) if j == 0 else (upper_tracks, upper_reach)
            net = gate_net[name]
            sx = centre(gate) - 1.0
            if j == 0:
                d.vwire(MET1, sx, tracks[net] - 0.16, gate.top)
            else:
                d.vwire(MET1, sx, gate.bottom, tracks[net] + 0.16)
            d.via12(sx, tracks[net])
            reach[net].append(sx)

        # run each track between the ends of what it joins
        for net, xs in spans.items():
            level = row["y"] + levels[j][net]
            d.hwire(MET2, min(xs) - 0.16, max(xs) + 0.16, level)
            if net == "VSS":
                d.via12(RING / 2, level)
            else:
                d.via23(QUAD_TRUNK_X[net], level)
    return {(j, net): rows[j]["y"] + offset for j in range(2) for net, offset in levels[j].items()}


def draw_pmos(d, y, tracks, reach):
    """The load, output device and inverter in one n-well; strips and gates lowered to the channel."""
    x = 2.0
    for name, width, length, fingers, nets, gate_net in PMOS_ROW:
        strips, gate = d.mos(x, y, width, length, fingers, "p", gate_side="top")
        for strip, net in zip(strips, nets):
            level = tracks[net]
            d.rect(MET1, strip.left, level - 0.16, strip.right, strip.bottom)
            d.via1(strip.left, level - 0.16, strip.right, level + 0.16)
            reach[net].append(centre(strip))
        rx = x - SWITCH_GAP / 2 - (0.15 if name == "XINVP" else 0.0)
        d.rect(MET1, rx - 0.16, gate.bottom, gate.right, gate.top)
        d.vwire(MET1, rx, tracks[gate_net] - 0.16, gate.top)
        d.via12(rx, tracks[gate_net])
        reach[gate_net].append(rx)
        x = strips[-1].right + 0.03 + SWITCH_GAP
    return y + max(row[1] for row in PMOS_ROW), x - SWITCH_GAP


def draw_resistor(d, out_level, zb_level, ring_top):
    """Zero resistor chain with a dummy strip at each end; returns the ZA head."""
    strips = SEGMENTS + 2
    heads = [d.res_high_po(RES_X, RES_Y + j * RES_PITCH, SEGMENT) for j in range(strips)]
    total = SEGMENT + 2 * 2.08
    top = RES_Y + (strips - 1) * RES_PITCH + 0.69
    d.rect(RPM, RES_X - 0.29, RES_Y - 0.2, RES_X + total + 0.29, top + 0.2)
    d.rect(NPC, RES_X - 0.095, RES_Y - 0.095, RES_X + total + 0.095, top + 0.095)
    d.rect(PSDM, RES_X - 0.3, RING, WIDTH - RING, ring_top - RING)

    # join the segments in series, ZA at the top right and OUT at the lower left
    def join(a, b):
        d.rect(MET1, a.left, min(a.bottom, b.bottom), a.right, max(a.top, b.top))

    for j in range(2, SEGMENTS + 1):
        side = 0 if (SEGMENTS - j) % 2 == 0 else 1
        join(heads[j][side], heads[j - 1][side])

    # tie the dummy strips to the ring
    for head in heads[0]:
        d.rect(MET1, head.left, RING / 2, head.right, head.top)
    for head in heads[-1]:
        d.rect(MET1, head.left, head.bottom, head.right, top + 1.0)

    # take OUT and ZB to their tracks
    out_head = heads[1][0]
    zb_head = heads[SEGMENTS - 5][0]
    wx = out_head.left + 0.5
    d.rect(MET2, wx - 0.16, out_head.bottom, wx + 0.16, out_level + 0.16)
    d.via12(wx, centre_y(out_head))
    d.rect(MET2, wx - 0.16, zb_level - 0.16, wx + 0.16, zb_head.top)
    d.via12(wx, centre_y(zb_head))
    return heads[SEGMENTS][1], wx, top


def centre_y(box):
    return (box.bottom + box.top) / 2


def draw_cap(d, y, stg1_x, stg1_level, za_head):
    """MIM capacitor, top plate to the STG1 trunk on met4, bottom plate down to ZA."""
    x0, y0 = CAP_X, y
    x1, y1 = x0 + CAP_SIDE, y0 + CAP_SIDE
    d.rect(CAPM, x0, y0, x1, y1)
    d.rect(MET3, x0 - 0.3, y0 - 0.3, x1 + 0.3, y1 + 0.3)
    d.cuts(VIA3, x0 + 0.3, y0 + 0.3, x1 - 0.3, y1 - 0.3, 0.2, 0.4)
    d.rect(MET4, x0 + 0.1, y0 + 0.1, x1 - 0.1, y1 - 0.1)

    # join the top plate to the STG1 trunk
    d.hwire(MET4, stg1_x - 0.2, x0 + 0.5, stg1_level, 0.4)
    d.via34(stg1_x, stg1_level)

    # drop the bottom plate to the first segment's head
    zx = za_head.right - 0.6
    zy = centre_y(za_head)
    d.rect(MET3, zx - 0.3, zy + 0.6, zx + 0.3, y0 - 0.3)
    d.via12(zx, zy)
    d.rect(MET2, zx - 0.2, zy - 0.16, zx + 0.2, zy + 1.0)
    d.via23(zx, zy + 0.8)
    return y1 + 0.3


def draw_buffer(layout):
    top = layout.create_cell("ragtempsense_buffer")
    d = Drawer(layout, top)
    lower_reach = {net: [] for net in BIAS_CHANNEL}
    upper_reach = {net: [] for net in UPPER_CHANNEL}

    # draw the bias row, its channel and the quad
    row_top = 2.0 + max(row[1] for row in BIAS_ROW)
    lower = {net: row_top + 0.9 + k * TRACK_PITCH for k, net in enumerate(BIAS_CHANNEL)}
    draw_bias_row(d, lower, lower_reach)
    quad_y = lower[BIAS_CHANNEL[-1]] + 1.3
    quad_top = quad_y + 2 * QUAD_W + QUAD_ROW_GAP
    res_top = RES_Y + (SEGMENTS + 1) * RES_PITCH + 0.69
    ring_top = max(quad_top + 1.5, res_top + 1.3)
    upper = {net: ring_top + 0.8 + k * TRACK_PITCH for k, net in enumerate(UPPER_CHANNEL)}
    quad_levels = draw_quad(d, quad_y, lower, upper, lower_reach, upper_reach)

    # ring the NMOS devices and the resistor with p+
    # The top side carries met1 over the resistor only, so that gate stubs can cross it on met1.
    d.tap_strip(0, 0, WIDTH, RING, "p")
    d.tap_strip(0, RING, RING, ring_top - RING, "p")
    d.tap_strip(WIDTH - RING, RING, WIDTH, ring_top - RING, "p")
    d.tap_strip(0, ring_top - RING, RES_X - 0.8, ring_top, "p", metal=False)
    d.tap_strip(RES_X - 0.8, ring_top - RING, WIDTH, ring_top, "p")

    # draw the PMOS row in its n-well
    well_y = upper[UPPER_CHANNEL[-1]] + 0.8
    pmos_y = well_y + RING + 0.9
    pmos_top, pmos_right = draw_pmos(d, pmos_y, upper, upper_reach)
    well_top = pmos_top + 1.2
    d.ring(0, well_y, pmos_right + 1.0 + RING, well_top, "n", bare=("bottom",))
    d.vwire(MET1, RING / 2, upper["VDD"] - 0.16, well_y + RING + 0.3, RING)
    d.via12(RING / 2, upper["VDD"])
    upper_reach["VDD"].append(RING / 2)
    lower_reach["VSS"].append(RING / 2)
    d.via12(RING / 2, lower["VSS"])

    # run the quad trunks, TAIL down and DIO and STG1 up
    spans = {"TAIL": [lower["TAIL"], quad_levels[(0, "TAIL")]],
             "DIO": [quad_levels[(0, "DIO")], quad_levels[(1, "DIO")], upper["DIO"]],
             "STG1": [quad_levels[(0, "STG1")], quad_levels[(1, "STG1")], upper["STG1"]]}
    stg1_top = upper["STG1"] + 0.8
    spans["STG1"].append(stg1_top)
    for net, levels in spans.items():
        tx = QUAD_TRUNK_X[net]
        d.vwire(MET3, tx, min(levels) - 0.2, max(levels) + 0.2, 0.4)
        channel, reach = (lower, lower_reach) if net == "TAIL" else (upper, upper_reach)
        d.via23(tx, channel[net])
        reach[net].append(tx)

    # place the resistor and capacitor
    za_head, wire_x, _ = draw_resistor(d, lower["OUT"], lower["ZB"], ring_top)
    lower_reach["OUT"].append(wire_x)
    lower_reach["ZB"].append(wire_x)
    cap_top = draw_cap(d, ring_top + 1.0, QUAD_TRUNK_X["STG1"], stg1_top, za_head)
    height = max(cap_top, well_top + WELL) + 0.5

    # join the two channels right of the quad
    for net, tx in TRUNK_X.items():
        d.vwire(MET3, tx, lower[net] - 0.2, upper[net] + 0.2, 0.4)
        for channel, reach in ((lower, lower_reach), (upper, upper_reach)):
            d.via23(tx, channel[net])
            reach[net].append(tx)

    # run each channel track between its ends
    for channel, reach in ((lower, lower_reach), (upper, upper_reach)):
        for net, level in channel.items():
            if reach[net]:
                d.hwire(MET2, min(reach[net]) - 0.16, max(reach[net]) + 0.16, level)

    # label the ports
    for net in ("INP", "INN", "OUT", "LP"):
        d.label(net, MET3, TRUNK_X[net], (lower[net] + upper[net]) / 2)
    d.label("IB", MET2, TRUNK_X["LPB"] + 0.5, lower["IB"])
    d.label("VSS", MET1, RING / 2, lower["VSS"] - 2.0)
    d.label("VDD", MET1, RING / 2, (well_y + well_top) / 2)
    d.rect(BOUNDARY, 0, 0, WIDTH, height)
    return top


def main():
    if len(sys.argv) != 2:
        print("usage: ragtempsense_buffer.py OUT.gds")
        return 2
    layout = db.Layout()
    layout.dbu = 0.001
    print("ragtempsense_buffer: drawing")
    cell = draw_buffer(layout)
    layout.write(sys.argv[1])
    box = cell.dbbox()
    print(f"ragtempsense_buffer: {box.width():.2f} um by {box.height():.2f} um, "
          f"{box.width() * box.height():.0f} um2, wrote {sys.argv[1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

# ragtempsense_core layout

import sys

import klayout.db as db

import layers
from layers import (NWELL, DIFF, TAP, POLY, LICON, POLYRES, LI, MCON, MET1, VIA1, MET2, VIA2,
                    MET3, VIA3, MET4, CAPM, NSDM, PSDM, NPC, RPM, LVTN, BOUNDARY, CONTACT,
                    LICON_PITCH, MCON_PITCH, SD, ENDCAP, IMPLANT, WELL, snap, box, grow_to)


class Drawer(layers.Drawer):
    """The shared drawer with the core's own transistors, taps and resistors."""

    # transistors
    def mos(self, x, y, width, length, fingers, kind, lvt=False, gate_side="top", well=True):
        """Fingers side by side in x, sharing diffusion; W runs in y from y.

        Returns the met1 boxes of the source/drain strips (left to right) and of the gate bus.
        """
        pitch = length + SD
        total = fingers * pitch + SD
        x0, y0, x1, y1 = x, y, x + total, y + width
        self.rect(DIFF, x0, y0, x1, y1)
        self.rect(PSDM if kind == "p" else NSDM, x0 - IMPLANT, y0 - IMPLANT, x1 + IMPLANT, y1 + IMPLANT)
        if kind == "p" and well:
            self.rect(NWELL, x0 - WELL, y0 - WELL, x1 + WELL, y1 + WELL)

        # source and drain strips
        strips = []
        for i in range(fingers + 1):
            sx = x0 + i * pitch + 0.06
            self.cuts(LICON, sx, y0 + 0.1, sx + CONTACT, y1 - 0.1, CONTACT, LICON_PITCH)
            self.rect(LI, sx, y0, sx + CONTACT, y1)
            self.li_to_met1(sx, y0, sx + CONTACT, y1)
            strips.append(db.DBox(sx - 0.03, y0, sx + CONTACT + 0.03, y1))

        # gates, heads and bus
        gap = 0.235 if kind == "p" else 0.19
        reach = gap + CONTACT + 0.08
        if gate_side == "top":
            head0, head1 = y1 + gap, y1 + gap + CONTACT
            poly0, poly1 = y0 - ENDCAP, y1 + reach
        else:
            head0, head1 = y0 - gap - CONTACT, y0 - gap
            poly0, poly1 = y0 - reach, y1 + ENDCAP
        bus_x0, bus_x1 = x0 + SD, x1 - SD
        short = length < CONTACT + 0.16
        for i in range(fingers):
            gx0 = x0 + SD + i * pitch
            gx1 = gx0 + length
            self.rect(POLY, gx0, poly0, gx1, poly1)
            if not short:
                self.cuts(LICON, gx0 + 0.08, head0, gx1 - 0.08, head1, CONTACT, LICON_PITCH)
                self.rect(NPC, gx0 - 0.1 + 0.05, head0 - 0.1, gx1 + 0.1 - 0.05, head1 + 0.1)
        # a gate narrower than a contact and its enclosure is contacted on a poly strap across the fingers
        if short:
            self.rect(POLY, bus_x0 - 0.06, head0 - 0.08, bus_x1 + 0.06, head1 + 0.08)
            self.cuts(LICON, bus_x0 + 0.08, head0, bus_x1 - 0.08, head1, CONTACT, LICON_PITCH)
            self.rect(NPC, bus_x0 - 0.1, head0 - 0.18, bus_x1 + 0.1, head1 + 0.18)
        # the gate bus joins every head on li1, with mcons along it
        self.rect(LI, bus_x0, head0, bus_x1, head1)
        self.cuts(MCON, bus_x0 + 0.06, head0, bus_x1 - 0.06, head1, CONTACT, MCON_PITCH)
        gate = self.rect(MET1, bus_x0, head0 - 0.03, bus_x1, head1 + 0.03)
        if fingers > 1:
            self.rect(NPC, bus_x0 - 0.05, head0 - 0.1, bus_x1 + 0.05, head1 + 0.1)
        if lvt:
            self.rect(LVTN, x0 + SD - 0.18, poly0 - 0.18, x1 - SD + 0.18, poly1 + 0.18)
        return strips, gate

    # taps and rings
    def tap_strip(self, x0, y0, x1, y1, kind):
        """A tap with li1 and met1 over it; kind n is an n-well tap."""
        self.rect(TAP, x0, y0, x1, y1)
        self.rect(NSDM if kind == "n" else PSDM, x0 - IMPLANT, y0 - IMPLANT, x1 + IMPLANT, y1 + IMPLANT)
        if kind == "n":
            self.rect(NWELL, x0 - WELL, y0 - WELL, x1 + WELL, y1 + WELL)
        inset = 0.12
        self.cuts(LICON, x0 + inset, y0 + inset, x1 - inset, y1 - inset, CONTACT, LICON_PITCH)
        self.rect(LI, x0, y0, x1, y1)
        self.cuts(MCON, x0 + 0.06, y0 + 0.06, x1 - 0.06, y1 - 0.06, CONTACT, MCON_PITCH)
        self.rect(MET1, x0, y0, x1, y1)

    def ring(self, x0, y0, x1, y1, kind, width=0.5):
        """Guard ring of four tap strips, outer edge on the box."""
        self.tap_strip(x0, y0, x1, y0 + width, kind)
        self.tap_strip(x0, y1 - width, x1, y1, kind)
        self.tap_strip(x0, y0 + width, x0 + width, y1 - width, kind)
        self.tap_strip(x1 - width, y0 + width, x1, y1 - width, kind)
        if kind == "n":
            self.rect(NWELL, x0 - WELL, y0 - WELL, x1 + WELL, y1 + WELL)

    # resistors
    def res_high_po(self, x, y, length, width=0.69, horizontal=False):
        """res_high_po strip from (x, y), along y or along x; returns the met1 boxes of both heads."""
        head = 2.08
        total = length + 2 * head

        def put(layer, u0, v0, u1, v1):
            # u runs across the strip, v along it
            if horizontal:
                return self.rect(layer, x + v0, y + u0, x + v1, y + u1)
            return self.rect(layer, x + u0, y + v0, x + u1, y + v1)

        put(POLY, 0, 0, width, total)
        put(POLYRES, 0, head, width, total - head)
        heads = []
        middle = width / 2
        for c0 in (0.08, total - 2.08):
            put(LICON, middle - 0.095, c0, middle + 0.095, c0 + 2.0)
            put(LI, 0, c0 - 0.08, width, c0 + 2.08)
            for k in range(6):
                v = c0 + 0.075 + k * MCON_PITCH
                put(MCON, middle - 0.265, v, middle - 0.095, v + CONTACT)
                put(MCON, middle + 0.095, v, middle + 0.265, v + CONTACT)
            heads.append(put(MET1, 0, c0 - 0.08, width, c0 + 2.08))
        put(RPM, -0.29, -0.2, width + 0.29, total + 0.2)
        put(NPC, -0.095, -0.095, width + 0.095, total + 0.095)
        put(PSDM, -0.3, -0.3, width + 0.3, total + 0.3)
        return heads


# pnp array

PNP_CELL = "sky130_fd_pr__rf_pnp_05v5_W3p40L3p40"
PNP_PITCH = 6.7


def load_pnp(layout, gds):
    """Copy the kit's fixed pnp cell into the layout."""
    kit = db.Layout()
    kit.read(gds)
    source = kit.cell(PNP_CELL)
    target = layout.create_cell(PNP_CELL)
    target.copy_tree(source)
    return target


def draw_pnp(d, pnp, x, y):
    """5 x 5 pnp array with its p+ ring; returns the emitter stubs on top."""
    n = 5
    span = n * PNP_PITCH
    ring = 0.5
    ax, ay = x + ring - 0.13, y + ring - 0.13
    for i in range(n):
        for j in range(n):
            d.cell.insert(db.DCellInstArray(pnp.cell_index(), db.DTrans(ax + i * PNP_PITCH, ay + j * PNP_PITCH)))

    # merge the collector rings into one grid, with li1 over it up to the base rings
    inner = db.Region()
    li_holes = db.Region()
    for i in range(n):
        for j in range(n):
            cx, cy = ax + i * PNP_PITCH, ay + j * PNP_PITCH
            inner.insert(box(cx + 0.635, cy + 0.635, cx + 6.065, cy + 6.065))
            if 1 <= i <= 3 and 1 <= j <= 3:
                li_holes.insert(box(cx + 1.305, cy + 1.305, cx + 5.395, cy + 5.395))
    outer = box(ax + 0.13, ay + 0.13, ax + span - 0.13, ay + span - 0.13)
    d.region(TAP, db.Region(outer) - inner)
    # dummies keep no hole, so their emitters sit on VSS with base and collector
    d.region(LI, db.Region(outer) - li_holes)

    # p+ ring abutting the grid
    x0, y0 = ax + 0.13 - ring, ay + 0.13 - ring
    x1, y1 = ax + span - 0.13 + ring, ay + span - 0.13 + ring
    d.ring(x0, y0, x1, y1, "p", ring)

    # emitters: Q2 on a met2 ring, Q1 up on met3
    def centre(i, j):
        return ax + i * PNP_PITCH + 3.35, ay + j * PNP_PITCH + 3.35

    pad = 1.2
    for i in range(1, 4):
        for j in range(1, 4):
            cx, cy = centre(i, j)
            d.via1(cx - pad, cy - pad, cx + pad, cy + pad)
    c1x, c1y = centre(1, 1)
    c3x, c3y = centre(3, 3)
    band = 1.2
    d.rect(MET2, c1x - band, c1y - band, c3x + band, c1y + band)
    d.rect(MET2, c1x - band, c3y - band, c3x + band, c3y + band)
    d.rect(MET2, c1x - band, c1y - band, c1x + band, c3y + band)
    d.rect(MET2, c3x - band, c1y - band, c3x + band, c3y + band)
    qx, qy = centre(2, 2)
    d.via2(qx - 1.0, qy - 1.0, qx + 1.0, qy + 1.0)
    veb1 = d.rect(MET3, qx - 0.6, qy - 0.6, qx + 0.6, y1)
    veb2 = d.rect(MET2, c1x - 0.6, c3y, c1x + 0.6, y1)
    return {"VEB1": [veb1], "VEB2": [veb2], "bbox": db.DBox(x0, y0, x1, y1)}


# NMOS group and resistor

UNIT_W = 5.0
UNIT_L = 2.0
ROW_PITCH = 7.0
UNIT_GAP = 0.8
RES_PITCH = 1.5
RES_LENGTH = 35.5
RING = 0.5
WIDTH = 46.0
CHANNEL = ("VSS", "nmidref", "nmid1", "nmid2", "ngate", "pgate", "sgate", "kick", "vbn", "vbp", "SWAP", "swapb")
EXTERNAL = ("ngate", "pgate", "sgate", "kick", "vbn", "vbp", "SWAP", "swapb")


def draw_nmos(d, x, y):
    """The group inside its p+ ring; returns met3 stubs that reach the top edge."""
    x1 = x + WIDTH

    # resistor: dummy, four segments, dummy
    rx, ry = x + RING + 2.0, y + RING + 1.0
    heads = [d.res_high_po(rx, ry + k * RES_PITCH, RES_LENGTH, horizontal=True) for k in range(6)]
    res_top = ry + 5 * RES_PITCH + 0.69
    res_right = rx + RES_LENGTH + 2 * 2.08
    d.rect(RPM, rx - 0.29, ry - 0.2, res_right + 0.2, res_top + 0.29)
    d.rect(PSDM, rx - 0.3, ry - 0.3, res_right + 0.3, res_top + 0.3)
    d.rect(NPC, rx - 0.095, ry - 0.095, res_right + 0.095, res_top + 0.095)

    # series chain, ptat on the right of segment 1 and VSS on the right of segment 4
    def join(a, b):
        d.rect(MET1, a.left, a.bottom, b.right, b.top)

    join(heads[1][0], heads[2][0])
    join(heads[2][1], heads[3][1])
    join(heads[3][0], heads[4][0])
    for head in (heads[0][0], heads[5][0]):
        d.rect(MET1, x, head.bottom, head.right, head.top)
    for head in (heads[0][1], heads[4][1], heads[5][1]):
        d.rect(MET1, head.left, head.bottom, x1, head.top)
    ptat_head = heads[1][1]

    # pair block: three rows of dummy, three units of four fingers, dummy
    px = x + RING + 4.5
    py = res_top + 2.5
    unit_span = 4 * (UNIT_L + SD) + SD
    dummy_span = UNIT_L + 2 * SD
    rows = []
    for j in range(3):
        row_y = py + j * ROW_PITCH
        cx = px
        row = {"y": row_y, "units": [], "dummies": []}
        row["dummies"].append(d.mos(cx, row_y, UNIT_W, UNIT_L, 1, "n"))
        cx += dummy_span + UNIT_GAP
        for i in range(3):
            strips, gate = d.mos(cx, row_y, UNIT_W, UNIT_L, 4, "n")
            row["units"].append((strips, gate, "n1" if (i, j) == (1, 1) else "n2"))
            cx += unit_span + UNIT_GAP
        row["dummies"].append(d.mos(cx, row_y, UNIT_W, UNIT_L, 1, "n"))
        row["right"] = cx + dummy_span
        rows.append(row)
    block_left, block_right = px, rows[0]["right"]
    trunk_x = {"nmid2": block_left - 1.2, "nmid1": block_left - 2.2, "ngate": block_left - 3.2,
               "ptat": block_right + 1.2}

    # dummies: gate, source and drain on VSS through the ring
    for row in rows:
        for side, (strips, gate) in enumerate(row["dummies"]):
            d.rect(MET1, strips[0].left, strips[0].bottom, strips[-1].right, gate.top)
            middle = row["y"] + UNIT_W / 2
            if side == 0:
                d.rect(MET1, x, middle - 0.5, strips[0].right, middle + 0.5)
            else:
                d.rect(MET1, strips[-1].left, middle - 0.5, x1, middle + 0.5)

    # source and drain tracks over each row
    tracks = {}
    for j, row in enumerate(rows):
        row_y = row["y"]
        levels = {"ptat": row_y + 0.45, "nmid2": row_y + 1.45}
        if j == 1:
            levels.update({"VSS": row_y + 2.55, "nmid1": row_y + 3.55})
        for net, level in levels.items():
            if net == "ptat":
                left, right = block_left, trunk_x["ptat"] + 0.3
            elif net == "VSS":
                left, right = block_left, x1
            else:
                left, right = trunk_x[net] - 0.3, block_right
            tracks[(j, net)] = d.rect(MET2, left, level - 0.16, right, level + 0.16)
            if net == "VSS":
                d.via1(x1 - RING, level - 0.16, x1, level + 0.16)
        for strips, gate, kind in row["units"]:
            source, drain = ("VSS", "nmid1") if kind == "n1" else ("ptat", "nmid2")
            for k, strip in enumerate(strips):
                level = levels[source if k % 2 == 0 else drain]
                d.via1(strip.left, level - 0.16, strip.right, level + 0.16)

        # gate bus across the units, then on met2 over the dummy to the ngate trunk
        first, last = row["units"][0][1], row["units"][-1][1]
        d.rect(MET1, first.left, first.bottom, last.right, last.top)
        d.via1(first.left, first.bottom, first.left + 0.4, first.bottom + 0.32)
        gx = trunk_x["ngate"]
        d.rect(MET2, gx - 0.3, first.bottom, first.left + 0.4, first.bottom + 0.37)
        d.via2(gx - 0.3, first.bottom, gx + 0.3, first.bottom + 0.37)

    # substrate taps below and above the pair block, so no n-diffusion is far from a tap
    for tap_y in (py - 1.5, py + 2 * ROW_PITCH + UNIT_W + 0.95):
        d.tap_strip(x + RING, tap_y, x1 - RING, tap_y + 0.5, "p")

    # small devices above the pair block, gates below their diffusion
    s1_y = py + 3 * ROW_PITCH + 0.6
    channel_y = s1_y + UNIT_W + 0.6
    level = {net: channel_y + 0.3 + k * 0.7 for k, net in enumerate(CHANNEL)}
    channel_top = level[CHANNEL[-1]] + 0.3
    for net in CHANNEL:
        left = x if net == "VSS" else trunk_x["ngate"] - 0.3
        d.rect(MET2, left, level[net] - 0.16, x1, level[net] + 0.16)
    d.via1(x, level["VSS"] - 0.16, x + RING, level["VSS"] + 0.16)
    d.via1(x1 - RING, level["VSS"] - 0.16, x1, level["VSS"] + 0.16)

    def rise(box, net):
        """Extend a met1 strip up to its channel track and drop a via1 there."""
        d.rect(MET1, box.left, box.top, box.right, level[net] + 0.16)
        d.via1(box.left, level[net] - 0.16, box.right, level[net] + 0.16)

    def gate_riser(gate, net, side_x):
        d.rect(MET1, side_x - 0.15, gate.bottom, gate.left + 0.3, gate.top)
        d.rect(MET1, side_x - 0.15, gate.bottom, side_x + 0.15, level[net] + 0.16)
        d.via1(side_x - 0.15, level[net] - 0.16, side_x + 0.15, level[net] + 0.16)

    small = [
        # name, width, length, fingers, lvt, nets of the strips left to right, gate net
        ("XNC1", 5.0, 1.0, 2, True, ("ngate", "nmid1", "ngate"), "vbn"),
        ("XNC2", 5.0, 1.0, 2, True, ("pgate", "nmid2", "pgate"), "vbn"),
        ("XNC3", 5.0, 1.0, 2, True, ("sgate", "nmidref", "sgate"), "vbn"),
        ("XN3", 5.0, 2.0, 3, False, ("VSS", "nmidref", "VSS", "nmidref"), "ngate"),
        ("XSD", 2.0, 1.0, 1, False, ("VSS", "kick"), "ngate"),
        ("XSI", 1.0, 1.0, 1, False, ("VSS", "pgate"), "kick"),
        ("XSJ", 1.0, 1.0, 1, False, ("VSS", "sgate"), "kick"),
        ("XINVN", 0.5, 0.5, 1, False, ("VSS", "swapb"), "SWAP"),
    ]
    sx = block_left + 0.8
    for name, width, length, fingers, lvt, nets, gate_net in small:
        strips, gate = d.mos(sx, s1_y, width, length, fingers, "n", lvt=lvt, gate_side="bottom")
        for strip, net in zip(strips, nets):
            rise(strip, net)
        gate_riser(gate, gate_net, sx - 0.55)
        sx += fingers * (length + SD) + SD + 1.4

    # bias devices above the channel, gates on top
    s2_y = channel_top + 0.8
    bias = [("XNB", x + RING + 1.2, ("VSS", "vbn")), ("XNS", x + RING + 1.2 + 22.2, ("VSS", "vbp"))]
    for name, bx, nets in bias:
        strips, gate = d.mos(bx, s2_y, 0.42, 20.0, 1, "n", lvt=True, gate_side="top")
        for strip, net in zip(strips, nets):
            d.rect(MET1, strip.left, level[net] - 0.16, strip.right, strip.bottom)
            d.via1(strip.left, level[net] - 0.16, strip.right, level[net] + 0.16)
        if name == "XNB":
            d.rect(MET1, strips[1].left, strips[1].bottom, strips[1].right, gate.top)
            d.rect(MET1, gate.left, gate.bottom, strips[1].right, gate.top)
        else:
            riser = strips[0].left - 0.5
            d.rect(MET1, riser - 0.15, gate.bottom, gate.left + 0.3, gate.top)
            d.rect(MET1, riser - 0.15, level["vbn"] - 0.16, riser + 0.15, gate.top)
            d.via1(riser - 0.15, level["vbn"] - 0.16, riser + 0.15, level["vbn"] + 0.16)
    top = s2_y + 0.42 + 0.19 + 0.17 + 0.08 + 1.0

    # trunks from the pair block into the channel
    for net in ("nmid2", "nmid1", "ngate"):
        tx = trunk_x[net]
        ends = [tracks[(j, net)] for j in range(3) if (j, net) in tracks]
        for track in ends:
            d.via2(tx - 0.3, track.bottom, tx + 0.3, track.top)
        bottom = min(t.bottom for t in ends) if ends else py + UNIT_W
        d.rect(MET3, tx - 0.3, bottom, tx + 0.3, level[net] + 0.185)
        d.via2(tx - 0.3, level[net] - 0.16, tx + 0.3, level[net] + 0.16)

    # ptat trunk down to the resistor head
    tx = trunk_x["ptat"]
    for j in range(3):
        track = tracks[(j, "ptat")]
        d.via2(tx - 0.3, track.bottom, tx + 0.3, track.top)
    d.rect(MET3, tx - 0.3, ptat_head.bottom, tx + 0.3, tracks[(2, "ptat")].top)
    d.rect(MET1, ptat_head.left, ptat_head.bottom, tx + 0.3, ptat_head.top)
    d.via1(tx - 0.3, ptat_head.bottom, tx + 0.3, ptat_head.top)
    d.via2(tx - 0.3, ptat_head.bottom, tx + 0.3, ptat_head.top)
    ptat = db.DBox(tx - 0.3, ptat_head.top + 1.0, tx + 0.3, ptat_head.top + 2.0)

    # external nets up to the top edge on met3
    stubs = {}
    for k, net in enumerate(EXTERNAL):
        sx = x + 10.0 + 4.0 * k
        d.via2(sx - 0.3, level[net] - 0.16, sx + 0.3, level[net] + 0.16)
        stubs[net] = [d.rect(MET3, sx - 0.3, level[net] - 0.185, sx + 0.3, top)]

    d.ring(x, y, x1, top, "p", RING)
    stubs["ptat"] = [ptat]
    stubs["bbox"] = db.DBox(x, y, x1, top)
    return stubs


# PMOS group

# sensor mirror rows (A is XP3, B is XP4, R is XP8, d a dummy)
SENSOR_PATTERN = ["ABRBA", "BARAB", "ABdBA", "BARAB"]
SENSOR_NETS = {"A": "srca", "B": "srcb", "R": "pmidref"}

# loop mirror rows
LOOP_PATTERN = [
    ["pmid1", "pmid2", "pmidbuf", "pmidcmp"],
    ["pmidcmp", "pmidbuf", "pmid2", "pmid1"],
]

# array geometry in um
LONG = 20.0
FINGER = LONG + 2 * SD
COLUMN_GAP = 0.5
COLUMN_PITCH = FINGER + COLUMN_GAP
COLUMNS = 7
ROW_GAP = 1.4
RUNG = (0.65, 1.1)
SENSOR_WIDTH = 20.0
LOOP_WIDTH = 10.0
EDGE = 1.68
RING_INSET = 0.18

# heights above the group's lower edge
CASCODE_Y = 2.5
CASCODE_WIDTH = 4.0
LANDING = (7.4, 7.8)
LOOP_Y = 10.0
SENSOR_Y = LOOP_Y + 2 * (LOOP_WIDTH + ROW_GAP)

# track offsets within a row
SENSOR_TRACKS = {"VDD": 1.0, "srca": 6.0, "srcb": 10.0, "pmidref": 14.0}
SENSOR_TRACK = 0.6
LOOP_TRACKS = {"VDD": 0.8, "pmid1": 2.6, "pmid2": 4.4, "pmidbuf": 6.2, "pmidcmp": 8.0}
LOOP_TRACK = 0.5

# cascode row
CASCODES = [
    ("XPC1", 57.0, "pmid1", "ngate", 1),
    ("XPC2", 61.0, "pmid2", "pgate", 1),
    ("XPC5", 65.0, "pmidbuf", "IBUF", 1),
    ("XPC6", 69.0, "pmidcmp", "IBCMP", 1),
    ("XPC3", 130.0, "pmidq1", "VEB1", 2),
    ("XPC8", 134.0, "pmidref", "sgate", 1),
    ("XPC4", 137.5, "pmidq2", "VEB2", 2),
]
# drains that also feed a gate line above
RISING_DRAINS = ("pgate", "sgate")
VBP_STUB_X = 55.5
XPB_X = 76.0
XSU_X = 144.0


def centre(box):
    return box.center().x


def via1_on(drawer, box, y0, y1):
    drawer.via1(box.left, y0, box.right, y1)


def via1_at(drawer, x, box):
    drawer.via1(x - 0.16, box.bottom, x + 0.16, box.top)


def met2_column(drawer, x, y0, y1):
    return drawer.rect(MET2, x - 0.16, y0, x + 0.16, y1)


def via2_at(drawer, x, y0, y1):
    drawer.via2(x - 0.2, y0, x + 0.2, y1)


def tie_dummy(drawer, strips, gate):
    """Join source, gate and drain of a dummy finger on met1."""
    source, drain = strips[0], strips[-1]
    drawer.rect(MET1, source.left, source.top - 0.3, gate.left + 0.31, gate.top)
    drawer.rect(MET1, gate.right - 0.31, drain.top - 0.3, drain.right, gate.top)


def draw_rung(drawer, x0, y0, x1, y1):
    """n+ tap across the well between the sides of the guard ring."""
    drawer.rect(TAP, x0, y0, x1, y1)
    drawer.rect(NSDM, x0, y0 - IMPLANT, x1, y1 + IMPLANT)
    drawer.cuts(LICON, x0 + 0.3, y0 + 0.12, x1 - 0.3, y1 - 0.12, CONTACT, LICON_PITCH)
    drawer.rect(LI, x0, y0, x1, y1)
    drawer.cuts(MCON, x0 + 0.3, y0 + 0.06, x1 - 0.3, y1 - 0.06, CONTACT, MCON_PITCH)
    drawer.rect(MET1, x0, y0, x1, y1)


def draw_rows(drawer, x, y, rows, width, tracks, track, ring_x, trunks, gate_trunk, rungs):
    """Rows of single fingers; None marks a dummy.

    A tap rung runs above each of the first rungs rows, because the
    middle fingers lie farther than 15 um from the guard ring (LU.3).

    Returns the met2 tops reached under each trunk and the gate lines.
    """
    tops = {}
    gate_lines = []
    for index, row in enumerate(rows):
        row_y = y + index * (width + ROW_GAP)
        fingers = []
        for column, net in enumerate(row):
            strips, gate = drawer.mos(x + column * COLUMN_PITCH, row_y, width, LONG, 1, "p", well=False)
            fingers.append((net, strips, gate))

        # cover the row with one p+ implant, because the gaps are narrower than psdm spacing
        row_right = x + (len(row) - 1) * COLUMN_PITCH + FINGER
        drawer.rect(PSDM, x - IMPLANT, row_y - IMPLANT, row_right + IMPLANT, row_y + width + IMPLANT)
        if index < rungs:
            draw_rung(drawer, ring_x[0] + RING, row_y + width + RUNG[0], ring_x[1] - RING, row_y + width + RUNG[1])

        # tie the supply track to the ring
        supply0 = row_y + tracks["VDD"]
        supply1 = supply0 + track
        drawer.rect(MET2, ring_x[0], supply0, ring_x[1], supply1)
        for ring_left in (ring_x[0], ring_x[1] - RING):
            drawer.via1(ring_left, supply0, ring_left + RING, supply1)
        for net, strips, gate in fingers:
            via1_on(drawer, strips[0], supply0, supply1)
            if net is None:
                tie_dummy(drawer, strips, gate)

        # find runs of active fingers
        runs = []
        active = False
        for net, strips, gate in fingers:
            if net is None:
                active = False
                continue
            if active:
                runs[-1][1] = gate
            else:
                runs.append([gate, gate])
            active = True
        gate_y0, gate_y1 = fingers[0][2].bottom, fingers[0][2].top

        # draw the gate lines
        if not runs:
            drawer.rect(MET1, fingers[0][2].left - 0.26, gate_y0, fingers[-1][2].right + 0.26, gate_y1)
        contacts = []
        for first, last in runs:
            line = drawer.rect(MET1, first.left, gate_y0, last.right, gate_y1)
            gate_lines.append(line)
            contact = min(max(gate_trunk - 0.8, line.left + 0.2), line.right - 0.2)
            via1_at(drawer, contact, line)
            contacts.append(contact)
        if contacts:
            drawer.rect(MET2, min(contacts + [gate_trunk]) - 0.16, gate_y0 - 0.045,
                        max(contacts + [gate_trunk]) + 0.2, gate_y1 + 0.045)
            via2_at(drawer, gate_trunk, gate_y0 - 0.07, gate_y1 + 0.07)
            tops["gate"] = gate_y1 + 0.07

        # collect the drains
        for net, offset in tracks.items():
            drains = [strips[-1] for name, strips, gate in fingers if name == net]
            if not drains:
                continue
            track0 = row_y + offset
            track1 = track0 + track
            for drain in drains:
                via1_on(drawer, drain, track0, track1)
            reach = [centre(box) for box in drains] + [trunks[net]]
            drawer.rect(MET2, min(reach) - 0.2, track0, max(reach) + 0.2, track1)
            via2_at(drawer, trunks[net], track0, track1)
            tops[net] = track1
    return tops, gate_lines


def draw_cascodes(drawer, x, y):
    """Cascode row with XPB and XSU; returns trunk positions and stubs."""
    base = y + CASCODE_Y
    top = base + CASCODE_WIDTH
    land0, land1 = y + LANDING[0], y + LANDING[1]
    trunks = {}
    stubs = {}

    # feed sources from above and run drains down
    for name, left, source, drain, fingers in CASCODES:
        strips, gate = drawer.mos(x + left, base, CASCODE_WIDTH, 1.0, fingers, "p", lvt=True, well=False)
        sources = strips[::2]
        output = strips[1]
        for box in sources:
            via1_on(drawer, box, top - 0.9, top - 0.1)
            met2_column(drawer, centre(box), top - 0.9, land1)
        # keep the two-finger drain in the middle, as the schematic's ad and as assume
        if fingers == 2:
            drawer.rect(MET2, centre(sources[0]) - 0.16, land0, centre(sources[-1]) + 0.16, land1)
            trunks[source] = centre(output)
        else:
            trunks[source] = centre(sources[0])
        via2_at(drawer, trunks[source], land0, land1)

        via1_on(drawer, output, base + 0.2, base + 0.9)
        if drain in RISING_DRAINS:
            stubs[drain] = [met2_column(drawer, centre(output), y, land1)]
            via2_at(drawer, centre(output), land0, land1)
            trunks[drain] = centre(output)
        else:
            stubs[drain] = [met2_column(drawer, centre(output), y, base + 0.9)]

    # draw the vbp diode
    strips, gate = drawer.mos(x + XPB_X, top - 0.42, 0.42, 12.0, 1, "p", lvt=True, well=False)
    source, output = strips
    drawer.rect(MET1, gate.right - 0.31, output.top - 0.3, output.right, gate.top)
    via1_on(drawer, source, source.bottom, source.top)
    stubs["VDD"] = [met2_column(drawer, centre(source), y, source.top)]
    drawer.via1(centre(source) - 0.16, y + RING_INSET, centre(source) + 0.16, y + RING_INSET + RING)
    vbp_y0, vbp_y1 = gate.bottom, gate.top

    # turn XSU's gate down so that its source can meet the vbp line
    strips, gate = drawer.mos(x + XSU_X, top - 0.42, 0.42, 1.0, 1, "p", lvt=True, gate_side="bottom", well=False)
    source, output = strips
    drawer.rect(MET1, source.left, source.top - 0.3, source.right, vbp_y1)
    via1_on(drawer, output, output.bottom, output.top)
    stubs["kick"] = [met2_column(drawer, centre(output), y, output.top)]
    vbn_x = gate.left + 0.31
    via1_at(drawer, vbn_x, gate)
    stubs["vbn"] = [met2_column(drawer, vbn_x, y, land1)]
    via2_at(drawer, vbn_x, land0, land1)
    trunks["vbn"] = vbn_x

    # join the cascode gates
    drawer.rect(MET1, x + VBP_STUB_X - 0.16, vbp_y0, source.right, vbp_y1)
    drawer.via1(x + VBP_STUB_X - 0.16, vbp_y0, x + VBP_STUB_X + 0.16, vbp_y1)
    stubs["vbp"] = [met2_column(drawer, x + VBP_STUB_X, y, vbp_y1 + 0.045)]
    return trunks, stubs


# swap switches in the free column beside XP7, below it and above the loop row's supply track
# name, left edge, source, drain, gate
SWITCHES = [
    ("XSWA1", 129.2, "srca", "pmidq1", "SWAP"),
    ("XSWB1", 132.45, "srcb", "pmidq1", "swapb"),
    ("XSWA2", 135.7, "srca", "pmidq2", "swapb"),
    ("XSWB2", 138.95, "srcb", "pmidq2", "SWAP"),
]
SWITCH_Y = 12.2
SWITCH_FINGER = 2.5
SWITCH_TRACKS = {"pmidq2": 12.35, "pmidq1": 12.95, "srcb": 13.55, "srca": 14.15}
GATE_TRACKS = {"SWAP": 15.55, "swapb": 16.15}
TRACK = 0.32
INVERTER_X = 142.0
SWAP_COLUMNS = {"SWAP": 141.4, "swapb": 142.6}
COLUMN_TOP = 10.3


def draw_swap(drawer, x, y, trunks):
    """Swap switches and the inverter's PMOS; returns the source track levels and the stubs."""
    base = y + SWITCH_Y
    level = {net: y + offset for net, offset in {**SWITCH_TRACKS, **GATE_TRACKS}.items()}
    supply0 = y + LOOP_Y + LOOP_TRACKS["VDD"]
    spans = {net: [] for net in level}

    # place the four switches alike, gates up
    for name, left, source, drain, gate_net in SWITCHES:
        strips, gate = drawer.mos(x + left, base, SWITCH_FINGER, 0.2, 4, "p", gate_side="top", well=False)
        for k, strip in enumerate(strips):
            net = source if k % 2 == 0 else drain
            via1_on(drawer, strip, level[net], level[net] + TRACK)
            spans[net].append(centre(strip))
        riser = centre(gate)
        drawer.rect(MET1, riser - 0.16, gate.top, riser + 0.16, level[gate_net] + TRACK)
        drawer.via1(riser - 0.16, level[gate_net], riser + 0.16, level[gate_net] + TRACK)
        spans[gate_net].append(riser)

    # place the inverter's PMOS, source down to the loop row's supply track
    strips, gate = drawer.mos(x + INVERTER_X, base, 1.0, 0.5, 1, "p", gate_side="top", well=False)
    source, drain = strips
    drawer.rect(MET1, source.left, supply0, source.right, source.bottom)
    via1_on(drawer, source, supply0, supply0 + LOOP_TRACK)
    riser = gate.left + 0.16
    drawer.rect(MET1, riser - 0.16, gate.top, riser + 0.16, level["SWAP"] + TRACK)
    drawer.via1(riser - 0.16, level["SWAP"], riser + 0.16, level["SWAP"] + TRACK)
    spans["SWAP"].append(riser)
    jog = base + 0.2
    via1_on(drawer, drain, jog, jog + TRACK)
    column_b = x + SWAP_COLUMNS["swapb"]
    drawer.rect(MET2, centre(drain) - 0.2, jog, column_b + 0.2, jog + TRACK)
    via2_at(drawer, column_b, jog, jog + TRACK)

    # sources meet the sensor trunks, drains drop to the cascode landings
    for net in ("srca", "srcb", "pmidq1", "pmidq2"):
        spans[net].append(trunks["pmidq1" if net in ("srca", "pmidq1") else "pmidq2"])
    for net, offset in SWAP_COLUMNS.items():
        spans[net].append(x + offset)
    for net, xs in spans.items():
        drawer.rect(MET2, min(xs) - 0.2, level[net], max(xs) + 0.2, level[net] + TRACK)
    land0 = y + LANDING[0]
    for source, drain in (("srca", "pmidq1"), ("srcb", "pmidq2")):
        tx = trunks[drain]
        trunks[source] = tx
        via2_at(drawer, tx, level[source], level[source] + TRACK)
        via2_at(drawer, tx, level[drain], level[drain] + TRACK)
        drawer.rect(MET3, tx - 0.2, land0, tx + 0.2, level[drain] + TRACK)

    # SWAP and its complement leave the group on met2 below the supply track, met3 above it
    stubs = {}
    for net, offset in SWAP_COLUMNS.items():
        cx = x + offset
        top = level[net] + TRACK
        via2_at(drawer, cx, level[net], top)
        drawer.rect(MET3, cx - 0.2, y + COLUMN_TOP - 0.37, cx + 0.2, top)
        via2_at(drawer, cx, y + COLUMN_TOP - 0.37, y + COLUMN_TOP)
        stubs[net] = [met2_column(drawer, cx, y, y + COLUMN_TOP)]
    bottoms = {net: level[net] for net in ("srca", "srcb")}
    return bottoms, stubs


def draw_pmos(drawer, x, y):
    width = 2 * EDGE + COLUMNS * FINGER + (COLUMNS - 1) * COLUMN_GAP
    height = SENSOR_Y + 6 * SENSOR_WIDTH + 5 * ROW_GAP + EDGE
    left = x + EDGE
    ring_x = (x + RING_INSET, x + width - RING_INSET)

    # draw the guard ring and its n-well
    drawer.ring(x + RING_INSET, y + RING_INSET, x + width - RING_INSET, y + height - RING_INSET, "n", RING)

    trunks, stubs = draw_cascodes(drawer, x, y)
    land0 = y + LANDING[0]
    bottoms, swap_stubs = draw_swap(drawer, x, y, trunks)
    stubs.update(swap_stubs)
    tops = {}

    # place the loop mirror
    rows = [[None] + pattern + [None] for pattern in LOOP_PATTERN]
    reached, loop_lines = draw_rows(drawer, left, y + LOOP_Y, rows, LOOP_WIDTH, LOOP_TRACKS, LOOP_TRACK,
                                    ring_x, trunks, trunks["pgate"], 2)
    tops.update(reached)
    tops["pgate"] = tops.pop("gate")

    # place XP7 beside the loop mirror
    xp7_y = y + LOOP_Y + LOOP_WIDTH - 2.5
    strips, gate = drawer.mos(left + 6 * COLUMN_PITCH, xp7_y, 2.5, LONG, 1, "p", well=False)
    source, output = strips
    drawer.rect(PSDM, source.left - 1.0, xp7_y - IMPLANT, source.left, xp7_y + 2.5 + IMPLANT)
    supply0 = y + LOOP_Y + LOOP_TRACKS["VDD"]
    drawer.rect(MET1, source.left, supply0, source.right, source.bottom)
    via1_on(drawer, source, supply0, supply0 + LOOP_TRACK)
    loop_end = loop_lines[0].right - 0.2
    gate_start = gate.left + 0.31
    via1_at(drawer, loop_end, loop_lines[0])
    via1_at(drawer, gate_start, gate)
    drawer.rect(MET2, loop_end - 0.16, gate.bottom - 0.045, gate_start + 0.16, gate.top + 0.045)
    jog0 = xp7_y + 0.2
    jog1 = jog0 + 0.6
    via1_on(drawer, output, jog0, jog1)
    drawer.rect(MET2, trunks["vbn"] - 0.2, jog0, output.right + 0.045, jog1)
    via2_at(drawer, trunks["vbn"], jog0, jog1)
    tops["vbn"] = jog1

    # place the sensor mirror
    rows = [[None] * COLUMNS]
    for pattern in SENSOR_PATTERN:
        rows.append([None] + [SENSOR_NETS.get(key) for key in pattern] + [None])
    rows.append([None] * COLUMNS)
    reached, _ = draw_rows(drawer, left, y + SENSOR_Y, rows, SENSOR_WIDTH, SENSOR_TRACKS,
                                      SENSOR_TRACK, ring_x, trunks, trunks["sgate"], 5)
    tops.update(reached)
    tops["sgate"] = tops.pop("gate")

    # run the trunks down to the cascode row
    for net, top in tops.items():
        drawer.rect(MET3, trunks[net] - 0.2, bottoms.get(net, land0), trunks[net] + 0.2, top)

    result = {net: boxes for net, boxes in sorted(stubs.items())}
    result["bbox"] = db.DBox(x, y, x + width, y + height)
    return result


# assembly

GAP = 0.3

# kick's stub sits 0.8 um from vbn's, too close for two met3 verticals
JOG = {"kick": 1.6}
CHANNEL_PITCH = 0.8


def channel(d, y0, nets):
    """Join pins across a channel: met2 runs along it, met3 verticals reach the pins.

    nets maps a net to its pins, each (x, y) where a met3 stub ends; pins below y0 rise,
    pins above the channel fall.
    """
    level = {}
    for k, (net, pins) in enumerate(nets.items()):
        y = y0 + 0.5 + k * CHANNEL_PITCH
        level[net] = y
        xs = [px for px, _ in pins]
        d.rect(MET2, min(xs) - 0.3, y - 0.185, max(xs) + 0.3, y + 0.185)
        for px, py in pins:
            d.rect(MET3, px - 0.3, min(py, y - 0.185), px + 0.3, max(py, y + 0.185))
            d.via2(px - 0.3, y - 0.185, px + 0.3, y + 0.185)


# kick capacitor, cap_mim_m3_1 with its bottom plate on VDD, right of the pnp array
KICK_CAP = (100.0, 37.0, 10.0)
KICK_PAD_X = 96.5
VDD_FEED_X = 105.0


def draw_kick_cap(d, ring_y0, ring_y1):
    """MIM capacitor from kick to VDD; returns the kick pad's pin."""
    x0, y0, side = KICK_CAP
    x1, y1 = x0 + side, y0 + side
    d.rect(CAPM, x0, y0, x1, y1)
    d.rect(MET3, x0 - 0.3, y0 - 0.3, x1 + 0.3, y1 + 0.3)
    d.cuts(VIA3, x0 + 0.3, y0 + 0.3, x1 - 0.3, y1 - 0.3, 0.2, 0.4)
    d.rect(MET4, x0 + 0.1, y0 + 0.1, x1 - 0.1, y1 - 0.1)

    # top plate out to a pad of kick, well clear of the bottom plate
    middle = (y0 + y1) / 2
    d.rect(MET4, KICK_PAD_X - 0.5, middle - 0.5, x0 + 0.5, middle + 0.5)
    d.via3(KICK_PAD_X - 0.5, middle - 0.5, KICK_PAD_X + 0.5, middle + 0.5)

    # bottom plate up to the PMOS group's ring
    d.rect(MET3, VDD_FEED_X - 0.5, y1, VDD_FEED_X + 0.5, ring_y1)
    d.via1(VDD_FEED_X - 0.5, ring_y0, VDD_FEED_X + 0.5, ring_y1)
    d.via2(VDD_FEED_X - 0.5, ring_y0, VDD_FEED_X + 0.5, ring_y1)
    return KICK_PAD_X, middle + 0.5


def draw_core(layout, pnp_gds):
    """Place the three groups, join them and label the ports."""
    top = layout.create_cell("ragtempsense_core")
    d = Drawer(layout, top)
    pnp = load_pnp(layout, pnp_gds)

    # NMOS group and pnp array side by side, rings bridged on met1
    nmos = draw_nmos(d, 0, 0)
    nbox = nmos["bbox"]
    pnp_x = nbox.right + GAP
    bipolar = draw_pnp(d, pnp, pnp_x, 0)
    pbox = bipolar["bbox"]
    for y in (0.0, pbox.top - RING):
        d.rect(MET1, nbox.right - RING, y, pnp_x + RING, y + RING)
    d.rect(PSDM, nbox.right - RING, -IMPLANT, pnp_x + RING, pbox.top + IMPLANT)

    # VEB2 leaves the array on met2; lift it to met3 for the channel
    veb2 = bipolar["VEB2"][0]
    d.via2(veb2.left, veb2.top - 0.6, veb2.right, veb2.top)
    lower = {net: (boxes[0].center().x, boxes[0].top) for net, boxes in nmos.items()
             if net not in ("bbox", "ptat")}
    lower["VEB1"] = (bipolar["VEB1"][0].center().x, bipolar["VEB1"][0].top)
    lower["VEB2"] = (veb2.center().x, veb2.top)

    # PMOS group above the channel
    channel_y = max(nbox.top, pbox.top) + 1.0
    nets = list(lower)
    channel_top = channel_y + 1.0 + len(nets) * CHANNEL_PITCH + 1.5
    pmos = draw_pmos(d, 0, channel_top)
    mbox = pmos["bbox"]
    upper = {}
    for net in nets:
        stub = pmos[net][0]
        x = stub.center().x + JOG.get(net, 0.0)
        d.rect(MET2, min(stub.left, x - 0.2), stub.bottom - 0.6, max(stub.right, x + 0.2), stub.bottom)
        d.via2(x - 0.2, stub.bottom - 0.6, x + 0.2, stub.bottom)
        upper[net] = (x, stub.bottom - 0.3)
    pins = {net: [lower[net], upper[net]] for net in nets}
    ring_y0 = channel_top + RING_INSET
    pins["kick"].append(draw_kick_cap(d, ring_y0, ring_y0 + RING))
    channel(d, channel_y, pins)

    # ports and the PTAT net, labelled on metal
    for net in ("IBUF", "IBCMP"):
        stub = pmos[net][0]
        d.label(net, MET2, stub.center().x, stub.bottom + 0.2)
    d.label("VEB1", MET3, *lower["VEB1"])
    d.label("VEB2", MET3, *lower["VEB2"])
    d.label("SWAP", MET3, *lower["SWAP"])
    d.label("VSS", MET1, RING / 2, nbox.center().y)
    ring = pmos["bbox"]
    d.label("VDD", MET1, ring.left + RING / 2, ring.center().y)
    ptat = nmos["ptat"][0]
    d.label("ptat", MET3, ptat.center().x, ptat.center().y)
    width = max(mbox.right, pbox.right)
    d.rect(BOUNDARY, 0, 0, width, mbox.top)
    return top


def main():
    if len(sys.argv) != 3:
        print("usage: ragtempsense_core.py KIT_PNP.gds OUT.gds")
        return 2
    layout = db.Layout()
    layout.dbu = 0.001
    print("ragtempsense_core: drawing")
    core = draw_core(layout, sys.argv[1])
    layout.write(sys.argv[2])
    box = core.dbbox()
    print(f"ragtempsense_core: {box.width():.2f} um by {box.height():.2f} um, wrote {sys.argv[2]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

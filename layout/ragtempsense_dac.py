# ragtempsense_dac layout

import sys

import klayout.db as db

import layers
from layers import (NWELL, DIFF, TAP, POLY, LICON, LI, MCON, MET1, VIA1, MET2, VIA2, MET3, VIA3,
                    MET4, CAPM, NSDM, PSDM, NPC, LVTN, BOUNDARY, CONTACT, LICON_PITCH, MCON_PITCH,
                    IMPLANT, WELL, snap)


class Drawer(layers.Drawer):
    """The shared drawer, raised by base and mirrored in y about a band of this height."""

    def __init__(self, layout, cell, base=0.0, height=None):
        super().__init__(layout, cell)
        self.base = base
        self.height = height

    def ty(self, y):
        return self.base + (self.height - y if self.height is not None else y)

    def rect(self, layer, x0, y0, x1, y1):
        return super().rect(layer, x0, self.ty(y0), x1, self.ty(y1))

    def label(self, text, layer, x, y):
        y = self.ty(y)
        self.cell.shapes(self.layout.layer(*layers.LABEL[layer])).insert(db.DText(text, snap(x), snap(y)))
        layers.Drawer.rect(self, layer, x - 0.01, y - 0.01, x + 0.01, y + 0.01)

    # single vias centred on a point
    def via1_at(self, x, y):
        self.rect(VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        self.rect(MET1, x - 0.13, y - 0.16, x + 0.13, y + 0.16)
        self.rect(MET2, x - 0.16, y - 0.15, x + 0.16, y + 0.15)

    def via2_at(self, x, y):
        self.rect(VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.rect(MET2, x - 0.185, y - 0.185, x + 0.185, y + 0.185)
        self.rect(MET3, x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def via3_at(self, x, y):
        self.rect(VIA3, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.rect(MET3, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        self.rect(MET4, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


class Blank(Drawer):
    """Draws nothing; a band drawn with it only learns its size."""

    def rect(self, layer, x0, y0, x1, y1):
        return db.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))

    def label(self, text, layer, x, y):
        pass


# MOSFETs

SD = 0.64
LONG_SD = 0.36
HEAD_GAP = {"n": 0.19, "p": 0.235}


def contact_column(d, xs, y0, y1):
    """licon, li1, mcon and met1 down a source/drain strip."""
    d.cuts(LICON, xs - 0.085, y0 + 0.1, xs + 0.085, y1 - 0.1, CONTACT, LICON_PITCH)
    d.rect(LI, xs - 0.085, y0, xs + 0.085, y1)
    d.cuts(MCON, xs - 0.085, y0 + 0.06, xs + 0.085, y1 - 0.06, CONTACT, MCON_PITCH)
    d.rect(MET1, xs - 0.115, y0, xs + 0.115, y1)


def gate_contact(d, gx, h0):
    """Poly contact with li1, mcon and a met1 pad; h0 is the licon's lower edge."""
    h1 = h0 + CONTACT
    d.rect(LICON, gx - 0.085, h0, gx + 0.085, h1)
    d.rect(NPC, gx - 0.185, h0 - 0.1, gx + 0.185, h1 + 0.1)
    d.rect(LI, gx - 0.085, h0 - 0.08, gx + 0.085, h1 + 0.08)
    d.rect(MCON, gx - 0.085, h0, gx + 0.085, h1)
    d.rect(MET1, gx - 0.115, h0 - 0.06, gx + 0.115, h1 + 0.06)


def mos(d, x, y, width, length, kind, lvt, head_up):
    """One finger with its gate across y; returns terminal points (x, y) of both strips and the gate.

    Each point is the end of its met1 nearest the channel side (head_up: above the device).
    """
    x1 = x + 2 * SD + length
    d.rect(DIFF, x, y, x1, y + width)
    d.rect(PSDM if kind == "p" else NSDM, x - IMPLANT, y - IMPLANT, x1 + IMPLANT, y + width + IMPLANT)
    left, right = x + SD / 2, x + 1.5 * SD + length
    for xs in (left, right):
        contact_column(d, xs, y, y + width)

    # draw the gate with its contact head on the channel side
    gx = x + SD + length / 2
    gap = HEAD_GAP[kind]
    if head_up:
        h0 = y + width + gap
        p0, p1 = y - 0.13, h0 + CONTACT + 0.08
        strip_end, gate_end = y + width, h0 + CONTACT + 0.06
    else:
        h0 = y - gap - CONTACT
        p0, p1 = h0 - 0.08, y + width + 0.13
        strip_end, gate_end = y, h0 - 0.06
    d.rect(POLY, x + SD, p0, x + SD + length, p1)
    if length < 0.27:
        d.rect(POLY, gx - 0.135, h0 - 0.08, gx + 0.135, h0 + CONTACT + 0.08)
    gate_contact(d, gx, h0)
    if lvt:
        d.rect(LVTN, x + SD - 0.18, p0 - 0.18, x + SD + length + 0.18, p1 + 0.18)
    far = y if head_up else y + width
    return {"strips": [(left, strip_end, far), (right, strip_end, far)], "gate": (gx, gate_end), "right": x1}


def long_pmos(d, x, y, width, length):
    """PMOS with its channel along y: drain at the bottom, source at the top, gate contact to the right.

    Returns the drain and gate points (bottom ends of their met1) and the source point (top end).
    """
    height = 2 * LONG_SD + length
    d.rect(DIFF, x, y, x + width, y + height)
    d.rect(PSDM, x - IMPLANT, y - IMPLANT, x + width + IMPLANT, y + height + IMPLANT)
    xc = x + width / 2
    ends = []
    for middle in (y + LONG_SD / 2, y + 1.5 * LONG_SD + length):
        d.rect(LICON, xc - 0.085, middle - 0.085, xc + 0.085, middle + 0.085)
        d.rect(LI, xc - 0.085, middle - 0.175, xc + 0.085, middle + 0.175)
        d.rect(MCON, xc - 0.085, middle - 0.085, xc + 0.085, middle + 0.085)
        d.rect(MET1, xc - 0.115, middle - 0.145, xc + 0.115, middle + 0.145)
        ends.append(middle)
    d.rect(POLY, x - 0.13, y + LONG_SD, x + width + 0.13, y + LONG_SD + length)
    gx = x + width + HEAD_GAP["p"] + CONTACT / 2
    h0 = y + LONG_SD + 0.08
    d.rect(POLY, x + width, y + LONG_SD, gx + 0.135, h0 + CONTACT + 0.08)
    gate_contact(d, gx, h0)
    return {"drain": (xc, ends[0] - 0.145), "source": (xc, ends[1] + 0.145), "gate": (gx, h0 - 0.06),
            "right": gx + 0.135}


def tap_rail(d, x0, y0, x1, y1, kind):
    d.rect(TAP, x0, y0, x1, y1)
    d.rect(NSDM if kind == "n" else PSDM, x0 - IMPLANT, y0 - IMPLANT, x1 + IMPLANT, y1 + IMPLANT)
    d.cuts(LICON, x0 + 0.12, y0 + 0.12, x1 - 0.12, y1 - 0.12, CONTACT, LICON_PITCH)
    d.rect(LI, x0, y0, x1, y1)
    d.cuts(MCON, x0 + 0.06, y0 + 0.06, x1 - 0.06, y1 - 0.06, CONTACT, MCON_PITCH)
    d.rect(MET1, x0, y0, x1, y1)


# device rows with their routing channels

TRACK = 0.6
RAIL = 0.5
M3_SPACE = 0.8


class Band:
    """A PMOS row over an NMOS row, each routed in a met2 channel between them.

    The NMOS row sits on the VSS tap rail and the PMOS row under the VDD tap rail. Nets that
    leave the band rise on met3 through the PMOS row, and nets that both rows use cross between
    the channels on met3.
    """

    def __init__(self, d, x0, x1):
        self.d = d
        self.x0, self.x1 = x0, x1
        self.cursor = {"n": x0 + 1.0, "p": x0 + 1.0}
        self.devices = []
        self.leaving = {}
        self.ports = []
        self.blocked = []
        self.first = []
        self.stacked = ()
        self.stacks = []

    def add(self, row, nets, width, length, lvt=False, rotate=False, gap=0.3):
        x = self.cursor[row]
        self.devices.append({"row": row, "x": x, "nets": nets, "w": width, "l": length, "lvt": lvt, "rotate": rotate})
        # a long PMOS spans its diffusion, the far endcap and the gate head beside it
        span = width + 0.13 + HEAD_GAP["p"] + CONTACT / 2 + 0.135 if rotate else 2 * SD + length
        self.cursor[row] = x + span + gap

    def stack(self, x, y):
        """Straight up to met4 from a source/drain strip."""
        self.d.via1_at(x, y)
        self.d.via2_at(x, y)
        self.d.via3_at(x, y)
        self.d.rect(MET3, x - 0.25, y - 0.25, x + 0.25, y + 0.25)
        self.stacks.append((x, self.d.ty(y)))

    def align(self, extra=0.0):
        x = max(self.cursor.values()) + extra
        self.cursor = {"n": x, "p": x}

    def skip_to(self, x):
        self.cursor = {row: max(value, x) for row, value in self.cursor.items()}

    def draw(self):
        d = self.d
        self.stacks = []
        wn = max(dev["w"] for dev in self.devices if dev["row"] == "n")
        n_top = RAIL + 0.45 + wn

        # place the NMOS row and collect its terminals
        terminals = []
        p_devices = [dev for dev in self.devices if dev["row"] == "p"]
        n_devices = [dev for dev in self.devices if dev["row"] == "n"]
        for dev in n_devices:
            t = mos(d, dev["x"], n_top - dev["w"], dev["w"], dev["l"], "n", dev["lvt"], True)
            left, gate, right = dev["nets"]
            terminals.append(("n", t["strips"][0], left))
            terminals.append(("n", t["gate"] + (None,), gate))
            terminals.append(("n", t["strips"][1], right))

        # collect the channel nets; the PMOS row is drawn once its base is known
        n_nets, p_nets = {}, {}
        for row, point, net in terminals:
            if net != "VSS" and net not in self.stacked:
                n_nets.setdefault(net, []).append(point[0])
        for dev in p_devices:
            if dev["rotate"]:
                drain, gate, source = dev["nets"]
                xc = dev["x"] + dev["w"] / 2
                gx = dev["x"] + dev["w"] + HEAD_GAP["p"] + CONTACT / 2
                p_nets.setdefault(drain, []).append(xc)
                p_nets.setdefault(gate, []).append(gx)
            else:
                left, gate, right = dev["nets"]
                xs = (dev["x"] + SD / 2, dev["x"] + 1.5 * SD + dev["l"])
                gx = dev["x"] + SD + dev["l"] / 2
                for net, px in ((left, xs[0]), (gate, gx), (right, xs[1])):
                    if net != "VDD" and net not in self.stacked:
                        p_nets.setdefault(net, []).append(px)

        # choose met3 columns, for nets leaving the band first, then for nets in both channels
        columns = {}
        taken = list(self.blocked)

        def free(x, avoid):
            return all(abs(x - other) >= M3_SPACE for other in taken) and all(abs(x - v) >= 0.4 for v in avoid)

        for net, x in self.leaving.items():
            columns[net] = x
            taken.append(x)
        for net in sorted(set(n_nets) & set(p_nets)):
            if net in columns:
                continue
            avoid = n_nets[net] + p_nets[net]
            middle = sum(avoid) / len(avoid)
            for step in range(400):
                candidate = snap(middle + (step // 2 + 1) * 0.1 * (1 if step % 2 else -1) - 0.05)
                if free(candidate, avoid):
                    columns[net] = candidate
                    taken.append(candidate)
                    break
            else:
                raise RuntimeError(f"no column for {net}")

        # pack the channel levels left to right
        def pack(nets):
            spans = {}
            for net, xs in nets.items():
                xs = list(xs) + ([columns[net]] if net in columns else [])
                xs += [x for name, x in self.ports if name == net]
                spans[net] = (min(xs) - 0.3, max(xs) + 0.3)
            levels, ends = {}, []
            order = [net for net in self.first if net in spans]
            order += sorted((net for net in spans if net not in order), key=lambda net: spans[net][0])
            for net in order:
                start, end = spans[net]
                for k, last in enumerate(ends):
                    if last + 0.4 < start:
                        levels[net] = k
                        ends[k] = end
                        break
                else:
                    levels[net] = len(ends)
                    ends.append(end)
            return levels, spans, len(ends)

        n_levels, n_spans, n_count = pack(n_nets)
        p_levels, p_spans, p_count = pack(p_nets)
        n_track = {net: n_top + 0.92 + TRACK * k for net, k in n_levels.items()}
        p_first = n_top + 0.92 + TRACK * n_count + 0.6
        p_track = {net: p_first + TRACK * k for net, k in p_levels.items()}
        p_base = p_first + TRACK * max(p_count - 1, 0) + 0.16 + 0.14 + 0.465 + 0.1
        p_height = max(2 * LONG_SD + dev["l"] if dev["rotate"] else dev["w"] for dev in p_devices)
        p_top = p_base + p_height
        vdd0 = p_top + 0.5
        self.height = vdd0 + RAIL

        # draw the rails and the well
        tap_rail(d, self.x0, 0, self.x1, RAIL, "p")
        tap_rail(d, self.x0, vdd0, self.x1, vdd0 + RAIL, "n")
        d.rect(NWELL, self.x0 - WELL, p_base - 0.4, self.x1 + WELL, vdd0 + RAIL + WELL)

        # cover each row with one implant, because the gaps between devices are narrower than its spacing
        n_left = min(dev["x"] for dev in n_devices)
        n_right = max(dev["x"] + 2 * SD + dev["l"] for dev in n_devices)
        d.rect(NSDM, n_left - IMPLANT, n_top - wn - IMPLANT, n_right + IMPLANT, n_top + IMPLANT)
        p_left = min(dev["x"] for dev in p_devices)
        p_right = max(dev["x"] + (dev["w"] if dev["rotate"] else 2 * SD + dev["l"]) for dev in p_devices)
        d.rect(PSDM, p_left - IMPLANT, p_base - IMPLANT, p_right + IMPLANT, p_top + IMPLANT)

        # raise the NMOS terminals to their tracks
        for row, point, net in terminals:
            x, end, far = point
            if net in self.stacked:
                self.stack(x, (end + far) / 2)
            elif net == "VSS":
                d.rect(MET1, x - 0.115, RAIL / 2, x + 0.115, far)
            else:
                y = n_track[net]
                d.rect(MET1, x - 0.115, end, x + 0.115, y + 0.16)
                d.via1_at(x, y)

        # place the PMOS row and drop its terminals to their tracks
        for dev in p_devices:
            if dev["rotate"]:
                t = long_pmos(d, dev["x"], p_base, dev["w"], dev["l"])
                drain, gate, source = dev["nets"]
                for net, (x, y) in ((drain, t["drain"]), (gate, t["gate"])):
                    d.rect(MET1, x - 0.115, p_track[net] - 0.16, x + 0.115, y)
                    d.via1_at(x, p_track[net])
                x, y = t["source"]
                d.rect(MET1, x - 0.115, y, x + 0.115, vdd0 + RAIL / 2)
            else:
                t = mos(d, dev["x"], p_base, dev["w"], dev["l"], "p", dev["lvt"], False)
                left, gate, right = dev["nets"]
                for net, point in ((left, t["strips"][0]), (gate, t["gate"] + (None,)), (right, t["strips"][1])):
                    x, end, far = point
                    if net in self.stacked:
                        self.stack(x, (end + far) / 2)
                    elif net == "VDD":
                        d.rect(MET1, x - 0.115, far, x + 0.115, vdd0 + RAIL / 2)
                    else:
                        d.rect(MET1, x - 0.115, p_track[net] - 0.16, x + 0.115, end)
                        d.via1_at(x, p_track[net])

        # draw the tracks
        for levels, spans, track in ((n_levels, n_spans, n_track), (p_levels, p_spans, p_track)):
            for net in levels:
                x0, x1 = spans[net]
                d.rect(MET2, x0, track[net] - 0.15, x1, track[net] + 0.15)

        # run each met3 column through every track of its net
        self.tops = {}
        for net, x in columns.items():
            ys = [track[net] for track in (n_track, p_track) if net in track]
            top = self.height + 0.6 if net in self.leaving else max(ys)
            d.rect(MET3, x - 0.2, min(ys) - 0.2, x + 0.2, top)
            for y in ys:
                d.via2_at(x, y)
            self.tops[net] = (x, top)

        for name, x in self.ports:
            track = n_track if name in n_track else p_track
            d.label(name, MET2, x, track[name])
        return self


# unit capacitors

CAP = 3.5
ENCLOSURE = 0.14
LANDING = 0.44
PITCH_X = 4.98
PITCH_Y = 5.28
GAP_CENTRE = ENCLOSURE + (PITCH_X - CAP - 2 * ENCLOSURE) / 2
LINES = [0.85 + 0.6 * k for k in range(5)]


def plate(d, x, y):
    """capm with its met3 plate; the plate reaches LANDING below the capm for a via."""
    d.rect(CAPM, x, y, x + CAP, y + CAP)
    return d.rect(MET3, x - ENCLOSURE, y - LANDING, x + CAP + ENCLOSURE, y + CAP + ENCLOSURE)


def top_stub(d, x, y, right=False):
    """via3 near one edge of the capm and a met4 stub to the trunk in the gap on that side."""
    cy = y + CAP / 2
    if right:
        d.rect(VIA3, x + CAP - 0.34, cy - 0.1, x + CAP - 0.14, cy + 0.1)
        d.rect(MET4, x + CAP - 0.405, cy - 0.2, x + CAP + GAP_CENTRE + 0.15, cy + 0.2)
    else:
        d.rect(VIA3, x + 0.14, cy - 0.1, x + 0.34, cy + 0.1)
        d.rect(MET4, x - GAP_CENTRE - 0.15, cy - 0.2, x + 0.405, cy + 0.2)


def tie_top(d, x, y):
    """Join the top plate to the unit's own met3 plate through the landing."""
    cx = x + CAP / 2
    d.rect(VIA3, cx - 0.1, y + 0.14, cx + 0.1, y + 0.34)
    d.rect(VIA3, cx - 0.1, y - 0.34, cx + 0.1, y - 0.14)
    d.rect(MET4, cx - 0.2, y - 0.405, cx + 0.2, y + 0.405)


def landing_via(d, x, y):
    """via2 under the plate's landing, kept 0.16 um clear of the capm."""
    d.rect(VIA2, x - 0.1, y - 0.36, x + 0.1, y - 0.16)
    d.rect(MET2, x - 0.15, y - 0.445, x + 0.15, y - 0.075)


def symmetric_pairs(slots, centre, fixed):
    """Slots paired through the centre, nearest pairs first."""
    cx, cy = centre
    free = [s for s in slots if s not in fixed]
    free.sort(key=lambda s: ((s[0] - cx) ** 2 + (s[1] - cy) ** 2, s))
    pairs, seen = [], set()
    for s in free:
        if s in seen:
            continue
        mirror = (round(2 * cx - s[0]), round(2 * cy - s[1]))
        seen.update({s, mirror})
        pairs.append((s, mirror))
    return pairs


def assign(slots, centre, fixed, weights, rest):
    """Fixed slots, then binary groups of pairs from the centre out, then the rest."""
    roles = dict(fixed)
    pairs = symmetric_pairs(slots, centre, fixed)
    for name, count in weights:
        for _ in range(count // 2):
            a, b = pairs.pop(0)
            roles[a] = roles[b] = name
    for a, b in pairs:
        roles[a] = roles[b] = rest
    return roles


class Array:
    """Units on a grid inside a ring of dummies; trunks on met4 in the gaps left of the active columns."""

    def __init__(self, d, x0, y0, columns, rows, roles, shared=False):
        self.d, self.x0, self.y0 = d, x0, y0
        self.shared = shared
        self.columns, self.rows = columns, rows
        self.roles = roles

    def xy(self, c, r):
        return self.x0 + c * PITCH_X, self.y0 + r * PITCH_Y

    def role(self, c, r):
        if c in (0, self.columns - 1) or r in (0, self.rows - 1):
            return self.roles.get((c, r), "VSS")
        return self.roles[(c, r)]

    def draw(self, no_line=()):
        d = self.d
        lines = {}
        for c in range(self.columns):
            for r in range(self.rows):
                x, y = self.xy(c, r)
                plate(d, x, y)
                role = self.role(c, r)
                if role == "VSS":
                    tie_top(d, x, y)
                    continue
                top_stub(d, x, y, self.shared and c % 2 == 1)
                if role in no_line:
                    continue
                lines.setdefault(c, {}).setdefault(role, []).append(r)

        # join the dummies' plates around the ring, and each inner dummy to the ring
        def dummy(c, r):
            return 0 <= c < self.columns and 0 <= r < self.rows and self.role(c, r) == "VSS"

        for c in range(self.columns):
            for r in range(self.rows):
                if not dummy(c, r):
                    continue
                x, y = self.xy(c, r)
                if dummy(c + 1, r) and r in (0, self.rows - 1):
                    d.rect(MET3, x + CAP + ENCLOSURE, y - LANDING, x + PITCH_X - ENCLOSURE, y + CAP + ENCLOSURE)
                if dummy(c, r + 1) and (c in (0, self.columns - 1) or self.ring(c, r) != self.ring(c, r + 1)):
                    d.rect(MET3, x - ENCLOSURE, y + CAP + ENCLOSURE, x + CAP + ENCLOSURE, y + PITCH_Y - LANDING)

        # run the plate lines, one track per net in each column
        self.line_x = {}
        self.landings = {}
        for c, nets in lines.items():
            x, _ = self.xy(c, 0)
            for k, net in enumerate(sorted(nets, key=lambda n: (n != "bpin", n))):
                lx = x + LINES[k]
                top = max(nets[net])
                for r in nets[net]:
                    landing_via(d, lx, self.xy(c, r)[1])
                self.line_x.setdefault(net, []).append((lx, self.xy(c, top)[1] - 0.075))

        # draw the trunks in the gaps and the bus that joins them
        self.trunks = []
        bottom = self.xy(0, 1)[1] - LANDING
        self.bus_y = self.xy(0, self.rows - 1)[1] - LANDING - (PITCH_Y - CAP - ENCLOSURE - LANDING) / 2
        gaps = range(2, self.columns, 2) if self.shared else range(1, self.columns)
        for c in gaps:
            tx = self.xy(c, 0)[0] - GAP_CENTRE
            d.rect(MET4, tx - 0.15, bottom, tx + 0.15, self.bus_y + 0.15)
            self.trunks.append(tx)
        d.rect(MET4, self.trunks[0] - 0.15, self.bus_y - 0.15, self.trunks[-1] + 0.15, self.bus_y + 0.15)
        return self

    def ring(self, c, r):
        return c in (0, self.columns - 1) or r in (0, self.rows - 1)

    def right(self):
        return self.xy(self.columns - 1, 0)[0] + CAP + ENCLOSURE

    def top(self):
        return self.xy(0, self.rows - 1)[1] + CAP + ENCLOSURE


# block

MSB = [("plate9", 16), ("plate8", 8), ("plate7", 4), ("plate6", 2)]
LSB = [("plate4", 16), ("plate3", 8), ("plate2", 4), ("plate1", 2)]
BRIDGE_ROW = 8
ARRAY_GAP = 1.2
CROSS_PITCH = 0.5


def switch_cell(band, bit, wref, wgnd):
    """Bottom-plate switch with its break-before-make drivers."""
    b, plate_net = f"B{bit}", f"plate{bit}"
    gndon, bitb, refon = f"gndon{bit}", f"bitb{bit}", f"refon{bit}"
    start = band.cursor["n"]
    band.add("p", (gndon, b, "VDD"), 0.42, 4.0, rotate=True)
    band.add("p", ("VDD", b, bitb), 0.84, 0.15)
    band.add("p", (refon, bitb, "VDD"), 0.42, 4.0, rotate=True)
    band.add("n", ("VSS", b, gndon), 0.84, 0.15)
    band.add("n", ("VSS", b, bitb), 0.42, 0.15)
    band.add("n", ("VSS", bitb, refon), 0.84, 0.15)
    band.add("n", ("VREF", refon, plate_net), wref, 0.15, lvt=True)
    band.add("n", ("VSS", gndon, plate_net), wgnd, 0.15)
    band.ports.append((b, start + 1.0))
    band.align()


def draw_dac(layout):
    top = layout.create_cell("ragtempsense_dac")
    d = Drawer(layout, top)

    # fix the arrays' positions
    x1 = 2.0
    x2 = x1 + 16 * PITCH_X + CAP + ENCLOSURE + ARRAY_GAP + ENCLOSURE
    right_edge = x2 + 5 * PITCH_X + CAP + ENCLOSURE
    vdd_x, vss_x = right_edge + 1.45, right_edge + 2.15
    block_right = vss_x + 0.5

    # place the bottom band: phases, input switches and bit switches
    band = Band(Drawer(layout, top, 0.0), 0.0, block_right)
    phases = [
        ("VSS", "SAMPLE", "sampleb", "VDD", "SAMPLE", "sampleb"),
        ("VSS", "sampleb", "phase1", "VDD", "sampleb", "phase1x"),
        ("VSS", "phase2d", "phase1", "phase1x", "phase2d", "phase1"),
        ("VSS", "SAMPLE", "phase2", "VDD", "SAMPLE", "phase2x"),
        ("VSS", "phase1d", "phase2", "phase2x", "phase1d", "phase2"),
        ("VSS", "phase1", "phase1i", "VDD", "phase1", "phase1i"),
        ("VSS", "phase1i", "phase1d", "VDD", "phase1i", "phase1d"),
        ("VSS", "phase2", "phase2i", "VDD", "phase2", "phase2i"),
        ("VSS", "phase2i", "phase2d", "VDD", "phase2i", "phase2d"),
    ]
    band.skip_to(x1 + 1.0)
    for n0, ng, n1, p0, pg, p1 in phases:
        band.add("n", (n0, ng, n1), 0.42, 0.15)
        band.add("p", (p0, pg, p1), 0.84, 0.15)
        band.align()
    band.ports.append(("SAMPLE", x1 + 1.5))
    cin_x = band.cursor["n"] + 2.0
    for net, phase in (("VEB1", "phase1d"), ("VEB1", "phase1d"), ("VEB2", "phase2d"), ("VEB2", "phase2d")):
        band.add("n", (net, phase, "bpin"), 1.0, 0.15, lvt=True)
    band.ports.append(("VEB1", band.cursor["n"] - 6.0))
    band.ports.append(("VEB2", band.cursor["n"] - 1.9))
    band.align(0.5)
    sizes = {9: (1.0, 0.84), 8: (1.0, 0.84), 7: (0.42, 0.42), 6: (0.42, 0.42), 5: (0.42, 0.42),
             4: (1.0, 0.84), 3: (1.0, 0.84), 2: (0.42, 0.42), 1: (0.42, 0.42), 0: (0.42, 0.42)}
    starts = {}
    for bit in range(9, -1, -1):
        starts[bit] = band.cursor["n"]
        switch_cell(band, bit, *sizes[bit])
    band.ports.append(("VREF", starts[9] + 6.0))
    band.first = ["VREF"]

    # let each plate net leave the band in a gap between array columns, near its switch
    def gap_x(x_origin, column):
        return x_origin + column * PITCH_X - GAP_CENTRE

    def nearest(x_origin, columns, target, used):
        column = min((c for c in columns if c not in used), key=lambda c: abs(gap_x(x_origin, c) - target))
        used.add(column)
        return gap_x(x_origin, column)

    used = set()
    band.leaving = {"bpin": nearest(x1, range(1, 17), cin_x, used)}
    for bit in range(9, 4, -1):
        band.leaving[f"plate{bit}"] = nearest(x1, range(1, 17), starts[bit] + 8.0, used)
    used = set()
    for bit in range(4, -1, -1):
        band.leaving[f"plate{bit}"] = nearest(x2, range(1, 6), starts[bit] + 8.0, used)
    band.blocked = [x1 + CAP / 2, vss_x]
    block_right = max(block_right, band.cursor["n"] + 0.5)
    band.x1 = block_right
    band.draw()
    print(f"ragtempsense_dac: bottom band {band.height:.2f} um high")
    band_top = band.height
    d.label("VSS", MET1, 1.0, RAIL / 2)
    d.label("VDD", MET1, 1.0, band_top - RAIL / 2)

    # leave room under the bottom row of dummies for one met1 track per plate net
    y1 = band_top + 2.0
    nets1 = ["bpin", "plate9", "plate8", "plate7", "plate6", "plate5"]
    nets2 = ["plate4", "plate3", "plate2", "plate1", "plate0"]
    track_y = {net: y1 - 0.2 + CROSS_PITCH * k for k, net in enumerate(nets1)}
    track_y.update({net: y1 - 0.2 + CROSS_PITCH * k for k, net in enumerate(nets2)})

    # draw array 1: input capacitor and MSB units round the centre, the bridge in the right ring
    slots1 = [(c, r) for c in range(1, 16) for r in range(1, 16)]
    fixed1 = {(8, 8): "plate5", (1, 1): "VSS", (15, 15): "VSS", (16, BRIDGE_ROW): "lsb"}
    roles1 = assign(slots1, (8, 8), {k: v for k, v in fixed1.items() if k in slots1}, MSB, "bpin")
    roles1[(16, BRIDGE_ROW)] = "bridge"
    array1 = Array(d, x1, y1, 17, 17, roles1, shared=True).draw(no_line=("bridge",))

    # draw array 2: LSB units, the lsb spare opposite the unit of plate0
    slots2 = [(c, r) for c in range(1, 5) for r in range(1, 9)]
    fixed2 = {(1, BRIDGE_ROW): "spare", (4, 9 - BRIDGE_ROW): "plate0"}
    roles2 = assign(slots2, (2.5, 4.5), fixed2, LSB, "VSS")
    array2 = Array(d, x2, y1, 6, 10, roles2, shared=True).draw(no_line=("spare",))

    # link the bridge plate to the spare's plate on met2 and tie the spare's plates together
    bx, by = array1.xy(16, BRIDGE_ROW)
    sx, sy = array2.xy(1, BRIDGE_ROW)
    landing_via(d, bx + 0.85, by)
    landing_via(d, sx + 0.3, sy)
    d.rect(MET2, bx + 0.7, by - 0.445, sx + 0.45, by - 0.075)
    tie_top(d, sx, sy)

    # take TOP from the bus into the gap between the arrays
    descent_x = array1.right() + GAP_CENTRE - ENCLOSURE
    d.rect(MET4, array1.trunks[-1] - 0.15, array1.bus_y - 0.15, descent_x + 0.15, array1.bus_y + 0.15)

    # drop the plate lines to their tracks and raise the band's columns to them
    spans = {}
    for array in (array1, array2):
        for net, lines in array.line_x.items():
            for lx, top_y in lines:
                d.rect(MET2, lx - 0.15, track_y[net] - 0.15, lx + 0.15, top_y)
                d.via1_at(lx, track_y[net])
                spans.setdefault(net, []).append(lx)
    for net in band.leaving:
        x, top_y = band.tops[net]
        d.via2_at(x, top_y - 0.2)
        d.rect(MET2, x - 0.15, top_y - 0.385, x + 0.15, track_y[net] + 0.15)
        d.via1_at(x, track_y[net])
        spans[net].append(x)
    for net, xs in spans.items():
        d.rect(MET1, min(xs) - 0.3, track_y[net] - 0.115, max(xs) + 0.3, track_y[net] + 0.115)
        d.label(net, MET1, min(xs) - 0.1, track_y[net])

    # tie the rings to VSS: array 1's down to the band's rail, array 2's to array 1's
    vx = x1 + CAP / 2
    d.rect(MET3, vx - 0.2, 0.1, vx + 0.2, y1)
    d.via2_at(vx, RAIL / 2)
    d.via1_at(vx, RAIL / 2)
    rx, ry = array1.xy(16, 0)
    d.rect(MET3, rx + CAP, ry - LANDING, x2, ry + CAP + ENCLOSURE)

    # place the reset switches above array 2, mirrored so that lsb leaves downwards
    tg_base = array2.top() + 2.3
    tg = Band(Drawer(layout, top, tg_base, None), x2 + 1.0, block_right)
    tg.add("n", ("TOP", "TOPRST", "VCM"), 1.0, 0.15, lvt=True)
    tg.add("p", ("TOP", "toprstb", "VCM"), 1.0, 0.35, lvt=True)
    tg.align(1.5)
    tg.add("n", ("VSS", "TOPRST", "toprstb"), 0.42, 0.15)
    tg.add("p", ("VDD", "TOPRST", "toprstb"), 0.84, 0.15)
    tg.align(8.0)
    tg.add("n", ("VCM", "TOPRST", "lsb"), 0.42, 0.15, lvt=True)
    tg.add("p", ("VCM", "toprstb", "lsb"), 0.42, 0.35, lvt=True)
    tg.ports = [("TOPRST", x2 + 6.0), ("VCM", x2 + 8.0)]
    tg.first = ["VCM"]
    tg.stacked = ("TOP",)
    tg.blocked = [vdd_x, vss_x]
    tg.leaving = {"lsb": tg.cursor["n"] + 0.3}

    # measure the band with a dry run, then draw it mirrored
    tg.d = Blank(layout, top)
    height = tg.draw().height
    tg.d = Drawer(layout, top, tg_base, height + 0.6)
    tg.draw()

    # run TOP down from the bus to the switches' stacks, beside the band and clear of its channels
    low = min(y for _, y in tg.stacks)
    d.rect(MET4, descent_x - 0.15, low - 0.2, descent_x + 0.15, array1.bus_y + 0.15)
    for x, y in tg.stacks:
        d.rect(MET4, descent_x - 0.15, y - 0.2, x + 0.2, y + 0.2)
    branch_y = tg_base
    lsb_x, _ = tg.tops["lsb"]
    d.via3_at(lsb_x, branch_y)
    trunk = array2.trunks[-1]
    d.rect(MET4, trunk - 0.15, array2.bus_y - 0.15, trunk + 0.15, branch_y)
    d.rect(MET4, min(trunk, lsb_x) - 0.2, branch_y - 0.2, max(trunk, lsb_x) + 0.2, branch_y + 0.2)

    # feed the reset switches from the bottom band's rails
    tg_top = tg_base + height + 0.6
    for x, y_band, y_tg in ((vdd_x, band_top - RAIL / 2, tg_top - (height - RAIL / 2)),
                            (vss_x, RAIL / 2, tg_top - RAIL / 2)):
        d.rect(MET3, x - 0.2, y_band - 0.2, x + 0.2, y_tg + 0.2)
        for y in (y_band, y_tg):
            d.via1_at(x, y)
            d.via2_at(x, y)

    # label the ports and the bus nets
    d.label("TOP", MET4, array1.trunks[0], array1.bus_y)
    d.label("lsb", MET4, array2.trunks[0], array2.bus_y)
    block_top = max(array1.top(), tg_top) + 0.5
    d.rect(BOUNDARY, 0, 0, block_right, block_top)
    return top


def main():
    if len(sys.argv) != 2:
        print("usage: ragtempsense_dac.py OUT.gds")
        return 2
    layout = db.Layout()
    layout.dbu = 0.001
    print("ragtempsense_dac: drawing")
    cell = draw_dac(layout)
    layout.write(sys.argv[1])
    box = cell.dbbox()
    print(f"ragtempsense_dac: {box.width():.2f} um by {box.height():.2f} um, wrote {sys.argv[1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

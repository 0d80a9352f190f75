# ragtempsense_comparator layout

import math
import sys

import klayout.db as db

import layers
from layers import (NWELL, DIFF, TAP, POLY, LICON, POLYRES, LI, MCON, MET1, MET2, MET3, MET4,
                    VIA3, CAPM, NSDM, PSDM, NPC, RPM, LVTN, BOUNDARY, CONTACT, LICON_PITCH,
                    MCON_PITCH, SD, ENDCAP, IMPLANT, WELL, snap)

PORTS = ("VDD", "VSS", "INP", "INN", "VCM", "IB", "AZ1", "AZ2", "TOPRST", "LATCH", "LP", "DEC")
PROBED = ("out1p", "out1n", "out2p", "out2n", "in2p", "in2n", "latp", "latn")

# the two sides of the signal path keep neighbouring trunks, the input side on the left
PAIRS = {"left": ("INP", "INN", "out1n", "in2n", "in2p", "out1p"),
         "right": ("out2n", "latn", "latp", "out2p")}

# sensitive pairs keep neighbouring levels in every channel, inside VSS shield tracks
BANDS = (("INP", "INN"), ("out1n", "out1p"), ("in2n", "in2p"), ("out2n", "out2p"), ("latn", "latp"))
SENSITIVE = {net for pair in BANDS for net in pair}

# routing grid
TRACK = 0.32
TRACK_PITCH = 0.46
TRUNK = 0.4
TRUNK_PITCH = 0.7
DEVICE_GAP = 0.8
TAP_HEIGHT = 0.5
TAP_GAP = 0.4
STRAP = 0.57
RES_WIDTH = 0.35
RES_PITCH = 0.56
SEGMENT_GAP = 1.5
TRACK_SPACE = 0.8
RES_HEAD = 2.08
RES_SEGMENT = 34.0


class Drawer(layers.Drawer):
    """The shared drawer with the comparator's own transistors, taps, resistors and capacitors."""

    def mos(self, x, y, width, length, fingers, kind, lvt=False):
        """Fingers side by side from (x, y), gate strap on top.

        Returns the strip centres (left to right), the top of the diffusion and the strap centre.
        """
        pitch = length + SD
        x1, y1 = x + fingers * pitch + SD, y + width
        self.rect(DIFF, x, y, x1, y1)
        self.rect(PSDM if kind == "p" else NSDM, x - IMPLANT, y - IMPLANT, x1 + IMPLANT, y1 + IMPLANT)

        # contact the source and drain strips
        strips = []
        for i in range(fingers + 1):
            sx = x + i * pitch + 0.06
            self.cuts(LICON, sx, y + 0.1, sx + CONTACT, y1 - 0.1, CONTACT, LICON_PITCH)
            self.rect(LI, sx, y, sx + CONTACT, y1)
            self.cuts(MCON, sx, y + 0.06, sx + CONTACT, y1 - 0.06, CONTACT, MCON_PITCH)
            strips.append(sx + CONTACT / 2)

        # join the gates with a poly strap above the diffusion
        for i in range(fingers):
            gx = x + SD + i * pitch
            self.rect(POLY, gx, y - ENDCAP, gx + length, y1 + 0.2)
        s0, s1 = x + SD - 0.1, x1 - SD + 0.1
        self.rect(POLY, s0, y1 + 0.2, s1, y1 + STRAP)
        self.cuts(LICON, s0 + 0.1, y1 + 0.3, s1 - 0.1, y1 + 0.47, CONTACT, LICON_PITCH)
        self.rect(LI, s0, y1 + 0.3, s1, y1 + 0.47)
        self.cuts(MCON, s0 + 0.1, y1 + 0.3, s1 - 0.1, y1 + 0.47, CONTACT, MCON_PITCH)
        self.rect(MET1, s0, y1 + 0.24, s1, y1 + 0.53)
        self.rect(NPC, s0 - 0.05, y1 + 0.2, s1 + 0.05, y1 + STRAP)
        if lvt:
            self.rect(LVTN, x + SD - 0.18, y - ENDCAP - 0.18, x1 - SD + 0.18, y1 + STRAP + 0.18)
        return strips, y1, (s0 + s1) / 2

    def tap_row(self, x0, x1, y, kind):
        """Tap strip under a row, on li1 only but for a pad at its left end."""
        self.rect(TAP, x0, y, x1, y + TAP_HEIGHT)
        self.rect(NSDM if kind == "p" else PSDM, x0 - IMPLANT, y - IMPLANT, x1 + IMPLANT, y + TAP_HEIGHT + IMPLANT)
        self.cuts(LICON, x0 + 0.12, y + 0.12, x1 - 0.12, y + TAP_HEIGHT - 0.12, CONTACT, LICON_PITCH)
        self.rect(LI, x0, y, x1, y + TAP_HEIGHT)
        self.cuts(MCON, x0 + 0.06, y + 0.06, x0 + 0.74, y + TAP_HEIGHT - 0.06, CONTACT, MCON_PITCH)
        self.rect(MET1, x0, y, x0 + 0.8, y + TAP_HEIGHT)
        return x0 + 0.4

    def res_strip(self, x, y, length):
        """One res_high_po strip of 0.35 um along y; returns the x of its centre and both head spans."""
        total = length + 2 * RES_HEAD
        middle = x + RES_WIDTH / 2
        self.rect(POLY, x, y, x + RES_WIDTH, y + total)
        self.rect(POLYRES, x, y + RES_HEAD, x + RES_WIDTH, y + total - RES_HEAD)
        heads = []
        for c0 in (y + 0.08, y + total - 2.08):
            self.rect(LICON, middle - 0.095, c0, middle + 0.095, c0 + 2.0)
            self.rect(LI, x, c0 - 0.08, x + RES_WIDTH, c0 + 2.08)
            for k in range(5):
                v = c0 + 0.15 + k * MCON_PITCH
                self.rect(MCON, middle - CONTACT / 2, v, middle + CONTACT / 2, v + CONTACT)
            self.rect(MET1, x, c0 - 0.08, x + RES_WIDTH, c0 + 2.08)
            heads.append((c0 - 0.08, c0 + 2.08))
        return middle, heads

    def track_via2(self, x, level, half):
        """via2 on a track, no taller than the track, so tracks can sit at their least pitch."""
        self.rect(layers.VIA2, x - 0.1, level - 0.1, x + 0.1, level + 0.1)
        self.rect(MET2, x - half, level - TRACK / 2, x + half, level + TRACK / 2)
        self.rect(MET3, x - half, level - 0.2, x + half, level + 0.2)

    def mim(self, x, y, side_x, side_y):
        """cap_mim_m3_1: met3 bottom plate, capm and a met4 top plate on via3."""
        self.rect(CAPM, x, y, x + side_x, y + side_y)
        self.rect(MET3, x - 0.3, y - 0.3, x + side_x + 0.3, y + side_y + 0.3)
        self.cuts(VIA3, x + 0.3, y + 0.3, x + side_x - 0.3, y + side_y - 0.3, 0.2, 0.4)
        self.rect(MET4, x + 0.1, y + 0.1, x + side_x - 0.1, y + side_y - 0.1)


# devices, row by row from the bottom: name, kind, finger width, length, fingers, drain, gate, source
# Kind n and p are nfet_01v8 and pfet_01v8, nl and pl their lvt versions.

def unit(name, drain, gate, source="VSS", width=4.0, length=2.0, kind="n", fingers=1):
    return (name, kind, width, length, fingers, drain, gate, source)


def small(name, drain, gate, source, kind):
    width = 0.42 if kind[0] == "n" else 0.84
    return (name, kind, width, 0.15, 1, drain, gate, source)


def dummy(kind, width, length):
    rail = "VDD" if kind[0] == "p" else "VSS"
    return ("dummy", kind, width, length, 1, rail, rail, rail)


GAP = ("gap", 2.0)

BIAS_ROW = (
    [unit("XF0", "pbleed", "IB", width=1.0)]
    + [unit(f"XF{k}", "pbleed", "bias_fast", width=1.0) for k in (1, 2, 3)]
    + [unit("XB0", "IB", "IB"), small("XB1", "bias_fast", "lp_b", "IB", "n"),
       small("XB2", "bias_fast", "lp_d", "VSS", "n")]
    + [unit(f"XT1{k:02d}", "tail1", "IB" if k < 4 else "bias_fast") for k in range(16)]
    + [unit(f"XT2{k}", "tail2", "IB" if k == 0 else "bias_fast") for k in range(4)]
    + [unit("XV9", "VCM", "IB"), unit("XV0", "pbias", "IB", width=2.0)]
)


def quad_row(first, second):
    """One row of the cross-coupled quads, stage 1 then stage 2, each inside dummies."""
    stage1 = [unit(f"XA1{k}", f"out1{side}", gate, "tail1", 7.5, 1.5, "nl", 4) for k, side, gate in first]
    stage2 = [unit(f"XA2{k}", f"out2{side}", gate, "tail2", 5.0, 1.0, "nl") for k, side, gate in second]
    return ([dummy("nl", 7.5, 1.5)] + stage1 + [dummy("nl", 7.5, 1.5), GAP, dummy("nl", 5.0, 1.0)]
            + stage2 + [dummy("nl", 5.0, 1.0)])


QUAD_ROW_A = quad_row([("0a", "n", "INP"), ("1a", "p", "INN")], [("0a", "n", "in2p"), ("1a", "p", "in2n")])
QUAD_ROW_B = quad_row([("1b", "p", "INN"), ("0b", "n", "INP")], [("1b", "p", "in2n"), ("0b", "n", "in2p")])

VCM_ROW = [
    unit("XV7", "vcm_gate", "vcm_gate", "vcm_level", 5.0, 1.0, fingers=4),
    unit("XV8", "VDD", "vcm_gate", "VCM", 5.0, 1.0, fingers=4),
    unit("XV4", "vcm_level", "vcm_level", "vcm_source", 3.75, 1.5, "nl", 2),
]

SWITCH_ROW = [
    small("XZ10", "in2n", "az1_d", "VCM", "nl"), small("XZ11", "in2p", "az1_d", "VCM", "nl"),
    small("XZ20", "latp", "az2_d", "VCM", "nl"), small("XZ21", "latn", "az2_d", "VCM", "nl"),
    unit("XN0", "INN", "TOPRST", "VCM", 1.0, 0.15, "nl"),
]

DRIVERS_N = (
    [small(name, drain, gate, "VSS", "n") for name, drain, gate in (
        ("XDlp0", "lp_b", "LP"), ("XDlp2", "lp_d", "lp_b"), ("XDaz10", "az1_b", "AZ1"),
        ("XDaz12", "az1_d", "az1_b"), ("XDaz20", "az2_b", "AZ2"), ("XDaz22", "az2_d", "az2_b"),
        ("XDrst0", "toprst_b", "TOPRST"))]
    + [unit("XDla0", "latch_b", "LATCH", "VSS", 0.5, 0.15), unit("XDla2", "latch_d", "latch_b", "VSS", 1.0, 0.15)]
)

LATCH_N = [
    unit("XL3", "qn", "qp", "dp", 1.0, 0.15), unit("XL1", "dp", "latp", "ltail", 4.0, 1.0),
    unit("XL0", "ltail", "latch_d", "VSS", 2.0, 0.15), unit("XL2", "dn", "latn", "ltail", 4.0, 1.0),
    unit("XL4", "qp", "qn", "dn", 1.0, 0.15),
]

SR_N = (
    [small(name, drain, gate, "VSS", "n") for name, drain, gate in (
        ("XQ0", "setn", "qn"), ("XQ2", "setp", "qp"), ("XQ4", "hold", "setn"), ("XQ5", "hold", "hold_b"),
        ("XQ8", "hold_b", "setp"), ("XQ9", "hold_b", "hold"), ("XQ16", "hold_b", "az2_d"),
        ("XQ12", "DEC", "hold_b"), ("XQ14", "hold_load", "hold"))]
)


def load(name, drain, gate="pbleed"):
    return unit(name, drain, gate, "VDD", 2.0, 4.0, "p")


LOAD_ROW = (
    [unit("XS10", "load1n", "lp_d", "VDD", 2.0, 0.15, "p"), dummy("p", 2.0, 4.0)]
    + [load(f"XP1{k}", "out1n" if k in (0, 1, 2, 3) else "out1p") for k in (0, 4, 5, 1, 2, 6, 7, 3)]
    + [dummy("p", 2.0, 4.0), unit("XS11", "load1p", "lp_d", "VDD", 2.0, 0.15, "p"), GAP,
       unit("XS20", "load2n", "lp_d", "VDD", 2.0, 0.15, "p"), dummy("p", 2.0, 4.0),
       load("XP20", "out2n"), load("XP21", "out2p"),
       dummy("p", 2.0, 4.0), unit("XS21", "load2p", "lp_d", "VDD", 2.0, 0.15, "p"), GAP,
       load("XP0", "pbleed")]
)

DRIVERS_P = [unit(name, drain, gate, "VDD", width, 0.15, "p") for name, drain, gate, width in (
    ("XDlp1", "lp_b", "LP", 0.84), ("XDlp3", "lp_d", "lp_b", 0.84), ("XDaz11", "az1_b", "AZ1", 0.84),
    ("XDaz13", "az1_d", "az1_b", 0.84), ("XDaz21", "az2_b", "AZ2", 0.84), ("XDaz23", "az2_d", "az2_b", 0.84),
    ("XDrst1", "toprst_b", "TOPRST", 0.84), ("XDla1", "latch_b", "LATCH", 1.0), ("XDla3", "latch_d", "latch_b", 2.0))]

VCM_PMOS = [
    unit("XV1", "pbias", "pbias", "VDD", 4.0, 4.0, "p", 2), unit("XV2", "vcm_gate", "pbias", "VDD", 4.0, 4.0, "p", 2),
    unit("XV3", "vcm_gate", "pbias", "VDD", 4.0, 4.0, "p", 2), GAP,
    unit("XN1", "INN", "toprst_b", "VCM", 1.0, 0.35, "pl"),
]

LATCH_P = [
    unit("XL9", "dp", "latch_d", "VDD", 0.5, 0.15, "p"), unit("XL7", "qn", "latch_d", "VDD", 0.5, 0.15, "p"),
    unit("XL5", "qn", "qp", "VDD", 1.0, 0.15, "p"), unit("XL6", "qp", "qn", "VDD", 1.0, 0.15, "p"),
    unit("XL8", "qp", "latch_d", "VDD", 0.5, 0.15, "p"), unit("XL10", "dn", "latch_d", "VDD", 0.5, 0.15, "p"),
]

SR_P = (
    [unit(name, drain, gate, source, 0.84, 0.15, "p") for name, drain, gate, source in (
        ("XQ1", "setn", "qn", "VDD"), ("XQ3", "setp", "qp", "VDD"), ("XQ6", "hold_mid", "setn", "VDD"),
        ("XQ7", "hold", "hold_b", "hold_mid"), ("XQ17", "hold_b_top", "az2_d", "VDD"),
        ("XQ10", "hold_b_mid", "setp", "hold_b_top"), ("XQ11", "hold_b", "hold", "hold_b_mid"),
        ("XQ13", "DEC", "hold_b", "VDD"), ("XQ15", "hold_load", "hold", "VDD"))]
)

# tiers from the bottom, each a list of segments side by side
# The latch and the logic sit in the lowest tier, so LATCH and the logic lines never share a
# channel with INP and INN. The drivers, the StrongARM and the SR latch each keep their NMOS and
# PMOS groups side by side, so that their short nets can share track levels.
TIERS = [
    [("n", DRIVERS_N), ("p", DRIVERS_P), ("n", LATCH_N), ("p", LATCH_P), ("n", SR_N), ("p", SR_P)],
    [("n", BIAS_ROW)],
    [("n", QUAD_ROW_A), ("n", VCM_ROW)],
    [("n", QUAD_ROW_B), ("n", SWITCH_ROW), ("p", VCM_PMOS)],
    [("p", LOAD_ROW)],
]

# resistor chains left to right, mirrored about the VCM resistor: name, length, left end, right end
RESISTORS = [
    ("XR22", 1556, "VDD", "load2n"), ("XR20", 518, "load2n", "out2n"),
    ("XR12", 379, "VDD", "load1n"), ("XR10", 125.5, "load1n", "out1n"),
    ("XV5", 250, "vcm_source", "VSS"),
    ("XR11", 125.5, "out1p", "load1p"), ("XR13", 379, "load1p", "VDD"),
    ("XR21", 518, "out2p", "load2p"), ("XR23", 1556, "load2p", "VDD"),
]


def segments(length, longest=RES_SEGMENT):
    """Even count of equal segments no longer than longest, so both ends sit at the bottom."""
    count = math.ceil(length / longest)
    count += count % 2
    return count, snap(length / count)


# capacitors: name, top plate, bottom plate, side, group, left edge
# Group "rows" measures its left edge from the tiers' left edge and lands its tabs in the channel
# under the lowest tier. The other two measure from the resistor block's axis, so each pair is
# mirrored, and land in the channel under the resistors, "upper" from below and "res" from above.
CAPS = [
    ("XN2", "INN", "VSS", 52.8, "rows", 1.0),
    ("XV6", "VCM", "VSS", 30.0, "rows", 56.0),
    ("XC10", "out1p", "out1n", 11.0, "upper", -5.5),
    ("XC20", "out2p", "out2n", 4.0, "upper", 8.0),
    ("XC24", "latn", "VSS", 8.7, "res", -45.05),
    ("XC22", "out2n", "latn", 8.7, "res", -34.35),
    ("XC11", "out1n", "in2n", 22.4, "res", -23.65),
    ("XC12", "out1p", "in2p", 22.4, "res", 1.25),
    ("XC21", "out2p", "latp", 8.7, "res", 25.65),
    ("XC23", "latp", "VSS", 8.7, "res", 36.35),
]


# planning, before anything is drawn

def place_tier(segments):
    """Devices with their x, taps with their span, and the pins that go down and up."""
    devices, taps, strips, gates, gaps = [], [], [], [], []
    x = 0.0
    for kind, items in segments:
        start = x
        strips.append((start + 0.4, "VDD" if kind == "p" else "VSS"))
        x += 1.4
        end = None
        for item in items:
            if item[0] == "gap":
                x += item[1]
                continue
            name, device_kind, width, length, fingers, drain, gate, source = item
            pitch = length + SD
            if end is not None:
                middle = (end + x) / 2
                gaps.append(middle)
                if x - end > 2.4:
                    gaps += [middle - 0.7, middle + 0.7]
            end = x + fingers * pitch + SD
            devices.append((item, x))
            for i in range(fingers + 1):
                strips.append((x + i * pitch + 0.06 + CONTACT / 2, source if i % 2 == 0 else drain))
            gates.append((x + (fingers * pitch + SD) / 2, gate))
            x += fingers * pitch + SD + DEVICE_GAP
        taps.append((start, x - DEVICE_GAP, kind))
        x += SEGMENT_GAP
    return devices, taps, strips, gates, x - SEGMENT_GAP, gaps


def pack(spans):
    """Share levels between tracks whose spans are apart; returns the level of each net."""
    levels, level = [], {}
    for net, low, high in sorted(spans, key=lambda span: span[1]):
        for k, taken in enumerate(levels):
            if all(low > right + TRACK_SPACE or high < left - TRACK_SPACE for left, right in taken):
                taken.append((low, high))
                level[net] = k
                break
        else:
            levels.append([(low, high)])
            level[net] = len(levels) - 1
    return level, len(levels)


def chain_plan(longest):
    """Segments of every chain and their left edges, and the block's width."""
    chains = []
    strip_x = 0.0
    for name, length, left, right in RESISTORS:
        count, segment = segments(length, longest)
        chains.append((name, count, segment, left, right, strip_x))
        strip_x += count * RES_PITCH
    return chains, strip_x - RES_PITCH + RES_WIDTH


def draw_comparator(layout, span=None):
    """Draw the cell; span is the x range the resistor block may fill, by default the tiers'."""
    top = layout.create_cell("ragtempsense_comparator")
    d = Drawer(layout, top)

    # place the tiers and the resistor chains
    tiers = [place_tier(segments) for segments in TIERS]
    width = max(tier[4] for tier in tiers)
    final = span is not None
    if span is None:
        span = (0.0, width)
    longest = RES_SEGMENT
    chains, res_width = chain_plan(longest)
    while res_width > span[1] - span[0]:
        longest += 0.25
        chains, res_width = chain_plan(longest)
    while True:
        shorter, shorter_width = chain_plan(longest - 0.25)
        if shorter_width > span[1] - span[0]:
            break
        longest -= 0.25
        chains, res_width = shorter, shorter_width
    axis = (span[0] + span[1]) / 2
    res_x = axis - res_width / 2
    res_pins = []
    for name, count, segment, left, right, offset in chains:
        res_pins += [(offset + RES_WIDTH / 2, left), (offset + (count - 1) * RES_PITCH + RES_WIDTH / 2, right)]

    # gather the pins of every channel and group
    top_channel = len(TIERS)
    pins = {}

    def add(channel, group, net, x):
        pins.setdefault((channel, group), {}).setdefault(net, []).append(x)

    for k, (devices, taps, strips, gates, _, _) in enumerate(tiers):
        for x, net in strips:
            add(k, "above", net, x)
        for x, net in gates:
            add(k + 1, "below", net, x)
    for x, net in res_pins:
        add(top_channel, "above", net, res_x + x)
    cap_channel = {"rows": 0, "upper": top_channel, "res": top_channel}
    cap_x = {}

    def tab_x(name, side_um, group, offset):
        """Bottom and top plate tabs, mirrored right of the resistor block's axis."""
        x = cap_x[name]
        if group == "res" and offset > 0:
            return x + side_um - 1.0, x + side_um - 3.0
        return x + 1.0, x + 3.0

    for name, top_net, bottom_net, side_um, group, offset in CAPS:
        x = offset if group == "rows" else axis + offset
        cap_x[name] = x
        channel = cap_channel[group]
        for net, tab in zip((bottom_net, top_net), tab_x(name, side_um, group, offset)):
            group_name = "below" if net in pins.get((channel, "below"), {}) else "above"
            add(channel, group_name, net, tab)

    # cross a tier on met1 where a net's two tracks lie in neighbouring channels, in a gap
    # between two devices where no other column runs
    entries = {}
    for key, nets in pins.items():
        for net in nets:
            entries.setdefault(net, []).append(key)
    feeds = {}
    for net, where in sorted(entries.items()):
        if net in ("VSS", "VDD") or net in SENSITIVE or len(where) != 2:
            continue
        (first, group0), (second, group1) = sorted(where)
        if second == first + 1:
            candidates = tiers[first][5]
        elif second == first and first > 0:
            candidates = tiers[first - 1][5] + (tiers[first][5] if first < len(TIERS) else [])
        else:
            continue
        own = pins[where[0]][net] + pins[where[1]][net]
        centre = sum(own) / len(own)
        blockers = [x for (channel, group), nets in pins.items() if channel in (first, second)
                    for xs in nets.values() for x in xs]
        for x in sorted(candidates, key=lambda x: abs(x - centre)):
            if all(abs(x - b) >= 0.5 for b in blockers):
                feeds[net] = (x, where)
                for channel, group in where:
                    add(channel, group, net, x)
                break

    # check that tabs sharing a channel keep apart, since they cross its tracks on met3 and met4
    for channel in set(cap_channel.values()):
        tabs = sorted(tab for name, _, _, side_um, group, offset in CAPS if cap_channel[group] == channel
                      for tab in tab_x(name, side_um, group, offset))
        assert all(b - a > 1.5 for a, b in zip(tabs, tabs[1:])), f"capacitor tabs too close in channel {channel}"

    # give a trunk to every net still on more than one track, at the side nearer its pins
    tracks = {}
    for (channel, group), nets in pins.items():
        for net, xs in nets.items():
            tracks.setdefault(net, []).append(sum(xs) / len(xs))
    trunked = {net for net, centres in tracks.items() if len(centres) > 1 and net not in feeds}
    side = {}
    for net in trunked:
        centre = sum(tracks[net]) / len(tracks[net])
        side[net] = "left" if net != "VDD" and centre < width / 2 else "right"
    for net in PAIRS["left"]:
        side[net] = "left"
    for net in PAIRS["right"]:
        side[net] = "right"

    # share levels inside each group of each channel, the signal pairs' band next to the other
    # group and each pair between shields
    far = 1e6
    levels = {}
    counts = {}
    shields = {}
    for (channel, group), nets in pins.items():
        spans = []
        for net, xs in nets.items():
            low, high = min(xs), max(xs)
            if net in trunked:
                low, high = (-far, high) if side[net] == "left" else (low, far)
            if net not in SENSITIVE:
                spans.append((net, low, high))
        level, count = pack(spans)
        band = []
        for pair in BANDS:
            present = [net for net in pair if net in nets]
            if present:
                band += [None] + present
        if band:
            band.append(None)
        start = count if group == "below" else 0
        if group == "above":
            level = {net: k + len(band) for net, k in level.items()}
        for k, net in enumerate(band):
            if net is None:
                shields.setdefault((channel, group), []).append(start + k)
            else:
                level[net] = start + k
        levels[(channel, group)], counts[(channel, group)] = level, count + len(band)

    # stack the channels, tiers and resistor block
    channel_y = []
    tier_y = []
    y = 0.0
    for k in range(len(TIERS) + 1):
        channel_y.append(y)
        y += (counts.get((k, "below"), 0) + counts.get((k, "above"), 0)) * TRACK_PITCH + 0.8
        if k < len(TIERS):
            tier_y.append(y + 0.2)
            tallest = max(item[2] for item, _ in tiers[k][0])
            y += 0.2 + TAP_HEIGHT + TAP_GAP + tallest + STRAP + 0.6
    res_y = y + 0.5
    tallest = max(chain[2] for chain in chains) + 2 * RES_HEAD
    height = res_y + tallest + 0.5

    def level_y(channel, group, net=None, index=None):
        base = channel_y[channel] + 0.4 + TRACK / 2
        if group == "above":
            base += counts.get((channel, "below"), 0) * TRACK_PITCH
        return base + (levels[(channel, group)][net] if net is not None else index) * TRACK_PITCH

    # find each trunk's reach, then give the pairs fixed columns inside shields and pack the rest
    reach = {}
    for (channel, group), nets in pins.items():
        for net in nets:
            if net in trunked:
                y = level_y(channel, group, net)
                low, high = reach.get(net, (y, y))
                reach[net] = (min(low, y), max(high, y))
    columns = {"left": [[]], "right": [[]]}
    column_of = {"VSS": ("left", 0), "VDD": ("right", 0)}
    shield_columns = {}
    for where, nets in PAIRS.items():
        for net in nets:
            if net in trunked and net not in ("INP", "INN"):
                columns[where].append([reach[net]])
                column_of[net] = (where, len(columns[where]) - 1)
        shield_columns[where] = len(columns[where])
        columns[where].append([(-far, far)])
    for net in sorted(trunked - set(column_of) - {"INP", "INN"}, key=lambda net: reach[net][0] - reach[net][1]):
        low, high = reach[net]
        stack = columns[side[net]]
        first = shield_columns[side[net]] + 1
        for c, taken in enumerate(stack[first:], first):
            if all(low > top_y + 1.0 or high < bottom_y - 1.0 for bottom_y, top_y in taken):
                taken.append((low, high))
                column_of[net] = (side[net], c)
                break
        else:
            stack.append([(low, high)])
            column_of[net] = (side[net], len(stack) - 1)
    outer = len(columns["left"])
    trunk_x = {}
    for net, (where, c) in column_of.items():
        trunk_x[net] = [-1.0 - c * TRUNK_PITCH] if where == "left" else [width + 1.0 + c * TRUNK_PITCH]
    # put the input pair outermost on the left, between two more VSS trunks
    trunk_x["VSS"] += [-1.0 - c * TRUNK_PITCH for c in (shield_columns["left"], outer, outer + 3)]
    trunk_x["VDD"].append(width + 1.0 + shield_columns["right"] * TRUNK_PITCH)
    trunk_x["INN"] = [-1.0 - (outer + 1) * TRUNK_PITCH]
    trunk_x["INP"] = [-1.0 - (outer + 2) * TRUNK_PITCH]
    left_edge = -1.0 - (outer + 3) * TRUNK_PITCH - 1.0
    right_edge = width + 1.0 + (len(columns["right"]) - 1) * TRUNK_PITCH + 1.0
    if final:
        print(f"ragtempsense_comparator: {len(feeds)} crossings, {len(trunked)} trunks in {outer + 4} + {len(columns['right'])} columns")

    # run pins on met1 from a device to its track, with a via1 there
    spans = {}

    def pin(channel, group, net, x, y_from):
        level = level_y(channel, group, net)
        if group == "above":
            d.rect(MET1, x - 0.115, level - TRACK / 2, x + 0.115, y_from)
        else:
            d.rect(MET1, x - 0.13, y_from, x + 0.13, level + TRACK / 2)
        d.via1(x - 0.16, level - TRACK / 2, x + 0.16, level + TRACK / 2)
        spans.setdefault((net, level), []).append(x)

    # draw the tiers
    for k, (devices, taps, strips, gates, _, _) in enumerate(tiers):
        tap_y = tier_y[k]
        diff_y = tap_y + TAP_HEIGHT + TAP_GAP
        for x0, x1, kind in taps:
            tap_x = d.tap_row(x0, x1, tap_y, kind)
            pin(k, "above", "VDD" if kind == "p" else "VSS", tap_x, tap_y)
            if kind == "p":
                tallest = max(item[2] for item, x in devices if x0 <= x <= x1)
                d.rect(NWELL, x0 - WELL, tap_y - WELL, x1 + WELL, diff_y + tallest + WELL)
        for item, x in devices:
            name, device_kind, width_um, length, fingers, drain, gate, source = item
            strip_xs, top_y, strap_x = d.mos(x, diff_y, width_um, length, fingers, device_kind[0],
                                             device_kind.endswith("l"))
            for i, sx in enumerate(strip_xs):
                d.rect(MET1, sx - 0.115, diff_y, sx + 0.115, top_y)
                pin(k, "above", source if i % 2 == 0 else drain, sx, diff_y)
            pin(k + 1, "below", gate, strap_x, top_y + 0.24)

    # draw the resistor chains, joined on met1 at alternate ends
    block_top = res_y
    for name, count, segment, left, right, offset in chains:
        heads = []
        for i in range(count):
            heads.append(d.res_strip(res_x + offset + i * RES_PITCH, res_y, segment))
        for i in range(count - 1):
            low, high = heads[i][1][1 if i % 2 == 0 else 0]
            d.rect(MET1, heads[i][0] - RES_WIDTH / 2, low, heads[i + 1][0] + RES_WIDTH / 2, high)
        pin(top_channel, "above", left, heads[0][0], heads[0][1][0][1])
        pin(top_channel, "above", right, heads[-1][0], heads[-1][1][0][1])
        block_top = max(block_top, res_y + segment + 2 * RES_HEAD)
    d.rect(RPM, res_x - 0.29, res_y - 0.2, res_x + res_width + 0.29, block_top + 0.2)
    d.rect(NPC, res_x - 0.095, res_y - 0.095, res_x + res_width + 0.095, block_top + 0.095)
    d.rect(PSDM, res_x - 0.3, res_y - 0.3, res_x + res_width + 0.3, block_top + 0.3)

    # draw the capacitors and their tabs
    boxes = []
    for name, top_net, bottom_net, side_um, group, offset in CAPS:
        channel = cap_channel[group]
        x = cap_x[name]
        if group == "rows":
            y0 = tier_y[0] + 0.8
            assert y0 + side_um + 1.5 < channel_y[top_channel], name
        elif group == "res":
            y0 = res_y + 1.0
        else:
            y0 = channel_y[top_channel] - 1.0 - side_um
        d.mim(x, y0, side_um, side_um)
        boxes.append((name, db.DBox(x, y0, x + side_um, y0 + side_um)))
        for net, tab, layer in zip((bottom_net, top_net), tab_x(name, side_um, group, offset), (MET3, MET4)):
            group_name = "below" if net in pins.get((channel, "below"), {}) else "above"
            level = level_y(channel, group_name, net)
            if group == "upper":
                ends = (y0 + side_um - 0.5, level + 0.3)
            else:
                ends = (level - 0.3, y0 + 0.5)
            d.rect(layer, tab - 0.3, min(ends), tab + 0.3, max(ends))
            d.track_via2(tab, level, 0.3)
            if layer == MET4:
                d.via3(tab - 0.3, level - 0.3, tab + 0.3, level + 0.3)
            spans.setdefault((net, level), []).append(tab)

    # check that the capacitors keep their bottom plates 1.2 um apart
    for k, (name, box) in enumerate(boxes):
        for other, near in boxes[k + 1:]:
            assert not box.enlarged(db.DVector(0.95, 0.95)).overlaps(near.enlarged(db.DVector(0.95, 0.95))), (name, other)

    # draw the crossings between neighbouring channels
    for net, (x, where) in feeds.items():
        ends = [level_y(channel, group, net) for channel, group in where]
        d.rect(MET1, x - 0.115, min(ends) - TRACK / 2, x + 0.115, max(ends) + TRACK / 2)
        for level in ends:
            d.via1(x - 0.16, level - TRACK / 2, x + 0.16, level + TRACK / 2)
            spans.setdefault((net, level), []).append(x)

    # draw the tracks, out to the trunks
    for (net, level), xs in spans.items():
        ends = list(xs)
        if net in trunked:
            ends += trunk_x[net]
            for tx in trunk_x[net]:
                d.track_via2(tx, level, TRUNK / 2)
        d.rect(MET2, min(ends) - 0.2, level - TRACK / 2, max(ends) + 0.2, level + TRACK / 2)

    # draw the shields, tied to the VSS trunks
    for (channel, group), indices in shields.items():
        for index in indices:
            level = level_y(channel, group, index=index)
            d.rect(MET2, min(trunk_x["VSS"]) - 0.2, level - TRACK / 2, right_edge - 0.8, level + TRACK / 2)
            for tx in trunk_x["VSS"]:
                d.track_via2(tx, level, TRUNK / 2)
            low, high = reach["VSS"]
            reach["VSS"] = (min(low, level), max(high, level))

    # draw the trunks and label the ports and the probed nets
    for net in trunked:
        low, high = reach[net]
        for tx in trunk_x[net]:
            d.rect(MET3, tx - TRUNK / 2, low - 0.3, tx + TRUNK / 2, high + 0.3)
        if net in PORTS or net in PROBED:
            d.label(net, MET3, trunk_x[net][0], high)
    for (net, level), xs in spans.items():
        if net not in trunked and (net in PORTS or net in PROBED):
            d.label(net, MET2, xs[0], level)

    # move the cell so its boundary starts at the origin
    left_edge = min(left_edge, res_x - 0.5)
    right_edge = max(right_edge, res_x + res_width + 0.5)
    top.transform(db.Trans(db.Point(round(-left_edge * 1000), 0)))
    d.rect(BOUNDARY, 0, 0, right_edge - left_edge, height)
    return top, (left_edge + 0.5, right_edge - 0.5)


def main():
    if len(sys.argv) != 2:
        print("usage: ragtempsense_comparator.py OUT.gds")
        return 2
    layout = db.Layout()
    layout.dbu = 0.001
    print("ragtempsense_comparator: drawing")

    # find the spines' width in a first pass, so the resistor block can span it too
    _, span = draw_comparator(db.Layout())
    cell, _ = draw_comparator(layout, span)
    layout.write(sys.argv[1])
    box = cell.dbbox()
    print(f"ragtempsense_comparator: {box.width():.2f} um by {box.height():.2f} um, "
          f"{box.width() * box.height():.0f} um2, wrote {sys.argv[1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

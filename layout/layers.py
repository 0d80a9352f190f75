# sky130 layers and contact rules

import klayout.db as db

# GDS layers
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
POLYRES = (66, 13)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
RPM = (86, 20)
LVTN = (125, 44)
BOUNDARY = (235, 4)
LABEL = {LI: (67, 5), MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}

# contact geometry, in um
CONTACT = 0.17
LICON_PITCH = 0.34
MCON_PITCH = 0.36
SD = 0.29
ENDCAP = 0.13
IMPLANT = 0.125
WELL = 0.18


def snap(value):
    return round(value * 200) / 200


def box(x0, y0, x1, y1):
    """Integer box in database units from um."""
    return db.Box(round(x0 * 1000), round(y0 * 1000), round(x1 * 1000), round(y1 * 1000))


def grow_to(x0, y0, x1, y1, least):
    """Grow a box about its centre to at least this size."""
    if x1 - x0 < least:
        x0, x1 = (x0 + x1 - least) / 2, (x0 + x1 + least) / 2
    if y1 - y0 < least:
        y0, y1 = (y0 + y1 - least) / 2, (y0 + y1 + least) / 2
    return x0, y0, x1, y1


class Drawer:
    """Rectangles, labels, contacts and vias in one cell."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def rect(self, layer, x0, y0, x1, y1):
        box = db.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
        self.cell.shapes(self.layout.layer(*layer)).insert(box)
        return box

    def region(self, layer, region):
        self.cell.shapes(self.layout.layer(*layer)).insert(region)

    def label(self, text, layer, x, y):
        self.cell.shapes(self.layout.layer(*LABEL[layer])).insert(db.DText(text, snap(x), snap(y)))
        self.rect(layer, x - 0.01, y - 0.01, x + 0.01, y + 0.01)

    def cuts(self, layer, x0, y0, x1, y1, size, pitch):
        """Centre a grid of square cuts inside a box."""
        count_x = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
        count_y = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
        start_x = (x0 + x1) / 2 - ((count_x - 1) * pitch + size) / 2
        start_y = (y0 + y1) / 2 - ((count_y - 1) * pitch + size) / 2
        start_x, start_y = snap(start_x), snap(start_y)
        for i in range(count_x):
            for j in range(count_y):
                x = snap(start_x + i * pitch)
                y = snap(start_y + j * pitch)
                self.rect(layer, x, y, x + size, y + size)

    # contacts and vias
    def li_to_met1(self, x0, y0, x1, y1):
        """mcon column inside an li1 box, with met1 over it."""
        self.cuts(MCON, x0, y0 + 0.06, x1, y1 - 0.06, CONTACT, MCON_PITCH)
        self.rect(MET1, x0 - 0.03, y0, x1 + 0.03, y1)

    def via1(self, x0, y0, x1, y1):
        """via1 array in a box, met1 and met2 around it."""
        x0, y0, x1, y1 = grow_to(x0, y0, x1, y1, 0.32)
        self.cuts(VIA1, x0 + 0.085, y0 + 0.085, x1 - 0.085, y1 - 0.085, 0.15, 0.32)
        self.rect(MET1, x0, y0, x1, y1)
        self.rect(MET2, x0, y0, x1, y1)

    def via2(self, x0, y0, x1, y1):
        """via2 array in a box, met2 and met3 around it."""
        x0, y0, x1, y1 = grow_to(x0, y0, x1, y1, 0.37)
        self.cuts(VIA2, x0 + 0.085, y0 + 0.085, x1 - 0.085, y1 - 0.085, 0.2, 0.4)
        self.rect(MET2, x0, y0, x1, y1)
        self.rect(MET3, x0, y0, x1, y1)

    def via3(self, x0, y0, x1, y1):
        """via3 array in a box, met3 and met4 around it."""
        x0, y0, x1, y1 = grow_to(x0, y0, x1, y1, 0.4)
        self.cuts(VIA3, x0 + 0.1, y0 + 0.1, x1 - 0.1, y1 - 0.1, 0.2, 0.4)
        self.rect(MET3, x0, y0, x1, y1)
        self.rect(MET4, x0, y0, x1, y1)

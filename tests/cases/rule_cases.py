import math

import klayout.db as db

# KIT LAYERS
ACTIV = (1, 0)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METAL = {"metal1": (8, 0), "metal2": (10, 0), "metal3": (30, 0), "metal4": (50, 0), "metal5": (67, 0),
         "topmetal2": (134, 0)}

TOP = "case"


class Case:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(TOP)

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))
        return self

    def tie(self, x, y, size=1.0):
        """Substrate tie of size um square with its corner at (x, y), pSD and Metal1 over it."""
        self.box(ACTIV, x, y, x + size, y + size)
        self.box(PSD, x - 0.1, y - 0.1, x + size + 0.1, y + size + 0.1)
        return self.box(METAL["metal1"], x, y, x + size, y + size)

    def nplus(self, x1, y1, x2, y2):
        return self.box(ACTIV, x1, y1, x2, y2)

    def write(self, path):
        self.layout.write(str(path))
        return path


# WIDE LINES
def line_pair(metal, wide, narrow, gap, run, side, length=None):
    """A wide line and a second line beside it, facing it over run um, with a tie far away.
    side tells where the second line lies: left, right, above or below the wide one."""
    case = Case().tie(-200, -200)
    length = length if length is not None else run + 4
    start = (length - run) / 2
    layer = METAL[metal]
    if side in ("left", "right"):
        case.box(layer, 0, 0, wide, length)
        x = wide + gap if side == "right" else -gap - narrow
        case.box(layer, x, start, x + narrow, start + run)
    else:
        case.box(layer, 0, 0, length, wide)
        y = wide + gap if side == "above" else -gap - narrow
        case.box(layer, start, y, start + run, y + narrow)
    return case


def staggered_pair(metal, wide, narrow, gap, overlap, length=6.0):
    """Two lines of equal length, the second shifted along the first so that they face over overlap um."""
    case = Case().tie(-200, -200)
    layer = METAL[metal]
    case.box(layer, 0, 0, wide, length)
    shift = length - overlap
    return case.box(layer, wide + gap, shift, wide + gap + narrow, shift + length)


def facing_wide_lines(metal, wide, gap, run):
    case = Case().tie(-200, -200)
    layer = METAL[metal]
    case.box(layer, 0, 0, wide, run)
    return case.box(layer, wide + gap, 0, 2 * wide + gap, run)


def narrow_between_wide(metal, wide, narrow, gap, run):
    case = Case().tie(-200, -200)
    layer = METAL[metal]
    case.box(layer, 0, 0, wide, run)
    case.box(layer, wide + gap, 0, wide + gap + narrow, run)
    return case.box(layer, wide + 2 * gap + narrow, 0, 2 * wide + 2 * gap + narrow, run)


def wide_inside_ind(gap=4.0):
    case = line_pair("topmetal2", 6.0, 2.0, gap, 60.0, "right")
    return case.box(IND, -10, -10, 16, 80)


def clean_block():
    """Lines at exactly the wide-line spaces, two nmos-like N+ areas beside a tie, a pmos in its well."""
    case = Case().tie(0, 0)
    case.nplus(3, 0, 8, 2).nplus(-10, 5, -4, 9)
    case.box(NWELL, 20, -2, 30, 6).box(ACTIV, 22, 0, 28, 4).box(PSD, 21.8, -0.2, 28.2, 4.2)
    case.box(ACTIV, 60, 0, 62, 2)  # N+ in the well, a well tie far from any substrate tie
    case.box(NWELL, 58, -2, 64, 4)
    case.box(METAL["metal1"], 0, 10, 0.5, 20).box(METAL["metal1"], 0.72, 10, 0.92, 20)
    case.box(METAL["metal1"], 2, 10, 2.3, 20).box(METAL["metal1"], 2.48, 10, 2.68, 20)
    case.box(METAL["metal2"], 0, 10, 0.6, 20).box(METAL["metal2"], 0.84, 10, 1.04, 20)
    case.box(METAL["metal3"], 0, 30, 12, 50).box(METAL["metal3"], 12.6, 30, 12.8, 50)
    case.box(METAL["metal4"], 0, 30, 0.39, 40).box(METAL["metal4"], 0.6, 30, 0.8, 40)
    case.box(METAL["metal5"], 0, 30, 5, 31).box(METAL["metal5"], 0, 31.24, 5, 31.44)
    return case.box(METAL["topmetal2"], 0, 60, 6, 130).box(METAL["topmetal2"], 11, 60, 13, 130)


# LU.B
def nplus_beside_tie(distance, direction="right", size=1.0):
    """A 1 um tie at the origin and an N+ square whose nearest edge is distance um from it."""
    case = Case().tie(0, 0)
    x, y = {"right": (1 + distance, 0), "left": (-distance - size, 0),
            "above": (0, 1 + distance), "below": (0, -distance - size)}[direction]
    return case.nplus(x, y, x + size, y + size)


def large_nplus(far_corner, near=1.0, across=15.0):
    """An N+ area that starts near um right of a 1 um tie and whose far corner lies far_corner um
    from the tie's nearest corner, across um above it."""
    case = Case().tie(0, 0)
    along = math.sqrt(far_corner ** 2 - across ** 2)
    return case.nplus(1 + near, 0, 1 + along, 1 + across)


def nplus_at_angle(distance, degrees):
    """N+ square of 0.3 um whose lower left corner is distance um from the tie's upper right corner,
    at an angle, so that its far corner lies at most 0.42 um farther."""
    case = Case().tie(0, 0)
    x = 1 + distance * math.cos(math.radians(degrees))
    y = 1 + distance * math.sin(math.radians(degrees))
    return case.nplus(x, y, x + 0.3, y + 0.3)


def nplus_in_well(distance=40.0):
    case = Case().tie(0, 0)
    case.box(NWELL, distance - 1, -1, distance + 3, 3)
    return case.nplus(distance, 0, distance + 2, 2)


def nplus_under_pwell_block(distance=40.0):
    case = Case().tie(0, 0)
    case.box(PWELL_BLOCK, distance - 1, -1, distance + 3, 3)
    return case.nplus(distance, 0, distance + 2, 2)


def pplus_in_well_is_no_tie(distance=5.0):
    """N+ beside P+ that sits in an NWell, with the only substrate tie 60 um away."""
    case = Case().tie(-60, 0)
    case.box(NWELL, -2, -2, 4, 4).box(ACTIV, 0, 0, 2, 2).box(PSD, -0.2, -0.2, 2.2, 2.2)
    return case.nplus(2 + distance, 0, 4 + distance, 2)


def near_and_far_nplus():
    return Case().tie(0, 0).nplus(5, 0, 6, 1).nplus(30, 0, 31, 1).nplus(0, -31, 1, -30)


def tie_ring(inner):
    """N+ square of 2 um at the centre of a square tie ring whose opening is inner um wide."""
    case = Case()
    box = lambda x1, y1, x2, y2: db.Region(db.DBox(x1, y1, x2, y2).to_itype(case.layout.dbu))
    ring = box(0, 0, inner + 2, inner + 2) - box(1, 1, inner + 1, inner + 1)
    implant = box(-0.1, -0.1, inner + 2.1, inner + 2.1) - box(1.1, 1.1, inner + 0.9, inner + 0.9)
    for layer, region in ((ACTIV, ring), (METAL["metal1"], ring), (PSD, implant)):
        case.cell.shapes(case.layout.layer(*layer)).insert(region)
    middle = 1 + inner / 2
    return case.nplus(middle - 1, middle - 1, middle + 1, middle + 1)


# BAD INPUT
def undefined_child(path):
    """A top cell that places a cell whose definition is left out of the file."""
    case = Case().tie(0, 0)
    child = case.layout.create_cell("child")
    child.shapes(case.layout.layer(*ACTIV)).insert(db.DBox(5, 0, 6, 1))
    case.cell.insert(db.CellInstArray(child.cell_index(), db.Trans()))
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.select_this_cell(case.cell.cell_index())
    options.keep_instances = True
    case.layout.write(str(path), options)
    return path

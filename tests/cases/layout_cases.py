"""Test layouts for the layout checks, written as GDS at test time.

Every coordinate is in um on the kit's 5 nm grid. The layer numbers are written
out here again, apart from checks/layout.py, so that a wrong number in either
shows as a failing test.
"""

import klayout.db as db

GRID = 0.005
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("TOP")

    def units(self, value):
        steps = value / GRID
        if abs(steps - round(steps)) > 1e-6:
            raise ValueError(f"{value} um is off the {GRID} um grid")
        return int(round(steps)) * int(round(GRID / self.layout.dbu))

    def shapes(self, name):
        return self.top.shapes(self.layout.layer(*LAYERS[name]))

    def box(self, name, x1, y1, x2, y2):
        self.shapes(name).insert(db.Box(self.units(x1), self.units(y1), self.units(x2), self.units(y2)))

    def region(self, name, region):
        self.shapes(name).insert(region)

    def rect(self, x1, y1, x2, y2):
        return db.Region(db.Box(self.units(x1), self.units(y1), self.units(x2), self.units(y2)))

    def write(self, path):
        self.layout.write(str(path))
        return path


# DEVICES

def transistor(d, x1, y1, x2, y2):
    """N+ Activ with a vertical gate across its middle, so it is no tie."""
    d.box("Activ", x1, y1, x2, y2)
    middle = round((x1 + x2) / 2 / GRID) * GRID
    d.box("GatPoly", middle - 0.075, y1 - 0.18, middle + 0.075, y2 + 0.18)


def tie(d, x1, y1, x2, y2, contact=True, metal=True, psd=True, nwell=False):
    """A tie: Activ with a contact in its centre under Metal1, pSD over it, optionally in NWell without pSD."""
    d.box("Activ", x1, y1, x2, y2)
    if psd:
        d.box("pSD", x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)
    if nwell:
        d.box("NWell", x1 - 0.31, y1 - 0.31, x2 + 0.31, y2 + 0.31)
    cx = round((x1 + x2) / 2 / GRID) * GRID
    cy = round((y1 + y2) / 2 / GRID) * GRID
    if contact:
        d.box("Cont", cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08)
    if metal:
        d.box("Metal1", cx - 0.13, cy - 0.13, cx + 0.13, cy + 0.13)


# LU.b

def lu_at(path, distance):
    """A tie (0, 0; 1, 1) and a transistor to its right whose far edge lies distance um from the tie."""
    d = Drawing()
    tie(d, 0, 0, 1, 1)
    far = 1 + distance
    transistor(d, far - 2, 0, far, 1)
    return d.write(path)


def lu_two(path, swap):
    """Two transistors, 20.5 um right of the tie and 21.0 um above it; swap draws them in the other order."""
    d = Drawing()
    tie(d, 0, 0, 1, 1)
    right = lambda: transistor(d, 19.5, 0, 21.5, 1)
    above = lambda: transistor(d, 0, 20.0, 1, 22.0)
    for draw in ((above, right) if swap else (right, above)):
        draw()
    return d.write(path)


def lu_triangle(path):
    """A tie (0, 0; 2, 2) and a transistor (10, 13; 11, 14): its far corner is 9 right and 12 above the tie's corner, 15 um."""
    d = Drawing()
    tie(d, 0, 0, 2, 2)
    transistor(d, 10, 13, 11, 14)
    return d.write(path)


def lu_between(path):
    """Ties at both ends of a transistor strip: the farthest point lies on its top edge between two vertices.

    From (15, 11) to the tie corners (1, 1) and (29, 1) is sqrt(14^2 + 10^2) = 17.205 um. The
    strip runs from x = 3 to 25, so that point is not at a halving of it either.
    """
    d = Drawing()
    tie(d, 0, 0, 1, 1)
    tie(d, 29, 0, 30, 1)
    transistor(d, 3, 10, 25, 11)
    return d.write(path)


def lu_broken(path, fault):
    """A working tie beside a transistor, and a second tie at (5, 0; 6, 1) with a fault.

    fault: "contact" (no Cont), "psd" (no pSD), "metal" (no Metal1 over the Cont),
    "nwell_contact" (an NWell tie without Cont), "nwell_ok" (an NWell tie with a Cont), None.
    """
    d = Drawing()
    tie(d, 0, 0, 1, 1)
    transistor(d, 2, 0, 4, 1)
    if fault == "contact":
        tie(d, 5, 0, 6, 1, contact=False)
    elif fault == "psd":
        tie(d, 5, 0, 6, 1, psd=False)
    elif fault == "metal":
        tie(d, 5, 0, 6, 1, metal=False)
    elif fault == "nwell_contact":
        tie(d, 5, 0, 6, 1, psd=False, nwell=True, contact=False)
    elif fault == "nwell_ok":
        tie(d, 5, 0, 6, 1, psd=False, nwell=True)
    return d.write(path)


def lu_only_dead_tie(path):
    """A transistor whose only substrate tie has a contact but no Metal1 over it."""
    d = Drawing()
    tie(d, 0, 0, 1, 1, metal=False)
    transistor(d, 2, 0, 4, 1)
    return d.write(path)


def lu_no_nplus(path):
    """Ties only: a substrate tie and an NWell tie, no N+ Activ outside NWell."""
    d = Drawing()
    tie(d, 0, 0, 1, 1)
    tie(d, 5, 0, 6, 1, psd=False, nwell=True)
    return d.write(path)


# GUARD RING
# Ring (0, 0; 7.5, 6.1), 0.5 um wide: its centre line runs 7.0 um across and 5.6 um up,
# with contacts every 0.35 um from corner to corner.
RING = (0.0, 0.0, 7.5, 6.1)
RING_WIDTH = 0.5
PITCH = 0.35


def contact_positions(length, gap=None, at=4):
    """Contact centres along a side from 0 to length, PITCH apart, with one step of gap after contact at."""
    positions = [0.0]
    step = 0
    while True:
        following = positions[-1] + (gap if gap is not None and step == at else PITCH)
        if following > length - 0.165 + 1e-9:
            break
        positions.append(round(following / GRID) * GRID)
        step += 1
    positions.append(length)
    return positions


def guard_ring(path, psd=True, activ_gap=False, metal_gap=False, bottom_gap=None, gap_at=4,
               left_start=None, gate_outside=False, no_right_contacts=False, no_gates=False, no_ring=False):
    """Two transistors inside a guard ring of p+ Activ under pSD with Metal1 and contacts over it.

    activ_gap cuts the Activ of the right side between two contacts, metal_gap the
    Metal1 of the top side; bottom_gap puts one step of that size between the bottom
    contacts after contact gap_at; left_start leaves the left side's contacts (and
    the bottom-left corner contact) out below that height above the corner.
    """
    d = Drawing()
    x1, y1, x2, y2 = RING
    w = RING_WIDTH
    if not no_gates:
        transistor(d, 2, 2, 3, 3)
        transistor(d, 4.5, 3, 5.5, 4)
    if gate_outside:
        transistor(d, 9, 2, 10, 3)
    if no_ring:
        return d.write(path)
    ring = d.rect(x1, y1, x2, y2) - d.rect(x1 + w, y1 + w, x2 - w, y2 - w)
    activ = ring.dup()
    if activ_gap:
        activ -= d.rect(x2 - w, 2.80, x2, 2.95)
    metal = ring.dup()
    if metal_gap:
        metal -= d.rect(2.10, y2 - w, 2.25, y2)
    d.region("Activ", activ)
    d.region("Metal1", metal)
    if psd:
        d.region("pSD", d.rect(x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)
                 - d.rect(x1 + w + 0.03, y1 + w + 0.03, x2 - w - 0.03, y2 - w - 0.03))
    cx1, cy1, cx2, cy2 = x1 + w / 2, y1 + w / 2, x2 - w / 2, y2 - w / 2
    centres = set()
    across = cx2 - cx1
    up = cy2 - cy1
    for along in contact_positions(across, bottom_gap, gap_at):
        centres.add((cx1 + along, cy1))
    for along in contact_positions(across):
        centres.add((cx1 + along, cy2))
    for along in contact_positions(up):
        if left_start is None or along >= left_start:
            centres.add((cx1, cy1 + along))
        if not no_right_contacts:
            centres.add((cx2, cy1 + along))
    if left_start is not None:
        centres.discard((cx1, cy1))
    for cx, cy in sorted(centres):
        cx = round(cx / GRID) * GRID
        cy = round(cy / GRID) * GRID
        d.box("Cont", cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08)
    return d.write(path)


# WIDE METAL

def wide_pair(path, layer, width, run, space, neighbour=0.2):
    """A line of width beside a neighbour at space over a parallel run of run um.

    The line is run + 1 um long; the neighbour is run long, starting 0.5 um up.
    """
    d = Drawing()
    d.box(layer, 0, 0, width, run + 1)
    d.box(layer, width + space, 0.5, width + space + neighbour, 0.5 + run)
    return d.write(path)


def wide_two(path, swap):
    """A 0.5 um Metal2 line with neighbours 0.23 um to its left and 0.235 um to its right over 2 um; swap mirrors them."""
    d = Drawing()
    spaces = (0.235, 0.23) if swap else (0.23, 0.235)
    d.box("Metal2", 0, 0, 0.5, 3)
    if swap:
        d.box("Metal2", 0.5 + spaces[1], 0.5, 0.7 + spaces[1], 2.5)
        d.box("Metal2", -0.2 - spaces[0], 0.5, -spaces[0], 2.5)
    else:
        d.box("Metal2", -0.2 - spaces[0], 0.5, -spaces[0], 2.5)
        d.box("Metal2", 0.5 + spaces[1], 0.5, 0.7 + spaces[1], 2.5)
    return d.write(path)


def narrow_only(path):
    """Metal1 and Metal2 lines no wider than their thresholds, close together."""
    d = Drawing()
    d.box("Metal1", 0, 0, 0.3, 5)
    d.box("Metal1", 0.5, 0, 0.8, 5)
    d.box("Metal2", 0, 0, 0.39, 5)
    d.box("Metal2", 0.6, 0, 0.99, 5)
    return d.write(path)


# BAD FILES

def garbled(path):
    """Text where a GDS should be."""
    path.write_bytes(b"this is not a GDS stream\n" * 20)
    return path


def truncated(path, source):
    """The first half of a real GDS stream."""
    data = source.read_bytes()
    path.write_bytes(data[: len(data) // 2])
    return path

import os
import sys

import klayout.db as db

# GDS layer and datatype of each drawn layer of the kit
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopMetal1": (126, 0),
    "TopMetal2": (134, 0),
}


class CheckError(Exception):
    pass


class Layout:
    def __init__(self, path):
        self.path = str(path)
        if not os.path.exists(self.path):
            raise CheckError(f"{self.path}: no such file")
        if not os.path.isfile(self.path):
            raise CheckError(f"{self.path}: not a file")
        self.layout = db.Layout()
        try:
            self.layout.read(self.path)
        except Exception as error:
            raise CheckError(f"{self.path}: cannot read the GDS ({error})") from None
        tops = self.layout.top_cells()
        if len(tops) != 1:
            names = ", ".join(cell.name for cell in tops) or "none"
            raise CheckError(f"{self.path}: expected one top cell, found {names}")
        self.top = tops[0]
        self.dbu = self.layout.dbu
        self._regions = {}

    def region(self, name):
        """The merged shapes of a drawn layer, flattened from the top cell."""
        if name not in self._regions:
            layer, datatype = LAYERS[name]
            index = self.layout.find_layer(layer, datatype)
            if index is None:
                region = db.Region()
            else:
                region = db.Region(self.top.begin_shapes_rec(index))
                region.merge()
            self._regions[name] = region
        return self._regions[name].dup()

    # DERIVED LAYERS, as the kit's deck derives them (pwell is everything outside NWell)

    def ptap(self):
        """p+ Activ outside NWell: Activ under pSD, not NWell."""
        return (self.region("Activ") & self.region("pSD")) - self.region("NWell")

    def nplus_substrate(self):
        """N+ Activ outside NWell: Activ not under pSD, not NWell."""
        return self.region("Activ") - self.region("pSD") - self.region("NWell")

    def gates(self):
        """Gates: GatPoly over Activ."""
        return self.region("GatPoly") & self.region("Activ")

    # UNITS

    def um(self, value):
        return value * self.dbu

    def units(self, microns):
        return int(round(microns / self.dbu))

    def show(self, value):
        """A length in database units, in um with three decimals."""
        return f"{value * self.dbu:.3f}"

    def point(self, x, y):
        return f"({x * self.dbu:.3f}, {y * self.dbu:.3f}) um"

    def box(self, box):
        return (f"({box.left * self.dbu:.3f}, {box.bottom * self.dbu:.3f}; "
                f"{box.right * self.dbu:.3f}, {box.top * self.dbu:.3f}) um")


def counted(count, noun, plural=None):
    """A count with its noun, as in 1 gate, 2 gates."""
    return f"{count} {noun if count == 1 else (plural or noun + 's')}"


def layout_path(argv, name):
    """The one GDS path a check takes on its command line."""
    if len(argv) != 1:
        raise CheckError(f"usage: python checks/{name}.py FILE.gds")
    return argv[0]


def hull(polygon):
    """The region inside a polygon's outer contour, holes filled."""
    return db.Region(db.Polygon(list(polygon.each_point_hull())))


def hole(polygon, index=0):
    """The region of one hole of a polygon."""
    return db.Region(db.Polygon(list(polygon.each_point_hole(index))))


def run(check):
    """Run a check's main function and turn its failures into exit status 1."""
    try:
        status = check(sys.argv[1:])
    except CheckError as error:
        print(f"FAIL {error}")
        return 1
    except Exception as error:
        print(f"FAIL {type(error).__name__}: {error}")
        return 1
    return status

#!/usr/bin/env python3
import sys

import klayout.db as db

# FAULTS
# name: (top cell, layer, box in um, copies expected in the flattened layout, move in um or None to remove)
FAULTS = {
    # the upper of the two contacts of the corner substrate tie
    "tie_one_contact": ("sram8t", (6, 0), (-0.080, 0.090, 0.080, 0.250), 1, None),
    # the word line's Metal1 pad at the right edge, down by 50 nm, where both ends still enclose Cont and Via1
    "wl_pad_moved": ("sram8t", (8, 0), (5.335, 0.140, 5.545, 0.570), 1, (0.0, -0.050)),
    # the Via2 from the read stack's VSS strap to the VSS bus between rows 1 and 2, under the Via3 of the
    # VSS spine; the two mirrored cells that abut there each draw it, so it is found twice
    "vss_via2_removed": ("array8x8", (29, 0), (27.975, 2.185, 28.165, 2.375), 2, None),
}


class PlantError(Exception):
    pass


def shown(left, bottom, right, top):
    return f"({left:.3f}, {bottom:.3f}; {right:.3f}, {top:.3f}) um"


def plant(source, name, target):
    if name not in FAULTS:
        raise PlantError(f"unknown fault {name!r}, known: {', '.join(FAULTS)}")
    cell_name, (layer, datatype), box_um, copies, move = FAULTS[name]
    layout = db.Layout()
    try:
        layout.read(source)
    except Exception as error:
        raise PlantError(f"{source}: cannot read the GDS ({error})") from None
    tops = layout.top_cells()
    if [cell.name for cell in tops] != [cell_name]:
        found = ", ".join(cell.name for cell in tops) or "none"
        raise PlantError(f"{source}: {name} is planted in {cell_name}, but the top cells are {found}")
    top = tops[0]
    # Drop the subcells' labels first, as Magic's extraction does, so that a flattened array keeps one
    # label for each port
    for cell in layout.each_cell():
        if cell.cell_index() != top.cell_index():
            for index in layout.layer_indexes():
                cell.shapes(index).clear(db.Shapes.STexts)
    top.flatten(True)

    box = db.DBox(*box_um).to_itype(layout.dbu)
    index = layout.find_layer(layer, datatype)
    shapes = top.shapes(index) if index is not None else db.Shapes()
    found = [shape for shape in shapes.each() if shape.polygon.is_box() and shape.bbox() == box]
    where = f"{layer}/{datatype} box {shown(*box_um)}"
    if len(found) != copies:
        raise PlantError(f"{source}: expected {copies} of {where} in the flattened {cell_name}, found {len(found)}")

    if move is None:
        shapes.erase(found[0])
        done = f"removed 1 of {copies} {where}"
    else:
        moved = box.moved(db.DVector(*move).to_itype(layout.dbu))
        shapes.erase(found[0])
        shapes.insert(moved)
        microns = moved.to_dtype(layout.dbu)
        done = f"moved {where} to {shown(microns.left, microns.bottom, microns.right, microns.top)}"
    layout.write(target)
    return f"{name}: {done}, written to {target}"


def main(argv):
    if len(argv) != 3:
        print(f"usage: plant.py FILE.gds FAULT OUT.gds, FAULT one of {', '.join(FAULTS)}")
        return 1
    try:
        print(plant(*argv))
    except PlantError as error:
        print(f"FAIL {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

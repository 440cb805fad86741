#!/usr/bin/env python3
import sys

import klayout.db as db

from layout import Layout, counted, hole, hull, layout_path, run

# The ring collects substrate current along its whole length, and the guardring primitive
# draws its contacts 0.34 to 0.35 um apart, so a gap above 0.5 um means a contact was lost
PITCH_LIMIT_UM = 0.5
PITCH_REASON = ("the ring collects substrate current along its whole length and the guardring primitive draws "
                "its contacts 0.34 to 0.35 um apart (Cnt.a + Cnt.b), so a gap above 0.50 um means that a "
                "contact was lost")
# Half the gaps, in um, that the search for where an open loop breaks tries to bridge, smallest first
BRIDGE_UM = (0.05, 0.1, 0.25, 0.5, 1.0)


class Loop:
    """A closed loop: one polygon with exactly one hole."""

    def __init__(self, polygon):
        self.polygon = polygon
        self.region = db.Region(polygon)
        self.hole = hole(polygon)
        self.outer = polygon.bbox()
        self.inner = self.hole.bbox()

    def widths(self, layout):
        o, i = self.outer, self.inner
        return (f"left {layout.show(i.left - o.left)}, right {layout.show(o.right - i.right)}, "
                f"bottom {layout.show(i.bottom - o.bottom)}, top {layout.show(o.top - i.top)} um")


def loops(region):
    return [Loop(polygon) for polygon in region.each() if polygon.holes() == 1]


def gates_outside(gates, loop):
    return gates.not_inside(loop.hole)


def pick(candidates, gates):
    """The loop whose hole holds the most gates, the outermost of those; a loop around no gate is no guard ring."""
    if not gates.is_empty():
        candidates = [loop for loop in candidates if not gates.inside(loop.hole).is_empty()]
    if not candidates:
        return None
    return max(candidates, key=lambda loop: (-gates_outside(gates, loop).count(), loop.outer.area()))


def cuts(band, outer, inner):
    """The pieces of band that cross it from its outer contour to its inner one."""
    return band.interacting(outer.edges()).interacting(inner.edges())


def open_at(region, gates, layout):
    """Where an open loop around the gates breaks.

    Close the region by sizing up and down again, by the smallest of BRIDGE_UM that
    makes a loop around gates, and give the bridges that cross that loop.
    """
    for bridge in BRIDGE_UM:
        size = layout.units(bridge)
        closed = region.sized(size).sized(-size)
        rings = []
        for polygon in closed.each():
            for n in range(polygon.holes()):
                inner = hole(polygon, n)
                if gates.is_empty() or not gates.inside(inner).is_empty():
                    rings.append((inner.area(), polygon, inner))
        if rings:
            _, polygon, inner = max(rings, key=lambda ring: ring[0])
            outer = hull(polygon)
            gaps = cuts((outer - inner) - region, outer, inner)
            return [layout.box(gap.bbox()) for gap in gaps.each()]
    return []


def contact_gaps(layout, loop, contacts):
    """Per side: the contact positions along it, and its largest centre-to-centre gap with where it lies.

    A side's band runs across the whole ring, so the corner contacts belong to both
    sides that meet there. The gap from each corner's centre to the nearest contact
    of the side counts too, so a side whose corner contact is missing shows it.
    """
    o, i = loop.outer, loop.inner
    centres = [(c.bbox().center().x, c.bbox().center().y) for c in contacts.each()]
    corner_x = ((o.left + i.left) / 2, (o.right + i.right) / 2)
    corner_y = ((o.bottom + i.bottom) / 2, (o.top + i.top) / 2)
    sides = [
        ("bottom", [x for x, y in centres if o.bottom <= y <= i.bottom], corner_x, ("bottom-left", "bottom-right")),
        ("top", [x for x, y in centres if i.top <= y <= o.top], corner_x, ("top-left", "top-right")),
        ("left", [y for x, y in centres if o.left <= x <= i.left], corner_y, ("bottom-left", "top-left")),
        ("right", [y for x, y in centres if i.right <= x <= o.right], corner_y, ("bottom-right", "top-right")),
    ]
    result = []
    for name, positions, (start, end), (first, last) in sides:
        positions = sorted(positions)
        if not positions:
            result.append((name, 0, None, None))
            continue
        gaps = [(positions[0] - start, f"from the {first} corner to its nearest contact")]
        gaps += [(b - a, "contacts", a, b) for a, b in zip(positions, positions[1:])]
        gaps.append((end - positions[-1], f"from the {last} corner to its nearest contact"))
        widest = max(gaps, key=lambda gap: gap[0])
        result.append((name, len(positions), widest[0], widest))
    return result


def describe_gap(layout, name, gap, limit_text):
    if gap[1] == "contacts":
        _, _, a, b = gap
        axis = "x" if name in ("bottom", "top") else "y"
        return (f"{name} side: contacts {layout.show(gap[0])} um apart, limit {limit_text} um "
                f"(between {axis} = {layout.show(a)} and {layout.show(b)} um)")
    return f"{name} side: {layout.show(gap[0])} um {gap[1]}, limit {limit_text} um"


def main(argv):
    layout = Layout(layout_path(argv, "guard_ring"))
    limit = layout.units(PITCH_LIMIT_UM)
    limit_text = f"{PITCH_LIMIT_UM:.2f}"
    gates = layout.gates()
    activ = layout.region("Activ")
    metal1 = layout.region("Metal1")
    ptap = layout.ptap()
    failures = []

    print(f"guard ring: contact pitch limit {limit_text} um, because {PITCH_REASON}")
    if gates.is_empty():
        failures.append("guard ring: no gates (GatPoly over Activ) in the layout for a ring to enclose")

    # ACTIV LOOP under pSD, outside NWell
    ring = pick(loops(ptap), gates)
    if ring is None:
        activ_ring = pick(loops(activ), gates)
        if activ_ring is not None:
            uncovered = activ_ring.region - layout.region("pSD")
            in_nwell = activ_ring.region & layout.region("NWell")
            reasons = []
            if (activ_ring.region & layout.region("pSD")).is_empty():
                reasons.append("has no pSD over it")
            elif not uncovered.is_empty():
                reasons.append("lacks pSD at " + ", ".join(layout.box(p.bbox()) for p in uncovered.each()))
            if not in_nwell.is_empty():
                reasons.append("lies in NWell at " + ", ".join(layout.box(p.bbox()) for p in in_nwell.each()))
            failures.append(f"guard ring: no closed loop of Activ under pSD: the Activ loop {layout.box(activ_ring.outer)} "
                            + " and ".join(reasons))
            ring = activ_ring
        else:
            gaps = open_at(ptap, gates, layout) if not ptap.is_empty() else []
            where = f", open at {', '.join(gaps)}" if gaps else ""
            failures.append(f"guard ring: no closed loop of Activ under pSD around the gates{where}")
    else:
        print(f"guard ring: Activ under pSD loop {layout.box(ring.outer)}, widths {ring.widths(layout)}")

    if ring is not None:
        # GATES
        outside = gates_outside(gates, ring)
        if not outside.is_empty():
            shown = ", ".join(layout.box(p.bbox()) for p in list(outside.each())[:5])
            more = " ..." if outside.count() > 5 else ""
            failures.append(f"guard ring: {counted(outside.count(), 'gate')} outside the ring, at {shown}{more}")
        elif not gates.is_empty():
            print(f"guard ring: all {gates.count()} gates inside the ring")

        # METAL1 LOOP over the ring's Activ
        over = metal1 & ring.region
        if over.is_empty():
            failures.append("guard ring: no Metal1 over the ring")
        elif not loops(over):
            gaps = cuts(ring.region - metal1, hull(ring.polygon), ring.hole)
            where = f" at {', '.join(layout.box(p.bbox()) for p in gaps.each())}" if not gaps.is_empty() else ""
            failures.append(f"guard ring: Metal1 loop is open{where}")
        else:
            enclosed = gates.inside(ring.hole)
            own = [loop for loop in loops(metal1.overlapping(ring.region)) if gates_outside(enclosed, loop).is_empty()]
            if own:
                metal_loop = max(own, key=lambda loop: loop.outer.area())
                print(f"guard ring: Metal1 loop {layout.box(metal_loop.outer)}, widths {metal_loop.widths(layout)}")
            else:
                # The ring's Metal1 joins other Metal1, so give the loop it draws over the ring's Activ
                metal_loop = loops(over)[0]
                print(f"guard ring: Metal1 closed over the ring's Activ, {layout.box(metal_loop.outer)}, "
                      f"widths there {metal_loop.widths(layout)}")

        # CONTACTS in the ring's Activ and Metal1
        contacts = layout.region("Cont").inside(ring.region & metal1)
        for name, count, largest, gap in contact_gaps(layout, ring, contacts):
            if count == 0:
                failures.append(f"guard ring: {name} side: no contacts")
                continue
            print(f"guard ring: {name} side: {count} contacts, largest gap {layout.show(largest)} um")
            if largest > limit:
                failures.append("guard ring: " + describe_gap(layout, name, gap, limit_text))

    for failure in failures:
        print(f"FAIL {failure}")
    if failures:
        return 1
    print(f"PASS guard ring: Activ under pSD and Metal1 closed around all {gates.count()} gates, "
          f"contacts on every side within {limit_text} um")
    return 0


if __name__ == "__main__":
    sys.exit(run(main))

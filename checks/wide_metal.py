#!/usr/bin/env python3
import sys

import klayout.db as db

from layout import Layout, layout_path, run

# The kit's wide-line space rules: (rule, a line wider than this, parallel run above this, least space), in um
METAL = [("e", 0.39, 1.0, 0.24), ("f", 10.0, 10.0, 0.6)]
RULES = [
    ("Metal1", [("M1.e", 0.3, 1.0, 0.22), ("M1.f", 10.0, 10.0, 0.6)]),
    *[(f"Metal{n}", [(f"M{n}.{name}", width, run, space) for name, width, run, space in METAL]) for n in range(2, 6)],
    ("TopMetal2", [("TM2.bR", 5.0, 50.0, 5.0)]),
]
# Print at most this many violations; the worst come first
SHOWN = 20


def widest(metal):
    """The width of the widest line in the kit's sense of wide, in database units.

    A line is wider than w when sizing by -w/2 leaves something of it. The layer is
    scaled by two first, so that half of every width in database units is whole.
    """
    doubled = metal.transformed(db.ICplxTrans(2.0, 0.0, False, 0, 0))
    low = 0
    high = max(min(p.bbox().width(), p.bbox().height()) for p in metal.each())
    # Invariant: sizing by -low leaves something, sizing by -high leaves nothing
    while high - low > 1:
        middle = (low + high) // 2
        if doubled.sized(-middle).is_empty():
            high = middle
        else:
            low = middle
    return high


def wide_lines(metal, layout, width):
    """The kit deck's wide part of a layer: sized down by half the width limit and up again."""
    half = layout.units(width / 2)
    return metal.sized(-half).sized(half)


def spaces(metal, wide, layout, run, reach):
    """Spaces of up to reach beside the wide lines over a parallel run above run, smallest first."""
    pairs = metal.separation_check(wide, reach, False, db.Region.Euclidian, None,
                                   layout.units(run) + 1, None)
    seen = {}
    for pair in pairs.each():
        box = pair.bbox()
        key = (box.left, box.bottom, box.right, box.top, pair.distance())
        seen.setdefault(key, (pair.distance(), box))
    return sorted(seen.values(), key=lambda item: (item[0], item[1].left, item[1].bottom))


def main(argv):
    layout = Layout(layout_path(argv, "wide_metal"))
    violations = []
    wide_total = 0
    for name, rules in RULES:
        metal = layout.region(name)
        if metal.is_empty():
            print(f"{name}: no shapes")
            continue
        first_width = rules[0][1]
        top = widest(metal)
        if top <= layout.units(first_width):
            print(f"{name}: widest {layout.show(top)} um, no line wider than {first_width:g} um")
            continue
        print(f"{name}: widest {layout.show(top)} um")
        for rule, width, run, least in rules:
            wide = wide_lines(metal, layout, width)
            if wide.is_empty():
                print(f"{name}: no line wider than {width:g} um, {rule} does not apply")
                continue
            count = wide.count()
            if rule == rules[0][0]:
                wide_total += count
            # Measure out to twice the rule, then take the violations as the kit does, at the rule
            reach = layout.units(2 * least)
            found = spaces(metal, wide, layout, run, reach)
            lines = f"{count} wide line{'s' if count > 1 else ''} (wider than {width:g} um)"
            beside = "them" if count > 1 else "it"
            if not found:
                print(f"{name}: {lines}, no space below {layout.show(reach)} um beside {beside} "
                      f"over a run above {run:g} um (rule {least:g} um)")
                continue
            print(f"{name}: {lines}, smallest space beside {beside} over a run above {run:g} um "
                  f"{layout.show(found[0][0])} um (rule {least:g} um)")
            if found[0][0] < layout.units(least):
                at_rule = spaces(metal, wide, layout, run, layout.units(least)) or found[:1]
                for distance, box in at_rule:
                    violations.append((distance, name, rule, width, run, least, box))

    violations.sort(key=lambda v: (v[0], v[1], v[6].left, v[6].bottom))
    for distance, name, rule, width, run, least, box in violations[:SHOWN]:
        print(f"FAIL {name} {rule}: space {layout.show(distance)} um beside a line wider than {width:g} um "
              f"over a run above {run:g} um, rule {least:g} um, at {layout.box(box)}")
    if len(violations) > SHOWN:
        print(f"FAIL ... and {len(violations) - SHOWN} more wide-line space violations")
    if violations:
        return 1
    if wide_total == 0:
        print("wide metal: no line on any layer is wide enough for a wide-line space rule, so none applied")
    else:
        lines = "the wide line" if wide_total == 1 else f"the {wide_total} wide lines"
        print(f"PASS wide metal: every space beside {lines} meets its rule")
    return 0


if __name__ == "__main__":
    sys.exit(run(main))

import argparse
import math
import os
import sys

import klayout.db as db

# Layer numbers follow the kit's KLayout layer table, $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp,
# and agree with the DRC deck's own list, libs.tech/klayout/tech/drc/rule_decks/layers_def.drc.
LAYERS = {
    "Activ": (1, 0),
    "nSD": (7, 0),
    "nSD.block": (7, 21),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "PWell": (46, 0),
    "PWell.block": (46, 21),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
    "IND": (27, 0),
}

# Rule names and values are the kit's (libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json,
# libs.doc/doc/SG13G2_os_layout_rules.pdf sections 5.16, 5.17, 5.25 and 7.2.2).
LATCHUP_REACH = 20.0  # LU.b

# rule, layer, space, width above which a line is wide, parallel run above which the rule applies
WIDE_SPACE_RULES = [
    ("M1.e", "Metal1", 0.22, 0.3, 1.0),
    ("M1.f", "Metal1", 0.6, 10.0, 10.0),
    *[(f"M{n}.{letter}", f"Metal{n}", space, width, run)
      for n in range(2, 6)
      for letter, space, width, run in (("e", 0.24, 0.39, 1.0), ("f", 0.6, 10.0, 10.0))],
    ("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0),
]

CIRCLE_POINTS = 128
LISTED_PER_RULE = 50


class CannotJudge(Exception):
    pass


def load(path, top_name):
    if not os.path.isfile(path):
        raise CannotJudge(f"no such file: {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CannotJudge(f"cannot read {path}: {error}")

    if top_name:
        top = layout.cell(top_name)
        if top is None:
            raise CannotJudge(f"no cell named {top_name} in {path}")
        return layout, top
    tops = list(layout.top_cells())
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise CannotJudge(f"{path} has {len(tops)} top cells ({names}); name the one to judge")
    return layout, tops[0]


def flat_layer(layout, top, name):
    layer, datatype = LAYERS[name]
    index = layout.find_layer(layer, datatype)
    if index is None:
        return db.Region()
    region = db.Region(top.begin_shapes_rec(index))
    region.merge()
    return region


def um(value, dbu):
    return f"{value * dbu:.3f}"


def box_text(box, dbu):
    return f"({um(box.left, dbu)}, {um(box.bottom, dbu)})-({um(box.right, dbu)}, {um(box.top, dbu)})"


def disc(radius):
    # Inscribed polygon with corners on the axes: exact along x and y, and at most
    # radius * (1 - cos(pi / 128)), 6 nm for 20 um, short of the radius in between.
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                       round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
              for k in range(CIRCLE_POINTS)]
    return db.Polygon(points)


# LU.b
# The kit's derived layers (layout rules section 4.2) are used as written there:
# PWell is NOT (NWell OR PWell:block) OR PWell:drawing, nSD is NOT (pSD OR nSD:block) OR nSD:drawing,
# N+Activ is Activ AND nSD, a substrate tie is (Activ AND pSD) inside PWell.
# The deck's LU.b (rule_decks/feol/7_2_latchup.drc) passes an N+ area that merely touches the grown
# ties. Here every part of it must lie within reach, so the part out of reach is the violation.
def latchup(layout, top):
    dbu = layout.dbu
    activ = flat_layer(layout, top, "Activ")
    if activ.is_empty():
        return None, "no Activ (1/0) shapes", []

    psd = flat_layer(layout, top, "pSD")
    nsd_drawn = flat_layer(layout, top, "nSD")
    nsd_block = flat_layer(layout, top, "nSD.block")
    not_pwell = flat_layer(layout, top, "NWell") + flat_layer(layout, top, "PWell.block")
    pwell_drawn = flat_layer(layout, top, "PWell")

    nplus = (activ - (psd + nsd_block)) + (activ & nsd_drawn)
    pplus = activ & psd
    nplus_pwell = ((nplus - not_pwell) + (nplus & pwell_drawn)).merged()
    ties = ((pplus - not_pwell) + (pplus & pwell_drawn)).merged()

    reach = ties.minkowski_sum(disc(round(LATCHUP_REACH / dbu))).merged()
    out_of_reach = (nplus_pwell - reach).merged()

    area = nplus_pwell.area() * dbu * dbu
    summary = (f"N+Activ in PWell {area:.3f} um2 in {nplus_pwell.count()} parts, "
               f"{ties.count()} substrate ties, reach {LATCHUP_REACH:g} um")
    findings = [f"{box_text(piece.bbox(), dbu)} um: {piece.area() * dbu * dbu:.3f} um2 of N+Activ "
                f"more than {LATCHUP_REACH:g} um from a substrate tie"
                for piece in out_of_reach.each()]
    return len(findings), summary, findings


# WIDE-LINE SPACE
# As in the kit deck, the wide part of a line is what survives shrinking by half the width
# and growing back, so a line exactly at the width is not wide, and the run is the projection
# of facing edges upon each other along the wide part only. The deck's shielded check of the layer
# against its own wide part (rule_decks/beol/5_16_metal1.drc, 5_17_metaln.drc, 5_25_topmetal2.drc)
# misses the space between two wide lines and a notch or slot within one polygon, so the edges of
# the wide part are checked here against every edge of the layer.
def wide_space(layout, top, rule):
    name, layer_name, space, width, run = rule
    dbu = layout.dbu
    metal = flat_layer(layout, top, layer_name)
    if metal.is_empty():
        layer, datatype = LAYERS[layer_name]
        return None, f"no {layer_name} ({layer}/{datatype}) shapes", []

    candidates = metal
    if name == "TM2.bR":
        candidates = metal - flat_layer(layout, top, "IND")  # not checked within IND (rule note 1)
    half = round(width / dbu / 2)
    wide = candidates.sized(-half).sized(half)
    wide_edges = metal.edges() & wide.edges()

    # projected length must exceed the run, so the limit is one database unit above it
    pairs = wide_edges.separation_check(metal.edges(), round(space / dbu), False, db.Metrics.Projection,
                                        None, round(run / dbu) + 1, None)
    markers = pairs.polygons().merged()

    findings = []
    for marker in markers.each():
        inside = [pair for pair in pairs.each() if pair.bbox().inside(marker.bbox())]
        closest = min(pair.distance() for pair in inside)
        longest = max(min(pair.first.length(), pair.second.length()) for pair in inside)
        findings.append(f"{box_text(marker.bbox(), dbu)} um: space {um(closest, dbu)} um "
                        f"over a run of {um(longest, dbu)} um")
    summary = (f"{layer_name} space {space:g} um beside lines wider than {width:g} um "
               f"over a run above {run:g} um, {wide.count()} wide parts")
    return len(findings), summary, findings


def main():
    parser = argparse.ArgumentParser(
        description="Own measure of IHP SG13G2 rules LU.b and the wide-line space rules on a GDS layout.")
    parser.add_argument("gds")
    parser.add_argument("top", nargs="?", default=None)
    parser.add_argument("--require", default="",
                        help="comma-separated rules that must be judged (for example LU.b,M1.e)")
    arguments = parser.parse_args()

    try:
        layout, top = load(arguments.gds, arguments.top)
    except CannotJudge as error:
        print(f"ERROR {error}")
        return 2

    print(f"layout {arguments.gds}, top cell {top.name}, database unit {layout.dbu:g} um")
    checks = [("LU.b", lambda: latchup(layout, top))]
    checks += [(rule[0], lambda rule=rule: wide_space(layout, top, rule)) for rule in WIDE_SPACE_RULES]
    known = {name for name, _ in checks}
    required = {name for name in arguments.require.split(",") if name}
    unknown = required - known
    if unknown:
        print(f"ERROR unknown rule in --require: {', '.join(sorted(unknown))}")
        return 2

    violations = 0
    judged = set()
    for name, check in checks:
        count, summary, findings = check()
        if count is None:
            print(f"{name} not judged: {summary}")
            continue
        judged.add(name)
        violations += count
        print(f"{name} violations {count} ({summary})")
        for finding in findings[:LISTED_PER_RULE]:
            print(f"  {name} at {finding}")
        if len(findings) > LISTED_PER_RULE:
            print(f"  {name} and {len(findings) - LISTED_PER_RULE} more")

    status = 1 if violations else 0
    if not judged:
        print("ERROR none of the layers that these rules judge is in the layout")
        status = 2
    missing = sorted(required - judged)
    if missing:
        print(f"ERROR required rules not judged: {', '.join(missing)}")
        status = 2
    print(f"total violations {violations}, rules judged {len(judged)} of {len(checks)}")
    return status


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as error:  # a crash is never a pass
        print(f"ERROR {type(error).__name__}: {error}")
        sys.exit(2)

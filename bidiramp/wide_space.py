"""Space beside wide lines on Metal2 to Metal5 of the drawn core: the kit's rule Mn.e.

Mn.e asks 0.24 um between two Metal(n) lines where at least one is wider than 0.39 um and
their parallel run is more than 1.0 um (the kit's design rules, section 5.17 Metaln). The
sign-off's DRC runs the kit's KLayout deck, and that deck does not report these spaces, so this
check stands in for the one rule. Its figures and layer numbers are read from the kit's own
DRC files.

A space is every gap or notch of a merged metal that is closer than the rule's space over a
projection longer than its run; it breaks the rule where either of its edges lies on a part of
the metal wider than the rule's width (the metal opened by half that width).

    python3 -m bidiramp.wide_space build/layout/bda_core.gds

prints each metal's count and the first places, and exits 1 on a violation and 2 when the check
can't run (no kit files, no layout, no metal).
"""

import json
import os
import re
import sys
from pathlib import Path

import klayout.db as kdb

METALS = ("metal2", "metal3", "metal4", "metal5")
SHOWN = 5


def deck_dir():
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    return kit / "libs.tech/klayout/tech/drc/rule_decks"


def kit_rule():
    """(space, width, run) in um of Mn.e from the kit's rule table"""
    table = json.loads((deck_dir() / "sg13g2_tech_default.json").read_text())
    try:
        return tuple(float(table["drc_rules"][key]) for key in ("Mn_e", "Mn_e_w", "Mn_e_cr"))
    except KeyError as missing:
        raise ValueError(f"the kit's rule table has no {missing}") from None


def kit_layers():
    """GDS layer and datatype of each metal in METALS, from the kit's layer definitions"""
    text = (deck_dir() / "layers_def.drc").read_text()
    layers = {}
    for name in METALS:
        found = re.search(rf"^{name}_drw\s*=\s*get_polygons\((\d+),\s*(\d+)\)", text, re.M)
        if not found:
            raise ValueError(f"the kit's layer definitions have no {name}_drw")
        layers[name] = (int(found[1]), int(found[2]))
    return layers


def violations(metal, dbu, space, width, run):
    """Edge pairs of the region metal that break the rule, in database units"""
    metal = metal.merged()
    half = round(width / 2 / dbu)
    wide = metal.sized(-half).sized(half).edges()
    pairs = metal.space_check(round(space / dbu), False, kdb.Metrics.Projection, None,
                              round(run / dbu) + 1, None)
    return [pair for pair in pairs.each()
            if not (kdb.Edges([pair.first]) & wide).is_empty()
            or not (kdb.Edges([pair.second]) & wide).is_empty()]


def check(gds):
    """The kit's (space, width, run) and {metal: [(x, y, space)]} in um for the single top cell
    of gds"""
    space, width, run = kit_rule()
    layers = kit_layers()
    if not Path(gds).is_file():
        raise ValueError(f"there is no file {gds}")
    layout = kdb.Layout()
    layout.read(str(gds))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{gds} has {len(tops)} top cells, not one")
    dbu = layout.dbu
    found = {}
    drawn = 0
    for name, (number, datatype) in layers.items():
        index = layout.find_layer(number, datatype)
        metal = kdb.Region() if index is None else kdb.Region(tops[0].begin_shapes_rec(index))
        drawn += metal.count()
        found[name] = sorted((pair.bbox().center().x * dbu, pair.bbox().center().y * dbu,
                              pair.distance() * dbu)
                             for pair in violations(metal, dbu, space, width, run))
    if not drawn:
        raise ValueError(f"{gds} holds no {', '.join(METALS)}")
    return (space, width, run), found


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m bidiramp.wide_space GDS", file=sys.stderr)
        return 2
    try:
        (space, width, run), found = check(argv[0])
    except (OSError, ValueError, RuntimeError) as error:
        print(f"wide-line space: can't run: {error}")
        return 2
    total = 0
    for name, places in found.items():
        level = name[len("metal"):]
        shown = ", ".join(f"({x:.3f}, {y:.3f}) {s:.3f} um" for x, y, s in places[:SHOWN])
        more = f" and {len(places) - SHOWN} more" if len(places) > SHOWN else ""
        print(f"M{level}.e: {len(places)} spaces under {space} um beside a line wider than {width} um"
              f" over a run of more than {run} um" + (f": {shown}{more}" if places else ""))
        total += len(places)
    print(f"wide-line space {'FAIL' if total else 'PASS'}: {total} violations in {argv[0]}")
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main())

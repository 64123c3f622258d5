# ----------------------------------------------------------------------------
# kit_rules.py    latch-up and wide-line spacing on a drawn GDS
# ----------------------------------------------------------------------------

import json
import math
import os
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
TECH = KIT / "libs.tech" / "klayout" / "tech"
LAYER_FILE = TECH / "sg13g2.lyp"
RULE_FILE = TECH / "drc" / "rule_decks" / "sg13g2_tech_default.json"

LAYERS = ["Activ.drawing", "pSD.drawing", "nSD.block", "NWell.drawing", "PWell.block",
          "Metal1.drawing", "Metal2.drawing", "Metal3.drawing", "Metal4.drawing",
          "Metal5.drawing", "TopMetal2.drawing", "IND.drawing"]
NEEDED = ["Activ.drawing", "Metal1.drawing"]

# metal             figure   rules in the kit's table (space, then _w width and _cr run)
WIDE_RULES = [
    ("Metal1.drawing",    "m1",    ["M1_e", "M1_f"]),
    ("Metal2.drawing",    "m2",    ["Mn_e", "Mn_f"]),
    ("Metal3.drawing",    "m3",    ["Mn_e", "Mn_f"]),
    ("Metal4.drawing",    "m4",    ["Mn_e", "Mn_f"]),
    ("Metal5.drawing",    "m5",    ["Mn_e", "Mn_f"]),
    ("TopMetal2.drawing", "tm2",   ["TM2_bR"]),
]

DISK_POINTS = 256


class RuleError(Exception):
    pass


# ----------------------------------------------------------------------------
# Kit layers and rule values
# ----------------------------------------------------------------------------

def kit_layers():
    """GDS layer and datatype of each layer name in the kit's layer properties."""
    if not LAYER_FILE.is_file():
        raise RuleError(f"kit layer file missing: {LAYER_FILE}")
    found = {}
    for node in ElementTree.parse(LAYER_FILE).iter("properties"):
        name, source = node.findtext("name"), node.findtext("source")
        if name in LAYERS and source and name not in found:
            layer, datatype = source.split("@")[0].split("/")
            found[name] = (int(layer), int(datatype))
    missing = [name for name in LAYERS if name not in found]
    if missing:
        raise RuleError(f"kit layer file has no {', '.join(missing)}")
    return found


def kit_values():
    """The rule table that the kit's DRC deck reads."""
    if not RULE_FILE.is_file():
        raise RuleError(f"kit rule table missing: {RULE_FILE}")
    return json.loads(RULE_FILE.read_text())["drc_rules"]


def value(table, key):
    if key not in table:
        raise RuleError(f"kit rule table has no {key}")
    return float(table[key])


# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

def read_layout(path, top_name):
    if not path.is_file():
        raise RuleError(f"no GDS at {path}")
    if path.stat().st_size == 0:
        raise RuleError(f"empty GDS {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"unreadable GDS {path}: {error}") from None
    if top_name:
        top = layout.cell(top_name)
        if top is None:
            raise RuleError(f"no cell {top_name} in {path}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise RuleError(f"{path} has {len(tops)} top cells, name one")
        top = tops[0]
    return layout, top


def flat_regions(layout, top, numbers):
    regions = {}
    for name, (layer, datatype) in numbers.items():
        index = layout.find_layer(layer, datatype)
        regions[name] = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
    for name in NEEDED:
        if regions[name].is_empty():
            layer, datatype = numbers[name]
            raise RuleError(f"cell {top.name} has no {name} ({layer}/{datatype})")
    return regions


# ----------------------------------------------------------------------------
# LU.b, N+ active to substrate tie
# ----------------------------------------------------------------------------

def disk(radius):
    # Vertices lie on the circle, so the disk is a little smaller and a distance reads
    # high by at most 0.008 % (1.5 nm at 20 um).
    return db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / DISK_POINTS)),
                                round(radius * math.sin(2 * math.pi * k / DISK_POINTS)))
                       for k in range(DISK_POINTS)])


def latchup(regions, limit, dbu):
    """Figures and failures of LU.b, with the kit's N+ and tie derivations."""
    activ, psd = regions["Activ.drawing"], regions["pSD.drawing"]
    outside = regions["NWell.drawing"] + regions["PWell.block"]
    nplus = (activ - (psd + regions["nSD.block"]) - outside).merged()
    ties = ((activ & psd) - outside).merged()
    figures = {"lub_nplus_areas": nplus.count(), "lub_ties": ties.count()}

    if nplus.is_empty():
        figures["lub_violations"] = 0
        return figures, []
    if ties.is_empty():
        figures["lub_violations"] = nplus.count()
        return figures, ["LU.b: no substrate tie outside NWell"]

    def uncovered(reach):
        return nplus - ties.minkowski_sum(disk(reach)) if reach > 0 else nplus

    # smallest reach that covers every N+ point
    box = nplus.bbox() + ties.bbox()
    low, high = 0, math.ceil(math.hypot(box.width(), box.height())) + 1
    while high - low > 1:
        middle = (low + high) // 2
        if uncovered(middle).is_empty():
            high = middle
        else:
            low = middle

    limit_dbu = round(limit / dbu)
    violations = nplus.overlapping(uncovered(limit_dbu)).count()
    figures["lub_limit_um"] = f"{limit:.3f}"
    figures["lub_max_um"] = f"{high * dbu:.3f}"
    figures["lub_violations"] = violations
    failures = []
    if violations:
        failures.append(f"LU.b: N+ areas farther than {limit:g} um from a tie: "
                        f"{violations} of {nplus.count()}")
    return figures, failures


# ----------------------------------------------------------------------------
# Wide-line spacing (M1.e, M1.f, Mn.e, Mn.f, TM2.bR)
# ----------------------------------------------------------------------------

def wide_pairs(metal, width, run, distance):
    """Edge pairs closer than distance beside a line wider than width over a run above run."""
    half = width // 2
    wide = metal.sized(-half).sized(half)
    projection = run + 1
    beside = metal.separation_check(wide, distance, False, db.Metrics.Euclidian, None,
                                    projection, None)

    # The kit's separation check finds no space between two wide lines, because each
    # line's copy in the wide layer shields it. The space check among them adds those.
    between = wide.space_check(distance, False, db.Metrics.Euclidian, None, projection, None)
    return list(beside.each()) + list(between.each())


def spacing(metal, tiers, prefix):
    """Worst space beside a wide line against its rule, and the violation count."""
    near, violations = [], 0
    window = 2 * max(space for space, _, _ in tiers)
    for space, width, run in tiers:
        violations += len(wide_pairs(metal, width, run, space))
        for pair in wide_pairs(metal, width, run, window):
            near.append((pair.distance() - space, pair.distance(), space))

    # Equal margins go to the smaller space, so the pick never depends on shape order.
    figures = {f"{prefix}_wide_pairs": len(near)}
    if near:
        _, found, rule = min(near)
        figures[f"{prefix}_wide_space_um"] = found
        figures[f"{prefix}_wide_rule_um"] = rule
    figures[f"{prefix}_wide_violations"] = violations
    return figures


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def check(path, top_name):
    numbers = kit_layers()
    table = kit_values()
    layout, top = read_layout(path, top_name)
    dbu = layout.dbu
    regions = flat_regions(layout, top, numbers)

    figures, failures = latchup(regions, value(table, "LU_b"), dbu)

    for layer, prefix, keys in WIDE_RULES:
        tiers = [(round(value(table, key) / dbu), round(value(table, key + "_w") / dbu),
                  round(value(table, key + "_cr") / dbu)) for key in keys]
        metal = regions[layer]
        if prefix == "tm2":
            metal = metal - regions["IND.drawing"]
        found = spacing(metal, tiers, prefix)
        for name in (f"{prefix}_wide_space_um", f"{prefix}_wide_rule_um"):
            if name in found:
                found[name] = f"{found[name] * dbu:.3f}"
        figures.update(found)
        if found[f"{prefix}_wide_violations"]:
            failures.append(f"{layer.split('.')[0]} wide-line spacing violations: "
                            f"{found[f'{prefix}_wide_violations']}")
    return figures, failures


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: kit_rules.py GDS [TOP_CELL]", file=sys.stderr)
        return 2
    try:
        figures, failures = check(Path(argv[1]), argv[2] if len(argv) == 3 else None)
    except RuleError as error:
        print(f"kit_rules: {error}", file=sys.stderr)
        return 2
    for name, number in figures.items():
        print(f"{name:<22} = {number:>9}")
    for failure in failures:
        print(f"kit_rules: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

# ----------------------------------------------------------------------------
# shapes.py    GDS from a text case of boxes
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import klayout.db as db

# SG13G2 layer numbers, typed from the kit's layer table
LAYERS = {
    "Activ":       (1, 0),
    "nSD.block":   (7, 21),
    "Metal1":      (8, 0),
    "Metal2":      (10, 0),
    "pSD":         (14, 0),
    "IND":         (27, 0),
    "Metal3":      (30, 0),
    "NWell":       (31, 0),
    "PWell.block": (46, 21),
    "Metal4":      (50, 0),
    "Metal5":      (67, 0),
    "TopMetal2":   (134, 0),
}


def write(case, gds):
    """A case holds 'cell NAME', 'LAYER x1 y1 x2 y2' and 'place CELL x y' lines in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = None
    for number, line in enumerate(case.read_text().splitlines(), 1):
        words = line.split("#")[0].split()
        if not words:
            continue
        if words[0] == "cell" and len(words) == 2:
            cell = layout.cell(words[1]) or layout.create_cell(words[1])
        elif cell is None:
            raise SystemExit(f"{case}:{number}: shape before any cell")
        elif words[0] == "place" and len(words) == 4:
            child = layout.cell(words[1]) or layout.create_cell(words[1])
            shift = db.DTrans(db.DVector(float(words[2]), float(words[3])))
            cell.insert(db.DCellInstArray(child.cell_index(), shift))
        elif words[0] in LAYERS and len(words) == 5:
            index = layout.layer(*LAYERS[words[0]])
            cell.shapes(index).insert(db.DBox(*map(float, words[1:])))
        else:
            raise SystemExit(f"{case}:{number}: cannot read {line!r}")
    layout.write(str(gds))


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: shapes.py CASE GDS")
    write(Path(sys.argv[1]), sys.argv[2])

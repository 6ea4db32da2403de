"""GDS files for the check tests, made from the shape lists in tests/cases.

A shape list has one item a line, lengths in nm, '#' starts a comment:

    cell NAME                  the top cell (once, first)
    box LAYER x0 y0 x1 y1      LAYER as in zebrabias.tech.LAYERS, for example Metal1
    label LAYER TEXT x y       LAYER is a label layer, for example Metal2.label
"""

from pathlib import Path

import klayout.db as db

from zebrabias import tech

CASES = Path(__file__).resolve().parent / "cases"


def read_case(name):
    cell = None
    items = []
    for number, raw in enumerate((CASES / name).read_text().splitlines(), 1):
        line = raw.split("#", 1)[0].split()
        if not line:
            continue
        where = f"{name}:{number}"
        if line[0] == "cell" and len(line) == 2 and cell is None:
            cell = line[1]
        elif line[0] == "box" and len(line) == 6 and line[1] in tech.LAYERS:
            items.append(("box", line[1], [int(v) for v in line[2:]]))
        elif line[0] == "label" and len(line) == 5 and line[1] in tech.LAYERS:
            items.append(("label", line[1], line[2], int(line[3]), int(line[4])))
        else:
            raise ValueError(f"{where}: cannot read '{raw.strip()}'")
    if cell is None:
        raise ValueError(f"{name}: no cell line")
    return cell, items


def write_case(name, path):
    """Write the case as a GDS at path; returns the cell name."""
    cell_name, items = read_case(name)
    layout = db.Layout()
    layout.dbu = tech.DBU_UM
    top = layout.create_cell(cell_name)
    for item in items:
        index = layout.layer(*tech.LAYERS[item[1]])
        if item[0] == "box":
            top.shapes(index).insert(db.Box(*item[2]))
        else:
            top.shapes(index).insert(db.Text(item[2], db.Trans(item[3], item[4])))
    layout.write(str(path))
    return cell_name

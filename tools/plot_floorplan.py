"""Draw a block's floorplan from its GDS for the docs, and print its areas.

    python3 tools/plot_floorplan.py build/gds/biasgen.gds doc/figures/biasgen_floorplan.png

Each subcell of the top cell is drawn as its box with its name, the routing as thin
lines (Metal3 tracks across, Metal2 spines up), and the areas are printed: the block,
the subcells' boxes, and the gate and resistor-body area of the block's netlist.
"""

import os
import sys

import klayout.db as db

from zebrabias import tech
from zebrabias.cells import blocks
from zebrabias.devices import parse_length

COLOURS = {"nmos": "#4a7fb5", "pmos": "#c0504d", "rppd": "#8a6d3b"}


def device_area_um2(block):
    """Gate area of every transistor and body area of every resistor, dummies included."""
    return sum(parse_length(w) * parse_length(l) for _, w, l in block.devices()) / 1e6


def kind(cell):
    """pmos for a cell in an NWell, rppd for a resistor string, nmos otherwise."""
    layout = cell.layout()
    nwell = layout.find_layer(db.LayerInfo(*tech.LAYERS["NWell"]))
    if nwell is not None and not cell.bbox_per_layer(nwell).empty():
        return "pmos"
    children = [layout.cell(index).name for index in cell.each_child_cell()]
    return "rppd" if any(name.startswith("rppd") for name in children) else "nmos"


def main(argv):
    if len(argv) != 2:
        print("usage: python3 tools/plot_floorplan.py BLOCK.gds OUTPUT.png", file=sys.stderr)
        return 2
    gds, out = argv
    if not os.path.isfile(gds):
        print(f"plot_floorplan: no GDS at {gds}", file=sys.stderr)
        return 2
    name = os.path.splitext(os.path.basename(gds))[0]
    block = {block.name: block for block in blocks()}.get(name)
    if block is None:
        print(f"plot_floorplan: {name} is not a block of the project", file=sys.stderr)
        return 2

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.patches import Rectangle

    layout = db.Layout()
    layout.read(gds)
    top = layout.cell(name)
    if top is None:
        print(f"plot_floorplan: {gds} has no cell {name}", file=sys.stderr)
        return 2
    scale = layout.dbu
    figure, axes = plt.subplots(figsize=(10, 10 * top.bbox().height() / top.bbox().width() + 0.6))

    # routing first, under the cells
    for layer, width in (("Metal3", 0.3), ("Metal2", 0.3)):
        index = layout.find_layer(db.LayerInfo(*tech.LAYERS[layer]))
        for shape in top.shapes(index).each():
            box = shape.bbox()
            axes.plot([box.left * scale, box.right * scale] if layer == "Metal3" else [box.center().x * scale] * 2,
                      [box.center().y * scale] * 2 if layer == "Metal3" else [box.bottom * scale, box.top * scale],
                      color="#bbbbbb", linewidth=width, zorder=1)

    cells_um2 = 0.0
    for instance in top.each_inst():
        child = instance.cell
        if not child.name.startswith(f"{name}_"):
            continue
        box = instance.bbox()
        cells_um2 += box.width() * box.height() * scale * scale
        axes.add_patch(Rectangle((box.left * scale, box.bottom * scale), box.width() * scale, box.height() * scale,
                                 facecolor=COLOURS[kind(child)], alpha=0.35, edgecolor="black", linewidth=0.6,
                                 zorder=2))
        narrow = box.width() < box.height()
        axes.text(box.center().x * scale, box.center().y * scale, child.name[len(name) + 1:], ha="center",
                  va="center", fontsize=7, rotation=90 if narrow else 0, zorder=3)

    box = top.bbox()
    block_um2 = box.width() * box.height() * scale * scale
    axes.set_xlim(box.left * scale, box.right * scale)
    axes.set_ylim(box.bottom * scale, box.top * scale)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"{name}: {box.width() * scale:.1f} x {box.height() * scale:.1f} um")
    figure.tight_layout()
    figure.savefig(out, dpi=110)

    devices = device_area_um2(block)
    print(f"block {box.width() * scale:.2f} x {box.height() * scale:.2f} um = {block_um2:.0f} um2")
    print(f"subcell boxes {cells_um2:.0f} um2 ({100 * cells_um2 / block_um2:.1f} % of the block)")
    print(f"gate and resistor body area {devices:.0f} um2 ({100 * devices / block_um2:.1f} % of the block)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

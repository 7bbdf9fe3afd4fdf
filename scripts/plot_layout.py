"""Renders a GDS cell to a PNG for the documentation: python3 scripts/plot_layout.py GDS PNG [CELL], or the core's
drawn cells placed as the floorplan places them: python3 scripts/plot_layout.py --core FOLDER PNG"""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

KIT_LAYERS = "sky130A/libs.tech/klayout/tech/sky130A.lyp"
BOUNDARY = [(235, 4)]
HOLLOW = 1
METALS = [69, 70, 71, 72]
PURPOSES = [20, 16, 5]
CUTS = [(89, 44), (70, 44)]
DEVICES = [(64, 20), (65, 20), (66, 20), (67, 20), (68, 20)]  # nwell, diffusion, poly, local interconnect, metal1
SHOWN = set(BOUNDARY + CUTS + DEVICES + [(metal, purpose) for metal in METALS for purpose in PURPOSES])
LARGEST = 1200
MARGIN = 0.05

# FLOORPLAN
# Lower-left corners in um, the array's at the origin and the macro's axis at x = 206.8: the comparator on
# the axis 5 um over the array's top-plate pins, the bias cell 2 um left of it, the drivers abutting the
# array's bottom-plate pins and the switch strip 2 um under the drivers, whose bottom-edge pins it would
# otherwise touch. The top cell's wire estimates assume these places.
CORE = {"cdac": (0.0, 0.0), "comparator": (195.6, 68.4), "bias": (73.1, 68.4), "dac_driver": (0.0, -14.7),
        "sample_switch": (0.0, -29.7)}


def core(folder):
    """The GDS of the core: each drawn cell read from folder and placed at its corner."""
    layout = db.Layout()
    for name in CORE:
        gds = Path(folder) / f"{name}.gds"
        if not gds.is_file():
            raise RuntimeError(f"{gds} is missing")
        layout.read(str(gds))
    top = layout.create_cell("core")
    for name, (x, y) in CORE.items():
        cell = layout.cell(name)
        if cell is None:
            raise RuntimeError(f"{name} is not the top cell of its GDS")
        box = cell.dbbox()
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, y - box.bottom)))
    path = Path(folder) / "core.gds"
    layout.write(str(path))
    return path


def top_cell(layout, name):
    if name:
        cell = layout.cell(name)
        if cell is None:
            raise RuntimeError(f"no cell {name}")
        return cell
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuntimeError(f"{len(tops)} top cells, name one")
    return tops[0]


def plot(gds, png, name):
    if not os.environ.get("PDK_ROOT"):
        raise RuntimeError("PDK_ROOT is not set")
    colours = Path(os.environ["PDK_ROOT"]) / KIT_LAYERS
    if not colours.is_file():
        raise RuntimeError(f"{colours} is missing")
    if not Path(gds).is_file():
        raise RuntimeError(f"{gds} is missing")

    # VIEW
    view = lay.LayoutView()
    view.set_config("background-color", "#000000")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(gds, False)
    cellview = view.cellview(index)
    cell = top_cell(cellview.layout(), name)
    cellview.cell = cell
    view.load_layer_props(str(colours))
    for layer in view.each_layer():
        source = (layer.source_layer, layer.source_datatype)
        layer.visible = source in SHOWN
        # The kit stipples the boundary, which greys out everything inside it
        if source in BOUNDARY:
            layer.dither_pattern = HOLLOW
    view.max_hier()

    # IMAGE
    box = cell.dbbox()
    if box.empty():
        raise RuntimeError(f"cell {cell.name} is empty")
    box = box.enlarged(MARGIN * max(box.width(), box.height()))
    scale = LARGEST / max(box.width(), box.height())
    width, height = max(1, round(box.width() * scale)), max(1, round(box.height() * scale))
    # Oversampling would antialias the stipples into many colours and bloat the file
    view.save_image_with_options(png, width, height, 0, 1, 0, box, False)


def main(argv):
    if len(argv) not in (3, 4):
        print(__doc__, file=sys.stderr)
        return 2
    try:
        if argv[1] == "--core" and len(argv) == 4:
            plot(str(core(argv[2])), argv[3], "core")
        else:
            plot(argv[1], argv[2], argv[3] if len(argv) == 4 else None)
    except RuntimeError as error:
        print(f"{argv[0]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

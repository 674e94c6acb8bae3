# Layout picture

"""Draw the main layers of a cell as a PNG.

Usage: plot.py GDS CELL PNG [WIDTH]

WIDTH is in pixels (default 800).
"""

import sys
from pathlib import Path

import klayout.lay as lay

# Layers drawn, from the bottom up: (layer, datatype), name, colour, stipple
# Stipples are KLayout's standard ones: 0 solid, 1 hollow, 4 and 8 hatched.
MAIN_LAYERS = [
    ((31, 0), "NWell", 0xb0b0b0, 1),
    ((1, 0), "Activ", 0x00c000, 0),
    ((14, 0), "pSD", 0xc0a000, 1),
    ((5, 0), "GatPoly", 0xd02020, 0),
    ((6, 0), "Cont", 0x000000, 0),
    ((8, 0), "Metal1", 0x2060ff, 4),
    ((10, 0), "Metal2", 0xa040ff, 8),
    ((30, 0), "Metal3", 0x00a0a0, 4),
    ((50, 0), "Metal4", 0xa06000, 8),
    ((67, 0), "Metal5", 0xc8b400, 4),
    ((36, 0), "MIM", 0x208060, 1),
    ((129, 0), "Vmim", 0x404040, 0),
    ((126, 0), "TopMetal1", 0xff6000, 8),
    ((134, 0), "TopMetal2", 0x8000a0, 4),
]
# Port labels, in black
LABEL_LAYERS = [(8, 25), (10, 25), (30, 25), (50, 25), (67, 25), (126, 25), (134, 25)]


def fail(message):
    print(f"plot: error: {message}", file=sys.stderr)
    sys.exit(2)


def main(arguments):
    if len(arguments) not in (3, 4):
        fail("usage: plot.py GDS CELL PNG [WIDTH]")
    gds, name, png = Path(arguments[0]), arguments[1], Path(arguments[2])
    width = int(arguments[3]) if len(arguments) == 4 else 800
    if not gds.is_file():
        fail(f"{gds} does not exist")

    # Load the cell
    view = lay.LayoutView()
    index = view.load_layout(str(gds), False)
    layout = view.cellview(index).layout()
    cell = layout.cell(name)
    if cell is None:
        fail(f"{gds} has no cell {name}")
    view.select_cell(cell.cell_index(), index)

    # Show the main layers only
    view.clear_layers()
    for (number, datatype), label, colour, stipple in MAIN_LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = f"{number}/{datatype}@1"
        node.name = label
        node.fill_color = node.frame_color = colour
        node.dither_pattern = stipple
        view.insert_layer(view.end_layers(), node)
    for number, datatype in LABEL_LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = f"{number}/{datatype}@1"
        node.fill_color = node.frame_color = 0x000000
        node.dither_pattern = 1
        view.insert_layer(view.end_layers(), node)
    view.set_config("default-text-size", "4")
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.max_hier()
    view.zoom_fit()

    # Write the picture
    box = cell.dbbox()
    height = max(1, round(width * box.height() / box.width()))
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(png), width, height, 1, 1, 0, box.enlarged(box.width() * 0.02), False)
    print(f"plot: wrote {png} ({width} x {height} px, {png.stat().st_size // 1024} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

# Layout picture

"""Draw the main layers of a cell as a PNG, with a scale bar and a caption.

Usage: plot.py GDS CELL SCRIPT PNG [WIDTH]

SCRIPT is the script that drew the GDS, named in the caption. WIDTH is in pixels (default 800).
"""

import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# This script, as the caption names it
PLOTTER = Path(__file__).resolve().relative_to(Path(__file__).resolve().parent.parent)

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

# Footer under the cell, in pixels down from its edge: the scale bar and the caption's foot
FOOTER = 82
SCALE_LINE = 38
CAPTION_LINE = 72
# KLayout's font size for every text: port labels, the scale bar's length and the caption
FONT_SIZE = "2"


def scale_length(width):
    """The longest of 1, 2 and 5 times a power of ten, in um, within a fifth of the width,
    and at least 1 um."""
    length = 1.0
    while length * 10 <= width / 5:
        length *= 10
    for factor in (5, 2):
        if length * factor <= width / 5:
            return length * factor
    return length


def scale_bar(view, x, y, length):
    """A ruler of the given length in um from (x, y), its length written above it."""
    ruler = lay.Annotation()
    ruler.p1, ruler.p2 = db.DPoint(x, y), db.DPoint(x + length, y)
    ruler.style = lay.Annotation.StyleRuler
    ruler.fmt = f"{length:g} um"
    view.insert_annotation(ruler)


def caption(view, cell, x, y, text):
    """A line of text from (x, y) rightward, on a layer of its own in the loaded layout only."""
    layout = cell.layout()
    layer = layout.layer(db.LayerInfo("caption"))
    cell.shapes(layer).insert(db.DText(text, x, y))
    # The view draws every text black; the layer's own colour, white, hides the mark at the origin.
    node = lay.LayerPropertiesNode()
    node.source = "caption@1"
    node.fill_color = node.frame_color = 0xffffff
    view.insert_layer(view.end_layers(), node)


def fail(message):
    print(f"plot: error: {message}", file=sys.stderr)
    sys.exit(2)


def main(arguments):
    if len(arguments) not in (4, 5):
        fail("usage: plot.py GDS CELL SCRIPT PNG [WIDTH]")
    gds, name, script, png = Path(arguments[0]), arguments[1], arguments[2], Path(arguments[3])
    width = int(arguments[4]) if len(arguments) == 5 else 800
    for path in (gds, Path(script)):
        if not path.is_file():
            fail(f"{path} does not exist")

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
    view.set_config("ruler-color", "#000000")
    view.set_config("text-color", "#000000")
    view.set_config("default-font-size", FONT_SIZE)
    view.max_hier()

    # Frame the cell with a footer below it
    box = cell.dbbox()
    frame = box.enlarged(box.width() * 0.02)
    pixel = frame.width() / width
    frame = db.DBox(frame.left, frame.bottom - FOOTER * pixel, frame.right, frame.top)
    height = max(1, round(frame.height() / pixel))

    # Draw the scale bar and the caption
    length = scale_length(box.width())
    scale_bar(view, box.left, box.bottom - SCALE_LINE * pixel, length)
    caption(view, cell, box.left, box.bottom - CAPTION_LINE * pixel,
            f"{name}, drawn by {script}, plotted by {PLOTTER}")

    # Write the picture
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(png), width, height, 1, 1, 0, frame, False)
    print(f"plot: wrote {png} ({width} x {height} px, {png.stat().st_size // 1024} kB, "
          f"scale bar {length:g} um)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

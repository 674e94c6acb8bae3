# Integrating capacitor layout

import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "build" / "gds" / "cint.gds"

LAYERS = {
    "Activ": (1, 0), "Cont": (6, 0), "Metal1": (8, 0), "pSD": (14, 0), "Via1": (19, 0),
    "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "Via4": (66, 0), "Metal5": (67, 0), "MIM": (36, 0), "Vmim": (129, 0), "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
}
LABELS = {"Metal1": (8, 25), "Metal5": (67, 25), "TopMetal1": (126, 25)}

# Sizes in nm on the 5 nm grid
# The unit is sized so that the MIM and the wiring together make 23.00 pF at tt.
UNIT = 24650
GAP = 2000
PITCH = UNIT + GAP
COLUMNS = ROWS = 5
VMIM_SIZE = 420
VMIM_SPACE = 840
VMIM_PITCH = VMIM_SIZE + VMIM_SPACE
VMIM_MIM = 360              # MIM beyond a Vmim, as the kit's cap_cmim PCell draws it
VMIM_PLATE = 420            # upper plate beyond a Vmim, as the PCell draws it

# Centre the Vmim array in the unit as the PCell does
VMIM_COUNT = (UNIT - 2 * VMIM_MIM + VMIM_SPACE) // VMIM_PITCH
VMIM_OFFSET = (UNIT - VMIM_COUNT * VMIM_PITCH + VMIM_SPACE) // 10 * 5
PLATE_INSET = VMIM_OFFSET - VMIM_PLATE
BOTTOM_ENCLOSURE = 1000
RING_INNER = 3000
RING_WIDTH = 1000
PSD_ENCLOSURE = 100
CONT_SIZE = 160
CONT_PITCH = 500
VIA_SIZE = 190
VIA_PITCH = 1000
BRIDGE_WIDTH = 6000
STRAP_WIDTH = 4000


def box(x1, y1, x2, y2):
    for value in (x1, y1, x2, y2):
        if value % 5:
            raise ValueError(f"off the 5 nm grid: {(x1, y1, x2, y2)}")
    return db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


def ring(inner, width, grow=0):
    outer = db.Region(inner.enlarged(width + grow, width + grow))
    return outer - db.Region(inner.enlarged(-grow, -grow))


def centreline(rectangle, pitch):
    """Points along a rectangle's outline, the corners included, no two closer than pitch."""
    points = set()
    corners = [(rectangle.left, rectangle.bottom), (rectangle.right, rectangle.bottom),
               (rectangle.right, rectangle.top), (rectangle.left, rectangle.top)]
    for (x1, y1), (x2, y2) in zip(corners, corners[1:] + corners[:1]):
        length = abs(x2 - x1) + abs(y2 - y1)
        steps = max(1, length // pitch)
        for step in range(steps):
            along = step * pitch
            x = x1 + (x2 - x1) * along // length
            y = y1 + (y2 - y1) * along // length
            points.add((x - x % 5, y - y % 5))
        points.add((x2, y2))
    return sorted(points)


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("cint")
    shapes = {name: top.shapes(layout.layer(*number)) for name, number in LAYERS.items()}
    labels = {name: top.shapes(layout.layer(*number)) for name, number in LABELS.items()}
    span = COLUMNS * PITCH - GAP
    array = box(0, 0, span, ROWS * PITCH - GAP)

    # Draw the units
    upper = db.Region()
    for column in range(COLUMNS):
        for row in range(ROWS):
            x0, y0 = column * PITCH, row * PITCH
            shapes["MIM"].insert(box(x0, y0, x0 + UNIT, y0 + UNIT))
            upper.insert(box(x0 + PLATE_INSET, y0 + PLATE_INSET, x0 + UNIT - PLATE_INSET, y0 + UNIT - PLATE_INSET))
            for i in range(VMIM_COUNT):
                for j in range(VMIM_COUNT):
                    x = x0 + VMIM_OFFSET + i * VMIM_PITCH
                    y = y0 + VMIM_OFFSET + j * VMIM_PITCH
                    shapes["Vmim"].insert(box(x, y, x + VMIM_SIZE, y + VMIM_SIZE))

    # Join the upper plates
    # The unit's middle on the 5 nm grid
    middle = UNIT // 10 * 5
    for column in range(COLUMNS):
        for row in range(ROWS):
            x0, y0 = column * PITCH, row * PITCH
            if column < COLUMNS - 1:
                upper.insert(box(x0 + UNIT - PLATE_INSET, y0 + middle - BRIDGE_WIDTH // 2,
                                 x0 + PITCH + PLATE_INSET, y0 + middle + BRIDGE_WIDTH // 2))
            if row < ROWS - 1:
                upper.insert(box(x0 + middle - BRIDGE_WIDTH // 2, y0 + UNIT - PLATE_INSET,
                                 x0 + middle + BRIDGE_WIDTH // 2, y0 + PITCH + PLATE_INSET))
    shapes["TopMetal1"].insert(upper.merged())

    # Draw the lower plate
    lower = array.enlarged(BOTTOM_ENCLOSURE, BOTTOM_ENCLOSURE)
    shapes["Metal5"].insert(lower)

    # Draw the substrate tie ring
    inner = array.enlarged(RING_INNER, RING_INNER)
    band = ring(inner, RING_WIDTH)
    shapes["Activ"].insert(band)
    shapes["pSD"].insert(ring(inner, RING_WIDTH, PSD_ENCLOSURE))
    for metal in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5"):
        shapes[metal].insert(band)
    line = inner.enlarged(RING_WIDTH // 2, RING_WIDTH // 2)
    for x, y in centreline(line, CONT_PITCH):
        shapes["Cont"].insert(box(x - CONT_SIZE // 2, y - CONT_SIZE // 2, x + CONT_SIZE // 2, y + CONT_SIZE // 2))
    for x, y in centreline(line, VIA_PITCH):
        for via in ("Via1", "Via2", "Via3", "Via4"):
            shapes[via].insert(box(x - 95, y - 95, x + 95, y + 95))

    # Tie the lower plate to the ring
    centre = array.center()
    straps = [box(centre.x - STRAP_WIDTH // 2, lower.top, centre.x + STRAP_WIDTH // 2, inner.top),
              box(centre.x - STRAP_WIDTH // 2, inner.bottom, centre.x + STRAP_WIDTH // 2, lower.bottom),
              box(inner.left, centre.y - STRAP_WIDTH // 2, lower.left, centre.y + STRAP_WIDTH // 2),
              box(lower.right, centre.y - STRAP_WIDTH // 2, inner.right, centre.y + STRAP_WIDTH // 2)]
    for strap in straps:
        shapes["Metal5"].insert(strap)

    # Label the ports
    labels["TopMetal1"].insert(db.Text("TOP", db.Trans(db.Point(middle, middle))))
    labels["Metal1"].insert(db.Text("BOT", db.Trans(db.Point(inner.left - RING_WIDTH // 2, centre.y))))

    # Write the cell
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(OUTPUT))
    area = top.dbbox().width() * top.dbbox().height()
    print(f"cint: {COLUMNS * ROWS} units of {UNIT / 1000:g} um, cell {top.dbbox().width():g} x {top.dbbox().height():g} um ({area:.0f} um2)")
    print(f"cint: wrote {OUTPUT.relative_to(ROOT)}")


if __name__ == "__main__":
    sys.exit(main())

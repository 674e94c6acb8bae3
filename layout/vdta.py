# VDTA stage layout

"""Draw the first VDTA stage, vdta_first, and write build/gds/vdta_first.gds.

The floorplan is six device rows with routing channels between them, from the bottom up:
  1. NMOS mirror on IBF: 28 columns of 32 series segments under one comb of gates, each strip
     of 64 segments drawn as two columns joined at their tops
  2. NMOS row on casc_n: the cascode diode strip and the four cascodes
  3. NMOS input pair, A B B A with a dummy at each end
  4. PMOS input pair, A B B A with dummies, in a well of its own tied to tail_p
  5. PMOS mirror on bias_p: 19 unit fingers under one gate, in the VDD well
  6. PMOS row on casc_p: the two output cascodes, in the VDD well, with the cascode diode
     standing at the right of rows 5 and 6

Reasons:
- The rows follow the current: mirror drains meet cascode sources, pair drains meet fold
  drains, in the channel between two rows, so most nets never leave one channel.
- Each mirror is one row under one gate, so its units share gate, source bus and neighbours.
- Devices stand upright (current along y), so every terminal is a horizontal Metal1 stripe and
  every stub a straight vertical Metal2 line to its net's horizontal Metal3 track.
- Metal2 risers beside the rows join channels and take the ports down to the bottom edge, the
  plus side's nets on the left and the minus side's on the right.
- A substrate tie strip under each NMOS row keeps every N+ area within reach of a tie (LU.b),
  and a tie ring surrounds the cell.
"""

import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "build" / "gds" / "vdta_first.gds"

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
}
LABELS = {"Metal1": (8, 25), "Metal2": (10, 25)}

# Sizes in nm on the 5 nm grid
CONTACT = 160
CONTACT_SPACE = 180
CONTACT_PITCH = CONTACT + CONTACT_SPACE
CONTACT_ACTIVE = 70         # Cnt.c
CONTACT_GATE = 110          # Cnt.f
END = CONTACT_ACTIVE + CONTACT + CONTACT_GATE   # contacted diffusion at a strip's end
MIDDLE = 2 * CONTACT_GATE + CONTACT         # contacted diffusion between two gates
BARE = 180                  # diffusion between two gates without contact (Gat.b)
ENDCAP = 180                # Gat.c
GATE_SPACE = 180            # Gat.b, between two gate lines
STRIPE = 260                # Metal1 over a row of contacts
VIA = 190
WIRE = 300                  # Metal2 stubs and risers, Metal3 tracks
WIRE_SPACE = 210            # M2.b, M3.b
TRACK_PITCH = 600
TRACK_MARGIN = 700          # from a row's edge to the nearest track
RISER_PITCH = 800
GATE_REACH = 700            # gate poly beyond the active on the side of its contact
GATE_CONTACT = 400          # from the active's edge to the centre of the gate contact
PAD = (300, 400)            # Metal1 over a gate contact and its via
TIE = 600                   # tie ring width
STRIP = 500                 # tie strip width
TIE_GAP = 400               # tie active to device active
IMPLANT = 300               # pSD beyond a PMOS row's active and poly
WELL_TIE_GAP = 400          # pSD to the well tie ring
WELL_ENCLOSURE = 400        # NWell beyond the well tie ring (NW.e)
WELL_SPACE = 2000           # between the two wells (NW.b1)
RING_MARGIN = 1000          # from the contents to the substrate tie ring

SEGMENT_LENGTH = 130        # the NMOS strips' segments
MIRROR_LENGTH = 10000       # the bias_p mirror
DIODE_LENGTH = 20000        # the PMOS cascode diode


def box(x1, y1, x2, y2):
    for value in (x1, y1, x2, y2):
        if value % 5:
            raise ValueError(f"off the 5 nm grid: {(x1, y1, x2, y2)}")
    return db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


class Stage:
    """One cell with its layers, its nets' metal for a short check, and its routing."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.regions = {layer: db.Region() for layer in LAYERS}
        self.metal = {layer: {} for layer in ("GatPoly", "Metal1", "Metal2", "Metal3")}
        self.channels = {}      # channel: {net: track y}
        self.stubs = []         # (net, Box of the Metal2 stub)
        self.requests = []      # stubs asked for: (net, channel, y, lowest x, highest x, preferred x)
        self.ends = {}          # (channel, net): [x of each Via2]
        self.risers = {}        # net: x
        self.riser_ends = {}    # net: heights that a riser reaches besides its tracks
        self.labels = []        # (layer, text, x, y)
        self.tail_p_arm = None  # (x, y) where the PMOS pair's tie ring reaches out to its riser

    # Shapes

    def add(self, layer, shape, net=None):
        self.regions[layer].insert(shape)
        if net is not None and layer in self.metal:
            self.metal[layer].setdefault(net, db.Region()).insert(shape)

    def contacts(self, x1, x2, y):
        """A row of contacts centred in x1..x2 at centre height y; returns how many."""
        count = max(1, (x2 - x1 - 2 * CONTACT_ACTIVE + CONTACT_SPACE) // CONTACT_PITCH)
        span = count * CONTACT + (count - 1) * CONTACT_SPACE
        start = x1 + (x2 - x1 - span) // 2
        start -= start % 5
        for k in range(count):
            x = start + k * CONTACT_PITCH
            self.add("Cont", box(x, y - CONTACT // 2, x + CONTACT, y + CONTACT // 2))
        return count

    def via1(self, x, y):
        self.add("Via1", box(x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2))

    def via2(self, x, y):
        self.add("Via2", box(x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2))

    def island(self, x, y, width, items):
        """One active strip from the bottom up. items: "C" a contact row, "N" bare diffusion
        between gates, or a gate length. Returns the contact rows' centre heights, the gates'
        (bottom, top) and the active's box."""
        rows, gates, cursor = [], [], y
        last = len(items) - 1
        for index, item in enumerate(items):
            if item == "C":
                if index == 0:
                    rows.append(cursor + CONTACT_ACTIVE + CONTACT // 2)
                    cursor += END
                elif index == last:
                    rows.append(cursor + CONTACT_GATE + CONTACT // 2)
                    cursor += END
                else:
                    rows.append(cursor + MIDDLE // 2)
                    cursor += MIDDLE
            elif item == "N":
                cursor += BARE
            else:
                gates.append((cursor, cursor + item))
                cursor += item
        active = box(x, y, x + width, cursor)
        self.add("Activ", active)
        for centre in rows:
            self.contacts(x, x + width, centre)
        return rows, gates, active

    def stripe(self, x1, x2, y, net):
        """Metal1 over a contact row."""
        shape = box(x1, y - STRIPE // 2, x2, y + STRIPE // 2)
        self.add("Metal1", shape, net)
        return shape

    def gate_pad(self, x, y, net):
        """Contact on poly, its Metal1 pad and a Via1 on it; the caller's poly encloses it."""
        self.add("Cont", box(x - CONTACT // 2, y - CONTACT // 2, x + CONTACT // 2, y + CONTACT // 2))
        self.add("Metal1", box(x - PAD[0] // 2, y - PAD[1] // 2, x + PAD[0] // 2, y + PAD[1] // 2), net)

    def poly(self, shape, net):
        self.add("GatPoly", shape, net)

    # Routing

    def channel(self, name, bottom, nets):
        """Metal3 tracks from the bottom up; returns the channel's top."""
        self.channels[name] = {net: bottom + TRACK_MARGIN + k * TRACK_PITCH for k, net in enumerate(nets)}
        return bottom + 2 * TRACK_MARGIN + (len(nets) - 1) * TRACK_PITCH

    def free(self, net, shape):
        grown = shape.enlarged(WIRE_SPACE, WIRE_SPACE)
        return all(other == net or not grown.overlaps(placed) for other, placed in self.stubs)

    def stub(self, net, channel, y, low, high=None, prefer=None):
        """Ask for a Via1 at height y on the net's Metal1 and a Metal2 stub from it to the net's
        track. The stub's x lies in low..high, as near prefer as the other stubs allow."""
        high = low if high is None else high
        prefer = (low + high) // 2 if prefer is None else prefer
        self.requests.append((net, channel, y, low, high, prefer))

    def route(self):
        """Place the stubs, those of a fixed x first."""
        for net, channel, y, low, high, prefer in sorted(self.requests, key=lambda request: request[4] > request[3]):
            track = self.channels[channel][net]
            start = low + (-low) % 5
            candidates = sorted(range(start, high + 1, 5), key=lambda x: (abs(x - prefer), x))
            for x in candidates:
                shape = box(x - WIRE // 2, min(y, track) - WIRE // 2, x + WIRE // 2, max(y, track) + WIRE // 2)
                if self.free(net, shape):
                    break
            else:
                raise RuntimeError(f"no room for a stub of {net} into channel {channel} between x = {low} and {high}")
            self.stubs.append((net, shape))
            self.add("Metal2", shape, net)
            self.via1(x, y)
            self.via2(x, track)
            self.ends.setdefault((channel, net), []).append(x)

    def draw_tracks(self):
        for name, tracks in self.channels.items():
            for net, y in tracks.items():
                xs = list(self.ends.get((name, net), []))
                if net in self.risers:
                    xs.append(self.risers[net])
                    self.via2(self.risers[net], y)
                if len(xs) < 2:
                    raise RuntimeError(f"the track of {net} in channel {name} joins nothing")
                # A track between two close stubs still holds the least Metal3 area (M3.d).
                low, high = min(xs) - WIRE // 2, max(xs) + WIRE // 2
                if high - low < 2 * WIRE:
                    low, high = low - WIRE // 2, high + WIRE // 2
                self.add("Metal3", box(low, y - WIRE // 2, high, y + WIRE // 2), net)

    def draw_risers(self, bottom_edge, ports):
        """Metal2 risers between the tracks of their nets; port risers run on to the bottom edge."""
        for net, x in self.risers.items():
            heights = [tracks[net] for tracks in self.channels.values() if net in tracks]
            heights += self.riser_ends.get(net, [])
            low = bottom_edge if net in ports else min(heights) - WIRE // 2
            self.add("Metal2", box(x - WIRE // 2, low, x + WIRE // 2, max(heights) + WIRE // 2), net)
            if net in ports:
                # Labels of neighbouring risers stand at different heights, so that they can be read.
                self.labels.append(("Metal2", net, x, bottom_edge + WIRE + 1500 * ports.index(net)))

    # Checks

    def check_shorts(self):
        """Metal of two nets that touch or lie closer than the narrow-line spacing."""
        spacing = {"GatPoly": 180, "Metal1": 180, "Metal2": 210, "Metal3": 210}
        problems = []
        for layer, nets in self.metal.items():
            merged = {net: region.merged() for net, region in nets.items()}
            names = sorted(merged)
            for k, net in enumerate(names):
                for other in names[k + 1:]:
                    near = merged[net].sized(spacing[layer] - 5) & merged[other]
                    if not near.is_empty():
                        where = near.bbox()
                        problems.append(f"{layer}: {net} and {other} meet near ({where.left / 1000:g}, {where.bottom / 1000:g})")
        return problems

    def write(self):
        for layer, region in self.regions.items():
            self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(region.merged())
        for layer, text, x, y in self.labels:
            self.cell.shapes(self.layout.layer(*LABELS[layer])).insert(db.Text(text, db.Trans(db.Point(x, y))))


# Slot orders about each row's centre slot 0
# Every net's slots have their centroid at the centre, and the plus and minus folds are
# mirror images, so a linear gradient along the row moves no ratio and no output offset.
# Row 1's units from left to right: (net, columns). Each column is 2 um by 32 segments, and a
# strip of 64 is two columns joined at their tops, its drain at the foot of the outer one. A
# fold's IB/2 column (at 1.5 columns from the centre) weighs four times each column of its
# IB/4 strip (at -3.5 and -2.5), so its centroid is at the centre too.
IBF_MIRROR = [("ref_mid", 1), ("IBF", 2), ("tail_mid_n", 2), ("ref_mid", 1), ("tail_mid_n", 2), ("IBF", 2),
              ("fold_low_plus", 2), ("fold_low_minus", 1), ("casc_p", 2), ("fold_low_plus", 1),
              ("fold_low_minus", 2), ("IBF", 2), ("tail_mid_n", 2), ("ref_mid", 1), ("tail_mid_n", 2),
              ("IBF", 2), ("ref_mid", 1)]
BIAS_MIRROR = {0: "casc_n", -5: "fold_high_plus", 1: "fold_high_plus", 4: "fold_high_plus",
               -4: "fold_high_minus", -1: "fold_high_minus", 5: "fold_high_minus"}
BIAS_MIRROR |= {side * slot: net for side in (-1, 1) for slot, net in
                ((2, "bias_p"), (6, "bias_p"), (7, "bias_p"), (9, "bias_p"), (3, "tail_p"), (8, "tail_p"))}

# Input pairs from left to right: (gate, drain) of each device, None for a dummy
# A B B A in one row: both sides have their centroid at the row's centre, and all four share one height.
NMOS_PAIR = [None, ("VP", "fold_high_minus"), ("VN", "fold_high_plus"), ("VN", "fold_high_plus"),
             ("VP", "fold_high_minus"), None]
PMOS_PAIR = [None, ("VP", "fold_low_minus"), ("VN", "fold_low_plus"), ("VN", "fold_low_plus"),
             ("VP", "fold_low_minus"), None]

# Channel tracks from the bottom up
# Nets of the row below come first and nets of the row above last, so that stubs from the two
# sides overlap as little as possible.
CHANNELS = {
    "1": ["IBF", "casc_p", "ref_mid", "tail_mid_n", "fold_low_plus", "fold_low_minus"],
    "2": ["casc_n", "bias_p", "ZP", "ZN", "tail_n"],
    "3": ["fold_high_plus", "fold_high_minus", "VP", "VN", "fold_low_plus", "fold_low_minus"],
    "5": ["bias_p", "casc_n", "tail_p", "fold_high_plus", "fold_high_minus", "casc_p"],
    "6": ["ZP", "ZN"],
}

# Risers from the row outward: the plus side left, the minus side right
LEFT_RISERS = ["bias_p", "casc_n", "fold_high_plus", "fold_low_plus", "VP", "ZP", "IBF"]
RIGHT_RISERS = ["tail_p", "casc_p", "fold_high_minus", "fold_low_minus", "VN", "ZN"]
PORTS = ["VP", "VN", "ZP", "ZN", "IBF"]  # on the risers, at the bottom edge


def strip_items(segments):
    """A strip of series segments with contacts at its two ends only."""
    return ["C"] + [SEGMENT_LENGTH, "N"] * (segments - 1) + [SEGMENT_LENGTH, "C"]


def comb(stage, left, right, gates, net, bars=("left", "right")):
    """Gate lines across a row from left to right, joined by bars at the ends, with a contact
    near the top of each bar. Returns the contacts' (x, y)."""
    pads = []
    for bottom, top in gates:
        stage.poly(box(left, bottom, right, top), net)
    width = PAD[0]
    for side in bars:
        x1 = left if side == "left" else right - width
        stage.poly(box(x1, gates[0][0], x1 + width, gates[-1][1]), net)
        x, y = x1 + width // 2, gates[-1][1] - CONTACT_ACTIVE - CONTACT // 2
        stage.gate_pad(x, y, net)
        pads.append((x, y))
    return pads


def ibf_mirror(stage, y):
    """Row 1: the NMOS strips on IBF. Returns the row's top."""
    # Columns stand 0.4 um apart, and every stub runs over a column rather than between two.
    width, pitch = 2000, 2400
    count = sum(columns for _, columns in IBF_MIRROR)
    first = -((count - 1) * pitch + width) // 2
    last = first + (count - 1) * pitch + width
    column = 0
    for index, (net, columns) in enumerate(IBF_MIRROR):
        xs = [first + (column + k) * pitch for k in range(columns)]
        column += columns
        for x in xs:
            rows, gates, active = stage.island(x, y, width, strip_items(32))
        if columns == 1:
            # One column of IB/2: source at its foot, drain at its top
            x = xs[0]
            stage.stripe(x, x + width, rows[0], "VSS")
            stage.add("Metal1", box(x, y - TIE_GAP - STRIP, x + width, rows[0] + STRIPE // 2), "VSS")
            stage.stripe(x, x + width, rows[1], net)
            stage.stub(net, "1", rows[1], x + WIRE // 2, x + width - WIRE // 2)
            continue
        # Two columns of IB/4 in series: joined at their tops, drain at the outer foot
        outer, inner = (xs[0], xs[1]) if (first + last) // 2 > xs[0] else (xs[1], xs[0])
        stage.stripe(xs[0], xs[1] + width, rows[1], f"{net}_link_{index}")
        stage.stripe(inner, inner + width, rows[0], "VSS")
        stage.add("Metal1", box(inner, y - TIE_GAP - STRIP, inner + width, rows[0] + STRIPE // 2), "VSS")
        stage.stripe(outer, outer + width, rows[0], net)
        stage.stub(net, "1", rows[0], outer + WIRE // 2, outer + width - WIRE // 2)
    for x, y_pad in comb(stage, first - GATE_REACH, last + GATE_REACH, gates, "IBF"):
        stage.stub("IBF", "1", y_pad, x)
    return active.top


def casc_n_row(stage, y, tie_top):
    """Row 2: the NMOS cascode diode strip and the four cascodes, all gated by casc_n."""
    # The diode strip stands at the left with its own comb
    x = -10500
    rows, gates, active = stage.island(x, y, 500, strip_items(24))
    stage.stripe(x, x + 500, rows[1], "casc_n")
    stage.add("Metal1", box(x, tie_top - STRIP // 2, x + 500, rows[0] + STRIPE // 2), "VSS")
    stage.stub("casc_n", "2", rows[1], x + WIRE // 2, x + 500 - WIRE // 2)
    for pad_x, pad_y in comb(stage, x - GATE_REACH, x + 500 + ENDCAP, gates, "casc_n", bars=("left",)):
        stage.stub("casc_n", "2", pad_y, pad_x)
    top = active.top

    # Cascodes under one gate line, the output pair about the tail's centre over the mirror's
    # centre, and the wide reference cascode to the right where the row has room
    devices = [(-7000, 2000, "ZP", "fold_low_plus"), (-4000, 8000, "tail_n", "tail_mid_n"),
               (5000, 2000, "ZN", "fold_low_minus"), (8000, 16000, "bias_p", "ref_mid")]
    for x, width, drain, source in devices:
        rows, gates, active = stage.island(x, y, width, ["C", SEGMENT_LENGTH, "C"])
        stage.stripe(x, x + width, rows[0], source)
        stage.stripe(x, x + width, rows[1], drain)
        stage.stub(source, "1", rows[0], x + WIRE // 2, x + width - WIRE // 2)
        stage.stub(drain, "2", rows[1], x + WIRE // 2, x + width - WIRE // 2)
    bottom, top_gate = gates[0]
    left, right = -7000 - GATE_REACH, 24000 + GATE_REACH
    stage.poly(box(left, bottom, right, top_gate), "casc_n")
    centre = (bottom + top_gate) // 2
    for pad_x in (-7000 - GATE_CONTACT, 24000 + GATE_CONTACT):
        stage.poly(box(pad_x - 150, centre - 150, pad_x + 150, centre + 150), "casc_n")
        stage.gate_pad(pad_x, centre, "casc_n")
        stage.stub("casc_n", "2", centre, pad_x)
    return top


def pair_row(stage, y, devices, width, fingers, length, dummy_net, channel, tie_top=None):
    """An input pair row: A B B A between two dummies, each device an active island of its own
    with its gate contact on its left, the right dummy's on its right. Drains and gates go to the
    channel; the caller joins the sources. Returns the source rows' heights, the row's extent in
    x and the actives."""
    # The gap holds a gate contact and its stub beside the next device's stripes.
    gap = 1400
    pitch = width + gap
    first = -((len(devices) - 1) * pitch + width) // 2
    items = ["C"]
    for k in range(fingers):
        items += [length, "C"]
    actives = []
    for index, device in enumerate(devices):
        x = first + index * pitch
        rows, gates, active = stage.island(x, y, width, items)
        actives.append(active)
        side = "right" if index == len(devices) - 1 else "left"
        # Draw the gate to its contact
        if side == "left":
            reach_left, reach_right = x - GATE_REACH, x + width + ENDCAP
            pad_x = x - GATE_CONTACT
            bar = (x - GATE_REACH, x - 250)
        else:
            reach_left, reach_right = x - ENDCAP, x + width + GATE_REACH
            pad_x = x + width + GATE_CONTACT
            bar = (x + width + 250, x + width + GATE_REACH)
        gate_net = dummy_net if device is None else device[0]
        for bottom, top in gates:
            stage.poly(box(reach_left, bottom, reach_right, top), gate_net)
        stage.poly(box(bar[0], gates[0][0], bar[1], gates[-1][1]), gate_net)
        centre = rows[len(rows) // 2] if fingers % 2 == 0 else (gates[0][0] + gates[0][1]) // 2
        stage.gate_pad(pad_x, centre, gate_net)
        # Draw the stripes
        if device is None:
            # A dummy: gate, drain and source on one net, joined by a Metal1 bar on its outer side
            metal_bar = (pad_x - PAD[0] // 2, pad_x + PAD[0] // 2)
            for row in rows:
                stage.stripe(min(x, metal_bar[0]), max(x + width, metal_bar[1]), row, dummy_net)
            low = tie_top - STRIP // 2 if tie_top is not None else rows[0] - STRIPE // 2
            stage.add("Metal1", box(metal_bar[0], low, metal_bar[1], rows[-1] + STRIPE // 2), dummy_net)
        else:
            gate, drain = device
            for row in rows[1::2]:
                stage.stripe(x, x + width, row, drain)
                stage.stub(drain, channel, row, x + WIRE // 2, x + width - WIRE // 2)
            stage.stub(gate, channel, centre, pad_x)
    right = first + (len(devices) - 1) * pitch + width
    return rows[0::2], (first, right), actives


def nmos_pair(stage, y, tie_top):
    """Row 3: the NMOS input pair on tail_n."""
    buses, _, actives = pair_row(stage, y, NMOS_PAIR, 5000, 1, 1000, "VSS", "3", tie_top)
    # The source bus joins the four active devices only
    bus_left, bus_right = actives[1].left, actives[-2].right
    stage.stripe(bus_left, bus_right, buses[0], "tail_n")
    stage.stub("tail_n", "2", buses[0], bus_left + WIRE // 2, bus_right - WIRE // 2, prefer=0)
    return actives[0].top


def pmos_pair(stage, y):
    """Row 4: the PMOS input pair in its own well on tail_p. Returns the well's box."""
    # The dummies are tied to tail_p, the well's own net, so that no junction in the well conducts.
    buses, (left, right), actives = pair_row(stage, y, PMOS_PAIR, 7500, 2, 500, "tail_p", "3")
    inside = box(left - GATE_REACH, y, right + GATE_REACH, actives[0].top).enlarged(IMPLANT, IMPLANT)
    stage.add("pSD", inside)
    ring_inner = inside.enlarged(WELL_TIE_GAP, WELL_TIE_GAP)
    ring_outer = well_ring(stage, ring_inner, "tail_p")
    # The source buses reach the ring on both sides
    for row in buses:
        stage.stripe(ring_outer.left, ring_outer.right, row, "tail_p")
    well = ring_outer.enlarged(WELL_ENCLOSURE, WELL_ENCLOSURE)
    stage.add("NWell", well)
    # An arm of the ring towards the tail_p riser
    stage.tail_p_arm = (ring_outer.right, (buses[0] + buses[1]) // 2)
    return well


def well_ring(stage, inner, net):
    """An N+ tie ring of width TIE inside a well, with contacts along it; returns its outer box."""
    outer = inner.enlarged(TIE, TIE)
    ring = db.Region(outer) - db.Region(inner)
    stage.add("Activ", ring)
    stage.add("Metal1", ring, net)
    ring_contacts(stage, inner.enlarged(TIE // 2, TIE // 2))
    return outer


def ring_contacts(stage, line, pitch=1000):
    """Contacts along the centre line of a ring, the corners included."""
    corners = [(line.left, line.bottom), (line.right, line.bottom), (line.right, line.top), (line.left, line.top)]
    points = set()
    for (x1, y1), (x2, y2) in zip(corners, corners[1:] + corners[:1]):
        length = abs(x2 - x1) + abs(y2 - y1)
        steps = max(1, length // pitch)
        for step in range(steps + 1):
            x = x1 + (x2 - x1) * step // steps
            y = y1 + (y2 - y1) * step // steps
            points.add((x - x % 5, y - y % 5))
    for x, y in sorted(points):
        stage.add("Cont", box(x - CONTACT // 2, y - CONTACT // 2, x + CONTACT // 2, y + CONTACT // 2))


def bias_mirror(stage, y):
    """Row 5: the PMOS unit fingers on bias_p. Returns the row's top and its content box."""
    # No stub from another row crosses this one, so the fingers need only their own stubs' spacing.
    width, pitch, count = 400, 1000, 19
    first = -((count - 1) * pitch + width) // 2
    last = first + (count - 1) * pitch + width
    for slot in range(-(count // 2), count // 2 + 1):
        x = first + (slot + count // 2) * pitch
        rows, gates, active = stage.island(x, y, width, ["C", MIRROR_LENGTH, "C"])
        stage.stripe(x, x + width, rows[0], "VDD")
        stage.stripe(x, x + width, rows[1], BIAS_MIRROR[slot])
        stage.stub(BIAS_MIRROR[slot], "5", rows[1], x + WIRE // 2, x + width - WIRE // 2)
    bottom, top = gates[0]
    stage.poly(box(first - GATE_REACH, bottom, last + GATE_REACH, top), "bias_p")
    pad_y = rows[1] - 630
    for pad_x in (first - GATE_CONTACT, last + GATE_CONTACT):
        stage.gate_pad(pad_x, pad_y, "bias_p")
        stage.stub("bias_p", "5", pad_y, pad_x)
    # The sources join the well tie ring below
    stage.add("Metal1", box(first, y - WELL_TIE_GAP - IMPLANT - TIE, last, rows[0] + STRIPE // 2), "VDD")
    return active.top, box(first - GATE_REACH, y, last + GATE_REACH, active.top)


def cascode_diode(stage, x, y):
    """The PMOS cascode diode on casc_p, from row 5's foot upward. Returns its content box."""
    # The diode is twice the mirror's length, so it stands as one column beside rows 5 and 6,
    # right of the output cascode's poly, instead of doubling row 5's height.
    width = 500
    rows, gates, active = stage.island(x, y, width, ["C", DIODE_LENGTH, "C"])
    stage.stripe(x, x + width, rows[1], "casc_p")
    stage.stub("casc_p", "5", rows[1], x + WIRE // 2, x + width - WIRE // 2)
    stage.add("Metal1", box(x, y - WELL_TIE_GAP - IMPLANT - TIE, x + width, rows[0] + STRIPE // 2), "VDD")
    bottom, top = gates[0]
    stage.poly(box(x - ENDCAP, bottom, x + width + GATE_REACH, top), "casc_p")
    pad_x, pad_y = x + width + GATE_CONTACT, stage.channels["5"]["casc_p"] - 630
    stage.gate_pad(pad_x, pad_y, "casc_p")
    stage.stub("casc_p", "5", pad_y, pad_x)
    return box(x - ENDCAP, y, x + width + GATE_REACH, active.top)


def casc_p_row(stage, y):
    """Row 6: the PMOS output cascodes. Returns the content box and the cascodes' top."""
    content = db.Box()
    for x, width, drain, source, side in [(-12000, 10000, "ZP", "fold_high_plus", "left"),
                                          (2000, 10000, "ZN", "fold_high_minus", "right")]:
        rows, gates, active = stage.island(x, y, width, ["C", 1000, "C"])
        stage.stripe(x, x + width, rows[0], source)
        stage.stripe(x, x + width, rows[1], drain)
        stage.stub(source, "5", rows[0], x + WIRE // 2, x + width - WIRE // 2)
        stage.stub(drain, "6", rows[1], x + WIRE // 2, x + width - WIRE // 2)
        bottom, top = gates[0]
        if side == "left":
            poly, pad_x = box(x - GATE_REACH, bottom, x + width + ENDCAP, top), x - GATE_CONTACT
        else:
            poly, pad_x = box(x - ENDCAP, bottom, x + width + GATE_REACH, top), x + width + GATE_CONTACT
        stage.poly(poly, "casc_p")
        stage.gate_pad(pad_x, (bottom + top) // 2, "casc_p")
        stage.stub("casc_p", "5", (bottom + top) // 2, pad_x)
        content += poly
        cascodes_top = active.top
    return content, cascodes_top


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    stage = Stage(layout, "vdta_first")
    strips = []

    # Row 1 above its tie strip
    strips.append(0)
    y = STRIP + TIE_GAP
    top = ibf_mirror(stage, y)
    top = stage.channel("1", top, CHANNELS["1"])

    # Row 2 above its tie strip
    strips.append(top)
    tie_top = top + STRIP
    top = casc_n_row(stage, tie_top + TIE_GAP, tie_top)
    top = stage.channel("2", top, CHANNELS["2"])

    # Row 3 above its tie strip
    strips.append(top)
    tie_top = top + STRIP
    top = nmos_pair(stage, tie_top + TIE_GAP, tie_top)
    top = stage.channel("3", top, CHANNELS["3"])

    # Row 4 in its own well above channel 3
    pair_y = top + WELL_ENCLOSURE + TIE + WELL_TIE_GAP + IMPLANT
    pair_well = pmos_pair(stage, pair_y)

    # Rows 5 and 6 in one VDD well with one tie ring
    bias_y = pair_well.top + WELL_SPACE + WELL_ENCLOSURE + TIE + WELL_TIE_GAP + IMPLANT
    top, bias_content = bias_mirror(stage, bias_y)
    top = stage.channel("5", top, CHANNELS["5"])
    row_6 = top
    casc_content, cascodes_top = casc_p_row(stage, row_6)
    top = stage.channel("6", cascodes_top, CHANNELS["6"])
    casc_content += box(casc_content.left, cascodes_top, casc_content.right, top)
    diode_content = cascode_diode(stage, casc_content.right + GATE_SPACE + ENDCAP, bias_y)
    inside = (bias_content + casc_content + diode_content).enlarged(IMPLANT, IMPLANT)
    stage.add("pSD", inside)
    ring_outer = well_ring(stage, inside.enlarged(WELL_TIE_GAP, WELL_TIE_GAP), "VDD")
    stage.add("NWell", ring_outer.enlarged(WELL_ENCLOSURE, WELL_ENCLOSURE))
    stage.labels.append(("Metal1", "VDD", 0, ring_outer.top - TIE // 2))

    # Place the risers and route
    extent = stage.regions["NWell"].bbox() + stage.regions["Metal1"].bbox()
    for k, net in enumerate(LEFT_RISERS):
        stage.risers[net] = extent.left - RING_MARGIN - k * RISER_PITCH
    for k, net in enumerate(RIGHT_RISERS):
        stage.risers[net] = extent.right + RING_MARGIN + k * RISER_PITCH
    arm_x, arm_y = stage.tail_p_arm
    riser = stage.risers["tail_p"]
    stage.add("Metal1", box(arm_x - TIE, arm_y - STRIPE // 2, riser + WIRE // 2, arm_y + STRIPE // 2), "tail_p")
    stage.via1(riser, arm_y)
    stage.riser_ends["tail_p"] = [arm_y]
    stage.route()
    stage.draw_tracks()

    # Draw the substrate tie ring and strips
    everything = sum((region.bbox() for region in stage.regions.values()), db.Box())
    everything += box(min(stage.risers.values()) - WIRE, 0, max(stage.risers.values()) + WIRE, 0)
    inner = everything.enlarged(RING_MARGIN, RING_MARGIN)
    outer = inner.enlarged(TIE, TIE)
    ring = db.Region(outer) - db.Region(inner)
    for bottom in strips:
        ring += db.Region(box(inner.left, bottom, inner.right, bottom + STRIP))
    ring.merge()
    stage.add("Activ", ring)
    stage.add("pSD", ring.sized(100))
    stage.add("Metal1", ring, "VSS")
    ring_contacts(stage, inner.enlarged(TIE // 2, TIE // 2))
    for bottom in strips:
        centre = bottom + STRIP // 2
        centre -= centre % 5
        x = inner.left + 500
        while x < inner.right - 500:
            stage.add("Cont", box(x - CONTACT // 2, centre - CONTACT // 2, x + CONTACT // 2, centre + CONTACT // 2))
            x += 1000
    stage.labels.append(("Metal1", "VSS", outer.left + TIE // 2, (outer.top + outer.bottom) // 2))
    stage.draw_risers(outer.bottom, PORTS)

    # Check for shorts and write
    problems = stage.check_shorts()
    for line in problems:
        print(f"vdta: {line}", file=sys.stderr)
    stage.write()
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(OUTPUT))
    size = stage.cell.dbbox()
    print(f"vdta: cell {size.width():g} x {size.height():g} um ({size.width() * size.height():.0f} um2)")
    print(f"vdta: wrote {OUTPUT.relative_to(ROOT)}")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())

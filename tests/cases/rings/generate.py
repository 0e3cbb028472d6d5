# Ring deck test layouts

import os

import pya

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0),
    "Metal1.text": (8, 25), "pSD": (14, 0), "NWell": (31, 0),
}

ROW_TABLE = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "..", "common", "row.txt")


def row_table(path):
    """Figures of the row template: name, values, then their section."""
    table = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words or words[0].startswith("#"):
                continue
            name, values = words[0], []
            for word in words[1:]:
                try:
                    values.append(float(word))
                except ValueError:
                    break
            if not values or len(values) == len(words) - 1 or name in table:
                raise ValueError("%s:%d: cannot read '%s'" % (path, number, line.strip()))
            table[name] = values
    return table


TEMPLATE = row_table(ROW_TABLE)
ROW = TEMPLATE["row"][0]
SITE = TEMPLATE["site"][0]
BAR = TEMPLATE["bar"][0]
TIE_HALF = TEMPLATE["tie_half"][0]
RAIL_HALF = TEMPLATE["rail_half"][0]
CONTACT = TEMPLATE["contact"][0]
GATE = TEMPLATE["gate_length"][0]
NROW = tuple(TEMPLATE["nrow"])
PROW = tuple(TEMPLATE["prow"])
NRING_TOP = TEMPLATE["nring_top"][1]
PRING_BOTTOM = TEMPLATE["pring_bottom"][0]
WELL = (TEMPLATE["well_edge"][0], ROW + TEMPLATE["well_over"][0])
WELL_SIDE = TEMPLATE["well_side"][0]
RING_LEFT = TEMPLATE["ring_side"][0]

# Test layout sizes
DIFF = 0.34
MARGIN = 0.40


class Sketch:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.drains = []

    def layer(self, name):
        return self.layout.layer(*LAYERS[name])

    def box(self, name, x1, y1, x2, y2):
        self.cell.shapes(self.layer(name)).insert(pya.DBox(x1, y1, x2, y2))

    def region(self, name, region):
        self.cell.shapes(self.layer(name)).insert(region)

    def contact(self, x, y, pad=True):
        half = CONTACT / 2
        self.box("Cont", x - half, y - half, x + half, y + half)
        if pad:
            self.box("Metal1", x - half, y - half - 0.05, x + half, y + half + 0.05)

    def label(self, name, x, y):
        self.cell.shapes(self.layer("Metal1.text")).insert(pya.DText(name, x, y))

    def dbu_box(self, x1, y1, x2, y2):
        return pya.Box(round(x1 / self.layout.dbu), round(y1 / self.layout.dbu),
                       round(x2 / self.layout.dbu), round(y2 / self.layout.dbu))


# Columns of one inverter from its left edge: source, gate, drain, or
# drain, gate, source when mirrored
def inverter_columns(left, mirrored):
    columns = [("source", DIFF), ("gate", GATE), ("drain", DIFF)]
    if mirrored:
        columns.reverse()
    placed = {}
    x = left
    for name, width in columns:
        placed[name] = (x, x + width)
        x += width
    return placed, x


def transistor(sketch, node, columns, rows, rail, diffusion):
    low, high = rows
    middle = (low + high) / 2
    left = min(columns["source"][0], columns["drain"][0])
    right = max(columns["source"][1], columns["drain"][1])
    sketch.box("Activ", left, low, right, high)
    if diffusion == "p":
        sketch.box("pSD", left - 0.03, low - 0.03, right + 0.03, high + 0.03)
    gate_left, gate_right = columns["gate"]
    sketch.box("GatPoly", gate_left, low - 0.18, gate_right, high + 0.18)

    # Source strapped to its rail
    source_x = sum(columns["source"]) / 2
    sketch.contact(source_x, middle)
    sketch.box("Metal1", source_x - 0.08, min(middle, rail), source_x + 0.08, max(middle, rail))

    drain_x = sum(columns["drain"]) / 2
    sketch.contact(drain_x, middle)
    sketch.drains.append((node, columns["drain"][0], low, columns["drain"][1], high))
    return drain_x, middle


# Closed ring of tap Activ from x1 to x2 between the rail and the far bar,
# with holes split at the given x positions
def ring(sketch, kind, x1, x2, splits=(), gap=False):
    if kind == "ptap":
        outer = (x1, 0.0, x2, NRING_TOP)
        hole_y = (TIE_HALF, NRING_TOP - BAR)
    else:
        outer = (x1, PRING_BOTTOM, x2, ROW)
        hole_y = (PRING_BOTTOM + BAR, ROW - TIE_HALF)
    region = pya.Region(sketch.dbu_box(*outer))
    edges = [x1 + BAR] + [value for split in splits for value in (split - BAR / 2, split + BAR / 2)] + [x2 - BAR]
    for left, right in zip(edges[0::2], edges[1::2]):
        region -= pya.Region(sketch.dbu_box(left, hole_y[0], right, hole_y[1]))

    # A single cut through the far bar opens the ring
    if gap:
        middle = (x1 + x2) / 2
        far = (hole_y[1], NRING_TOP) if kind == "ptap" else (PRING_BOTTOM, hole_y[0])
        region -= pya.Region(sketch.dbu_box(middle - 0.15, far[0], middle + 0.15, far[1]))
    sketch.region("Activ", region)
    if kind == "ptap":
        sketch.region("pSD", region.sized(round(0.03 / sketch.layout.dbu)))


# Ring contacts as the template draws them: one near the rail and one in
# the inner corner of each side bar, strapped to the rail
def ring_contacts(sketch, kind, x1, x2, strapped=True, extra=()):
    rail = 0.0 if kind == "ptap" else ROW
    sign = 1 if kind == "ptap" else -1
    corner = NRING_TOP - BAR / 2 if kind == "ptap" else PRING_BOTTOM + BAR / 2
    for x in (x1 + BAR / 2, x2 - BAR / 2):
        near = rail + sign * (RAIL_HALF + 0.30)
        for y in (near, corner):
            sketch.contact(x, y)
        if strapped:
            reach = corner + sign * (CONTACT / 2 + 0.05)
            sketch.box("Metal1", x - 0.08, min(rail, reach), x + 0.08, max(rail, reach))
    for x in extra:
        sketch.contact(x, corner)
        reach = corner + sign * (CONTACT / 2 + 0.05)
        sketch.box("Metal1", x - 0.08, min(rail, reach), x + 0.08, max(rail, reach))


def draw(layout, name, gap=2.0, pgap=None, rows=None, span=None, open_ring=None,
         split=False, no_ntap=False, bare=False, unstrapped=False, extra=(),
         labels=("X", "Xb"), drop=()):
    sketch = Sketch(layout, name)
    rows = rows or {}
    pgap = gap if pgap is None else pgap

    # Devices: X at the left, Xb mirrored at the right, drains facing
    left = RING_LEFT + BAR + MARGIN
    drains = {}
    for row, row_gap, rail, diffusion in (("n", gap, 0.0, "n"), ("p", pgap, ROW, "p")):
        columns, drain_right = inverter_columns(left, False)
        drains[("X", row)] = transistor(sketch, "X", columns, rows.get(("X", row), NROW if row == "n" else PROW), rail, diffusion)
        columns, right = inverter_columns(drain_right + row_gap, True)
        drains[("Xb", row)] = transistor(sketch, "Xb", columns, rows.get(("Xb", row), NROW if row == "n" else PROW), rail, diffusion)
        if row == "n":
            device_right = right
        else:
            device_right = max(device_right, right)

    ring_right = device_right + MARGIN + BAR
    if span is not None:
        ring_right = RING_LEFT + BAR + span
        if ring_right < device_right + MARGIN + BAR:
            raise ValueError(f"{name}: span {span} is too short for the devices")
    width = SITE * -(-(ring_right + RING_LEFT) // SITE)

    # Drain columns, each with its node label
    for node in ("X", "Xb"):
        (xn, yn), (xp, yp) = drains[(node, "n")], drains[(node, "p")]
        sketch.box("Metal1", xn - 0.08, yn, xn + 0.08, WELL[0])
        sketch.box("Metal1", min(xn, xp) - 0.08, 2.35, max(xn, xp) + 0.08, 2.51)
        sketch.box("Metal1", xp - 0.08, WELL[0], xp + 0.08, yp)
        if node in labels:
            sketch.label(node, xn, WELL[0])

    # Rails, tie rows and their contacts
    for rail, label in ((0.0, "VSS"), (ROW, "VDD")):
        sketch.box("Metal1", 0, rail - RAIL_HALF, width, rail + RAIL_HALF)
        sketch.label(label, width / 2, rail)
        sketch.box("Activ", 0, rail - TIE_HALF, width, rail + TIE_HALF)
        sites = round(width / SITE)
        for index in range(sites):
            sketch.contact(SITE / 2 + index * SITE, rail, pad=False)
    sketch.box("pSD", 0, -TIE_HALF - 0.03, width, TIE_HALF + 0.03)
    if "NWell" not in drop:
        sketch.box("NWell", -WELL_SIDE, WELL[0], width + WELL_SIDE, WELL[1])

    # Rings
    splits = [(drains[("X", "n")][0] + drains[("Xb", "n")][0]) / 2] if split else []
    ring(sketch, "ptap", RING_LEFT, ring_right, splits, open_ring == "ptap")
    if not bare:
        ring_contacts(sketch, "ptap", RING_LEFT, ring_right, not unstrapped, extra)
    if not no_ntap:
        ring(sketch, "ntap", RING_LEFT, ring_right, (), open_ring == "ntap")
        ring_contacts(sketch, "ntap", RING_LEFT, ring_right, True, extra)

    for layer in drop:
        sketch.cell.shapes(sketch.layer(layer)).clear()
    return sketch


# Each case: its options; the tests name what the deck must say
CASES = {
    "ring_pass": {},
    "ptap_open": {"open_ring": "ptap"},
    "ntap_open": {"open_ring": "ntap"},
    "ptap_bare": {"bare": True},
    "ptap_unstrapped": {"unstrapped": True},
    "pitch_edge": {"span": 6.00},
    "pitch_past": {"span": 6.01},
    "pitch_first": {"span": 8.00, "extra": (RING_LEFT + BAR / 2 + 6.01,)},
    "pitch_last": {"span": 8.00, "extra": (RING_LEFT + BAR / 2 + 1.99,)},
    "pair_edge": {"gap": 1.44},
    "pair_close": {"gap": 1.43},
    "pair_nmos_closer": {"gap": 1.43, "pgap": 1.60},
    "pair_pmos_closer": {"gap": 1.60, "pgap": 1.43},
    "pair_diagonal": {"gap": 1.40, "rows": {("X", "n"): (1.15, 1.55), ("Xb", "n"): (0.45, 0.85),
                                            ("X", "p"): (3.50, 3.90), ("Xb", "p"): (4.20, 4.60)}},
    "ntap_missing": {"no_ntap": True},
    "ptap_split": {"split": True},
    "label_missing": {"labels": ("Xb",)},
    "nwell_missing": {"drop": ("NWell",)},
}


def main(folder):
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "drains.txt"), "w") as listing:
        for name, options in CASES.items():
            print(f"drawing {name}")
            layout = pya.Layout()
            layout.dbu = 0.001
            sketch = draw(layout, "ringcase", **options)
            layout.write(os.path.join(folder, f"{name}.gds"))
            for node, x1, y1, x2, y2 in sketch.drains:
                listing.write(f"{name} {node} {x1:.3f} {y1:.3f} {x2:.3f} {y2:.3f}\n")


main(out)

import math
from pathlib import Path

import gdstk

# IHP SG13G2 LAYERS
ACTIV = (1, 0)
POLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
PSD = (14, 0)
NWELL = (31, 0)
LABEL = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25)}

CONTACT = 0.16
VIA = 0.19

# FLOORPLAN
# Core rows top to bottom, "D" a dummy. Every row is a palindrome and the outer rows are
# equal, so each bit is symmetric about both axes of the array.
CORE = [
    "4 3 4 2 4 3 4 2 4 3 4",
    "D 4 3 4 1 0 1 4 3 4 D",
    "4 3 4 2 4 3 4 2 4 3 4",
]
COLUMNS = len(CORE[0].split()) + 2
ROWS = len(CORE) + 2
PITCH_X = 1.9
PITCH_Y = 28.10
CENTRE_X = PITCH_X / 2

# ROW-LOCAL HEIGHTS (steering pair's active at 0 to 1)
STRIP_BOTTOM = 1.40
STRIP_TOP = 23.48
RAIL = (23.78, 24.12)                           # ntap and VDD rail above the row
RAIL_BELOW = (RAIL[0] - PITCH_Y, RAIL[1] - PITCH_Y)
VBP_Y = 13.04
VBPC_Y = 2.24
OUT_Y = 0.74
VSS_Y = 0.26
TRACK_WIDTH = 0.24
SLOTS = {"D4": 0, "DB4": 1, "D3": 2, "DB3": 3, "D2": 4, "DB2": 5, "D1": 4, "DB1": 5, "D0": 6, "DB0": 7}


def slot_y(slot):
    return -0.42 - 0.46 * slot


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def snap(value):
    return round(value / 0.005) * 0.005


def contacts_along(cell, x0, y0, x1, y1, pitch=1.0):
    """Contacts down the middle of a tie strip, about one a micron, clear of its ends."""
    horizontal = x1 - x0 > y1 - y0
    start, end = (x0, x1) if horizontal else (y0, y1)
    count = max(1, math.floor((end - start - 0.30) / pitch) + 1)
    first = snap((start + end) / 2 - (count - 1) * pitch / 2)
    for n in range(count):
        along = first + n * pitch
        if horizontal:
            square(cell, CONT, along, snap((y0 + y1) / 2), CONTACT)
        else:
            square(cell, CONT, snap((x0 + x1) / 2), along, CONTACT)


def tie(cell, x0, y0, x1, y1, contacts=None):
    """Tie diffusion under Metal1. Where strips cross, contacts go only on the span given."""
    box(cell, ACTIV, x0, y0, x1, y1)
    box(cell, METAL1, x0, y0, x1, y1)
    contacts_along(cell, *(contacts or (x0, y0, x1, y1)))


# UNIT DEVICES
def unit_devices(library):
    cell = library.new_cell("dac_unit_devices")
    x = CENTRE_X

    # source, source and cascode in one strip
    box(cell, ACTIV, x - 0.3, STRIP_BOTTOM, x + 0.3, STRIP_TOP)
    box(cell, POLY, x - 0.48, 1.74, x + 0.70, 2.74)        # cascode, 1 um, pad to the right
    box(cell, POLY, x - 0.48, 2.94, x + 0.48, 12.94)       # lower source, 10 um
    box(cell, POLY, x - 0.48, 13.14, x + 0.48, 23.14)      # upper source, 10 um
    box(cell, POLY, x + 0.39, 12.64, x + 0.69, 13.44)      # joins both source gates
    square(cell, CONT, x, 1.55, CONTACT)
    square(cell, CONT, x, 23.33, CONTACT)
    square(cell, CONT, x + 0.54, VBPC_Y, CONTACT)
    square(cell, CONT, x + 0.54, VBP_Y, CONTACT)
    box(cell, METAL1, x - 0.11, 23.20, x + 0.11, 23.90)    # upper source to the rail
    box(cell, METAL1, x + 0.42, VBPC_Y - 0.20, x + 0.66, VBPC_Y + 0.20)
    box(cell, METAL1, x + 0.42, VBP_Y - 0.20, x + 0.66, VBP_Y + 0.20)

    # steering pair: OUT | DB | steer | D | VSS
    box(cell, ACTIV, x - 0.73, 0.0, x + 0.73, 1.0)
    for side in (-1, 1):
        gate = x + side * 0.29
        box(cell, POLY, gate - 0.10, -0.08, gate + 0.10, 1.18)
        box(cell, POLY, gate - 0.15, -0.38, gate + 0.15, -0.08)
        square(cell, CONT, gate, -0.23, CONTACT)
    for column in (x - 0.58, x, x + 0.58):
        for y in (0.28, 0.72):
            square(cell, CONT, column, y, CONTACT)
    box(cell, METAL1, x - 0.69, 0.10, x - 0.47, 0.90)     # OUT side
    box(cell, METAL1, x + 0.47, 0.10, x + 0.69, 0.90)     # dump side
    box(cell, METAL1, x - 0.11, 0.10, x + 0.11, 1.68)     # steering node to the cascode drain
    return cell


# PER-UNIT STRAPS
def gate_strap(cell, x, base, bottom, via_y=None):
    """The pair's gate pad on Metal1, carried down to a track or to the rail below."""
    box(cell, METAL1, x - 0.11, bottom, x + 0.11, base - 0.10)
    if via_y is not None:
        square(cell, VIA1, x, via_y, VIA)


def active_unit(cell, left, base, bit):
    x = left + CENTRE_X
    square(cell, VIA1, x + 0.54, base + VBP_Y, VIA)
    square(cell, VIA1, x + 0.54, base + VBPC_Y, VIA)
    square(cell, VIA1, x - 0.58, base + OUT_Y, VIA)
    square(cell, VIA1, x + 0.58, base + VSS_Y, VIA)
    for name, side in ((f"DB{bit}", -1), (f"D{bit}", 1)):
        y = base + slot_y(SLOTS[name])
        gate_strap(cell, x + side * 0.29, base, y - 0.145, y)


def dummy_unit(cell, left, base):
    # Every gate goes to VDD (cascode and sources up to the rail above, the pair down to the
    # rail below) and both pair drains go to the VSS line.
    x = left + CENTRE_X
    box(cell, METAL1, x + 0.42, base + VBPC_Y - 0.20, x + 0.66, base + 24.00)
    square(cell, VIA1, x - 0.58, base + VSS_Y, VIA)
    square(cell, VIA1, x + 0.58, base + VSS_Y, VIA)
    for side in (-1, 1):
        gate_strap(cell, x + side * 0.29, base, base + RAIL_BELOW[1] - 0.12)


def floorplan():
    """{(row, column): bit or None}, row 0 at the top, the ring included."""
    plan = {(row, column): None for row in range(ROWS) for column in range(COLUMNS)}
    for row, text in enumerate(CORE):
        for column, entry in enumerate(text.split()):
            plan[row + 1, column + 1] = None if entry == "D" else int(entry)
    return plan


def build():
    library = gdstk.Library("dac_array", unit=1e-6, precision=1e-9)
    devices = unit_devices(library)
    top = library.new_cell("dac_array")
    plan = floorplan()
    width = COLUMNS * PITCH_X
    base_of = {row: (ROWS - 1 - row) * PITCH_Y for row in range(ROWS)}

    # UNITS
    for (row, column), bit in plan.items():
        left, base = column * PITCH_X, base_of[row]
        top.add(gdstk.Reference(devices, (left, base)))
        if bit is None:
            dummy_unit(top, left, base)
        else:
            active_unit(top, left, base, bit)

    # WELL, IMPLANT AND TIES
    bottom_rail = base_of[ROWS - 1] + RAIL_BELOW[0]
    top_rail = base_of[0] + RAIL[1]
    for row in range(ROWS):
        tie(top, -0.50, base_of[row] + RAIL[0], width + 0.50, base_of[row] + RAIL[1])
        box(top, PSD, 0.0, base_of[row] - 0.60, width, base_of[row] + 23.66)
    tie(top, -0.50, bottom_rail, width + 0.50, bottom_rail + 0.34)
    for row in range(ROWS):
        span = (base_of[row] + RAIL_BELOW[1] + 0.30, base_of[row] + RAIL[0] - 0.30)
        tie(top, -0.50, bottom_rail, -0.16, top_rail, (-0.50, span[0], -0.16, span[1]))
        tie(top, width + 0.16, bottom_rail, width + 0.50, top_rail, (width + 0.16, span[0], width + 0.50, span[1]))
    well = (-0.80, bottom_rail - 0.30, width + 0.80, top_rail + 0.30)
    box(top, NWELL, *well)

    # SUBSTRATE RING (VSS)
    inner = (well[0] - 0.40, well[1] - 0.40, well[2] + 0.40, well[3] + 0.40)
    outer = (inner[0] - 0.34, inner[1] - 0.34, inner[2] + 0.34, inner[3] + 0.34)
    tie(top, outer[0], outer[1], outer[2], inner[1])
    tie(top, outer[0], inner[3], outer[2], outer[3])
    tie(top, outer[0], inner[1], inner[0], inner[3], (outer[0], inner[1] + 0.30, inner[0], inner[3] - 0.30))
    tie(top, inner[2], inner[1], outer[2], inner[3], (inner[2], inner[1] + 0.30, outer[2], inner[3] - 0.30))
    box(top, PSD, outer[0] - 0.05, outer[1] - 0.05, outer[2] + 0.05, inner[1] + 0.05)
    box(top, PSD, outer[0] - 0.05, inner[3] - 0.05, outer[2] + 0.05, outer[3] + 0.05)
    box(top, PSD, outer[0] - 0.05, inner[1] - 0.05, inner[0] + 0.05, inner[3] + 0.05)
    box(top, PSD, inner[2] - 0.05, inner[1] - 0.05, outer[2] + 0.05, inner[3] + 0.05)
    ring_left = (outer[0] + inner[0]) / 2
    ring_right = (outer[2] + inner[2]) / 2

    # HORIZONTAL LINES
    risers = ["VBP", "VBPC", "D4", "DB4", "D3", "DB3", "D2", "DB2"]
    riser_x = {name: outer[0] - 0.40 - 0.52 * n for n, name in enumerate(risers)}
    riser_x["OUT"] = outer[2] + 0.40
    line_left = min(riser_x.values()) - 0.145
    line_right = riser_x["OUT"] + 0.145
    lines = []
    for row in range(ROWS):
        base = base_of[row]
        lines.append(("VSS", base + VSS_Y))
        if row in (0, ROWS - 1):
            continue
        lines += [("VBP", base + VBP_Y), ("VBPC", base + VBPC_Y), ("OUT", base + OUT_Y)]
        bits = {plan[row, column] for column in range(COLUMNS)} - {None}
        lines += [(f"{kind}{bit}", base + slot_y(SLOTS[f"{kind}{bit}"])) for bit in sorted(bits) for kind in ("D", "DB")]
    for name, y in lines:
        box(top, METAL2, line_left, y - TRACK_WIDTH / 2, line_right, y + TRACK_WIDTH / 2)
        if name == "VSS":
            square(top, VIA1, ring_left, y, VIA)
            square(top, VIA1, ring_right, y, VIA)
        elif name in riser_x:
            square(top, VIA2, riser_x[name], y, VIA)

    # RISERS AND PORT LABELS
    for name, x in riser_x.items():
        heights = [y for line, y in lines if line == name]
        box(top, METAL3, x - 0.13, min(heights) - 0.145, x + 0.13, max(heights) + 0.145)
        top.add(gdstk.Label(name, (x, (min(heights) + max(heights)) / 2), layer=LABEL[METAL3][0], texttype=LABEL[METAL3][1]))
    for name, y in lines:
        if name not in riser_x and name != "VSS":
            top.add(gdstk.Label(name, (outer[2] + 0.15, y), layer=LABEL[METAL2][0], texttype=LABEL[METAL2][1]))
    top.add(gdstk.Label("VDD", (-0.33, (bottom_rail + top_rail) / 2), layer=LABEL[METAL1][0], texttype=LABEL[METAL1][1]))
    top.add(gdstk.Label("VSS", (ring_left, (inner[1] + inner[3]) / 2), layer=LABEL[METAL1][0], texttype=LABEL[METAL1][1]))
    return library


if __name__ == "__main__":
    target = Path(__file__).parent.parent / "build" / "gds" / "dac_array.gds"
    target.parent.mkdir(parents=True, exist_ok=True)
    build().write_gds(target)
    print(f"wrote {target}")

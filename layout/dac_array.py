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
PITCH_X = 4.20
PITCH_Y = 14.60

# UNIT-LOCAL COLUMNS
# Strip A holds the upper source, strip B the lower source and the cascode, and the
# steering pair sits under strip B.
STRIP_A_X = 0.90
PAIR_X = 2.70
GATE_PAD = 1.05                                 # pair gate pads, either side of the pair
VBP_PAD_X = PAIR_X - 0.63
VBPC_PAD_X = PAIR_X + 0.54

# UNIT-LOCAL HEIGHTS (steering pair's active at 0 to 1)
PAD_Y = 1.33
STRIP_B_BOTTOM = 1.60
CASCODE = (1.94, 2.94)
SOURCE = (3.14, 13.14)
STRIP_A_BOTTOM = SOURCE[0] - 0.34
STRIP_TOP = 13.40
BRIDGE = (13.22, 13.40)                         # series node, joins both strips
RAIL = (-0.90, -0.56)                           # ntap and VDD rail under the row
IMPLANT = (-0.40, STRIP_TOP + 0.18)
VSS_Y = -0.20
OUT_Y = 0.74
VBPC_Y = 2.44
VBP_Y = 12.90
TRACKS = (3.20, 12.20)                          # bit tracks on Metal3, spread evenly per row
TRACK_WIDTH = 0.24
RISER_PITCH = 1.00


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def snap(value):
    return round(value / 0.005) * 0.005


def track_heights(bits):
    """{line: height} for a row's bits, lowest track first."""
    names = [f"{kind}{bit}" for bit in sorted(bits, reverse=True) for kind in ("D", "DB")]
    step = (TRACKS[1] - TRACKS[0]) / (len(names) - 1)
    return {name: snap(TRACKS[0] + n * step) for n, name in enumerate(names)}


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
    a, b = STRIP_A_X, PAIR_X

    # strip A: upper source, VDD at the foot
    box(cell, ACTIV, a - 0.3, STRIP_A_BOTTOM, a + 0.3, STRIP_TOP)
    box(cell, POLY, a - 0.48, SOURCE[0], a + 0.48, SOURCE[1])
    square(cell, CONT, a, STRIP_A_BOTTOM + 0.15, CONTACT)
    box(cell, METAL1, a - 0.11, RAIL[0] + 0.10, a + 0.11, STRIP_A_BOTTOM + 0.30)

    # strip B: cascode and lower source, steering node at the foot
    box(cell, ACTIV, b - 0.3, STRIP_B_BOTTOM, b + 0.3, STRIP_TOP)
    box(cell, POLY, b - 0.48, CASCODE[0], b + 0.70, CASCODE[1])
    box(cell, POLY, b - 0.48, SOURCE[0], b + 0.48, SOURCE[1])
    square(cell, CONT, b, STRIP_B_BOTTOM + 0.15, CONTACT)
    square(cell, CONT, VBPC_PAD_X, VBPC_Y, CONTACT)
    box(cell, METAL1, VBPC_PAD_X - 0.12, VBPC_Y - 0.20, VBPC_PAD_X + 0.12, VBPC_Y + 0.20)

    # series node across the top, gate bridge between the strips
    box(cell, ACTIV, a - 0.3, BRIDGE[0], b + 0.3, BRIDGE[1])
    box(cell, POLY, a + 0.48, VBP_Y - 0.20, b - 0.48, VBP_Y + 0.20)
    square(cell, CONT, VBP_PAD_X, VBP_Y, CONTACT)
    box(cell, METAL1, VBP_PAD_X - 0.12, VBP_Y - 0.20, VBP_PAD_X + 0.12, VBP_Y + 0.20)

    # steering pair: OUT | DB | steer | D | VSS, gate pads above and outboard
    box(cell, ACTIV, b - 0.73, 0.0, b + 0.73, 1.0)
    for side in (-1, 1):
        gate = b + side * 0.29
        pad = b + side * GATE_PAD
        box(cell, POLY, gate - 0.10, -0.20, gate + 0.10, 1.48)
        box(cell, POLY, min(gate, pad) - 0.15, 1.18, max(gate, pad) + 0.15, 1.48)
        square(cell, CONT, pad, PAD_Y, CONTACT)
        box(cell, METAL1, pad - 0.12, PAD_Y - 0.20, pad + 0.12, PAD_Y + 0.20)
    for column in (b - 0.58, b, b + 0.58):
        for y in (0.28, 0.72):
            square(cell, CONT, column, y, CONTACT)
    box(cell, METAL1, b - 0.69, 0.10, b - 0.47, 0.90)     # OUT side
    box(cell, METAL1, b + 0.47, VSS_Y - 0.15, b + 0.69, 0.90)  # dump side, down to its line
    box(cell, METAL1, b - 0.11, 0.10, b + 0.11, STRIP_B_BOTTOM + 0.30)  # steering node
    return cell


# PER-UNIT STRAPS
def stacked_via(cell, x, y):
    """Metal1 to Metal3, with a Metal2 landing wide enough for its minimum area."""
    square(cell, VIA1, x, y, VIA)
    box(cell, METAL2, x - 0.31, y - 0.13, x + 0.31, y + 0.13)
    square(cell, VIA2, x, y, VIA)


def active_unit(cell, left, base, bit, tracks):
    square(cell, VIA1, left + VBP_PAD_X, base + VBP_Y, VIA)
    square(cell, VIA1, left + VBPC_PAD_X, base + VBPC_Y, VIA)
    stacked_via(cell, left + PAIR_X - 0.58, base + OUT_Y)
    square(cell, VIA1, left + PAIR_X + 0.58, base + VSS_Y, VIA)
    for name, side in ((f"DB{bit}", -1), (f"D{bit}", 1)):
        x, y = left + PAIR_X + side * GATE_PAD, base + tracks[name]
        box(cell, METAL1, x - 0.12, base + PAD_Y, x + 0.12, y + 0.145)
        stacked_via(cell, x, y)


def dummy_unit(cell, left, base):
    # Every gate goes to VDD through the pair's gate straps (the DB strap also takes the
    # source gates, the D strap the cascode), and both pair drains go to the VSS line.
    out_side, dump_side = left + PAIR_X - 0.58, left + PAIR_X + 0.58
    box(cell, METAL1, out_side - 0.11, base + VSS_Y - 0.15, out_side + 0.11, base + 0.90)
    square(cell, VIA1, out_side, base + VSS_Y, VIA)
    square(cell, VIA1, dump_side, base + VSS_Y, VIA)
    db_strap, d_strap = left + PAIR_X - GATE_PAD, left + PAIR_X + GATE_PAD
    box(cell, METAL1, db_strap - 0.12, base + RAIL[0] + 0.10, db_strap + 0.12, base + VBP_Y + 0.20)
    box(cell, METAL1, db_strap - 0.12, base + VBP_Y - 0.20, left + VBP_PAD_X + 0.12, base + VBP_Y + 0.20)
    box(cell, METAL1, d_strap - 0.12, base + RAIL[0] + 0.10, d_strap + 0.12, base + VBPC_Y + 0.20)
    box(cell, METAL1, left + VBPC_PAD_X - 0.12, base + VBPC_Y - 0.20, d_strap + 0.12, base + VBPC_Y + 0.20)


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
    tracks = {row: track_heights({plan[row, column] for column in range(COLUMNS)} - {None}) for row in range(1, ROWS - 1)}

    # UNITS
    for (row, column), bit in plan.items():
        left, base = column * PITCH_X, base_of[row]
        top.add(gdstk.Reference(devices, (left, base)))
        if bit is None:
            dummy_unit(top, left, base)
        else:
            active_unit(top, left, base, bit, tracks[row])

    # WELL, IMPLANT AND TIES
    rails = [base_of[row] + RAIL[0] for row in range(ROWS)] + [base_of[0] + PITCH_Y + RAIL[0]]
    bottom_rail, top_rail = min(rails), max(rails) + RAIL[1] - RAIL[0]
    for y in rails:
        tie(top, -0.50, y, width + 0.50, y + RAIL[1] - RAIL[0])
    for row in range(ROWS):
        box(top, PSD, 0.0, base_of[row] + IMPLANT[0], width, base_of[row] + IMPLANT[1])
    for y in sorted(rails)[:-1]:
        span = (y + RAIL[1] - RAIL[0] + 0.30, y + PITCH_Y - 0.30)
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
    # (name, layer, height, left, right). Bias lines cross the whole row on Metal2. OUT runs
    # on Metal3 over the row's active units only, and each bit track on Metal3 stops at its
    # last unit.
    bit_risers = ["D4", "DB4", "D3", "DB3", "D2", "DB2"]
    riser_x = {name: outer[0] - 0.60 - RISER_PITCH * n for n, name in enumerate(bit_risers)}
    for n, name in enumerate(["OUT", "VBPC", "VBP"]):
        riser_x[name] = outer[2] + 0.60 + RISER_PITCH * n
    port_left = min(riser_x.values()) - 0.145
    lines = []
    for row in range(ROWS):
        base = base_of[row]
        lines.append(("VSS", METAL2, base + VSS_Y, ring_left - 0.20, ring_right + 0.20))
        if row in (0, ROWS - 1):
            continue
        active = [column for column in range(COLUMNS) if plan[row, column] is not None]
        lines += [
            ("VBP", METAL2, base + VBP_Y, 0.0, riser_x["VBP"] + 0.145),
            ("VBPC", METAL2, base + VBPC_Y, 0.0, riser_x["VBPC"] + 0.145),
            ("OUT", METAL3, base + OUT_Y, min(active) * PITCH_X, riser_x["OUT"] + 0.145),
        ]
        for name, height in tracks[row].items():
            bit, side = int(name[-1]), (-1 if name.startswith("DB") else 1)
            straps = [column * PITCH_X + PAIR_X + side * GATE_PAD for column in active if plan[row, column] == bit]
            lines.append((name, METAL3, base + height, riser_x.get(name, port_left + 0.145) - 0.145, max(straps) + 0.145))
    for name, layer, y, left, right in lines:
        box(top, layer, left, y - TRACK_WIDTH / 2, right, y + TRACK_WIDTH / 2)
        if name == "VSS":
            square(top, VIA1, ring_left, y, VIA)
            square(top, VIA1, ring_right, y, VIA)
        elif name in riser_x and name != "OUT":
            square(top, VIA2, riser_x[name], y, VIA)

    # RISERS AND PORT LABELS
    # Bit risers are Metal2 under the Metal3 tracks, and the bias risers Metal3 over the
    # Metal2 bias lines.
    for name, x in riser_x.items():
        layer = METAL2 if name in bit_risers else METAL3
        heights = [y for line, _, y, _, _ in lines if line == name]
        box(top, layer, x - 0.13, min(heights) - 0.145, x + 0.13, max(heights) + 0.145)
        top.add(gdstk.Label(name, (x, (min(heights) + max(heights)) / 2), layer=LABEL[layer][0], texttype=LABEL[layer][1]))
    for name, layer, y, left, _ in lines:
        if name not in riser_x and name != "VSS":
            top.add(gdstk.Label(name, (left + 0.15, y), layer=LABEL[layer][0], texttype=LABEL[layer][1]))
    top.add(gdstk.Label("VDD", (-0.33, (bottom_rail + top_rail) / 2), layer=LABEL[METAL1][0], texttype=LABEL[METAL1][1]))
    top.add(gdstk.Label("VSS", (ring_left, (inner[1] + inner[3]) / 2), layer=LABEL[METAL1][0], texttype=LABEL[METAL1][1]))
    return library


if __name__ == "__main__":
    target = Path(__file__).parent.parent / "build" / "gds" / "dac_array.gds"
    target.parent.mkdir(parents=True, exist_ok=True)
    build().write_gds(target)
    print(f"wrote {target}")

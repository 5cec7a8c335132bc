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
METAL4 = (50, 0)
METAL5 = (67, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
VIA3 = (49, 0)
VIA4 = (66, 0)
PSD = (14, 0)
NWELL = (31, 0)
LABEL = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25), METAL4: (50, 25), METAL5: (67, 25)}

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
PITCH_X = 4.40
PITCH_Y = 35.60

# UNIT-LOCAL COLUMNS
# Three source strips, the middle one on the steering pair's axis. Every shape on a bias
# net is symmetric about that axis, and the D and DB straps are mirror images across it.
AXIS = PITCH_X / 2
STRIP_PITCH = 1.20
STRIPS = (AXIS - STRIP_PITCH, AXIS, AXIS + STRIP_PITCH)
SPINE = 1.83                                    # VBP poly spines, either side of the axis
GATE_PAD = 1.05                                 # pair gate pads and cascode pads, either side

# UNIT-LOCAL HEIGHTS (steering pair's active at 0 to 1)
PAD_Y = 1.33
STEER_BOTTOM = 1.60                             # middle strip's foot, the steering node
CASCODE = (1.94, 2.94)
OUTER_BOTTOM = 3.05                             # outer strips' feet, joined by a Metal1 jumper
JUMPER_Y = 3.20
SOURCE_ROWS = ((3.40, 13.40), (13.70, 23.70), (24.00, 34.00))
STRIP_TOP = 34.40
BRIDGE = (34.10, STRIP_TOP)                     # joins the right and middle strips
VDD_CONTACT_Y = 34.25
RAIL = (-0.90, -0.56)                           # ntap and VDD rail under the row
IMPLANT = (-0.40, STRIP_TOP + 0.18)
VSS_Y = -0.20
OUT_Y = 0.50
VBPC_Y = 2.44
VBP_Y = 18.70
DUMMY_TIE_Y = VBP_Y + 1.50                      # dummies tie the spines to the VDD plane here
PLANE_GAPS = ((3.40, 4.00), (28.40, 29.00))     # breaks in the VDD plane, since no metal may be 30 um wide unslit
TRACKS = (12.20, 20.20)                         # bit tracks on Metal4, over 8 um from either break
TRACK_WIDTH = 0.24
HOLE = 0.50                                     # half width of the VDD plane's hole at a bit via
RISER_PITCH = 1.00
PLANE_TIE_X = 0.35                              # VDD plane down to the rail, once a unit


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


def poly_contact(cell, x, y):
    square(cell, CONT, x, y, CONTACT)
    box(cell, METAL1, x - 0.12, y - 0.20, x + 0.12, y + 0.20)


# UNIT DEVICES
# The source runs down the left strip from VDD at the top (XS1 to XS3), crosses to the right
# strip's foot on the jumper, climbs it (XS4 to XS6), crosses on the active bridge and comes
# down the middle strip (XS7 to XS9) into the cascode, the steering node and the pair.
def unit_devices(library, name="dac_unit_devices", merged=False):
    """A unit's devices. merged: a dummy's, with each strip's three source gates drawn as one."""
    cell = library.new_cell(name)
    left, middle, right = STRIPS

    # source strips
    for x in (left, right):
        box(cell, ACTIV, x - 0.3, OUTER_BOTTOM, x + 0.3, STRIP_TOP)
        square(cell, CONT, x, JUMPER_Y, CONTACT)
    box(cell, ACTIV, middle - 0.3, STEER_BOTTOM, middle + 0.3, STRIP_TOP)
    box(cell, ACTIV, middle - 0.3, BRIDGE[0], right + 0.3, BRIDGE[1])
    box(cell, METAL1, left - 0.13, JUMPER_Y - 0.10, right + 0.13, JUMPER_Y + 0.10)
    square(cell, CONT, left, VDD_CONTACT_Y, CONTACT)
    box(cell, METAL1, left - 0.11, VDD_CONTACT_Y - 0.13, left + 0.11, PITCH_Y + RAIL[0] + 0.10)

    # source gates: three rows across the strips, joined by a spine on either side. A dummy's
    # rows also cover the 0.3 um gaps between them: its outline and its neighbours' surroundings
    # stay those of a unit, with one device a strip in place of three.
    rows = [(SOURCE_ROWS[0][0], SOURCE_ROWS[-1][1])] if merged else SOURCE_ROWS
    for bottom, top in rows:
        box(cell, POLY, AXIS - SPINE - 0.15, bottom, AXIS + SPINE + 0.15, top)
    for side in (-1, 1):
        spine = AXIS + side * SPINE
        box(cell, POLY, spine - 0.15, SOURCE_ROWS[0][0], spine + 0.15, SOURCE_ROWS[-1][1])

    # cascode, contacted on both sides of the middle strip
    box(cell, POLY, AXIS - GATE_PAD - 0.15, CASCODE[0], AXIS + GATE_PAD + 0.15, CASCODE[1])
    for side in (-1, 1):
        poly_contact(cell, AXIS + side * GATE_PAD, VBPC_Y)
    square(cell, CONT, middle, STEER_BOTTOM + 0.15, CONTACT)

    # steering pair: OUT | DB | steer | D | VSS, gate pads above and outboard
    box(cell, ACTIV, AXIS - 0.73, 0.0, AXIS + 0.73, 1.0)
    for side in (-1, 1):
        gate = AXIS + side * 0.29
        pad = AXIS + side * GATE_PAD
        box(cell, POLY, gate - 0.10, -0.20, gate + 0.10, 1.48)
        box(cell, POLY, min(gate, pad) - 0.15, 1.18, max(gate, pad) + 0.15, 1.48)
        poly_contact(cell, pad, PAD_Y)
    for column in (AXIS - 0.58, AXIS, AXIS + 0.58):
        for y in (0.28, 0.72):
            square(cell, CONT, column, y, CONTACT)
    box(cell, METAL1, AXIS - 0.69, 0.10, AXIS - 0.47, 0.90)     # OUT side
    box(cell, METAL1, AXIS + 0.47, VSS_Y - 0.15, AXIS + 0.69, 0.90)  # dump side, down to its line
    box(cell, METAL1, AXIS - 0.11, 0.10, AXIS + 0.11, STEER_BOTTOM + 0.30)  # steering node
    return cell


# PER-UNIT STRAPS
def via_stack(cell, x, y, vias, landing=(0.40, 0.40)):
    """Vias from Metal1 up through the given cuts, with a landing on each metal between."""
    for n, via in enumerate(vias):
        square(cell, via, x, y, VIA)
        if n < len(vias) - 1:
            box(cell, (METAL2, METAL3, METAL4)[n], x - landing[0] / 2, y - landing[1] / 2, x + landing[0] / 2, y + landing[1] / 2)


def active_unit(cell, left, base, bit, tracks):
    for side in (-1, 1):
        poly_contact(cell, left + AXIS + side * SPINE, base + VBP_Y)
        square(cell, VIA1, left + AXIS + side * SPINE, base + VBP_Y, VIA)
        square(cell, VIA1, left + AXIS + side * GATE_PAD, base + VBPC_Y, VIA)
    square(cell, VIA1, left + AXIS - 0.58, base + OUT_Y, VIA)
    square(cell, VIA1, left + AXIS + 0.58, base + VSS_Y, VIA)

    # Bit lines leave each pad through a hole in the VDD plane, on mirrored Metal5 straps.
    for name, side in ((f"DB{bit}", -1), (f"D{bit}", 1)):
        x, y = left + AXIS + side * GATE_PAD, base + tracks[name]
        via_stack(cell, x, base + PAD_Y, (VIA1, VIA2, VIA3, VIA4))
        box(cell, METAL5, x - 0.12, base + PAD_Y - 0.20, x + 0.12, y + 0.145)
        square(cell, VIA4, x, y, VIA)


def dummy_unit(cell, left, base):
    # Every gate goes to the VDD plane: the pair's pads directly, the cascode through a
    # strap to those pads and the source gates from both spines. Both pair drains go to VSS.
    for side in (-1, 1):
        pad = left + AXIS + side * GATE_PAD
        via_stack(cell, pad, base + PAD_Y, (VIA1, VIA2))
        box(cell, METAL1, pad - 0.12, base + PAD_Y - 0.20, pad + 0.12, base + VBPC_Y + 0.20)
        spine = left + AXIS + side * SPINE
        poly_contact(cell, spine, base + DUMMY_TIE_Y)
        via_stack(cell, spine, base + DUMMY_TIE_Y, (VIA1, VIA2))
    out_side, dump_side = left + AXIS - 0.58, left + AXIS + 0.58
    box(cell, METAL1, out_side - 0.11, base + VSS_Y - 0.15, out_side + 0.11, base + 0.90)
    square(cell, VIA1, out_side, base + VSS_Y, VIA)
    square(cell, VIA1, dump_side, base + VSS_Y, VIA)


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
    dummy_devices = unit_devices(library, "dac_dummy_devices", merged=True)
    top = library.new_cell("dac_array")
    plan = floorplan()
    width = COLUMNS * PITCH_X
    base_of = {row: (ROWS - 1 - row) * PITCH_Y for row in range(ROWS)}
    tracks = {row: track_heights({plan[row, column] for column in range(COLUMNS)} - {None}) for row in range(1, ROWS - 1)}

    # UNITS
    holes = []
    for (row, column), bit in plan.items():
        left, base = column * PITCH_X, base_of[row]
        top.add(gdstk.Reference(devices if bit is not None else dummy_devices, (left, base)))
        via_stack(top, left + PLANE_TIE_X, base + (RAIL[0] + RAIL[1]) / 2, (VIA1, VIA2), (0.60, 0.26))
        if bit is None:
            dummy_unit(top, left, base)
        else:
            active_unit(top, left, base, bit, tracks[row])
            holes += [gdstk.rectangle((x - HOLE, base + PAD_Y - HOLE), (x + HOLE, base + PAD_Y + HOLE))
                      for x in (left + AXIS - GATE_PAD, left + AXIS + GATE_PAD)]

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

    # RISER COLUMNS
    # Bit risers stand on Metal5 left of the array, the bias and OUT risers on Metal3 to its
    # right, beyond the VDD plane and more than the extractor's 8 um halo from any bit line.
    bit_risers = ["D4", "DB4", "D3", "DB3", "D2", "DB2"]
    riser_x = {name: outer[0] - 0.60 - RISER_PITCH * n for n, name in enumerate(bit_risers)}
    for n, name in enumerate(["OUT", "VBPC", "VBP"]):
        riser_x[name] = outer[2] + 2.00 + RISER_PITCH * n
    port_left = min(riser_x.values()) - 0.145

    # HORIZONTAL LINES
    # (name, layer, height, left, right). Bias lines cross the whole row on Metal2 and reach
    # as far left of the array's axis as right of it. OUT runs on Metal2 over the row's active
    # units only. Each bit's two tracks on Metal4 end together, past the last strap of either.
    lines = []
    for row in range(ROWS):
        base = base_of[row]
        lines.append(("VSS", METAL2, base + VSS_Y, ring_left - 0.20, ring_right + 0.20))
        if row in (0, ROWS - 1):
            continue
        active = [column for column in range(COLUMNS) if plan[row, column] is not None]
        bias_right = riser_x["VBP"] + 0.145
        lines += [
            ("VBP", METAL2, base + VBP_Y, width - bias_right, bias_right),
            ("VBPC", METAL2, base + VBPC_Y, width - bias_right, bias_right),
            ("OUT", METAL2, base + OUT_Y, min(active) * PITCH_X, riser_x["OUT"] + 0.145),
        ]
        for name, height in tracks[row].items():
            bit = int(name[-1])
            last = max(column for column in active if plan[row, column] == bit)
            right = last * PITCH_X + AXIS + GATE_PAD + 0.145
            lines.append((name, METAL4, base + height, riser_x.get(name, port_left + 0.145) - 0.145, right))
    for name, layer, y, left, right in lines:
        box(top, layer, left, y - TRACK_WIDTH / 2, right, y + TRACK_WIDTH / 2)
        if name == "VSS":
            square(top, VIA1, ring_left, y, VIA)
            square(top, VIA1, ring_right, y, VIA)
        elif name in riser_x:
            square(top, VIA4 if layer == METAL4 else VIA2, riser_x[name], y, VIA)

    # VDD PLANE
    # Metal3 over the whole array and the bit risers shields every bit line above it from
    # the bias lines and gates below. The breaks cross each row clear of the bit tracks,
    # beyond the extractor's halo, and both straps of a unit cross the lower one alike. The
    # plane stays whole over the risers, which joins its parts.
    plane = gdstk.rectangle((port_left - 1.00, outer[1]), (outer[2] + 1.00, outer[3]))
    gaps = [gdstk.rectangle((0.0, base_of[row] + bottom), (outer[2] + 1.00, base_of[row] + top))
            for row in range(ROWS) for bottom, top in PLANE_GAPS]
    for polygon in gdstk.boolean(plane, holes + gaps, "not", layer=METAL3[0], datatype=METAL3[1]):
        top.add(polygon)

    # RISERS AND PORT LABELS
    for name, x in riser_x.items():
        layer = METAL5 if name in bit_risers else METAL3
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

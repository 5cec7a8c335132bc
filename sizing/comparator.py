"""Comparator sizes from the gm/ID tables: band-limited first stage, bleeds and the decision stage."""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
from gmid import Table

BOLTZMANN_T = 1.380649e-23 * 300

BIAS_CURRENT = 2e-6  # VBPCMP diode, W = 10 um, L = 1 um
BIAS_WIDTH = 10e-6
TAIL_UNITS = 5
BLEED_WIDTH = 2.5e-6  # a quarter of the diode
FAST_SLOPE = 1.0e6  # V/s

# The first stage's gain A = gm_pair / gm_load divides the decision stage's noise, which
# dominates at A = 1.4 (L = 1 um, gm/ID 17). L = 0.5 um in weak inversion gives A = 2.0 at
# tt and cuts the comparator's noise by a quarter; its range is narrower, so tau is shorter.
PAIR_LENGTH = 0.5e-6
PAIR_GMID = 25.2

# The loads set out1's level. At gm/ID 10.3 the pair keeps its VSD above VDsat with
# both inputs at 0.3 V at ff_hot (low VSG, high current), where a load at half the width
# cut the range below the trip to 69 mV (cmpdelay DC sweep).
LOAD_LENGTH = 2e-6
LOAD_GMID = 10.3

# The input range of the first stage below the trip, where its gain falls to half,
# is 78 mV at ss_cold (DC sweep of out1 - out1b); tau there is 1.13 times tau at tt. The
# rule dV >= 4 S tau at 1.0 V/us gives tau <= 19.5 ns at ss_cold, 17.3 ns at tt.
RANGE_SS_COLD = 0.078
TAU_RATIO_SS_COLD = 1.13
TAU_TT = 16e-9

CAP_DENSITY = 1.5e-15  # F/um2, cap_cmim
CAP_EDGE = 0.04e-15  # F/um
THRESHOLD = 0.3
C_PHASE = 1.6e-12

DECISION_RATIO = 0.6  # stage-2 copies of the load current
# With A near 1.4 (the L = 1 um pair) the decision stage's noise, referred to the input, is as large as the
# first stage's: it falls with the copies' gm at a fixed decision-node time constant.
# At 0.3 of the load current it was 156 uV of 172, at 0.6 with xc2 it is 108 uV of 130
# (.noise at out2 referred to the input, tt); 1.0 put the current above the trip over
# 25 uA at ff_hot. xc2 narrows out2's noise band, which the wider copies widen.
DECISION_CAP_SIDE = 2.5  # um, cap_cmim on out2
MIRROR_LENGTH = 2e-6
MIRROR_VSG = 0.62  # VDD/2 at tt: mid then sits where out2 decides, so their VSD match

pmos = Table("pmos")
nmos = Table("nmos")


def width_for(table, length, gmid, current, step):
    point = table.at_gmid(length, gmid)
    return round(current / point["id_per_um"] / step) * step * 1e-6, point


def gmid_at_vgs(table, length, vgs):
    grid = [g / 10 for g in range(40, 200)]
    values = [table.at_gmid(length, g)["vgs"] for g in grid]
    return min(grid, key=lambda g: abs(values[grid.index(g)] - vgs))


# TAIL
tail = TAIL_UNITS * BIAS_CURRENT
half = tail / 2
bleed = BIAS_CURRENT * BLEED_WIDTH / BIAS_WIDTH
print(f"tail {tail * 1e6:.0f} uA (W = {TAIL_UNITS * BIAS_WIDTH * 1e6:.0f} um, L = 1 um), "
      f"bleeds {bleed * 1e6:.2f} uA each (W = {BLEED_WIDTH * 1e6:.1f} um)")

# INPUT PAIR
pair_width, pair = width_for(pmos, PAIR_LENGTH, PAIR_GMID, half, 2)
gm_pair = PAIR_GMID * half
print(f"pair: W = {pair_width * 1e6:.0f} um, L = {PAIR_LENGTH * 1e6:.1f} um, gm {gm_pair * 1e6:.0f} uS, "
      f"VSG {pair['vgs']:.3f} V")

# DIODE LOADS AND GAIN
load_current = half + bleed
load_width, load = width_for(nmos, LOAD_LENGTH, LOAD_GMID, load_current, 0.1)
gm_load = LOAD_GMID * load_current
conductance = gm_load * (1 + load["gds_per_id"] / LOAD_GMID) + pair["gds_per_id"] * half
gain = gm_pair / conductance
print(f"loads: W = {load_width * 1e6:.1f} um, L = {LOAD_LENGTH * 1e6:.0f} um, VGS {load['vgs']:.3f} V, "
      f"gm {gm_load * 1e6:.0f} uS, gain A = {gain:.2f}")

# POLE
tau_limit = RANGE_SS_COLD / (4 * FAST_SLOPE)
print(f"tau: {TAU_TT * 1e9:.0f} ns at tt, about {TAU_TT * TAU_RATIO_SS_COLD * 1e9:.0f} ns at ss_cold "
      f"(at most {tau_limit * 1e9:.0f} ns)")
node = nmos.at_vgs(LOAD_LENGTH, load["vgs"])["cgg"] * load_width * 1e6 * (1 + DECISION_RATIO)
node += pmos.at_vgs(PAIR_LENGTH, pair["vgs"])["cgg"] * pair_width * 1e6 / 3  # drain share of the pair
across = (TAU_TT * conductance - node) / 2
side = (-4 * CAP_EDGE + math.sqrt(16 * CAP_EDGE**2 + 4 * CAP_DENSITY * across)) / (2 * CAP_DENSITY)
side = math.ceil(side)  # the drawn out1 wiring will take some of it
print(f"out1 node about {node * 1e15:.0f} fF; xcx {across * 1e15:.0f} fF across out1, out1b: "
      f"cap_cmim {side} x {side} um")

# WHITE NOISE OF THE FIRST STAGE IN ITS BAND
density = 2 * (pair["sid_per_id"] * half + load["sid_per_id"] * load_current) / gm_pair**2
band = 1 / (4 * TAU_TT)
noise = math.sqrt(density * band)
print(f"input noise {math.sqrt(density) * 1e9:.1f} nV/rtHz over {band / 1e6:.1f} MHz: {noise * 1e6:.0f} uV, "
      f"{C_PHASE * noise / THRESHOLD * 1e15:.2f} fF (thermal only; .noise adds gate and flicker noise)")

# DECISION STAGE
stage2_width = round(DECISION_RATIO * load_width * 1e6, 2) * 1e-6
stage2 = DECISION_RATIO * load_current
mirror_gmid = gmid_at_vgs(pmos, MIRROR_LENGTH, MIRROR_VSG)
mirror_width, _ = width_for(pmos, MIRROR_LENGTH, mirror_gmid, stage2, 0.1)
print(f"decision copies: NMOS W = {stage2_width * 1e6:.2f} um, L = {LOAD_LENGTH * 1e6:.0f} um, "
      f"{stage2 * 1e6:.2f} uA a branch at balance")
print(f"decision mirror: PMOS W = {mirror_width * 1e6:.1f} um, L = {MIRROR_LENGTH * 1e6:.0f} um, gm/ID {mirror_gmid:.1f}")
decision_cap = CAP_DENSITY * DECISION_CAP_SIDE**2 + CAP_EDGE * 4 * DECISION_CAP_SIDE
print(f"xc2: cap_cmim {DECISION_CAP_SIDE} x {DECISION_CAP_SIDE} um, {decision_cap * 1e15:.1f} fF on out2")
print(f"current: {tail * 1e6 + 2 * bleed * 1e6:.1f} uA below the trip, "
      f"about {(tail + 2 * bleed) * (1 + DECISION_RATIO) * 1e6:.1f} uA above, where one copy and the mirror conduct")

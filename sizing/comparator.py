"""Comparator sizes from the gm/ID tables: input pair, mirror, stage 2 and the VBPCMP copies."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).parent))
from gmid import Table

BIAS_CURRENT = 2e-6  # VBPCMP diode, W = 10 um, L = 1 um
BIAS_WIDTH = 10e-6
TAIL_UNITS = 14  # 28 uA: 20 uA gave 1.42 fF rms at ff_hot in the noise bench
STAGE2_UNITS = 3
GM_MIN = 100e-6
NOISE_MAX = 19e-9  # V/rtHz, input referred

PAIR_LENGTH = 0.3e-6
PAIR_GMID = 22  # a wider pair adds its gate capacitance to RAMP and gains little gm
MIRROR_LENGTH = 1e-6  # four times the gate area of L = 0.5 um, for flicker
MIRROR_GMID = 9  # a lower gm/ID raises out1 and takes the pair out of saturation at ff_hot

pmos = Table("pmos")
nmos = Table("nmos")


def white_noise(tail, pair_gmid):
    """Input-referred thermal density of the pair with its mirror, V/rtHz."""
    half = tail / 2
    pair = pmos.at_gmid(PAIR_LENGTH, pair_gmid)
    mirror = nmos.at_gmid(MIRROR_LENGTH, MIRROR_GMID)
    gm = pair_gmid * half
    density = 2 * (pair["sid_per_id"] + mirror["sid_per_id"]) * half / gm**2
    return np.sqrt(density), gm


# TAIL AND STAGE 2
# Both are VBPCMP copies, so each carries a whole number of 2 uA units. The
# stage-2 share sets the slew of its rising output, the tail buys the noise.
tail = TAIL_UNITS * BIAS_CURRENT
stage2 = STAGE2_UNITS * BIAS_CURRENT
half = tail / 2
print(f"tail {tail * 1e6:.0f} uA (W = {TAIL_UNITS * BIAS_WIDTH * 1e6:.0f} um), "
      f"stage 2 {stage2 * 1e6:.0f} uA (W = {STAGE2_UNITS * BIAS_WIDTH * 1e6:.0f} um), L = 1 um")

# INPUT PAIR
# Whole micrometres, four fingers.
pair = pmos.at_gmid(PAIR_LENGTH, PAIR_GMID)
pair_width = round(half / pair["id_per_um"] * 1e-6, 6)
noise, gm = white_noise(tail, PAIR_GMID)
print(f"pair: W = {pair_width * 1e6:.0f} um, L = {PAIR_LENGTH * 1e6} um, gm/ID {PAIR_GMID}, gm {gm * 1e6:.0f} uS "
      f"(at least {GM_MIN * 1e6:.0f}), VSG {pair['vgs']:.3f} V")
print(f"input noise {noise * 1e9:.1f} nV/rtHz, thermal, pair and mirror (limit {NOISE_MAX * 1e9:.0f})")

# MIRROR LOAD AND STAGE 2
# The stage-2 NMOS runs at the mirror's current density and length, so its gate
# sits at the mirror's VGS when stage 2 carries its own load current.
mirror = nmos.at_gmid(MIRROR_LENGTH, MIRROR_GMID)
mirror_width = half / mirror["id_per_um"] * 1e-6
stage2_width = mirror_width * stage2 / half
gain1 = gm / (half * (pair["gds_per_id"] + mirror["gds_per_id"]))
print(f"mirror: W = {mirror_width * 1e6:.2f} um, L = {MIRROR_LENGTH * 1e6:.0f} um, VGS {mirror['vgs']:.3f} V")
print(f"stage-2 NMOS: W = {stage2_width * 1e6:.2f} um, L = {MIRROR_LENGTH * 1e6:.0f} um")
print(f"stage-1 gain about {gain1:.0f}")

# TAIL HEADROOM
# The tail shares the bias diode's density, so its VDsat is the diode's.
grid = np.arange(8, 30, 0.1)
density = np.array([pmos.at_gmid(1e-6, g)["id_per_um"] for g in grid])
tail_gmid = np.interp(BIAS_CURRENT / (BIAS_WIDTH * 1e6), density[::-1], grid[::-1])
vdsat_tail = pmos.at_gmid(1e-6, tail_gmid)["vdsat"]
margin = 1.2 - (0.3 + pair["vgs"]) - vdsat_tail
print(f"tail: gm/ID {tail_gmid:.1f}, VDsat {vdsat_tail * 1e3:.0f} mV, VSD less VDsat about {margin * 1e3:.0f} mV at tt")

# DECISION-TIME CAPACITOR ON STAGE 1'S OUTPUT
# t_r grows about as the square root of out1's capacitance, and the tables do not
# give it, so the width comes from the cmpdelay bench: 0.8 um sets t_r to 9.3 ns at
# ss_cold, the slowest corner. The table's cgg is saturated; the inverted capacitor
# with drain and source at VDD is about 1.5 times that.
cap_width, cap_length = 0.8e-6, 2e-6
cap = 1.5 * pmos.at_vgs(cap_length, 0.8)["cgg"] * cap_width * 1e6
print(f"out1 capacitor: PMOS W = {cap_width * 1e6:.1f} um, L = {cap_length * 1e6:.0f} um, about {cap * 1e15:.0f} fF in inversion")

"""Comparator sizes from the gm/ID tables: input pair, mirror, stage 2 and the VBPCMP copies."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).parent))
from gmid import Table

BIAS_CURRENT = 2e-6  # VBPCMP diode, W = 10 um, L = 1 um
BIAS_WIDTH = 10e-6
TAIL_UNITS = 10  # 20 uA: at 14 uA the noise bench gave 1.58 fF rms at ff_hot
STAGE2_UNITS = 3
PAIR_WIDTH = 26e-6  # sized at 7 uA a side for gm/ID 24, kept when the tail grew
GM_MIN = 100e-6
NOISE_MAX = 19e-9  # V/rtHz, input referred
# Size the thermal floor below the limit: .noise at the trip point adds about
# 1 nV/rtHz from flicker and stage 2 near 10 to 100 MHz.
NOISE_TARGET = 17.6e-9

PAIR_LENGTH = 0.3e-6
MIRROR_LENGTH = 0.5e-6
MIRROR_GMID = 10
PAIR_GMID_MAX = 24  # deeper weak inversion only widens the pair and loads stage 1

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
grid = np.arange(8, 30, 0.05)
density = np.array([pmos.at_gmid(PAIR_LENGTH, g)["id_per_um"] for g in grid])
pair_gmid = float(np.interp(half / (PAIR_WIDTH * 1e6), density[::-1], grid[::-1]))
pair = pmos.at_gmid(PAIR_LENGTH, pair_gmid)
noise, gm = white_noise(tail, pair_gmid)
print(f"pair: W = {PAIR_WIDTH * 1e6:.0f} um, L = {PAIR_LENGTH * 1e6} um, gm/ID {pair_gmid:.1f}, gm {gm * 1e6:.0f} uS "
      f"(at least {GM_MIN * 1e6:.0f}), VSG {pair['vgs']:.3f} V")
print(f"input noise {noise * 1e9:.1f} nV/rtHz, thermal, pair and mirror (limit {NOISE_MAX * 1e9:.0f})")

# MIRROR LOAD AND STAGE 2
# The stage-2 NMOS runs at the mirror's current density and length, so its gate
# sits at the mirror's VGS when stage 2 carries its own load current.
# The mirror was sized at 7 uA a side for gm/ID 10 and kept; stage 2 follows its density.
mirror = nmos.at_gmid(MIRROR_LENGTH, MIRROR_GMID)
mirror_width = 7e-6 / mirror["id_per_um"]
stage2_width = mirror_width * stage2 / half
gain1 = gm / (half * (pair["gds_per_id"] + mirror["gds_per_id"]))
print(f"mirror: W = {mirror_width:.2f} um, L = {MIRROR_LENGTH * 1e6} um, VGS {mirror['vgs']:.3f} V")
print(f"stage-2 NMOS: W = {stage2_width:.2f} um, L = {MIRROR_LENGTH * 1e6} um")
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
# t_r grows about as the square root of this node's capacitance. W = 40 um, L = 2 um
# took t_r from 7.1 to about 9 ns at 0.67 V/us in the cmpdelay bench.
cap_width, cap_length = 40e-6, 2e-6
cap = pmos.at_vgs(cap_length, 0.8)["cgg"] * cap_width * 1e6
print(f"out1 capacitor: PMOS W = {cap_width * 1e6:.0f} um, L = {cap_length * 1e6:.0f} um, about {cap * 1e15:.0f} fF in inversion")

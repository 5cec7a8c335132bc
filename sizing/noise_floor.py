#!/usr/bin/env python3
"""Floor of the capacitance noise per ramp at tt, phase 1, from the gm/ID tables."""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).parent))
import gmid
from gmid import Table

BOLTZMANN = 1.380649e-23
KELVIN = 300.15

# PHASE 1 AT TT
CAP = 1.62e-12
THRESHOLD = 0.3
CURRENT = 1e-6

# DAC UNIT
UNIT_CURRENT = 50e-9
SOURCE_LENGTH = 10e-6           # table row of one of the two series segments
SOURCE_GMID = 9.6               # as drawn
SOURCE_MARGIN = 0.127           # dac bench at ss_cold, beyond VDsat
CASCODE_MARGIN = 0.198          # dac bench at ss_cold, beyond VDsat
MIN_MARGIN = 0.050
FILTER_CAP = 12e-12             # MOS capacitor on VBP, referred to VDD

# COMPARATOR
PAIR_LENGTH = 0.3e-6
PAIR_GMID = 22.0
LOAD_LENGTH = 1e-6
STAGE_GAIN = 4.0                # pair gm over load gm
TAU = 20e-9                     # first-stage pole, set by the delay-change row
DECISION_CURRENT = 4e-6         # assumed for the decision stage

# SUPPLY ROW
SUPPLY_LIMIT = 45e-6
ANALOG_OTHER = 7.3e-6
LOGIC = 13e-6

ss_table = Path(gmid.TABLES) / "pmos_ss.npz"
if not ss_table.exists():
    # ss tables are taken at -40 C, the headroom corner
    gmid.build("ss", -40, workers=2)
pmos = Table("pmos")
nmos = Table("nmos")
pmos_cold = Table("pmos", "ss")


def fF(value):
    return value * 1e15


def reset_term():
    return math.sqrt(BOLTZMANN * KELVIN * CAP) / THRESHOLD


def dac_term(gmid_value):
    """Channel noise of the array over the ramp: sqrt(S_I T / 2)/V_th with S_I from the table's sid."""
    sid_per_id = pmos.at_gmid(SOURCE_LENGTH, gmid_value)["sid_per_id"]
    period = CAP * THRESHOLD / CURRENT
    return math.sqrt(sid_per_id * CURRENT * period / 2) / THRESHOLD


def filter_term(gmid_value):
    """kT/C of the bias filter, held over the ramp: (gm/ID) C sqrt(kT/C_f)."""
    return gmid_value * CAP * math.sqrt(BOLTZMANN * KELVIN / FILTER_CAP)


def cold_vdsat(gmid_value):
    """VDsat at ss_cold of a unit sized at tt for gmid_value, at the same current density."""
    density = pmos.at_gmid(SOURCE_LENGTH, gmid_value)["id_per_um"]
    vgs_axis = np.linspace(0.2, 1.2, 1001)
    ids = np.array([pmos_cold.at_vgs(SOURCE_LENGTH, value)["ids"] for value in vgs_axis])
    vgs = float(np.interp(np.log(density), np.log(ids), vgs_axis))
    return pmos_cold.at_vgs(SOURCE_LENGTH, vgs)["vdss"]


def lowest_gmid(room):
    """Lowest gm/ID whose VDsat at ss_cold rises by no more than room over the drawn unit's."""
    drawn = cold_vdsat(SOURCE_GMID)
    for value in np.arange(SOURCE_GMID, 2.95, -0.05):
        if cold_vdsat(value) - drawn > room:
            return value + 0.05
    return 3.0


def comparator_density(tail):
    """White input density of a pair with loads at STAGE_GAIN lower gm/ID, V^2/Hz."""
    load_gmid = PAIR_GMID / STAGE_GAIN
    pair = pmos.at_gmid(PAIR_LENGTH, PAIR_GMID)["sid_per_id"]
    load = nmos.at_gmid(LOAD_LENGTH, load_gmid)["sid_per_id"]
    return 4 * (pair + load) / (PAIR_GMID**2 * tail)


def comparator_term(tail):
    band = 1 / (4 * TAU)
    return CAP * math.sqrt(comparator_density(tail) * band) / THRESHOLD


def total(*terms):
    return math.sqrt(sum(term**2 for term in terms))


# RESET AND DAC AGAINST THE UNIT'S GM/ID
print(f"phase 1 at tt: C = {CAP * 1e12:.2f} pF, V_th = {THRESHOLD} V, I = {CURRENT * 1e6:.1f} uA, "
      f"T = {CAP * THRESHOLD / CURRENT * 1e9:.0f} ns")
print(f"reset kT/C: {fF(reset_term()):.3f} fF")
print("unit gm/ID   gamma   VDsat ss_cold (mV)   DAC (fF)   filter (fF)")
for value in (12.0, SOURCE_GMID, 8.0, 6.0, 5.0, 4.0):
    gamma = pmos.at_gmid(SOURCE_LENGTH, value)["sid_per_id"] / (4 * BOLTZMANN * KELVIN * value)
    print(f"{value:10.1f}   {gamma:5.2f}   {cold_vdsat(value) * 1e3:19.0f}   {fF(dac_term(value)):8.3f}   "
          f"{fF(filter_term(value)):11.3f}")

# HEADROOM AT SS_COLD
# With VBPC as drawn the source alone gives up margin. With VBPC moved the cascode's
# margin can pass to the source as well.
fixed_room = SOURCE_MARGIN - MIN_MARGIN
shared_room = SOURCE_MARGIN + CASCODE_MARGIN - 2 * MIN_MARGIN
fixed_gmid = lowest_gmid(fixed_room)
floor_gmid = lowest_gmid(shared_room)
print(f"lowest unit gm/ID: {fixed_gmid:.2f} with VBPC as drawn ({fixed_room * 1e3:.0f} mV more VDsat), "
      f"{floor_gmid:.2f} with VBPC moved ({shared_room * 1e3:.0f} mV)")

# COMPARATOR AGAINST ITS FIRST STAGE'S TAIL
comparator_budget = SUPPLY_LIMIT - ANALOG_OTHER - LOGIC
largest_tail = comparator_budget - DECISION_CURRENT
print(f"comparator, tau = {TAU * 1e9:.0f} ns ({1 / (4 * TAU) * 1e-6:.1f} MHz), pair gm/ID {PAIR_GMID:.0f}, "
      f"gain {STAGE_GAIN:.0f}")
print("tail (uA)   S_v (nV/rtHz)   term (fF)")
for tail in (5e-6, 10e-6, 15e-6, largest_tail):
    print(f"{tail * 1e6:9.1f}   {math.sqrt(comparator_density(tail)) * 1e9:13.1f}   {fF(comparator_term(tail)):9.3f}")

# FLOOR WITHIN THE SUPPLY ROW
print(f"comparator budget {comparator_budget * 1e6:.1f} uA, of which {DECISION_CURRENT * 1e6:.0f} uA "
      f"for the decision stage")
rows = [("as drawn", SOURCE_GMID), ("VBPC as drawn", fixed_gmid), ("VBPC moved", floor_gmid)]
print("unit gm/ID             reset    DAC   filter   comparator   total (fF rms)")
for label, value in rows:
    terms = (reset_term(), dac_term(value), filter_term(value), comparator_term(largest_tail))
    print(f"{label:14s} {value:5.2f}   " + "   ".join(f"{fF(term):5.3f}" for term in terms)
          + f"   {fF(total(*terms)):5.3f}")

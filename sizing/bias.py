#!/usr/bin/env python3
"""Sizes of the bias cell from the gm/ID tables and the DAC unit's sizes."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).parent))
from gmid import Table

UNIT_CURRENT = 50e-9
UNIT_WIDTH = 0.6e-6
SEGMENT_LENGTH = 10e-6
SEGMENTS = 9
EXTERNAL = 338e3                # R_ext of the benches
COMPARATOR_CURRENT = 2e-6
VDD = 1.2

pmos = Table("pmos")
nmos = Table("nmos")
vgs_axis = np.linspace(0.2, 1.2, 1001)


def vgs_for(table, length, width, current):
    ids = np.array([table.at_vgs(length, v)["ids"] for v in vgs_axis]) * width / 1e-6
    return float(np.interp(current, ids, vgs_axis))


# REFERENCE AND COPY
# Nine series segments: the density of one 90 um device is about a ninth of a 10 um one's.
# R_ext stays, so the reference current falls with the higher VSG and the main device
# carries as many unit widths as I_REF holds unit currents.
source_vsg = vgs_for(pmos, SEGMENT_LENGTH, UNIT_WIDTH / SEGMENTS, UNIT_CURRENT)
reference_current = (VDD - source_vsg) / EXTERNAL
reference_units = round(reference_current / UNIT_CURRENT)
print(f"R_ext: VSG = {source_vsg * 1e3:.0f} mV, I_REF = {reference_current * 1e6:.2f} uA with {EXTERNAL / 1e3:.0f} kOhm")
print(f"reference: {reference_units} unit widths, W = {reference_units * UNIT_WIDTH * 1e6:.1f} um, ng = {reference_units}, {SEGMENTS} segments")
copy_units = 10
copy_current = copy_units * UNIT_CURRENT
print(f"copy: {copy_units} unit widths, W = {copy_units * UNIT_WIDTH * 1e6:.1f} um, {copy_current * 1e9:.0f} nA")

# NMOS MIRROR
# L = 5 um keeps DIBL small, and the comparator leg is trimmed in simulation
# for the VDS difference between the diode and its copy.
mirror_length = 5e-6
mirror_width = 1e-6
sink_vgs = vgs_for(nmos, mirror_length, mirror_width, copy_current)
point = nmos.at_vgs(mirror_length, sink_vgs)
print(f"mirror: W = {mirror_width * 1e6:.1f} um, L = {mirror_length * 1e6:.0f} um, VGS = {sink_vgs * 1e3:.0f} mV, "
      f"gm/ID = {point['gm'] / point['ids']:.1f} /V, VDsat = {point['vdss'] * 1e3:.0f} mV")
cascode_current = copy_current / 2
print(f"vbpc sink: W = {mirror_width / 2 * 1e6:.2f} um, {cascode_current * 1e9:.0f} nA")
print(f"comparator leg: nominal {COMPARATOR_CURRENT / copy_current:.1f} x the diode width")

# VBPC DIODE
# The diode's VSG sits above the unit cascode's by the source's VDsat plus a margin.
# The table has no body effect on the lower segments, so the estimate reads low: 0.2 V
# here leaves about 0.1 V of source margin at ss_cold in the dac bench.
cascode_vsg = vgs_for(pmos, 1e-6, UNIT_WIDTH, UNIT_CURRENT)
source = pmos.at_vgs(SEGMENT_LENGTH, source_vsg)
target = cascode_vsg + source["vdss"] + 0.2
diode_segments = 4
density = pmos.at_vgs(SEGMENT_LENGTH, target)["ids"] / diode_segments
print(f"vbpc diode: VSG target {target * 1e3:.0f} mV, W = {cascode_current / density:.2f} um as {diode_segments} x {SEGMENT_LENGTH * 1e6:.0f} um")

# COMPARATOR DIODE
diode_vsg = vgs_for(pmos, 1e-6, 10e-6, COMPARATOR_CURRENT)
print(f"comparator diode: W = 10 um, L = 1 um, VSG = {diode_vsg * 1e3:.0f} mV at {COMPARATOR_CURRENT * 1e6:.1f} uA")

# VBP FILTER
# The table's cgg is taken in saturation, about 2/3 of the channel charge;
# with source and drain both on VDD the capacitor gives about 1.5 times that.
# The units' own gates now give most of the capacitance, so the filter capacitor
# is cut to what start-up at ss_cold allows and the resistor sets tau.
cap_area = 500e-12
cap_density = 1.5 * pmos.at_vgs(SEGMENT_LENGTH, source_vsg)["cgg"] / (SEGMENT_LENGTH * 1e6) / 1e-12
filter_cap = cap_area * cap_density
array_gates = 31 * SEGMENTS * UNIT_WIDTH * SEGMENT_LENGTH * cap_density / 1.5
sheet = 1360
bends = 0                       # straight: with bends the kit's rhigh goes singular at the first Newton step
segment = 42.5e-6
effective_width = 0.5e-6 - 0.08e-6
effective_length = (bends + 1) * segment + (2 / 1.85 * 0.46e-6 + 0.18e-6) * bends
resistor = sheet * effective_length / effective_width
tau = resistor * (filter_cap + array_gates)
print(f"filter: C_f = {filter_cap * 1e12:.1f} pF from {cap_area * 1e12:.0f} um2, array gates {array_gates * 1e12:.1f} pF, "
      f"rhigh {bends + 1} x {segment * 1e6:.0f} um = {resistor / 1e3:.0f} kOhm, tau = {tau * 1e6:.1f} us")

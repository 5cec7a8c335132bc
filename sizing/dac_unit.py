#!/usr/bin/env python3
"""Sizes of the DAC unit cell from the gm/ID tables."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).parent))
from gmid import Table

UNIT_CURRENT = 50e-9
REFERENCE_CURRENT = 2e-6
SEGMENT_LENGTH = 10e-6          # longest PCell length
SEGMENTS = 9                    # series segments, 90 um in all, for gm/ID near 5
MIN_WIDTH = 0.6e-6              # unit matching floor
CASCODE_LENGTH = 1e-6
SWITCH_LENGTH = 0.2e-6

pmos = Table("pmos")
nmos = Table("nmos")


def width_for(table, length, current, gmid):
    return current / table.at_gmid(length, gmid)["id_per_um"] * 1e-6


# UNIT SOURCE
# Nine 10 um segments in series act as one 90 um device, so the current
# density per um of width is about a ninth of a single segment's.
gmids = np.linspace(3, 20, 171)
density = np.array([pmos.at_gmid(SEGMENT_LENGTH, g)["id_per_um"] / SEGMENTS for g in gmids])
source_width = MIN_WIDTH
source_gmid = float(np.interp(UNIT_CURRENT / (source_width * 1e6), density[::-1], gmids[::-1]))
source = pmos.at_gmid(SEGMENT_LENGTH, source_gmid)
source_vov = source["vgs"] - source["vth"]
print(f"source: W = {source_width * 1e6:.2f} um, L = {SEGMENTS} x {SEGMENT_LENGTH * 1e6:.0f} um, "
      f"gm/ID = {source_gmid:.1f} /V, Vov = {source_vov * 1e3:.0f} mV, VDsat = {source['vdsat'] * 1e3:.0f} mV")

# Pelgrom estimate of the unit's current spread; the kit's mismatch run is the judge.
AVT = 3.5e-9                    # V m, assumed for sg13_lv_pmos
ABETA = 0.01e-6                 # m, assumed
area = source_width * SEGMENTS * SEGMENT_LENGTH
sigma_vt = AVT / np.sqrt(area)
sigma_unit = np.hypot(source_gmid * sigma_vt, ABETA / np.sqrt(area))
print(f"source: sigma(I)/I about {sigma_unit * 100:.2f} % (limit 1.5 %)")

# CASCODE
cascode_width = 0.6e-6
vgs_axis = np.linspace(0.2, 0.7, 501)
ids = np.array([pmos.at_vgs(CASCODE_LENGTH, v)["ids"] for v in vgs_axis]) * cascode_width / 1e-6
cascode_vsg = float(np.interp(UNIT_CURRENT, ids, vgs_axis))
cascode_vdsat = pmos.at_vgs(CASCODE_LENGTH, cascode_vsg)["vdss"]
print(f"cascode: W = {cascode_width * 1e6:.2f} um, L = {CASCODE_LENGTH * 1e6:.0f} um, "
      f"VSG = {cascode_vsg * 1e3:.0f} mV, VDsat = {cascode_vdsat * 1e3:.0f} mV")

# STEERING SWITCHES
switch_width = 1e-6
ids = np.array([pmos.at_vgs(SWITCH_LENGTH, v)["ids"] for v in vgs_axis]) * switch_width / 1e-6
switch_vsg = float(np.interp(UNIT_CURRENT, ids, vgs_axis))
print(f"switch: W = {switch_width * 1e6:.2f} um, L = {SWITCH_LENGTH * 1e6:.1f} um, "
      f"VSG = {switch_vsg * 1e3:.0f} mV without body effect")

# HEADROOM AT TT
vdd = 1.2
steer = switch_vsg
room = vdd - steer - source["vdsat"] - cascode_vdsat
print(f"headroom: {room * 1e3:.0f} mV left for both margins at {vdd} V (before body effect)")

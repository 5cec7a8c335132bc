"""Sizes of the select and reset transmission gates from small ngspice runs."""

import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).parent))
from gmid import MODELS, SPICEINIT

CORNERS = {"tt": ("tt", 1.2, 27), "ss_cold": ("ss", 1.08, -40), "ff_hot": ("ff", 1.32, 85)}
LENGTHS = [0.13, 0.2]
RON_LIMIT = 2e3
RON_TARGET = 1e3          # half the limit, for the overshoot to 0.35 V and the corner crossings
V_RAMP = 0.3
CP = 1e-12                # RAMP load in phase 0
CREF_WCS = 550e-15
INVERTER = (0.5, 1.0)     # local driver NMOS and PMOS width at L = 0.13 um
PMOS_WIDTHS = [0.0, 2.0, 4.0, 6.0, 8.0, 10.0]
FAR_RESET_NMOS = 1.0


def ngspice(deck):
    with tempfile.TemporaryDirectory() as work:
        Path(work, ".spiceinit").write_text(SPICEINIT)
        Path(work, "run.sp").write_text(deck)
        run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, capture_output=True, text=True, timeout=300)
    values = {}
    for line in run.stdout.splitlines():
        name, _, value = line.partition("=")
        if value and name.strip().startswith("fig_"):
            values[name.strip()[4:]] = float(value.split()[0])
    if run.returncode != 0 or not values:
        raise RuntimeError(f"ngspice failed:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
    return values


# ON-RESISTANCE AND LEAKAGE PER UM

def unit_figures(corner):
    """Ron of a 1 um NMOS with both ends at 0.3 V, and its off leakage at 0.3 V."""
    process, vdd, temp = CORNERS[corner]
    lines = [f"unit switch at {corner}", f".lib {MODELS}/cornerMOSlv.lib mos_{process}", f".temp {temp}",
             f"vg g 0 {vdd}", f"vs s 0 {V_RAMP}", "vz z 0 0"]
    prints = []
    for index, length in enumerate(LENGTHS):
        lines += [f"vd{index} d{index} 0 {V_RAMP + 1e-3}", f"x{index} d{index} g s 0 sg13_lv_nmos w=1u l={length}u",
                  f"vl{index} l{index} 0 {V_RAMP}", f"xl{index} l{index} z 0 0 sg13_lv_nmos w=1u l={length}u"]
        prints += [f"let fig_ron{index} = 1e-3/abs(i(vd{index}))", f"let fig_leak{index} = abs(i(vl{index}))",
                   f"print fig_ron{index} fig_leak{index}"]
    lines += [".control", "op", *prints, ".endc", ".end"]
    values = ngspice("\n".join(lines) + "\n")
    return {length: (values[f"ron{i}"], values[f"leak{i}"]) for i, length in enumerate(LENGTHS)}


# CHARGE AT RESET RELEASE

def release_charge(nmos_width, length):
    """Charge left on CP when a gate to ground opens, for each PMOS width, at tt."""
    process, vdd, temp = CORNERS["tt"]
    wn, wp = INVERTER
    lines = ["reset release", f".lib {MODELS}/cornerMOSlv.lib mos_{process}", f".temp {temp}",
             f"vdd vdd 0 {vdd}", f"vrst in 0 pwl(0 {vdd} 2n {vdd} 2.2n 0)", "rs in rst 1k",
             ".subckt inv a y vdd", f"xn y a 0 0 sg13_lv_nmos w={wn}u l=0.13u",
             f"xp y a vdd vdd sg13_lv_pmos w={wp}u l=0.13u", ".ends",
             "x1 rst a vdd inv", "x2 a on vdd inv", "x3 on off vdd inv"]
    prints = []
    for index, width in enumerate(PMOS_WIDTHS):
        lines += [f"xn{index} r{index} on 0 0 sg13_lv_nmos w={nmos_width}u l={length}u", f"c{index} r{index} 0 {CP}"]
        if width > 0:
            lines.append(f"xp{index} r{index} off 0 vdd sg13_lv_pmos w={width}u l=0.13u")
        prints.append(f"meas tran fig_v{index} find v(r{index}) at=10n")
    lines += [".control", "tran 10p 10n", *prints, ".endc", ".end"]
    values = ngspice("\n".join(lines) + "\n")
    return np.array([values[f"v{i}"] * CP for i in range(len(PMOS_WIDTHS))])


def main():
    figures = {corner: unit_figures(corner) for corner in CORNERS}
    print("NMOS, per um of W, both ends at 0.3 V: Ron and off leakage")
    for length in LENGTHS:
        cells = "  ".join(f"{c} {figures[c][length][0]:5.0f} Ohm um {figures[c][length][1] * 1e9:6.3f} nA/um"
                          for c in CORNERS)
        print(f"  L = {length} um: {cells}")

    # the reverse short-channel effect makes the shortest L the least leaky here
    length = min(LENGTHS, key=lambda l: figures["ff_hot"][l][1])
    worst = max(figures[c][length][0] for c in CORNERS)
    nmos_width = np.ceil(worst / RON_TARGET * 10) / 10
    print(f"select and reset NMOS: W = {nmos_width:.1f} um, L = {length} um, "
          f"Ron {worst / nmos_width:.0f} Ohm at the worst corner (limit {RON_LIMIT:.0f})")

    charge = release_charge(nmos_width, length)
    for width, q in zip(PMOS_WIDTHS, charge):
        print(f"  PMOS W = {width:4.1f} um: {q * 1e15:+.3f} fC left on {CP * 1e12:.0f} pF at release")
    if not charge.min() < 0 < charge.max():
        raise SystemExit("no PMOS width in the sweep cancels the NMOS release charge")
    order = np.argsort(charge)
    pmos_width = round(float(np.interp(0.0, charge[order], np.array(PMOS_WIDTHS)[order])), 1)
    print(f"select and reset PMOS: W = {pmos_width:.1f} um, L = 0.13 um, cancels the release charge at tt")

    ron_far = max(figures[c][length][0] for c in CORNERS) / FAR_RESET_NMOS
    far_pmos = round(FAR_RESET_NMOS * pmos_width / nmos_width, 1)
    print(f"far reset: NMOS W = {FAR_RESET_NMOS:.1f} um (tau {ron_far * CREF_WCS * 1e9:.1f} ns on Cref at wcs), "
          f"PMOS W = {far_pmos:.1f} um at the same ratio")


if __name__ == "__main__":
    main()

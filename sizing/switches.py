"""Sizes of the select, reset and far-level switches from small ngspice runs and the gm/ID tables."""

import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).parent))
from gmid import MODELS, SPICEINIT, Table

CORNERS = {"tt": ("tt", 1.2, 27), "ss_cold": ("ss", 1.08, -40), "ff_hot": ("ff", 1.32, 85)}
LENGTHS = [0.13, 0.2]
RON_LIMIT = 2e3
RON_RESET = 1e3           # half the limit, for the overshoot to 0.35 V and the corner crossings
RON_SELECT = 1.5e3        # three quarters of the limit, since the select's leakage spread grows with W
V_RAMP = 0.3
V_REF = 0.3
CP = 1e-12                # RAMP load in phase 0
CREF_WCS = 550e-15
CX_MAX = 550e-15          # Cx at the largest step
C_ROUTE = 110e-15         # bench routing and the cell's own wire on each far net
INVERTER = (0.5, 1.0)     # local driver NMOS and PMOS width at L = 0.13 um
PMOS_WIDTHS = [0.0, 2.0, 4.0, 6.0, 8.0, 10.0]
FAR_WIDTHS = [0.15, 0.3, 0.5, 1.0]
LEVEL_NMOS = 1.0
SAMPLES = 60              # mismatch draws of each device in the leakage runs
LEAK_BUDGET = 0.1e-9      # A rms, difference of two phases' mean leakage at ff_hot
VREF_PIN = (1e3, 10e-12)  # bench source resistance and decoupling at the VREF pin
T0_SHORTEST = 150e-9      # phase 0 at code 31 and ff_hot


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


def header(corner, mismatch=False, seed=1):
    process, vdd, temp = CORNERS[corner]
    library = f"mos_{process}_mismatch" if mismatch else f"mos_{process}"
    return [f"switch sizing at {corner}", f".lib {MODELS}/cornerMOSlv.lib {library}", f".temp {temp}",
            f".option seed={seed}", f"vg g 0 {vdd}"]


# ON-RESISTANCE AND LEAKAGE PER UM

def unit_figures(corner):
    """Ron of a 1 um NMOS with both ends at 0.3 V, and its off leakage at 0.3 V."""
    lines = header(corner) + [f"vs s 0 {V_RAMP}", "vz z 0 0"]
    prints = []
    for index, length in enumerate(LENGTHS):
        lines += [f"vd{index} d{index} 0 {V_RAMP + 1e-3}", f"x{index} d{index} g s 0 sg13_lv_nmos w=1u l={length}u",
                  f"vl{index} l{index} 0 {V_RAMP}", f"xl{index} l{index} z 0 0 sg13_lv_nmos w=1u l={length}u"]
        prints += [f"let fig_ron{index} = 1e-3/abs(i(vd{index}))", f"let fig_leak{index} = abs(i(vl{index}))",
                   f"print fig_ron{index} fig_leak{index}"]
    lines += [".control", "op", *prints, ".endc", ".end"]
    values = ngspice("\n".join(lines) + "\n")
    return {length: (values[f"ron{i}"], values[f"leak{i}"]) for i, length in enumerate(LENGTHS)}


def on_resistance(corner, widths, level):
    """Ron of each NMOS width at minimum L, gate at VDD, both ends at the given level."""
    lines = header(corner) + [f"vs s 0 {level}"]
    prints = []
    for index, width in enumerate(widths):
        lines += [f"vd{index} d{index} 0 {level + 1e-3}", f"x{index} d{index} g s 0 sg13_lv_nmos w={width}u l=0.13u"]
        prints += [f"let fig_ron{index} = 1e-3/abs(i(vd{index}))", f"print fig_ron{index}"]
    lines += [".control", "op", *prints, ".endc", ".end"]
    values = ngspice("\n".join(lines) + "\n")
    return np.array([values[f"ron{i}"] for i in range(len(widths))])


# LEAKAGE OVER THE RAMP

def ramp_leakage(width, far, samples=SAMPLES):
    """Mean current from a far net at `far` into RAMP swept from 0 to 0.3 V, gate at VSS, at ff_hot.

    Each of the devices gets its own mismatch draw; the first line is the nominal device."""
    lines = header("ff_hot", mismatch=True) + [f"vfar far 0 {far}", "vramp ramp 0 0"]
    prints = []
    for index in range(samples):
        lines += [f"x{index} far 0 s{index} 0 sg13_lv_nmos w={width}u l=0.13u", f"v{index} s{index} ramp 0"]
        prints += [f"let fig_m{index} = mean(i(v{index}))", f"print fig_m{index}"]
    lines += [".control", f"dc vramp 0 {V_RAMP} 5m", *prints, ".endc", ".end"]
    values = ngspice("\n".join(lines) + "\n")
    # i(v) flows from s into the source, which is the current that reaches RAMP
    return np.array([values[f"m{i}"] for i in range(samples)])


def nominal_leakage(width, far):
    lines = [f"nominal leakage", f".lib {MODELS}/cornerMOSlv.lib mos_ff", ".temp 85", f"vfar far 0 {far}",
             "vramp ramp 0 0", f"x1 far 0 s 0 sg13_lv_nmos w={width}u l=0.13u", "v1 s ramp 0",
             ".control", f"dc vramp 0 {V_RAMP} 5m", "let fig_m = mean(i(v1))", "print fig_m", ".endc", ".end"]
    return ngspice("\n".join(lines) + "\n")["m"]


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
    reset_width = np.ceil(worst / RON_RESET * 10) / 10
    select_width = np.ceil(worst / RON_SELECT * 10) / 10
    print(f"ramp reset NMOS: W = {reset_width:.1f} um, L = {length} um, Ron {worst / reset_width:.0f} Ohm "
          f"at the worst corner (limit {RON_LIMIT:.0f})")
    print(f"select NMOS: W = {select_width:.1f} um, L = {length} um, Ron {worst / select_width:.0f} Ohm "
          f"at the worst corner from the unit figure")
    widths = [select_width, reset_width]
    for corner in CORNERS:
        ron = on_resistance(corner, widths, V_RAMP)
        print(f"  {corner}: " + "  ".join(f"W = {w:.1f} um {r:5.0f} Ohm" for w, r in zip(widths, ron)))

    charge = release_charge(reset_width, length)
    for width, q in zip(PMOS_WIDTHS, charge):
        print(f"  PMOS W = {width:4.1f} um: {q * 1e15:+.3f} fC left on {CP * 1e12:.0f} pF at release")
    if not charge.min() < 0 < charge.max():
        raise SystemExit("no PMOS width in the sweep cancels the NMOS release charge")
    order = np.argsort(charge)
    pmos_width = round(float(np.interp(0.0, charge[order], np.array(PMOS_WIDTHS)[order])), 1)
    select_pmos = round(select_width * pmos_width / reset_width, 1)
    print(f"ramp reset PMOS: W = {pmos_width:.1f} um, cancels the release charge at tt; "
          f"select PMOS at the same ratio: W = {select_pmos:.1f} um")

    # Leakage of a deselected select gate and of the selected path's far reset, each from a
    # far net into RAMP, with its mismatch spread at ff_hot. A phase loses the two deselected
    # selects and one far reset, so two phases differ by two selects and two far resets.
    print("Mean leakage into RAMP over the ramp at ff_hot, far net at VSS and at VREF (nominal, "
          f"sigma of {SAMPLES} draws)")
    spread = {}
    for width in [select_width, reset_width] + FAR_WIDTHS:
        for far in (0.0, V_REF):
            draws = ramp_leakage(width, far)
            nominal = nominal_leakage(width, far)
            spread[width, far] = float(np.std(draws, ddof=1))
            print(f"  W = {width:4.2f} um, far at {far:.1f} V: {nominal * 1e9:+7.3f} nA, "
                  f"sigma {spread[width, far] * 1e9:6.3f} nA")
    far_width = min(FAR_WIDTHS, key=lambda w: spread[w, V_REF])
    phase_rms = np.sqrt(2 * spread[select_width, V_REF] ** 2 + 2 * spread[far_width, V_REF] ** 2)
    landed_rms = np.sqrt(2 * spread[reset_width, 0.0] ** 2 + 2 * spread[1.0, 0.0] ** 2)
    print(f"far reset NMOS: W = {far_width:.2f} um, the least spread of {FAR_WIDTHS} um")
    print(f"difference of two phases: {phase_rms * 1e9:.3f} nA rms with the far nets at VREF "
          f"(budget {LEAK_BUDGET * 1e9:.1f}), {landed_rms * 1e9:.3f} nA rms for 3.3 um selects and "
          f"1 um far resets to VSS")
    if phase_rms > LEAK_BUDGET:
        raise SystemExit("the select network's leakage spread is over its budget")

    # Far nets: the far reset and the level switch in series settle them at VREF after START.
    far_ron = on_resistance("ss_cold", [far_width, LEVEL_NMOS], V_REF)
    far_load = CREF_WCS + C_ROUTE
    level_load = CREF_WCS + CX_MAX + 2 * C_ROUTE
    tau_far = (far_ron[0] + far_ron[1]) * far_load
    tau_level = far_ron[1] * level_load
    print(f"far reset Ron {far_ron[0]:.0f} Ohm and level switch Ron {far_ron[1]:.0f} Ohm at ss_cold: "
          f"tau {tau_far * 1e9:.1f} ns on Cref, {tau_level * 1e9:.1f} ns on two far nets")

    # The far nets' charge comes from the VREF pin at START and must have settled at the crossing.
    charge_ref = V_REF * level_load
    step = charge_ref / VREF_PIN[1]
    tau_pin = VREF_PIN[0] * (VREF_PIN[1] + level_load)
    left = step * np.exp(-T0_SHORTEST / max(tau_pin, tau_far))
    print(f"VREF pin at START: {charge_ref * 1e15:.0f} fC, a {step * 1e3:.0f} mV step, tau {tau_pin * 1e9:.1f} ns, "
          f"{left * 1e9:.2g} nV left after {T0_SHORTEST * 1e9:.0f} ns")

    # Gate loads of the local drivers, from the gm/ID tables
    nmos, pmos = Table("nmos"), Table("pmos")
    gate_n = nmos.at_vgs(length * 1e-6, 1.2)["cgg"]
    gate_p = pmos.at_vgs(length * 1e-6, 1.2)["cgg"]
    on_load = select_width * gate_n + INVERTER[0] * gate_n + INVERTER[1] * gate_p
    off_load = select_pmos * gate_p + far_width * gate_n
    reset_load = reset_width * gate_n + LEVEL_NMOS * gate_n + INVERTER[0] * gate_n + INVERTER[1] * gate_p
    print(f"driver loads: select on {on_load * 1e15:.1f} fF, select off {off_load * 1e15:.1f} fF, "
          f"reset on {reset_load * 1e15:.1f} fF (gm/ID table, L = {length} um)")


if __name__ == "__main__":
    main()

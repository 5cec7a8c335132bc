"""Delay table of the comparator's output inverters, and the chain that drives STOP and STOPI."""

import os
import subprocess
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = PDK / "libs.tech/ngspice/models"
OSDI = PDK / "libs.tech/ngspice/osdi"
OUT = ROOT / "build/comparator"

UNIT_N = 0.3  # um, NMOS of the smallest inverter; PMOS twice as wide, L = 0.13 um
SIZES = [1, 2, 3.3, 5, 10, 20, 33, 50]
LOADS = {"pin": 1e-12, "logic": 10e-15}
EDGE = 100e-12
STOP_DELAY_MAX = 0.5e-9  # STOP edge into the pin load, each direction
STAGES = 4  # even, so STOP follows the stage-2 output

SPICEINIT = "set num_threads=1\nset ng_nomodcheck\n" + "".join(
    f"osdi {OSDI / name}\n" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
)


def deck():
    lines = [
        "inverter delay table",
        f".lib {MODELS}/cornerMOSlv.lib mos_tt",
        ".temp 27",
        "vdd vdd 0 1.2",
        f"vin in 0 pwl(0 0 1n 0 {1e-9 + EDGE} 1.2 60n 1.2 {60e-9 + EDGE} 0)",
    ]
    measures = []
    for i, size in enumerate(SIZES):
        for name, load in LOADS.items():
            out = f"o{i}{name}"
            wn, wp = UNIT_N * size, 2 * UNIT_N * size
            lines += [
                f"xn{out} {out} in 0 0 sg13_lv_nmos w={wn:.2f}u l=0.13u",
                f"xp{out} {out} in vdd vdd sg13_lv_pmos w={wp:.2f}u l=0.13u",
                f"c{out} {out} 0 {load}",
            ]
            measures += [
                f"meas tran f{out} trig v(in) val=0.6 rise=1 targ v({out}) val=0.6 fall=1",
                f"meas tran r{out} trig v(in) val=0.6 fall=1 targ v({out}) val=0.6 rise=1",
                f"print f{out} r{out}",
            ]
    lines += [".control", "tran 2p 120n", *measures, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run():
    with tempfile.TemporaryDirectory() as work:
        Path(work, ".spiceinit").write_text(SPICEINIT)
        Path(work, "inverters.sp").write_text(deck())
        result = subprocess.run(["ngspice", "-b", "inverters.sp"], cwd=work, capture_output=True, text=True, timeout=600)
    values = {}
    for line in result.stdout.splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip()[:1] in "fr":
            try:
                values[parts[0].strip()] = float(parts[1])
            except ValueError:
                pass
    if result.returncode != 0 or not values:
        raise RuntimeError(f"ngspice sweep failed:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return values


values = run()
OUT.mkdir(parents=True, exist_ok=True)
rows = ["size,wn_um,wp_um,load,fall_ns,rise_ns"]
table = {}
for i, size in enumerate(SIZES):
    for name in LOADS:
        out = f"o{i}{name}"
        fall, rise = values.get(f"f{out}", np.inf), values.get(f"r{out}", np.inf)
        table[size, name] = (fall, rise)
        rows.append(f"{size},{UNIT_N * size:.2f},{2 * UNIT_N * size:.2f},{name},{fall * 1e9:.3f},{rise * 1e9:.3f}")
(OUT / "inverter_delay.csv").write_text("\n".join(rows) + "\n")
print(f"wrote {OUT / 'inverter_delay.csv'}")
for row in rows[1:]:
    print("  " + row)

# CHAIN
# The last stage is the smallest that drives the pin within the limit. The first
# stage stays at unit size to keep the stage-2 output light, and the others taper
# geometrically between them. STOPI is taken after the second stage.
last = next(size for size in SIZES if max(table[size, "pin"]) <= STOP_DELAY_MAX)
ratio = last ** (1 / (STAGES - 1))
chain = [round(ratio**k, 1) for k in range(STAGES)]
print(f"STOP stage: size {last}, taper {ratio:.2f}")
for k, size in enumerate(chain, 1):
    print(f"stage {k}: size {size}, NMOS {UNIT_N * size:.2f} um, PMOS {2 * UNIT_N * size:.2f} um, L = 0.13 um")

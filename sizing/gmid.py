"""gm/ID tables of sg13_lv_nmos and sg13_lv_pmos from ngspice DC sweeps."""

import argparse
import os
import subprocess
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = PDK / "libs.tech/ngspice/models"
OSDI = PDK / "libs.tech/ngspice/osdi"
TABLES = ROOT / "build/gmid"

LENGTHS = [0.13e-6, 0.2e-6, 0.3e-6, 0.5e-6, 1e-6, 2e-6, 5e-6, 10e-6]
WIDTH = 1e-6
VDS = 0.6
QUANTITIES = ["ids", "gm", "gds", "cgg", "vth", "vdss", "sid", "sfl"]

SPICEINIT = "set num_threads=1\nset ng_nomodcheck\n" + "".join(
    f"osdi {OSDI / name}\n" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
)


def deck(device, length, corner, temp):
    sign = -1 if device == "pmos" else 1
    inst = f"n.xm1.nsg13_lv_{device}"
    saves = " ".join(f"@{inst}[{q}]" for q in QUANTITIES)
    return f"""gm/ID sweep {device} L={length}
.lib {MODELS}/cornerMOSlv.lib mos_{corner}
.temp {temp}
xm1 d g 0 0 sg13_lv_{device} w={WIDTH} l={length}
vg g 0 0
vd d 0 {sign * VDS}
.control
save {saves}
dc vg 0 {sign * 1.2} {sign * 0.005}
wrdata out.txt {saves}
.endc
.end
"""


def sweep(device, length, corner, temp):
    with tempfile.TemporaryDirectory() as work:
        Path(work, ".spiceinit").write_text(SPICEINIT)
        Path(work, "sweep.sp").write_text(deck(device, length, corner, temp))
        run = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=work, capture_output=True, text=True, timeout=300)
        out = Path(work, "out.txt")
        if run.returncode != 0 or not out.exists():
            raise RuntimeError(f"ngspice sweep failed for {device} L={length}:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
        data = np.loadtxt(out)
    vgs = np.abs(data[:, 0])
    columns = {q: np.abs(data[:, 2 * i + 1]) for i, q in enumerate(QUANTITIES)}
    columns["vgs"] = vgs
    return columns


def build(corner="tt", temp=27, workers=4):
    TABLES.mkdir(parents=True, exist_ok=True)
    for device in ("nmos", "pmos"):
        jobs = [(device, length, corner, temp) for length in LENGTHS]
        with ThreadPoolExecutor(max_workers=workers) as pool:
            results = list(pool.map(lambda job: sweep(*job), jobs))
        table = {q: np.array([r[q] for r in results]) for q in results[0]}
        table["length"] = np.array(LENGTHS)
        table["width"] = WIDTH
        table["vds"] = VDS
        np.savez(TABLES / f"{device}_{corner}.npz", **table)
        print(f"wrote {TABLES / f'{device}_{corner}.npz'}")


class Table:
    """Lookup on a gm/ID table: figures per um of width at a given L and gm/ID."""

    def __init__(self, device, corner="tt"):
        path = TABLES / f"{device}_{corner}.npz"
        if not path.exists():
            raise FileNotFoundError(f"{path} is missing: run python3 sizing/gmid.py first")
        self.data = dict(np.load(path))

    def _row(self, length):
        lengths = self.data["length"]
        index = int(np.argmin(np.abs(lengths - length)))
        if abs(lengths[index] - length) > 1e-9:
            raise ValueError(f"L={length} is not a table length {lengths}")
        return index

    def at_gmid(self, length, gmid):
        """Figures at the VGS where gm/ID equals gmid (strong-inversion side)."""
        i = self._row(length)
        ids = self.data["ids"][i]
        valid = ids > 1e-15
        ratio = np.where(valid, self.data["gm"][i] / np.where(valid, ids, 1), 0)
        peak = int(np.argmax(ratio))
        branch = slice(peak, None)
        order = np.argsort(ratio[branch])
        pick = lambda q: float(np.interp(gmid, ratio[branch][order], self.data[q][i][branch][order]))
        width_um = self.data["width"] * 1e6
        return {
            "vgs": pick("vgs"),
            "id_per_um": pick("ids") / width_um,
            "gds_per_id": pick("gds") / pick("ids"),
            "ft": pick("gm") / (2 * np.pi * pick("cgg")),
            "vth": pick("vth"),
            "vdsat": pick("vdss"),
            "sid_per_id": pick("sid") / pick("ids"),
        }

    def at_vgs(self, length, vgs):
        i = self._row(length)
        return {q: float(np.interp(vgs, self.data["vgs"][i], self.data[q][i])) for q in QUANTITIES}


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float, default=27)
    parser.add_argument("--workers", type=int, default=4)
    args = parser.parse_args()
    build(args.corner, args.temp, args.workers)

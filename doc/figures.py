"""Datasheet plots from a signoff run folder, the model's sweep and the mismatch draws; doc/datasheet.py calls them."""

import csv
import re
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from capmeter.linearity import CODES
from capmeter.mismatch import targets as mismatch_targets
from capmeter.runlog import read_figures

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "#1565c0", "ss_cold": "#2e7d32", "ff_hot": "#c62828"}
NOISE_TERMS = ("reset_ff", "dac_ff", "filter_ff", "comparator_ff")
STEP = re.compile(r"cx_step=(-?[0-9.]+)(f?)")


class RunFolderError(RuntimeError):
    pass


# READING A RUN

def read_values(run):
    """Rows of spec/values.csv as (row, corner, where, value)."""
    path = Path(run) / "spec" / "values.csv"
    if not path.exists():
        raise RunFolderError(f"{path} is missing")
    rows = []
    with path.open() as handle:
        for record in csv.DictReader(handle):
            try:
                value = float(record["value"])
            except (KeyError, ValueError):
                raise RunFolderError(f"{path}: unreadable value in {record}") from None
            where = record["where"]
            rows.append((record["row"], where.split()[0], where, value))
    return rows


def step_ff(where):
    match = STEP.search(where)
    if not match:
        raise RunFolderError(f"no cx_step in {where!r}")
    return float(match.group(1)) * (1.0 if match.group(2) else 1e15)


def figures_of(folder, names):
    figures = {}
    for log in ("run.log", "post.log"):
        path = folder / log
        if path.exists():
            figures.update(read_figures(path.read_text(errors="replace")))
    missing = [name for name in names if name not in figures]
    if missing:
        raise RunFolderError(f"{folder} lacks {', '.join(missing)}")
    return figures


def dac_transfers(run, corner):
    """Code currents of every mismatch sample of the dac bench at a corner."""
    folders = sorted((Path(run) / "spec" / "dac").glob(f"{corner}_sample_*"))
    if not folders:
        raise RunFolderError(f"no dac samples at {corner} in {run}")
    names = [f"dac_code{code}" for code in range(CODES)]
    return [np.array([figures_of(folder, names)[name] for name in names]) for folder in folders]


def noise_terms(run, corner):
    folder = Path(run) / "spec" / "noise" / corner
    return figures_of(folder, NOISE_TERMS + ("cap_noise_ff",))


# PLOTS

def plot_linearity(run, label, target):
    figure, (dnl_axes, inl_axes) = plt.subplots(2, 1, figsize=(6, 4.6), sharex=True)
    for corner in CORNERS:
        for index, currents in enumerate(dac_transfers(run, corner)):
            lsb = (currents[-1] - currents[0]) / (CODES - 1)
            inl = (currents - currents[0]) / lsb - np.arange(CODES)
            dnl = np.diff(currents) / lsb - 1
            legend = corner if index == 0 else None
            dnl_axes.plot(np.arange(1, CODES), dnl, color=COLOURS[corner], lw=0.6, alpha=0.5, label=legend)
            inl_axes.plot(np.arange(CODES), inl, color=COLOURS[corner], lw=0.6, alpha=0.5)
    dnl_axes.set_ylabel("DNL (LSB)")
    inl_axes.set_ylabel("INL (LSB)")
    inl_axes.set_xlabel("code")
    dnl_axes.legend(fontsize=7, ncol=3)
    dnl_axes.set_title(f"DAC transfer, 20 mismatch samples a corner\n{label}, extracted array", fontsize=8)
    for axes in (dnl_axes, inl_axes):
        axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(target, dpi=80)
    plt.close(figure)


def plot_noise(run, label, target, limit=1.5):
    figure, axes = plt.subplots(figsize=(6, 3.2))
    width = 0.18
    positions = np.arange(len(CORNERS))
    terms = {corner: noise_terms(run, corner) for corner in CORNERS}
    for index, name in enumerate(NOISE_TERMS + ("cap_noise_ff",)):
        heights = [terms[corner][name] for corner in CORNERS]
        axes.bar(positions + (index - 2) * width, heights, width, label=name.removesuffix("_ff").replace("cap_noise", "total"))
    axes.axhline(limit, color="k", lw=0.8, ls="--", label="limit")
    axes.set_xticks(positions, CORNERS)
    axes.set_ylabel("fF rms per ramp")
    axes.set_ylim(0, 1.9)
    axes.legend(fontsize=7, ncol=3, loc="upper left")
    axes.set_title(f"Noise terms per ramp, worst phase\n{label}, .noise estimate with the extracted array", fontsize=8)
    axes.grid(axis="y", alpha=0.3)
    figure.tight_layout()
    figure.savefig(target, dpi=110)
    plt.close(figure)


def read_sweep(path):
    path = Path(path)
    if not path.exists():
        raise RunFolderError(f"{path} is missing; make model-sweep writes it")
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    rows = list(csv.DictReader(lines))
    if not rows:
        raise RunFolderError(f"{path} holds no rows")
    return rows


def plot_dc_error(run, label, sweep, target):
    figure, axes = plt.subplots(figsize=(6, 3.4))
    measured = [(corner, step_ff(where), value) for row, corner, where, value in read_values(run) if row == "dc_error"]
    if not measured:
        raise RunFolderError(f"no dc_error rows in {run}")
    for corner in CORNERS:
        points = sorted((step, value) for name, step, value in measured if name == corner)
        if not points:
            raise RunFolderError(f"no dc_error rows at {corner} in {run}")
        axes.plot(*zip(*points), "o", color=COLOURS[corner], label=f"{corner} transistors")
        if sweep is not None:
            model = sorted((float(row["step_ff"]), float(row["dc_error_ff"])) for row in sweep
                           if row["corner"] == corner and int(row["code"]) == 20)
            if not model:
                raise RunFolderError(f"the model sweep has no code-20 rows at {corner}")
            axes.plot(*zip(*model), "-", color=COLOURS[corner], lw=1, label=f"{corner} model")
    axes.set_ylim(-1, 1)
    axes.set_xlabel("Cx step (fF)")
    axes.set_ylabel("dC error (fF)")
    axes.legend(fontsize=7, ncol=2)
    axes.set_title(f"dC error at code 20, limit 4 fF (points: transistors, lines: model)\n{label}, extracted array", fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(target, dpi=110)
    plt.close(figure)


def plot_mismatch(draws, names, label, target):
    """Every draw of make mismatch at each point, against the draw target and the specification's limit."""
    limits, ci_limit = mismatch_targets()
    figure, axes = plt.subplots(figsize=(6, 3.2))
    arrays = sorted({draws[name]["array"] for name in names})
    for index, name in enumerate(names):
        point = draws[name]
        values = [point["values_ff"][seed] for seed in sorted(point["values_ff"], key=int)]
        offsets = np.linspace(-0.25, 0.25, len(values))
        axes.plot(index + offsets, values, "o", ms=3, color="#1565c0")
        axes.errorbar(index + 0.38, point["mean_ff"], yerr=point["sigma_ff"], fmt="s", ms=4, color="#c62828",
                      capsize=3, label="mean and sigma" if index == 0 else None)
        draw_limit = limits[name][1]
        axes.hlines([-draw_limit, draw_limit], index - 0.45, index + 0.45, colors="k", lw=0.8, ls="--",
                    label="draw target" if index == 0 else None)
    axes.axhline(ci_limit, color="k", lw=0.8, label="limit")
    axes.axhline(-ci_limit, color="k", lw=0.8)
    axes.set_xticks(range(len(names)), [draws[name]["title"] for name in names])
    axes.set_ylim(-ci_limit - 0.6, ci_limit + 0.6)
    axes.set_ylabel("dC error (fF)")
    axes.legend(fontsize=7, loc="lower left")
    axes.set_title(f"dC error of each mismatch draw, {draws[names[0]]['draws']} draws a point\n"
                   f"{label}, {' and '.join(arrays)} array", fontsize=8)
    axes.grid(axis="y", alpha=0.3)
    figure.tight_layout()
    figure.savefig(target, dpi=110)
    plt.close(figure)

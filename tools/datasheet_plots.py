#!/usr/bin/env python3
"""Plots of the datasheet from the runs of make curves and make model-params."""

import glob
import math
import os
import re
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

CYCLES = 10


def folders_by(pattern, root, bench):
    """Run folders of a signoff sim under root/spec/bench, keyed by the value of one --at parameter."""
    found = {}
    for folder in glob.glob(os.path.join(root, "spec", bench, "*")):
        match = re.search(pattern, os.path.basename(folder))
        if match and "sample" not in os.path.basename(folder):
            found[float(match.group(1))] = folder
    if not found:
        raise MeasureError(f"{root}: no {bench} runs matching {pattern}")
    return dict(sorted(found.items()))


def code_curves(root):
    curves = {}
    for quad, folder in folders_by(r"quad_([0-9.]+)", root, "codes").items():
        lags, swings = [], []
        for code in measure.CODES:
            filename = f"codes_c{code}.txt"
            wave = measure.load(folder, filename, ("ref", "out"))
            t = wave["time"]
            amplitude, lag = measure.measure_state(wave, filename, t[0], t[-1], CYCLES)
            lags.append(lag)
            swings.append(2000 * amplitude)
        curves[int(quad)] = (np.degrees(np.unwrap(np.radians(lags))), np.array(swings))
    if sorted(curves) != [0, 1, 2, 3]:
        raise MeasureError(f"{root}: codes runs for quadrants {sorted(curves)} only")
    return curves


def irr_curve(root):
    points = []
    for ghz, folder in folders_by(r"flo_ghz_([0-9.]+)", root, "irr").items():
        worst = None
        for code in measure.END_CODES:
            states = {}
            for quad in measure.QUADRANTS:
                filename = f"irr_a200_q{quad}_c{code}.txt"
                wave = measure.load(folder, filename, ("ref", "out"))
                t = wave["time"]
                states[quad] = measure.measure_state(wave, filename, t[0], t[-1], CYCLES)
            irr, _ = measure.worst_irr(states)
            worst = irr if worst is None else min(worst, irr)
        points.append((ghz, worst))
    return points


def read_params(path):
    params = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if line.startswith("#") or not line.strip():
                continue
            words = line.split()
            if len(words) != 4:
                raise MeasureError(f"{path}:{number}: unreadable line")
            params[words[0], int(words[1]), int(words[2])] = float(words[3])
    return params


def read_map(path):
    table = np.loadtxt(path, comments="#")
    if table.ndim != 2 or table.shape[1] != 5:
        raise MeasureError(f"{path}: expected five columns")
    return table


def plot_all(curves_root, model_folder, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    def finish(figure, axis, name, title, xlabel, ylabel, legend=True):
        axis.set_xlabel(xlabel)
        axis.set_ylabel(ylabel)
        axis.set_title(title)
        axis.grid(alpha=0.3)
        if legend:
            axis.legend(fontsize=8)
        figure.tight_layout()
        figure.savefig(os.path.join(out, name))
        plt.close(figure)

    codes = np.arange(32)
    curves = code_curves(os.path.join(curves_root, "codes"))
    for column, name, what, unit in ((0, "datasheet_phase_code.png", "Phase", "lag behind the LO (deg)"),
                                     (1, "datasheet_swing_code.png", "Swing", "output swing (mVpp differential)")):
        figure, axis = plt.subplots(figsize=(5.5, 3.4), dpi=110)
        for quad, curve in curves.items():
            axis.plot(codes, curve[column], marker=".", label=f"quadrant {quad}")
        if column == 1:
            axis.axhline(300, color="grey", linestyle="--", linewidth=1)
        finish(figure, axis, name, f"{what} against code, 28 GHz, tt, extracted core", "code", unit)

    points = irr_curve(os.path.join(curves_root, "irr"))
    figure, axis = plt.subplots(figsize=(5.5, 3.2), dpi=110)
    axis.plot([p[0] for p in points], [p[1] for p in points], marker="o")
    axis.axhline(25, color="grey", linestyle="--", linewidth=1)
    finish(figure, axis, "datasheet_irr.png",
           "Worst adjacent-quadrant image rejection, codes 0 and 31,\n200 mVpp, tt, extracted core",
           "LO frequency (GHz)", "image rejection (dB)", legend=False)

    table = read_map(os.path.join(model_folder, "phase_map.txt"))
    figure, axis = plt.subplots(figsize=(5.5, 3.6), dpi=110)
    colours = plt.cm.viridis(np.linspace(0, 1, 9))
    for colour, code in zip(colours, (0, 4, 8, 12, 16, 20, 24, 28, 31)):
        rows = table[(table[:, 0] == 0) & (table[:, 1] == code)]
        axis.plot(rows[:, 2], np.degrees(np.unwrap(np.radians(rows[:, 3]))), color=colour, label=f"code {code}")
    finish(figure, axis, "datasheet_phase_map.png", "Model phase map, quadrant 0, tt",
           "LO frequency (GHz)", "lag behind the LO (deg)")

    params = read_params(os.path.join(model_folder, "phase_model.params"))
    grid = sorted(index for (name, index, _) in params if name == "grid_v")
    vtune = [params["grid_v", k, 0] for k in grid]
    figure, left = plt.subplots(figsize=(5.5, 3.2), dpi=110)
    left.plot(vtune, [params["grid_f0_ghz", k, 0] for k in grid], marker="o", color="tab:blue")
    left.set_xlabel("vtune (V)")
    left.set_ylabel("tank f0 (GHz)", color="tab:blue")
    right = left.twinx()
    right.plot(vtune, [params["grid_q", k, 0] for k in grid], marker="s", color="tab:red")
    right.set_ylabel("loaded Q", color="tab:red")
    left.set_title("Tank f0 and loaded Q against vtune, tt, extracted core")
    left.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(out, "datasheet_tank.png"))
    plt.close(figure)


def main(argv):
    if len(argv) != 4:
        print("usage: datasheet_plots.py CURVES_RUN MODEL_RUN_FOLDER OUT_DIR", file=sys.stderr)
        return 2
    try:
        plot_all(argv[1], argv[2], argv[3])
    except (MeasureError, OSError, KeyError, ValueError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

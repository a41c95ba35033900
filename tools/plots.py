#!/usr/bin/env python3
# Draws the datasheet's plots (doc/*.png) from the run folders of a sign-off run.

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

CORNERS = ["tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot"]
TEMPERATURES = [-40, -5, 25, 60, 110]
MAGNITUDES = ["low", "mid", "high"]


def fail(message):
    sys.exit(f"plots: {message}")


def read_text(path):
    if not path.is_file():
        fail(f"{path} is missing; run the sign-off run first")
    return path.read_text()


def run_folder(bench, corner, sample):
    # a row with an at-list adds its values to the folder's name (tt_vdd_1.2_sample_1)
    folders = sorted(bench.glob(f"{corner}_sample_{sample}")) + sorted(bench.glob(f"{corner}_*_sample_{sample}"))
    if len(folders) != 1:
        fail(f"{bench} holds {len(folders)} run folders for {corner} sample {sample}, where one is expected")
    return folders[0]


def run_log(folder):
    for name in ("run.log", "command.log"):
        if (folder / name).is_file():
            return read_text(folder / name)
    fail(f"{folder} holds no run.log or command.log")


# RAMP
def ramp_plot(runs, out):
    rows = []
    for line in read_text(run_folder(runs / "powerup", "tt", 1) / "ramp.txt").splitlines():
        fields = line.split()
        if not fields:
            continue
        try:
            numbers = [float(field) for field in fields]
        except ValueError:
            fail(f"ramp.txt has a line that is not numbers: {line.strip()}")
        if len(numbers) != 20:
            fail(f"ramp.txt has {len(numbers)} columns where 20 are expected")
        rows.append(numbers)
    if len(rows) < 10:
        fail("ramp.txt holds fewer than 10 points")

    # wrdata writes a time column before every vector
    start = next(row[0] for row in rows if row[1] > 0.6)
    window = [row for row in rows if start - 5e-9 <= row[0] <= start + 40e-9]
    time_ns = [(row[0] - start) * 1e9 for row in window]

    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axes.plot(time_ns, [row[3] for row in window], color="black", linewidth=2, label="VDDA")
    for cell in range(4):
        q = [row[5 + 4 * cell] for row in window]
        qb = [row[7 + 4 * cell] for row in window]
        line, = axes.plot(time_ns, q, linewidth=1, label=f"cell r0c{cell} q, qb")
        axes.plot(time_ns, qb, linewidth=1, linestyle="--", color=line.get_color())
    axes.set_xlabel("time from HDR_ON, ns")
    axes.set_ylabel("V")
    axes.set_title("Power-up at tt, sample 1, extracted core (powerup bench)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, loc="center right")
    figure.tight_layout()
    figure.savefig(out / "ramp.png")
    plt.close(figure)


# DRIFT
def drift_plot(runs, out):
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for corner in CORNERS:
        for sample in (1, 2):
            text = run_log(run_folder(runs / "tempdrift", corner, sample))
            match = re.search(r"changed_pct at -40 -5 25 60 110 C:\s*([-0-9.e ]+)", text)
            if not match:
                fail(f"tempdrift {corner} sample {sample} printed no changed_pct")
            values = [float(value) for value in match.group(1).split()]
            if len(values) != len(TEMPERATURES):
                fail(f"tempdrift {corner} sample {sample} printed {len(values)} temperatures")
            style = "-" if sample == 1 else "--"
            axes.plot(TEMPERATURES, values, style, marker="o", markersize=3,
                      label=f"{corner} sample {sample}")
    axes.axhline(8, color="red", linewidth=1, label="limit of drift_cold and drift_hot, 8%")
    axes.set_xlabel("temperature, C")
    axes.set_ylabel("cells changed from 25 C, %")
    axes.set_title("Power-up drift, extracted core (tempdrift bench)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=6, ncol=2)
    figure.tight_layout()
    figure.savefig(out / "drift.png")
    plt.close(figure)


# AGING
def aging_plot(runs, out):
    text = read_text(run_folder(runs / "model", "tt", 1) / "model.log")
    curves = {}
    for line in text.splitlines():
        if not line.startswith("life "):
            continue
        match = re.fullmatch(r"life\s+(wb|nowb)\s+(low|mid|high)\s+years\s+(\S+)\s+intra_distance_pct\s+(\S+)", line.strip())
        if not match:
            fail(f"model.log has a garbled life line: {line.strip()}")
        kind, magnitude, years, distance = match.groups()
        curves.setdefault((kind, magnitude), []).append((float(years), float(distance)))
    if len(curves) != 6 or any(len(points) != 6 for points in curves.values()):
        fail("model.log does not hold six life curves of six points")

    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    colours = {"low": "tab:green", "mid": "tab:blue", "high": "tab:red"}
    for (kind, magnitude), points in sorted(curves.items()):
        # the first point is time zero, drawn at the left edge of the log axis
        years = [max(year, 1e-4) for year, _ in points]
        style = "-" if kind == "wb" else "--"
        label = f"{magnitude} NBTI, {'with' if kind == 'wb' else 'without'} write-back"
        axes.plot(years, [distance for _, distance in points], style, marker="o", markersize=3,
                  color=colours[magnitude], label=label)
    axes.set_xscale("log")
    axes.set_xlabel("time in the hold, years (time zero at the left edge)")
    axes.set_ylabel("expected intra-distance, %")
    axes.set_title("Life at tt, sample 1, model (estimate from .noise)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=6)
    figure.tight_layout()
    figure.savefig(out / "aging.png")
    plt.close(figure)


def main():
    if len(sys.argv) != 3:
        fail("usage: plots.py RUNS OUT")
    runs, out = Path(sys.argv[1]), Path(sys.argv[2])
    if not runs.is_dir():
        fail(f"{runs} is not a folder")
    out.mkdir(parents=True, exist_ok=True)
    ramp_plot(runs, out)
    drift_plot(runs, out)
    aging_plot(runs, out)


if __name__ == "__main__":
    main()

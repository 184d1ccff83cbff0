#!/usr/bin/env python3
# ==============================================================================
# datasheet_plots.py  Datasheet curves from sign-off values and model sweep
# ==============================================================================

import argparse
import csv
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
STYLES  = {110: "--", 150: "-"}
SIZE    = (6.4, 3.6)
DPI     = 110


class DataError(Exception):
    pass


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def read_table(path):
    """Rows of a CSV file, and the run named on its first comment line."""
    lines = Path(path).read_text().splitlines()
    notes = [line.lstrip("# ").strip() for line in lines if line.startswith("#")]
    rows = [line for line in lines if line and not line.startswith("#")]
    if not notes:
        raise DataError(f"{path}: no comment line naming its run")
    if len(rows) < 2:
        raise DataError(f"{path}: no rows")
    return list(csv.DictReader(rows)), notes[0]


def read_sweep(path):
    table, run = read_table(path)
    need = {"corner", "source", "ip_ua", "iload_ua", "vout_v", "eta_pct"}
    if not need <= set(table[0]):
        raise DataError(f"{path}: columns {sorted(need - set(table[0]))} missing")
    for row in table:
        for key in ("ip_ua", "iload_ua", "vout_v", "eta_pct"):
            row[key] = float(row[key])
    return table, run


def read_values(path):
    table, run = read_table(path)
    if "row" not in table[0] or "where" not in table[0]:
        raise DataError(f"{path}: not a values table")
    return table, run


def samples(values, row, corner):
    found = [float(item["value"]) for item in values
             if item["row"] == row and item["where"].split()[0] == corner]
    if not found:
        raise DataError(f"values: no {row} at {corner}")
    return found


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------

def nominal_ip(ip_ua):
    """Sweep rows carry IP with the corner's scale; the legend names 110 or 150."""
    return min(STYLES, key=lambda nominal: abs(ip_ua / nominal - 1.0) if ip_ua else 1.0)


def efficiency_plot(sweep, run, output):
    """Model lines at every corner, extracted points at tt."""
    figure, (left, right) = plt.subplots(1, 2, figsize=(SIZE[0] * 1.5, SIZE[1]))
    for corner in CORNERS:
        for nominal in STYLES:
            model = [row for row in sweep if row["corner"] == corner and row["source"] == "model"
                     and nominal_ip(row["ip_ua"]) == nominal]
            if not model:
                raise DataError(f"sweep: no model points at {corner}, IP = {nominal} uA")
            load = [row["iload_ua"] for row in model]
            label = f"{corner}, IP {nominal} uA"
            left.plot(load, [row["eta_pct"] for row in model], STYLES[nominal],
                      color=COLOURS[corner], label=label)
            right.plot(load, [row["vout_v"] for row in model], STYLES[nominal],
                       color=COLOURS[corner], label=label)
    checks = [row for row in sweep if row["source"] == "extracted"]
    left.plot([row["iload_ua"] for row in checks], [row["eta_pct"] for row in checks], "ko",
              markersize=4, label="extracted core, tt")
    right.plot([row["iload_ua"] for row in checks], [row["vout_v"] for row in checks], "ko",
               markersize=4)
    left.axhline(75.0, color="grey", linewidth=0.8)
    left.set_ylim(60, 100)
    left.set_xlabel("ILoad (uA)")
    left.set_ylabel("Power efficiency (%)")
    right.set_xlabel("ILoad (uA)")
    right.set_ylabel("VOUT (V)")
    right.axhline(0.6, color="grey", linewidth=0.8)
    for axes in (left, right):
        axes.grid(True, linewidth=0.3)
    left.legend(fontsize=6, loc="lower right")
    figure.suptitle("Efficiency and VOUT against load: model lines, extracted-core points", fontsize=9)
    figure.text(0.01, 0.01, run, fontsize=6)
    figure.tight_layout(rect=(0, 0.04, 1, 0.95))
    figure.savefig(output, dpi=DPI)
    plt.close(figure)


def offset_plot(values, run, output):
    """Trimmed samples as a histogram, the untrimmed spread from its sigma.

    The sign-off keeps each trimmed sample's worst held |offset| of both
    comparators, and of the untrimmed offset only its sigma over samples, so
    the untrimmed curve is the half-normal density of |offset| at that sigma.
    """
    figure, axes = plt.subplots(figsize=SIZE)
    width = 0.2
    bins = [width * k for k in range(0, 21)]
    stack = [samples(values, "offset_trimmed", corner) for corner in CORNERS]
    count = sum(len(group) for group in stack)
    axes.hist(stack, bins=bins, stacked=True, color=[COLOURS[c] for c in CORNERS],
              label=[f"trimmed, worst held over 0.6-1.2 V, 0-70 C, {c} ({len(g)})"
                     for c, g in zip(CORNERS, stack)])
    grid = [0.02 * k for k in range(0, 201)]
    for number, style in ((1, "-"), (2, "--")):
        sigma = samples(values, f"offset_raw_sigma_{number}", "tt,")[0]
        density = [2.0 / (sigma * math.sqrt(2 * math.pi)) * math.exp(-0.5 * (x / sigma) ** 2)
                   for x in grid]
        axes.plot(grid, [count * width * d for d in density], style, color="black", linewidth=1,
                  label=f"untrimmed at mid code, 27 C, comparator {number}, sigma {sigma:.2f} mV")
    axes.axvline(3.0, color="grey", linewidth=0.8)
    axes.set_xlim(0, 4)
    axes.set_xlabel("|Offset| (mV)")
    axes.set_ylabel("Samples")
    axes.legend(fontsize=6)
    axes.grid(True, linewidth=0.3)
    axes.set_title("Offset before and after trim, extracted core", fontsize=9)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.text(0.01, 0.01, run, fontsize=6)
    figure.savefig(output, dpi=DPI)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet plots")
    parser.add_argument("--values", required=True, help="sign-off spec/values.csv")
    parser.add_argument("--sweep", required=True, help="model sweep table")
    parser.add_argument("--out", default="doc", help="folder for the PNG files")
    args = parser.parse_args(argv)
    try:
        efficiency_plot(*read_sweep(args.sweep), Path(args.out) / "eta_vs_load.png")
        offset_plot(*read_values(args.values), Path(args.out) / "offset_trim.png")
    except (DataError, OSError, KeyError, ValueError) as error:
        print(f"datasheet_plots: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

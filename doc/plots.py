#!/usr/bin/env python3
import argparse
import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ["tt", "ss_hot", "ff_hot", "sf_cold", "fs_hot"]
SIZE = (5.0, 3.2)
DPI = 90
LIMIT_PANEL = (-20, 2)  # log10 range of the upper panel, where the 1e-9 line shows


def fail(message):
    sys.exit(f"plots: {message}")


def corner_folder(run, bench, corner):
    folder = Path(run) / "spec" / bench / corner
    if not folder.is_dir():
        fail(f"no run of {bench} at {corner} in {run}")
    return folder


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path}")


# DAC TRANSFER
def dac_transfer(run, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        text = (corner_folder(run, "dac", corner) / "run.log").read_text()
        points = {int(code): float(volts) for code, volts in re.findall(r"(?m)^transfer code (\d+) vref (\S+)", text)}
        if sorted(points) != list(range(32)):
            fail(f"the dac run at {corner} has {len(points)} of 32 codes")
        axes.plot(range(32), [points[code] for code in range(32)], marker=".", label=corner)
    axes.set_xlabel("code")
    axes.set_ylabel("VREF (V)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    save(figure, Path(out) / "dac_transfer.png")


# MARGIN AGAINST TRIM CODE
def trim_margin(record, out):
    lines = [line for line in Path(record).read_text().splitlines() if not line.startswith("#")]
    rows = [row for row in csv.DictReader(lines) if row["code"].isdigit()]
    if len(rows) != 32:
        fail(f"{record} holds {len(rows)} of 32 codes")
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot([int(row["code"]) for row in rows], [float(row["margin_mv"]) for row in rows], marker=".")
    axes.axhline(80, color="red", linestyle="--", linewidth=1, label="80 mV limit")
    axes.set_xlabel("trim code")
    axes.set_ylabel("read margin (mV)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    save(figure, Path(out) / "trim_margin.png")


# MARGIN AND ACCESS AGAINST CORNER
def corner_figures(run, out):
    values = {}
    for row in csv.DictReader((Path(run) / "spec" / "values.csv").read_text().splitlines()):
        values[(row["row"], row["where"])] = float(row["value"])
    try:
        margin = [values[("read_margin", corner)] for corner in CORNERS]
        access = [values[("read_access", corner)] for corner in CORNERS]
    except KeyError as missing:
        fail(f"values.csv of {run} lacks {missing}")
    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE)
    left.bar(CORNERS, margin)
    left.axhline(80, color="red", linestyle="--", linewidth=1)
    left.set_ylabel("read margin (mV)")
    right.bar(CORNERS, access)
    right.axhline(8, color="red", linestyle="--", linewidth=1)
    right.set_ylabel("read access (ns)")
    for axes in (left, right):
        axes.tick_params(axis="x", labelrotation=45, labelsize=7)
        axes.grid(alpha=0.3, axis="y")
    save(figure, Path(out) / "corners.png")


# BIT-ERROR RATE AGAINST CODE
# Two panels on one code axis: the upper one around the 1e-9 limit, the lower one over the
# rates themselves, which lie far below it and would squash the limit into the top edge.
def ber_codes(run, out):
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=SIZE, gridspec_kw={"height_ratios": [1, 2]})
    for corner in CORNERS:
        path = corner_folder(run, "model", corner) / "codes.csv"
        if not path.exists():
            fail(f"no {path}")
        rows = list(csv.DictReader(path.read_text().splitlines()))
        if len(rows) != 32:
            fail(f"{path} holds {len(rows)} of 32 codes")
        codes, rates = [int(row["code"]) for row in rows], [float(row["ber_log10"]) for row in rows]
        for axes in (upper, lower):
            axes.plot(codes, rates, marker=".", label=corner)
    for axes in (upper, lower):
        axes.axhline(-9, color="red", linestyle="--", linewidth=1, label="1e-9")
        axes.grid(alpha=0.3)
    upper.set_ylim(*LIMIT_PANEL)
    top = max(line.get_ydata().max() for line in lower.get_lines()[:len(CORNERS)])
    bottom = min(line.get_ydata().min() for line in lower.get_lines()[:len(CORNERS)])
    lower.set_ylim(bottom - 0.05 * (top - bottom), top + 0.05 * (top - bottom))
    lower.set_xlabel("code")
    figure.supylabel("log10 bit-error rate", fontsize=9)
    upper.legend(fontsize=6, ncol=3, loc="lower right")
    save(figure, Path(out) / "ber_codes.png")


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("run", help="a signoff output folder, such as build/signoff/limnand")
    parser.add_argument("--record", default="trim/record.csv")
    parser.add_argument("--out", default="doc")
    parser.add_argument("--only", nargs="*", default=["dac", "trim", "corners", "ber"])
    arguments = parser.parse_args()
    for name in arguments.only:
        {"dac": lambda: dac_transfer(arguments.run, arguments.out),
         "trim": lambda: trim_margin(arguments.record, arguments.out),
         "corners": lambda: corner_figures(arguments.run, arguments.out),
         "ber": lambda: ber_codes(arguments.run, arguments.out)}[name]()

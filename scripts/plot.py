#!/usr/bin/env python3
"""Obtra's one plotting script: reads the CSV files obtra writes, draws PNGs.

  plot.py floor DEVICE_floor.csv OUT.png      |I| vs Vgs per temperature: channel, drain, body
"""
import csv
import sys
from collections import defaultdict

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def floor(csv_path, png_path):
    by_t = defaultdict(lambda: defaultdict(list))
    with open(csv_path) as f:
        for row in csv.DictReader(f):
            t = float(row["temp_c"])
            for k in ("vgs", "i_channel_a", "i_drain_a", "i_body_a"):
                by_t[t][k].append(abs(float(row[k])) or 1e-21)
    fig, ax = plt.subplots(figsize=(8, 6))
    cmap = plt.get_cmap("coolwarm")
    temps = sorted(by_t)
    for n, t in enumerate(temps):
        c = cmap(n / max(1, len(temps) - 1))
        d = by_t[t]
        ax.semilogy(d["vgs"], d["i_channel_a"], "-", color=c, label=f"{t:g} C channel (source)")
        ax.semilogy(d["vgs"], d["i_body_a"], ":", color=c, label=f"{t:g} C body (junction, GIDL, gmin; impact ionisation at high Vgs)")
    ax.set_xlabel("Vgs (V), Vds at its maximum, Vsb = 0")
    ax.set_ylabel("|I| (A)")
    ax.set_title(csv_path.rsplit("/", 1)[-1].replace("_floor.csv", ""))
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=6, ncol=2)
    fig.tight_layout()
    fig.savefig(png_path, dpi=110)


if __name__ == "__main__":
    if len(sys.argv) != 4 or sys.argv[1] not in ("floor",):
        sys.exit(__doc__)
    {"floor": floor}[sys.argv[1]](sys.argv[2], sys.argv[3])

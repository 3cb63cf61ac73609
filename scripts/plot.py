#!/usr/bin/env python3
"""Obtra's one plotting script: reads the CSV files obtra writes, draws PNGs.

  plot.py floor DEVICE_floor.csv OUT.png      |I| vs Vgs per temperature: channel, drain, body
  plot.py hist errors.csv OUT.png              relative-error histograms per library, netlist, table
  plot.py tsense tsense_points.csv OUT.png     temperature-estimate error vs T per corner and supply
  plot.py leak leak_points.csv OUT.png         N_leak ring: simulated and model f vs T; vs supply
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
            for k in ("vgs", "i_channel_a", "i_drain_a", "i_body_a", "i_channel_vsb_max_a", "floor_bound_a"):
                if k in row:  # the last two: CSVs written since the refined laws (issue 16)
                    by_t[t][k].append(abs(float(row[k])) or 1e-21)
    fig, ax = plt.subplots(figsize=(8, 6))
    cmap = plt.get_cmap("coolwarm")
    temps = sorted(by_t)
    for n, t in enumerate(temps):
        c = cmap(n / max(1, len(temps) - 1))
        d = by_t[t]
        ax.semilogy(d["vgs"], d["i_channel_a"], "-", color=c, label=f"{t:g} C channel (source)")
        ax.semilogy(d["vgs"], d["i_body_a"], ":", color=c, label=f"{t:g} C body (junction, GIDL, gmin; impact ionisation at high Vgs)")
        if d.get("i_channel_vsb_max_a"):
            ax.semilogy(d["vgs"], d["i_channel_vsb_max_a"], "--", color=c, lw=0.8,
                        label=f"{t:g} C source at Vsb max (the source junction floor)")
    bound = next((by_t[t]["floor_bound_a"][0] for t in temps if by_t[t].get("floor_bound_a")), None)
    if bound:
        ax.axhline(bound, color="k", lw=1.2, label=f"subthreshold law claims nothing below {bound:.2g} A")
    ax.set_xlabel("Vgs (V), Vds at its maximum, Vsb = 0")
    ax.set_ylabel("|I| (A)")
    ax.set_title(csv_path.rsplit("/", 1)[-1].replace("_floor.csv", ""))
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=6, ncol=2)
    fig.tight_layout()
    fig.savefig(png_path, dpi=110)


def hist(csv_path, png_path):
    groups = defaultdict(list)
    with open(csv_path) as f:
        for row in csv.DictReader(f):
            groups[(row["lib"], row["netlist"])].append((row["kind"], 100 * float(row["rel"])))
    keys = sorted(groups)
    kinds = ["cell_rise", "rise_transition", "cell_fall", "fall_transition", "internal energy/cycle"]
    fig, axes = plt.subplots(len(keys), 1, figsize=(9, 2.6 * len(keys)), squeeze=False)
    for ax, key in zip(axes[:, 0], keys):
        for kind in kinds:
            vals = [min(max(v, -60), 60) for k, v in groups[key] if k == kind]
            if vals:
                ax.hist(vals, bins=60, range=(-60, 60), histtype="step", label=f"{kind} (n {len(vals)})")
        ax.set_title(f"{key[0]} {key[1]}: (ours - shipped) / shipped, % (clipped at +-60)", fontsize=9)
        ax.axvline(-25, color="grey", lw=0.5, ls="--")
        ax.axvline(25, color="grey", lw=0.5, ls="--")
        ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(png_path, dpi=100)


def tsense(csv_path, png_path):
    lines = defaultdict(lambda: ([], [], []))
    with open(csv_path) as f:
        for row in csv.DictReader(f):
            t, el, es = lines[(row["corner"], float(row["vdd"]))]
            t.append(float(row["temp_c"]))
            el.append(float(row["err_linear_c"]))
            es.append(float(row["err_shape_c"]) if row["err_shape_c"] else float("nan"))
    fig, axes = plt.subplots(1, 2, figsize=(12, 5), sharey=True)
    styles = {1.2: ":", 1.5: "-.", 1.8: "-", 1.95: "--"}
    colours = {"tt": "k", "ss": "b", "ff": "r", "sf": "g", "fs": "m"}
    for (corner, vdd), (t, el, es) in sorted(lines.items()):
        kw = dict(color=colours.get(corner, "grey"), ls=styles.get(vdd, "-"), lw=1, label=f"{corner} {vdd:g} V")
        axes[0].plot(t, el, **kw)
        axes[1].plot(t, es, **kw)
    for ax, title in zip(axes, ["ln F = a/T + b (20, 80 C)", "tt shape of ln F(1/T), calibrated at 20, 80 C"]):
        ax.set_title(title)
        ax.set_xlabel("temperature (C)")
        ax.axhline(0, color="grey", lw=0.5)
        ax.grid(True, alpha=0.3)
    axes[0].set_ylabel("estimated - true (C)")
    axes[1].legend(fontsize=6, ncol=2)
    fig.tight_layout()
    fig.savefig(png_path, dpi=100)


def leak(csv_path, png_path):
    sets = defaultdict(list)
    with open(csv_path) as f:
        for row in csv.DictReader(f):
            sets[row["set"]].append(row)
    fig, axes = plt.subplots(1, 2, figsize=(12, 5))
    ts = sets["tsweep"]
    axes[0].semilogy([float(r["temp_c"]) for r in ts], [float(r["f_sim_hz"]) for r in ts], "ko", label="ngspice")
    axes[0].semilogy([float(r["temp_c"]) for r in ts], [float(r["f_model_hz"]) for r in ts], "r-", label="model")
    axes[0].axvspan(10, 100, color="grey", alpha=0.1, label="10..100 C")
    axes[0].set_xlabel("temperature (C), 1.8 V")
    axes[0].set_ylabel("f (Hz)")
    for name, style in (("vsweep", "ko-"), ("standard", "bs-")):
        rows = sets[name]
        if not rows:
            continue
        v = [float(r["vdd"]) for r in rows]
        f = [float(r["f_sim_hz"]) for r in rows]
        f0 = f[min(range(len(v)), key=lambda i: abs(v[i] - 1.8))]
        axes[1].plot(v, [x / f0 for x in f], style, label="N_leak" if name == "vsweep" else "Standard")
    rows = sets["vsweep"]
    if rows:
        fm = [float(r["f_model_hz"]) for r in rows]
        v = [float(r["vdd"]) for r in rows]
        f0 = fm[min(range(len(v)), key=lambda i: abs(v[i] - 1.8))]
        axes[1].plot(v, [x / f0 for x in fm], "r--", label="N_leak model")
    axes[1].set_xlabel("supply (V), 25 C")
    axes[1].set_ylabel("f / f(1.8 V)")
    for ax in axes:
        ax.grid(True, which="both", alpha=0.3)
        ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(png_path, dpi=100)


if __name__ == "__main__":
    commands = {"floor": floor, "hist": hist, "tsense": tsense, "leak": leak}
    if len(sys.argv) != 4 or sys.argv[1] not in commands:
        sys.exit(__doc__)
    commands[sys.argv[1]](sys.argv[2], sys.argv[3])

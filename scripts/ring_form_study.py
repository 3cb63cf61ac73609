#!/usr/bin/env python3
"""Compare ring-model forms on a development run of `obtra rings` (not the held-out set).

Reads <dir>/<lib>_<cell>_<netlist>_points.csv (ring runs: the two calibration points first) and
<dir>/<lib>_<cell>_<netlist>_networks.csv (the stage's drive currents at DC on the (T, V) grid:
n_full, n_low, p_full, p_low as src/charz/ring.hh defines them), as `obtra rings --out-dir <dir>`
writes them, and prints, per effective-current definition, the median and worst |error| over every
ring's non-calibration points when the form's two constants are fitted at the run's own two
calibration points. Run it on a development run (another --seed), never to choose a form on the
held-out set. Usage: ring_form_study.py DIR
"""
import csv
import glob
import math
import os
import sys


def read_csv(path):
    with open(path) as f:
        return list(csv.DictReader(f))


class Grid:
    def __init__(self, rows):
        self.ts = sorted({float(r["temp_c"]) for r in rows})
        self.vs = sorted({float(r["vdd"]) for r in rows})
        self.tab = {}
        for r in rows:
            for k in ("n_full_a", "n_low_a", "p_full_a", "p_low_a"):
                self.tab[(k, float(r["temp_c"]), float(r["vdd"]))] = float(r[k])

    def at(self, k, t, v):
        def br(g, x):
            i = max(0, min(len(g) - 2, max(j for j in range(len(g)) if g[j] <= x + 1e-9)))
            return i, (x - g[i]) / (g[i + 1] - g[i])
        i, u = br(self.ts, t)
        j, w = br(self.vs, v)
        l = lambda a, b: math.log(self.tab[(k, self.ts[a], self.vs[b])])
        return math.exp((1 - u) * (1 - w) * l(i, j) + (1 - u) * w * l(i, j + 1) + u * (1 - w) * l(i + 1, j) + u * w * l(i + 1, j + 1))


FORMS = {
    "mean(full, low)": lambda g, t, v: ((g.at("n_full_a", t, v) + g.at("n_low_a", t, v)) / 2,
                                       (g.at("p_full_a", t, v) + g.at("p_low_a", t, v)) / 2),
    "full only": lambda g, t, v: (g.at("n_full_a", t, v), g.at("p_full_a", t, v)),
    "low only": lambda g, t, v: (g.at("n_low_a", t, v), g.at("p_low_a", t, v)),
    "geomean(full, low)": lambda g, t, v: (math.sqrt(g.at("n_full_a", t, v) * g.at("n_low_a", t, v)),
                                          math.sqrt(g.at("p_full_a", t, v) * g.at("p_low_a", t, v))),
}


def solve(rows2, basis):
    (a11, a12, y1), (a21, a22, y2) = [(*basis(r), 1 / r["f"]) for r in rows2]
    det = a11 * a22 - a12 * a21
    return (y1 * a22 - a12 * y2) / det, (a11 * y2 - a21 * y1) / det


def main(d):
    results = {}
    for pts_path in sorted(glob.glob(os.path.join(d, "*_points.csv"))):
        ring = os.path.basename(pts_path)[: -len("_points.csv")]
        g = Grid(read_csv(os.path.join(d, ring + "_networks.csv")))
        pts = [{"t": float(r["temp_c"]), "v": float(r["vdd"]), "f": float(r["f_sim_hz"])} for r in read_csv(pts_path)]
        for name, cur in FORMS.items():
            two = lambda r: (r["v"] / cur(g, r["t"], r["v"])[0], r["v"] / cur(g, r["t"], r["v"])[1])
            kn, kp = solve(pts[:2], two)
            errs = [1 / (kn * two(r)[0] + kp * two(r)[1]) / r["f"] - 1 for r in pts[2:]]
            results.setdefault(name, []).append((ring, kn, kp, errs))
        # One constant and a fixed delay instead of Kn, Kp: 1/f = K V (1/In + 1/Ip) + d0.
        one = lambda r: (r["v"] * (1 / FORMS["mean(full, low)"](g, r["t"], r["v"])[0] + 1 / FORMS["mean(full, low)"](g, r["t"], r["v"])[1]), 1.0)
        k, d0 = solve(pts[:2], one)
        results.setdefault("K (1/In + 1/Ip) + d0, mean currents", []).append(
            (ring, k, d0, [1 / (k * one(r)[0] + d0) / r["f"] - 1 for r in pts[2:]]))
    for name, rs in results.items():
        print(f"## {name}")
        allabs = []
        for ring, a, b, errs in rs:
            w = max(errs, key=abs)
            allabs += [abs(e) for e in errs]
            med = sorted(abs(e) for e in errs)[len(errs) // 2]
            print(f"{ring:28s} c1 {a:+.3e} c2 {b:+.3e} median {med*100:5.2f} % worst {w*100:+6.2f} %")
        allabs.sort()
        print(f"ALL: median {allabs[len(allabs)//2]*100:.2f} %, worst {allabs[-1]*100:.2f} %, rings past 5 %: "
              f"{sum(1 for _, _, _, e in rs if max(map(abs, e)) > 0.05)} of {len(rs)}\n")


if __name__ == "__main__":
    main(sys.argv[1])

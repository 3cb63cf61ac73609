#!/usr/bin/env python3
"""Time-step policies on kept NLDM decks: CPU and the change of every measure against a reference.

  obtra --keep-decks liberty --lib hd --cells o21ai_4 --grid shipped   (decks in out/decks)
  scripts/step_policy_study.py [-j N] --work DIR out/decks/*.sp
  (the runs' results are kept in DIR/results.json; a second call with the same DIR runs only the policies
  missing there and compares again)

Each deck is run by ngspice (-b -n) once per policy, with its points' `tran` lines and its
`.option reltol=... chgtol=... trtol=...` line rewritten:
  as_written  the deck as Obtra wrote it
  old         max step min(ramp/20, 2 ps), ngspice's default reltol, chgtol and trtol (Obtra
              before the step study: the truncation-error control off)
  half        the deck's max step / 2
  tenth       the deck's reltol / 10
  reference   the deck's max step / 4 and its reltol / 10 (at reltol 1e-6, a quarter of the step
              aborted 378 of 850 o21ai_4 measures with "Timestep too small")
and every policy is compared with the reference: delays and transitions relative to the larger of
the value and 5 ps, input charges relative, the energy per output cycle (supply less load, over
both windows) relative. Prints CPU per policy and worst and median per kind, with where.
This is a study tool (it wrote the numbers in src/charz/nldm.cc's comment); `obtra steps` is
the gated study of the product's own settings.
"""
import argparse
import concurrent.futures as cf
import json
import os
import re
import statistics
import subprocess

POLICIES = ["as_written", "old", "half", "tenth", "reference"]
PWL = re.compile(r"alter @vin\[pwl\] = \[ (.*) \]")
TRAN = re.compile(r"tran (\S+) (\S+) 0 (\S+)$")
OPTS = re.compile(r"\.option reltol=(\S+) chgtol=(\S+) trtol=(\S+)")


def rewrite(text, policy):
    out, ramp = [], None
    for line in text.split("\n"):
        m = OPTS.match(line)
        if m:
            reltol = float(m.group(1))
            if policy == "old":
                continue  # ngspice's defaults
            if policy == "tenth":
                line = f".option reltol={reltol / 10:g} chgtol={m.group(2)} trtol={m.group(3)}"
            if policy == "reference":
                line = f".option reltol={reltol / 10:g} chgtol={m.group(2)} trtol={m.group(3)}"
        m = PWL.match(line)
        if m:
            v = [float(x) for x in m.group(1).split()]
            ramp = min(v[4] - v[2], v[8] - v[6])
        m = TRAN.match(line)
        if m:
            tmax = float(m.group(3))
            tmax = {"old": min(ramp / 20, 2e-12), "half": tmax / 2, "reference": tmax / 4}.get(policy, tmax)
            line = f"tran {tmax:g} {m.group(2)} 0 {tmax:g}"
        out.append(line)
    return "\n".join(out)


def run(args):
    deck, policy, work = args
    path = os.path.join(work, policy + "_" + os.path.basename(deck))
    with open(deck) as f, open(path, "w") as g:
        g.write(rewrite(f.read(), policy))
    r = subprocess.run(["/usr/bin/time", "-f", "OBTRA_CPU %U %S", "ngspice", "-b", "-n", path],
                       capture_output=True, text=True)
    res, cur, cpu = {}, None, 0.0
    for line in (r.stdout + "\n" + r.stderr).split("\n"):
        m = re.match(r"OBTRA_POINT (\S+)", line)
        if m:
            cur = res.setdefault(m.group(1), {})
            continue
        m = re.match(r"OBTRA_CPU (\S+) (\S+)", line)
        if m:
            cpu = float(m.group(1)) + float(m.group(2))
            continue
        m = re.match(r"^(\w+)\s+=\s+(\S+)", line)
        if m and cur is not None:
            try:
                cur[m.group(1)] = float(m.group(2))
            except ValueError:
                pass
    return deck, policy, res, cpu


def facts(deck):
    """Per point: vdd, load, window ends (for the energy per cycle)."""
    out, cur = {}, None
    for line in open(deck):
        m = re.match(r'echo "OBTRA_POINT (\S+)"', line)
        if m:
            cur = out.setdefault(m.group(1), {})
            continue
        if cur is None:
            continue
        for key, pat in (("vdd", r"alter vdd dc=(\S+)"), ("load", r"alter cl (\S+)")):
            m = re.match(pat, line)
            if m:
                cur[key] = float(m.group(1))
        m = PWL.match(line)
        if m:
            v = [float(x) for x in m.group(1).split()]
            cur.update(t0=v[2], tfs=v[6])
        m = re.match(r"meas tran e_f integ i\(vdd\) from=\S+ to=(\S+)", line)
        if m:
            cur["tstop"] = float(m.group(1))
        m = re.match(r"meas tran dly_r .* targ v\(out\) val=\S+ (rise|fall)=1", line)
        if m:
            cur["out_rises_on_in_rise"] = m.group(1) == "rise"
    return out


def cycle_energy(v, f):
    """Supply energy per output cycle less the load's C V^2 (both windows, leakage removed), as
    charz/nldm.cc computes it: where the deck measures the cell's own current (x_*, supply less
    load), the window in which the output rises takes it and the load's charge as C x swing;
    otherwise (decks before that) the supply's whole charge."""
    vdd, c = f["vdd"], f["load"]
    w_r, w_f = f["tfs"] - f["t0"], f["tstop"] - f["tfs"]
    if "x_r" not in v:
        return -vdd * (v["e_r"] - v["iq_r"] * w_r) - vdd * (v["e_f"] - v["iq_f"] * w_f) - c * vdd * vdd
    rise_in_r = f["out_rises_on_in_rise"]
    swing_r, swing_f = abs(v["vo1_r"] - v["vo0_r"]), abs(v["vo1_f"] - v["vo1_r"])
    def edge(out_rises, e, iq, x, ix, w, swing):
        if not out_rises:
            return -vdd * (v[e] - v[iq] * w)
        return -vdd * (v[x] - v[ix] * w) + vdd * c * swing
    return (edge(rise_in_r, "e_r", "iq_r", "x_r", "ix_r", w_r, swing_r) +
            edge(not rise_in_r, "e_f", "iq_f", "x_f", "ix_f", w_f, swing_f) - c * vdd * vdd)


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("-j", type=int, default=os.cpu_count())
    ap.add_argument("--work", required=True)
    ap.add_argument("decks", nargs="+")
    a = ap.parse_args()
    os.makedirs(a.work, exist_ok=True)
    decks = [d for d in a.decks if open(d).readline().startswith("* Obtra NLDM deck")]
    jobs = [(d, p, a.work) for d in decks for p in POLICIES]
    res, cpu = {}, {p: 0.0 for p in POLICIES}
    saved = os.path.join(a.work, "results.json")
    if os.path.exists(saved):  # runs of the same decks in this work folder: only the policies they lack
        blob = json.load(open(saved))
        res = {tuple(k.split("\t")): v for k, v in blob["res"].items()}
        cpu.update(blob["cpu"])
        jobs = [j for j in jobs if (j[0], j[1]) not in res]
    with cf.ThreadPoolExecutor(a.j) as ex:
        for deck, policy, r, c in ex.map(run, jobs):
            res[(deck, policy)] = r
            cpu[policy] += c
    json.dump({"res": {"\t".join(k): v for k, v in res.items()}, "cpu": cpu}, open(saved, "w"))
    n = sum(len(res[(d, "reference")]) for d in decks)
    print(f"{len(decks)} decks, {n} points")
    for p in POLICIES:
        print(f"{p}: CPU {cpu[p]:.1f} s ({cpu[p] / n:.4f} s per point)")
    for p in POLICIES[:-1]:
        by = {}
        for d in decks:
            fa = facts(d)
            for pid, rv in res[(d, "reference")].items():
                pv = res[(d, p)].get(pid, {})
                for k in ("dly_r", "dly_f", "sl_r", "sl_f", "q_r", "q_f"):
                    kind = {"d": "delay", "s": "transition", "q": "input charge"}[k[0]]
                    if k not in pv or k not in rv:
                        by.setdefault("missing", []).append((1.0, f"{os.path.basename(d)} {pid} {k}"))
                        continue
                    floor = 5e-12 if kind != "input charge" else 0.0
                    den = max(abs(rv[k]), floor)
                    by.setdefault(kind, []).append(((pv[k] - rv[k]) / den if den else float("inf"),
                                                    f"{os.path.basename(d)[:8]} {pid} {k}"))
                try:
                    er, ep = cycle_energy(rv, fa[pid]), cycle_energy(pv, fa[pid])
                    by.setdefault("energy per cycle", []).append(((ep - er) / abs(er), f"{os.path.basename(d)[:8]} {pid}"))
                except KeyError:
                    by.setdefault("missing", []).append((1.0, f"{os.path.basename(d)} {pid} energy"))
        print(f"== {p} against the reference")
        for kind, es in by.items():
            w = max(es, key=lambda x: abs(x[0]))
            med = statistics.median(abs(e) for e, _ in es)
            print(f"  {kind:16s} n {len(es):5d}  median {med * 100:.3f} %  worst {w[0] * 100:+.3f} % at {w[1]}")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Two Liberty files of the same cells (Obtra's, written before and after a change) compared entry by
entry where their tables share an index point: per table kind, the worst and median relative change
(new - old) / |old|, with where. Times are also compared against the larger of |old| and 5 ps (as
`obtra steps` judges a change), and rise_power / fall_power as a share of the old energy per output
cycle (the two tables' sum at that point), since each crosses zero. pin capacitance, leakage_power
and cell_leakage_power relative.

  bench/lib_diff.py OLD.lib NEW.lib
"""
import re
import statistics
import sys

TABLE = re.compile(r'(cell_rise|cell_fall|rise_transition|fall_transition|rise_power|fall_power)\s*\("[^"]*"\)\s*\{(.*?)\}', re.S)
TIME_FLOOR_NS = 0.005  # 5 ps in the files' time unit (1ns)


def numbers(s):
    return [float(x) for x in re.findall(r'[-+0-9.eE]+', s)]


def parse(path):
    text = open(path).read()
    if 'time_unit : "1ns"' not in text and "time_unit : 1ns" not in text:
        sys.exit(f"lib_diff: {path}: time_unit is not 1ns")
    out = {}  # (cell, pin, group index, kind) -> {(i1, i2): value}
    scalars = {}
    for cm in re.finditer(r'\n    cell \("([^"]+)"\) \{(.*?)\n    \}', text, re.S):
        cell, body = cm.group(1), cm.group(2)
        m = re.search(r'cell_leakage_power\s*:\s*([-+0-9.eE]+)', body)
        if m:
            scalars[(cell, "cell_leakage_power")] = float(m.group(1))
        for k, lm in enumerate(re.finditer(r'leakage_power \(\) \{(.*?)\}', body, re.S)):
            w = re.search(r'when\s*:\s*"([^"]*)"', lm.group(1))
            v = re.search(r'value\s*:\s*([-+0-9.eE]+)', lm.group(1))
            scalars[(cell, "leakage_power when " + (w.group(1) if w else str(k)))] = float(v.group(1))
        for pm in re.finditer(r'\n        pin \("([^"]+)"\) \{(.*?)\n        \}', body, re.S):
            pin, pbody = pm.group(1), pm.group(2)
            for attr in ("capacitance", "rise_capacitance", "fall_capacitance"):
                m = re.search(r'\n            %s\s*:\s*([-+0-9.eE]+)' % attr, pbody)
                if m:
                    scalars[(cell, pin + " " + attr)] = float(m.group(1))
            groups = re.split(r'\n            (?=timing \(\)|internal_power \(\))', pbody)
            n = 0
            for g in groups:
                if not (g.startswith("timing ()") or g.startswith("internal_power ()")):
                    continue
                rp = re.search(r'related_pin\s*:\s*"([^"]*)"', g)
                wh = re.search(r'when\s*:\s*"([^"]*)"', g)
                tag = f'{pin} {g.split()[0]} {rp.group(1) if rp else ""}{" when " + wh.group(1) if wh else ""} #{n}'
                n += 1
                for tm in TABLE.finditer(g):
                    kind, tb = tm.group(1), tm.group(2)
                    i1 = numbers(re.search(r'index_1\("([^"]*)"\)', tb).group(1))
                    i2 = numbers(re.search(r'index_2\("([^"]*)"\)', tb).group(1))
                    vals = numbers(re.search(r'values\((.*?)\);', tb, re.S).group(1).replace("\\", " "))
                    if len(vals) != len(i1) * len(i2):
                        sys.exit(f"lib_diff: {path}: {cell} {tag} {kind}: {len(vals)} values for {len(i1)}x{len(i2)}")
                    out[(cell, tag, kind)] = {(round(a, 9), round(b, 9)): vals[r * len(i2) + c]
                                              for r, a in enumerate(i1) for c, b in enumerate(i2)}
    return out, scalars


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    old, old_s = parse(sys.argv[1])
    new, new_s = parse(sys.argv[2])
    by = {}
    missing = 0
    for key, ot in old.items():
        nt = new.get(key)
        if nt is None:
            missing += 1
            continue
        cell, tag, kind = key
        for pt, ov in ot.items():
            if pt not in nt:
                continue
            nv = nt[pt]
            where = f"{cell} {tag} {kind} slew {pt[0] * 1e3:.1f} ps load {pt[1] * 1e3:.2f} fF"
            if kind.endswith("power"):
                other = "fall_power" if kind == "rise_power" else "rise_power"
                cyc = ov + old[(cell, tag, other)][pt]
                by.setdefault("internal energy (share of cycle)", []).append(((nv - ov) / abs(cyc), where))
            else:
                group = "delay" if kind.startswith("cell_") else "transition"
                by.setdefault(group + " (relative)", []).append(((nv - ov) / abs(ov), where))
                by.setdefault(group + " (against max(|t|, 5 ps))", []).append(
                    ((nv - ov) / max(abs(ov), TIME_FLOOR_NS), where))
    for key, ov in old_s.items():
        if key not in new_s:
            missing += 1
            continue
        kind = "leakage" if "leakage" in key[1] else "pin capacitance"
        by.setdefault(kind, []).append(((new_s[key] - ov) / abs(ov), f"{key[0]} {key[1]}"))
    print(f"{sys.argv[1]} -> {sys.argv[2]}: {len(old)} tables, {missing} tables or attributes of the old file not in the new")
    print("| kind | n | median | worst | worst at |\n|---|---|---|---|---|")
    for kind, es in by.items():
        w = max(es, key=lambda x: abs(x[0]))
        print(f"| {kind} | {len(es)} | {statistics.median(abs(e) for e, _ in es) * 100:.2f} % | {w[0] * 100:+.2f} % | {w[1]} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())

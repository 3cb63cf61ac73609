#!/bin/bash
# Obtra vs one-process-per-point: one single-point ngspice deck of hd inv_1, then `obtra liberty`
# for hd inv_1 (49 points, both edges each) with an empty cache, then again warm. Prints the ratio
# obtra / single point (target <= 2.0 on 8 cores), ngspice runs, hit rate and peak worker RSS.
set -euo pipefail
cd "$(dirname "$0")/.."
OBTRA=${OBTRA:-build/obtra}
work=$(mktemp -d /tmp/obtra-bench.XXXXXX)
export OBTRA_CACHE=$work/cache
now() { date +%s.%N; }

# Cold obtra run; decks kept so that one of them gives the single-point deck.
t0=$(now)
(cd "$work" && "$OLDPWD/$OBTRA" -q --keep-decks liberty --lib hd --cells inv_1 --out "$work/inv_1.lib" \
  --report "$work/inv_1.md" >/dev/null 2>"$work/cold.err")
t1=$(now)
deck=$(ls "$work"/out/decks/*.sp | head -1)
# Keep the deck's first point only: drop the control lines from the second "* point" on.
awk 'BEGIN{n=0} /^\* point /{n++} n>=2 && !/^echo "OBTRA_END"|^quit|^\.endc|^\.end$/{next} {print}' "$deck" > "$work/single.sp"
s0=$(now)
ngspice -b "$work/single.sp" > "$work/single.log" 2>&1
s1=$(now)
grep -q "^dly_r" "$work/single.log" || { echo "bench: single-point deck failed, see $work/single.log" >&2; exit 1; }
(cd "$work" && "$OLDPWD/$OBTRA" -q liberty --lib hd --cells inv_1 --out "$work/inv_1.lib" \
  --report "$work/inv_1.md" >/dev/null 2>"$work/warm.err")
python3 - "$t0" "$t1" "$s0" "$s1" "$work" <<'PY'
import sys, re
t0, t1, s0, s1 = map(float, sys.argv[1:5]); work = sys.argv[5]
cold = open(work + "/cold.err").read(); warm = open(work + "/warm.err").read()
single = s1 - s0; obtra = t1 - t0
print(f"single-point ngspice deck (hd inv_1):  {single:.2f} s")
print(f"obtra liberty hd inv_1, empty cache:   {obtra:.2f} s  ({cold.strip()})")
print(f"ratio obtra / single point:            {obtra / single:.2f}  (target <= 2.0 on 8 cores; "
      f"one process per point would be about 49)")
m = re.search(r"(\d+) points simulated, (\d+) cache hits", warm)
sim, hits = int(m.group(1)), int(m.group(2))
print(f"second run: {hits} cache hits of {sim + hits} points ({100.0 * hits / (sim + hits):.0f} %), {warm.strip()}")
PY
rm -rf "$work"

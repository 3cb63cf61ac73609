#!/bin/bash
# Obtra against one-process-per-point characterisation, as ratios measured in one run.
#   bench/speed.sh            hd inv_1 (shipped 7x7 grid and the default adaptive grid), cold and
#                             warm, against one single-point deck loading the kit's whole library;
#                             the model load per process (whole library vs section, per corner);
#                             the hd twin library at tt 25 C 1.8 V, cold and warm
#   bench/speed.sh --check    also `obtra check` (the CI set) on all cores and on 2 (taskset -c 0,1,
#                             -j 2), and `obtra check --full` on all cores
# Every obtra run starts on an empty cache of its own; times are wall seconds of this run.
set -euo pipefail
cd "$(dirname "$0")/.."
OBTRA=$(realpath "${OBTRA:-build/obtra}")
: "${PDK_ROOT:?PDK_ROOT must name the folder holding sky130A}"
with_check=0
[ "${1:-}" = "--check" ] && with_check=1
work=$(mktemp -d "${TMPDIR:-/tmp}/obtra-bench.XXXXXX")
trap '[ -n "${KEEP:-}" ] || rm -rf "$work"' EXIT
cores=$(nproc)
lib="$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"

# time_of NAME CMD...: wall seconds and peak RSS (kB) of CMD into $work/NAME.time; its stderr to NAME.err.
time_of() {
  local name=$1; shift
  /usr/bin/time -f "%e %M" -o "$work/$name.time" "$@" > "$work/$name.out" 2> "$work/$name.err" ||
    { tail -5 "$work/$name.err" >&2; echo "bench: $name failed" >&2; exit 1; }
}
secs() { cut -d' ' -f1 "$work/$1.time"; }
rss_mb() { echo $(( $(cut -d' ' -f2 "$work/$1.time") / 1024 )); }
stats() { grep '^ngspice:' "$work/$1.err" | tail -1; }

inv1() {  # inv1 NAME GRID [extra obtra options]
  local name=$1 grid=$2; shift 2
  time_of "$name" env OBTRA_CACHE="$work/cache_$grid" "$OBTRA" -q "$@" liberty --lib hd --cells inv_1 \
    --grid "$grid" --out "$work/$name.lib" --report "$work/$name.md"
}

# hd inv_1 cold on both grids; decks kept once to make the single-point deck from.
(cd "$work" && inv1 shipped_cold shipped --keep-decks)
(cd "$work" && inv1 fine_cold fine)
(cd "$work" && inv1 shipped_warm shipped)
(cd "$work" && inv1 fine_warm fine)
deck=$(grep -l "^meas tran dly_r" "$work"/out/decks/*.sp | head -1)
# The deck's first point alone, loading the kit's whole library as one-process-per-point tools do.
awk -v lib="$lib" 'BEGIN{n=0}
  /^\.lib / { print ".lib \"" lib "\" " $3; next }
  /^\* point /{n++} n>=2 && !/^echo "OBTRA_END"|^quit|^\.endc|^\.end$/{next} {print}' "$deck" > "$work/single.sp"
time_of single ngspice -b -n "$work/single.sp"
grep -q "^dly_r" "$work/single.out" || { echo "bench: single-point deck failed, see $work/single.out" >&2; exit 1; }

# Model load per process: an operating point of one nfet, whole library vs the section file.
load_row() {  # load_row SET CORNER
  local set=$1 corner=$2 whole="$PDK_ROOT/sky130A/libs.tech/$1/sky130.lib.spice"
  local sec="$work/${set}_$corner.spice"
  sed -n "/^\.lib $corner\$/,/^\.endl $corner\$/p" "$whole" |
    sed -E "s#^\.include \"?([^\"]*)\"?#.include \"$(dirname "$whole")/\1\"#" > "$sec"
  for which in whole sec; do
    local f=$whole; [ $which = sec ] && f=$sec
    printf '* load\n.lib "%s" %s\nX1 d g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15\nVd d 0 1.8\nVg g 0 1.8\n.control\nset num_threads=1\nop\nprint i(Vd)\n.endc\n.end\n' \
      "$f" "$corner" > "$work/load_$which.sp"
    time_of "load_${set}_${corner}_$which" ngspice -b -n "$work/load_$which.sp"
  done
  cmp -s <(grep 'i(vd)' "$work/load_${set}_${corner}_whole.out") <(grep 'i(vd)' "$work/load_${set}_${corner}_sec.out") ||
    { echo "bench: $set $corner: section and whole library differ" >&2; exit 1; }
  printf '| %s | %s | %.2f s, %d MB | %.2f s, %d MB | %.1fx |\n' "$set" "$corner" \
    "$(secs load_${set}_${corner}_whole)" "$(rss_mb load_${set}_${corner}_whole)" \
    "$(secs load_${set}_${corner}_sec)" "$(rss_mb load_${set}_${corner}_sec)" \
    "$(echo "$(secs load_${set}_${corner}_whole) / $(secs load_${set}_${corner}_sec)" | bc -l)"
}

# The hd twin library, cold and warm.
(cd "$work" && time_of twins_cold env OBTRA_CACHE="$work/cache_twins" "$OBTRA" -q liberty --lib hd --cells twins \
  --out "$work/twins.lib" --report "$work/twins.md")
(cd "$work" && time_of twins_warm env OBTRA_CACHE="$work/cache_twins" "$OBTRA" -q liberty --lib hd --cells twins \
  --out "$work/twins.lib" --report "$work/twins.md")

single=$(secs single)
ratio() { echo "$(secs "$1") / $single" | bc -l; }
echo "## Obtra speed, $(date -u +%Y-%m-%d), $cores cores, $(ngspice -v 2>&1 | grep -o 'ngspice-[0-9]*' | head -1)"
echo
printf 'Single-point deck (hd inv_1, both edges, the kit'"'"'s whole library): %.2f s, %d MB\n\n' "$single" "$(rss_mb single)"
echo "| run | wall | ratio to the single-point deck | obtra RSS | ngspice |"
echo "|---|---|---|---|---|"
for r in shipped_cold shipped_warm fine_cold fine_warm twins_cold twins_warm; do
  printf '| %s | %.2f s | %.2f | %d MB | %s |\n' "$r" "$(secs $r)" "$(ratio $r)" "$(rss_mb $r)" "$(stats $r | sed 's/^ngspice: //')"
done
echo
echo "Model load per ngspice process (one nfet operating point):"
echo
echo "| model set | corner | whole sky130.lib.spice | section file | speed-up |"
echo "|---|---|---|---|---|"
for c in tt ss ff sf fs; do load_row combined $c; done
load_row ngspice tt

if [ $with_check = 1 ]; then
  echo
  echo "| obtra check | wall | ngspice |"
  echo "|---|---|---|"
  (cd "$work" && time_of check_all env OBTRA_CACHE="$work/cache_check_all" "$OBTRA" -q check --out "$work/check_all")
  printf '| %d cores | %.0f s | %s |\n' "$cores" "$(secs check_all)" "$(stats check_all | sed 's/^ngspice: //')"
  (cd "$work" && time_of check_2 env OBTRA_CACHE="$work/cache_check_2" taskset -c 0,1 "$OBTRA" -q -j 2 check --out "$work/check_2")
  printf '| 2 cores (taskset -c 0,1, -j 2) | %.0f s | %s |\n' "$(secs check_2)" "$(stats check_2 | sed 's/^ngspice: //')"
  (cd "$work" && time_of check_full env OBTRA_CACHE="$work/cache_check_full" "$OBTRA" -q check --full --out "$work/check_full")
  printf '| --full, %d cores | %.0f s | %s |\n' "$cores" "$(secs check_full)" "$(stats check_full | sed 's/^ngspice: //')"
fi

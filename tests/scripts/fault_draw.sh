#!/bin/bash
# The fault draw (issue 26): K faults drawn from a seed by obtra_fault, each applied to a copy of a
# baseline library (or of a kit cell's netlist) and judged by `obtra verify`. A score, not a CI gate:
# the script exits 0 whatever the share caught, and non-zero only when it could not run (a missing
# tool, a baseline that could not be built, a clean baseline that fails `obtra verify`).
#
#   fault_draw.sh --seed N --count K [--obtra BIN] [--fault BIN] [--judge BIN] [-j J] [--work DIR]
#
# Baselines: obtra liberty --lib hd and --lib hdll, --cells inv_1,nand2_1, the fine grid, at tt
# 47 C 1.71 V, a condition the kit ships no Liberty for, so `obtra liberty` does not gate the cells
# against the kit's tables and a faulty netlist still yields a file. Each clean baseline must pass
# `obtra verify` first. Then `obtra_fault draw` draws the faults, and each is applied to a copy:
#   netlist faults  obtra_fault netlist writes the cell's netlist with one FET's W or L scaled;
#                   obtra liberty --cell-netlist CELL=FILE characterises it (same cells, condition
#                   and grid as the baseline) and obtra verify checks its output
#   Liberty faults  obtra_fault liberty edits a copy of the baseline; obtra verify checks the copy
# A fault is caught when obtra verify ended by its gates (exit status 1, its --gate-results file
# present and well formed) and a gate instance failed (verdict fail or listed_grew) with an empty
# message column and its gated statistic past its bound: |value| > bound, value > bound for a count
# (fault_judge, tests/faults/judge.hh, decides; every gate of obtra verify gates the worst, so value
# is the worst). A crash, another exit status, a missing or garbled results file, a simulator error, a
# sample that could not be judged, or exit 0 beside a failing instance is no catch: `error: ...`.
#
# Output (stdout): a header, one tab-separated line per fault (id, family, lib, cell, item, factor,
# outcome, value: for a catch the failing instance most past its bound, its worst, bound and where;
# for a survivor the instance nearest its bound), then `caught C of K (P %)`. Progress on stderr.
# Everything lies in one run folder under --work (default a fresh mktemp folder); the ngspice cache
# is $OBTRA_CACHE when set, else <run folder>/cache, shared by every run of the draw.
set -uo pipefail
here="$(cd "$(dirname "$0")" && pwd)"
src="$(cd "$here/../.." && pwd)"
seed="" count="" obtra="$src/build/obtra" fault="$src/build/obtra_fault" fjudge="$src/build/fault_judge"
jobs="$(nproc)" work=""
usage="usage: fault_draw.sh --seed N --count K [--obtra BIN] [--fault BIN] [--judge BIN] [-j J] [--work DIR]"
while [ $# -gt 0 ]; do
  case "$1" in
    --seed) seed="${2:-}"; shift 2 ;;
    --count) count="${2:-}"; shift 2 ;;
    --obtra) obtra="${2:-}"; shift 2 ;;
    --fault) fault="${2:-}"; shift 2 ;;
    --judge) fjudge="${2:-}"; shift 2 ;;
    -j) jobs="${2:-}"; shift 2 ;;
    --work) work="${2:-}"; shift 2 ;;
    -h | --help) echo "$usage"; exit 0 ;;
    *) echo "fault_draw.sh: unknown argument $1; $usage" >&2; exit 2 ;;
  esac
done
die() { echo "fault_draw.sh: $*" >&2; exit 2; }
[[ "$seed" =~ ^[0-9]+$ ]] || die "--seed N is required (a non-negative integer); $usage"
[[ "$count" =~ ^[1-9][0-9]*$ ]] || die "--count K is required (a positive integer); $usage"
[[ "$jobs" =~ ^[1-9][0-9]*$ ]] || die "-j J: a positive integer"
[ -x "$obtra" ] || die "no obtra executable at '$obtra' (--obtra BIN)"
[ -x "$fault" ] || die "no obtra_fault executable at '$fault' (--fault BIN; the CMake target obtra_fault)"
[ -x "$fjudge" ] || die "no fault_judge executable at '$fjudge' (--judge BIN; the CMake target fault_judge)"
[ -n "${PDK_ROOT:-}" ] || die "PDK_ROOT is not set (sky130A, sky130_fd_sc_hd and sky130_fd_sc_hdll)"
"$obtra" verify --help > /dev/null 2>&1 || die "$obtra has no verify subcommand"
obtra="$(cd "$(dirname "$obtra")" && pwd)/$(basename "$obtra")"
fault="$(cd "$(dirname "$fault")" && pwd)/$(basename "$fault")"
fjudge="$(cd "$(dirname "$fjudge")" && pwd)/$(basename "$fjudge")"

[ -n "$work" ] || work="$(mktemp -d "${TMPDIR:-/tmp}/obtra-fault-draw.XXXXXX")"
mkdir -p "$work" || die "cannot create $work"
run="$(mktemp -d "$work/draw_seed${seed}_count${count}.XXXXXX")" || die "cannot create a run folder in $work"
export OBTRA_CACHE="${OBTRA_CACHE:-$run/cache}"
mkdir -p "$run/base" "$run/faults"

cells="inv_1,nand2_1"
cond=(--corner tt --temp 47 --vdd 1.71 --grid fine)
commit="$(git -C "$src" rev-parse --short HEAD 2>/dev/null || echo unknown)"
dirty="$(git -C "$src" status --porcelain --untracked-files=no 2>/dev/null | head -1)"
progress() { echo "fault_draw: $*" >&2; }
lastline() { grep -v '^[[:space:]]*$' "$1" 2>/dev/null | tail -1 | tr '\t' ' ' | cut -c1-300; }

# judge STATUS RESULTS LOG -> "outcome<TAB>value" (outcome: caught, survived, error: ...), by
# fault_judge with no named instance (tests/faults/judge.hh): the instance most past its bound, or
# for a survivor the one nearest its bound.
judge() {
  local st="$1" res="$2" log="$3" line rc
  line="$("$fjudge" --results "$res" --status "$st")"; rc=$?
  case $rc in
    0) printf 'caught\t%s\n' "${line#caught: }" ;;
    3) printf 'survived\t%s\n' "${line#survived: }" ;;
    *) printf 'error: %s (%s)\t-\n' "${line#not judged: }" "$(lastline "$log")" ;;
  esac
}

# The clean baselines, each verified.
for lib in hd hdll; do
  progress "baseline $lib: obtra liberty --lib $lib --cells $cells ${cond[*]}"
  "$obtra" -q -j "$jobs" liberty --lib "$lib" --cells "$cells" "${cond[@]}" --out "$run/base/$lib.lib" \
    --report "$run/base/$lib.md" < /dev/null > "$run/base/$lib.liberty.log" 2>&1 ||
    { echo "fault_draw.sh: the $lib baseline could not be built: $(lastline "$run/base/$lib.liberty.log") (log $run/base/$lib.liberty.log)" >&2; exit 1; }
  progress "baseline $lib: obtra verify"
  "$obtra" -q -j "$jobs" --gate-results "$run/base/$lib.verify.tsv" verify "$run/base/$lib.lib" \
    --report "$run/base/$lib.verify.md" < /dev/null > "$run/base/$lib.verify.log" 2>&1
  st=$?
  if [ "$st" != 0 ] || [ ! -f "$run/base/$lib.verify.tsv" ]; then
    echo "fault_draw.sh: the clean $lib baseline does not pass obtra verify (exit status $st): $(lastline "$run/base/$lib.verify.log") (log $run/base/$lib.verify.log)" >&2
    exit 1
  fi
done

progress "drawing $count faults, seed $seed"
"$fault" draw --seed "$seed" --count "$count" --lib "hd=$run/base/hd.lib" --lib "hdll=$run/base/hdll.lib" \
  --out-dir "$run/faults" > "$run/draw.tsv" 2> "$run/draw.err" ||
  { echo "fault_draw.sh: obtra_fault draw failed: $(lastline "$run/draw.err")" >&2; exit 1; }

echo "# fault draw: seed $seed, count $count, commit $commit${dirty:+ (with uncommitted changes)}, run folder $run"
echo "# baselines: obtra liberty --lib hd|hdll --cells $cells ${cond[*]}; both pass obtra verify"
printf 'id\tfamily\tlib\tcell\titem\tfactor\toutcome\tvalue\n'
caught=0 total=0
results="$run/results.tsv"
printf 'id\tfamily\tlib\tcell\titem\tfactor\toutcome\tvalue\targs\n' > "$results"
while IFS=$'\t' read -r -u 3 id family lib cell item factor args; do
  total=$((total + 1))
  d="$run/faults"
  log="$d/$id.log" res="$d/$id.verify.tsv"
  : > "$log"
  read -r -a fargs <<< "$args"
  progress "$id $family $lib $cell $item x$factor"
  verdict=""
  if ! "$fault" "${fargs[@]}" < /dev/null >> "$log" 2>&1; then
    verdict="$(printf 'error: obtra_fault did not apply it: %s\t-' "$(lastline "$log")")"
  elif [ "$family" = netlist ]; then
    spice=""
    for ((k = 0; k < ${#fargs[@]}; k++)); do [ "${fargs[$k]}" = --out ] && spice="${fargs[$((k + 1))]}"; done
    target="$d/$id.lib"
    "$obtra" -q -j "$jobs" liberty --lib "$lib" --cells "$cells" "${cond[@]}" --cell-netlist "$cell=$spice" \
      --out "$target" --report "$d/$id.md" < /dev/null >> "$log" 2>&1
    st=$?
    [ "$st" = 0 ] || verdict="$(printf 'error: obtra liberty --cell-netlist exited %s: %s\t-' "$st" "$(lastline "$log")")"
  else
    target="${fargs[2]}"
  fi
  if [ -z "$verdict" ]; then
    "$obtra" -q -j "$jobs" --gate-results "$res" verify "$target" --report "$d/$id.verify.md" < /dev/null >> "$log" 2>&1
    verdict="$(judge "$?" "$res" "$log")"
  fi
  outcome="${verdict%%$'\t'*}"
  [ "$outcome" = caught ] && caught=$((caught + 1))
  printf '%s\t%s\t%s\t%s\t%s\t%s\t%s\n' "$id" "$family" "$lib" "$cell" "$item" "$factor" "$verdict"
  printf '%s\t%s\t%s\t%s\t%s\t%s\t%s\t%s\n' "$id" "$family" "$lib" "$cell" "$item" "$factor" "$verdict" "$args" >> "$results"
done 3< "$run/draw.tsv"
[ "$total" = "$count" ] || { echo "fault_draw.sh: the draw listed $total faults, not $count" >&2; exit 1; }
echo "caught $caught of $total ($(awk -v c="$caught" -v t="$total" 'BEGIN { printf "%.0f", 100 * c / t }') %)"
progress "results in $results"
exit 0

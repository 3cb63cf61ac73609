#!/bin/bash
# The fault draw (issue 26): K faults drawn from a seed by obtra_fault, each applied to a copy of a
# baseline library (or of a kit cell's netlist) and judged by `obtra verify`. A score, not a CI gate:
# the script exits 0 whatever the share caught, and non-zero only when it could not run (a missing
# tool, a baseline that could not be built, a clean baseline that fails `obtra verify`).
#
#   fault_draw.sh --seed N --count K [--obtra BIN] [--fault BIN] [-j J] [--work DIR]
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
# (the rule of tests/faults/judge.hh; every gate of obtra verify gates the worst, so value is the
# worst). A crash, another exit status, a missing or garbled results file, a simulator error, a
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
seed="" count="" obtra="$src/build/obtra" fault="$src/build/obtra_fault" jobs="$(nproc)" work=""
usage="usage: fault_draw.sh --seed N --count K [--obtra BIN] [--fault BIN] [-j J] [--work DIR]"
while [ $# -gt 0 ]; do
  case "$1" in
    --seed) seed="${2:-}"; shift 2 ;;
    --count) count="${2:-}"; shift 2 ;;
    --obtra) obtra="${2:-}"; shift 2 ;;
    --fault) fault="${2:-}"; shift 2 ;;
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
[ -n "${PDK_ROOT:-}" ] || die "PDK_ROOT is not set (sky130A, sky130_fd_sc_hd and sky130_fd_sc_hdll)"
"$obtra" verify --help > /dev/null 2>&1 || die "$obtra has no verify subcommand"
obtra="$(cd "$(dirname "$obtra")" && pwd)/$(basename "$obtra")"
fault="$(cd "$(dirname "$fault")" && pwd)/$(basename "$fault")"
gates="${OBTRA_GATES:-$src/tests/gates.tsv}"
[ -f "$gates" ] || die "no gate table $gates"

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

# judge STATUS RESULTS LOG -> "outcome<TAB>value" (outcome: caught, survived, error: ...)
judge() {
  local st="$1" res="$2" log="$3"
  if [ "$st" != 0 ] && [ "$st" != 1 ]; then
    printf 'error: obtra verify exit status %s (a crash, a signal or a tool error, not a gate): %s\t-\n' "$st" "$(lastline "$log")"
    return
  fi
  if [ ! -f "$res" ]; then
    printf 'error: obtra verify exited %s and wrote no gate-results file: %s\t-\n' "$st" "$(lastline "$log")"
    return
  fi
  awk -F'\t' -v st="$st" -v gates="$gates" '
    BEGIN {
      while ((getline line < gates) > 0) {
        if (line ~ /^#/) continue
        split(line, g, "\t"); unit[g[1]] = g[3]; stat[g[1]] = g[4]
      }
    }
    function show(v, gate) { return unit[gate] == "relative" ? sprintf("%+.2f %%", 100 * v) : sprintf("%g", v) }
    # The gated statistic: a worst with where, or a median beside its worst.
    function val(v, w, where, gate) {
      if (stat[gate] == "median") return sprintf("median %s (worst %s at %s)", show(v, gate), show(w, gate), where)
      return sprintf("worst %s at %s", show(w, gate), where)
    }
    function bnd(v, gate) { return unit[gate] == "relative" ? sprintf("%g %%", 100 * v) : sprintf("%g", v) }
    function ratio(w, b, side) {
      if (w == "nan" || w == "") return -1
      if (side == "upper") return b > 0 ? w / b : (w > b ? 1e300 : 0)
      w = w < 0 ? -w : w
      return b > 0 ? w / b : (w > 0 ? 1e300 : 0)
    }
    function past(w, b, side) {
      if (w == "nan" || w == "") return 0
      if (side == "upper") return w + 0 > b + 0
      return (w < 0 ? -w : w) > b + 0
    }
    /^#/ { next }
    !header {
      if ($1 != "instance" || $2 != "gate" || $3 != "verdict" || $5 != "worst" || $7 != "bound" || $8 != "side" || $11 != "message") { garbled = "not the gate-results header"; exit }
      header = 1
      next
    }
    NF != 11 { garbled = sprintf("line %d has %d fields", NR, NF); exit }
    {
      n++
      failing = ($3 == "fail" || $3 == "listed_grew")
      nf += failing
      if (failing && $11 == "" && past($4, $7, $8)) {
        nc++
        r = ratio($4, $7, $8)
        if (r > best) { best = r; caught = sprintf("%s %s (bound %s, %s)", $1, val($4, $5, $10, $2), bnd($7, $2), $8) }
      } else if (failing && $11 != "") {
        if (unjudged == "") unjudged = $1 ": " $11
      } else if (!failing) {
        r = ratio($4, $7, $8)
        if (r >= nearest) { nearest = r; near = sprintf("nearest: %s %s (bound %s)", $1, val($4, $5, $10, $2), bnd($7, $2)) }
      }
    }
    END {
      if (garbled != "") { printf "error: gate-results file: %s\t-\n", garbled; exit }
      if (!header) { printf "error: gate-results file has no header\t-\n"; exit }
      if (n == 0) { printf "error: gate-results file holds no gate result\t-\n"; exit }
      if (st == 1 && nc > 0) { more = nc > 1 ? sprintf(" (%d instances failed past their bound)", nc) : ""; printf "caught\t%s%s\n", caught, more; exit }
      if (unjudged != "") { printf "error: a sample could not be judged: %s\t-\n", unjudged; exit }
      if (st == 0 && nf > 0) { printf "error: obtra verify exited 0 beside a failing gate instance\t-\n"; exit }
      if (st == 0) { printf "survived\t%s\n", near == "" ? "every instance passes" : near; exit }
      printf "error: obtra verify exited 1 with no gate failing past its bound\t-\n"
    }' "$res"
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

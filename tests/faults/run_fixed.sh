#!/bin/bash
# The fixed list of planted faults (tests/faults/fixed.tsv), the same on every run: each fault is
# applied to a copy (a patch to a copy of the source tree, built with ccache; or an edit of a copy
# of a Liberty or netlist file by obtra_fault), the command that must catch it runs with
# --gate-results, and fault_judge decides: caught only when the gate instance the row names failed
# by a value past its bound in a run that ended by its gates. The same command on the clean tree or
# file must pass that instance first. A fault that survives passes this run only when
# tests/not_yet_met.tsv lists it (id fault/<row id>, by tests/faults/run_fixed.sh); a listed fault
# that is now caught, a clean run that does not pass, a crash or an unreadable result fails it.
#
#   run_fixed.sh --obtra BIN --fault BIN --judge BIN [--list F] [--only ID[,ID]] [--work DIR]
#                [--tree DIR] [--not-yet-met F] [-j N]
# --tree: where the patched copy of the source tree and its build live (default <work>/tree); runs
# that share it (one at a time) rebuild only what differs.
#
# fixed.tsv columns: id, kind (patch | liberty | netlist), lib, cell, apply, clean, run, expect, fault.
#   apply  patch: the patch file, beside the list; liberty and netlist: obtra_fault's arguments
#   clean  obtra commands (" ; " between them) on the product and the clean files; the last one's
#          gate results must pass `expect`
#   run    the same on the faulty copy (for a patch: run by the patched build); the last one's gate
#          results must fail `expect` past its bound
#   {W} in apply, clean and run stands for the row's own folder. Fields are tab-separated and never
#   empty; arguments are split at spaces (no quoting).
set -uo pipefail
here="$(cd "$(dirname "$0")" && pwd)"
src="$(cd "$here/../.." && pwd)"
list="$here/fixed.tsv"
nym="$src/tests/not_yet_met.tsv"
obtra="" fault="" judge="" only="" work="" tree="" jobs="$(nproc)"
while [ $# -gt 0 ]; do
  case "$1" in
    --obtra) obtra="$2"; shift 2 ;;
    --fault) fault="$2"; shift 2 ;;
    --judge) judge="$2"; shift 2 ;;
    --list) list="$2"; shift 2 ;;
    --not-yet-met) nym="$2"; shift 2 ;;
    --only) only="$2"; shift 2 ;;
    --work) work="$2"; shift 2 ;;
    --tree) tree="$2"; shift 2 ;;
    -j) jobs="$2"; shift 2 ;;
    *) echo "run_fixed.sh: unknown argument $1" >&2; exit 2 ;;
  esac
done
for t in "$obtra" "$fault" "$judge"; do
  [ -n "$t" ] && [ -x "$t" ] || { echo "run_fixed.sh: --obtra, --fault and --judge must name executables (got '$t')" >&2; exit 2; }
done
[ -f "$list" ] || { echo "run_fixed.sh: no fault list $list" >&2; exit 2; }
listdir="$(cd "$(dirname "$list")" && pwd)"  # a patch is named relative to its list
[ -f "$nym" ] || { echo "run_fixed.sh: no not-yet-met list $nym" >&2; exit 2; }
for t in patch rsync cmake; do command -v $t >/dev/null || { echo "run_fixed.sh: $t not found (scripts/deps.sh installs it)" >&2; exit 2; }; done
[ -n "$work" ] || work="$(mktemp -d "${TMPDIR:-/tmp}/obtra-faults.XXXXXX")"
mkdir -p "$work"
obtra="$(cd "$(dirname "$obtra")" && pwd)/$(basename "$obtra")"
fault="$(cd "$(dirname "$fault")" && pwd)/$(basename "$fault")"
judge="$(cd "$(dirname "$judge")" && pwd)/$(basename "$judge")"

# The patched copy: one source folder and one build folder for every patch, so that make rebuilds
# only the unit a patch changes (and the unit the previous patch changed, restored), and ccache
# serves every other unit from the main build's compiles. CMakeLists.txt runs ccache with base_dir
# at the source tree, so a unit's cache key holds its paths relative to its build folder; the copy's
# build folder therefore lies where the main build's does in its tree (build/ -> <tree>/src/build).
# The main build is the folder of --obtra when it holds a CMakeCache.txt and lies inside the tree;
# otherwise the copy builds in <tree>/build and ccache serves it nothing the main build compiled.
# Measured with ccache 4.11.2, cmake 3.31.6, an emptied private CCACHE_DIR, 4 cores (-j 4): after a
# clean `cmake --build build -j 4`, build_patched() for lut_current_x1000.patch, then for
# celsius_for_kelvin.patch, on a fresh <tree>. Before: 11 compiles, 0 hits (78 s), then 2 compiles,
# 0 hits (39 s). Now: 2 compiles, 9 hits (24 s), then 1 compile, 1 hit (38 s). Compiled: the unity
# unit holding src/dev/lut.cc and src/util/source_dir.cc (OBTRA_SOURCE_DIR is the copy's own path),
# then the unit holding src/fit/tsense.cc. With base_dir but the copy built in <tree>/build (other
# relative paths): 11 compiles, 0 hits, as before.
[ -n "$tree" ] || tree="$work/tree"
copy_src="$tree/src" copy_build="$tree/build" main_rel=""
main_build="$(cd "$(dirname "$obtra")" && pwd -P)" src_real="$(cd "$src" && pwd -P)"
if [ -f "$main_build/CMakeCache.txt" ]; then
  case "$main_build" in "$src_real"/?*) main_rel="${main_build#"$src_real"/}" copy_build="$copy_src/$main_rel" ;; esac
fi
# A build of the copy in the former place (<tree>/build) is of no further use.
[ "$copy_build" = "$tree/build" ] || [ ! -f "$tree/build/CMakeCache.txt" ] || rm -rf "$tree/build"
build_patched() {  # $1 patch file; prints the log's tail on failure
  mkdir -p "$copy_src" "$copy_build"
  # Content compared, times not kept: a file restored from the previous patch gets a new time, so
  # make rebuilds its unit (from ccache).
  # The main build folder is left out of the copy, and the copy's own build folder is kept.
  rsync -r -l --checksum --delete --exclude '/build*' --exclude '/out' --exclude '/.git' \
    ${main_rel:+--exclude "/$main_rel/"} "$src/" "$copy_src/" || return 1
  head -1 "$1" | grep -q '^DELIBERATE TEST BUG' || { echo "$1 does not open with 'DELIBERATE TEST BUG'"; return 1; }
  (cd "$copy_src" && patch -p1 --batch --forward --quiet < "$1") > "$tree/patch.log" 2>&1 ||
    { cat "$tree/patch.log"; return 1; }
  { cmake -S "$copy_src" -B "$copy_build" -DCMAKE_BUILD_TYPE=Release &&
      cmake --build "$copy_build" --target obtra -j "$jobs"; } > "$tree/build.log" 2>&1 ||
    { tail -20 "$tree/build.log"; return 1; }
}

# Run " ; "-separated obtra commands with BIN; the last with --gate-results $3. Returns the last
# command's exit status (an earlier command's failure: 90 + that status, never 1).
run_cmds() {  # $1 bin, $2 commands, $3 results file, $4 log
  local bin="$1" cmds="$2" res="$3" log="$4" n i st
  IFS=$'\n' read -r -d '' -a parts < <(printf '%s' "$cmds" | sed 's/ ; /\n/g'; printf '\0')
  n=${#parts[@]}
  : > "$log"
  for ((i = 0; i < n; i++)); do
    read -r -a args <<< "${parts[$i]}"
    if ((i < n - 1)); then
      "$bin" -q -j "$jobs" "${args[@]}" < /dev/null >> "$log" 2>&1; st=$?
      ((st == 0)) || { echo "command $((i + 1)) of $n exited $st: ${parts[$i]}" >> "$log"; return $((90 + st)); }
    else
      "$bin" -q -j "$jobs" --gate-results "$res" "${args[@]}" < /dev/null >> "$log" 2>&1; return $?
    fi
  done
}

listed() { awk -F'\t' -v id="fault/$1" '$1 == id && $5 == "tests/faults/run_fixed.sh" { f = 1 } END { exit !f }' "$nym"; }

rows=0 caught=0 listed_survivors=0 failed=0
report="$work/fixed.md"
printf '| fault | kind | lib | cell | clean run | faulty run | verdict |\n|---|---|---|---|---|---|---|\n' > "$report"
sub() { printf '%s' "${1//\{W\}/$W}"; }
while IFS=$'\t' read -r -u 3 id kind lib cell apply clean run expect about; do
  [ -z "$id" ] || [ "${id:0:1}" = "#" ] || [ "$id" = "id" ] && continue
  if [ -n "$only" ] && ! printf ',%s,' "$only" | grep -q ",$id,"; then continue; fi
  rows=$((rows + 1))
  W="$work/$id"
  rm -rf "$W" && mkdir -p "$W"
  echo "fault $id ($kind, $lib $cell): $about" >&2
  # The clean side first: the product on the clean files must pass the instance.
  run_cmds "$obtra" "$(sub "$clean")" "$W/clean.tsv" "$W/clean.log"; st=$?
  clean_line="$("$judge" --clean --results "$W/clean.tsv" --status $st --expect "$expect")"; clean_ok=$?
  faulty_bin="$obtra" verdict="" line=""
  if ((clean_ok != 0)); then
    line="not run"; verdict="FAIL: the clean run does not pass (see $W/clean.log)"
  else
    case "$kind" in
      patch)
        out="$(build_patched "$listdir/$apply")" || { line="not judged: the patched copy did not build: $out"; }
        faulty_bin="$copy_build/obtra" ;;
      liberty | netlist)
        read -r -a fargs <<< "$(sub "$apply")"
        "$fault" "${fargs[@]}" < /dev/null > "$W/apply.log" 2>&1 || line="not judged: obtra_fault failed: $(tail -1 "$W/apply.log")" ;;
      *) line="not judged: unknown kind '$kind'" ;;
    esac
    if [ -z "$line" ]; then
      run_cmds "$faulty_bin" "$(sub "$run")" "$W/faulty.tsv" "$W/faulty.log"; st=$?
      line="$("$judge" --results "$W/faulty.tsv" --status $st --expect "$expect")"; j=$?
    else
      j=2
    fi
    if ((j == 0)); then
      if listed "$id"; then verdict="FAIL: caught, but tests/not_yet_met.tsv lists fault/$id: remove its row"
      else verdict="caught"; caught=$((caught + 1)); fi
    elif ((j == 3)) && listed "$id"; then
      verdict="survived (listed as not yet met)"; listed_survivors=$((listed_survivors + 1))
    elif ((j == 3)); then
      verdict="FAIL: survived, and not listed"
    else
      verdict="FAIL: not judged (see $W/faulty.log)"
    fi
  fi
  [ "${verdict:0:4}" = "FAIL" ] && failed=$((failed + 1))
  printf '| %s | %s | %s | %s | %s | %s | %s |\n' "$id" "$kind" "$lib" "$cell" "$clean_line" "$line" "$verdict" >> "$report"
  echo "  $verdict: $line" >&2
done 3< "$list"
# Every listed fault row must name a fault of the list.
while IFS=$'\t' read -r nid _ _ _ by _; do
  [ "$by" = "tests/faults/run_fixed.sh" ] || continue
  fid="${nid#fault/}"
  if ! awk -F'\t' -v id="$fid" '$1 == id { f = 1 } END { exit !f }' "$list"; then
    printf '| %s | | | | | | FAIL: listed in tests/not_yet_met.tsv, not on the fault list |\n' "$fid" >> "$report"
    failed=$((failed + 1))
  fi
done < "$nym"
((rows > 0)) || { echo "run_fixed.sh: no fault row ran (list $list, --only '$only')" >&2; exit 1; }
cat "$report"
echo
echo "faults: $caught caught, $listed_survivors survived (listed), $failed failed, of $rows (work folder $work)"
((failed == 0))

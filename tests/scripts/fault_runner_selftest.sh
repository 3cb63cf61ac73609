#!/bin/bash
# tests/faults/run_fixed.sh judged on planted outcomes: a fault that changes nothing survives and fails
# the run unless the not-yet-met list holds it; a listed fault that is caught fails the run; a patch
# without the deliberate-test-bug marker, a patch that does not apply, a missing list or tool fail.
#   fault_runner_selftest.sh OBTRA FAULT_TOOL FAULT_JUDGE TREE_DIR
set -uo pipefail
obtra="$1" fault="$2" judge="$3" tree="$4"
here="$(cd "$(dirname "$0")/../.." && pwd)"
run="$here/tests/faults/run_fixed.sh"
t="$(mktemp -d "${TMPDIR:-/tmp}/obtra-fault-selftest.XXXXXX")"
cp "$here"/tests/cases/faults/*.patch "$here/tests/faults/celsius_for_kelvin.patch" "$t/"
fails=0
expect() {  # $1 what, $2 expected exit status, $3 text the report must hold, then the runner's arguments
  local what="$1" want="$2" text="$3"; shift 3
  "$run" --obtra "$obtra" --fault "$fault" --judge "$judge" --tree "$tree" "$@" > "$t/out" 2>&1; local st=$?
  if [ "$st" != "$want" ] || ! grep -qF -- "$text" "$t/out"; then
    echo "FAIL: $what: exit $st (expected $want), '$text' $(grep -qF -- "$text" "$t/out" && echo found || echo missing)"
    tail -15 "$t/out"; fails=$((fails + 1))
  else
    echo "ok: $what"
  fi
}
row() {  # id patch: the row runs `obtra tsense` at tt 1.8 V (1-2 s from the cache) and judges its estimate
  printf 'id\tkind\tlib\tcell\tapply\tclean\trun\texpect\tfault\n'
  printf '%s\tpatch\t-\t-\t%s\ttsense --corners tt --vdds 1.8 --out-dir {W}/clean\ttsense --corners tt --vdds 1.8 --out-dir {W}/faulty\ttsense/tt/1.8V/estimate\tself-test row\n' "$1" "$2"
}
nym_head=$'id\tfigure\tbound\tmeasured\tby\treason'
listing() {  # id: a not-yet-met list holding fault/<id>
  printf '%s\nfault/%s\tself-test\tcaught\tsurvived\ttests/faults/run_fixed.sh\tself-test\n' "$nym_head" "$1"
}
printf '%s\n' "$nym_head" > "$t/empty_nym.tsv"

row comment_only comment_only.patch > "$t/comment.tsv"
listing comment_only > "$t/comment_nym.tsv"
expect "a fault that changes nothing, unlisted" 1 "FAIL: survived, and not listed" --not-yet-met "$t/empty_nym.tsv" \
  --list "$t/comment.tsv" --work "$t/w1"
expect "the same fault, listed" 0 "survived (listed as not yet met)" --not-yet-met "$t/comment_nym.tsv" \
  --list "$t/comment.tsv" --work "$t/w2"
row celsius_for_kelvin celsius_for_kelvin.patch > "$t/kelvin.tsv"
listing celsius_for_kelvin > "$t/kelvin_nym.tsv"
expect "the Celsius-for-kelvin patch, unlisted" 0 "| caught |" --not-yet-met "$t/empty_nym.tsv" --list "$t/kelvin.tsv" --work "$t/w3"
expect "the Celsius-for-kelvin patch caught while listed" 1 "FAIL: caught, but" --not-yet-met "$t/kelvin_nym.tsv" \
  --list "$t/kelvin.tsv" --work "$t/w4"
row no_header no_header.patch > "$t/nohead.tsv"
expect "a patch without the marker" 1 "does not open with 'DELIBERATE TEST BUG'" --not-yet-met "$t/empty_nym.tsv" \
  --list "$t/nohead.tsv" --work "$t/w5"
row does_not_apply does_not_apply.patch > "$t/noapply.tsv"
expect "a patch that does not apply" 1 "FAIL: not judged" --not-yet-met "$t/empty_nym.tsv" --list "$t/noapply.tsv" --work "$t/w6"
expect "a listed fault the list does not hold" 1 "not on the fault list" --not-yet-met "$t/comment_nym.tsv" \
  --list "$t/kelvin.tsv" --only celsius_for_kelvin --work "$t/w7"
expect "a missing fault list" 2 "no fault list" --list "$t/none.tsv" --work "$t/w8"
"$run" --obtra /nonexistent/obtra --fault "$fault" --judge "$judge" --list "$t/kelvin.tsv" > "$t/out" 2>&1
[ $? = 2 ] && echo "ok: a missing obtra binary" || { echo "FAIL: a missing obtra binary was not refused"; fails=$((fails + 1)); }
rm -rf "$t"
echo "fault runner self-test: $((9 - fails)) passed, $fails failed"
((fails == 0))

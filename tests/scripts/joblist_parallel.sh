#!/bin/bash
# A twin-cell Liberty (hd inv_1 on the default adaptive grid: its cell_fall splits, so two rounds)
# made twice on empty caches: once by a plain run, once through job lists that GNU parallel runs
# (`--job-list`, then `parallel`, then the command again, until it finishes). The two files must be byte-identical, and a third run on the
# job-list cache must finish with 0 ngspice runs.
set -euo pipefail
obtra=$(readlink -f "${1:?usage: joblist_parallel.sh OBTRA_BINARY}")
command -v parallel >/dev/null || { echo "GNU parallel is not installed (scripts/deps.sh installs it)" >&2; exit 1; }
work=$(mktemp -d "${TMPDIR:-/tmp}/obtra-joblist.XXXXXX")
trap 'rm -rf "$work"' EXIT
cd "$work"
args=(liberty --lib hd --cells inv_1)

"$obtra" -q -j 4 --cache-dir "$work/plain" "${args[@]}" --out plain.lib --report plain.md > /dev/null

rounds=0 lines=0
while :; do
  rc=0
  "$obtra" -q -j 4 --cache-dir "$work/shared" --job-list "$work/jobs.txt" "${args[@]}" --out jobs.lib \
    --report jobs.md > /dev/null 2> round.err || rc=$?
  [ $rc -eq 0 ] && break
  [ $rc -eq 3 ] || { cat round.err >&2; echo "job-list run exited $rc" >&2; exit 1; }
  [ -s jobs.txt ] || { echo "exit 3 with an empty job list" >&2; exit 1; }
  rounds=$((rounds + 1)) lines=$((lines + $(wc -l < jobs.txt)))
  [ $rounds -le 10 ] || { echo "job lists did not converge in 10 rounds" >&2; exit 1; }
  parallel --halt now,fail=1 -j 4 < jobs.txt
done
[ $rounds -ge 2 ] || { echo "expected the adaptive grid to need at least 2 rounds, got $rounds" >&2; exit 1; }
cmp plain.lib jobs.lib || { echo "job-list Liberty differs from the plain run's" >&2; exit 1; }

"$obtra" -j 4 --cache-dir "$work/shared" "${args[@]}" --out warm.lib --report warm.md > /dev/null 2> warm.err
grep -q "^ngspice: 0 runs, 0 points simulated" warm.err || { cat warm.err >&2; echo "warm re-run simulated" >&2; exit 1; }
cmp plain.lib warm.lib
echo "job lists: $rounds rounds, $lines batches run by GNU parallel; Liberty byte-identical; warm re-run: 0 ngspice runs"

#!/bin/sh
# Tag a release of Obtra: refused while tests/not_yet_met.tsv holds a row (a figure the mission
# sets that is not met yet), or while the work tree differs from HEAD. Run .ci/run before it.
# --dry-run: say whether a release may be cut, tag nothing.
set -e
dry=0; [ "${1:-}" = "--dry-run" ] && dry=1
cd "$(dirname "$0")/.."
list=tests/not_yet_met.tsv
rows=$(grep -v '^#' "$list" | grep -v '^[[:space:]]*$' | tail -n +2 | wc -l)
if [ "$rows" -ne 0 ]; then
  echo "release: refused, $list holds $rows figure(s) not yet met:" >&2
  grep -v '^#' "$list" | tail -n +2 | cut -f1 | sed 's/^/  /' >&2
  exit 1
fi
if [ "$dry" -eq 1 ]; then
  echo "release: the list is empty; a release may be cut"
  exit 0
fi
if [ -n "$(git status --porcelain)" ]; then
  echo "release: refused, the work tree has uncommitted changes" >&2
  exit 1
fi
version=$(sed -n 's/^project(obtra VERSION \([0-9.]*\).*/\1/p' CMakeLists.txt)
[ -n "$version" ] || { echo "release: no version in CMakeLists.txt" >&2; exit 1; }
git tag -a "v$version" -m "Obtra $version"
echo "release: tagged v$version"

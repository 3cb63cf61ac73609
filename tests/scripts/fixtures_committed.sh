#!/bin/bash
# Every file under tests/ that the tests read is committed: none is hidden by .gitignore (which
# hides flow outputs such as *.spef, *.def, *.log; a fixture of those kinds goes in with
# `git add -f`), and none is left untracked.
set -euo pipefail
cd "$(dirname "$0")/../.."
git rev-parse --is-inside-work-tree >/dev/null 2>&1 || { echo "fixtures: not a git checkout" >&2; exit 1; }
ignored=$(git ls-files --others --ignored --exclude-standard -- tests)
untracked=$(git ls-files --others --exclude-standard -- tests)
if [ -n "$ignored$untracked" ]; then
  echo "fixtures: files under tests/ that are not committed:" >&2
  printf '%s\n' $ignored $untracked >&2
  exit 1
fi
# The SPEF fixture is of an ignored kind and tracked all the same.
git ls-files --error-unmatch tests/cases/two_nets.spef >/dev/null
echo "fixtures: every file under tests/ is committed ($(git ls-files -- tests | wc -l) files)"

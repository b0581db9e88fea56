#!/usr/bin/env bash
# The checker's own test (ctest label "gate"): on crafted JSON, an unlisted
# miss fails, a listed miss passes as "UNMET (listed)", a listed figure that
# holds fails with "holds now", an absent figure fails.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
cases=$root/tests/cases/gate
check() { python3 "$root/scripts/check_bounds.py" check --bounds "$cases/bounds.txt" --out "$cases/out" --unmet "$@"; }
expect() {  # expect CODE PATTERN UNMET_FILE [OUT_DIR]
  local want=$1 pattern=$2 unmet=$3 log rc=0
  log=$(check "$cases/$unmet" ${4:+--out "$4"}) || rc=$?
  echo "$log"
  [ "$rc" -eq "$want" ] || { echo "FAILED: $unmet exited $rc, want $want"; exit 1; }
  echo "$log" | grep -qF -- "$pattern" || { echo "FAILED: $unmet: no '$pattern'"; exit 1; }
}
expect 1 "FAIL             x.misses" unmet_none.md
expect 0 "UNMET (listed)   x.misses" unmet_listed.md
expect 1 "holds now: remove its row from UNMET.md" unmet_stale.md
expect 1 "FAIL missing" unmet_listed.md "$cases/no_such_out"
python3 "$root/scripts/check_bounds.py" unmet --bounds "$cases/bounds.txt" --out "$cases/out" \
  --unmet "$cases/unmet_listed.md" | grep -qF "| x.misses | <= 0.05 | 0.1 |" ||
  { echo "FAILED: unmet print lacks this run's figure"; exit 1; }
echo "check_bounds_test: all cases behave"

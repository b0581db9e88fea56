#!/usr/bin/env bash
# The checker's own test (ctest label "gate"): on crafted JSON, an unlisted
# miss fails, a listed miss passes as "UNMET (listed)", a listed figure that
# holds fails with "holds now", an absent figure fails; an absent
# study.json fails, and a study row whose op or bound differs from
# bounds.txt fails, as does an informational study row that bounds.txt
# bounds. The study.json variants are written here, beside a copy of
# tests/cases/gate/out, since each case needs its own.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
cases=$root/tests/cases/gate
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# study OUT_DIR HOLDS_OP HOLDS_BOUND [EXTRA_ROW]: a study.json whose rows
# agree with tests/cases/gate/bounds.txt except where the arguments differ.
study() {
  mkdir -p "$1"
  cp "$cases/out/x.json" "$1/"
  cat > "$1/study.json" <<EOF
{"methods": [
 {"name": "misses", "id": "x.misses", "figure": 0.1, "gated": true, "op": "<=", "bound": 0.05},
 {"name": "holds", "id": "x.holds", "figure": 0.01, "gated": true, "op": "$2", "bound": $3},
 {"name": "shown", "id": "x.shown", "figure": 1.0, "gated": false, "op": null, "bound": null}
 ${4:+, $4}
]}
EOF
}
study "$work/out" "<=" 0.05
study "$work/bound_differs" "<=" 0.1
study "$work/op_differs" ">=" 0.05
study "$work/informational_bounded" "<=" 0.05 \
  '{"name": "holds again", "id": "x.holds", "figure": 0.01, "gated": false, "op": null,
    "bound": null}'
mkdir -p "$work/no_study" && cp "$cases/out/x.json" "$work/no_study/"

check() {
  python3 "$root/scripts/check_bounds.py" check --bounds "$cases/bounds.txt" --out "$work/out" \
    --unmet "$@"
}
expect() {  # expect CODE PATTERN UNMET_FILE [OUT_DIR]
  local want=$1 pattern=$2 unmet=$3 log rc=0
  log=$(check "$cases/$unmet" ${4:+--out "$4"}) || rc=$?
  echo "$log"
  [ "$rc" -eq "$want" ] || { echo "FAILED: $unmet ${4:-} exited $rc, want $want"; exit 1; }
  echo "$log" | grep -qF -- "$pattern" || { echo "FAILED: $unmet ${4:-}: no '$pattern'"; exit 1; }
}
expect 1 "FAIL             x.misses" unmet_none.md
expect 0 "UNMET (listed)   x.misses" unmet_listed.md
expect 1 "holds now: remove its row from UNMET.md" unmet_stale.md
expect 1 "FAIL missing" unmet_listed.md "$cases/no_such_out"
expect 1 "study.json was not written" unmet_listed.md "$work/no_study"
expect 1 "study row x.holds: op <= bound 0.1 but bounds.txt has <= 0.05" unmet_listed.md \
  "$work/bound_differs"
expect 1 "study row x.holds: op >= bound 0.05 but bounds.txt has <= 0.05" unmet_listed.md \
  "$work/op_differs"
expect 1 "study row x.holds: informational in the study, but bounds.txt bounds it" \
  unmet_listed.md "$work/informational_bounded"
unmet=$(python3 "$root/scripts/check_bounds.py" unmet --bounds "$cases/bounds.txt" \
  --out "$work/out" --unmet "$cases/unmet_listed.md")
echo "$unmet" | grep -qF "| x.misses | <= 0.05 | 0.1 |" ||
  { echo "FAILED: unmet print lacks this run's figure"; exit 1; }
echo "$unmet" | grep -qF "| specification |" ||
  { echo "FAILED: unmet print lacks the specification column"; exit 1; }
echo "check_bounds_test: all cases behave"

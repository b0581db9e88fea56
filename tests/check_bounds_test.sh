#!/usr/bin/env bash
# The checker's own test (ctest label "gate"): on crafted JSON, an unlisted
# miss fails, a listed miss passes as "UNMET (listed)", a listed figure that
# holds fails with "holds now", an absent figure fails; an absent
# study.json fails, and a study row whose op or bound differs from
# bounds.txt fails, as does an informational study row that bounds.txt
# bounds. The study.json variants are written here, beside a copy of
# tests/cases/gate/out, since each case needs its own.
# UNMET.md's "Not built yet" table against coverage.json
# (tests/cases/gate/coverage/*.json copied in): a table listing exactly
# coverage's missing ids passes as "TODO (listed)"; a missing id with no row
# fails ("has no row"); an owned row coverage no longer finds missing fails
# ("built now"); a row coverage does not own passes, "not seen by coverage";
# a row in the wrong table fails, naming it; an absent or unreadable
# coverage.json fails; `unmet` prints the coverage figure beside each row.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
cases=$root/tests/cases/gate
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# coverage OUT_DIR NAME: tests/cases/gate/coverage/NAME.json as OUT_DIR's
# coverage.json.
coverage() {
  mkdir -p "$1"
  cp "$cases/coverage/$2.json" "$1/coverage.json"
}
# study OUT_DIR HOLDS_OP HOLDS_BOUND [EXTRA_ROW]: a study.json whose rows
# agree with tests/cases/gate/bounds.txt except where the arguments differ,
# beside x.json and a coverage.json with nothing missing.
study() {
  coverage "$1" none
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
coverage "$work/no_study" none && cp "$cases/out/x.json" "$work/no_study/"
study "$work/listed" "<=" 0.05 && coverage "$work/listed" listed
study "$work/three_state" "<=" 0.05 && coverage "$work/three_state" three_state
study "$work/no_coverage" "<=" 0.05 && rm "$work/no_coverage/coverage.json"
study "$work/bad_coverage" "<=" 0.05 && echo '{"owns": [' > "$work/bad_coverage/coverage.json"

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
expect 0 "TODO (listed)    todo.cells.clear_preset = 27 (27 cells refused: an asynchronous" \
  unmet_todo.md "$work/listed"
expect 0 "0 not built and listed, 0 failing" unmet_listed.md "$work/out"
expect 1 "FAIL             coverage: todo.cells.three_state is not built (4 cells refused: a \
three-state output) and UNMET.md has no row for it" unmet_todo.md "$work/three_state"
expect 1 "FAIL built now: remove its row from UNMET.md todo.cells.bidirectional" \
  unmet_todo_built.md "$work/listed"
expect 0 "TODO (listed)    todo.design_routed (not seen by coverage; held until" \
  unmet_todo_unowned.md "$work/listed"
expect 1 "UNMET.md row todo.threshold_64x200 is in its first table" unmet_todo_in_first.md \
  "$work/listed"
expect 1 'UNMET.md row beat.ss_n40C_1v35 is in its "Not built yet" table' \
  unmet_bound_in_todo.md "$work/listed"
expect 1 "FAIL missing     $work/no_coverage/coverage.json was not written: run aproscal coverage" \
  unmet_listed.md "$work/no_coverage"
expect 1 "FAIL missing     $work/bad_coverage/coverage.json is unreadable" unmet_listed.md \
  "$work/bad_coverage"

# unmet_print OUT_DIR UNMET_FILE PATTERN...: `unmet` prints every PATTERN.
unmet_print() {
  local out=$1 unmet=$2 log pattern
  shift 2
  log=$(python3 "$root/scripts/check_bounds.py" unmet --bounds "$cases/bounds.txt" \
    --out "$out" --unmet "$cases/$unmet")
  for pattern in "$@"; do
    echo "$log" | grep -qF -- "$pattern" ||
      { echo "$log"; echo "FAILED: unmet on $unmet $out: no '$pattern'"; exit 1; }
  done
}
unmet_print "$work/out" unmet_listed.md "| x.misses | <= 0.05 | 0.1 |" "| specification |" \
  '"Not built yet" with this run'"'"'s coverage (0 rows):'
unmet_print "$work/listed" unmet_todo_unowned.md \
  '"Not built yet" with this run'"'"'s coverage (5 rows):' \
  "| id | what is not built | this run | measured | specification |" \
  "| todo.cells.clear_preset | cells with an asynchronous clear or preset pin | 27 (27 cells \
refused: an asynchronous clear or preset pin) | 27 of 428 cells (crafted) |" \
  "| todo.design_routed | a routed design timed with the library | not seen by coverage |"
unmet_print "$work/listed" unmet_todo_built.md "| todo.cells.bidirectional | cells with a \
bidirectional pin | built now |"
unmet_print "$work/no_coverage" unmet_todo.md "| coverage.json not written |" \
  "coverage: $work/no_coverage/coverage.json was not written"
echo "check_bounds_test: all cases behave"

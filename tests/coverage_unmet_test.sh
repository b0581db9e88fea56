#!/usr/bin/env bash
# The "Not built yet" table of the real UNMET.md against a real coverage
# run on the kit's tt Liberty (ctest label "gate"; plans decks, runs no
# ngspice): the real pair passes; a coverage JSON with one more reason
# (more cells missing) than UNMET.md lists fails ("has no row"); one in
# which a listed reason is built now fails ("built now").
#   coverage_unmet_test.sh APROSCAL WORK_DIR
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
aproscal=$1 work=$2
kit="${PDK_ROOT:-/opt/pdk}/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
rm -rf "$work" && mkdir -p "$work/real" "$work/more" "$work/built"
rc=0
"$aproscal" coverage --reference "$kit" --json "$work/real/coverage.json" --work "$work/cells" ||
  rc=$?
[ "$rc" -eq 0 ] || [ "$rc" -eq 3 ] || { echo "FAILED: aproscal coverage exited $rc"; exit 1; }

# variant FROM TO PYTHON: TO/coverage.json is FROM's, edited by PYTHON (on d).
variant() {
  python3 - "$1/coverage.json" "$2/coverage.json" "$3" <<'PY'
import json, sys
d = json.load(open(sys.argv[1]))
exec(sys.argv[3])
json.dump(d, open(sys.argv[2], "w"))
PY
}
variant "$work/real" "$work/more" \
  'd["missing"].append({"id": "todo.cells.bidirectional", "figure": 1, "what": "1 cells refused (bidirectional): crafted"})'
variant "$work/real" "$work/built" \
  'd["missing"] = [e for e in d["missing"] if e["id"] != "todo.cells.three_state"]'

expect() {  # expect CODE PATTERN OUT_DIR
  local log rc=0
  log=$(python3 "$root/scripts/check_bounds.py" todo --out "$3" --unmet "$root/UNMET.md") || rc=$?
  echo "$log" | tail -3
  [ "$rc" -eq "$1" ] || { echo "FAILED: $3 exited $rc, want $1"; exit 1; }
  echo "$log" | grep -qF -- "$2" || { echo "FAILED: $3: no '$2'"; exit 1; }
}
expect 0 "TODO (listed)    todo.cells.three_state = 13" "$work/real"
expect 1 "todo.cells.bidirectional is not built" "$work/more"
expect 1 "built now: remove its row from UNMET.md todo.cells.three_state" "$work/built"
echo "coverage_unmet_test: the real pair passes, one reason more or one built now fails"

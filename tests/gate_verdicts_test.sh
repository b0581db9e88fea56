#!/usr/bin/env bash
# The gate's verdicts besides the figures (ctest label "gate"), from
# scripts/gate_verdicts.sh as the gate sources it:
#  - figures: a command's exit 0 and 3 pass; 1, 2, 4 and a crash (SIGSEGV,
#    exit 139) stop the gate, naming the code;
#  - sta_read: OpenSTA's read of a clean Liberty counts 0 warning lines and
#    its bound (== 0) holds; one planted warning (a fall_transition table
#    left out) counts 1 and the same bound fails.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
cases=$root/tests/cases/gate
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
out=$work
source "$root/scripts/gate_verdicts.sh"

expect_figures() {  # expect_figures WANT_RC COMMAND_EXIT
  local rc=0
  (figures sh -c "$2") 2> "$work/err" || rc=$?
  [ "$rc" -eq "$1" ] || { echo "FAILED: a command exiting via '$2' gave the gate $rc, want $1"; exit 1; }
  if [ "$1" -ne 0 ]; then
    grep -qF "failed with exit code" "$work/err" ||
      { echo "FAILED: '$2' stopped the gate without naming its exit code"; exit 1; }
  fi
  echo "figures: '$2' -> gate $rc"
}
expect_figures 0 'exit 0'
expect_figures 0 'exit 3'
expect_figures 1 'exit 1'
expect_figures 1 'exit 2'
expect_figures 1 'exit 4'
expect_figures 1 'kill -SEGV $$'

sta_read clean "$cases/sta_clean.lib" > /dev/null
sta_read planted "$cases/sta_one_warning.lib" > /dev/null
cat > "$work/bounds.txt" <<'B'
sta.clean    sta_read_clean.json    warning_and_error_lines == 0 test: OpenSTA reads with no warning
sta.planted  sta_read_planted.json  warning_and_error_lines == 0 test: OpenSTA reads with no warning
B
verdicts=$(python3 - "$root/scripts" "$work" <<'PY'
import sys
sys.path.insert(0, sys.argv[1])
import check_bounds
bounds = check_bounds.read_bounds(sys.argv[2] + "/bounds.txt")
for b, status, text, _ in check_bounds.evaluate(bounds, {}, sys.argv[2]):
    print(b.id, status, text)
PY
)
echo "$verdicts"
echo "$verdicts" | grep -qx "sta.clean ok 0" ||
  { echo "FAILED: the clean Liberty's read did not hold at 0 warning lines"; exit 1; }
echo "$verdicts" | grep -qx "sta.planted fail 1" ||
  { echo "FAILED: the planted warning was not counted once and failed"; exit 1; }
echo "gate_verdicts_test: exit codes and OpenSTA's read behave"

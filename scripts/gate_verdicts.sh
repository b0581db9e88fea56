# The gate's verdicts besides the figures themselves, sourced by
# scripts/gate and by their test (tests/gate_verdicts_test.sh):
#  figures CMD...   runs CMD, which must write its figures: exit 0 (within its
#                   own bounds) or 3 (written, one misses; scripts/check_bounds.py
#                   judges it against UNMET.md); any other exit stops the gate;
#  sta_read NAME LIB [pocv]
#                   OpenSTA reads LIB; its warning and error lines are counted
#                   into $out/sta_read_NAME.json, which scripts/bounds.txt
#                   holds at 0 (request, CI: OpenSTA reads every Liberty
#                   written with no error or warning).
# The sourcing script sets `out`, the folder of the figures.
figures() {  # figures CMD...: CMD must write its figures (exit 0, or 3 for a missed bound)
  local rc=0
  "$@" || rc=$?
  if [ "$rc" -ne 0 ] && [ "$rc" -ne 3 ]; then
    echo "gate: '$*' failed with exit code $rc (a crash, not a missed bound); read its output above" >&2
    exit 1
  fi
}
sta_read() {  # sta_read NAME LIB [pocv]: OpenSTA reads LIB; its warning and error lines counted
  local log n
  log=$( { [ "${3:-}" = pocv ] && echo "sta::set_pocv_mode normal"; echo "read_liberty $2"; } |
    sta -no_init -no_splash -exit 2>&1)
  n=$(printf '%s\n' "$log" | grep -ciE 'warning|error' || [ $? -eq 1 ])
  [ "$n" -eq 0 ] || { echo "gate: OpenSTA complained reading $2:"; echo "$log"; }
  echo "{\"library\": \"$2\", \"warning_and_error_lines\": $n}" > "$out/sta_read_$1.json"
  echo "gate: OpenSTA read $2: $n warning/error line(s)"
}

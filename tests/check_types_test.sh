#!/usr/bin/env bash
# The type-name check's own test (ctest label "gate"): on planted trees, a
# struct defined at namespace scope in two files fails, naming both; the
# same name inside an anonymous namespace of a .cc, or a declaration, passes.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
tmp=$(mktemp -d)
trap 'rm -rf "$tmp"' EXIT

plant() {  # plant TREE FILE TEXT
  mkdir -p "$tmp/$1/$(dirname "$2")"
  printf '%s\n' "$3" > "$tmp/$1/$2"
}
expect() {  # expect CODE PATTERN TREE
  local want=$1 pattern=$2 log rc=0
  log=$("$root/scripts/check_types" --root "$tmp/$3" 2>&1) || rc=$?
  echo "$log"
  [ "$rc" -eq "$want" ] || { echo "FAILED: tree $3 exited $rc, want $want"; exit 1; }
  echo "$log" | grep -qF -- "$pattern" || { echo "FAILED: tree $3: no '$pattern'"; exit 1; }
}

stage_a='#pragma once
namespace aproscal {
struct Stage {
  double delay;
};
}  // namespace aproscal'
stage_b='#pragma once
#include <string>
namespace aproscal {
struct Stage {
  std::string cell;
};
}  // namespace aproscal'
local_stage='namespace aproscal {
namespace {
struct Stage {
  int k;
};
}  // namespace
struct Stage;
}  // namespace aproscal'

plant clean src/a/A.hh "$stage_a"
plant clean src/b/B.cc "$local_stage"
expect 0 "0 defined twice" clean

plant twice src/a/A.hh "$stage_a"
plant twice src/b/B.hh "$stage_b"
expect 1 "Stage is defined 2 times at namespace scope: src/a/A.hh:3, src/b/B.hh:4" twice

plant test_twice src/a/A.hh "$stage_a"
plant test_twice tests/unit/ATest.cc "$stage_a"
expect 1 "Stage is defined 2 times" test_twice
echo "check_types_test: all cases as expected"

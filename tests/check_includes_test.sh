#!/usr/bin/env bash
# The include check's own test (ctest label "gate"): on planted trees, a
# header that uses a type it does not include fails, naming the header; a
# .cc that does not include its own header first fails; a unity build
# fails; a clean tree and a file-by-file build pass.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
tmp=$(mktemp -d)
trap 'rm -rf "$tmp"' EXIT

plant() {  # plant TREE FILE TEXT
  mkdir -p "$tmp/$1/$(dirname "$2")"
  printf '%s\n' "$3" > "$tmp/$1/$2"
}
expect() {  # expect CODE PATTERN TREE [BUILD]
  local want=$1 pattern=$2 log rc=0
  log=$("$root/scripts/check_includes" --root "$tmp/$3" --build "${4:-none}" 2>&1) || rc=$?
  echo "$log"
  [ "$rc" -eq "$want" ] || { echo "FAILED: tree $3 exited $rc, want $want"; exit 1; }
  echo "$log" | grep -qF -- "$pattern" || { echo "FAILED: tree $3: no '$pattern'"; exit 1; }
}

good_hh='// A header that includes what it uses.
#pragma once
#include <string>
inline std::string good() { return "good"; }'
plant clean src/good/Good.hh "$good_hh"
plant clean src/good/Good.cc '#include "good/Good.hh"
#include <vector>'
expect 0 "1 compiled first in their own .cc" clean

# The planted fault: std::string used, <string> not included.
plant planted src/good/Good.hh "$good_hh"
plant planted src/bad/Planted.hh '// Uses std::string without including <string>.
#pragma once
inline int plantedLength(const std::string &s) { return static_cast<int>(s.size()); }'
expect 1 "src/bad/Planted.hh does not compile on its own" planted

# A .cc that does not include its own header first.
plant order src/good/Good.hh "$good_hh"
plant order src/good/Good.cc '#include <vector>
#include "good/Good.hh"'
expect 1 "src/good/Good.cc includes '#include <vector>' first" order

# The build folder's cache: a unity build fails, a file-by-file one passes.
plant unity build/CMakeCache.txt 'CMAKE_UNITY_BUILD:BOOL=ON'
plant unity src/good/Good.hh "$good_hh"
expect 1 "is a unity build" unity "$tmp/unity/build"
plant byfile build/CMakeCache.txt 'CMAKE_UNITY_BUILD:BOOL=OFF'
plant byfile src/good/Good.hh "$good_hh"
expect 0 "1 compiled alone" byfile "$tmp/byfile/build"
echo "check_includes_test: all cases behave"

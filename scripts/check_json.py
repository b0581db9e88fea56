#!/usr/bin/env python3
"""Checks top-level keys of a JSON report: check_json.py FILE "key op value" ...

"abs:key op value" compares the magnitude.

Prints each figure and exits non-zero when one check fails."""
import json
import operator
import sys

OPS = {"<=": operator.le, ">=": operator.ge, "==": operator.eq, "<": operator.lt, ">": operator.gt}


def main():
    path, checks = sys.argv[1], sys.argv[2:]
    data = json.load(open(path))
    failed = 0
    for check in checks:
        key, op, want = check.split()
        if key.startswith("abs:"):
            key = key[4:]
            have = abs(data[key])
        else:
            have = data[key]
        want = {"True": True, "False": False}.get(want, want)
        if not isinstance(want, bool):
            want = float(want)
        ok = OPS[op](have, want)
        print(f"{'ok  ' if ok else 'FAIL'} {path}: {key} = {have} (want {op} {want})")
        failed += not ok
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()

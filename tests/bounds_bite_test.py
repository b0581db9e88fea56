#!/usr/bin/env python3
"""Every bound of scripts/bounds.txt shown to bite (ctest label "gate").

For each row, figures just past its limit (1e-3 relative beyond, the next
integer for a count, the other value for a flag) and just inside are
written as the row's JSON, and scripts/check_bounds.py's own evaluate()
judges them: each just-past case must fail, each just-inside case must
pass. The cases come from the row's op and key, so a row added to
bounds.txt brings its cases with it:
  <=, >=           just inside and just past (both signs for an abs: key);
  in lo..hi        past and inside each end;
  == on a count    the bound passes, the next integer (and the one below,
                   above 0) fails;
  == on a flag     the flag passes; the other flag, 1 and "true" fail;
  caught value     caught by value passes; caught false, by "error", the
                   element missing from the list or listed twice fail;
  every row        the key missing, null and NaN fail.
Then each of the checker's comparisons is removed in turn (a mutant of its
source) and the same cases must catch every mutant.

  bounds_bite_test.py [--bounds scripts/bounds.txt]
"""
import argparse
import json
import math
import os
import re
import sys
import tempfile
import types

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
CHECKER = os.path.join(ROOT, "scripts", "check_bounds.py")
REL = 1e-3

# Each mutant removes one comparison from the checker's source: (what it
# removes, text in check_bounds.py, replacement).
MUTANTS = [
    ("the <= comparison", '"<=": fig <= want', '"<=": True'),
    ("the >= comparison", '">=": fig >= want', '">=": True'),
    ("the == comparison on a number", '"==": fig == want', '"==": True'),
    ("the flag comparison", 'return b.op == "==" and fig is want', 'return b.op == "=="'),
    ("an interval's upper end", "return lo <= fig <= hi", "return lo <= fig"),
    ("an interval's lower end", "return lo <= fig <= hi", "return fig <= hi"),
    ("a fault's caught flag", 'return bool(fig.get("caught")) and fig.get("by") == "value"',
     'return fig.get("by") == "value"'),
    ("a fault's by value", 'return bool(fig.get("caught")) and fig.get("by") == "value"',
     'return bool(fig.get("caught"))'),
    ("the magnitude of an abs: key", "return abs(v) if absolute else v", "return v"),
    ("the check that a list selects one element", "if len(items) != 1:", "if not items:"),
]


def beyond(x, sign):
    """x moved by REL of its size (by REL when x is 0) in direction sign."""
    return x + sign * REL * (abs(x) if x else 1.0)


def number_cases(b):
    """[(name, figure, holds)] for a numeric op."""
    if b.op == "in":
        lo, hi = b.interval()
        return [("inside the lower end", beyond(lo, +1), True),
                ("past the lower end", beyond(lo, -1), False),
                ("inside the upper end", beyond(hi, -1), True),
                ("past the upper end", beyond(hi, +1), False)]
    want = float(b.bound)
    if b.op == "==":
        out = [("at the count", int(want), True), ("the next count", int(want) + 1, False)]
        return out + ([("the count below", int(want) - 1, False)] if want > 0 else [])
    up = +1 if b.op == "<=" else -1
    out = [("just inside", beyond(want, -up), True), ("just past", beyond(want, up), False)]
    if b.key.startswith("abs:"):
        out += [("just inside, negative", -beyond(want, -up), True),
                ("just past, negative", -beyond(want, up), False)]
    return out


def flag_cases(b):
    want = b.bound.lower() == "true"
    return [("the flag", want, True), ("the other flag", not want, False),
            ("1 for a flag", 1, False), ("the flag as text", b.bound, False)]


def fault(caught, by):
    return {"caught": caught, "by": by, "figure": 2.0, "tolerance": 1.0}


def list_cases(b):
    """[(name, JSON document, holds)] for a list selector (a planted fault)."""
    m = re.fullmatch(r"(\w+)\[(\w+)=([\w.-]+)\]", b.key)
    lst, field, value = m.groups()
    other = dict(fault(True, "value"), **{field: value + "_other"})

    def doc(*elements):
        return {lst: [other] + [dict(e, **{field: value}) for e in elements]}
    return [("caught by value", doc(fault(True, "value")), True),
            ("not caught", doc(fault(False, "value")), False),
            ("caught by an error", doc(fault(True, "error")), False),
            ("missing from the list", doc(), False),
            ("listed twice", doc(fault(True, "value"), fault(True, "value")), False)]


def cases(b):
    """[(name, JSON document, holds)] for bound b."""
    if b.op == "caught":
        return list_cases(b)
    key = b.key[4:] if b.key.startswith("abs:") else b.key
    values = flag_cases(b) if b.bound.lower() in ("true", "false") else number_cases(b)
    out = [(n, {key: v}, h) for n, v, h in values]
    return out + [("the key missing", {"other": 1}, False), ("null", {key: None}, False),
                  ("NaN", {key: math.nan}, False)]


def judge(checker, b, document, work):
    """The checker's status for bound b on one document."""
    path = os.path.join(work, b.json)
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as f:
        json.dump(document, f)
    try:
        ((_, status, _, _),) = checker.evaluate([b], {}, work)
    except Exception as e:  # a mutant that crashes has misjudged
        return f"crash: {e}"
    return status


def run_cases(checker, bounds, work):
    """[(bound id, case, status, holds)] of every generated case."""
    out = []
    for b in bounds:
        for name, document, holds in cases(b):
            out.append((b.id, name, judge(checker, b, document, work), holds))
    return out


def misjudged(results):
    return [r for r in results if (r[2] == "ok") != r[3]]


def mutant(source, find, replace):
    if find not in source:
        raise SystemExit(f"bounds_bite_test: {CHECKER} no longer has {find!r}; "
                         f"update MUTANTS in {__file__} to the checker's comparison")
    module = types.ModuleType("check_bounds_mutant")
    module.__file__ = CHECKER
    exec(compile(source.replace(find, replace), CHECKER, "exec"), module.__dict__)
    return module


def main():
    p = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    p.add_argument("--bounds", default=os.path.join(ROOT, "scripts", "bounds.txt"))
    args = p.parse_args()
    sys.path.insert(0, os.path.dirname(CHECKER))
    import check_bounds
    bounds = check_bounds.read_bounds(args.bounds)
    with open(CHECKER) as f:
        source = f.read()
    bad = 0
    with tempfile.TemporaryDirectory() as work:
        results = run_cases(check_bounds, bounds, work)
        for i, name, status, holds in misjudged(results):
            print(f"FAIL {i}: {name}: the checker says {status}, want "
                  f"{'ok' if holds else 'a failure'}")
            bad += 1
        print(f"{len(results)} generated cases over {len(bounds)} bounds "
              f"({len(results) - bad} behave)")
        for what, find, replace in MUTANTS:
            caught = misjudged(run_cases(mutant(source, find, replace), bounds, work))
            print(f"checker without {what}: caught by {len(caught)} case(s)"
                  + (f", e.g. {caught[0][0]}: {caught[0][1]}" if caught else ""))
            bad += not caught
    print("bounds_bite_test: " + ("FAILED" if bad else "every bound bites on each side"))
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())

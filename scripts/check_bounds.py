#!/usr/bin/env python3
"""The one checker of every bound the gate holds.

Each bound is a row of scripts/bounds.txt, keyed by an id. A figure that
misses its bound passes only when its id is listed in UNMET.md, the one list
of figures not yet met; a listed figure that holds fails ("holds now"), so the
list never goes stale. A figure that is absent (its command did not write it)
fails whatever the list says.

  check_bounds.py check [--out out] [--bounds F] [--unmet F]
      prints one line per id: ok, UNMET (listed), FAIL, holds now, MISSING;
      exits 1 when any line is not ok or UNMET (listed).
  check_bounds.py unmet [--out out] [--bounds F] [--unmet F]
      prints UNMET.md's rows (id, bound, what was measured and why it
      misses, specification) with the figure measured in this run beside
      each.

bounds.txt: one bound per line, whitespace-separated,
  id  json  key  op  bound  source...
  json  a path under --out
  key   a top-level key; "abs:key" compares its magnitude; "list[field=v]"
        picks the element of a top-level list whose field is v
  op    <=  >=  ==  in (bound "lo..hi")  caught (a planted fault: the element
        has caught true and by "value"; bound is "value")
  source  the rest of the line: the request's section the bound comes
        from; a project tolerance says which section it serves and why
        that number.
out/study.json must exist, and each of its verdict rows (methods[*]) must
agree with this file: a gated row's id is an id here, with the same
figure, op and bound (the study reads its bounds from this file); an
informational row's id is not bounded here. The study and the gate say
the same thing.
"""
import argparse
import json
import math
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)


class Bound:
    def __init__(self, line, where):
        parts = line.split()
        if len(parts) < 6:
            raise SystemExit(f"{where}: a bound needs id json key op bound source: {line!r}")
        self.id, self.json, self.key, self.op, self.bound = parts[:5]
        self.source = " ".join(parts[5:])
        if self.op not in ("<=", ">=", "==", "in", "caught"):
            raise SystemExit(f"{where}: unknown op {self.op!r} for {self.id}")

    def text(self):
        return f"{self.op} {self.bound}"

    def interval(self):
        """[lo, hi] of an "in" bound ("lo..hi", either end a number or a
        fraction such as 1/3)."""
        return [eval_number(x) for x in self.bound.split("..")]


def read_bounds(path):
    bounds = []
    with open(path) as f:
        for n, line in enumerate(f, 1):
            line = line.split("#", 1)[0].strip()
            if line:
                bounds.append(Bound(line, f"{path}:{n}"))
    ids = [b.id for b in bounds]
    dup = {i for i in ids if ids.count(i) > 1}
    if dup:
        raise SystemExit(f"{path}: ids given twice: {', '.join(sorted(dup))}")
    return bounds


def read_unmet(path):
    """Rows of the UNMET.md table: {id: [cells]}."""
    rows = {}
    if not os.path.exists(path):
        return rows
    with open(path) as f:
        for line in f:
            if not line.startswith("|"):
                continue
            cells = [c.strip() for c in re.split(r"(?<!\\)\|", line.strip())[1:-1]]
            if not cells or cells[0] in ("id", "") or set(cells[0]) <= set("-: "):
                continue
            rows[cells[0].strip("`")] = cells
    return rows


class Missing(Exception):
    pass


def figure_of(b, out_dir):
    path = os.path.join(out_dir, b.json)
    if not os.path.exists(path):
        raise Missing(f"{path} was not written")
    with open(path) as f:
        data = json.load(f)
    key = b.key
    m = re.fullmatch(r"(\w+)\[(\w+)=([\w.-]+)\]", key)
    if m:
        items = [e for e in data.get(m.group(1), []) if str(e.get(m.group(2))) == m.group(3)]
        if len(items) != 1:
            raise Missing(f"{path}: {len(items)} elements of {m.group(1)} with {m.group(2)}={m.group(3)}")
        return items[0]
    absolute = key.startswith("abs:")
    key = key[4:] if absolute else key
    if key not in data:
        raise Missing(f"{path} has no key {key!r}")
    v = data[key]
    if v is None:
        raise Missing(f"{path}: {key} is null (a non-finite value)")
    return abs(v) if absolute else v


def parse_value(text):
    low = text.lower()
    return True if low == "true" else False if low == "false" else float(text)


def holds(b, fig):
    if b.op == "caught":
        return bool(fig.get("caught")) and fig.get("by") == "value"
    if b.op == "in":
        lo, hi = b.interval()
        return lo <= fig <= hi
    want = parse_value(b.bound)
    if isinstance(want, bool) or isinstance(fig, bool):
        return b.op == "==" and fig is want
    if isinstance(fig, float) and math.isnan(fig):
        return False
    return {"<=": fig <= want, ">=": fig >= want, "==": fig == want}[b.op]


def eval_number(text):
    """A bound end: a number or a fraction such as 1/3."""
    if "/" in text:
        a, c = text.split("/")
        return float(a) / float(c)
    return float(text)


def show(b, fig):
    if b.op == "caught":
        return (f"figure {fig.get('figure'):.4g} tolerance {fig.get('tolerance'):.4g} "
                f"caught {fig.get('caught')} by {fig.get('by')!r}")
    if isinstance(fig, bool):
        return str(fig).lower()
    return f"{fig:.6g}" if isinstance(fig, float) else str(fig)


def evaluate(bounds, unmet, out_dir):
    """[(bound, status, figure text, figure)]; status: ok, unmet, fail, stale, missing."""
    rows = []
    for b in bounds:
        try:
            fig = figure_of(b, out_dir)
        except Missing as e:
            rows.append((b, "missing", str(e), None))
            continue
        good = holds(b, fig)
        listed = b.id in unmet
        status = {(True, False): "ok", (True, True): "stale",
                  (False, True): "unmet", (False, False): "fail"}[(good, listed)]
        rows.append((b, status, show(b, fig), fig))
    return rows


LABEL = {"ok": "ok", "unmet": "UNMET (listed)", "fail": "FAIL",
         "stale": "FAIL holds now: remove its row from UNMET.md", "missing": "FAIL missing"}


def same_figure(a, b):
    if isinstance(a, bool) or isinstance(b, bool):
        return a is b
    if isinstance(a, (int, float)) and isinstance(b, (int, float)):
        return math.isclose(a, b, rel_tol=1e-9, abs_tol=1e-15)
    return False


def study_form(b):
    """(op, bound) as the study writes them for bound b: "abs<=" for an
    abs: key under <=; "in" bounds as [lo, hi]; None for a planted fault."""
    if b.op == "caught":
        return None
    op = "abs<=" if b.key.startswith("abs:") and b.op == "<=" else b.op
    if b.op == "in":
        return op, b.interval()
    return op, parse_value(b.bound)


def same_bound(a, b):
    if isinstance(a, list) or isinstance(b, list):
        return (isinstance(a, list) and isinstance(b, list) and len(a) == len(b)
                and all(same_figure(x, y) for x, y in zip(a, b)))
    return same_figure(a, b)


def study_row_problems(m, by_id):
    """What is wrong with one study verdict row against bounds.txt."""
    i = m.get("id")
    gated = m.get("gated", True)
    if not gated:
        return ([f"study row {i}: informational in the study, but bounds.txt bounds it"]
                if i in by_id else [])
    if i not in by_id:
        return [f"study row {m.get('name')!r} has id {i!r}, which no bound has"]
    b, fig = by_id[i]
    problems = []
    theirs = m.get("figure")
    if b.key.startswith("abs:") and isinstance(theirs, (int, float)):
        theirs = abs(theirs)
    if b.op != "caught" and not same_figure(theirs, fig):
        problems.append(f"study row {i}: figure {theirs} but the checker reads {fig}")
    want = study_form(b)
    if want is None:
        problems.append(f"study row {i}: bounds.txt has it as a planted fault (caught)")
    elif m.get("op") != want[0] or not same_bound(m.get("bound"), want[1]):
        problems.append(f"study row {i}: op {m.get('op')} bound {m.get('bound')} but bounds.txt "
                        f"has {want[0]} {want[1]}; rerun the study (it reads bounds.txt)")
    return problems


def study_agrees(rows, out_dir):
    """The study's verdict rows name checker ids, with the same figures, ops
    and bounds; its informational rows name no checker id."""
    path = os.path.join(out_dir, "study.json")
    if not os.path.exists(path):
        return [f"{path} was not written: run the study (aproscal study --out {out_dir} "
                f"--json {path}); the gate's run writes it"]
    with open(path) as f:
        methods = json.load(f).get("methods", [])
    if not methods:
        return [f"{path} has no verdict rows (methods); rerun the study"]
    by_id = {b.id: (b, fig) for b, _, _, fig in rows}
    problems = []
    for m in methods:
        problems += study_row_problems(m, by_id)
    return problems


def cmd_check(args, bounds, unmet):
    known = {b.id for b in bounds}
    rows = evaluate(bounds, unmet, args.out)
    bad = 0
    for b, status, text, _ in rows:
        print(f"{LABEL[status]:<16} {b.id} = {text} (want {b.text()})")
        bad += status not in ("ok", "unmet")
    for i in sorted(set(unmet) - known):
        print(f"FAIL             UNMET.md lists {i}, which no bound in {args.bounds} has")
        bad += 1
    for p in study_agrees(rows, args.out):
        print(f"FAIL             {p}")
        bad += 1
    n_unmet = sum(r[1] == "unmet" for r in rows)
    print(f"check_bounds: {len(rows)} bounds, {n_unmet} unmet and listed, {bad} failing")
    return 1 if bad else 0


def cmd_unmet(args, bounds, unmet):
    by_id = {b.id: b for b in bounds}
    print(f"{args.unmet} with this run's figures ({len(unmet)} rows):")
    print("| id | bound | this run | what was measured and why it misses | specification |")
    print("|---|---|---|---|---|")
    for i, cells in unmet.items():
        b = by_id.get(i)
        fig = "no such bound"
        if b:
            ((_, status, text, _),) = evaluate([b], unmet, args.out)
            fig = text if status != "missing" else "not measured: " + text
        why = cells[2] if len(cells) > 2 else ""
        spec = cells[3] if len(cells) > 3 else ""
        print(f"| {i} | {b.text() if b else '?'} | {fig} | {why} | {spec} |")
    return 0


def main():
    p = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    p.add_argument("mode", choices=["check", "unmet"])
    p.add_argument("--out", default=os.path.join(ROOT, "out"))
    p.add_argument("--bounds", default=os.path.join(HERE, "bounds.txt"))
    p.add_argument("--unmet", default=os.path.join(ROOT, "UNMET.md"))
    args = p.parse_args()
    bounds = read_bounds(args.bounds)
    unmet = read_unmet(args.unmet)
    return (cmd_check if args.mode == "check" else cmd_unmet)(args, bounds, unmet)


if __name__ == "__main__":
    sys.exit(main())

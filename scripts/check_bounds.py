#!/usr/bin/env python3
"""The one checker of every bound the gate holds.

Each bound is a row of scripts/bounds.txt, keyed by an id. A figure that
misses its bound passes only when its id is listed in UNMET.md, the one list
of figures not yet met; a listed figure that holds fails ("holds now"), so the
list never goes stale. A figure that is absent (its command did not write it)
fails whatever the list says.

UNMET.md has two tables. Its first ("Unmet figures": id, bound, what was
measured and why it misses, specification) lists bound ids, none starting
with "todo.". The second, under the heading "Not built yet" (id, what is not
built, measured, specification), lists what the engine does not build yet,
every id starting with "todo." (todo.cells.clear_preset,
todo.timing.recovery_rising, todo.design_routed, ...); its ids are not bound
ids. A row in the wrong table fails, naming it.

The "Not built yet" rows are judged against out/coverage.json, which
`aproscal coverage` writes (the gate runs it): its "owns" lists the id
prefixes it decides (todo.cells., todo.timing., todo.format.) and its
"missing" what it finds not built ({"id", "figure", "what"}). An id that
coverage finds missing and the table lacks fails ("has no row"); a row
whose id coverage owns but no longer finds missing fails ("built now"), so
this list never goes stale either; a row coverage does not own (its prefix
is none of "owns") passes as listed until the change that builds it removes
it. An absent or unreadable coverage.json fails.

  check_bounds.py check [--out out] [--bounds F] [--unmet F]
      prints one line per id: ok, UNMET (listed), FAIL, holds now, MISSING,
      then one per "Not built yet" row or coverage id: TODO (listed), FAIL
      (no row), built now; exits 1 when any line is not ok, UNMET (listed)
      or TODO (listed).
  check_bounds.py todo [--out out] [--unmet F]
      the "Not built yet" lines of check alone; exits 1 when any fails.
  check_bounds.py unmet [--out out] [--bounds F] [--unmet F]
      prints UNMET.md's first table (id, bound, what was measured and why it
      misses, specification) with the figure measured in this run beside
      each, then its "Not built yet" table with this run's coverage figure
      beside each row.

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


NOT_BUILT = "Not built yet"
TODO = "todo."


def heading(line):
    """(level, text) of a Markdown heading line, or None."""
    m = re.match(r"(#+)\s+(.*?)\s*#*\s*$", line)
    return (len(m.group(1)), m.group(2)) if m else None


def table_row(line):
    """(id, cells) of a Markdown table's data row, or None for any other
    line (a header, its rule, text)."""
    if not line.startswith("|"):
        return None
    cells = [c.strip() for c in re.split(r"(?<!\\)\|", line.strip())[1:-1]]
    if not cells or cells[0] in ("id", "") or set(cells[0]) <= set("-: "):
        return None
    return cells[0].strip("`"), cells


def read_tables(path):
    """UNMET.md's two tables as they stand, ({id: [cells]}, {id: [cells]}):
    the rows under the heading "Not built yet" (down to the next heading of
    its level or above) are the second; every other row is the first."""
    first, second = {}, {}
    if not os.path.exists(path):
        return first, second
    level = None  # the "Not built yet" heading's level while inside it
    with open(path) as f:
        for line in f:
            h = heading(line)
            if h and (level is None or h[0] <= level):
                level = h[0] if h[1].startswith(NOT_BUILT) else None
            row = table_row(line)
            if row:
                (second if level is not None else first)[row[0]] = row[1]
    return first, second


def read_unmet(path):
    """Rows of UNMET.md's first table whose ids can be bound ids (none
    starting with todo.): {id: [cells]}."""
    return {i: c for i, c in read_tables(path)[0].items() if not i.startswith(TODO)}


def read_not_built(path):
    """Rows of UNMET.md's "Not built yet" table whose ids start with todo.:
    {id: [cells]}."""
    return {i: c for i, c in read_tables(path)[1].items() if i.startswith(TODO)}


def misplaced(path):
    """One line per UNMET.md row in the wrong table: a todo. id in the
    first, any other id in "Not built yet"."""
    first, second = read_tables(path)
    problems = []
    for i in first:
        if i.startswith(TODO):
            problems.append(f"UNMET.md row {i} is in its first table (\"Unmet figures\"); an id "
                            f"starting with {TODO} belongs in its \"{NOT_BUILT}\" table")
    for i in second:
        if not i.startswith(TODO):
            problems.append(f"UNMET.md row {i} is in its \"{NOT_BUILT}\" table, whose ids all "
                            f"start with {TODO}; a bound's id belongs in its first table")
    return problems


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


def coverage_shape(data):
    """What is wrong with coverage.json's owns and missing, or None."""
    owns = data.get("owns") if isinstance(data, dict) else None
    missing = data.get("missing") if isinstance(data, dict) else None
    if not isinstance(owns, list) or not all(isinstance(o, str) for o in owns):
        return "has no \"owns\" list of id prefixes"
    if not isinstance(missing, list):
        return "has no \"missing\" list"
    for n, e in enumerate(missing):
        if not isinstance(e, dict) or not all(k in e for k in ("id", "figure", "what")):
            return f"missing[{n}] lacks one of id, figure, what"
        if not str(e["id"]).startswith(TODO):
            return f"missing[{n}] has id {e['id']!r}, which does not start with {TODO}"
    return None


def read_coverage(out_dir):
    """(owns, {id: element of missing}) of <out>/coverage.json; raises
    Missing when it is absent, not JSON, or not of that shape."""
    path = os.path.join(out_dir, "coverage.json")
    rerun = f"run aproscal coverage --reference KIT.lib --json {path} (the gate's run writes it)"
    if not os.path.exists(path):
        raise Missing(f"{path} was not written: {rerun}")
    try:
        with open(path) as f:
            data = json.load(f)
    except (OSError, ValueError) as e:
        raise Missing(f"{path} is unreadable ({e}): {rerun}")
    wrong = coverage_shape(data)
    if wrong:
        raise Missing(f"{path} {wrong}: {rerun}")
    return data["owns"], {e["id"]: e for e in data["missing"]}


def coverage_text(e):
    """An element of coverage's missing as "figure (what)"."""
    fig = e["figure"]
    return f"{fig:.6g} ({e['what']})" if isinstance(fig, float) else f"{fig} ({e['what']})"


def judge_todo(todo, owns, missing):
    """[(id, status, text)] for the "Not built yet" rows and coverage's
    missing ids; status: listed (coverage finds it missing), unseen (no
    prefix of owns), built (owned, and coverage finds it no longer
    missing), unlisted (coverage finds it missing; no row)."""
    rows = []
    for i in todo:
        if i in missing:
            rows.append((i, "listed", coverage_text(missing[i])))
        elif any(i.startswith(o) for o in owns):
            rows.append((i, "built", next(o for o in owns if i.startswith(o))))
        else:
            rows.append((i, "unseen", ""))
    for i, e in missing.items():
        if i not in todo:
            rows.append((i, "unlisted", str(e["what"])))
    return rows


def todo_line(i, status, text):
    """The check's line for one judged "Not built yet" id."""
    if status == "listed":
        return f"{'TODO (listed)':<16} {i} = {text}"
    if status == "unseen":
        return (f"{'TODO (listed)':<16} {i} (not seen by coverage; held until the change "
                f"that builds it removes the row)")
    if status == "built":
        return (f"FAIL built now: remove its row from UNMET.md {i} (coverage owns "
                f"{text} ids and no longer finds it missing)")
    return (f"{'FAIL':<16} coverage: {i} is not built ({text}) and UNMET.md has no row for "
            f"it; add a row to its \"{NOT_BUILT}\" table")


def check_todo(todo, out_dir):
    """(lines, listed, failing) for the "Not built yet" rows against
    <out>/coverage.json."""
    try:
        owns, missing = read_coverage(out_dir)
    except Missing as e:
        return [f"{LABEL['missing']:<16} {e}"], 0, 1
    rows = judge_todo(todo, owns, missing)
    listed = sum(r[1] in ("listed", "unseen") for r in rows)
    return [todo_line(*r) for r in rows], listed, len(rows) - listed


def report_todo(args, todo):
    """Prints the rows in the wrong table and the "Not built yet" rows
    judged against <out>/coverage.json; returns (listed, failing)."""
    bad = 0
    for p in misplaced(args.unmet):
        print(f"FAIL             {p}")
        bad += 1
    lines, n_todo, todo_bad = check_todo(todo, args.out)
    for line in lines:
        print(line)
    return n_todo, bad + todo_bad


def cmd_check(args, bounds, unmet, todo):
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
    n_todo, todo_bad = report_todo(args, todo)
    bad += todo_bad
    n_unmet = sum(r[1] == "unmet" for r in rows)
    print(f"check_bounds: {len(rows)} bounds, {n_unmet} unmet and listed, "
          f"{n_todo} not built and listed, {bad} failing")
    return 1 if bad else 0


def cmd_todo(args, bounds, unmet, todo):
    """The "Not built yet" table alone against <out>/coverage.json (the
    checker's test of the real UNMET.md beside a coverage run)."""
    n_todo, bad = report_todo(args, todo)
    print(f"check_bounds todo: {n_todo} not built and listed, {bad} failing")
    return 1 if bad else 0


def cmd_unmet(args, bounds, unmet, todo):
    by_id = {b.id: b for b in bounds}
    first, second = read_tables(args.unmet)
    print(f"{args.unmet} with this run's figures ({len(first)} rows):")
    print("| id | bound | this run | what was measured and why it misses | specification |")
    print("|---|---|---|---|---|")
    for i, cells in first.items():
        b = by_id.get(i)
        fig = "no such bound"
        if b:
            ((_, status, text, _),) = evaluate([b], unmet, args.out)
            fig = text if status != "missing" else "not measured: " + text
        why = cells[2] if len(cells) > 2 else ""
        spec = cells[3] if len(cells) > 3 else ""
        print(f"| {i} | {b.text() if b else '?'} | {fig} | {why} | {spec} |")
    print()
    print(f"{args.unmet} \"{NOT_BUILT}\" with this run's coverage ({len(second)} rows):")
    print("| id | what is not built | this run | measured | specification |")
    print("|---|---|---|---|---|")
    runs, notes = this_run_coverage(second, args.out)
    for i, cells in second.items():
        what, measured, spec = (cells[1:] + ["", "", ""])[:3]
        print(f"| {i} | {what} | {runs[i]} | {measured} | {spec} |")
    for note in notes:
        print(note)
    return 0


RUN_TEXT = {"built": "built now", "unseen": "not seen by coverage"}


def this_run_coverage(rows, out_dir):
    """({id: this run's coverage of it}, notes) for the "Not built yet"
    rows: the figure and what for an id coverage finds missing, "built now"
    for an owned one it no longer does, "not seen by coverage" for an id it
    does not own; notes say why coverage.json could not be read, or which
    ids it finds missing that have no row."""
    try:
        owns, missing = read_coverage(out_dir)
    except Missing as e:
        return {i: "coverage.json not written" for i in rows}, [f"coverage: {e}"]
    runs, notes = {}, []
    for i, status, text in judge_todo(rows, owns, missing):
        if i in rows:
            runs[i] = RUN_TEXT.get(status, text)
        else:
            notes.append(f"coverage: {i} is not built ({text}) and has no row here")
    for i in rows:
        if not i.startswith(TODO):
            runs[i] = f"not a {TODO} id: move it to the first table"
    return runs, notes


def main():
    p = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    p.add_argument("mode", choices=["check", "todo", "unmet"])
    p.add_argument("--out", default=os.path.join(ROOT, "out"))
    p.add_argument("--bounds", default=os.path.join(HERE, "bounds.txt"))
    p.add_argument("--unmet", default=os.path.join(ROOT, "UNMET.md"))
    args = p.parse_args()
    bounds = read_bounds(args.bounds)
    unmet = read_unmet(args.unmet)
    todo = read_not_built(args.unmet)
    run = {"check": cmd_check, "todo": cmd_todo, "unmet": cmd_unmet}[args.mode]
    return run(args, bounds, unmet, todo)


if __name__ == "__main__":
    sys.exit(main())

#include "char/Arcs.hh"

#include <algorithm>
#include <set>

#include "liberty/FuncExpr.hh"
#include "util/Error.hh"

namespace aproscal {

bool DerivedArc::isDelay() const {
  return timing_type == "combinational" || timing_type == "rising_edge" ||
         timing_type == "falling_edge";
}

std::string DerivedArc::id() const {
  TimingArc t;
  t.related_pin = related_pin;
  t.timing_type = timing_type;
  t.when = when;
  return t.id(pin);
}

namespace {

using Assign = std::map<std::string, bool>;

// Every assignment of `vars`.
std::vector<Assign> allAssignments(const std::vector<std::string> &vars) {
  std::vector<Assign> out;
  size_t n = vars.size();
  for (size_t bits = 0; bits < (size_t{1} << n); ++bits) {
    Assign a;
    for (size_t i = 0; i < n; ++i) a[vars[i]] = (bits >> (n - 1 - i)) & 1;
    out.push_back(a);
  }
  return out;
}

std::vector<std::string> inputNames(const Cell &cell) {
  std::vector<std::string> out;
  for (const Pin *p : cell.inputs()) out.push_back(p->name);
  return out;
}

std::string where(const Cell &cell, const std::string &pin) {
  return "cell " + cell.name + " pin " + pin;
}

// One arc per sensitizing state of each input, grouped by the sense the
// state gives (the kit splits a non-unate input, xor's, into a positive and
// a negative arc): a group of one state is the arc, without `when`; a group
// of several is one conditional arc (`when`) per state, and defaultArcs adds
// the unconditional one.
void combinationalArcs(const Cell &cell, const Pin &out, const FuncExpr &f,
                       std::vector<DerivedArc> &arcs) {
  std::vector<std::string> vars = f.variables();
  for (const std::string &x : inputNames(cell)) {
    if (std::find(vars.begin(), vars.end(), x) == vars.end()) continue;
    std::vector<std::string> others;
    for (const std::string &v : vars)
      if (v != x) others.push_back(v);
    std::vector<Assign> pos, neg;
    for (Assign s : allAssignments(others)) {
      s[x] = false;
      bool f0 = f.eval(s);
      s[x] = true;
      bool f1 = f.eval(s);
      if (f0 == f1) continue;
      s.erase(x);
      (f1 ? pos : neg).push_back(s);
    }
    for (const auto *group : {&pos, &neg})
      for (const Assign &s : *group) {
        DerivedArc a;
        a.pin = out.name;
        a.related_pin = x;
        a.timing_sense = group == &pos ? "positive_unate" : "negative_unate";
        a.timing_type = "combinational";
        a.side = s;
        if (group->size() > 1) a.when = whenString(others, s);
        arcs.push_back(a);
      }
  }
}

// True when `expr` is true for `pin` high with every other variable chosen to
// make it so, i.e. the enable is active-high in `pin`.
bool activeHigh(const FuncExpr &expr, const std::string &pin) {
  std::vector<std::string> others;
  for (const std::string &v : expr.variables())
    if (v != pin) others.push_back(v);
  for (Assign s : allAssignments(others)) {
    s[pin] = true;
    bool on_high = expr.eval(s);
    s[pin] = false;
    if (on_high && !expr.eval(s)) return true;
  }
  return false;
}

void latchArcs(const Cell &cell, const Pin &out, bool checks, std::vector<DerivedArc> &arcs) {
  const Latch &l = *cell.latch;
  FuncExpr data = FuncExpr::parse(l.data_in, where(cell, "latch data_in"));
  FuncExpr enable = FuncExpr::parse(l.enable, where(cell, "latch enable"));
  if (enable.variables().size() != 1)
    throw Unsupported("clock_several_pins", where(cell, out.name) + ": latch enable '" +
                                                l.enable + "' must name one pin; extend "
                                                "deriveArcs for gated enables");
  std::string en = enable.variables().front();
  bool high = activeHigh(enable, en);
  for (const std::string &d : data.variables()) {
    DerivedArc a;
    a.pin = out.name;
    a.related_pin = d;
    a.timing_type = "combinational";
    Assign s{{d, true}};
    a.timing_sense = data.eval(s) == checks ? "positive_unate" : "negative_unate";
    a.side[en] = high;
    arcs.push_back(a);
  }
  DerivedArc e;
  e.pin = out.name;
  e.related_pin = en;
  e.timing_type = high ? "rising_edge" : "falling_edge";
  e.timing_sense = "non_unate";
  arcs.push_back(e);
  if (!checks) return;  // Q_N: the checks are Q's
  std::string close = high ? "falling" : "rising";
  for (const std::string &d : data.variables())
    for (const char *kind : {"setup_", "hold_"}) {
      DerivedArc c;
      c.pin = d;
      c.related_pin = en;
      c.timing_type = kind + close;
      arcs.push_back(c);
    }
  DerivedArc mpw;
  mpw.pin = en;
  mpw.related_pin = en;
  mpw.timing_type = "min_pulse_width";
  mpw.related_output_pin = out.name;
  arcs.push_back(mpw);
}

bool usesLatchState(const Cell &cell, const FuncExpr &f) {
  if (!cell.latch) return false;
  for (const std::string &v : f.variables())
    if (v == cell.latch->state || v == cell.latch->state_n) return true;
  return false;
}

// Whether `f` is the variable `state` alone.
bool isStateOnly(const FuncExpr &f, const std::string &state) {
  return f.variables().size() == 1 && f.variables()[0] == state;
}

bool usesFlopState(const Cell &cell, const FuncExpr &f) {
  if (!cell.ff) return false;
  for (const std::string &v : f.variables())
    if (v == cell.ff->state || v == cell.ff->state_n) return true;
  return false;
}

// The flop's arcs: clock->Q on the capturing edge, setup and hold of D
// (and of an enable flop's enable) on it, and the clock's minimum pulse
// width (high and low). Every arc but the enable's own checks holds the
// enable at the level that captures D.
void flopArcs(const Storage &st, const std::string &out, std::vector<DerivedArc> &arcs) {
  std::string edge = st.active_high ? "rising" : "falling";
  Assign captures;
  if (!st.enable.empty()) captures[st.enable] = st.enable_high;
  DerivedArc cq;
  cq.pin = out;
  cq.related_pin = st.clock;
  cq.timing_type = edge + "_edge";
  cq.timing_sense = "non_unate";
  cq.side = captures;
  arcs.push_back(cq);
  if (out != st.out) return;  // Q_N: the checks are Q's
  std::vector<std::string> constrained = {st.data};
  if (!st.enable.empty()) constrained.push_back(st.enable);
  for (const std::string &pin : constrained)
    for (const char *kind : {"setup_", "hold_"}) {
      DerivedArc c;
      c.pin = pin;
      c.related_pin = st.clock;
      c.timing_type = kind + edge;
      if (pin == st.data) c.side = captures;
      arcs.push_back(c);
    }
  DerivedArc mpw;
  mpw.pin = st.clock;
  mpw.related_pin = st.clock;
  mpw.timing_type = "min_pulse_width";
  mpw.related_output_pin = st.out;
  mpw.side = captures;
  arcs.push_back(mpw);
}

// The one pin of a data or clock expression, and whether it is taken true.
// An expression of several pins (a scan or enable flop's next_state, a
// gated clock) is refused as `reason`.
std::string onePin(const Cell &cell, const std::string &expr, const std::string &what,
                   const std::string &reason, bool *positive) {
  FuncExpr e = FuncExpr::parse(expr, where(cell, what));
  if (e.variables().size() != 1)
    throw Unsupported(reason, where(cell, what) + " '" + expr +
                                  "' must name one pin; the benches drive one data and one "
                                  "clock pin (extend storageOf and the benches)");
  std::string pin = e.variables().front();
  *positive = activeHigh(e, pin);
  return pin;
}

// Whether `next` is the mux "data when `enable` is at `level`, else
// `state`" over every assignment of its variables.
bool isEnableMux(const FuncExpr &next, const std::string &data, const std::string &enable,
                 bool level, const std::string &state) {
  for (const Assign &a : allAssignments(next.variables()))
    if (next.eval(a) != (a.at(enable) == level ? a.at(data) : a.at(state))) return false;
  return true;
}

// An enable flop's data and enable pins read from its next_state (two pins
// and the state: the data pin captured while the enable is at its level,
// the state held otherwise). Refuses any other next_state of several pins.
void enableFlopPins(const Cell &cell, Storage &s) {
  const Flop &f = *cell.ff;
  FuncExpr next = FuncExpr::parse(f.next_state, where(cell, "ff next_state"));
  std::vector<std::string> pins;
  bool has_state = false;
  for (const std::string &v : next.variables()) {
    if (v == f.state) has_state = true;
    else pins.push_back(v);
  }
  if (has_state && pins.size() == 2)
    for (size_t d = 0; d < 2; ++d)
      for (bool level : {true, false})
        if (isEnableMux(next, pins[d], pins[1 - d], level, f.state)) {
          s.data = pins[d];
          s.enable = pins[1 - d];
          s.enable_high = level;
          return;
        }
  throw Unsupported("next_state_several_pins",
                    where(cell, "ff next_state") + " '" + f.next_state + "' is neither one pin "
                    "nor a data pin and an enable pin choosing between it and the state " +
                    f.state + "; the benches drive those two forms (extend storageOf and the "
                    "benches)");
}

// Refuses a storage cell with an asynchronous clear or preset.
void refuseClearPreset(const Cell &cell, const std::string &group, const std::string &clear,
                       const std::string &preset) {
  if (clear.empty() && preset.empty()) return;
  throw Unsupported("clear_preset",
                    "cell " + cell.name + ": a " + group + " with clear '" + clear +
                        "' / preset '" + preset + "'; the clear, preset, recovery and removal "
                        "arcs and their benches are not built (extend storageOf and the benches)");
}

// Refuses the cell kinds whose arcs and benches are not built: clock
// gates, statetables, tri-state outputs and scan cells.
void refuseUnbuilt(const Cell &cell) {
  const std::string what = "cell " + cell.name + ": ";
  if (!cell.clock_gating_integrated_cell.empty())
    throw Unsupported("clock_gating_integrated_cell",
                      what + "an integrated clock gate (clock_gating_integrated_cell '" +
                          cell.clock_gating_integrated_cell + "'); its gating checks and "
                          "benches are not built");
  if (!cell.statetable.empty())
    throw Unsupported("statetable", what + "a statetable (" + cell.statetable +
                                        ") gives its state; the derivation reads ff, latch "
                                        "and function only");
  for (const Pin &p : cell.pins)
    if (!p.three_state.empty())
      throw Unsupported("three_state",
                        where(cell, p.name) + ": a tri-state output (three_state '" +
                            p.three_state + "'); three_state_enable/disable arcs and their "
                            "benches are not built");
  if (cell.test_cell)
    throw Unsupported("test_cell", what + "a scan cell (test_cell group); its scan arcs, "
                                           "checks and test_cell group are not built");
}

}  // namespace

std::optional<Storage> storageOf(const Cell &cell) {
  if (!cell.latch && !cell.ff) return std::nullopt;
  Storage s;
  s.flop = cell.ff.has_value();
  bool data_positive = true;
  if (s.flop) {
    const Flop &f = *cell.ff;
    refuseClearPreset(cell, "flop", f.clear, f.preset);
    if (FuncExpr::parse(f.next_state, where(cell, "ff next_state")).variables().size() > 1)
      enableFlopPins(cell, s);
    else
      s.data = onePin(cell, f.next_state, "ff next_state", "next_state_several_pins",
                      &data_positive);
    s.clock = onePin(cell, f.clocked_on, "ff clocked_on", "clock_several_pins", &s.active_high);
    s.state = f.state;
    s.state_n = f.state_n;
  } else {
    const Latch &l = *cell.latch;
    refuseClearPreset(cell, "latch", l.clear, l.preset);
    s.data = onePin(cell, l.data_in, "latch data_in", "data_in_several_pins", &data_positive);
    s.clock = onePin(cell, l.enable, "latch enable", "clock_several_pins", &s.active_high);
    s.state = cell.latch->state;
    s.state_n = cell.latch->state_n;
  }
  if (!data_positive)
    throw Unsupported("inverted_data", "cell " + cell.name +
                                           ": inverted data input; extend storageOf");
  for (const Pin *o : cell.outputs()) {
    FuncExpr f = FuncExpr::parse(o->function, where(cell, o->name));
    std::string *slot = isStateOnly(f, s.state)     ? &s.out
                        : isStateOnly(f, s.state_n) ? &s.out_n
                                                    : nullptr;
    if (!slot || !slot->empty())
      throw Error(where(cell, o->name) + ": output '" + o->function + "' of a storage cell is "
                  "neither its state " + s.state + " nor its complement " + s.state_n +
                  " (once each); extend storageOf");
    *slot = o->name;
  }
  if (s.out.empty())
    throw Error("cell " + cell.name + ": no output is the state " + s.state +
                "; the benches read it (extend storageOf)");
  return s;
}

std::vector<DerivedArc> deriveArcs(const Cell &cell) {
  refuseUnbuilt(cell);
  std::vector<DerivedArc> arcs;
  for (const Pin *out : cell.outputs()) {
    if (out->function.empty())
      throw Error(where(cell, out->name) +
                  ": output has no function; the reference Liberty must give one");
    FuncExpr f = FuncExpr::parse(out->function, where(cell, out->name));
    if (usesFlopState(cell, f) || usesLatchState(cell, f)) {
      Storage st = *storageOf(cell);  // throws unless Q or Q_N alone
      if (st.flop) flopArcs(st, out->name, arcs);
      else latchArcs(cell, *out, out->name == st.out, arcs);
    } else {
      combinationalArcs(cell, *out, f, arcs);
    }
  }
  return arcs;
}

bool isComplementOutput(const Cell &cell, const DerivedArc &arc) {
  std::optional<Storage> st = storageOf(cell);
  return st && !st->out_n.empty() && arc.pin == st->out_n;
}

std::vector<Assign> leakageStates(const Cell &cell) {
  std::vector<std::string> vars = inputNames(cell);
  std::optional<Storage> st = storageOf(cell);
  if (st) vars.push_back(st->out);
  std::vector<Assign> out;
  for (const Assign &a : allAssignments(vars)) {
    // An open latch passes its data: Q differs from D in no reachable state.
    bool open = st && !st->flop && a.at(st->clock) == st->active_high;
    if (open && a.at(st->data) != a.at(st->out)) continue;
    out.push_back(a);
  }
  return out;
}

bool quietState(const Cell &cell, const std::string &pin, Assign *side) {
  side->clear();
  std::vector<std::string> others;
  for (const std::string &n : inputNames(cell))
    if (n != pin) others.push_back(n);
  if (cell.ff) {
    // The clock toggles with data low and Q prepared low; data and an
    // enable toggle with the clock held at its active level after a capture
    // (the master closed). An enable captures while the others toggle, so
    // that the preparing edge stores data; data is low while it toggles.
    Storage st = *storageOf(cell);
    if (pin == st.clock) {
      (*side)[st.data] = false;
    } else {
      (*side)[st.clock] = st.active_high;
      if (pin == st.enable) (*side)[st.data] = false;
    }
    if (!st.enable.empty() && pin != st.enable) (*side)[st.enable] = st.enable_high;
    return true;
  }
  if (cell.latch) {
    FuncExpr enable = FuncExpr::parse(cell.latch->enable, where(cell, "enable"));
    FuncExpr data = FuncExpr::parse(cell.latch->data_in, where(cell, "data_in"));
    std::string en = enable.variables().front();
    if (pin == en) {
      // Enable toggles while data equals the stored value: low data, so the
      // latch holds what it passes.
      for (const std::string &d : data.variables()) (*side)[d] = false;
    } else {
      (*side)[en] = !activeHigh(enable, en);
    }
    return true;
  }
  for (Assign s : allAssignments(others)) {
    bool quiet = true;
    for (const Pin *out : cell.outputs()) {
      FuncExpr f = FuncExpr::parse(out->function, where(cell, out->name));
      s[pin] = false;
      bool f0 = f.eval(s);
      s[pin] = true;
      quiet = quiet && f0 == f.eval(s);
    }
    if (quiet) {
      s.erase(pin);
      *side = s;
      return true;
    }
  }
  return false;
}

bool arcOutput(const Cell &cell, const DerivedArc &arc, bool input_high) {
  const Pin *out = cell.pin(arc.pin);
  if (!out) throw Error("cell " + cell.name + " has no pin " + arc.pin);
  Assign s = arc.side;
  s[arc.related_pin] = input_high;
  FuncExpr f = FuncExpr::parse(out->function, where(cell, out->name));
  if (usesLatchState(cell, f)) {
    bool d = FuncExpr::parse(cell.latch->data_in, where(cell, "data_in")).eval(s);
    s[cell.latch->state] = d;
    s[cell.latch->state_n] = !d;
  }
  return f.eval(s);
}

namespace {

std::string key(const std::string &pin, const std::string &rel,
                const std::string &type, const std::string &sense) {
  return pin + " " + rel + " " + type + " " + sense;
}

}  // namespace

std::vector<DerivedArc> defaultArcs(const std::vector<DerivedArc> &arcs) {
  std::vector<DerivedArc> out;
  std::set<std::string> seen;
  for (const DerivedArc &a : arcs) {
    if (a.when.empty() || !a.isDelay()) continue;
    std::string k = key(a.pin, a.related_pin, a.timing_type, a.timing_sense);
    if (!seen.insert(k).second) continue;
    DerivedArc d = a;
    d.when.clear();
    d.side.clear();
    out.push_back(d);
  }
  return out;
}

std::vector<std::string> diffArcLists(const std::vector<DerivedArc> &derived,
                                      const Cell &reference) {
  struct Ref { std::string key, when, id; bool used = false; };
  std::vector<Ref> refs;
  for (const Pin &p : reference.pins)
    for (const TimingArc &t : p.timing)
      refs.push_back({key(p.name, t.related_pin, t.timing_type, t.timing_sense),
                      t.when, t.id(p.name)});
  std::vector<DerivedArc> all = derived, defaults = defaultArcs(derived);
  all.insert(all.end(), defaults.begin(), defaults.end());
  std::vector<std::string> diffs;
  for (size_t i = 0; i < all.size(); ++i) {
    const DerivedArc &a = all[i];
    std::string k = key(a.pin, a.related_pin, a.timing_type, a.timing_sense);
    bool found = false;
    for (Ref &r : refs)
      if (!r.used && r.key == k && sameWhen(r.when, a.when)) {
        r.used = found = true;
        break;
      }
    // A conditional arc, or the default of a group of them, may be one the
    // reference does not list: it writes one of the two forms.
    bool optional = !a.when.empty() || i >= derived.size();
    if (!found && !optional)
      diffs.push_back(reference.name + ": derived arc " + a.id() + " (" +
                      a.timing_sense + ") is not in the reference");
  }
  for (const Ref &r : refs)
    if (!r.used)
      diffs.push_back(reference.name + ": reference arc " + r.id +
                      " was not derived from the function strings");
  return diffs;
}

}  // namespace aproscal

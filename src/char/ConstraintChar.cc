// Latch and flop timing checks (setup, hold, minimum pulse width) by
// bracketing searches over candidate decks, and their judging; an enable
// flop's enable pin is benched as a constrained pin of its own.
#include "char/ConstraintChar.hh"

#include <algorithm>
#include <cmath>
#include <map>
#include <optional>
#include <string>
#include <vector>

#include "liberty/FuncExpr.hh"
#include "spice/MeasureParser.hh"
#include "spice/StepCap.hh"
#include "util/Error.hh"
#include "util/Text.hh"

namespace aproscal {

namespace {

constexpr double kLead = 50e-12;
constexpr int kCandidates = 7;      // interior points per round
// Search brackets beyond the ramps' own span (see checkBracket): setup
// starts failing this much before the enable and data ramps overlap fully,
// hold this far on either side; setup and pulse width pass by this much
// past twice the ramps.
constexpr double kSetupEarlyMargin = 0.5e-9;
constexpr double kHoldMargin = 1e-9;
constexpr double kCheckLateMargin = 2e-9;
// A flop's preparing capture: the clock holds this long at each level.
constexpr double kPrepHold = 200e-12;

double tailWindow(double ramp) { return 300e-12 + 4.0 * ramp + 1e-9; }

}  // namespace

CheckKind checkKindOf(const std::string &timing_type) {
  if (timing_type.rfind("setup", 0) == 0) return CheckKind::Setup;
  if (timing_type.rfind("hold", 0) == 0) return CheckKind::Hold;
  return CheckKind::MinPulseWidth;
}

Stimulus checkStimulus(CheckKind kind, bool data_rises, double x, double t_close,
                       double td, double v, bool active_high) {
  Stimulus s;
  double on = active_high ? v : 0.0, off = active_high ? 0.0 : v;
  double f = 0.5;
  double anchor = kLead + t_close + td + std::fabs(x);
  double t_em = anchor;
  double t_dm = kind == CheckKind::Setup ? anchor - x : anchor + x;
  double d_old = data_rises ? 0.0 : v, d_new = data_rises ? v : 0.0;
  Pwl en(on), d(d_old);
  en.rampAt(t_em - f * t_close, off, t_close);
  d.rampAt(t_dm - f * td, d_new, td);
  s.tclose = t_em;
  s.tend = std::max(t_em + t_close, t_dm + td) + tailWindow(std::max(t_close, td));
  s.pwl_en = en.holdUntil(s.tend).text();
  s.pwl_d = d.holdUntil(s.tend).text();
  return s;
}

namespace {

// A pulse from `base` to `peak` and back: the first ramp starts at r0 and
// the two 50 % points lie x apart; a triangle when the second ramp starts
// before the first ends. Returns the second edge's 50 % time.
double addPulse(Pwl &en, double r0, double x, double t_first, double t_second, double base,
                double peak) {
  double t_pm = r0 + 0.5 * t_first;           // first edge's 50 %
  double f0 = t_pm + x - 0.5 * t_second;      // second ramp starts
  if (f0 >= r0 + t_first) {
    en.rampAt(r0, peak, t_first).rampAt(f0, base, t_second);
  } else {
    // The second ramp starts before the first one ends: a triangle.
    double a = 1.0 / t_first, b = 1.0 / t_second;
    double t_peak = (r0 * a + 1.0 + f0 * b) / (a + b);
    double frac = (t_peak - r0) * a;
    en.rampAt(r0, base + (peak - base) * frac, t_peak - r0);
    en.rampAt(t_peak, base, f0 + t_second - t_peak);
  }
  return f0 + 0.5 * t_second;
}

}  // namespace

Stimulus pulseStimulus(bool data_rises, double x, double t_open, double t_close,
                       double td, double v, bool active_high) {
  Stimulus s;
  double on = active_high ? v : 0.0, off = active_high ? 0.0 : v;
  double d_old = data_rises ? 0.0 : v, d_new = data_rises ? v : 0.0;
  Pwl en(on), d(d_old);
  en.rampAt(kLead, off, t_close);
  double td0 = kLead + 2 * t_close + 200e-12;
  d.rampAt(td0, d_new, td);
  double r0 = td0 + 2 * td + 200e-12;         // enable starts to open
  s.tclose = addPulse(en, r0, x, t_open, t_close, off, on);
  s.tend = s.tclose + 0.5 * t_close + tailWindow(std::max(t_open, t_close));
  s.pwl_en = en.holdUntil(s.tend).text();
  s.pwl_d = d.holdUntil(s.tend).text();
  return s;
}

namespace {

// A flop's clock starts inactive and captures `q` (data starts there) at
// kLead; the clock returns inactive. Returns when data may next move.
double flopPrep(Pwl &clk, double t_cap, double t_back, double on, double off) {
  clk.rampAt(kLead, on, t_cap);
  double back = kLead + t_cap + kPrepHold;
  clk.rampAt(back, off, t_back);
  return back + t_back + kPrepHold;
}

}  // namespace

Stimulus flopCheckStimulus(CheckKind kind, bool data_rises, double x, double t_cap,
                           double t_back, double td, double v, bool active_high) {
  Stimulus s;
  double on = active_high ? v : 0.0, off = active_high ? 0.0 : v;
  double d_old = data_rises ? 0.0 : v, d_new = data_rises ? v : 0.0;
  bool setup = kind == CheckKind::Setup;
  // Setup: Q holds old, data moves to new before the capture. Hold: Q holds
  // new, data returns to old, the edge captures old, data moves to new after.
  Pwl clk(off), d(setup ? d_old : d_new);
  double t = flopPrep(clk, t_cap, t_back, on, off);
  if (!setup) {
    d.rampAt(t, d_old, td);
    t += td + kPrepHold;
  }
  double anchor = t + td + t_cap + std::fabs(x);  // capture edge 50 %
  double t_dm = setup ? anchor - x : anchor + x;  // data 50 %
  clk.rampAt(anchor - 0.5 * t_cap, on, t_cap);
  d.rampAt(t_dm - 0.5 * td, d_new, td);
  s.tclose = anchor;
  s.tedge = anchor - 0.5 * t_cap;
  s.tend = std::max(anchor + t_cap, t_dm + td) + tailWindow(std::max(t_cap, td));
  s.pwl_en = clk.holdUntil(s.tend).text();
  s.pwl_d = d.holdUntil(s.tend).text();
  return s;
}

Stimulus flopPulseStimulus(bool high_pulse, bool data_rises, double x, double t_cap,
                           double t_back, double td, double v, bool active_high) {
  Stimulus s;
  double on = active_high ? v : 0.0, off = active_high ? 0.0 : v;
  // Q holds the old value; data moves to the new one before the pulse, and
  // the pulse of width x must store it.
  double d_old = data_rises ? 0.0 : v, d_new = data_rises ? v : 0.0;
  Pwl clk(off), d(d_old);
  double t = flopPrep(clk, t_cap, t_back, on, off);
  bool active_pulse = high_pulse == active_high;
  if (!active_pulse) {
    // A pulse of the inactive level between two captures: the clock
    // returns active first (capturing old again), then pulses.
    clk.rampAt(t, on, t_cap);
    t += t_cap + kPrepHold;
  }
  d.rampAt(t, d_new, td);
  t += td + kPrepHold;
  double base = active_pulse ? off : on, peak = active_pulse ? on : off;
  double first = active_pulse ? t_cap : t_back, second = active_pulse ? t_back : t_cap;
  s.tclose = addPulse(clk, t, x, first, second, base, peak);
  s.tedge = t;
  s.tend = s.tclose + 0.5 * second + tailWindow(std::max(t_cap, t_back));
  s.pwl_en = clk.holdUntil(s.tend).text();
  s.pwl_d = d.holdUntil(s.tend).text();
  return s;
}

Stimulus enableCheckStimulus(CheckKind kind, bool enable_rises, bool data_high, double x,
                             double t_cap, double t_back, double td, double v,
                             bool active_high, bool enable_high) {
  Stimulus s;
  double on = active_high ? v : 0.0, off = active_high ? 0.0 : v;
  double d_level = data_high ? v : 0.0;
  double e_cap = enable_high ? v : 0.0, e_new = enable_rises ? v : 0.0, e_old = v - e_new;
  bool setup = kind == CheckKind::Setup;
  // The preparing capture stores the complement of data's level; then data
  // takes its level and the enable its old one, and the enable moves.
  Pwl clk(off), d(v - d_level), e(e_cap);
  double t = flopPrep(clk, t_cap, t_back, on, off);
  d.rampAt(t, d_level, td);
  if (e_old != e_cap) e.rampAt(t, e_old, td);
  t += td + kPrepHold;
  double anchor = t + td + t_cap + std::fabs(x);  // capture edge 50 %
  double t_em = setup ? anchor - x : anchor + x;  // enable 50 %
  clk.rampAt(anchor - 0.5 * t_cap, on, t_cap);
  e.rampAt(t_em - 0.5 * td, e_new, td);
  s.tclose = anchor;
  s.tedge = anchor - 0.5 * t_cap;
  s.tend = std::max(anchor + t_cap, t_em + td) + tailWindow(std::max(t_cap, td));
  s.pwl_en = clk.holdUntil(s.tend).text();
  s.pwl_d = d.holdUntil(s.tend).text();
  s.pwl_e = e.holdUntil(s.tend).text();
  return s;
}

QOutcome flopOutcome(const Cell &cell, const CheckCase &c) {
  std::optional<Storage> st = storageOf(cell);
  if (!st || !st->flop)
    throw Error("cell " + cell.name + " is not a flop: no capture outcome for its checks");
  QOutcome q;
  std::map<std::string, bool> at_edge;  // the pins' levels the capture edge sees
  if (!st->enable.empty()) at_edge[st->enable] = st->enable_high;
  if (c.kind == CheckKind::MinPulseWidth) {
    q.before = !c.rises;
    at_edge[st->data] = c.rises;
  } else if (c.pin == st->data) {
    q.before = c.kind == CheckKind::Setup ? !c.rises : c.rises;
    at_edge[st->data] = !q.before;
  } else if (c.pin == st->enable) {
    q.before = !c.data_high;
    at_edge[st->data] = c.data_high;
    at_edge[st->enable] = c.kind == CheckKind::Setup ? c.rises : !c.rises;
  } else {
    throw Error("cell " + cell.name + ": pin " + c.pin + " is neither the data pin " + st->data +
                " nor the enable pin '" + st->enable + "'; no check constrains it");
  }
  at_edge[st->state] = q.before;
  q.after = FuncExpr::parse(cell.ff->next_state, "cell " + cell.name + " ff next_state")
                .eval(at_edge);
  return q;
}

namespace {

struct SearchState {
  const DerivedArc *arc;
  CheckCase c;
  // The table it fills: rise_constraint (a flop's high pulse) or
  // fall_constraint; for setup and hold the constrained pin's edge's own.
  bool table_rise;
  size_t i, j;  // en slew index, data slew index
  Bracket bracket;
  double dq_open = 0.0;
  bool done = false;
};

// The reference table's grid with every value unset (NaN) until measured.
Table gridOnly(const Table &t) {
  Table g = t;
  std::fill(g.values.begin(), g.values.end(), std::nan(""));
  return g;
}

const TimingArc *referenceArc(const Cell &ref, const DerivedArc &a) {
  const Pin *p = ref.pin(a.pin);
  if (p)
    for (const TimingArc &t : p->timing)
      if (t.related_pin == a.related_pin && t.timing_type == a.timing_type) return &t;
  throw Error("reference cell " + ref.name + " has no arc " + a.id() +
              "; the grid for it is unknown");
}

// Judges one round of a search's candidates and narrows its bracket; true
// when the search is done.
bool advanceSearch(SearchState &st, const std::vector<double> &xs, const SpiceResult &result,
                   const CheckBench &lb, const Cell &cell, int round, double tol) {
  MeasureLog log = parseMeasureLog(result.output);
  std::vector<CheckMeasures> ms;
  for (size_t k = 0; k < xs.size(); ++k)
    ms.push_back(lb.measures(log, static_cast<int>(k),
                             {result.deck_path, cell.name, st.arc->id(),
                              "candidate " + spiceNumber(xs[k]) + " s"}));
  if (round == 0 && lb.needsReference(st.c)) {
    if (!ms.back().has_dq)
      throw Error("cell " + cell.name + ", arc " + st.arc->id() +
                  ": no reference delay to Q at the bracket's far end (deck " +
                  result.deck_path + "); widen the bracket");
    st.dq_open = ms.back().dq;
  }
  std::vector<bool> pass;
  for (const CheckMeasures &m : ms) pass.push_back(lb.judge(st.c, m, st.dq_open));
  if (st.c.kind == CheckKind::MinPulseWidth && st.bracket.lo == 0.0 && !xs.empty() &&
      xs.front() == 0.0 && pass.front()) {
    // A pulse of zero width at 50 % (a triangle peaking at half the supply)
    // already writes the latch: the measured minimum is not positive and
    // the table holds 0, the least width Liberty can require.
    st.bracket = {0.0, 0.0};
    st.done = true;
    return true;
  }
  Bracket nb;
  std::string why;
  if (!narrowBracket(st.bracket, xs, pass, &nb, &why))
    throw Error("cell " + cell.name + ", arc " + st.arc->id() + ", point (" +
                std::to_string(st.i) + "," + std::to_string(st.j) + "): the check " + why +
                " (deck " + result.deck_path + ")");
  st.bracket = nb;
  st.done = st.bracket.width() <= tol;
  return st.done;
}

}  // namespace

CheckBench::CheckBench(Bench &bench, const Cell &cell, double load)
    : bench_(bench), cell_(cell), load_(load) {
  std::optional<Storage> st = storageOf(cell);
  if (!st) throw Error("cell " + cell.name + " is neither a latch nor a flop: no timing checks");
  st_ = *st;
  high_ = st->active_high;
  flop_ = st->flop;
  v_ = bench.pinVoltage(cell, *cell.pin(st->data));
  vout_ = bench.pinVoltage(cell, *cell.pin(st->out));
  auto node_of = [&](const Pin &p) -> std::string {
    if (p.name == st->data) return "d";
    if (p.name == st->clock) return "en";
    if (p.name == st->enable) return "de";
    if (p.name == st->out) return "out";
    if (p.name == st->out_n) return "o_" + toLower(p.name);  // Q_N, unloaded
    throw Error(cell.name + ": pin " + p.name + " is neither data (" + st->data + "), clock (" +
                st->clock + "), enable ('" + st->enable + "') nor output (" + st->out +
                "); the timing-check bench drives only those (and leaves Q_N open)");
  };
  ports_ = instancePorts(bench.netlist(cell.name), Bench::portMap(cell, node_of));
}

CheckBench::Ramps CheckBench::ramps(const Table &t, size_t i, size_t j,
                                              bool data_rises) const {
  const Thresholds &thr = bench_.thresholds();
  Ramps r;
  r.t_close = thr.rampTime(t.index_1[i], !high_);
  r.t_open = thr.rampTime(t.index_1[i], high_);
  r.td = t.index_2.empty() ? thr.rampTime(t.index_1.front(), data_rises)
                           : thr.rampTime(t.index_2[j], data_rises);
  return r;
}

std::vector<DeckRecord> CheckBench::records(const CheckCase &c, const Ramps &r,
                                            const std::vector<double> &xs) const {
  const Thresholds &thr = bench_.thresholds();
  std::string edge = c.rises ? "rise" : "fall";
  std::vector<DeckRecord> out;
  for (size_t k = 0; k < xs.size(); ++k) {
    Stimulus sm = stimulus(c, r, xs[k]);
    DeckRecord rec{{"k", std::to_string(k)}, {"pwl_d", sm.pwl_d}, {"pwl_en", sm.pwl_en},
                   {"tclose", spiceNumber(sm.tclose)}, {"tend", spiceNumber(sm.tend)},
                   {"tstop", spiceNumber(sm.tend + 20e-12)}};
    if (!st_.enable.empty()) rec["pwl_e"] = sm.pwl_e;
    if (!flop_) {
      // Data to Q: the data pin's first edge to Q's first edge.
      rec.insert({{"trig_node", "d"}, {"trig_td", "0"}, {"targ_td", "0"}, {"trig_edge", edge},
                  {"trig_mid", spiceNumber((c.rises ? thr.input_rise : thr.input_fall) * v_)},
                  {"q_edge", edge}});
    } else {
      // Clock to Q: the capture edge to Q's edge towards the value captured
      // (where Q keeps its value, towards the other: a glitch that got
      // through), both after the capture edge starts.
      QOutcome q = flopOutcome(cell_, c);
      bool q_rises = q.moves() ? q.after : !q.before;
      rec.insert({{"trig_node", "en"}, {"trig_td", spiceNumber(sm.tedge)},
                  {"targ_td", spiceNumber(sm.tedge)}, {"trig_edge", high_ ? "rise" : "fall"},
                  {"trig_mid", spiceNumber((high_ ? thr.input_rise : thr.input_fall) * v_)},
                  {"q_edge", q_rises ? "rise" : "fall"}});
    }
    bool q_rises = rec["q_edge"] == "rise";
    rec["vout_mid"] = spiceNumber((q_rises ? thr.output_rise : thr.output_fall) * vout_);
    out.push_back(rec);
  }
  return out;
}

std::vector<DeckRecord> CheckBench::records(CheckKind kind, bool data_rises, const Ramps &r,
                                            const std::vector<double> &xs,
                                            bool pulse_high) const {
  if (!st_.enable.empty())
    throw Error("cell " + cell_.name + ": an enable flop's checks constrain " + st_.data +
                " and " + st_.enable + "; its candidates need the constrained pin "
                "(CheckBench::records with a CheckCase)");
  CheckCase c;
  c.kind = kind;
  c.pin = kind == CheckKind::MinPulseWidth ? st_.clock : st_.data;
  c.rises = data_rises;
  c.pulse_high = pulse_high;
  return records(c, r, xs);
}

std::vector<CheckCase> CheckBench::cases(const DerivedArc &arc, bool table_rise) const {
  CheckCase c;
  c.kind = checkKindOf(arc.timing_type);
  c.pin = arc.pin;
  c.rises = table_rise;
  c.pulse_high = table_rise;
  // A pulse width must store either value, and an enable must decide
  // either way: both are searched and the table takes the larger.
  CheckCase other = c;
  if (c.kind == CheckKind::MinPulseWidth) {
    c.rises = true;
    other.rises = false;
    return {c, other};
  }
  if (arc.pin != st_.enable) return {c};
  other.data_high = false;
  return {c, other};
}

bool CheckBench::needsReference(const CheckCase &c) const {
  if (!flop_) return needsReference(c.kind);
  return c.kind != CheckKind::MinPulseWidth && flopOutcome(cell_, c).moves();
}

bool CheckBench::judge(const CheckCase &c, const CheckMeasures &m, double dq_ref) const {
  if (!flop_) return judgeCheck(c.kind, c.rises, m, vout_, dq_ref, kCheckDegrade);
  return judgeFlopCheck(c.kind, flopOutcome(cell_, c), m, vout_, dq_ref, kCheckDegrade);
}

Stimulus CheckBench::stimulus(const CheckCase &c, const Ramps &r, double x) const {
  if (!flop_) {
    if (c.kind == CheckKind::MinPulseWidth)
      return pulseStimulus(c.rises, x, r.t_open, r.t_close, r.td, v_, high_);
    return checkStimulus(c.kind, c.rises, x, r.t_close, r.td, v_, high_);
  }
  // The capture edge is the clock's active edge (t_open), the return its
  // inactive one (t_close).
  if (c.pin == st_.enable && !st_.enable.empty())
    return enableCheckStimulus(c.kind, c.rises, c.data_high, x, r.t_open, r.t_close, r.td, v_,
                               high_, st_.enable_high);
  Stimulus s = c.kind == CheckKind::MinPulseWidth
                   ? flopPulseStimulus(c.pulse_high, c.rises, x, r.t_open, r.t_close, r.td, v_,
                                       high_)
                   : flopCheckStimulus(c.kind, c.rises, x, r.t_open, r.t_close, r.td, v_, high_);
  // An enable holds its capturing level through the data pin's checks.
  if (!st_.enable.empty())
    s.pwl_e = Pwl(st_.enable_high ? v_ : 0.0).holdUntil(s.tend).text();
  return s;
}

DeckValues CheckBench::values() const {
  DeckValues v = bench_.commonValues(cell_);
  v.set("load", load_).set("ports", ports_);
  return v;
}

void CheckBench::addEnableSources(DeckValues &v) const {
  std::vector<DeckRecord> sources;
  if (!st_.enable.empty()) sources.push_back({{"name", "de"}, {"node", "de"}});
  v.setList("enables", sources);
}

CheckMeasures CheckBench::measures(const MeasureLog &log, int k,
                                        const MeasureContext &ctx) const {
  CheckMeasures m;
  m.qend = requireMeasure(log, k, "qend", ctx);
  m.qmax = requireMeasure(log, k, "qmax", ctx);
  m.qmin = requireMeasure(log, k, "qmin", ctx);
  const PointMeasures *pm = log.point(k);
  auto it = pm->values.find("dq");
  m.has_dq = it != pm->values.end();
  if (m.has_dq) m.dq = it->second;
  return m;
}

bool judgeCheck(CheckKind kind, bool data_rises, const CheckMeasures &m, double vout,
                double dq_open, double degrade, bool flop) {
  double v_new = data_rises ? vout : 0.0, v_old = data_rises ? 0.0 : vout;
  if (flop && kind == CheckKind::Hold)
    return std::fabs(m.qend - v_old) < 0.1 * vout && m.has_dq &&
           m.dq <= (1.0 + degrade) * dq_open;
  switch (kind) {
    case CheckKind::Setup:
      return std::fabs(m.qend - v_new) < 0.1 * vout && m.has_dq &&
             m.dq <= (1.0 + degrade) * dq_open;
    case CheckKind::Hold: {
      double moved = data_rises ? m.qmax - v_old : v_old - m.qmin;
      return moved < degrade * vout && std::fabs(m.qend - v_old) < 0.1 * vout;
    }
    case CheckKind::MinPulseWidth:
      return std::fabs(m.qend - v_new) < 0.1 * vout;
  }
  return false;
}

bool judgeFlopCheck(CheckKind kind, const QOutcome &q, const CheckMeasures &m, double vout,
                    double dq_ref, double degrade) {
  // Where Q keeps its value, the glitch criterion of a latch's hold, the
  // other value playing the new data.
  if (!q.moves()) return judgeCheck(CheckKind::Hold, !q.before, m, vout, 0.0, degrade);
  double v_after = q.after ? vout : 0.0;
  bool ends_right = std::fabs(m.qend - v_after) < 0.1 * vout;
  if (kind == CheckKind::MinPulseWidth) return ends_right;
  return ends_right && m.has_dq && m.dq <= (1.0 + degrade) * dq_ref;
}

Bracket checkBracket(CheckKind kind, const CheckBench::Ramps &r) {
  double ramps = r.t_close + r.td;
  switch (kind) {
    case CheckKind::Setup:
      return {-ramps - kSetupEarlyMargin, 2 * ramps + kCheckLateMargin};
    case CheckKind::Hold:
      return {-ramps - kHoldMargin, ramps + kHoldMargin};
    case CheckKind::MinPulseWidth:
      break;
  }
  return {0.0, 2 * (r.t_open + r.t_close) + kCheckLateMargin};
}

std::string checkDeckName(const std::string &cell, const std::string &timing_type,
                          bool table_rise, size_t i, size_t j, int round,
                          const std::string &variant) {
  return cell + "__" + timing_type + (table_rise ? "_r" : "_f") + variant + "_" +
         std::to_string(i) + "_" + std::to_string(j) + "_round" + std::to_string(round);
}

namespace {

// Every constraint arc's tables on the reference grids, values unset.
std::vector<ConstraintTables> unsetTables(const Cell &reference,
                                          const std::vector<DerivedArc> &arcs) {
  std::vector<ConstraintTables> out;
  for (const DerivedArc &a : arcs) {
    if (a.isDelay()) continue;
    const TimingArc *ref = referenceArc(reference, a);
    std::optional<Storage> st = storageOf(reference);
    ConstraintTables ct;
    ct.open_low = checkKindOf(a.timing_type) == CheckKind::MinPulseWidth && st && !st->flop &&
                  !st->active_high;
    const char *name = ct.open_low ? "fall_constraint" : "rise_constraint";
    const Table *grid = ref->table(name);
    if (!grid) throw Error("reference arc " + a.id() + " has no " + name + " grid");
    ct.arc = a;
    ct.rise = gridOnly(*grid);
    // A latch enable's pulse width is one table (its open level); a flop's
    // clock has both levels where the reference lists them.
    const Table *fg = ref->table("fall_constraint");
    if (checkKindOf(a.timing_type) != CheckKind::MinPulseWidth) {
      if (!fg) throw Error("reference arc " + a.id() + " has no fall_constraint grid");
      ct.fall = gridOnly(*fg);
    } else if (fg && st && st->flop) {
      ct.fall = gridOnly(*fg);
    }
    out.push_back(ct);
  }
  return out;
}

// One search per grid point and case of every table in `tables` (which
// must outlive the searches: they point at its arcs).
std::vector<SearchState> plannedSearches(const std::vector<ConstraintTables> &tables,
                                         const CheckBench &lb) {
  std::vector<SearchState> searches;
  for (const ConstraintTables &ct : tables)
    for (int e = 0; e < (ct.fall.empty() ? 1 : 2); ++e) {
      const Table &t = e == 0 ? ct.rise : ct.fall;
      std::vector<CheckCase> cases = lb.cases(ct.arc, e == 0);
      for (size_t i = 0; i < t.rows(); ++i)
        for (size_t j = 0; j < t.cols(); ++j)
          for (const CheckCase &c : cases)
            searches.push_back(
                {&ct.arc, c, e == 0, i, j, checkBracket(c.kind, lb.ramps(t, i, j, c.rises))});
    }
  return searches;
}

ConstraintTables &ownerOf(std::vector<ConstraintTables> &tables, const SearchState &s) {
  for (ConstraintTables &ct : tables)
    if (&ct.arc == s.arc) return ct;
  throw Error("internal: timing-check search of " + s.arc->id() +
              " has no table; report this as a bug");
}

Table &tableOf(std::vector<ConstraintTables> &tables, const SearchState &s) {
  ConstraintTables &ct = ownerOf(tables, s);
  return s.table_rise ? ct.rise : ct.fall;
}

// What tells a search's deck from its partner's, whose table takes the
// larger of the two: "_d1"/"_d0" for a pulse width's new data and an
// enable's data level; empty for a table of one case.
std::string caseVariant(const SearchState &st, const CheckBench &lb) {
  if (st.c.kind == CheckKind::MinPulseWidth) return st.c.rises ? "_d1" : "_d0";
  if (lb.cases(*st.arc, st.table_rise).size() < 2) return "";
  return st.c.data_high ? "_d1" : "_d0";
}

// One deck per open search, its candidates as points; `plan` gets each
// deck's search index and candidates.
std::vector<SpiceJob> roundJobs(std::vector<ConstraintTables> &tables,
                                const std::vector<SearchState> &searches,
                                const CheckBench &lb, const DeckTemplate &deck,
                                const Cell &cell, int round, double tstep,
                                std::vector<std::pair<size_t, std::vector<double>>> *plan) {
  std::vector<SpiceJob> jobs;
  for (size_t s = 0; s < searches.size(); ++s) {
    const SearchState &st = searches[s];
    if (st.done) continue;
    std::vector<double> xs = interiorPoints(st.bracket, kCandidates);
    if (round == 0) {
      xs.insert(xs.begin(), st.bracket.lo);
      xs.push_back(st.bracket.hi);
    }
    DeckValues dv = lb.values();
    lb.addEnableSources(dv);
    std::vector<DeckRecord> points =
        lb.records(st.c, lb.ramps(tableOf(tables, st), st.i, st.j, st.c.rises), xs);
    StepCap(deck.name()).addRecords(points, tstep).set(dv);
    dv.setList("points", points);
    jobs.push_back({checkDeckName(cell.name, st.arc->timing_type, st.table_rise, st.i, st.j,
                                  round, caseVariant(st, lb)),
                    deck.fill(dv)});
    plan->emplace_back(s, xs);
  }
  return jobs;
}

// A finished search into its table: a table of two cases (a pulse width's
// data values, an enable's data levels) holds the larger (each kept in
// `cases` for the report).
void recordResult(std::vector<ConstraintTables> &tables, const SearchState &st,
                  const CheckBench &lb) {
  double &cell = tableOf(tables, st).at(st.i, st.j);
  double x = st.bracket.hi;
  if (lb.cases(*st.arc, st.table_rise).size() < 2) {
    cell = x;
    return;
  }
  cell = std::isnan(cell) ? x : std::max(cell, x);
  bool high = st.c.kind == CheckKind::MinPulseWidth ? st.c.rises : st.c.data_high;
  ownerOf(tables, st).cases.push_back({st.table_rise, high, st.i, st.j, x});
}

void requireResolved(const Cell &cell, const std::vector<ConstraintTables> &tables) {
  for (const ConstraintTables &ct : tables)
    for (const Table *t : {&ct.rise, &ct.fall})
      for (double x : t->values)
        if (std::isnan(x))
          throw Error("cell " + cell.name + ", arc " + ct.arc.id() +
                      ": a grid point was never resolved; rerun with a wider bracket");
}

}  // namespace

std::vector<SpiceJob> firstCheckRound(Bench &bench, const Cell &cell, const Cell &reference,
                                      const std::vector<DerivedArc> &arcs, double load) {
  if (!storageOf(cell)) return {};
  std::vector<ConstraintTables> tables = unsetTables(reference, arcs);
  CheckBench lb(bench, cell, load);
  std::vector<SearchState> searches = plannedSearches(tables, lb);
  std::vector<std::pair<size_t, std::vector<double>>> plan;
  return roundJobs(tables, searches, lb, bench.deck("latch_constraint.sp"), cell, 0,
                   bench.accuracy().tstep, &plan);
}

std::vector<ConstraintTables> characterizeConstraints(Bench &bench, const Cell &cell,
                                                      const Cell &reference,
                                                      const std::vector<DerivedArc> &arcs,
                                                      double load, double tol) {
  if (!storageOf(cell)) return {};
  std::vector<ConstraintTables> out = unsetTables(reference, arcs);
  CheckBench lb(bench, cell, load);
  std::vector<SearchState> searches = plannedSearches(out, lb);
  NgspiceRunner runner = bench.runner("constraints");
  DeckTemplate deck = bench.deck("latch_constraint.sp");
  for (int round = 0;; ++round) {
    std::vector<std::pair<size_t, std::vector<double>>> plan;
    std::vector<SpiceJob> jobs =
        roundJobs(out, searches, lb, deck, cell, round, bench.accuracy().tstep, &plan);
    if (jobs.empty()) break;
    std::vector<SpiceResult> results =
        runner.run(jobs, cell.name + " timing checks, round " + std::to_string(round + 1));
    for (size_t r = 0; r < results.size(); ++r) {
      SearchState &st = searches[plan[r].first];
      ownerOf(out, st).runs += static_cast<int>(plan[r].second.size());
      ownerOf(out, st).process_s += results[r].seconds;
      if (advanceSearch(st, plan[r].second, results[r], lb, cell, round, tol))
        recordResult(out, st, lb);
    }
  }
  requireResolved(cell, out);
  return out;
}

}  // namespace aproscal

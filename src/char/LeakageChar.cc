// Leakage power per input state: one long deck per state, the currents
// averaged over the run's last quarter and checked to have settled.
#include "char/LeakageChar.hh"

#include <cmath>
#include <map>
#include <optional>
#include <string>
#include <vector>

#include "char/ArcChar.hh"
#include "char/Arcs.hh"
#include "liberty/FuncExpr.hh"
#include "spice/MeasureParser.hh"
#include "spice/StepCap.hh"
#include "util/Error.hh"

namespace aproscal {

namespace {

constexpr double kRamp = 100e-12;
constexpr double kEnableAt = 1e-9, kDataAt = 2e-9;  // enable moves first
constexpr double kClockBackAt = 1.5e-9;  // a flop's clock returns to an inactive level
constexpr double kPrev = 0.5e-3, kFrom = 0.75e-3, kTo = 1e-3;  // averaging windows
constexpr double kMaxStep = 20e-6;
constexpr double kSettled = 0.02;  // the two windows agree within 2 %
// A: a state's leakage is 1e-13 to 1e-11 A. At 1e-16 a rail whose current
// sits at that floor (a well tie, ~4e-16 A) made ngspice take ~1 ns steps
// through the 1 ms run (nand2_4 A=0 B=1: 11 s per 20 us of the run, about
// 9 minutes a deck; and4_1 and o311ai_0 alike); at 1e-15 the deck takes
// 0.3 s per 20 us and every rail above 1e-15 A reads the same to 6 digits.
constexpr double kAbstol = 1e-15;

// The output the bench reads: a storage cell's Q (its state), else the
// first output; null for a cell without an output (a diode, a decap):
// the deck's out node, which the cell does not drive, is then held at 0 V
// by a source of its own (a node with a capacitor alone is singular at the
// operating point).
const Pin *readOutput(const Cell &cell) {
  std::optional<Storage> st = storageOf(cell);
  if (st) return cell.pin(st->out);
  std::vector<const Pin *> outs = cell.outputs();
  return outs.empty() ? nullptr : outs.front();
}

std::vector<std::string> stateOrder(const Cell &cell) {
  std::vector<std::string> names;
  for (const Pin *p : cell.inputs()) names.push_back(p->name);
  if (std::optional<Storage> st = storageOf(cell)) names.push_back(st->out);
  return names;
}

// Output value the state implies: the function for a combinational cell,
// the stored value for a latch or a flop.
bool expectedOutput(const Cell &cell, const std::map<std::string, bool> &state) {
  if (std::optional<Storage> st = storageOf(cell)) return state.at(st->out);
  const Pin *out = cell.outputs().at(0);
  return FuncExpr::parse(out->function, "cell " + cell.name).eval(state);
}

// The input waveform that leaves a storage cell holding the state's Q with
// its pins at the state's levels. A latch first opens with data at the
// stored value, then closes, then data takes the state's value. A flop's
// clock starts inactive with data at the stored value (an enable flop's
// enable at its capturing level), captures it, returns inactive if the
// state says so, then data and the enable take the state's values.
Pwl storagePrep(const Storage &st, const Pin &p, double vp,
                const std::map<std::string, bool> &state) {
  double final_v = state.at(p.name) ? vp : 0.0;
  double on = st.active_high ? vp : 0.0, off = vp - on;
  bool q = state.at(st.out);
  if (p.name == st.clock) {
    if (!st.flop) {
      Pwl pwl(on);
      if (final_v != on) pwl.rampAt(kEnableAt, final_v, kRamp);
      return pwl;
    }
    Pwl pwl(off);
    pwl.rampAt(kEnableAt, on, kRamp);
    if (final_v != on) pwl.rampAt(kClockBackAt, final_v, kRamp);
    return pwl;
  }
  double start_v = p.name == st.data ? (q ? vp : 0.0) : final_v;
  if (p.name == st.enable) start_v = st.enable_high ? vp : 0.0;
  Pwl pwl(start_v);
  if (start_v != final_v) pwl.rampAt(kDataAt, final_v, kRamp);
  return pwl;
}

// Every input is driven on its own node p_<pin>.
std::string inputNode(const Pin &p) { return "p_" + Bench::railNode(p.name); }

}  // namespace

std::vector<SpiceJob> leakageJobs(Bench &bench, const Cell &cell) {
  std::vector<SpiceJob> jobs;
  const Pin *out = readOutput(cell);
  auto node_of = [&](const Pin &p) {
    return p.isOutput() ? dutNode(p, out->name, "") : inputNode(p);
  };
  std::optional<Storage> st = storageOf(cell);
  int k = 0;
  for (const auto &state : leakageStates(cell)) {
    DeckValues v = bench.commonValues(cell);
    std::vector<DeckRecord> inputs;
    for (const Pin &p : cell.pins) {
      if (p.isOutput()) continue;
      std::string node = inputNode(p);
      double vp = bench.pinVoltage(cell, p);
      Pwl pwl = st ? storagePrep(*st, p, vp, state) : Pwl(state.at(p.name) ? vp : 0.0);
      inputs.push_back({{"name", node}, {"node", node}, {"pwl", pwl.holdUntil(kTo).text()}});
    }
    if (!out)
      inputs.push_back({{"name", "out"}, {"node", "out"}, {"pwl", Pwl(0.0).holdUntil(kTo).text()}});
    v.set("ports", instancePorts(bench.netlist(cell.name), Bench::portMap(cell, node_of)));
    v.setList("inputs", inputs);
    v.set("t_prev", kPrev).set("t_from", kFrom).set("t_to", kTo).set("tstop", kTo + 1e-6);
    v.set("tmax", kMaxStep).set("abstol", kAbstol).set("load", 1e-15);
    StepCap("leakage.sp").addTran(bench.accuracy().tstep, kTo + 1e-6, kMaxStep).set(v);
    jobs.push_back({cell.name + "__leak" + std::to_string(k++), bench.deck("leakage.sp").fill(v)});
  }
  return jobs;
}

std::vector<LeakageResult> readLeakageResults(Bench &bench, const Cell &cell,
                                              const std::vector<SpiceResult> &results) {
  std::vector<std::map<std::string, bool>> states = leakageStates(cell);
  if (states.size() != results.size())
    throw Error("cell " + cell.name + ": " + std::to_string(results.size()) +
                " leakage decks for " + std::to_string(states.size()) + " states");
  const Pin *read = readOutput(cell);
  double vout = read ? bench.pinVoltage(cell, *read) : 0.0;
  std::vector<LeakageResult> out;
  for (size_t i = 0; i < states.size(); ++i) {
    LeakageResult r;
    r.cell = cell.name;
    r.state = states[i];
    r.when = whenString(stateOrder(cell), states[i]);
    MeasureLog log = parseMeasureLog(results[i].output);
    std::string state = r.when.empty() ? "the one state (no inputs)" : "state " + r.when;
    MeasureContext ctx{results[i].deck_path, cell.name, "leakage", state};
    double v_out = requireMeasure(log, 0, "vout", ctx);
    double want = read && expectedOutput(cell, states[i]) ? vout : 0.0;
    if (read && std::fabs(v_out - want) > 0.05 * vout)
      throw Error("output is " + spiceNumber(v_out) + " V, not " + spiceNumber(want) +
                  " V, at " + ctx.describe() + "; the state preparation failed");
    for (const PgPin &pg : cell.pg_pins) {
      double vr = bench.pgVoltage(cell, pg.name);
      std::string rn = Bench::railNode(pg.name);
      double i = requireMeasure(log, 0, "i_" + rn, ctx);
      double j = requireMeasure(log, 0, "j_" + rn, ctx);
      if (std::fabs(i - j) > kSettled * std::fabs(i) + kAbstol)
        throw Error("supply " + pg.name + " current still moves (" + spiceNumber(j) +
                    " A, then " + spiceNumber(i) + " A) at " + ctx.describe() +
                    "; lengthen the leakage run");
      double p = -vr * i;
      r.rail_power[pg.name] = p;
      r.total += p;
    }
    out.push_back(r);
  }
  return out;
}

}  // namespace aproscal

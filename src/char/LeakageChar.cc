#include "char/LeakageChar.hh"

#include <cmath>

#include "char/ArcChar.hh"
#include "char/Arcs.hh"
#include "liberty/FuncExpr.hh"
#include "spice/MeasureParser.hh"
#include "util/Error.hh"

namespace aproscal {

namespace {

constexpr double kRamp = 100e-12;
constexpr double kEnableAt = 1e-9, kDataAt = 2e-9;  // enable moves first
constexpr double kPrev = 0.5e-3, kFrom = 0.75e-3, kTo = 1e-3;  // averaging windows
constexpr double kMaxStep = 20e-6;
constexpr double kSettled = 0.02;  // the two windows agree within 2 %
constexpr double kAbstol = 1e-16;                    // A: leakage is ~1e-13

std::vector<std::string> stateOrder(const Cell &cell) {
  std::vector<std::string> names;
  for (const Pin *p : cell.inputs()) names.push_back(p->name);
  if (cell.latch) names.push_back(cell.outputs().at(0)->name);
  return names;
}

// Output value the state implies: the function for a combinational cell,
// the stored value for a latch.
bool expectedOutput(const Cell &cell, const std::map<std::string, bool> &state) {
  const Pin *out = cell.outputs().at(0);
  if (cell.latch) return state.at(out->name);
  return FuncExpr::parse(out->function, "cell " + cell.name).eval(state);
}

// Every input is driven on its own node p_<pin>.
std::string inputNode(const Pin &p) { return "p_" + Bench::railNode(p.name); }

}  // namespace

std::vector<SpiceJob> leakageJobs(Bench &bench, const Cell &cell) {
  std::vector<SpiceJob> jobs;
  const Pin *out = cell.outputs().at(0);
  auto node_of = [&](const Pin &p) {
    return p.isOutput() ? dutNode(p, out->name, "") : inputNode(p);
  };
  std::string enable;
  bool enable_high = true;
  if (cell.latch) {
    FuncExpr en = FuncExpr::parse(cell.latch->enable, "cell " + cell.name);
    enable = en.variables().front();
    enable_high = en.eval({{enable, true}});
  }
  int k = 0;
  for (const auto &state : leakageStates(cell)) {
    DeckValues v = bench.commonValues(cell);
    std::vector<DeckRecord> inputs;
    for (const Pin &p : cell.pins) {
      if (p.isOutput()) continue;
      std::string node = inputNode(p);
      double vp = bench.pinVoltage(cell, p);
      double final_v = state.at(p.name) ? vp : 0.0;
      // A latch first opens with data at the stored value, then closes, then
      // data takes the state's value.
      double start_v = final_v;
      if (cell.latch && p.name == enable) start_v = enable_high ? vp : 0.0;
      if (cell.latch && p.name != enable) start_v = state.at(out->name) ? vp : 0.0;
      double at = cell.latch && p.name == enable ? kEnableAt : kDataAt;
      Pwl pwl(start_v);
      if (start_v != final_v) pwl.rampAt(at, final_v, kRamp);
      inputs.push_back({{"name", node}, {"node", node}, {"pwl", pwl.holdUntil(kTo).text()}});
    }
    v.set("ports", instancePorts(bench.netlist(cell.name), Bench::portMap(cell, node_of)));
    v.setList("inputs", inputs);
    v.set("t_prev", kPrev).set("t_from", kFrom).set("t_to", kTo).set("tstop", kTo + 1e-6);
    v.set("tmax", kMaxStep).set("abstol", kAbstol).set("load", 1e-15);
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
  double vout = bench.pinVoltage(cell, *cell.outputs().at(0));
  std::vector<LeakageResult> out;
  for (size_t i = 0; i < states.size(); ++i) {
    LeakageResult r;
    r.cell = cell.name;
    r.state = states[i];
    r.when = whenString(stateOrder(cell), states[i]);
    MeasureLog log = parseMeasureLog(results[i].output);
    MeasureContext ctx{results[i].deck_path, cell.name, "leakage", "state " + r.when};
    double v_out = requireMeasure(log, 0, "vout", ctx);
    double want = expectedOutput(cell, states[i]) ? vout : 0.0;
    if (std::fabs(v_out - want) > 0.05 * vout)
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

#include "methods/ring/RingSta.hh"

#include <cmath>
#include <regex>
#include <sstream>

#include "spice/DeckTemplate.hh"
#include "sta/Sta.hh"
#include "util/Error.hh"
#include "util/Files.hh"

namespace aproscal {

namespace {

constexpr double kNs = 1e-9, kPf = 1e-12;
constexpr double kSlewAgree = 1e-4;
constexpr int kMaxRuns = 6;

std::string ringName(const RingSpec &ring) { return "ring" + std::to_string(ring.n); }

double pinCap(const Pin &p, bool rising) {
  const std::optional<double> &c = rising ? p.rise_capacitance : p.fall_capacitance;
  if (c) return *c;
  if (p.capacitance) return *p.capacitance;
  throw Error("pin " + p.name + " has no capacitance in the Liberty; characterize it first");
}

// Values both Tcl templates take.
DeckValues commonTcl(const RingStaSetup &setup, const RingSpec &ring, double slew_rise,
                     double slew_fall, const InRingLoad *load) {
  const Cell *gate = setup.lib->cell(ring.gate.cell);
  if (!gate)
    throw Error(setup.lib_path + " has no cell " + ring.gate.cell + "; choose another --lib");
  const Pin &data = *gate->pin(ring.gate.data_pin);
  std::string verilog = absolutePath(setup.work_dir + "/" + ringName(ring) + ".v");
  writeFileAtomic(verilog, ringVerilog(ring));
  DeckValues v;
  v.set("liberty", absolutePath(setup.lib_path)).set("verilog", verilog);
  v.set("enable_level", ring.gate.enable_level ? "1" : "0");
  v.set("slew_rise", slew_rise / kNs).set("slew_fall", slew_fall / kNs);
  std::vector<DeckRecord> net_loads;
  if (load) {
    v.set("load_rise", load->gate_rise / kPf).set("load_fall", load->gate_fall / kPf);
    std::string nets;
    for (int k = 0; k < ring.n; ++k) nets += (k ? " x" : "x") + std::to_string(k);
    net_loads.push_back({{"cap", spiceNumber(load->stage / kPf)}, {"nets", nets}});
  } else {
    v.set("load_rise", pinCap(data, true) / kPf).set("load_fall", pinCap(data, false) / kPf);
  }
  v.setList("net_loads", net_loads);
  return v;
}

StaOutput runChecked(const RingStaSetup &setup, const std::string &name, const std::string &tcl) {
  StaOutput out = runSta(setup.work_dir, name, tcl);
  if (out.errors > 0)
    throw Error("sta reported " + std::to_string(out.errors) + " error(s) on " +
                out.script_path + "; read " + setup.work_dir + "/" + name + ".log");
  return out;
}

// One dcalc run; fills the timing from its report.
void readTiming(const std::string &text, const RingSpec &ring, const std::string &where,
                RingTiming *t) {
  auto dc = parseDcalc(text);
  auto get = [&](int k) {
    auto it = dc.find(k);
    if (it == dc.end() || !it->second.count("rise") || !it->second.count("fall"))
      throw Error("sta gave no rise and fall delay for " +
                  (k == 0 ? std::string("the gate g") : "stage i" + std::to_string(k)) + " in " +
                  where + "; read its log");
    return it->second;
  };
  auto d = get(0);
  t->gate = {d["rise"].delay * kNs, d["fall"].delay * kNs};
  t->gate_slew = {d["rise"].slew * kNs, d["fall"].slew * kNs};
  t->stages.clear();
  t->stage_slews.clear();
  for (int k = 1; k <= ring.n; ++k) {
    auto s = get(k);
    t->stages.push_back({s["rise"].delay * kNs, s["fall"].delay * kNs});
    t->stage_slews.push_back({s["rise"].slew * kNs, s["fall"].slew * kNs});
  }
}

}  // namespace

double RingTiming::inputSlew(int k, bool input_rising) const {
  const StageDelay &s = k == 1 ? gate_slew : stage_slews.at(k - 2);
  return input_rising ? s.rise : s.fall;
}

InRingLoad inRingLoad(const RingSim &sim) {
  InRingLoad l;
  l.stage = 0.5 * (sim.c_stage_rise + sim.c_stage_fall);
  l.gate_rise = sim.c_gate_rise;
  l.gate_fall = sim.c_gate_fall;
  return l;
}

RingTiming staRingTiming(const RingStaSetup &setup, const RingSpec &ring,
                         const InRingLoad *load) {
  checkStageCount(ring.n);
  makeDirs(setup.work_dir);
  DeckTemplate tcl(setup.tcl_dir, "ring_dcalc.tcl");
  std::vector<DeckRecord> stages{{{"k", "0"},
                                  {"from", "g/" + ring.gate.data_pin},
                                  {"to", "g/" + ring.gate.output_pin}}};
  for (int k = 1; k <= ring.n; ++k) {
    std::string i = "i" + std::to_string(k);
    stages.push_back({{"k", std::to_string(k)}, {"from", i + "/" + ring.inv.in},
                      {"to", i + "/" + ring.inv.out}});
  }
  RingTiming t;
  t.n = ring.n;
  t.in_slew_rise = t.in_slew_fall = 0.03e-9;  // first guess; the loop replaces it
  for (int run = 1; run <= kMaxRuns; ++run) {
    DeckValues v = commonTcl(setup, ring, t.in_slew_rise, t.in_slew_fall, load);
    v.setList("stages", stages);
    std::string name = ringName(ring) + (load ? "_dcalc_ringload" : "_dcalc");
    StaOutput out = runChecked(setup, name, tcl.fill(v));
    readTiming(out.text, ring, out.script_path, &t);
    t.iterations = run;
    t.warnings = out.warnings;
    // The last stage's output edge is the gate's data input edge.
    const StageDelay &last = t.stage_slews.back();
    bool agree = std::fabs(last.rise - t.in_slew_rise) <= kSlewAgree * last.rise &&
                 std::fabs(last.fall - t.in_slew_fall) <= kSlewAgree * last.fall;
    t.in_slew_rise = last.rise;
    t.in_slew_fall = last.fall;
    if (agree) return t;
  }
  throw Error("ring n=" + std::to_string(ring.n) + ": the slew into the enable gate did not "
              "settle in " + std::to_string(kMaxRuns) + " OpenSTA runs; read " + setup.work_dir);
}

std::vector<InstancePower> parseInstancePower(const std::string &text) {
  static const std::regex row_re(
      R"(^\s*([-+0-9.eE]+)\s+([-+0-9.eE]+)\s+([-+0-9.eE]+)\s+([-+0-9.eE]+)\s+(\S+)\s*$)");
  std::vector<InstancePower> out;
  std::istringstream in(text);
  std::smatch m;
  for (std::string l; std::getline(in, l);) {
    if (!std::regex_match(l, m, row_re)) continue;
    out.push_back({m[5], std::strtod(m[1].str().c_str(), nullptr),
                   std::strtod(m[2].str().c_str(), nullptr),
                   std::strtod(m[3].str().c_str(), nullptr)});
  }
  return out;
}

double RingStaPower::inverterDynamic() const {
  double p = 0.0;
  for (const InstancePower &i : instances)
    if (i.name != "g") p += i.internal + i.switching;
  return p;
}

double RingStaPower::inverterLeakage() const {
  double p = 0.0;
  for (const InstancePower &i : instances)
    if (i.name != "g") p += i.leakage;
  return p;
}

RingStaPower staRingPower(const RingStaSetup &setup, const RingSpec &ring,
                          const RingTiming &timing, double t_c, const InRingLoad *load) {
  DeckValues v = commonTcl(setup, ring, timing.in_slew_rise, timing.in_slew_fall, load);
  v.set("period", t_c / kNs).set("gate_out", ring.gate.output_pin).set("inv_out", ring.inv.out);
  std::string name = ringName(ring) + (load ? "_power_ringload" : "_power");
  StaOutput out = runChecked(setup, name, DeckTemplate(setup.tcl_dir, "ring_power.tcl").fill(v));
  RingStaPower p;
  p.warnings = out.warnings;
  size_t at = out.text.find("@power");
  p.instances = parseInstancePower(at == std::string::npos ? "" : out.text.substr(at));
  if (p.instances.size() != static_cast<size_t>(ring.n) + 1)
    throw Error("sta report_power listed " + std::to_string(p.instances.size()) +
                " instances, not " + std::to_string(ring.n + 1) + ", in " + out.script_path +
                "; read its log");
  return p;
}

}  // namespace aproscal

// OpenSTA on a ring broken at its enable gate: the settled in-ring timing of
// every stage (runDcalc, warnings are errors) and report_power at the ring's
// activity.
#include "methods/ring/RingSta.hh"

#include <cmath>
#include <regex>
#include <sstream>

#include "liberty/Units.hh"
#include "spice/DeckTemplate.hh"
#include "sta/InContext.hh"
#include "sta/Sta.hh"
#include "util/Error.hh"
#include "util/Files.hh"

namespace aproscal {

namespace {

constexpr double kSlewAgree = 1e-4;
constexpr int kMaxRuns = 6;
constexpr double kFirstSlewGuess = 0.03e-9;  // the settling loop replaces it

std::string ringName(const RingSpec &ring) { return "ring" + std::to_string(ring.n); }

// Values both Tcl templates take.
DeckValues commonTcl(const RingStaSetup &setup, const RingSpec &ring, double slew_rise,
                     double slew_fall, const InRingLoad *load) {
  const Cell *gate = setup.lib->cell(ring.gate.cell);
  if (!gate)
    throw Error(setup.lib_path + " has no cell " + ring.gate.cell + "; choose another --lib");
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
    v.set("load_rise", libertyPinCap(*gate, ring.gate.data_pin, true) / kPf);
    v.set("load_fall", libertyPinCap(*gate, ring.gate.data_pin, false) / kPf);
  }
  v.setList("net_loads", net_loads);
  return v;
}

// Point 0 is the gate, points 1 .. n the stages.
RingTiming ringTimingOf(int n, int iterations, const std::vector<DcalcPoint> &points,
                        double in_slew_rise, double in_slew_fall) {
  RingTiming t;
  t.n = n;
  t.iterations = iterations;
  t.in_slew_rise = in_slew_rise;
  t.in_slew_fall = in_slew_fall;
  t.gate = {points[0].rise_delay, points[0].fall_delay};
  t.gate_slew = {points[0].rise_slew, points[0].fall_slew};
  for (int k = 1; k <= n; ++k) {
    t.stages.push_back({points[k].rise_delay, points[k].fall_delay});
    t.stage_slews.push_back({points[k].rise_slew, points[k].fall_slew});
  }
  return t;
}

std::string stageName(int k) {
  return k == 0 ? std::string("the gate g") : "stage i" + std::to_string(k);
}

}  // namespace

double libertyPinCap(const Cell &cell, const std::string &pin, bool rising) {
  const Pin *p = cell.pin(pin);
  if (!p) throw Error("cell " + cell.name + " has no pin " + pin + " in the Liberty");
  const std::optional<double> &c = rising ? p->rise_capacitance : p->fall_capacitance;
  if (c) return *c;
  if (p->capacitance) return *p->capacitance;
  throw Error("pin " + cell.name + "/" + pin + " has no capacitance in the Liberty; "
              "characterize it first");
}

SettledRing settleRingSlews(const std::string &work_dir, const std::string &name, int count,
                            const std::function<std::string(double, double)> &script,
                            const std::function<std::string(int)> &point_name,
                            const std::string &what) {
  SettledRing s;
  s.in_slew_rise = s.in_slew_fall = kFirstSlewGuess;
  for (s.iterations = 1; s.iterations <= kMaxRuns; ++s.iterations) {
    s.points =
        runDcalc(work_dir, name, script(s.in_slew_rise, s.in_slew_fall), count, point_name)
            .points;
    // The last cell's output edge is the gate's data input edge.
    const DcalcPoint &last = s.points.back();
    bool agree = std::fabs(last.rise_slew - s.in_slew_rise) <= kSlewAgree * last.rise_slew &&
                 std::fabs(last.fall_slew - s.in_slew_fall) <= kSlewAgree * last.fall_slew;
    s.in_slew_rise = last.rise_slew;
    s.in_slew_fall = last.fall_slew;
    if (agree) return s;
  }
  throw Error(what + ": the slew into the enable gate did not settle in " +
              std::to_string(kMaxRuns) + " OpenSTA runs; read the logs in " + work_dir);
}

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
  auto script = [&](double slew_rise, double slew_fall) {
    DeckValues v = commonTcl(setup, ring, slew_rise, slew_fall, load);
    v.setList("stages", stages);
    return tcl.fill(v);
  };
  std::string name = ringName(ring) + (load ? "_dcalc_ringload" : "_dcalc");
  SettledRing s = settleRingSlews(setup.work_dir, name, ring.n + 1, script, stageName,
                                  "ring n=" + std::to_string(ring.n));
  return ringTimingOf(ring.n, s.iterations, s.points, s.in_slew_rise, s.in_slew_fall);
}

RingTiming ccsRingTiming(const Library &lib, const RingSpec &ring, const Thresholds &thr) {
  checkStageCount(ring.n);
  const Cell *gate = lib.cell(ring.gate.cell), *inv = lib.cell(ring.inv.cell);
  if (!gate || !inv)
    throw Error("the CCS ring reference needs " + ring.gate.cell + " and " + ring.inv.cell +
                " in the library; choose another --lib");
  std::vector<InContextStage> stages;
  stages.push_back({"the gate g (" + gate->name + ")",
                    &stageArc(*gate, ring.gate.data_pin, ring.gate.output_pin,
                              {{ring.gate.enable_pin, ring.gate.enable_level}}),
                    false, 0.0, {}});
  const TimingArc &a = stageArc(*inv, ring.inv.in, ring.inv.out, {});
  for (int k = 1; k <= ring.n; ++k)
    stages.push_back({stageName(k) + " (" + inv->name + ")", &a, true, 0.0, {}});
  InContextResult r = solveLoop(stages, thr);
  std::vector<DcalcPoint> points;
  for (size_t k = 0; k < stages.size(); ++k) {
    DcalcPoint p;
    p.rise_delay = r.delays[k].rise;
    p.fall_delay = r.delays[k].fall;
    p.rise_slew = r.slews[k].rise;
    p.fall_slew = r.slews[k].fall;
    points.push_back(p);
  }
  return ringTimingOf(ring.n, r.iterations, points, r.slews.back().rise, r.slews.back().fall);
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
  // The ring as the dcalc script sets it up (no stages reported), then the
  // power run.
  DeckValues ring_values =
      commonTcl(setup, ring, timing.in_slew_rise, timing.in_slew_fall, load);
  ring_values.setList("stages", {});
  DeckValues v;
  v.set("period", t_c / kNs).set("gate_out", ring.gate.output_pin).set("inv_out", ring.inv.out);
  v.set("enable_level", ring.gate.enable_level ? "1" : "0");
  std::string name = ringName(ring) + (load ? "_power_ringload" : "_power");
  std::string tcl = DeckTemplate(setup.tcl_dir, "ring_dcalc.tcl").fill(ring_values) +
                    DeckTemplate(setup.tcl_dir, "ring_power.tcl").fill(v);
  StaOutput out = runStaSilent(setup.work_dir, name, tcl);
  RingStaPower p;
  size_t at = out.text.find("@power");
  p.instances = parseInstancePower(at == std::string::npos ? "" : out.text.substr(at));
  if (p.instances.size() != static_cast<size_t>(ring.n) + 1)
    throw Error("sta report_power listed " + std::to_string(p.instances.size()) +
                " instances, not " + std::to_string(ring.n + 1) + ", in " + out.script_path +
                "; read its log");
  return p;
}

}  // namespace aproscal

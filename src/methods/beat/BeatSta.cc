#include "methods/beat/BeatSta.hh"

#include <cmath>

#include "spice/DeckTemplate.hh"
#include "sta/Sta.hh"
#include "util/Error.hh"
#include "util/Files.hh"

namespace aproscal {

namespace {

constexpr double kNs = 1e-9, kPf = 1e-12;
constexpr double kSlewAgree = 1e-4;
constexpr int kMaxRuns = 6;

double pinCap(const Cell &c, const std::string &pin, bool rising) {
  const Pin &p = *c.pin(pin);
  const std::optional<double> &v = rising ? p.rise_capacitance : p.fall_capacitance;
  if (v) return *v;
  if (p.capacitance) return *p.capacitance;
  throw Error("pin " + c.name + "/" + pin + " has no capacitance in the Liberty; "
              "characterize it first");
}

DeckValues tclValues(const RingStaSetup &setup, const BeatRing &ring, const std::string &tag,
                     double slew_rise, double slew_fall, const std::vector<double> *loads) {
  const Cell *gate = setup.lib->cell(ring.cells[0].cell);
  if (!gate)
    throw Error(setup.lib_path + " has no cell " + ring.cells[0].cell + "; choose another --lib");
  std::string verilog = absolutePath(setup.work_dir + "/" + tag + ".v");
  writeFileAtomic(verilog, beatRingVerilog(ring));
  DeckValues v;
  v.set("liberty", absolutePath(setup.lib_path)).set("verilog", verilog);
  std::vector<DeckRecord> cases, cells;
  for (size_t k = 0; k < ring.cells.size(); ++k) {
    const RingCell &c = ring.cells[k];
    for (const HeldPin &h : c.held)
      cases.push_back({{"port", c.inst + "_" + h.pin}, {"level", h.level ? "1" : "0"}});
    cells.push_back({{"k", std::to_string(k)},
                     {"from", c.inst + "/" + c.in_pin},
                     {"to", c.inst + "/" + c.out_pin}});
  }
  v.setList("cases", cases).setList("cells", cells);
  std::vector<DeckRecord> net_loads;
  if (loads) {
    if (loads->size() + 1 != ring.cells.size())
      throw Error("beat ring " + tag + ": " + std::to_string(loads->size()) + " net loads for " +
                  std::to_string(ring.cells.size() - 1) + " nets");
    for (size_t k = 0; k < loads->size(); ++k)
      net_loads.push_back({{"net", "x" + std::to_string(k)}, {"cap", spiceNumber((*loads)[k] / kPf)}});
  }
  v.setList("net_loads", net_loads);
  v.set("slew_rise", slew_rise / kNs).set("slew_fall", slew_fall / kNs);
  const std::string &data = ring.cells[0].in_pin;
  v.set("load_rise", pinCap(*gate, data, true) / kPf);
  v.set("load_fall", pinCap(*gate, data, false) / kPf);
  return v;
}

void readTiming(const std::string &text, const BeatRing &ring, const std::string &where,
                BeatRingTiming *t) {
  auto dc = parseDcalc(text);
  t->delays.clear();
  t->slews.clear();
  for (size_t k = 0; k < ring.cells.size(); ++k) {
    auto it = dc.find(static_cast<int>(k));
    if (it == dc.end() || !it->second.count("rise") || !it->second.count("fall"))
      throw Error("sta gave no rise and fall delay for " + ring.cells[k].inst + " (" +
                  ring.cells[k].cell + ") in " + where + "; read its log");
    t->delays.push_back({it->second.at("rise").delay * kNs, it->second.at("fall").delay * kNs});
    t->slews.push_back({it->second.at("rise").slew * kNs, it->second.at("fall").slew * kNs});
  }
}

}  // namespace

double BeatRingTiming::period() const {
  double p = 0.0;
  for (const StageDelay &d : delays) p += d.rise + d.fall;
  return p;
}

BeatRingTiming staBeatRing(const RingStaSetup &setup, const BeatRing &ring,
                           const std::string &tag, const std::vector<double> *input_loads) {
  makeDirs(setup.work_dir);
  DeckTemplate tcl(setup.tcl_dir, "beat_dcalc.tcl");
  BeatRingTiming t;
  t.in_slew_rise = t.in_slew_fall = 0.03e-9;  // first guess; the loop replaces it
  for (int run = 1; run <= kMaxRuns; ++run) {
    StaOutput out =
        runSta(setup.work_dir, tag, tcl.fill(tclValues(setup, ring, tag, t.in_slew_rise,
                                                       t.in_slew_fall, input_loads)));
    if (out.errors > 0)
      throw Error("sta reported " + std::to_string(out.errors) + " error(s) on " +
                  out.script_path + "; read " + setup.work_dir + "/" + tag + ".log");
    readTiming(out.text, ring, out.script_path, &t);
    t.iterations = run;
    t.warnings = out.warnings;
    const StageDelay &last = t.slews.back();
    bool agree = std::fabs(last.rise - t.in_slew_rise) <= kSlewAgree * last.rise &&
                 std::fabs(last.fall - t.in_slew_fall) <= kSlewAgree * last.fall;
    t.in_slew_rise = last.rise;
    t.in_slew_fall = last.fall;
    if (agree) return t;
  }
  throw Error("beat ring " + tag + ": the slew into the enable gate did not settle in " +
              std::to_string(kMaxRuns) + " OpenSTA runs; read " + setup.work_dir);
}

}  // namespace aproscal

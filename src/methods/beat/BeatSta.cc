// OpenSTA on one beat ring broken at its enable gate: every cell's delay at
// its in-ring slew and load (settleRingSlews, warnings are errors).
#include "methods/beat/BeatSta.hh"

#include "liberty/Units.hh"
#include "spice/DeckTemplate.hh"
#include "sta/InContext.hh"
#include "sta/Sta.hh"
#include "util/Error.hh"
#include "util/Files.hh"

namespace aproscal {

namespace {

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
  v.set("load_rise", libertyPinCap(*gate, data, true) / kPf);
  v.set("load_fall", libertyPinCap(*gate, data, false) / kPf);
  return v;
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
  auto script = [&](double slew_rise, double slew_fall) {
    return tcl.fill(tclValues(setup, ring, tag, slew_rise, slew_fall, input_loads));
  };
  auto cell_name = [&](int k) {
    return ring.cells.at(k).inst + " (" + ring.cells.at(k).cell + ")";
  };
  SettledRing s = settleRingSlews(setup.work_dir, tag, static_cast<int>(ring.cells.size()),
                                  script, cell_name, "beat ring " + tag);
  BeatRingTiming t;
  t.iterations = s.iterations;
  t.in_slew_rise = s.in_slew_rise;
  t.in_slew_fall = s.in_slew_fall;
  for (const DcalcPoint &p : s.points) {
    t.delays.push_back({p.rise_delay, p.fall_delay});
    t.slews.push_back({p.rise_slew, p.fall_slew});
  }
  return t;
}

BeatRingTiming ccsBeatRing(const Library &lib, const BeatRing &ring, const Thresholds &thr) {
  std::vector<InContextStage> stages;
  for (const RingCell &c : ring.cells) {
    const Cell *cell = lib.cell(c.cell);
    if (!cell) throw Error("the CCS beat reference needs " + c.cell + " in the library");
    std::vector<std::pair<std::string, bool>> held;
    for (const HeldPin &h : c.held) held.emplace_back(h.pin, h.level);
    stages.push_back({c.inst + " (" + c.cell + ")", &stageArc(*cell, c.in_pin, c.out_pin, held),
                      c.inverting, 0.0, {}});
  }
  for (const RingLoad &l : ring.loads) {
    const Cell *cell = lib.cell(l.cell.cell);
    if (!cell) throw Error("the CCS beat reference needs " + l.cell.cell + " in the library");
    std::vector<std::pair<std::string, bool>> held;
    for (const HeldPin &h : l.cell.held) held.emplace_back(h.pin, h.level);
    stages.at(l.node).dummies.push_back(&stageArc(*cell, l.cell.in_pin, l.cell.out_pin, held));
  }
  InContextResult r = solveLoop(stages, thr);
  BeatRingTiming t;
  t.iterations = r.iterations;
  t.in_slew_rise = r.slews.back().rise;
  t.in_slew_fall = r.slews.back().fall;
  for (size_t k = 0; k < stages.size(); ++k) {
    t.delays.push_back({r.delays[k].rise, r.delays[k].fall});
    t.slews.push_back({r.slews[k].rise, r.slews[k].fall});
  }
  return t;
}

}  // namespace aproscal

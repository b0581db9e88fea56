// OpenSTA on one beat ring broken at its enable gate: every cell's delay at
// its in-ring slew and load (settleRingSlews, warnings are errors).
#include "methods/beat/BeatSta.hh"

#include "liberty/Units.hh"
#include "spice/DeckTemplate.hh"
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

}  // namespace aproscal

// The choice of the side state each replayed stage runs in (chooseStates):
// the conditional arc OpenSTA times the stage by, slowest for setup,
// fastest for hold, read from our tables at the stage's slew and load;
// and the command's verdict on our worst replayed path.
#include "validate/Design.hh"

#include <gtest/gtest.h>

#include <string>
#include <utility>
#include <vector>

namespace aproscal {
namespace {

// A two-input cell whose A->Y arc has two conditional arcs: "B" slower
// than "!B" everywhere on the grid but where `cross` makes them cross at
// large loads.
Library twoStateLibrary(bool cross) {
  Library lib;
  lib.templates.push_back(
      {"lu_table_template", "t", {"input_net_transition", "total_output_net_capacitance"}, {}});
  Cell c;
  c.name = "cellx";
  Pin y;
  y.name = "Y";
  y.direction = "output";
  for (const auto &[when, base] : {std::pair<std::string, double>{"B", 200e-12},
                                   std::pair<std::string, double>{"!B", 100e-12}}) {
    TimingArc a;
    a.related_pin = "A";
    a.when = when;
    Table t{"t", {0.01e-9, 1e-9}, {1e-15, 10e-15}, {}};
    double slope = cross && when == "!B" ? 40e-12 : 1e-12;
    for (double s : t.index_1)
      for (double l : t.index_2) t.values.push_back(base + s * 0.1 + l / 1e-15 * slope);
    a.tables.emplace_back("cell_rise", t);
    a.tables.emplace_back("cell_fall", t);
    y.timing.push_back(a);
  }
  c.pins.push_back(y);
  lib.cells.push_back(c);
  return lib;
}

TimedPath onePath(const std::string &check, double load) {
  TimedPath p;
  p.check = check;
  TimedStage s;
  s.instance = "u1";
  s.cell = "cellx";
  s.in_pin = "A";
  s.out_pin = "Y";
  s.in_slew_s = 0.1e-9;
  s.out_load_f = load;
  p.stages.push_back(s);
  return p;
}

TEST(DesignStates, SetupRunsTheSlowestConditionalArcAndHoldTheFastest) {
  std::vector<Library> libs{twoStateLibrary(false)};
  std::vector<TimedPath> paths{onePath("setup", 5e-15), onePath("hold", 5e-15)};
  chooseStates(paths, libs);
  EXPECT_EQ(paths[0].stages[0].when, "B");
  EXPECT_EQ(paths[1].stages[0].when, "!B");
}

TEST(DesignStates, TheChoiceFollowsTheStagesLoad) {
  // "!B" grows 40 ps per fF: slower than "B" beyond 2.6 fF.
  std::vector<Library> libs{twoStateLibrary(true)};
  std::vector<TimedPath> paths{onePath("setup", 1e-15), onePath("setup", 9e-15)};
  chooseStates(paths, libs);
  EXPECT_EQ(paths[0].stages[0].when, "B");
  EXPECT_EQ(paths[1].stages[0].when, "!B");
}

TEST(DesignStates, OneArcOrAnUnknownCellLeavesTheStateOpen) {
  Library lib = twoStateLibrary(false);
  lib.cells[0].pins[0].timing.pop_back();
  std::vector<Library> libs{lib};
  std::vector<TimedPath> paths{onePath("setup", 5e-15), onePath("hold", 5e-15)};
  paths[1].stages[0].cell = "celly";
  chooseStates(paths, libs);
  EXPECT_EQ(paths[0].stages[0].when, "");
  EXPECT_EQ(paths[1].stages[0].when, "");
}

// The command's verdict on our worst path, just inside and just past the
// bound on either side.
TEST(DesignStates, TheVerdictBitesJustPastTheBoundOnEitherSide) {
  DesignReport r;
  for (double e : {0.999, -0.999}) {
    r.ours_path_worst_rel_err = e * kDesignPathBound;
    EXPECT_TRUE(designWithinBound(r)) << e;
  }
  for (double e : {1.001, -1.001}) {
    r.ours_path_worst_rel_err = e * kDesignPathBound;
    EXPECT_FALSE(designWithinBound(r)) << e;
  }
}

}  // namespace
}  // namespace aproscal

// The specification's values in everything the gate wrote (label
// outputs; scripts/test points APROSCAL_GATE_OUT at out/): every library
// (each characterize.json names one, its corner and what its run set on
// purpose) against the kit's Liberty of its corner for header, derates and
// pin limits; every validation's RC paths against the kit's technology LEF
// paired with its corner; the SDC of its timed paths and of the threshold
// bench against the conditions their reports state. It runs no simulator.
#include <gtest/gtest.h>

#include "TestPaths.hh"

#include <filesystem>
#include <map>
#include <set>
#include <string>
#include <vector>

#include "char/Bench.hh"
#include "liberty/LibertyReader.hh"
#include "methods/threshold/ThresholdSdc.hh"
#include "sta/SdcCheck.hh"
#include "util/Files.hh"
#include "util/Json.hh"
#include "validate/Specification.hh"

namespace aproscal {
namespace {

namespace fs = std::filesystem;

// The gate's output folder; the tests read nothing else.
std::string gateOut() {
  std::string out = envOr("APROSCAL_GATE_OUT", "");
  EXPECT_FALSE(out.empty()) << "these tests read the gate's outputs: run scripts/gate, then "
                               "ctest -L outputs with APROSCAL_GATE_OUT=<its out folder>";
  return out;
}

// Every file named `name` below `dir`.
std::vector<std::string> filesNamed(const std::string &dir, const std::string &name) {
  std::vector<std::string> out;
  if (dir.empty() || !fs::exists(dir)) return out;
  for (const auto &e : fs::recursive_directory_iterator(dir))
    if (e.is_regular_file() && e.path().filename() == name) out.push_back(e.path().string());
  return out;
}

// A path a report states: absolute, or relative to the repository root
// (the parent of the gate's out folder).
std::string stated(const std::string &path, const std::string &out) {
  if (fs::path(path).is_absolute()) return path;
  return (fs::path(out).parent_path() / path).string();
}

void expectNone(const std::vector<std::string> &lines, const std::string &what) {
  std::string all;
  for (const std::string &l : lines) all += "\n  " + l;
  EXPECT_TRUE(lines.empty()) << what << ":" << all;
}

TEST(SpecificationGate, EveryWrittenLibraryHasTheKitsHeaderDeratesAndLimits) {
  std::string out = gateOut();
  std::vector<std::string> runs = filesNamed(out, "characterize.json");
  EXPECT_GE(runs.size(), 8u) << "the gate writes at least eight libraries under " << out;
  for (const std::string &run : runs) {
    SCOPED_TRACE(run);
    Json j = readJsonFile(run);
    Library ours = readLiberty(stated(j["liberty"].str(), out));
    std::set<std::string> cells;
    for (const Cell &c : ours.cells) cells.insert(c.name);
    Corner corner = Corner::resolve(j["corner"].str(), pdkRoot());
    Library kit = readLiberty(corner.conventions_lib, cells);
    SpecReference ref;
    ref.kit = &kit;
    ref.kit_corner = !corner.kit_lib.empty();
    ref.corner = corner.name;
    ref.temperature = corner.temperature;
    ref.voltage = corner.voltage;
    ref.ccs = j.has("ccs") && j["ccs"].boolean();
    if (j.has("supplies_v"))
      for (const auto &s : j["supplies_v"].members()) ref.supplies[s.first] = s.second.number();
    expectNone(headerMismatches(ours, ref), "header");
    expectNone(derateMismatches(ours, kit), "derates");
    expectNone(limitMismatches(ours, kit), "pin limits");
  }
}

TEST(SpecificationGate, RcPathsUseTheTechLefPairedWithTheirCorner) {
  // LibreLane's sign-off pairing, written out here on its own.
  const std::map<std::string, std::string> paired = {{"tt", "nom"}, {"ss", "max"}, {"ff", "min"}};
  std::string out = gateOut();
  std::vector<std::string> runs = filesNamed(out, "validate.json");
  EXPECT_GE(runs.size(), 4u) << "the gate validates at least four libraries under " << out;
  std::set<std::string> rc_corners;
  for (const std::string &run : runs) {
    SCOPED_TRACE(run);
    Json j = readJsonFile(run);
    std::string section = Corner::resolve(j["corner"].str(), pdkRoot()).section;
    ASSERT_TRUE(paired.count(section)) << section;
    std::string want = KitPaths{pdkRoot()}.libDir() + "/../techlef/sky130_fd_sc_hd__" +
                       paired.at(section) + ".tlef";
    EXPECT_EQ(fs::weakly_canonical(j["rc_tech_lef"].str()), fs::weakly_canonical(want));
    rc_corners.insert(j["rc_corner"].str());
    std::string lef = readFile(want);
    const Json &layers = j["rc_layers"];
    ASSERT_EQ(layers.members().size(), 2u);
    for (const auto &l : layers.members())
      expectNone(layerRcMismatches(l.first, l.second["ohm_per_um"].number(),
                                   l.second["farad_per_um"].number(), lef, want),
                 "wire R and C");
  }
  EXPECT_EQ(rc_corners, (std::set<std::string>{"min", "nom", "max"}))
      << "the gate validates RC paths at tt, one ss and one ff corner";
}

TEST(SpecificationGate, TimedPathsSdcIsTheStatedConditions) {
  std::string out = gateOut();
  for (const std::string &run : filesNamed(out, "validate.json")) {
    SCOPED_TRACE(run);
    Json j = readJsonFile(run);
    std::string dir = stated(j["work_dir"].str(), out) + "/paths";
    int scripts = 0;
    for (const auto &e : fs::directory_iterator(dir)) {
      std::string name = e.path().filename().string();
      if (name.size() < 10 || name.substr(name.size() - 10) != "_paths.tcl") continue;
      ++scripts;
      expectNone(sdcMismatches(readFile(e.path().string()), j["path_input_transition_s"].number(),
                               j["path_output_load_f"].number(), e.path().string()),
                 "timed paths' SDC");
    }
    EXPECT_GE(scripts, 1) << "no *_paths.tcl in " << dir;
  }
  for (const char *name : {"threshold.json", "t64.json"}) {
    SCOPED_TRACE(name);
    std::string path = out + "/" + name;
    ASSERT_TRUE(fileExists(path)) << path;
    expectNone(thresholdSdcMismatches(readJsonFile(path), fs::path(out).parent_path().string()),
               "threshold bench");
  }
}

}  // namespace
}  // namespace aproscal

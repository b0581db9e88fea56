// The pin limits of the kept libraries (the 8 lpflow cells and dfxtp_1, tt)
// against the kit's for the same pins. The convention: a written library
// copies the kit's max_transition and max_capacitance of each pin (request,
// Conventions: match the kit's), not its own grid's ends; the kit's
// output limits lie inside its grids (clkinvkapwr_1/Y: 1.49 ns against a
// 1.5 ns slew end). Tolerance: a relative 1e-6 (a number's printing). A
// limit doubled on one pin among all is caught.
#include <gtest/gtest.h>

#include <cstdio>
#include <optional>
#include <set>
#include <string>
#include <vector>

#include "TestPaths.hh"

#include "liberty/LibertyReader.hh"
#include "liberty/Library.hh"
#include "validate/Specification.hh"

namespace aproscal {
namespace {

// The kept libraries and the kit's cells they hold.
struct Kept {
  std::vector<Library> ours;
  Library kit;
};

Kept readKept() {
  Kept k;
  k.ours.push_back(readLiberty(kCases + "/aproscal__tt_025C_1v80_lvf.lib"));
  k.ours.push_back(readLiberty(kCases + "/aproscal__tt_025C_1v80_dfxtp_1.lib"));
  std::set<std::string> names;
  for (const Library &l : k.ours)
    for (const Cell &c : l.cells) names.insert(c.name);
  k.kit = readLiberty(kitTtLib(), names);
  return k;
}

// The pins of `lib` that hold the limit `limit` (a member of Pin).
size_t pinsWith(const Library &lib, std::optional<double> Pin::*limit) {
  size_t n = 0;
  for (const Cell &c : lib.cells)
    for (const Pin &p : c.pins) n += (p.*limit).has_value();
  return n;
}

// Every pin's `limit` equals the kit's; the limit doubled on the first pin
// that holds it is the one mismatch.
void checkLimit(std::optional<double> Pin::*limit, const char *what) {
  Kept k = readKept();
  size_t pins = 0;
  for (Library &ours : k.ours) {
    pins += pinsWith(ours, limit);
    EXPECT_TRUE(limitMismatches(ours, k.kit).empty())
        << ours.name << ": " << what << " differs from the kit's";
    Library planted = ours;
    bool done = false;
    for (Cell &c : planted.cells)
      for (Pin &p : c.pins)
        if (!done && (p.*limit).has_value()) {
          *(p.*limit) *= 2.0;
          done = true;
        }
    ASSERT_TRUE(done) << ours.name << " holds no " << what;
    EXPECT_EQ(limitMismatches(planted, k.kit).size(), 1u)
        << ours.name << ": " << what << " x2 on one pin is not the one mismatch";
  }
  std::printf("%s: %zu pins equal to the kit's\n", what, pins);
  EXPECT_GT(pins, 0u);
}

TEST(IndependentLimit, MaxTransitionOfEveryPinIsTheKits) {
  checkLimit(&Pin::max_transition, "max_transition");
}

TEST(IndependentLimit, MaxCapacitanceOfEveryPinIsTheKits) {
  checkLimit(&Pin::max_capacitance, "max_capacitance");
}

}  // namespace
}  // namespace aproscal

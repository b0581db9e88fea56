// Tests of the shared string, number-format and clock helpers in src/util.
#include <gtest/gtest.h>

#include <thread>

#include "util/Clock.hh"
#include "util/Format.hh"
#include "util/Text.hh"

namespace aproscal {
namespace {

TEST(UtilText, ToLowerLowersLettersOnly) {
  EXPECT_EQ(toLower("VPWR_1v8"), "vpwr_1v8");
  EXPECT_EQ(toLower(""), "");
}

TEST(UtilText, TrimDropsSurroundingWhiteSpace) {
  EXPECT_EQ(trim(" \t No. Variables: 3 \r"), "No. Variables: 3");
  EXPECT_EQ(trim("   "), "");
  EXPECT_EQ(trim("x"), "x");
}

TEST(UtilText, WordsSplitOnWhiteSpace) {
  std::vector<std::string> w = words("  M1 d  g\ts b ");
  ASSERT_EQ(w.size(), 5u);
  EXPECT_EQ(w[0], "M1");
  EXPECT_EQ(w[4], "b");
  EXPECT_TRUE(words(" \t ").empty());
}

TEST(UtilText, WholeNumberTakesOnlyAWholeWord) {
  double v = -1.0;
  EXPECT_TRUE(wholeNumber("0.05", &v));
  EXPECT_DOUBLE_EQ(v, 0.05);
  EXPECT_TRUE(wholeNumber("-1e-3", &v));
  EXPECT_DOUBLE_EQ(v, -1e-3);
  v = 7.0;
  EXPECT_FALSE(wholeNumber("", &v));
  EXPECT_FALSE(wholeNumber("0.05x", &v));
  EXPECT_FALSE(wholeNumber("5 %", &v));
  EXPECT_DOUBLE_EQ(v, 7.0);  // untouched when not a number
}

TEST(UtilFormat, FemtofaradsAsNumber) {
  EXPECT_EQ(formatFf(1.5e-15), "1.500");
  EXPECT_EQ(formatFf(2.26e-15, "%.1f"), "2.3");
}

TEST(UtilClock, SecondsSinceGrows) {
  SteadyTime t0 = std::chrono::steady_clock::now();
  std::this_thread::sleep_for(std::chrono::milliseconds(2));
  double s = secondsSince(t0);
  EXPECT_GE(s, 0.002);
  EXPECT_GE(childrenCpuSeconds(), 0.0);
}

}  // namespace
}  // namespace aproscal

#include <gtest/gtest.h>

#include <cstring>

#include "methods/sampling/RawFile.hh"
#include "util/Error.hh"

namespace aproscal {
namespace {

// A binary raw file as ngspice writes it: text header, "Binary:", then per
// point one double per variable (two for a complex plot).
std::string rawText(const std::string &plotname, const std::string &flags,
                    const std::vector<std::string> &vars,
                    const std::vector<std::vector<double>> &points) {
  std::string s = "Title: * test\nDate: today\nCommand: ngspice-45\nPlotname: " + plotname +
                  "\nFlags: " + flags + "\nNo. Variables: " + std::to_string(vars.size()) +
                  "\nNo. Points: " + std::to_string(points.size()) + "\nVariables:\n";
  for (size_t i = 0; i < vars.size(); ++i)
    s += "\t" + std::to_string(i) + "\t" + vars[i] + "\t" + (i ? "voltage" : "time") + "\n";
  s += "Binary:\n";
  for (const std::vector<double> &p : points)
    for (double v : p) s.append(reinterpret_cast<const char *>(&v), sizeof v);
  return s;
}

TEST(SamplingRawFile, ReadsARealPlot) {
  std::string raw = rawText("Transient Analysis", "real", {"time", "v(n0)", "v(n1)"},
                            {{0.0, 0.0, 1.8}, {1e-12, 0.9, 1.7}, {2e-12, 1.8, 0.25}});
  std::vector<RawPlot> plots = parseRaw(raw, "mem");
  ASSERT_EQ(plots.size(), 1u);
  const RawPlot &p = plots[0];
  EXPECT_EQ(p.plotname, "Transient Analysis");
  EXPECT_FALSE(p.isComplex());
  EXPECT_EQ(p.points(), 3u);
  EXPECT_EQ(p.vector("time", "mem")[2], 2e-12);
  EXPECT_EQ(p.vector("V(N1)", "mem")[2], 0.25);
  EXPECT_EQ(p.vector("v(n0)", "mem")[1], 0.9);
  EXPECT_THROW(p.vector("v(n9)", "mem"), Error);
}

TEST(SamplingRawFile, ReadsTwoPlotsAndAComplexOne) {
  std::string raw = rawText("Transient Analysis", "real", {"time", "v(a)"}, {{0, 1}, {1, 2}}) +
                    rawText("AC Analysis", "complex", {"frequency", "v(a)"},
                            {{10, 0, 0.5, -0.5}});
  std::vector<RawPlot> plots = parseRaw(raw, "mem");
  ASSERT_EQ(plots.size(), 2u);
  EXPECT_EQ(plots[0].vector("v(a)", "mem")[1], 2.0);
  ASSERT_TRUE(plots[1].isComplex());
  EXPECT_EQ(plots[1].values[0][0], 10.0);
  EXPECT_EQ(plots[1].values[1][0], 0.5);
  EXPECT_EQ(plots[1].imag[1][0], -0.5);
}

TEST(SamplingRawFile, RejectsTruncatedAndAsciiFiles) {
  std::string raw = rawText("Transient Analysis", "real", {"time", "v(a)"}, {{0, 1}, {1, 2}});
  EXPECT_THROW(parseRaw(raw.substr(0, raw.size() - 3), "mem"), Error);
  std::string ascii = "Title: t\nPlotname: p\nFlags: real\nNo. Variables: 1\nNo. Points: 1\n"
                      "Variables:\n\t0\ttime\ttime\nValues:\n 0\t0.0\n";
  try {
    parseRaw(ascii, "mem");
    FAIL() << "an ASCII raw file was accepted";
  } catch (const Error &e) {
    EXPECT_NE(std::string(e.what()).find("filetype=binary"), std::string::npos);
  }
  EXPECT_THROW(parseRaw("", "mem"), Error);
}

}  // namespace
}  // namespace aproscal

// Number formatting and Markdown tables for reports: the one place a figure
// is turned into text (Liberty and SPICE numbers have their own writers:
// formatNumber with "%.10g", spiceNumber).
#pragma once

#include <string>
#include <vector>

namespace aproscal {

// `v` formatted by a printf conversion for one double (e.g. "%.4g").
std::string formatNumber(double v, const char *printf_format);

// A fraction as a percentage with two decimals: 0.0123 -> "1.23 %".
std::string formatPercent(double fraction);
// The same with its sign: 0.0123 -> "+1.23 %".
std::string formatSignedPercent(double fraction);
// Seconds as picoseconds, number only: 2.51e-11 -> "25.10" (default "%.2f").
std::string formatPs(double seconds, const char *printf_format = "%.2f");
// Farads as femtofarads, number only: 1.5e-15 -> "1.500" (default "%.3f").
std::string formatFf(double farads, const char *printf_format = "%.3f");

// A Markdown table: a header row, then rows of the same width. Cells are
// escaped ('|' -> "\|"); str() ends every line with '\n'.
class MarkdownTable {
 public:
  explicit MarkdownTable(std::vector<std::string> header);
  // Appends a row; throws aproscal::Error when its width differs from the
  // header's.
  MarkdownTable &row(std::vector<std::string> cells);
  size_t rows() const { return rows_.size(); }
  std::string str() const;

 private:
  std::vector<std::string> header_;
  std::vector<std::vector<std::string>> rows_;
};

}  // namespace aproscal

// Number formatting and Markdown tables for reports.
#include "util/Format.hh"

#include <cstdio>

#include "util/Error.hh"

namespace aproscal {

namespace {

std::string markdownCell(const std::string &text) {
  std::string out;
  for (char c : text) out += c == '|' ? std::string("\\|") : std::string(1, c);
  return out;
}

std::string markdownLine(const std::vector<std::string> &cells) {
  std::string line = "|";
  for (const std::string &c : cells) line += " " + markdownCell(c) + " |";
  return line + "\n";
}

}  // namespace

std::string formatNumber(double v, const char *printf_format) {
  char b[64];
  std::snprintf(b, sizeof b, printf_format, v);
  return b;
}

std::string formatPercent(double fraction) { return formatNumber(100.0 * fraction, "%.2f %%"); }

std::string formatSignedPercent(double fraction) {
  return formatNumber(100.0 * fraction, "%+.2f %%");
}

std::string formatPs(double seconds, const char *printf_format) {
  return formatNumber(seconds * 1e12, printf_format);
}

std::string formatFf(double farads, const char *printf_format) {
  return formatNumber(farads * 1e15, printf_format);
}

MarkdownTable::MarkdownTable(std::vector<std::string> header) : header_(std::move(header)) {}

MarkdownTable &MarkdownTable::row(std::vector<std::string> cells) {
  if (cells.size() != header_.size())
    throw Error("Markdown table row has " + std::to_string(cells.size()) + " cells, its header " +
                std::to_string(header_.size()) + " (first header cell '" +
                (header_.empty() ? std::string() : header_[0]) + "'); fix the report code");
  rows_.push_back(std::move(cells));
  return *this;
}

std::string MarkdownTable::str() const {
  std::string md = markdownLine(header_) + "|";
  for (size_t i = 0; i < header_.size(); ++i) md += "---|";
  md += "\n";
  for (const auto &r : rows_) md += markdownLine(r);
  return md;
}

}  // namespace aproscal

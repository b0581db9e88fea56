// Reader of ngspice binary raw files (`set filetype=binary`, `write FILE
// v(a) v(b) ...`). Pure parser: bytes in, vectors out.
#pragma once

#include <string>
#include <vector>

namespace aproscal {

// One plot of a raw file: its header and one vector per variable.
struct RawPlot {
  std::string title, date, plotname, flags;
  std::vector<std::string> names;           // as written: "time", "v(n0)", ...
  std::vector<std::string> types;           // "time", "voltage", ...
  std::vector<std::vector<double>> values;  // [variable][point], real part
  std::vector<std::vector<double>> imag;    // same, complex plots only

  bool isComplex() const { return !imag.empty(); }
  size_t points() const { return values.empty() ? 0 : values.front().size(); }
  // The vector of a variable by name (case-insensitive). Throws
  // aproscal::Error naming `where` and the names the plot has.
  const std::vector<double> &vector(const std::string &name, const std::string &where) const;
};

// Parses every plot of a binary raw file held in `bytes`. `where` names the
// file in error messages. Throws aproscal::Error on an ASCII raw file (asks
// for `set filetype=binary`), a malformed header or a truncated data block.
std::vector<RawPlot> parseRaw(const std::string &bytes, const std::string &where);

// Reads and parses a file.
std::vector<RawPlot> readRawFile(const std::string &path);

}  // namespace aproscal

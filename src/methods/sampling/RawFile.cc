#include "methods/sampling/RawFile.hh"

#include <cstdlib>
#include <cstring>
#include <sstream>

#include "util/Error.hh"
#include "util/Files.hh"
#include "util/Text.hh"

namespace aproscal {

namespace {

class RawParser {
public:
  RawParser(const std::string &bytes, const std::string &where) : b_(bytes), where_(where) {}

  std::vector<RawPlot> run() {
    std::vector<RawPlot> plots;
    while (pos_ < b_.size()) {
      if (trim(peekLine()).empty()) {
        nextLine();
        continue;
      }
      plots.push_back(plot());
    }
    if (plots.empty()) fail("holds no plot; is it an ngspice raw file?");
    return plots;
  }

private:
  [[noreturn]] void fail(const std::string &what) const {
    throw Error("raw file " + where_ + " (byte " + std::to_string(pos_) + "): " + what);
  }

  std::string peekLine() const {
    size_t e = b_.find('\n', pos_);
    return b_.substr(pos_, e == std::string::npos ? std::string::npos : e - pos_);
  }

  std::string nextLine() {
    size_t e = b_.find('\n', pos_);
    if (e == std::string::npos) fail("header ends without a newline");
    std::string l = b_.substr(pos_, e - pos_);
    pos_ = e + 1;
    return l;
  }

  static bool field(const std::string &line, const char *key, std::string *value) {
    size_t n = std::strlen(key);
    if (toLower(line.substr(0, n)) != toLower(key)) return false;
    *value = trim(line.substr(n));
    return true;
  }

  long count(const std::string &text, const char *what) const {
    char *end = nullptr;
    long n = std::strtol(text.c_str(), &end, 10);
    if (end == text.c_str() || n < 0) fail("'" + std::string(what) + "' is not a count: " + text);
    return n;
  }

  void variables(RawPlot &p, long n_vars) {
    for (long i = 0; i < n_vars; ++i) {
      std::istringstream ws(nextLine());
      long index = -1;
      std::string name, type;
      if (!(ws >> index >> name >> type) || index != i)
        fail("variable line " + std::to_string(i) + " is malformed");
      p.names.push_back(name);
      p.types.push_back(type);
    }
  }

  void data(RawPlot &p, long n_points, bool complex) {
    size_t n_vars = p.names.size();
    size_t per_value = complex ? 2 : 1;
    size_t need = static_cast<size_t>(n_points) * n_vars * per_value * sizeof(double);
    if (b_.size() - pos_ < need)
      fail("data block truncated: " + std::to_string(n_points) + " points of " +
           std::to_string(n_vars) + " variables need " + std::to_string(need) + " bytes, " +
           std::to_string(b_.size() - pos_) + " remain; rerun the deck");
    p.values.assign(n_vars, std::vector<double>(static_cast<size_t>(n_points)));
    if (complex) p.imag.assign(n_vars, std::vector<double>(static_cast<size_t>(n_points)));
    const char *src = b_.data() + pos_;
    for (size_t k = 0; k < static_cast<size_t>(n_points); ++k)
      for (size_t v = 0; v < n_vars; ++v) {
        double re = 0.0;
        std::memcpy(&re, src, sizeof re);
        src += sizeof re;
        p.values[v][k] = re;
        if (per_value == 2) {
          double im = 0.0;
          std::memcpy(&im, src, sizeof im);
          src += sizeof im;
          p.imag[v][k] = im;
        }
      }
    pos_ += need;
  }

  RawPlot plot() {
    RawPlot p;
    long n_vars = -1, n_points = -1;
    std::string v;
    for (;;) {
      if (pos_ >= b_.size()) fail("header ends before 'Binary:'");
      std::string l = nextLine();
      if (field(l, "Title:", &v)) p.title = v;
      else if (field(l, "Date:", &v)) p.date = v;
      else if (field(l, "Plotname:", &v)) p.plotname = v;
      else if (field(l, "Flags:", &v)) p.flags = toLower(v);
      else if (field(l, "No. Variables:", &v)) n_vars = count(v, "No. Variables");
      else if (field(l, "No. Points:", &v)) n_points = count(v, "No. Points");
      else if (field(l, "Variables:", &v)) {
        if (n_vars < 1) fail("'Variables:' comes before a positive 'No. Variables:'");
        variables(p, n_vars);
      } else if (field(l, "Values:", &v)) {
        fail("is an ASCII raw file; write it with 'set filetype=binary' in the deck");
      } else if (field(l, "Binary:", &v)) {
        break;
      }
    }
    if (p.names.empty()) fail("plot '" + p.plotname + "' has no 'Variables:' section");
    if (n_points < 0) fail("plot '" + p.plotname + "' has no 'No. Points:'");
    data(p, n_points, p.flags.find("complex") != std::string::npos);
    return p;
  }

  const std::string &b_;
  std::string where_;
  size_t pos_ = 0;
};

}  // namespace

const std::vector<double> &RawPlot::vector(const std::string &name,
                                           const std::string &where) const {
  for (size_t i = 0; i < names.size(); ++i)
    if (toLower(names[i]) == toLower(name)) return values[i];
  std::string have;
  for (const std::string &n : names) have += (have.empty() ? "" : ", ") + n;
  throw Error("raw file " + where + ": plot '" + plotname + "' has no vector '" + name +
              "' (it has " + have + "); check the deck's write line");
}

std::vector<RawPlot> parseRaw(const std::string &bytes, const std::string &where) {
  return RawParser(bytes, where).run();
}

std::vector<RawPlot> readRawFile(const std::string &path) {
  return parseRaw(readFile(path), path);
}

}  // namespace aproscal

// Reads scripts/bounds.txt for the study (GateBounds.hh), as
// scripts/check_bounds.py reads it.
#include "methods/study/GateBounds.hh"

#include <filesystem>
#include <sstream>
#include <string>
#include <vector>

#include "char/Bench.hh"
#include "util/Error.hh"
#include "util/Files.hh"
#include "util/Text.hh"

namespace aproscal {

namespace {

bool knownBoundOp(const std::string &op) {
  return op == "<=" || op == ">=" || op == "==" || op == "in" || op == "caught";
}

GateBound boundRow(const std::string &line, const std::string &path, int n) {
  std::vector<std::string> w = words(line);
  if (w.size() < 6)
    throw Error(path + ":" + std::to_string(n) + ": a bound needs six fields, id json key op "
                "bound source, not '" + line + "'; fix that row");
  GateBound b{w[0], w[1], w[2], w[3], w[4], "", n};
  for (size_t i = 5; i < w.size(); ++i) b.source += (i > 5 ? " " : "") + w[i];
  if (!knownBoundOp(b.op))
    throw Error(path + ":" + std::to_string(n) + ": unknown op '" + b.op + "' for " + b.id +
                "; use <=, >=, ==, in or caught");
  return b;
}

// One end of an "in" bound: a number or a fraction such as 1/3.
double boundEnd(const std::string &text, const GateBound &b, const std::string &path) {
  size_t slash = text.find('/');
  double v = 0.0, num = 0.0, den = 0.0;
  if (slash == std::string::npos ? wholeNumber(text, &v)
                                 : wholeNumber(text.substr(0, slash), &num) &&
                                       wholeNumber(text.substr(slash + 1), &den) && den != 0.0)
    return slash == std::string::npos ? v : num / den;
  throw Error(path + ":" + std::to_string(b.line) + ": bound '" + b.bound + "' of " + b.id +
              " is not a number or a fraction at '" + text + "'; fix that row");
}

}  // namespace

GateBounds GateBounds::parse(const std::string &text, const std::string &path) {
  GateBounds g;
  g.path_ = path;
  std::istringstream in(text);
  std::string line;
  for (int n = 1; std::getline(in, line); ++n) {
    line = trim(line.substr(0, line.find('#')));
    if (line.empty()) continue;
    GateBound b = boundRow(line, path, n);
    if (!g.rows_.emplace(b.id, b).second)
      throw Error(path + ":" + std::to_string(n) + ": id " + b.id + " given twice (first on "
                  "line " + std::to_string(g.rows_.at(b.id).line) + "); keep one row per id");
  }
  return g;
}

GateBounds GateBounds::read(const std::string &path) {
  if (!fileExists(path))
    throw Error("bounds file " + path + " is absent: the study reads every verdict's op and "
                "bound from it; run from a checkout (scripts/bounds.txt beside decks/) or set "
                "APROSCAL_BOUNDS to the file");
  return parse(readFile(path), path);
}

std::string GateBounds::defaultPath() {
  std::filesystem::path decks(ToolPaths::locate().decks_dir);
  return envOr("APROSCAL_BOUNDS", (decks.parent_path() / "scripts" / "bounds.txt").string());
}

const GateBound &GateBounds::at(const std::string &id) const {
  auto it = rows_.find(id);
  if (it == rows_.end())
    throw Error("bound " + id + " is not in " + path_ + "; add its row (id json key op bound "
                "source) there, or make the study's row informational");
  return it->second;
}

std::string studyOp(const GateBound &b, const std::string &path) {
  if (b.op == "caught")
    throw Error(path + ":" + std::to_string(b.line) + ": " + b.id + " is a planted fault "
                "(op caught), not a study verdict; the study reads <=, >=, == and in rows");
  bool absolute = b.key.rfind("abs:", 0) == 0;
  if (absolute && b.op != "<=")
    throw Error(path + ":" + std::to_string(b.line) + ": " + b.id + " bounds a magnitude (" +
                b.key + ") with '" + b.op + "'; the study reads abs: keys under <= only");
  return absolute ? "abs<=" : b.op;
}

Json studyBound(const GateBound &b, const std::string &path) {
  if (b.op == "in") {
    size_t dots = b.bound.find("..");
    if (dots == std::string::npos)
      throw Error(path + ":" + std::to_string(b.line) + ": " + b.id + " has op in but bound '" +
                  b.bound + "' is not lo..hi; fix that row");
    return Json::array()
        .push(boundEnd(b.bound.substr(0, dots), b, path))
        .push(boundEnd(b.bound.substr(dots + 2), b, path));
  }
  std::string low = toLower(b.bound);
  if (low == "true" || low == "false") return Json(low == "true");
  return Json(boundEnd(b.bound, b, path));
}

}  // namespace aproscal

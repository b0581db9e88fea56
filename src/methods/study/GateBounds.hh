// The gate's bounds as the study reads them: scripts/bounds.txt, the one
// source of every bound (scripts/check_bounds.py reads the same file), one
// row per id: `id json key op bound source...`. The study takes each
// verdict's op and bound from the row of its id, so the study and the gate
// say the same thing.
//
// The file is found the way the binary finds its decks (ToolPaths::locate:
// <repo>/decks), as <repo>/scripts/bounds.txt, unless APROSCAL_BOUNDS names
// another file.
#pragma once

#include <map>
#include <string>

#include "util/Json.hh"

namespace aproscal {

// One row of bounds.txt.
struct GateBound {
  std::string id;      // <stem of json>.<key>, e.g. ring.worst_err_fit_heldout
  std::string json;    // the JSON under out/, e.g. ring.json
  std::string key;     // top-level key; "abs:key" bounds its magnitude
  std::string op;      // <=, >=, ==, in, caught
  std::string bound;   // as written: 0.05, true, 1/3..3, value
  std::string source;  // the request's section it serves, and why that number
  int line = 0;        // where in the file
};

class GateBounds {
public:
  // Parses the text of a bounds file; `path` names it in errors. Throws
  // aproscal::Error naming the path and line on a row of fewer than six
  // fields, an unknown op or an id given twice.
  static GateBounds parse(const std::string &text, const std::string &path);
  // Reads `path`; throws aproscal::Error naming it when it is absent.
  static GateBounds read(const std::string &path);
  // APROSCAL_BOUNDS, else scripts/bounds.txt beside the decks the binary
  // finds (ToolPaths::locate).
  static std::string defaultPath();

  const std::string &path() const { return path_; }
  bool has(const std::string &id) const { return rows_.count(id) != 0; }
  // The row of `id`; throws aproscal::Error naming the id and the file.
  const GateBound &at(const std::string &id) const;

private:
  std::string path_;
  std::map<std::string, GateBound> rows_;
};

// The study's form of a row: op "<=", ">=", "==", "in", or "abs<=" for a
// key "abs:..." under "<="; the bound as a number, a boolean or [lo, hi]
// ("in": "lo..hi", either end a number or a fraction such as 1/3). Throws
// aproscal::Error naming the id and the file for a "caught" row (a planted
// fault, not a study verdict) or a bound that does not parse.
std::string studyOp(const GateBound &b, const std::string &path);
Json studyBound(const GateBound &b, const std::string &path);

}  // namespace aproscal

// The outcome of one planted fault: a check must fail by a value outside its
// tolerance on the named arc, never by a parse error or a simulator failure.
#pragma once

#include <string>

#include "util/Json.hh"

namespace aproscal {

struct FaultOutcome {
  std::string name;       // e.g. "ring formula without +2"
  std::string arc;        // where the check looks, e.g. "ring n=11 2a prediction"
  double figure = 0.0;    // the value the check measured
  double tolerance = 0.0; // the bound it holds the value to
  double clean_figure = 0.0;  // the same check without the fault (must pass)
  bool caught = false;    // the check failed
  std::string by;         // "value" when the check failed on the number;
                          // "error: ..." when something else stopped it
  std::string id;         // the planted fault's id in scripts/bounds.txt
                          // ("ring_formula"), set by runFaults
};

inline Json faultJson(const FaultOutcome &f) {
  return Json::object()
      .set("id", f.id)
      .set("name", f.name)
      .set("arc", f.arc)
      .set("figure", f.figure)
      .set("tolerance", f.tolerance)
      .set("clean_figure", f.clean_figure)
      .set("caught", f.caught)
      .set("by", f.by);
}

}  // namespace aproscal

// Reads ngspice batch output: `.measure`/`meas` results grouped by the
// "@point K" markers the decks echo, failed measures and simulator errors.
#pragma once

#include <map>
#include <string>
#include <vector>

namespace aproscal {

struct PointMeasures {
  int index = -1;                        // -1: before any marker (.measure lines)
  std::map<std::string, double> values;  // measure name -> value
  std::vector<std::string> failed;       // measure names that failed
  std::vector<std::string> errors;       // simulator error lines
};

struct MeasureLog {
  std::vector<PointMeasures> points;  // in log order
  std::vector<std::string> errors;    // errors outside any point

  // The point with this index, or nullptr.
  const PointMeasures *point(int index) const;
};

// Parses ngspice output text. Pure; never throws.
MeasureLog parseMeasureLog(const std::string &text);

// Where a value belongs, for error messages.
struct MeasureContext {
  std::string deck, cell, arc, point;
  std::string describe() const;
};

// Value of a named measure at a point. Throws aproscal::Error naming the
// deck, cell, arc and point when the point is absent, the measure failed,
// the run reported an error, or the value is missing.
double requireMeasure(const MeasureLog &log, int index, const std::string &name,
                      const MeasureContext &ctx);

}  // namespace aproscal

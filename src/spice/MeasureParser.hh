// Reads ngspice batch output: `.measure`/`meas` results grouped by the
// "@point K" markers the decks echo, failed measures, simulator errors and
// analyses stopped at the deck's step cap (spice/StepCap.hh).
//
// Every deck echoes a point's marker after the analysis its measures read,
// so a simulator message printed during an analysis belongs to the next
// marker's point: error lines are held until the next marker and given to
// its point. A marker with no analysis since the one before reads the same
// analysis and carries the same errors; a marker echoed again (a second
// analysis of the same point) adds that analysis's errors to its point.
// Errors printed before the first analysis starts, or after the last
// marker, fail the whole log.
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
  long step_cap = 0;  // > 0: an analysis of this point stopped at this cap
};

struct MeasureLog {
  std::vector<PointMeasures> points;  // in log order, one per index
  std::vector<std::string> errors;    // errors outside any point
  long step_cap = 0;                  // > 0: an analysis outside any point stopped there
  std::string tail;                   // the log's last lines, for a message on a missing point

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

// Throws aproscal::Error naming the deck, cell, arc and point when the
// point is absent, an analysis it reads stopped at the step cap, or the
// run reported an error there or outside every point.
void requirePoint(const MeasureLog &log, int index, const MeasureContext &ctx);

// Value of a named measure at a point. Throws as requirePoint does, and
// when the measure failed or is missing.
double requireMeasure(const MeasureLog &log, int index, const std::string &name,
                      const MeasureContext &ctx);

}  // namespace aproscal

// A placed-and-routed design timed by OpenSTA with one set of libraries
// (tcl/design_timing.tcl): setup and hold WNS and TNS, every endpoint's
// setup and hold slack, report_power's totals and the worst paths stage by
// stage; and two such timings compared endpoint by endpoint. Times in
// seconds, power in watts.
#pragma once

#include <optional>
#include <string>
#include <utility>
#include <vector>

#include "sta/TimedPath.hh"

namespace aproscal {

// The design: a gate-level Verilog netlist, its SPEF and its SDC (times in
// ns and capacitances in pF, as written for sky130), and the module that
// link_design links.
struct DesignInputs {
  std::string netlist, spef, sdc;
  std::string top;
};

// One endpoint (capture pin "instance/pin" or output port, as OpenSTA names
// it) and its worst setup and hold slack; empty when OpenSTA finds no check
// of that kind there (it prints INF).
struct EndpointSlack {
  std::string name;
  std::optional<double> setup_s, hold_s;
};

// report_power's "Total" row.
struct PowerTotals {
  double internal_w = 0.0, switching_w = 0.0, leakage_w = 0.0, total_w = 0.0;
};

// report_wns, report_tns and report_worst_slack of one check (setup: max
// paths, hold: min paths). OpenSTA's wns is the worst slack capped at 0.
struct SlackSummary {
  double wns_s = 0.0, tns_s = 0.0, worst_s = 0.0;
};

struct DesignTiming {
  SlackSummary setup, hold;
  std::vector<EndpointSlack> endpoints;  // in OpenSTA's order, unconstrained included
  PowerTotals power;
  std::vector<TimedPath> setup_paths, hold_paths;  // one per endpoint, the worst first
  // The paths asked for by `retime`, timed with these libraries through the
  // same pins with the same edges, in the same order.
  std::vector<TimedPath> retimed;
  std::string script_path, log_path;
};

// OpenSTA (`sta` on PATH) reads `libs` in order, links in.netlist, reads
// in.spef and in.sdc, and reports as tcl/design_timing.tcl states, in
// <work_dir>/design_timing.{tcl,log}; `worst_paths` (a count, 0 for none)
// worst setup and as many worst hold paths, one per endpoint. Every
// instance must bind to a cell of `libs` (no other library is read):
// otherwise an Error names the unbound instances' cells. Any OpenSTA line
// holding "Warning" or "Error" is an Error naming the first ones.
// `retime`: paths (of another library's timing) to time again through the
// same pins with the same edges (report_checks -from, -rise/fall_through
// every stage's pins, -rise/fall_to); each must be found, once.
DesignTiming timeDesign(const DesignInputs &in, const std::vector<std::string> &libs,
                        const std::string &work_dir, int worst_paths,
                        const std::vector<TimedPath> &retime = {});

// Reading tcl/design_timing.tcl's output; pure. `where` (the log's path)
// goes into every message. Times in the text are ns.

// The "@unbound CELL INSTANCE" lines: (cell, instance) in order.
std::vector<std::pair<std::string, std::string>> parseUnbound(const std::string &text);

// The first `count` lines holding "Warning" or "Error" (runSta's rule).
std::vector<std::string> flaggedLines(const std::string &text, int count);

// The "@endpoint SETUP HOLD NAME" lines; throws on a malformed one.
std::vector<EndpointSlack> parseEndpointSlacks(const std::string &text, const std::string &where);

// The wns/tns/worst slack lines of the "@summary" section, max or min
// ("setup" or "hold"); throws naming the line it lacks.
SlackSummary parseSlackSummary(const std::string &text, const std::string &check,
                               const std::string &where);

// The "@retime k" sections: path k of `asked` timed again, one path each
// with as many stages; throws naming the path otherwise.
std::vector<TimedPath> parseRetimed(const std::string &text, const std::vector<TimedPath> &asked,
                                    const std::string &where);

// report_checks -format full -fields {slew cap input_pins net} output: one
// TimedPath per "Startpoint:" block, `check` ("setup" or "hold") set on
// each. Stages pair consecutive pins of one instance (input, then output):
// the launching flop's CLK->Q first; an input port starts a path with no
// stage of its own, and the last pin (capture pin or output port) ends it.
// Throws naming the path's endpoint when its pins do not pair so.
std::vector<TimedPath> parseTimedPaths(const std::string &report, const std::string &check,
                                       const std::string &where);

// report_power's "Total" row (four numbers, W); throws when it is missing.
PowerTotals parsePowerTotals(const std::string &text, const std::string &where);

// The whole output: every section above, at most `worst_paths` paths of
// each check, one per endpoint, in OpenSTA's order (worst first).
DesignTiming parseDesignTiming(const std::string &text, int worst_paths, const std::string &where);

// Statistics of the per-endpoint slack differences ours - kit of one check,
// over the endpoints constrained in both: the median of the signed
// differences, the median and the 95th percentile (linear between ranks)
// of their magnitudes, and the difference of largest magnitude, signed, with
// its endpoint. NaN and "" when no endpoint has the check.
struct SlackDiffStats {
  int count = 0;
  double median_s = 0.0, median_abs_s = 0.0, p95_abs_s = 0.0, worst_s = 0.0;
  std::string worst_endpoint;
};

struct EndpointDiff {
  std::string name;
  std::optional<double> setup_s, hold_s;  // ours - kit; empty when neither has it
};

struct TimingComparison {
  std::vector<EndpointDiff> endpoints;  // in kit's order
  SlackDiffStats setup, hold;
};

// Pure. Both timings must be of the same design: the same endpoints, each
// constrained alike; otherwise throws naming the first endpoint that differs.
TimingComparison compareTimings(const DesignTiming &ours, const DesignTiming &kit);

}  // namespace aproscal

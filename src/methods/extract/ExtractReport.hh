// The extraction check over a cell set: reads the schematic and both
// extracted netlists, runs the checks of ExtractCheck.hh per cell, and
// writes JSON and a short Markdown table.
#pragma once

#include <string>
#include <vector>

#include "util/Json.hh"

namespace aproscal {

struct ExtractCheckResult {
  bool pass = false;     // ports (as a set) and devices match for every cell
  Json json;
  std::string markdown;
  std::string summary;   // a few lines for the terminal
};

// Throws aproscal::Error when a file or a cell's subckt is missing.
ExtractCheckResult checkExtraction(const std::string &schematic_path,
                                   const std::string &c_path, const std::string &rc_path,
                                   const std::vector<std::string> &cells,
                                   const std::string &substrate);

}  // namespace aproscal

namespace aproscal {

// Markdown tables from `compare` JSON files (schema of compareLibraries):
// per delay table, the median error against the kit of the extracted run
// (`ext_vs_kit`) and of the schematic run (`sch_vs_kit`), their change, and
// the median change of the extracted tables against the schematic ones
// (`ext_vs_sch`, a compare with the schematic Liberty as reference); then
// every pin capacitance of both runs against the kit. Throws
// aproscal::Error when a table of one file is missing from another.
std::string runDeltaMarkdown(const Json &ext_vs_kit, const Json &sch_vs_kit,
                             const Json &ext_vs_sch);

}  // namespace aproscal

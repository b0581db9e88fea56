// The study's outputs: out/study.json (the paper's statistics from the
// Rosc/Inv array, every method's verdict, the steps) and the markdown of
// reports/study_tt.md (one table per method from its own JSON, the
// statistics, the worked figures, the plots).
#pragma once

#include <string>
#include <vector>

#include "util/Json.hh"

namespace aproscal {

struct StudyOptions;
struct StudyResult;

// The figures of «Research on a Measurement Circuit for UDSM CMOS Process
// Parameter Variation» (Yang, Gao and Yu), section 4, as printed: 36 test
// chips, 63 structures of 500 stages each.
struct PaperFigures {
  double t_inv_mean = 25.1e-12, t_inv_min = 18.2e-12, t_inv_max = 32.5e-12;
  double pdyn_mean = 94.2e-6, pdyn_min = 68.4e-6, pdyn_max = 132.7e-6;
  double leak_mean = 24.5e-6, leak_min = 10.8e-6, leak_max = 210.4e-6;
  int stages = 500, structures = 63, chips = 36;
};

// Reads each step's JSON again (the array's for the statistics).
Json studyJson(const StudyOptions &opt, const StudyResult &r);
std::string studyMarkdown(const StudyOptions &opt, const StudyResult &r);

// The PNGs scripts/plot.py writes into out/, one per method.
std::vector<std::string> studyPlots();

}  // namespace aproscal

// The study (request, Priority 2, item 8): runs every method in order, or
// reuses its JSON when fresh, runs the dies (Dies.hh, `study --dies`) and,
// when asked, the Rosc/Inv array under mismatch alone (RoscArray.hh), and
// gathers each method's verdict (StudyScores.hh: op and bound from
// scripts/bounds.txt, GateBounds.hh) and the statistics of «Research on a
// Measurement Circuit for UDSM CMOS Process Parameter Variation» (section 4)
// into out/study.json and reports/study_tt.md.
//
// The methods run as child processes of the same aproscal binary (`aproscal
// ring --json out/ring.json`, ...), each with its stdout in a log under
// out/study/logs and its progress on stderr, so one failing method leaves
// the others' results standing.
//
// Fresh: a method's JSON is reused when it is at least as new as the
// reference Liberty, the aproscal binary and the JSONs the method reads
// (threshold reads the Monte Carlo's LVF: out/mc.json); otherwise it runs.
#pragma once

#include <string>
#include <vector>

#include "methods/study/RoscArray.hh"
#include "methods/study/StudyScores.hh"
#include "util/Json.hh"

namespace aproscal {

// One method run by the study.
struct StudyStep {
  std::string name;               // ring, chain, sampling, beat, mc, threshold, dies, array
  std::vector<std::string> args;  // after the binary: {"ring", "--json", ...}
  std::string json;               // what it writes
  std::vector<std::string> depends;  // JSONs it reads
};

struct StudyOptions {
  std::string json = "out/study.json";
  std::string md = "reports/study_tt.md";
  std::string lib = "out/tt/aproscal__tt_025C_1v80.lib";
  std::string out_dir = "out";       // the methods' JSONs
  std::string log_dir = "out/study/logs";
  // "array" (the Rosc/Inv array under mismatch alone) is not a default
  // step: the dies (process and mismatch) hold its figures and more.
  std::vector<std::string> steps = {"ring", "chain", "sampling", "beat", "mc", "threshold",
                                    "dies"};
  // The gate's bounds (GateBounds.hh); empty: GateBounds::defaultPath().
  std::string bounds;
  bool rerun = false;        // run every step even when fresh
  bool reuse_stale = false;  // reuse any JSON present, fresh or not (report only)
  int mc_samples = 100;
  int threshold_chains = 16, threshold_stages = 20;
  int dies = 10, die_structures = 16;  // the dies step
  RoscArrayOptions array;    // array.work_dir under out/study
  // Other arrays' JSONs (e.g. a --section mc run) shown beside this one.
  std::vector<std::string> compare_arrays;
};

// The steps in order, with their arguments and outputs.
std::vector<StudyStep> studySteps(const StudyOptions &opt);

// Pure: fresh when the output exists (out_mtime > 0) and is at least as new
// as every input that exists (mtime > 0; 0 = absent, ignored).
bool isFresh(double out_mtime, const std::vector<double> &input_mtimes);

// Modification time of a file in seconds, 0 when absent.
double fileMtime(const std::string &path);

struct StepStatus {
  std::string name, json, log;
  std::string status;  // "reused", "ran", "failed", "not run"
  int exit_code = 0;
  double seconds = 0.0;
  std::string detail;
};

struct StudyResult {
  std::vector<StepStatus> steps;
  std::vector<MethodScore> scores;
  Json json;
  std::string markdown;
  bool all_ran = true;  // every step gave its JSON
};

// `self` is the aproscal binary (children run it). Throws aproscal::Error
// only on what prevents the study itself (no binary, unknown step, no
// bounds file); a method that fails, or whose id has no bound, is recorded
// in its step's status.
StudyResult runStudy(const StudyOptions &opt, const std::string &self);

// Path of the running executable (/proc/self/exe).
std::string selfExecutable();

}  // namespace aproscal

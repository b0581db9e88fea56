// Runs the study's steps and scores each method's JSON (Study.hh).
#include "methods/study/Study.hh"

#include <chrono>
#include <cstdio>
#include <fcntl.h>
#include <spawn.h>
#include <sys/stat.h>
#include <sys/wait.h>
#include <unistd.h>

#include "methods/ring/Ring.hh"
#include "methods/study/GateBounds.hh"
#include "methods/study/StudyReport.hh"
#include "util/Error.hh"
#include "util/Files.hh"

extern char **environ;

namespace aproscal {

std::vector<StudyStep> studySteps(const StudyOptions &opt) {
  const std::string o = opt.out_dir + "/";
  // Each method's work directory under the same out directory (the
  // commands' defaults when it is "out").
  std::vector<StudyStep> all = {
      {"ring", {"ring", "--json", o + "ring.json", "--work", o + "ring"}, o + "ring.json", {}},
      {"chain", {"chain", "--json", o + "chain.json", "--work", o + "chain"}, o + "chain.json",
       {}},
      {"sampling",
       {"sampling", "--json", o + "sampling.json", "--work", o + "sampling/work"},
       o + "sampling.json",
       {}},
      {"beat", {"beat", "--json", o + "beat.json", "--work", o + "beat"}, o + "beat.json", {}},
      {"mc",
       {"mc", "--samples", std::to_string(opt.mc_samples), "--json", o + "mc.json", "--out",
        o + "mc"},
       o + "mc.json",
       {}},
      {"threshold",
       {"threshold", "--chains", std::to_string(opt.threshold_chains), "--stages",
        std::to_string(opt.threshold_stages), "--json", o + "threshold.json", "--work",
        o + "threshold/work"},
       o + "threshold.json",
       {o + "mc.json"}},
      {"dies",
       {"study", "--dies", std::to_string(opt.dies), "--structures",
        std::to_string(opt.die_structures), "--lib", opt.lib, "--json", o + "dies.json",
        "--md", o + "dies.md", "--work", o + "study/dies"},
       o + "dies.json",
       {}},
      {"array", {}, o + "study/rosc_array.json", {}},
  };
  std::vector<StudyStep> out;
  for (const std::string &name : opt.steps) {
    bool found = false;
    for (const StudyStep &s : all)
      if (s.name == name) out.push_back(s), found = true;
    if (!found)
      throw Error("unknown study step '" + name + "'; the steps are ring, chain, sampling, "
                  "beat, mc, threshold, dies, array");
  }
  return out;
}

bool isFresh(double out_mtime, const std::vector<double> &input_mtimes) {
  if (!(out_mtime > 0.0)) return false;
  for (double t : input_mtimes)
    if (t > 0.0 && t > out_mtime) return false;
  return true;
}

double fileMtime(const std::string &path) {
  struct stat st;
  if (stat(path.c_str(), &st) != 0) return 0.0;
  return static_cast<double>(st.st_mtim.tv_sec) + 1e-9 * static_cast<double>(st.st_mtim.tv_nsec);
}

std::string selfExecutable() {
  char buf[4096];
  ssize_t n = readlink("/proc/self/exe", buf, sizeof buf - 1);
  if (n <= 0) throw Error("cannot read /proc/self/exe to find the aproscal binary the study runs");
  buf[n] = '\0';
  return buf;
}

namespace {

double now() {
  return std::chrono::duration<double>(std::chrono::system_clock::now().time_since_epoch())
      .count();
}

// Runs `self args` with stdout into `log` and stderr passed through (the
// children's progress). Returns the exit code.
int runChild(const std::string &self, const std::vector<std::string> &args,
             const std::string &log) {
  posix_spawn_file_actions_t fa;
  posix_spawn_file_actions_init(&fa);
  posix_spawn_file_actions_addopen(&fa, 1, log.c_str(), O_WRONLY | O_CREAT | O_TRUNC, 0644);
  posix_spawn_file_actions_addopen(&fa, 0, "/dev/null", O_RDONLY, 0);
  std::vector<std::string> a = {self};
  a.insert(a.end(), args.begin(), args.end());
  std::vector<char *> argv;
  for (std::string &s : a) argv.push_back(s.data());
  argv.push_back(nullptr);
  pid_t pid = 0;
  int rc = posix_spawn(&pid, self.c_str(), &fa, nullptr, argv.data(), environ);
  posix_spawn_file_actions_destroy(&fa);
  if (rc != 0) throw Error("cannot start " + self + " for the study; rebuild aproscal");
  int status = 0;
  waitpid(pid, &status, 0);
  return WIFEXITED(status) ? WEXITSTATUS(status) : 128 + WTERMSIG(status);
}

std::string commandLine(const StudyStep &s) {
  std::string c = "aproscal";
  for (const std::string &a : s.args) c += " " + a;
  return c;
}

StepStatus runMethodStep(const StudyOptions &opt, const StudyStep &s, const std::string &self,
                         const std::vector<double> &inputs) {
  StepStatus st{s.name, s.json, opt.log_dir + "/" + s.name + ".log", "", 0, 0.0, ""};
  double out_t = fileMtime(s.json);
  if (!opt.rerun && (isFresh(out_t, inputs) || (opt.reuse_stale && out_t > 0.0))) {
    st.status = "reused";
    st.detail = isFresh(out_t, inputs) ? "fresh" : "stale; --reuse-stale";
    std::fprintf(stderr, "study: %s: reusing %s (%s)\n", s.name.c_str(), s.json.c_str(),
                 st.detail.c_str());
    return st;
  }
  std::fprintf(stderr, "study: %s: running %s (stdout in %s)\n", s.name.c_str(),
               commandLine(s).c_str(), st.log.c_str());
  double t0 = now();
  st.exit_code = runChild(self, s.args, st.log);
  st.seconds = now() - t0;
  bool written = fileMtime(s.json) >= t0 - 1.0;
  st.status = written ? "ran" : "failed";
  if (!written)
    st.detail = "no new " + s.json + " (exit code " + std::to_string(st.exit_code) +
                "); read " + st.log + " and the error above";
  else if (st.exit_code != 0)
    st.detail = "exit code " + std::to_string(st.exit_code) + ": the method's own bound failed";
  std::fprintf(stderr, "study: %s: %s in %.1f s\n", s.name.c_str(), st.status.c_str(),
               st.seconds);
  return st;
}

// An array JSON made with other options is not this study's.
bool arrayMatches(const std::string &path, const RoscArrayOptions &o) {
  try {
    Json j = readJsonFile(path);
    return j["stages"].number() == o.stages && j["structures"].number() == o.structures &&
           j["seed_first"].number() == static_cast<double>(o.seed) &&
           j["inverter"].str() == lpflowCellName(o.inverter) &&
           j["enable"].str() == lpflowCellName(o.enable) &&
           (o.section.empty() || j["section"].str() == o.section);
  } catch (const std::exception &) {
    return false;
  }
}

StepStatus runArrayStep(const StudyOptions &opt, const StudyStep &s,
                        const std::vector<double> &inputs) {
  StepStatus st{s.name, s.json, "", "", 0, 0.0, ""};
  double out_t = fileMtime(s.json);
  if (out_t > 0.0 && !arrayMatches(s.json, opt.array)) out_t = 0.0;
  if (!opt.rerun && (isFresh(out_t, inputs) || (opt.reuse_stale && out_t > 0.0))) {
    st.status = "reused";
    st.detail = isFresh(out_t, inputs) ? "fresh" : "stale; --reuse-stale";
    std::fprintf(stderr, "study: array: reusing %s (%s)\n", s.json.c_str(), st.detail.c_str());
    return st;
  }
  double t0 = now();
  try {
    RoscArrayResult r = runRoscArray(opt.array);
    writeJsonFile(s.json, r.json);
    st.status = "ran";
  } catch (const std::exception &e) {
    st.status = "failed";
    st.exit_code = 1;
    st.detail = e.what();
    std::fprintf(stderr, "study: array: error: %s\n", e.what());
  }
  st.seconds = now() - t0;
  return st;
}

// The threshold bench reads the Monte Carlo's LVF Liberty: the one the
// study's mc.json names, when there is one.
void addLvfArgument(StudyStep &s, const StudyOptions &opt) {
  std::string mc = opt.out_dir + "/mc.json";
  if (!fileExists(mc)) return;
  try {
    Json j = readJsonFile(mc);
    if (j.has("lvf_library") && j["lvf_library"].kind() == Json::Kind::String) {
      s.args.push_back("--lvf");
      s.args.push_back(j["lvf_library"].str());
    }
  } catch (const std::exception &) {
    // An unreadable mc.json fails in its own step; threshold keeps its default.
  }
}

std::vector<MethodScore> scoreStep(const std::string &name, const Json &j,
                                   const std::string &src, const GateBounds &b) {
  if (name == "ring") return scoreRing(j, src, b);
  if (name == "chain") return scoreChain(j, src, b);
  if (name == "sampling") return scoreSampling(j, src, b);
  if (name == "beat") return scoreBeat(j, src, b);
  if (name == "mc") return scoreMc(j, src, b);
  if (name == "threshold") return scoreThreshold(j, src, b);
  if (name == "dies") return scoreDies(j, src, b);
  return scoreRoscArray(j, src, b);
}

}  // namespace

StudyResult runStudy(const StudyOptions &opt, const std::string &self) {
  if (!fileExists(self)) throw Error("aproscal binary " + self + " not found");
  GateBounds bounds =
      GateBounds::read(opt.bounds.empty() ? GateBounds::defaultPath() : opt.bounds);
  makeDirs(opt.log_dir);
  StudyResult r;
  std::vector<Json> loaded;
  for (const StudyStep &s : studySteps(opt)) {
    std::vector<double> inputs = {fileMtime(opt.lib), fileMtime(self)};
    for (const std::string &d : s.depends) inputs.push_back(fileMtime(d));
    StudyStep step = s;
    if (s.name == "threshold") addLvfArgument(step, opt);
    StepStatus st = s.name == "array" ? runArrayStep(opt, step, inputs)
                                      : runMethodStep(opt, step, self, inputs);
    if (st.status != "failed") {
      try {
        Json j = readJsonFile(s.json);
        std::vector<MethodScore> sc = scoreStep(s.name, j, s.json, bounds);
        r.scores.insert(r.scores.end(), sc.begin(), sc.end());
      } catch (const std::exception &e) {
        st.status = "failed";
        st.detail = e.what();
      }
    }
    r.all_ran = r.all_ran && st.status != "failed";
    r.steps.push_back(st);
  }
  r.json = studyJson(opt, r);
  r.markdown = studyMarkdown(opt, r);
  return r;
}

}  // namespace aproscal

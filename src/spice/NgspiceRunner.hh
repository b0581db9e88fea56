// Runs ngspice in batch mode over a pool of worker threads, one ngspice
// process per deck, with progress on stderr.
#pragma once

#include <functional>
#include <string>
#include <vector>

namespace aproscal {

struct SpiceJob {
  std::string name;       // file stem: <work_dir>/<name>.sp and .log
  std::string deck_text;  // filled deck
};

struct SpiceResult {
  std::string name;
  std::string deck_path;
  std::string log_path;
  std::string output;  // stdout and stderr of ngspice
  int exit_code = 0;
  double seconds = 0.0;
  bool reused = false;  // read back from an earlier run's finished deck (resume)
};

class NgspiceRunner {
public:
  // `work_dir` receives the decks and logs; `spiceinit` (a file path) is
  // copied there as .spiceinit. `workers` <= 0 means one per core.
  NgspiceRunner(std::string work_dir, std::string spiceinit, int workers = 0);

  // Runs every job; calls `done` (if set) from the worker thread as each
  // finishes. Progress "label: k/n decks, t s" goes to stderr. Throws
  // aproscal::Error if ngspice cannot start or exits non-zero, naming the
  // deck and the log.
  std::vector<SpiceResult> run(const std::vector<SpiceJob> &jobs,
                               const std::string &label) const;

  int workers() const { return workers_; }
  const std::string &workDir() const { return work_dir_; }

  // Seconds a job may run before it is killed.
  void setTimeout(double seconds) { timeout_ = seconds; }

  // Resume: a job whose deck is already in the work directory with the same
  // text and whose run finished (its <name>.done marker, written only after
  // ngspice exited 0) is read back instead of run again. A killed run leaves
  // no marker for the decks it did not finish.
  void setResume(bool resume) { resume_ = resume; }

private:
  SpiceResult runOne(const SpiceJob &job) const;

  // The finished earlier run of `job`, when resuming and there is one.
  bool readBack(const SpiceJob &job, SpiceResult *r) const;

  std::string work_dir_;
  int workers_;
  double timeout_ = 1800.0;
  bool resume_ = false;
};

// Worker count: the APROSCAL_JOBS environment variable, else the number of
// cores this process may run on (nproc).
int defaultWorkers();

}  // namespace aproscal

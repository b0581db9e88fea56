// Runs ngspice in batch mode over a pool of worker threads, one ngspice
// process per deck, with progress on stderr. Each worker runs its decks in
// its own folder <work>/w<k>/ with its own .spiceinit, so no two ngspice
// processes share a working directory. A deck's run is bounded by counts,
// never by seconds: ngspice's iteration limits (decks/spiceinit) and the
// step cap each deck sets (spice/StepCap.hh).
#pragma once

#include <string>
#include <vector>

namespace aproscal {

struct SpiceJob {
  std::string name;       // file stem: <work_dir>/<name>.sp, .log and .done
  std::string deck_text;  // filled deck
};

struct SpiceResult {
  std::string name;
  std::string deck_path;
  std::string log_path;
  std::string output;  // the ngspice log (stdout and stderr in their order)
  int exit_code = 0;
  double seconds = 0.0;
  bool reused = false;  // read back from an earlier run's finished deck (resume)
};

class NgspiceRunner {
public:
  // `work_dir` receives the decks and logs; `spiceinit` (a file path) is
  // copied there and into each worker's folder as .spiceinit. `workers` <= 0
  // means one per core.
  NgspiceRunner(std::string work_dir, std::string spiceinit, int workers = 0);

  // Runs every job; progress "label: k/n decks, t s" goes to stderr. Throws
  // aproscal::Error if ngspice cannot start or exits non-zero, naming the
  // deck and the log.
  std::vector<SpiceResult> run(const std::vector<SpiceJob> &jobs,
                               const std::string &label) const;

  int workers() const { return workers_; }
  const std::string &workDir() const { return work_dir_; }
  // The folder worker k runs its decks in: <work_dir>/w<k>.
  std::string workerDir(int k) const;

  // Resume: a job whose deck is already in the work directory with the same
  // text and whose run finished (its <name>.done marker, written only after
  // ngspice exited 0) is read back instead of run again. A killed run leaves
  // no marker for the decks it did not finish.
  void setResume(bool resume) { resume_ = resume; }

private:
  SpiceResult runOne(const SpiceJob &job, int worker) const;

  // The finished earlier run of `job`, when resuming and there is one.
  bool readBack(const SpiceJob &job, SpiceResult *r) const;

  std::string work_dir_;
  int workers_;
  bool resume_ = false;
};

// Worker count: the APROSCAL_JOBS environment variable, else the number of
// cores this process may run on (nproc).
int defaultWorkers();

}  // namespace aproscal

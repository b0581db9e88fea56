// Runs ngspice batch processes in a pool of threads, each thread in its own
// working folder, and reads back finished runs on resume.
#include "spice/NgspiceRunner.hh"

#include <algorithm>
#include <atomic>
#include <cerrno>
#include <chrono>
#include <cstdio>
#include <cstdlib>
#include <exception>
#include <fcntl.h>
#include <mutex>
#include <sched.h>
#include <spawn.h>
#include <sys/types.h>
#include <sys/wait.h>
#include <thread>
#include <unistd.h>

#include "util/Clock.hh"
#include "util/Error.hh"
#include "util/Files.hh"
#include "util/Format.hh"

extern char **environ;

namespace aproscal {

namespace {

// What ngspice printed before it opened its log (its banner), or why it
// could not: the worker folder's console file.
const char *kConsole = "console.txt";

// Starts `ngspice -b -o log deck` in `dir` and waits for it; its exit
// status. With -o, ngspice writes stdout (unbuffered) and stderr into the
// one log in the order it prints them, so a simulator message stands
// before the @point marker the deck echoes after the analysis; stdout
// redirected by the shell is block-buffered and lands after later stderr
// lines.
int spawnNgspice(const std::string &dir, const std::string &deck, const std::string &log) {
  posix_spawn_file_actions_t fa;
  posix_spawn_file_actions_init(&fa);
  posix_spawn_file_actions_addchdir_np(&fa, dir.c_str());
  posix_spawn_file_actions_addopen(&fa, 0, "/dev/null", O_RDONLY, 0);
  posix_spawn_file_actions_addopen(&fa, 1, kConsole, O_WRONLY | O_CREAT | O_TRUNC, 0644);
  posix_spawn_file_actions_adddup2(&fa, 1, 2);
  std::string deck_arg = deck, log_arg = log;
  char arg0[] = "ngspice", arg1[] = "-b", arg2[] = "-o";
  char *argv[] = {arg0, arg1, arg2, log_arg.data(), deck_arg.data(), nullptr};
  pid_t pid = 0;
  int rc = posix_spawnp(&pid, "ngspice", &fa, nullptr, argv, environ);
  posix_spawn_file_actions_destroy(&fa);
  if (rc != 0)
    throw Error("cannot start ngspice for deck " + deck + " in " + dir +
                "; is ngspice 45 on PATH?");
  int status = 0;
  while (waitpid(pid, &status, 0) < 0)
    if (errno != EINTR)
      throw Error("lost the ngspice process of deck " + deck + "; read " + log);
  return WIFEXITED(status) ? WEXITSTATUS(status) : 128 + WTERMSIG(status);
}

}  // namespace

int defaultWorkers() {
  std::string env = envOr("APROSCAL_JOBS", "");
  if (!env.empty() && std::atoi(env.c_str()) > 0) return std::atoi(env.c_str());
  // The cores this process may run on, as nproc counts them (a taskset or a
  // container's CPU set), not every core of the machine.
  cpu_set_t cpus;
  if (sched_getaffinity(0, sizeof cpus, &cpus) == 0 && CPU_COUNT(&cpus) > 0)
    return CPU_COUNT(&cpus);
  unsigned n = std::thread::hardware_concurrency();
  return n > 0 ? static_cast<int>(n) : 1;
}

NgspiceRunner::NgspiceRunner(std::string work_dir, std::string spiceinit, int workers)
    : work_dir_(std::move(work_dir)), workers_(workers > 0 ? workers : defaultWorkers()) {
  std::string init = readFile(spiceinit);
  // One beside the decks too, so a deck rerun by hand in <work> behaves alike.
  writeFileAtomic(work_dir_ + "/.spiceinit", init);
  for (int k = 0; k < workers_; ++k) writeFileAtomic(workerDir(k) + "/.spiceinit", init);
}

std::string NgspiceRunner::workerDir(int k) const {
  return work_dir_ + "/w" + std::to_string(k);
}

bool NgspiceRunner::readBack(const SpiceJob &job, SpiceResult *r) const {
  std::string done = work_dir_ + "/" + job.name + ".done";
  if (!resume_ || !fileExists(done) || !fileExists(r->deck_path) || !fileExists(r->log_path))
    return false;
  if (readFile(r->deck_path) != job.deck_text) return false;
  r->seconds = std::atof(readFile(done).c_str());
  r->output = readFile(r->log_path);
  r->reused = true;
  return true;
}

SpiceResult NgspiceRunner::runOne(const SpiceJob &job, int worker) const {
  SpiceResult r;
  r.name = job.name;
  r.deck_path = work_dir_ + "/" + job.name + ".sp";
  r.log_path = work_dir_ + "/" + job.name + ".log";
  if (readBack(job, &r)) return r;
  std::string done = work_dir_ + "/" + job.name + ".done";
  std::remove(done.c_str());
  std::remove(r.log_path.c_str());
  writeFileAtomic(r.deck_path, job.deck_text);
  std::string dir = workerDir(worker);
  auto start = std::chrono::steady_clock::now();
  r.exit_code = spawnNgspice(dir, absolutePath(r.deck_path), absolutePath(r.log_path));
  r.seconds = secondsSince(start);
  std::string console = dir + "/" + kConsole;
  r.output = fileExists(r.log_path) ? readFile(r.log_path) : "";
  if (r.exit_code != 0)
    throw Error("ngspice exited with code " + std::to_string(r.exit_code) + " on deck " +
                r.deck_path + " (worker folder " + dir + "); read " + r.log_path + " and " +
                console);
  writeFileAtomic(done, formatNumber(r.seconds, "%.6f") + "\n");
  return r;
}

std::vector<SpiceResult> NgspiceRunner::run(const std::vector<SpiceJob> &jobs,
                                            const std::string &label) const {
  std::vector<SpiceResult> results(jobs.size());
  std::atomic<size_t> next{0};
  std::atomic<size_t> done{0}, reused{0};
  std::mutex mu;
  std::string first_error;
  auto start = std::chrono::steady_clock::now();
  auto worker = [&](int k) {
    while (true) {
      size_t i = next++;
      if (i >= jobs.size()) return;
      {
        std::lock_guard<std::mutex> lock(mu);
        if (!first_error.empty()) return;
      }
      try {
        results[i] = runOne(jobs[i], k);
      } catch (const std::exception &e) {
        std::lock_guard<std::mutex> lock(mu);
        if (first_error.empty()) first_error = e.what();
        return;
      }
      size_t d = ++done;
      size_t kept = reused += results[i].reused;
      double t = secondsSince(start);
      std::lock_guard<std::mutex> lock(mu);
      if (kept > 0)
        std::fprintf(stderr, "%s: %zu/%zu decks (%zu read back), %.1f s elapsed\n",
                     label.c_str(), d, jobs.size(), kept, t);
      else
        std::fprintf(stderr, "%s: %zu/%zu decks, %.1f s elapsed\n", label.c_str(), d,
                     jobs.size(), t);
    }
  };
  std::vector<std::thread> threads;
  int n = std::min<int>(workers_, static_cast<int>(jobs.size()));
  for (int k = 0; k < n; ++k) threads.emplace_back(worker, k);
  for (auto &t : threads) t.join();
  if (!first_error.empty()) throw Error(first_error);
  return results;
}

}  // namespace aproscal

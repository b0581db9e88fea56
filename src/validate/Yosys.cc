#include "validate/Yosys.hh"

#include <cstdlib>
#include <regex>
#include <sstream>
#include <sys/wait.h>

#include "spice/DeckTemplate.hh"
#include "util/Files.hh"

namespace aproscal {

namespace {

// Runs one script; returns the log text ("" when Yosys could not run).
std::string runYosys(const std::string &work_dir, const std::string &name,
                     const std::string &script, int *exit_code) {
  writeFileAtomic(work_dir + "/" + name + ".ys", script);
  std::string cmd = "cd '" + work_dir + "' && TMPDIR=/tmp yosys -q -l '" + name + ".log' '" +
                    name + ".ys' > '" + name + ".out' 2>&1";
  int rc = std::system(cmd.c_str());
  *exit_code = rc == -1 ? 127 : WEXITSTATUS(rc);
  std::string log;
  for (const char *ext : {".log", ".out"}) {
    try {
      log += readFile(work_dir + "/" + name + ext);
    } catch (const std::exception &) {
    }
  }
  return log;
}

int countErrors(const std::string &log, int exit_code) {
  int n = exit_code != 0 ? 1 : 0;
  std::istringstream in(log);
  for (std::string l; std::getline(in, l);)
    if (l.find("ERROR") != std::string::npos) ++n;
  return n;
}

}  // namespace

YosysMapResult yosysMap(const std::string &tcl_dir, const std::string &work_dir,
                        const std::string &design, const std::string &top,
                        const std::string &liberty, bool prove) {
  makeDirs(work_dir);
  YosysMapResult r;
  r.mapped_path = work_dir + "/" + top + "_mapped.v";
  r.log_path = work_dir + "/" + top + "_map.log";
  DeckValues v;
  v.set("design", design).set("top", top).set("liberty", liberty).set("mapped", r.mapped_path);
  int rc = 0;
  runYosys(work_dir, top + "_map", DeckTemplate(tcl_dir, "yosys_map.ys").fill(v), &rc);
  std::string log;
  try {
    log = readFile(r.log_path);
  } catch (const std::exception &) {
  }
  r.errors = countErrors(log, rc);
  if (r.errors > 0) return r;
  std::istringstream mapped(readFile(r.mapped_path));
  static const std::regex inst_re(R"(^\s*(\S+)\s+(\S+)\s*\($)");
  std::smatch m;
  for (std::string l; std::getline(mapped, l);)
    if (std::regex_match(l, m, inst_re) && m[1] != "module") {
      if (m[1].str().rfind("\\$", 0) == 0 || m[1].str()[0] == '$') ++r.internal_cells;
      else ++r.cells[m[1]];
    }
  if (!prove) return r;
  DeckValues e = v;
  int rc_eq = 0;
  std::string eq = runYosys(work_dir, top + "_equiv", DeckTemplate(tcl_dir, "yosys_equiv.ys").fill(e),
                            &rc_eq);
  r.errors += countErrors(eq, rc_eq) > 0 && eq.find("SUCCESS") == std::string::npos ? 1 : 0;
  r.equivalent = rc_eq == 0 && eq.find("SAT proof finished - no model found: SUCCESS!") !=
                                   std::string::npos;
  return r;
}

}  // namespace aproscal

// Runs OpenSTA on generated Tcl and reads its reports (dcalc, one-level Verilog).
#include "sta/Sta.hh"

#include <cstdlib>
#include <regex>
#include <sstream>
#include <sys/wait.h>

#include "liberty/Units.hh"
#include "util/Error.hh"
#include "util/Files.hh"

namespace aproscal {

StaOutput runSta(const std::string &work_dir, const std::string &name,
                 const std::string &script) {
  makeDirs(work_dir);
  StaOutput out;
  out.script_path = work_dir + "/" + name + ".tcl";
  writeFileAtomic(out.script_path, script);
  std::string log = work_dir + "/" + name + ".log";
  std::string cmd = "cd '" + work_dir + "' && sta -no_init -no_splash -exit '" + name + ".tcl' > '" +
                    name + ".log' 2>&1";
  int rc = std::system(cmd.c_str());
  if (rc == -1) throw Error("cannot start sta for " + out.script_path + "; is OpenSTA on PATH?");
  out.text = readFile(log);
  int code = WIFEXITED(rc) ? WEXITSTATUS(rc) : 1;
  if (code != 0)
    throw Error("sta exited with code " + std::to_string(code) + " on " + out.script_path +
                "; read " + log);
  std::istringstream in(out.text);
  for (std::string l; std::getline(in, l);) {
    if (l.find("Warning") != std::string::npos) ++out.warnings;
    if (l.find("Error") != std::string::npos) ++out.errors;
  }
  return out;
}

std::map<int, std::map<std::string, DcalcValue>> parseDcalc(const std::string &text) {
  static const std::regex point_re(R"(^@point\s+(-?\d+)\s*$)");
  static const std::regex arc_re(R"(^\S+\s+([\^v])\s+->\s+\S+\s+([\^v])\s*$)");
  static const std::regex delay_re(R"(^Delay\s*=\s*([-+0-9.eE]+))");
  static const std::regex slew_re(R"(^Slew\s*=\s*([-+0-9.eE]+))");
  std::map<int, std::map<std::string, DcalcValue>> out;
  int point = -1;
  std::string edge;
  std::istringstream in(text);
  std::smatch m;
  for (std::string l; std::getline(in, l);) {
    if (std::regex_match(l, m, point_re)) {
      point = std::atoi(m[1].str().c_str());
    } else if (std::regex_match(l, m, arc_re)) {
      edge = m[2] == "^" ? "rise" : "fall";
    } else if (std::regex_search(l, m, delay_re) && !edge.empty()) {
      out[point][edge].delay = std::strtod(m[1].str().c_str(), nullptr);
    } else if (std::regex_search(l, m, slew_re) && !edge.empty()) {
      out[point][edge].slew = std::strtod(m[1].str().c_str(), nullptr);
    }
  }
  return out;
}

StaOutput runStaSilent(const std::string &work_dir, const std::string &name,
                       const std::string &script) {
  StaOutput out = runSta(work_dir, name, script);
  if (out.warnings > 0 || out.errors > 0)
    throw Error("sta reported " + std::to_string(out.warnings) + " warning(s) and " +
                std::to_string(out.errors) + " error(s) on " + out.script_path + "; read " +
                work_dir + "/" + name + ".log and fix the Liberty or the netlist it names");
  return out;
}

DcalcRun runDcalc(const std::string &work_dir, const std::string &name,
                  const std::string &script, int count,
                  const std::function<std::string(int)> &point_name) {
  StaOutput out = runStaSilent(work_dir, name, script);
  std::string log = work_dir + "/" + name + ".log";
  auto dc = parseDcalc(out.text);
  DcalcRun run;
  run.script_path = out.script_path;
  for (int k = 0; k < count; ++k) {
    auto it = dc.find(k);
    if (it == dc.end() || !it->second.count("rise") || !it->second.count("fall"))
      throw Error("sta gave no rise and fall delay for " + point_name(k) + " in " +
                  out.script_path + "; read " + log);
    const DcalcValue &r = it->second.at("rise"), &f = it->second.at("fall");
    run.points.push_back({r.delay * kNs, f.delay * kNs, r.slew * kNs, f.slew * kNs});
  }
  return run;
}

std::string oneLevelVerilog(const std::vector<VerilogInstance> &instances) {
  std::vector<std::string> ins, outs;
  for (const VerilogInstance &i : instances) {
    for (const std::string &p : i.inputs) ins.push_back(i.name + "_" + p);
    for (const std::string &p : i.outputs) outs.push_back(i.name + "_" + p);
  }
  std::string v = "module top (";
  std::string sep;
  for (const std::string &p : ins) v += sep + p, sep = ", ";
  for (const std::string &p : outs) v += sep + p, sep = ", ";
  v += ");\n";
  for (const std::string &p : ins) v += "  input " + p + ";\n";
  for (const std::string &p : outs) v += "  output " + p + ";\n";
  for (const VerilogInstance &i : instances) {
    v += "  " + i.cell + " " + i.name + " (";
    sep.clear();
    for (const std::string &p : i.inputs) v += sep + "." + p + "(" + i.name + "_" + p + ")", sep = ", ";
    for (const std::string &p : i.outputs) v += sep + "." + p + "(" + i.name + "_" + p + ")", sep = ", ";
    v += ");\n";
  }
  return v + "endmodule\n";
}

}  // namespace aproscal

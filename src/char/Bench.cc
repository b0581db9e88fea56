#include "char/Bench.hh"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <regex>
#include <unistd.h>

#include "util/Error.hh"
#include "util/Files.hh"
#include "util/Text.hh"

namespace aproscal {

namespace fs = std::filesystem;

ToolPaths ToolPaths::locate() {
  ToolPaths p;
  std::error_code ec;
  fs::path exe = fs::read_symlink("/proc/self/exe", ec);
  fs::path build = ec ? fs::current_path() / "build" : exe.parent_path();
  // Tests run from build/tests; the executable lives in build/.
  if (build.filename() == "tests") build = build.parent_path();
  p.decks_dir = envOr("APROSCAL_DECKS", (build.parent_path() / "decks").string());
  p.tcl_dir = envOr("APROSCAL_TCL", (build.parent_path() / "tcl").string());
  p.cases_dir = envOr("APROSCAL_CASES", (build.parent_path() / "tests" / "cases").string());
  p.models_dir = envOr("APROSCAL_MODELS", (build / "models").string());
  return p;
}

std::string ToolPaths::modelInclude(const std::string &section) const {
  std::string path = models_dir + "/" + section + ".inc";
  if (!fs::exists(path))
    throw Error("model include '" + path + "' is missing; run scripts/setup "
                "(it writes one file per section of sky130.lib.spice)");
  return path;
}

std::string ToolPaths::spiceinit() const { return decks_dir + "/spiceinit"; }

std::string KitPaths::libDir() const {
  return pdk_root + "/sky130A/libs.ref/sky130_fd_sc_hd/lib";
}
std::string KitPaths::spice() const {
  return pdk_root + "/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice";
}
std::string KitPaths::lef() const {
  return pdk_root + "/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef";
}

namespace {

struct CornerName {
  std::string section;
  double temperature = 0.0, voltage = 0.0;
};

bool parseCornerName(const std::string &name, CornerName *out) {
  static const std::regex re(R"(^([a-z]+)_(n?)([0-9]+)C_([0-9])v([0-9]+)$)");
  std::smatch m;
  if (!std::regex_match(name, m, re)) return false;
  out->section = m[1];
  out->temperature = std::atof(m[3].str().c_str()) * (m[2] == "n" ? -1.0 : 1.0);
  out->voltage = std::atof((m[4].str() + "." + m[5].str()).c_str());
  return true;
}

}  // namespace

std::string Corner::makeName(const std::string &section, double temperature, double voltage) {
  char t[32];
  long deg = std::lround(temperature);
  if (deg < 0) std::snprintf(t, sizeof t, "n%ld", -deg);
  else std::snprintf(t, sizeof t, "%03ld", deg);
  return section + "_" + t + "C_" + voltageName(voltage);
}

std::string Corner::voltageName(double voltage) {
  char v[32];
  long centi = std::lround(voltage * 100.0);
  std::snprintf(v, sizeof v, "%ldv%02ld", centi / 100, centi % 100);
  return v;
}

std::vector<std::string> Corner::kitCorners(const std::string &pdk_root) {
  KitPaths kit{pdk_root};
  static const std::string prefix = "sky130_fd_sc_hd__";
  std::vector<std::string> out;
  std::error_code ec;
  for (const auto &e : fs::directory_iterator(kit.libDir(), ec)) {
    std::string f = e.path().filename().string();
    if (f.rfind(prefix, 0) != 0 || e.path().extension() != ".lib") continue;
    std::string c = f.substr(prefix.size(), f.size() - prefix.size() - 4);
    CornerName cn;
    if (parseCornerName(c, &cn)) out.push_back(c);  // leaves out *_ccsnoise
  }
  if (ec || out.empty())
    throw Error("no corner Liberty files (" + prefix + "<corner>.lib) in " + kit.libDir() +
                "; check PDK_ROOT");
  std::sort(out.begin(), out.end());
  return out;
}

std::vector<std::string> Corner::studyCorners(const std::string &pdk_root) {
  std::vector<std::string> kit = kitCorners(pdk_root);
  std::vector<std::string> out = kit;
  for (const char *section : {"ss", "ff"})
    for (double temp : {-40.0, 125.0}) {
      std::vector<CornerName> same;
      for (const std::string &c : kit) {
        CornerName cn;
        parseCornerName(c, &cn);
        if (cn.section == section) same.push_back(cn);
      }
      bool shipped = false;
      double nearest = 1e9;
      for (const CornerName &cn : same) {
        shipped = shipped || cn.temperature == temp;
        if (std::fabs(cn.temperature - temp) < std::fabs(nearest - temp)) nearest = cn.temperature;
      }
      if (shipped || same.empty()) continue;
      for (const CornerName &cn : same)
        if (cn.temperature == nearest) out.push_back(makeName(section, temp, cn.voltage));
    }
  return out;
}

Corner Corner::resolve(const std::string &name, const std::string &pdk_root) {
  CornerName cn;
  if (!parseCornerName(name, &cn))
    throw Error("corner '" + name + "' is not of the form tt_025C_1v80 "
                "(process_temperatureC_voltage); check --corner");
  Corner c;
  c.name = name;
  c.section = cn.section;
  c.temperature = cn.temperature;
  c.voltage = cn.voltage;
  KitPaths kit{pdk_root};
  std::string lib = kit.libDir() + "/sky130_fd_sc_hd__" + name + ".lib";
  if (fs::exists(lib)) {
    c.kit_lib = c.conventions_lib = lib;
    return c;
  }
  // Nearest shipped corner of the same process: same voltage first, then
  // nearest temperature, then nearest voltage.
  std::error_code ec;
  std::vector<std::string> shipped;
  if (fs::is_directory(kit.libDir(), ec)) shipped = kitCorners(pdk_root);
  double best = 1e18;
  for (const std::string &s : shipped) {
    CornerName sn;
    parseCornerName(s, &sn);
    if (sn.section != cn.section) continue;
    double score = (std::fabs(sn.voltage - cn.voltage) > 1e-9 ? 1e6 : 0.0) +
                   std::fabs(sn.temperature - cn.temperature) * 1e3 +
                   std::fabs(sn.voltage - cn.voltage);
    if (score < best) {
      best = score;
      c.conventions_lib = kit.libDir() + "/sky130_fd_sc_hd__" + s + ".lib";
    }
  }
  return c;
}

Bench::Bench(ToolPaths tools, Corner corner, Accuracy acc, std::string netlist_path,
             std::string work_dir, const Library &conventions)
    : tools_(std::move(tools)), corner_(std::move(corner)), acc_(acc),
      netlist_path_(std::move(netlist_path)), work_dir_(std::move(work_dir)),
      conv_(conventions), thr_(Thresholds::fromLibrary(conventions)),
      shape_(EdgeShape::ramp(thr_)) {
  makeDirs(work_dir_ + "/cells");
}

const CellNetlist &Bench::netlist(const std::string &cell) {
  auto it = netlists_.find(cell);
  if (it != netlists_.end()) return it->second;
  CellNetlist n = readCellNetlist(netlist_path_, cell);
  writeFileAtomic(work_dir_ + "/cells/" + cell + ".sp", n.text + n.dependencies);
  return netlists_.emplace(cell, std::move(n)).first->second;
}

std::string Bench::netlistFile(const std::string &cell) {
  netlist(cell);
  return fs::absolute(work_dir_ + "/cells/" + cell + ".sp").string();
}

double Bench::pgVoltage(const Cell &cell, const std::string &pg_pin) const {
  const PgPin *pg = cell.pgPin(pg_pin);
  if (!pg)
    throw Error("cell " + cell.name + ": pg_pin '" + pg_pin +
                "' is not defined; check related_power_pin in the reference");
  return conv_.voltage(pg->voltage_name);
}

double Bench::pinVoltage(const Cell &cell, const Pin &pin) const {
  return pgVoltage(cell, pin.related_power_pin);
}

std::string Bench::railNode(const std::string &pg_pin) {
  return toLower(pg_pin);
}

std::vector<std::pair<std::string, std::string>> Bench::portMap(
    const Cell &cell, const std::function<std::string(const Pin &)> &node_of,
    const std::string &rail_prefix) {
  std::vector<std::pair<std::string, std::string>> m;
  for (const PgPin &pg : cell.pg_pins) m.emplace_back(pg.name, rail_prefix + railNode(pg.name));
  for (const Pin &p : cell.pins) m.emplace_back(p.name, node_of(p));
  return m;
}

DeckValues Bench::commonValues(const Cell &cell) {
  DeckValues v;
  v.set("models", tools_.modelInclude(corner_.section));
  v.set("netlist", netlistFile(cell.name));
  v.set("cell", cell.name);
  v.set("chgtol", acc_.chgtol).set("reltol", acc_.reltol).set("trtol", acc_.trtol);
  v.set("tstep", acc_.tstep);
  v.set("temp", corner_.temperature);
  std::vector<DeckRecord> rails;
  for (const PgPin &pg : cell.pg_pins)
    rails.push_back({{"name", railNode(pg.name)},
                     {"node", railNode(pg.name)},
                     {"volts", spiceNumber(conv_.voltage(pg.voltage_name))}});
  v.setList("rails", rails);
  return v;
}

DeckTemplate Bench::deck(const std::string &name) const {
  return DeckTemplate(tools_.decks_dir, name);
}

NgspiceRunner Bench::runner(const std::string &sub_dir) const {
  NgspiceRunner r(work_dir_ + "/" + sub_dir, tools_.spiceinit());
  r.setResume(resume_);
  return r;
}

}  // namespace aproscal

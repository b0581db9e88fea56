// Planting a fault into a copy of a library and checking both copies with
// one entry type's independent check.
#include "validate/indep/EntryFault.hh"

#include <utility>

#include "liberty/LibertyReader.hh"
#include "liberty/LibertyWriter.hh"
#include "util/Error.hh"
#include "util/Files.hh"

namespace aproscal {

namespace {

// `cells` of `lib` alone, the header kept.
Library onlyCells(const Library &lib, const std::vector<std::string> &cells,
                  const std::string &lib_path) {
  Library out = lib;
  out.cells.clear();
  for (const std::string &c : cells) {
    const Cell *cell = lib.cell(c);
    if (!cell) throw Error(lib_path + " has no cell " + c + "; characterize it first");
    out.cells.push_back(*cell);
  }
  return out;
}

// `lib` written to `path` and read back.
Library roundTrip(const Library &lib, const std::string &path) {
  writeLibertyFile(lib, path);
  return readLiberty(path);
}

}  // namespace

FaultOutcome entryFault(const std::string &name, const std::string &lib_path,
                        const std::vector<std::string> &cells, const EntryPlant &plant,
                        const EntryCheck &check, const std::string &work_dir) {
  std::string work = absolutePath(work_dir);
  Library clean = onlyCells(readLiberty(lib_path), cells, lib_path);
  Library faulted = clean;
  plant(faulted);
  EntryVerdict c = check(roundTrip(clean, work + "/clean.lib"), work + "/runs");
  if (!c.pass)
    throw Error("the clean copy of " + lib_path + " fails its own check at " + c.where +
                " (figure " + std::to_string(c.figure) + ", tolerance " +
                std::to_string(c.tolerance) + "): the fault '" + name +
                "' cannot be told from the library's own miss; fix the library or the check");
  EntryVerdict f = check(roundTrip(faulted, work + "/faulted.lib"), work + "/runs");
  FaultOutcome out;
  out.name = name;
  out.arc = f.where;
  out.figure = f.figure;
  out.tolerance = f.tolerance;
  out.clean_figure = c.figure;
  out.caught = !f.pass;
  out.by = "value";
  return out;
}

TimingArc &findArc(Library &lib, const std::string &cell, const std::string &pin,
                   const std::string &related, const std::string &type) {
  Cell *c = lib.cell(cell);
  if (!c) throw Error("the library has no cell " + cell + "; cannot plant a fault into it");
  for (Pin &p : c->pins) {
    if (!pin.empty() && p.name != pin) continue;
    for (TimingArc &t : p.timing)
      if ((related.empty() || t.related_pin == related) &&
          (type.empty() || t.timing_type == type))
        return t;
  }
  throw Error(cell + " has no timing arc on pin '" + pin + "' related to '" + related +
              "' of type '" + type + "'; cannot plant a fault into it");
}

Table &findTable(TimingArc &arc, const std::string &name) {
  for (auto &t : arc.tables)
    if (t.first == name) return t.second;
  throw Error("arc " + arc.related_pin + " (" + arc.timing_type + ") has no table " + name +
              "; cannot plant a fault into it");
}

void scaleTable(Table &t, double factor) {
  for (double &v : t.values) v *= factor;
}

void swapTables(TimingArc &arc, const std::string &a, const std::string &b) {
  Table &ta = findTable(arc, a);
  Table &tb = findTable(arc, b);
  if (ta.values.size() != tb.values.size())
    throw Error("tables " + a + " and " + b + " of arc " + arc.related_pin +
                " differ in shape; cannot swap them");
  std::swap(ta.values, tb.values);
}

}  // namespace aproscal

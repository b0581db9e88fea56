// Planted faults on Liberty entry types, each caught by that entry type's
// independent check (src/validate/indep): a copy of the clean library's
// cells, the fault planted into it, written by the writer and read back by
// the reader, then checked exactly as the clean copy is. The fault is caught
// when the clean copy passes and the faulted one fails on a value.
#pragma once

#include <functional>
#include <string>
#include <vector>

#include "liberty/Library.hh"
#include "validate/Fault.hh"

namespace aproscal {

// An independent check's verdict on a library: the value that decided it
// (the worst one), and whether it holds.
struct EntryVerdict {
  std::string where;      // cell, arc or pin, point, table
  double figure = 0.0;    // the check's figure at `where`
  double tolerance = 0.0; // the bound the check holds the figure to
  bool pass = true;
};

// Checks `lib` (a read-back copy) with simulations run under `work_dir`.
using EntryCheck = std::function<EntryVerdict(const Library &lib, const std::string &work_dir)>;
// Changes `lib` in place: the planted fault. Throws when the library holds
// nothing to plant it into.
using EntryPlant = std::function<void(Library &lib)>;

// `cells` of `lib_path` written to `work_dir`/clean.lib and, with `plant`
// applied, to `work_dir`/faulted.lib; each read back and checked by `check`,
// the clean copy first, both in one run folder, work_dir/runs: a check whose
// decks do not depend on the library's values (they measure the cell at the
// library's grid points) resumes there and reads the clean run's decks back
// (NgspiceRunner::setResume). The outcome names
// `name`, the arc the faulted verdict names, its figure and tolerance and
// the clean figure; caught when the faulted copy fails. A clean copy that
// fails stops the fault (an error: the check cannot tell a fault from the
// library's own miss).
FaultOutcome entryFault(const std::string &name, const std::string &lib_path,
                        const std::vector<std::string> &cells, const EntryPlant &plant,
                        const EntryCheck &check, const std::string &work_dir);

// The timing arc of `cell` (pin `pin`, related pin `related`, timing_type
// `type`; "" matches any) in `lib`; throws naming what is missing.
TimingArc &findArc(Library &lib, const std::string &cell, const std::string &pin,
                   const std::string &related, const std::string &type = "");

// The named table of `arc` (e.g. "cell_rise"); throws when absent.
Table &findTable(TimingArc &arc, const std::string &name);

// Every value of `t` multiplied by `factor`.
void scaleTable(Table &t, double factor);

// The values of two tables of one arc exchanged (rise for fall); their
// indices stay. Throws when the tables' shapes differ.
void swapTables(TimingArc &arc, const std::string &a, const std::string &b);

}  // namespace aproscal

// What the engine can characterize of a reference library, without running
// ngspice: per cell, whether everything the characterization does before
// its first run goes through (arcs derived from the functional description
// and checked against the reference's list, every bench's decks written in
// memory), and the reason where the code refuses it; the reference's timing
// types the derivation produces; the Liberty formats (Formats.hh) the
// reference holds, which commands write, and which a run's libraries hold.
// UNMET.md's "Not built yet" table is checked against it
// (scripts/check_bounds.py).
#pragma once

#include <map>
#include <set>
#include <string>
#include <vector>

#include "util/Json.hh"

namespace aproscal {

struct CoverageOptions {
  std::string reference;  // a Liberty of the kit (or any reference)
  // The corner whose models and supplies the decks use; "" takes it from a
  // kit file name (sky130_fd_sc_hd__<corner>.lib).
  std::string corner;
  // Libraries a run wrote: the cells in them count as characterized and
  // compared, and every format a command claims must be found in them.
  std::vector<std::string> written;
  std::string work_dir = "out/coverage";  // the cells' netlists
};

struct CellCoverage {
  std::string cell;
  std::string reason;   // "" when the engine takes the cell
  std::string message;  // the refusal as the code words it
  size_t decks = 0;     // decks planned when taken
  bool supported() const { return reason.empty(); }
};

struct CoverageReport {
  std::string reference;
  std::vector<CellCoverage> cells;
  std::map<std::string, int> reference_types;  // timing type -> arcs in the reference
  std::set<std::string> derived_types;          // over the cells taken
  std::set<std::string> reference_formats;      // format ids the reference holds
  bool has_written = false;
  std::set<std::string> written_formats;        // format ids the written libraries hold
  std::set<std::string> characterized;          // reference cells in the written libraries
};

// Plans every cell of the reference (progress on stderr). Throws Error on
// an unreadable reference or an unknown corner.
CoverageReport coverage(const CoverageOptions &opt);

// The items not built, each with its UNMET.md id (todo.cells.<reason>,
// todo.timing.<type>, todo.format.<id>, todo.uncompared_cells), figure and
// what it is; and the id prefixes the report judges (owns).
Json coverageJson(const CoverageReport &r);
// A claimed format that the written libraries lack: one line each (empty
// when all are found, or when no library was given).
std::vector<std::string> unfoundFormats(const CoverageReport &r);
// The printed summary: cells, timing types and formats, and the reasons
// with their counts.
std::string coverageText(const CoverageReport &r);

}  // namespace aproscal

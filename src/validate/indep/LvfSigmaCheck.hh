// The independent check of the LVF sigmas (ocv_sigma_cell_rise/fall,
// ocv_sigma_rise/fall_transition, early and late) of a written library: a
// Monte Carlo of its own (decks/indep_sigma.sp) at the middle point of each
// delay arc's grid, compared with the library's sigmas there; and its
// planted faults. Nothing of the characterizer's benches or Monte Carlo is
// used, only the Liberty model, the kit's netlists and paths, the mismatch
// model section and the runner. Constraint arcs' sigmas are not this
// check's.
#pragma once

#include <string>
#include <vector>

#include "fit/Distributions.hh"
#include "liberty/Library.hh"
#include "validate/Faults.hh"
#include "validate/indep/EntryFault.hh"

namespace aproscal {

// The side of an LVF sigma: early (values below the mean) or late (above).
enum class SigmaSide { early, late };

const char *sigmaSideName(SigmaSide side);

// One sigma of the library (an edge's table at one side) at its arc's
// checked point, against the independent Monte Carlo. Times in seconds.
struct SigmaValue {
  std::string cell;
  std::string arc;         // "A->Y"
  std::string point;       // "grid (3,3): slew ... ns, load ... pF"
  std::string table;       // the nominal table: cell_rise, ..., fall_transition
  SigmaSide side = SigmaSide::early;
  std::string sigma_type;  // the library table's: early_and_late, early or late
  double library = 0.0;     // the library's sigma
  double other_edge = 0.0;  // the library's sigma of the other edge, same side
  double other_side = 0.0;  // the library's sigma of the same edge, other side
  // The independent samples' sigma the library's is held to: the whole
  // sample's for an early_and_late table, this side's one-sided sigma for
  // an early or a late one.
  double independent = 0.0;
  // This side's one-sided sigma of the independent samples, whatever the
  // table's sigma_type (how far early and late are apart).
  double one_sided = 0.0;
  int samples = 0;          // behind `independent`
  SigmaInterval interval;   // where a correct library sigma lies
  SigmaInterval samples_interval;  // the population sigma's, from the samples alone
  double mean = 0.0, nominal = 0.0;  // the samples' mean, the nominal table's value

  // "cell arc point ocv_sigma_<table> (early)".
  std::string where() const;
  bool inside() const { return library >= interval.low && library <= interval.high; }
  // How far the library's sigma lies outside its interval, as a ratio:
  // max(library / high, low / library); at most 1 inside.
  double outside() const;
};

// One ngspice deck of the measurement.
struct SigmaDeckRun {
  std::string name;
  double seconds = 0.0;            // ngspice's, also when read back
  double points_per_quiet_step = 0.0;  // accepted time points (the step budget)
  bool reused = false;             // read back from the run folder
};

struct SigmaMeasurement {
  std::vector<SigmaValue> values;  // per arc, table and side
  std::vector<SigmaDeckRun> decks;
  int samples_per_arc = 0;
  int checks = 0;                  // distinct sigma tables (the family)
  double family_confidence = 0.0, per_check = 0.0, per_interval = 0.0;

  double ngspiceSeconds() const;
};

// Which arcs to measure: each entry a cell name (its delay arcs) or a
// cell and an arc id ("sky130_fd_sc_hd__lpflow_clkinvkapwr_1 A->Y"); empty:
// every delay arc of the library that holds ocv_sigma tables.
using SigmaSelection = std::vector<std::string>;

// Measures the LVF sigmas of `lib` at each selected arc's middle grid
// point with an independent Monte Carlo run in `run_dir` by `workers`
// ngspice processes (<= 0: defaultWorkers()). Resumes there: a deck of the
// same text finished earlier is read back (the decks hold the library's
// grid and conventions, never its sigmas). Throws naming the deck, cell,
// arc, point and sample when a measure fails or an output has not settled,
// and naming what is missing when the library holds no sigma to check.
SigmaMeasurement measureLvfSigmas(const Library &lib, const std::string &run_dir,
                                  int workers, const SigmaSelection &only = {});

// The verdict on `values`: the worst value's outside() (a ratio; tolerance
// 1), failing when any library sigma lies outside its interval. Throws when
// `values` is empty.
EntryVerdict lvfSigmaVerdict(const std::vector<SigmaValue> &values);

// The planted faults of this entry type on clkinvkapwr_1 of the Monte
// Carlo's LVF library (FaultOptions::mc_report names it): one ocv_sigma
// table doubled, and the rise and fall sigmas swapped, each caught by
// this check on a value.
std::vector<PlantedFault> lvfSigmaFaults();

}  // namespace aproscal

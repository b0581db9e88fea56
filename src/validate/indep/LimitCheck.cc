// The pin limits against the kit's, and a factor of 2 planted on each.
#include "validate/indep/LimitCheck.hh"

#include <optional>
#include <string>

#include "char/Bench.hh"
#include "char/Characterizer.hh"
#include "liberty/LibertyReader.hh"
#include "liberty/Library.hh"
#include "util/Error.hh"
#include "validate/Specification.hh"
#include "validate/indep/EntryFault.hh"

namespace aproscal {

namespace {

const char *const kInv = "sky130_fd_sc_hd__lpflow_clkinvkapwr_1";

// Every limit of `lib` against the kit's for `corner`: the figure is the
// count of pins whose limit differs (0 passes).
EntryVerdict limitsAgainstKit(const Library &lib, const std::string &corner) {
  Library kit = readLiberty(Corner::resolve(corner, pdkRoot()).kit_lib, {kInv});
  std::vector<std::string> miss = limitMismatches(lib, kit);
  EntryVerdict v;
  v.where = miss.empty() ? std::string(kInv) + " every pin" : miss.front();
  v.figure = static_cast<double>(miss.size());
  v.tolerance = 0.0;
  v.pass = miss.empty();
  return v;
}

// A factor of 2 on `what` (max_capacitance or max_transition) of the
// output Y.
FaultOutcome limitFault(const FaultOptions &opt, const std::string &what) {
  EntryPlant plant = [what](Library &lib) {
    Cell *c = lib.cell(kInv);
    Pin *y = c ? c->pin("Y") : nullptr;
    std::optional<double> *limit =
        !y ? nullptr : what == "max_capacitance" ? &y->max_capacitance : &y->max_transition;
    if (!limit || !*limit)
      throw Error(std::string(kInv) + "/Y has no " + what + "; cannot plant the fault");
    **limit *= 2.0;
  };
  EntryCheck check = [&opt](const Library &lib, const std::string &) {
    return limitsAgainstKit(lib, opt.corner);
  };
  return entryFault(what + " x2", opt.lib_path, {kInv}, plant, check,
                    opt.work_dir + "/" + what + "_x2");
}

}  // namespace

std::vector<PlantedFault> limitFaults() {
  return {
      {"max capacitance x2",
       [](const FaultOptions &o) { return limitFault(o, "max_capacitance"); }},
      {"max transition x2",
       [](const FaultOptions &o) { return limitFault(o, "max_transition"); }},
  };
}

}  // namespace aproscal

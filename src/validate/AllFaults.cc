#include "validate/AllFaults.hh"

#include "liberty/LibertyReader.hh"
#include "liberty/LibertyWriter.hh"
#include "mc/MonteCarlo.hh"
#include "methods/ring/RingMath.hh"
#include "report/Compare.hh"
#include "util/Error.hh"
#include "util/Files.hh"
#include "util/Json.hh"
#include "validate/indep/CcsCheck.hh"
#include "validate/indep/ConstraintCheck.hh"
#include "validate/indep/DelayCheck.hh"
#include "validate/indep/LeakageCheck.hh"
#include "validate/indep/LimitCheck.hh"
#include "validate/indep/LvfSigmaCheck.hh"
#include "validate/indep/PinCapCheck.hh"
#include "validate/indep/PowerCheck.hh"

namespace aproscal {

namespace {

// The ring formula with the +2 dropped, checked against the ring report's
// own measured 2a error (src/methods/ring).
FaultOutcome ringFault(const FaultOptions &opt) {
  if (opt.ring_report.empty()) throw Error("no ring report given (--ring out/ring.json)");
  return ringFormulaWithoutPlusTwoFault(readJsonFile(opt.ring_report), 11);
}

// One LVF sigma table scaled by 1000 in a copy of the Monte Carlo's LVF
// library, checked against the independent playback sigma at the first
// playback point: the table's chi-square interval must miss it.
FaultOutcome sigmaFault(const FaultOptions &opt) {
  if (opt.mc_report.empty()) throw Error("no Monte Carlo report given (--mc out/mc.json)");
  Json mc = readJsonFile(opt.mc_report);
  const Json &row = mc["playback"]["rows"][0];
  std::string cell = row["cell"].str(), arc = row["arc"].str(), table = row["table"].str();
  Library lib = readLiberty(mc["lvf_library"].str());
  TimingArc *target = nullptr;
  for (Pin &p : lib.cell(cell)->pins)
    for (TimingArc &t : p.timing)
      if (t.id(p.name) == arc) target = &t;
  if (!target) throw Error("LVF library has no arc " + arc + " on " + cell);
  std::string key;
  for (auto &t : target->tables)
    if (t.first.rfind("ocv_sigma_" + table, 0) == 0) {
      for (double &v : t.second.values) v *= 1000.0;
      key = t.first;
    }
  if (key.empty()) throw Error("LVF library has no sigma table for " + table + " of " + arc);
  std::string path = opt.work_dir + "/sigma_x1000/lvf.lib";
  writeLibertyFile(lib, path);
  Library back = readLiberty(path, {cell});
  const TimingArc *ta = nullptr;
  for (const Pin &p : back.cell(cell)->pins)
    for (const TimingArc &t : p.timing)
      if (t.id(p.name) == arc) ta = &t;
  double sigma = lookup(*ta->table(key), row["slew_s"].number(), row["load_f"].number());
  SigmaCheck c = checkSigma(sigma, static_cast<int>(mc["samples"].number()),
                            row["playback_sigma_s"].number(),
                            mc["playback"]["confidence_per_check"].number());
  SigmaCheck clean = checkSigma(row["table_sigma_s"].number(),
                                static_cast<int>(mc["samples"].number()),
                                row["playback_sigma_s"].number(),
                                mc["playback"]["confidence_per_check"].number());
  FaultOutcome f;
  f.name = "sigma table scaled by 1000";
  f.arc = cell + " " + arc + " " + key;
  f.figure = c.playback_sigma / c.table_sigma;  // playback over table sigma
  f.tolerance = c.ci_low / c.table_sigma;        // lowest ratio the interval allows
  f.clean_figure = clean.playback_sigma / clean.table_sigma;
  f.caught = !c.within;
  f.by = "value";
  return f;
}

}  // namespace

std::vector<PlantedFault> allFaults() {
  std::vector<PlantedFault> all = libraryFaults();
  all.push_back({"ring formula", ringFault});
  all.push_back({"sigma x1000", sigmaFault});
  for (auto entry : {delayFaults, pinCapFaults, powerFaults, leakageFaults, constraintFaults,
                     limitFaults, lvfSigmaFaults, ccsFaults})
    for (PlantedFault &f : entry()) all.push_back(f);
  return all;
}

}  // namespace aproscal

// Request, Priority 1, item 3: chain mode of the ring structure. With the
// enable off the ring is a static inverter chain: each rail's static
// current gives the leakage per stage. Oscillating, the rails' mean power
// over whole periods less the leakage is the dynamic power P_dyn = P_tot -
// P_leak («Research on a Measurement Circuit for UDSM CMOS Process
// Parameter Variation», section 3, eq. (1)), and per stage per cycle the
// energy a Liberty should hold.
// Both are compared with our Liberty, the kit's, and OpenSTA report_power.
#pragma once

#include <string>

#include "methods/ring/Ring.hh"
#include "util/Json.hh"

namespace aproscal {

struct ChainOptions : RingRunOptions {
  ChainOptions() { work_dir = "out/chain"; }
  int n = 51;
  RingWindow window;
};

struct ChainResult {
  Json json;
  std::string markdown;
  std::string summary;  // a few lines for the terminal
};

// Runs STA, one ring deck (chain-mode operating point, then oscillation),
// and report_power at the simulated period. Throws aproscal::Error on any
// failed run or measure.
ChainResult runChain(const ChainOptions &opt);

}  // namespace aproscal

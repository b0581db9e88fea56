// Where the tests find their inputs (tests/cases) and write their outputs,
// and the cells several tests use: one definition for every test file.
#pragma once

#include <string>

#include "char/Bench.hh"
#include "char/Characterizer.hh"

namespace aproscal {

inline const std::string kCases = APROSCAL_CASES;
#ifdef APROSCAL_TEST_OUT
inline const std::string kOut = APROSCAL_TEST_OUT;
#endif
inline const std::string kInv = "sky130_fd_sc_hd__lpflow_clkinvkapwr_1";
inline const std::string kGate = "sky130_fd_sc_hd__lpflow_inputiso0p_1";

// The kit's typical-corner Liberty file (under $PDK_ROOT).
inline std::string kitTtLib() {
  return KitPaths{pdkRoot()}.libDir() + "/sky130_fd_sc_hd__tt_025C_1v80.lib";
}

}  // namespace aproscal

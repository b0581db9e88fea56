// Where the tests find their inputs (tests/cases) and write their outputs,
// and the cells several tests use: one definition for every test file.
#pragma once

#include <string>

namespace aproscal {

inline const std::string kCases = APROSCAL_CASES;
#ifdef APROSCAL_TEST_OUT
inline const std::string kOut = APROSCAL_TEST_OUT;
#endif
inline const std::string kInv = "sky130_fd_sc_hd__lpflow_clkinvkapwr_1";
inline const std::string kGate = "sky130_fd_sc_hd__lpflow_inputiso0p_1";

}  // namespace aproscal

# Monte Carlo with the kit's mismatch models and LVF tables (request,
# Priority 2, item 6).
list(APPEND APROSCAL_CORE_SOURCES
  src/mc/McBench.cc
  src/mc/Lvf.cc
  src/mc/McChecks.cc
  src/mc/PathSigma.cc
  src/mc/ProcessDraw.cc
  src/mc/MonteCarlo.cc)
list(APPEND APROSCAL_APP_SOURCES app/cmd_mc.cc)
list(APPEND APROSCAL_UNIT_TESTS tests/unit/McTest.cc tests/unit/PathSigmaTest.cc
  tests/unit/ProcessDrawTest.cc)
list(APPEND APROSCAL_SPICE_TESTS tests/unit/McSpiceTest.cc)

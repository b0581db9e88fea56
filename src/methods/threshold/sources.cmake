# Threshold counting: M chains under mismatch sampled by a flop at a swept
# clock period (request, Priority 2, item 7).
list(APPEND APROSCAL_CORE_SOURCES
  src/methods/threshold/ThresholdMath.cc
  src/methods/threshold/ThresholdReport.cc
  src/methods/threshold/Threshold.cc
  src/methods/threshold/ThresholdSdc.cc)
list(APPEND APROSCAL_APP_SOURCES app/cmd_threshold.cc)
list(APPEND APROSCAL_UNIT_TESTS tests/unit/ThresholdTest.cc tests/unit/ThresholdSdcTest.cc)
list(APPEND APROSCAL_SPICE_TESTS tests/unit/ThresholdSpiceTest.cc)

# Random sampling of a periodic DUT waveform (request, Priority 1, item 4).
list(APPEND APROSCAL_CORE_SOURCES
  src/methods/sampling/RawFile.cc
  src/methods/sampling/Sampling.cc
  src/methods/sampling/SamplingRun.cc)
list(APPEND APROSCAL_APP_SOURCES app/cmd_sampling.cc)
list(APPEND APROSCAL_UNIT_TESTS
  tests/unit/SamplingTest.cc
  tests/unit/SamplingRawFileTest.cc)
list(APPEND APROSCAL_SPICE_TESTS tests/unit/SamplingSpiceTest.cc)

# Phase accumulation between two rings (request, Priority 1, item 5).
# Included by the top CMakeLists.txt.
list(APPEND APROSCAL_CORE_SOURCES
  src/methods/beat/BeatMath.cc
  src/methods/beat/BeatCircuit.cc
  src/methods/beat/BeatSta.cc
  src/methods/beat/Beat.cc)
list(APPEND APROSCAL_APP_SOURCES app/cmd_beat.cc)
list(APPEND APROSCAL_UNIT_TESTS tests/unit/BeatMathTest.cc tests/unit/BeatCircuitTest.cc)
list(APPEND APROSCAL_AFTER_GATE_TESTS tests/unit/BeatGateTest.cc)

# Ring oscillator method (request, Priority 1, item 2). Included by the top
# CMakeLists.txt.
list(APPEND APROSCAL_CORE_SOURCES
  src/methods/ring/RingMath.cc
  src/methods/ring/RingCircuit.cc
  src/methods/ring/RingSta.cc
  src/methods/ring/Ring.cc)
list(APPEND APROSCAL_APP_SOURCES app/cmd_ring.cc)
list(APPEND APROSCAL_UNIT_TESTS tests/unit/RingMathTest.cc tests/unit/RingCircuitTest.cc)
list(APPEND APROSCAL_SPICE_TESTS tests/unit/RingSpiceTest.cc)

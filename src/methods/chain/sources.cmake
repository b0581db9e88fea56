# Chain mode of the ring structure (request, Priority 1, item 3). It builds
# on the ring folder, which it pulls in when built alone.
include(${CMAKE_SOURCE_DIR}/src/methods/ring/sources.cmake)
list(APPEND APROSCAL_CORE_SOURCES
  src/methods/chain/ChainPower.cc
  src/methods/chain/Chain.cc)
list(APPEND APROSCAL_UNIT_TESTS tests/unit/RingChainTest.cc)
list(REMOVE_DUPLICATES APROSCAL_CORE_SOURCES)
list(REMOVE_DUPLICATES APROSCAL_APP_SOURCES)
list(REMOVE_DUPLICATES APROSCAL_UNIT_TESTS)
list(REMOVE_DUPLICATES APROSCAL_SPICE_TESTS)

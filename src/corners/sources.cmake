# Corners (ss/ff/tt at the kit's temperatures and voltages, ss/ff at -40 and
# 125 C) and the level shifter with two supplies. Included by the top
# CMakeLists.txt.
list(APPEND APROSCAL_CORE_SOURCES src/corners/Corners.cc)
list(APPEND APROSCAL_APP_SOURCES app/cmd_corners.cc)
list(APPEND APROSCAL_UNIT_TESTS tests/unit/CornersTest.cc)
list(APPEND APROSCAL_SPICE_TESTS tests/unit/CornersSpiceTest.cc)

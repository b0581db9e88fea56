# Magic-extracted netlists (issue 10): checks of the extracted cells against
# the kit's schematic netlist. Magic itself runs from scripts/extract.
list(APPEND APROSCAL_CORE_SOURCES
  src/methods/extract/ExtractCheck.cc
  src/methods/extract/ExtractReport.cc)
list(APPEND APROSCAL_APP_SOURCES app/cmd_extract.cc)
list(APPEND APROSCAL_UNIT_TESTS tests/unit/ExtractCheckTest.cc)

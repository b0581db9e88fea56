# The study (request, Priority 2, item 8): the dies and the Rosc/Inv array,
# every method's verdict under scripts/bounds.txt, and the statistics of
# «Research on a Measurement Circuit for UDSM CMOS Process Parameter
# Variation», section 4.
# Uses the ring method (src/methods/ring), the threshold method's
# stageResolution and ToolPaths (src/char) to find bounds.txt; build it with
# those folders. Included by the top CMakeLists.txt.
list(APPEND APROSCAL_CORE_SOURCES
  src/methods/study/StudyMath.cc
  src/methods/study/RoscArray.cc
  src/methods/study/Dies.cc
  src/methods/study/DiesReport.cc
  src/methods/study/GateBounds.cc
  src/methods/study/StudyScores.cc
  src/methods/study/StudyReport.cc
  src/methods/study/Study.cc)
list(APPEND APROSCAL_APP_SOURCES app/cmd_study.cc)
list(APPEND APROSCAL_UNIT_TESTS tests/unit/StudyTest.cc)
list(APPEND APROSCAL_SPICE_TESTS tests/unit/StudySpiceTest.cc)

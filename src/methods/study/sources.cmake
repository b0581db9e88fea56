# The study (mission item 8): the Rosc/Inv array under mismatch, every
# method's verdict, the paper's statistics. Uses the ring method
# (src/methods/ring) and the threshold method's stageResolution; build it
# with those folders. Included by the top CMakeLists.txt.
list(APPEND APROSCAL_CORE_SOURCES
  src/methods/study/StudyMath.cc
  src/methods/study/RoscArray.cc
  src/methods/study/Dies.cc
  src/methods/study/DiesReport.cc
  src/methods/study/StudyScores.cc
  src/methods/study/StudyReport.cc
  src/methods/study/Study.cc)
list(APPEND APROSCAL_APP_SOURCES app/cmd_study.cc)
list(APPEND APROSCAL_UNIT_TESTS tests/unit/StudyTest.cc)
list(APPEND APROSCAL_SPICE_TESTS tests/unit/StudySpiceTest.cc)

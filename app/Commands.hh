// The subcommands of the aproscal command line. Each reads its options,
// calls the library and prints a short result; no logic of its own.
#pragma once

namespace aproscal {

// Exit codes: 0 the figures are written and within the command's bounds;
// 1 an error (nothing or not everything written); 2 a usage error; 3 the
// figures are written and one misses its bound. The gate accepts 0 and 3
// and leaves the judgement to scripts/check_bounds.py.
constexpr int kExitBoundMissed = 3;

int cmdCharacterize(int argc, char **argv);
int cmdCompare(int argc, char **argv);
int cmdValidate(int argc, char **argv);
int cmdRing(int argc, char **argv);
int cmdChain(int argc, char **argv);
int cmdFaults(int argc, char **argv);
int cmdMc(int argc, char **argv);
int cmdSampling(int argc, char **argv);
int cmdExtract(int argc, char **argv);
int cmdBeat(int argc, char **argv);
int cmdCorners(int argc, char **argv);
int cmdThreshold(int argc, char **argv);
int cmdStudy(int argc, char **argv);
int cmdCoverage(int argc, char **argv);
int cmdDesign(int argc, char **argv);

}  // namespace aproscal

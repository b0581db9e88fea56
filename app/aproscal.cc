// aproscal: the command line. Each subcommand lives in app/cmd_*.cc, reads
// its options and calls the library.
#include <cstdio>
#include <cstring>
#include <exception>

#include "Commands.hh"

namespace {

struct Command {
  const char *name;
  int (*run)(int, char **);
  const char *help;
};

const Command kCommands[] = {
    {"characterize", aproscal::cmdCharacterize,
     "measure every arc of the lpflow cells with ngspice, write Liberty"},
    {"compare", aproscal::cmdCompare, "compare a Liberty with the kit's, table by table"},
    {"validate", aproscal::cmdValidate,
     "OpenSTA and Yosys reads, off-grid playback, timed paths"},
    {"ring", aproscal::cmdRing,
     "ring oscillator: t_inv by the paper's formula, gate-corrected, fitted"},
    {"chain", aproscal::cmdChain, "inverter chain mode: leakage and dynamic power per stage"},
    {"faults", aproscal::cmdFaults, "plant faults and check each is caught by value"},
    {"mc", aproscal::cmdMc, "Monte Carlo with the kit's mismatch models: LVF sigma tables"},
    {"sampling", aproscal::cmdSampling,
     "random sampling of a periodic DUT chain: error law and Trr against the reference"},
    {"extract", aproscal::cmdExtract,
     "check Magic-extracted netlists (scripts/extract) against the schematic"},
    {"beat", aproscal::cmdBeat,
     "phase accumulation: two rings differing in one DUT, its delay from the beat"},
    {"corners", aproscal::cmdCorners,
     "corners and the level shifter: list, validate, floor, lsbuf, offgrid, report"},
    {"threshold", aproscal::cmdThreshold,
     "threshold counting: M chains under mismatch, flop count vs clock period, sigma vs MC"},
    {"study", aproscal::cmdStudy,
     "every method's verdict, the Rosc/Inv array under mismatch, the paper's statistics"},
    {"coverage", aproscal::cmdCoverage,
     "what of a reference library the engine can characterize, and what is not built yet"},
    {"design", aproscal::cmdDesign,
     "a routed design timed with our library and the kit's, its worst paths in ngspice"},
};

void usage() {
  std::fprintf(stderr, "usage: aproscal <command> [options]\ncommands:\n");
  for (const Command &c : kCommands) std::fprintf(stderr, "  %-13s %s\n", c.name, c.help);
}

}  // namespace

int main(int argc, char **argv) {
  for (const Command &c : kCommands) {
    if (argc < 2 || std::strcmp(argv[1], c.name) != 0) continue;
    try {
      return c.run(argc, argv);
    } catch (const std::exception &e) {
      std::fprintf(stderr, "aproscal %s: error: %s\n", c.name, e.what());
      return 1;
    }
  }
  usage();
  return 2;
}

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

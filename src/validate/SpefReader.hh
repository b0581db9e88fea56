// Reads the parasitics of a placed-and-routed design from SPEF (IEEE 1481):
// the header's units and delimiters, the name map, and every D_NET's
// connections, capacitors and resistors, in SI units, with names resolved
// through the name map and written plain (escapes dropped), so that they
// compare with the Verilog's and OpenSTA's names through plainName.
#pragma once

#include <map>
#include <string>
#include <vector>

namespace aproscal {

// One *CONN entry: an instance pin ("u3:A") or a port ("req_msg[3]").
struct SpefConn {
  std::string node;
  bool port = false;
  char direction = 'I';  // I, O or B as written
};

// One *CAP entry: to ground when `b` is empty, else a coupling capacitor to
// node `b` (of another net).
struct SpefCap {
  std::string a, b;
  double farads = 0.0;
};

struct SpefRes {
  std::string a, b;
  double ohms = 0.0;
};

struct SpefNet {
  std::string name;
  double total_farads = 0.0;  // the D_NET line's total
  std::vector<SpefConn> conns;
  std::vector<SpefCap> caps;
  std::vector<SpefRes> res;

  // The connection at `node`, or nullptr.
  const SpefConn *conn(const std::string &node) const;
};

struct Spef {
  std::string design;
  std::map<std::string, SpefNet> nets;  // by plain net name

  // The net named `name` (plain or escaped), or nullptr.
  const SpefNet *net(const std::string &name) const;
};

// Reads a SPEF file. Throws aproscal::Error naming the file and line on a
// section or value it cannot read (an R_NET, a unit it does not know, a
// name-map index that is not defined).
Spef readSpef(const std::string &path);
// The same from text; `where` names it in errors.
Spef parseSpef(const std::string &text, const std::string &where);

// A name without its escapes: "\dpath.a_reg\[3\]" and "dpath\.a_reg\[3\]"
// both read "dpath.a_reg[3]".
std::string plainName(const std::string &name);

}  // namespace aproscal

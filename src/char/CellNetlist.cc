// A cell's .subckt read from a SPICE file: its ports, the nets its devices
// use, and the subcircuits of the same file it instantiates.
#include "char/CellNetlist.hh"

#include <algorithm>
#include <cctype>
#include <map>
#include <set>
#include <sstream>
#include <string>
#include <utility>
#include <vector>

#include "util/Error.hh"
#include "util/Files.hh"
#include "util/Text.hh"

namespace aproscal {

namespace {

// The text's lines with continuation lines joined.
std::vector<std::string> joinedLines(const std::string &text) {
  std::vector<std::string> lines;
  std::istringstream in(text);
  for (std::string l; std::getline(in, l);) {
    if (!l.empty() && l.back() == '\r') l.pop_back();
    if (!l.empty() && l[0] == '+' && !lines.empty())
      lines.back() += " " + l.substr(1);
    else
      lines.push_back(l);
  }
  return lines;
}

// The tokens of a device line after its name up to the first parameter.
std::vector<std::string> nodeTokens(const std::vector<std::string> &w) {
  auto end = std::find_if(w.begin() + 1, w.end(), [](const std::string &s) {
    return s.find('=') != std::string::npos;
  });
  return std::vector<std::string>(w.begin() + 1, end);
}

bool isInstance(const std::vector<std::string> &w) {
  return std::tolower(static_cast<unsigned char>(w[0][0])) == 'x';
}

// Nets of a device line: its node tokens; an X line's last such token is
// its model or subcircuit name.
std::vector<std::string> deviceNets(const std::vector<std::string> &w) {
  std::vector<std::string> t = nodeTokens(w);
  switch (std::tolower(static_cast<unsigned char>(w[0][0]))) {
    case 'x': if (!t.empty()) t.pop_back(); break;
    case 'm': t.resize(std::min<size_t>(4, t.size())); break;
    case 'r': case 'c': case 'l': case 'd': case 'v': case 'i':
      t.resize(std::min<size_t>(2, t.size())); break;
    default: t.clear();
  }
  return t;
}

// One .subckt block of a file.
struct Block {
  std::vector<std::string> ports;
  std::string text;                  // .subckt ... .ends
  std::set<std::string> nets;        // nets its device lines touch
  std::vector<std::string> callees;  // subcircuit or model names of its X lines
};

// The line of each `.subckt` of `lines`, by subcircuit name (the first
// definition of a name).
std::map<std::string, size_t> subcktLines(const std::vector<std::string> &lines) {
  std::map<std::string, size_t> at;
  for (size_t i = 0; i < lines.size(); ++i) {
    const std::string &l = lines[i];
    size_t b = l.find_first_not_of(" \t");
    if (b == std::string::npos || l[b] != '.' || toLower(l.substr(b, 7)) != ".subckt") continue;
    std::vector<std::string> w = words(l);
    if (w.size() >= 2 && toLower(w[0]) == ".subckt") at.emplace(w[1], i);
  }
  return at;
}

// The complete block of the `.subckt` at line `first`; false when no
// `.ends` closes it.
bool readBlock(const std::vector<std::string> &lines, size_t first, Block *b) {
  std::vector<std::string> w = words(lines[first]);
  for (size_t i = 2; i < w.size() && w[i].find('=') == std::string::npos; ++i)
    b->ports.push_back(w[i]);
  b->text = lines[first] + "\n";
  for (size_t k = first + 1; k < lines.size(); ++k) {
    const std::string &l = lines[k];
    w = words(l);
    if (w.empty()) continue;
    b->text += l + "\n";
    std::string head = toLower(w[0]);
    if (head == ".ends") return true;
    if (head[0] == '*' || head[0] == '.') continue;
    for (const std::string &net : deviceNets(w)) b->nets.insert(net);
    std::vector<std::string> t = nodeTokens(w);
    if (isInstance(w) && !t.empty()) b->callees.push_back(t.back());
  }
  return false;
}

// The blocks that `top` instantiates, directly or through one another,
// each once in the order first met; names the file does not define (the
// process's device models) are left to the model include.
std::string calleeBlocks(const std::vector<std::string> &lines,
                         const std::map<std::string, size_t> &at, const Block &top,
                         const std::string &cell) {
  std::string text;
  std::set<std::string> seen = {cell};
  std::vector<std::string> todo = top.callees;
  for (size_t i = 0; i < todo.size(); ++i) {
    auto it = at.find(todo[i]);
    if (!seen.insert(todo[i]).second || it == at.end()) continue;
    Block b;
    if (!readBlock(lines, it->second, &b)) continue;
    text += b.text;
    todo.insert(todo.end(), b.callees.begin(), b.callees.end());
  }
  return text;
}

}  // namespace

CellNetlist parseCellNetlist(const std::string &text, const std::string &cell,
                             const std::string &where) {
  std::vector<std::string> lines = joinedLines(text);
  std::map<std::string, size_t> at = subcktLines(lines);
  auto it = at.find(cell);
  Block top;
  if (it == at.end() || !readBlock(lines, it->second, &top))
    throw Error(where + ": no complete '.subckt " + cell +
                "' found; check the netlist path and the cell name");
  CellNetlist n;
  n.cell = cell;
  n.ports = top.ports;
  n.text = top.text;
  n.used_nets = top.nets;
  n.dependencies = calleeBlocks(lines, at, top, cell);
  return n;
}

CellNetlist readCellNetlist(const std::string &spice_path, const std::string &cell) {
  return parseCellNetlist(readFile(spice_path), cell, spice_path);
}

std::string instancePorts(const CellNetlist &n,
                          const std::vector<std::pair<std::string, std::string>> &map) {
  std::string s;
  for (const std::string &p : n.ports) {
    auto it = std::find_if(map.begin(), map.end(),
                           [&](const auto &m) { return m.first == p; });
    if (it == map.end())
      throw Error("cell " + n.cell + ": subckt port '" + p +
                  "' has no node in the test bench; the Liberty and the netlist "
                  "disagree on pins");
    s += (s.empty() ? "" : " ") + it->second;
  }
  return s;
}

}  // namespace aproscal

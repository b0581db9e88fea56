#include "char/CellNetlist.hh"

#include <algorithm>
#include <cctype>
#include <sstream>

#include "util/Error.hh"
#include "util/Files.hh"
#include "util/Text.hh"

namespace aproscal {

namespace {

// Nets of a device line: the tokens after the name up to the first
// parameter; an X line's last such token is its model or subcircuit name.
std::vector<std::string> deviceNets(const std::vector<std::string> &w) {
  auto end = std::find_if(w.begin() + 1, w.end(), [](const std::string &s) {
    return s.find('=') != std::string::npos;
  });
  std::vector<std::string> t(w.begin() + 1, end);
  switch (std::tolower(static_cast<unsigned char>(w[0][0]))) {
    case 'x': if (!t.empty()) t.pop_back(); break;
    case 'm': t.resize(std::min<size_t>(4, t.size())); break;
    case 'r': case 'c': case 'l': case 'd': case 'v': case 'i':
      t.resize(std::min<size_t>(2, t.size())); break;
    default: t.clear();
  }
  return t;
}

}  // namespace

CellNetlist parseCellNetlist(const std::string &text, const std::string &cell,
                             const std::string &where) {
  std::vector<std::string> lines;
  std::istringstream in(text);
  for (std::string l; std::getline(in, l);) {
    if (!l.empty() && l.back() == '\r') l.pop_back();
    if (!l.empty() && l[0] == '+' && !lines.empty())
      lines.back() += " " + l.substr(1);
    else
      lines.push_back(l);
  }
  CellNetlist n;
  n.cell = cell;
  bool inside = false;
  for (const std::string &l : lines) {
    std::vector<std::string> w = words(l);
    if (w.empty()) continue;
    std::string head = toLower(w[0]);
    if (!inside) {
      if (head == ".subckt" && w.size() >= 2 && w[1] == cell) {
        inside = true;
        for (size_t i = 2; i < w.size() && w[i].find('=') == std::string::npos; ++i)
          n.ports.push_back(w[i]);
        n.text += l + "\n";
      }
      continue;
    }
    n.text += l + "\n";
    if (head == ".ends") return n;
    if (head[0] == '*' || head[0] == '.') continue;
    for (const std::string &net : deviceNets(w)) n.used_nets.insert(net);
  }
  throw Error(where + ": no complete '.subckt " + cell +
              "' found; check the netlist path and the cell name");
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

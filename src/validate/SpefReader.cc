// SPEF parasitics: a line reader over the header, the name map and the
// D_NET sections.
#include "validate/SpefReader.hh"

#include <cctype>
#include <sstream>
#include <string>
#include <vector>

#include "util/Error.hh"
#include "util/Files.hh"
#include "util/Text.hh"

namespace aproscal {

namespace {

enum class Section { Header, NameMap, Ports, Conn, Cap, Res, Skip };

// The reader's state while it walks the lines.
struct SpefParse {
  std::string where;
  int line = 0;
  char delimiter = ':';
  double farads_per_unit = 1e-12, ohms_per_unit = 1.0;
  std::map<std::string, std::string> name_map;  // index (no '*') -> name
  Section section = Section::Header;
  SpefNet *net = nullptr;
  Spef out;

  Error error(const std::string &what) const {
    return Error(where + ":" + std::to_string(line) + ": " + what +
                 "; write the parasitics as D_NETs of IEEE 1481 SPEF");
  }
};

double unitScale(const SpefParse &p, const std::vector<std::string> &w,
                 const std::map<std::string, double> &units) {
  double value = 0.0;
  auto it = w.size() == 3 ? units.find(w[2]) : units.end();
  if (it == units.end() || !wholeNumber(w[1], &value))
    throw p.error("cannot read the unit line '" + w[0] + "'");
  return value * it->second;
}

// The position of the last `delimiter` in `s` that no backslash escapes.
size_t lastDelimiter(const std::string &s, char delimiter) {
  size_t found = std::string::npos;
  for (size_t i = 0; i < s.size(); ++i) {
    if (s[i] == '\\') ++i;
    else if (s[i] == delimiter) found = i;
  }
  return found;
}

// A name or node as written ("*12:A", "net\[3\]:2") made plain ("u3:A").
std::string resolveName(const SpefParse &p, const std::string &token) {
  std::string s = token;
  if (s.size() > 1 && s[0] == '*' && std::isdigit(static_cast<unsigned char>(s[1]))) {
    size_t end = 1;
    while (end < s.size() && std::isdigit(static_cast<unsigned char>(s[end]))) ++end;
    auto it = p.name_map.find(s.substr(1, end - 1));
    if (it == p.name_map.end())
      throw p.error("name-map index " + s.substr(0, end) + " is not defined");
    s = it->second + s.substr(end);
  }
  size_t d = lastDelimiter(s, p.delimiter);
  if (d == std::string::npos) return plainName(s);
  return plainName(s.substr(0, d)) + ":" + plainName(s.substr(d + 1));
}

double number(const SpefParse &p, const std::string &text) {
  double v = 0.0;
  if (!wholeNumber(text, &v)) throw p.error("'" + text + "' is not a number");
  return v;
}

void headerLine(SpefParse &p, const std::vector<std::string> &w) {
  static const std::map<std::string, double> c_units = {
      {"PF", 1e-12}, {"FF", 1e-15}, {"NF", 1e-9}, {"UF", 1e-6}};
  static const std::map<std::string, double> r_units = {{"OHM", 1.0}, {"KOHM", 1e3}};
  if (w[0] == "*DESIGN" && w.size() > 1) {
    p.out.design = w[1].size() > 1 && w[1][0] == '"' ? w[1].substr(1, w[1].size() - 2) : w[1];
  } else if (w[0] == "*DELIMITER" && w.size() > 1) {
    p.delimiter = w[1][0];
  } else if (w[0] == "*C_UNIT") {
    p.farads_per_unit = unitScale(p, w, c_units);
  } else if (w[0] == "*R_UNIT") {
    p.ohms_per_unit = unitScale(p, w, r_units);
  }
}

void startNet(SpefParse &p, const std::vector<std::string> &w) {
  if (w.size() < 3) throw p.error("a *D_NET line needs a net and its total capacitance");
  std::string name = resolveName(p, w[1]);
  SpefNet &n = p.out.nets[name];
  n.name = name;
  n.total_farads = number(p, w[2]) * p.farads_per_unit;
  p.net = &n;
  p.section = Section::Skip;
}

// A line that opens a section, or false.
bool sectionLine(SpefParse &p, const std::vector<std::string> &w) {
  const std::string &k = w[0];
  if (k == "*NAME_MAP") p.section = Section::NameMap;
  else if (k == "*PORTS") p.section = Section::Ports;
  else if (k == "*D_NET") startNet(p, w);
  else if (k == "*R_NET")
    throw p.error("reduced net *R_NET " + (w.size() > 1 ? w[1] : "") + " is not read");
  else if (k == "*CONN" && p.net) p.section = Section::Conn;
  else if (k == "*CAP" && p.net) p.section = Section::Cap;
  else if (k == "*RES" && p.net) p.section = Section::Res;
  else if (k == "*INDUC" && p.net) p.section = Section::Skip;
  else if (k == "*END" && p.net) p.section = Section::Skip;
  else return false;
  if (k == "*END") p.net = nullptr;
  return true;
}

void netLine(SpefParse &p, const std::vector<std::string> &w) {
  if (p.section == Section::Conn) {
    if ((w[0] != "*P" && w[0] != "*I") || w.size() < 3)
      throw p.error("cannot read the *CONN entry '" + w[0] + "'");
    p.net->conns.push_back({resolveName(p, w[1]), w[0] == "*P", w[2][0]});
  } else if (p.section == Section::Cap) {
    if (w.size() == 3)
      p.net->caps.push_back({resolveName(p, w[1]), "", number(p, w[2]) * p.farads_per_unit});
    else if (w.size() == 4)
      p.net->caps.push_back({resolveName(p, w[1]), resolveName(p, w[2]),
                             number(p, w[3]) * p.farads_per_unit});
    else
      throw p.error("a *CAP entry needs an index, one or two nodes and a value");
  } else if (p.section == Section::Res) {
    if (w.size() != 4) throw p.error("a *RES entry needs an index, two nodes and a value");
    p.net->res.push_back(
        {resolveName(p, w[1]), resolveName(p, w[2]), number(p, w[3]) * p.ohms_per_unit});
  }
}

// A header keyword ("*C_UNIT"), not a name-map index ("*12") nor a *CONN
// entry.
bool isKeyword(const std::string &w) {
  return w.size() > 1 && w[0] == '*' && !std::isdigit(static_cast<unsigned char>(w[1])) &&
         w != "*P" && w != "*I";
}

void spefLine(SpefParse &p, const std::vector<std::string> &w) {
  if (sectionLine(p, w)) return;
  if (isKeyword(w[0])) {
    if (!p.net) p.section = Section::Header;
    if (p.section == Section::Header) headerLine(p, w);
    return;
  }
  if (p.section == Section::NameMap) {
    if (w.size() < 2) throw p.error("a name-map entry needs an index and a name");
    p.name_map[w[0].substr(1)] = w[1];
  } else if (p.net) {
    netLine(p, w);
  }
}

}  // namespace

const SpefConn *SpefNet::conn(const std::string &node) const {
  for (const SpefConn &c : conns)
    if (c.node == node) return &c;
  return nullptr;
}

const SpefNet *Spef::net(const std::string &name) const {
  auto it = nets.find(plainName(name));
  return it == nets.end() ? nullptr : &it->second;
}

std::string plainName(const std::string &name) {
  std::string s;
  for (size_t i = 0; i < name.size(); ++i) {
    if (name[i] == '\\' && i + 1 < name.size()) s += name[++i];
    else if (name[i] != '\\') s += name[i];
  }
  return s;
}

Spef parseSpef(const std::string &text, const std::string &where) {
  SpefParse p;
  p.where = where;
  std::istringstream in(text);
  for (std::string l; std::getline(in, l);) {
    ++p.line;
    size_t c = l.find("//");
    if (c != std::string::npos) l.erase(c);
    std::vector<std::string> w = words(l);
    if (!w.empty()) spefLine(p, w);
  }
  if (p.net) throw p.error("net " + p.net->name + " has no *END");
  return p.out;
}

Spef readSpef(const std::string &path) {
  if (!fileExists(path))
    throw Error("SPEF " + path + " does not exist; give the routed design's parasitics");
  return parseSpef(readFile(path), path);
}

}  // namespace aproscal

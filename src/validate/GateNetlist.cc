#include "validate/GateNetlist.hh"

#include <algorithm>
#include <cctype>
#include <regex>
#include <sstream>

#include "util/Error.hh"
#include "util/Files.hh"
#include "util/Text.hh"

namespace aproscal {

namespace {

// Verilog text without comments, as statements ending in ';' (module and
// endmodule lines kept apart).
std::vector<std::pair<int, std::string>> statements(const std::string &text) {
  std::vector<std::pair<int, std::string>> out;
  std::string cur;
  int line = 1, start = 1;
  for (size_t i = 0; i < text.size(); ++i) {
    char c = text[i];
    if (c == '/' && i + 1 < text.size() && text[i + 1] == '/') {
      while (i < text.size() && text[i] != '\n') ++i;
      --i;
      continue;
    }
    if (c == '/' && i + 1 < text.size() && text[i + 1] == '*') {
      size_t e = text.find("*/", i + 2);
      for (size_t k = i; k < std::min(e, text.size()); ++k) line += text[k] == '\n';
      i = e == std::string::npos ? text.size() : e + 1;
      continue;
    }
    if (c == '\n') ++line;
    if (cur.empty() && std::isspace(static_cast<unsigned char>(c))) continue;
    if (cur.empty()) start = line;
    cur += c == '\n' ? ' ' : c;
    if (c == ';' || cur == "endmodule") {
      out.emplace_back(start, cur);
      cur.clear();
    }
  }
  return out;
}

void addBits(const std::string &decl, std::vector<std::string> &dst) {
  static const std::regex range_re(R"(\[\s*(\d+)\s*:\s*(\d+)\s*\]\s*(.*))");
  std::smatch m;
  std::string rest = decl;
  int hi = -1, lo = -1;
  if (std::regex_search(decl, m, range_re)) {
    hi = std::stoi(m[1]);
    lo = std::stoi(m[2]);
    rest = m[3];
  }
  std::stringstream ss(rest);
  for (std::string name; std::getline(ss, name, ',');) {
    name.erase(std::remove_if(name.begin(), name.end(), ::isspace), name.end());
    if (name.empty()) continue;
    if (hi < 0) {
      dst.push_back(name);
      continue;
    }
    for (int b = std::min(hi, lo); b <= std::max(hi, lo); ++b)
      dst.push_back(name + "[" + std::to_string(b) + "]");
  }
}

// ANSI port declarations in the module header: "(input [7:0] d, output p)".
void ansiPorts(const std::string &header, GateNetlist &n) {
  size_t a = header.find('('), b = header.rfind(')');
  if (a == std::string::npos || b == std::string::npos || b <= a) return;
  std::stringstream ss(header.substr(a + 1, b - a - 1));
  std::vector<std::string> *dir = nullptr;
  for (std::string item; std::getline(ss, item, ',');) {
    item = trim(item);
    for (const char *kw : {"input", "output"})
      if (item.rfind(kw, 0) == 0) {
        dir = std::string(kw) == "input" ? &n.inputs : &n.outputs;
        item = trim(item.substr(std::string(kw).size()));
      }
    for (const char *kw : {"wire", "reg"})
      if (item.rfind(kw, 0) == 0) item = trim(item.substr(std::string(kw).size()));
    if (dir) addBits(item, *dir);
  }
}

}  // namespace

std::string GateNetlist::resolve(const std::string &net) const {
  std::string n = net;
  for (int guard = 0; guard < 1000; ++guard) {
    auto it = alias.find(n);
    if (it == alias.end()) break;
    n = it->second;
  }
  if (n == "1'h0" || n == "1'd0") return "1'b0";
  if (n == "1'h1" || n == "1'd1") return "1'b1";
  return n;
}

std::vector<std::string> GateNetlist::nets() const {
  std::vector<std::string> out;
  auto add = [&](const std::string &n) {
    std::string r = resolve(n);
    if (std::find(out.begin(), out.end(), r) == out.end()) out.push_back(r);
  };
  for (const std::string &p : inputs) add(p);
  for (const GateInstance &g : instances)
    for (const auto &pn : g.pins) add(pn.second);
  for (const std::string &p : outputs) add(p);
  return out;
}

std::vector<std::pair<std::string, std::string>> GateNetlist::pinsOn(const std::string &net) const {
  std::vector<std::pair<std::string, std::string>> out;
  for (const GateInstance &g : instances)
    for (const auto &pn : g.pins)
      if (resolve(pn.second) == net) out.emplace_back(g.name, pn.first);
  return out;
}

GateNetlist readGateNetlist(const std::string &path, const std::string &top) {
  static const std::regex module_re(R"(^module\s+(\S+?)\s*\(.*)");
  static const std::regex inst_re(R"(^(\S+)\s+(\S+)\s*\((.*)\)\s*;$)");
  static const std::regex pin_re(R"(\.\s*(\w+)\s*\(\s*([^)]*?)\s*\))");
  static const std::regex assign_re(R"(^assign\s+(\S+)\s*=\s*(\S+)\s*;$)");
  GateNetlist n;
  bool inside = false, done = false;
  for (const auto &st : statements(readFile(path))) {
    const std::string &s = st.second;
    std::smatch m;
    if (done) break;
    if (!inside) {
      if (std::regex_match(s, m, module_re) && (top.empty() || m[1] == top)) {
        inside = true;
        n.top = m[1];
        ansiPorts(s, n);
      }
      continue;
    }
    if (s == "endmodule") {
      done = true;
    } else if (s.rfind("input", 0) == 0) {
      addBits(trim(s.substr(5, s.size() - 6)), n.inputs);
    } else if (s.rfind("output", 0) == 0) {
      addBits(trim(s.substr(6, s.size() - 7)), n.outputs);
    } else if (s.rfind("wire", 0) == 0) {
      continue;
    } else if (std::regex_match(s, m, assign_re)) {
      n.alias[m[1]] = m[2];
    } else if (std::regex_match(s, m, inst_re)) {
      GateInstance g{m[1], m[2], {}};
      std::string body = m[3];
      for (auto it = std::sregex_iterator(body.begin(), body.end(), pin_re);
           it != std::sregex_iterator(); ++it)
        g.pins.emplace_back((*it)[1], (*it)[2]);
      n.instances.push_back(g);
    } else {
      throw Error(path + ":" + std::to_string(st.first) + ": cannot read '" + s.substr(0, 60) +
                  "'; only flat netlists of library cells are supported");
    }
  }
  if (!done) throw Error(path + ": module " + (top.empty() ? "(first)" : top) + " not found or never ended");
  return n;
}

std::string spiceNet(const std::string &net) {
  std::string s;
  for (char c : net) s += (c == '[' || c == ']' || c == '\\' || c == '.') ? '_' : c;
  return s;
}

}  // namespace aproscal

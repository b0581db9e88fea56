// Checks of a Magic-extracted cell netlist against the schematic: ports,
// devices and per-node capacitance in both extraction styles.
#include "methods/extract/ExtractCheck.hh"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <regex>
#include <set>
#include <sstream>

#include "util/Error.hh"
#include "util/Text.hh"

namespace aproscal {

namespace {

// key=value parameters of a device line.
std::map<std::string, std::string> params(const std::vector<std::string> &w) {
  std::map<std::string, std::string> p;
  for (const std::string &s : w) {
    size_t eq = s.find('=');
    if (eq != std::string::npos) p[toLower(s.substr(0, eq))] = s.substr(eq + 1);
  }
  return p;
}

size_t firstParam(const std::vector<std::string> &w) {
  size_t i = 1;
  while (i < w.size() && w[i].find('=') == std::string::npos) ++i;
  return i;
}

ExtDevice parseDevice(const std::vector<std::string> &w, const std::string &where) {
  size_t np = firstParam(w);
  if (np < 6)
    throw Error(where + ": device '" + w[0] +
                "' has fewer than four nets and a model; expected 'X d g s b model w= l='");
  ExtDevice d;
  d.name = w[0];
  d.nets.assign(w.begin() + 1, w.begin() + 5);
  d.model = w[np - 1];
  std::map<std::string, std::string> p = params(w);
  if (!p.count("w") || !p.count("l"))
    throw Error(where + ": device '" + w[0] + "' has no w= or l=; check the netlist");
  d.w = spiceValue(p["w"], where + " device " + w[0] + " w");
  d.l = spiceValue(p["l"], where + " device " + w[0] + " l");
  return d;
}

ExtTwoTerminal parseTwo(const std::vector<std::string> &w, const std::string &where) {
  if (w.size() < 4)
    throw Error(where + ": element '" + w[0] + "' needs two nets and a value");
  return {w[1], w[2], spiceValue(w[3], where + " element " + w[0])};
}

// Device identity for comparison: model, W, L (1e-4 scale units), gate,
// the two diffusion nets in sorted order (source and drain swap freely),
// body.
std::string deviceKey(const ExtDevice &d, bool with_nets) {
  char buf[64];
  std::snprintf(buf, sizeof buf, " w=%.4f l=%.4f", d.w, d.l);
  std::string k = d.model + buf;
  if (with_nets) {
    std::string a = baseNet(d.nets[0]), b = baseNet(d.nets[2]);
    if (b < a) std::swap(a, b);
    k += " g=" + baseNet(d.nets[1]) + " sd=" + a + "," + b + " b=" + baseNet(d.nets[3]);
  }
  return k;
}

std::map<std::string, int> deviceCounts(const ExtNetlist &n, bool with_nets) {
  std::map<std::string, int> m;
  for (const ExtDevice &d : n.devices) ++m[deviceKey(d, with_nets)];
  return m;
}

Json netCapJson(const NetCap &c) {
  Json j = Json::object();
  j.set("total_fF", c.total * 1e15);
  j.set("substrate_fF", c.substrate * 1e15);
  j.set("coupling_fF", c.coupling * 1e15);
  return j;
}

Json stringsJson(const std::vector<std::string> &v) {
  Json j = Json::array();
  for (const std::string &s : v) j.push(Json(s));
  return j;
}

}  // namespace

double spiceValue(const std::string &text, const std::string &where) {
  const char *s = text.c_str();
  char *end = nullptr;
  double v = std::strtod(s, &end);
  if (end == s) throw Error(where + ": '" + text + "' is not a number");
  std::string suffix = toLower(end);
  static const std::vector<std::pair<std::string, double>> kSuffix = {
      {"meg", 1e6}, {"mil", 25.4e-6}, {"f", 1e-15}, {"p", 1e-12}, {"n", 1e-9},
      {"u", 1e-6},  {"m", 1e-3},      {"k", 1e3},   {"g", 1e9},   {"t", 1e12}};
  for (const auto &[sfx, mult] : kSuffix)
    if (suffix.compare(0, sfx.size(), sfx) == 0) return v * mult;
  if (!suffix.empty() && !std::isalpha(static_cast<unsigned char>(suffix[0])))
    throw Error(where + ": '" + text + "' is not a number");
  return v;
}

ExtNetlist parseExtNetlist(const CellNetlist &cell) {
  ExtNetlist n;
  n.cell = cell;
  std::string where = "subckt " + cell.cell;
  std::istringstream in(cell.text);
  std::vector<std::string> lines;
  for (std::string l; std::getline(in, l);) {
    if (!l.empty() && l[0] == '+' && !lines.empty())
      lines.back() += " " + l.substr(1);
    else
      lines.push_back(l);
  }
  for (const std::string &l : lines) {
    std::vector<std::string> w = words(l);
    if (w.empty() || w[0][0] == '*' || w[0][0] == '.') continue;
    switch (std::tolower(static_cast<unsigned char>(w[0][0]))) {
      case 'x': case 'm': n.devices.push_back(parseDevice(w, where)); break;
      case 'c': n.caps.push_back(parseTwo(w, where)); break;
      case 'r': n.resistors.push_back(parseTwo(w, where)); break;
      default:
        throw Error(where + ": element '" + w[0] +
                    "' is neither a device, a capacitor nor a resistor; "
                    "the extraction check reads X, M, C and R lines only");
    }
  }
  return n;
}

std::string baseNet(const std::string &node) {
  static const std::regex kSub(R"(^(.*)\.[tn][0-9]+$)");
  std::smatch m;
  if (std::regex_match(node, m, kSub)) return m[1];
  return node;
}

PortCheck comparePorts(const std::vector<std::string> &schematic,
                       const std::vector<std::string> &extracted) {
  PortCheck p;
  std::set<std::string> s(schematic.begin(), schematic.end());
  std::set<std::string> e(extracted.begin(), extracted.end());
  for (const std::string &x : schematic)
    if (!e.count(x)) p.missing.push_back(x);
  for (const std::string &x : extracted)
    if (!s.count(x)) p.extra.push_back(x);
  p.same_set = p.missing.empty() && p.extra.empty() && schematic.size() == extracted.size();
  p.same_order = p.same_set && schematic == extracted;
  return p;
}

DeviceCheck compareDevices(const ExtNetlist &schematic, const ExtNetlist &extracted) {
  DeviceCheck d;
  d.schematic_count = static_cast<int>(schematic.devices.size());
  d.extracted_count = static_cast<int>(extracted.devices.size());
  for (const ExtDevice &x : schematic.devices) d.schematic_width += x.w;
  for (const ExtDevice &x : extracted.devices) d.extracted_width += x.w;
  std::map<std::string, int> s = deviceCounts(schematic, true);
  std::map<std::string, int> e = deviceCounts(extracted, true);
  std::set<std::string> keys;
  for (const auto &kv : s) keys.insert(kv.first);
  for (const auto &kv : e) keys.insert(kv.first);
  for (const std::string &k : keys) {
    int a = s.count(k) ? s[k] : 0, b = e.count(k) ? e[k] : 0;
    if (a != b)
      d.differences.push_back(k + ": schematic " + std::to_string(a) + ", extracted " +
                              std::to_string(b));
  }
  d.match = d.differences.empty();
  return d;
}

ExtractCellVerdict judgeExtractedCell(const ExtNetlist &schematic, const ExtNetlist &c,
                                      const ExtNetlist &rc) {
  ExtractCellVerdict v;
  v.ports_c = comparePorts(schematic.cell.ports, c.cell.ports);
  v.ports_rc = comparePorts(schematic.cell.ports, rc.cell.ports);
  v.devices_c = compareDevices(schematic, c);
  v.devices_rc = compareDevices(schematic, rc);
  v.pass = v.ports_c.same_set && v.ports_rc.same_set && v.devices_c.match && v.devices_rc.match;
  return v;
}

bool extractionPasses(const std::vector<ExtractCellVerdict> &cells) {
  return std::all_of(cells.begin(), cells.end(),
                     [](const ExtractCellVerdict &v) { return v.pass; });
}

std::map<std::string, NetCap> netCapacitance(const ExtNetlist &n,
                                             const std::string &substrate) {
  std::map<std::string, NetCap> m;
  auto add = [&](const std::string &net, const std::string &other, double c) {
    NetCap &x = m[net];
    x.total += c;
    (other == substrate ? x.substrate : x.coupling) += c;
  };
  for (const ExtTwoTerminal &c : n.caps) {
    std::string a = baseNet(c.a), b = baseNet(c.b);
    if (a == b) continue;
    add(a, b, c.value);
    add(b, a, c.value);
  }
  return m;
}

std::map<std::string, double> netResistance(const ExtNetlist &n) {
  std::map<std::string, double> m;
  for (const ExtTwoTerminal &r : n.resistors) m[baseNet(r.a)] += r.value;
  return m;
}

std::vector<StyleComparison> compareStyles(const ExtNetlist &c, const ExtNetlist &rc,
                                           const std::string &substrate) {
  std::map<std::string, NetCap> mc = netCapacitance(c, substrate);
  std::map<std::string, NetCap> mr = netCapacitance(rc, substrate);
  std::set<std::string> nets;
  for (const auto &kv : mc) nets.insert(kv.first);
  for (const auto &kv : mr) nets.insert(kv.first);
  std::vector<StyleComparison> v;
  for (const std::string &net : nets) {
    if (net == substrate) continue;
    StyleComparison s;
    s.net = net;
    if (mc.count(net)) s.c = mc[net];
    if (mr.count(net)) s.rc = mr[net];
    s.excess_over_coupling = s.c.coupling > 0.0
                                 ? (s.rc.substrate - s.c.substrate) / s.c.coupling
                                 : 0.0;
    v.push_back(s);
  }
  return v;
}

Json extractCellJson(const ExtNetlist &schematic, const ExtNetlist &c, const ExtNetlist &rc,
                     const std::string &substrate) {
  Json j = Json::object();
  j.set("cell", schematic.cell.cell);
  Json ports = Json::object();
  for (const auto &[style, n] : {std::pair<const char *, const ExtNetlist *>{"c", &c},
                                 {"rc", &rc}}) {
    PortCheck p = comparePorts(schematic.cell.ports, n->cell.ports);
    Json pj = Json::object();
    pj.set("same_set", p.same_set).set("same_order", p.same_order);
    pj.set("missing", stringsJson(p.missing)).set("extra", stringsJson(p.extra));
    ports.set(style, pj);
  }
  j.set("schematic_ports", stringsJson(schematic.cell.ports));
  j.set("extracted_ports", stringsJson(c.cell.ports));
  j.set("ports", ports);
  DeviceCheck d = compareDevices(schematic, c);
  Json dj = Json::object();
  dj.set("match", d.match).set("schematic_count", d.schematic_count);
  dj.set("extracted_count", d.extracted_count);
  dj.set("schematic_width_um", d.schematic_width).set("extracted_width_um", d.extracted_width);
  dj.set("differences", stringsJson(d.differences));
  j.set("devices", dj);
  j.set("rc_devices_match", compareDevices(c, rc).match);
  Json nets = Json::array();
  std::map<std::string, double> res = netResistance(rc);
  for (const StyleComparison &s : compareStyles(c, rc, substrate)) {
    Json nj = Json::object();
    nj.set("net", s.net).set("c", netCapJson(s.c)).set("rc", netCapJson(s.rc));
    nj.set("rc_excess_substrate_over_coupling", s.excess_over_coupling);
    nj.set("rc_resistor_sum_ohm", res.count(s.net) ? res[s.net] : 0.0);
    nets.push(nj);
  }
  j.set("nets", nets);
  j.set("caps_c", static_cast<int>(c.caps.size()));
  j.set("caps_rc", static_cast<int>(rc.caps.size()));
  j.set("resistors_rc", static_cast<int>(rc.resistors.size()));
  return j;
}

}  // namespace aproscal

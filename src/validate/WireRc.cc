// Per-um RC of a routing layer from the kit's technology LEF, pi sections of
// a wire, and the RC network of a net.
#include "validate/WireRc.hh"

#include <algorithm>
#include <cmath>
#include <map>
#include <random>
#include <sstream>

#include "util/Error.hh"
#include "util/Text.hh"
#include "validate/GateNetlist.hh"

namespace aproscal {

std::string kitTechLef(const std::string &pdk_root, const std::string &rc_corner) {
  return pdk_root + "/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__" + rc_corner +
         ".tlef";
}

std::string rcCornerOf(const std::string &process_section) {
  if (process_section == "tt") return "nom";
  if (process_section == "ss") return "max";
  if (process_section == "ff") return "min";
  throw Error("no RC corner is paired with process section '" + process_section +
              "'; the pairing covers tt (nom), ss (max) and ff (min)");
}

LayerRc readLayerRc(const std::string &lef_text, const std::string &layer,
                    const std::string &where) {
  std::istringstream in(lef_text);
  std::map<std::string, double> v;
  bool inside = false, found = false;
  for (std::string line; std::getline(in, line);) {
    std::string body = line.substr(0, line.find('#'));
    std::vector<std::string> w = words(body);
    if (w.empty()) continue;
    if (!inside) {
      inside = found = w.size() >= 2 && w[0] == "LAYER" && w[1] == layer;
      continue;
    }
    if (w[0] == "END" && w.size() >= 2 && w[1] == layer) break;
    auto take = [&](const std::string &key, size_t at) {
      if (w.size() > at && !v.count(key)) v[key] = std::strtod(w[at].c_str(), nullptr);
    };
    if (w[0] == "WIDTH") take("WIDTH", 1);
    else if (w[0] == "EDGECAPACITANCE") take("EDGECAPACITANCE", 1);
    else if (w[0] == "RESISTANCE" && w.size() > 1 && w[1] == "RPERSQ") take("RPERSQ", 2);
    else if (w[0] == "CAPACITANCE" && w.size() > 1 && w[1] == "CPERSQDIST") take("CPERSQDIST", 2);
  }
  if (!found)
    throw Error(where + ": no LAYER " + layer + " block; check PDK_ROOT and the technology LEF");
  for (const char *k : {"WIDTH", "RPERSQ", "CPERSQDIST", "EDGECAPACITANCE"})
    if (!v.count(k) || !(v[k] > 0.0))
      throw Error(where + ": LAYER " + layer + " has no positive " + k +
                  "; the wire RC needs WIDTH, RESISTANCE RPERSQ, CAPACITANCE CPERSQDIST and "
                  "EDGECAPACITANCE");
  LayerRc rc;
  rc.layer = layer;
  rc.ohm_per_um = v["RPERSQ"] / v["WIDTH"];
  rc.farad_per_um = (v["CPERSQDIST"] * v["WIDTH"] + 2.0 * v["EDGECAPACITANCE"]) * 1e-12;
  return rc;
}

int piSections(double length_um, double max_section_um) {
  if (!(length_um > 0.0) || !(max_section_um > 0.0))
    throw Error("a wire needs a positive length and section (got " + std::to_string(length_um) +
                " um, " + std::to_string(max_section_um) + " um)");
  return std::max(1, static_cast<int>(std::ceil(length_um / max_section_um - 1e-9)));
}

void RcNet::addCap(const std::string &node, double farads) {
  for (auto &c : caps)
    if (c.first == node) {
      c.second += farads;
      return;
    }
  caps.emplace_back(node, farads);
}

double RcNet::totalCap() const {
  double s = 0.0;
  for (const auto &c : caps) s += c.second;
  return s;
}

RcNet rcNetOf(const std::string &net, const std::vector<WirePiece> &pieces,
              double max_section_um) {
  RcNet rc;
  int next = 1;
  for (const WirePiece &p : pieces) {
    int n = piSections(p.length_um, max_section_um);
    double r = p.layer.ohm_per_um * p.length_um / n;
    double c = p.layer.farad_per_um * p.length_um / n;
    std::string a = p.from;
    for (int k = 0; k < n; ++k) {
      std::string b = k + 1 == n ? p.to : net + ":" + std::to_string(next++);
      rc.addCap(a, 0.5 * c);
      rc.addCap(b, 0.5 * c);
      rc.res.push_back({a, b, r});
      a = b;
    }
  }
  return rc;
}

std::string spiceNode(const std::string &spef_node) {
  std::string s;
  for (char c : spef_node) s += c == ':' ? std::string("__") : std::string(1, c);
  return spiceNet(s);
}

std::vector<double> spanLengths(int count, double lo_um, double hi_um) {
  if (count < 2 || !(lo_um > 0.0) || !(hi_um > lo_um))
    throw Error("wire lengths: need at least two pieces and 0 < lo < hi");
  std::vector<double> out;
  for (int k = 0; k < count; ++k)
    out.push_back(lo_um * std::pow(hi_um / lo_um, static_cast<double>(k) / (count - 1)));
  out.back() = hi_um;
  return out;
}

std::vector<double> assignLengths(const std::vector<double> &lengths,
                                  const std::vector<double> &limit_um, uint64_t seed) {
  if (lengths.size() != limit_um.size())
    throw Error("wire lengths: " + std::to_string(lengths.size()) + " lengths for " +
                std::to_string(limit_um.size()) + " pieces");
  std::vector<size_t> perm(lengths.size());
  for (size_t i = 0; i < perm.size(); ++i) perm[i] = i;
  std::mt19937_64 rng(seed);
  for (int attempt = 0; attempt < 1000; ++attempt) {
    std::shuffle(perm.begin(), perm.end(), rng);
    bool ok = true;
    for (size_t i = 0; i < perm.size() && ok; ++i) ok = lengths[perm[i]] <= limit_um[i];
    if (!ok) continue;
    std::vector<double> out;
    for (size_t i : perm) out.push_back(lengths[i]);
    return out;
  }
  throw Error("wire lengths: no shuffle of the lengths fits every driver's limit; shorten the "
              "longest wire or give the design stronger drivers");
}

}  // namespace aproscal

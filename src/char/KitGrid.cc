// The kit-grid library as every k-th point of a refined library.
#include "char/KitGrid.hh"

#include <set>

#include "liberty/LibertyAst.hh"
#include "util/Error.hh"

namespace aproscal {

namespace {

size_t templateSize(const TableTemplate &t, size_t axis) {
  if (axis >= t.indices.size()) return 0;
  return parseNumberList(t.indices[axis], "template '" + t.name + "'").size();
}

// The kit template a refined template name stands for, or null.
const TableTemplate *baseTemplate(const Library &lib, const std::string &name) {
  size_t cut = name.rfind('_');
  if (cut == std::string::npos || cut + 1 >= name.size()) return nullptr;
  if (name.find_first_not_of("0123456789x", cut + 1) != std::string::npos) return nullptr;
  return lib.tableTemplate(name.substr(0, cut));
}

std::vector<double> everyKth(const std::vector<double> &v, size_t k) {
  std::vector<double> out;
  for (size_t i = 0; i < v.size(); i += k) out.push_back(v[i]);
  return out;
}

void coarsen(const Library &lib, Table &t, size_t k, const std::string &where) {
  const TableTemplate *base = baseTemplate(lib, t.template_name);
  if (!base) return;
  size_t m1 = templateSize(*base, 0), m2 = templateSize(*base, 1);
  bool fits = t.rows() == (m1 - 1) * k + 1 &&
              (t.index_2.empty() ? m2 == 0 : t.index_2.size() == (m2 - 1) * k + 1);
  if (m1 < 2 || !fits)
    throw Error(where + ": table on template " + t.template_name + " has " +
                std::to_string(t.rows()) + " x " + std::to_string(t.index_2.size()) +
                " points, not a " + std::to_string(k) + "-fold refinement of " + base->name +
                "; characterize with the --refine it was made with");
  Table c;
  c.template_name = base->name;
  c.index_1 = everyKth(t.index_1, k);
  c.index_2 = everyKth(t.index_2, k);
  for (size_t i = 0; i < t.rows(); i += k)
    for (size_t j = 0; j < t.cols(); j += (t.index_2.empty() ? 1 : k)) c.values.push_back(t.at(i, j));
  t = c;
}

// The vectors of every k-th slew and load of an n1 x n2 row-major grid.
void coarsenVectors(CurrentTable &ct, size_t n1, size_t n2, size_t k, const std::string &where) {
  if (ct.empty()) return;
  if (ct.vectors.size() != n1 * n2)
    throw Error(where + ": " + std::to_string(ct.vectors.size()) + " CCS vectors for a " +
                std::to_string(n1) + " x " + std::to_string(n2) +
                " grid; characterize again with --ccs");
  std::vector<CurrentVector> kept;
  for (size_t i = 0; i < n1; i += k)
    for (size_t j = 0; j < n2; j += k) kept.push_back(ct.vectors[i * n2 + j]);
  ct.vectors = kept;
}

}  // namespace

Library kitGridSubset(const Library &refined, int k, const std::string &name) {
  if (k < 2) throw Error("kitGridSubset: refine factor " + std::to_string(k) + " is not a refinement");
  Library lib = refined;
  lib.name = name;
  std::set<std::string> used;
  for (Cell &c : lib.cells)
    for (Pin &p : c.pins) {
      std::string where = "cell " + c.name + " pin " + p.name;
      for (TimingArc &a : p.timing) {
        if (const Table *g = a.table("cell_rise")) {
          coarsenVectors(a.output_current_rise, g->rows(), g->cols(), static_cast<size_t>(k),
                         where + " output_current_rise");
          coarsenVectors(a.output_current_fall, g->rows(), g->cols(), static_cast<size_t>(k),
                         where + " output_current_fall");
        }
        for (auto &kv : a.tables) {
          coarsen(lib, kv.second, static_cast<size_t>(k), where + " " + kv.first);
          used.insert(kv.second.template_name);
        }
      }
      for (InternalPower &ip : p.internal_power)
        for (Table *t : {&ip.rise_power, &ip.fall_power}) {
          if (t->empty()) continue;
          coarsen(lib, *t, static_cast<size_t>(k), where + " internal_power");
          used.insert(t->template_name);
        }
    }
  std::vector<TableTemplate> kept;
  for (const TableTemplate &t : lib.templates)
    if (!baseTemplate(lib, t.name) || used.count(t.name)) kept.push_back(t);
  lib.templates = kept;
  return lib;
}

}  // namespace aproscal

#include "report/Compare.hh"

#include <algorithm>
#include <cmath>
#include <functional>
#include <map>
#include <optional>
#include <string>
#include <vector>

#include "char/Characterizer.hh"
#include "liberty/FuncExpr.hh"
#include "report/Stats.hh"
#include "util/Format.hh"

namespace aproscal {

namespace {

// The one assignment of `vars` that makes `f` true, or none (empty) when
// `f` is not a single minterm of them.
std::map<std::string, bool> mintermOf(const FuncExpr &f, const std::vector<std::string> &vars) {
  std::map<std::string, bool> found;
  int hits = 0;
  for (unsigned m = 0; m < (1u << vars.size()); ++m) {
    std::map<std::string, bool> s;
    for (size_t k = 0; k < vars.size(); ++k) s[vars[k]] = (m >> k) & 1u;
    if (f.eval(s)) {
      found = s;
      ++hits;
    }
  }
  return hits == 1 ? found : std::map<std::string, bool>{};
}

// Index of the segment holding x (clamped so that extrapolation uses the
// end segments).
size_t segment(const std::vector<double> &ix, double x) {
  if (ix.size() < 2) return 0;
  size_t i = 0;
  while (i + 2 < ix.size() && x > ix[i + 1]) ++i;
  return i;
}

double lerp1(const std::vector<double> &ix, const std::function<double(size_t)> &val, double x) {
  if (ix.size() < 2) return val(0);
  size_t i = segment(ix, x);
  double f = (x - ix[i]) / (ix[i + 1] - ix[i]);
  return val(i) + f * (val(i + 1) - val(i));
}

// The reference arc of the same pins, type, sense and `when` (as a
// Boolean function); null when the reference has none (a conditional arc
// it lists only as its default).
const TimingArc *matchArc(const Pin &ref_pin, const TimingArc &a) {
  for (const TimingArc &t : ref_pin.timing) {
    if (t.related_pin != a.related_pin || t.timing_type != a.timing_type) continue;
    if (t.timing_sense != a.timing_sense || !sameWhen(t.when, a.when)) continue;
    return &t;
  }
  return nullptr;
}

// Relative error per point; `norm` > 0 divides by it instead of each point's
// reference value (for tables that cross zero).
TableComparison compareTable(const std::string &cell, const std::string &arc,
                             const std::string &name, const Table &ours,
                             const Table &ref, bool normalize_by_max) {
  TableComparison c{cell, arc, name, {}, 0.0, 0.0};
  double norm = 0.0;
  for (double v : ref.values) norm = std::max(norm, std::fabs(v));
  for (size_t i = 0; i < ours.rows(); ++i)
    for (size_t j = 0; j < ours.cols(); ++j) {
      double x2 = ours.index_2.empty() ? 0.0 : ours.index_2[j];
      double r = lookup(ref, ours.index_1[i], x2);
      double o = ours.at(i, j);
      c.rel_err.push_back((o - r) / (normalize_by_max ? norm : r));
    }
  std::vector<double> mag;
  for (double e : c.rel_err) mag.push_back(std::fabs(e));
  c.median_rel_err = median(mag);
  c.max_rel_err = maxAbs(c.rel_err);
  return c;
}

Table sumTables(const std::vector<const Table *> &ts) {
  Table s = *ts.front();
  for (size_t k = 1; k < ts.size(); ++k)
    for (size_t i = 0; i < s.values.size(); ++i) s.values[i] += ts[k]->values.at(i);
  return s;
}

void comparePower(const Cell &oc, const Pin &op, const Pin &rp, Comparison &out) {
  for (const InternalPower &rip : rp.internal_power) {
    std::vector<const Table *> rise, fall;
    // A reference split per rail is matched rail by rail; an unsplit one
    // against the sum of our rails.
    for (const InternalPower &ip : op.internal_power)
      if (ip.related_pin == rip.related_pin &&
          (rip.related_pg_pin.empty() || rip.related_pg_pin == ip.related_pg_pin)) {
        if (!ip.rise_power.empty()) rise.push_back(&ip.rise_power);
        if (!ip.fall_power.empty()) fall.push_back(&ip.fall_power);
      }
    std::string arc = rip.related_pin.empty() ? op.name + " (input)" : rip.related_pin + "->" + op.name;
    if (!rip.related_pg_pin.empty()) arc += " " + rip.related_pg_pin;
    if (rise.empty() || fall.empty()) {
      out.missing.push_back(oc.name + " internal_power " + arc);
      continue;
    }
    out.power.push_back(compareTable(oc.name, arc, "rise_power", sumTables(rise), rip.rise_power, true));
    out.power.push_back(compareTable(oc.name, arc, "fall_power", sumTables(fall), rip.fall_power, true));
  }
}

void compareScalars(const Cell &oc, const Cell &rc, Comparison &out) {
  auto add = [&](const std::string &what, const std::optional<double> &o,
                 const std::optional<double> &r) {
    if (o && r) out.scalars.push_back({oc.name, what, *o, *r, (*o - *r) / *r});
  };
  for (const Pin &op : oc.pins) {
    const Pin *rp = rc.pin(op.name);
    if (!rp || !op.isInput()) continue;
    add(op.name + " capacitance", op.capacitance, rp->capacitance);
    add(op.name + " rise_capacitance", op.rise_capacitance, rp->rise_capacitance);
    add(op.name + " fall_capacitance", op.fall_capacitance, rp->fall_capacitance);
  }
  for (const LeakagePower &ol : oc.leakage_power)
    for (const LeakagePower &rl : rc.leakage_power) {
      if (ol.when.empty() || rl.when.empty()) continue;
      FuncExpr a = FuncExpr::parse(ol.when, "when"), b = FuncExpr::parse(rl.when, "when");
      std::vector<std::string> vars = a.variables();
      bool same = vars.size() == b.variables().size();
      // Each when is a single minterm: the one assignment that makes ours
      // true ("!D" and "!DE" are two pins, never one's text in the other's).
      std::map<std::string, bool> s = mintermOf(a, vars);
      for (const std::string &v : b.variables()) same = same && s.count(v);
      if (same && !s.empty() && b.eval(s)) add("leakage " + ol.when, ol.value, rl.value);
    }
  add("cell_leakage_power", oc.cell_leakage_power, rc.cell_leakage_power);
}

}  // namespace

double pooledMedianRelErr(const std::vector<TableComparison> &tables) {
  std::vector<double> mag;
  for (const TableComparison &t : tables)
    for (double e : t.rel_err) mag.push_back(std::fabs(e));
  return median(mag);
}

double lookup(const Table &t, double x1, double x2) {
  if (t.index_2.empty())
    return lerp1(t.index_1, [&](size_t i) { return t.at(i, 0); }, x1);
  return lerp1(t.index_1,
               [&](size_t i) {
                 return lerp1(t.index_2, [&](size_t j) { return t.at(i, j); }, x2);
               },
               x1);
}

Comparison compareLibraries(const Library &ours, const Library &ref) {
  static const char *delay_tables[] = {"cell_rise", "cell_fall", "rise_transition",
                                       "fall_transition"};
  Comparison out;
  std::vector<double> all;
  for (const Cell &oc : ours.cells) {
    const Cell *rc = ref.cell(oc.name);
    if (!rc) {
      out.missing.push_back(oc.name + " (not in the reference)");
      continue;
    }
    for (const Pin &op : oc.pins) {
      const Pin *rp = rc->pin(op.name);
      if (!rp) continue;
      for (const TimingArc &a : op.timing) {
        const TimingArc *ra = matchArc(*rp, a);
        if (!ra) {
          out.missing.push_back(oc.name + " " + a.id(op.name));
          continue;
        }
        for (const auto &t : a.tables) {
          const Table *rt = ra->table(t.first);
          if (!rt) continue;
          bool delay = std::find(std::begin(delay_tables), std::end(delay_tables), t.first) !=
                       std::end(delay_tables);
          TableComparison c = compareTable(oc.name, a.id(op.name), t.first, t.second, *rt,
                                           !delay);
          if (delay) {
            all.insert(all.end(), c.rel_err.begin(), c.rel_err.end());
            out.tables.push_back(c);
          } else if (t.first.rfind("ocv_", 0) != 0) {
            out.constraints.push_back(c);
          }
        }
      }
      comparePower(oc, op, *rp, out);
    }
    compareScalars(oc, *rc, out);
  }
  out.median_rel_err = pooledMedianRelErr(out.tables);
  out.max_rel_err = maxAbs(all);
  return out;
}

Json comparisonJson(const Comparison &c, const std::string &ours_path,
                    const std::string &ref_path) {
  auto tables = [](const std::vector<TableComparison> &ts) {
    Json arr = Json::array();
    for (const TableComparison &t : ts)
      arr.push(Json::object().set("cell", t.cell).set("arc", t.arc).set("table", t.table)
                   .set("median_rel_err", t.median_rel_err).set("max_rel_err", t.max_rel_err)
                   .set("points", t.rel_err.size()));
    return arr;
  };
  Json scalars = Json::array();
  for (const ScalarComparison &s : c.scalars)
    scalars.push(Json::object().set("cell", s.cell).set("what", s.what).set("ours", s.ours)
                     .set("reference", s.reference).set("rel_err", s.rel_err));
  Json missing = Json::array();
  for (const std::string &m : c.missing) missing.push(m);
  return Json::object()
      .set("library", ours_path)
      .set("reference", ref_path)
      .set("median_rel_err", c.median_rel_err)
      .set("max_rel_err", c.max_rel_err)
      .set("tables", tables(c.tables))
      .set("constraints", tables(c.constraints))
      .set("internal_power_norm_by_max", tables(c.power))
      .set("scalars", scalars)
      .set("missing", missing);
}

std::string comparisonMarkdown(const Comparison &c, const std::string &title) {
  auto pct = [](double fraction) { return formatNumber(100 * fraction, "%.1f"); };
  std::string md = "# " + title + "\n\n";
  md += "Overall median |relative error| over every point of the " +
        std::to_string(c.tables.size()) + " delay tables: **" + pct(c.median_rel_err) +
        " %** (worst point " + pct(c.max_rel_err) + " %).\n\n";
  MarkdownTable delays({"cell", "arc", "table", "median %", "worst %"});
  for (const TableComparison &t : c.tables)
    delays.row({shortCellName(t.cell), t.arc, t.table, pct(t.median_rel_err), pct(t.max_rel_err)});
  md += delays.str();
  if (!c.constraints.empty()) {
    md += "\nTiming checks (error relative to the table's largest |value|):\n\n";
    MarkdownTable checks({"cell", "check", "table", "median %", "worst %"});
    for (const TableComparison &t : c.constraints)
      checks.row({t.cell, t.arc, t.table, pct(t.median_rel_err), pct(t.max_rel_err)});
    md += checks.str();
  }
  if (!c.missing.empty()) {
    md += "\nWithout a counterpart:\n";
    for (const std::string &m : c.missing) md += "- " + m + "\n";
  }
  return md;
}

}  // namespace aproscal

// The CCS receiver model on loops of cells: table lookups, the transition
// split from CCS vectors, and the fixed point of slews and receiver loads.
#include "sta/InContext.hh"

#include <algorithm>
#include <cmath>

#include "liberty/FuncExpr.hh"
#include "spice/DeckTemplate.hh"
#include "util/Error.hh"

namespace aproscal {

namespace {

constexpr int kMaxIterations = 200;
constexpr double kSettled = 1e-10;
constexpr double kFirstSlew = 30e-12;

// Index of the segment of `axis` holding x (the first or last for x
// outside), and x's position in it (outside [0, 1] when extrapolating).
std::pair<size_t, double> segment(const std::vector<double> &axis, double x) {
  if (axis.size() < 2) return {0, 0.0};
  size_t i = 0;
  while (i + 2 < axis.size() && x > axis[i + 1]) ++i;
  return {i, (x - axis[i]) / (axis[i + 1] - axis[i])};
}

// Fraction-of-charge crossing time of a vector (linear between points).
double chargeCrossing(const std::vector<double> &t, const std::vector<double> &q, double f,
                      const std::string &where) {
  for (size_t k = 1; k < t.size(); ++k)
    if (q[k] >= f && q[k - 1] < f)
      return t[k - 1] + (f - q[k - 1]) / (q[k] - q[k - 1]) * (t[k] - t[k - 1]);
  throw Error(where + ": a CCS vector's charge never reaches fraction " + spiceNumber(f) +
              " of its total; check its currents");
}

double vectorSplit(const CurrentVector &v, const Thresholds &thr, bool rising,
                   const std::string &where) {
  std::vector<double> q{0.0};
  for (size_t k = 1; k < v.times.size(); ++k)
    q.push_back(q.back() + 0.5 * (v.currents[k] + v.currents[k - 1]) * (v.times[k] - v.times[k - 1]));
  double total = q.back();
  if (total == 0.0) throw Error(where + ": a CCS vector carries no charge");
  for (double &x : q) x /= total;
  double f1 = rising ? thr.slew_lower_rise : 1.0 - thr.slew_upper_fall;
  double fm = rising ? thr.output_rise : 1.0 - thr.output_fall;
  double f2 = rising ? thr.slew_upper_rise : 1.0 - thr.slew_lower_fall;
  double t1 = chargeCrossing(v.times, q, f1, where), tm = chargeCrossing(v.times, q, fm, where),
         t2 = chargeCrossing(v.times, q, f2, where);
  return (tm - t1) / (t2 - t1);
}

const Table &need(const TimingArc &arc, const std::string &name, const std::string &where) {
  const Table *t = arc.table(name);
  if (!t)
    throw Error(where + ": the timing group has no " + name +
                "; characterize the library with --ccs");
  return *t;
}

// The tables of one stage, looked up once.
struct StageTables {
  const Table *delay[2], *trans[2], *rc1[2], *rc2[2];  // [0] rise, [1] fall
  Table split[2];
};

StageTables stageTables(const InContextStage &s, const Thresholds &thr) {
  const TimingArc &a = *s.arc;
  StageTables t;
  const char *edge[2] = {"rise", "fall"};
  for (int e = 0; e < 2; ++e) {
    std::string x = edge[e];
    t.delay[e] = &need(a, "cell_" + x, s.name);
    t.trans[e] = &need(a, x + "_transition", s.name);
    t.rc1[e] = &need(a, "receiver_capacitance1_" + x, s.name);
    t.rc2[e] = &need(a, "receiver_capacitance2_" + x, s.name);
    const CurrentTable &ct = e == 0 ? a.output_current_rise : a.output_current_fall;
    t.split[e] = splitTable(ct, *t.delay[e], thr, e == 0, s.name + " output_current_" + x);
  }
  return t;
}

double relChange(double a, double b) { return std::fabs(a - b) / std::max(std::fabs(b), 1e-30); }

}  // namespace

double tableLookup(const Table &t, double x1, double x2) {
  if (t.empty()) throw Error("table lookup on an empty table (template " + t.template_name + ")");
  std::pair<size_t, double> a = segment(t.index_1, x1);
  if (t.index_2.empty()) {
    if (t.rows() < 2) return t.values.at(0);
    return t.values[a.first] + a.second * (t.values[a.first + 1] - t.values[a.first]);
  }
  std::pair<size_t, double> b = segment(t.index_2, x2);
  size_t i = a.first, j = b.first;
  size_t i1 = t.rows() < 2 ? i : i + 1, j1 = t.cols() < 2 ? j : j + 1;
  double v00 = t.at(i, j), v01 = t.at(i, j1), v10 = t.at(i1, j), v11 = t.at(i1, j1);
  return (1 - a.second) * ((1 - b.second) * v00 + b.second * v01) +
         a.second * ((1 - b.second) * v10 + b.second * v11);
}

Table splitTable(const CurrentTable &ct, const Table &grid, const Thresholds &thr, bool rising,
                 const std::string &where) {
  size_t n1 = grid.rows(), n2 = grid.cols();
  if (ct.vectors.size() != n1 * n2)
    throw Error(where + ": " + std::to_string(ct.vectors.size()) + " CCS vectors for a " +
                std::to_string(n1) + " x " + std::to_string(n2) +
                " delay grid; characterize the library with --ccs");
  Table out = grid;
  for (size_t i = 0; i < n1; ++i)
    for (size_t j = 0; j < n2; ++j) {
      const CurrentVector &v = ct.vectors[i * n2 + j];
      if (relChange(v.slew, grid.index_1[i]) > 1e-6 || relChange(v.load, grid.index_2[j]) > 1e-6)
        throw Error(where + ": CCS vector " + std::to_string(i * n2 + j) +
                    " is not at the delay grid's point; the tables do not belong together");
      out.at(i, j) = vectorSplit(v, thr, rising, where);
    }
  return out;
}

InContextResult solveLoop(const std::vector<InContextStage> &stages, const Thresholds &thr) {
  size_t n = stages.size();
  if (n < 2) throw Error("in-context loop: needs at least two stages");
  std::vector<StageTables> tab;
  for (const InContextStage &s : stages) tab.push_back(stageTables(s, thr));
  InContextResult r;
  r.delays.assign(n, {});
  r.slews.assign(n, {kFirstSlew, kFirstSlew});
  r.nets.assign(n, {});
  for (r.iterations = 1; r.iterations <= kMaxIterations; ++r.iterations) {
    double change = 0.0;
    for (size_t k = 0; k < n; ++k) {
      const StageTables &rx = tab[(k + 1) % n];
      double own_load = r.nets[(k + 1) % n].c1.mean() + stages[(k + 1) % n].extra_load;
      InContextNet net;
      for (int e = 0; e < 2; ++e) {
        double s = e == 0 ? r.slews[k].rise : r.slews[k].fall;
        double c1 = tableLookup(*rx.rc1[e], s, own_load) + stages[k].extra_load;
        double c2 = tableLookup(*rx.rc2[e], s, own_load) + stages[k].extra_load;
        for (const TimingArc *d : stages[k].dummies) {
          std::string x = e == 0 ? "rise" : "fall";
          c1 += tableLookup(need(*d, "receiver_capacitance1_" + x, stages[k].name), s, 0.0);
          c2 += tableLookup(need(*d, "receiver_capacitance2_" + x, stages[k].name), s, 0.0);
        }
        (e == 0 ? net.c1.rise : net.c1.fall) = c1;
        (e == 0 ? net.c2.rise : net.c2.fall) = c2;
      }
      change = std::max({change, relChange(net.c1.rise, r.nets[k].c1.rise),
                         relChange(net.c1.fall, r.nets[k].c1.fall)});
      r.nets[k] = net;
    }
    for (size_t k = 0; k < n; ++k) {
      const EdgePair &in = r.slews[(k + n - 1) % n];
      const StageTables &t = tab[k];
      EdgePair d, s;
      for (int e = 0; e < 2; ++e) {
        bool out_rise = e == 0;
        double s_in = (out_rise != stages[k].inverting) ? in.rise : in.fall;
        double c1 = out_rise ? r.nets[k].c1.rise : r.nets[k].c1.fall;
        double c2 = out_rise ? r.nets[k].c2.rise : r.nets[k].c2.fall;
        double before = tableLookup(t.split[e], s_in, c1) * tableLookup(*t.trans[e], s_in, c1);
        double after =
            (1.0 - tableLookup(t.split[e], s_in, c2)) * tableLookup(*t.trans[e], s_in, c2);
        (out_rise ? d.rise : d.fall) = tableLookup(*t.delay[e], s_in, c1);
        (out_rise ? s.rise : s.fall) = before + after;
      }
      change = std::max({change, relChange(s.rise, r.slews[k].rise),
                         relChange(s.fall, r.slews[k].fall)});
      r.delays[k] = d;
      r.slews[k] = s;
    }
    if (change < kSettled) return r;
  }
  throw Error("in-context loop of " + std::to_string(n) + " stages (" + stages.front().name +
              ", ...): slews and receiver loads did not settle in " +
              std::to_string(kMaxIterations) + " iterations");
}

const TimingArc &stageArc(const Cell &cell, const std::string &in_pin,
                          const std::string &out_pin,
                          const std::vector<std::pair<std::string, bool>> &held) {
  const Pin *out = cell.pin(out_pin);
  if (!out) throw Error("cell " + cell.name + " has no pin " + out_pin);
  std::map<std::string, bool> levels(held.begin(), held.end());
  const TimingArc *found = nullptr;
  int matches = 0;
  for (const TimingArc &a : out->timing) {
    if (a.related_pin != in_pin || a.isConstraint()) continue;
    if (!a.when.empty() && !FuncExpr::parse(a.when, "cell " + cell.name).eval(levels)) continue;
    found = &a;
    ++matches;
  }
  if (matches != 1)
    throw Error("cell " + cell.name + ": " + std::to_string(matches) + " timing groups from " +
                in_pin + " to " + out_pin + " fit the held side inputs; name the side "
                "inputs' levels");
  return *found;
}

bool hasReceiverModel(const Library &lib) {
  for (const Cell &c : lib.cells)
    for (const Pin &p : c.pins)
      for (const TimingArc &a : p.timing)
        if (a.table("receiver_capacitance1_rise") || a.table("receiver_capacitance1_fall"))
          return true;
  return false;
}

}  // namespace aproscal

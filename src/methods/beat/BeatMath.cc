// Phase accumulation as pure functions on edge times: periods, the beat,
// the phase difference and its fit.
#include "methods/beat/BeatMath.hh"

#include <algorithm>
#include <cmath>
#include <string>

#include "util/Error.hh"

namespace aproscal {

PeriodFit fitPeriod(const std::vector<double> &edges) {
  if (edges.size() < 2)
    throw Error("period fit: " + std::to_string(edges.size()) +
                " edge(s); a period needs at least two");
  std::vector<double> k;
  for (size_t i = 0; i < edges.size(); ++i) {
    if (i > 0 && !(edges[i] > edges[i - 1]))
      throw Error("period fit: edge " + std::to_string(i) + " is not later than edge " +
                  std::to_string(i - 1) + "; edge times must increase");
    k.push_back(static_cast<double>(i));
  }
  LineFit f = fitLine(k, edges);
  return {f.slope, f.intercept, f.rms_residual, f.points};
}

double phaseAt(const std::vector<double> &edges, double t) {
  if (edges.size() < 2 || t < edges.front() || t > edges.back())
    throw Error("phase at t = " + std::to_string(t) + " s: outside the ring's recorded edges");
  size_t i = std::upper_bound(edges.begin(), edges.end(), t) - edges.begin();
  if (i >= edges.size()) return static_cast<double>(edges.size() - 1);
  size_t j = i - 1;
  return j + (t - edges[j]) / (edges[i] - edges[j]);
}

std::vector<PhasePoint> phaseDifference(const std::vector<double> &edges_a,
                                        const std::vector<double> &edges_b) {
  std::vector<PhasePoint> d;
  if (edges_a.size() < 2) return d;
  for (size_t k = 0; k < edges_b.size(); ++k) {
    double t = edges_b[k];
    if (t < edges_a.front() || t > edges_a.back()) continue;
    d.push_back({t, phaseAt(edges_a, t) - static_cast<double>(k)});
  }
  return d;
}

TurnCrossings turnCrossings(const std::vector<PhasePoint> &d) {
  TurnCrossings c;
  for (size_t i = 1; i < d.size(); ++i) {
    double d0 = d[i - 1].d, d1 = d[i].d;
    if (d1 == d0) continue;
    int dir = d1 > d0 ? 1 : -1;
    // Rising: integers in (d0, d1]; falling: integers in [d1, d0).
    double lo = dir > 0 ? std::floor(d0) + 1 : std::ceil(d1);
    double hi = dir > 0 ? std::floor(d1) : std::ceil(d0) - 1;
    for (double m = lo; m <= hi; m += 1.0) {
      if (c.direction != 0 && c.direction != dir)
        throw Error("phase difference crosses whole turns in both directions near t = " +
                    std::to_string(d[i].t) + " s; the two rings are not steadily apart "
                    "(read the deck's waveforms)");
      c.direction = dir;
      double f = (m - d0) / (d1 - d0);
      c.t.push_back(d[i - 1].t + f * (d[i].t - d[i - 1].t));
    }
  }
  return c;
}

BeatEstimate beatFromEdges(const std::vector<double> &edges_a,
                           const std::vector<double> &edges_b, const char *where) {
  BeatEstimate b;
  b.t_a = fitPeriod(edges_a).period;
  b.t_b = fitPeriod(edges_b).period;
  TurnCrossings c = turnCrossings(phaseDifference(edges_a, edges_b));
  b.crossings = static_cast<int>(c.t.size());
  if (c.t.size() < 2)
    throw Error(std::string(where) + ": the phase difference crossed " +
                std::to_string(c.t.size()) + " whole turn(s); the beat needs two, so "
                "simulate longer (more turns)");
  std::vector<double> k;
  for (size_t i = 0; i < c.t.size(); ++i) k.push_back(static_cast<double>(i));
  b.t_beat = fitLine(k, c.t).slope;
  b.d_t = c.direction * b.t_a * b.t_b / b.t_beat;
  return b;
}

size_t phaseSamplesWithin(const std::vector<PhasePoint> &d, double max_turns) {
  size_t n = 0;
  for (const PhasePoint &p : d) {
    if (n > 0 && std::fabs(p.d - d.front().d) > max_turns) break;
    ++n;
  }
  return n;
}

PhaseFit fitPhase(const std::vector<PhasePoint> &d, double t_a, double t_b, double max_turns) {
  std::vector<double> t, y;
  size_t n = phaseSamplesWithin(d, max_turns);
  for (size_t i = 0; i < n; ++i) {
    t.push_back(d[i].t);
    y.push_back(d[i].d);
  }
  if (t.size() < 2)
    throw Error("phase fit: " + std::to_string(t.size()) + " sample(s) of the phase "
                "difference within " + std::to_string(max_turns) + " turns; it needs two");
  // Centre the time axis: the slope is tiny against absolute times.
  double t_mid = 0.5 * (t.front() + t.back());
  std::vector<double> x;
  for (double v : t) x.push_back(v - t_mid);
  LineFit f = fitLine(x, y);
  PhaseFit p;
  p.slope = f.slope;
  p.d_t = f.slope * t_a * t_b;
  p.turns_spanned = std::fabs(y.back() - y.front());
  p.time_spanned = t.back() - t.front();
  p.rms_residual = f.rms_residual;
  p.points = f.points;
  return p;
}

double dutDelayFromPeriodDifference(double d_t, int copies) {
  if (copies < 1) throw Error("DUT copies " + std::to_string(copies) + ": must be at least 1");
  return d_t / (2.0 * copies);
}

double beatPeriod(double t_a, double t_b) {
  if (t_a == t_b) return std::numeric_limits<double>::infinity();
  return t_a * t_b / std::fabs(t_b - t_a);
}

}  // namespace aproscal

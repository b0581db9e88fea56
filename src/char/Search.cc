#include "char/Search.hh"

#include "spice/DeckTemplate.hh"

namespace aproscal {

std::vector<double> interiorPoints(const Bracket &b, int count) {
  std::vector<double> xs;
  for (int i = 1; i <= count; ++i) xs.push_back(b.lo + b.width() * i / (count + 1));
  return xs;
}

bool narrowBracket(const Bracket &b, const std::vector<double> &xs,
                   const std::vector<bool> &pass, Bracket *out, std::string *why) {
  Bracket n = b;
  bool seen_pass = false;
  for (size_t i = 0; i < xs.size(); ++i) {
    if (xs[i] < b.lo || xs[i] > b.hi) continue;
    if (pass[i]) {
      if (!seen_pass) n.hi = xs[i];
      seen_pass = true;
    } else if (seen_pass) {
      *why = "fails at " + spiceNumber(xs[i]) + " after passing at " + spiceNumber(n.hi) +
             ": the check is not monotonic there";
      return false;
    } else {
      n.lo = xs[i];
    }
    if (xs[i] == b.lo && pass[i]) {
      *why = "passes at the bracket's low end " + spiceNumber(b.lo) + "; widen the bracket";
      return false;
    }
    if (xs[i] == b.hi && !pass[i]) {
      *why = "fails at the bracket's high end " + spiceNumber(b.hi) + "; widen the bracket";
      return false;
    }
  }
  *out = n;
  return true;
}

}  // namespace aproscal

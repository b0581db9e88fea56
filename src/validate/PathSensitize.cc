// Sensitizing values of a path's stages from the cells' functions.
#include "validate/PathSensitize.hh"

#include <string>
#include <vector>

#include "liberty/FuncExpr.hh"
#include "util/Error.hh"

namespace aproscal {

namespace {

constexpr size_t kMaxVars = 16;

std::vector<std::string> inputsBut(const Cell &cell, const std::string &pin) {
  std::vector<std::string> out;
  for (const Pin *p : cell.inputs())
    if (p->name != pin) out.push_back(p->name);
  return out;
}

// A function of the cell, parsed; empty text reads as constant 0.
FuncExpr cellFunc(const Cell &cell, const std::string &text, const std::string &what) {
  return FuncExpr::parse(text.empty() ? "0" : text, cell.name + " " + what);
}

PinValues with(PinValues v, const std::string &pin, bool value) {
  v[pin] = value;
  return v;
}

// The state variables of a flop or latch at state s.
PinValues withState(PinValues v, const std::string &state, const std::string &state_n, bool s) {
  v[state] = s;
  if (!state_n.empty()) v[state_n] = !s;
  return v;
}

const Pin &outputPin(const Cell &cell, const std::string &out_pin, const std::string &where) {
  const Pin *p = cell.pin(out_pin);
  if (!p || !p->isOutput() || p->function.empty())
    throw Error(where + ": cell " + cell.name + " has no output " + out_pin +
                " with a function; check the path's pins against the library");
  return *p;
}

std::string edges(bool in_rises, bool out_rises) {
  return std::string(in_rises ? "rise" : "fall") + " -> " + (out_rises ? "rise" : "fall");
}

}  // namespace

bool firstAssignment(const std::vector<std::string> &vars, const PinValues &fixed,
                     const std::function<bool(const PinValues &)> &ok, PinValues *out) {
  if (vars.size() > kMaxVars)
    throw Error("sensitization: " + std::to_string(vars.size()) + " free inputs exceed the " +
                std::to_string(kMaxVars) + " that the search enumerates; split the cell's pins");
  size_t n = vars.size();
  for (unsigned long k = 0; k < (1ul << n); ++k) {
    PinValues v = fixed;
    for (size_t i = 0; i < n; ++i) v[vars[i]] = (k >> (n - 1 - i)) & 1ul;
    if (ok(v)) {
      *out = v;
      return true;
    }
  }
  return false;
}

PinValues sensitizeStage(const Cell &cell, const std::string &in_pin, bool in_rises,
                         const std::string &out_pin, bool out_rises, const std::string &where,
                         const std::string &when) {
  const Pin &out = outputPin(cell, out_pin, where);
  FuncExpr f = cellFunc(cell, out.function, out_pin + " function");
  FuncExpr state = cellFunc(cell, when, "when");
  auto ok = [&](const PinValues &v) {
    return (when.empty() || state.eval(v)) && f.eval(with(v, in_pin, !in_rises)) == !out_rises &&
           f.eval(with(v, in_pin, in_rises)) == out_rises;
  };
  PinValues side;
  if (!firstAssignment(inputsBut(cell, in_pin), {}, ok, &side))
    throw Error(where + ": no side inputs of " + cell.name + (when.empty() ? "" : " in state " +
                when) + " make " + out_pin + " (" + out.function + ") follow " + in_pin +
                " with edges " + edges(in_rises, out_rises) +
                "; the path names an arc the cell does not have");
  return side;
}

LaunchValues sensitizeLaunch(const Cell &cell, const std::string &clock_pin, bool clock_rises,
                             const std::string &out_pin, bool out_rises,
                             const std::string &where) {
  if (!cell.ff)
    throw Error(where + ": the path launches from " + cell.name + ", which is no flop (ff "
                "group); only flops launch a replayed path");
  const Flop &ff = *cell.ff;
  FuncExpr clk = cellFunc(cell, ff.clocked_on, "clocked_on");
  FuncExpr next = cellFunc(cell, ff.next_state, "next_state");
  FuncExpr clear = cellFunc(cell, ff.clear, "clear"), preset = cellFunc(cell, ff.preset, "preset");
  FuncExpr out = cellFunc(cell, outputPin(cell, out_pin, where).function, out_pin + " function");
  auto quiet = [&](const PinValues &v) { return !clear.eval(v) && !preset.eval(v); };
  auto edge_ok = [&](const PinValues &v) {
    return !clk.eval(with(v, clock_pin, !clock_rises)) && clk.eval(with(v, clock_pin, clock_rises));
  };
  // s0: the state that makes out_pin start at !out_rises.
  for (bool s0 : {false, true}) {
    auto state = [&](const PinValues &v, bool s) {
      return withState(with(v, clock_pin, !clock_rises), ff.state, ff.state_n, s);
    };
    auto prepares = [&](const PinValues &v) {
      return quiet(state(v, false)) && edge_ok(state(v, false)) &&
             next.eval(state(v, false)) == s0 && next.eval(state(v, true)) == s0;
    };
    auto launches = [&](const PinValues &v) {
      return quiet(state(v, s0)) && edge_ok(state(v, s0)) && next.eval(state(v, s0)) == !s0 &&
             out.eval(state(v, s0)) == !out_rises && out.eval(state(v, !s0)) == out_rises;
    };
    LaunchValues lv;
    std::vector<std::string> vars = inputsBut(cell, clock_pin);
    if (firstAssignment(vars, {}, launches, &lv.launch) &&
        firstAssignment(vars, {}, prepares, &lv.prepare))
      return lv;
  }
  throw Error(where + ": no data inputs of flop " + cell.name + " (next_state " + ff.next_state +
              ", clocked_on " + ff.clocked_on + ") launch " + out_pin + " " +
              (out_rises ? "rising" : "falling") + " on " + clock_pin + " " +
              (clock_rises ? "rising" : "falling") + "; check the path's launch edge");
}

PinValues loadTies(const Cell &cell, const std::string &pin, const std::string &where) {
  std::vector<std::string> vars = inputsBut(cell, pin);
  PinValues v;
  if (cell.ff || cell.latch) {
    std::string state = cell.ff ? cell.ff->state : cell.latch->state;
    std::string state_n = cell.ff ? cell.ff->state_n : cell.latch->state_n;
    FuncExpr clk = cellFunc(cell, cell.ff ? cell.ff->clocked_on : cell.latch->enable, "clock");
    FuncExpr clear = cellFunc(cell, cell.ff ? cell.ff->clear : cell.latch->clear, "clear");
    FuncExpr preset = cellFunc(cell, cell.ff ? cell.ff->preset : cell.latch->preset, "preset");
    auto ok = [&](const PinValues &x) {
      PinValues s = withState(x, state, state_n, false);
      return !clk.eval(s) && !clear.eval(s) && !preset.eval(s);
    };
    if (firstAssignment(vars, {{pin, false}}, ok, &v)) return v;
    throw Error(where + ": no values of " + cell.name + "'s other inputs hold it closed with clear "
                "and preset inactive; check its ff or latch group");
  }
  for (const Pin *out : cell.outputs()) {
    if (out->function.empty()) continue;
    FuncExpr f = cellFunc(cell, out->function, out->name + " function");
    auto ok = [&](const PinValues &x) {
      return f.eval(with(x, pin, false)) != f.eval(with(x, pin, true));
    };
    if (firstAssignment(vars, {{pin, false}}, ok, &v)) return v;
  }
  for (const std::string &x : vars) v[x] = false;
  v[pin] = false;
  return v;
}

PinValues captureTies(const Cell &cell, const std::string &pin, bool hold,
                      const std::string &where) {
  if (!cell.ff) return loadTies(cell, pin, where);
  const Flop &ff = *cell.ff;
  FuncExpr clk = cellFunc(cell, ff.clocked_on, "clocked_on");
  FuncExpr next = cellFunc(cell, ff.next_state, "next_state");
  FuncExpr clear = cellFunc(cell, ff.clear, "clear"), preset = cellFunc(cell, ff.preset, "preset");
  auto ok = [&](const PinValues &x) {
    PinValues s = withState(x, ff.state, ff.state_n, false);
    return clk.eval(s) == hold && !clear.eval(s) && !preset.eval(s) &&
           next.eval(with(s, pin, false)) != next.eval(with(s, pin, true));
  };
  PinValues v;
  if (firstAssignment(inputsBut(cell, pin), {{pin, false}}, ok, &v)) return v;
  return loadTies(cell, pin, where);
}

}  // namespace aproscal

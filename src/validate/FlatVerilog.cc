// Hierarchical structural Verilog: a lexer, a parser of modules (ports,
// declarations, instances, assigns) and a flattener that unites every
// module port with the net it is bound to.
#include "validate/FlatVerilog.hh"

#include <algorithm>
#include <cctype>
#include <map>
#include <set>
#include <string>
#include <utility>
#include <vector>

#include "util/Error.hh"
#include "util/Files.hh"

namespace aproscal {

namespace {

struct Tok {
  std::string text;
  int line = 0;
  char kind = 'p';  // 'i' identifier (escapes dropped), 'n' number, 'p' punctuation
};

bool identChar(char c) {
  return std::isalnum(static_cast<unsigned char>(c)) || c == '_' || c == '$';
}

// Skips white space and comments (//, /* */, attributes (* *)) from i.
void skipBlank(const std::string &s, size_t &i, int &line) {
  while (i < s.size()) {
    if (s[i] == '\n') ++line;
    if (std::isspace(static_cast<unsigned char>(s[i]))) { ++i; continue; }
    std::string close = s.compare(i, 2, "//") == 0 ? "\n" : s.compare(i, 2, "/*") == 0 ? "*/"
                        : s.compare(i, 2, "(*") == 0 ? "*)" : "";
    if (close.empty()) return;
    size_t e = s.find(close, i + 2);
    e = e == std::string::npos ? s.size() : e + (close == "\n" ? 0 : close.size());
    line += static_cast<int>(std::count(s.begin() + i, s.begin() + e, '\n'));
    i = e;
  }
}

std::vector<Tok> lex(const std::string &s) {
  std::vector<Tok> out;
  int line = 1;
  for (size_t i = 0;;) {
    skipBlank(s, i, line);
    if (i >= s.size()) return out;
    size_t b = i;
    if (s[i] == '\\') {
      while (i < s.size() && !std::isspace(static_cast<unsigned char>(s[i]))) ++i;
      out.push_back({s.substr(b + 1, i - b - 1), line, 'i'});
    } else if (std::isdigit(static_cast<unsigned char>(s[i])) || s[i] == '\'') {
      while (i < s.size() && (identChar(s[i]) || s[i] == '\'')) ++i;
      out.push_back({s.substr(b, i - b), line, 'n'});
    } else if (identChar(s[i])) {
      while (i < s.size() && identChar(s[i])) ++i;
      out.push_back({s.substr(b, i - b), line, 'i'});
    } else {
      out.push_back({std::string(1, s[i++]), line, 'p'});
    }
  }
}

// One part of an expression: a name (whole, one bit or a part select) or
// a constant's bits (most significant first).
struct ExprPart {
  std::string name;
  bool select = false;
  int left = 0, right = 0;
  std::vector<bool> constant;
  bool isConstant() const { return name.empty(); }
};
using Expr = std::vector<ExprPart>;

struct Conn {
  std::string pin;
  Expr expr;
  int line = 0;
};

struct Inst {
  std::string cell, name;
  std::vector<Conn> conns;
  int line = 0;
};

struct Module {
  std::string name;
  std::vector<std::string> ports;                     // header order
  std::map<std::string, std::string> dirs;            // port -> input, output, inout
  std::map<std::string, std::pair<int, int>> ranges;  // bus -> [left:right]
  std::vector<Inst> insts;
  std::vector<std::pair<Expr, Expr>> assigns;
};

// The bits of a sized constant ("1'b0", "4'hA", "2'd3"), most significant first.
std::vector<bool> constantBits(const std::string &t, const std::string &at) {
  size_t q = t.find('\'');
  if (q == std::string::npos || q == 0 || q + 2 > t.size())
    throw Error(at + ": constant '" + t + "' needs a width and a base (1'b0)");
  int width = std::stoi(t.substr(0, q));
  char base = static_cast<char>(std::tolower(static_cast<unsigned char>(t[q + 1])));
  int radix = base == 'b' ? 2 : base == 'h' ? 16 : base == 'd' ? 10 : 0;
  unsigned long long v = 0;
  for (char c : t.substr(q + 2)) {
    if (c == '_') continue;
    int d = std::isdigit(static_cast<unsigned char>(c)) ? c - '0'
            : std::isxdigit(static_cast<unsigned char>(c)) ? std::tolower(c) - 'a' + 10 : radix;
    if (radix == 0 || d >= radix) throw Error(at + ": cannot read constant '" + t + "'");
    v = v * radix + d;
  }
  std::vector<bool> bits;
  for (int b = width - 1; b >= 0; --b) bits.push_back(b < 64 && ((v >> b) & 1ull));
  return bits;
}

// A recursive-descent reader of the modules of a token list.
class Parser {
public:
  Parser(std::vector<Tok> toks, std::string where)
      : t_(std::move(toks)), where_(std::move(where)) {}

  // Every module, in file order.
  std::vector<Module> modules() {
    std::vector<Module> out;
    while (i_ < t_.size()) {
      if (!accept("module")) throw error("expected 'module'");
      out.push_back(module());
    }
    return out;
  }

private:
  Error error(const std::string &what) const {
    int line = t_.empty() ? 0 : t_[std::min(i_, t_.size() - 1)].line;
    return Error(where_ + ":" + std::to_string(line) + ": " + what +
                 "; only structural netlists of cells and modules are read");
  }
  const Tok &peek() const {
    if (i_ >= t_.size()) throw error("unexpected end of file");
    return t_[i_];
  }
  Tok next() {
    Tok t = peek();
    ++i_;
    return t;
  }
  bool accept(const std::string &text) {
    if (i_ >= t_.size() || t_[i_].text != text || t_[i_].kind == 'n') return false;
    ++i_;
    return true;
  }
  void expect(const std::string &text) {
    if (!accept(text)) throw error("expected '" + text + "', found '" + peek().text + "'");
  }
  std::string ident() {
    if (peek().kind != 'i') throw error("expected a name, found '" + peek().text + "'");
    return next().text;
  }
  int number() {
    if (peek().kind != 'n') throw error("expected a number, found '" + peek().text + "'");
    return std::stoi(next().text);
  }

  std::pair<int, int> range() {
    int l = number();
    expect(":");
    int r = number();
    expect("]");
    return {l, r};
  }

  // input/output/inout/wire [range] a, b, ...  (after the keyword)
  void declaration(Module &m, const std::string &kind, bool in_header) {
    accept("wire");
    bool bus = accept("[");
    std::pair<int, int> r = bus ? range() : std::pair<int, int>{0, 0};
    do {
      if (in_header && (peek().text == "input" || peek().text == "output")) return;
      std::string n = ident();
      if (bus) m.ranges[n] = r;
      if (kind != "wire") m.dirs[n] = kind;
      if (in_header) m.ports.push_back(n);
    } while (accept(","));
  }

  void header(Module &m) {
    if (!accept("(")) return;
    while (!accept(")")) {
      std::string kw = peek().text;
      if (kw == "input" || kw == "output" || kw == "inout") {
        next();
        declaration(m, kw, true);
      } else {
        m.ports.push_back(ident());
        accept(",");
      }
    }
  }

  Module module() {
    Module m;
    m.name = ident();
    if (peek().text == "#") throw error("module " + m.name + " has parameters");
    header(m);
    expect(";");
    while (!accept("endmodule")) item(m);
    return m;
  }

  void item(Module &m) {
    std::string kw = peek().text;
    if (kw == "input" || kw == "output" || kw == "inout" || kw == "wire") {
      next();
      declaration(m, kw, false);
      expect(";");
    } else if (accept("assign")) {
      Expr l = expr();
      expect("=");
      m.assigns.emplace_back(l, expr());
      expect(";");
    } else {
      m.insts.push_back(instance());
    }
  }

  ExprPart part() {
    ExprPart p;
    if (peek().kind == 'n') {
      std::string at = where_ + ":" + std::to_string(peek().line);
      p.constant = constantBits(next().text, at);
      return p;
    }
    p.name = ident();
    if (accept("[")) {
      p.select = true;
      p.left = p.right = number();
      if (accept(":")) p.right = number();
      expect("]");
    }
    return p;
  }

  Expr expr() {
    Expr e;
    if (!accept("{")) return {part()};
    do {
      Expr x = expr();
      e.insert(e.end(), x.begin(), x.end());
    } while (accept(","));
    expect("}");
    return e;
  }

  Inst instance() {
    Inst g;
    g.line = peek().line;
    g.cell = ident();
    if (peek().text == "#") throw error("instance of " + g.cell + " has parameters");
    g.name = ident();
    expect("(");
    while (!accept(")")) {
      if (!accept(".")) throw error("instance " + g.name + " connects a pin by position");
      Conn c;
      c.line = peek().line;
      c.pin = ident();
      expect("(");
      if (!accept(")")) {
        c.expr = expr();
        expect(")");
      }
      g.conns.push_back(c);
      accept(",");
    }
    expect(";");
    return g;
  }

  std::vector<Tok> t_;
  std::string where_;
  size_t i_ = 0;
};

// The bit names of a declared name, left index first ("A[15]" ... "A[0]").
std::vector<std::string> declaredBits(const Module &m, const std::string &name) {
  auto it = m.ranges.find(name);
  if (it == m.ranges.end()) return {name};
  std::vector<std::string> out;
  int l = it->second.first, r = it->second.second, step = l <= r ? 1 : -1;
  for (int b = l;; b += step) {
    out.push_back(name + "[" + std::to_string(b) + "]");
    if (b == r) break;
  }
  return out;
}

// Unites nets across the hierarchy; a net's name is that of its earliest
// member, which is the top-most (a parent's nets exist before its
// children's).
class Flattener {
public:
  Flattener(const std::vector<Module> &mods, std::string where) : where_(std::move(where)) {
    for (const Module &m : mods) mods_[m.name] = &m;
    newNet("1'b0");
    newNet("1'b1");
  }

  GateNetlist run(const Module &top) {
    std::map<std::string, int> scope;
    for (const std::string &p : top.ports)
      for (const std::string &b : declaredBits(top, p)) scope[b] = newNet(b);
    flatten(top, "", scope);
    return netlist(top);
  }

private:
  int newNet(const std::string &name) {
    parent_.push_back(static_cast<int>(parent_.size()));
    names_.push_back(name);
    return parent_.back();
  }
  int find(int a) {
    while (parent_[a] != a) a = parent_[a] = parent_[parent_[a]];
    return a;
  }
  void unite(int a, int b) {
    a = find(a), b = find(b);
    if (a != b) parent_[std::max(a, b)] = std::min(a, b);
  }

  std::vector<int> bits(const Module &m, const Expr &e, std::map<std::string, int> &scope,
                        const std::string &prefix) {
    std::vector<int> out;
    for (const ExprPart &p : e) {
      std::vector<std::string> names;
      if (p.isConstant()) {
        for (bool b : p.constant) out.push_back(b ? 1 : 0);
        continue;
      }
      if (!p.select) names = declaredBits(m, p.name);
      for (int b = p.left; p.select; b += p.left <= p.right ? 1 : -1) {
        names.push_back(p.name + "[" + std::to_string(b) + "]");
        if (b == p.right) break;
      }
      for (const std::string &n : names) {
        auto it = scope.find(n);
        out.push_back(it != scope.end() ? it->second : scope[n] = newNet(prefix + n));
      }
    }
    return out;
  }

  void flatten(const Module &m, const std::string &prefix, std::map<std::string, int> &scope) {
    for (const auto &a : m.assigns) {
      std::vector<int> l = bits(m, a.first, scope, prefix), r = bits(m, a.second, scope, prefix);
      if (l.size() != r.size()) throw error(m, "an assign's sides differ in width");
      for (size_t k = 0; k < l.size(); ++k) unite(l[k], r[k]);
    }
    for (const Inst &g : m.insts) {
      auto child = mods_.find(g.cell);
      if (child == mods_.end()) leaf(m, g, prefix, scope);
      else submodule(m, *child->second, g, prefix, scope);
    }
  }

  void leaf(const Module &m, const Inst &g, const std::string &prefix,
            std::map<std::string, int> &scope) {
    leaves_.push_back({g.cell, prefix + g.name, {}});
    for (const Conn &c : g.conns) {
      std::vector<int> b = bits(m, c.expr, scope, prefix);
      if (b.size() > 1)
        throw error(m, "pin " + c.pin + " of cell instance " + g.name + " connects " +
                           std::to_string(b.size()) + " bits");
      if (!b.empty()) leaves_.back().pins.emplace_back(c.pin, b[0]);
    }
  }

  void submodule(const Module &m, const Module &child, const Inst &g, const std::string &prefix,
                 std::map<std::string, int> &scope) {
    std::string inner = prefix + g.name + "/";
    std::map<std::string, int> bound;
    for (const Conn &c : g.conns) {
      std::vector<std::string> formal = declaredBits(child, c.pin);
      std::vector<int> actual = bits(m, c.expr, scope, prefix);
      if (!actual.empty() && actual.size() != formal.size())
        throw error(m, "instance " + g.name + " connects " + std::to_string(actual.size()) +
                           " bits to port " + c.pin + " of " + std::to_string(formal.size()));
      for (size_t k = 0; k < actual.size(); ++k) {
        bound[formal[k]] = actual[k];
        aliases_.emplace_back(inner + formal[k], actual[k]);
      }
    }
    flatten(child, inner, bound);
  }

  GateNetlist netlist(const Module &top) {
    GateNetlist n;
    n.top = top.name;
    for (const std::string &p : top.ports) {
      auto d = top.dirs.find(p);
      std::vector<std::string> *dst = d == top.dirs.end() ? nullptr
                                      : d->second == "input" ? &n.inputs
                                      : d->second == "output" ? &n.outputs : nullptr;
      if (!dst) throw error(top, "port " + p + " is neither input nor output");
      for (const std::string &b : declaredBits(top, p)) dst->push_back(b);
    }
    for (const Leaf &l : leaves_) {
      GateInstance g{l.cell, l.name, {}};
      for (const auto &p : l.pins) g.pins.emplace_back(p.first, names_[find(p.second)]);
      n.instances.push_back(g);
    }
    for (size_t k = 0; k < names_.size(); ++k)
      if (find(static_cast<int>(k)) != static_cast<int>(k))
        n.alias[names_[k]] = names_[find(static_cast<int>(k))];
    for (const auto &a : aliases_)
      if (a.first != names_[find(a.second)]) n.alias[a.first] = names_[find(a.second)];
    return n;
  }

  Error error(const Module &m, const std::string &what) const {
    return Error(where_ + ": module " + m.name + ": " + what + "; check the netlist");
  }

  struct Leaf {
    std::string cell, name;
    std::vector<std::pair<std::string, int>> pins;
  };
  std::string where_;
  std::map<std::string, const Module *> mods_;
  std::vector<int> parent_;
  std::vector<std::string> names_;
  std::vector<std::pair<std::string, int>> aliases_;
  std::vector<Leaf> leaves_;
};

}  // namespace

GateNetlist parseFlatNetlist(const std::string &text, const std::string &where,
                             const std::string &top) {
  std::vector<Module> mods = Parser(lex(text), where).modules();
  std::set<std::string> used;
  for (const Module &m : mods)
    for (const Inst &g : m.insts) used.insert(g.cell);
  for (const Module &m : mods)
    if (top.empty() ? !used.count(m.name) : m.name == top) return Flattener(mods, where).run(m);
  throw Error(where + ": no module " + (top.empty() ? "that no other instantiates" : top) +
              "; name the design's top module");
}

GateNetlist readFlatNetlist(const std::string &path, const std::string &top) {
  if (!fileExists(path))
    throw Error("Verilog netlist " + path + " does not exist; give the routed design's netlist");
  return parseFlatNetlist(readFile(path), path, top);
}

}  // namespace aproscal

#include "liberty/FuncExpr.hh"

#include <algorithm>
#include <cctype>

#include "util/Error.hh"

namespace aproscal {

// Recursive descent, lowest precedence first: | + ; ^ ; & and juxtaposition;
// prefix ! and postfix '.
class FuncExprParser {
public:
  using NodeP = std::shared_ptr<FuncExpr::Node>;
  FuncExprParser(const std::string &t, const std::string &w) : t_(t), where_(w) {}

  NodeP parseAll() {
    NodeP n = orExpr();
    space();
    if (p_ != t_.size()) fail("unexpected '" + std::string(1, t_[p_]) + "'");
    return n;
  }

private:
  [[noreturn]] void fail(const std::string &what) {
    throw Error(where_ + ": function '" + t_ + "' at position " +
                std::to_string(p_) + ": " + what);
  }
  void space() {
    while (p_ < t_.size() && std::isspace(static_cast<unsigned char>(t_[p_]))) ++p_;
  }
  static NodeP make(FuncExpr::Op op, NodeP a, NodeP b) {
    auto n = std::make_shared<FuncExpr::Node>();
    n->op = op;
    n->a = std::move(a);
    n->b = std::move(b);
    return n;
  }
  NodeP orExpr() {
    NodeP l = xorExpr();
    while (true) {
      space();
      if (p_ < t_.size() && (t_[p_] == '|' || t_[p_] == '+')) {
        ++p_;
        l = make(FuncExpr::Op::Or, l, xorExpr());
      } else {
        return l;
      }
    }
  }
  NodeP xorExpr() {
    NodeP l = andExpr();
    while (true) {
      space();
      if (p_ < t_.size() && t_[p_] == '^') {
        ++p_;
        l = make(FuncExpr::Op::Xor, l, andExpr());
      } else {
        return l;
      }
    }
  }
  bool startsUnary() {
    space();
    if (p_ >= t_.size()) return false;
    char c = t_[p_];
    return c == '!' || c == '(' || std::isalnum(static_cast<unsigned char>(c)) || c == '_';
  }
  NodeP andExpr() {
    NodeP l = unary();
    while (true) {
      space();
      if (p_ < t_.size() && (t_[p_] == '&' || t_[p_] == '*')) {
        ++p_;
        l = make(FuncExpr::Op::And, l, unary());
      } else if (startsUnary()) {
        l = make(FuncExpr::Op::And, l, unary());
      } else {
        return l;
      }
    }
  }
  NodeP unary() {
    space();
    if (p_ < t_.size() && t_[p_] == '!') {
      ++p_;
      return postfix(make(FuncExpr::Op::Not, unary(), nullptr));
    }
    return postfix(primary());
  }
  NodeP postfix(NodeP n) {
    space();
    while (p_ < t_.size() && t_[p_] == '\'') {
      ++p_;
      n = make(FuncExpr::Op::Not, n, nullptr);
      space();
    }
    return n;
  }
  NodeP primary() {
    space();
    if (p_ >= t_.size()) fail("expression ends early");
    if (t_[p_] == '(') {
      ++p_;
      NodeP n = orExpr();
      space();
      if (p_ >= t_.size() || t_[p_] != ')') fail("expected ')'");
      ++p_;
      return n;
    }
    size_t start = p_;
    while (p_ < t_.size() &&
           (std::isalnum(static_cast<unsigned char>(t_[p_])) || t_[p_] == '_' ||
            t_[p_] == '[' || t_[p_] == ']'))
      ++p_;
    if (p_ == start) fail("expected a pin name");
    std::string word = t_.substr(start, p_ - start);
    auto n = std::make_shared<FuncExpr::Node>();
    if (word == "0" || word == "1") {
      n->op = FuncExpr::Op::Const;
      n->value = word == "1";
    } else {
      n->op = FuncExpr::Op::Var;
      n->name = word;
    }
    return n;
  }

  const std::string &t_;
  std::string where_;
  size_t p_ = 0;
};

FuncExpr FuncExpr::parse(const std::string &text, const std::string &where) {
  FuncExpr e;
  FuncExprParser p(text, where);
  e.root_ = p.parseAll();
  return e;
}

void FuncExpr::collect(const Node &n, std::vector<std::string> &out) {
  if (n.op == Op::Var) {
    if (std::find(out.begin(), out.end(), n.name) == out.end()) out.push_back(n.name);
    return;
  }
  if (n.a) collect(*n.a, out);
  if (n.b) collect(*n.b, out);
}

std::vector<std::string> FuncExpr::variables() const {
  std::vector<std::string> out;
  if (root_) collect(*root_, out);
  return out;
}

bool FuncExpr::evalNode(const Node &n, const std::map<std::string, bool> &values) {
  switch (n.op) {
    case Op::Const: return n.value;
    case Op::Var: {
      auto it = values.find(n.name);
      if (it == values.end())
        throw Error("function variable '" + n.name + "' has no value");
      return it->second;
    }
    case Op::Not: return !evalNode(*n.a, values);
    case Op::And: return evalNode(*n.a, values) && evalNode(*n.b, values);
    case Op::Or: return evalNode(*n.a, values) || evalNode(*n.b, values);
    case Op::Xor: return evalNode(*n.a, values) != evalNode(*n.b, values);
  }
  return false;
}

bool FuncExpr::eval(const std::map<std::string, bool> &values) const {
  return evalNode(*root_, values);
}

bool sameWhen(const std::string &a, const std::string &b) {
  if (a.empty() || b.empty()) return a.empty() && b.empty();
  FuncExpr fa = FuncExpr::parse(a, "when"), fb = FuncExpr::parse(b, "when");
  std::vector<std::string> vars = fa.variables();
  for (const std::string &v : fb.variables())
    if (std::find(vars.begin(), vars.end(), v) == vars.end()) vars.push_back(v);
  for (size_t bits = 0; bits < (size_t{1} << vars.size()); ++bits) {
    std::map<std::string, bool> s;
    for (size_t i = 0; i < vars.size(); ++i) s[vars[i]] = (bits >> i) & 1;
    if (fa.eval(s) != fb.eval(s)) return false;
  }
  return true;
}

std::string whenString(const std::vector<std::string> &pins,
                       const std::map<std::string, bool> &values) {
  std::string s;
  for (const std::string &p : pins) {
    auto it = values.find(p);
    if (it == values.end()) continue;
    if (!s.empty()) s += "&";
    s += (it->second ? "" : "!") + p;
  }
  return s;
}

}  // namespace aproscal

// Liberty Boolean expressions (function and when strings): parse, list the
// variables, evaluate under an assignment.
#pragma once

#include <map>
#include <memory>
#include <string>
#include <vector>

namespace aproscal {

class FuncExpr {
public:
  enum class Op { Var, Const, Not, And, Or, Xor };

  // Parses "(!SLEEP&A)", "(A) | (!SLEEP_B)", "A B" (implicit AND), "A'",
  // "A+B", "A^B", "1", "0". Throws aproscal::Error naming `where` and the
  // offending position.
  static FuncExpr parse(const std::string &text, const std::string &where);

  // Variables in first-seen order.
  std::vector<std::string> variables() const;
  // Throws if a variable has no value.
  bool eval(const std::map<std::string, bool> &values) const;

private:
  struct Node {
    Op op;
    std::string name;
    bool value = false;
    std::shared_ptr<Node> a, b;
  };
  std::shared_ptr<Node> root_;
  friend class FuncExprParser;
  static bool evalNode(const Node &n, const std::map<std::string, bool> &values);
  static void collect(const Node &n, std::vector<std::string> &out);
};

// Whether two `when` conditions are the same Boolean function (over the
// union of their variables); an empty condition equals only an empty one.
bool sameWhen(const std::string &a, const std::string &b);

// "!D&SLEEP_B&Q" for an assignment, in the given pin order.
std::string whenString(const std::vector<std::string> &pins,
                       const std::map<std::string, bool> &values);

}  // namespace aproscal

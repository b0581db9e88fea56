// Syntax tree of a Liberty file: groups, simple attributes and complex
// attributes, each with the line it came from.
#pragma once

#include <memory>
#include <string>
#include <vector>

namespace aproscal {

// `name : value ;`
struct LibAttr {
  std::string name;
  std::string value;  // quotes removed
  int line = 0;
};

// `name(arg, arg, ...) ;`
struct LibComplexAttr {
  std::string name;
  std::vector<std::string> args;  // quotes removed
  int line = 0;
};

// `type(arg, ...) { ... }`
struct LibGroup {
  std::string type;
  std::vector<std::string> args;
  std::vector<LibAttr> attrs;
  std::vector<LibComplexAttr> complex_attrs;
  std::vector<std::unique_ptr<LibGroup>> groups;
  int line = 0;

  // First simple attribute with this name, or nullptr.
  const LibAttr *attr(const std::string &name) const;
  // Value of a simple attribute, or `fallback` when absent.
  std::string attrValue(const std::string &name,
                        const std::string &fallback = "") const;
  // First complex attribute with this name, or nullptr.
  const LibComplexAttr *complexAttr(const std::string &name) const;
  // Child groups of a type, in file order.
  std::vector<const LibGroup *> children(const std::string &type) const;
  // First argument, or "" when there is none.
  std::string name() const { return args.empty() ? "" : args.front(); }
};

// Parses Liberty text. Throws aproscal::Error naming file, line and what was
// expected when the text is malformed.
std::unique_ptr<LibGroup> parseLiberty(const std::string &text,
                                       const std::string &file_name);

// Reads and parses a file.
std::unique_ptr<LibGroup> parseLibertyFile(const std::string &path);

// Splits a Liberty number list such as "0.01, 0.02" into doubles. Throws on a
// token that is not a number, naming `where`.
std::vector<double> parseNumberList(const std::string &text,
                                    const std::string &where);

}  // namespace aproscal

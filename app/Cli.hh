// Command-line option parsing for the aproscal subcommands.
#pragma once

#include <map>
#include <string>
#include <vector>

namespace aproscal {

class Args {
public:
  // Parses "--name value" and "--flag" after the subcommand. `flags` lists
  // the options that take no value. Throws aproscal::Error on an unknown
  // option (naming it and the subcommand's usage).
  Args(int argc, char **argv, int first, const std::vector<std::string> &known,
       const std::vector<std::string> &flags, const std::string &usage);

  bool has(const std::string &name) const { return values_.count(name) > 0; }
  std::string get(const std::string &name, const std::string &fallback = "") const;
  // Throws naming the option and the usage when absent.
  std::string require(const std::string &name) const;
  double number(const std::string &name, double fallback) const;
  int integer(const std::string &name, int fallback) const;

private:
  std::map<std::string, std::string> values_;
  std::string usage_;
};

// The --work directory of a run: decks, logs and raw results go there and
// never into git, so it must lie under out/ or a build*/ directory. Returns
// `work_dir`; throws otherwise.
std::string checkedWorkDir(const std::string &work_dir);

// "a,b,,c" -> {"a", "b", "c"}: an option's comma list, empty items dropped.
std::vector<std::string> splitList(const std::string &text);

}  // namespace aproscal

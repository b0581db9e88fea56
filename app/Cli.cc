#include "Cli.hh"

#include <algorithm>

#include "util/Error.hh"
#include "util/Files.hh"
#include "util/Text.hh"

namespace aproscal {

Args::Args(int argc, char **argv, int first, const std::vector<std::string> &known,
           const std::vector<std::string> &flags, const std::string &usage)
    : usage_(usage) {
  for (int i = first; i < argc; ++i) {
    std::string a = argv[i];
    if (a.rfind("--", 0) != 0)
      throw Error("unexpected argument '" + a + "'\nusage: " + usage_);
    std::string name = a.substr(2);
    bool is_flag = std::find(flags.begin(), flags.end(), name) != flags.end();
    if (!is_flag && std::find(known.begin(), known.end(), name) == known.end())
      throw Error("unknown option '" + a + "'\nusage: " + usage_);
    if (is_flag) {
      values_[name] = "1";
    } else {
      if (i + 1 >= argc) throw Error("option '" + a + "' needs a value\nusage: " + usage_);
      values_[name] = argv[++i];
    }
  }
}

std::string Args::get(const std::string &name, const std::string &fallback) const {
  auto it = values_.find(name);
  return it == values_.end() ? fallback : it->second;
}

std::string Args::require(const std::string &name) const {
  auto it = values_.find(name);
  if (it == values_.end()) throw Error("option --" + name + " is required\nusage: " + usage_);
  return it->second;
}

double Args::number(const std::string &name, double fallback) const {
  auto it = values_.find(name);
  if (it == values_.end()) return fallback;
  double v = 0.0;
  if (!wholeNumber(it->second, &v))
    throw Error("option --" + name + " needs a number, not '" + it->second + "'");
  return v;
}

int Args::integer(const std::string &name, int fallback) const {
  return static_cast<int>(number(name, fallback));
}

std::vector<std::string> splitList(const std::string &text) {
  std::vector<std::string> out;
  std::string cur;
  for (char c : text + ",") {
    if (c != ',') {
      cur += c;
      continue;
    }
    if (!cur.empty()) out.push_back(cur);
    cur.clear();
  }
  return out;
}

std::string checkedWorkDir(const std::string &w) {
  std::string abs = absolutePath(w);
  bool under_out = abs.find("/out/") != std::string::npos ||
                   (abs.size() >= 4 && abs.compare(abs.size() - 4, 4, "/out") == 0);
  bool under_build = abs.find("/build") != std::string::npos;
  if (!under_out && !under_build)
    throw Error("--work " + w + " is outside out/ and build*/; runs write decks and logs there, "
                "which must stay out of git: give a directory under out/");
  return w;
}

}  // namespace aproscal

// A SPICE deck template from decks/*.sp, filled with values.
//
// Template syntax, all inside ordinary SPICE text:
//   {{key}}                 replaced by the value of `key`
//   *@for x in key          repeats the lines up to the matching `*@end` once
//   ...{{x.field}}...       per record of the list `key`
//   *@end
// Both directive lines are SPICE comments, so a template stays a readable
// deck; Tcl templates (tcl/*.tcl) write them `#@for` and `#@end`. Every
// key of the template must be given and every given key used; a deck that
// runs a transient takes `step_cap` (spice/StepCap.hh).
#pragma once

#include <map>
#include <string>
#include <vector>

namespace aproscal {

using DeckRecord = std::map<std::string, std::string>;

struct DeckValues {
  std::map<std::string, std::string> scalars;
  std::map<std::string, std::vector<DeckRecord>> lists;

  DeckValues &set(const std::string &key, const std::string &value);
  DeckValues &set(const std::string &key, double value);
  DeckValues &setList(const std::string &key, std::vector<DeckRecord> records);
};

// Formats a number for a deck (%.9g): full precision, no unit suffix.
std::string spiceNumber(double v);
// Space-separated numbers.
std::string spiceList(const std::vector<double> &v);

class DeckTemplate {
public:
  // Reads `<decks_dir>/<name>`. Throws if missing.
  DeckTemplate(const std::string &decks_dir, const std::string &name);
  // From text (tests).
  static DeckTemplate fromText(const std::string &name, const std::string &text);

  // Filled deck text. Throws aproscal::Error naming the deck and the key on
  // an unfilled or unused key, or an unbalanced *@for.
  std::string fill(const DeckValues &values) const;
  const std::string &name() const { return name_; }

private:
  DeckTemplate() = default;
  std::string name_;
  std::string text_;
};

}  // namespace aproscal

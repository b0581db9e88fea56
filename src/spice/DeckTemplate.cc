// Deck templates: reading decks/*.sp and filling their {{key}} values and
// *@for lists.
#include "spice/DeckTemplate.hh"

#include <cstdio>
#include <set>
#include <sstream>

#include "util/Error.hh"
#include "util/Files.hh"

namespace aproscal {

DeckValues &DeckValues::set(const std::string &key, const std::string &value) {
  scalars[key] = value;
  return *this;
}

DeckValues &DeckValues::set(const std::string &key, double value) {
  scalars[key] = spiceNumber(value);
  return *this;
}

DeckValues &DeckValues::setList(const std::string &key, std::vector<DeckRecord> r) {
  lists[key] = std::move(r);
  return *this;
}

std::string spiceNumber(double v) {
  char buf[40];
  std::snprintf(buf, sizeof buf, "%.9g", v);
  return buf;
}

std::string spiceList(const std::vector<double> &v) {
  std::string s;
  for (double x : v) s += (s.empty() ? "" : " ") + spiceNumber(x);
  return s;
}

DeckTemplate::DeckTemplate(const std::string &decks_dir, const std::string &name)
    : name_(name), text_(readFile(decks_dir + "/" + name)) {}

DeckTemplate DeckTemplate::fromText(const std::string &name, const std::string &text) {
  DeckTemplate t;
  t.name_ = name;
  t.text_ = text;
  return t;
}

namespace {

class Filler {
public:
  Filler(const std::string &deck, const DeckValues &v) : deck_(deck), v_(v) {}

  std::string run(const std::string &text) {
    std::vector<std::string> lines;
    std::istringstream in(text);
    for (std::string l; std::getline(in, l);) lines.push_back(l);
    std::string out;
    size_t i = 0;
    expand(lines, i, lines.size(), out);
    if (i < lines.size()) fail("line " + std::to_string(i + 1) + ": *@end without *@for");
    for (const auto &s : v_.scalars)
      if (!used_.count(s.first))
        fail("value '" + s.first + "' is given but the deck never uses it");
    for (const auto &s : v_.lists)
      if (!used_.count(s.first)) fail("list '" + s.first + "' is given but the deck never uses it");
    return out;
  }

private:
  [[noreturn]] void fail(const std::string &what) const {
    throw Error("deck template " + deck_ + ": " + what +
                "; fix the template or the code that fills it");
  }

  // "*@for" in SPICE, "#@for" in Tcl: both are comments in their language.
  static bool directive(const std::string &l, const char *word) {
    return (l.rfind(word, 0) == 0) ||
           (word[0] == '*' && l.size() > 1 && l[0] == '#' && l.rfind(word + 1, 1) == 1);
  }

  // Expands lines [i, end) into out; stops at a matching *@end.
  void expand(const std::vector<std::string> &lines, size_t &i, size_t end,
              std::string &out) {
    while (i < end) {
      const std::string &l = lines[i];
      if (directive(l, "*@end")) return;
      if (directive(l, "*@for ")) {
        std::istringstream ws(l.substr(6));  // after "*@for " or "#@for "
        std::string x, in, key;
        ws >> x >> in >> key;
        if (in != "in" || key.empty()) fail("malformed line '" + l + "'");
        auto it = v_.lists.find(key);
        if (it == v_.lists.end()) fail("list '" + key + "' is not given");
        used_.insert(key);
        size_t body = i + 1;
        size_t stop = body;
        skipBody(lines, stop, end);
        if (stop >= end) fail("'*@for " + x + "' has no matching *@end");
        for (const DeckRecord &r : it->second) {
          scopes_.emplace_back(x, &r);
          size_t k = body;
          expand(lines, k, stop, out);
          scopes_.pop_back();
        }
        i = stop + 1;
        continue;
      }
      out += substitute(l) + "\n";
      ++i;
    }
  }

  void skipBody(const std::vector<std::string> &lines, size_t &i, size_t end) {
    int depth = 0;
    for (; i < end; ++i) {
      if (directive(lines[i], "*@for ")) ++depth;
      else if (directive(lines[i], "*@end") && depth-- == 0) return;
    }
  }

  std::string substitute(const std::string &l) {
    std::string out;
    size_t p = 0;
    while (true) {
      size_t a = l.find("{{", p);
      if (a == std::string::npos) break;
      size_t b = l.find("}}", a);
      if (b == std::string::npos) fail("unclosed '{{' in line '" + l + "'");
      out += l.substr(p, a - p);
      std::string key = l.substr(a + 2, b - a - 2);
      out += lookup(key);
      p = b + 2;
    }
    return out + l.substr(p);
  }

  std::string lookup(const std::string &key) {
    for (auto s = scopes_.rbegin(); s != scopes_.rend(); ++s) {
      if (key.rfind(s->first + ".", 0) != 0) continue;
      auto it = s->second->find(key.substr(s->first.size() + 1));
      if (it == s->second->end()) fail("record field '" + key + "' is not given");
      return it->second;
    }
    auto it = v_.scalars.find(key);
    if (it == v_.scalars.end()) fail("value '" + key + "' is not given");
    used_.insert(key);
    return it->second;
  }

  std::string deck_;
  const DeckValues &v_;
  std::set<std::string> used_;
  std::vector<std::pair<std::string, const DeckRecord *>> scopes_;
};

}  // namespace

std::string DeckTemplate::fill(const DeckValues &values) const {
  return Filler(name_, values).run(text_);
}

}  // namespace aproscal

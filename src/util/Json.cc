#include "util/Json.hh"

#include <cmath>
#include <cstdio>
#include <cstdlib>

#include "util/Error.hh"
#include "util/Files.hh"

namespace aproscal {

Json Json::array() {
  Json j;
  j.kind_ = Kind::Array;
  return j;
}

Json Json::object() {
  Json j;
  j.kind_ = Kind::Object;
  return j;
}

Json &Json::set(const std::string &key, Json value) {
  for (auto &m : obj_)
    if (m.first == key) {
      m.second = std::move(value);
      return *this;
    }
  obj_.emplace_back(key, std::move(value));
  return *this;
}

Json &Json::push(Json value) {
  arr_.push_back(std::move(value));
  return *this;
}

bool Json::has(const std::string &key) const {
  for (const auto &m : obj_)
    if (m.first == key) return true;
  return false;
}

const Json &Json::operator[](const std::string &key) const {
  for (const auto &m : obj_)
    if (m.first == key) return m.second;
  throw Error("JSON object has no key '" + key + "'");
}

const Json &Json::operator[](size_t i) const { return arr_.at(i); }
size_t Json::size() const { return kind_ == Kind::Array ? arr_.size() : obj_.size(); }
double Json::number() const {
  if (kind_ != Kind::Number) throw Error("JSON value is not a number");
  return num_;
}
bool Json::boolean() const {
  if (kind_ != Kind::Bool) throw Error("JSON value is not a boolean");
  return bool_;
}
const std::string &Json::str() const {
  if (kind_ != Kind::String) throw Error("JSON value is not a string");
  return str_;
}

namespace {

std::string escape(const std::string &s) {
  std::string out = "\"";
  for (char c : s) {
    switch (c) {
      case '"': out += "\\\""; break;
      case '\\': out += "\\\\"; break;
      case '\n': out += "\\n"; break;
      case '\t': out += "\\t"; break;
      default:
        if (static_cast<unsigned char>(c) < 0x20) {
          char buf[8];
          std::snprintf(buf, sizeof buf, "\\u%04x", c);
          out += buf;
        } else {
          out += c;
        }
    }
  }
  return out + "\"";
}

class JsonParser {
public:
  JsonParser(const std::string &t, const std::string &w) : t_(t), where_(w) {}

  Json value() {
    space();
    if (p_ >= t_.size()) fail("unexpected end");
    char c = t_[p_];
    if (c == '{') return object();
    if (c == '[') return array();
    if (c == '"') return Json(string());
    if (t_.compare(p_, 4, "true") == 0) { p_ += 4; return Json(true); }
    if (t_.compare(p_, 5, "false") == 0) { p_ += 5; return Json(false); }
    if (t_.compare(p_, 4, "null") == 0) { p_ += 4; return Json(); }
    char *end = nullptr;
    double d = std::strtod(t_.c_str() + p_, &end);
    if (end == t_.c_str() + p_) fail("expected a value");
    p_ = static_cast<size_t>(end - t_.c_str());
    return Json(d);
  }

  void finish() {
    space();
    if (p_ != t_.size()) fail("text after the value");
  }

private:
  [[noreturn]] void fail(const std::string &what) {
    throw Error(where_ + ": malformed JSON at offset " + std::to_string(p_) +
                ": " + what + "; regenerate the file");
  }
  void space() {
    while (p_ < t_.size() && std::isspace(static_cast<unsigned char>(t_[p_]))) ++p_;
  }
  void expect(char c) {
    space();
    if (p_ >= t_.size() || t_[p_] != c) fail(std::string("expected '") + c + "'");
    ++p_;
  }
  std::string string() {
    expect('"');
    std::string out;
    while (p_ < t_.size() && t_[p_] != '"') {
      char c = t_[p_++];
      if (c == '\\' && p_ < t_.size()) {
        char e = t_[p_++];
        if (e == 'n') out += '\n';
        else if (e == 't') out += '\t';
        else if (e == 'u') { out += '?'; p_ += 4; }
        else out += e;
      } else {
        out += c;
      }
    }
    expect('"');
    return out;
  }
  Json object() {
    Json j = Json::object();
    expect('{');
    space();
    if (p_ < t_.size() && t_[p_] == '}') { ++p_; return j; }
    while (true) {
      space();
      std::string k = string();
      expect(':');
      j.set(k, value());
      space();
      if (p_ < t_.size() && t_[p_] == ',') { ++p_; continue; }
      expect('}');
      return j;
    }
  }
  Json array() {
    Json j = Json::array();
    expect('[');
    space();
    if (p_ < t_.size() && t_[p_] == ']') { ++p_; return j; }
    while (true) {
      j.push(value());
      space();
      if (p_ < t_.size() && t_[p_] == ',') { ++p_; continue; }
      expect(']');
      return j;
    }
  }

  const std::string &t_;
  std::string where_;
  size_t p_ = 0;
};

}  // namespace

std::string Json::dump(int indent) const {
  std::string pad(static_cast<size_t>(indent + 1) * 2, ' ');
  std::string close(static_cast<size_t>(indent) * 2, ' ');
  switch (kind_) {
    case Kind::Null: return "null";
    case Kind::Bool: return bool_ ? "true" : "false";
    case Kind::Number: {
      if (!std::isfinite(num_)) return "null";
      char buf[40];
      std::snprintf(buf, sizeof buf, "%.10g", num_);
      return buf;
    }
    case Kind::String: return escape(str_);
    case Kind::Array: {
      if (arr_.empty()) return "[]";
      std::string s = "[\n";
      for (size_t i = 0; i < arr_.size(); ++i)
        s += pad + arr_[i].dump(indent + 1) + (i + 1 < arr_.size() ? ",\n" : "\n");
      return s + close + "]";
    }
    case Kind::Object: {
      if (obj_.empty()) return "{}";
      std::string s = "{\n";
      for (size_t i = 0; i < obj_.size(); ++i)
        s += pad + escape(obj_[i].first) + ": " + obj_[i].second.dump(indent + 1) +
             (i + 1 < obj_.size() ? ",\n" : "\n");
      return s + close + "}";
    }
  }
  return "null";
}

Json Json::parse(const std::string &text, const std::string &where) {
  JsonParser p(text, where);
  Json j = p.value();
  p.finish();
  return j;
}

void writeJsonFile(const std::string &path, const Json &value) {
  writeFileAtomic(path, value.dump() + "\n");
}

Json readJsonFile(const std::string &path) { return Json::parse(readFile(path), path); }

}  // namespace aproscal

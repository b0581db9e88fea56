// A small JSON value: what the reports write and what `study` reads back.
#pragma once

#include <map>
#include <memory>
#include <string>
#include <utility>
#include <vector>

namespace aproscal {

class Json {
public:
  enum class Kind { Null, Bool, Number, String, Array, Object };

  Json() = default;
  Json(bool b) : kind_(Kind::Bool), bool_(b) {}
  Json(double d) : kind_(Kind::Number), num_(d) {}
  Json(int i) : kind_(Kind::Number), num_(i) {}
  Json(long i) : kind_(Kind::Number), num_(static_cast<double>(i)) {}
  Json(unsigned long i) : kind_(Kind::Number), num_(static_cast<double>(i)) {}
  Json(const char *s) : kind_(Kind::String), str_(s) {}
  Json(std::string s) : kind_(Kind::String), str_(std::move(s)) {}

  static Json array();
  static Json object();

  Kind kind() const { return kind_; }
  // Object: sets a member, keeping insertion order. Returns *this.
  Json &set(const std::string &key, Json value);
  // Array: appends.
  Json &push(Json value);

  bool has(const std::string &key) const;
  const Json &operator[](const std::string &key) const;  // throws if absent
  const Json &operator[](size_t i) const;
  size_t size() const;
  double number() const;
  bool boolean() const;
  const std::string &str() const;
  const std::vector<std::pair<std::string, Json>> &members() const { return obj_; }

  // Pretty text, two-space indent. Non-finite numbers are written as null.
  std::string dump(int indent = 0) const;
  // Throws aproscal::Error naming `where` and the offset on malformed text.
  static Json parse(const std::string &text, const std::string &where);

private:
  Kind kind_ = Kind::Null;
  bool bool_ = false;
  double num_ = 0.0;
  std::string str_;
  std::vector<Json> arr_;
  std::vector<std::pair<std::string, Json>> obj_;
};

// Writes `value` to `path` atomically.
void writeJsonFile(const std::string &path, const Json &value);
Json readJsonFile(const std::string &path);

}  // namespace aproscal

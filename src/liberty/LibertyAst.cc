#include "liberty/LibertyAst.hh"

#include <cctype>
#include <cstdlib>
#include <fstream>
#include <sstream>

#include "util/Error.hh"

namespace aproscal {

const LibAttr *LibGroup::attr(const std::string &attr_name) const {
  for (const LibAttr &a : attrs)
    if (a.name == attr_name) return &a;
  return nullptr;
}

std::string LibGroup::attrValue(const std::string &attr_name,
                                const std::string &fallback) const {
  const LibAttr *a = attr(attr_name);
  return a ? a->value : fallback;
}

const LibComplexAttr *LibGroup::complexAttr(const std::string &attr_name) const {
  for (const LibComplexAttr &a : complex_attrs)
    if (a.name == attr_name) return &a;
  return nullptr;
}

std::vector<const LibGroup *> LibGroup::children(const std::string &t) const {
  std::vector<const LibGroup *> out;
  for (const auto &g : groups)
    if (g->type == t) out.push_back(g.get());
  return out;
}

namespace {

enum class Tok { Word, String, LParen, RParen, LBrace, RBrace, Colon, Semi,
                 Comma, End };

struct Token {
  Tok kind;
  std::string text;
  int line;
};

class Lexer {
public:
  Lexer(const std::string &text, const std::string &file)
      : text_(text), file_(file) {}

  Token next() {
    skipSpace();
    if (pos_ >= text_.size()) return {Tok::End, "", line_};
    char c = text_[pos_];
    int line = line_;
    switch (c) {
      case '(': ++pos_; return {Tok::LParen, "(", line};
      case ')': ++pos_; return {Tok::RParen, ")", line};
      case '{': ++pos_; return {Tok::LBrace, "{", line};
      case '}': ++pos_; return {Tok::RBrace, "}", line};
      case ':': ++pos_; return {Tok::Colon, ":", line};
      case ';': ++pos_; return {Tok::Semi, ";", line};
      case ',': ++pos_; return {Tok::Comma, ",", line};
      case '"': return quoted();
      default: return word();
    }
  }

  [[noreturn]] void fail(int line, const std::string &what) const {
    throw Error(file_ + ":" + std::to_string(line) + ": malformed Liberty: " +
                what + "; check the file or regenerate it");
  }

private:
  void skipSpace() {
    while (pos_ < text_.size()) {
      char c = text_[pos_];
      if (c == '\n') {
        ++line_;
        ++pos_;
      } else if (c == '\\' && pos_ + 1 < text_.size() &&
                 (text_[pos_ + 1] == '\n' || text_[pos_ + 1] == '\r')) {
        ++pos_;  // line continuation
      } else if (std::isspace(static_cast<unsigned char>(c))) {
        ++pos_;
      } else if (c == '/' && pos_ + 1 < text_.size() && text_[pos_ + 1] == '*') {
        int start = line_;
        size_t end = text_.find("*/", pos_ + 2);
        if (end == std::string::npos) fail(start, "comment never closed");
        for (size_t i = pos_; i < end; ++i)
          if (text_[i] == '\n') ++line_;
        pos_ = end + 2;
      } else if (c == '/' && pos_ + 1 < text_.size() && text_[pos_ + 1] == '/') {
        while (pos_ < text_.size() && text_[pos_] != '\n') ++pos_;
      } else {
        break;
      }
    }
  }

  Token quoted() {
    int line = line_;
    std::string out;
    ++pos_;
    while (pos_ < text_.size() && text_[pos_] != '"') {
      char c = text_[pos_];
      if (c == '\\' && pos_ + 1 < text_.size() && text_[pos_ + 1] == '\n') {
        pos_ += 2;
        ++line_;
        continue;
      }
      if (c == '\n') ++line_;
      out += c;
      ++pos_;
    }
    if (pos_ >= text_.size()) fail(line, "string never closed");
    ++pos_;
    return {Tok::String, out, line};
  }

  Token word() {
    int line = line_;
    size_t start = pos_;
    while (pos_ < text_.size()) {
      char c = text_[pos_];
      if (std::isspace(static_cast<unsigned char>(c)) || c == '(' ||
          c == ')' || c == '{' || c == '}' || c == ':' || c == ';' ||
          c == ',' || c == '"')
        break;
      if (c == '\\' && pos_ + 1 < text_.size() && text_[pos_ + 1] == '\n')
        break;
      ++pos_;
    }
    if (pos_ == start)
      fail(line, std::string("unexpected character '") + text_[pos_] + "'");
    return {Tok::Word, text_.substr(start, pos_ - start), line};
  }

  const std::string &text_;
  std::string file_;
  size_t pos_ = 0;
  int line_ = 1;
};

class Parser {
public:
  Parser(const std::string &text, const std::string &file) : lex_(text, file) {
    advance();
  }

  std::unique_ptr<LibGroup> parseTop() {
    if (tok_.kind != Tok::Word)
      lex_.fail(tok_.line, "expected 'library (name) {' at the top");
    auto top = parseStatementAsGroup();
    if (!top) lex_.fail(tok_.line, "expected a library group at the top");
    if (tok_.kind != Tok::End)
      lex_.fail(tok_.line, "expected end of file after the library group");
    return top;
  }

private:
  void advance() { tok_ = lex_.next(); }

  void expect(Tok kind, const char *what) {
    if (tok_.kind != kind)
      lex_.fail(tok_.line, std::string("expected ") + what + ", found '" +
                               tok_.text + "'");
    advance();
  }

  std::unique_ptr<LibGroup> parseStatementAsGroup() {
    std::string name = tok_.text;
    int line = tok_.line;
    advance();
    if (tok_.kind != Tok::LParen)
      lex_.fail(line, "expected '(' after group name '" + name + "'");
    auto g = std::make_unique<LibGroup>();
    g->type = name;
    g->line = line;
    g->args = parseArgs();
    if (tok_.kind != Tok::LBrace)
      lex_.fail(tok_.line, "expected '{' to open group '" + name + "'");
    advance();
    parseBody(*g);
    return g;
  }

  std::vector<std::string> parseArgs() {
    std::vector<std::string> args;
    expect(Tok::LParen, "'('");
    std::string cur;
    bool have = false;
    while (tok_.kind != Tok::RParen) {
      if (tok_.kind == Tok::End) lex_.fail(tok_.line, "expected ')'");
      if (tok_.kind == Tok::Comma) {
        args.push_back(cur);
        cur.clear();
        have = false;
      } else if (tok_.kind == Tok::Word || tok_.kind == Tok::String) {
        if (have) cur += " ";
        cur += tok_.text;
        have = true;
      } else {
        lex_.fail(tok_.line, "unexpected '" + tok_.text + "' in arguments");
      }
      advance();
    }
    if (have || !args.empty()) args.push_back(cur);
    advance();
    return args;
  }

  void parseBody(LibGroup &g) {
    while (tok_.kind != Tok::RBrace) {
      if (tok_.kind == Tok::End)
        lex_.fail(g.line, "group '" + g.type + "' opened here is never closed");
      if (tok_.kind != Tok::Word)
        lex_.fail(tok_.line, "expected an attribute or group name, found '" +
                                 tok_.text + "'");
      std::string name = tok_.text;
      int line = tok_.line;
      advance();
      if (tok_.kind == Tok::Colon) {
        advance();
        std::string value;
        while (tok_.kind == Tok::Word || tok_.kind == Tok::String) {
          if (!value.empty()) value += " ";
          value += tok_.text;
          advance();
        }
        if (value.empty())
          lex_.fail(line, "expected a value after '" + name + " :'");
        if (tok_.kind == Tok::Semi) advance();
        else if (tok_.kind != Tok::RBrace && tok_.kind != Tok::Word)
          lex_.fail(tok_.line, "expected ';' after '" + name + "'");
        g.attrs.push_back({name, value, line});
      } else if (tok_.kind == Tok::LParen) {
        std::vector<std::string> args = parseArgs();
        if (tok_.kind == Tok::LBrace) {
          advance();
          auto child = std::make_unique<LibGroup>();
          child->type = name;
          child->args = args;
          child->line = line;
          parseBody(*child);
          g.groups.push_back(std::move(child));
        } else {
          if (tok_.kind == Tok::Semi) advance();
          g.complex_attrs.push_back({name, args, line});
        }
      } else {
        lex_.fail(line, "expected ':' or '(' after '" + name + "'");
      }
    }
    advance();
  }

  Lexer lex_;
  Token tok_{Tok::End, "", 0};
};

}  // namespace

std::unique_ptr<LibGroup> parseLiberty(const std::string &text,
                                       const std::string &file_name) {
  Parser p(text, file_name);
  return p.parseTop();
}

std::unique_ptr<LibGroup> parseLibertyFile(const std::string &path) {
  std::ifstream in(path);
  if (!in)
    throw Error("cannot open Liberty file '" + path +
                "'; check the path (is $PDK_ROOT set?)");
  std::stringstream ss;
  ss << in.rdbuf();
  return parseLiberty(ss.str(), path);
}

std::vector<double> parseNumberList(const std::string &text,
                                    const std::string &where) {
  std::vector<double> out;
  std::string cur;
  auto flush = [&]() {
    if (cur.empty()) return;
    char *end = nullptr;
    double v = std::strtod(cur.c_str(), &end);
    if (end == cur.c_str() || *end != '\0')
      throw Error(where + ": '" + cur + "' is not a number");
    out.push_back(v);
    cur.clear();
  };
  for (char c : text) {
    if (c == ',' || std::isspace(static_cast<unsigned char>(c)))
      flush();
    else
      cur += c;
  }
  flush();
  return out;
}

}  // namespace aproscal

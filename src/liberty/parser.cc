#include "liberty/parser.hh"

#include <fmt/format.h>

#include <cctype>
#include <cstring>
#include <sstream>

#include "util/fs.hh"

namespace obtra {

const std::string* LibGroup::attr(const std::string& n) const {
  for (auto& [k, v] : simple)
    if (k == n) return &v;
  return nullptr;
}
std::string LibGroup::attrUnquoted(const std::string& n) const {
  auto* v = attr(n);
  return v ? unquote(*v) : std::string();
}
const std::vector<std::string>* LibGroup::complexAttr(const std::string& n) const {
  for (auto& [k, v] : complex)
    if (k == n) return &v;
  return nullptr;
}
const LibGroup* LibGroup::group(const std::string& t, const std::string& arg) const {
  for (auto& g : groups)
    if (g.type == t && (arg.empty() || g.name() == arg)) return &g;
  return nullptr;
}
std::vector<const LibGroup*> LibGroup::groupsOf(const std::string& t) const {
  std::vector<const LibGroup*> out;
  for (auto& g : groups)
    if (g.type == t) out.push_back(&g);
  return out;
}
std::string LibGroup::name() const { return args.empty() ? "" : unquote(args[0]); }

std::string unquote(const std::string& s) {
  if (s.size() >= 2 && s.front() == '"' && s.back() == '"') return s.substr(1, s.size() - 2);
  return s;
}

std::vector<double> parseNumberList(const std::string& q) {
  std::string s = unquote(q);
  std::vector<double> out;
  std::string tok;
  std::istringstream in(s);
  while (std::getline(in, tok, ',')) {
    size_t a = tok.find_first_not_of(" \t"), b = tok.find_last_not_of(" \t");
    if (a == std::string::npos) continue;
    out.push_back(std::stod(tok.substr(a, b - a + 1)));
  }
  return out;
}

namespace {

class LibParser {
 public:
  LibParser(const std::string& t, const std::string& o) : s_(t), origin_(o) {}

  LibGroup parseTop() {
    skip();
    std::string id = ident();
    skip();
    LibGroup g = groupBody(id);
    return g;
  }

 private:
  const std::string& s_;
  std::string origin_;
  size_t i_ = 0;

  [[noreturn]] void fail(const std::string& why) {
    size_t line = 1;
    for (size_t k = 0; k < i_ && k < s_.size(); ++k) line += s_[k] == '\n';
    throw Error(fmt::format("malformed Liberty {}:{}: {}", origin_, line, why));
  }
  void skip() {
    for (;;) {
      while (i_ < s_.size() && (std::isspace(static_cast<unsigned char>(s_[i_])) || s_[i_] == '\\')) ++i_;
      if (s_.compare(i_, 2, "/*") == 0) {
        size_t e = s_.find("*/", i_ + 2);
        if (e == std::string::npos) fail("unterminated comment");
        i_ = e + 2;
        continue;
      }
      return;
    }
  }
  std::string ident() {
    size_t j = i_;
    while (j < s_.size() && (std::isalnum(static_cast<unsigned char>(s_[j])) || s_[j] == '_' || s_[j] == '.')) ++j;
    if (j == i_) fail(fmt::format("expected a name, found '{}'", i_ < s_.size() ? s_[i_] : '?'));
    std::string id = s_.substr(i_, j - i_);
    i_ = j;
    return id;
  }
  std::string quoted() {
    size_t j = i_ + 1;
    while (j < s_.size() && s_[j] != '"') {
      if (s_[j] == '\\') ++j;
      ++j;
    }
    if (j >= s_.size()) fail("unterminated string");
    std::string q = s_.substr(i_, j - i_ + 1);
    i_ = j + 1;
    return q;
  }
  // One argument of a (...) list or a simple value: a quoted string or bare text up to a delimiter.
  std::string token(const char* stops) {
    skip();
    if (i_ < s_.size() && s_[i_] == '"') return quoted();
    size_t j = i_;
    while (j < s_.size() && !std::strchr(stops, s_[j]) && s_[j] != '\n') ++j;
    std::string t = s_.substr(i_, j - i_);
    while (!t.empty() && std::isspace(static_cast<unsigned char>(t.back()))) t.pop_back();
    i_ = j;
    return t;
  }
  std::vector<std::string> argList() {
    std::vector<std::string> args;
    ++i_;  // (
    skip();
    if (i_ < s_.size() && s_[i_] == ')') {
      ++i_;
      return args;
    }
    for (;;) {
      args.push_back(token(",)"));
      skip();
      if (i_ >= s_.size()) fail("unterminated argument list");
      if (s_[i_] == ',') { ++i_; continue; }
      if (s_[i_] == ')') { ++i_; return args; }
      fail("expected ',' or ')'");
    }
  }
  LibGroup groupBody(const std::string& type) {
    LibGroup g;
    g.type = type;
    if (i_ >= s_.size() || s_[i_] != '(') fail("expected '(' after " + type);
    g.args = argList();
    skip();
    if (i_ >= s_.size() || s_[i_] != '{') fail("expected '{' after " + type);
    ++i_;
    for (;;) {
      skip();
      if (i_ >= s_.size()) fail("unterminated group " + type);
      if (s_[i_] == '}') { ++i_; return g; }
      std::string id = ident();
      skip();
      if (i_ < s_.size() && s_[i_] == ':') {
        ++i_;
        std::string v = token(";}");
        skip();
        if (i_ < s_.size() && s_[i_] == ';') ++i_;
        g.simple.emplace_back(id, v);
      } else if (i_ < s_.size() && s_[i_] == '(') {
        size_t save = i_;
        auto args = argList();
        skip();
        if (i_ < s_.size() && s_[i_] == '{') {
          i_ = save;
          g.groups.push_back(groupBody(id));
        } else {
          if (i_ < s_.size() && s_[i_] == ';') ++i_;
          g.complex.emplace_back(id, std::move(args));
        }
      } else {
        fail("expected ':' or '(' after " + id);
      }
    }
  }
};

void writeInto(const LibGroup& g, int indent, std::string& out) {
  std::string pad(indent * 4, ' ');
  std::string pad2((indent + 1) * 4, ' ');
  out += pad + g.type + " (";
  for (size_t k = 0; k < g.args.size(); ++k) out += (k ? ", " : "") + g.args[k];
  out += ") {\n";
  for (auto& [k, v] : g.simple) out += pad2 + k + " : " + v + ";\n";
  for (auto& [k, args] : g.complex) {
    out += pad2 + k + "(";
    for (size_t a = 0; a < args.size(); ++a) {
      if (a) out += ", \\\n" + pad2 + "    ";
      out += args[a];
    }
    out += ");\n";
  }
  for (auto& sub : g.groups) writeInto(sub, indent + 1, out);
  out += pad + "}\n";
}

}  // namespace

LibGroup parseLiberty(const std::string& text, const std::string& origin) {
  return LibParser(text, origin).parseTop();
}

std::string writeGroup(const LibGroup& g, int indent) {
  std::string out;
  writeInto(g, indent, out);
  return out;
}

}  // namespace obtra

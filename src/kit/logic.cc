#include "kit/logic.hh"

#include <cctype>
#include <vector>

#include "util/fs.hh"

namespace obtra {

struct BoolExpr::Node {
  char op;  // 'v' variable, '0'/'1' constant, '!', '&', '|', '^'
  std::string name;
  std::shared_ptr<Node> a, b;
};
using NodeP = std::shared_ptr<BoolExpr::Node>;

namespace {

class Parser {
 public:
  explicit Parser(const std::string& s) : s_(s) {}
  NodeP parseAll() {
    NodeP n = parseOr();
    skip();
    if (i_ != s_.size()) fail("unexpected '" + std::string(1, s_[i_]) + "'");
    return n;
  }

 private:
  const std::string& s_;
  size_t i_ = 0;
  [[noreturn]] void fail(const std::string& why) { throw Error("bad Liberty function \"" + s_ + "\": " + why); }
  void skip() {
    while (i_ < s_.size() && (s_[i_] == ' ' || s_[i_] == '\t')) ++i_;
  }
  static NodeP bin(char op, NodeP a, NodeP b) { return std::make_shared<BoolExpr::Node>(BoolExpr::Node{op, "", a, b}); }
  NodeP parseOr() {
    NodeP n = parseXor();
    for (;;) {
      skip();
      if (i_ < s_.size() && (s_[i_] == '|' || s_[i_] == '+')) { ++i_; n = bin('|', n, parseXor()); }
      else return n;
    }
  }
  NodeP parseXor() {
    NodeP n = parseAnd();
    for (;;) {
      skip();
      if (i_ < s_.size() && s_[i_] == '^') { ++i_; n = bin('^', n, parseAnd()); }
      else return n;
    }
  }
  bool startsFactor() {
    skip();
    return i_ < s_.size() && (s_[i_] == '!' || s_[i_] == '(' || std::isalnum(static_cast<unsigned char>(s_[i_])) || s_[i_] == '_');
  }
  NodeP parseAnd() {
    NodeP n = parseUnary();
    for (;;) {
      skip();
      if (i_ < s_.size() && (s_[i_] == '&' || s_[i_] == '*')) { ++i_; n = bin('&', n, parseUnary()); }
      else if (startsFactor()) n = bin('&', n, parseUnary());  // juxtaposition is AND
      else return n;
    }
  }
  NodeP parseUnary() {
    skip();
    if (i_ >= s_.size()) fail("unexpected end");
    NodeP n;
    if (s_[i_] == '!') { ++i_; n = bin('!', parseUnary(), nullptr); }
    else if (s_[i_] == '(') {
      ++i_;
      n = parseOr();
      skip();
      if (i_ >= s_.size() || s_[i_] != ')') fail("missing ')'");
      ++i_;
    } else if (std::isalnum(static_cast<unsigned char>(s_[i_])) || s_[i_] == '_') {
      size_t j = i_;
      while (j < s_.size() && (std::isalnum(static_cast<unsigned char>(s_[j])) || s_[j] == '_' || s_[j] == '[' || s_[j] == ']')) ++j;
      std::string id = s_.substr(i_, j - i_);
      i_ = j;
      if (id == "0" || id == "1") n = std::make_shared<BoolExpr::Node>(BoolExpr::Node{id[0], "", nullptr, nullptr});
      else n = std::make_shared<BoolExpr::Node>(BoolExpr::Node{'v', id, nullptr, nullptr});
    } else fail("unexpected '" + std::string(1, s_[i_]) + "'");
    skip();
    while (i_ < s_.size() && s_[i_] == '\'') { ++i_; n = bin('!', n, nullptr); skip(); }
    return n;
  }
};

bool evalNode(const BoolExpr::Node& n, const std::map<std::string, bool>& in) {
  switch (n.op) {
    case 'v': {
      auto it = in.find(n.name);
      if (it == in.end()) throw Error("function input " + n.name + " has no value");
      return it->second;
    }
    case '0': return false;
    case '1': return true;
    case '!': return !evalNode(*n.a, in);
    case '&': return evalNode(*n.a, in) && evalNode(*n.b, in);
    case '|': return evalNode(*n.a, in) || evalNode(*n.b, in);
    case '^': return evalNode(*n.a, in) != evalNode(*n.b, in);
  }
  return false;
}

void collect(const BoolExpr::Node& n, std::set<std::string>& out) {
  if (n.op == 'v') out.insert(n.name);
  if (n.a) collect(*n.a, out);
  if (n.b) collect(*n.b, out);
}

}  // namespace

BoolExpr BoolExpr::parse(const std::string& text) {
  BoolExpr e;
  e.text_ = text;
  e.root_ = Parser(text).parseAll();
  return e;
}

bool BoolExpr::eval(const std::map<std::string, bool>& in) const { return evalNode(*root_, in); }

std::set<std::string> BoolExpr::variables() const {
  std::set<std::string> s;
  collect(*root_, s);
  return s;
}

}  // namespace obtra

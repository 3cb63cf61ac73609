#pragma once
#include <map>
#include <memory>
#include <set>
#include <string>

namespace obtra {

// A Liberty boolean function ("(!A)", "(A1&A2) | !B1", "A^B", "A B" = A&B, "A'" = !A).
class BoolExpr {
 public:
  static BoolExpr parse(const std::string& text);  // Error on malformed text
  bool eval(const std::map<std::string, bool>& in) const;
  std::set<std::string> variables() const;
  const std::string& text() const { return text_; }

  struct Node;

 private:
  std::shared_ptr<Node> root_;
  std::string text_;
};

}  // namespace obtra

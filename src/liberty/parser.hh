#pragma once
#include <string>
#include <utility>
#include <vector>

namespace obtra {

// A Liberty group as written: type(args) { attributes; groups }. Values keep their quotes, so a
// group read from a shipped file can be written back unchanged.
struct LibGroup {
  std::string type;
  std::vector<std::string> args;
  std::vector<std::pair<std::string, std::string>> simple;                // name : value;
  std::vector<std::pair<std::string, std::vector<std::string>>> complex;  // name(a, b);
  std::vector<LibGroup> groups;

  const std::string* attr(const std::string& name) const;  // simple attribute, raw (quotes kept)
  std::string attrUnquoted(const std::string& name) const;  // "" when absent
  const std::vector<std::string>* complexAttr(const std::string& name) const;
  const LibGroup* group(const std::string& type, const std::string& arg = "") const;
  std::vector<const LibGroup*> groupsOf(const std::string& type) const;
  std::string name() const;  // first arg, unquoted
};

// Parse a whole Liberty text. origin names the file in errors.
LibGroup parseLiberty(const std::string& text, const std::string& origin);
// Write a group back in Liberty syntax.
std::string writeGroup(const LibGroup& g, int indent = 0);

std::string unquote(const std::string& s);
std::vector<double> parseNumberList(const std::string& quoted_list);  // "0.01, 0.02"

}  // namespace obtra

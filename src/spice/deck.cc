#include "spice/deck.hh"

#include <cctype>
#include <cstdlib>
#include <set>

#include <fmt/format.h>

#include "util/fs.hh"
#include "util/source_dir.hh"

namespace obtra {

std::string Deck::templateDir() {
  if (const char* d = std::getenv("OBTRA_TEMPLATES"); d && *d) return d;
  return sourceDir() + "/templates";
}

Deck Deck::fromTemplate(const std::string& file_name) {
  std::string path = templateDir() + "/" + file_name;
  if (!fileExists(path)) throw Error("deck template not found: " + path);
  return Deck(file_name, readFile(path));
}

std::string spiceNum(double v) { return fmt::format("{:.6g}", v); }

Deck::Deck(std::string name, std::string text) : name_(std::move(name)), text_(std::move(text)) {}

static bool isIdStart(char c) { return std::islower(static_cast<unsigned char>(c)) || c == '_'; }
static bool isId(char c) {
  return std::islower(static_cast<unsigned char>(c)) || std::isdigit(static_cast<unsigned char>(c)) || c == '_';
}

std::string Deck::expand(const Params& params) const {
  std::string out;
  out.reserve(text_.size() * 2);
  std::set<std::string> used;
  for (size_t i = 0; i < text_.size();) {
    if (text_[i] == '{' && i + 1 < text_.size() && isIdStart(text_[i + 1])) {
      size_t j = i + 1;
      while (j < text_.size() && isId(text_[j])) ++j;
      if (j < text_.size() && text_[j] == '}') {
        std::string key = text_.substr(i + 1, j - i - 1);
        auto it = params.find(key);
        if (it == params.end()) throw Error("template " + name_ + ": placeholder {" + key + "} not filled");
        out += it->second;
        used.insert(key);
        i = j + 1;
        continue;
      }
    }
    out += text_[i++];
  }
  for (auto& [k, v] : params)
    if (!used.count(k)) throw Error("template " + name_ + " has no placeholder {" + k + "}");
  return out;
}

}  // namespace obtra

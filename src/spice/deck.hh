#pragma once
#include <map>
#include <string>

namespace obtra {

// A template file with named {placeholders} ([a-z_][a-z0-9_]*). expand() fills every one; an
// unfilled placeholder or a value for a name the template lacks is an Error naming the template.
class Deck {
 public:
  using Params = std::map<std::string, std::string>;

  static Deck fromTemplate(const std::string& file_name);  // looked up in templateDir()
  Deck(std::string name, std::string text);

  std::string expand(const Params& params) const;
  const std::string& name() const { return name_; }

  static std::string templateDir();  // $OBTRA_TEMPLATES, else the source tree's templates/

 private:
  std::string name_;
  std::string text_;
};

// A value as decks write it: 6 significant digits (every deck parameter and point value).
std::string spiceNum(double v);

}  // namespace obtra

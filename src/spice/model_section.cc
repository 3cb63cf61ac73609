#include "spice/model_section.hh"

#include <fmt/format.h>

#include <algorithm>
#include <cctype>
#include <filesystem>
#include <set>
#include <sstream>

#include "spice/hash.hh"
#include "util/fs.hh"

namespace obtra {
namespace fs = std::filesystem;

namespace {

std::string lowerCase(std::string s) {
  std::transform(s.begin(), s.end(), s.begin(), [](unsigned char c) { return std::tolower(c); });
  return s;
}

std::vector<std::string> words(const std::string& line) {
  std::vector<std::string> w;
  std::istringstream in(line);
  for (std::string x; in >> x;) w.push_back(x);
  return w;
}

std::string stripQuotes(std::string s) {
  if (s.size() >= 2 && (s.front() == '"' || s.front() == '\'') && s.back() == s.front()) s = s.substr(1, s.size() - 2);
  return s;
}

// The file a line reads, if it is `.include F`, `.inc F` or `.lib F NAME` (a section of another
// file; hashed whole, which can only make the key more sensitive), else "".
std::string includedFile(const std::string& line) {
  auto w = words(line);
  if (w.empty()) return "";
  std::string d = lowerCase(w[0]);
  if ((d == ".include" || d == ".inc") && w.size() >= 2) return stripQuotes(w[1]);
  if (d == ".lib" && w.size() >= 3) return stripQuotes(w[1]);
  return "";
}

std::string resolve(const std::string& file, const std::string& from_dir) {
  fs::path p(file);
  if (p.is_relative()) p = fs::path(from_dir) / p;
  return p.lexically_normal().string();
}

// Content of `path` and of everything it includes, depth first, each file once; `root` names
// files relative to the library's folder so that the hash does not hold where the kit lies.
void collectFiles(const std::string& path, const std::string& root, std::set<std::string>& seen,
             std::vector<std::string>& files, std::string& blob) {
  if (!seen.insert(path).second) return;
  if (!fileExists(path)) throw Error("model file not found: " + path);
  std::string text = readFile(path);
  files.push_back(path);
  blob += "\n=== " + fs::path(path).lexically_relative(root).string() + "\n" + text;
  std::istringstream in(text);
  for (std::string line; std::getline(in, line);) {
    std::string f = includedFile(line);
    if (!f.empty()) collectFiles(resolve(f, dirName(path)), root, seen, files, blob);
  }
}

}  // namespace

ModelSection readModelSection(const std::string& library, const std::string& corner) {
  if (!fileExists(library)) throw Error("model library not found: " + library);
  const std::string dir = dirName(library);
  std::istringstream in(readFile(library));
  ModelSection s{library, corner, "", "", {}};
  std::string original;  // the section as the kit writes it (relative paths): what is hashed
  bool inside = false, closed = false;
  for (std::string line; std::getline(in, line);) {
    auto w = words(line);
    std::string d = w.empty() ? "" : lowerCase(w[0]);
    if (!inside) {
      if (d == ".lib" && w.size() == 2 && w[1] == corner) inside = true;
      else continue;
    }
    original += line + "\n";
    std::string f = includedFile(line);
    if (!f.empty() && (d == ".include" || d == ".inc")) line = w[0] + " \"" + resolve(f, dir) + "\"";
    s.text += line + "\n";
    if (d == ".endl") {
      closed = true;
      break;
    }
  }
  if (!inside) throw Error(fmt::format("model library {} has no section '{}'", library, corner));
  if (!closed) throw Error(fmt::format("model library {}: section '{}' has no .endl", library, corner));
  std::set<std::string> seen;
  std::string blob = "section " + corner + "\n" + original;
  std::istringstream sec(original);
  for (std::string line; std::getline(sec, line);) {
    std::string f = includedFile(line);
    if (!f.empty()) collectFiles(resolve(f, dir), dir, seen, s.files, blob);
  }
  s.content_hash = hash128Hex(blob);
  return s;
}

std::string wholeLibraryHash(const std::string& library) {
  std::set<std::string> seen;
  std::vector<std::string> files;
  std::string blob = "whole\n";
  collectFiles(fs::path(library).lexically_normal().string(), dirName(library), seen, files, blob);
  return hash128Hex(blob);
}

std::string writeModelSection(const ModelSection& s, const std::string& dir) {
  std::string set = fs::path(s.library).parent_path().filename().string();  // combined, ngspice
  std::string path = fmt::format("{}/{}_{}_{}.spice", dir, set, s.corner, s.content_hash.substr(0, 16));
  // Same name, same content: an existing file is the one we would write.
  if (fileExists(path) && readFile(path) == s.text) return path;
  makeDirs(dir);
  writeFileAtomic(path, s.text);
  return path;
}

}  // namespace obtra

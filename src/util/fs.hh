#pragma once
#include <stdexcept>
#include <string>

namespace obtra {

// Every user-facing failure is one of these: one line, what and where.
struct Error : std::runtime_error {
  using std::runtime_error::runtime_error;
};

std::string readFile(const std::string& path);          // plain or .gz (zlib)
void writeFileAtomic(const std::string& path, const std::string& text);  // temp + rename
bool fileExists(const std::string& path);
void makeDirs(const std::string& path);
std::string dirName(const std::string& path);

}  // namespace obtra

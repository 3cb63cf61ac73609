#pragma once
#include <string>

namespace obtra {
std::string hash128Hex(const std::string& text);  // cache keys (XXH3-128)
std::string hash64Hex(const std::string& text);   // entry checksums (XXH64)
}  // namespace obtra

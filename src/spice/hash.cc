#include "spice/hash.hh"

#include <fmt/format.h>
#include <xxhash.h>

namespace obtra {
std::string hash128Hex(const std::string& text) {
  XXH128_hash_t h = XXH3_128bits(text.data(), text.size());
  return fmt::format("{:016x}{:016x}", h.high64, h.low64);
}
std::string hash64Hex(const std::string& text) {
  return fmt::format("{:016x}", XXH64(text.data(), text.size(), 0));
}
}  // namespace obtra

#include "spice/cache.hh"

#include <nlohmann/json.hpp>

#include <cstdlib>

#include "spice/hash.hh"
#include "util/fs.hh"

namespace obtra {
using nlohmann::json;

static const char* kMagic = "obtra-cache-v1 ";

Cache::Cache(std::string dir) : dir_(std::move(dir)) {}

std::string Cache::defaultDir() {
  if (const char* d = std::getenv("OBTRA_CACHE"); d && *d) return d;
  const char* home = std::getenv("HOME");
  return std::string(home && *home ? home : "/tmp") + "/.cache/obtra";
}

std::string Cache::pathFor(const std::string& key) const {
  return dir_ + "/" + key.substr(0, 2) + "/" + key + ".json";
}

std::optional<CachedPoint> Cache::get(const std::string& key) {
  std::string path = pathFor(key);
  if (!fileExists(path)) return std::nullopt;
  std::string text;
  try {
    text = readFile(path);
  } catch (const Error&) {
    ++corrupt_;
    return std::nullopt;
  }
  size_t nl = text.find('\n');
  size_t magic_len = std::char_traits<char>::length(kMagic);
  if (nl == std::string::npos || text.compare(0, magic_len, kMagic) != 0) {
    ++corrupt_;
    return std::nullopt;
  }
  std::string sum = text.substr(magic_len, nl - magic_len);
  std::string payload = text.substr(nl + 1);
  if (sum != hash64Hex(payload)) {
    ++corrupt_;
    return std::nullopt;
  }
  try {
    json j = json::parse(payload);
    CachedPoint p;
    p.ok = j.at("ok").get<bool>();
    p.error = j.value("error", "");
    for (auto& [k, v] : j.at("values").items()) p.values[k] = v.get<double>();
    if (j.contains("rows")) p.rows = j.at("rows").get<std::vector<std::vector<double>>>();
    return p;
  } catch (const std::exception&) {
    ++corrupt_;
    return std::nullopt;
  }
}

void Cache::put(const std::string& key, const CachedPoint& p) {
  json j;
  j["ok"] = p.ok;
  j["error"] = p.error;
  j["values"] = json::object();
  for (auto& [k, v] : p.values) j["values"][k] = v;
  if (!p.rows.empty()) j["rows"] = p.rows;
  std::string payload = j.dump();
  writeFileAtomic(pathFor(key), kMagic + hash64Hex(payload) + "\n" + payload);
}

}  // namespace obtra

#pragma once
#include <map>
#include <optional>
#include <string>
#include <vector>

namespace obtra {

// A cached point: its measures, or the failure it gave (failures are cached and reported, never
// turned into numbers).
struct CachedPoint {
  bool ok = false;
  std::map<std::string, double> values;
  std::string error;
  std::vector<std::vector<double>> rows;
};

// One file per key under dir/xx/; each entry carries a checksum of its payload, so a truncated or
// corrupt entry reads as a miss (and is re-run), never as a value.
class Cache {
 public:
  explicit Cache(std::string dir);
  static std::string defaultDir();  // $OBTRA_CACHE, else ~/.cache/obtra

  std::optional<CachedPoint> get(const std::string& key);
  void put(const std::string& key, const CachedPoint& p);
  const std::string& dir() const { return dir_; }
  int corruptSeen() const { return corrupt_; }
  std::string pathFor(const std::string& key) const;

 private:
  std::string dir_;
  int corrupt_ = 0;
};

}  // namespace obtra

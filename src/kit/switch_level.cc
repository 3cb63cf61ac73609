#include "kit/switch_level.hh"

#include <functional>
#include <numeric>
#include <vector>

namespace obtra {

Level switchLevel(const Subckt& c, const std::map<std::string, bool>& inputs, const std::string& output) {
  std::map<std::string, int> idx;
  auto id = [&](const std::string& n) {
    auto [it, fresh] = idx.emplace(n, static_cast<int>(idx.size()));
    (void)fresh;
    return it->second;
  };
  for (auto& f : c.fets) id(f.d), id(f.g), id(f.s);
  id(output);
  std::vector<Level> val(idx.size(), Level::z);
  std::vector<bool> fixed(idx.size(), false);
  for (auto& [n, i] : idx) {
    if (n == "VPWR" || n == "VPB") val[i] = Level::one, fixed[i] = true;
    if (n == "VGND" || n == "VNB") val[i] = Level::zero, fixed[i] = true;
    if (auto it = inputs.find(n); it != inputs.end()) val[i] = it->second ? Level::one : Level::zero, fixed[i] = true;
  }
  for (int iter = 0; iter < 16; ++iter) {
    std::vector<int> parent(idx.size());
    std::iota(parent.begin(), parent.end(), 0);
    std::function<int(int)> find = [&](int x) { return parent[x] == x ? x : parent[x] = find(parent[x]); };
    for (auto& f : c.fets) {
      Level g = val[idx[f.g]];
      bool on = f.isNmos() ? g == Level::one : g == Level::zero;
      if (on) parent[find(idx[f.d])] = find(idx[f.s]);
    }
    // A group's value: what its driven (fixed) members say.
    std::map<int, Level> group;
    for (size_t i = 0; i < val.size(); ++i) {
      if (!fixed[i]) continue;
      int r = find(static_cast<int>(i));
      auto it = group.find(r);
      if (it == group.end()) group[r] = val[i];
      else if (it->second != val[i]) it->second = Level::x;
    }
    std::vector<Level> next = val;
    for (size_t i = 0; i < val.size(); ++i) {
      if (fixed[i]) continue;
      auto it = group.find(find(static_cast<int>(i)));
      next[i] = it == group.end() ? Level::z : it->second;
    }
    if (next == val) break;
    val = next;
  }
  return val[idx[output]];
}

}  // namespace obtra

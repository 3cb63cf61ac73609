#include "dev/device.hh"

#include <fmt/format.h>

#include <cmath>
#include <map>
#include <set>

#include "kit/twins.hh"
#include "util/fs.hh"

namespace obtra {

std::string DeviceSpec::key() const { return fmt::format("{}_w{:g}_l{:g}", model, w_um, l_um); }

std::vector<DeviceSpec> twinDevices(const Pdk& pdk) {
  std::map<bool, std::map<double, int>> widths;  // pmos -> W -> count
  std::set<double> lengths;
  for (auto& cell : twinCells()) {
    TwinInfo t = lookupTwin(pdk, cell);
    if (!t.in_hd || !t.in_hdll) throw Error("twin cell " + cell + " missing from the kit netlists");
    for (const Subckt* c : {&t.hd, &t.hdll})
      for (auto& f : c->fets) {
        widths[!f.isNmos()][std::round(f.w_um * 1000) / 1000]++;
        lengths.insert(std::round(f.l_um * 1000) / 1000);
      }
  }
  auto commonest = [](const std::map<double, int>& m) {
    double best = 0;
    int n = -1;
    for (auto& [w, k] : m)
      if (k > n) best = w, n = k;
    return best;
  };
  std::vector<DeviceSpec> out;
  std::set<std::string> seen;
  for (const char* model : {"nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_hvt", "pfet_01v8_lvt"}) {
    bool p = std::string(model).rfind("pfet", 0) == 0;
    for (double l : lengths) {
      DeviceSpec d{model, commonest(widths[p]), l, ""};
      if (d.model == "pfet_01v8_lvt" && l < kPfetLvtMinL_um) {
        d.l_um = kPfetLvtMinL_um;
        d.note = fmt::format("L {:g} um raised to {:g} um, the smallest pfet_01v8_lvt bin", l, kPfetLvtMinL_um);
      }
      if (seen.insert(d.key()).second) out.push_back(d);
    }
  }
  return out;
}

DeviceSpec findDevice(const std::vector<DeviceSpec>& all, const std::string& model, double w_um, double l_um) {
  for (auto& d : all)
    if (d.model == model && std::fabs(d.w_um - w_um) < 1e-6 && std::fabs(d.l_um - l_um) < 1e-6) return d;
  std::string known;
  for (auto& d : all) known += " " + d.key();
  throw Error(fmt::format("no swept device {} W={:g} L={:g} (known:{})", model, w_um, l_um, known));
}

}  // namespace obtra

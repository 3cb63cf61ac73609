#include "liberty/header.hh"

#include <fmt/format.h>

#include <cmath>
#include <map>
#include <mutex>

#include "kit/netlist.hh"
#include "util/fs.hh"

namespace obtra {

std::shared_ptr<const ShippedLibrary> ShippedLibrary::load(const std::string& path) {
  static std::mutex mu;
  static std::map<std::string, std::shared_ptr<const ShippedLibrary>> memo;
  std::lock_guard<std::mutex> lock(mu);
  if (auto it = memo.find(path); it != memo.end()) return it->second;
  auto lib = std::make_shared<ShippedLibrary>();
  lib->path_ = path;
  lib->root_ = parseLiberty(readFile(path), path);
  if (lib->root_.type != "library") throw Error("not a Liberty library: " + path);
  std::string tu = lib->root_.attrUnquoted("time_unit");
  if (tu.empty()) throw Error("Liberty " + path + " has no time_unit");
  lib->time_unit_ = spiceNumber(tu.substr(0, tu.size() - 1));  // "1ns" -> "1n"
  if (auto* cl = lib->root_.complexAttr("capacitive_load_unit"); cl && cl->size() == 2) {
    std::string u = unquote((*cl)[1]);
    lib->cap_unit_ = std::stod((*cl)[0]) * spiceNumber("1" + u.substr(0, 1));
  } else {
    throw Error("Liberty " + path + " has no capacitive_load_unit");
  }
  if (std::string vu = lib->root_.attrUnquoted("voltage_unit"); !vu.empty())
    lib->voltage_unit_ = spiceNumber(vu.substr(0, vu.size() - 1));  // "1V" -> "1"
  memo[path] = lib;
  return lib;
}

const LibGroup* ShippedLibrary::cell(const std::string& full) const { return root_.group("cell", full); }

double ShippedLibrary::pct(const char* a) const {
  std::string v = root_.attrUnquoted(a);
  if (v.empty()) throw Error(std::string("Liberty ") + path_ + " lacks " + a);
  return std::stod(v);
}
double ShippedLibrary::slewDerate() const {
  std::string v = root_.attrUnquoted("slew_derate_from_library");
  return v.empty() ? 1.0 : std::stod(v);
}
double ShippedLibrary::slewLowerPct(bool rise) const {
  return pct(rise ? "slew_lower_threshold_pct_rise" : "slew_lower_threshold_pct_fall");
}
double ShippedLibrary::slewUpperPct(bool rise) const {
  return pct(rise ? "slew_upper_threshold_pct_rise" : "slew_upper_threshold_pct_fall");
}
double ShippedLibrary::inputThresholdPct(bool rise) const {
  return pct(rise ? "input_threshold_pct_rise" : "input_threshold_pct_fall");
}
double ShippedLibrary::outputThresholdPct(bool rise) const {
  return pct(rise ? "output_threshold_pct_rise" : "output_threshold_pct_fall");
}

std::string cornerName(const std::string& process, double temp_c, double vdd) {
  // Kit spelling for whole degrees and 10 mV steps (tt_025C_1v80, ss_n40C_1v60); finer points
  // keep their digits with 'p' for the decimal point.
  auto plain = [](double v) {
    std::string s = fmt::format("{:g}", v);
    for (auto& c : s)
      if (c == '.') c = 'p';
    return s;
  };
  double at = std::fabs(temp_c);
  std::string ts = std::fabs(at - std::round(at)) < 1e-9 ? fmt::format("{:03d}", std::lround(at)) : plain(at);
  if (temp_c < 0) ts = "n" + (std::fabs(at - std::round(at)) < 1e-9 ? std::to_string(std::lround(at)) : ts);
  long cv = std::lround(vdd * 100);
  std::string vs = std::fabs(vdd * 100 - cv) < 1e-6 ? fmt::format("{}v{:02d}", cv / 100, cv % 100)
                                                  : plain(vdd).replace(plain(vdd).find('p'), 1, "v");
  return fmt::format("{}_{}C_{}", process, ts, vs);
}

}  // namespace obtra

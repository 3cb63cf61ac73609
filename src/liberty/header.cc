#include "liberty/header.hh"

#include <fmt/format.h>

#include <cctype>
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
  lib->time_unit_ = libertyUnit(lib->root_, "time_unit", "s", path);
  lib->cap_unit_ = libertyCapUnit(lib->root_, path);
  lib->voltage_unit_ = libertyUnit(lib->root_, "voltage_unit", "V", path);
  memo[path] = lib;
  return lib;
}

namespace {

// SI prefix of a Liberty unit -> multiplier; the values spiceNumber uses, so that the same text
// gives the same bits.
bool libertyPrefix(const std::string& p, double* mult) {
  static const std::map<std::string, double> kPrefix = {{"", 1.0},     {"k", 1e3},   {"m", 1e-3}, {"u", 1e-6},
                                                        {"n", 1e-9},   {"p", 1e-12}, {"f", 1e-15}};
  auto it = kPrefix.find(p);
  if (it == kPrefix.end()) return false;
  *mult = it->second;
  return true;
}

std::string lowerText(std::string s) {
  for (auto& c : s) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return s;
}

}  // namespace

double libertyUnit(const LibGroup& lib, const std::string& attr, const std::string& base, const std::string& path) {
  std::string v = lib.attrUnquoted(attr);
  if (v.empty()) throw Error(fmt::format("Liberty {} has no {} (a unit has no default)", path, attr));
  auto bad = [&]() {
    return Error(fmt::format("Liberty {}: {} \"{}\" is not a unit of {} (number, SI prefix, {})", path, attr, v, base,
                             base));
  };
  size_t pos = 0;
  double n = 0;
  try {
    n = std::stod(v, &pos);
  } catch (...) {
    throw bad();
  }
  std::string rest = v.substr(pos);
  if (!(n > 0) || rest.size() < base.size() || lowerText(rest.substr(rest.size() - base.size())) != lowerText(base))
    throw bad();
  double mult = 0;
  if (!libertyPrefix(lowerText(rest.substr(0, rest.size() - base.size())), &mult)) throw bad();
  return n * mult;
}

double libertyCapUnit(const LibGroup& lib, const std::string& path) {
  auto* cl = lib.complexAttr("capacitive_load_unit");
  if (!cl) throw Error(fmt::format("Liberty {} has no capacitive_load_unit (a unit has no default)", path));
  std::string u = cl->size() == 2 ? lowerText(unquote((*cl)[1])) : "";
  double n = 0, mult = 0;
  size_t pos = 0;
  try {
    if (cl->size() == 2) n = std::stod((*cl)[0], &pos);
  } catch (...) {
    pos = 0;
  }
  if (cl->size() != 2 || pos == 0 || !(n > 0) || u.size() != 2 || u[1] != 'f' || !libertyPrefix(u.substr(0, 1), &mult))
    throw Error(fmt::format("Liberty {}: capacitive_load_unit is not (number, \"<prefix>f\")", path));
  return n * (1.0 * mult);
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

#include "charz/served.hh"

#include <fmt/format.h>

#include <algorithm>
#include <cmath>

#include "util/fs.hh"

namespace obtra {

namespace {
constexpr double kEdge_v = 1e-9, kEdge_c = 1e-9;  // a point on the box's edge is inside
}

bool ServedBox::contains(double temp_c, double vdd) const {
  return temp_c >= t_lo_c - kEdge_c && temp_c <= t_hi_c + kEdge_c && vdd >= v_lo - kEdge_v && vdd <= v_hi + kEdge_v;
}

std::string ServedBox::text() const {
  return fmt::format("{:g}..{:g} C x {:g}..{:g} V, {} stages", t_lo_c, t_hi_c, v_lo, v_hi, stages);
}

nlohmann::json ServedBox::toJson() const {
  nlohmann::json j;
  j["temp_c"] = {t_lo_c, t_hi_c};
  j["vdd"] = {v_lo, v_hi};
  j["stages"] = stages;
  return j;
}

ServedBox ServedBox::fromJson(const nlohmann::json& j) {
  ServedBox d;
  d.t_lo_c = j.at("temp_c").at(0), d.t_hi_c = j.at("temp_c").at(1);
  d.v_lo = j.at("vdd").at(0), d.v_hi = j.at("vdd").at(1);
  d.stages = j.at("stages");
  for (double x : {d.t_lo_c, d.t_hi_c, d.v_lo, d.v_hi})
    if (!std::isfinite(x)) throw Error("served domain: a bound is not a finite number");
  if (d.t_lo_c > d.t_hi_c || d.v_lo > d.v_hi || d.v_lo <= 0 || d.stages < 1)
    throw Error(fmt::format("served domain: empty or invalid ({})", d.text()));
  return d;
}

ServedBox ServedBox::span(const std::vector<std::pair<double, double>>& tv, int stages) {
  if (tv.empty()) throw Error("served domain: no points to span");
  ServedBox d{tv[0].first, tv[0].first, tv[0].second, tv[0].second, stages};
  for (auto [t, v] : tv) {
    d.t_lo_c = std::min(d.t_lo_c, t), d.t_hi_c = std::max(d.t_hi_c, t);
    d.v_lo = std::min(d.v_lo, v), d.v_hi = std::max(d.v_hi, v);
  }
  return d;
}

std::pair<double, double> passingSupplyInterval(const std::vector<HeldPoint>& held, double v_cal, double bound) {
  auto ok = [&](const HeldPoint& p) { return std::isfinite(p.rel) && std::fabs(p.rel) <= bound; };
  // Points at the calibration supply itself judge the interval's centre.
  for (auto& p : held)
    if (std::fabs(p.vdd - v_cal) < kEdge_v && !ok(p)) return {1, 0};
  std::vector<HeldPoint> below, above;
  for (auto& p : held) (p.vdd < v_cal ? below : above).push_back(p);
  // Walk away from v_cal on each side; stop before the first supply with a miss.
  auto walk = [&](std::vector<HeldPoint> pts, bool down) {
    std::sort(pts.begin(), pts.end(), [&](auto& a, auto& b) { return down ? a.vdd > b.vdd : a.vdd < b.vdd; });
    double end = v_cal;
    for (size_t k = 0; k < pts.size();) {
      size_t j = k;
      bool all = true;
      for (; j < pts.size() && std::fabs(pts[j].vdd - pts[k].vdd) < kEdge_v; ++j) all = all && ok(pts[j]);
      if (!all) break;
      end = pts[k].vdd;
      k = j;
    }
    return end;
  };
  return {walk(below, true), walk(above, false)};
}

}  // namespace obtra

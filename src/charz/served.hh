#pragma once
#include <nlohmann/json.hpp>

#include <string>
#include <utility>
#include <vector>

namespace obtra {

// Where a ring model is served: the (T, V) box its held-out runs span and judged, at the stage
// count it was calibrated and held out with. `predict` answers inside it only.
struct ServedBox {
  double t_lo_c = 0, t_hi_c = 0, v_lo = 0, v_hi = 0;
  int stages = 0;
  bool contains(double temp_c, double vdd) const;
  std::string text() const;  // "-38.6..118 C x 1.408..1.938 V, 20 stages"
  nlohmann::json toJson() const;
  static ServedBox fromJson(const nlohmann::json& j);  // throws on a missing or inverted range
  // The bounding box of a set of (temp_c, vdd) points.
  static ServedBox span(const std::vector<std::pair<double, double>>& temp_vdd, int stages);
};

// A held-out point of a model: where it is, and the model's relative error there.
struct HeldPoint {
  double temp_c, vdd, rel;
};

// The widest supply interval around `v_cal` (the calibration supply) in which every held-out point
// is within `bound`: its ends are held-out supplies (or v_cal itself), so the interval never
// reaches past the points that judged it. Empty (v_lo > v_hi) when a point at v_cal misses.
std::pair<double, double> passingSupplyInterval(const std::vector<HeldPoint>& held, double v_cal, double bound);

}  // namespace obtra

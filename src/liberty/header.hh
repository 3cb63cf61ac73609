#pragma once
#include <memory>
#include <string>
#include <vector>

#include "kit/pdk.hh"
#include "liberty/parser.hh"

namespace obtra {

// The facts Obtra takes from a shipped Liberty file: units, thresholds, slew derate, templates,
// and per cell its pins, functions, pg_pins, arcs (related_pin, when) and index grids. Tables are
// never taken from here except as the reference a comparison reads.
class ShippedLibrary {
 public:
  static std::shared_ptr<const ShippedLibrary> load(const std::string& path);  // memoised per path

  const LibGroup& root() const { return root_; }
  const std::string& path() const { return path_; }
  const LibGroup* cell(const std::string& full_name) const;  // nullptr if absent

  // Units as SI multipliers (time_unit "1ns" -> 1e-9; capacitive_load_unit (1,pf) -> 1e-12).
  double timeUnit() const { return time_unit_; }
  double capUnit() const { return cap_unit_; }
  double voltageUnit() const { return voltage_unit_; }
  // Internal power tables hold energy per transition: voltage_unit^2 * capacitive_load_unit (pJ).
  double energyUnit() const { return voltage_unit_ * voltage_unit_ * cap_unit_; }
  double slewDerate() const;           // slew_derate_from_library (1.0 when absent)
  double slewLowerPct(bool rise) const;
  double slewUpperPct(bool rise) const;
  double inputThresholdPct(bool rise) const;
  double outputThresholdPct(bool rise) const;

 private:
  double pct(const char* attr) const;
  LibGroup root_;
  std::string path_;
  double time_unit_ = 1e-9, cap_unit_ = 1e-12, voltage_unit_ = 1;
};

// A unit attribute of a Liberty library group as an SI multiplier: time_unit "1ns" (base "s") ->
// 1e-9, voltage_unit "1V" ("V") -> 1, leakage_power_unit "1nW" ("W") -> 1e-9, current_unit "1mA"
// ("A") -> 1e-3. No unit has a default: a missing attribute, or one that is not a number, an SI
// prefix (f p n u m k or none) and the base, is an Error naming the file and the attribute.
double libertyUnit(const LibGroup& lib, const std::string& attr, const std::string& base, const std::string& path);
// capacitive_load_unit (1, "pf") -> 1e-12, on the same terms.
double libertyCapUnit(const LibGroup& lib, const std::string& path);

// Corner name as the kit spells it: tt_025C_1v80, ss_n40C_1v60.
std::string cornerName(const std::string& process, double temp_c, double vdd);

}  // namespace obtra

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

// Corner name as the kit spells it: tt_025C_1v80, ss_n40C_1v60.
std::string cornerName(const std::string& process, double temp_c, double vdd);

}  // namespace obtra

#pragma once
#include <string>
#include <vector>

#include "charz/library.hh"

namespace obtra {

// Delay of one arc at a reference (slew, load) over a supply x temperature plane.
struct ScalingArc {
  std::string cell, arc;
  double slew_s, load_f;
  std::vector<double> vdd, temp_c;            // axes
  std::vector<std::vector<double>> rise, fall;  // cell_rise / cell_fall [vdd][temp], s
};

// Temperature inversion: the supply at which d(delay)/dT changes sign, from the slope of a
// least-squares line of delay against T (over the qualified range) at each supply, with the root
// interpolated linearly between the two supplies that bracket the sign change.
struct Inversion {
  bool found = false;
  double vdd = 0;          // V
  std::string how;         // "slope +0.12 ps/K at 1.30 V, -0.05 ps/K at 1.35 V" or why none
};
Inversion temperatureInversion(const std::vector<double>& vdd, const std::vector<double>& temp_c,
                               const std::vector<std::vector<double>>& delay);

std::vector<ScalingArc> scalingTables(Runner& runner, const Pdk& pdk, const LibraryRequest& req,
                                      const std::vector<double>& vdd, const std::vector<double>& temp_c);

}  // namespace obtra

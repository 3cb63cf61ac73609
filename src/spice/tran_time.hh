#pragma once
#include <cmath>

namespace obtra {

// A transient stop time at or after t_min that sits half a step between multiples of the maximum
// step. ngspice-45 was measured to abort with "Timestep too small" on the last step whenever
// t_stop / t_max is within about 0.01 of an integer (6.3 ns / 2 ps and 7.12801 ns / 2 ps failed;
// 6.301 ns and 7.129 ns ran, same deck otherwise).
inline double safeStopTime(double t_min, double t_max) { return (std::floor(t_min / t_max) + 1.5) * t_max; }

}  // namespace obtra

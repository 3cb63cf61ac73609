#pragma once
#include <string>
#include <vector>

#include "dev/sweep.hh"
#include "fit/poly.hh"

namespace obtra {

// Subthreshold law, fitted in ln I:
//   I = I0(T) * (1 - exp(-Vds/vT)) * exp((Vgs - Vth(T) + lambda(T)*Vds - gamma(T)*Vsb) / (n(T)*vT))
//   vT = kB*T/q;  I0(T) = kI0PerSquare * (W/L) * (T/T0)^2  (so Vth is a constant-current threshold
//   at 100 nA*W/L, with the T^2 of mobility*vT^2 taken out);
//   Vth(T) quadratic, n(T), lambda(T), gamma(T) linear in T - T0, T0 = 300.15 K.
// The (1 - exp(-Vds/vT)) factor is the drain-side diffusion term of the same law; it matters only
// below Vds ~ 4 vT (0.1 V).
struct SubthresholdModel {
  double w_um = 1, l_um = 1;
  Poly vth_v, n, lambda, gamma;  // functions of temp_k
  double current(double temp_c, double vgs, double vds, double vsb) const;
  double i0(double temp_k) const;
  double vth(double temp_c) const;  // V
};

constexpr double kI0PerSquare_a = 1e-7;
constexpr double kTref_k = 300.15;

// Points of the subthreshold region: channel current between floor_factor x the floor of that
// temperature and kSubthresholdTop x I0 (a decade under the constant-current threshold).
constexpr double kSubthresholdTop = 0.1;
constexpr double kFloorFactor = 10;

struct SubthresholdFitReport {
  struct PerTemp {
    double temp_c, n, vth, lambda, gamma, rms_ln;  // rms of ln(I) residual of that temperature's fit
    int points;
  };
  std::vector<PerTemp> per_temp;
  double vth_poly_rms_v = 0;  // residual of the quadratic Vth(T)
};

// floor_a[it]: the measured current floor at each grid temperature (see deviceFloor).
SubthresholdModel fitSubthreshold(const DeviceData& d, const std::vector<double>& floor_a,
                                  SubthresholdFitReport* rep = nullptr);

}  // namespace obtra

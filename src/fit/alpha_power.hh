#pragma once
#include <string>

#include "dev/sweep.hh"
#include "fit/subthreshold.hh"

namespace obtra {

// Alpha-power law (Sakurai-Newton) with channel-length modulation, fitted in ln I:
//   Vth_s(T, Vsb) = vt0 + vt1*(T - T0) + gs*Vsb
//   Vov = Vgs - Vth_s,  alpha(T) = a0 + a1*(T - T0),  k(T) = exp(lk0) * (T/T0)^lk1
//   Vdsat = exp(lpv) * Vov^(alpha/2)
//   Id = k * Vov^alpha * (1 + lam*Vds)                                Vds >= Vdsat (saturation)
//   Id = k * Vov^alpha * (1 + lam*Vds) * (2 - Vds/Vdsat) * Vds/Vdsat  Vds <  Vdsat (linear)
struct AlphaPowerModel {
  double vt0 = 0.5, vt1 = -1e-3, gs = 0.2, a0 = 1.3, a1 = 0, lk0 = -8, lk1 = -1.5, lpv = -0.5, lam = 0.05;
  double current(double temp_c, double vgs, double vds, double vsb) const;  // 0 below Vth_s
  double vth(double temp_c, double vsb) const;
  static constexpr int kParams = 9;
  void set(const double* p);
  void get(double* p) const;
};

// Strong inversion = Vgs at least kStrongOverdrive above the subthreshold fit's effective threshold
// (Vth(T) - lambda*Vds + gamma*Vsb).
constexpr double kStrongOverdrive_v = 0.2;
bool isStrongInversion(const SubthresholdModel& sub, double temp_c, double vgs, double vds, double vsb);

struct AlphaFitReport {
  int points = 0, iterations = 0;
  double rms_ln = 0;
};

AlphaPowerModel fitAlphaPower(const DeviceData& d, const SubthresholdModel& sub, AlphaFitReport* rep = nullptr);

}  // namespace obtra

#pragma once
#include <array>
#include <string>
#include <vector>

#include "dev/sweep.hh"
#include "fit/subthreshold.hh"

namespace obtra {

// The bare alpha-power law (Sakurai-Newton with channel-length modulation) as the mission states
// it, fitted in ln I:
//   Vth_s(T, Vsb) = vt0 + vt1*(T - T0) + gs*Vsb
//   Vov = Vgs - Vth_s,  alpha(T) = a0 + a1*(T - T0),  k(T) = exp(lk0) * (T/T0)^lk1
//   Vdsat = exp(lpv) * Vov^(alpha/2)
//   Id = k * Vov^alpha * (1 + lam*Vds)                                Vds >= Vdsat (saturation)
//   Id = k * Vov^alpha * (1 + lam*Vds) * (2 - Vds/Vdsat) * Vds/Vdsat  Vds <  Vdsat (linear)
struct BareAlphaPowerModel {
  double vt0 = 0.5, vt1 = -1e-3, gs = 0.2, a0 = 1.3, a1 = 0, lk0 = -8, lk1 = -1.5, lpv = -0.5, lam = 0.05;
  double current(double temp_c, double vgs, double vds, double vsb) const;  // 0 below Vth_s
  double vth(double temp_c, double vsb) const;
  static constexpr int kParams = 9;
  void set(const double* p);
  void get(double* p) const;
};

// The refined alpha-power law (t = (T - T0)/100 K, vT = kB*T/q):
//   Vth  = vt0 + vt1*t + vt2*t^2 + (gamma + gamma_t*t)*2*sqrt(phi)*(sqrt(phi + Vsb) - sqrt(phi))
//          - (sigma + sigma_vsb*Vsb + sigma_t*t)*Vds               (body effect, DIBL)
//   Vgt  = 2*ns*vT*ln(1 + exp((Vgs - Vth)/(2*ns*vT)))               (smoothed overdrive)
//   Id   = K(T)*Vgt^alpha(T)/(1 + theta*Vgt + theta2*Vgt^2) * u*(2 - u)
//          * (1 + clm(T)*(Vds - Vdseff)/(Vgt + 2*vT)),
//          then Id/(1 + rs*Id/(Vgt + 2*vT))                          (series resistance)
//   K = exp(lnk0 + lnk1*t + lnk2*t^2), alpha = alpha0 + alpha1*t + alpha2*t^2,
//   theta = theta0 + theta1*t + theta_vsb*Vsb, clm = clm0 + clm1*t,
//   Vdsat = exp(lnkv0 + lnkv1*t)*Vgt^beta/(1 + ab*Vsb),  u = Vdseff/Vdsat,
//   Vdseff = Vdsat - (Vdsat - Vds - delta + sqrt((Vdsat - Vds - delta)^2 + 4*delta*Vdsat))/2.
enum ApParam {
  kApVt0, kApVt1, kApVt2, kApGamma, kApGammaT, kApPhi, kApSigma, kApSigmaVsb, kApSigmaT, kApNs,
  kApAlpha0, kApAlpha1, kApAlpha2, kApLnK0, kApLnK1, kApLnK2, kApTheta0, kApTheta1, kApTheta2, kApThetaVsb,
  kApLnKv0, kApLnKv1, kApBeta, kApAb, kApClm0, kApClm1, kApDelta, kApRs,
  kApCount
};
const std::array<LawParam, kApCount>& apParams();

struct AlphaPowerModel {
  std::array<double, kApCount> p = defaults();
  double current(double temp_c, double vgs, double vds, double vsb) const;
  double vth(double temp_c, double vds, double vsb) const;  // the law's threshold parameter, V
  // The constant-current threshold of the law: the Vgs where its current reaches i0_a (bisection;
  // the law rises monotonically with Vgs). The domains of both laws are stated from it, with
  // i0_a = I0(T) = 1e-7 A x W/L x (T/T0)^2.
  double vthCc(double temp_c, double vds, double vsb, double i0_a) const;
  static std::array<double, kApCount> defaults();
};

// ln Id of the refined law at parameters p and its gradient over them (forward-mode, as the fit
// uses it; the unit tests hold it against central differences).
double apLnCurrentGrad(const std::array<double, kApCount>& p, double temp_c, double vgs, double vds, double vsb,
                       std::vector<double>* grad);

struct AlphaFitReport {
  int points = 0, iterations = 0;
  double rms_ln = 0;
  std::vector<FitStage> stages;
};

// The bare law on the bare region: Vgs at least kStrongOverdrive above the bare subthreshold fit's
// effective threshold (Vth(T) - lambda*Vds + gamma*Vsb).
constexpr double kStrongOverdrive_v = 0.2;
bool isStrongInversionBare(const SubthresholdModel& bare_sub, double temp_c, double vgs, double vds, double vsb);
BareAlphaPowerModel fitAlphaPowerBare(const DeviceData& d, const SubthresholdModel& bare_sub,
                                      AlphaFitReport* rep = nullptr);

// The refined law, fitted globally over temperature on the grid points with Vgs at least
// kStrongFitDelta_v above the measured constant-current threshold of their (T, Vsb, Vds) sweep (the
// Vgs where the current crosses I0(T); every point of a sweep that starts above I0); staged,
// fixed starts and iteration counts. `sub` (the refined subthreshold law) gives the start of the
// threshold only when the sweep at 25 C never crosses I0.
constexpr double kStrongFitDelta_v = 0.10;
constexpr double kApSaturationVds_v = 0.9;  // the first stage fits these points only
AlphaPowerModel fitAlphaPower(const DeviceData& d, const SubthresholdModel& sub, AlphaFitReport* rep = nullptr);

}  // namespace obtra

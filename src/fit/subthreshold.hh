#pragma once
#include <array>
#include <string>
#include <vector>

#include "dev/sweep.hh"
#include "fit/poly.hh"

namespace obtra {

// A parameter of a fitted law as the fit JSON and the report state it.
struct LawParam {
  const char* name;
  const char* unit;
  const char* meaning;
  double neutral;  // the value that switches the refinement off (the bare law)
};

// Subthreshold law. The bare law, as the mission states it:
//   I = I0(T) * (1 - exp(-Vds/vT)) * exp((Vgs - Vth(T) + lambda(T)*Vds - gamma(T)*Vsb) / (n(T)*vT))
//   vT = kB*T/q;  I0(T) = kI0PerSquare * (W/L) * (T/T0)^2  (Vth is the constant-current threshold
//   at 100 nA*W/L, with the T^2 of mobility*vT^2 taken out); T0 = 300.15 K.
// The refined law keeps that core and adds, each switched off by its neutral value (SubRef):
//   - square-root body effect: gamma*Vsb -> gamma*2*sqrt(phi)*(sqrt(phi + Vsb) - sqrt(phi))
//     (gamma stays the slope dVth/dVsb at Vsb = 0; phi = 0 keeps the linear form);
//   - n(T, Vsb, Vds) = n(T) + n_vsb*Vsb + n_vsb2*Vsb^2 + n_tvsb*t*Vsb + n_vds*Vds
//     + n_vsbvds*Vsb*Vds + n_tvds*t*Vds, t = (T - T0)/100 K; the DIBL term stays
//     lambda*Vds/(n(T)*vT) with lambda(T) + lambda_vsb*Vsb;
//   - drain factor 1 - exp(-A(T)*Vds/vT), A(T) = a0*exp(a1*t);
//   - output conductance (DIBL that saturates) (1 + theta*Vds/vT)^p,
//     theta = theta0*exp(theta_t*t + theta_vsb*Vsb) (p = 0: off);
//   - moderate-inversion onset: divided by exp(k*softplus(s*(x - xc)/(k*n*vT))), x the core's
//     overdrive Vgs - Vth + lambda*Vds*n/n(T), s = s0 + s_t*t + s_vsb*Vsb,
//     xc = xc0 + xc_t*t + xc_vsb*Vsb
//     (the local slope factor goes from n to n/(1 - s) over a width of about k*n*vT/s);
//   - the source junction: the source current is the channel current minus
//     Isj*(1 - exp(-Vsb/vT)) + gmin*Vsb (reverse-biased source-body junction and its gmin).
enum SubRef {
  kSubPhi, kSubNVsb, kSubNVsb2, kSubNTVsb, kSubNVds, kSubNVsbVds, kSubNTVds, kSubLamVsb, kSubA0, kSubA1,
  kSubTheta, kSubThetaT, kSubThetaVsb, kSubGdsP, kSubMiS, kSubMiST, kSubMiSVsb, kSubMiK, kSubMiXc, kSubMiXcT,
  kSubMiXcVsb, kSubIsj,
  kSubRefCount
};
const std::array<LawParam, kSubRefCount>& subRefinements();

struct SubthresholdModel {
  double w_um = 1, l_um = 1;
  Poly vth_v, n, lambda, gamma;  // core: functions of temp_k
  std::array<double, kSubRefCount> ref = neutralRefinements();
  double gmin_s = 0;  // the simulator's gmin across the source junction

  // Source current (channel minus source junction), A.
  double current(double temp_c, double vgs, double vds, double vsb) const;
  double channel(double temp_c, double vgs, double vds, double vsb) const;  // without the junction
  double junction(double temp_c, double vsb) const;                        // the junction's share, A
  double i0(double temp_k) const;
  double vth(double temp_c) const;  // V, at Vsb = 0 and Vds -> 0
  // The threshold of the core: the Vgs where its exponent is zero, i.e. where the core current
  // (without drain factor, output conductance and onset) is I0(T).
  double vth0(double temp_c, double vds, double vsb) const;
  double slope(double temp_c, double vds, double vsb) const;  // n(T, Vsb, Vds)
  bool refined() const;
  static std::array<double, kSubRefCount> neutralRefinements();
};

constexpr double kI0PerSquare_a = 1e-7;
constexpr double kTref_k = 300.15;

// The bare law's region as the mission fit used it: channel current between kFloorFactor x the
// floor of that temperature and kSubthresholdTop x I0.
constexpr double kSubthresholdTop = 0.1;
constexpr double kFloorFactor = 10;

// The global fits see every other Vgs step (the alpha-power fit every fourth: 100 mV, its law is
// smooth there) and, above the fourth Vds step, every other Vds step: a quarter (an eighth) of the
// grid with the drain-factor knee kept whole. That is the cost of a fit, not its accuracy: the
// domains are then measured on every grid point.
inline bool fitSeesPoint(size_t id, size_t ig, size_t vgs_stride = 2) {
  return ig % vgs_stride == 0 && (id < 4 || id % 2 == 1);
}

struct FitStage {
  std::string what;
  int points = 0, iterations = 0;
  double rms_ln = 0, worst_ln = 0;
};

struct SubthresholdFitReport {
  // The bare law: per-temperature linear least squares, then polynomials in T.
  struct PerTemp {
    double temp_c, n, vth, lambda, gamma, rms_ln;  // rms of ln(I) residual of that temperature's fit
    int points;
  };
  std::vector<PerTemp> per_temp;
  double vth_poly_rms_v = 0;  // residual of the quadratic Vth(T)
  // The refined law: each stage of the global fit.
  std::vector<FitStage> stages;
};

// The bare law (mission form), fitted per temperature. floor_a[it]: the measured current floor at
// each grid temperature (see deviceFloor).
SubthresholdModel fitSubthresholdBare(const DeviceData& d, const std::vector<double>& floor_a,
                                      SubthresholdFitReport* rep = nullptr);

// The refined law, fitted globally over temperature (least squares on ln I, staged from the bare
// core to the full law, each stage warm-starting the next; fixed starts and iteration counts) on
// the grid points with floor_bound_a <= I <= kSubFitTop x I0(T) (about 4 n*vT below the
// constant-current threshold: the top of the smallest claimed domain), the core first on those
// with I <= kSubFitDeep x I0(T), where the law is a pure exponential.
constexpr double kSubFitTop = 0.02;
constexpr double kSubFitDeep = 1e-3;
SubthresholdModel fitSubthreshold(const DeviceData& d, double floor_bound_a, SubthresholdFitReport* rep = nullptr);

// Flat parameter vector of the global fit: core coefficients (Vth 3, n 3, lambda 2, gamma 2, in
// units of t = (T - T0)/100 K), then the refinements.
constexpr int kSubCore = 10;
constexpr int kSubParams = kSubCore + kSubRefCount;
std::vector<double> subToVector(const SubthresholdModel& m);  // Error unless the core has the fit's degrees
void subFromVector(SubthresholdModel& m, const std::vector<double>& p);
// ln of the source current at flat parameters (as subToVector gives them) and its gradient over all
// of them (forward-mode differentiation, as the fit uses it; the unit tests hold it against central
// differences).
double subLnSourceGrad(const std::vector<double>& natural, double temp_c, double vgs, double vds, double vsb,
                       double w_over_l, double gmin, std::vector<double>* grad);

}  // namespace obtra

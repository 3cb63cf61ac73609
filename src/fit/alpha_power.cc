#include "fit/alpha_power.hh"

#include <fmt/format.h>

#include <array>
#include <cmath>
#include <limits>
#include <cstdlib>

#include "fit/dual.hh"
#include "fit/lm.hh"
#include "util/fs.hh"

namespace obtra {

// ---------------------------------------------------------------------------------------------
// The bare law.

void BareAlphaPowerModel::set(const double* p) {
  vt0 = p[0], vt1 = p[1], gs = p[2], a0 = p[3], a1 = p[4], lk0 = p[5], lk1 = p[6], lpv = p[7], lam = p[8];
}
void BareAlphaPowerModel::get(double* p) const {
  p[0] = vt0, p[1] = vt1, p[2] = gs, p[3] = a0, p[4] = a1, p[5] = lk0, p[6] = lk1, p[7] = lpv, p[8] = lam;
}

double BareAlphaPowerModel::vth(double temp_c, double vsb) const {
  return vt0 + vt1 * (toKelvin(temp_c) - kTref_k) + gs * vsb;
}

namespace {

// ln Id of the bare law, or NaN below its threshold.
template <class S>
S bareLnCurrent(const S* p, double temp_c, double vgs, double vds, double vsb) {
  using std::exp, std::log;
  double tk = toKelvin(temp_c);
  S vov = vgs - (p[0] + p[1] * (tk - kTref_k) + p[2] * vsb);
  if (!(value(vov) > 0)) return S(std::numeric_limits<double>::quiet_NaN());
  S alpha = p[3] + p[4] * (tk - kTref_k);
  S ln_vov = log(vov);
  S ln_i = p[5] + p[6] * std::log(tk / kTref_k) + alpha * ln_vov + log(1 + p[8] * vds);
  S vdsat = exp(p[7] + alpha * 0.5 * ln_vov);
  if (vds >= value(vdsat)) return ln_i;
  S r = vds / vdsat;
  return ln_i + log((2 - r) * r);
}

}  // namespace

double BareAlphaPowerModel::current(double temp_c, double vgs, double vds, double vsb) const {
  double p[kParams];
  get(p);
  double ln_i = bareLnCurrent<double>(p, temp_c, vgs, vds, vsb);
  return std::isfinite(ln_i) ? std::exp(ln_i) : 0;
}

bool isStrongInversionBare(const SubthresholdModel& sub, double temp_c, double vgs, double vds, double vsb) {
  double tk = toKelvin(temp_c);
  double vth_eff = sub.vth_v(tk) - sub.lambda(tk) * vds + sub.gamma(tk) * vsb;
  return vgs >= vth_eff + kStrongOverdrive_v;
}

namespace {

struct ApPoint {
  double t, vgs, vds, vsb, ln_i;
};

template <class Eval>
LmProblem dualProblem(const std::vector<ApPoint>& s, Eval eval) {
  LmProblem prob;
  prob.points = s.size();
  prob.residuals = [&s, eval](const std::vector<double>& p, const std::vector<int>& free, std::vector<double>& r,
                              std::vector<double>* jac) {
    auto res = [&](const auto* q, size_t i) { return eval(q, s[i]) - s[i].ln_i; };
    dualResiduals(s.size(), p, free, res, r, jac);
  };
  return prob;
}

}  // namespace

BareAlphaPowerModel fitAlphaPowerBare(const DeviceData& d, const SubthresholdModel& sub, AlphaFitReport* rep) {
  const SweepGrid& g = d.grid;
  std::vector<ApPoint> s;
  for (size_t it = 0; it < g.temps_c.size(); ++it)
    for (size_t ib = 0; ib < g.vsb.size(); ++ib)
      for (size_t id = 0; id < g.vds.size(); ++id)
        for (size_t ig = 0; ig < g.vgs.size(); ++ig) {
          double t = g.temps_c[it], vgs = g.vgs[ig], vds = g.vds[id], vsb = g.vsb[ib];
          double i = d.i_channel[d.index(it, ib, id, ig)];
          if (fitSeesPoint(id, ig) && i > 0 && isStrongInversionBare(sub, t, vgs, vds, vsb))
            s.push_back({t, vgs, vds, vsb, std::log(i)});
        }
  if (s.size() < 50)
    throw Error(fmt::format("{}: only {} strong-inversion points, too few to fit", d.spec.key(), s.size()));

  BareAlphaPowerModel m;
  // Start from the subthreshold threshold and the largest current.
  m.vt0 = sub.vth(kTref_k - kZeroCelsius_k) + 0.05;
  m.vt1 = sub.vth_v.c.size() > 1 ? sub.vth_v.c[1] : -1e-3;
  m.gs = sub.gamma(kTref_k);
  double best = -1e300, vov_best = 1;
  for (auto& p : s)
    if (p.ln_i > best && std::fabs(p.t - 25) < 13) best = p.ln_i, vov_best = p.vgs - m.vth(p.t, p.vsb);
  if (best < -1e299) best = s.front().ln_i;
  m.lk0 = best - m.a0 * std::log(std::max(vov_best, 0.1)) - std::log(1 + m.lam * g.vds.back());

  std::vector<double> x(BareAlphaPowerModel::kParams);
  m.get(x.data());
  // Below the law's threshold the log is undefined: a steep, smooth penalty instead.
  auto eval = [](const auto* p, const ApPoint& a) {
    using S = std::decay_t<decltype(*p)>;
    S v = bareLnCurrent(p, a.t, a.vgs, a.vds, a.vsb);
    if (std::isfinite(value(v))) return v;
    S vth = p[0] + p[1] * (toKelvin(a.t) - kTref_k) + p[2] * a.vsb;
    return a.ln_i + 10 + 100 * (vth - a.vgs);
  };
  LmProblem prob = dualProblem(s, eval);
  LmReport r = levenbergMarquardt(prob, x, {0, 1, 2, 3, 4, 5, 6, 7, 8}, 60);
  m.set(x.data());
  if (rep) {
    rep->points = static_cast<int>(s.size());
    rep->iterations = r.iterations;
    rep->rms_ln = r.rms;
    rep->stages.push_back({"bare law, one stage", rep->points, r.iterations, r.rms, r.worst});
  }
  return m;
}

// ---------------------------------------------------------------------------------------------
// The refined law.

const std::array<LawParam, kApCount>& apParams() {
  static const std::array<LawParam, kApCount> k = {{
      {"vt0", "V", "threshold at T0, Vsb = 0, Vds = 0", 0.5},
      {"vt1", "V", "threshold per t", -0.1},
      {"vt2", "V", "threshold per t^2", 0},
      {"gamma", "-", "body effect: dVth/dVsb at Vsb = 0, T0", 0.2},
      {"gamma_t", "-", "body effect: gamma per t", 0},
      {"phi", "V", "body effect: surface potential of the square-root form (0: linear)", 0},
      {"sigma", "-", "DIBL: threshold lowering per V of Vds", 0},
      {"sigma_vsb", "1/V", "DIBL: sigma per V of Vsb", 0},
      {"sigma_t", "-", "DIBL: sigma per t", 0},
      {"ns", "-", "overdrive smoothing: Vgt = 2*ns*vT*ln(1 + exp((Vgs - Vth)/(2*ns*vT)))", 1.5},
      {"alpha0", "-", "velocity-saturation index alpha at T0", 1.3},
      {"alpha1", "-", "alpha per t", 0},
      {"alpha2", "-", "alpha per t^2", 0},
      {"lnk0", "ln(A/V^alpha)", "ln K at T0 (drive factor)", -9},
      {"lnk1", "-", "ln K per t", -0.3},
      {"lnk2", "-", "ln K per t^2", 0},
      {"theta0", "1/V", "mobility degradation 1/(1 + theta*Vgt) at T0", 0},
      {"theta1", "1/V", "theta per t", 0},
      {"theta2", "1/V^2", "mobility degradation: the Vgt^2 term", 0},
      {"theta_vsb", "1/V^2", "theta per V of Vsb", 0},
      {"lnkv0", "ln V", "ln of the saturation-voltage factor Kv at T0 (Vdsat = Kv*Vgt^beta)", -0.5},
      {"lnkv1", "-", "ln Kv per t", 0},
      {"beta", "-", "saturation voltage: exponent beta of Vgt", 0.7},
      {"ab", "1/V", "saturation voltage: Vdsat/(1 + ab*Vsb)", 0},
      {"clm0", "-", "channel-length modulation at T0: 1 + clm*(Vds - Vdseff)/(Vgt + 2*vT)", 0.05},
      {"clm1", "-", "clm per t", 0},
      {"delta", "V", "smoothing of Vdseff = min(Vds, Vdsat)", 0.01},
      {"rs", "ohm", "series resistance: Id/(1 + rs*Id/(Vgt + 2*vT))", 0},
  }};
  return k;
}

std::array<double, kApCount> AlphaPowerModel::defaults() {
  std::array<double, kApCount> r{};
  for (int k = 0; k < kApCount; ++k) r[k] = apParams()[k].neutral;
  return r;
}

namespace {

template <class S>
S apVth(const S* p, double t, double vds, double vsb) {
  using std::sqrt;
  S body = value(p[kApPhi]) == 0 ? S(vsb) : 2 * sqrt(p[kApPhi]) * (sqrt(p[kApPhi] + vsb) - sqrt(p[kApPhi]));
  return p[kApVt0] + p[kApVt1] * t + p[kApVt2] * (t * t) + (p[kApGamma] + p[kApGammaT] * t) * body -
         (p[kApSigma] + p[kApSigmaVsb] * vsb + p[kApSigmaT] * t) * vds;
}

// ln Id of the refined law.
template <class S>
S apLnCurrent(const S* p, double temp_c, double vgs, double vds, double vsb) {
  using std::exp, std::log, std::log1p, std::sqrt;
  const double tk = toKelvin(temp_c), t = (tk - kTref_k) / 100, vt = thermalVoltage(tk);
  S vth = apVth(p, t, vds, vsb);
  S w = 2 * p[kApNs] * vt;
  S vgt = w * softplus((vgs - vth) / w);
  S ln_vgt = log(vgt);
  S alpha = p[kApAlpha0] + p[kApAlpha1] * t + p[kApAlpha2] * (t * t);
  S ln_i = p[kApLnK0] + p[kApLnK1] * t + p[kApLnK2] * (t * t) + alpha * ln_vgt -
           log1p((p[kApTheta0] + p[kApTheta1] * t + p[kApThetaVsb] * vsb) * vgt + p[kApTheta2] * (vgt * vgt));
  S vdsat = exp(p[kApLnKv0] + p[kApLnKv1] * t + p[kApBeta] * ln_vgt) / (1 + p[kApAb] * vsb);
  S dl = p[kApDelta];
  S e = vdsat - vds - dl;
  S vdseff = vdsat - 0.5 * (e + sqrt(e * e + 4 * dl * vdsat));
  S u = vdseff / vdsat;
  ln_i += log(u * (2 - u));
  S gt2 = vgt + 2 * vt;
  ln_i += log1p((p[kApClm0] + p[kApClm1] * t) * (vds - vdseff) / gt2);
  ln_i -= log1p(p[kApRs] * exp(ln_i) / gt2);
  return ln_i;
}

}  // namespace

double apLnCurrentGrad(const std::array<double, kApCount>& p, double temp_c, double vgs, double vds, double vsb,
                       std::vector<double>* grad) {
  std::array<Dual<kApCount>, kApCount> q;
  for (int k = 0; k < kApCount; ++k) q[k] = Dual<kApCount>::param(p[k], k);
  Dual<kApCount> v = apLnCurrent(q.data(), temp_c, vgs, vds, vsb);
  if (grad) grad->assign(v.d, v.d + kApCount);
  return v.v;
}

double AlphaPowerModel::current(double temp_c, double vgs, double vds, double vsb) const {
  return std::exp(apLnCurrent<double>(p.data(), temp_c, vgs, vds, vsb));
}

double AlphaPowerModel::vthCc(double temp_c, double vds, double vsb, double i0_a) const {
  const double target = std::log(i0_a);
  double lo = -1, hi = 3;
  for (int k = 0; k < 40; ++k) {  // 4 V / 2^40: far below a microvolt
    double mid = 0.5 * (lo + hi);
    (apLnCurrent<double>(p.data(), temp_c, mid, vds, vsb) < target ? lo : hi) = mid;
  }
  return 0.5 * (lo + hi);
}

double AlphaPowerModel::vth(double temp_c, double vds, double vsb) const {
  return apVth<double>(p.data(), (toKelvin(temp_c) - kTref_k) / 100, vds, vsb);
}

namespace {

// The measured constant-current threshold: the Vgs where the channel current crosses
// I0(T) = 1e-7 A x W/L x (T/T0)^2 on the sweep at grid indices (it, ib, id), log-interpolated
// between grid Vgs; -inf when the sweep starts above I0, NaN when it never reaches it.
double measuredVthCc(const DeviceData& d, size_t it, size_t ib, size_t id) {
  const SweepGrid& g = d.grid;
  double i0 = kI0PerSquare_a * d.spec.w_um / d.spec.l_um * std::pow(toKelvin(g.temps_c[it]) / kTref_k, 2);
  if (d.i_channel[d.index(it, ib, id, 0)] >= i0) return -std::numeric_limits<double>::infinity();
  for (size_t ig = 1; ig < g.vgs.size(); ++ig) {
    double a = d.i_channel[d.index(it, ib, id, ig - 1)], b = d.i_channel[d.index(it, ib, id, ig)];
    if (a < i0 && b >= i0) {
      double u = a > 0 ? std::log(i0 / a) / std::log(b / a) : 1;
      return g.vgs[ig - 1] + u * (g.vgs[ig] - g.vgs[ig - 1]);
    }
  }
  return std::numeric_limits<double>::quiet_NaN();
}

}  // namespace

AlphaPowerModel fitAlphaPower(const DeviceData& d, const SubthresholdModel& sub, AlphaFitReport* rep) {
  const SweepGrid& g = d.grid;
  std::vector<ApPoint> s, sat;
  for (size_t it = 0; it < g.temps_c.size(); ++it)
    for (size_t ib = 0; ib < g.vsb.size(); ++ib)
      for (size_t id = 0; id < g.vds.size(); ++id) {
        double t = g.temps_c[it], vds = g.vds[id], vsb = g.vsb[ib];
        double from = measuredVthCc(d, it, ib, id) + kStrongFitDelta_v;
        if (std::isnan(from)) continue;
        for (size_t ig = 0; ig < g.vgs.size(); ++ig) {
          double i = d.i_channel[d.index(it, ib, id, ig)];
          if (fitSeesPoint(id, ig, 4) && g.vgs[ig] >= from && i > 0) {
            s.push_back({t, g.vgs[ig], vds, vsb, std::log(i)});
            if (vds >= kApSaturationVds_v) sat.push_back(s.back());
          }
        }
      }
  if (s.size() < 50 || sat.size() < 20)
    throw Error(fmt::format("{}: only {} strong-inversion points, too few to fit", d.spec.key(), s.size()));

  // Start: the measured constant-current threshold (its value at the grid temperature nearest
  // 25 C, its change from the coldest to the hottest and with Vsb) and K from the largest current
  // at that temperature; the rest at generic values.
  AlphaPowerModel m;
  auto& p = m.p;
  auto at = [&](double t) {
    size_t k = 0;
    for (size_t i = 0; i < g.temps_c.size(); ++i)
      if (std::fabs(g.temps_c[i] - t) < std::fabs(g.temps_c[k] - t)) k = i;
    return k;
  };
  const size_t i25 = at(25), ihot = at(125), icold = at(-40);
  double v25 = measuredVthCc(d, i25, 0, 0), vhot = measuredVthCc(d, ihot, 0, 0), vcold = measuredVthCc(d, icold, 0, 0);
  double vsb25 = measuredVthCc(d, i25, g.vsb.size() - 1, 0);
  p[kApVt0] = std::isfinite(v25) ? v25 : sub.vth0(25, g.vds.front(), 0);
  if (std::isfinite(vhot) && std::isfinite(vcold))
    p[kApVt1] = (vhot - vcold) / ((g.temps_c[ihot] - g.temps_c[icold]) / 100);
  if (std::isfinite(vsb25) && std::isfinite(v25)) p[kApGamma] = (vsb25 - v25) / g.vsb.back();
  double best = -1e300, vgt_best = 1;
  for (auto& a : sat)
    if (a.ln_i > best && a.t == g.temps_c[i25]) best = a.ln_i, vgt_best = a.vgs - p[kApVt0];
  p[kApLnK0] = best - p[kApAlpha0] * std::log(std::max(vgt_best, 0.1));

  auto eval = [](const auto* q, const ApPoint& a) { return apLnCurrent(q, a.t, a.vgs, a.vds, a.vsb); };
  LmProblem prob = dualProblem(s, eval), prob_sat = dualProblem(sat, eval);
  const double inf = std::numeric_limits<double>::infinity();
  for (LmProblem* pr : {&prob, &prob_sat}) {
    pr->lower.assign(kApCount, -inf), pr->upper.assign(kApCount, inf);
    auto box = [&](int k, double lo, double hi) { pr->lower[k] = lo, pr->upper[k] = hi; };
    box(kApPhi, 0.05, 5);
    box(kApNs, 0.5, 5);
    box(kApAlpha0, 0.8, 4);
    box(kApTheta0, -0.2, 5);
    box(kApBeta, 0.2, 1.5);
    box(kApAb, -0.5, 2);
    box(kApClm0, 0, 2);
    box(kApDelta, 1e-3, 0.1);
    box(kApRs, 0, 1e5);
  }
  std::vector<double> x(p.begin(), p.end());
  auto run = [&](const LmProblem& pr, const std::string& what, const std::vector<int>& free, int iterations) {
    LmReport r = levenbergMarquardt(pr, x, free, iterations);
    if (rep) rep->stages.push_back({what, static_cast<int>(pr.points), r.iterations, r.rms, r.worst});
    return r;
  };
  run(prob_sat, "saturation (Vds >= 0.9 V): threshold(T, Vsb), K(T), alpha(T), clm",
      {kApVt0, kApVt1, kApGamma, kApAlpha0, kApAlpha1, kApLnK0, kApLnK1, kApClm0}, 20);
  run(prob, "all points: + Vdsat = Kv*Vgt^beta", {kApVt0, kApVt1, kApGamma, kApAlpha0, kApAlpha1, kApLnK0, kApLnK1,
                                                  kApClm0, kApLnKv0, kApBeta},
      15);
  x[kApPhi] = 4;  // nearly linear in Vsb
  run(prob, "+ DIBL, sqrt body effect, mobility degradation, Vdsat(T, Vsb), clm(T)",
      {kApVt0, kApVt1, kApVt2, kApGamma, kApGammaT, kApPhi, kApSigma, kApSigmaVsb, kApSigmaT, kApAlpha0, kApAlpha1,
       kApAlpha2,
       kApLnK0, kApLnK1, kApLnK2, kApTheta0, kApTheta1, kApTheta2, kApThetaVsb, kApLnKv0, kApLnKv1, kApBeta, kApAb,
       kApClm0, kApClm1},
      25);
  std::vector<int> all(kApCount);
  for (int k = 0; k < kApCount; ++k) all[k] = k;
  LmReport last = run(prob, "all parameters (overdrive smoothing, Vdseff delta, series resistance)", all, 25);
  for (int k = 0; k < kApCount; ++k) p[k] = x[k];
  if (rep) {
    rep->points = static_cast<int>(s.size());
    rep->iterations = 0;
    for (auto& st : rep->stages) rep->iterations += st.iterations;
    rep->rms_ln = last.rms;
  }
  return m;
}

}  // namespace obtra

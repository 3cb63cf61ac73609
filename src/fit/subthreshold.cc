#include "fit/subthreshold.hh"

#include <Eigen/Dense>
#include <fmt/format.h>

#include <algorithm>
#include <array>
#include <cmath>
#include <limits>

#include "fit/dual.hh"
#include "fit/lm.hh"
#include "util/fs.hh"

namespace obtra {

const std::array<LawParam, kSubRefCount>& subRefinements() {
  static const std::array<LawParam, kSubRefCount> k = {{
      {"phi", "V", "surface potential of the square-root body effect (0: linear in Vsb)", 0},
      {"n_vsb", "1/V", "slope factor n: Vsb term", 0},
      {"n_vsb2", "1/V^2", "slope factor n: Vsb^2 term", 0},
      {"n_tvsb", "1/V", "slope factor n: t*Vsb term", 0},
      {"n_vds", "1/V", "slope factor n: Vds term", 0},
      {"n_vsbvds", "1/V^2", "slope factor n: Vsb*Vds term", 0},
      {"n_tvds", "1/V", "slope factor n: t*Vds term", 0},
      {"lambda_vsb", "1/V", "DIBL coefficient lambda: Vsb term", 0},
      {"a0", "-", "drain factor 1 - exp(-A*Vds/vT): A = a0*exp(a1*t); a0 = A at T0", 1},
      {"a1", "-", "drain factor: ln A per t", 0},
      {"theta0", "-", "output conductance (1 + theta*Vds/vT)^p: theta at T0, Vsb = 0 (0: off)", 0},
      {"theta_t", "-", "output conductance: ln theta per t", 0},
      {"theta_vsb", "1/V", "output conductance: ln theta per V of Vsb", 0},
      {"p", "-", "output conductance: exponent p (0: off)", 0},
      {"s0", "-", "moderate-inversion onset: strength s at T0 (0: off); n becomes n/(1-s) above xc", 0},
      {"s_t", "-", "onset: s per t", 0},
      {"s_vsb", "1/V", "onset: s per V of Vsb", 0},
      {"k", "-", "onset: width factor of the softplus", 1},
      {"xc0", "V", "onset: overdrive xc where it sets in, at T0", 0},
      {"xc_t", "V", "onset: xc per t", 0},
      {"xc_vsb", "-", "onset: xc per V of Vsb", 0},
      {"isj", "A", "source junction: saturation current Isj (the floor at Vsb > 0)", 0},
  }};
  return k;
}

std::array<double, kSubRefCount> SubthresholdModel::neutralRefinements() {
  std::array<double, kSubRefCount> r{};
  for (int k = 0; k < kSubRefCount; ++k) r[k] = subRefinements()[k].neutral;
  return r;
}

namespace {

// Body-effect shape: Vsb when phi = 0, else 2*sqrt(phi)*(sqrt(phi + Vsb) - sqrt(phi)) (slope 1 at 0).
template <class S>
S bodyShape(const S& phi, double vsb) {
  using std::sqrt;
  if (value(phi) == 0) return S(vsb);
  S sp = sqrt(phi);
  return 2 * sp * (sqrt(phi + vsb) - sp);
}

// The pieces of the law at one bias: the core threshold, the slope factor and the core exponent.
template <class S>
struct SubCore {
  S vth, n, x, u;  // x: overdrive of the core (V), u = x/(n*vT)
};

template <class S>
SubCore<S> subCore(const S& vth_t, const S& n_t, const S& lam_t, const S& gam_t, const S* r, double tk, double vgs,
                   double vds, double vsb) {
  const double t = (tk - kTref_k) / 100, vt = thermalVoltage(tk);
  SubCore<S> c;
  c.vth = vth_t + gam_t * bodyShape(r[kSubPhi], vsb);
  c.n = n_t + r[kSubNVsb] * vsb + r[kSubNVsb2] * (vsb * vsb) + r[kSubNTVsb] * (t * vsb) + r[kSubNVds] * vds +
        r[kSubNVsbVds] * (vsb * vds) + r[kSubNTVds] * (t * vds);
  S lam = lam_t + r[kSubLamVsb] * vsb;
  c.x = vgs - c.vth + lam * vds * c.n / n_t;
  c.u = c.x / (c.n * vt);
  return c;
}

// ln of the channel current (A).
template <class S>
S subLnChannel(const S& vth_t, const S& n_t, const S& lam_t, const S& gam_t, const S* r, double tk, double vgs,
               double vds, double vsb, double w_over_l) {
  using std::exp, std::expm1, std::log, std::log1p;
  const double t = (tk - kTref_k) / 100, vt = thermalVoltage(tk);
  SubCore<S> c = subCore(vth_t, n_t, lam_t, gam_t, r, tk, vgs, vds, vsb);
  S ln_i = c.u + std::log(kI0PerSquare_a * w_over_l * (tk / kTref_k) * (tk / kTref_k));
  S a = r[kSubA0] * exp(r[kSubA1] * t);
  // The law's parameter box: outside it a fit step is refused (a non-finite residual), so that no
  // factor runs off to where its derivative vanishes.
  const double nan = std::numeric_limits<double>::quiet_NaN();
  if (!(value(a) >= 0.1 && value(a) <= 10)) return S(nan);
  ln_i += log(-expm1(-a * vds / vt));
  if (value(r[kSubTheta]) != 0) {
    S theta = r[kSubTheta] * exp(r[kSubThetaT] * t + r[kSubThetaVsb] * vsb);
    ln_i += r[kSubGdsP] * log1p(theta * vds / vt);
  }
  if (value(r[kSubMiS]) != 0) {
    S s = r[kSubMiS] + r[kSubMiST] * t + r[kSubMiSVsb] * vsb, k = r[kSubMiK];
    if (!(value(s) >= 0 && value(s) < 0.99)) return S(nan);
    S z = s * (c.x - r[kSubMiXc] - r[kSubMiXcT] * t - r[kSubMiXcVsb] * vsb) / (k * c.n * vt);
    ln_i -= k * softplus(z);
  }
  return ln_i;
}

double polyT(const Poly& p, double tk) { return p.c.empty() ? 0 : p(tk); }

}  // namespace

double SubthresholdModel::i0(double temp_k) const {
  return kI0PerSquare_a * (w_um / l_um) * std::pow(temp_k / kTref_k, 2);
}

double SubthresholdModel::vth(double temp_c) const { return vth_v(toKelvin(temp_c)); }

double SubthresholdModel::channel(double temp_c, double vgs, double vds, double vsb) const {
  double tk = toKelvin(temp_c);
  return std::exp(subLnChannel<double>(polyT(vth_v, tk), polyT(n, tk), polyT(lambda, tk), polyT(gamma, tk),
                                       ref.data(), tk, vgs, vds, vsb, w_um / l_um));
}

double SubthresholdModel::junction(double temp_c, double vsb) const {
  return ref[kSubIsj] * -std::expm1(-vsb / thermalVoltage(toKelvin(temp_c))) + gmin_s * vsb;
}

double SubthresholdModel::current(double temp_c, double vgs, double vds, double vsb) const {
  return channel(temp_c, vgs, vds, vsb) - junction(temp_c, vsb);
}

double SubthresholdModel::vth0(double temp_c, double vds, double vsb) const {
  double tk = toKelvin(temp_c);
  auto c = subCore<double>(polyT(vth_v, tk), polyT(n, tk), polyT(lambda, tk), polyT(gamma, tk), ref.data(), tk, 0,
                           vds, vsb);
  return -c.x;  // x = Vgs - vth0 at Vgs = 0
}

double SubthresholdModel::slope(double temp_c, double vds, double vsb) const {
  double tk = toKelvin(temp_c);
  return subCore<double>(polyT(vth_v, tk), polyT(n, tk), polyT(lambda, tk), polyT(gamma, tk), ref.data(), tk, 0, vds,
                         vsb)
      .n;
}

bool SubthresholdModel::refined() const {
  for (int k = 0; k < kSubRefCount; ++k)
    if (ref[k] != subRefinements()[k].neutral) return true;
  return false;
}

std::vector<double> subToVector(const SubthresholdModel& m) {
  auto coef = [](const Poly& p, int deg, double scale, std::vector<double>& out) {
    if (static_cast<int>(p.c.size()) != deg + 1 || p.x0 != kTref_k)
      throw Error("subthreshold law: core polynomial not of the fitted form");
    double f = 1;
    for (int k = 0; k <= deg; ++k) out.push_back(p.c[k] * f), f *= scale;
  };
  std::vector<double> v;
  coef(m.vth_v, 2, 100, v);
  coef(m.n, 2, 100, v);
  coef(m.lambda, 1, 100, v);
  coef(m.gamma, 1, 100, v);
  v.insert(v.end(), m.ref.begin(), m.ref.end());
  return v;
}

void subFromVector(SubthresholdModel& m, const std::vector<double>& p) {
  m.vth_v = Poly{kTref_k, {p[0], p[1] / 100, p[2] / 1e4}};
  m.n = Poly{kTref_k, {p[3], p[4] / 100, p[5] / 1e4}};
  m.lambda = Poly{kTref_k, {p[6], p[7] / 100}};
  m.gamma = Poly{kTref_k, {p[8], p[9] / 100}};
  for (int k = 0; k < kSubRefCount; ++k) m.ref[k] = p[kSubCore + k];
}

// ---------------------------------------------------------------------------------------------
// The bare law: per temperature, linear in the unknowns (y = a + b*Vgs + c*Vds + e*Vsb).

SubthresholdModel fitSubthresholdBare(const DeviceData& d, const std::vector<double>& floor_a,
                                      SubthresholdFitReport* rep) {
  const SweepGrid& g = d.grid;
  SubthresholdModel m;
  m.w_um = d.spec.w_um, m.l_um = d.spec.l_um;
  std::vector<double> tk_list, vth_list, n_list, lam_list, gam_list;
  for (size_t it = 0; it < g.temps_c.size(); ++it) {
    double tk = toKelvin(g.temps_c[it]), vt = thermalVoltage(tk);
    double i0 = m.i0(tk);
    std::vector<std::array<double, 5>> rows;
    for (size_t ib = 0; ib < g.vsb.size(); ++ib)
      for (size_t id = 0; id < g.vds.size(); ++id)
        for (size_t ig = 0; ig < g.vgs.size(); ++ig) {
          double i = d.i_channel[d.index(it, ib, id, ig)];
          if (!(i > kFloorFactor * floor_a[it] && i < kSubthresholdTop * i0)) continue;
          double y = std::log(i / i0) - std::log1p(-std::exp(-g.vds[id] / vt));
          rows.push_back({y, 1.0, g.vgs[ig], g.vds[id], g.vsb[ib]});
        }
    if (rows.size() < 8)
      throw Error(fmt::format("{}: only {} subthreshold points at {} C, too few to fit", d.spec.key(), rows.size(),
                              g.temps_c[it]));
    Eigen::MatrixXd A(rows.size(), 4);
    Eigen::VectorXd y(rows.size());
    for (size_t k = 0; k < rows.size(); ++k) {
      y(k) = rows[k][0];
      for (int c = 0; c < 4; ++c) A(k, c) = rows[k][c + 1];
    }
    Eigen::VectorXd p = A.colPivHouseholderQr().solve(y);
    double b = p(1);
    double n = 1 / (b * vt), vth = -p(0) / b, lam = p(2) / b, gam = -p(3) / b;
    double rms = std::sqrt((A * p - y).squaredNorm() / rows.size());
    tk_list.push_back(tk), vth_list.push_back(vth), n_list.push_back(n), lam_list.push_back(lam),
        gam_list.push_back(gam);
    if (rep) rep->per_temp.push_back({g.temps_c[it], n, vth, lam, gam, rms, static_cast<int>(rows.size())});
  }
  double vth_rms = 0;
  int deg_vth = tk_list.size() >= 4 ? 2 : static_cast<int>(tk_list.size()) - 1;
  int deg_lin = tk_list.size() >= 2 ? 1 : 0;
  m.vth_v = fitPoly(tk_list, vth_list, deg_vth, kTref_k, &vth_rms);
  m.n = fitPoly(tk_list, n_list, deg_lin, kTref_k);
  m.lambda = fitPoly(tk_list, lam_list, deg_lin, kTref_k);
  m.gamma = fitPoly(tk_list, gam_list, deg_lin, kTref_k);
  if (rep) rep->vth_poly_rms_v = vth_rms;
  return m;
}

// ---------------------------------------------------------------------------------------------
// The refined law, fitted globally.

namespace {

struct SubPoint {
  double tk, vgs, vds, vsb, ln_i, i;
};

// ln of the modelled source current, or a steep finite penalty where the law gives no current
// (channel below the junction: only while the fit explores, never at a fitted result).
// Fit coordinates: the parameters that must stay positive and span decades are fitted as their
// logarithms (phi, A at T0, theta at T0, the onset width k, Isj).
constexpr int kSubLogRefs[] = {kSubPhi, kSubA0, kSubTheta, kSubMiK, kSubIsj};
bool isLogRef(int k) {
  for (int r : kSubLogRefs)
    if (r == k) return true;
  return false;
}
std::vector<double> toFitCoords(const std::vector<double>& natural) {
  std::vector<double> f = natural;
  for (int r : kSubLogRefs) f[kSubCore + r] = std::log(natural[kSubCore + r]);
  return f;
}
std::vector<double> toNatural(const std::vector<double>& fit) {
  std::vector<double> n = fit;
  for (int r : kSubLogRefs) n[kSubCore + r] = std::exp(fit[kSubCore + r]);
  return n;
}

template <class S>
S lnSource(const S* p, const SubPoint& x, double w_over_l, double gmin) {
  using std::exp, std::log;
  const double t = (x.tk - kTref_k) / 100;
  S vth_t = p[0] + p[1] * t + p[2] * (t * t);
  S n_t = p[3] + p[4] * t + p[5] * (t * t);
  S lam_t = p[6] + p[7] * t;
  S gam_t = p[8] + p[9] * t;
  S r[kSubRefCount];
  for (int k = 0; k < kSubRefCount; ++k) r[k] = isLogRef(k) ? exp(p[kSubCore + k]) : p[kSubCore + k];
  S ln_ch = subLnChannel(vth_t, n_t, lam_t, gam_t, r, x.tk, x.vgs, x.vds, x.vsb, w_over_l);
  S junc = r[kSubIsj] * -std::expm1(-x.vsb / thermalVoltage(x.tk)) + gmin * x.vsb;
  S ch = exp(ln_ch);
  S src = ch - junc;
  if (value(src) <= 1e-3 * value(ch) || !(value(src) > 0)) return ln_ch + std::log(1e-3);
  return log(src);
}

LmProblem subProblem(const std::vector<SubPoint>& pts, double w_over_l, double gmin) {
  LmProblem prob;
  prob.points = pts.size();
  // The box of the law's parameters (fit coordinates): physical ranges, wide enough that no fitted
  // device sits on an edge that matters, narrow enough that no factor runs off to where its
  // derivative vanishes.
  const double inf = std::numeric_limits<double>::infinity();
  prob.lower.assign(kSubParams, -inf), prob.upper.assign(kSubParams, inf);
  auto box = [&](int ref, double lo, double hi) { prob.lower[kSubCore + ref] = lo, prob.upper[kSubCore + ref] = hi; };
  box(kSubPhi, std::log(0.02), std::log(100));
  box(kSubA0, std::log(0.3), std::log(3));
  box(kSubTheta, std::log(1e-4), std::log(1e3));
  box(kSubGdsP, 0, 3);
  box(kSubMiS, 1e-3, 0.9);
  box(kSubMiST, -1, 1);
  box(kSubMiSVsb, -1, 1);
  box(kSubMiXcVsb, -2, 2);
  box(kSubMiXc, -1, 0.5);
  box(kSubA1, -2, 2);
  box(kSubThetaT, -5, 5);
  box(kSubThetaVsb, -10, 10);
  box(kSubMiK, std::log(0.1), std::log(10));
  box(kSubIsj, std::log(1e-17), std::log(1e-12));
  prob.residuals = [&pts, w_over_l, gmin](const std::vector<double>& p, const std::vector<int>& free,
                                          std::vector<double>& r, std::vector<double>* jac) {
    auto eval = [&](const auto* q, size_t i) { return lnSource(q, pts[i], w_over_l, gmin) - pts[i].ln_i; };
    dualResiduals(pts.size(), p, free, eval, r, jac);
  };
  return prob;
}

}  // namespace

double subLnSourceGrad(const std::vector<double>& natural, double temp_c, double vgs, double vds, double vsb,
                       double w_over_l, double gmin, std::vector<double>* grad) {
  SubPoint x{toKelvin(temp_c), vgs, vds, vsb, 0, 0};
  std::vector<double> p = toFitCoords(natural);
  std::vector<Dual<kSubParams>> q(p.begin(), p.end());
  for (int k = 0; k < kSubParams; ++k) q[k] = Dual<kSubParams>::param(p[k], k);
  Dual<kSubParams> v = lnSource(q.data(), x, w_over_l, gmin);
  if (grad) {
    grad->assign(v.d, v.d + kSubParams);
    for (int r : kSubLogRefs) (*grad)[kSubCore + r] /= natural[kSubCore + r];  // d/dx = d/d(ln x) / x
  }
  return v.v;
}

SubthresholdModel fitSubthreshold(const DeviceData& d, double floor_bound_a, SubthresholdFitReport* rep) {
  const SweepGrid& g = d.grid;
  SubthresholdModel m;
  m.w_um = d.spec.w_um, m.l_um = d.spec.l_um;
  m.gmin_s = d.gmin;
  const double wl = m.w_um / m.l_um;

  // Fixed start: a generic sky130 FET, the refinements at their neutral values or, where the
  // neutral value is not a number the fit can move from, near it.
  std::vector<double> nat(kSubParams, 0);
  nat[0] = 0.5, nat[3] = 1.4, nat[6] = 0.02, nat[8] = 0.2;
  for (int k = 0; k < kSubRefCount; ++k) nat[kSubCore + k] = subRefinements()[k].neutral;
  nat[kSubCore + kSubPhi] = 50;        // sqrt body effect, nearly linear in Vsb
  nat[kSubCore + kSubTheta] = 0.08;    // with p = 0: no output conductance yet
  nat[kSubCore + kSubIsj] = 1e-14;     // the sky130 source junction
  std::vector<double> p = toFitCoords(nat);
  std::vector<SubPoint> pts;
  // The points the fit sees, by current alone: between the floor bound and kSubFitTop x I0(T)
  // (fixed for all stages, so that every stage minimises over the same points).
  auto selectByCurrent = [&](double top_of_i0) {
    pts.clear();
    for (size_t it = 0; it < g.temps_c.size(); ++it) {
      double tk = toKelvin(g.temps_c[it]), top = top_of_i0 * m.i0(tk);
      for (size_t ib = 0; ib < g.vsb.size(); ++ib)
        for (size_t id = 0; id < g.vds.size(); ++id)
          for (size_t ig = 0; ig < g.vgs.size(); ++ig) {
            double i = d.i_channel[d.index(it, ib, id, ig)];
            if (fitSeesPoint(id, ig) && i >= floor_bound_a && i <= top)
              pts.push_back({tk, g.vgs[ig], g.vds[id], g.vsb[ib], std::log(i), i});
          }
    }
  };
  auto freeOf = [](std::initializer_list<int> core, std::initializer_list<int> refs) {
    std::vector<int> f(core);
    for (int r : refs) f.push_back(kSubCore + r);
    return f;
  };
  auto run = [&](const std::string& what, const std::vector<int>& free, int iterations) {
    subFromVector(m, toNatural(p));
    if (pts.size() < 50)
      throw Error(fmt::format("{}: only {} subthreshold points, too few to fit", d.spec.key(), pts.size()));
    LmProblem prob = subProblem(pts, wl, d.gmin);
    LmReport r = levenbergMarquardt(prob, p, free, iterations);
    if (rep) rep->stages.push_back({what, static_cast<int>(pts.size()), r.iterations, r.rms, r.worst});
  };

  // Each stage starts its new parameters where they (nearly) leave the law as the previous stage
  // left it, so that no stage starts worse than the last ended.
  const std::vector<int> core = freeOf({0, 1, 2, 3, 4, 6, 7, 8, 9}, {});
  const std::vector<int> shape = freeOf({0, 1, 2, 3, 4, 5, 6, 7, 8, 9},
                                        {kSubPhi, kSubNVsb, kSubNVsb2, kSubNTVsb, kSubNVds, kSubNVsbVds, kSubNTVds,
                                         kSubLamVsb});
  std::vector<int> drain = shape;
  for (int r : {kSubA0, kSubA1, kSubTheta, kSubThetaT, kSubThetaVsb, kSubGdsP, kSubIsj}) drain.push_back(kSubCore + r);
  std::vector<int> onset = drain;
  for (int r : {kSubMiS, kSubMiXc, kSubMiXcT, kSubMiSVsb, kSubMiXcVsb}) onset.push_back(kSubCore + r);
  std::vector<int> all(kSubParams);
  for (int k = 0; k < kSubParams; ++k) all[k] = k;

  // The core on the deep subthreshold points (a pure exponential there), then every point: the
  // onset (the pfet_01v8 bend sets in well below threshold), the shape, the drain side, all.
  selectByCurrent(kSubFitDeep);
  run("core (bare form, global in T), I <= 1e-3 I0", core, 20);
  selectByCurrent(kSubFitTop);
  p[kSubCore + kSubMiS] = 0.3, p[kSubCore + kSubMiXc] = 0.2;  // sets in above every fitted point
  std::vector<int> core_onset = core;
  for (int r : {kSubMiS, kSubMiXc}) core_onset.push_back(kSubCore + r);
  run("+ moderate-inversion onset s, xc; I <= 0.02 I0", core_onset, 25);
  std::vector<int> shape_onset = shape;
  for (int r : {kSubMiS, kSubMiXc}) shape_onset.push_back(kSubCore + r);
  run("+ sqrt body effect, n(T, Vsb, Vds), lambda(Vsb)", shape_onset, 30);
  run("+ drain factor A(T), output conductance, source junction, onset(T, Vsb)", onset, 30);
  run("all parameters (onset width k free)", all, 40);
  subFromVector(m, toNatural(p));
  return m;
}

}  // namespace obtra

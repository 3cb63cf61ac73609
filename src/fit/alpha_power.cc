#include "fit/alpha_power.hh"

#include <Eigen/Dense>
#include <fmt/format.h>
#include <unsupported/Eigen/NonLinearOptimization>
#include <unsupported/Eigen/NumericalDiff>

#include <cmath>

#include "util/fs.hh"

namespace obtra {

void AlphaPowerModel::set(const double* p) {
  vt0 = p[0], vt1 = p[1], gs = p[2], a0 = p[3], a1 = p[4], lk0 = p[5], lk1 = p[6], lpv = p[7], lam = p[8];
}
void AlphaPowerModel::get(double* p) const {
  p[0] = vt0, p[1] = vt1, p[2] = gs, p[3] = a0, p[4] = a1, p[5] = lk0, p[6] = lk1, p[7] = lpv, p[8] = lam;
}

double AlphaPowerModel::vth(double temp_c, double vsb) const {
  return vt0 + vt1 * (toKelvin(temp_c) - kTref_k) + gs * vsb;
}

double AlphaPowerModel::current(double temp_c, double vgs, double vds, double vsb) const {
  double tk = toKelvin(temp_c);
  double vov = vgs - vth(temp_c, vsb);
  if (vov <= 0) return 0;
  double alpha = a0 + a1 * (tk - kTref_k);
  double k = std::exp(lk0) * std::pow(tk / kTref_k, lk1);
  double isat = k * std::pow(vov, alpha) * (1 + lam * vds);
  double vdsat = std::exp(lpv) * std::pow(vov, alpha / 2);
  if (vds >= vdsat) return isat;
  double r = vds / vdsat;
  return isat * (2 - r) * r;
}

bool isStrongInversion(const SubthresholdModel& sub, double temp_c, double vgs, double vds, double vsb) {
  double tk = toKelvin(temp_c);
  double vth_eff = sub.vth_v(tk) - sub.lambda(tk) * vds + sub.gamma(tk) * vsb;
  return vgs >= vth_eff + kStrongOverdrive_v;
}

namespace {

struct Sample {
  double t, vgs, vds, vsb, ln_i;
};

struct Functor {
  using Scalar = double;
  enum { InputsAtCompileTime = Eigen::Dynamic, ValuesAtCompileTime = Eigen::Dynamic };
  using InputType = Eigen::VectorXd;
  using ValueType = Eigen::VectorXd;
  using JacobianType = Eigen::MatrixXd;
  const std::vector<Sample>* s;
  int inputs() const { return AlphaPowerModel::kParams; }
  int values() const { return static_cast<int>(s->size()); }
  int operator()(const Eigen::VectorXd& x, Eigen::VectorXd& f) const {
    AlphaPowerModel m;
    m.set(x.data());
    for (size_t k = 0; k < s->size(); ++k) {
      const Sample& p = (*s)[k];
      double i = m.current(p.t, p.vgs, p.vds, p.vsb);
      // Below the model's threshold the log is undefined: a steep, smooth penalty instead.
      f(k) = i > 0 ? std::log(i) - p.ln_i : 10 + 100 * (m.vth(p.t, p.vsb) - p.vgs);
    }
    return 0;
  }
};

}  // namespace

AlphaPowerModel fitAlphaPower(const DeviceData& d, const SubthresholdModel& sub, AlphaFitReport* rep) {
  const SweepGrid& g = d.grid;
  std::vector<Sample> s;
  for (size_t it = 0; it < g.temps_c.size(); ++it)
    for (size_t ib = 0; ib < g.vsb.size(); ++ib)
      for (size_t id = 0; id < g.vds.size(); ++id)
        for (size_t ig = 0; ig < g.vgs.size(); ++ig) {
          double t = g.temps_c[it], vgs = g.vgs[ig], vds = g.vds[id], vsb = g.vsb[ib];
          double i = d.i_channel[d.index(it, ib, id, ig)];
          if (i > 0 && isStrongInversion(sub, t, vgs, vds, vsb)) s.push_back({t, vgs, vds, vsb, std::log(i)});
        }
  if (s.size() < 50) throw Error(fmt::format("{}: only {} strong-inversion points, too few to fit", d.spec.key(), s.size()));

  AlphaPowerModel m;
  // Start from the subthreshold threshold and the largest current.
  m.vt0 = sub.vth(kTref_k - kZeroCelsius_k) + 0.05;
  m.vt1 = sub.vth_v.c.size() > 1 ? sub.vth_v.c[1] : -1e-3;
  m.gs = sub.gamma(kTref_k);
  double best = -1e300, vov_best = 1;
  for (auto& p : s)
    if (p.ln_i > best && std::fabs(p.t - 25) < 13) best = p.ln_i, vov_best = p.vgs - m.vth(p.t, p.vsb);
  if (best < -1e299) best = s.front().ln_i;
  m.lk0 = best - m.a0 * std::log(std::max(vov_best, 0.1)) - std::log(1 + m.lam * g.vds.back());

  Eigen::VectorXd x(AlphaPowerModel::kParams);
  m.get(x.data());
  Functor f{&s};
  Eigen::NumericalDiff<Functor> nd(f);
  Eigen::LevenbergMarquardt<Eigen::NumericalDiff<Functor>> lm(nd);
  lm.parameters.maxfev = 4000;
  lm.parameters.xtol = 1e-10;
  lm.parameters.ftol = 1e-10;
  int status = lm.minimize(x);
  if (status <= 0) throw Error(fmt::format("{}: alpha-power fit did not converge (status {})", d.spec.key(), status));
  m.set(x.data());
  if (rep) {
    Eigen::VectorXd r(s.size());
    f(x, r);
    rep->points = static_cast<int>(s.size());
    rep->iterations = static_cast<int>(lm.iter);
    rep->rms_ln = std::sqrt(r.squaredNorm() / s.size());
  }
  return m;
}

}  // namespace obtra

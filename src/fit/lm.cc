#include "fit/lm.hh"

#include <Eigen/Dense>

#include <algorithm>
#include <cmath>

namespace obtra {

namespace {

double sumSquares(const std::vector<double>& r) {
  double s = 0;
  for (double x : r) s += x * x;
  return std::isfinite(s) ? s : HUGE_VAL;
}

}  // namespace

LmReport levenbergMarquardt(const LmProblem& prob, std::vector<double>& p, const std::vector<int>& free,
                            int iterations, int tries) {
  const size_t nf = free.size(), n = prob.points;
  LmReport rep;
  std::vector<double> r(n), jac(n * nf), r_try(n);
  prob.residuals(p, free, r, nullptr);
  double cost = sumSquares(r);
  rep.cost0 = cost;
  double mu = 1e-3;
  constexpr double kMuMax = 1e12, kMinGain = 1e-5;
  Eigen::MatrixXd a;
  Eigen::VectorXd g, d;
  bool fresh = false;  // a and g belong to the current p
  for (int it = 0; it < iterations && nf > 0; ++it) {
    if (!fresh) {
      // Normal equations over the free columns (rows with a non-finite residual left out).
      prob.residuals(p, free, r, &jac);
      cost = sumSquares(r);
      Eigen::MatrixXd jf(n, nf);
      Eigen::VectorXd rv(n);
      for (size_t i = 0; i < n; ++i) {
        bool ok = std::isfinite(r[i]);
        rv(i) = ok ? r[i] : 0;
        const double* jr = &jac[i * nf];
        for (size_t k = 0; k < nf; ++k) jf(i, k) = ok ? jr[k] : 0;
      }
      a = Eigen::MatrixXd::Zero(nf, nf);
      a.selfadjointView<Eigen::Lower>().rankUpdate(jf.transpose());
      a = a.selfadjointView<Eigen::Lower>();
      g = jf.transpose() * rv;
      d = a.diagonal();
      for (size_t k = 0; k < nf; ++k) d(k) = d(k) > 0 ? d(k) : 1;
      fresh = true;
    }
    ++rep.iterations;
    bool took = false;
    for (int t = 0; t < tries && !took && mu <= kMuMax; ++t) {
      Eigen::MatrixXd m = a;
      for (size_t k = 0; k < nf; ++k) m(k, k) += mu * d(k);
      Eigen::VectorXd step = m.ldlt().solve(-g);
      std::vector<double> q = p;
      for (size_t k = 0; k < nf; ++k) {
        double& x = q[free[k]];
        x += step(k);
        if (!prob.lower.empty()) x = std::max(x, prob.lower[free[k]]);
        if (!prob.upper.empty()) x = std::min(x, prob.upper[free[k]]);
      }
      prob.residuals(q, free, r_try, nullptr);
      double c = sumSquares(r_try);
      // A step counts when it lowers the cost by more than kMinGain of it: below that the fit has
      // converged for every use of it, and the iterations left cost no Jacobian (the same p, the
      // same normal equations) until the damping passes its cap.
      if (c < cost * (1 - kMinGain)) {
        p = q, cost = c, took = true, fresh = false, ++rep.accepted;
        mu = std::max(mu / 3, 1e-12);
      } else {
        mu *= 4;
      }
    }
    if (!took && mu > kMuMax) break;  // every later iteration would refuse the same steps
  }
  prob.residuals(p, free, r, nullptr);
  rep.cost = sumSquares(r);
  double s = 0, w = 0;
  for (double x : r) s += x * x, w = std::max(w, std::fabs(x));
  rep.rms = n ? std::sqrt(s / n) : 0;
  rep.worst = w;
  return rep;
}

}  // namespace obtra

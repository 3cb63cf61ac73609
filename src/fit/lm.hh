#pragma once
#include <algorithm>
#include <functional>
#include <stdexcept>
#include <string>
#include <vector>

#include "fit/dual.hh"

namespace obtra {

// Levenberg-Marquardt on a sum of squared residuals, with a fixed number of iterations from a
// given start: the result depends on the data and the start only, never on time or load. A step
// is taken when it lowers the cost by more than 1e-5 of it (Marquardt damping, scaled by the
// diagonal of the normal equations, divided by 3 after a step and multiplied by 4 after a refusal).
// An iteration after a refusal reuses the normal equations (the same parameters give the same
// ones); once the damping passes 1e12 with no step taken, every further iteration would refuse
// the same steps, so the loop ends there with the result the full count gives.
//
// residuals(p, free, r, jac): fill r (one residual per point) at parameters p; when jac is not
// null, also fill jac row-major over the free parameters, jac[i * free.size() + j] = dr_i/dp_free[j].
// A non-finite residual marks p as outside the law's domain: such a step is refused, like a step
// that raises the cost.
struct LmProblem {
  size_t points = 0;
  // Bounds of each parameter (empty: none). A step is projected into them: a parameter that would
  // leave its box stops at the edge.
  std::vector<double> lower, upper;
  std::function<void(const std::vector<double>& p, const std::vector<int>& free, std::vector<double>& r,
                     std::vector<double>* jac)>
      residuals;
};

// Residuals and their Jacobian by forward-mode differentiation: eval(q, i) is the residual of point
// i with q the parameters (as double, or as Dual<N> with the free ones as the N variables).
template <int N, class Eval>
void dualFill(size_t n, const std::vector<double>& p, const std::vector<int>& free, const Eval& eval,
              std::vector<double>& r, std::vector<double>& jac) {
  std::vector<Dual<N>> q(p.begin(), p.end());
  for (size_t j = 0; j < free.size(); ++j) q[free[j]] = Dual<N>::param(p[free[j]], static_cast<int>(j));
  const size_t nf = free.size();
  for (size_t i = 0; i < n; ++i) {
    Dual<N> v = eval(q.data(), i);
    r[i] = v.v;
    std::copy(v.d, v.d + nf, jac.begin() + i * nf);
  }
}
template <class Eval>
void dualResiduals(size_t n, const std::vector<double>& p, const std::vector<int>& free, const Eval& eval,
                   std::vector<double>& r, std::vector<double>* jac) {
  if (!jac) {
    for (size_t i = 0; i < n; ++i) r[i] = eval(p.data(), i);
    return;
  }
  const size_t nf = free.size();
  if (nf <= 8) return dualFill<8>(n, p, free, eval, r, *jac);
  if (nf <= 16) return dualFill<16>(n, p, free, eval, r, *jac);
  if (nf <= 24) return dualFill<24>(n, p, free, eval, r, *jac);
  if (nf <= 32) return dualFill<32>(n, p, free, eval, r, *jac);
  throw std::logic_error("dualResiduals: more than 32 free parameters");
}

struct LmReport {
  int iterations = 0;   // Jacobian evaluations
  int accepted = 0;     // steps that lowered the cost
  double cost0 = 0, cost = 0;  // sum of squared residuals, before and after
  double rms = 0, worst = 0;   // of the residuals at the result
};

// Minimises over the parameters listed in `free` (indices into p); the others stay as given.
// Each iteration evaluates the Jacobian at most once and tries at most `tries` damping factors.
LmReport levenbergMarquardt(const LmProblem& prob, std::vector<double>& p, const std::vector<int>& free,
                            int iterations, int tries = 8);

}  // namespace obtra

#include "fit/poly.hh"

#include <Eigen/Dense>

#include <cmath>

#include "util/fs.hh"

namespace obtra {

Poly fitPoly(const std::vector<double>& x, const std::vector<double>& y, int degree, double x0, double* rms_out) {
  if (x.size() != y.size() || static_cast<int>(x.size()) <= degree)
    throw Error("polynomial fit: too few points for the degree");
  Eigen::MatrixXd A(x.size(), degree + 1);
  Eigen::VectorXd b(x.size());
  for (size_t i = 0; i < x.size(); ++i) {
    double p = 1;
    for (int k = 0; k <= degree; ++k) A(i, k) = p, p *= (x[i] - x0);
    b(i) = y[i];
  }
  Eigen::VectorXd c = A.colPivHouseholderQr().solve(b);
  Poly out{x0, std::vector<double>(c.data(), c.data() + c.size())};
  if (rms_out) *rms_out = std::sqrt((A * c - b).squaredNorm() / x.size());
  return out;
}

}  // namespace obtra

#include "fit/table_fit.hh"

#include <Eigen/Dense>

#include <algorithm>
#include <cmath>

namespace obtra {

Table2D fitTableToSamples(const std::vector<double>& x, const std::vector<double>& y,
                          const std::vector<std::vector<double>>& node,
                          const std::vector<std::vector<double>>& centre) {
  const size_t n1 = x.size(), n2 = y.size();
  // Relative weights; a value near zero (a delay that changes sign at slow input and tiny load)
  // is weighted as if it were 5 % of the table's median magnitude.
  std::vector<double> mags;
  for (auto& r : node)
    for (double v : r) mags.push_back(std::fabs(v));
  std::nth_element(mags.begin(), mags.begin() + mags.size() / 2, mags.end());
  const double floor_v = 0.05 * mags[mags.size() / 2];
  auto w = [&](double v) { return 1.0 / std::max(std::fabs(v), floor_v); };

  const size_t n = n1 * n2, m = n + (n1 - 1) * (n2 - 1);
  Eigen::MatrixXd A = Eigen::MatrixXd::Zero(m, n);
  Eigen::VectorXd b(m);
  size_t row = 0;
  for (size_t i = 0; i < n1; ++i)
    for (size_t j = 0; j < n2; ++j, ++row) {
      A(row, i * n2 + j) = w(node[i][j]);
      b(row) = node[i][j] * w(node[i][j]);
    }
  for (size_t i = 0; i + 1 < n1; ++i)
    for (size_t j = 0; j + 1 < n2; ++j, ++row) {
      double c = centre[i][j], wc = w(c);
      for (size_t a = 0; a < 2; ++a)
        for (size_t e = 0; e < 2; ++e) A(row, (i + a) * n2 + j + e) = 0.25 * wc;
      b(row) = c * wc;
    }
  Eigen::VectorXd v = A.colPivHouseholderQr().solve(b);
  Table2D t;
  t.index_1 = x;
  t.index_2 = y;
  t.values.assign(n1, std::vector<double>(n2));
  for (size_t i = 0; i < n1; ++i)
    for (size_t j = 0; j < n2; ++j) t.values[i][j] = v(i * n2 + j);
  return t;
}

}  // namespace obtra

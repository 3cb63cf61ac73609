#include "fit/table_fit.hh"

#include <Eigen/Dense>

#include <algorithm>
#include <cmath>

namespace obtra {

double tableFitFloor(const std::vector<std::vector<double>>& values) {
  std::vector<double> mags;
  for (auto& r : values)
    for (double v : r) mags.push_back(std::fabs(v));
  if (mags.empty()) return 0;
  std::nth_element(mags.begin(), mags.begin() + mags.size() / 2, mags.end());
  return kTableFitFloor * mags[mags.size() / 2];
}

Table2D fitTableToSamples(const std::vector<double>& x, const std::vector<double>& y,
                          const std::vector<std::vector<double>>& node,
                          const std::vector<std::vector<double>>& centre) {
  const size_t n1 = x.size(), n2 = y.size();
  // Relative weights, with a floor for values near zero (tableFitFloor).
  const double floor_v = tableFitFloor(node);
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

namespace {

// |f''| at node k of a non-uniform axis (k clamped to the interior), f given at every node.
double secondDerivative(const std::vector<double>& x, const std::vector<double>& f, size_t k) {
  if (x.size() < 3) return 0;
  k = std::clamp<size_t>(k, 1, x.size() - 2);
  double h1 = x[k] - x[k - 1], h2 = x[k + 1] - x[k];
  return std::fabs(2 * ((f[k + 1] - f[k]) / h2 - (f[k] - f[k - 1]) / h1) / (h1 + h2));
}

}  // namespace

std::vector<CentreMiss> cellsMissingCentre(const Table2D& t, const std::vector<std::vector<double>>& node,
                                           const std::vector<std::vector<double>>& centre, double tol,
                                           double abs_floor) {
  const auto& x = t.index_1;
  const auto& y = t.index_2;
  const double floor_v = tableFitFloor(t.values);
  std::vector<CentreMiss> out;
  for (size_t i = 0; i + 1 < x.size(); ++i)
    for (size_t j = 0; j + 1 < y.size(); ++j) {
      double m = centre.at(i).at(j);
      double v = t.lookup(0.5 * (x[i] + x[i + 1]), 0.5 * (y[j] + y[j + 1]));
      if (std::fabs(v - m) <= std::max(tol * std::max(std::fabs(m), floor_v), abs_floor)) continue;
      // Bilinear error at a centre: (h1^2 |f_11| + h2^2 |f_22|) / 8, curvatures at the 4 corners.
      double e1 = 0, e2 = 0;
      for (size_t a = i; a <= i + 1; ++a)
        for (size_t b = j; b <= j + 1; ++b) {
          std::vector<double> col(x.size()), row(y.size());
          for (size_t k = 0; k < x.size(); ++k) col[k] = node[k][b];
          for (size_t k = 0; k < y.size(); ++k) row[k] = node[a][k];
          e1 += secondDerivative(x, col, a);
          e2 += secondDerivative(y, row, b);
        }
      e1 *= (x[i + 1] - x[i]) * (x[i + 1] - x[i]);
      e2 *= (y[j + 1] - y[j]) * (y[j + 1] - y[j]);
      out.push_back({i, j, e1 >= (e1 + e2) / 3, e2 >= (e1 + e2) / 3});
    }
  return out;
}

}  // namespace obtra

#pragma once
#include <vector>

namespace obtra {

// A polynomial in x - x0, coefficients from the constant term up.
struct Poly {
  double x0 = 0;
  std::vector<double> c;
  double operator()(double x) const {
    double s = 0, p = 1;
    for (double k : c) s += k * p, p *= (x - x0);
    return s;
  }
};

// Least-squares polynomial of the given degree (Eigen, QR). rms_out: residual rms.
Poly fitPoly(const std::vector<double>& x, const std::vector<double>& y, int degree, double x0,
             double* rms_out = nullptr);

}  // namespace obtra

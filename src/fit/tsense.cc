#include "fit/tsense.hh"

#include <fmt/format.h>

#include <algorithm>
#include <cmath>
#include <numeric>

#include "dev/device.hh"
#include "util/fs.hh"

namespace obtra {

ArrheniusFit ArrheniusFit::calibrate(double t1_c, double f1_hz, double t2_c, double f2_hz) {
  if (!(f1_hz > 0 && f2_hz > 0)) throw Error("temperature calibration needs positive frequencies");
  double x1 = 1 / toKelvin(t1_c), x2 = 1 / toKelvin(t2_c);
  if (std::fabs(x1 - x2) < 1e-12) throw Error("temperature calibration points coincide");
  ArrheniusFit f;
  f.a = (std::log(f1_hz) - std::log(f2_hz)) / (x1 - x2);
  f.b = std::log(f1_hz) - f.a * x1;
  return f;
}

double ArrheniusFit::lnF(double temp_c) const { return a / toKelvin(temp_c) + b; }

double ArrheniusFit::estimate(double freq_hz) const {
  return a / (std::log(freq_hz) - b) - kZeroCelsius_k;
}

ShapeFit ShapeFit::reference(const std::vector<double>& ref_t_c, const std::vector<double>& ref_f_hz) {
  if (ref_t_c.size() != ref_f_hz.size() || ref_t_c.size() < 4) throw Error("the ln F shape needs at least 4 reference points");
  std::vector<size_t> idx(ref_t_c.size());
  std::iota(idx.begin(), idx.end(), 0);
  std::sort(idx.begin(), idx.end(), [&](size_t i, size_t j) { return ref_t_c[i] > ref_t_c[j]; });  // 1/T ascending
  ShapeFit s;
  for (size_t i : idx) {
    s.inv_t.push_back(1 / toKelvin(ref_t_c[i]));
    s.ln_f.push_back(std::log(ref_f_hz[i]));
  }
  return s;
}

ShapeFit ShapeFit::calibrated(double t1_c, double f1_hz, double t2_c, double f2_hz) const {
  ShapeFit s = *this;
  double g1 = s.g(1 / toKelvin(t1_c)), g2 = s.g(1 / toKelvin(t2_c));
  if (std::fabs(g1 - g2) < 1e-12) throw Error("temperature calibration points coincide on the ln F shape");
  s.A = (std::log(f1_hz) - std::log(f2_hz)) / (g1 - g2);
  s.B = std::log(f1_hz) - s.A * g1;
  return s;
}

double ShapeFit::g(double x) const {
  // Lagrange cubic through the four reference points around x (ends: the outer four).
  size_t n = inv_t.size();
  size_t k = std::upper_bound(inv_t.begin(), inv_t.end(), x) - inv_t.begin();
  size_t lo = k < 2 ? 0 : std::min(k - 2, n - 4);
  double y = 0;
  for (size_t i = lo; i < lo + 4; ++i) {
    double w = 1;
    for (size_t j = lo; j < lo + 4; ++j)
      if (j != i) w *= (x - inv_t[j]) / (inv_t[i] - inv_t[j]);
    y += w * ln_f[i];
  }
  return y;
}

double ShapeFit::lnF(double temp_c) const { return A * g(1 / toKelvin(temp_c)) + B; }

double ShapeFit::estimate(double freq_hz) const {
  // ln F falls monotonically with 1/T over the reference: bisect within it.
  double target = std::log(freq_hz), lo = inv_t.front(), hi = inv_t.back();
  auto h = [&](double x) { return A * g(x) + B - target; };
  if (h(lo) * h(hi) > 0)
    throw Error(fmt::format("frequency {:.4g} Hz lies outside the reference sweep {:.1f}..{:.1f} C", freq_hz,
                            1 / hi - kZeroCelsius_k, 1 / lo - kZeroCelsius_k));
  for (int it = 0; it < 100; ++it) {
    double mid = 0.5 * (lo + hi);
    (h(lo) * h(mid) <= 0 ? hi : lo) = mid;
  }
  return 1 / (0.5 * (lo + hi)) - kZeroCelsius_k;
}

}  // namespace obtra

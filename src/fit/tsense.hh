#pragma once
#include <string>
#include <vector>

namespace obtra {

// Two-point temperature estimate from a leakage ring (the temperature-monitor paper by Kishimoto, Ishihara and Onodera, section 5):
// ln F = a / T + b, T in kelvin, a and b from two calibration points.
struct ArrheniusFit {
  double a = 0, b = 0;
  // temps in Celsius as the user gives them; the fit and the estimate work in kelvin (toKelvin).
  static ArrheniusFit calibrate(double t1_c, double f1_hz, double t2_c, double f2_hz);
  double lnF(double temp_c) const;
  double estimate(double freq_hz) const;  // Celsius
};

// The nonlinear correction of section 5: the shape of ln F against 1/T is taken once from a
// reference sweep (tt, one supply), ln F = A g(1/T) + B, and A, B calibrated at the same two points
// as the line. g interpolates the reference (cubic through the four nearest points in 1/T).
struct ShapeFit {
  std::vector<double> inv_t, ln_f;  // reference, ascending 1/T
  double A = 1, B = 0;
  // The reference curve alone (A = 1, B = 0), then a copy calibrated at two points.
  static ShapeFit reference(const std::vector<double>& ref_t_c, const std::vector<double>& ref_f_hz);
  ShapeFit calibrated(double t1_c, double f1_hz, double t2_c, double f2_hz) const;
  static ShapeFit calibrate(const std::vector<double>& ref_t_c, const std::vector<double>& ref_f_hz, double t1_c,
                            double f1_hz, double t2_c, double f2_hz) {
    return reference(ref_t_c, ref_f_hz).calibrated(t1_c, f1_hz, t2_c, f2_hz);
  }
  double g(double inv_t) const;
  double lnF(double temp_c) const;
  double estimate(double freq_hz) const;  // Celsius; Error outside the reference's range
};

}  // namespace obtra

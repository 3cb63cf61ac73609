#include <gtest/gtest.h>

#include <cmath>
#include <vector>

#include "fit/tsense.hh"

using namespace obtra;

namespace {
// An Arrhenius ring with some curvature in 1/T (as leakage shows at the cold end).
double ringF(double t_c, double scale = 1, double curve = 1.5e3) {
  double T = t_c + 273.15;
  return scale * std::exp(-7000 / T + 26 + curve * (1 / T - 1 / 323.15) * (1 / T - 1 / 323.15) * 1e3);
}
}  // namespace

TEST(Tsense, TwoPointLineRecoversAnExactArrheniusRing) {
  auto f = [](double t) { return std::exp(-7000 / (t + 273.15) + 26); };
  ArrheniusFit fit = ArrheniusFit::calibrate(20, f(20), 80, f(80));
  for (double t = 10; t <= 100; t += 5) EXPECT_NEAR(fit.estimate(f(t)), t, 1e-9);
}

TEST(Tsense, ShapeCorrectionRemovesCurvatureTheLineCannot) {
  std::vector<double> rt, rf;
  for (double t = 0; t <= 110; t += 10) rt.push_back(t), rf.push_back(ringF(t));
  // Another corner: same shape, other prefactor and slope scale.
  auto g = [](double t) { return std::pow(ringF(t), 1.05) * 3.0; };
  ArrheniusFit lin = ArrheniusFit::calibrate(20, g(20), 80, g(80));
  ShapeFit sh = ShapeFit::calibrate(rt, rf, 20, g(20), 80, g(80));
  double worst_lin = 0, worst_shape = 0;
  for (double t = 10; t <= 100; t += 5) {
    worst_lin = std::max(worst_lin, std::fabs(lin.estimate(g(t)) - t));
    worst_shape = std::max(worst_shape, std::fabs(sh.estimate(g(t)) - t));
  }
  EXPECT_GT(worst_lin, 1.0);
  EXPECT_LT(worst_shape, 0.05);
}

// The fit works in kelvin: held-out temperatures would show a line fitted on Celsius (the fault
// tests/faults/celsius_for_kelvin.patch plants in a copy of the source), which reproduces its two
// calibration points and misses every other temperature.
TEST(Tsense, TheLineIsInKelvinAndACelsiusLineMissesHeldOutTemperatures) {
  auto f = [](double t) { return std::exp(-7000 / (t + 273.15) + 26); };
  ArrheniusFit right = ArrheniusFit::calibrate(20, f(20), 80, f(80));
  EXPECT_NEAR(right.a, -7000, 1e-6);
  EXPECT_NEAR(right.b, 26, 1e-9);
  // The same two-point line fitted on Celsius.
  double x1 = 1 / 20.0, x2 = 1 / 80.0, a = (std::log(f(20)) - std::log(f(80))) / (x1 - x2), b = std::log(f(20)) - a * x1;
  double worst = 0;
  for (double t = 10; t <= 100; t += 5) worst = std::max(worst, std::fabs(a / (std::log(f(t)) - b) - t));
  EXPECT_GT(worst, 1.0);  // past the tsense gate's bound
  EXPECT_NEAR(right.estimate(f(47.5)), 47.5, 1e-9);
}

TEST(Tsense, ShapeEstimateOutsideTheReferenceIsAnError) {
  std::vector<double> rt, rf;
  for (double t = 0; t <= 110; t += 10) rt.push_back(t), rf.push_back(ringF(t));
  ShapeFit sh = ShapeFit::calibrate(rt, rf, 20, ringF(20), 80, ringF(80));
  EXPECT_THROW(sh.estimate(ringF(150)), std::exception);
}

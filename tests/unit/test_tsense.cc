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

TEST(Tsense, PlantedCelsiusForKelvinIsCaughtByTheHeldOutError) {
  auto f = [](double t) { return std::exp(-7000 / (t + 273.15) + 26); };
  ArrheniusFit right = ArrheniusFit::calibrate(20, f(20), 80, f(80), true);
  ArrheniusFit wrong = ArrheniusFit::calibrate(20, f(20), 80, f(80), false);
  // Both reproduce the calibration points; only held-out temperatures tell them apart.
  EXPECT_NEAR(wrong.estimate(f(20)), 20, 1e-6);
  EXPECT_NEAR(wrong.estimate(f(80)), 80, 1e-6);
  double worst = 0;
  for (double t = 10; t <= 100; t += 5) worst = std::max(worst, std::fabs(wrong.estimate(f(t)) - t));
  EXPECT_GT(worst, 2.0);  // the check's tolerance on the estimate
  EXPECT_NEAR(right.estimate(f(47.5)), 47.5, 1e-9);
}

TEST(Tsense, ShapeEstimateOutsideTheReferenceIsAnError) {
  std::vector<double> rt, rf;
  for (double t = 0; t <= 110; t += 10) rt.push_back(t), rf.push_back(ringF(t));
  ShapeFit sh = ShapeFit::calibrate(rt, rf, 20, ringF(20), 80, ringF(80));
  EXPECT_THROW(sh.estimate(ringF(150)), std::exception);
}

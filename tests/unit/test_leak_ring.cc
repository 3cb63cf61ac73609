#include <gtest/gtest.h>

#include "charz/leak_ring.hh"
#include "util/fs.hh"
#include "device_fixtures.hh"

using namespace obtra;

namespace {
PointResult point(double t_a, double t_m, double t_b, double v_lo, double v_hi) {
  PointResult r;
  r.ok = true;
  r.values = {{"t_a", t_a}, {"t_m", t_m}, {"t_b", t_b}, {"v_lo", v_lo}, {"v_hi", v_hi}, {"i_osc", -1e-6}, {"i_leak", 1e-9}};
  return r;
}
Batch batchOf(size_t n) {
  Batch b{"leak ring test", Deck("t", "{points}"), {}, {}};
  for (size_t i = 0; i < n; ++i) b.points.push_back({"p" + std::to_string(i), "", {}});
  return b;
}
}  // namespace

TEST(LeakRing, SteadyFullSwingPointGivesEightCyclesOverTheWindow) {
  std::vector<std::pair<double, double>> tv = {{20, 1.8}};
  auto pts = leakRingResults(batchOf(1), {point(0.1, 0.2, 0.3, 0.0, 1.8)}, tv);
  EXPECT_NEAR(pts[0].freq_hz, 8 / 0.2, 1e-9);
}

TEST(LeakRing, PartialSwingIsAnErrorNamingThePoint) {
  std::vector<std::pair<double, double>> tv = {{20, 1.8}};
  try {
    leakRingResults(batchOf(1), {point(0.1, 0.2, 0.3, 0.5, 1.8)}, tv);
    FAIL() << "partial swing accepted";
  } catch (const Error& e) {
    EXPECT_NE(std::string(e.what()).find("p0"), std::string::npos);
    EXPECT_NE(std::string(e.what()).find("full swing"), std::string::npos);
  }
}

TEST(LeakRing, UnsteadyPeriodIsAnError) {
  std::vector<std::pair<double, double>> tv = {{20, 1.8}};
  EXPECT_THROW(leakRingResults(batchOf(1), {point(0.1, 0.2, 0.31, 0.0, 1.8)}, tv), Error);
}

TEST(LeakRing, ModelCalibrationReproducesItsPointsAndSurvivesJson) {
  LeakRingModel m = testfix::syntheticLeakModel();
  m.domain = {10, 100, 1.5, 1.95, 5};
  EXPECT_NEAR(m.frequency(1.8, 20), 38.6, 1e-6 * 38.6);
  EXPECT_NEAR(m.frequency(1.8, 80), 1275, 1e-6 * 1275);
  LeakRingModel back = LeakRingModel::fromJson(m.toJson(), "test");
  EXPECT_NEAR(back.frequency(1.6, 55), m.frequency(1.6, 55), 1e-9 * m.frequency(1.6, 55));
  EXPECT_THROW(LeakRingModel::fromJson("{\"config\": \"N_leak\"}", "test"), Error);
}

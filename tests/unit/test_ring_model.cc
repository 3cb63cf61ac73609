// The enable-NAND ring model (src/charz/ring.hh) on synthetic data only: the stage currents'
// interpolation, the choice of the calibration pair, the calibration, the gate over held-out runs,
// the checks on a ring run, the model file, the held-out plane, and `predict ring` on a model file.
// No ngspice and no PDK: every number is made and checked here.
#include <fmt/format.h>
#include <gtest/gtest.h>
#include <nlohmann/json.hpp>

#include <algorithm>
#include <cmath>
#include <functional>
#include <string>
#include <utility>
#include <vector>

#include "cases.hh"
#include "charz/ring.hh"
#include "report/gate.hh"
#include "util/fs.hh"

using namespace obtra;

namespace {

using TV = std::pair<double, double>;  // (temp_c, vdd)

// ln I of network k (0 n_full, 1 n_low, 2 p_full, 3 p_low) at (T, V): a T*T and a V*V term make it
// not bilinear, and it moves with T, V and T*V, so the four corners of every grid cell differ. The
// four networks have different coefficients, so In/Ip varies over the plane.
double lnI(int k, double t, double v) {
  static const double a[4] = {-9.10, -9.75, -10.20, -10.90};
  static const double b[4] = {-2.1e-3, -1.4e-3, -1.2e-3, -0.7e-3};
  static const double c[4] = {1.60, 2.30, 2.10, 2.80};
  static const double d[4] = {4.0e-4, 7.0e-4, -3.0e-4, 5.0e-4};
  static const double e[4] = {6.0e-6, 4.0e-6, 9.0e-6, 2.0e-6};
  static const double f[4] = {-0.30, -0.45, -0.20, -0.55};
  return a[k] + b[k] * t + c[k] * v + d[k] * t * v + e[k] * t * t + f[k] * v * v;
}

const std::vector<double> kSmallTemps = {-40, 0, 60, 125};
const std::vector<double> kSmallVdds = {1.2, 1.5, 1.8, 1.95};

// Tables of exp(ln(k, T, V)) on a grid.
StageCurrents currentsOf(const std::vector<double>& ts, const std::vector<double>& vs,
                         const std::function<double(int, double, double)>& ln) {
  StageCurrents c;
  c.temps_c = ts;
  c.vdds = vs;
  c.tables.assign(4, std::vector<std::vector<double>>(ts.size(), std::vector<double>(vs.size())));
  for (int k = 0; k < 4; ++k)
    for (size_t i = 0; i < ts.size(); ++i)
      for (size_t j = 0; j < vs.size(); ++j) c.tables[k][i][j] = std::exp(ln(k, ts[i], vs[j]));
  return c;
}

StageCurrents smallSynthetic() { return currentsOf(kSmallTemps, kSmallVdds, lnI); }

// The expected current, written out here: find the grid cell holding (T, V) (the last cell for a
// point on the last node), weigh ln I at its four corners bilinearly, exponentiate.
double expectedCurrent(int k, const std::vector<double>& ts, const std::vector<double>& vs, double v, double t) {
  size_t i = 0, j = 0;
  while (i + 2 < ts.size() && t > ts[i + 1]) ++i;
  while (j + 2 < vs.size() && v > vs[j + 1]) ++j;
  const double t0 = ts[i], t1 = ts[i + 1], v0 = vs[j], v1 = vs[j + 1];
  const double u = (t - t0) / (t1 - t0), w = (v - v0) / (v1 - v0);
  const double l00 = lnI(k, t0, v0), l01 = lnI(k, t0, v1), l10 = lnI(k, t1, v0), l11 = lnI(k, t1, v1);
  return std::exp(l00 * (1 - u) * (1 - w) + l01 * (1 - u) * w + l10 * u * (1 - w) + l11 * u * w);
}
double expectedSmall(int k, double v, double t) { return expectedCurrent(k, kSmallTemps, kSmallVdds, v, t); }

// In_eff and Ip_eff at a grid node, from the planted law (no interpolation at a node).
double nodeIn(double t, double v) { return (std::exp(lnI(0, t, v)) + std::exp(lnI(1, t, v))) / 2; }
double nodeIp(double t, double v) { return (std::exp(lnI(2, t, v)) + std::exp(lnI(3, t, v))) / 2; }

// f = 1 / (2 N V (Kn / In + Kp / Ip)), N = stages + 1.
double ringFreq(int stages, double v, double in, double ip, double kn, double kp) {
  return 1 / (2.0 * (stages + 1) * v * (kn / in + kp / ip));
}

RingPoint pointAt(double t, double v, double f) {
  RingPoint p{t, v};
  p.freq_hz = f;
  return p;
}

constexpr double kKn = 3.0e-15, kKp = 5.0e-15;
const TV kCalA = {0, 1.5}, kCalB = {60, 1.8};  // grid nodes of the small grid with different In/Ip

// A model calibrated on the small synthetic grid at kCalA and kCalB from kKn, kKp.
RingModel syntheticModel() {
  RingSpec spec;  // hd inv_1 lod tt, 20 stages
  auto f = [&](TV p) { return ringFreq(spec.stages, p.second, nodeIn(p.first, p.second), nodeIp(p.first, p.second), kKn, kKp); };
  return calibrateRing(spec, smallSynthetic(), pointAt(kCalA.first, kCalA.second, f(kCalA)),
                       pointAt(kCalB.first, kCalB.second, f(kCalB)));
}

// Currents on the real ring grid whose ln(In_eff / Ip_eff) is lr(T, V): the n tables' mean is
// 1e-4 exp(lr), the p tables' mean 1e-4 (full and low differ in each).
StageCurrents ratioCurrents(const std::function<double(double, double)>& lr) {
  return currentsOf(ringGridTemps(), ringGridVdds(), [&](int k, double t, double v) {
    static const double share[4] = {1.5, 0.5, 1.2, 0.8};
    return std::log(1e-4 * share[k]) + (k < 2 ? lr(t, v) : 0.0);
  });
}
bool at(double t, double v, TV p) { return std::fabs(t - p.first) < 1e-6 && std::fabs(v - p.second) < 1e-6; }
// A small, smooth background ratio (within +/-0.02), and planted values at chosen nodes.
std::function<double(double, double)> planted(std::vector<std::pair<TV, double>> plants) {
  return [plants](double t, double v) {
    for (auto& [p, x] : plants)
      if (at(t, v, p)) return x;
    return 0.01 * std::sin(t / 17.0) + 0.01 * std::cos(v * 9.0);
  };
}
void expectPair(const std::pair<TV, TV>& got, TV lo, TV hi, const std::string& why) {
  EXPECT_NEAR(got.first.first, lo.first, 1e-9) << why;
  EXPECT_NEAR(got.first.second, lo.second, 1e-9) << why;
  EXPECT_NEAR(got.second.first, hi.first, 1e-9) << why;
  EXPECT_NEAR(got.second.second, hi.second, 1e-9) << why;
}

PointResult ringValues(double t_a, double t_m, double t_b, double v_lo, double v_hi) {
  PointResult r;
  r.ok = true;
  r.values = {{"t_a", t_a}, {"t_m", t_m}, {"t_b", t_b}, {"v_hi", v_hi}, {"v_lo", v_lo}, {"i_osc", -2.5e-5}, {"i_leak", 3e-9}};
  return r;
}
Batch ringBatchOf(size_t n) {
  Batch b{"ring model test", Deck("t", "{points}"), {}, {}};
  for (size_t i = 0; i < n; ++i) b.points.push_back({"p" + std::to_string(i), "", {}});
  return b;
}

int lines(const std::string& s) { return static_cast<int>(std::count(s.begin(), s.end(), '\n')); }

}  // namespace

// 1. current() is ln-bilinear over (T, V) in every cell, the last one and its last node included;
// outside the grid it is an Error; ieffN/ieffP are the means of their own two tables.
TEST(RingModel, StageCurrentsAreBilinearInLnIAndRefuseOutsideTheGrid) {
  StageCurrents c = smallSynthetic();
  const std::vector<std::pair<TV, std::string>> pts = {
      {{30, 1.5}, "off the grid in T only"},        {{0, 1.65}, "off the grid in V only"},
      {{37, 1.33}, "off the grid in both"},          {{100, 1.9}, "last interval of both axes"},
      {{-17.5, 1.9}, "last V interval"},             {{100, 1.26}, "last T interval"},
      {{125, 1.95}, "the last grid node"},           {{-40, 1.2}, "the first grid node"},
      {{60, 1.8}, "an inner grid node"}};
  for (int k = 0; k < 4; ++k)
    for (auto& [p, what] : pts) {
      double want = expectedSmall(k, p.second, p.first);
      EXPECT_NEAR(c.current(k, p.second, p.first), want, 1e-12 * want) << StageCurrents::kNames[k] << " at " << what;
    }
  // The planted law is not bilinear: the interpolation differs from it off the grid, so the
  // comparison above tells ln-bilinear from anything that reproduces the law.
  EXPECT_GT(std::fabs(c.current(0, 1.33, 37) / std::exp(lnI(0, 37, 1.33)) - 1), 1e-4);
  EXPECT_GT(std::fabs(c.current(2, 1.9, 100) / std::exp(lnI(2, 100, 1.9)) - 1), 1e-5);
  // At the last node it is the table's own value.
  for (int k = 0; k < 4; ++k) EXPECT_NEAR(c.current(k, 1.95, 125), c.tables[k][3][3], 1e-12 * c.tables[k][3][3]);
  // Outside the grid, on any side: an Error.
  for (TV out : std::vector<TV>{{126, 1.5}, {-41, 1.5}, {50, 1.19}, {50, 1.96}, {126, 1.96}, {-41, 1.19}})
    for (int k = 0; k < 4; ++k)
      EXPECT_THROW(c.current(k, out.second, out.first), Error) << out.first << " C " << out.second << " V";
  EXPECT_THROW(c.ieffN(1.96, 50), Error);
  EXPECT_THROW(c.ieffP(1.5, -41), Error);
  // The effective currents: each the mean of its own network's two tables.
  for (TV p : std::vector<TV>{{37, 1.33}, {100, 1.9}, {0, 1.5}}) {
    double n = (expectedSmall(0, p.second, p.first) + expectedSmall(1, p.second, p.first)) / 2;
    double q = (expectedSmall(2, p.second, p.first) + expectedSmall(3, p.second, p.first)) / 2;
    EXPECT_NEAR(c.ieffN(p.second, p.first), n, 1e-12 * n) << p.first;
    EXPECT_NEAR(c.ieffP(p.second, p.first), q, 1e-12 * q) << p.first;
    EXPECT_GT(std::fabs(n / q - 1), 0.05) << "the n and p tables must differ for this check to mean anything";
  }
}

// 2. The calibration pair is (lowest, highest) ln(In/Ip) among inner candidates, in both orders of
// planting; corners, edge bands and points next to held-out points are never chosen; equal
// ratios everywhere are an Error.
TEST(RingModel, CalibrationPairIsTheInnerMinimumAndMaximumOfTheRatio) {
  const TV A = {20, 1.5}, B = {80, 1.7};
  const std::vector<TV> corners = {{-40, 1.2}, {125, 1.2}, {-40, 1.95}, {125, 1.95}};
  // Max at A, min at B: (B, A). Then max at B, min at A: (A, B).
  expectPair(chooseRingCalibration(ratioCurrents(planted({{A, 1.0}, {B, -1.0}})), corners), B, A, "max at A, min at B");
  expectPair(chooseRingCalibration(ratioCurrents(planted({{A, -1.0}, {B, 1.0}})), corners), A, B, "max at B, min at A");
  // A larger extreme (either sign) on a corner, an edge, or less than 10 C / 50 mV inside an edge: ignored.
  const std::vector<TV> outside = {{-40, 1.2},  {125, 1.2},  {-40, 1.95}, {125, 1.95}, {-40, 1.6},  {125, 1.6},
                                   {50, 1.2},   {50, 1.95},  {-35, 1.5},  {120, 1.5},  {50, 1.225}, {50, 1.925},
                                   {-35, 1.225}, {120, 1.925}};
  for (TV e : outside)
    for (double x : {5.0, -5.0})
      expectPair(chooseRingCalibration(ratioCurrents(planted({{A, 1.0}, {B, -1.0}, {e, x}})), corners), B, A,
                 fmt::format("{} planted at {} C {} V", x, e.first, e.second));
  // Exactly 10 C and 50 mV inside the edges is a candidate (the header's "at least").
  expectPair(chooseRingCalibration(ratioCurrents(planted({{A, 1.0}, {B, -1.0}, {{-30, 1.25}, 5.0}})), corners), B,
             {-30, 1.25}, "a larger maximum exactly 10 C / 50 mV inside");
  expectPair(chooseRingCalibration(ratioCurrents(planted({{A, 1.0}, {B, -1.0}, {{115, 1.9}, -5.0}})), corners),
             {115, 1.9}, A, "a smaller minimum exactly 10 C / 50 mV inside");
  // A larger maximum at C: chosen with no held-out point near it, skipped when one is within 2.5 C
  // and 12.5 mV; the same for a smaller minimum at D.
  const TV C = {50, 1.6}, D = {30, 1.8};
  auto withC = ratioCurrents(planted({{A, 1.0}, {B, -1.0}, {C, 5.0}}));
  expectPair(chooseRingCalibration(withC, corners), B, C, "C not near a held-out point");
  std::vector<TV> nearC = corners;
  nearC.push_back({51.2, 1.611});
  expectPair(chooseRingCalibration(withC, nearC), B, A, "held-out point at 51.2 C 1.611 V next to C");
  std::vector<TV> nearC2 = corners;
  nearC2.push_back({48.6, 1.589});
  expectPair(chooseRingCalibration(withC, nearC2), B, A, "held-out point at 48.6 C 1.589 V next to C");
  for (TV far : std::vector<TV>{{52.6, 1.6}, {50, 1.613}, {47.4, 1.6}, {50, 1.587}}) {
    std::vector<TV> h = corners;
    h.push_back(far);
    expectPair(chooseRingCalibration(withC, h), B, C, fmt::format("held-out point at {} C {} V is not near C", far.first, far.second));
  }
  auto withD = ratioCurrents(planted({{A, 1.0}, {B, -1.0}, {D, -5.0}}));
  expectPair(chooseRingCalibration(withD, corners), D, A, "D not near a held-out point");
  std::vector<TV> nearD = corners;
  nearD.push_back({31.0, 1.79});
  expectPair(chooseRingCalibration(withD, nearD), B, A, "held-out point at 31 C 1.79 V next to D");
  // Every candidate with the same ratio: an Error.
  EXPECT_THROW(chooseRingCalibration(ratioCurrents([](double, double) { return 0.0; }), corners), Error);
  EXPECT_THROW(chooseRingCalibration(ratioCurrents([](double, double) { return 0.3; }), {}), Error);
}

// 3. Two ring runs made from known Kn, Kp give back Kn, Kp and their own frequencies, in either
// order; equal n/p ratios or a negative constant are Errors.
TEST(RingModel, CalibrationRecoversPlantedConstants) {
  RingSpec spec;
  StageCurrents cur = smallSynthetic();
  auto f = [&](TV p, double kn, double kp) {
    return ringFreq(spec.stages, p.second, nodeIn(p.first, p.second), nodeIp(p.first, p.second), kn, kp);
  };
  ASSERT_GT(std::fabs(std::log(nodeIn(0, 1.5) / nodeIp(0, 1.5)) - std::log(nodeIn(60, 1.8) / nodeIp(60, 1.8))), 0.05);
  RingPoint p1 = pointAt(kCalA.first, kCalA.second, f(kCalA, kKn, kKp));
  RingPoint p2 = pointAt(kCalB.first, kCalB.second, f(kCalB, kKn, kKp));
  RingModel m = calibrateRing(spec, cur, p1, p2);
  EXPECT_NEAR(m.k_n_f, kKn, 1e-9 * kKn);
  EXPECT_NEAR(m.k_p_f, kKp, 1e-9 * kKp);
  EXPECT_NEAR(m.frequency(p1.vdd, p1.temp_c), p1.freq_hz, 1e-9 * p1.freq_hz);
  EXPECT_NEAR(m.frequency(p2.vdd, p2.temp_c), p2.freq_hz, 1e-9 * p2.freq_hz);
  EXPECT_EQ(m.cal1, kCalA);
  EXPECT_EQ(m.cal2, kCalB);
  RingModel s = calibrateRing(spec, cur, p2, p1);
  EXPECT_NEAR(s.k_n_f, kKn, 1e-9 * kKn);
  EXPECT_NEAR(s.k_p_f, kKp, 1e-9 * kKp);
  EXPECT_NEAR(s.k_n_f, m.k_n_f, 1e-12 * kKn);
  EXPECT_NEAR(s.k_p_f, m.k_p_f, 1e-12 * kKp);
  // Another stage count: the constants do not depend on N.
  RingSpec ten = spec;
  ten.stages = 10;
  RingModel t = calibrateRing(ten, cur, pointAt(0, 1.5, ringFreq(10, 1.5, nodeIn(0, 1.5), nodeIp(0, 1.5), kKn, kKp)),
                              pointAt(60, 1.8, ringFreq(10, 1.8, nodeIn(60, 1.8), nodeIp(60, 1.8), kKn, kKp)));
  EXPECT_NEAR(t.k_n_f, kKn, 1e-9 * kKn);
  EXPECT_NEAR(t.k_p_f, kKp, 1e-9 * kKp);
  // The same n/p ratio everywhere (p tables 0.45 of the n tables): the points cannot separate Kn from Kp.
  StageCurrents same = currentsOf(kSmallTemps, kSmallVdds,
                                  [](int k, double t, double v) { return k < 2 ? lnI(k, t, v) : lnI(k - 2, t, v) + std::log(0.45); });
  EXPECT_THROW(calibrateRing(spec, same, p1, p2), Error);
  // Frequencies that only a negative Kn (or Kp) explains: an Error.
  for (auto [kn, kp] : std::vector<std::pair<double, double>>{{-0.5e-15, 5e-15}, {3e-15, -0.4e-15}}) {
    for (TV p : {kCalA, kCalB})
      ASSERT_GT(kn / nodeIn(p.first, p.second) + kp / nodeIp(p.first, p.second), 0) << "the planted frequency must be positive";
    EXPECT_THROW(calibrateRing(spec, cur, pointAt(0, 1.5, f(kCalA, kn, kp)), pointAt(60, 1.8, f(kCalB, kn, kp))), Error)
        << kn << " " << kp;
  }
}

// 4. The ring_model gate over ringErrors takes the signed worst over the points and names its
// point, whatever the order; one point past +/-5 % fails it, +/-4.9 % passes.
TEST(RingModel, GateTakesTheWorstHeldOutPoint) {
  RingModel m = syntheticModel();
  const Gate& g = gate("ring_model");
  // A run whose model error is e: the run's frequency is the model's / (1 + e).
  auto run = [&](double t, double v, double e) { return pointAt(t, v, m.frequency(v, t) / (1 + e)); };
  std::vector<RingPoint> runs = {run(-12.3, 1.41, 0.01), run(37.5, 1.633, -0.049), run(101.7, 1.877, 0.03)};
  for (int order = 0; order < 2; ++order) {
    auto errs = ringErrors(m, runs);
    ASSERT_EQ(errs.size(), 3u);
    for (size_t k = 0; k < 3; ++k) {
      EXPECT_NEAR(errs[k].ours, m.frequency(runs[k].vdd, runs[k].temp_c), 1e-12 * errs[k].ours);
      EXPECT_EQ(errs[k].ref, runs[k].freq_hz);
    }
    GateResult r = evaluate(g, "ring_model/test/synthetic", "synthetic ring model", errs);
    EXPECT_TRUE(r.pass) << r.measured();
    EXPECT_NEAR(r.worst, -0.049, 1e-9) << order;
    EXPECT_NEAR(r.value, -0.049, 1e-9) << order;
    EXPECT_EQ(r.where, "37.5 C, 1.633 V") << order;
    EXPECT_EQ(r.n, 3);
    std::reverse(runs.begin(), runs.end());
  }
  // One point just past the bound, either sign: the gate fails there; the others pass.
  for (double e : {0.051, -0.051}) {
    std::vector<RingPoint> rs = {run(-12.3, 1.41, 0.01), run(64.2, 1.288, e), run(101.7, 1.877, 0.03)};
    GateResult r = evaluate(g, "ring_model/test/synthetic", "synthetic ring model", ringErrors(m, rs));
    EXPECT_FALSE(r.pass) << e;
    EXPECT_NEAR(r.worst, e, 1e-9);
    EXPECT_EQ(r.where, "64.2 C, 1.288 V");
    for (auto& s : ringErrors(m, {rs[0], rs[2]}))
      EXPECT_TRUE(evaluate(g, "ring_model/test/one", "one", std::vector<ErrorSample>{s}).pass) << s.where;
  }
  for (double e : {0.049, -0.049}) {
    std::vector<RingPoint> rs = {run(-12.3, 1.41, 0.01), run(64.2, 1.288, e), run(101.7, 1.877, 0.03)};
    GateResult r = evaluate(g, "ring_model/test/synthetic", "synthetic ring model", ringErrors(m, rs));
    EXPECT_TRUE(r.pass) << e << " " << r.measured();
    EXPECT_NEAR(r.worst, e, 1e-9);
  }
  // ringGate: the whole set's id, or the check's sample id; a run with an error (no model) fails
  // with that error even when what it holds would pass, and one without passes as evaluate does.
  RingRun ok;
  ok.spec = m.spec;
  ok.model = m;
  ok.held = ringErrors(m, runs);
  GateResult pass = ringGate(ok, "synthetic");
  EXPECT_TRUE(pass.pass) << pass.measured();
  EXPECT_EQ(pass.instance, "ring_model/tt/hd/lod/inv_1/x20/frequency");
  EXPECT_EQ(ringGate(ok, "synthetic", "sample8").instance, "ring_model/tt/hd/lod/inv_1/x20/sample8/frequency");
  RingRun bad = ok;
  bad.error = "ring hd inv_1: calibration gives Kn = -1 F";
  GateResult fail = ringGate(bad, "synthetic");
  EXPECT_FALSE(fail.pass);
  EXPECT_NE(fail.message.find("calibration gives Kn = -1 F"), std::string::npos) << fail.message;
  bad.held.clear();
  EXPECT_FALSE(ringGate(bad, "synthetic").pass);
}

// 5. ringResults: a steady, full-swing run gives 4 / (t_b - t_a); a swing short of 90 % / 10 % of
// the supply, or period halves 0.6 % apart either way, is an Error naming the point; 0.4 % passes.
TEST(RingModel, RingRunsMustSwingFullAndRunSteady) {
  const std::vector<TV> tv = {{25, 1.8}, {-10, 1.5}, {90, 1.3}};
  const double ta = 2.0e-9, h = 0.6e-9;
  auto steady = [&](double vdd) { return ringValues(ta, ta + h, ta + 2 * h, 0.0, vdd); };
  auto pts = ringResults(ringBatchOf(3), {steady(1.8), steady(1.5), steady(1.3)}, tv);
  ASSERT_EQ(pts.size(), 3u);
  for (size_t k = 0; k < 3; ++k) {
    EXPECT_NEAR(pts[k].freq_hz, 4 / (2 * h), 1e-12 * 4 / (2 * h));
    EXPECT_EQ(pts[k].temp_c, tv[k].first);
    EXPECT_EQ(pts[k].vdd, tv[k].second);
    EXPECT_NEAR(pts[k].i_osc_a, 2.5e-5, 1e-18);
    EXPECT_NEAR(pts[k].i_leak_a, 3e-9, 1e-20);
  }
  // Just inside the swing limits: accepted.
  EXPECT_NO_THROW(ringResults(ringBatchOf(3), {steady(1.8), steady(1.5), ringValues(ta, ta + h, ta + 2 * h, 0.129, 1.171)}, tv));
  // The third point (p2, 90 C, 1.3 V) bad in one way each: an Error naming it.
  const double v = 1.3;
  const std::vector<std::pair<PointResult, std::string>> bad = {
      {ringValues(ta, ta + h, ta + 2 * h, 0.0, 0.9 * v - 1e-3), "v_hi just below 90 %"},
      {ringValues(ta, ta + h, ta + 2 * h, 0.1 * v + 1e-3, v), "v_lo just above 10 %"},
      {ringValues(ta, ta + 1.006 * h, ta + 2.006 * h, 0.0, v), "first half 0.6 % longer"},
      {ringValues(ta, ta + h, ta + 2.006 * h, 0.0, v), "second half 0.6 % longer"}};
  for (auto& [r, what] : bad) {
    try {
      ringResults(ringBatchOf(3), {steady(1.8), steady(1.5), r}, tv);
      ADD_FAILURE() << what << " accepted";
    } catch (const Error& e) {
      std::string m = e.what();
      EXPECT_NE(m.find("point p2 "), std::string::npos) << what << ": " << m;
      EXPECT_EQ(m.find("point p0 "), std::string::npos) << what << ": " << m;
    }
  }
  EXPECT_NO_THROW(ringResults(ringBatchOf(3), {steady(1.8), steady(1.5), ringValues(ta, ta + 1.004 * h, ta + 2.004 * h, 0.0, v)}, tv))
      << "first half 0.4 % longer";
  EXPECT_NO_THROW(ringResults(ringBatchOf(3), {steady(1.8), steady(1.5), ringValues(ta, ta + h, ta + 2.004 * h, 0.0, v)}, tv))
      << "second half 0.4 % longer";
}

// 6. A model file round-trips; a garbled or incomplete one, a bad current table, or a constant
// <= 0 is an Error naming the file.
TEST(RingModel, ModelFileRoundTripsAndBadFilesNameTheirOrigin) {
  RingModel m = syntheticModel();
  m.domain = {-30, 110, 1.3, 1.9, 20};
  RingModel back = RingModel::fromJson(m.toJson(), "round trip");
  for (TV p : std::vector<TV>{{37.5, 1.633}, {100, 1.9}, {-12.3, 1.41}}) {
    double f = m.frequency(p.second, p.first);
    EXPECT_NEAR(back.frequency(p.second, p.first), f, 1e-12 * f) << p.first;
  }
  EXPECT_EQ(back.spec.cell, "inv_1");
  EXPECT_EQ(back.spec.stages, 20);
  EXPECT_EQ(back.cal1, kCalA);
  EXPECT_EQ(back.cal2, kCalB);
  EXPECT_EQ(back.domain.text(), m.domain.text());

  const std::string origin = "/nowhere/ring-model-origin-7.json";
  const nlohmann::json good = nlohmann::json::parse(m.toJson());
  std::vector<std::pair<std::string, std::string>> bad;
  bad.push_back({"garbled text", m.toJson().substr(0, 60)});
  bad.push_back({"not JSON at all", "ring model, but not JSON"});
  {
    auto j = good;
    j.erase("stage_currents");
    bad.push_back({"no stage_currents", j.dump()});
  }
  {
    auto j = good;
    j["stage_currents"]["p_low"][1][2] = -1e-5;
    bad.push_back({"a negative current", j.dump()});
  }
  {
    auto j = good;
    j["stage_currents"]["n_low"][2][0] = 0.0;
    bad.push_back({"a zero current", j.dump()});
  }
  {
    auto j = good;
    j["stage_currents"]["n_full"][2].erase(0);
    bad.push_back({"a ragged row", j.dump()});
  }
  {
    auto j = good;
    j["stage_currents"]["temps_c"][1] = -50.0;
    bad.push_back({"temperatures not ascending", j.dump()});
  }
  {
    auto j = good;
    j["stage_currents"]["vdds"][2] = 1.5;
    bad.push_back({"a supply repeated", j.dump()});
  }
  for (double k : {0.0, -3e-15}) {
    auto j = good;
    j["k_n_f"] = k;
    bad.push_back({fmt::format("Kn = {}", k), j.dump()});
    auto q = good;
    q["k_p_f"] = k;
    bad.push_back({fmt::format("Kp = {}", k), q.dump()});
  }
  for (auto& [what, text] : bad) {
    try {
      RingModel::fromJson(text, origin);
      ADD_FAILURE() << what << " accepted";
    } catch (const Error& e) {
      EXPECT_NE(std::string(e.what()).find(origin), std::string::npos) << what << ": " << e.what();
    }
  }
}

// 7. The held-out plane: four corners first, then the drawn points, all inside, the same on every
// call and seed-dependent; the check's sample is its first n points.
TEST(RingModel, HeldOutPlaneIsCornersThenAFixedDraw) {
  auto held = ringHeldOut(20, 27);
  ASSERT_EQ(held.size(), 24u);
  const std::vector<TV> corners = {{-40, 1.2}, {125, 1.2}, {-40, 1.95}, {125, 1.95}};
  for (size_t k = 0; k < 4; ++k) EXPECT_EQ(held[k], corners[k]) << k;
  for (auto [t, v] : held) {
    EXPECT_GE(t, -40);
    EXPECT_LE(t, 125);
    EXPECT_GE(v, 1.2);
    EXPECT_LE(v, 1.95);
    EXPECT_NEAR(t * 10, std::round(t * 10), 1e-6) << t;  // to 0.1 C
    EXPECT_NEAR(v * 1000, std::round(v * 1000), 1e-6) << v;  // to 1 mV
  }
  EXPECT_EQ(ringHeldOut(20, 27), held);
  auto other = ringHeldOut(20, 28);
  ASSERT_EQ(other.size(), 24u);
  for (size_t k = 0; k < 4; ++k) EXPECT_EQ(other[k], corners[k]);
  EXPECT_NE(std::vector<TV>(other.begin() + 4, other.end()), std::vector<TV>(held.begin() + 4, held.end()));
  auto sample = ringCheckSample(held, 8);
  EXPECT_EQ(sample, std::vector<TV>(held.begin(), held.begin() + 8));
  EXPECT_EQ(ringCheckSample(held, 24), held);
  EXPECT_THROW(ringCheckSample(held, 25), Error);
}

// 8. `predict ring` on a model file prints the model's frequency and what it is made of; outside
// the model's domain it is a one-line error with nothing on stdout.
TEST(RingModel, PredictRingPrintsTheModelsFrequency) {
  std::string dir = tempDir("ring-model-predict");
  RingModel m = syntheticModel();
  m.domain = {-40, 125, 1.2, 1.95, 20};
  writeFileAtomic(dir + "/hd_inv_1_lod_tt_x20.json", m.toJson());
  CliRun r = runObtraCli("predict ring --lib hd --cell inv_1 --dir '" + dir + "' --vdd 1.63 --temp 37", dir);
  ASSERT_EQ(r.status, 0) << r.err;
  const double want = m.frequency(1.63, 37);
  // The same frequency from the law written out here.
  const double in = (expectedSmall(0, 1.63, 37) + expectedSmall(1, 1.63, 37)) / 2;
  const double ip = (expectedSmall(2, 1.63, 37) + expectedSmall(3, 1.63, 37)) / 2;
  EXPECT_NEAR(want, ringFreq(20, 1.63, in, ip, kKn, kKp), 1e-8 * want);
  EXPECT_EQ(lines(r.out), 1) << r.out;
  EXPECT_NEAR(std::stod(r.out), want, 1e-5 * want) << r.out;
  EXPECT_NE(r.err.find("Kn = 3.0000 fF"), std::string::npos) << r.err;
  EXPECT_NE(r.err.find("Kp = 5.0000 fF"), std::string::npos) << r.err;
  EXPECT_NE(r.err.find("calibrated at 0 C 1.5 V and 60 C 1.8 V"), std::string::npos) << r.err;
  EXPECT_NE(r.err.find(fmt::format("In_eff = {:.4e} A", in)), std::string::npos) << r.err;
  EXPECT_NE(r.err.find(fmt::format("Ip_eff = {:.4e} A", ip)), std::string::npos) << r.err;
  CliRun out = runObtraCli("predict ring --lib hd --cell inv_1 --dir '" + dir + "' --vdd 1.1 --temp 37", dir);
  EXPECT_EQ(out.status, 1) << out.err;
  EXPECT_EQ(out.out, "");
  EXPECT_EQ(lines(out.err), 1) << out.err;
}

// 9. stageDrivers: the transistors gated by the stage input inside the output's channel-connected
// network, nfets and pfets apart: a stacked leg counts (through its internal node), a parallel leg
// counts, a transistor gated by the input that drives another node (an internal stage, as in
// xor2_1) does not, nor one gated by another pin; a network with no input-gated pfet is an Error.
TEST(RingModel, StageDriversAreTheInputGatedTransistorsOfTheOutputNetwork) {
  auto fet = [](std::string name, std::string d, std::string g, std::string s, bool n) {
    Fet f;
    f.name = std::move(name);
    f.model = n ? "sky130_fd_pr__nfet_01v8" : "sky130_fd_pr__pfet_01v8_hvt";
    f.d = std::move(d), f.g = std::move(g), f.s = std::move(s), f.b = n ? "VNB" : "VPB";
    f.w_um = n ? 0.65 : 1, f.l_um = 0.15;
    return f;
  };
  Subckt net;
  net.name = "test_cell";
  net.pins = {"A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"};
  net.fets = {fet("N_stack_top", "Y", "A", "mid", true),   fet("N_stack_bot", "mid", "B", "VGND", true),
              fet("N_parallel", "Y", "A", "VGND", true),   fet("N_internal", "int", "A", "VGND", true),
              fet("P_out", "Y", "A", "VPWR", false),       fet("P_internal", "int", "A", "VPWR", false),
              fet("P_other", "Y", "B", "VPWR", false),     fet("N_drives_int_from_Y_side", "int2", "B", "VGND", true)};
  for (int order = 0; order < 2; ++order) {
    auto [n, p] = stageDrivers(net, "A", "Y");
    std::vector<std::string> nn, pn;
    for (auto& f : n) nn.push_back(f.name);
    for (auto& f : p) pn.push_back(f.name);
    std::sort(nn.begin(), nn.end());
    EXPECT_EQ(nn, (std::vector<std::string>{"N_parallel", "N_stack_top"})) << order;
    EXPECT_EQ(pn, (std::vector<std::string>{"P_out"})) << order;
    std::reverse(net.fets.begin(), net.fets.end());
  }
  Subckt no_p = net;
  no_p.fets.erase(std::remove_if(no_p.fets.begin(), no_p.fets.end(), [](const Fet& f) { return f.name == "P_out"; }),
                  no_p.fets.end());
  try {
    stageDrivers(no_p, "A", "Y");
    FAIL() << "a pull-up with no input-gated pfet was accepted";
  } catch (const Error& e) {
    EXPECT_NE(std::string(e.what()).find("no pfet gated by A"), std::string::npos) << e.what();
  }
}

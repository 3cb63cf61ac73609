// The refined device laws: the solver, the derivatives the fits use, fits that recover known laws,
// the fit JSON, the domains, the held-out draws, and the device_law gate just past and just inside
// its bound. No ngspice: every current here comes from a law with known parameters.
#include <gtest/gtest.h>

#include <chrono>
#include <cmath>
#include <random>

#include "dev/analysis.hh"
#include "fit/dual.hh"
#include "fit/lm.hh"
#include "gates.hh"
#include "report/gate.hh"
#include "util/fs.hh"
#include "device_fixtures.hh"

using namespace obtra;
using obtra::testfix::realFit;
using obtra::testfix::realStrong;
using obtra::testfix::realSub;

namespace {


// A device whose source current follows `law` at every bias of a grid of the standard axes
// (fewer temperatures and Vsb steps, to keep the tests quick).
template <class Law>
DeviceData syntheticDevice(Law law, const std::vector<double>& temps = {-40, 0, 50, 125},
                           const std::vector<double>& vsb = {0, 0.2, 0.4, 0.6}) {
  DeviceData d;
  d.spec = DeviceSpec{"nfet_01v8", 0.65, 0.15, ""};
  d.corner = "tt";
  d.gmin = 1e-15;
  d.grid = SweepGrid::standard();
  d.grid.temps_c = temps, d.grid.vsb = vsb;
  size_t n = d.grid.size();
  d.i_channel.resize(n), d.i_drain.resize(n), d.i_body.assign(n, 2e-14);
  for (size_t it = 0; it < d.grid.temps_c.size(); ++it)
    for (size_t ib = 0; ib < d.grid.vsb.size(); ++ib)
      for (size_t id = 0; id < d.grid.vds.size(); ++id)
        for (size_t ig = 0; ig < d.grid.vgs.size(); ++ig) {
          size_t i = d.index(it, ib, id, ig);
          d.i_channel[i] = d.i_drain[i] = law(d.grid.temps_c[it], d.grid.vgs[ig], d.grid.vds[id], d.grid.vsb[ib]);
        }
  return d;
}

}  // namespace

// Levenberg-Marquardt recovers a nonlinear law from a fixed start in a fixed number of iterations,
// the same to the last bit on a second run, and stays inside a parameter's box.
TEST(LevenbergMarquardt, RecoversAndRepeatsAndRespectsBounds) {
  std::vector<double> x, y;
  for (int k = 0; k < 60; ++k) x.push_back(0.05 * k), y.push_back(2.5 * std::exp(-1.7 * x.back()) + 0.3);
  LmProblem prob;
  prob.points = x.size();
  prob.residuals = [&](const std::vector<double>& p, const std::vector<int>& free, std::vector<double>& r,
                       std::vector<double>* jac) {
    auto eval = [&](const auto* q, size_t i) { return q[0] * exp(-q[1] * x[i]) + q[2] - y[i]; };
    using std::exp;
    dualResiduals(x.size(), p, free, eval, r, jac);
  };
  std::vector<double> p = {1, 1, 0}, p2 = p;
  LmReport rep = levenbergMarquardt(prob, p, {0, 1, 2}, 50);
  EXPECT_NEAR(p[0], 2.5, 1e-8);
  EXPECT_NEAR(p[1], 1.7, 1e-8);
  EXPECT_NEAR(p[2], 0.3, 1e-8);
  EXPECT_LT(rep.rms, 1e-10);
  EXPECT_LE(rep.iterations, 50);
  levenbergMarquardt(prob, p2, {0, 1, 2}, 50);
  EXPECT_EQ(p, p2);
  // A box that excludes the answer: b stops at its edge, the others adjust.
  std::vector<double> p3 = {1, 1, 0};
  prob.lower = {-1e9, 0.5, -1e9}, prob.upper = {1e9, 1.2, 1e9};
  levenbergMarquardt(prob, p3, {0, 1, 2}, 50);
  EXPECT_DOUBLE_EQ(p3[1], 1.2);
  // Only the free parameters move.
  std::vector<double> p4 = {1, 1.7, 0.3};
  prob.lower.clear(), prob.upper.clear();
  levenbergMarquardt(prob, p4, {0}, 50);
  EXPECT_NEAR(p4[0], 2.5, 1e-8);
  EXPECT_EQ(p4[1], 1.7);
  EXPECT_EQ(p4[2], 0.3);
}

TEST(Dual, ChainRuleOfTheLawsOperations) {
  using D = Dual<2>;
  D a = D::param(0.7, 0), b = D::param(1.3, 1);
  D f = log1p(a * b) / sqrt(b) - exp(-a) * softplus(a - 2 * b) + expm1(a) / (3.0 - b);
  auto ref = [](double x, double y) {
    return std::log1p(x * y) / std::sqrt(y) - std::exp(-x) * softplus(x - 2 * y) + std::expm1(x) / (3 - y);
  };
  const double h = 1e-6;
  EXPECT_NEAR(f.v, ref(0.7, 1.3), 1e-14);
  EXPECT_NEAR(f.d[0], (ref(0.7 + h, 1.3) - ref(0.7 - h, 1.3)) / (2 * h), 1e-8);
  EXPECT_NEAR(f.d[1], (ref(0.7, 1.3 + h) - ref(0.7, 1.3 - h)) / (2 * h), 1e-8);
}

// The fits' Jacobians (forward-mode) against central differences, every parameter, at biases
// across the laws' ranges.
TEST(DeviceLaws, JacobiansMatchCentralDifferences) {
  std::mt19937 rng(11);
  std::uniform_real_distribution<double> u(0, 1);
  std::vector<double> p = subToVector(realSub());
  for (int trial = 0; trial < 8; ++trial) {
    double t = -40 + 165 * u(rng), vgs = 0.45 * u(rng), vds = 0.05 + 1.75 * u(rng), vsb = 0.6 * u(rng);
    std::vector<double> g;
    subLnSourceGrad(p, t, vgs, vds, vsb, 0.65 / 0.15, 1e-15, &g);
    for (int k = 0; k < kSubParams; ++k) {
      double h = 1e-4 * (p[k] != 0 ? std::fabs(p[k]) : 1e-2);
      auto a = p, b = p;
      a[k] += h, b[k] -= h;
      double fd = (subLnSourceGrad(a, t, vgs, vds, vsb, 0.65 / 0.15, 1e-15, nullptr) -
                   subLnSourceGrad(b, t, vgs, vds, vsb, 0.65 / 0.15, 1e-15, nullptr)) /
                  (2 * h);
      // ln I is about -30: differences carry 1e-14 of rounding, over 2h.
      EXPECT_NEAR(g[k], fd, std::max(1e-4 * std::fabs(fd), 1e-12 / h)) << "sub param " << k;
    }
  }
  AlphaPowerModel m = realStrong();
  m.p[kApRs] = 150;  // the series resistance's term too
  for (int trial = 0; trial < 8; ++trial) {
    double t = -40 + 165 * u(rng), vgs = 0.9 + 0.9 * u(rng), vds = 0.05 + 1.75 * u(rng), vsb = 0.6 * u(rng);
    std::vector<double> g;
    apLnCurrentGrad(m.p, t, vgs, vds, vsb, &g);
    for (int k = 0; k < kApCount; ++k) {
      double h = 1e-6 * (m.p[k] != 0 ? std::fabs(m.p[k]) : 1e-2);
      auto a = m.p, b = m.p;
      a[k] += h, b[k] -= h;
      double fd = (apLnCurrentGrad(a, t, vgs, vds, vsb, nullptr) - apLnCurrentGrad(b, t, vgs, vds, vsb, nullptr)) / (2 * h);
      EXPECT_NEAR(g[k], fd, 1e-5 * std::max(1.0, std::fabs(fd))) << "alpha-power param " << k;
    }
  }
}

// With every refinement at its neutral value the refined law is the mission's law, term for term
// (the leak ring builds such a model).
TEST(DeviceLaws, NeutralRefinementsAreTheBareLaw) {
  SubthresholdModel m;
  m.w_um = 5.04, m.l_um = 0.15;
  m.vth_v = Poly{kTref_k, {0.75, -1e-3}};
  m.n = Poly{kTref_k, {1.4}};
  m.lambda = Poly{kTref_k, {0.05}};
  m.gamma = Poly{kTref_k, {0.2}};
  EXPECT_FALSE(m.refined());
  for (double t : {-40.0, 20.0, 80.0})
    for (double vgs : {0.0, 0.3})
      for (double vds : {0.05, 0.9})
        for (double vsb : {0.0, 0.4}) {
          double tk = toKelvin(t), vt = thermalVoltage(tk);
          double bare = m.i0(tk) * (1 - std::exp(-vds / vt)) *
                        std::exp((vgs - m.vth(t) + 0.05 * vds - 0.2 * vsb) / (1.4 * vt));
          EXPECT_NEAR(m.current(t, vgs, vds, vsb) / bare, 1.0, 1e-12);
        }
  EXPECT_GT(m.current(20, 0, 0.9, 0), 0);  // the leak ring's bias
}

// The staged global fit recovers a known refined subthreshold law from its own currents: within
// 0.5 % at off-grid biases of the fitted range (a fit that stopped in a poor minimum would not).
TEST(DeviceLaws, SubthresholdFitRecoversAKnownLaw) {
  SubthresholdModel truth = realSub();
  DeviceData d = syntheticDevice([&](double t, double vgs, double vds, double vsb) {
    return truth.current(t, vgs, vds, vsb);
  });
  SubthresholdFitReport rep;
  SubthresholdModel m = fitSubthreshold(d, 3.2e-14, &rep);
  ASSERT_FALSE(rep.stages.empty());
  EXPECT_LT(rep.stages.back().rms_ln, 2e-3);
  std::mt19937 rng(5);
  std::uniform_real_distribution<double> u(0, 1);
  int checked = 0;
  for (int k = 0; k < 4000 && checked < 400; ++k) {
    double t = -30 + 145 * u(rng), vgs = 0.6 * u(rng), vds = 0.06 + 1.7 * u(rng), vsb = 0.6 * u(rng);
    double i = truth.current(t, vgs, vds, vsb);
    if (i < 1e-13 || i > 0.01 * truth.i0(toKelvin(t))) continue;
    EXPECT_NEAR(m.current(t, vgs, vds, vsb) / i, 1.0, 5e-3) << t << " C " << vgs << " " << vds << " " << vsb;
    ++checked;
  }
  EXPECT_GE(checked, 400);
}

TEST(DeviceLaws, AlphaPowerFitRecoversAKnownLaw) {
  AlphaPowerModel truth = realStrong();
  SubthresholdModel sub = realSub();
  DeviceData d = syntheticDevice([&](double t, double vgs, double vds, double vsb) {
    return truth.current(t, vgs, vds, vsb);
  });
  AlphaFitReport rep;
  AlphaPowerModel m = fitAlphaPower(d, sub, &rep);
  EXPECT_LT(rep.rms_ln, 3e-3);
  std::mt19937 rng(6);
  std::uniform_real_distribution<double> u(0, 1);
  for (int k = 0; k < 300; ++k) {
    double t = -30 + 145 * u(rng), vds = 0.06 + 1.7 * u(rng), vsb = 0.6 * u(rng);
    double vth = truth.vthCc(t, vds, vsb, sub.i0(toKelvin(t)));
    double vgs = vth + 0.15 + (1.8 - vth - 0.15) * u(rng);
    EXPECT_NEAR(m.current(t, vgs, vds, vsb) / truth.current(t, vgs, vds, vsb), 1.0, 1e-2) << t << " C " << vgs;
  }
}

// The fit JSON keeps every parameter (with its unit and meaning) and the domains: a fit read back
// gives the same currents, thresholds and regions. A fit of the earlier form is refused by name.
TEST(DeviceLaws, FitJsonRoundTrip) {
  DeviceFit f = realFit();
  f.domains.sub_met = false;
  DeviceFit b = DeviceFit::fromJson(f.toJson(), "memory");
  EXPECT_EQ(b.spec.key(), f.spec.key());
  EXPECT_EQ(b.domains.sub_margin_nvt, 4);
  EXPECT_EQ(b.domains.strong_delta_v, 0.15);
  EXPECT_FALSE(b.domains.sub_met);
  for (double t : {-30.0, 60.0})
    for (double vgs : {0.1, 0.6, 1.2})
      for (double vsb : {0.0, 0.45}) {
        EXPECT_DOUBLE_EQ(b.sub.current(t, vgs, 0.7, vsb), f.sub.current(t, vgs, 0.7, vsb));
        EXPECT_DOUBLE_EQ(b.strong.current(t, vgs, 0.7, vsb), f.strong.current(t, vgs, 0.7, vsb));
        EXPECT_EQ(b.region(t, vgs, 0.7, vsb), f.region(t, vgs, 0.7, vsb));
      }
  std::string text = f.toJson();
  EXPECT_NE(text.find("\"meaning\""), std::string::npos);
  EXPECT_NE(text.find("\"unit\""), std::string::npos);
  std::string old = R"({"device":"nfet_01v8","w_um":0.65,"l_um":0.15,"corner":"tt",
    "subthreshold":{"vth_v":{"x0":300.15,"c":[0.6]},"n":{"x0":300.15,"c":[1.4]},"lambda":{"x0":300.15,"c":[0.05]},
    "gamma":{"x0":300.15,"c":[0.2]}},"alpha_power":{"params":[0.5,-1e-3,0.2,1.3,0,-8,-1.5,-0.5,0.05]},"floor":[]})";
  try {
    DeviceFit::fromJson(old, "old.fit.json");
    FAIL() << "a fit of the earlier form was read";
  } catch (const Error& e) {
    EXPECT_NE(std::string(e.what()).find("old.fit.json"), std::string::npos);
    EXPECT_NE(std::string(e.what()).find("re-run obtra devices"), std::string::npos);
  }
}

// The domains: subthreshold below Vth - m*n*vT, strong inversion above Vth + dSI, moderate between;
// below the floor only when the law and the measured current are both under the bound.
TEST(DeviceLaws, DomainsFromTheFittedThreshold) {
  DeviceFit f = realFit();
  for (double t : {-40.0, 25.0, 125.0})
    for (double vds : {0.05, 1.8})
      for (double vsb : {0.0, 0.6}) {
        double vth = f.vthDomain(t, vds, vsb), top = f.subTop(t, vds, vsb), bottom = f.strongBottom(t, vds, vsb);
        EXPECT_NEAR(std::log(f.strong.current(t, vth, vds, vsb) / f.sub.i0(toKelvin(t))), 0, 1e-9);
        EXPECT_NEAR(vth - top, 4 * f.sub.slope(t, vds, vsb) * thermalVoltage(toKelvin(t)), 1e-12);
        EXPECT_NEAR(bottom - vth, 0.15, 1e-12);
        EXPECT_EQ(f.region(t, bottom + 0.01, vds, vsb), DeviceFit::Region::strong);
        EXPECT_EQ(f.region(t, 0.5 * (top + bottom), vds, vsb), DeviceFit::Region::moderate);
        if (f.sub.current(t, top - 0.01, vds, vsb) > f.domains.floor_bound_a) {
          EXPECT_EQ(f.region(t, top - 0.01, vds, vsb), DeviceFit::Region::subthreshold);
        }
      }
  // At -40 C, Vgs = 0, Vsb = 0.6 the law gives less than the floor bound: below the floor, unless
  // the measured current is above it.
  ASSERT_LT(std::fabs(f.sub.current(-40, 0, 0.1, 0.6)), f.domains.floor_bound_a);
  EXPECT_EQ(f.region(-40, 0, 0.1, 0.6), DeviceFit::Region::below_floor);
  EXPECT_EQ(f.region(-40, 0, 0.1, 0.6, 1e-13), DeviceFit::Region::subthreshold);
}

// The draws in each law's domain are off the grid, in that domain, and the same on every run.
TEST(DeviceLaws, HeldOutRegionDrawsAreInTheirDomains) {
  DeviceFit f = realFit();
  SweepGrid g = SweepGrid::standard();
  auto a = heldOutRegionBiases(f, g, heldOutTemps(), 30, 2000);
  auto b = heldOutRegionBiases(f, g, heldOutTemps(), 30, 2000);
  ASSERT_EQ(a.size(), b.size());
  EXPECT_GE(a.size(), 4u * 55);
  int sub = 0, strong = 0;
  for (size_t k = 0; k < a.size(); ++k) {
    EXPECT_EQ(a[k].vgs, b[k].vgs);
    for (double v : g.vgs) EXPECT_GE(std::fabs(a[k].vgs - v), 0.0039);
    for (double v : g.vds) EXPECT_GE(std::fabs(a[k].vds - v), 0.0039);
    auto r = f.region(a[k].temp_c, a[k].vgs, a[k].vds, a[k].vsb);
    EXPECT_TRUE(r == DeviceFit::Region::subthreshold || r == DeviceFit::Region::strong);
    (r == DeviceFit::Region::strong ? strong : sub)++;
  }
  EXPECT_GE(sub, 100);
  EXPECT_GE(strong, 100);
}

namespace {

// The device_law gate over a law's held-out sample, the direct currents being the true law's and
// the replayed fit a copy with one parameter moved by `nudge`.
GateResult lawGate(const std::string& law, double nudge) {
  struct Inputs {
    DeviceFit truth = realFit();
    std::vector<Bias> biases;
    std::vector<BiasCurrents> direct;
    DeviceLut lut;
  };
  static const Inputs in = [] {
    Inputs x;
    SweepGrid g = SweepGrid::standard();
    x.biases = heldOutBiases(g, 40, 1000);
    auto more = heldOutRegionBiases(x.truth, g, heldOutTemps(), 40, 2000);
    x.biases.insert(x.biases.end(), more.begin(), more.end());
    for (auto& b : x.biases) {
      auto r = x.truth.region(b.temp_c, b.vgs, b.vds, b.vsb);
      double i = x.truth.modelCurrent(r, b.temp_c, b.vgs, b.vds, b.vsb);
      x.direct.push_back({i, i, 0});
    }
    x.lut = DeviceLut::fromData(syntheticDevice(
        [&](double t, double vgs, double vds, double vsb) { return x.truth.sub.current(t, vgs, vds, vsb); }, {-40, 125},
        {0, 0.6}));
    return x;
  }();
  DeviceFit fit = in.truth;
  if (law == "subthreshold law")
    fit.sub.vth_v.c[0] += nudge;  // the threshold, V
  else
    fit.strong.p[kApLnK0] += nudge;  // ln K
  std::vector<ErrorSample> s;
  for (auto& row : replay(fit, in.lut, in.biases, in.direct).rows)
    if (row.what == law) s = row.samples;
  return evaluate(gate("device_law"), "device_law/test/nudged " + law, law + " with one parameter nudged", s);
}

// The nudge that moves the sample's worst |error| to `worst`: bisection (the worst grows with it).
double nudgeFor(const std::string& law, double worst) {
  double lo = 0, hi = law == "subthreshold law" ? 0.01 : 0.1;
  for (int k = 0; k < 60; ++k) {
    double mid = 0.5 * (lo + hi);
    (std::fabs(lawGate(law, mid).worst) < worst ? lo : hi) = mid;
  }
  return 0.5 * (lo + hi);
}

}  // namespace

// A fitted parameter nudged so that a held-out point misses by 5.1 % fails the device_law gate;
// nudged to 4.9 % it passes. The unnudged law passes with no error at all.
TEST(DeviceLaws, GateFailsJustPastFivePercentAndPassesJustInside) {
  for (const std::string law : {"subthreshold law", "alpha-power law"}) {
    GateResult zero = lawGate(law, 0);
    EXPECT_GE(zero.n, 100) << law;
    EXPECT_EQ(zero.worst, 0) << law;
    GateResult past = lawGate(law, nudgeFor(law, 0.051));
    EXPECT_NEAR(std::fabs(past.worst), 0.051, 1e-6) << law;
    EXPECT_FALSE(past.pass) << law << ": " << past.measured();
    EXPECT_FALSE(gateHolds(past)) << law;
    GateResult inside = lawGate(law, nudgeFor(law, 0.049));
    EXPECT_NEAR(std::fabs(inside.worst), 0.049, 1e-6) << law;
    EXPECT_TRUE(inside.pass) << law << ": " << inside.measured();
    EXPECT_TRUE(gateHolds(inside)) << law;
  }
}

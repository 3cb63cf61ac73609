#include <gtest/gtest.h>

#include <cmath>

#include "dev/analysis.hh"
#include "gates.hh"
#include "util/fs.hh"

using namespace obtra;

namespace {

SubthresholdModel knownSub() {
  SubthresholdModel m;
  m.w_um = 0.65, m.l_um = 0.15;
  m.vth_v = Poly{kTref_k, {0.52, -1.1e-3, 1.5e-6}};
  m.n = Poly{kTref_k, {1.38, 2e-4}};
  m.lambda = Poly{kTref_k, {0.06, 1e-4}};
  m.gamma = Poly{kTref_k, {0.17, 5e-5}};
  return m;
}

BareAlphaPowerModel knownStrong() {
  BareAlphaPowerModel a;
  a.vt0 = 0.45, a.vt1 = -9e-4, a.gs = 0.14, a.a0 = 1.42, a.a1 = 2e-4, a.lk0 = -8.4, a.lk1 = -1.2, a.lpv = -0.6,
  a.lam = 0.12;
  return a;
}

// A device whose currents follow the two known laws exactly: the strong law where it is strong
// inversion and the strong law's current is above I0, the subthreshold law elsewhere (so each
// fit's region holds only points of its own law).
double synthetic(const SubthresholdModel& sub, const BareAlphaPowerModel& strong, double t, double vgs, double vds,
                 double vsb) {
  double is = strong.current(t, vgs, vds, vsb);
  if (isStrongInversionBare(sub, t, vgs, vds, vsb) && is > sub.i0(toKelvin(t))) return is;
  return sub.current(t, vgs, vds, vsb);
}

DeviceData syntheticDevice(const SubthresholdModel& sub, const BareAlphaPowerModel& strong) {
  DeviceData d;
  d.spec = DeviceSpec{"nfet_01v8", sub.w_um, sub.l_um, ""};
  d.corner = "tt";
  d.gmin = 1e-15;
  d.grid.temps_c = {-40, 0, 50, 125};
  d.grid.vsb = {0, 0.3, 0.6};
  for (int k = 1; k <= 18; ++k) d.grid.vds.push_back(0.1 * k);
  for (int k = 0; k <= 36; ++k) d.grid.vgs.push_back(0.05 * k);
  size_t n = d.grid.size();
  d.i_channel.resize(n), d.i_drain.resize(n), d.i_body.assign(n, 1e-18);
  for (size_t it = 0; it < d.grid.temps_c.size(); ++it)
    for (size_t ib = 0; ib < d.grid.vsb.size(); ++ib)
      for (size_t id = 0; id < d.grid.vds.size(); ++id)
        for (size_t ig = 0; ig < d.grid.vgs.size(); ++ig) {
          double t = d.grid.temps_c[it], vgs = d.grid.vgs[ig], vds = d.grid.vds[id], vsb = d.grid.vsb[ib];
          double i = synthetic(sub, strong, t, vgs, vds, vsb);
          d.i_channel[d.index(it, ib, id, ig)] = d.i_drain[d.index(it, ib, id, ig)] = i;
        }
  return d;
}

}  // namespace

// The bare laws (the mission's form, kept beside the refined ones) recover known parameters.
TEST(SubthresholdFit, BareLawRecoversKnownParameters) {
  SubthresholdModel truth = knownSub();
  DeviceData d = syntheticDevice(truth, knownStrong());
  std::vector<double> floors(d.grid.temps_c.size(), 1e-18);
  SubthresholdFitReport rep;
  SubthresholdModel m = fitSubthresholdBare(d, floors, &rep);
  for (double t : {-40.0, 25.0, 125.0}) {
    double tk = toKelvin(t);
    EXPECT_NEAR(m.vth(t), truth.vth(t), 1e-4) << t;             // 0.1 mV
    EXPECT_NEAR(m.n(tk) / truth.n(tk), 1.0, 1e-4) << t;
    EXPECT_NEAR(m.lambda(tk), truth.lambda(tk), 1e-5) << t;
    EXPECT_NEAR(m.gamma(tk), truth.gamma(tk), 1e-5) << t;
  }
  for (auto& r : rep.per_temp) EXPECT_LT(r.rms_ln, 1e-6);
}

TEST(AlphaPowerFit, BareLawRecoversKnownCurrents) {
  SubthresholdModel sub = knownSub();
  BareAlphaPowerModel truth = knownStrong();
  DeviceData d = syntheticDevice(sub, truth);
  AlphaFitReport rep;
  BareAlphaPowerModel m = fitAlphaPowerBare(d, sub, &rep);
  EXPECT_LT(rep.rms_ln, 1e-4);
  EXPECT_NEAR(m.a0, truth.a0, 0.01);  // alpha within 1 %
  EXPECT_NEAR(m.vt0, truth.vt0, 0.005);
  for (double t : {-13.0, 71.0})
    for (double vgs : {1.1, 1.7})
      for (double vds : {0.15, 1.3})
        EXPECT_NEAR(m.current(t, vgs, vds, 0.2) / truth.current(t, vgs, vds, 0.2), 1.0, 2e-3);
}

TEST(DeviceLut, RoundTripAndNodes) {
  DeviceData d = syntheticDevice(knownSub(), knownStrong());
  d.model_lib = "/models/sky130.lib.spice";
  d.ngspice_version = "ngspice-45";
  DeviceLut a = DeviceLut::fromData(d);
  DeviceLut b = DeviceLut::parse(a.text(), "memory");
  EXPECT_EQ(b.spec.key(), a.spec.key());
  EXPECT_EQ(b.grid.vgs, a.grid.vgs);
  ASSERT_EQ(b.i_channel.size(), a.i_channel.size());
  for (size_t k = 0; k < a.i_channel.size(); k += 97) EXPECT_NEAR(b.i_channel[k] / a.i_channel[k], 1.0, 1e-6);
  // On a node the interpolation returns the node.
  size_t i = d.index(2, 1, 7, 20);
  EXPECT_NEAR(b.current(50, d.grid.vgs[20], d.grid.vds[7], 0.3) / d.i_channel[i], 1.0, 1e-6);
  EXPECT_THROW(DeviceLut::parse("# obtra device LUT v1\n# axis vgs 2 0 1\n0 0 0 1 2\n", "bad"), Error);
  EXPECT_THROW(DeviceLut::parse("hello\n", "bad"), Error);
}

// A table current scaled by 1000 is caught by held-out replay as a value out of tolerance. The
// device here follows the subthreshold law at every bias: smooth, as real sweeps are.
TEST(DeviceLut, PlantedScaleFaultIsCaughtByReplay) {
  SubthresholdModel sub = knownSub();
  DeviceData d = syntheticDevice(sub, knownStrong());
  for (size_t it = 0; it < d.grid.temps_c.size(); ++it)
    for (size_t ib = 0; ib < d.grid.vsb.size(); ++ib)
      for (size_t id = 0; id < d.grid.vds.size(); ++id)
        for (size_t ig = 0; ig < d.grid.vgs.size(); ++ig)
          d.i_channel[d.index(it, ib, id, ig)] =
              sub.current(d.grid.temps_c[it], d.grid.vgs[ig], d.grid.vds[id], d.grid.vsb[ib]);
  DeviceFit fit;
  fit.spec = d.spec;
  fit.sub = sub;
  fit.floor = {{-40, 1e-18, 0, 0}, {125, 1e-18, 0, 0}};
  auto biases = heldOutBiases(d.grid, 30, 7);
  std::vector<BiasCurrents> direct;
  for (auto& b : biases) {
    double i = sub.current(b.temp_c, b.vgs, b.vds, b.vsb);
    direct.push_back({i, i, 0});
  }
  auto lutSamples = [&](const DeviceLut& lut) {
    std::vector<ErrorSample> s;
    for (auto& r : replay(fit, lut, biases, direct).rows)
      if (r.what == "LUT") s.insert(s.end(), r.samples.begin(), r.samples.end());
    return s;
  };
  DeviceLut good = DeviceLut::fromData(d);
  DeviceLut bad = good;
  for (auto& x : bad.i_channel) x *= 1000;
  EXPECT_TRUE(gateHolds(evaluate(gate("lut_replay"), "lut_replay/test/synthetic", "LUT replay", lutSamples(good))));
  GateResult caught = evaluate(gate("lut_replay"), "lut_replay/test/synthetic x1000", "LUT x1000", lutSamples(bad));
  EXPECT_FALSE(caught.pass);  // a value past the bound, not an unjudged sample
  EXPECT_TRUE(caught.message.empty());
  EXPECT_GT(std::fabs(caught.worst), gate("lut_replay").bound);
}

TEST(Taylor, OnePercentPoint) {
  SubthresholdModel m = knownSub();
  auto rows = taylorCheck(m, {25});
  double tk = toKelvin(25), scale = m.n(tk) * thermalVoltage(tk) / m.lambda(tk);
  // 1 - (1 + x) e^-x reaches 1 % at x = 0.1486, 5 % at 0.3554, 10 % at 0.5318.
  EXPECT_NEAR(rows[0].vds_1pct / scale, 0.1486, 2e-4);
  EXPECT_NEAR(rows[0].vds_5pct / scale, 0.3554, 2e-4);
  EXPECT_NEAR(rows[0].vds_10pct / scale, 0.5318, 2e-4);
}

// The committed sample, written by obtra devices from ngspice runs, reads back and behaves like a FET.
TEST(DeviceLut, CommittedSampleReads) {
  std::string path = std::string(OBTRA_SOURCE_DIR) + "/tests/cases/sample_nfet_01v8_w0.65_l0.15_tt.lut";
  DeviceLut lut = DeviceLut::parse(readFile(path), path);
  EXPECT_EQ(lut.spec.model, "nfet_01v8");
  EXPECT_EQ(lut.grid.temps_c, (std::vector<double>{25, 75}));
  double on = lut.current(25, 1.8, 1.8, 0), off = lut.current(25, 0, 1.8, 0);
  EXPECT_GT(on, 1e-4);   // a few hundred uA for W = 0.65 um
  EXPECT_LT(off, 1e-9);
  EXPECT_GT(lut.current(25, 1.0, 1.8, 0), lut.current(25, 1.0, 1.8, 0.5));  // body effect
}

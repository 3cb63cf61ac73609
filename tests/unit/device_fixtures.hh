#pragma once
// Test fixtures shared by the device tests: the laws of one real device (rounded), and a
// synthetic N_leak ring model.
#include "charz/leak_ring.hh"
#include "dev/analysis.hh"

namespace obtra::testfix {

// The laws as fitted to nfet_01v8 W 0.65 L 0.15 at tt (rounded): a realistic, fully refined device.
inline SubthresholdModel realSub() {
  SubthresholdModel m;
  m.w_um = 0.65, m.l_um = 0.15, m.gmin_s = 1e-15;
  m.vth_v = Poly{kTref_k, {0.6592, -4.2715e-4, 2.7878e-7}};
  m.n = Poly{kTref_k, {1.4302, 7.616e-6, 1.206e-7}};
  m.lambda = Poly{kTref_k, {-1.177e-4, -9.194e-6}};
  m.gamma = Poly{kTref_k, {0.2043, 4.14e-5}};
  m.ref[kSubPhi] = 0.327, m.ref[kSubNVsb] = -0.2374, m.ref[kSubNVsb2] = 0.1107, m.ref[kSubNTVsb] = -0.0047;
  m.ref[kSubNVds] = 0.03805, m.ref[kSubNVsbVds] = 0.02899, m.ref[kSubNTVds] = 8.7e-5, m.ref[kSubLamVsb] = 0.00957;
  m.ref[kSubA0] = 1.1972, m.ref[kSubA1] = 0.07546, m.ref[kSubTheta] = 0.1055, m.ref[kSubThetaT] = -0.02132;
  m.ref[kSubThetaVsb] = 0.1322, m.ref[kSubGdsP] = 0.941, m.ref[kSubMiS] = 0.382, m.ref[kSubMiST] = -0.0223;
  m.ref[kSubMiSVsb] = -0.1129, m.ref[kSubMiK] = 0.625, m.ref[kSubMiXc] = -0.0655, m.ref[kSubMiXcT] = 0.0139;
  m.ref[kSubMiXcVsb] = 0.0150, m.ref[kSubIsj] = 1.006e-14;
  return m;
}

inline AlphaPowerModel realStrong() {
  AlphaPowerModel a;
  auto& p = a.p;
  p[kApVt0] = 0.7712, p[kApVt1] = -0.05998, p[kApVt2] = 0.03013, p[kApGamma] = 0.2038, p[kApPhi] = 0.3654;
  p[kApSigma] = 0.003174, p[kApSigmaVsb] = 0.01446, p[kApSigmaT] = -0.006118, p[kApNs] = 1.495;
  p[kApAlpha0] = 1.8434, p[kApAlpha1] = 0.2329, p[kApAlpha2] = -0.1288, p[kApLnK0] = -7.4571, p[kApLnK1] = 0.2872;
  p[kApLnK2] = -0.0492, p[kApTheta0] = 1.3195, p[kApTheta1] = 1.1222, p[kApTheta2] = 0.03532;
  p[kApThetaVsb] = -0.0575, p[kApLnKv0] = -0.4064, p[kApLnKv1] = 0.1453, p[kApBeta] = 0.7407, p[kApAb] = -0.06248;
  p[kApClm0] = 0.1383, p[kApClm1] = 0.0153, p[kApDelta] = 0.02984, p[kApRs] = 0;
  return a;
}

// realSub and realStrong as one fit of `spec` (default nfet_01v8 W 0.65 L 0.15), with its floor and
// domains.
inline DeviceFit realFit(const DeviceSpec& spec = DeviceSpec{"nfet_01v8", 0.65, 0.15, ""}) {
  DeviceFit f;
  f.spec = spec;
  f.corner = "tt";
  f.sub = realSub();
  f.bare_sub = f.sub;
  f.strong = realStrong();
  f.floor = {{-40, 2.3e-14, 2.4e-15, 3e-16}, {125, 3.1e-14, 2.4e-15, 2.5e-11}};
  f.domains.sub_margin_nvt = 4, f.domains.strong_delta_v = 0.15;
  f.domains.source_floor_a = f.sub.junction(25, 0.6), f.domains.floor_bound_a = 3 * f.domains.source_floor_a;
  return f;
}

// A synthetic N_leak model (the law's arithmetic only), calibrated to 38.6 Hz at 20 C and 1275 Hz
// at 80 C, 1.8 V.
inline LeakRingModel syntheticLeakModel() {
  DeviceFit n;
  n.spec = {"nfet_01v8", 5.04, 0.15, ""};
  // A subthreshold law with a temperature-dependent Vth: enough for the model's arithmetic.
  n.sub.w_um = 5.04;
  n.sub.l_um = 0.15;
  n.sub.vth_v = Poly{300.15, {0.75, -1e-3}};
  n.sub.n = Poly{300.15, {1.4}};
  n.sub.lambda = Poly{300.15, {0.05}};
  n.sub.gamma = Poly{300.15, {0.2}};
  LeakRingSpec s;
  LeakRingPoint p1{20, 1.8}, p2{80, 1.8};
  p1.freq_hz = 38.6;
  p2.freq_hz = 1275;
  return calibrateLeakRing(s, n, p1, p2);
}

}  // namespace obtra::testfix

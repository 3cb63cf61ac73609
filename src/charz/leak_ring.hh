#pragma once
#include <string>
#include <utility>
#include <vector>

#include "charz/served.hh"
#include "dev/analysis.hh"
#include "spice/runner.hh"

namespace obtra {

// The leakage-driven ring of the temperature-monitor paper by Kishimoto, Ishihara and Onodera (section 3, Fig. 7(a) and Table 1), built from
// sky130_fd_pr devices (templates/nleak_ring.sp). Each stage: stacked pfet_01v8_hvt pull-up, an
// nfet_01v8 switch over a pull-down nfet_01v8, then an inverter. "N_leak": the pull-down's gate
// is tied to ground (Vgs = 0), so the falling edge is carried by its subthreshold leakage.
// "Standard": the same devices with that gate on the stage input (a stacked inverter).
enum class LeakConfig { n_leak, standard };
std::string configName(LeakConfig c);  // "N_leak" | "Standard"
LeakConfig parseLeakConfig(const std::string& s);

struct LeakRingSpec {
  LeakConfig config = LeakConfig::n_leak;
  std::string corner = "tt";
  int stages = 5;  // delay stages after the enable NAND (any count: the NAND makes the loop invert)
  // The paper sizes the nfet 3x the pfet "for stable oscillation". Here 3x (1.26 um) left the
  // pull-up's drain current at Vgs = 0 (GIDL, junction; it grows with V) opposing the pull-down so
  // much that yb floored at 0.53 V at 1.95 V, 25 C and f fell 23 % from 1.2 to 1.95 V (measured);
  // 12x (5.04 um) brings that to -5 %.
  double w_n_um = 5.04, l_n_um = 0.15, w_p_um = 0.42, l_p_um = 0.15;
  // Numerical settings, varied only to show the result does not depend on them.
  int steps_per_period = 200;
  double gmin = 1e-18;
};

struct LeakRingPoint {
  double temp_c, vdd;
  double freq_hz = 0, i_osc_a = 0, i_leak_a = 0, v_hi = 0, v_lo = 0;
};

Batch leakRingBatch(const Pdk& pdk, const LeakRingSpec& r, const std::vector<std::pair<double, double>>& temp_vdd);
// Every point must oscillate full-swing on the buffered output (90 % of the supply) with the same
// period in the first and second half of the window (0.5 %); else an Error naming deck and point.
std::vector<LeakRingPoint> leakRingResults(const Batch& b, const std::vector<PointResult>& res,
                                           const std::vector<std::pair<double, double>>& temp_vdd);
std::vector<LeakRingPoint> simulateLeakRing(Runner& runner, const Pdk& pdk, const LeakRingSpec& r,
                                            const std::vector<std::pair<double, double>>& temp_vdd);

// The pull-down nfet and the pull-up pfet of the stage, swept and fitted at the stage's sizes.
std::pair<DeviceFit, DeviceFit> leakRingDeviceFits(Runner& runner, const Pdk& pdk, const LeakRingSpec& r);

// f = 1 / (2 N d), d = k1 C V / I, I the subthreshold law of the pull-down nfet at Vgs = 0,
// Vds = V/2 (yb falls from V to the next inverter's threshold), Vsb = 0. See leak_ring.cc for the two-parameter form and why.
struct LeakRingModel {
  LeakRingSpec spec;
  DeviceFit nfet;
  double k_f = 0, m = 1;
  ServedBox domain;  // where its held-out runs passed (set by servedLeakDomain)
  double current(double vdd, double temp_c) const;
  double frequency(double vdd, double temp_c) const;
  std::string toJson() const;
  static LeakRingModel fromJson(const std::string& text, const std::string& origin);
};
// The N_leak model's served domain from its judged points (the held-out (T, V) set and the
// calibration supply's temperature sweep): the widest supply interval around the calibration
// supply in which every judged point passes `bound` (passingSupplyInterval), and the temperature
// span of the judged points inside it. Empty (v_lo > v_hi) when the calibration supply misses.
ServedBox servedLeakDomain(const LeakRingModel& m, const std::vector<LeakRingPoint>& judged, double v_cal, double bound);

LeakRingModel calibrateLeakRing(const LeakRingSpec& spec, const DeviceFit& nfet, const LeakRingPoint& p1,
                                const LeakRingPoint& p2);

}  // namespace obtra

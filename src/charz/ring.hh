#pragma once
#include <map>
#include <string>
#include <utility>
#include <vector>

#include "charz/library.hh"
#include "charz/served.hh"
#include "dev/analysis.hh"
#include "report/gate.hh"

namespace obtra {

// An enable-NAND ring of one twin cell: nand2_1 (A feedback, B enable) and `stages` inverting
// stages of the cell, each loaded only by the next.
struct RingSpec {
  CellLib lib = CellLib::hd;
  std::string cell = "inv_1";
  NetlistVariant variant = NetlistVariant::lod;
  std::string corner = "tt";
  int stages = 20;
  // SPICE files to use instead of the kit's netlists, per short cell name (LibraryRequest::cell_netlists).
  std::map<std::string, std::string> cell_netlists;
  // Numerical settings of the transient, varied only to show the result does not depend on them
  // (`obtra rings` runs the plane's corners again at half the step and a tenth of reltol).
  // Maximum step of the measured run = stage delay / steps_per_delay. Measured on hd inv_8 at 25 C
  // 1.8 V (stage delay 32 ps) against a run at 2.5 ps and reltol 1e-4: +0.14 % at a 5 ps step
  // (1/6.4 of the delay), +0.66 % at 10 ps, +2.9 % at 20 ps. 6 (8 before this step study,
  // which took 6 for the 2-core CI's time; `obtra rings` at the plane's corners: see README).
  double steps_per_delay = 6;
  double reltol = 1e-3;         // ngspice's default
  int loopStages() const { return stages + 1; }  // N in f = 1/(2 N d)
};

// One ring run. Every run is checked (ringResults): the probe swings full (below 10 % and above
// 90 % of the supply) over the measured window, and the period over cycles 2..4 matches that over
// cycles 4..6 within 0.5 %.
struct RingPoint {
  double temp_c, vdd;
  double freq_hz = 0, i_osc_a = 0, i_leak_a = 0, v_hi = 0, v_lo = 0;
  double energyPerCycle() const { return vdd * i_osc_a / freq_hz; }
};

// The ring's deck and points, and their results (so many rings can share one worker pool). Each
// point runs a coarse transient that measures the period and then the measured one, sized by it
// (maximum step = stage delay / steps_per_delay, 7 periods; see ringBatch for the window lengths).
Batch ringBatch(const Pdk& pdk, const RingSpec& r, const std::vector<std::pair<double, double>>& temp_vdd);
std::vector<RingPoint> ringResults(const Batch& b, const std::vector<PointResult>& res,
                                   const std::vector<std::pair<double, double>>& temp_vdd);
// Simulate the ring at each (T, V); every failure is an Error naming deck and point.
std::vector<RingPoint> simulateRing(Runner& runner, const Pdk& pdk, const RingSpec& r,
                                    const std::vector<std::pair<double, double>>& temp_vdd);

// The drive currents of a ring stage at DC, on a (T, V) grid: every transistor gated by the stage's
// input (the cell's first inverting arc) in the output's channel-connected pull-down (nfets) and
// pull-up (pfets) networks, each alone with its source and body on its rail, its gate and drain
// held at fractions of the supply (templates/ring_network.sp), currents summed per network. The
// cell's own sizes and layout parameters are in them; no ring run is.
//   n_full: |Vgs| = V, |Vds| = V/2        p_full: the same for the pfets
//   n_low:  |Vgs| = 0.75 V, |Vds| = V      p_low:  the same for the pfets
// The effective current of a network is the mean of its two: I_eff = (I_full + I_low) / 2.
// Chosen on a development run (seed 1027, docs/rings_report.md) over the currents of the whole
// networks with the cell's own stacks (10 of 28 rings within 5 % there, against 21 of 28).
struct StageCurrents {
  std::vector<double> temps_c, vdds;  // ascending grid
  // [k][t][v]: k = 0 n_full, 1 n_low, 2 p_full, 3 p_low; amperes, every one > 0.
  std::vector<std::vector<std::vector<double>>> tables;
  static const char* const kNames[4];  // "n_full", "n_low", "p_full", "p_low"
  // Bilinear in (T, V) of ln I; an Error outside the grid (a model answers where it was run only).
  double current(int k, double vdd, double temp_c) const;
  double ieffN(double vdd, double temp_c) const { return (current(0, vdd, temp_c) + current(1, vdd, temp_c)) / 2; }
  double ieffP(double vdd, double temp_c) const { return (current(2, vdd, temp_c) + current(3, vdd, temp_c)) / 2; }
  nlohmann::json toJson() const;
  static StageCurrents fromJson(const nlohmann::json& j);  // Error on a ragged, non-positive or unsorted table
};

// The grid every ring's drive currents are run on: -40..125 C in 5 C steps, 1.2..1.95 V in 25 mV steps.
std::vector<double> ringGridTemps();
std::vector<double> ringGridVdds();
// The stage's input-gated transistors in the output's pull-down and pull-up networks; an Error when
// either is empty.
std::pair<std::vector<Fet>, std::vector<Fet>> stageDrivers(const Subckt& net, const std::string& in_pin,
                                                          const std::string& out_pin);
Batch stageCurrentsBatch(const Pdk& pdk, const RingSpec& r);
StageCurrents stageCurrentsResults(const Batch& b, const std::vector<PointResult>& res);

// f = 1 / (2 N d), N = stages + 1, after the ring-oscillator paper by Yamaguchi et al. (sections
// 2.1.1 and 2.2.1: d = k1 C V / I, f = 1/(2 N d)), with the stage delay taken as the mean of the
// output's fall (pull-down current) and rise (pull-up current):
//   d = V (Kn / In_eff + Kp / Ip_eff),  Kn = k1n C / 2, Kp = k1p C / 2 (farads).
// 1/f is linear in (Kn, Kp): two calibration points determine them, and nothing else is fitted.
struct RingModel {
  RingSpec spec;
  StageCurrents cur;
  double k_n_f = 0, k_p_f = 0;
  std::pair<double, double> cal1{0, 0}, cal2{0, 0};  // (temp_c, vdd) of the calibration runs
  ServedBox domain;  // the span of the held-out and calibration runs (set by runRings)
  double delay(double vdd, double temp_c) const;
  double frequency(double vdd, double temp_c) const;
  std::string toJson() const;
  static RingModel fromJson(const std::string& text, const std::string& origin);
};

// Kn and Kp from two ring runs; an Error when the points cannot separate them or a constant comes
// out not positive.
RingModel calibrateRing(const RingSpec& spec, const StageCurrents& cur, const RingPoint& p1, const RingPoint& p2);

// The plane every ring is judged on and its calibration candidates.
constexpr double kRingTMin = -40, kRingTMax = 125, kRingVMin = 1.2, kRingVMax = 1.95;
// The calibration pair, from the drive currents alone: among the grid points at least 10 C and
// 50 mV inside the plane's edges (so no corner of the plane, each of them held out) and off every
// held-out point (none within 2.5 C and 12.5 mV), the two whose ln(In_eff / Ip_eff) differ most:
// where the pull-down's share of the delay differs most, so Kn and Kp are best told apart. Ties go
// to the earlier pair in (T, V) order; the result is (lower ratio, higher ratio).
std::pair<std::pair<double, double>, std::pair<double, double>> chooseRingCalibration(
    const StageCurrents& cur, const std::vector<std::pair<double, double>>& held_out);

// The held-out plane: the four corners of 1.2..1.95 V x -40..125 C, then n points drawn with a
// fixed seed (T to 0.1 C, V to 1 mV).
std::vector<std::pair<double, double>> ringHeldOut(int n, unsigned seed);
constexpr unsigned kRingHeldOutSeed = 27;
// The acceptance check's fixed sample of a held-out set: its first `n` points (the four corners
// come first in ringHeldOut).
std::vector<std::pair<double, double>> ringCheckSample(const std::vector<std::pair<double, double>>& held, size_t n);

// Rings simulated in one pool: drive currents at DC, calibration runs, held-out runs; the model against
// every held-out run.
struct RingRun {
  RingSpec spec;
  RingModel model;
  std::pair<std::pair<double, double>, std::pair<double, double>> cal;  // the chosen calibration (T, V) pair
  std::vector<RingPoint> sim;      // calibration points first, then the held-out ones
  std::vector<ErrorSample> held;   // model against the held-out runs
  std::string error;               // why no model came of the runs (calibration failed); held is then empty
};
// The calibration pair is chosen off the whole held-out set; `judged` > 0 runs and judges its first
// `judged` points only (ringCheckSample), so that a sample calibrates as the whole set does.
std::vector<RingRun> runRings(Runner& runner, const Pdk& pdk, const std::vector<RingSpec>& specs,
                              const std::vector<std::pair<double, double>>& held_out, size_t judged = 0);
// ring_model/<corner>/<lib>/<netlist>/<cell>/x<stages>/frequency: the whole held-out set (`obtra
// rings`); with a sample name, .../x<stages>/<sample>/frequency: the check's fixed sample of it.
std::string ringGateId(const RingSpec& r, const std::string& sample = "");
// The ring_model gate over a run's held-out errors; a run that failed (no model) fails with its error.
GateResult ringGate(const RingRun& run, const std::string& label, const std::string& sample = "");
// The model against ring runs: one sample per run, "where" = "T C, V V".
std::vector<ErrorSample> ringErrors(const RingModel& m, const std::vector<RingPoint>& runs);

}  // namespace obtra

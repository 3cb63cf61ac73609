#pragma once
#include <string>
#include <vector>

#include "charz/library.hh"
#include "charz/served.hh"
#include "dev/analysis.hh"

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
  int loopStages() const { return stages + 1; }  // N in f = 1/(2 N d)
};

struct RingPoint {
  double temp_c, vdd;
  double freq_hz = 0, i_osc_a = 0, i_leak_a = 0;
  double energyPerCycle() const { return vdd * i_osc_a / freq_hz; }
};

// The ring's deck and points, and their results (so many rings can share one worker pool).
Batch ringBatch(const Pdk& pdk, const RingSpec& r, const std::vector<std::pair<double, double>>& temp_vdd);
std::vector<RingPoint> ringResults(const std::vector<PointResult>& res, const std::vector<std::pair<double, double>>& temp_vdd);
// Simulate the ring at each (T, V); every failure is an Error naming deck and point.
std::vector<RingPoint> simulateRing(Runner& runner, const Pdk& pdk, const RingSpec& r,
                                    const std::vector<std::pair<double, double>>& temp_vdd);

// f = 1 / (2 N d) with d = k1 C V / I_eff + d0, where 1 / I_eff = (1/In + 1/Ip) / 2: the stage
// delay averaged over a falling half (nfet current) and a rising half (pfet current), In and Ip the
// alpha-power fits at |Vgs| = |Vds| = V, Vsb = 0. k1 and C only ever appear as their product K, so
// the two parameters are K (farads) and d0 (seconds), and 1/f is linear in (K, d0): two calibration
// points determine them exactly, and nothing more is fitted.
// Why d0: with K alone, f N V (1/In + 1/Ip) varies by 28 % over 1.4..1.95 V x -40..125 C for hd inv_1
// (measured): the switching current is not a fixed fraction of the on-current. A constant part of
// the delay takes up most of that; splitting K into separate n and p halves instead (1/f = N V (a/In
// + b/Ip)) was measured worse (median 12 %, a < 0).
struct RingModel {
  RingSpec spec;
  DeviceFit nfet, pfet;
  double k_f = 0, d0_s = 0;
  ServedBox domain;  // the span of the held-out runs that judged it (set by runRings)
  double frequency(double vdd, double temp_c) const;
  std::string toJson() const;
  static RingModel fromJson(const std::string& text, const std::string& origin);
};

RingModel calibrateRing(const RingSpec& spec, const DeviceFit& nfet, const DeviceFit& pfet, const RingPoint& p1,
                        const RingPoint& p2);

// The FETs a cell's netlist uses (first nfet and first pfet: model and L), fitted from sweeps.
std::pair<DeviceFit, DeviceFit> cellDeviceFits(Runner& runner, const Pdk& pdk, const RingSpec& r);

// Calibration points (T, V) of every cell ring and its held-out plane: V in 1.4..1.95, T in
// -40..125, drawn with a fixed seed and kept off both calibration points.
extern const std::pair<double, double> kRingCal1, kRingCal2;  // (temp_c, vdd)
std::vector<std::pair<double, double>> ringHeldOut(int n, unsigned seed);
// The acceptance check's subset of a held-out set: the point nearest the plane's cold, low-supply
// corner and the one nearest its hot, high-supply corner (chosen from the points alone, where the
// delay's supply and temperature slopes are furthest from the calibration points).
std::vector<std::pair<double, double>> ringHeldOutCorners(const std::vector<std::pair<double, double>>& held);

// Rings simulated in one pool at the calibration points then the held-out ones, calibrated, and
// the model against every held-out run.
struct RingRun {
  RingSpec spec;
  RingModel model;
  std::vector<RingPoint> sim;      // calibration points first, then the held-out ones
  std::vector<ErrorSample> held;   // model against the held-out runs
};
std::vector<RingRun> runRings(Runner& runner, const Pdk& pdk, const std::vector<RingSpec>& specs,
                              const std::vector<std::pair<double, double>>& held_out);

}  // namespace obtra

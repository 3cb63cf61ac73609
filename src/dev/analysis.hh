#pragma once
#include <cstdint>
#include <limits>
#include <string>
#include <vector>

#include "dev/lut.hh"
#include "dev/sweep.hh"
#include "spice/runner.hh"
#include "fit/alpha_power.hh"
#include "fit/subthreshold.hh"
#include "report/stats.hh"

namespace obtra {

// The drain-side current floor of a device at one temperature: the largest non-channel current
// (drain-body junction leakage, GIDL, gmin; all of it leaves through the body) seen at Vgs = 0 over
// the Vds and Vsb grid, with the share gmin alone can carry. A drain-terminal measurement stops
// following the channel there; the source current (what the laws model) does not see it.
struct FloorAtTemp {
  double temp_c, floor_a, gmin_share_a, channel_at_vgs0_a;
};
std::vector<FloorAtTemp> deviceFloor(const DeviceData& d);
double floorAt(const std::vector<FloorAtTemp>& f, double temp_c);  // log-interpolated in T

// The source-side floor that bounds the subthreshold law from below: the reverse-biased source
// junction, Isj*(1 - exp(-Vsb/vT)) + gmin*Vsb, at the largest Vsb of the grid (gate current is off
// in every sky130 FET card). Where |I| >= kSourceFloorFactor x it, the junction carries at most a
// third of the source current.
constexpr double kSourceFloorFactor = 3;
// Before the law has fitted Isj, the floor is taken as this (about the sky130 source junction).
constexpr double kSourceFloorStart_a = 1e-14;

// Where each law claims to hold, from the fitted constant-current threshold Vth(T, Vsb, Vds): the
// Vgs where the alpha-power law reaches I0(T) = 1e-7 A x W/L x (T/T0)^2 (that law is fitted from
// just above it; the subthreshold law ends some n*vT below it):
//   subthreshold      Vgs <= Vth - sub_margin_nvt * n(T, Vsb, Vds) * vT and |I| >= floor_bound_a
//   strong inversion  Vgs >= Vth + strong_delta_v
//   moderate inversion between them: neither law; the LUT.
//   below floor       subthreshold Vgs but |I| < floor_bound_a (source junction and gmin carry a
//                     third or more of the source current; the current changes sign there).
// Each margin is the smallest of a fixed ladder at which the law's worst |error| over the fitted
// grid points at the interior grid temperatures (-20..100 C) is within kDomainFitWorst; the ends
// (-40 and 125 C) are fitted too and reported apart, as the held-out replay does.
constexpr double kDomainFitWorst = 0.04;
const std::vector<double>& subMarginLadder();    // n*vT units
const std::vector<double>& strongDeltaLadder();  // V
struct DomainTry {
  double margin;
  int points;
  double median, worst;
  std::string where;
};
struct DeviceDomains {
  double sub_margin_nvt = 6, strong_delta_v = 0.2, source_floor_a = 1e-14, floor_bound_a = 3e-14;
  double vds_min = 0.05, vds_max = 1.8, vsb_max = 0.6;  // the swept range the laws were fitted on
  std::vector<DomainTry> sub_tries, strong_tries;    // the ladders as measured on the fit grid
  bool sub_met = true, strong_met = true;           // a rung within kDomainFitWorst was found
};

// Everything fitted for one device at one corner.
struct DeviceFit {
  DeviceSpec spec;
  std::string corner;
  SubthresholdModel sub;        // refined
  AlphaPowerModel strong;       // refined
  SubthresholdModel bare_sub;   // the mission's form, for comparison
  BareAlphaPowerModel bare_strong;
  std::vector<FloorAtTemp> floor;
  DeviceDomains domains;
  SubthresholdFitReport sub_report;
  AlphaFitReport strong_report, bare_strong_report;
  double fit_seconds = 0;  // wall time of fitDevice (one thread)
  enum class Region { strong, subthreshold, moderate, below_floor };
  // The region of a bias from the laws alone (what `predict device` states); a measured current,
  // when given, also counts for the floor: a point is below the floor only when both are.
  Region region(double temp_c, double vgs, double vds, double vsb,
                double i_measured = std::numeric_limits<double>::quiet_NaN()) const;
  // The threshold the domains are stated from: the alpha-power law's constant-current threshold.
  double vthDomain(double temp_c, double vds, double vsb) const {
    return strong.vthCc(temp_c, vds, vsb, sub.i0(toKelvin(temp_c)));
  }
  double subTop(double temp_c, double vds, double vsb) const;     // Vgs upper bound of subthreshold
  double strongBottom(double temp_c, double vds, double vsb) const;  // Vgs lower bound of strong
  double modelCurrent(Region r, double temp_c, double vgs, double vds, double vsb) const;
  double bareCurrent(Region r, double temp_c, double vgs, double vds, double vsb) const;
  std::string toJson() const;
  static DeviceFit fromJson(const std::string& text, const std::string& origin);
};
std::string regionName(DeviceFit::Region r);

// Fits the refined and the bare laws and chooses the domains. The result depends on the data alone
// and is kept for the life of the process: a second call with the same sweep returns the first
// fit (fit_seconds is the time of that first fit).
DeviceFit fitDevice(const DeviceData& d);

// Taylor check of the Vds term: exp(x) against 1 + x, x = lambda*Vds/(n*vT) of the bare law. The
// Vds (V) at which they differ by 1, 5 and 10 %, or +inf when beyond any Vds.
struct TaylorRow {
  double temp_c, vds_1pct, vds_5pct, vds_10pct;
};
std::vector<TaylorRow> taylorCheck(const SubthresholdModel& m, const std::vector<double>& temps_c);

// The true d(ln I)/dVds (1/V) against Vds on the sweep, at one temperature, Vsb = 0 and the grid
// Vgs nearest to vgs, beside what the bare law (its constant lambda/(n*vT) and drain factor) and
// the refined law give there. Central differences between neighbouring Vds points.
struct SlopeRow {
  double vds, measured, bare, refined;
};
std::vector<SlopeRow> vdsSlope(const DeviceData& d, const DeviceFit& f, double temp_c, double vgs);

// Held-out replay: biases no fit saw, at temperatures between grid points.
std::vector<Bias> heldOutBiases(const SweepGrid& fit_grid, int per_temp, unsigned seed);
const std::vector<double>& heldOutTemps();
// More held-out biases, drawn inside each law's domain (per_region in subthreshold and per_region
// in strong inversion at each temperature), off the grid, fixed seed.
std::vector<Bias> heldOutRegionBiases(const DeviceFit& fit, const SweepGrid& fit_grid, const std::vector<double>& temps,
                                      int per_region, unsigned seed);
// The grid's end temperatures (-40 and 125 C): fitted temperatures, off-grid biases.
std::vector<double> fittedEndTemps(const SweepGrid& g);
std::vector<Bias> offGridBiases(const SweepGrid& fit_grid, const std::vector<double>& temps, int per_temp,
                                unsigned seed);

struct ReplayRow {
  std::string what;  // "subthreshold law", "alpha-power law", "LUT"
  std::string region;
  ErrorStats stats;
  std::vector<ErrorSample> samples;
};
struct ReplayResult {
  std::vector<ReplayRow> rows;       // the refined laws and the LUT (what `obtra check` gates)
  std::vector<ReplayRow> bare_rows;  // the bare laws on the same points and domains
  std::vector<ReplayRow> lut_more_rows;  // the LUT at the points drawn in the laws' domains
  int points = 0;
};
// The laws are replayed at every bias in their domains; the LUT, wherever |I| is above
// kFloorFactor x the drain-side floor, at the first lut_points biases into `rows` (the uniform
// draws, as the LUT gate has always been measured) and at the rest into `lut_more_rows`.
ReplayResult replay(const DeviceFit& fit, const DeviceLut& lut, const std::vector<Bias>& biases,
                    const std::vector<BiasCurrents>& direct, size_t lut_points = SIZE_MAX);

// Every device at one corner swept, fitted and replayed at held-out biases as `obtra devices` and
// `obtra check` both run it: held_out_per_temp uniform biases (seed 1000 + index) and as many in
// each law's domain (seed 2000 + index) at each held-out temperature; the same at the grid's end
// temperatures, reported apart (seeds 3000 and 4000 + index). Fits run on the runner's job count
// of threads, one device each.
struct DeviceRun {
  SweepGrid grid;
  std::vector<DeviceSpec> specs;
  std::vector<DeviceData> data;
  std::vector<DeviceFit> fits;
  std::vector<DeviceLut> luts;
  std::vector<std::vector<Bias>> biases;
  std::vector<std::vector<BiasCurrents>> direct;
  std::vector<ReplayResult> replays;
  std::vector<size_t> uniform_points, end_uniform_points;  // the first biases of each list: uniform draws
  std::vector<std::vector<Bias>> end_biases;
  std::vector<std::vector<BiasCurrents>> end_direct;
  std::vector<ReplayResult> ends;
  double fit_wall_s = 0;
};
DeviceRun runDevices(Runner& runner, const Pdk& pdk, const std::vector<DeviceSpec>& specs, const std::string& corner,
                     const SweepGrid& grid, int held_out_per_temp);

}  // namespace obtra

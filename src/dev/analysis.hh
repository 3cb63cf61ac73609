#pragma once
#include <string>
#include <vector>

#include "dev/lut.hh"
#include "dev/sweep.hh"
#include "spice/runner.hh"
#include "fit/alpha_power.hh"
#include "fit/subthreshold.hh"
#include "report/stats.hh"

namespace obtra {

// The current floor of a device at one temperature: the largest non-channel current (drain-body
// junction leakage, GIDL, gmin; all of it leaves through the body) seen at Vgs = 0 over the Vds
// and Vsb grid, with the share gmin alone can carry.
struct FloorAtTemp {
  double temp_c, floor_a, gmin_share_a, channel_at_vgs0_a;
};
std::vector<FloorAtTemp> deviceFloor(const DeviceData& d);
double floorAt(const std::vector<FloorAtTemp>& f, double temp_c);  // log-interpolated in T

// Everything fitted for one device at one corner.
struct DeviceFit {
  DeviceSpec spec;
  std::string corner;
  SubthresholdModel sub;
  AlphaPowerModel strong;
  std::vector<FloorAtTemp> floor;
  SubthresholdFitReport sub_report;
  AlphaFitReport strong_report;
  enum class Region { strong, subthreshold, moderate, below_floor };
  Region region(double temp_c, double vgs, double vds, double vsb, double i_channel) const;
  double modelCurrent(Region r, double temp_c, double vgs, double vds, double vsb) const;
  std::string toJson() const;
  static DeviceFit fromJson(const std::string& text, const std::string& origin);
};
std::string regionName(DeviceFit::Region r);

DeviceFit fitDevice(const DeviceData& d);

// Taylor check of the Vds term: exp(x) against 1 + x, x = lambda*Vds/(n*vT). The Vds (V) at which
// they differ by 1, 5 and 10 %, or +inf when beyond any Vds.
struct TaylorRow {
  double temp_c, vds_1pct, vds_5pct, vds_10pct;
};
std::vector<TaylorRow> taylorCheck(const SubthresholdModel& m, const std::vector<double>& temps_c);

// Held-out replay: biases no fit saw, at temperatures between grid points.
std::vector<Bias> heldOutBiases(const SweepGrid& fit_grid, int per_temp, unsigned seed);
const std::vector<double>& heldOutTemps();

struct ReplayRow {
  std::string what;  // "subthreshold law", "alpha-power law", "LUT"
  std::string region;
  ErrorStats stats;
  std::vector<ErrorSample> samples;
};
struct ReplayResult {
  std::vector<ReplayRow> rows;
  int points = 0;
};
ReplayResult replay(const DeviceFit& fit, const DeviceLut& lut, const std::vector<Bias>& biases,
                    const std::vector<BiasCurrents>& direct);

// Every device at one corner swept, fitted and replayed at held-out biases (seed 1000 + index),
// as `obtra devices` and `obtra check` both run it.
struct DeviceRun {
  SweepGrid grid;
  std::vector<DeviceSpec> specs;
  std::vector<DeviceData> data;
  std::vector<DeviceFit> fits;
  std::vector<DeviceLut> luts;
  std::vector<std::vector<Bias>> biases;
  std::vector<std::vector<BiasCurrents>> direct;
  std::vector<ReplayResult> replays;
};
DeviceRun runDevices(Runner& runner, const Pdk& pdk, const std::vector<DeviceSpec>& specs, const std::string& corner,
                     const SweepGrid& grid, int held_out_per_temp);

}  // namespace obtra

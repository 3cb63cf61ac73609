#pragma once
#include <string>
#include <vector>

#include "dev/device.hh"
#include "spice/runner.hh"

namespace obtra {

// Bias and temperature axes of a device sweep (voltages as magnitudes, temperatures in C).
struct SweepGrid {
  std::vector<double> temps_c, vsb, vds, vgs;
  static SweepGrid standard();  // -40..125 C in 8 steps, Vsb 0..0.6 by 0.1, Vds 0.05..1.8 by 0.05 (Vds = 0 carries no current to take a log of), Vgs 0..1.8 by 0.025
  size_t size() const { return temps_c.size() * vsb.size() * vds.size() * vgs.size(); }
};

// Currents of one device over a grid. Channel current = the source terminal current in the
// direction of normal conduction (positive when the channel conducts).
struct DeviceData {
  DeviceSpec spec;
  std::string corner;
  double gmin = 0;
  std::string model_lib, ngspice_version;
  SweepGrid grid;
  std::vector<double> i_channel, i_drain, i_body;  // A, indexed by index()
  size_t index(size_t it, size_t ib, size_t id, size_t ig) const {
    return ((it * grid.vsb.size() + ib) * grid.vds.size() + id) * grid.vgs.size() + ig;
  }
};

// A bias point for direct runs (magnitudes).
struct Bias {
  double temp_c, vgs, vds, vsb;
};
struct BiasCurrents {
  double i_channel, i_drain, i_body;
};

// Gate leakage is off in every sky130 FET card; the floor comes from junctions, GIDL and gmin,
// so gmin must sit far below the channel current it would otherwise mask.
constexpr double kDeviceGmin = 1e-15;

// Batch/result pairs, so that many devices can share one worker pool (Runner::runAll).
Batch sweepBatch(const Pdk& pdk, const DeviceSpec& d, const std::string& corner, const SweepGrid& grid);
DeviceData sweepResults(const Pdk& pdk, const DeviceSpec& d, const std::string& corner, const SweepGrid& grid,
                        const Batch& b, const std::vector<PointResult>& res, const std::string& ngspice_version);
Batch biasBatch(const Pdk& pdk, const DeviceSpec& d, const std::string& corner, const std::vector<Bias>& biases);
std::vector<BiasCurrents> biasResults(const DeviceSpec& d, const std::vector<PointResult>& res);

DeviceData sweepDevice(Runner& runner, const Pdk& pdk, const DeviceSpec& d, const std::string& corner,
                       const SweepGrid& grid);
std::vector<BiasCurrents> measureBiases(Runner& runner, const Pdk& pdk, const DeviceSpec& d,
                                        const std::string& corner, const std::vector<Bias>& biases);

}  // namespace obtra

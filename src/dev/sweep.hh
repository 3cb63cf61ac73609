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
  // The source current at Vds = 0 (Vgs = 0), per (temperature, Vsb), in the i_channel convention:
  // no channel current flows at Vds = 0, so this is the source junction's reverse current and gmin
  // (-0.89e-14 to -1.06e-14 A at Vsb 0.1..0.6 V and -40..125 C in the nine twin-size FETs, tt;
  // under 1e-23 A at Vsb = 0), the part of i_channel that reverses its sign near the floor.
  // i_channel minus it was >= 0 at every node of those nine sweeps. Indexed by junctionIndex();
  // empty when not measured.
  std::vector<double> i_source_vds0;
  size_t junctionIndex(size_t it, size_t ib) const { return it * grid.vsb.size() + ib; }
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

// Batch/result pairs, so that many devices can share one worker pool (Runner::runAll). A sweep
// batch holds one DC sweep point per (temperature, Vsb) and, after them, one operating point per
// (temperature, Vsb) at Vds = Vgs = 0 (DeviceData::i_source_vds0).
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

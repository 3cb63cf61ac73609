#pragma once
#include <string>
#include <vector>

#include "kit/pdk.hh"

namespace obtra {

constexpr double kZeroCelsius_k = 273.15;
constexpr double kBoltzmann = 1.380649e-23;     // J/K
constexpr double kElectronCharge = 1.602176634e-19;  // C
inline double thermalVoltage(double temp_k) { return kBoltzmann * temp_k / kElectronCharge; }
inline double toKelvin(double temp_c) { return temp_c + kZeroCelsius_k; }

// One sky130_fd_pr FET at one size. Voltages of a pfet are handled as magnitudes (Vsg, Vsd, Vbs).
struct DeviceSpec {
  std::string model;  // short name: nfet_01v8, pfet_01v8_hvt, ...
  double w_um = 0, l_um = 0;
  std::string note;   // why this size (e.g. "L raised to the smallest bin")
  bool pmos() const { return model.rfind("pfet", 0) == 0; }
  std::string key() const;  // nfet_01v8_w0.65_l0.15
};

// The five device kinds at the sizes the twin cells use (W per polarity and every L found in the hd
// spice and hdll CDL netlists of the seven twins). pfet_01v8_lvt bins start at L = 0.35 um, so its
// L is raised to that and noted.
std::vector<DeviceSpec> twinDevices(const Pdk& pdk);
constexpr double kPfetLvtMinL_um = 0.35;

DeviceSpec findDevice(const std::vector<DeviceSpec>& all, const std::string& model, double w_um, double l_um);

}  // namespace obtra

#pragma once
#include <string>

#include "dev/sweep.hh"

namespace obtra {

// A device look-up table: channel current over (temp_c, vsb, vds, vgs), self-describing text.
struct DeviceLut {
  DeviceSpec spec;
  std::string corner, model_lib, ngspice_version;
  double gmin = 0;
  SweepGrid grid;
  std::vector<double> i_channel;  // A, same order as DeviceData

  static DeviceLut fromData(const DeviceData& d);
  std::string text() const;
  static DeviceLut parse(const std::string& text, const std::string& origin);  // Error if malformed
  // Multilinear in (T, Vsb, Vds, Vgs) on asinh(I / 1 aA): log-like where the current is exponential,
  // and defined through zero where junction current reverses the sign at the floor.
  double current(double temp_c, double vgs, double vds, double vsb) const;
};

}  // namespace obtra

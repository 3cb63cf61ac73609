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
  // A, per (temp_c, vsb) as DeviceData::i_source_vds0: the source current at Vds = 0 (the source
  // junction and gmin, no channel current). Empty: taken as 0 (tables built in memory by tests).
  std::vector<double> i_source_vds0;

  static DeviceLut fromData(const DeviceData& d);
  std::string text() const;
  // Error if malformed, or a v1 table (written before the Vds = 0 rows were stored).
  static DeviceLut parse(const std::string& text, const std::string& origin);
  // Cubic Lagrange per axis (4-node stencils, shifted at the axis ends; temperature in 1/T) on
  // asinh((I - I0) / 1 aA), where I0 = i_source_vds0 at the node's (T, Vsb): the channel current
  // alone, which keeps one sign (>= 0 at every node of the nine twin-size sweeps, tt), so the
  // stencils see a log-like smooth quantity; I0 interpolated on the same T and Vsb stencils (linear
  // in I0) is added back. The source current I itself changes sign where
  // the channel current crosses the junction's reverse current (about 1e-14 A), and asinh(I / 1 aA)
  // jumps by some 20 there: a cubic through such a node was measured to miss by -33 % at 112 C
  // (pfet_01v8_hvt W1 L0.18, Vgs 0.09, Vds 0.31, Vsb 0.23 V) with the jump three nodes away.
  double current(double temp_c, double vgs, double vds, double vsb) const;
};

}  // namespace obtra

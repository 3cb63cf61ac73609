#pragma once
#include <string>

#include "charz/library.hh"
#include "report/sta.hh"

namespace obtra {

// A timed path: OpenSTA with our Liberty against ngspice on the same chain of kit cells.
struct PathTiming {
  double sta_rise_s = 0, sta_fall_s = 0;      // input rising / falling, path arrival at the output
  double spice_rise_s = 0, spice_fall_s = 0;
  double coupled_rise_s = 0, coupled_fall_s = 0;  // routed: ngspice with coupling C between nets
  // Energy per input cycle (a rise and a fall through the path), J: OpenSTA's report_power with our
  // internal_power, pin capacitances and leakage times the cycle, against ngspice's supply energy.
  double sta_energy_j = 0, sta_internal_j = 0, sta_switching_j = 0, spice_energy_j = 0;
  int sta_warnings = 0, sta_errors = 0;
  std::string netlist_path, sdf_path, spef_path, sta_log;
};

// Time templates/path_chain.v built from req's library, at req.cond, with an input transition
// slew_s (library meaning) and an output load load_f. liberty_path: the Liberty written for req.
// routed: OpenROAD places the cells kRoutedPitchUm apart, routes and extracts the nets (OpenRCX) to
// a SPEF, which OpenSTA reads and ngspice simulates as the same R and C network.
PathTiming timePath(Runner& runner, const Pdk& pdk, const LibraryRequest& req, const std::string& liberty_path,
                    double slew_s, double load_f, const std::string& out_dir, bool routed = false);
constexpr double kRoutedPitchUm = 25;
// OpenRCX's extraction rules for sky130 (OpenROAD-flow-scripts' sky130hd platform, $FLOW_HOME).
std::string rcxRules();


}  // namespace obtra

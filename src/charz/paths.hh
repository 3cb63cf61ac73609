#pragma once
#include <string>

#include "charz/library.hh"
#include "report/sta.hh"

namespace obtra {

// A timed path: OpenSTA with our Liberty against ngspice on the same chain of kit cells.
struct PathTiming {
  double sta_rise_s = 0, sta_fall_s = 0;      // input rising / falling, path arrival at the output
  double spice_rise_s = 0, spice_fall_s = 0;
  int sta_warnings = 0, sta_errors = 0;
  std::string netlist_path, sdf_path, sta_log;
};

// Time templates/path_chain.v built from req's library, at req.cond, with an input transition
// slew_s (library meaning) and an output load load_f. liberty_path: the Liberty written for req.
PathTiming timePath(Runner& runner, const Pdk& pdk, const LibraryRequest& req, const std::string& liberty_path,
                    double slew_s, double load_f, const std::string& out_dir);


}  // namespace obtra

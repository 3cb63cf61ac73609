#pragma once
#include <string>
#include <vector>

#include "charz/library.hh"
#include "report/stats.hh"

namespace obtra {

// A Liberty (ours, or any other) read back and checked against direct ngspice runs
// of the reference netlist at (slew, load) points inside each arc's grid but on no index. The
// table compared is the one the Liberty's own timing_sense and units select: a swapped table, a
// wrong unit or a wrong sense shows up as a value out of tolerance on that arc. internal_power is
// checked too where one single-state arc stands behind its group (energy per cycle, and each edge
// as a share of it).
struct VerifyRow {
  std::string cell, arc, kind;
  ErrorStats stats;
  std::vector<ErrorSample> samples;
};

std::vector<VerifyRow> verifyAgainstDirect(Runner& runner, const Pdk& pdk, const std::string& liberty_path,
                                           const LibraryRequest& req, int points, unsigned seed);

}  // namespace obtra

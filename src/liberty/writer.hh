#pragma once
#include <string>
#include <vector>

#include "charz/nldm.hh"

namespace obtra {

struct LibertyInfo {
  std::string library_name;
  CellSetup setup;  // lib, variant, condition, shipped header
  std::vector<std::string> notes;  // written as a comment at the top (e.g. extrapolation flags)
};

// A Liberty library with the shipped header's units, thresholds, derate and templates, our own
// operating_conditions and nom_* for the point characterised, and the measured tables.
std::string writeLiberty(const LibertyInfo& info, const std::vector<CellTables>& cells);

}  // namespace obtra

#pragma once
#include <string>
#include <vector>

#include "kit/netlist.hh"

namespace obtra {

// The seven cells the hd/hdll comparison is built on.
const std::vector<std::string>& twinCells();

struct TwinInfo {
  std::string cell;
  bool in_hd = false, in_hdll = false;
  Subckt hd, hdll;  // filled where present (plain netlists)
};

// A cell is absent from a library only when its kit netlist was read and has no such subckt; a
// netlist that cannot be read, or a malformed subckt of the cell, is an Error naming the file.
TwinInfo lookupTwin(const Pdk& pdk, const std::string& cell);
// "nfet_01v8 W0.65/L0.15 x2, pfet_01v8_hvt W1/L0.18 x2": distinct device sizes with counts.
std::string deviceSummary(const Subckt& c);

}  // namespace obtra

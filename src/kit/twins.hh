#pragma once
#include <string>
#include <vector>

#include "kit/netlist.hh"

namespace obtra {

// The seven cells the hd/hdll comparison is built on.
const std::vector<std::string>& twinCells();
// The cells a synthesis library needs beside the twins: buf_1. Yosys's `abc -liberty` stops with
// "ABC failed with status B" on a library of the seven twins alone (its &nf and stime mappers need a
// buffer); with buf_1 a mux/xor design and the 4-bit adder map. Constants need no tie cell (conb_1):
// the mapped netlist drives them with `assign`, and no pass of the flow asks for one.
const std::vector<std::string>& mappingCells();
// `obtra liberty --cells`: a comma list of short names, "twins" standing for the seven twins plus
// mappingCells(), so that the default library maps as written. (Other commands' "twins" stays the
// seven: rings, held-out runs and comparisons are about the twins themselves.)
std::vector<std::string> libertyCellList(const std::string& comma_separated);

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

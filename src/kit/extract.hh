#pragma once
#include <string>

#include "kit/netlist.hh"

namespace obtra {

// Magic extraction of a cell's layout (.mag in the kit) with parasitic capacitance, plus the
// length-of-diffusion terms. Ports are matched by name, never by position.
Subckt extractCell(const Pdk& pdk, CellLib lib, const std::string& cell);

}  // namespace obtra

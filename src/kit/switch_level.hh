#pragma once
#include <map>
#include <string>

#include "kit/netlist.hh"

namespace obtra {

// Switch-level value of a net: a static CMOS output is 0 or 1; X is a fight, Z floating.
enum class Level { zero, one, x, z };

// Evaluate a cell's transistor netlist as switches (nfet on at gate 1, pfet on at gate 0), with
// VPWR/VPB = 1 and VGND/VNB = 0. Internal nodes that drive gates are iterated to a fixed point.
Level switchLevel(const Subckt& c, const std::map<std::string, bool>& inputs, const std::string& output);

}  // namespace obtra

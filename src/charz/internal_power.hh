#pragma once
#include <string>
#include <vector>

#include "charz/nldm.hh"
#include "liberty/compare.hh"
#include "report/stats.hh"

namespace obtra {

// One internal_power group of an output pin: rise_power / fall_power against (input transition,
// output load), J. An arc with a `when` gives its own group with that `when` (hdll states each);
// the arcs of a related pin without one share a group, the mean of their tables (hd lists xor2_1's
// A once for power, twice for timing).
struct PinPower {
  std::string output_pin, related_pin, when;
  Table2D rise_power, fall_power;
  size_t arcs = 0;  // arcs averaged
};
std::vector<PinPower> pinPowerTables(const CellTables& ct);

// Our internal_power against the shipped group of the same pins and `when`, at the shipped nodes.
// Each edge's value crosses zero (fall_power is about -C*V^2/2 at large loads), so its error is
// stated as a share of the shipped internal energy per output cycle there (rise_power +
// fall_power), which is also compared itself ("internal energy/cycle").
// kind: internal energy/cycle, rise_power, fall_power.
std::vector<EntryError> powerEntryErrors(const CellTables& ours, const ShippedLibrary& shipped);

// Samples of one edge value as a share of the cycle energy: rel() = (ours - ref) / cycle_ref.
inline ErrorSample shareOfCycle(double ours, double ref, double cycle_ref, std::string where) {
  return {cycle_ref + (ours - ref), cycle_ref, std::move(where)};
}

}  // namespace obtra

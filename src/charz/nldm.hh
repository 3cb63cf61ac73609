#pragma once
#include <memory>
#include <string>
#include <vector>

#include "charz/arcs.hh"
#include "kit/netlist.hh"
#include "liberty/header.hh"
#include "liberty/table.hh"
#include "spice/runner.hh"

namespace obtra {

// The (process corner, temperature, supply) a library is characterised at.
struct Condition {
  std::string corner = "tt";
  double temp_c = 25;
  double vdd = 1.8;
};

// Everything a characterisation of one cell needs.
struct CellSetup {
  const Pdk* pdk = nullptr;
  CellLib lib = CellLib::hd;
  std::string cell;  // short name, e.g. inv_1
  NetlistVariant variant = NetlistVariant::lod;
  Condition cond;
  std::shared_ptr<const ShippedLibrary> shipped;  // header facts: thresholds, derate, units, grid
  double gmin = 1e-15;
  // Optional: a netlist to use instead of the kit's (planted faults, what-if studies).
  const Subckt* netlist_override = nullptr;

  std::string fullName() const { return libName(lib) + "__" + cell; }
};

// One arc's measured values at one (input transition, load) point, in SI units; transitions are
// already in library terms (threshold time / slew_derate_from_library).
struct ArcPoint {
  double cell_rise, cell_fall, rise_transition, fall_transition;
  double cap_rise, cap_fall;  // input pin capacitance from the input charge, F
};

struct ArcTables {
  Arc arc;
  std::string template_name;  // the shipped lu_table_template (del_1_7_7)
  Table2D cell_rise, cell_fall, rise_transition, fall_transition;
  double cap_rise = 0, cap_fall = 0;  // median over the table's points, F
};

struct CellTables {
  std::string cell_full;
  std::vector<ArcTables> arcs;
};

// Measure an arc at arbitrary (slew, load) points, SI units. Every failure is an Error naming deck
// and point.
std::vector<ArcPoint> measureArc(Runner& runner, const CellSetup& s, const Arc& arc,
                                 const std::vector<std::pair<double, double>>& slew_load);

// The shipped index grid of an arc (slew and load, SI).
std::pair<std::vector<double>, std::vector<double>> shippedGrid(const CellSetup& s, const Arc& arc,
                                                                std::string* template_name = nullptr);

// All arcs of a cell on the shipped grid.
CellTables characteriseCell(Runner& runner, const CellSetup& s);

// The netlist that the decks of this setup simulate.
Subckt setupNetlist(const CellSetup& s);

}  // namespace obtra

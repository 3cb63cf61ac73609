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

// Threshold flavours: the kit's devices, or derived cells with devices substituted. Derived cells
// are not kit cells: their names and reports say so.
enum class Flavour { shipped, svt, lvt };
Flavour parseFlavour(const std::string& s);
std::string flavourName(Flavour f);
// svt: pfet_01v8 for pfet_01v8_hvt; lvt: nfet_01v8_lvt for nfet_01v8 (pfet as shipped).
void applyFlavour(Subckt& c, Flavour f);

// Table indices: the shipped cell's own (slew, load) grid, or that grid with the geometric midpoint
// of every interval added (13x13 for 7x7), and split again (up to twice) wherever a fitted table
// still misses a cell centre by more than 1 %. The fine grid keeps every shipped index, so
// comparisons with the kit's tables are still made at its nodes; it exists because bilinear
// interpolation over the shipped 2.3x index steps misses curved delay surfaces by up to ~8 %
// (docs/heldout_report.md).
enum class IndexGrid { shipped, fine };
IndexGrid parseGrid(const std::string& s);
std::string gridName(IndexGrid g);
std::vector<double> refineGeometric(const std::vector<double>& ix);

// Numerical settings of the NLDM and leakage decks. Only `obtra steps` changes them, to show that
// the tables do not depend on them: half the maximum step of every point, a tenth of reltol.
struct TranNumerics {
  double step_scale = 1;    // every point's maximum step (and first step) times this
  double reltol_scale = 1;  // reltol of the transients (1e-4) and of the leakage operating points (1e-6) times this
};

// Everything a characterisation of one cell needs.
struct CellSetup {
  const Pdk* pdk = nullptr;
  CellLib lib = CellLib::hd;
  std::string cell;  // short name, e.g. inv_1
  NetlistVariant variant = NetlistVariant::lod;
  Flavour flavour = Flavour::shipped;
  Condition cond;
  IndexGrid grid = IndexGrid::shipped;
  std::shared_ptr<const ShippedLibrary> shipped;  // header facts: thresholds, derate, units, grid
  double gmin = 1e-15;
  // Optional: a SPICE file whose .subckt <fullName()> is used instead of the kit's netlist
  // (LibraryRequest::cell_netlists).
  std::string netlist_file;
  TranNumerics numerics;

  std::string fullName() const { return libName(lib) + "__" + cell; }  // the kit cell
  std::string libertyName() const;  // kit name, or kit name + "_obtra_<flavour>" for derived cells
};

// One arc's measured values at one (input transition, load) point, in SI units; transitions are
// already in library terms (threshold time / slew_derate_from_library).
struct ArcPoint {
  double cell_rise, cell_fall, rise_transition, fall_transition;
  double cap_rise, cap_fall;  // input pin capacitance from the input charge, F
  // Internal energy of the edge on which the output rises / falls, J, as Liberty's rise_power /
  // fall_power (and the kit's tables) hold it: the supply energy over the edge's window, less the
  // leakage of the settled state over that window, less half the load's C*V^2. The two halves
  // sum to the supply energy per output cycle that the load's switching does not account for.
  double rise_power, fall_power;
};

struct ArcTables {
  Arc arc;
  std::string template_name;  // the shipped lu_table_template (del_1_7_7)
  Table2D cell_rise, cell_fall, rise_transition, fall_transition;
  Table2D rise_power, fall_power;  // J; the mean over side states (not the worst)
  double cap_rise = 0, cap_fall = 0;  // median over the table's points, F
};

// Leakage of one input state: the `when` the shipped library names and the power, W.
struct LeakageState {
  std::string when;
  double power_w;
};

struct CellTables {
  std::string cell_full;     // kit cell whose header facts are used
  std::string liberty_name;  // name written (derived flavours carry a suffix)
  std::vector<ArcTables> arcs;
  std::vector<LeakageState> leakage;
  double cell_leakage_w = 0;  // mean over the states (equal probability)
};

// Leakage power per input state (DC, every input vector the shipped library lists).
std::vector<LeakageState> measureLeakage(Runner& runner, const CellSetup& s);
// The operating points behind it: one per state the shipped cell lists (`whens` gets their when).
Batch leakageBatch(const CellSetup& s, std::vector<std::string>* whens);

// Measure an arc at arbitrary (slew, load) points, SI units. Every failure is an Error naming deck
// and point.
std::vector<ArcPoint> measureArc(Runner& runner, const CellSetup& s, const Arc& arc,
                                 const std::vector<std::pair<double, double>>& slew_load);
// The same at points that also set temperature and supply (scaling tables, held-out T/V runs).
struct ArcCondPoint {
  double slew, load, temp_c, vdd;
};
Batch arcBatch(const CellSetup& s, const Arc& arc, const std::vector<ArcCondPoint>& pts);
std::vector<ArcPoint> arcResults(const CellSetup& s, const Arc& arc, const Batch& b, const std::vector<PointResult>& res,
                                 const std::vector<ArcCondPoint>& pts);

// The shipped index grid of an arc (slew and load, SI).
// The Liberty template a table on the fine grid names ("del_1_13_13" for "del_1_7_7").
std::string fineTemplateName(size_t n1, size_t n2);
std::pair<std::vector<double>, std::vector<double>> shippedGrid(const CellSetup& s, const Arc& arc,
                                                                std::string* template_name = nullptr);

// All arcs of a cell on the shipped grid, and its leakage per state.
CellTables characteriseCell(Runner& runner, const CellSetup& s);
// Many cells at once: every arc and leakage batch shares one worker pool.
std::vector<CellTables> characteriseCells(Runner& runner, const std::vector<CellSetup>& setups);

// The netlist that the decks of this setup simulate.
Subckt setupNetlist(const CellSetup& s);

}  // namespace obtra

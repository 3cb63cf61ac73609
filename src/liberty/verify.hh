#pragma once
#include <limits>
#include <string>
#include <vector>

#include "charz/library.hh"
#include "report/gate.hh"
#include "report/stats.hh"

namespace obtra {

// `obtra verify FILE.lib`: any Liberty file (one Obtra wrote, an edited copy, the kit's own) read
// back and checked against direct ngspice runs of the kit netlists at the file's own condition.
//
// The condition is the file's: the cell library from its cells' names (sky130_fd_sc_hd__ or
// sky130_fd_sc_hdll__; <kit name>_obtra_<flavour> for derived cells, run with that flavour's
// devices), the process corner from the library name and the operating_conditions name
// (obtra_sky130_fd_sc_hd__tt_047C_1v71_lod_fine, sky130_fd_sc_hd__tt_025C_1v80, tt_025C_1v80), the
// temperature and supply from nom_temperature and nom_voltage, cross-checked with the
// operating_conditions group and the name's own <T>C_<V> where they state one. A disagreement or a
// missing fact is an Error naming the file and the attribute; the overrides stand in for a fact the
// file does not state, never for one it does.
//
// What is compared, each entry against a direct run of the kit netlist:
//   cell_rise, cell_fall, rise_transition, fall_transition  at N off-grid (slew, load) points per arc
//     (log-uniform inside the arc's shipped grid) and at every index point of the table itself. The
//     table is the one the file's own timing_sense and units select: a swapped table, a wrong unit
//     or a wrong sense shows as a value out of tolerance. Where the characterisation keeps the worst
//     over side states (an arc without a `when` that several states sensitise), so does the direct
//     value.
//   internal_power  rise_power and fall_power at the same points: the energy per output cycle
//     ("internal energy/cycle") and each edge as a share of it (an edge's value crosses zero); the
//     mean over side states and over the arcs behind one group, as the characterisation writes it.
//   capacitance, rise_capacitance, fall_capacitance  of each input pin: per arc the median of the
//     direct input charge over the table's index points (the arc's own side state), the mean over the
//     arcs the pin drives (src/liberty/writer.cc).
//   cell_leakage_power, leakage_power  each `when` against the DC leakage of that input state, the
//     cell's value against the mean over the kit cell's states, in the file's leakage_power_unit.
//   structure  a pin, timing group, internal_power group or leakage state the kit cell does not have,
//     a kit pin, arc or leakage state the file lacks: counted (gate liberty_arcs), never thrown.
// A file that cannot be read, a cell of no kit library or not in the kit, a missing unit, table or
// value: an Error before anything runs.
struct VerifyOptions {
  NetlistVariant variant = NetlistVariant::lod;  // the netlists the direct runs simulate
  int points = 6;                                // off-grid points per arc
  unsigned seed = 2026;
  std::vector<std::string> cells;                // short names (inv_1); empty: every cell in the file
  // Stand in for a fact the file does not state (Error when the file states another value).
  std::string corner;
  double temp_c = std::numeric_limits<double>::quiet_NaN();
  double vdd = std::numeric_limits<double>::quiet_NaN();
};

// The condition a Liberty file states, and where each fact came from.
struct LibertyCondition {
  std::string library_name;
  CellLib lib = CellLib::hd;
  Condition cond;
  std::string sources;        // "corner from the library name, 25 C from nom_temperature, ..."
  std::string header_corner;  // the kit file whose header facts and grids the direct runs use
};
LibertyCondition readLibertyCondition(const Pdk& pdk, const LibGroup& lib, const std::string& path,
                                      const VerifyOptions& opt);

// One compared entry: the file's value (ours) against the direct run (ref).
struct VerifyEntry {
  std::string kind;  // cell_rise ... fall_power, capacitance, rise_capacitance, ..., leakage_power
  ErrorSample sample;
  bool on_grid = false;  // at an index point of the file's table (tables only)
};

struct VerifyCell {
  std::string liberty_name;  // as the file names it
  std::string name;          // short: inv_1, or inv_1_obtra_svt
  std::vector<VerifyEntry> entries;
  std::vector<std::string> mismatches;  // structure: what the file has that the kit cell lacks, and back
  std::vector<std::string> not_compared;  // entries no direct run measures (an input pin's internal_power)
};

// Points of the run (side states counted), and how many the cache answered.
struct VerifyCounts {
  int on_grid = 0, on_grid_hits = 0, off_grid = 0, off_grid_hits = 0, leakage = 0, leakage_hits = 0;
};

struct VerifyResult {
  std::string path;
  LibertyCondition cond;
  VerifyOptions opt;
  std::vector<VerifyCell> cells;
  VerifyCounts counts;
  // direct_worst/verify/<library>/<cell>/<kind> per cell and kind the file holds, and
  // liberty_arcs/verify/<library>/<cell>/mismatches per cell.
  std::vector<GateResult> results;
  std::string markdown() const;  // worst and median per cell and kind, the structure, the runs
};

VerifyResult verifyLiberty(Runner& runner, const Pdk& pdk, const std::string& liberty_path, const VerifyOptions& opt);

}  // namespace obtra

#pragma once
#include <string>
#include <vector>

#include "charz/library.hh"
#include "liberty/writer.hh"
#include "report/gate.hh"

namespace obtra {

// The (process, temperature, supply) a shipped Liberty file was characterised at: the process from
// the library's name as the kit writes it (sky130_fd_sc_hd__tt_025C_1v80; else the file's name),
// temperature and supply from its nom_temperature and nom_voltage (else the name). An Error naming
// the file when neither says.
struct ShippedCondition {
  std::string name;  // tt_025C_1v80
  Condition cond;
};
ShippedCondition shippedCondition(const ShippedLibrary& ref);
// The kit's Liberty corners of a library (ccsnoise variants left out), sorted by name, from the
// file names.
std::vector<ShippedCondition> shippedCorners(const Pdk& pdk, CellLib lib);
bool sameCondition(const Condition& a, const Condition& b);  // process equal, T within 1 mC, V within 1 uV

// Only what passes ships: each cell's tables against the gate that checks them, where one applies.
// A gate applies when the characterised condition is the reference file's own (tt 25 C 1.8 V
// against tt_025C_1v80) and the cells are the kit's (flavour shipped): netlists plain, lod and
// junction against shipped_median, extracted against extracted_median, per cell and table kind
// (cell_rise, rise_transition, cell_fall, fall_transition; every arc of the cell together), with
// the instance ids `obtra check` gives them: <gate>/<lib>/<netlist>/<reference>/<cell>/<kind>.
// A cell with any kind past the bound is rejected, listed in tests/not_yet_met.tsv or not: the list
// decides the exit status (finishGated), not what ships. At other conditions no shipped table is
// there to gate against: every cell is kept, and `why` says so.
struct RejectedCell {
  std::string cell;          // short name (inv_1)
  std::string liberty_name;  // the name the Liberty would have given it
  std::vector<GateResult> misses;
};
struct ShipGate {
  const Gate* gate = nullptr;  // nullptr: no gate applies here
  std::string reference;       // the shipped corner (tt_025C_1v80)
  std::string why;             // what was gated against, or why nothing was
  std::vector<CellTables> kept;
  std::vector<RejectedCell> rejected;
  std::vector<GateResult> results;  // every cell and table kind evaluated (empty without a gate)
  bool gated() const { return gate != nullptr; }
  // Lines for the Liberty file's header comment: the gate, and each left-out cell with its misses.
  std::vector<std::string> notes() const;
  // The report's section: the gate, kept cells, each left-out cell with median, worst and where.
  std::string markdown() const;
};
ShipGate shipGate(const std::vector<CellTables>& cells, CellLib lib, NetlistVariant variant, Flavour flavour,
                  const Condition& cond, const ShippedLibrary& ref);

// One left-out cell's misses in a line: "inv_1: extracted_median/... median 12.48 %, worst +22.3 %
// at ..., n 49 (bound: median within 10 %)".
std::string rejectedLine(const RejectedCell& c);

// The Liberty text of the cells the gate kept; the gate and every left-out cell named in the header
// comment, never a left-out cell's tables. Error (one line) when the gate kept no cell: no empty
// library is written.
std::string gatedLibertyText(const Pdk& pdk, const LibraryRequest& req, const LibraryResult& r, const ShipGate& g);
// The same from the writer's own terms (library name, header setup, notes the gate's are added to).
std::string gatedLibertyText(const LibertyInfo& info, const ShipGate& g);

// When the gate kept no cell nothing is written; an earlier run's Liberty file at `path` that holds
// a cell this gate left out is removed (its tables now miss), one without such a cell is left as it
// was. Returns whether it was removed.
bool removeIfHoldsRejected(const std::string& path, const ShipGate& g);

// <dir>/rejected/<stem>.md: the left-out cells with their misses. Returns its path; when nothing
// was left out, removes a file of that name left by an earlier run and returns "".
std::string writeRejected(const std::string& dir, const std::string& stem, const std::string& library_name,
                          const ShipGate& g);

}  // namespace obtra

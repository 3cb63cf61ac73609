#pragma once
// Faults planted in data, for the tests that prove the gates catch bugs (issue 26): edits applied by
// the test-owned tool obtra_fault to COPIES of a Liberty file or of a kit cell's netlist. Nothing in
// the product (src/) knows about them.
#include <functional>
#include <string>
#include <vector>

#include "kit/netlist.hh"

namespace obtra::fault {

// One edit of a Liberty text. Arcs are addressed by position: arc K is the K-th timing group of the
// cell (0-based, in file order over its output pins), whatever its related_pin. A power table
// (rise_power, fall_power) of arc K is the one of the internal_power group of the same output pin
// with the same related_pin and `when` as timing group K.
//   swap_rise_fall  cell_rise<->cell_fall and rise_transition<->fall_transition of arc K; refused
//                   when cell_rise and cell_fall differ by no more than the direct_worst bound (5 %)
//                   at every entry (|rise - fall| <= bound * min(|rise|, |fall|)): the swap would
//                   hide inside the tolerance
//   time_unit       the library's time_unit "1ns" -> "1ps" (every time value 1000x too small);
//                   refused for any other time_unit
//   wrong_sense     negative_unate <-> positive_unate of arc K; refused for non_unate (it has no
//                   opposite) and for a group with no timing_sense
//   swap_power      rise_power <-> fall_power of arc K's internal_power group
//   scale_entry     entry (I, J) of one table of arc K times X (I along index_1, the input slew;
//                   J along index_2, the load)
//   scale_table     every entry of one table of arc K times X
//   move_when       arc K's `when` moved to another state of the cell's side inputs (every input
//                   but the related pin): --when when given, else the first state, inputs in pin
//                   order and 0 before 1, that the current `when` does not admit, or, for a group
//                   without `when`, the first state in which the arc does not switch the output
//                   with its stated sense. A cell with no side input has no other state: the
//                   `when` becomes the related pin itself held at 1 ("A"), a state in which the arc
//                   cannot switch, which the cell does not have
//   pin_cap         capacitance, rise_capacitance and fall_capacitance of input pin P times X
struct LibertyEdit {
  std::string family;
  std::string cell;      // the Liberty cell name, or the short name (inv_1) of a kit cell
  int arc = -1;          // -1: not given
  std::string table;     // cell_rise cell_fall rise_transition fall_transition rise_power fall_power
  int entry_i = -1, entry_j = -1;
  double factor = 0;     // 0: not given
  std::string pin;
  std::string when;      // move_when: the target state ("" = the first other state)
};

struct EditResult {
  std::string text;         // the edited Liberty: the original leading comment + the rewritten library
  std::string cell;         // the Liberty cell name ("" for time_unit)
  std::string item;         // "timing[0] A->Y cell_rise[3,4]", "pin A", "time_unit"
  double factor = 1;        // what the edited values were multiplied by (1 for swaps and moves)
  std::string description;  // one line: family, cell, item, factor and the exact change
};

// The families a Liberty edit knows, in the order above.
const std::vector<std::string>& libertyFamilies();

// Apply one edit to Liberty text (origin names the file in errors). Error (one line) when it cannot
// be applied: no such cell, arc, table, entry or pin, or a refusal as described above.
EditResult applyLibertyEdit(const std::string& text, const std::string& origin, const LibertyEdit& e);

// The tolerance within which rise and fall count as equal for swap_rise_fall: the bound of the
// direct_worst gate (tests/gates.tsv).
double swapTolerance();

// One edit of a cell netlist: one FET (by index into Subckt::fets, as readCell lists them), or every
// nfet or every pfet, has its W or L multiplied by factor.
struct NetlistEdit {
  std::string fet;    // "3", "nfet" or "pfet"
  std::string param;  // "w" or "l"
  double factor = 0;
};
// Edits c in place; returns the item edited ("fet 1 X0 sky130_fd_pr__pfet_01v8_hvt w 1 -> 2 um").
// Error for an index out of range, a class with no FET, an unknown param or a factor <= 0.
std::string applyNetlistEdit(Subckt& c, const NetlistEdit& e);

// A drawn fault: one line of `obtra_fault draw`.
struct DrawnFault {
  std::string id;      // f01, f02, ...
  std::string family;  // netlist_w, netlist_l, scale_entry, scale_table, swap_rise_fall, wrong_sense, move_when, pin_cap
  std::string lib;     // hd, hdll
  std::string cell;    // short name (inv_1)
  std::string item;    // as EditResult::item, or "fet 1 X0 ... w"
  double factor = 1;
  std::vector<std::string> args;  // the obtra_fault arguments that apply it
  std::string out;                // the file those arguments write
};

// A library the draw picks from: its short name (hd, hdll) and a baseline Liberty file.
struct DrawLibrary {
  std::string lib;
  std::string path;
  std::string text;
};
// The FETs of a kit cell as `obtra_fault netlist` numbers them (lib, short cell name -> FET names
// with their models); the tool passes readCell of the lod netlist, the unit tests a stand-in.
using FetLister = std::function<std::vector<std::string>(const std::string& lib, const std::string& cell)>;

// K faults drawn with std::mt19937(seed), mapped to choices by integer arithmetic on its raw output
// (not by the standard library's distributions, whose mapping is implementation-defined), so that a
// seed names the same draw everywhere. Each fault: a family, uniformly among six (a netlist FET's W
// or L times 1.3..3; a table entry or a whole table times 1.1..3; an arc's rise/fall swapped; a
// timing_sense flipped; a `when` moved; an input pin's capacitance times 0.5 or 2), then a library,
// a cell, the item and the factor (two decimals), each uniform. A fault its edit refuses (rise and
// fall within the tolerance, a non_unate sense), or one drawn before (the same arguments), is drawn
// again from the same stream, so every line applies and no two are the same. The arguments write to
// out_dir/<id>.lib or out_dir/<id>.spice.
std::vector<DrawnFault> drawFaults(unsigned seed, int count, const std::vector<DrawLibrary>& libs,
                                   const FetLister& fets, const std::string& out_dir);

// The draw as TSV lines: id family lib cell item factor args (args joined by spaces).
std::string drawTsv(const std::vector<DrawnFault>& faults);

}  // namespace obtra::fault

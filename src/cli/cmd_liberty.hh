#pragma once
#include <string>
#include <vector>

#include "charz/library.hh"
#include "charz/ship_gate.hh"
#include "spice/runner.hh"

namespace obtra::cli {

// `obtra liberty`'s options, and the run that the command and `obtra check` share.
struct LibertyArgs {
  std::string models = "combined";  // applied by the caller (Pdk::setModelSet) before runLiberty
  std::string lib = "hd", corner = "tt", netlist = "lod", cells = "inv_1", flavour = "shipped", grid = "fine", out, report;
  std::string reference = "tt_025C_1v80";
  double temp_c = 25, vdd = 1.8;
  std::vector<std::string> cell_netlists;  // "inv_1=FILE": LibraryRequest::cell_netlists
};

struct LibertyRun {
  LibraryRequest req;
  LibraryResult lib;
  ShipGate gate;
  std::string out, report, rejected;  // paths written; rejected "" when no cell was left out
  std::string markdown;               // the report's text
};

// Characterise the cells (--cells through libertyCellList: "twins" adds the cells ABC needs),
// gate them against the shipped reference where the condition is its own (shipGate), write the
// cells that pass to the Liberty file (a temporary name, renamed), the report with every cell's
// comparison and the gate's verdicts, and <out dir>/rejected/<out file's stem>.md (by default
// <library>.md) naming each left-out cell. Error (one line) when every cell was left out: the report
// and the list are written, no Liberty file is, and an earlier file at --out that holds a left-out
// cell is removed.
LibertyRun runLiberty(Runner& runner, const Pdk& pdk, const LibertyArgs& a);

}  // namespace obtra::cli

// The edits of obtra_fault (tests/faults/edits.hh), on a small Liberty text: each family changes
// exactly the item it names and nothing else (both files parsed, every attribute and every table
// entry compared), refuses what it must refuse, and the draw is the same for the same seed.
#include <fmt/format.h>
#include <gtest/gtest.h>
#include <sys/wait.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <map>
#include <set>
#include <sstream>

#include "cases.hh"
#include "faults/edits.hh"
#include "kit/netlist.hh"
#include "liberty/parser.hh"
#include "util/fs.hh"

using namespace obtra;
using namespace obtra::fault;

namespace {

// Two cells with four timing tables and power per arc; buf_1's rise and fall within 2 % of each
// other; xor2_1 non_unate; nand2_1's second arc with a `when`.
const char* const kLib = R"LIB(/* test library for obtra_fault */
library ("fault_test") {
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit(1.0000000000, "pf");
    cell ("sky130_fd_sc_hd__inv_1") {
        area : 3.75;
        pin ("A") { direction : "input"; capacitance : 0.0020; rise_capacitance : 0.0021; fall_capacitance : 0.0019; }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                cell_rise ("del_2_3") { index_1("0.01, 0.1"); index_2("0.001, 0.01, 0.1"); values("0.020, 0.050, 0.300", "0.040, 0.080, 0.350"); }
                rise_transition ("del_2_3") { index_1("0.01, 0.1"); index_2("0.001, 0.01, 0.1"); values("0.010, 0.060, 0.500", "0.030, 0.070, 0.510"); }
                cell_fall ("del_2_3") { index_1("0.01, 0.1"); index_2("0.001, 0.01, 0.1"); values("0.015, 0.030, 0.150", "0.035, 0.060, 0.200"); }
                fall_transition ("del_2_3") { index_1("0.01, 0.1"); index_2("0.001, 0.01, 0.1"); values("0.008, 0.030, 0.250", "0.020, 0.040, 0.260"); }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("pw_2_3") { index_1("0.01, 0.1"); index_2("0.001, 0.01, 0.1"); values("0.0010, 0.0011, 0.0012", "0.0013, 0.0014, 0.0015"); }
                fall_power ("pw_2_3") { index_1("0.01, 0.1"); index_2("0.001, 0.01, 0.1"); values("-0.0002, -0.0001, 0.0001", "0.0002, 0.0003, 0.0004"); }
            }
        }
    }
    cell ("sky130_fd_sc_hd__nand2_1") {
        pin ("A") { direction : "input"; capacitance : 0.0023; }
        pin ("B") { direction : "input"; capacitance : 0.0024; }
        pin ("Y") {
            direction : "output";
            function : "(!A) | (!B)";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                cell_rise ("del_2_2") { index_1("0.01, 0.1"); index_2("0.001, 0.01"); values("0.030, 0.060", "0.050, 0.090"); }
                cell_fall ("del_2_2") { index_1("0.01, 0.1"); index_2("0.001, 0.01"); values("0.020, 0.040", "0.040, 0.070"); }
            }
            timing () {
                related_pin : "B";
                when : "A";
                timing_sense : "negative_unate";
                cell_rise ("del_2_2") { index_1("0.01, 0.1"); index_2("0.001, 0.01"); values("0.031, 0.061", "0.051, 0.091"); }
                cell_fall ("del_2_2") { index_1("0.01, 0.1"); index_2("0.001, 0.01"); values("0.021, 0.041", "0.041, 0.071"); }
            }
        }
    }
    cell ("sky130_fd_sc_hd__buf_1") {
        pin ("A") { direction : "input"; capacitance : 0.0017; }
        pin ("X") {
            direction : "output";
            function : "(A)";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                cell_rise ("del_2_2") { index_1("0.01, 0.1"); index_2("0.001, 0.01"); values("0.100, 0.200", "0.300, 0.400"); }
                cell_fall ("del_2_2") { index_1("0.01, 0.1"); index_2("0.001, 0.01"); values("0.102, 0.196", "0.305, 0.410"); }
            }
        }
    }
    cell ("sky130_fd_sc_hd__xor2_1") {
        pin ("A") { direction : "input"; capacitance : 0.004; }
        pin ("B") { direction : "input"; capacitance : 0.004; }
        pin ("X") {
            direction : "output";
            function : "(A&!B) | (!A&B)";
            timing () {
                related_pin : "A";
                timing_sense : "non_unate";
                cell_rise ("del_2_2") { index_1("0.01, 0.1"); index_2("0.001, 0.01"); values("0.1, 0.2", "0.3, 0.4"); }
                cell_fall ("del_2_2") { index_1("0.01, 0.1"); index_2("0.001, 0.01"); values("0.2, 0.3", "0.4, 0.5"); }
            }
        }
    }
}
)LIB";

const std::string kInv = "cell(sky130_fd_sc_hd__inv_1)";
const std::string kNand = "cell(sky130_fd_sc_hd__nand2_1)";

bool asNumber(const std::string& s, double& v) {
  std::string u = unquote(s);
  char* end = nullptr;
  v = std::strtod(u.c_str(), &end);
  return !u.empty() && *end == 0;
}

// A number list "a, b" entry by entry, numerically.
void diffList(const std::string& a, const std::string& b, const std::string& path, std::vector<std::string>& out) {
  std::vector<double> x, y;
  try {
    x = parseNumberList(a), y = parseNumberList(b);
  } catch (const std::exception&) {
    if (a != b) out.push_back(path);
    return;
  }
  if (x.size() != y.size()) {
    out.push_back(path + " size");
    return;
  }
  for (size_t k = 0; k < x.size(); ++k)
    if (x[k] != y[k]) out.push_back(path + "[" + std::to_string(k) + "]");
}

// Every difference between two parsed Liberty groups, one path each: attributes by name ("library
// time_unit", "cell(X)/pin(A) capacitance"), number lists entry by entry ("values[1][2]"), groups in
// order (cells and pins by name, timing and power groups by position, tables by kind).
void diffGroups(const LibGroup& a, const LibGroup& b, const std::string& path, std::vector<std::string>& out) {
  const std::string here = path.empty() ? "library" : path;
  if (a.type != b.type) out.push_back(here + " type " + a.type + "->" + b.type);
  if (a.args != b.args) out.push_back(here + " args");
  std::set<std::string> names;
  for (auto& kv : a.simple) names.insert(kv.first);
  for (auto& kv : b.simple) names.insert(kv.first);
  for (auto& n : names) {
    const std::string *x = a.attr(n), *y = b.attr(n);
    double u, v;
    if (!x || !y) out.push_back(here + " " + n + (x ? " removed" : " added"));
    else if (asNumber(*x, u) && asNumber(*y, v) ? u != v : *x != *y) out.push_back(here + " " + n);
  }
  std::set<std::string> cnames;
  for (auto& kv : a.complex) cnames.insert(kv.first);
  for (auto& kv : b.complex) cnames.insert(kv.first);
  for (auto& n : cnames) {
    auto *x = a.complexAttr(n), *y = b.complexAttr(n);
    if (!x || !y) {
      out.push_back(here + " " + n + (x ? " removed" : " added"));
      continue;
    }
    if (x->size() != y->size()) {
      out.push_back(here + " " + n + " rows");
      continue;
    }
    for (size_t r = 0; r < x->size(); ++r)
      diffList((*x)[r], (*y)[r], here + " " + n + (x->size() > 1 || n == "values" ? "[" + std::to_string(r) + "]" : ""), out);
  }
  if (a.groups.size() != b.groups.size()) {
    out.push_back(here + " group count");
    return;
  }
  static const std::set<std::string> kNamed = {"cell", "pin", "pg_pin", "bus", "lu_table_template",
                                               "power_lut_template", "operating_conditions"};
  std::map<std::string, int> nth;
  for (size_t k = 0; k < a.groups.size(); ++k) {
    const LibGroup &x = a.groups[k], &y = b.groups[k];
    std::string key = kNamed.count(x.type) ? x.type + "(" + x.name() + ")"
                      : x.type == "timing" || x.type == "internal_power" || x.type == "leakage_power"
                          ? fmt::format("{}[{}]", x.type, nth[x.type]++)
                          : x.type;
    diffGroups(x, y, path.empty() ? key : path + "/" + key, out);
  }
}

std::vector<std::string> diff(const std::string& a, const std::string& b) {
  std::vector<std::string> out;
  diffGroups(parseLiberty(a, "a"), parseLiberty(b, "b"), "", out);
  return out;
}

using Paths = std::vector<std::string>;

EditResult edit(const LibertyEdit& e) { return applyLibertyEdit(kLib, "fault_test.lib", e); }

LibertyEdit make(const std::string& family, const std::string& cell, int arc = -1) {
  LibertyEdit e;
  e.family = family;
  e.cell = cell;
  e.arc = arc;
  return e;
}

// The value of one entry (row, col) of a table of the k-th timing group (or its power group).
double entry(const std::string& text, const std::string& cell, const std::string& parent, int k,
             const std::string& table, size_t row, size_t col) {
  LibGroup lib = parseLiberty(text, "t");
  const LibGroup* c = lib.group("cell", cell);
  int seen = 0;
  for (auto& p : c->groups)
    for (auto& g : p.groups)
      if (g.type == parent && seen++ == k) return parseNumberList(g.group(table)->complexAttr("values")->at(row)).at(col);
  ADD_FAILURE() << "no " << parent << " " << k << " in " << cell;
  return NAN;
}

std::string lineOf(const std::string& text, const std::string& key) {
  std::istringstream in(text);
  std::string l;
  while (std::getline(in, l))
    if (l.find(key) != std::string::npos) return l;
  return "";
}

}  // namespace

TEST(FaultEdit, TheWriteBackAloneChangesNothing) {
  // The rewrite of an unedited file parses to the same library: every difference below is the edit's.
  LibGroup lib = parseLiberty(kLib, "t");
  EXPECT_EQ(diff(kLib, "/* c */\n" + writeGroup(lib)), Paths{});
  // The writer's comment stays at the top of the copy.
  LibertyEdit e = make("time_unit", "");
  EXPECT_EQ(edit(e).text.rfind("/* test library for obtra_fault */\nlibrary (", 0), 0u);
}

TEST(FaultEdit, SwapRiseFallSwapsTheFourTablesOfOneArcOnly) {
  EditResult r = edit(make("swap_rise_fall", "inv_1", 0));
  EXPECT_EQ(r.cell, "sky130_fd_sc_hd__inv_1");
  EXPECT_EQ(r.item, "timing[0] A->Y");
  // The expected file: the original with the four table names of that group swapped, nothing else.
  LibGroup want = parseLiberty(kLib, "t");
  for (auto& c : want.groups)
    if (c.type == "cell" && c.name() == "sky130_fd_sc_hd__inv_1")
      for (auto& t : c.groups[1].groups)
        if (t.type == "timing")
          for (auto& g : t.groups)
            g.type = g.type == "cell_rise" ? "cell_fall" : g.type == "cell_fall" ? "cell_rise"
                     : g.type == "rise_transition" ? "fall_transition" : g.type == "fall_transition" ? "rise_transition"
                                                                                                    : g.type;
  EXPECT_EQ(diff(writeGroup(want), r.text), Paths{});
  auto d = diff(kLib, r.text);
  ASSERT_FALSE(d.empty());
  for (auto& p : d) EXPECT_EQ(p.rfind(kInv + "/pin(Y)/timing[0]/", 0), 0u) << p;
  EXPECT_EQ(entry(r.text, "sky130_fd_sc_hd__inv_1", "timing", 0, "cell_rise", 1, 2), 0.200);
  EXPECT_EQ(entry(r.text, "sky130_fd_sc_hd__inv_1", "timing", 0, "fall_transition", 0, 1), 0.060);
  EXPECT_NE(r.description.find("swap_rise_fall cell sky130_fd_sc_hd__inv_1 item timing[0] A->Y factor 1"), std::string::npos)
      << r.description;
}

TEST(FaultEdit, SwapRiseFallRefusesAnArcWhoseRiseAndFallAgreeWithinTheTolerance) {
  // buf_1: cell_rise and cell_fall within 2.5 % at every entry, under the 5 % of direct_worst.
  EXPECT_EQ(swapTolerance(), 0.05);
  try {
    edit(make("swap_rise_fall", "buf_1", 0));
    ADD_FAILURE() << "a swap inside the tolerance was applied";
  } catch (const Error& e) {
    EXPECT_NE(std::string(e.what()).find("not more than the 5 % tolerance"), std::string::npos) << e.what();
  }
}

TEST(FaultEdit, TimeUnitChangesTheUnitAloneAndRefusesAnotherUnit) {
  EditResult r = edit(make("time_unit", ""));
  EXPECT_EQ(diff(kLib, r.text), Paths{"library time_unit"});
  EXPECT_NE(lineOf(r.text, "time_unit").find("\"1ps\""), std::string::npos);
  EXPECT_EQ(r.factor, 1e-3);
  EXPECT_THROW(applyLibertyEdit(r.text, "ps.lib", make("time_unit", "")), Error);  // already 1ps
  EXPECT_THROW(edit(make("time_unit", "inv_1")), Error);                          // --cell is not its
}

TEST(FaultEdit, WrongSenseFlipsOneGroupAndRefusesNonUnate) {
  EditResult r = edit(make("wrong_sense", "nand2_1", 1));
  EXPECT_EQ(diff(kLib, r.text), Paths{kNand + "/pin(Y)/timing[1] timing_sense"});
  LibGroup lib = parseLiberty(r.text, "t");
  EXPECT_EQ(lib.group("cell", "sky130_fd_sc_hd__nand2_1")->group("pin", "Y")->groupsOf("timing")[1]->attrUnquoted("timing_sense"),
            "positive_unate");
  EXPECT_EQ(diff(kLib, edit(make("wrong_sense", "buf_1", 0)).text),
            Paths{"cell(sky130_fd_sc_hd__buf_1)/pin(X)/timing[0] timing_sense"});
  EXPECT_THROW(edit(make("wrong_sense", "xor2_1", 0)), Error);
}

TEST(FaultEdit, SwapPowerSwapsOneInternalPowerGroup) {
  EditResult r = edit(make("swap_power", "inv_1", 0));
  LibGroup want = parseLiberty(kLib, "t");
  for (auto& c : want.groups)
    if (c.type == "cell" && c.name() == "sky130_fd_sc_hd__inv_1")
      for (auto& ip : c.groups[1].groups)
        if (ip.type == "internal_power")
          for (auto& g : ip.groups) g.type = g.type == "rise_power" ? "fall_power" : "rise_power";
  EXPECT_EQ(diff(writeGroup(want), r.text), Paths{});
  auto d = diff(kLib, r.text);
  ASSERT_FALSE(d.empty());
  for (auto& p : d) EXPECT_EQ(p.rfind(kInv + "/pin(Y)/internal_power[0]/", 0), 0u) << p;
  EXPECT_EQ(entry(r.text, "sky130_fd_sc_hd__inv_1", "internal_power", 0, "rise_power", 0, 0), -0.0002);
  EXPECT_EQ(entry(r.text, "sky130_fd_sc_hd__inv_1", "internal_power", 0, "fall_power", 1, 2), 0.0015);
  EXPECT_THROW(edit(make("swap_power", "nand2_1", 0)), Error);  // nand2_1 states no internal_power
}

TEST(FaultEdit, ScaleEntryChangesOneEntryByTheFactor) {
  LibertyEdit e = make("scale_entry", "inv_1", 0);
  e.table = "cell_fall";
  e.entry_i = 1, e.entry_j = 2;
  e.factor = 1.7;
  EditResult r = edit(e);
  EXPECT_EQ(diff(kLib, r.text), Paths{kInv + "/pin(Y)/timing[0]/cell_fall values[1][2]"});
  EXPECT_NEAR(entry(r.text, "sky130_fd_sc_hd__inv_1", "timing", 0, "cell_fall", 1, 2), 0.200 * 1.7, 1e-12);
  EXPECT_EQ(r.item, "timing[0] A->Y cell_fall[1,2]");
  // A power table of the same arc.
  e.table = "fall_power", e.entry_i = 0, e.entry_j = 0, e.factor = 3;
  r = edit(e);
  EXPECT_EQ(diff(kLib, r.text), Paths{kInv + "/pin(Y)/internal_power[0]/fall_power values[0][0]"});
  EXPECT_NEAR(entry(r.text, "sky130_fd_sc_hd__inv_1", "internal_power", 0, "fall_power", 0, 0), -0.0006, 1e-15);
  // Out of range, no such table, no such arc.
  e.table = "cell_fall", e.entry_i = 2, e.entry_j = 0;
  EXPECT_THROW(edit(e), Error);
  e.entry_i = 0, e.entry_j = 3;
  EXPECT_THROW(edit(e), Error);
  e.entry_j = 0, e.table = "cell_riseX";
  EXPECT_THROW(edit(e), Error);
  e.table = "rise_transition", e.cell = "nand2_1";  // nand2_1's arcs carry no transition tables
  EXPECT_THROW(edit(e), Error);
  e.table = "cell_rise", e.arc = 2;
  EXPECT_THROW(edit(e), Error);
  e.arc = 0, e.factor = 1;
  EXPECT_THROW(edit(e), Error);  // a factor of 1 changes nothing
}

TEST(FaultEdit, ScaleTableChangesEveryEntryOfOneTableOnly) {
  LibertyEdit e = make("scale_table", "nand2_1", 1);
  e.table = "cell_rise";
  e.factor = 2.5;
  EditResult r = edit(e);
  Paths want;
  for (int i = 0; i < 2; ++i)
    for (int j = 0; j < 2; ++j) want.push_back(fmt::format("{}/pin(Y)/timing[1]/cell_rise values[{}][{}]", kNand, i, j));
  EXPECT_EQ(diff(kLib, r.text), want);
  EXPECT_NEAR(entry(r.text, "sky130_fd_sc_hd__nand2_1", "timing", 1, "cell_rise", 1, 1), 0.091 * 2.5, 1e-12);
  e.entry_i = 0, e.entry_j = 0;
  EXPECT_THROW(edit(e), Error);  // --entry is scale_entry's
}

TEST(FaultEdit, MoveWhenMovesToAnotherStateOfTheSideInputs) {
  // nand2_1 A->Y has no when; its arc switches only with B high: moved to !B.
  EditResult r = edit(make("move_when", "nand2_1", 0));
  EXPECT_EQ(diff(kLib, r.text), Paths{kNand + "/pin(Y)/timing[0] when added"});
  LibGroup lib = parseLiberty(r.text, "t");
  auto ts = lib.group("cell", "sky130_fd_sc_hd__nand2_1")->group("pin", "Y")->groupsOf("timing");
  EXPECT_EQ(ts[0]->attrUnquoted("when"), "!B");
  // B->Y when A: moved to the first state A does not admit, !A.
  r = edit(make("move_when", "nand2_1", 1));
  EXPECT_EQ(diff(kLib, r.text), Paths{kNand + "/pin(Y)/timing[1] when"});
  EXPECT_EQ(parseLiberty(r.text, "t").group("cell", "sky130_fd_sc_hd__nand2_1")->group("pin", "Y")->groupsOf("timing")[1]->attrUnquoted("when"),
            "!A");
  // inv_1 has no side input: the related pin itself, a state in which the arc cannot switch.
  r = edit(make("move_when", "inv_1", 0));
  EXPECT_EQ(diff(kLib, r.text), Paths{kInv + "/pin(Y)/timing[0] when added"});
  EXPECT_EQ(parseLiberty(r.text, "t").group("cell", "sky130_fd_sc_hd__inv_1")->group("pin", "Y")->group("timing")->attrUnquoted("when"), "A");
  // A state asked for; the same state again is refused.
  LibertyEdit e = make("move_when", "nand2_1", 1);
  e.when = "A";
  EXPECT_THROW(edit(e), Error);
  e.when = "!A";
  EXPECT_EQ(diff(kLib, edit(e).text), Paths{kNand + "/pin(Y)/timing[1] when"});
}

TEST(FaultEdit, PinCapScalesTheThreeCapacitancesOfOneInputPin) {
  LibertyEdit e = make("pin_cap", "inv_1");
  e.pin = "A";
  e.factor = 2;
  EditResult r = edit(e);
  EXPECT_EQ(diff(kLib, r.text), (Paths{kInv + "/pin(A) capacitance", kInv + "/pin(A) fall_capacitance",
                                       kInv + "/pin(A) rise_capacitance"}));
  LibGroup lib = parseLiberty(r.text, "t");
  EXPECT_NEAR(std::stod(lib.group("cell", "sky130_fd_sc_hd__inv_1")->group("pin", "A")->attrUnquoted("rise_capacitance")), 0.0042, 1e-15);
  e.factor = 0.5, e.cell = "nand2_1", e.pin = "B";
  EXPECT_EQ(diff(kLib, edit(e).text), Paths{kNand + "/pin(B) capacitance"});
  e.pin = "Y";
  EXPECT_THROW(edit(e), Error);  // an output
  e.pin = "C";
  EXPECT_THROW(edit(e), Error);  // no such pin
}

TEST(FaultEdit, RefusesUnknownCellsArcsFamiliesAndUnusedOptions) {
  EXPECT_THROW(edit(make("swap_rise_fall", "nand3_1", 0)), Error);
  EXPECT_THROW(edit(make("swap_rise_fall", "inv_1", 1)), Error);
  EXPECT_THROW(edit(make("swap_rise_fall", "inv_1")), Error);  // no --arc
  EXPECT_THROW(edit(make("swap_everything", "inv_1", 0)), Error);
  LibertyEdit e = make("wrong_sense", "inv_1", 0);
  e.factor = 2;
  EXPECT_THROW(edit(e), Error);
}

TEST(FaultEdit, NetlistEditScalesOneFetOrOneClass) {
  const std::string text =
      ".subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y\n"
      "X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n"
      "X1 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n"
      "X2 Y A n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
      "X3 n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
      ".ends\n";
  Subckt c = parseSubckt(text, "sky130_fd_sc_hd__nand2_1", false, "t");
  Subckt one = c;
  std::string what = applyNetlistEdit(one, {"2", "w", 2});
  EXPECT_NE(what.find("fet 2 X2 sky130_fd_pr__nfet_01v8 w 0.65 -> 1.3 um"), std::string::npos) << what;
  // Written and read back: only X2's W differs.
  Subckt back = parseSubckt(one.toSpice(), "sky130_fd_sc_hd__nand2_1", false, "back");
  ASSERT_EQ(back.fets.size(), 4u);
  for (size_t k = 0; k < 4; ++k) {
    EXPECT_EQ(back.fets[k].w_um, k == 2 ? 1.3 : c.fets[k].w_um) << k;
    EXPECT_EQ(back.fets[k].l_um, c.fets[k].l_um) << k;
  }
  Subckt pl = c;
  applyNetlistEdit(pl, {"pfet", "l", 1.5});
  for (size_t k = 0; k < 4; ++k) EXPECT_DOUBLE_EQ(pl.fets[k].l_um, k < 2 ? 0.225 : 0.15) << k;
  Subckt bad = c;
  EXPECT_THROW(applyNetlistEdit(bad, {"4", "w", 2}), Error);
  EXPECT_THROW(applyNetlistEdit(bad, {"x", "w", 2}), Error);
  EXPECT_THROW(applyNetlistEdit(bad, {"0", "m", 2}), Error);
  EXPECT_THROW(applyNetlistEdit(bad, {"0", "w", 0}), Error);
}

namespace {

std::vector<DrawnFault> drawOf(unsigned seed, int count) {
  FetLister fets = [](const std::string&, const std::string& cell) {
    return cell == "inv_1" ? std::vector<std::string>{"X0 sky130_fd_pr__nfet_01v8", "X1 sky130_fd_pr__pfet_01v8_hvt"}
                           : std::vector<std::string>{"X0 a", "X1 b", "X2 c", "X3 d"};
  };
  return drawFaults(seed, count, {DrawLibrary{"hd", "base_hd.lib", kLib}}, fets, "/w");
}

}  // namespace

TEST(FaultDraw, TheSameSeedDrawsTheSameFaultsAndAnotherSeedOthers) {
  std::string a = drawTsv(drawOf(26, 40)), b = drawTsv(drawOf(26, 40)), c = drawTsv(drawOf(27, 40));
  EXPECT_EQ(a, b);
  EXPECT_NE(a, c);
  // The first faults of a longer draw are the shorter draw's (ids aside: f01 vs f001).
  auto d40 = drawOf(26, 40), d200 = drawOf(26, 200);
  for (size_t k = 0; k < d40.size(); ++k) EXPECT_EQ(d40[k].item, d200[k].item) << k;
}

TEST(FaultDraw, EveryFamilyIsDrawnInRangeAndEveryLineApplies) {
  std::set<std::string> families, seen;
  for (auto& d : drawOf(5, 200)) {
    families.insert(d.family);
    std::string key;
    for (auto& a : d.args) key += (a == d.out ? std::string("OUT") : a) + " ";
    EXPECT_TRUE(seen.insert(key).second) << d.id << " drawn twice: " << key;
    if (d.family == "netlist") {
      EXPECT_GE(d.factor, 1.3) << d.id;
      EXPECT_LE(d.factor, 3) << d.id;
      EXPECT_EQ(d.out, "/w/" + d.id + ".spice");
      continue;
    }
    if (d.family == "scale_entry" || d.family == "scale_table") {
      EXPECT_GE(d.factor, 1.1) << d.id;
      EXPECT_LE(d.factor, 3) << d.id;
    }
    if (d.family == "pin_cap") {
      EXPECT_TRUE(d.factor == 0.5 || d.factor == 2) << d.id;
    }
    // swap_rise_fall never on buf_1 (within the tolerance), wrong_sense never on xor2_1 (non_unate).
    if (d.family == "swap_rise_fall") {
      EXPECT_NE(d.cell, "buf_1") << d.id;
    }
    if (d.family == "wrong_sense") {
      EXPECT_NE(d.cell, "xor2_1") << d.id;
    }
    // The printed arguments apply the fault: read them back as the tool's options would be.
    ASSERT_GE(d.args.size(), 7u);
    EXPECT_EQ(d.args[0], "liberty");
    EXPECT_EQ(d.args[1], "base_hd.lib");
    EXPECT_EQ(d.args[2], d.out);
    LibertyEdit e;
    for (size_t k = 3; k + 1 < d.args.size(); k += 2) {
      const std::string &o = d.args[k], &v = d.args[k + 1];
      if (o == "--family") e.family = v;
      else if (o == "--cell") e.cell = v;
      else if (o == "--arc") e.arc = std::stoi(v);
      else if (o == "--table") e.table = v;
      else if (o == "--entry") e.entry_i = std::stoi(v.substr(0, v.find(','))), e.entry_j = std::stoi(v.substr(v.find(',') + 1));
      else if (o == "--pin") e.pin = v;
      else if (o == "--factor") e.factor = std::stod(v);
      else ADD_FAILURE() << d.id << ": unknown option " << o;
    }
    EditResult r = edit(e);
    EXPECT_EQ(r.item, d.item) << d.id;
    EXPECT_FALSE(diff(kLib, r.text).empty()) << d.id;
  }
  EXPECT_EQ(families, (std::set<std::string>{"netlist", "scale_entry", "scale_table", "swap_rise_fall", "wrong_sense",
                                             "move_when", "pin_cap"}));
}

// The tool itself: a kit cell's netlist written with one FET scaled is the kit cell (its full name
// and pins) as obtra liberty --cell-netlist reads it; a refused edit exits 1 with one line.
TEST(FaultTool, NetlistOfTheKitCellAndOneLineRefusals) {
  REQUIRE_PDK_ROOT(root);
  std::string dir = tempDir("fault-tool");
  std::string out = dir + "/inv.spice", log = dir + "/log";
  std::string cmd = std::string(OBTRA_FAULT_BINARY) + " netlist --lib hdll --cell inv_1 --fet nfet --param l --factor 2 --out " +
                    out + " > " + log + " 2>&1";
  ASSERT_EQ(std::system(cmd.c_str()), 0) << readFile(log);
  Pdk pdk(root);
  Subckt kit = readCell(pdk, CellLib::hdll, "inv_1", NetlistVariant::lod);
  Subckt got = parseSubckt(readFile(out), "sky130_fd_sc_hdll__inv_1", false, out);
  EXPECT_EQ(got.pins, kit.pins);
  ASSERT_EQ(got.fets.size(), kit.fets.size());
  for (size_t k = 0; k < kit.fets.size(); ++k) {
    EXPECT_NEAR(got.fets[k].l_um, kit.fets[k].l_um * (kit.fets[k].isNmos() ? 2 : 1), 1e-9) << k;
    EXPECT_NEAR(got.fets[k].w_um, kit.fets[k].w_um, 1e-9) << k;
  }
  std::string said = readFile(log);
  EXPECT_EQ(std::count(said.begin(), said.end(), '\n'), 1) << said;
  EXPECT_EQ(said.rfind("netlist cell sky130_fd_sc_hdll__inv_1 item fet nfet l factor 2: ", 0), 0u) << said;

  // A refusal: exit status 1, one line, no output file.
  std::string in = dir + "/in.lib", bad = dir + "/bad.lib";
  writeFileAtomic(in, kLib);
  cmd = std::string(OBTRA_FAULT_BINARY) + " liberty " + in + " " + bad + " --family wrong_sense --cell xor2_1 --arc 0 > " + log + " 2>&1";
  int st = std::system(cmd.c_str());
  ASSERT_TRUE(WIFEXITED(st));
  EXPECT_EQ(WEXITSTATUS(st), 1);
  said = readFile(log);
  EXPECT_EQ(std::count(said.begin(), said.end(), '\n'), 1) << said;
  EXPECT_EQ(said.rfind("obtra_fault: error: ", 0), 0u) << said;
  EXPECT_FALSE(fileExists(bad));
  // A wrong kit is named in one line too.
  cmd = "PDK_ROOT=nokit " + std::string(OBTRA_FAULT_BINARY) + " netlist --lib hd --cell inv_1 --fet 0 --param w --factor 2 --out " +
        dir + "/x.spice > " + log + " 2>&1";
  st = std::system(cmd.c_str());
  EXPECT_EQ(WEXITSTATUS(st), 1);
  said = readFile(log);
  EXPECT_EQ(std::count(said.begin(), said.end(), '\n'), 1) << said;
}

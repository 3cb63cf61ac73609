#include <gtest/gtest.h>

#include <algorithm>
#include <cctype>
#include <cstdio>
#include <map>
#include <string>

#include "charz/arcs.hh"
#include "charz/ship_gate.hh"
#include "kit/twins.hh"
#include "liberty/compare.hh"
#include "liberty/parser.hh"
#include "report/sta.hh"
#include "util/fs.hh"

using namespace obtra;

#include "cases.hh"

namespace {

const char* const kCaseLib = "ship_gate_ss.lib";  // made-up "shipped" tables at ss 100 C 1.40 V

// tests/cases/ship_gate_ss.lib moved to another corner: its name and nom_* rewritten, written under
// the test's own folder.
std::string caseLibAt(const std::string& dir, const std::string& corner, double temp_c, double vdd) {
  std::string t = readFile(cases() + kCaseLib);
  auto swap = [&](const std::string& from, const std::string& to) {
    size_t at = t.find(from);
    if (at == std::string::npos) throw std::runtime_error("case library lacks '" + from + "'");
    t.replace(at, from.size(), to);
  };
  swap("obtra_case__ss_100C_1v40", "obtra_case__" + corner);
  swap("nom_temperature : 100.0", "nom_temperature : " + std::to_string(temp_c));
  swap("nom_voltage : 1.40", "nom_voltage : " + std::to_string(vdd));
  std::string path = dir + "/obtra_case__" + corner + ".lib";
  writeFileAtomic(path, t);
  return path;
}

Table2D scaled(Table2D t, double f) {
  for (auto& row : t.values)
    for (auto& v : row) v *= f;
  return t;
}

// Our tables for one cell of the case library: its reference tables times a factor per kind (so
// the median |error| of a kind is exactly factor - 1), invented power tables on the same grid.
CellTables cellFrom(const ShippedLibrary& ref, const std::string& cell, const std::map<std::string, double>& factor) {
  CellTables ct;
  ct.cell_full = ct.liberty_name = cell;
  for (const Arc& arc : cellArcs(*ref.cell(cell))) {
    ArcTables at;
    at.arc = arc;
    at.template_name = "del_1_2_2";
    auto kind = [&](const char* k) { return scaled(shippedTable(ref, cell, arc, k), factor.count(k) ? factor.at(k) : 1.05); };
    at.cell_rise = kind("cell_rise");
    at.rise_transition = kind("rise_transition");
    at.cell_fall = kind("cell_fall");
    at.fall_transition = kind("fall_transition");
    at.rise_power = at.cell_rise, at.fall_power = at.cell_rise;
    for (auto* p : {&at.rise_power, &at.fall_power})
      for (auto& row : p->values)
        for (auto& v : row) v = 1.5e-15;
    at.cap_rise = at.cap_fall = 2e-15;
    ct.arcs.push_back(at);
  }
  return ct;
}

// inv_a: cell_fall 26.4 % high (hd ss_100C_1v40 cell_fall in docs/compare_ssff_report.md), the
// other kinds 5 %; inv_b: every kind 12 % high (within 25 %, past 10 %).
std::vector<CellTables> caseCells(const ShippedLibrary& ref, const std::string& kind_a = "cell_fall", double f_a = 1.264) {
  return {cellFrom(ref, "obtra_case__inv_a", {{kind_a, f_a}}),
          cellFrom(ref, "obtra_case__inv_b",
                   {{"cell_rise", 1.12}, {"rise_transition", 1.12}, {"cell_fall", 1.12}, {"fall_transition", 1.12}})};
}

bool ascii(const std::string& s) {
  for (unsigned char c : s)
    if (c > 127) return false;
  return true;
}

}  // namespace

TEST(ShipGate, ConditionOfTheShippedFile) {
  auto ref = ShippedLibrary::load(cases() + kCaseLib);
  ShippedCondition c = shippedCondition(*ref);
  EXPECT_EQ(c.name, "ss_100C_1v40");
  EXPECT_EQ(c.cond.corner, "ss");
  EXPECT_DOUBLE_EQ(c.cond.temp_c, 100);
  EXPECT_DOUBLE_EQ(c.cond.vdd, 1.4);
  EXPECT_TRUE(sameCondition(Condition{"ss", 100, 1.4}, c.cond));
  EXPECT_FALSE(sameCondition(Condition{"tt", 100, 1.4}, c.cond));
  EXPECT_FALSE(sameCondition(Condition{"ss", 100, 1.41}, c.cond));
  EXPECT_FALSE(sameCondition(Condition{"ss", 99, 1.4}, c.cond));
}

TEST(ShipGate, KitCornersFromTheShippedFiles) {
  REQUIRE_PDK_ROOT(root);
  Pdk pdk(root);
  for (CellLib lib : {CellLib::hd, CellLib::hdll}) {
    auto corners = shippedCorners(pdk, lib);
    bool tt25 = false;
    for (auto& c : corners) {
      EXPECT_EQ(c.name.find("ccsnoise"), std::string::npos) << c.name;
      EXPECT_EQ(c.name, cornerName(c.cond.corner, c.cond.temp_c, c.cond.vdd));
      // The name and the file's nom_* agree.
      ShippedCondition f = shippedCondition(*ShippedLibrary::load(pdk.shippedLiberty(lib, c.name)));
      EXPECT_TRUE(sameCondition(f.cond, c.cond)) << c.name;
      tt25 = tt25 || c.name == "tt_025C_1v80";
    }
    EXPECT_TRUE(tt25) << shortName(lib);
  }
}

// The compare case: at the reference's own condition a cell with one table kind past 25 % is left
// out, with the gate instance the check names and its measured median and worst.
TEST(ShipGate, LeavesOutACellPastShippedMedian) {
  auto ref = ShippedLibrary::load(cases() + kCaseLib);
  ShipGate g = shipGate(caseCells(*ref), CellLib::hd, NetlistVariant::lod, Flavour::shipped, Condition{"ss", 100, 1.4}, *ref);
  ASSERT_TRUE(g.gated());
  EXPECT_EQ(g.gate->id, "shipped_median");
  EXPECT_EQ(g.reference, "ss_100C_1v40");
  EXPECT_EQ(g.results.size(), 8u);  // 2 cells x 4 table kinds
  ASSERT_EQ(g.kept.size(), 1u);
  EXPECT_EQ(g.kept[0].cell_full, "obtra_case__inv_b");
  ASSERT_EQ(g.rejected.size(), 1u);
  const RejectedCell& r = g.rejected[0];
  EXPECT_EQ(r.cell, "inv_a");
  ASSERT_EQ(r.misses.size(), 1u);
  EXPECT_EQ(r.misses[0].instance, "shipped_median/hd/lod/ss_100C_1v40/inv_a/cell_fall");
  EXPECT_NEAR(r.misses[0].value, 0.264, 1e-9);
  std::string measured = r.misses[0].measured();
  EXPECT_NE(measured.find("median 26.40 %"), std::string::npos) << measured;
  EXPECT_NE(measured.find("worst +26.4 % at A->Y (-), slew"), std::string::npos) << measured;
  // Named in the Liberty header's notes (ASCII, no comment terminator) and in the report.
  std::string notes;
  for (auto& n : g.notes()) notes += n + "\n";
  EXPECT_TRUE(ascii(notes)) << notes;
  EXPECT_EQ(notes.find("*/"), std::string::npos);
  EXPECT_NE(notes.find("LEFT OUT"), std::string::npos) << notes;
  EXPECT_NE(notes.find("shipped_median/hd/lod/ss_100C_1v40/inv_a/cell_fall median 26.40 %"), std::string::npos) << notes;
  EXPECT_NE(g.markdown().find("| obtra_case__inv_a | shipped_median/hd/lod/ss_100C_1v40/inv_a/cell_fall | median 26.40 %"),
            std::string::npos)
      << g.markdown();
  // A kind just inside the bound keeps the cell.
  ShipGate in = shipGate(caseCells(*ref, "cell_fall", 1.249), CellLib::hd, NetlistVariant::lod, Flavour::shipped,
                         Condition{"ss", 100, 1.4}, *ref);
  EXPECT_EQ(in.kept.size(), 2u);
  EXPECT_TRUE(in.rejected.empty());
}

// The other two hd ss tables of docs/compare_ssff_report.md past 25 %: ss_100C_1v60 cell_fall
// 25.7 %, ss_n40C_1v28 fall_transition 28.6 %; plain and junction netlists take the same gate.
TEST(ShipGate, LeavesOutAtEachShippedCorner) {
  const std::string dir = tempDir("shipgate");
  struct Case {
    std::string corner;
    double t, v;
    std::string kind;
    double f;
    NetlistVariant variant;
  };
  for (const Case& c : {Case{"ss_100C_1v60", 100, 1.6, "cell_fall", 1.257, NetlistVariant::plain},
                        Case{"ss_n40C_1v28", -40, 1.28, "fall_transition", 1.286, NetlistVariant::junction}}) {
    auto ref = ShippedLibrary::load(caseLibAt(dir, c.corner, c.t, c.v));
    ShipGate g = shipGate(caseCells(*ref, c.kind, c.f), CellLib::hd, c.variant, Flavour::shipped,
                          Condition{"ss", c.t, c.v}, *ref);
    ASSERT_EQ(g.rejected.size(), 1u) << c.corner;
    ASSERT_EQ(g.rejected[0].misses.size(), 1u);
    EXPECT_EQ(g.rejected[0].misses[0].instance,
              "shipped_median/hd/" + variantName(c.variant) + "/" + c.corner + "/inv_a/" + c.kind);
    EXPECT_NEAR(g.rejected[0].misses[0].value, c.f - 1, 1e-9);
    EXPECT_EQ(g.kept.size(), 1u);
  }
}

// Extracted cells answer to extracted_median (10 %): inv_b's 12 % leaves it out too, and with no
// cell kept no Liberty text is made: a one-line Error naming both.
TEST(ShipGate, ExtractedCellsAnswerToExtractedMedian) {
  REQUIRE_PDK_ROOT(root);
  auto ref = ShippedLibrary::load(cases() + kCaseLib);
  ShipGate g = shipGate(caseCells(*ref), CellLib::hdll, NetlistVariant::extracted, Flavour::shipped,
                        Condition{"ss", 100, 1.4}, *ref);
  ASSERT_TRUE(g.gated());
  EXPECT_EQ(g.gate->id, "extracted_median");
  EXPECT_TRUE(g.kept.empty());
  ASSERT_EQ(g.rejected.size(), 2u);
  EXPECT_EQ(g.rejected[1].misses.size(), 4u);
  EXPECT_EQ(g.rejected[1].misses[0].instance, "extracted_median/hdll/extracted/ss_100C_1v40/inv_b/cell_rise");
  Pdk pdk(root);
  CellSetup s;
  s.pdk = &pdk;
  s.shipped = ref;
  s.cond = Condition{"ss", 100, 1.4};
  try {
    gatedLibertyText(LibertyInfo{"obtra_case_lib", s, {}}, g);
    FAIL() << "a library with every cell left out was made";
  } catch (const Error& e) {
    std::string m = e.what();
    EXPECT_EQ(m.find('\n'), std::string::npos) << m;
    EXPECT_NE(m.find("obtra_case__inv_a"), std::string::npos) << m;
    EXPECT_NE(m.find("obtra_case__inv_b"), std::string::npos) << m;
    EXPECT_NE(m.find("no Liberty written"), std::string::npos) << m;
  }
}

// Away from the reference's condition, and for derived flavours, there is no shipped table to gate
// against: every cell is kept, nothing is evaluated, and the notes say so.
TEST(ShipGate, NoGateAwayFromTheReferenceCondition) {
  auto ref = ShippedLibrary::load(cases() + kCaseLib);
  auto cells = caseCells(*ref);
  for (auto [cond, flavour] : {std::pair{Condition{"ss", 47, 1.4}, Flavour::shipped},
                               std::pair{Condition{"ss", 100, 1.37}, Flavour::shipped},
                               std::pair{Condition{"tt", 100, 1.4}, Flavour::shipped},
                               std::pair{Condition{"ss", 100, 1.4}, Flavour::svt}}) {
    ShipGate g = shipGate(cells, CellLib::hd, NetlistVariant::lod, flavour, cond, *ref);
    EXPECT_FALSE(g.gated());
    EXPECT_EQ(g.kept.size(), 2u);
    EXPECT_TRUE(g.rejected.empty());
    EXPECT_TRUE(g.results.empty());
    EXPECT_EQ(g.why.rfind("no gate: ", 0), 0u) << g.why;
    ASSERT_EQ(g.notes().size(), 1u);
    EXPECT_EQ(g.notes()[0].rfind("NO GATE: ", 0), 0u) << g.notes()[0];
    EXPECT_NE(g.markdown().find("No gate"), std::string::npos);
  }
}

// The written text holds the kept cell's tables only, names the left-out one in its header comment,
// and OpenSTA reads it with no warning; the rejected section lists the cell and goes away once
// nothing is left out.
TEST(ShipGate, WrittenLibertyHoldsOnlyKeptCellsAndOpenStaReadsIt) {
  REQUIRE_PDK_ROOT(root);
  const std::string dir = tempDir("shipgate-lib");
  auto ref = ShippedLibrary::load(cases() + kCaseLib);
  ShipGate g = shipGate(caseCells(*ref), CellLib::hd, NetlistVariant::lod, Flavour::shipped, Condition{"ss", 100, 1.4}, *ref);
  Pdk pdk(root);
  CellSetup s;
  s.pdk = &pdk;
  s.shipped = ref;
  s.cond = Condition{"ss", 100, 1.4};
  std::string text = gatedLibertyText(LibertyInfo{"obtra_case_lib", s, {}}, g);
  LibGroup lib = parseLiberty(text, "gated");
  EXPECT_NE(lib.group("cell", "obtra_case__inv_b"), nullptr);
  EXPECT_EQ(lib.group("cell", "obtra_case__inv_a"), nullptr);
  std::string head = text.substr(0, text.find("*/"));
  EXPECT_NE(head.find("LEFT OUT"), std::string::npos) << head;
  EXPECT_NE(head.find("obtra_case__inv_a: shipped_median/hd/lod/ss_100C_1v40/inv_a/cell_fall median 26.40 %"),
            std::string::npos)
      << head;
  EXPECT_EQ(text.find("obtra_case__inv_a", text.find("*/")), std::string::npos);  // no table of it
  const std::string path = dir + "/obtra_case_lib.lib";
  writeFileAtomic(path, text);
  StaReadResult sta = staReadLiberty({path});
  EXPECT_EQ(sta.exit_code, 0) << sta.log;
  EXPECT_EQ(sta.warnings, 0) << sta.log;
  EXPECT_EQ(sta.errors, 0) << sta.log;

  std::string rej = writeRejected(dir, "obtra_case_lib", "obtra_case_lib", g);
  EXPECT_EQ(rej, dir + "/rejected/obtra_case_lib.md");
  std::string md = readFile(rej);
  EXPECT_NE(md.find("| obtra_case__inv_a | shipped_median/hd/lod/ss_100C_1v40/inv_a/cell_fall | median 26.40 %"),
            std::string::npos)
      << md;
  ShipGate none = shipGate(caseCells(*ref, "cell_fall", 1.05), CellLib::hd, NetlistVariant::lod, Flavour::shipped,
                           Condition{"ss", 100, 1.4}, *ref);
  EXPECT_EQ(writeRejected(dir, "obtra_case_lib", "obtra_case_lib", none), "");
  EXPECT_FALSE(fileExists(rej));
}

// `obtra liberty --cells twins` is the twins and buf_1 (ABC's mappers need a buffer); the shared
// twin list stays the seven; the help says so.
TEST(LibertyCells, TwinsAddTheBufferAbcNeedsAndTheHelpSaysSo) {
  std::vector<std::string> want = twinCells();
  want.push_back("buf_1");
  EXPECT_EQ(libertyCellList("twins"), want);
  EXPECT_EQ(twinCells().size(), 7u);
  EXPECT_EQ(std::count(twinCells().begin(), twinCells().end(), "buf_1"), 0);
  EXPECT_EQ(libertyCellList("inv_1,,nand2_1"), (std::vector<std::string>{"inv_1", "nand2_1"}));
  EXPECT_EQ(libertyCellList("inv_1"), (std::vector<std::string>{"inv_1"}));
  FILE* p = popen((std::string(OBTRA_BINARY) + " liberty --help 2>&1").c_str(), "r");
  ASSERT_NE(p, nullptr);
  std::string help;
  char buf[4096];
  while (fgets(buf, sizeof buf, p)) help += buf;
  EXPECT_EQ(pclose(p), 0) << help;
  // CLI11 wraps option text: compare with the whitespace squeezed.
  std::string flat;
  for (char c : help) {
    bool space = std::isspace(static_cast<unsigned char>(c));
    if (!space) flat += c;
    else if (!flat.empty() && flat.back() != ' ') flat += ' ';
  }
  EXPECT_NE(flat.find("'twins': the seven twin cells plus buf_1"), std::string::npos) << help;
  EXPECT_NE(flat.find("ABC failed with status B"), std::string::npos) << help;
}

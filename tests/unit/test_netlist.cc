#include <gtest/gtest.h>

#include <cstdlib>

#include "kit/logic.hh"
#include "kit/switch_level.hh"
#include "kit/twins.hh"
#include "liberty/header.hh"
#include "util/fs.hh"

using namespace obtra;

#include "cases.hh"

// The kit at $PDK_ROOT as `pdk`; a missing PDK_ROOT fails the test.
#define REQUIRE_PDK()         \
  REQUIRE_PDK_ROOT(pdk_root); \
  Pdk pdk(pdk_root)

TEST(Netlist, SpiceNumbers) {
  EXPECT_DOUBLE_EQ(spiceNumber("650000u"), 0.65);
  EXPECT_DOUBLE_EQ(spiceNumber("1e+06u"), 1.0);
  EXPECT_DOUBLE_EQ(spiceNumber("0.65"), 0.65);
  EXPECT_DOUBLE_EQ(spiceNumber("2Meg"), 2e6);
  EXPECT_DOUBLE_EQ(spiceNumber("3f"), 3e-15);
  EXPECT_THROW(spiceNumber("w"), Error);
}

TEST(Netlist, MalformedNetlistsGiveOneLineErrors) {
  std::string text = readFile(cases() + "malformed.spice");
  EXPECT_THROW(parseSubckt(text, "broken_inv", false, "malformed.spice"), Error);
  EXPECT_THROW(parseSubckt(text, "no_ends", false, "malformed.spice"), Error);
  EXPECT_THROW(parseSubckt(text, "absent", false, "malformed.spice"), Error);
}

TEST(Netlist, HdInverterAsShipped) {
  REQUIRE_PDK();
  Subckt c = readCell(pdk, CellLib::hd, "inv_1", NetlistVariant::plain);
  ASSERT_EQ(c.fets.size(), 2u);
  EXPECT_EQ(c.pins, (std::vector<std::string>{"A", "VGND", "VNB", "VPB", "VPWR", "Y"}));
  for (auto& f : c.fets) {
    EXPECT_DOUBLE_EQ(f.l_um, 0.15);
    EXPECT_TRUE(f.extra.empty());  // the hd spice carries no stress terms
  }
  EXPECT_DOUBLE_EQ(c.fets[0].w_um, 0.65);
  EXPECT_EQ(c.fets[1].model, "sky130_fd_pr__pfet_01v8_hvt");
}

TEST(Netlist, LodVariantAddsStressTermsToHd) {
  REQUIRE_PDK();
  Subckt c = readCell(pdk, CellLib::hd, "inv_1", NetlistVariant::lod);
  std::string s = c.toSpice();
  EXPECT_NE(s.find("sa=0.26 sb=0.26 sd=0.28"), std::string::npos);
}

TEST(Netlist, CdlConversionKeepsStressAndMultiplier) {
  REQUIRE_PDK();
  Subckt c = readCell(pdk, CellLib::hdll, "inv_1", NetlistVariant::plain);
  std::string s = c.toSpice();
  EXPECT_NE(s.find("sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 sa=0.265 sb=0.265 sd=0.28"), std::string::npos) << s;
  EXPECT_NE(s.find("sky130_fd_pr__pfet_01v8_hvt w=1 l=0.18"), std::string::npos) << s;
  EXPECT_EQ(s.find("topography"), std::string::npos);
  EXPECT_EQ(s.find("perim"), std::string::npos);
  Subckt big = readCell(pdk, CellLib::hdll, "inv_8", NetlistVariant::plain);
  double width = 0;
  for (auto& f : big.fets)
    if (f.isNmos()) width += f.w_um * f.m;
  EXPECT_NEAR(width, 8 * 0.65, 1e-9);  // eight fingers carried by m= in the CDL
}

TEST(Netlist, UnknownCellIsAnError) {
  REQUIRE_PDK();
  EXPECT_THROW(readCell(pdk, CellLib::hd, "no_such_cell_9", NetlistVariant::plain), Error);
}

TEST(Pdk, MissingKitIsAnError) {
  EXPECT_THROW(Pdk("/nonexistent/pdk"), Error);
  EXPECT_THROW(parseCellLib("nokit"), Error);
  EXPECT_THROW(parseVariant("typo"), Error);
}

// The converted hdll CDL computes the same function as the hd twin and as the Liberty says, on
// every input vector (switch-level evaluation of the transistor netlists).
TEST(Netlist, TwinsComputeTheSameFunction) {
  REQUIRE_PDK();
  auto lib = ShippedLibrary::load(pdk.shippedLiberty(CellLib::hd, "tt_025C_1v80"));
  for (auto& cell : twinCells()) {
    TwinInfo t = lookupTwin(pdk, cell);
    ASSERT_TRUE(t.in_hd && t.in_hdll) << cell;
    const LibGroup* lc = lib->cell("sky130_fd_sc_hd__" + cell);
    ASSERT_NE(lc, nullptr);
    std::vector<std::string> ins;
    std::string out, fn;
    for (auto* p : lc->groupsOf("pin")) {
      if (p->attrUnquoted("direction") == "input") ins.push_back(p->name());
      else out = p->name(), fn = p->attrUnquoted("function");
    }
    BoolExpr f = BoolExpr::parse(fn);
    for (unsigned v = 0; v < (1u << ins.size()); ++v) {
      std::map<std::string, bool> in;
      for (size_t k = 0; k < ins.size(); ++k) in[ins[k]] = (v >> k) & 1;
      Level want = f.eval(in) ? Level::one : Level::zero;
      EXPECT_EQ(switchLevel(t.hd, in, out), want) << "hd " << cell << " vector " << v;
      EXPECT_EQ(switchLevel(t.hdll, in, out), want) << "hdll " << cell << " vector " << v;
    }
  }
}

TEST(SwitchLevel, CatchesAMiswiredNetlist) {
  REQUIRE_PDK();
  Subckt c = readCell(pdk, CellLib::hdll, "nand2_1", NetlistVariant::plain);
  // Swap one pull-up's gate from A to B: the function changes on some vector.
  for (auto& f : c.fets)
    if (!f.isNmos() && f.g == "A") { f.g = "B"; break; }
  int differ = 0;
  for (bool a : {false, true})
    for (bool b : {false, true}) {
      Level want = !(a && b) ? Level::one : Level::zero;
      differ += switchLevel(c, {{"A", a}, {"B", b}}, "Y") != want;
    }
  EXPECT_GT(differ, 0);
}

TEST(Netlist, MagicFloatingMarkIsDropped) {
  Subckt c = parseSubckt(readFile(cases() + "magic_floating.spice"), "cap_inv", false, "magic_floating.spice");
  ASSERT_EQ(c.other_lines.size(), 2u);
  EXPECT_EQ(c.other_lines[1], "C1 a_281_297# VGND 0.02306f");
  EXPECT_EQ(c.toSpice().find("**"), std::string::npos);
}

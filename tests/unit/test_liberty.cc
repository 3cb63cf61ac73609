#include <gtest/gtest.h>

#include <cstdlib>

#include "charz/arcs.hh"
#include "liberty/header.hh"
#include "liberty/parser.hh"
#include "util/fs.hh"

using namespace obtra;

#include "cases.hh"

TEST(Liberty, ReadsGroupsAttributesAndTables) {
  auto lib = ShippedLibrary::load(cases() + "mini.lib");
  EXPECT_DOUBLE_EQ(lib->timeUnit(), 1e-9);
  EXPECT_DOUBLE_EQ(lib->capUnit(), 1e-12);
  EXPECT_DOUBLE_EQ(lib->slewDerate(), 0.75);
  EXPECT_DOUBLE_EQ(lib->slewLowerPct(true), 20);
  const LibGroup* inv = lib->cell("mini__inv_1");
  ASSERT_NE(inv, nullptr);
  EXPECT_EQ(inv->group("pin", "Y")->attrUnquoted("function"), "(!A)");
  auto* values = inv->group("pin", "Y")->group("timing")->group("cell_rise")->complexAttr("values");
  ASSERT_EQ(values->size(), 2u);
  EXPECT_EQ(parseNumberList((*values)[1]), (std::vector<double>{0.04, 0.08}));
}

TEST(Liberty, WriteThenReadIsTheSame) {
  LibGroup a = parseLiberty(readFile(cases() + "mini.lib"), "mini.lib");
  LibGroup b = parseLiberty(writeGroup(a), "rewritten");
  EXPECT_EQ(writeGroup(a), writeGroup(b));
}

TEST(Liberty, MalformedTextNamesTheLine) {
  try {
    parseLiberty("library (x) {\n  a : 1;\n  cell (y) {\n", "bad.lib");
    FAIL();
  } catch (const Error& e) {
    EXPECT_NE(std::string(e.what()).find("bad.lib"), std::string::npos);
  }
}

TEST(Liberty, ArcsFromFunctionAndSideInputs) {
  auto lib = ShippedLibrary::load(cases() + "mini.lib");
  auto arcs = cellArcs(*lib->cell("mini__a21oi_1"));
  ASSERT_EQ(arcs.size(), 2u);
  // A1 -> Y needs A2 = 1 and B1 = 0, and is inverting.
  EXPECT_EQ(arcs[0].related_pin, "A1");
  EXPECT_EQ(arcs[0].side.at("A2"), true);
  EXPECT_EQ(arcs[0].side.at("B1"), false);
  EXPECT_EQ(arcs[0].sense, TimingSense::negative_unate);
  EXPECT_EQ(arcs[1].side.at("A1"), false);
}

TEST(Liberty, CornerNames) {
  EXPECT_EQ(cornerName("tt", 25, 1.8), "tt_025C_1v80");
  EXPECT_EQ(cornerName("ss", -40, 1.6), "ss_n40C_1v60");
  EXPECT_EQ(cornerName("ff", 100, 1.95), "ff_100C_1v95");
  EXPECT_EQ(cornerName("tt", 37.5, 1.625), "tt_37p5C_1v625");
}

TEST(Liberty, ShippedHeadersOfBothLibraries) {
  REQUIRE_PDK_ROOT(root);
  Pdk pdk(root);
  auto hd = ShippedLibrary::load(pdk.shippedLiberty(CellLib::hd, "tt_025C_1v80"));
  auto hdll = ShippedLibrary::load(pdk.shippedLiberty(CellLib::hdll, "tt_025C_1v80"));  // .lib.gz
  EXPECT_DOUBLE_EQ(hd->slewDerate(), 1.0);
  EXPECT_DOUBLE_EQ(hdll->slewDerate(), 0.75);
  EXPECT_DOUBLE_EQ(hd->slewUpperPct(false), 80);
  EXPECT_NE(hdll->cell("sky130_fd_sc_hdll__inv_1"), nullptr);
  EXPECT_THROW(ShippedLibrary::load(pdk.shippedLiberty(CellLib::hd, "tt_999C_9v99")), Error);
}

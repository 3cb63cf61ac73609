#include <gtest/gtest.h>

#include <cstdlib>
#include <set>

#include "kit/ext_lod.hh"
#include "kit/netlist.hh"
#include "kit/twins.hh"
#include "util/fs.hh"

using namespace obtra;

#include "cases.hh"

// The kit at $PDK_ROOT as `pdk`, and Magic; either missing fails the test with its reason.
#define REQUIRE_LAYOUT()      \
  REQUIRE_PDK_ROOT(pdk_root); \
  REQUIRE_MAGIC();            \
  Pdk pdk(pdk_root)

static std::string param(const Fet& f, const std::string& k) {
  for (auto& [key, v] : f.extra)
    if (key == k) return v;
  return "";
}

TEST(ExtLod, FingersOfAStripSeeTheirOwnDistanceToTheEdges) {
  auto devs = readExtDevices(readFile(cases() + "strip3.ext"), "strip3.ext");
  ASSERT_EQ(devs.size(), 4u);
  computeLod(devs);
  // x = 32, 116, 200 (units of 5 nm); left edge 52 units before the first gate, right edge 52 after
  // the last: sa = 52, 136, 220; sb = 220, 136, 52.
  for (auto& d : devs) {
    if (d.model.find("pfet") != std::string::npos) {
      EXPECT_DOUBLE_EQ(d.sa, 52);
      EXPECT_DOUBLE_EQ(d.sb, 52);
      continue;
    }
    double want_sa = d.x == 32 ? 52 : d.x == 116 ? 136 : 220;
    EXPECT_DOUBLE_EQ(d.sa, want_sa) << "x=" << d.x;
    EXPECT_DOUBLE_EQ(d.sa + d.sb, 272) << "x=" << d.x;
  }
}

TEST(ExtLod, ParallelFingersTakeTheLayoutPositionsInUm) {
  auto devs = readExtDevices(readFile(cases() + "strip3.ext"), "strip3.ext");
  computeLod(devs);
  Subckt c;
  c.name = "strip3";
  for (int i = 0; i < 3; ++i) {
    Fet f;
    f.name = std::to_string(i);
    f.model = "sky130_fd_pr__nfet_01v8";
    f.d = i % 2 ? "VGND" : "Y", f.s = i % 2 ? "Y" : "VGND", f.g = "A", f.b = "VNB";
    f.w_um = 0.65, f.l_um = 0.15;
    c.fets.push_back(f);
  }
  Fet p;
  p.name = "3", p.model = "sky130_fd_pr__pfet_01v8_hvt", p.d = "Y", p.g = "A", p.s = "VPWR", p.b = "VPB";
  p.w_um = 1, p.l_um = 0.15;
  c.fets.push_back(p);
  applyExtLod(c, devs, "strip3.ext");
  std::multiset<std::string> sa;
  for (int i = 0; i < 3; ++i) sa.insert(param(c.fets[i], "sa"));
  EXPECT_EQ(sa, (std::multiset<std::string>{"0.26", "0.68", "1.1"}));
  EXPECT_EQ(param(c.fets[3], "sa"), "0.26");
  EXPECT_EQ(param(c.fets[3], "sb"), "0.26");
  // A netlist device the layout does not have is an error, not a default.
  c.fets[3].g = "B";
  EXPECT_THROW(applyExtLod(c, devs, "strip3.ext"), Error);
}

TEST(ExtLod, JunctionAreasFollowEachFingersOwnTerminals) {
  auto devs = readExtDevices(readFile(cases() + "strip3.ext"), "strip3.ext");
  computeLod(devs);
  Subckt c;
  c.name = "strip3";
  // The end finger at x=32: drain Y is its outer (unshared) side, source VGND the shared one.
  Fet f;
  f.name = "0", f.model = "sky130_fd_pr__nfet_01v8", f.d = "Y", f.g = "A", f.s = "VGND", f.b = "VNB";
  f.w_um = 0.65, f.l_um = 0.15;
  Fet g = f, h = f;
  g.name = "1", g.d = "VGND", g.s = "Y";
  h.name = "2";
  Fet p;
  p.name = "3", p.model = "sky130_fd_pr__pfet_01v8_hvt", p.d = "Y", p.g = "A", p.s = "VPWR", p.b = "VPB";
  p.w_um = 1, p.l_um = 0.15;
  c.fets = {f, g, h, p};
  Subckt plain = c;
  applyExtLod(plain, devs, "strip3.ext");
  EXPECT_EQ(param(plain.fets[0], "ad"), "");  // lod alone adds no junctions
  applyExtLod(c, devs, "strip3.ext", true);
  // 6760 and 3510 units^2 of 5 nm: 0.169 and 0.08775 um^2; 364 and 184 units: 1.82 and 0.92 um.
  // Each end finger has one outer and one shared side, the middle finger two shared sides; the
  // drain is whichever side the finger's drain net is on.
  std::multiset<std::string> sides;
  for (int i = 0; i < 3; ++i) {
    sides.insert(param(c.fets[i], "ad"));
    sides.insert(param(c.fets[i], "as"));
  }
  EXPECT_EQ(sides, (std::multiset<std::string>{"0.169", "0.169", "0.08775", "0.08775", "0.08775", "0.08775"}));
  // Parallel fingers (same nets) may take either end; each keeps its own drain/source pairing.
  for (int i = 0; i < 3; ++i)
    EXPECT_EQ(param(c.fets[i], "pd"), param(c.fets[i], "ad") == "0.169" ? "1.82" : "0.92") << i;
  EXPECT_EQ(param(c.fets[3], "pd"), "2.52");
  EXPECT_EQ(param(c.fets[3], "as"), "0.26");
}

TEST(ExtLod, JunctionTermsAreMagicsOwnForEveryHdTwin) {
  REQUIRE_LAYOUT();
  // Sums over the cell (finger order and orientation aside): the same areas and perimeters that
  // Magic's ext2spice writes into the extracted netlist.
  for (auto& cell : twinCells()) {
    Subckt j = readCell(pdk, CellLib::hd, cell, NetlistVariant::junction);
    Subckt x = readCell(pdk, CellLib::hd, cell, NetlistVariant::extracted);
    for (const char* k : {"ad", "pd"}) {
      double sj = 0, sx = 0;
      for (auto& f : j.fets) sj += spiceNumber(param(f, k)) + spiceNumber(param(f, k[0] == 'a' ? "as" : "ps"));
      for (auto& f : x.fets) sx += spiceNumber(param(f, k)) + spiceNumber(param(f, k[0] == 'a' ? "as" : "ps"));
      EXPECT_GT(sx, 0) << cell;
      EXPECT_NEAR(sj, sx, 1e-3 * sx) << cell << " " << k;
    }
  }
}

TEST(ExtLod, MalformedDeviceLineIsAnError) {
  EXPECT_THROW(readExtDevices("device msubckt nfet 1 2 3\n", "bad.ext"), Error);
}

TEST(ExtLod, KitInv8InnerFingersSitFarFromTheEdge) {
  REQUIRE_LAYOUT();
  Subckt c = readCell(pdk, CellLib::hd, "inv_8", NetlistVariant::extracted);
  double lo = 1e9, hi = 0;
  for (auto& f : c.fets) {
    double a = spiceNumber(param(f, "sa")), b = spiceNumber(param(f, "sb"));
    lo = std::min(lo, std::min(a, b));
    hi = std::max(hi, std::max(a, b));
    EXPECT_NEAR(a + b, 0.26 * 2 + 7 * 0.42, 1e-3) << f.name;  // 8 fingers at 0.42 um pitch
  }
  EXPECT_NEAR(lo, 0.26, 1e-3);
  EXPECT_NEAR(hi, 0.26 + 7 * 0.42, 1e-3);
}

TEST(ExtLod, EveryHdTwinTakesItsFingersFromTheLayout) {
  REQUIRE_LAYOUT();
  for (auto& cell : twinCells()) {
    Subckt c = readCell(pdk, CellLib::hd, cell, NetlistVariant::lod);
    for (auto& f : c.fets) {
      double sa = spiceNumber(param(f, "sa")), sb = spiceNumber(param(f, "sb"));
      EXPECT_GE(std::min(sa, sb), 0.2) << cell << " X" << f.name;
      EXPECT_LT(std::max(sa, sb), 6.0) << cell << " X" << f.name;
    }
  }
}

TEST(ExtLod, EveryHdllTwinSplitsItsFingersAndReadsTheGds) {
  REQUIRE_LAYOUT();
  for (auto& cell : twinCells()) {
    Subckt cdl = readCell(pdk, CellLib::hdll, cell, NetlistVariant::plain);
    Subckt c = readCell(pdk, CellLib::hdll, cell, NetlistVariant::lod);
    double fingers = 0;
    for (auto& f : cdl.fets) fingers += f.m;
    EXPECT_EQ(c.fets.size(), static_cast<size_t>(fingers)) << cell;
    for (auto& f : c.fets) {
      EXPECT_EQ(f.m, 1) << cell << " X" << f.name;
      double sa = spiceNumber(param(f, "sa")), sb = spiceNumber(param(f, "sb"));
      EXPECT_GE(std::min(sa, sb), 0.2) << cell << " X" << f.name;
      EXPECT_LT(std::max(sa, sb), 6.0) << cell << " X" << f.name;
    }
    // The extracted netlist has every pin of the kit's, even those the GDS labels as text only.
    Subckt x = readCell(pdk, CellLib::hdll, cell, NetlistVariant::extracted);
    for (auto& p : cdl.pins) EXPECT_TRUE(x.hasPin(p)) << cell << " " << p;
  }
  // inv_8: the CDL's one sa=0.265 for all eight fingers becomes each finger's own distance.
  Subckt c = readCell(pdk, CellLib::hdll, "inv_8", NetlistVariant::lod);
  double hi = 0;
  for (auto& f : c.fets) hi = std::max(hi, spiceNumber(param(f, "sa")));
  EXPECT_GT(hi, 2.0);
}

TEST(ExtLod, InternalNetsMatchUnderAnyName) {
  // The hdll CDL names nand2's stack node sndA; Magic names it a_123_47#. Pins must agree.
  std::string ext =
      "device msubckt sky130_fd_pr__nfet_01v8 177 47 178 48 l=30 w=130 \"VNB\" \"A\" 60 0 \"a_123_47#\" 130 3510,184 \"Y\" 130 8060,384\n"
      "device msubckt sky130_fd_pr__nfet_01v8 93 47 94 48 l=30 w=130 \"VNB\" \"B\" 60 0 \"VGND\" 130 8060,384 \"a_123_47#\" 130 3510,184\n";
  auto devs = readExtDevices(ext, "nand2.ext");
  computeLod(devs);
  Subckt c;
  c.name = "nand2";
  c.pins = {"A", "B", "VGND", "VNB", "Y"};
  c.fets = {{"MN0", "sky130_fd_pr__nfet_01v8", "Y", "A", "sndA", "VNB", 0.65, 0.15, 1, {}},
            {"MN1", "sky130_fd_pr__nfet_01v8", "sndA", "B", "VGND", "VNB", 0.65, 0.15, 1, {}}};
  applyExtLod(c, devs, "nand2.ext");
  auto sa = [](const Fet& f) {
    for (auto& [k, v] : f.extra)
      if (k == "sa") return std::stod(v);
    return -1.0;
  };
  // B's finger is the strip's left end, A's the right: A sees more diffusion on its source side.
  EXPECT_LT(sa(c.fets[1]), sa(c.fets[0]));
  // A pin may not stand in for an internal net.
  c.fets[1].s = "Y";
  EXPECT_THROW(applyExtLod(c, devs, "nand2.ext"), Error);
}

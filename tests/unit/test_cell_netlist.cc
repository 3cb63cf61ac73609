// `obtra liberty --cell-netlist CELL=FILE`: a cell characterised from a SPICE file in place of the
// kit's netlist. The kit's own lod netlist written to a file gives the kit's tables to the digit;
// the file is named in the Liberty header; a malformed option, a cell not characterised, a missing
// file or a subckt with other pins is a one-line error (exit 1) and writes nothing. Needs PDK_ROOT
// and ngspice; uses $OBTRA_CACHE.
#include <gtest/gtest.h>

#include "cases.hh"
#include "kit/netlist.hh"
#include "kit/pdk.hh"
#include "liberty/parser.hh"
#include "util/fs.hh"

using namespace obtra;

namespace {

// Every timing table of a Liberty file, in file order, as text ("cell|pin|group|values").
std::vector<std::string> cellNetlistTables(const std::string& path) {
  LibGroup lib = parseLiberty(readFile(path), path);
  std::vector<std::string> out;
  for (auto& c : lib.groups)
    if (c.type == "cell")
      for (auto& p : c.groups)
        for (auto& t : p.groups)
          if (t.type == "timing")
            for (auto& g : t.groups) {
              std::string v;
              for (auto& [k, x] : g.simple) v += k + "=" + x + ";";
              out.push_back(c.name() + "|" + p.name() + "|" + g.type + "|" + v);
            }
  return out;
}

}  // namespace

TEST(CellNetlist, TheKitsOwnNetlistAsAFileGivesTheKitsTables) {
  REQUIRE_PDK_ROOT(root);
  std::string dir = tempDir("cell-netlist");
  Pdk pdk(root);
  const std::string file = dir + "/inv_1.spice";
  writeFileAtomic(file, readCell(pdk, CellLib::hd, "inv_1", NetlistVariant::lod).toSpice());
  const std::string base = "-q liberty --lib hd --cells inv_1 --grid shipped --report '" + dir + "/r.md' ";
  CliRun kit = runObtraCli(base + "--out '" + dir + "/kit.lib' >/dev/null", dir);
  ASSERT_EQ(kit.status, 0) << kit.err;
  CliRun own = runObtraCli(base + "--cell-netlist inv_1='" + file + "' --out '" + dir + "/own.lib' >/dev/null", dir);
  ASSERT_EQ(own.status, 0) << own.err;
  auto a = cellNetlistTables(dir + "/kit.lib"), b = cellNetlistTables(dir + "/own.lib");
  ASSERT_FALSE(a.empty());
  EXPECT_EQ(a, b);
  std::string text = readFile(dir + "/own.lib");
  EXPECT_NE(text.find("NETLIST FILE: inv_1 characterised from " + file), std::string::npos);
  EXPECT_EQ(readFile(dir + "/kit.lib").find("NETLIST FILE"), std::string::npos);
}

TEST(CellNetlist, BadOptionsAndFilesAreOneLineErrors) {
  REQUIRE_PDK_ROOT(root);
  std::string dir = tempDir("cell-netlist-bad");
  Pdk pdk(root);
  Subckt inv = readCell(pdk, CellLib::hd, "inv_1", NetlistVariant::lod);
  writeFileAtomic(dir + "/good.spice", inv.toSpice());
  Subckt swapped = inv;
  std::swap(swapped.pins.front(), swapped.pins.back());
  writeFileAtomic(dir + "/pins.spice", swapped.toSpice());
  Subckt empty = inv;
  empty.fets.clear();
  writeFileAtomic(dir + "/empty.spice", empty.toSpice());
  writeFileAtomic(dir + "/other.spice", readCell(pdk, CellLib::hd, "nand2_1", NetlistVariant::lod).toSpice());
  const std::string base = "-q liberty --lib hd --cells inv_1 --grid shipped --out '" + dir + "/x.lib' --report '" + dir + "/x.md' ";
  struct Case {
    std::string arg, says;
  };
  for (const Case& c : {Case{"inv_1", "expected CELL=FILE"}, Case{"=" + dir + "/good.spice", "expected CELL=FILE"},
                        Case{"inv_1=", "expected CELL=FILE"}, Case{"nand2_1=" + dir + "/good.spice", "which --cells does not"},
                        Case{"inv_1=" + dir + "/none.spice", "does not exist"}, Case{"inv_1=" + dir + "/pins.spice", "has pins"},
                        Case{"inv_1=" + dir + "/empty.spice", "has no transistors"},
                        Case{"inv_1=" + dir + "/other.spice", "not found"}}) {
    CliRun r = runObtraCli(base + "--cell-netlist '" + c.arg + "' >/dev/null", dir);
    EXPECT_EQ(r.status, 1) << c.arg << ": " << r.err;
    EXPECT_NE(r.err.find(c.says), std::string::npos) << c.arg << ": " << r.err;
    EXPECT_EQ(std::count(r.err.begin(), r.err.end(), '\n'), 1) << r.err;
    EXPECT_FALSE(fileExists(dir + "/x.lib")) << c.arg;
  }
  // Named twice.
  CliRun twice = runObtraCli(base + "--cell-netlist inv_1='" + dir + "/good.spice' --cell-netlist inv_1='" + dir +
                                 "/good.spice' >/dev/null",
                             dir);
  EXPECT_EQ(twice.status, 1);
  EXPECT_NE(twice.err.find("twice"), std::string::npos) << twice.err;
}

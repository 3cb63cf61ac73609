// `obtra verify FILE.lib`: a Liberty file read back and checked against direct ngspice runs of the
// kit netlists at the file's own condition, every entry type it holds. The files are verifyWritten by
// `obtra liberty` (the binary) under each test's own mkdtemp folder; the copies with one entry
// changed are made here, by the Liberty parser, never by product code. Needs PDK_ROOT and ngspice
// (a missing kit is a failure, never a skip); ngspice runs use $OBTRA_CACHE.
#include <fmt/format.h>
#include <gtest/gtest.h>

#include <sys/wait.h>

#include <algorithm>
#include <cstdio>
#include <map>
#include <set>

#include "cases.hh"
#include "kit/pdk.hh"
#include "liberty/parser.hh"
#include "liberty/verify.hh"
#include "report/gate.hh"
#include "util/fs.hh"

using namespace obtra;

namespace {

// The binary, run in dir (what it writes by default lands there), stderr to a file.
using VerifyCmd = CliRun;
VerifyCmd runVerifyCli(const std::string& args, const std::string& dir) { return runObtraCli(args, dir, true); }

int verifyLines(const std::string& s) { return static_cast<int>(std::count(s.begin(), s.end(), '\n')); }

// hd inv_1 as `obtra liberty` writes it (lod, fine grid) at tt 25 C 1.8 V and at tt 47 C 1.71 V,
// verifyWritten once for every test here.
struct VerifyWritten {
  std::string error, dir, clean, warm;  // warm: the 47 C 1.71 V file
};
const VerifyWritten& verifyWritten() {
  static VerifyWritten w = [] {
    VerifyWritten x;
    if (pdkRootOrEmpty().empty()) {
      x.error = kNoPdkRoot;
      return x;
    }
    x.dir = tempDir("verify-libs");
    x.clean = x.dir + "/inv_1_25C.lib";
    x.warm = x.dir + "/inv_1_47C.lib";
    for (auto& [out, cond] : {std::pair{x.clean, std::string("")}, std::pair{x.warm, std::string("--temp 47 --vdd 1.71")}}) {
      VerifyCmd r = runVerifyCli(fmt::format("-q liberty --lib hd --cells inv_1 {} --out '{}' --report '{}.md' >/dev/null", cond,
                                          out, out),
                              x.dir);
      if (r.status != 0) x.error = "obtra liberty " + cond + " failed: " + r.err;
    }
    return x;
  }();
  return w;
}

#define REQUIRE_VERIFY_LIBS(w)             \
  const VerifyWritten& w = verifyWritten();        \
  if (!w.error.empty()) FAIL() << w.error

VerifyResult verifyInProcess(const std::string& path, VerifyOptions o = {}) {
  RunnerOptions ro;
  ro.progress = false;
  ro.work_dir = tempDir("verify-decks");
  Runner runner(ro);
  Pdk pdk = Pdk::fromEnv();
  return verifyLiberty(runner, pdk, path, o);
}

// The gate results by instance id.
std::map<std::string, const GateResult*> verifyByInstance(const VerifyResult& v) {
  std::map<std::string, const GateResult*> m;
  for (auto& r : v.results) m[r.instance] = &r;
  return m;
}

std::string verifyInstance(const VerifyResult& v, const std::string& cell, const std::string& kind) {
  return "direct_worst/verify/" + v.cond.library_name + "/" + cell + "/" + kind;
}

const std::vector<std::string> kVerifyKinds = {"cell_rise",        "cell_fall",          "rise_transition",
                                            "fall_transition",  "internal energy/cycle", "rise_power",
                                            "fall_power",       "capacitance",        "rise_capacitance",
                                            "fall_capacitance", "cell_leakage_power", "leakage_power"};

// Every gate of the run passes but those named; those named fail.
void verifyExpectOnly(const VerifyResult& v, const std::set<std::string>& failing) {
  auto m = verifyByInstance(v);
  for (auto& id : failing) EXPECT_TRUE(m.count(id)) << id << " was not evaluated";
  for (auto& r : v.results)
    EXPECT_EQ(r.pass, !failing.count(r.instance)) << r.instance << ": " << r.measured();
}

// A copy of a Liberty file, edited by `edit` through the parser, verifyWritten beside it.
std::string verifyEditedCopy(const std::string& path, const std::string& name, const std::function<void(LibGroup&)>& edit) {
  LibGroup lib = parseLiberty(readFile(path), path);
  edit(lib);
  std::string out = tempDir("verify-edit") + "/" + name;
  writeFileAtomic(out, writeGroup(lib));
  return out;
}

LibGroup& verifyChild(LibGroup& g, const std::string& type, const std::string& name = "") {
  for (auto& c : g.groups)
    if (c.type == type && (name.empty() || c.name() == name)) return c;
  throw std::runtime_error("no " + type + " " + name + " in " + g.type);
}

std::string& verifySimpleAttr(LibGroup& g, const std::string& attr) {
  for (auto& [k, v] : g.simple)
    if (k == attr) return v;
  throw std::runtime_error("no " + attr + " in " + g.type + " " + g.name());
}

std::string verifyScaled(const std::string& v, double f) { return fmt::format("{:.10f}", std::stod(v) * f); }

const char* const kVerifyInv = "sky130_fd_sc_hd__inv_1";

}  // namespace

// A file Obtra wrote passes every kind it holds, and its pins, arcs and states are the kit cell's.
TEST(Verify, CleanLibertyPassesEveryKind) {
  REQUIRE_VERIFY_LIBS(w);
  VerifyResult v = verifyInProcess(w.clean);
  ASSERT_EQ(v.cells.size(), 1u);
  EXPECT_EQ(v.cells[0].name, "inv_1");
  auto m = verifyByInstance(v);
  for (auto& k : kVerifyKinds) {
    ASSERT_TRUE(m.count(verifyInstance(v, "inv_1", k))) << k << " not evaluated";
    const GateResult& r = *m.at(verifyInstance(v, "inv_1", k));
    EXPECT_TRUE(r.pass) << r.instance << ": " << r.measured();
    EXPECT_GT(r.n, 0) << k;
  }
  const std::string arcs_id = "liberty_arcs/verify/" + v.cond.library_name + "/inv_1/mismatches";
  ASSERT_TRUE(m.count(arcs_id));
  EXPECT_TRUE(m.at(arcs_id)->pass) << m.at(arcs_id)->measured();
  EXPECT_EQ(v.results.size(), kVerifyKinds.size() + 1);
  // 6 off-grid points and every index point per table: 14 x 13 on the refined fine grid.
  size_t on = 0, off = 0;
  for (auto& e : v.cells[0].entries)
    if (e.kind == "cell_rise") (e.on_grid ? on : off)++;
  EXPECT_EQ(off, 6u);
  EXPECT_GE(on, 13u * 13u);
  // The same library build's decks: every index point is a cache hit.
  EXPECT_EQ(v.counts.on_grid_hits, v.counts.on_grid);
}

// The condition is the file's own: a 47 C 1.71 V file is run at 47 C 1.71 V.
TEST(Verify, ConditionIsReadFromTheFile) {
  REQUIRE_VERIFY_LIBS(w);
  VerifyResult v = verifyInProcess(w.warm);
  EXPECT_EQ(v.cond.cond.corner, "tt");
  EXPECT_DOUBLE_EQ(v.cond.cond.temp_c, 47);
  EXPECT_DOUBLE_EQ(v.cond.cond.vdd, 1.71);
  EXPECT_EQ(v.cond.lib, CellLib::hd);
  EXPECT_EQ(v.cond.library_name, "obtra_sky130_fd_sc_hd__tt_047C_1v71_lod_fine");
  EXPECT_NE(v.cond.sources.find("nom_temperature"), std::string::npos) << v.cond.sources;
  verifyExpectOnly(v, {});
  // The same tables claimed for 25 C 1.8 V everywhere the file states its condition: run there,
  // they miss (a 1.71 V delay is not a 1.8 V one).
  std::string moved = verifyEditedCopy(w.warm, "moved.lib", [](LibGroup& lib) {
    lib.args = {"\"obtra_sky130_fd_sc_hd__tt_025C_1v80_lod_fine\""};
    verifySimpleAttr(lib, "nom_temperature") = "25.0000000000";
    verifySimpleAttr(lib, "nom_voltage") = "1.8000000000";
    verifySimpleAttr(lib, "default_operating_conditions") = "\"tt_025C_1v80\"";
    LibGroup& oc = verifyChild(lib, "operating_conditions");
    oc.args = {"\"tt_025C_1v80\""};
    verifySimpleAttr(oc, "temperature") = "25.0000000000";
    verifySimpleAttr(oc, "voltage") = "1.8000000000";
  });
  VerifyResult mv = verifyInProcess(moved);
  EXPECT_DOUBLE_EQ(mv.cond.cond.temp_c, 25);
  EXPECT_DOUBLE_EQ(mv.cond.cond.vdd, 1.8);
  const GateResult* cr = verifyByInstance(mv).at(verifyInstance(mv, "inv_1", "cell_rise"));
  EXPECT_FALSE(cr->pass) << cr->measured();
  EXPECT_GT(cr->worst, 0.05) << cr->measured();  // the 1.71 V table is slower than a 1.8 V run
}

// A nom_temperature that the rest of the file contradicts is a one-line error; nothing is verifyWritten.
TEST(Verify, WrongNomTemperatureIsAnError) {
  REQUIRE_VERIFY_LIBS(w);
  std::string bad = verifyEditedCopy(w.warm, "t25.lib", [](LibGroup& lib) { verifySimpleAttr(lib, "nom_temperature") = "25.0000000000"; });
  std::string dir = tempDir("verify-cli");
  VerifyCmd r = runVerifyCli("-q verify '" + bad + "'", dir);
  EXPECT_EQ(r.status, 1) << r.err;
  EXPECT_EQ(verifyLines(r.err), 1) << r.err;
  EXPECT_NE(r.err.find("obtra: error: "), std::string::npos) << r.err;
  EXPECT_NE(r.err.find("nom_temperature is 25 C"), std::string::npos) << r.err;
  EXPECT_NE(r.err.find("47 C"), std::string::npos) << r.err;
  EXPECT_FALSE(fileExists(dir + "/out")) << "an error wrote under out/";
  // An override cannot move a stated fact either.
  VerifyCmd o = runVerifyCli("-q verify '" + w.warm + "' --temp 25", dir);
  EXPECT_EQ(o.status, 1);
  EXPECT_NE(o.err.find("--temp 25 disagrees"), std::string::npos) << o.err;
}

TEST(Verify, MissingNomVoltageIsAnError) {
  REQUIRE_VERIFY_LIBS(w);
  std::string bad = verifyEditedCopy(w.clean, "novdd.lib", [](LibGroup& lib) {
    auto& s = lib.simple;
    s.erase(std::remove_if(s.begin(), s.end(), [](auto& kv) { return kv.first == "nom_voltage"; }), s.end());
  });
  std::string dir = tempDir("verify-cli");
  VerifyCmd r = runVerifyCli("-q verify '" + bad + "' --report '" + dir + "/r.md'", dir);
  EXPECT_EQ(r.status, 1) << r.err;
  EXPECT_EQ(verifyLines(r.err), 1) << r.err;
  EXPECT_NE(r.err.find("no nom_voltage"), std::string::npos) << r.err;
  EXPECT_NE(r.err.find(bad), std::string::npos) << r.err;
  EXPECT_FALSE(fileExists(dir + "/r.md"));
}

// Cells of another kit, a cell the kit lacks, and a file that is not Liberty: one line, exit 1.
TEST(Verify, CellsOfAnotherKitOrNoneAreErrors) {
  REQUIRE_VERIFY_LIBS(w);
  std::string dir = tempDir("verify-cli");
  std::string nokit = verifyEditedCopy(w.clean, "nokit.lib", [](LibGroup& lib) {
    lib.args = {"\"nokit__tt_025C_1v80\""};
    verifyChild(lib, "cell").args = {"\"nokit__inv_1\""};
  });
  std::string unknown = verifyEditedCopy(w.clean, "inv_77.lib", [](LibGroup& lib) {
    verifyChild(lib, "cell").args = {"\"sky130_fd_sc_hd__inv_77\""};
  });
  std::string garbled = dir + "/garbled.lib";
  writeFileAtomic(garbled, "library (x) { cell (\"sky130_fd_sc_hd__inv_1\") { area : ");
  for (auto& [file, says] : std::vector<std::pair<std::string, std::string>>{
           {nokit, "cell nokit__inv_1 is not a cell of sky130_fd_sc_hd or sky130_fd_sc_hdll"},
           {unknown, "unknown cell sky130_fd_sc_hd__inv_77"},
           {garbled, "garbled.lib"},
           {dir + "/absent.lib", "no Liberty file"}}) {
    VerifyCmd r = runVerifyCli("-q verify '" + file + "'", dir);
    EXPECT_EQ(r.status, 1) << file << ": " << r.err;
    EXPECT_EQ(verifyLines(r.err), 1) << r.err;
    EXPECT_NE(r.err.find(says), std::string::npos) << r.err;
  }
  EXPECT_FALSE(fileExists(dir + "/out")) << "an error wrote under out/";
  VerifyCmd c = runVerifyCli("-q verify '" + w.clean + "' --cells nand2_1", dir);
  EXPECT_EQ(c.status, 1);
  EXPECT_NE(c.err.find("--cells names nand2_1"), std::string::npos) << c.err;
}

// Pin capacitance: one pin's capacitance doubled fails that kind; rise and fall, and every
// other kind, still pass.
TEST(Verify, DoubledPinCapacitanceFailsItsKind) {
  REQUIRE_VERIFY_LIBS(w);
  std::string cap = verifyEditedCopy(w.clean, "cap_x2.lib", [](LibGroup& lib) {
    std::string& v = verifySimpleAttr(verifyChild(verifyChild(lib, "cell", kVerifyInv), "pin", "A"), "capacitance");
    v = verifyScaled(v, 2);
  });
  VerifyResult v = verifyInProcess(cap);
  verifyExpectOnly(v, {verifyInstance(v, "inv_1", "capacitance")});
  const GateResult* r = verifyByInstance(v).at(verifyInstance(v, "inv_1", "capacitance"));
  EXPECT_NEAR(r->worst, 1.0, 0.01) << r->measured();
  EXPECT_NE(r->where.find("pin A"), std::string::npos) << r->where;
  // rise_capacitance alone, through the binary: exit 1, the miss named on the last line.
  std::string rise = verifyEditedCopy(w.clean, "rise_cap_x2.lib", [](LibGroup& lib) {
    std::string& v = verifySimpleAttr(verifyChild(verifyChild(lib, "cell", kVerifyInv), "pin", "A"), "rise_capacitance");
    v = verifyScaled(v, 2);
  });
  std::string dir = tempDir("verify-cli");
  VerifyCmd c = runVerifyCli("-q verify '" + rise + "' --report '" + dir + "/r.md'", dir);
  EXPECT_EQ(c.status, 1) << c.err;
  EXPECT_NE(c.err.find("inv_1/rise_capacitance"), std::string::npos) << c.err;
  EXPECT_EQ(c.err.find("inv_1/fall_capacitance"), std::string::npos) << c.err;
  EXPECT_TRUE(fileExists(dir + "/r.md"));
}

// Leakage: one state's value tripled fails leakage_power; cell_leakage_power (unchanged) passes.
TEST(Verify, TripledLeakageStateFailsLeakagePower) {
  REQUIRE_VERIFY_LIBS(w);
  std::string leak = verifyEditedCopy(w.clean, "leak_x3.lib", [](LibGroup& lib) {
    LibGroup& lp = verifyChild(verifyChild(lib, "cell", kVerifyInv), "leakage_power");
    verifySimpleAttr(lp, "value") = verifyScaled(verifySimpleAttr(lp, "value"), 3);
  });
  VerifyResult v = verifyInProcess(leak);
  verifyExpectOnly(v, {verifyInstance(v, "inv_1", "leakage_power")});
  const GateResult* r = verifyByInstance(v).at(verifyInstance(v, "inv_1", "leakage_power"));
  EXPECT_NEAR(r->worst, 2.0, 0.01) << r->measured();
  // And the cell's own value tripled fails cell_leakage_power alone.
  std::string cell = verifyEditedCopy(w.clean, "cell_leak_x3.lib", [](LibGroup& lib) {
    std::string& x = verifySimpleAttr(verifyChild(lib, "cell", kVerifyInv), "cell_leakage_power");
    x = verifyScaled(x, 3);
  });
  VerifyResult c = verifyInProcess(cell);
  verifyExpectOnly(c, {verifyInstance(c, "inv_1", "cell_leakage_power")});
}

// Structure: a `when` moved to a state the cell lacks, a timing group under a `when` the kit arc
// does not have: counted by liberty_arcs, each named where the gate says where; no error.
TEST(Verify, StatesAndArcsTheKitCellLacksAreCounted) {
  REQUIRE_VERIFY_LIBS(w);
  std::string moved = verifyEditedCopy(w.clean, "when_moved.lib", [](LibGroup& lib) {
    for (auto& g : verifyChild(lib, "cell", kVerifyInv).groups)
      if (g.type == "leakage_power" && g.attrUnquoted("when") == "A") verifySimpleAttr(g, "when") = "\"A&B\"";
  });
  VerifyResult v = verifyInProcess(moved);
  const std::string id = "liberty_arcs/verify/" + v.cond.library_name + "/inv_1/mismatches";
  verifyExpectOnly(v, {id});
  const GateResult* r = verifyByInstance(v).at(id);
  EXPECT_EQ(r->worst, 2) << r->measured();
  EXPECT_NE(r->where.find("leakage state 'A&B' the kit cell does not have"), std::string::npos) << r->where;
  EXPECT_NE(r->where.find("kit leakage state 'A' missing"), std::string::npos) << r->where;
  // The state still there is still compared.
  EXPECT_EQ(verifyByInstance(v).at(verifyInstance(v, "inv_1", "leakage_power"))->n, 1);

  std::string timed = verifyEditedCopy(w.clean, "timing_when.lib", [](LibGroup& lib) {
    verifyChild(verifyChild(verifyChild(lib, "cell", kVerifyInv), "pin", "Y"), "timing").simple.emplace_back("when", "\"!A\"");
  });
  VerifyResult t = verifyInProcess(timed);
  const GateResult* a = verifyByInstance(t).at(id);
  EXPECT_FALSE(a->pass);
  EXPECT_EQ(a->worst, 2) << a->measured();
  EXPECT_NE(a->where.find("timing group A->Y when !A the kit cell does not have"), std::string::npos) << a->where;
  EXPECT_NE(a->where.find("kit arc A->Y"), std::string::npos) << a->where;
}

// A time unit 1000x off (1ns written as 1ps) puts every index 1000x below the kit's grid: those
// tables are not run at their own index points (0.01 ps ramps would run for hours) and count as
// mismatches; the off-grid points, drawn inside the kit's grid, fail every timing kind.
TEST(Verify, TablesFarOutsideTheKitsGridAreNotRunAndCount) {
  REQUIRE_VERIFY_LIBS(w);
  std::string ps = verifyEditedCopy(w.clean, "time_unit_ps.lib", [](LibGroup& lib) { verifySimpleAttr(lib, "time_unit") = "\"1ps\""; });
  VerifyResult v = verifyInProcess(ps);
  const std::string id = "liberty_arcs/verify/" + v.cond.library_name + "/inv_1/mismatches";
  auto by = verifyByInstance(v);
  const GateResult* a = by.at(id);
  EXPECT_FALSE(a->pass);
  EXPECT_EQ(a->worst, 6) << a->measured();  // 4 timing tables and 2 internal_power tables
  EXPECT_NE(a->where.find("past 10 times the kit's"), std::string::npos) << a->where;
  for (const char* kind : {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}) {
    const GateResult* r = by.at(verifyInstance(v, "inv_1", kind));
    EXPECT_FALSE(r->pass) << kind;
    EXPECT_TRUE(r->message.empty()) << r->message;  // values past the bound, not an unjudged sample
    EXPECT_LT(r->worst, -0.9) << r->measured();      // 1000x too small
  }
  // The capacitance (its unit untouched) is still compared, at the kit grid's points.
  EXPECT_TRUE(by.at(verifyInstance(v, "inv_1", "capacitance"))->pass);
}

// The report: worst (with where) and median per cell and kind, at the default path, and the gate
// table with the last line on stdout.
TEST(Verify, ReportNamesWorstAndMedian) {
  REQUIRE_VERIFY_LIBS(w);
  std::string dir = tempDir("verify-cli");
  std::string gates = dir + "/gates.tsv";
  VerifyCmd r = runVerifyCli("-q --gate-results '" + gates + "' verify '" + w.clean + "'", dir);
  EXPECT_EQ(r.status, 0) << r.err;
  std::string report = dir + "/out/reports/verify_inv_1_25C.md";
  ASSERT_TRUE(fileExists(report)) << r.out;
  std::string md = readFile(report);
  EXPECT_NE(md.find("| cell | kind | n | worst | worst at | median |"), std::string::npos) << md;
  for (auto& k : kVerifyKinds) EXPECT_NE(md.find("| inv_1 | " + k + " |"), std::string::npos) << k;
  EXPECT_NE(md.find("| off-grid worst | on-grid worst | gate |"), std::string::npos) << md;
  EXPECT_NE(md.find("| inv_1 | cell_rise | 188 | "), std::string::npos) << md;  // 6 off-grid, 14 x 13 on-grid
  EXPECT_NE(md.find("A->Y (-) on-grid slew"), std::string::npos) << md;  // a worst with where
  EXPECT_NE(md.find("inv_1: 0 mismatch(es)"), std::string::npos);
  EXPECT_NE(r.out.find("verify: 13 gated figures: 13 passed"), std::string::npos) << r.out;
  ASSERT_TRUE(fileExists(gates));
  std::string g = readFile(gates);
  int direct = 0, arcs = 0;
  for (size_t at = 0; (at = g.find('\n', at)) != std::string::npos; ++at) {
    direct += g.compare(at + 1, 20, "direct_worst/verify/") == 0;
    arcs += g.compare(at + 1, 20, "liberty_arcs/verify/") == 0;
  }
  EXPECT_EQ(direct, 12) << g;
  EXPECT_EQ(arcs, 1) << g;
}

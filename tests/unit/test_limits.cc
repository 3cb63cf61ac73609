// Issue 15: limits that count, a hang guard that is not a result gate, and errors that stay errors.
#include <gtest/gtest.h>

#include <unistd.h>

#include <cstdlib>
#include <filesystem>
#include <string>

#include "kit/pdk.hh"
#include "kit/twins.hh"
#include "liberty/header.hh"
#include "liberty/parser.hh"
#include "spice/runner.hh"
#include "util/fs.hh"

#include "cases.hh"

using namespace obtra;

// Helpers of this file (the unity build puts test files together: names of their own).
namespace limits_test {

// Every path the test writes lies under its own mkdtemp folder.
RunnerOptions options(const std::string& dir) {
  RunnerOptions o;
  o.jobs = 1;
  o.progress = false;
  o.cache_dir = dir + "/cache";
  o.work_dir = dir + "/decks";
  return o;
}

// One deck of points that a fake ngspice answers; the text of each point is only a comment.
Batch fakeBatch(const std::string& label, const std::vector<std::string>& ids, double t_complete) {
  Batch b{label, Deck("t.sp", "{points}"), {}, {}};
  for (auto& id : ids) b.points.push_back({id, "* " + id + "\n", {"tpd"}, 0, t_complete});
  return b;
}

// The RC low-pass of tests/cases with one point per resistor value, run by the real ngspice.
Batch rcBatch(const std::vector<int>& ohms) {
  Batch b{"rc limits", Deck("rc.sp", readFile(cases() + "rc.sp")), {{"cap", "1p"}}, {}};
  Deck point("rc_point.sp", readFile(cases() + "rc_point.sp"));
  for (int r : ohms) {
    std::string id = "r" + std::to_string(r);
    b.points.push_back({id, point.expand({{"id", id}, {"r", std::to_string(r)}}), {"tpd"}});
  }
  return b;
}

const char* const kLiberty = R"(library ("units") {
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    capacitive_load_unit(1.0000000000, "pf");
    slew_lower_threshold_pct_rise : 20.0;
}
)";

std::string withoutLine(const std::string& text, const std::string& attr) {
  size_t at = text.find("    " + attr);
  return text.substr(0, at) + text.substr(text.find('\n', at) + 1);
}

}  // namespace limits_test

// A late abort (at or after t_complete) is forgiven, and only the abort: an operating point that
// failed, or an earlier transient that aborted mid-window, stays the point's error.
TEST(Limits, LateAbortKeepsAnEarlierError) {
  std::string dir = tempDir("limits-late");
  RunnerOptions o = limits_test::options(dir);
  o.ngspice = cases() + "fake_ngspice_earlier_error.sh";
  Runner r(o);
  auto res = r.run(limits_test::fakeBatch("late abort", {"p0", "p1", "p2"}, 1.96e-8));
  ASSERT_EQ(res.size(), 3u);
  EXPECT_FALSE(res[0].ok);
  EXPECT_TRUE(res[0].values.empty());
  EXPECT_NE(res[0].error.find("analysis failed: Warning: Gmin stepping failed"), std::string::npos) << res[0].error;
  EXPECT_FALSE(res[1].ok);
  EXPECT_TRUE(res[1].values.empty());
  EXPECT_NE(res[1].error.find("time = 1.0001e-09"), std::string::npos) << res[1].error;
  // Only the late abort: accepted, with the value.
  ASSERT_TRUE(res[2].ok) << res[2].error;
  EXPECT_DOUBLE_EQ(res[2].values.at("tpd"), 6.522669e-10);
  // The failures are the deck's own: cached as failures, never as values.
  Runner warm(o);
  auto again = warm.run(limits_test::fakeBatch("late abort", {"p0", "p1", "p2"}, 1.96e-8));
  EXPECT_EQ(warm.stats().cache_hits, 3);
  EXPECT_FALSE(again[0].ok);
  EXPECT_FALSE(again[1].ok);
  EXPECT_TRUE(again[2].ok);
}

// The hang guard stops a simulator that hangs; the points its log shows finished keep their
// results (and are cached), only the unfinished ones are errors naming the deck, not cached.
TEST(Limits, HangGuardKeepsFinishedPoints) {
  std::string dir = tempDir("limits-hang");
  RunnerOptions o = limits_test::options(dir);
  o.ngspice = cases() + "fake_ngspice_hang.sh";
  o.hang_guard_base_s = 2;  // the production guard is hours; the fake hangs for 300 s
  o.hang_guard_per_point_s = 0;
  Runner r(o);
  auto res = r.run(limits_test::fakeBatch("hang", {"p0", "p1", "p2"}, 0));
  ASSERT_EQ(res.size(), 3u);
  ASSERT_TRUE(res[0].ok) << res[0].error;
  EXPECT_DOUBLE_EQ(res[0].values.at("tpd"), 6.522669e-10);
  for (int k : {1, 2}) {
    EXPECT_FALSE(res[k].ok);
    EXPECT_TRUE(res[k].values.empty());
    EXPECT_NE(res[k].error.find("hang guard"), std::string::npos) << res[k].error;
    EXPECT_NE(res[k].error.find("point p" + std::to_string(k)), std::string::npos) << res[k].error;
    EXPECT_NE(res[k].error.find("(deck " + o.work_dir + "/"), std::string::npos) << res[k].error;
  }
  EXPECT_NE(res[1].error.find("during this point"), std::string::npos) << res[1].error;
  EXPECT_NE(res[2].error.find("before this point"), std::string::npos) << res[2].error;
  // p0 comes from the cache now; p1 and p2 were not cached and run (and hang) again.
  Runner again(o);
  auto res2 = again.run(limits_test::fakeBatch("hang", {"p0", "p1", "p2"}, 0));
  EXPECT_EQ(again.stats().cache_hits, 1);
  EXPECT_TRUE(res2[0].from_cache);
  EXPECT_FALSE(res2[1].ok);
}

// The step limit is a count in the deck: an analysis it ends is an error naming the limit, never
// the partial run's measure; with the default limit the same points give their values.
TEST(Limits, StepLimitEndsAnAnalysisAsAnError) {
  std::string dir = tempDir("limits-steps");
  RunnerOptions o = limits_test::options(dir);
  o.max_steps = 200;  // the RC transient (1 ps step, 15 ns) takes thousands of points
  auto res = Runner(o).run(limits_test::rcBatch({1000, 2000}));
  for (auto& p : res) {
    EXPECT_FALSE(p.ok);
    EXPECT_TRUE(p.values.empty());
    EXPECT_NE(p.error.find("step limit (200 accepted time points"), std::string::npos) << p.error;
  }
  RunnerOptions d = limits_test::options(dir);  // same cache: the limit is part of the key
  EXPECT_EQ(d.max_steps, 5000000);
  Runner full(d);
  auto ok = full.run(limits_test::rcBatch({1000, 2000}));
  EXPECT_EQ(full.stats().cache_hits, 0);
  for (size_t k = 0; k < ok.size(); ++k) {
    ASSERT_TRUE(ok[k].ok) << ok[k].error;
    EXPECT_NEAR(ok[k].values.at("tpd") / (0.693 * 1e3 * (k + 1) * 1e-12), 1.0, 0.02);
  }
}

// Every ngspice start says -n (no .spiceinit): the version query and the batch run.
TEST(Limits, NgspiceStartsWithoutSpiceinit) {
  std::string dir = tempDir("limits-argv");
  std::string argv_log = dir + "/argv.txt";
  ASSERT_EQ(setenv("OBTRA_FAKE_ARGV_LOG", argv_log.c_str(), 1), 0);
  RunnerOptions o = limits_test::options(dir);
  o.ngspice = cases() + "fake_ngspice_argv.sh";
  auto res = Runner(o).run(limits_test::fakeBatch("argv", {"p0"}, 0));
  unsetenv("OBTRA_FAKE_ARGV_LOG");
  ASSERT_TRUE(res[0].ok) << res[0].error;
  std::string calls = readFile(argv_log);
  int lines = 0;
  size_t at = 0;
  for (size_t end; (end = calls.find('\n', at)) != std::string::npos; at = end + 1, ++lines) {
    std::string line = calls.substr(at, end - at);
    // An option cluster holding n: "-n" or "-bn".
    bool has_n = false;
    size_t w = 0;
    while (w < line.size()) {
      size_t e = line.find(' ', w);
      if (e == std::string::npos) e = line.size();
      std::string word = line.substr(w, e - w);
      if (word.size() > 1 && word[0] == '-' && word[1] != '-' && word.find('n') != std::string::npos) has_n = true;
      w = e + 1;
    }
    EXPECT_TRUE(has_n) << "ngspice started without -n: " << line;
  }
  EXPECT_EQ(lines, 2) << calls;  // -v (the version, part of every key) and the deck
  EXPECT_NE(calls.find("-v"), std::string::npos) << calls;
  EXPECT_NE(calls.find(o.work_dir + "/"), std::string::npos) << calls;
}

// The same with the real ngspice: a .spiceinit in the working folder (which ngspice reads without
// -n, as the check below shows) does not reach the run.
TEST(Limits, RealNgspiceIgnoresSpiceinit) {
  std::string dir = tempDir("limits-spiceinit");
  writeFileAtomic(dir + "/.spiceinit", "* would change every run\n.control\necho OBTRA_SPICEINIT_WAS_READ\n.endc\n");
  writeFileAtomic(dir + "/probe.sp", "probe\nr1 a 0 1k\nv1 a 0 1\n.control\nop\n.endc\n.end\n");
  std::string cwd = std::filesystem::current_path().string();
  ASSERT_EQ(chdir(dir.c_str()), 0);
  // Without -n this ngspice reads the file: the fixture can tell.
  int rc = std::system("ngspice -b probe.sp > probe.log 2>&1");
  RunnerOptions o = limits_test::options(dir);
  o.keep_decks = true;
  std::vector<PointResult> res;
  try {
    res = Runner(o).run(limits_test::rcBatch({1000}));
  } catch (...) {
    ASSERT_EQ(chdir(cwd.c_str()), 0);
    throw;
  }
  ASSERT_EQ(chdir(cwd.c_str()), 0);
  ASSERT_EQ(rc, 0);
  ASSERT_NE(readFile(dir + "/probe.log").find("OBTRA_SPICEINIT_WAS_READ"), std::string::npos);
  ASSERT_EQ(res.size(), 1u);
  ASSERT_TRUE(res[0].ok) << res[0].error;
  int logs = 0;
  for (auto& e : std::filesystem::directory_iterator(o.work_dir))
    if (e.path().extension() == ".log") {
      ++logs;
      EXPECT_EQ(readFile(e.path().string()).find("OBTRA_SPICEINIT_WAS_READ"), std::string::npos) << e.path();
    }
  EXPECT_EQ(logs, 1);
}

// --whole-models keys on the content of the library and every file it includes, not on its path:
// the same files in another folder hit the cache; a changed include misses it.
TEST(Limits, WholeModelKeyIsContentNotPath) {
  std::string dir = tempDir("limits-whole");
  for (std::string copy : {"/a", "/b"}) {
    writeFileAtomic(dir + copy + "/lib.spice", "* test library\n.lib tt\n.include \"inc/r.spice\"\n.endl tt\n");
    writeFileAtomic(dir + copy + "/inc/r.spice", ".param rload=1k\n");
  }
  Deck deck("whole.sp",
            "* whole-library key\n.lib \"{model_lib}\" {corner}\nv1 a 0 pulse(0 1 1n 1p 1p 20n 40n)\n"
            "r1 a b {RLOAD}\nc1 b 0 1p\n.control\n{points}\necho \"OBTRA_END\"\nquit\n.endc\n.end\n");
  auto batch = [&](const std::string& lib) {
    Batch b{"whole", deck, {{"model_lib", lib}, {"corner", "tt"}}, {}};
    b.points.push_back({"p0",
                        "echo \"OBTRA_POINT p0\"\ntran 1p 5n\n"
                        "meas tran tpd trig v(a) val=0.5 rise=1 targ v(b) val=0.5 rise=1\n",
                        {"tpd"}});
    return b;
  };
  RunnerOptions o = limits_test::options(dir);
  o.model_sections = false;
  Runner first(o);
  auto a = first.run(batch(dir + "/a/lib.spice"));
  ASSERT_TRUE(a[0].ok) << a[0].error;
  EXPECT_EQ(first.stats().ngspice_runs, 1);
  Runner moved(o);
  auto b = moved.run(batch(dir + "/b/lib.spice"));
  EXPECT_EQ(moved.stats().ngspice_runs, 0);
  EXPECT_EQ(moved.stats().cache_hits, 1);
  ASSERT_TRUE(b[0].ok) << b[0].error;
  EXPECT_EQ(b[0].values.at("tpd"), a[0].values.at("tpd"));
  // A third copy whose include differs (a fresh folder: the hash is read once per library per process).
  writeFileAtomic(dir + "/c/lib.spice", readFile(dir + "/a/lib.spice"));
  writeFileAtomic(dir + "/c/inc/r.spice", ".param rload=2k\n");
  Runner changed(o);
  auto c = changed.run(batch(dir + "/c/lib.spice"));
  EXPECT_EQ(changed.stats().ngspice_runs, 1);
  ASSERT_TRUE(c[0].ok) << c[0].error;
  EXPECT_NEAR(c[0].values.at("tpd") / a[0].values.at("tpd"), 2.0, 0.05);
}

// A Liberty file without one of its units is an Error naming the file and the attribute; no unit
// has a default.
TEST(Limits, MissingLibertyUnitIsAnError) {
  std::string dir = tempDir("limits-units");
  std::string whole = dir + "/whole.lib";
  writeFileAtomic(whole, limits_test::kLiberty);
  auto lib = ShippedLibrary::load(whole);
  EXPECT_EQ(lib->timeUnit(), 1e-9);
  EXPECT_EQ(lib->capUnit(), 1e-12);
  EXPECT_EQ(lib->voltageUnit(), 1.0);
  for (std::string attr : {"time_unit", "voltage_unit", "capacitive_load_unit"}) {
    std::string path = dir + "/no_" + attr + ".lib";
    writeFileAtomic(path, limits_test::withoutLine(limits_test::kLiberty, attr));
    try {
      ShippedLibrary::load(path);
      ADD_FAILURE() << "no error without " << attr;
    } catch (const Error& e) {
      std::string m = e.what();
      EXPECT_NE(m.find(path), std::string::npos) << m;
      EXPECT_NE(m.find(attr), std::string::npos) << m;
    }
  }
  // The writer's leakage_power_unit and a unit that is not one.
  std::string path = dir + "/no_leak.lib";
  LibGroup g = parseLiberty(limits_test::withoutLine(limits_test::kLiberty, "leakage_power_unit"), path);
  try {
    libertyUnit(g, "leakage_power_unit", "W", path);
    ADD_FAILURE() << "no error without leakage_power_unit";
  } catch (const Error& e) {
    std::string m = e.what();
    EXPECT_NE(m.find(path), std::string::npos) << m;
    EXPECT_NE(m.find("leakage_power_unit"), std::string::npos) << m;
  }
  LibGroup whole_g = parseLiberty(limits_test::kLiberty, whole);
  EXPECT_EQ(libertyUnit(whole_g, "leakage_power_unit", "W", whole), 1e-9);
  EXPECT_THROW(libertyUnit(whole_g, "time_unit", "V", whole), Error);  // "1ns" is no voltage
}

// A kit netlist that cannot be read is a read error naming the file, never "cell absent"; a
// netlist read fine that lacks the cell says absent.
TEST(Limits, NetlistReadErrorIsNotAbsence) {
  std::string dir = tempDir("limits-twins");
  const std::string root = dir + "/nokit";  // a kit that is not there: only its model file is
  writeFileAtomic(root + "/sky130A/libs.tech/combined/sky130.lib.spice", "* not a kit\n");
  Pdk pdk(root);
  try {
    lookupTwin(pdk, "inv_1");
    ADD_FAILURE() << "a netlist that cannot be read gave no error";
  } catch (const Error& e) {
    std::string m = e.what();
    EXPECT_NE(m.find("cannot read"), std::string::npos) << m;
    EXPECT_NE(m.find(pdk.cellNetlist(CellLib::hd)), std::string::npos) << m;
  }
  // Both netlists read, neither holds inv_1: absent, no error.
  writeFileAtomic(pdk.cellNetlist(CellLib::hd), ".subckt sky130_fd_sc_hd__other_1 A Y\n.ends\n");
  writeFileAtomic(pdk.cellNetlist(CellLib::hdll), ".SUBCKT sky130_fd_sc_hdll__other_1 A Y\n.ENDS\n");
  TwinInfo t = lookupTwin(pdk, "inv_1");
  EXPECT_FALSE(t.in_hd);
  EXPECT_FALSE(t.in_hdll);
  // The cell there but unreadable (a device line without its sizes): an error naming the file.
  std::string bad = dir + "/bad";
  writeFileAtomic(bad + "/sky130A/libs.tech/combined/sky130.lib.spice", "* not a kit\n");
  Pdk bad_pdk(bad);
  writeFileAtomic(bad_pdk.cellNetlist(CellLib::hd),
                  ".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\nX0 Y A VGND VNB sky130_fd_pr__nfet_01v8\n.ends\n");
  writeFileAtomic(bad_pdk.cellNetlist(CellLib::hdll), "* empty\n");
  try {
    lookupTwin(bad_pdk, "inv_1");
    ADD_FAILURE() << "a malformed cell gave no error";
  } catch (const Error& e) {
    std::string m = e.what();
    EXPECT_NE(m.find(bad_pdk.cellNetlist(CellLib::hd)), std::string::npos) << m;
  }
}

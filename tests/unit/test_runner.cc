#include <gtest/gtest.h>

#include <cstdlib>
#include <filesystem>
#include <fstream>

#include "spice/runner.hh"
#include "util/fs.hh"

using namespace obtra;
namespace fs = std::filesystem;

#include "cases.hh"

static RunnerOptions testOptions(const std::string& name) {
  RunnerOptions o;
  o.jobs = 2;
  o.progress = false;
  o.cache_dir = tempDir("runner-" + name);  // fresh and empty: the test's own cache
  o.work_dir = o.cache_dir + "/decks";
  return o;
}

static Batch rcBatch() {
  Batch b{"rc", Deck("rc.sp", readFile(cases() + "rc.sp")), {{"cap", "1p"}}, {}};
  Deck point("rc_point.sp", readFile(cases() + "rc_point.sp"));
  for (int k = 0; k < 3; ++k) {
    std::string id = "p" + std::to_string(k);
    b.points.push_back({id, point.expand({{"id", id}, {"r", std::to_string(1000 * (k + 1))}}), {"tpd"}});
  }
  return b;
}

TEST(Runner, BatchedPointsMeasureAndCache) {
  RunnerOptions o = testOptions("rc");
  {
    Runner r(o);
    auto res = r.run(rcBatch());
    ASSERT_EQ(res.size(), 3u);
    for (int k = 0; k < 3; ++k) {
      ASSERT_TRUE(res[k].ok) << res[k].error;
      double rc = 1000.0 * (k + 1) * 1e-12;
      EXPECT_NEAR(res[k].values.at("tpd") / (0.693 * rc), 1.0, 0.02);
    }
    EXPECT_EQ(r.stats().ngspice_runs, 1);  // 3 points share one process
    EXPECT_EQ(r.stats().points_simulated, 3);
  }
  Runner warm(o);
  auto res = warm.run(rcBatch());
  EXPECT_EQ(warm.stats().ngspice_runs, 0);
  EXPECT_EQ(warm.stats().cache_hits, 3);
  EXPECT_TRUE(res[2].from_cache);
}

TEST(Runner, CorruptCacheEntryIsReRun) {
  RunnerOptions o = testOptions("corrupt");
  double first;
  {
    Runner r(o);
    first = r.run(rcBatch())[1].values.at("tpd");
  }
  // Truncate every entry of the cache to half its length.
  for (auto& e : fs::recursive_directory_iterator(o.cache_dir))
    if (e.path().extension() == ".json") {
      std::string t = readFile(e.path().string());
      std::ofstream(e.path(), std::ios::trunc) << t.substr(0, t.size() / 2);
    }
  Runner r(o);
  auto res = r.run(rcBatch());
  EXPECT_EQ(r.stats().corrupt_entries, 3);
  EXPECT_EQ(r.stats().points_simulated, 3);
  EXPECT_DOUBLE_EQ(res[1].values.at("tpd"), first);
}

TEST(Runner, NonConvergedRunIsAnErrorNamingDeckAndPoint) {
  RunnerOptions o = testOptions("nc");
  Runner r(o);
  Batch b{"diodes", Deck("nonconverging.sp", readFile(cases() + "nonconverging.sp")), {{"vstep", "50"}}, {}};
  b.points.push_back({"p0",
                      "echo \"OBTRA_POINT p0\"\ntran 1p 5n 0 1p\n"
                      "meas tran x trig v(a) val=1 rise=1 targ v(b) val=1 rise=1\n",
                      {"x"}});
  auto res = r.run(b);
  ASSERT_EQ(res.size(), 1u);
  EXPECT_FALSE(res[0].ok);
  EXPECT_TRUE(res[0].values.empty());
  EXPECT_NE(res[0].error.find("analysis failed"), std::string::npos) << res[0].error;
  EXPECT_NE(res[0].error.find("point p0"), std::string::npos);
  EXPECT_NE(res[0].error.find(".sp"), std::string::npos);
  EXPECT_THROW(requireAllOk(res), Error);
  // The failed deck is kept for the user to rerun by hand.
  std::string deck = res[0].error.substr(res[0].error.find("deck ") + 5);
  deck = deck.substr(0, deck.find(','));
  EXPECT_TRUE(fileExists(deck)) << deck;
}

TEST(Runner, CrashIsAnErrorAndIsNotCached) {
  RunnerOptions o = testOptions("crash");
  o.ngspice = cases() + "fake_ngspice_crash.sh";
  Runner r(o);
  auto res = r.run(rcBatch());
  for (auto& p : res) {
    EXPECT_FALSE(p.ok);
    EXPECT_NE(p.error.find("ngspice exited with status"), std::string::npos) << p.error;
  }
  Runner again(o);
  again.run(rcBatch());
  EXPECT_EQ(again.stats().cache_hits, 0);
}

// The CLI: bad input gives one line on stderr and leaves existing results as they were. It runs in
// a folder of its own (anything it writes under out/ lands there), with `env` set before it.
static int runCli(const std::string& args, std::string* err, const std::string& env = "") {
  std::string dir = tempDir("cli");
  std::string errf = dir + "/stderr";
  int rc = std::system(
      ("cd '" + dir + "' && " + env + " " + OBTRA_BINARY + " " + args + " >/dev/null 2>'" + errf + "'").c_str());
  *err = readFile(errf);
  return WEXITSTATUS(rc);
}

TEST(Cli, UnknownCellLeavesExistingLibertyIntact) {
  REQUIRE_PDK_ROOT(root);
  std::string out = tempDir("cli-keep") + "/keep.lib";
  writeFileAtomic(out, "library (keep) { }\n");
  std::string err;
  EXPECT_EQ(runCli("-q liberty --cells no_such_cell --out " + out, &err), 1);
  EXPECT_NE(err.find("unknown cell no_such_cell"), std::string::npos) << err;
  EXPECT_EQ(std::count(err.begin(), err.end(), '\n'), 1) << err;
  EXPECT_EQ(readFile(out), "library (keep) { }\n");
}

TEST(Cli, MissingPdkIsOneLine) {
  REQUIRE_PDK_ROOT(root);
  std::string err;
  EXPECT_EQ(runCli("cells --twins", &err), 0) << err;  // the kit at $PDK_ROOT
  EXPECT_EQ(runCli("", &err), 106);                      // CLI11: a subcommand is required
  std::string e2;
  EXPECT_EQ(runCli("cells --twins", &e2, "PDK_ROOT=/nonexistent"), 1);
  EXPECT_NE(e2.find("sky130 models not found"), std::string::npos) << e2;
  EXPECT_EQ(std::count(e2.begin(), e2.end(), '\n'), 1);
}

// An abort after every measure's window is complete is not an error; before it, it is.
TEST(Runner, AbortAfterTheMeasuredWindowOnlyIsAccepted) {
  for (double t_complete : {1.96e-8, 3e-8}) {
    RunnerOptions o = testOptions(t_complete < 2e-8 ? "late" : "early");
    o.ngspice = cases() + "fake_ngspice_late_abort.sh";
    Runner r(o);
    Batch b{"late abort", Deck("t.sp", "{points}"), {}, {}};
    b.points.push_back({"p0", "* p0\n", {"tpd"}, 0, t_complete});
    auto res = r.run(b);
    if (t_complete < 2e-8) {
      EXPECT_TRUE(res[0].ok) << res[0].error;
      EXPECT_DOUBLE_EQ(res[0].values.at("tpd"), 6.522669e-10);
    } else {
      EXPECT_FALSE(res[0].ok);
      EXPECT_NE(res[0].error.find("Timestep too small"), std::string::npos);
    }
  }
}

// A mid-window timestep abort takes the point's finer-step second attempt; its value is the second
// run's, never the aborted run's partial one. Without a second attempt, the abort stays an error.
TEST(Runner, TimestepAbortTakesTheFinerStepAttempt) {
  for (bool with_retry : {true, false}) {
    RunnerOptions o = testOptions(with_retry ? "retry" : "noretry");
    o.ngspice = cases() + "fake_ngspice_step_abort.sh";
    Runner r(o);
    Batch b{"step abort", Deck("t.sp", "{points}"), {}, {}};
    PointSpec p{"p0", "* p0\n", {"tpd"}, 0, 3e-8, {}};
    if (with_retry) p.retry_text = "* p0 finer\n";
    b.points.push_back(p);
    for (int pass = 0; pass < 2; ++pass) {  // the second pass meets the cached failure first
      auto res = r.run(b);
      if (with_retry) {
        ASSERT_TRUE(res[0].ok) << res[0].error;
        EXPECT_TRUE(res[0].retried);
        EXPECT_DOUBLE_EQ(res[0].values.at("tpd"), 6.5e-10);
      } else {
        EXPECT_FALSE(res[0].ok);
        EXPECT_NE(res[0].error.find("Timestep too small"), std::string::npos);
      }
    }
  }
}

// A job list holds every missing batch; its batch files, run one by one, fill the cache so that the
// same run then finishes with 0 ngspice runs and the plain run's values.
TEST(Runner, JobListBatchesFillTheCacheForThePlainRun) {
  RunnerOptions plain_o = testOptions("jl-plain");
  std::vector<PointResult> plain = Runner(plain_o).run(rcBatch());
  RunnerOptions o = testOptions("jl");
  o.job_list = o.cache_dir + "/jobs.txt";
  o.self_exe = "obtra";
  try {
    Runner(o).run(rcBatch());
    FAIL() << "no job list written";
  } catch (const JobListWritten& e) {
    EXPECT_EQ(e.batches, 1);
    EXPECT_EQ(e.points, 3);
  }
  std::string list = readFile(o.job_list);
  ASSERT_EQ(std::count(list.begin(), list.end(), '\n'), 1) << list;
  ASSERT_EQ(list.rfind("obtra -q run-batch ", 0), 0u) << list;
  std::string batch = list.substr(std::string("obtra -q run-batch ").size());
  batch.pop_back();
  RunnerOptions worker_o = o;
  worker_o.job_list.clear();
  worker_o.cache_dir.clear();  // the batch file names the cache
  EXPECT_EQ(Runner(worker_o).runBatchFile(batch), 0);
  RunnerOptions again = o;
  again.job_list.clear();
  Runner warm(again);
  auto res = warm.run(rcBatch());
  EXPECT_EQ(warm.stats().ngspice_runs, 0);
  ASSERT_EQ(res.size(), plain.size());
  for (size_t k = 0; k < res.size(); ++k) EXPECT_EQ(res[k].values, plain[k].values);
  // Nothing missing: the list run finishes, as a plain one would.
  Runner done(o);
  EXPECT_EQ(done.run(rcBatch()).size(), 3u);
}

TEST(Runner, BatchFileFromAnotherSimulatorOrNotABatchIsAnError) {
  RunnerOptions o = testOptions("jl-bad");
  std::string path = o.cache_dir + "/b.json";
  writeFileAtomic(path, "{\"format\": \"obtra-batch-1\", \"ngspice_version\": \"ngspice-0\", \"cache_dir\": \"x\"}");
  Runner r(o);
  try {
    r.runBatchFile(path);
    FAIL() << "no error";
  } catch (const Error& e) {
    EXPECT_NE(std::string(e.what()).find("planned for ngspice-0"), std::string::npos) << e.what();
  }
  writeFileAtomic(path, "not json");
  EXPECT_THROW(r.runBatchFile(path), Error);
}

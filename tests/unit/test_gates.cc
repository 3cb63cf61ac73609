// Every declared gate fails just past its bound, on each side it bounds and for each kind of value
// it gates, and passes just inside; a NaN or an empty sample never passes; the not-yet-met list
// stays true.
#include <gtest/gtest.h>

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <sys/wait.h>
#include <limits>
#include <set>

#include "cases.hh"
#include "gates.hh"
#include "report/gate.hh"
#include "util/fs.hh"

using namespace obtra;

namespace {

// A sample of one kind whose gated statistic is x: relative errors as (ours, ref) pairs, as the
// check builds them; other units as plain values. For median gates the sample also holds values
// that would decide a worst-case gate the other way (two beyond on the far side of the bound, two
// at 0), so a median read as a maximum (or a minimum) is caught; worst gates get zeros beside x.
std::vector<GateValue> sampleWith(const Gate& g, double x) {
  std::vector<double> v;
  if (g.stat == GateStat::median) {
    double far = (std::fabs(x) + 1) * 10;
    v = {x, x, x, x >= 0 ? far : -far, 0};  // median |x|; max far beyond, min 0
  } else {
    v = {0, x, x * 0.5};  // worst |x|; median |x| / 2
  }
  std::vector<GateValue> out;
  for (double y : v) {
    if (g.unit == "relative") {
      ErrorSample e{1e-12 * (1 + y), 1e-12, ""};
      out.push_back({e.rel(), "point"});
    } else {
      out.push_back({y, "point"});
    }
  }
  return out;
}

struct Case {
  std::string gate, kind, what;
  double x;
  bool must_pass;
};

// The cases of one gate: just past and just inside, on each side it bounds.
std::vector<Case> casesOf(const Gate& g) {
  double r = g.resolution(), b = g.bound;
  double inside = std::max(b - r, 0.0);
  std::vector<Case> c;
  for (auto& k : g.kinds) {
    switch (g.side) {
      case GateSide::both:
        c.push_back({g.id, k, "+ just past", b + r, false});
        c.push_back({g.id, k, "- just past", -(b + r), false});
        c.push_back({g.id, k, "+ just inside", inside, true});
        c.push_back({g.id, k, "- just inside", -inside, true});
        break;
      case GateSide::upper:
        c.push_back({g.id, k, "+ just past", b + r, false});
        c.push_back({g.id, k, "+ just inside", inside, true});
        break;
    }
  }
  return c;
}

}  // namespace

TEST(Gates, DeclarationsAreComplete) {
  const auto& gates = declaredGates();
  ASSERT_FALSE(gates.empty());
  for (auto& g : gates) {
    EXPECT_FALSE(g.measures.empty()) << g.id;
    EXPECT_FALSE(g.source.empty()) << g.id;
    EXPECT_FALSE(g.kinds.empty()) << g.id;
    EXPECT_TRUE(std::isfinite(g.bound) && g.bound >= 0) << g.id;
  }
  // The mission's bounds, as the gates declare them.
  EXPECT_EQ(gate("direct_worst").bound, 0.05);
  EXPECT_EQ(gate("device_law").bound, 0.05);
  EXPECT_EQ(gate("ring_model").bound, 0.05);
  EXPECT_EQ(gate("nleak_model").bound, 0.05);
  EXPECT_EQ(gate("shipped_median").bound, 0.25);
  EXPECT_EQ(gate("extracted_median").bound, 0.10);
  EXPECT_EQ(gate("path_delay").bound, 0.10);
  EXPECT_EQ(gate("tsense").bound, 1.0);
}

// The cases just past and just inside every bound, each through evaluatePerKind as the check
// evaluates them: the kind under test carries the case, every other kind a value well inside.
TEST(Gates, JustPastEveryBoundFailsAndJustInsidePasses) {
  int cases = 0, sides = 0, kinds = 0;
  for (auto& g : declaredGates()) {
    kinds += static_cast<int>(g.kinds.size());
    sides += g.side == GateSide::both ? 2 : 1;
    for (auto& c : casesOf(g)) {
      std::map<std::string, std::vector<GateValue>> by_kind;
      for (auto& k : g.kinds) by_kind[k] = sampleWith(g, 0);
      by_kind[c.kind] = sampleWith(g, c.x);
      auto results = evaluatePerKind(g, "test/" + g.id, "{kind}", by_kind);
      ASSERT_EQ(results.size(), g.kinds.size());
      for (auto& r : results) {
        if (r.instance == g.id + "/test/" + g.id + "/" + c.kind)
          EXPECT_EQ(r.pass, c.must_pass) << g.id << " " << c.kind << " " << c.what << ": x = " << c.x << ", "
                                         << r.measured();
        else
          EXPECT_TRUE(r.pass) << g.id << " " << r.instance << " passes beside a case on " << c.kind;
      }
      ++cases;
    }
  }
  std::printf("gates: %zu, sides: %d, kinds of value: %d, cases just past/inside: %d\n", declaredGates().size(), sides,
              kinds, cases);
  EXPECT_GT(cases, 0);
}

// Named cases from the issue, read as a user would: 5.1 % fails and 4.9 % passes on the direct
// gate; 25.1 % and 10.1 % fail the shipped and extracted medians; 1.01 C fails tsense.
TEST(Gates, NamedCasesFromTheIssue) {
  auto rel = [](double x) { return std::vector<ErrorSample>{{1 + x, 1.0, "p"}}; };
  for (auto& k : gate("direct_worst").kinds) {
    EXPECT_FALSE(evaluate(gate("direct_worst"), k, k, rel(0.051)).pass) << k;
    EXPECT_FALSE(evaluate(gate("direct_worst"), k, k, rel(-0.051)).pass) << k;
    EXPECT_TRUE(evaluate(gate("direct_worst"), k, k, rel(0.049)).pass) << k;
    EXPECT_TRUE(evaluate(gate("direct_worst"), k, k, rel(-0.049)).pass) << k;
  }
  EXPECT_FALSE(evaluate(gate("shipped_median"), "s", "s", rel(0.251)).pass);
  EXPECT_TRUE(evaluate(gate("shipped_median"), "s", "s", rel(-0.249)).pass);
  EXPECT_FALSE(evaluate(gate("extracted_median"), "e", "e", rel(-0.101)).pass);
  EXPECT_TRUE(evaluate(gate("extracted_median"), "e", "e", rel(0.099)).pass);
  EXPECT_FALSE(evaluateOne(gate("tsense"), "t", "t", 1.01).pass);
  EXPECT_FALSE(evaluateOne(gate("tsense"), "t", "t", -1.01).pass);
  EXPECT_TRUE(evaluateOne(gate("tsense"), "t", "t", 0.99).pass);
  EXPECT_FALSE(evaluate(gate("device_law"), "d", "d", rel(0.051)).pass);
  EXPECT_FALSE(evaluate(gate("ring_model"), "r", "r", rel(-0.051)).pass);
  EXPECT_FALSE(evaluate(gate("path_delay"), "p", "p", rel(0.101)).pass);
  EXPECT_FALSE(evaluateOne(gate("tool_exit"), "x", "x", -1).pass);  // killed by a signal
  EXPECT_FALSE(evaluateOne(gate("tool_messages"), "w", "w", 1).pass);
  EXPECT_TRUE(evaluateOne(gate("tool_messages"), "w", "w", 0).pass);
  // obtra verify: one pin, arc or state the kit cell lacks fails, named where; none passes.
  GateResult one = evaluateOne(gate("liberty_arcs"), "a", "a", 1, "leakage state 'A&B' the kit cell does not have");
  EXPECT_FALSE(one.pass);
  EXPECT_NE(one.measured().find("A&B"), std::string::npos) << one.measured();
  EXPECT_TRUE(evaluateOne(gate("liberty_arcs"), "a", "a", 0).pass);
}

TEST(Gates, NaNInfinityAndEmptySamplesFailNamingTheGate) {
  constexpr double nan = std::numeric_limits<double>::quiet_NaN();
  for (auto& g : declaredGates()) {
    GateResult empty = evaluate(g, "test/empty", "empty", std::vector<GateValue>{});
    EXPECT_FALSE(empty.pass) << g.id;
    EXPECT_NE(empty.measured().find(g.id), std::string::npos) << empty.measured();
    EXPECT_NE(empty.measured().find("empty"), std::string::npos) << empty.measured();
    for (double bad : {nan, std::numeric_limits<double>::infinity()}) {
      // The bad value beside good ones, on the side that would pass.
      double good = 0;
      GateResult r = evaluate(g, "test/nan", "nan", std::vector<GateValue>{{good, "a"}, {bad, "the bad point"}, {good, "b"}});
      EXPECT_FALSE(r.pass) << g.id << " " << bad;
      EXPECT_NE(r.measured().find(g.id), std::string::npos) << r.measured();
      EXPECT_NE(r.measured().find("the bad point"), std::string::npos) << r.measured();
    }
  }
  // A reference of 0 gives an infinite or NaN relative error: never a pass.
  EXPECT_FALSE(evaluate(gate("direct_worst"), "z", "z", std::vector<ErrorSample>{{1, 0, "ref 0"}}).pass);
  EXPECT_FALSE(evaluate(gate("direct_worst"), "z", "z", std::vector<ErrorSample>{{0, 0, "0/0"}}).pass);
  // A kind the check never measured is an empty sample.
  auto r = evaluatePerKind(gate("direct_worst"), "p", "{kind}", {{"cell_rise", {{0.01, "x"}}}}, {"cell_rise", "cell_fall"});
  EXPECT_TRUE(r.at(0).pass);
  EXPECT_FALSE(r.at(1).pass);
  EXPECT_THROW(evaluatePerKind(gate("direct_worst"), "p", "{kind}", {}, {"nokind"}), Error);
}

TEST(Gates, SummarizeNeverTurnsNothingIntoZero) {
  EXPECT_TRUE(std::isnan(summarize({}).worst_abs));
  EXPECT_TRUE(std::isnan(summarize({}).median_abs));
  ErrorStats s = summarize({{1.01, 1, "a"}, {std::numeric_limits<double>::quiet_NaN(), 1, "b"}, {1.02, 1, "c"}});
  EXPECT_TRUE(std::isnan(s.worst_abs));
  EXPECT_EQ(s.worst_where, "b");
  EXPECT_FALSE(s.worst_abs <= 0.05);
}

TEST(Gates, ReconcileKeepsTheListTrue) {
  const Gate& g = gate("direct_worst");
  std::vector<GateResult> results = {evaluateOne(g, "a", "a", 0.01), evaluateOne(g, "b", "b", 0.2),
                                     evaluateOne(g, "c", "c", 0.2), evaluateOne(g, "d", "d", 0.01)};
  std::vector<NotYetMet> list = {{"c", "c", "<= 5 %", "worst +20 %", kCheckRun, "reason"},
                                 {"d", "d", "<= 5 %", "worst +20 %", kCheckRun, "reason"},
                                 {"e", "e", "<= 5 %", "worst +20 %", kCheckRun, "reason"},
                                 {"f", "f", "<= 5 %", "worst +20 %", "obtra compare --process ss", "reason"},
                                 {"g", "g", "<= 5 %", "not built", "not built", "reason"}};
  Reconciled rc = reconcile(results, list);
  EXPECT_EQ(rc.verdicts[0], Verdict::pass);
  EXPECT_EQ(rc.verdicts[1], Verdict::fail);               // failing, not listed
  EXPECT_EQ(rc.verdicts[2], Verdict::not_yet_met);        // failing, listed
  EXPECT_EQ(rc.verdicts[3], Verdict::listed_but_passes);  // listed, passes: remove it
  ASSERT_EQ(rc.unmeasured.size(), 1u);                    // listed for this run, not measured
  EXPECT_EQ(rc.unmeasured[0]->id, "e");                   // f (another run) and g (not built) are not
  EXPECT_EQ(rc.failures(), 3);
  std::string table = notYetMetTable(results, list);
  EXPECT_NE(table.find("passes: remove the row"), std::string::npos);
  EXPECT_NE(table.find("not measured by this run"), std::string::npos);
  EXPECT_NE(table.find("| not built |"), std::string::npos);
  // Measured by its own run, the row of another run is judged like any other.
  Reconciled other = reconcile({evaluateOne(g, "e", "e", 0.2)}, list, "obtra compare --process ss");
  EXPECT_EQ(other.verdicts[0], Verdict::not_yet_met);
  ASSERT_EQ(other.unmeasured.size(), 1u);
  EXPECT_EQ(other.unmeasured[0]->id, "f");
}

// A listed miss may move but not grow without limit: past its recorded value by more than the
// gate's bound it fails, on either sign, and just inside it stays listed.
TEST(Gates, AListedMissCannotGrowWithoutLimit) {
  const Gate& g = gate("direct_worst");  // worst, within 5 %
  std::vector<NotYetMet> list = {{"c", "c", g.boundText(), "worst -20.1 % at x, median 3 %", kCheckRun, "reason"}};
  EXPECT_NEAR(list[0].recorded(g), -0.201, 1e-12);
  for (double v : {0.250, -0.250, 0.2505 - 0.001, -0.2505 + 0.001}) {
    Reconciled rc = reconcile({evaluateOne(g, "c", "c", v)}, list);
    EXPECT_EQ(rc.verdicts[0], Verdict::not_yet_met) << v;
  }
  for (double v : {0.252, -0.252, 1e70, -1e70}) {
    Reconciled rc = reconcile({evaluateOne(g, "c", "c", v)}, list);
    EXPECT_EQ(rc.verdicts[0], Verdict::listed_grew) << v;
    EXPECT_EQ(rc.failures(), 1) << v;
  }
  // A median gate reads the recorded median, not the worst.
  const Gate& m = gate("extracted_median");
  NotYetMet row{"m", "m", m.boundText(), "median 12.48 %, worst +22.3 % at x", kCheckRun, "reason"};
  EXPECT_NEAR(row.recorded(m), 0.1248, 1e-12);
  NotYetMet swapped{"m", "m", m.boundText(), "worst +22.3 % at x", kCheckRun, "reason"};
  EXPECT_THROW(swapped.recorded(m), Error);
}

TEST(Gates, MalformedDeclarationsAndListsAreErrors) {
  const std::string head = "id\tmeasures\tunit\tstatistic\tside\tbound\tkinds\tsource\n";
  EXPECT_NO_THROW(parseGates(head + "g\tm\trelative\tworst\tboth\t0.05\tk\ts\n", "t"));
  EXPECT_THROW(parseGates(head + "g\tm\trelative\tworst\tsideways\t0.05\tk\ts\n", "t"), Error);
  EXPECT_THROW(parseGates(head + "g\tm\trelative\tmax\tboth\t0.05\tk\ts\n", "t"), Error);
  EXPECT_THROW(parseGates(head + "g\tm\trelative\tworst\tboth\tnan\tk\ts\n", "t"), Error);
  EXPECT_THROW(parseGates(head + "g\tm\trelative\tworst\tboth\t-1\tk\ts\n", "t"), Error);
  EXPECT_THROW(parseGates(head + "g\tm\tpercent\tworst\tboth\t5\tk\ts\n", "t"), Error);
  EXPECT_THROW(parseGates(head + "g\tm\trelative\tworst\tboth\t0.05\t\ts\n", "t"), Error);
  EXPECT_THROW(parseGates(head + "g\tm\trelative\tworst\tboth\t0.05\tk\ts\ng\tm\trelative\tworst\tboth\t0.05\tk\ts\n", "t"),
               Error);
  EXPECT_THROW(parseGates("g\tm\trelative\tworst\tboth\t0.05\tk\ts\n", "t"), Error);
  const std::string lhead = "id\tfigure\tbound\tmeasured\tby\treason\n";
  const std::string row = "ring_model/a\tf\tb\tworst -6 %\tobtra check\tr\n";
  EXPECT_NO_THROW(parseNotYetMet(lhead + row, "t"));
  EXPECT_NO_THROW(parseNotYetMet(lhead + "p_leak/ring\tf\tb\tnot built\tnot built\tr\n", "t"));
  EXPECT_THROW(parseNotYetMet(lhead + "ring_model/a\tf\tb\tworst -6 %\tobtra check\t\n", "t"), Error);  // no reason
  EXPECT_THROW(parseNotYetMet(lhead + "ring_model/a\tf\tb\tworst -6 %\t\tr\n", "t"), Error);          // no run
  EXPECT_THROW(parseNotYetMet(lhead + row + row, "t"), Error);                                          // repeated
  EXPECT_THROW(parseNotYetMet(lhead + "ring_model/a\tf\tb\tworst -6 %\tr\n", "t"), Error);              // 5 fields
  EXPECT_THROW(parseNotYetMet(lhead + "nogate/a\tf\tb\tworst -6 %\tobtra check\tr\n", "t"), Error);   // no such gate
  EXPECT_THROW(parseNotYetMet(lhead + "ring_model/a\tf\tb\tbad\tobtra check\tr\n", "t"), Error);      // no value
  EXPECT_THROW(parseNotYetMet(lhead + "ring_model/a\tf\tb\tworst x %\tobtra check\tr\n", "t"), Error);
  EXPECT_THROW(parseNotYetMet(lhead + "ring_model/a\tf\tb\tnot built\tobtra check\tr\n", "t"), Error);
  EXPECT_THROW(parseNotYetMet(lhead + "ring_model/a\tf\tb\tworst -6 %\tnot built\tr\n", "t"), Error);
  EXPECT_THROW(parseNotYetMet("id\tfigure\tbound\tmeasured\treason\n" + row, "t"), Error);  // old header
  // A row a test script measures (a planted fault that survives) names no declared gate; it still
  // records what was measured.
  auto fault = parseNotYetMet(lhead + "fault/x\tf\tcaught\tsurvived: worst 1 %\ttests/faults/run_fixed.sh\tr\n", "t");
  ASSERT_EQ(fault.size(), 1u);
  EXPECT_TRUE(fault[0].byScript());
  EXPECT_THROW(parseNotYetMet(lhead + "fault/x\tf\tcaught\t\ttests/faults/run_fixed.sh\tr\n", "t"), Error);
  EXPECT_THROW(parseNotYetMet(lhead + "fault/x\tf\tcaught\tsurvived\tobtra check\tr\n", "t"), Error);  // no such gate
}

// Each row of the list names a declared gate by its id's first part, states that gate's bound,
// and points to a report.
TEST(Gates, NotYetMetRowsNameDeclaredGates) {
  for (auto& n : loadNotYetMet(notYetMetPath())) {
    EXPECT_NE(n.reason.find("docs/"), std::string::npos) << n.id << ": the reason points to no report";
    if (n.notBuilt()) continue;  // a mission item with no code: no gate has measured it
    if (n.byScript()) {          // a test script's own figure (a planted fault that survives)
      EXPECT_FALSE(n.measured.empty()) << n.id;
      continue;
    }
    std::string gid = n.id.substr(0, n.id.find('/'));
    const Gate* g = nullptr;
    for (auto& d : declaredGates())
      if (d.id == gid) g = &d;
    ASSERT_NE(g, nullptr) << n.id << " names no declared gate";
    EXPECT_EQ(n.bound, g->boundText()) << n.id;
    EXPECT_FALSE(n.measured.empty()) << n.id;
    // A recorded value, or the plain reason its run stops before one.
    EXPECT_TRUE(std::isfinite(n.recorded(*g)) || n.measured.rfind("no value: ", 0) == 0) << n.id;
  }
}

// No release while the list holds a row: obtra --version says so.
TEST(Gates, VersionSaysDevelopmentWhileTheListHoldsRows) {
  size_t rows = loadNotYetMet(notYetMetPath()).size();
  FILE* p = popen((std::string(OBTRA_BINARY) + " --version").c_str(), "r");
  ASSERT_NE(p, nullptr);
  std::string out;
  char buf[512];
  while (fgets(buf, sizeof buf, p)) out += buf;
  EXPECT_EQ(pclose(p), 0);
  if (rows)
    EXPECT_NE(out.find("development"), std::string::npos) << out;
  else
    EXPECT_NE(out.find("release"), std::string::npos) << out;
  EXPECT_NE(out.find(std::to_string(rows)), std::string::npos) << out;
}

// The release script refuses while the list holds a row.
TEST(Gates, ReleaseIsRefusedWhileTheListHoldsRows) {
  size_t rows = loadNotYetMet(notYetMetPath()).size();
  std::string cmd = "sh '" + std::string(OBTRA_SOURCE_DIR) + "/scripts/release.sh' --dry-run >/dev/null 2>&1";
  int st = std::system(cmd.c_str());
  ASSERT_TRUE(WIFEXITED(st));
  EXPECT_EQ(WEXITSTATUS(st), rows ? 1 : 0);
}

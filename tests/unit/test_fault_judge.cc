// The verdict on a planted fault (tests/faults/judge.hh): caught only by a gate failing past its
// bound in a run that ended by its gates; never by a crash, a missing or garbled results file, an
// unjudged sample, or a value inside the bound.
#include <gtest/gtest.h>

#include <cmath>
#include <string>

#include "../faults/judge.hh"

using namespace obtra::faults;

namespace {

const std::string kHead =
    "# obtra gate results: verify\n"
    "instance\tgate\tverdict\tvalue\tworst\tmedian_abs\tbound\tside\tn\twhere\tmessage\n";

std::string row(const std::string& instance, const std::string& verdict, double worst, double bound = 0.05,
                const std::string& side = "both", const std::string& message = "") {
  return instance + "\tdirect_worst\t" + verdict + "\t" + std::to_string(worst) + "\t" + std::to_string(worst) +
         "\t0.01\t" + std::to_string(bound) + "\t" + side + "\t6\tslew 20 ps, load 2 fF\t" + message + "\n";
}

// Three instances; the one under test carries the case, the others pass.
std::string three(const std::string& middle) {
  return kHead + row("a/cell_rise", "pass", 0.01) + middle + row("c/cell_fall", "pass", -0.02);
}

}  // namespace

TEST(FaultJudge, CaughtOnlyPastTheBoundOnEitherSide) {
  for (double w : {0.051, -0.051, 0.5, -3.0})
    EXPECT_EQ(judge(three(row("b/x", "fail", w)), true, 1, "b/x").outcome, Outcome::caught) << w;
  // Just inside the bound on each side: not caught, even with a fail verdict written beside it.
  for (double w : {0.049, -0.049, 0.0})
    EXPECT_EQ(judge(three(row("b/x", "fail", w)), true, 1, "b/x").outcome, Outcome::survived) << w;
  // A count gate (side upper): past means above.
  EXPECT_EQ(judge(three(row("b/x", "fail", 1, 0, "upper")), true, 1, "b/x").outcome, Outcome::caught);
  EXPECT_EQ(judge(three(row("b/x", "fail", -1, 0, "upper")), true, 1, "b/x").outcome, Outcome::survived);
}

TEST(FaultJudge, TheNamedInstanceMustBeTheOneThatFails) {
  // Another instance fails, the named one passes: survived for the fixed list, caught for --any.
  std::string other = kHead + row("a/cell_rise", "fail", 0.2) + row("b/x", "pass", 0.01);
  EXPECT_EQ(judge(other, true, 1, "b/x").outcome, Outcome::survived);
  EXPECT_EQ(judge(other, true, 1, "").outcome, Outcome::caught);
  EXPECT_NE(judge(other, true, 1, "").line.find("a/cell_rise"), std::string::npos);
  // The named instance absent from the run.
  EXPECT_EQ(judge(three(row("b/x", "fail", 0.2)), true, 1, "b/y").outcome, Outcome::survived);
  // Every instance passing: nothing caught.
  EXPECT_EQ(judge(three(row("b/x", "pass", 0.01)), true, 0, "").outcome, Outcome::survived);
}

// Any instance: the one most past its bound is named, whichever order the rows come in; a survivor
// names the one nearest its bound.
TEST(FaultJudge, AnyInstanceNamesTheMostPastInEitherOrder) {
  std::string big = row("big/x", "fail", -0.9), small = row("small/x", "fail", 0.06);
  for (auto& text : {kHead + big + small, kHead + small + big}) {
    Judgement j = judge(text, true, 1, "");
    EXPECT_EQ(j.outcome, Outcome::caught);
    EXPECT_NE(j.line.find("big/x"), std::string::npos) << j.line;
    EXPECT_NE(j.line.find("2 instances"), std::string::npos) << j.line;
  }
  std::string near = row("near/x", "pass", 0.045), far = row("far/x", "pass", -0.01);
  for (auto& text : {kHead + near + far, kHead + far + near}) {
    Judgement j = judge(text, true, 0, "");
    EXPECT_EQ(j.outcome, Outcome::survived);
    EXPECT_NE(j.line.find("nearest: near/x"), std::string::npos) << j.line;
  }
  // Exit 1 with nothing past a bound, or an unjudged sample and no catch: not judged.
  EXPECT_EQ(judge(three(row("b/x", "pass", 0.01)), true, 1, "").outcome, Outcome::not_judged);
  EXPECT_EQ(judge(three(row("b/x", "fail", 0.2, 0.05, "both", "empty sample")), true, 1, "").outcome, Outcome::not_judged);
  EXPECT_EQ(judge(kHead, true, 1, "").outcome, Outcome::not_judged);  // no row at all
}

TEST(FaultJudge, AListedMissOrAnUnjudgedSampleIsNoCatch) {
  EXPECT_EQ(judge(three(row("b/x", "not_yet_met", 0.2)), true, 1, "b/x").outcome, Outcome::survived);
  EXPECT_EQ(judge(three(row("b/x", "listed_grew", 0.2)), true, 1, "b/x").outcome, Outcome::caught);
  EXPECT_EQ(judge(three(row("b/x", "fail", 0.2, 0.05, "both", "a NaN in the sample")), true, 1, "b/x").outcome,
            Outcome::survived);
  EXPECT_EQ(judge(kHead + "b/x\tdirect_worst\tfail\tnan\tnan\tnan\t0.05\tboth\t0\t\t\n", true, 1, "b/x").outcome,
            Outcome::survived);
}

TEST(FaultJudge, ACrashAMissingOrGarbledFileIsNeverACatch) {
  std::string caught = three(row("b/x", "fail", 0.2));
  ASSERT_EQ(judge(caught, true, 1, "b/x").outcome, Outcome::caught);
  for (int status : {0, 2, 124, 134, 139, -1})
    EXPECT_EQ(judge(caught, true, status, "b/x").outcome, Outcome::not_judged) << status;
  // A run that passed everything and exited 0: the fault survived.
  EXPECT_EQ(judge(three(row("b/x", "pass", 0.01)), true, 0, "b/x").outcome, Outcome::survived);
  EXPECT_EQ(judge(three(row("b/x", "not_yet_met", 0.2)), true, 0, "b/x").outcome, Outcome::survived);
  EXPECT_EQ(judge("", false, 0, "b/x").outcome, Outcome::not_judged);
  EXPECT_EQ(judge("", false, 1, "b/x").outcome, Outcome::not_judged);
  EXPECT_EQ(judge("", true, 1, "b/x").outcome, Outcome::not_judged);
  // Header garbled, a field missing, a side or a bound unreadable.
  std::string bad_head = caught;
  bad_head.replace(bad_head.find("verdict"), 7, "verdicts");
  EXPECT_EQ(judge(bad_head, true, 1, "b/x").outcome, Outcome::not_judged);
  std::string short_row = kHead + "b/x\tdirect_worst\tfail\t0.2\t0.2\n";
  EXPECT_EQ(judge(short_row, true, 1, "b/x").outcome, Outcome::not_judged);
  EXPECT_EQ(judge(three(row("b/x", "fail", 0.2, 0.05, "lower")), true, 1, "b/x").outcome, Outcome::not_judged);
  std::string bad_bound = kHead + "b/x\tdirect_worst\tfail\t0.2\t0.2\t0.1\tfive\tboth\t6\tw\t\n";
  EXPECT_EQ(judge(bad_bound, true, 1, "b/x").outcome, Outcome::not_judged);
}

// A median gate: the statistic judged is the median (value), not the worst beside it.
TEST(FaultJudge, AMedianGateIsJudgedOnItsMedian) {
  auto med = [](const std::string& verdict, double median, double worst) {
    return kHead + "m/x\tshipped_median\t" + verdict + "\t" + std::to_string(median) + "\t" + std::to_string(worst) +
           "\t" + std::to_string(std::abs(median)) + "\t0.25\tboth\t49\tw\t\n";
  };
  EXPECT_EQ(judgeClean(med("pass", 0.03, -0.87), true, 0, "m/x").outcome, Outcome::survived);  // clean passes
  EXPECT_EQ(judge(med("fail", 0.70, -0.87), true, 1, "m/x").outcome, Outcome::caught);
  EXPECT_EQ(judge(med("fail", -0.251, 0.1), true, 1, "m/x").outcome, Outcome::caught);
  EXPECT_EQ(judge(med("fail", 0.249, 0.9), true, 1, "m/x").outcome, Outcome::survived);  // worst past, median inside
}

TEST(FaultJudge, TheCleanRunMustPassTheSameInstance) {
  EXPECT_EQ(judgeClean(three(row("b/x", "pass", 0.01)), true, 0, "b/x").outcome, Outcome::survived);
  EXPECT_EQ(judgeClean(three(row("b/x", "pass", 0.01)), true, 1, "b/x").outcome, Outcome::not_judged);
  EXPECT_EQ(judgeClean(three(row("b/x", "fail", 0.2)), true, 0, "b/x").outcome, Outcome::not_judged);
  EXPECT_EQ(judgeClean(three(row("b/x", "not_yet_met", 0.2)), true, 0, "b/x").outcome, Outcome::not_judged);
  EXPECT_EQ(judgeClean(three(row("b/x", "pass", 0.01)), true, 0, "b/y").outcome, Outcome::not_judged);
  EXPECT_EQ(judgeClean("", false, 0, "b/x").outcome, Outcome::not_judged);
}

// The step study's changes and its gate (src/charz/step_study.hh), on synthetic points: how each
// kind is measured (the 5 ps floor of a time, an edge's energy as a share of the cycle's), the
// worst over unequal changes in both orders, one planted item past the bound among passing ones on
// each side and for each kind and run, leakage judged at a tenth of reltol only, and an empty or
// garbled sample never passing.
#include <gtest/gtest.h>

#include <cmath>
#include <limits>

#include "charz/step_study.hh"

using namespace obtra;

namespace {

ArcPoint basePoint() {
  ArcPoint p;
  p.cell_rise = 40e-12, p.cell_fall = 30e-12, p.rise_transition = 50e-12, p.fall_transition = 45e-12;
  p.cap_rise = 2e-15, p.cap_fall = 1.8e-15;
  p.rise_power = 3e-15, p.fall_power = 1e-15;  // 4 fJ per output cycle
  return p;
}

const GateValue& find(const std::vector<GateValue>& v, const std::string& tail) {
  for (auto& g : v)
    if (g.where.size() >= tail.size() && g.where.compare(g.where.size() - tail.size(), tail.size(), tail) == 0) return g;
  throw Error("no change named " + tail);
}

// A study whose every kind holds `n` changes of `ok`, with `bad` in place of the k-th change of
// `kind` in `run` (k < 0: none).
StepStudy planted(const std::string& run, const std::string& kind, int k, double bad, double ok = 0.001, int n = 5) {
  StepStudy st;
  st.library_name = "test";
  for (auto& v : stepVariants())
    for (auto& kd : stepKinds()) {
      if (kd == "leakage" && v.id != "reltol_tenth") continue;
      auto& xs = st.changes[v.id][kd];
      for (int i = 0; i < n; ++i) xs.push_back({ok * (i % 2 ? -1 : 1), "point " + std::to_string(i)});
      if (v.id == run && kd == kind && k >= 0) xs.at(k) = {bad, "planted"};
    }
  return st;
}

}  // namespace

TEST(StepStudy, TimesAreRelativeAboveFivePicosecondsAndAgainstFiveBelow) {
  ArcPoint c = basePoint(), o = basePoint();
  o.cell_rise = 40.4e-12;     // +1 % of 40 ps
  o.cell_fall = 30e-12;
  c.rise_transition = 1e-12;  // a time shorter than the floor: its change against 5 ps
  o.rise_transition = 1.05e-12;
  std::map<std::string, std::vector<GateValue>> by;
  addArcPointChanges(c, o, "p", by);
  EXPECT_NEAR(find(by["delay"], "cell_rise").v, 0.01, 1e-12);
  EXPECT_NEAR(find(by["delay"], "cell_fall").v, 0.0, 1e-15);
  EXPECT_NEAR(find(by["transition"], "rise_transition").v, 0.05e-12 / kStepTimeFloor_s, 1e-12);
  // A negative delay (output before input) is relative to its size, with the sign of the change.
  c.cell_fall = -20e-12, o.cell_fall = -20.2e-12;
  by.clear();
  addArcPointChanges(c, o, "p", by);
  EXPECT_NEAR(find(by["delay"], "cell_fall").v, -0.01, 1e-12);
}

TEST(StepStudy, EdgeEnergiesAreSharesOfTheCycleAndChargesRelative) {
  ArcPoint c = basePoint(), o = basePoint();
  o.rise_power = 3.04e-15;  // +0.04 fJ of a 4 fJ cycle: 1 %, not 1.3 % of the edge
  o.fall_power = 0.96e-15;  // -0.04 fJ: -1 %, not -4 %
  o.cap_rise = 2.02e-15;    // +1 %
  o.cap_fall = 1.8e-15;
  std::map<std::string, std::vector<GateValue>> by;
  addArcPointChanges(c, o, "p", by);
  EXPECT_NEAR(find(by["internal energy"], "rise_power").v, 0.01, 1e-12);
  EXPECT_NEAR(find(by["internal energy"], "fall_power").v, -0.01, 1e-12);
  EXPECT_NEAR(find(by["pin charge"], "rising input").v, 0.01, 1e-12);
  EXPECT_NEAR(find(by["pin charge"], "falling input").v, 0.0, 1e-15);
  EXPECT_EQ(by["delay"].size(), 2u);
  EXPECT_EQ(by["transition"].size(), 2u);
}

TEST(StepStudy, WorstIsTheLargestChangeInEitherOrder) {
  for (bool reversed : {false, true}) {
    StepStudy st = planted("", "", -1, 0);
    auto& xs = st.changes["step_half"]["delay"];
    xs = {{0.002, "small"}, {-0.008, "large"}};
    if (reversed) std::swap(xs[0], xs[1]);
    for (auto& r : stepGates(st, "t", "t")) {
      if (r.instance != "step_converged/t/step_half/delay") continue;
      EXPECT_NEAR(r.worst, -0.008, 1e-12) << "reversed " << reversed;
      EXPECT_EQ(r.where, "large");
      EXPECT_NEAR(r.median_abs, 0.005, 1e-12);
      EXPECT_TRUE(r.pass);
    }
  }
}

TEST(StepStudy, OnePlantedChangePastTheBoundFailsOnlyItsInstance) {
  const double bound = gate("step_converged").bound;
  const double step = gate("step_converged").resolution();
  int planted_cases = 0;
  for (auto& v : stepVariants())
    for (auto& kind : stepKinds()) {
      if (kind == "leakage" && v.id != "reltol_tenth") continue;
      for (double sign : {1.0, -1.0})
        for (int k : {0, 4}) {  // first and last item
          StepStudy st = planted(v.id, kind, k, sign * (bound + step));
          auto rs = stepGates(st, "t", "t");
          int failed = 0;
          for (auto& r : rs) {
            bool mine = r.instance == "step_converged/t/" + v.id + "/" + kind;
            EXPECT_EQ(r.pass, !mine) << r.instance << " planted in " << v.id << "/" << kind;
            failed += !r.pass;
            if (mine) EXPECT_EQ(r.where, "planted");
          }
          EXPECT_EQ(failed, 1);
          // Just inside the bound, the same place passes.
          StepStudy in = planted(v.id, kind, k, sign * (bound - step));
          for (auto& r : stepGates(in, "t", "t")) EXPECT_TRUE(r.pass) << r.instance;
          ++planted_cases;
        }
    }
  EXPECT_EQ(planted_cases, (4 + 5) * 2 * 2);
}

TEST(StepStudy, LeakageIsJudgedAtATenthOfReltolOnly) {
  StepStudy st = planted("", "", -1, 0);
  int leak_half = 0, leak_tenth = 0;
  for (auto& r : stepGates(st, "t", "t")) {
    leak_half += r.instance == "step_converged/t/step_half/leakage";
    leak_tenth += r.instance == "step_converged/t/reltol_tenth/leakage";
  }
  EXPECT_EQ(leak_half, 0);
  EXPECT_EQ(leak_tenth, 1);
  EXPECT_EQ(stepGates(st, "t", "t").size(), 9u);
}

TEST(StepStudy, AnEmptyOrGarbledSampleNeverPasses) {
  // A kind with no changes (its runs missing) fails; so does a NaN among passing changes.
  StepStudy empty = planted("", "", -1, 0);
  empty.changes["reltol_tenth"].erase("pin charge");
  int failed = 0;
  for (auto& r : stepGates(empty, "t", "t")) failed += !r.pass;
  EXPECT_EQ(failed, 1);
  StepStudy nan = planted("step_half", "transition", 2, std::numeric_limits<double>::quiet_NaN());
  failed = 0;
  for (auto& r : stepGates(nan, "t", "t")) {
    failed += !r.pass;
    if (r.instance == "step_converged/t/step_half/transition") EXPECT_FALSE(r.pass);
  }
  EXPECT_EQ(failed, 1);
  StepStudy none;
  for (auto& r : stepGates(none, "t", "t")) EXPECT_FALSE(r.pass) << r.instance;
  // A cycle energy of zero makes the edge's share infinite, which fails, never a zero.
  ArcPoint c = basePoint(), o = basePoint();
  c.fall_power = -c.rise_power;
  std::map<std::string, std::vector<GateValue>> by;
  addArcPointChanges(c, o, "p", by);
  StepStudy z = planted("", "", -1, 0);
  z.changes["step_half"]["internal energy"] = by["internal energy"];
  failed = 0;
  for (auto& r : stepGates(z, "t", "t")) failed += !r.pass;
  EXPECT_EQ(failed, 1);
}

TEST(StepStudy, ARunNotMadeIsNotGated) {
  StepStudy st = planted("", "", -1, 0);
  st.runs = {"step_half"};
  auto rs = stepGates(st, "t", "t");
  EXPECT_EQ(rs.size(), 4u);  // delay, transition, internal energy, pin charge: no leakage, no reltol_tenth
  for (auto& r : rs) EXPECT_EQ(r.instance.find("reltol_tenth"), std::string::npos) << r.instance;
  st.runs = {"reltol_tenth"};
  EXPECT_EQ(stepGates(st, "t", "t").size(), 5u);
}

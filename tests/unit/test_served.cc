// Only what passes ships: the served domain of a ring model, the supply interval chosen from
// held-out points, and `predict ring` refusing what is left out or outside.
#include <fmt/format.h>
#include <gtest/gtest.h>

#include <sys/wait.h>

#include <algorithm>
#include <cmath>
#include <cstdio>

#include "cases.hh"
#include "device_fixtures.hh"
#include "charz/leak_ring.hh"
#include "charz/served.hh"
#include "report/gate.hh"
#include "report/ship.hh"
#include "util/fs.hh"

using namespace obtra;

namespace {

using CmdRun = CliRun;
CmdRun runObtra(const std::string& args, const std::string& dir) { return runObtraCli(args, dir); }

int lines(const std::string& s) { return static_cast<int>(std::count(s.begin(), s.end(), '\n')); }

using testfix::syntheticLeakModel;

}  // namespace

// The widest supply interval around the calibration supply in which every held-out point passes;
// its ends are held-out supplies. The same points in either order give the same interval.
TEST(Served, SupplyIntervalStopsBeforeTheFirstMissOnEachSide) {
  std::vector<HeldPoint> held = {{50, 1.30, -0.20}, {40, 1.50, -0.049}, {60, 1.70, 0.01}, {30, 1.90, 0.02},
                                 {70, 1.95, 0.03}};
  for (int order = 0; order < 2; ++order) {
    auto [lo, hi] = passingSupplyInterval(held, 1.8, 0.05);
    EXPECT_DOUBLE_EQ(lo, 1.50) << order;
    EXPECT_DOUBLE_EQ(hi, 1.95) << order;
    std::reverse(held.begin(), held.end());
  }
  // Just past the bound on each side of the calibration supply, each sign: that supply is out.
  for (double e : {0.051, -0.051}) {
    std::vector<HeldPoint> below = {{50, 1.50, e}, {50, 1.70, 0.0}, {50, 1.90, 0.0}};
    EXPECT_DOUBLE_EQ(passingSupplyInterval(below, 1.8, 0.05).first, 1.70) << e;
    EXPECT_DOUBLE_EQ(passingSupplyInterval(below, 1.8, 0.05).second, 1.90) << e;
    std::vector<HeldPoint> above = {{50, 1.70, 0.0}, {50, 1.90, e}, {50, 1.95, 0.0}};
    EXPECT_DOUBLE_EQ(passingSupplyInterval(above, 1.8, 0.05).first, 1.70) << e;
    EXPECT_DOUBLE_EQ(passingSupplyInterval(above, 1.8, 0.05).second, 1.80) << e;  // the 1.95 pass beyond does not count
  }
  // Just inside on each side and sign: kept.
  for (double e : {0.049, -0.049}) {
    std::vector<HeldPoint> both = {{50, 1.50, e}, {50, 1.90, e}};
    EXPECT_DOUBLE_EQ(passingSupplyInterval(both, 1.8, 0.05).first, 1.50) << e;
    EXPECT_DOUBLE_EQ(passingSupplyInterval(both, 1.8, 0.05).second, 1.90) << e;
  }
  // One of two points at the same supply misses (a temperature the other did not see): out.
  std::vector<HeldPoint> same = {{20, 1.50, 0.0}, {90, 1.50, 0.06}, {50, 1.70, 0.0}};
  EXPECT_DOUBLE_EQ(passingSupplyInterval(same, 1.8, 0.05).first, 1.70);
  // A miss at the calibration supply itself, or a NaN there: no interval.
  EXPECT_GT(passingSupplyInterval({{50, 1.8, 0.06}, {50, 1.7, 0.0}}, 1.8, 0.05).first,
            passingSupplyInterval({{50, 1.8, 0.06}, {50, 1.7, 0.0}}, 1.8, 0.05).second);
  std::vector<HeldPoint> nan = {{50, 1.70, std::nan("")}, {50, 1.90, 0.0}};
  EXPECT_DOUBLE_EQ(passingSupplyInterval(nan, 1.8, 0.05).first, 1.80);
}

// The span of unequal points, in both orders: min and max in their places.
TEST(Served, SpanIsTheBoundingBoxInEitherOrder) {
  std::vector<std::pair<double, double>> tv = {{-38.6, 1.508}, {118, 1.938}, {25, 1.8}, {110, 1.4}};
  for (int order = 0; order < 2; ++order) {
    ServedBox d = ServedBox::span(tv, 20);
    EXPECT_DOUBLE_EQ(d.t_lo_c, -38.6);
    EXPECT_DOUBLE_EQ(d.t_hi_c, 118);
    EXPECT_DOUBLE_EQ(d.v_lo, 1.4);
    EXPECT_DOUBLE_EQ(d.v_hi, 1.938);
    std::reverse(tv.begin(), tv.end());
  }
  EXPECT_THROW(ServedBox::span({}, 20), Error);
}

// Each side of the box: just inside is served, just outside is not.
TEST(Served, ContainsEachEdgeJustInsideAndJustOutside) {
  ServedBox d{10, 100, 1.5, 1.95, 5};
  EXPECT_TRUE(d.contains(10, 1.7));
  EXPECT_TRUE(d.contains(100, 1.7));
  EXPECT_TRUE(d.contains(50, 1.5));
  EXPECT_TRUE(d.contains(50, 1.95));
  EXPECT_FALSE(d.contains(9.99, 1.7));
  EXPECT_FALSE(d.contains(100.01, 1.7));
  EXPECT_FALSE(d.contains(50, 1.499));
  EXPECT_FALSE(d.contains(50, 1.951));
  EXPECT_FALSE(d.contains(std::nan(""), 1.7));
}

// A model file without its served domain, or with a garbled one, is an error, never served.
TEST(Served, ModelWithoutOrWithGarbledDomainIsAnError) {
  LeakRingModel m = syntheticLeakModel();
  m.domain = {10, 100, 1.5, 1.95, 5};
  nlohmann::json j = nlohmann::json::parse(m.toJson());
  EXPECT_NO_THROW(LeakRingModel::fromJson(j.dump(), "t"));
  nlohmann::json none = j;
  none.erase("served_domain");
  EXPECT_THROW(LeakRingModel::fromJson(none.dump(), "t"), Error);
  nlohmann::json inverted = j;
  inverted["served_domain"]["vdd"] = {1.95, 1.5};
  EXPECT_THROW(LeakRingModel::fromJson(inverted.dump(), "t"), Error);
  nlohmann::json text = j;
  text["served_domain"]["temp_c"] = "10..100";
  EXPECT_THROW(LeakRingModel::fromJson(text.dump(), "t"), Error);
}

// `predict ring --leak` answers inside the served domain only, at the model's stage count; outside
// each edge, at another count, or with a value that is no number it refuses in one line.
TEST(Served, PredictLeakRingAnswersInsideItsDomainOnly) {
  std::string dir = tempDir("served-leak");
  LeakRingModel m = syntheticLeakModel();
  m.domain = {10, 100, 1.5, 1.95, 5};
  writeFileAtomic(dir + "/leak_N_leak_tt_x5.json", m.toJson());
  CmdRun in = runObtra("predict ring --leak --dir '" + dir + "' --vdd 1.5 --temp 10", dir);
  EXPECT_EQ(in.status, 0) << in.err;
  EXPECT_NEAR(std::stod(in.out), m.frequency(1.5, 10), 1e-5 * m.frequency(1.5, 10));
  EXPECT_EQ(runObtra("predict ring --leak --dir '" + dir + "' --vdd 1.95 --temp 100", dir).status, 0);
  for (std::string bad : {"--vdd 1.499 --temp 50", "--vdd 1.951 --temp 50", "--vdd 1.7 --temp 9.9", "--vdd 1.7 --temp 100.1",
                          "--vdd 1.7 --temp 50 --stages 7", "--vdd nan --temp 50", "--vdd 1.7 --temp inf",
                          "--vdd -1.7 --temp 50"}) {
    CmdRun r = runObtra("predict ring --leak --dir '" + dir + "' " + bad, dir);
    EXPECT_EQ(r.status, 1) << bad;
    EXPECT_EQ(r.out, "") << bad;
    EXPECT_EQ(lines(r.err), 1) << bad << ": " << r.err;
    EXPECT_EQ(r.err.rfind("obtra: error: ", 0), 0u) << r.err;
  }
  // A garbled model file: one line naming it.
  writeFileAtomic(dir + "/leak_N_leak_tt_x5.json", "{\"config\": \"N_leak\", \"k_f\": ");
  CmdRun g = runObtra("predict ring --leak --dir '" + dir + "' --vdd 1.7 --temp 50", dir);
  EXPECT_EQ(g.status, 1);
  EXPECT_NE(g.err.find("leak_N_leak_tt_x5.json"), std::string::npos) << g.err;
  EXPECT_EQ(lines(g.err), 1) << g.err;
}

// A ring model left out is refused by name, with its measured error and list row; a ring never
// run is refused with the command that makes it.
TEST(Served, PredictRingRefusesAModelLeftOut) {
  std::string dir = tempDir("served-ring");
  makeDirs(dir + "/rejected");
  writeFileAtomic(dir + "/rejected/hd_inv_1_lod_tt_x20.md",
                  "ring model hd inv_1 (lod, tt, 20 stages) is not served: hd inv_1 ring model vs direct runs missed gate "
                  "ring_model/tt/hd/lod/inv_1/x20/frequency (within ±5 %), measured worst -16.3 % at -38.6 C, 1.508 V; "
                  "listed in tests/not_yet_met.tsv\n\nmore\n");
  CmdRun r = runObtra("predict ring --lib hd --cell inv_1 --dir '" + dir + "' --vdd 1.8 --temp 25", dir);
  EXPECT_EQ(r.status, 1);
  EXPECT_EQ(r.out, "");
  EXPECT_EQ(lines(r.err), 1) << r.err;
  EXPECT_NE(r.err.find("not served"), std::string::npos) << r.err;
  EXPECT_NE(r.err.find("-16.3 %"), std::string::npos) << r.err;
  EXPECT_NE(r.err.find("ring_model/tt/hd/lod/inv_1/x20/frequency"), std::string::npos) << r.err;
  CmdRun none = runObtra("predict ring --lib hdll --cell inv_8 --dir '" + dir + "' --vdd 1.8 --temp 25", dir);
  EXPECT_EQ(none.status, 1);
  EXPECT_NE(none.err.find("obtra rings --libs hdll --cells inv_8"), std::string::npos) << none.err;
}

// A model whose gate passes is written and an earlier rejection removed; one just past the bound,
// either sign, is not written, an earlier model file of it is removed, and rejected/ names it with
// its measured error and gate instance.
TEST(Served, ShipOrRejectWritesOnlyWhatPasses) {
  std::string dir = tempDir("served-ship");
  const std::string path = dir + "/hd_inv_1_lod_tt_x20.json", rej = dir + "/rejected/hd_inv_1_lod_tt_x20.md";
  const Gate& g = gate("ring_model");
  for (double e : {0.051, -0.051}) {
    writeFileAtomic(path, "earlier model");
    GateResult miss = evaluate(g, "ring_model/tt/hd/lod/inv_1/x20/frequency", "hd inv_1 ring model",
                               std::vector<GateValue>{{0.01, "a"}, {e, "-38.6 C, 1.508 V"}, {-0.02, "b"}});
    EXPECT_FALSE(shipOrReject(path, "{}", miss, "ring model hd inv_1")) << e;
    EXPECT_FALSE(fileExists(path)) << e;
    ASSERT_TRUE(fileExists(rej)) << e;
    std::string note = readFile(rej);
    EXPECT_NE(note.find("ring_model/tt/hd/lod/inv_1/x20/frequency"), std::string::npos) << note;
    EXPECT_NE(note.find(fmt::format("{:+.1f} %", e * 100)), std::string::npos) << note;
    EXPECT_NE(note.find("-38.6 C, 1.508 V"), std::string::npos) << note;
    try {
      refuseAbsentModel(path, "ring model hd inv_1", "obtra rings");
      ADD_FAILURE() << "a rejected model was not refused";
    } catch (const Error& x) {
      EXPECT_NE(std::string(x.what()).find("not served"), std::string::npos) << x.what();
    }
  }
  for (double e : {0.049, -0.049}) {
    GateResult pass = evaluate(g, "ring_model/tt/hd/lod/inv_1/x20/frequency", "hd inv_1 ring model",
                               std::vector<GateValue>{{0.01, "a"}, {e, "b"}});
    EXPECT_TRUE(shipOrReject(path, "{\"model\": 1}", pass, "ring model hd inv_1")) << e;
    EXPECT_EQ(readFile(path), "{\"model\": 1}");
    EXPECT_FALSE(fileExists(rej)) << e;  // an earlier rejection no longer stands
  }
  // An empty sample or a NaN is never a pass: not written.
  GateResult nan = evaluate(g, "x", "x", std::vector<GateValue>{{std::nan(""), "a"}});
  EXPECT_FALSE(shipOrReject(path, "{}", nan, "ring model hd inv_1"));
  EXPECT_FALSE(fileExists(path));
}

// A subcommand's end: an unlisted figure past its bound, either sign, is an error whose line names
// it; a listed miss is not; a listed figure that passes is reported, not an error; nothing past
// the bound passes quietly.
TEST(Served, FinishGatedFailsOnAnUnlistedMissOnly) {
  const Gate& g = gate("ring_model");
  std::vector<NotYetMet> list = {{"ring_model/listed", "f", g.boundText(), "worst -16.3 % at x", kCheckRun, "r"},
                                 {"ring_model/listed and passing", "f", g.boundText(), "worst -6 % at x", kCheckRun, "r"}};
  auto res = [&](const std::string& id, double v) { return evaluateOne(g, id, id, v, "at a point"); };
  for (double e : {0.051, -0.051}) {
    try {
      finishGated("rings", {res("ring_model/a", 0.01), res("ring_model/b", e)}, list);
      ADD_FAILURE() << "an unlisted miss passed: " << e;
    } catch (const Error& x) {
      std::string m = x.what();
      EXPECT_NE(m.find("ring_model/b"), std::string::npos) << m;
      EXPECT_EQ(m.find("ring_model/a ("), std::string::npos) << m;  // the passing one is not named
      EXPECT_EQ(m.find('\n'), std::string::npos) << m;               // one line
    }
  }
  for (double e : {0.049, -0.049}) EXPECT_NO_THROW(finishGated("rings", {res("ring_model/a", e)}, list)) << e;
  EXPECT_NO_THROW(finishGated("rings", {res("ring_model/listed", -0.163)}, list));
  EXPECT_NO_THROW(finishGated("rings", {res("ring_model/listed and passing", 0.01)}, list));
  // A listed miss that grew past its recorded value by more than the bound fails here too.
  EXPECT_THROW(finishGated("rings", {res("ring_model/listed", -0.25)}, list), Error);
  // An empty sample is never a pass.
  EXPECT_THROW(finishGated("rings", {evaluate(g, "ring_model/c", "c", std::vector<GateValue>{})}, list), Error);
}

// Internal power: the per-pin grouping of arc tables, the energy unit, and measured energies that
// obey the load's C*V^2 (needs PDK_ROOT and ngspice for the last).
#include <gtest/gtest.h>

#include <cstdlib>

#include "charz/internal_power.hh"
#include "charz/library.hh"
#include "util/fs.hh"

#include "cases.hh"

using namespace obtra;

namespace {

Table2D flat(double v, std::vector<double> i1 = {1e-11, 1e-10}, std::vector<double> i2 = {1e-15, 1e-14}) {
  Table2D t{i1, i2, {}};
  t.values.assign(i1.size(), std::vector<double>(i2.size(), v));
  return t;
}

ArcTables arc(const std::string& pin, const std::string& when, double rise, double fall) {
  ArcTables a;
  a.arc.related_pin = pin;
  a.arc.output_pin = "X";
  a.arc.when = when;
  a.rise_power = flat(rise);
  a.fall_power = flat(fall);
  return a;
}

}  // namespace

TEST(InternalPower, ArcsWithoutWhenShareTheirPinsGroupAndAverage) {
  CellTables ct;
  ct.arcs = {arc("A", "", 2e-15, -1e-15), arc("A", "", 4e-15, 1e-15), arc("B", "(A)", 7e-15, 3e-15),
             arc("B", "(!A)", 9e-15, 5e-15)};
  // A finer grid on the second A arc: its lookups at the first arc's nodes are averaged in.
  ct.arcs[1].rise_power = flat(4e-15, {1e-11, 3e-11, 1e-10});
  auto pp = pinPowerTables(ct);
  ASSERT_EQ(pp.size(), 3u);
  EXPECT_EQ(pp[0].related_pin, "A");
  EXPECT_EQ(pp[0].arcs, 2u);
  EXPECT_EQ(pp[0].rise_power.index_1.size(), 2u);
  EXPECT_DOUBLE_EQ(pp[0].rise_power.values[1][1], 3e-15);
  EXPECT_DOUBLE_EQ(pp[0].fall_power.values[0][0], 0.0);
  EXPECT_EQ(pp[1].when, "(A)");
  EXPECT_DOUBLE_EQ(pp[2].fall_power.values[0][1], 5e-15);
}

TEST(InternalPower, EnergyUnitIsVoltageSquaredTimesCapacitance) {
  auto lib = ShippedLibrary::load(cases() + "mini.lib");
  EXPECT_DOUBLE_EQ(lib->voltageUnit(), 1e-3);
  EXPECT_DOUBLE_EQ(lib->energyUnit(), 1e-6 * 1e-12);
}

TEST(InternalPower, EdgeErrorIsAShareOfTheCycleEnergy) {
  ErrorSample e = shareOfCycle(-0.29, -0.30, 0.004, "");
  EXPECT_NEAR(e.rel(), 2.5, 1e-9);  // 0.01 of a 0.004 cycle
}

// Measured: between two loads the rise_power grows by half the added C*V^2 and fall_power falls
// by the same (the rest is the cell's own), and the energy per cycle is positive and well below what
// the 50 fF load itself takes per cycle (inv_1's own switched capacitance is ~1-2 fF).
TEST(InternalPower, MeasuredEdgesCarryHalfTheLoadsCV2) {
  REQUIRE_PDK_ROOT(root);
  Pdk pdk(root);
  RunnerOptions o;
  o.progress = false;
  o.work_dir = tempDir("power") + "/decks";  // failed decks; the cache is $OBTRA_CACHE
  Runner runner(o);
  LibraryRequest req;
  req.cells = {"inv_1"};
  CellSetup s = makeSetup(pdk, req, "inv_1");
  auto arcs = cellArcs(*s.shipped->cell(s.fullName()));
  const double c1 = 5e-15, c2 = 50e-15, v = s.cond.vdd;
  auto p = measureArc(runner, s, arcs.at(0), {{50e-12, c1}, {50e-12, c2}});
  double half = 0.5 * (c2 - c1) * v * v;
  EXPECT_NEAR((p[1].rise_power - p[0].rise_power) / half, 1.0, 0.05);
  EXPECT_NEAR((p[0].fall_power - p[1].fall_power) / half, 1.0, 0.05);
  for (auto& x : p) {
    EXPECT_GT(x.rise_power + x.fall_power, 0);
    EXPECT_LT(x.rise_power + x.fall_power, 0.1 * c2 * v * v);
  }
}

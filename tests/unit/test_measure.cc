#include <gtest/gtest.h>

#include "spice/measure.hh"

using namespace obtra;

TEST(Measure, ParsesValuesPerPoint) {
  std::string log =
      "Circuit: test\n"
      "OBTRA_POINT p0\n"
      "dly_r               =  4.369890e-11 targ=  1.091e-09 trig=  1.05e-09\n"
      "q_r                 =  -3.70154e-15 from=  5.0e-10 to=  3.0e-09\n"
      "OBTRA_POINT p1\n"
      "Error: measure  dly_r  trig(TRIG) : out of interval\n"
      " meas tran dly_r trig v(in) val=3 fall=1 targ v(out) val=0.9 rise=1 failed!\n"
      "q_r = 1e-15\n"
      "OBTRA_END\n";
  BatchLog b = parseBatchLog(log);
  EXPECT_TRUE(b.reached_end);
  ASSERT_EQ(b.points.size(), 2u);
  EXPECT_DOUBLE_EQ(b.points["p0"].values["dly_r"], 4.369890e-11);
  EXPECT_DOUBLE_EQ(b.points["p0"].values["q_r"], -3.70154e-15);
  EXPECT_EQ(b.points["p1"].values.count("dly_r"), 0u);
  ASSERT_EQ(b.points["p1"].failed_measures.size(), 1u);
  EXPECT_EQ(b.points["p1"].failed_measures[0], "dly_r");
}

TEST(Measure, AbortedAnalysisIsRecordedEvenIfAMeasurePrints) {
  std::string log =
      "OBTRA_POINT p0\n"
      "doAnalyses: TRAN:  Timestep too small; time = 1.0001e-09\n"
      "tran simulation(s) aborted\n"
      "x                   =  2.000000e-14 targ=  1.000040e-09 trig=  1.000020e-09\n";
  BatchLog b = parseBatchLog(log);
  EXPECT_FALSE(b.reached_end);
  EXPECT_EQ(b.points["p0"].sim_errors.size(), 2u);
}

TEST(Measure, AbortTimeIsRead) {
  BatchLog b = parseBatchLog("OBTRA_POINT p0\ndoAnalyses: TRAN:  Timestep too small; time = 2.00013e-08, timestep = 2.5e-24\n");
  EXPECT_DOUBLE_EQ(b.points["p0"].abort_time, 2.00013e-08);
}

TEST(Measure, SteppingFailureRescuedByTransientOpIsNotAnError) {
  std::string rescued =
      "OBTRA_POINT p0\n"
      "Warning: Dynamic gmin stepping failed\n"
      "Warning: source stepping failed\n"
      "Note: Transient op started\n"
      "Note: Transient op finished successfully\n";
  EXPECT_TRUE(parseBatchLog(rescued).points["p0"].sim_errors.empty());
  std::string failed = "OBTRA_POINT p0\nWarning: source stepping failed\nNote: Transient op started\n";
  EXPECT_EQ(parseBatchLog(failed).points["p0"].sim_errors.size(), 1u);
}

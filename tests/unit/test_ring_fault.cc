// A cell netlist given as a file in place of the kit's (RingSpec::cell_netlists): hdll inv_1 with its
// nfet length doubled, written by the test to a copy. The ring built from that file runs far off
// the model calibrated on the kit's ring, beyond the held-out tolerance (needs PDK_ROOT and ngspice).
#include <gtest/gtest.h>

#include <cmath>
#include <cstdlib>

#include "charz/ring.hh"
#include "cases.hh"
#include "gates.hh"
#include "util/fs.hh"

using namespace obtra;

TEST(RingFault, DoubledNfetLengthIsCaughtOnTheRing) {
  REQUIRE_PDK_ROOT(root);
  Pdk pdk(root);
  RunnerOptions o;
  o.progress = false;
  o.work_dir = tempDir("ring-fault") + "/decks";  // failed decks; the cache is $OBTRA_CACHE
  Runner runner(o);
  RingSpec r;
  r.lib = CellLib::hdll;
  r.cell = "inv_1";
  r.stages = 10;  // a shorter ring keeps the test quick; the model scales with N
  Batch nb = stageCurrentsBatch(pdk, r);
  StageCurrents cur = stageCurrentsResults(nb, runner.run(nb));
  const std::vector<std::pair<double, double>> tv = {{-30, 1.25}, {115, 1.9}, {-20, 1.6}, {60, 1.9}, {5, 1.5}};
  auto kit = simulateRing(runner, pdk, r, tv);
  RingModel m = calibrateRing(r, cur, kit[0], kit[1]);

  RingSpec bad = r;
  Subckt net = readCell(pdk, CellLib::hdll, "inv_1", NetlistVariant::lod);
  for (auto& f : net.fets)
    if (f.isNmos()) f.l_um *= 2;
  const std::string file = tempDir("ring-fault") + "/inv_1_nfet_2l.spice";
  writeFileAtomic(file, net.toSpice());
  bad.cell_netlists.emplace("inv_1", file);
  auto faulty = simulateRing(runner, pdk, bad, tv);

  double worst_kit = 0, worst_bad = 0;
  std::vector<ErrorSample> bad_samples;
  for (size_t k = 2; k < tv.size(); ++k) {
    double fm = m.frequency(tv[k].second, tv[k].first);
    worst_kit = std::max(worst_kit, std::fabs(fm / kit[k].freq_hz - 1));
    worst_bad = std::max(worst_bad, std::fabs(fm / faulty[k].freq_hz - 1));
    bad_samples.push_back({fm, faulty[k].freq_hz, std::to_string(tv[k].first) + " C"});
  }
  // The fault must move the ring past the ring gate, and by far more than the model misses the
  // kit's own ring.
  GateResult caught = evaluate(gate("ring_model"), "ring_model/test/hdll inv_1 ring nfet 2l", "ring", bad_samples);
  EXPECT_FALSE(caught.pass);
  EXPECT_TRUE(caught.message.empty());  // a value past the bound, not an unjudged sample
  EXPECT_GT(std::fabs(caught.worst), gate("ring_model").bound);
  EXPECT_GT(worst_bad, 3 * worst_kit);
}

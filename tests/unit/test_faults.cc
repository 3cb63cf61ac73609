// Planted faults in a Liberty we wrote, each caught by a value out of tolerance on that arc when
// the file is checked against direct ngspice runs (not by a simulator error). Needs PDK_ROOT and
// ngspice; uses the ngspice cache ($OBTRA_CACHE) so that reruns are quick.
#include <gtest/gtest.h>

#include <cstdlib>
#include <filesystem>

#include "cases.hh"
#include "gates.hh"
#include "liberty/verify.hh"
#include "util/fs.hh"

using namespace obtra;
namespace fs = std::filesystem;

namespace {

struct Fixture {
  std::unique_ptr<Pdk> pdk;
  std::unique_ptr<Runner> runner;
  std::string dir;
};

Fixture& fixture() {
  static Fixture f = [] {
    Fixture x;
    x.pdk = std::make_unique<Pdk>(Pdk::fromEnv());
    x.dir = tempDir("faults");
    RunnerOptions o;
    o.progress = false;
    o.work_dir = x.dir + "/decks";  // failed decks; the cache is $OBTRA_CACHE
    x.runner = std::make_unique<Runner>(o);
    return x;
  }();
  return f;
}

LibraryRequest inv1(CellLib lib) {
  LibraryRequest r;
  r.lib = lib;
  r.cells = {"inv_1"};
  return r;
}

// Every compared value of one table kind (or of all kinds when kind is empty).
std::vector<ErrorSample> samples(const std::vector<VerifyRow>& rows, const std::string& kind = "") {
  std::vector<ErrorSample> s;
  for (auto& r : rows)
    if (kind.empty() || r.kind == kind) s.insert(s.end(), r.samples.begin(), r.samples.end());
  return s;
}

std::vector<VerifyRow> check(const std::string& text, const std::string& name, const LibraryRequest& req) {
  Fixture& f = fixture();
  std::string path = f.dir + "/" + name + ".lib";
  writeFileAtomic(path, text);
  return verifyAgainstDirect(*f.runner, *f.pdk, path, req, 3, 2026);
}

}  // namespace

class PlantedFaults : public ::testing::Test {
 protected:
  void SetUp() override { REQUIRE_PDK_ROOT(root); }
};

TEST_F(PlantedFaults, CleanLibraryPassesAndEachFaultIsCaught) {
  Fixture& f = fixture();
  LibraryRequest req = inv1(CellLib::hd);
  LibraryResult r = buildLibrary(*f.runner, *f.pdk, req);
  const std::string cell = "sky130_fd_sc_hd__inv_1";

  const Gate &direct = gate("direct_worst"), &caught = gate("planted_caught");
  auto clean = check(r.liberty_text, "clean", req);
  EXPECT_TRUE(gateHolds(evaluate(direct, "direct_worst/test/hd inv_1 clean", "clean read-back", samples(clean))));

  // Rise and fall swapped on the arc: inv_1's cell_rise and cell_fall differ by far more than 5 %.
  auto swapped = check(plantSwapRiseFall(r.liberty_text, cell), "swapped", req);
  EXPECT_TRUE(gateHolds(evaluate(caught, "planted_caught/test/swap/cell_rise", "swap", samples(swapped, "cell_rise"))));
  EXPECT_TRUE(gateHolds(evaluate(caught, "planted_caught/test/swap/cell_fall", "swap", samples(swapped, "cell_fall"))));

  // A unit off by 1000.
  auto unit = check(plantTimeUnit(r.liberty_text), "unit", req);
  EXPECT_TRUE(gateHolds(evaluate(caught, "planted_caught/test/unit/cell_rise", "unit", samples(unit, "cell_rise"))));

  // A wrong timing_sense: the tables it selects for each input edge are the other edge's.
  auto sense = check(plantWrongSense(r.liberty_text, cell), "sense", req);
  EXPECT_TRUE(gateHolds(evaluate(caught, "planted_caught/test/sense/cell_fall", "sense", samples(sense, "cell_fall"))));

  // rise_power and fall_power swapped: +C*V^2/2 where -C*V^2/2 belongs, and the timing untouched.
  auto power = check(plantSwapPower(r.liberty_text, cell), "power", req);
  EXPECT_TRUE(gateHolds(evaluate(caught, "planted_caught/test/power/rise_power", "power", samples(power, "rise_power"))));
  EXPECT_TRUE(gateHolds(evaluate(direct, "direct_worst/test/power/cell_rise", "power", samples(power, "cell_rise"))));
  EXPECT_TRUE(gateHolds(
      evaluate(direct, "direct_worst/test/clean/energy", "clean", samples(clean, "internal energy/cycle"))));
}

TEST_F(PlantedFaults, DoubledNfetLengthInHdllInverterIsCaught) {
  Fixture& f = fixture();
  LibraryRequest req = inv1(CellLib::hdll);
  Subckt bad = readCell(*f.pdk, CellLib::hdll, "inv_1", NetlistVariant::lod);
  for (auto& fet : bad.fets)
    if (fet.isNmos()) fet.l_um *= 2;
  req.netlist_override.emplace("inv_1", bad);
  LibraryResult r = buildLibrary(*f.runner, *f.pdk, req);
  auto rows = check(r.liberty_text, "hdll_long_nfet", req);  // against the kit's own netlist
  // The nfet pulls the output down: the falling output is where the fault shows.
  EXPECT_TRUE(gateHolds(evaluate(gate("planted_caught"), "planted_caught/test/hdll nfet 2l/cell_fall", "hdll nfet length x2",
                                 samples(rows, "cell_fall"))));
}

// Planted faults in a Liberty we wrote, each caught by a value out of tolerance on that arc when
// the file is checked against direct ngspice runs (not by a simulator error). Needs PDK_ROOT and
// ngspice; uses the ngspice cache ($OBTRA_CACHE) so that reruns are quick.
#include <gtest/gtest.h>

#include <cstdlib>
#include <filesystem>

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
    RunnerOptions o;
    o.progress = false;
    x.runner = std::make_unique<Runner>(o);
    x.dir = (fs::temp_directory_path() / ("obtra-faults-" + std::to_string(::getpid()))).string();
    makeDirs(x.dir);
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

// Worst |error| over the rows of one table kind (or all kinds when kind is empty).
double worst(const std::vector<VerifyRow>& rows, const std::string& kind = "") {
  double w = 0;
  for (auto& r : rows)
    if (kind.empty() || r.kind == kind) w = std::max(w, r.stats.worst_abs);
  return w;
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
  void SetUp() override {
    if (!std::getenv("PDK_ROOT")) GTEST_SKIP() << "PDK_ROOT not set";
  }
};

TEST_F(PlantedFaults, CleanLibraryPassesAndEachFaultIsCaught) {
  Fixture& f = fixture();
  LibraryRequest req = inv1(CellLib::hd);
  LibraryResult r = buildLibrary(*f.runner, *f.pdk, req);
  const std::string cell = "sky130_fd_sc_hd__inv_1";

  auto clean = check(r.liberty_text, "clean", req);
  EXPECT_LE(worst(clean), kDirectTolerance);

  // Rise and fall swapped on the arc: inv_1's cell_rise and cell_fall differ by far more than 5 %.
  auto swapped = check(plantSwapRiseFall(r.liberty_text, cell), "swapped", req);
  EXPECT_GT(worst(swapped, "cell_rise"), kDirectTolerance);
  EXPECT_GT(worst(swapped, "cell_fall"), kDirectTolerance);

  // A unit off by 1000.
  auto unit = check(plantTimeUnit(r.liberty_text), "unit", req);
  EXPECT_GT(worst(unit, "cell_rise"), kDirectTolerance);

  // A wrong timing_sense: the tables it selects for each input edge are the other edge's.
  auto sense = check(plantWrongSense(r.liberty_text, cell), "sense", req);
  EXPECT_GT(worst(sense, "cell_fall"), kDirectTolerance);

  // rise_power and fall_power swapped: +C*V^2/2 where -C*V^2/2 belongs, and the timing untouched.
  auto power = check(plantSwapPower(r.liberty_text, cell), "power", req);
  EXPECT_GT(worst(power, "rise_power"), kDirectTolerance);
  EXPECT_LE(worst(power, "cell_rise"), kDirectTolerance);
  EXPECT_LE(worst(clean, "internal energy/cycle"), kDirectTolerance);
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
  EXPECT_GT(worst(rows, "cell_fall"), kDirectTolerance);
}

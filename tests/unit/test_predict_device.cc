// Only what passes ships, for devices: what `obtra devices` decides to serve from a replay
// (decideServed), the served-domain file, and `obtra predict device` run as a binary on small
// synthetic fits, LUTs and served-domain files written under each test's own mkdtemp folder:
// pfet signs (magnitudes or signed, never a mix), out-of-range and non-numbers refused with one
// line, moderate inversion and below-floor points refused, rejected models refused, a missing or
// garbled served-domain file refused, and each range's boundary just inside and just outside.
// No ngspice: every current comes from a law with known parameters (those fitted to nfet_01v8 W 0.65
// L 0.15 at tt, rounded).
#include <fmt/format.h>
#include <gtest/gtest.h>

#include <sys/wait.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>

#include "cases.hh"
#include "dev/served.hh"
#include "spice/hash.hh"
#include "util/fs.hh"
#include "device_fixtures.hh"

using namespace obtra;

namespace {

DeviceFit pdFit(const DeviceSpec& spec) { return testfix::realFit(spec); }

// The "true" current: the alpha-power law from the fitted threshold up, the subthreshold law below.
double pdTruth(const DeviceFit& f, double t, double vgs, double vds, double vsb) {
  return vgs >= f.vthDomain(t, vds, vsb) ? f.strong.current(t, vgs, vds, vsb) : f.sub.current(t, vgs, vds, vsb);
}

// A grid whose temperatures hold the held-out and the end temperatures: replayed points on grid
// nodes, where the LUT is exact, so that every error in a test is one it plants.
SweepGrid pdGrid() {
  SweepGrid g = SweepGrid::standard();
  g.temps_c = {-40, -13, 38, 71, 104, 125};
  g.vsb = {0, 0.2, 0.4, 0.6};
  return g;
}

DeviceLut pdLut(const DeviceFit& f, const SweepGrid& g) {
  DeviceData d;
  d.spec = f.spec, d.corner = "tt", d.gmin = 1e-15, d.grid = g;
  d.model_lib = "synthetic", d.ngspice_version = "none";
  d.i_channel.resize(g.size()), d.i_drain.resize(g.size()), d.i_body.assign(g.size(), 2e-14);
  for (size_t it = 0; it < g.temps_c.size(); ++it)
    for (size_t ib = 0; ib < g.vsb.size(); ++ib)
      for (size_t id = 0; id < g.vds.size(); ++id) {
        double t = g.temps_c[it], vds = g.vds[id], vsb = g.vsb[ib], vth = f.vthDomain(t, vds, vsb);
        for (size_t ig = 0; ig < g.vgs.size(); ++ig) {
          double vgs = g.vgs[ig];
          size_t i = d.index(it, ib, id, ig);
          d.i_channel[i] = d.i_drain[i] =
              vgs >= vth ? f.strong.current(t, vgs, vds, vsb) : f.sub.current(t, vgs, vds, vsb);
        }
      }
  return DeviceLut::fromData(d);
}

// A replayed run of one device: biases on grid nodes at the held-out and end temperatures, in each
// region; the direct current is the truth times (1 + plant(bias)).
template <class Plant>
DeviceRun pdRun(Plant plant) {
  DeviceRun run;
  run.grid = pdGrid();
  run.specs = {DeviceSpec{"nfet_01v8", 0.65, 0.15, ""}};
  run.fits = {pdFit(run.specs[0])};
  run.luts = {pdLut(run.fits[0], run.grid)};
  const DeviceFit& f = run.fits[0];
  auto draw = [&](const std::vector<double>& temps) {
    std::vector<Bias> b;
    for (double t : temps)
      for (double vds : {0.5, 1.2})
        for (double vsb : {0.0, 0.4})
          for (double vgs : {0.1, 0.2, 0.3, 0.4, 0.6, 0.8, 1.0, 1.5}) b.push_back({t, vgs, vds, vsb});
    return b;
  };
  auto currents = [&](const std::vector<Bias>& bs) {
    std::vector<BiasCurrents> out;
    for (auto& b : bs) {
      double i = pdTruth(f, b.temp_c, b.vgs, b.vds, b.vsb) * (1 + plant(b));
      out.push_back({i, i, 0});
    }
    return out;
  };
  run.biases = {draw(heldOutTemps())};
  run.direct = {currents(run.biases[0])};
  run.uniform_points = {run.biases[0].size() / 2};
  run.end_biases = {draw(fittedEndTemps(run.grid))};
  run.end_direct = {currents(run.end_biases[0])};
  run.end_uniform_points = {run.end_biases[0].size()};
  run.replays = {replay(f, run.luts[0], run.biases[0], run.direct[0], run.uniform_points[0])};
  run.ends = {replay(f, run.luts[0], run.end_biases[0], run.end_direct[0])};
  return run;
}

ServedDomain pdDecide(const DeviceRun& run) { return decideServed(run, 0, "tt", deviceGateResults(run, 0, "tt")); }

// The LUT's value at one grid node times `factor`, and the replays again.
void pdPlantLut(DeviceRun& run, double t, double vgs, double vds, double vsb, double factor) {
  const SweepGrid& g = run.grid;
  auto idx = [](const std::vector<double>& ax, double x) {
    for (size_t k = 0; k < ax.size(); ++k)
      if (std::fabs(ax[k] - x) < 1e-9) return k;
    throw std::runtime_error("not a grid node");
  };
  size_t i = ((idx(g.temps_c, t) * g.vsb.size() + idx(g.vsb, vsb)) * g.vds.size() + idx(g.vds, vds)) * g.vgs.size() +
             idx(g.vgs, vgs);
  run.luts[0].i_channel.at(i) *= factor;
  run.replays = {replay(run.fits[0], run.luts[0], run.biases[0], run.direct[0], run.uniform_points[0])};
  run.ends = {replay(run.fits[0], run.luts[0], run.end_biases[0], run.end_direct[0])};
}

// Files of one synthetic device in a folder of its own: .fit.json, .lut and .served.json, every
// model served over the swept ranges (as decideServed writes them when every replay passes).
struct PdFiles {
  std::string dir;
  DeviceSpec spec;
  DeviceFit fit;
  DeviceLut lut;
  ServedDomain served;
  std::string base() const { return dir + "/" + spec.key() + "_tt"; }
  void writeFit() {
    std::string text = fit.toJson();
    writeFileAtomic(base() + ".fit.json", text);
    served.sub.file_hash = served.strong.file_hash = hash64Hex(text);
  }
  void writeServed() const { writeFileAtomic(base() + ".served.json", served.toJson()); }
};

PdFiles pdFiles(const std::string& tag, const DeviceSpec& spec) {
  PdFiles p;
  p.dir = tempDir(tag);
  p.spec = spec;
  p.fit = pdFit(spec);
  SweepGrid g = pdGrid();
  p.lut = pdLut(p.fit, g);
  DeviceRun run = pdRun([](const Bias&) { return 0.0; });
  p.served = pdDecide(run);
  p.served.spec = spec;
  for (ServedModel* m : {&p.served.sub, &p.served.strong, &p.served.lut}) {
    EXPECT_TRUE(m->served) << m->name << ": " << m->why;
    m->file = spec.key() + "_tt" + (m == &p.served.lut ? ".lut" : ".fit.json");
  }
  std::string lut_text = p.lut.text();
  writeFileAtomic(p.base() + ".lut", lut_text);
  p.served.lut.file_hash = hash64Hex(lut_text);
  p.writeFit();
  p.writeServed();
  return p;
}

struct PdResult {
  int rc = -1;
  std::string out, err;
  int errLines() const { return static_cast<int>(std::count(err.begin(), err.end(), '\n')); }
  double value() const { return std::strtod(out.c_str(), nullptr); }
};

PdResult pdPredict(const PdFiles& p, const std::string& args) {
  std::string o = p.dir + "/stdout", e = p.dir + "/stderr";
  std::string cmd = std::string("'") + OBTRA_BINARY + "' predict device --dir '" + p.dir + "' --device " + p.spec.model +
                    fmt::format(" --w {:g} --l {:g} ", p.spec.w_um, p.spec.l_um) + args + " >'" + o + "' 2>'" + e + "'";
  int st = std::system(cmd.c_str());
  PdResult r;
  r.rc = WIFEXITED(st) ? WEXITSTATUS(st) : -1;
  r.out = readFile(o), r.err = readFile(e);
  return r;
}

std::string pdArgs(double t, double vgs, double vds, double vsb) {
  return fmt::format("--temp {:.6g} --vgs {:.6g} --vds {:.6g} --vsb {:.6g}", t, vgs, vds, vsb);
}

// Served: exit 0, one finite value on stdout.
::testing::AssertionResult pdServed(const PdResult& r) {
  if (r.rc != 0) return ::testing::AssertionFailure() << "refused (exit " << r.rc << "): " << r.err;
  if (!std::isfinite(r.value()) || r.out.find('\n') + 1 != r.out.size())
    return ::testing::AssertionFailure() << "stdout '" << r.out << "'";
  return ::testing::AssertionSuccess();
}
// Refused: non-zero exit, nothing on stdout, one line on stderr that holds `says`.
::testing::AssertionResult pdRefused(const PdResult& r, const std::string& says) {
  if (r.rc == 0) return ::testing::AssertionFailure() << "served: " << r.out << r.err;
  if (!r.out.empty()) return ::testing::AssertionFailure() << "stdout '" << r.out << "'";
  if (r.errLines() != 1) return ::testing::AssertionFailure() << r.errLines() << " lines: " << r.err;
  if (r.err.find(says) == std::string::npos) return ::testing::AssertionFailure() << "no '" << says << "' in: " << r.err;
  return ::testing::AssertionSuccess();
}

const DeviceSpec kPdNfet{"nfet_01v8", 0.65, 0.15, ""};
const DeviceSpec kPdPfet{"pfet_01v8_hvt", 1, 0.18, ""};

// The Vgs (within [lo, hi]) where g crosses `level`, g rising in Vgs.
template <class G>
double pdCrossing(G g, double level, double lo, double hi) {
  for (int k = 0; k < 100; ++k) {
    double mid = 0.5 * (lo + hi);
    (g(mid) > level ? hi : lo) = mid;
  }
  return 0.5 * (lo + hi);
}

}  // namespace

// ---------------------------------------------------------------------------------------------
// Deciding what is served

// Every replay within the bound: all three served over the swept ranges and -40..125 C (the ends
// count), the LUT at its base floor; the ids are those of obtra check.
TEST(ServedDomain, EverythingPassedIsServedWhole) {
  DeviceRun run = pdRun([](const Bias&) { return 0.0; });
  std::vector<GateResult> gates = deviceGateResults(run, 0, "tt");
  std::vector<std::string> ids;
  for (auto& g : gates) ids.push_back(g.instance);
  const std::string key = "nfet_01v8_w0.65_l0.15";
  EXPECT_EQ(ids, (std::vector<std::string>{"lut_replay/tt/" + key + "/lut current",
                                           "lut_replay/tt/" + key + "/law-domain draws/lut current",
                                           "device_law/tt/" + key + "/subthreshold", "device_law/tt/" + key + "/alpha-power"}));
  for (auto& g : gates) EXPECT_TRUE(g.pass) << g.instance << ": " << g.measured();
  ServedDomain d = decideServed(run, 0, "tt", gates);
  for (const ServedModel* m : {&d.sub, &d.strong, &d.lut}) {
    EXPECT_TRUE(m->served) << m->name;
    EXPECT_EQ(m->why, "") << m->name;
    EXPECT_EQ(m->note, "") << m->name;
    EXPECT_EQ(m->temp_lo, -40) << m->name;
    EXPECT_EQ(m->temp_hi, 125) << m->name;
    EXPECT_DOUBLE_EQ(m->vds_lo, 0.05);
    EXPECT_DOUBLE_EQ(m->vds_hi, 1.8);
    EXPECT_DOUBLE_EQ(m->vsb_hi, 0.6);
    ASSERT_EQ(m->ends.size(), 2u);
  }
  EXPECT_EQ(d.lut.raised_floor_a, 0);
  EXPECT_EQ(d.lut.floor_factor, kFloorFactor);
  // The LUT points are the ones replay() measures.
  size_t n = 0;
  for (auto& r : run.replays[0].rows) n += r.what == "LUT" ? r.samples.size() : 0;
  for (auto& r : run.replays[0].lut_more_rows) n += r.samples.size();
  EXPECT_EQ(lutPoints(run.fits[0], run.luts[0], run.biases[0], run.direct[0]).size(), n);
  // The file reads back.
  ServedDomain b = ServedDomain::fromJson(d.toJson(), "memory");
  EXPECT_EQ(b.lut.servedFloor(50), d.lut.servedFloor(50));
  EXPECT_EQ(b.sub.floor_bound_a, d.sub.floor_bound_a);
  EXPECT_EQ(b.strong.temp_hi, 125);
}

// A LUT miss near the floor only: the LUT is served above a raised floor (every replayed point
// above it passed), the part below is left out and noted; a miss in strong inversion refuses the
// LUT whole.
TEST(ServedDomain, LutMissNearTheFloorRaisesItsFloorAndAMissAboveRefusesIt) {
  DeviceRun run = pdRun([](const Bias&) { return 0.0; });
  const DeviceFit& f = run.fits[0];
  // The LUT 7 % high at one subthreshold node (104 C, Vgs 0.1, Vds 0.5, Vsb 0.4); the laws exact.
  pdPlantLut(run, 104, 0.1, 0.5, 0.4, 1.07);
  double i_there = pdTruth(f, 104, 0.1, 0.5, 0.4);
  ASSERT_GT(std::fabs(i_there), kFloorFactor * floorAt(f.floor, 104));
  ASSERT_EQ(f.region(104, 0.1, 0.5, 0.4, i_there), DeviceFit::Region::subthreshold);
  ServedDomain d = pdDecide(run);
  EXPECT_TRUE(d.sub.served && d.strong.served);
  ASSERT_TRUE(d.lut.served) << d.lut.why;
  EXPECT_FALSE(d.lut.gates[0].pass && d.lut.gates[1].pass);
  double lut_there = run.luts[0].current(104, 0.1, 0.5, 0.4);
  EXPECT_NEAR(lut_there / i_there, 1.07, 1e-9);
  EXPECT_DOUBLE_EQ(d.lut.raised_floor_a, std::max(std::fabs(i_there), std::fabs(lut_there)));
  EXPECT_EQ(d.lut.why.rfind("left out: |I| <= ", 0), 0u) << d.lut.why;
  EXPECT_EQ(d.lut.note, "rejected/nfet_01v8_w0.65_l0.15_tt.lut.md");
  EXPECT_GE(d.lut.servedFloor(-40), d.lut.raised_floor_a);
  EXPECT_EQ(d.lut.temp_lo, -40);
  EXPECT_EQ(d.lut.temp_hi, 125);
  std::string note = rejectedNote(d, d.lut, {});
  EXPECT_NE(note.find("served in part"), std::string::npos);
  EXPECT_NE(note.find("lut_replay/tt/nfet_01v8_w0.65_l0.15"), std::string::npos);
  EXPECT_NE(note.find("+7.0 %"), std::string::npos) << note;
  ServedDomain b = ServedDomain::fromJson(d.toJson(), "memory");
  EXPECT_EQ(b.lut.raised_floor_a, d.lut.raised_floor_a);

  DeviceRun high = pdRun([](const Bias& b) { return b.temp_c == 38 && b.vgs == 1.5 ? -0.08 : 0.0; });
  ServedDomain h = pdDecide(high);
  EXPECT_FALSE(h.lut.served);
  EXPECT_NE(h.lut.why.find("cut into the domain"), std::string::npos) << h.lut.why;
  EXPECT_FALSE(h.strong.served);
  EXPECT_NE(h.strong.why.find("device_law"), std::string::npos) << h.strong.why;
  EXPECT_TRUE(h.sub.served);
  std::string hn = rejectedNote(h, h.strong, {});
  EXPECT_NE(hn.find("not served"), std::string::npos);
  EXPECT_NE(hn.find("+8.7 %"), std::string::npos) << hn;  // direct 8 % low: the law 1/0.92 - 1 high
  // Not served: no domain in the file, and it reads back as not served.
  ServedDomain hb = ServedDomain::fromJson(h.toJson(), "memory");
  EXPECT_FALSE(hb.lut.served);
  EXPECT_FALSE(hb.strong.served);
  EXPECT_EQ(hb.strong.why, h.strong.why);
}

// The raised floor is the larger of two misses at unequal currents, whichever comes first in the
// replayed points: the same floor with the held-out list reversed, and never the smaller.
TEST(ServedDomain, RaisedFloorIsTheLargerMissInEitherOrder) {
  DeviceRun run = pdRun([](const Bias&) { return 0.0; });
  const DeviceFit& f = run.fits[0];
  pdPlantLut(run, 104, 0.1, 0.5, 0.4, 1.07);
  pdPlantLut(run, 104, 0.2, 0.5, 0.4, 1.07);
  double lo = 0, hi = 0;
  for (double vgs : {0.1, 0.2}) {
    double i = pdTruth(f, 104, vgs, 0.5, 0.4), l = run.luts[0].current(104, vgs, 0.5, 0.4);
    ASSERT_EQ(f.region(104, vgs, 0.5, 0.4, i), DeviceFit::Region::subthreshold) << vgs;
    double m = std::max(std::fabs(i), std::fabs(l));
    (vgs == 0.1 ? lo : hi) = m;
  }
  ASSERT_LT(lo, hi);
  ServedDomain a = pdDecide(run);
  ASSERT_TRUE(a.lut.served) << a.lut.why;
  EXPECT_DOUBLE_EQ(a.lut.raised_floor_a, hi);
  std::reverse(run.biases[0].begin(), run.biases[0].end());
  std::reverse(run.direct[0].begin(), run.direct[0].end());
  run.replays = {replay(f, run.luts[0], run.biases[0], run.direct[0], run.uniform_points[0])};
  ServedDomain b = pdDecide(run);
  ASSERT_TRUE(b.lut.served) << b.lut.why;
  EXPECT_DOUBLE_EQ(b.lut.raised_floor_a, hi);
}

// A miss at a fitted end (not gated) shrinks that model's temperature range to the nearest
// held-out temperature and says so; the held-out gate still passes.
TEST(ServedDomain, AMissAtAnEndShrinksTheTemperatureRange) {
  DeviceRun run = pdRun([](const Bias& b) { return b.temp_c == 125 && b.vgs == 1.5 ? 0.06 : 0.0; });
  ServedDomain d = pdDecide(run);
  ASSERT_TRUE(d.strong.served);
  EXPECT_EQ(d.strong.temp_lo, -40);
  EXPECT_EQ(d.strong.temp_hi, 104);
  EXPECT_NE(d.strong.why.find("104..125 C"), std::string::npos) << d.strong.why;
  ASSERT_TRUE(d.lut.served);
  EXPECT_EQ(d.lut.temp_hi, 104);
  EXPECT_TRUE(d.sub.served);
  EXPECT_EQ(d.sub.temp_hi, 125);
  EXPECT_EQ(d.sub.why, "");
}

// The cold end likewise, and the held-out temperatures' least and greatest in either order of the
// replayed points: a miss at -40 C stops the range at -13 C, not at another held-out temperature.
TEST(ServedDomain, AMissAtTheColdEndShrinksTheRangeInEitherOrder) {
  for (int order = 0; order < 2; ++order) {
    DeviceRun run = pdRun([](const Bias& b) { return b.temp_c == -40 && b.vgs == 1.5 ? -0.06 : 0.0; });
    if (order) {
      std::reverse(run.biases[0].begin(), run.biases[0].end());
      std::reverse(run.direct[0].begin(), run.direct[0].end());
      std::reverse(run.end_biases[0].begin(), run.end_biases[0].end());
      std::reverse(run.end_direct[0].begin(), run.end_direct[0].end());
      run.replays = {replay(run.fits[0], run.luts[0], run.biases[0], run.direct[0], run.uniform_points[0])};
      run.ends = {replay(run.fits[0], run.luts[0], run.end_biases[0], run.end_direct[0])};
    }
    ServedDomain d = pdDecide(run);
    ASSERT_TRUE(d.strong.served) << order;
    EXPECT_EQ(d.strong.temp_lo, -13) << order;
    EXPECT_EQ(d.strong.temp_hi, 125) << order;
    EXPECT_EQ(d.sub.temp_lo, -40) << order;
  }
}

// Writing: a refused model's file of an earlier run is removed and a note says why; once served
// again the model is written and the note removed; the served-domain file carries each file's hash.
TEST(ServedDomain, WritingRemovesStaleModelsAndNotes) {
  const std::string dir = tempDir("pd-write");
  DeviceRun bad = pdRun([](const Bias& b) { return b.temp_c == 38 && b.vgs == 1.5 ? -0.08 : 0.0; });
  ServedDomain d = pdDecide(bad);
  ASSERT_FALSE(d.lut.served);
  ASSERT_FALSE(d.strong.served);
  ASSERT_TRUE(d.sub.served);
  const std::string base = dir + "/nfet_01v8_w0.65_l0.15_tt";
  writeFileAtomic(base + ".lut", "a LUT of an earlier run\n");
  writeFileAtomic(base + ".fit.json", "a fit of an earlier run\n");
  const std::string fit_text = bad.fits[0].toJson(), lut_text = bad.luts[0].text();
  writeServedDevice(dir, d, lut_text, fit_text, {});
  EXPECT_FALSE(fileExists(base + ".lut"));
  EXPECT_EQ(readFile(base + ".fit.json"), fit_text);  // the subthreshold law is served
  EXPECT_TRUE(fileExists(dir + "/rejected/nfet_01v8_w0.65_l0.15_tt.lut.md"));
  EXPECT_TRUE(fileExists(dir + "/rejected/nfet_01v8_w0.65_l0.15_tt.alpha-power-law.md"));
  EXPECT_FALSE(fileExists(dir + "/rejected/nfet_01v8_w0.65_l0.15_tt.subthreshold-law.md"));
  ServedDomain r = ServedDomain::fromJson(readFile(base + ".served.json"), "written");
  EXPECT_EQ(r.sub.file_hash, hash64Hex(fit_text));
  EXPECT_FALSE(r.lut.served);
  EXPECT_EQ(r.lut.note, "rejected/nfet_01v8_w0.65_l0.15_tt.lut.md");
  for (const std::string& f : {std::string("lut.md"), std::string("alpha-power-law.md")}) {
    std::string note = readFile(dir + "/rejected/nfet_01v8_w0.65_l0.15_tt." + f);
    EXPECT_NE(note.find("not served"), std::string::npos) << note;
    EXPECT_NE(note.find("not listed: obtra devices exits 1"), std::string::npos) << note;
    EXPECT_EQ(note.find("# obtra device LUT"), std::string::npos);  // never the model itself
  }

  DeviceRun good = pdRun([](const Bias&) { return 0.0; });
  ServedDomain g = pdDecide(good);
  writeServedDevice(dir, g, lut_text, fit_text, {});
  EXPECT_EQ(readFile(base + ".lut"), lut_text);
  EXPECT_FALSE(fileExists(dir + "/rejected/nfet_01v8_w0.65_l0.15_tt.lut.md"));
  EXPECT_FALSE(fileExists(dir + "/rejected/nfet_01v8_w0.65_l0.15_tt.alpha-power-law.md"));
  EXPECT_EQ(ServedDomain::fromJson(readFile(base + ".served.json"), "written").lut.file_hash, hash64Hex(lut_text));

  // Neither law served: no fit file.
  g.sub.served = g.strong.served = false;
  g.sub.why = g.strong.why = "not served: planted";
  g.sub.note = "rejected/nfet_01v8_w0.65_l0.15_tt.subthreshold-law.md";
  g.strong.note = "rejected/nfet_01v8_w0.65_l0.15_tt.alpha-power-law.md";
  writeServedDevice(dir, g, lut_text, fit_text, {});
  EXPECT_FALSE(fileExists(base + ".fit.json"));
  EXPECT_NE(readFile(dir + "/rejected/nfet_01v8_w0.65_l0.15_tt.subthreshold-law.md").find("Neither law is served"),
            std::string::npos);
}

// ---------------------------------------------------------------------------------------------
// predict device

// pfet voltages as magnitudes and as signed values give the same current and say which reading
// was assumed; the case of the issue (signed, 112 C) gives a finite value or one line.
TEST(PredictDevice, PfetSignedAndMagnitudesAgree) {
  PdFiles p = pdFiles("pd-sign", kPdPfet);
  PdResult m = pdPredict(p, "--temp 60 --vgs 1.2 --vds 0.9 --vsb 0.3");
  PdResult s = pdPredict(p, "--temp 60 --vgs -1.2 --vds -0.9 --vsb -0.3");
  ASSERT_TRUE(pdServed(m));
  ASSERT_TRUE(pdServed(s));
  EXPECT_EQ(m.out, s.out);
  EXPECT_NE(m.err.find("pfet voltages read as magnitudes"), std::string::npos) << m.err;
  EXPECT_NE(s.err.find("pfet voltages read as signed values"), std::string::npos) << s.err;
  PdResult ml = pdPredict(p, "--lut --temp 60 --vgs 0.7 --vds 0.9 --vsb 0.3");
  PdResult sl = pdPredict(p, "--lut --temp 60 --vgs -0.7 --vds -0.9 --vsb -0.3");
  ASSERT_TRUE(pdServed(ml));
  ASSERT_TRUE(pdServed(sl));
  EXPECT_EQ(ml.out, sl.out);
  // Zero Vsb fits both readings.
  EXPECT_EQ(pdPredict(p, "--temp 60 --vgs -1.2 --vds -0.9 --vsb 0").out, pdPredict(p, "--temp 60 --vgs -1.2 --vds -0.9").out);
  for (const char* lut : {"", "--lut "}) {
    PdResult r = pdPredict(p, std::string(lut) + "--vgs -0.09 --vds -0.31 --vsb -0.23 --temp 112");
    if (r.rc == 0) {
      EXPECT_TRUE(pdServed(r)) << lut;
    } else {
      EXPECT_EQ(r.errLines(), 1) << r.err;
      EXPECT_EQ(r.out, "");
    }
    EXPECT_EQ(r.out.find("nan"), std::string::npos);
    EXPECT_EQ(r.out.find("inf"), std::string::npos);
  }
}

// Bad input: one line, non-zero exit, before any file is read.
TEST(PredictDevice, BadInputIsOneLine) {
  PdFiles p = pdFiles("pd-bad", kPdPfet);
  EXPECT_TRUE(pdRefused(pdPredict(p, "--temp 60 --vgs -1.2 --vds 0.9 --vsb -0.3"), "mix signs"));
  EXPECT_TRUE(pdRefused(pdPredict(p, "--temp 60 --vgs 1.2 --vds 0.9 --vsb -0.3"), "mix signs"));
  EXPECT_TRUE(pdRefused(pdPredict(p, "--temp 60 --vgs nan --vds 0.9"), "not a finite number"));
  EXPECT_TRUE(pdRefused(pdPredict(p, "--temp 60 --vgs 1.2 --vds inf"), "not a finite number"));
  EXPECT_TRUE(pdRefused(pdPredict(p, "--temp nan --vgs 1.2 --vds 0.9"), "not a finite number"));
  EXPECT_TRUE(pdRefused(pdPredict(p, "--temp 60 --vgs 1.2V --vds 0.9"), "not a number"));
  EXPECT_TRUE(pdRefused(pdPredict(p, "--temp 60 --vgs 1.2 --vds 2.5"), "past 1.8 V"));
  EXPECT_TRUE(pdRefused(pdPredict(p, "--temp 60 --vgs -1.9 --vds -0.9"), "past 1.8 V"));
  EXPECT_TRUE(pdRefused(pdPredict(p, "--temp 130 --vgs 1.2 --vds 0.9"), "outside -40..125 C"));
  EXPECT_TRUE(pdRefused(pdPredict(p, "--temp -60 --vgs 1.2 --vds 0.9"), "outside -40..125 C"));
  PdFiles n = pdFiles("pd-bad-n", kPdNfet);
  EXPECT_TRUE(pdRefused(pdPredict(n, "--temp 60 --vgs 1.2 --vds 0.9 --vsb -0.1"), "nfet voltages are >= 0"));
  EXPECT_TRUE(pdRefused(pdPredict(n, "--temp 60 --vgs -1.2 --vds -0.9"), "nfet voltages are >= 0"));
  EXPECT_TRUE(pdServed(pdPredict(n, "--temp 60 --vgs 1.2 --vds 0.9 --vsb 0.1")));
}

// Moderate inversion: neither law, refused naming the LUT; the LUT itself is served there.
TEST(PredictDevice, ModerateInversionRefusedNamingTheLut) {
  PdFiles p = pdFiles("pd-mod", kPdNfet);
  double t = 25, vds = 0.9, vsb = 0.2;
  double vgs = 0.5 * (p.fit.subTop(t, vds, vsb) + p.fit.strongBottom(t, vds, vsb));
  ASSERT_EQ(p.fit.region(t, vgs, vds, vsb), DeviceFit::Region::moderate);
  EXPECT_TRUE(pdRefused(pdPredict(p, pdArgs(t, vgs, vds, vsb)), "moderate inversion"));
  EXPECT_TRUE(pdRefused(pdPredict(p, pdArgs(t, vgs, vds, vsb)), "add --lut"));
  EXPECT_TRUE(pdServed(pdPredict(p, "--lut " + pdArgs(t, vgs, vds, vsb))));
}

// A model in rejected/ is refused, naming its note; the others stay served.
TEST(PredictDevice, RejectedModelsAreRefused) {
  PdFiles p = pdFiles("pd-rej", kPdNfet);
  for (ServedModel* m : {&p.served.strong, &p.served.lut}) {
    m->served = false;
    m->why = "not served: its held-out replay missed the gate: worst -8.0 % at 38 C";
    m->note = "rejected/nfet_01v8_w0.65_l0.15_tt." + std::string(m == &p.served.lut ? "lut" : "alpha-power-law") + ".md";
  }
  p.writeServed();
  EXPECT_TRUE(pdRefused(pdPredict(p, pdArgs(25, 1.5, 0.9, 0.2)), "alpha-power law is not served"));
  EXPECT_TRUE(pdRefused(pdPredict(p, pdArgs(25, 1.5, 0.9, 0.2)), "rejected/nfet_01v8_w0.65_l0.15_tt.alpha-power-law.md"));
  EXPECT_TRUE(pdRefused(pdPredict(p, "--lut " + pdArgs(25, 1.5, 0.9, 0.2)), "LUT is not served"));
  EXPECT_TRUE(pdServed(pdPredict(p, pdArgs(25, 0.3, 0.9, 0.2))));
  // In moderate inversion the refusal says the LUT is not served either.
  double vgs = 0.5 * (p.fit.subTop(25, 0.9, 0.2) + p.fit.strongBottom(25, 0.9, 0.2));
  EXPECT_TRUE(pdRefused(pdPredict(p, pdArgs(25, vgs, 0.9, 0.2)), "the LUT is not served either"));
  // Neither law: the fit is not served at all.
  p.served.sub.served = false;
  p.served.sub.why = "not served: missed";
  p.writeServed();
  EXPECT_TRUE(pdRefused(pdPredict(p, pdArgs(25, 0.3, 0.9, 0.2)), "neither law"));
}

// No served-domain file, a garbled one, one for another device, and a model file changed after it
// was written: refused with one line that says what to run.
TEST(PredictDevice, MissingOrGarbledServedFileRefused) {
  PdFiles p = pdFiles("pd-file", kPdNfet);
  const std::string path = p.base() + ".served.json", good = readFile(path);
  std::remove(path.c_str());
  EXPECT_TRUE(pdRefused(pdPredict(p, pdArgs(25, 1.5, 0.9, 0.2)), "no served-domain file"));
  EXPECT_TRUE(pdRefused(pdPredict(p, "--lut " + pdArgs(25, 1.5, 0.9, 0.2)), "obtra devices --devices nfet_01v8"));
  writeFileAtomic(path, good.substr(0, good.size() / 2));
  EXPECT_TRUE(pdRefused(pdPredict(p, pdArgs(25, 1.5, 0.9, 0.2)), "malformed served-domain file"));
  writeFileAtomic(path, "");
  EXPECT_TRUE(pdRefused(pdPredict(p, pdArgs(25, 1.5, 0.9, 0.2)), "malformed served-domain file"));
  std::string no_lut = good;
  no_lut.replace(no_lut.find("\"LUT\""), 5, "\"lut?\"");
  writeFileAtomic(path, no_lut);
  EXPECT_TRUE(pdRefused(pdPredict(p, "--lut " + pdArgs(25, 1.5, 0.9, 0.2)), "malformed served-domain file"));
  std::string bad_range = good;
  size_t at = bad_range.find("\"vds\"");
  ASSERT_NE(at, std::string::npos);
  bad_range.replace(at, 5, "\"vdz\"");
  writeFileAtomic(path, bad_range);
  EXPECT_TRUE(pdRefused(pdPredict(p, pdArgs(25, 1.5, 0.9, 0.2)), "malformed served-domain file"));
  ServedDomain other = p.served;
  other.spec.l_um = 0.18;
  writeFileAtomic(path, other.toJson());
  EXPECT_TRUE(pdRefused(pdPredict(p, pdArgs(25, 1.5, 0.9, 0.2)), "not nfet_01v8_w0.65_l0.15"));
  writeFileAtomic(path, good);
  EXPECT_TRUE(pdServed(pdPredict(p, pdArgs(25, 1.5, 0.9, 0.2))));
  // The fit changed after the served file was written.
  p.fit.domains.strong_delta_v = 0.1;
  writeFileAtomic(p.base() + ".fit.json", p.fit.toJson());
  EXPECT_TRUE(pdRefused(pdPredict(p, pdArgs(25, 1.5, 0.9, 0.2)), "hash differs"));
}

// Each range just inside (served) and just outside (refused), on each side: temperature, Vds, Vsb
// (the swept ranges, and a narrower served range as a shrunk domain would have), the subthreshold
// law's floor and the LUT's raised floor.
TEST(PredictDevice, DomainBoundariesJustInsideAndJustOutside) {
  PdFiles p = pdFiles("pd-edge", kPdNfet);
  // The swept ranges: -40..125 C, Vds 0.05..1.8 V, Vsb 0..0.6 V (strong inversion and the LUT).
  for (const char* lut : {"", "--lut "}) {
    std::string l = lut;
    EXPECT_TRUE(pdServed(pdPredict(p, l + pdArgs(-40, 1.5, 0.9, 0.2)))) << l;
    EXPECT_TRUE(pdRefused(pdPredict(p, l + pdArgs(-40.01, 1.5, 0.9, 0.2)), "outside -40..125 C")) << l;
    EXPECT_TRUE(pdServed(pdPredict(p, l + pdArgs(125, 1.5, 0.9, 0.2)))) << l;
    EXPECT_TRUE(pdRefused(pdPredict(p, l + pdArgs(125.01, 1.5, 0.9, 0.2)), "outside -40..125 C")) << l;
    EXPECT_TRUE(pdServed(pdPredict(p, l + pdArgs(25, 1.5, 0.05, 0.2)))) << l;
    EXPECT_TRUE(pdRefused(pdPredict(p, l + pdArgs(25, 1.5, 0.049, 0.2)), "|Vds| 0.049 V is outside")) << l;
    EXPECT_TRUE(pdServed(pdPredict(p, l + pdArgs(25, 1.5, 1.8, 0.2)))) << l;
    EXPECT_TRUE(pdRefused(pdPredict(p, l + pdArgs(25, 1.5, 1.801, 0.2)), "past 1.8 V")) << l;
    EXPECT_TRUE(pdServed(pdPredict(p, l + pdArgs(25, 1.5, 0.9, 0)))) << l;
    EXPECT_TRUE(pdRefused(pdPredict(p, l + pdArgs(25, 1.5, 0.9, -0.001)), "nfet voltages are >= 0")) << l;
    EXPECT_TRUE(pdServed(pdPredict(p, l + pdArgs(25, 1.5, 0.9, 0.6)))) << l;
    EXPECT_TRUE(pdRefused(pdPredict(p, l + pdArgs(25, 1.5, 0.9, 0.601)), "|Vsb| 0.601 V is outside")) << l;
  }

  // A shrunk subthreshold domain: T -13..104 C, Vds 0.2..1.5 V, Vsb 0.1..0.5 V.
  ServedModel& s = p.served.sub;
  s.temp_lo = -13, s.temp_hi = 104, s.vds_lo = 0.2, s.vds_hi = 1.5, s.vsb_lo = 0.1, s.vsb_hi = 0.5;
  p.writeServed();
  // Each probe 20 mV under the subthreshold domain's top at the inside point (the same Vgs just
  // outside), so that only the range decides.
  auto probe = [&](double t_in, double vds_in, double vsb_in, double t, double vds, double vsb) {
    double vgs = p.fit.subTop(t_in, vds_in, vsb_in) - 0.02;
    EXPECT_EQ(p.fit.region(t_in, vgs, vds_in, vsb_in), DeviceFit::Region::subthreshold) << t_in << " " << vds_in << " " << vsb_in;
    return pdPredict(p, pdArgs(t, vgs, vds, vsb));
  };
  EXPECT_TRUE(pdServed(probe(-13, 0.8, 0.3, -13, 0.8, 0.3)));
  EXPECT_TRUE(pdRefused(probe(-13, 0.8, 0.3, -13.01, 0.8, 0.3), "T -13.01 C is outside the subthreshold law's served range -13..104 C"));
  EXPECT_TRUE(pdServed(probe(104, 0.8, 0.3, 104, 0.8, 0.3)));
  EXPECT_TRUE(pdRefused(probe(104, 0.8, 0.3, 104.01, 0.8, 0.3), "T 104.01 C is outside"));
  EXPECT_TRUE(pdServed(probe(25, 0.2, 0.3, 25, 0.2, 0.3)));
  EXPECT_TRUE(pdRefused(probe(25, 0.2, 0.3, 25, 0.199, 0.3), "|Vds| 0.199 V is outside"));
  EXPECT_TRUE(pdServed(probe(25, 1.5, 0.3, 25, 1.5, 0.3)));
  EXPECT_TRUE(pdRefused(probe(25, 1.5, 0.3, 25, 1.501, 0.3), "|Vds| 1.501 V is outside"));
  EXPECT_TRUE(pdServed(probe(25, 0.8, 0.1, 25, 0.8, 0.1)));
  EXPECT_TRUE(pdRefused(probe(25, 0.8, 0.1, 25, 0.8, 0.099), "|Vsb| 0.099 V is outside"));
  EXPECT_TRUE(pdServed(probe(25, 0.8, 0.5, 25, 0.8, 0.5)));
  EXPECT_TRUE(pdRefused(probe(25, 0.8, 0.5, 25, 0.8, 0.501), "|Vsb| 0.501 V is outside"));
  // The strong-inversion law keeps its own (whole) range.
  EXPECT_TRUE(pdServed(pdPredict(p, pdArgs(-40, 1.5, 0.9, 0.2))));
  // A LUT whose ends did not count: -13..104 C.
  p.served.lut.temp_lo = -13, p.served.lut.temp_hi = 104;
  p.writeServed();
  EXPECT_TRUE(pdServed(pdPredict(p, "--lut " + pdArgs(-13, 1.5, 0.9, 0.2))));
  EXPECT_TRUE(pdRefused(pdPredict(p, "--lut " + pdArgs(-13.01, 1.5, 0.9, 0.2)), "T -13.01 C is outside the LUT's served range"));
  EXPECT_TRUE(pdServed(pdPredict(p, "--lut " + pdArgs(104, 1.5, 0.9, 0.2))));
  EXPECT_TRUE(pdRefused(pdPredict(p, "--lut " + pdArgs(104.01, 1.5, 0.9, 0.2)), "T 104.01 C is outside the LUT's served range"));
  p.served.lut.temp_lo = -40, p.served.lut.temp_hi = 125;

  // The subthreshold law's floor at -40 C, Vds 0.1 V, Vsb 0.6 V (the law under floor_bound_a at Vgs 0).
  s.temp_lo = -40, s.temp_hi = 125, s.vds_lo = 0.05, s.vds_hi = 1.8, s.vsb_lo = 0, s.vsb_hi = 0.6;
  p.writeServed();
  const double fb = p.fit.domains.floor_bound_a;
  ASSERT_LT(std::fabs(p.fit.sub.current(-40, 0, 0.1, 0.6)), fb);
  double v_floor = pdCrossing([&](double v) { return std::fabs(p.fit.sub.current(-40, v, 0.1, 0.6)); }, fb, 0,
                              p.fit.subTop(-40, 0.1, 0.6));
  EXPECT_TRUE(pdServed(pdPredict(p, pdArgs(-40, v_floor + 0.002, 0.1, 0.6))));
  EXPECT_TRUE(pdRefused(pdPredict(p, pdArgs(-40, v_floor - 0.002, 0.1, 0.6)), "below the subthreshold law's floor"));

  // The LUT's floor raised to its value at a grid node: 1 mV above it served, 1 mV below refused.
  const double t = 71, vds = 0.5, vsb = 0.4, node = 0.2;
  ServedModel& L = p.served.lut;
  L.raised_floor_a = std::fabs(p.lut.current(t, node, vds, vsb));
  ASSERT_GT(L.raised_floor_a, std::max(L.floor_factor * 3.1e-14, L.floor_bound_a));
  p.writeServed();
  EXPECT_TRUE(pdServed(pdPredict(p, "--lut " + pdArgs(t, node + 0.001, vds, vsb))));
  EXPECT_TRUE(pdRefused(pdPredict(p, "--lut " + pdArgs(t, node - 0.001, vds, vsb)), "below the LUT's served floor"));
  EXPECT_TRUE(pdRefused(pdPredict(p, "--lut " + pdArgs(t, 0, vds, vsb)), "below the LUT's served floor"));
}

// A model that gives no finite number is refused, never printed as nan or inf: a LUT of 1e308 A
// (past the range of asinh(I / 1 aA)) and a subthreshold law whose threshold makes exp() overflow.
TEST(PredictDevice, NonFiniteValueIsRefused) {
  PdFiles p = pdFiles("pd-inf", kPdNfet);
  DeviceLut big = p.lut;
  for (auto& x : big.i_channel) x = 1e308;
  std::string text = big.text();
  writeFileAtomic(p.base() + ".lut", text);
  p.served.lut.file_hash = hash64Hex(text);
  p.writeServed();
  ASSERT_FALSE(std::isfinite(big.current(25, 1.5, 0.9, 0.2)));
  EXPECT_TRUE(pdRefused(pdPredict(p, "--lut " + pdArgs(25, 1.5, 0.9, 0.2)), "not a finite number"));

  p.fit.sub.vth_v.c[0] = -1e3;
  p.writeFit();
  p.writeServed();
  ASSERT_FALSE(std::isfinite(p.fit.sub.current(25, 0.3, 0.9, 0.2)));
  ASSERT_EQ(p.fit.region(25, 0.3, 0.9, 0.2), DeviceFit::Region::subthreshold);
  EXPECT_TRUE(pdRefused(pdPredict(p, pdArgs(25, 0.3, 0.9, 0.2)), "not a finite number"));
}

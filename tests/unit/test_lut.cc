// The device look-up table (src/dev/lut.cc): interpolation off the grid in every axis, in the first
// and last interval of each, against a closed form evaluated apart; the reported bias against
// ngspice; malformed tables; and the held-out draws that the replay gates it with.
#include <gtest/gtest.h>

#include <cmath>
#include <limits>
#include <random>
#include <string>
#include <vector>

#include "dev/analysis.hh"
#include "dev/lut.hh"
#include "util/fs.hh"

namespace obtra {
namespace {

// A FET-like source current, closed form: an EKV-style channel current (exponential in Vgs below
// threshold, square-law above; threshold falling 1.5 mV/K, body effect, DIBL; the drain factor
// 1 - exp(-Vds/vT)) minus a reverse source-junction current that saturates at 1e-14 A within a few
// vT of Vsb, plus gmin * Vsb. The values mimic the sky130 pfet_01v8_hvt W1 L0.18 sweep: at Vgs
// 0.09, Vds 0.31, Vsb 0.23 V the channel carries 6e-16 A at 25 C, 9e-15 A at 50 C, 1.5e-12 A at
// 112 C, so the source current changes sign between 25 and 50 C, as the measured table does.
struct ClosedForm {
  static constexpr double kBoltzmann_eV = 8.617333262e-5;
  static constexpr double kReverse_a = 1e-14, kGmin_s = 1e-15;
  static double vt(double t) { return kBoltzmann_eV * (t + 273.15); }
  static double channel(double t, double vgs, double vds, double vsb) {
    const double tk = t + 273.15, v = vt(t), n = 1.4 + 4e-4 * (t - 25);
    const double vth = 0.8 - 1.5e-3 * (t - 25) + 0.25 * (std::sqrt(0.75 + vsb) - std::sqrt(0.75)) - 0.04 * vds;
    const double beta = 2e-4 * std::pow(tk / 300.15, -1.5);
    const double f = std::log1p(std::exp((vgs - vth) / (2 * n * v)));
    return 2 * n * beta * v * v * f * f * (1 - std::exp(-vds / v));
  }
  static double reverse(double t, double vsb) { return kReverse_a * (1 - std::exp(-vsb / vt(t))) + kGmin_s * vsb; }
  static double source(double t, double vgs, double vds, double vsb) {
    return channel(t, vgs, vds, vsb) - reverse(t, vsb);
  }
};

// The standard sweep grid filled from the closed form, as sweepResults fills it from ngspice:
// i_channel is the source current, i_source_vds0 the source current at Vds = Vgs = 0.
DeviceLut closedFormLut() {
  DeviceData d;
  d.spec = DeviceSpec{"pfet_01v8_hvt", 1.0, 0.18, "closed form"};
  d.corner = "tt";
  d.gmin = ClosedForm::kGmin_s;
  d.model_lib = "none (closed form)";
  d.ngspice_version = "none";
  d.grid = SweepGrid::standard();
  const SweepGrid& g = d.grid;
  d.i_channel.resize(g.size());
  for (size_t it = 0; it < g.temps_c.size(); ++it)
    for (size_t ib = 0; ib < g.vsb.size(); ++ib)
      for (size_t id = 0; id < g.vds.size(); ++id)
        for (size_t ig = 0; ig < g.vgs.size(); ++ig)
          d.i_channel[d.index(it, ib, id, ig)] = ClosedForm::source(g.temps_c[it], g.vgs[ig], g.vds[id], g.vsb[ib]);
  for (double t : g.temps_c) for (double vsb : g.vsb) d.i_source_vds0.push_back(ClosedForm::source(t, 0, 0, vsb));
  return DeviceLut::fromData(d);
}

// Off the grid in every axis; the first and the last interval of each axis are among the values
// (T -40..-20 and 100..125 C, Vsb 0..0.1 and 0.5..0.6, Vds 0.05..0.1 and 1.75..1.8, Vgs 0..0.025
// and 1.775..1.8 V), and so is the reported bias (112 C, Vgs 0.09, Vds 0.31, Vsb 0.23 V).
const std::vector<double> kTemps = {-33.3, -7.7, 37.2, 62.5, 88.1, 104.0, 112.0, 121.4};
const std::vector<double> kVsb = {0.03, 0.23, 0.27, 0.56};
const std::vector<double> kVds = {0.07, 0.31, 1.12, 1.78};
const std::vector<double> kVgs = {0.012, 0.09, 0.213, 0.61, 1.21, 1.788};

struct Worst {
  double rel = 0, abs_below = 0;  // relative error where |I| >= 10 x 1e-14 A; absolute error below
  int n_rel = 0, n_abs = 0;
  std::string where;
};
// Over the points whose Vsb and Vds pass `take`.
template <class Take>
Worst closedFormWorst(const DeviceLut& lut, Take take) {
  Worst w;
  for (double t : kTemps)
    for (double vsb : kVsb)
      for (double vds : kVds)
        for (double vgs : kVgs) {
          if (!take(vsb, vds)) continue;
          const double want = ClosedForm::source(t, vgs, vds, vsb), got = lut.current(t, vgs, vds, vsb);
          if (std::fabs(want) >= 10 * ClosedForm::kReverse_a) {
            ++w.n_rel;
            double e = (got - want) / want;
            if (std::fabs(e) > std::fabs(w.rel))
              w.rel = e, w.where = ::testing::PrintToString(std::vector<double>{t, vgs, vds, vsb});
          } else {
            ++w.n_abs;
            w.abs_below = std::max(w.abs_below, std::fabs(got - want));
          }
        }
  std::cout << "closed form: worst " << 100 * w.rel << " % at (T, Vgs, Vds, Vsb) " << w.where << " of " << w.n_rel
            << " points >= 1e-13 A; worst absolute error " << w.abs_below << " A of " << w.n_abs << " below\n";
  return w;
}

}  // namespace

// Measured with the fix (interpolation on the current minus the Vds = 0 current), 4 x 4 x 6
// biases at each of 8 temperatures: worst -0.05 % of 329 points at or above 1e-13 A and 1.7e-17 A
// below (of 103) away from the first Vds and Vsb intervals. In the first Vds interval (Vds 0.07 V)
// worst -1.5 %: the drain factor 1 - exp(-Vds/vT) bends most there; in the first Vsb interval
// (Vsb 0.03 V) worst +1.9 % and 3.1e-15 A: the junction current saturates within a few vT, which
// the 0.1 V Vsb step does not follow. The bounds sit above these, far below the fault: the v1
// table (the source current itself interpolated) was measured here at +17353 % (112 C, Vgs 0.012,
// Vds 0.31, Vsb 0.56 V) and 3.8e-12 A below 1e-13 A.
TEST(Lut, ClosedFormOffGridInEveryAxisAndItsEndIntervals) {
  const DeviceLut lut = closedFormLut();
  const Worst all = closedFormWorst(lut, [](double, double) { return true; });
  EXPECT_GT(all.n_rel, 500);
  EXPECT_GT(all.n_abs, 100);
  EXPECT_LE(std::fabs(all.rel), 0.025) << all.where;
  EXPECT_LE(all.abs_below, 0.5 * ClosedForm::kReverse_a);
  const Worst inner = closedFormWorst(lut, [](double vsb, double vds) { return vsb > 0.1 && vds > 0.1; });
  EXPECT_GT(inner.n_rel, 200);
  EXPECT_LE(std::fabs(inner.rel), 0.0025) << inner.where;
  EXPECT_LE(inner.abs_below, 0.01 * ClosedForm::kReverse_a);
}

// The reported fault, on the closed form: every degree from 100 to 125 C at the reported bias and
// at Vsb 0.2..0.3 V. Measured with the fix: worst -0.006 %; the v1 table: -49.4 %.
TEST(Lut, ClosedFormLastTemperatureIntervalAtVsb02To03) {
  const DeviceLut lut = closedFormLut();
  double worst = 0;
  for (double t = 100; t <= 125; t += 1)
    for (double vsb : {0.2, 0.23, 0.26, 0.3}) {
      const double want = ClosedForm::source(t, 0.09, 0.31, vsb);
      ASSERT_GT(want, 10 * ClosedForm::kReverse_a);
      const double e = (lut.current(t, 0.09, 0.31, vsb) - want) / want;
      if (std::fabs(e) > std::fabs(worst)) worst = e;
      EXPECT_NEAR(e, 0, 0.01) << t << " C, Vsb " << vsb;
    }
  std::cout << "closed form, 100..125 C, Vgs 0.09, Vds 0.31, Vsb 0.2..0.3 V: worst " << 100 * worst << " %\n";
}

// The measured table at the reported bias: the committed excerpt holds the nodes the whole table
// interpolates on there (written by obtra devices, tt, ngspice-45), against direct operating
// points of the same deck (op_fet_point.sp through measureBiases, source current, ngspice-45).
// Measured: within 0.013 % at all four. v1 (the source current itself interpolated, on the same
// nodes) gave -32.9 % at 112 C, -16.4 % at 104 C, +111.7 % at 88 C and -12.3 % at 120.5 C.
TEST(Lut, MeasuredTableAtTheReportedBias) {
  const std::string path = std::string(OBTRA_SOURCE_DIR) + "/tests/cases/lut_pfet_01v8_hvt_w1_l0.18_stencil.lut";
  const DeviceLut lut = DeviceLut::parse(readFile(path), path);
  struct Point {
    double t, vgs, vds, vsb, direct_a;
  };
  const Point pts[] = {{112, 0.09, 0.31, 0.23, 1.52478e-12},
                       {104, 0.09, 0.31, 0.23, 8.58838e-13},
                       {88, 0.08, 0.34, 0.27, 1.48123e-13},
                       {120.5, 0.095, 0.33, 0.21, 3.52327e-12}};
  for (const Point& p : pts) {
    const double got = lut.current(p.t, p.vgs, p.vds, p.vsb);
    std::cout << p.t << " C, Vgs " << p.vgs << ", Vds " << p.vds << ", Vsb " << p.vsb << ": LUT " << got
              << " A, ngspice " << p.direct_a << " A, " << 100 * (got / p.direct_a - 1) << " %\n";
    EXPECT_NEAR(got / p.direct_a, 1, 0.01) << p.t << " C";
  }
}

// text() and parse() keep the Vds = 0 rows: the same current back, to the printed digits.
TEST(Lut, RoundTripKeepsTheVds0Rows) {
  const DeviceLut a = closedFormLut();
  const DeviceLut b = DeviceLut::parse(a.text(), "memory");
  ASSERT_EQ(b.i_source_vds0.size(), a.i_source_vds0.size());
  for (size_t k = 0; k < a.i_source_vds0.size(); ++k)
    EXPECT_NEAR(b.i_source_vds0[k], a.i_source_vds0[k], 1e-6 * std::fabs(a.i_source_vds0[k]) + 1e-40);
  for (double t : {-33.3, 112.0})
    for (double vgs : {0.09, 1.21}) {
      const double x = a.current(t, vgs, 0.31, 0.23), y = b.current(t, vgs, 0.31, 0.23);
      EXPECT_NEAR(y / x, 1, 1e-5);
    }
}

// Truncated, garbled or earlier tables are refused with obtra::Error, never read as numbers.
TEST(Lut, GarbledOrTruncatedTablesThrow) {
  const std::string path = std::string(OBTRA_SOURCE_DIR) + "/tests/cases/lut_pfet_01v8_hvt_w1_l0.18_stencil.lut";
  const std::string good = readFile(path);
  ASSERT_NO_THROW(DeviceLut::parse(good, "good"));
  // Cut anywhere: inside the header, inside a row, inside the last number, before the end line.
  for (size_t cut : {size_t(0), size_t(10), good.size() / 7, good.size() / 3, good.size() / 2, good.size() - 40,
                     good.size() - 17, good.size() - 16, good.size() - 1 - std::string("# end of table").size()})
    EXPECT_THROW(DeviceLut::parse(good.substr(0, cut), "cut"), Error) << "cut at " << cut;
  auto replaced = [&](const std::string& from, const std::string& to) {
    std::string s = good;
    size_t at = s.find(from);
    EXPECT_NE(at, std::string::npos) << from;
    return at == std::string::npos ? s : s.replace(at, from.size(), to);
  };
  const std::vector<std::string> garbled = {
      replaced("# obtra device LUT v2", "# obtra device LUT v1"),     // an earlier table
      replaced("# obtra device LUT v2", "# obtra device LUT v9"),     // an unknown one
      replaced("5.543420e-15", "5.5434x0e-15"),                       // a garbled number
      replaced("5.543420e-15", "nan"),                                // not a number
      replaced("5.543420e-15", "1e999"),                              // out of range
      replaced("5.543420e-15 ", ""),                                  // a value short
      replaced("# vds0 75", "# vds0 76"),                             // a vds0 row at the wrong temperature
      replaced("# vds0 100 ", "# vds0gone 100 "),                     // a vds0 row missing
      replaced("# axis vgs 4", "# axis vgs 5"),                       // an axis longer than its values
      replaced("# axis vgs 4 0.050000000000000003", "# axis vgs 4 0.125"),  // an axis not rising
      replaced("# axis vds 4", "# axis vds 99999999999"),             // an absurd count
      replaced("50 0.1 0.3 ", "50 0.1 0.35 "),                        // a row out of order
      replaced("# w_um 1", "# w_um one"),                             // a garbled header number
      replaced("# device sky130_fd_pr__pfet_01v8_hvt", ""),           // no device
      good + "50 0.1 0.25 1 2 3 4\n",                                 // text after the end line
      std::string("\x7f" "ELF\x02\x01\x01", 7),                       // not a table at all
  };
  for (size_t k = 0; k < garbled.size(); ++k) EXPECT_THROW(DeviceLut::parse(garbled[k], "garbled"), Error) << k;
}

namespace {

bool inside(double x, double lo, double hi) { return x > lo && x < hi; }

// Some draw in the first and some in the last interval of each axis (temperature too when `temps`).
void expectEveryEnd(const std::vector<Bias>& v, const SweepGrid& g, bool temps, const std::string& what) {
  struct Axis {
    const char* name;
    const std::vector<double>* nodes;
    double Bias::*field;
  };
  std::vector<Axis> axes = {{"vsb", &g.vsb, &Bias::vsb}, {"vds", &g.vds, &Bias::vds}, {"vgs", &g.vgs, &Bias::vgs}};
  if (temps) axes.push_back({"temp_c", &g.temps_c, &Bias::temp_c});
  for (const Axis& a : axes) {
    const auto& n = *a.nodes;
    int first = 0, last = 0;
    for (const Bias& b : v) first += inside(b.*a.field, n[0], n[1]), last += inside(b.*a.field, n[n.size() - 2], n.back());
    EXPECT_GE(first, 2) << what << ": first " << a.name << " interval";
    EXPECT_GE(last, 2) << what << ": last " << a.name << " interval";
  }
}

// The uniform draws as offGridBiases drew them before the edge draws were added (a copy).
std::vector<Bias> uniformDrawsAsBefore(const SweepGrid& g, const std::vector<double>& temps, int per_temp,
                                       unsigned seed) {
  std::mt19937 rng(seed);
  auto off = [&](const std::vector<double>& ax, double lo, double hi) {
    std::uniform_real_distribution<double> u(lo, hi);
    for (int attempt = 0; attempt < 1000; ++attempt) {
      double x = u(rng);
      bool near = false;
      for (double v : ax) near |= std::fabs(x - v) < 0.004;
      double r = std::round(x * 1e4) / 1e4;
      if (!near && r >= lo && r <= hi) return r;
    }
    return std::numeric_limits<double>::quiet_NaN();
  };
  std::vector<Bias> out;
  for (double t : temps)
    for (int k = 0; k < per_temp; ++k) {
      Bias b;
      b.temp_c = t;
      b.vgs = off(g.vgs, g.vgs.front(), g.vgs.back());
      b.vds = off(g.vds, g.vds.front(), g.vds.back());
      b.vsb = off(g.vsb, g.vsb.front(), g.vsb.back());
      out.push_back(b);
    }
  return out;
}

}  // namespace

// The draws the replay (and obtra check's lut_replay gate) takes: every axis's first and last
// interval, Vsb 0.2..0.3 V at 100..125 C, off the grid, the same on every run, and the uniform
// draws of before unchanged in front.
TEST(LutDraws, EveryAxisFirstAndLastIntervalAndTheReportedCorner) {
  const SweepGrid g = SweepGrid::standard();
  const auto held = heldOutBiases(g, 40, 1000);
  EXPECT_EQ(held.size(), heldOutBiases(g, 40, 1000).size());
  expectEveryEnd(held, g, true, "heldOutBiases");
  int hot = 0;
  for (const Bias& b : held) hot += inside(b.temp_c, 100, 125) && inside(b.vsb, 0.2, 0.3);
  EXPECT_GE(hot, 4);
  for (const Bias& b : held) {
    for (double v : g.vgs) EXPECT_GE(std::fabs(b.vgs - v), 0.0039);
    for (double v : g.vds) EXPECT_GE(std::fabs(b.vds - v), 0.0039);
    for (double v : g.vsb) EXPECT_GE(std::fabs(b.vsb - v), 0.0039);
  }
  const auto before = uniformDrawsAsBefore(g, heldOutTemps(), 40, 1000);
  ASSERT_GT(held.size(), before.size());
  for (size_t k = 0; k < before.size(); ++k) {
    EXPECT_EQ(held[k].temp_c, before[k].temp_c);
    EXPECT_EQ(held[k].vgs, before[k].vgs);
    EXPECT_EQ(held[k].vds, before[k].vds);
    EXPECT_EQ(held[k].vsb, before[k].vsb);
  }
  const auto ends = offGridBiases(g, fittedEndTemps(g), 40, 3000);
  expectEveryEnd(ends, g, false, "offGridBiases at the fitted ends");
  const auto ends_before = uniformDrawsAsBefore(g, fittedEndTemps(g), 40, 3000);
  ASSERT_GT(ends.size(), ends_before.size());
  for (size_t k = 0; k < ends_before.size(); ++k) EXPECT_EQ(ends[k].vgs, ends_before[k].vgs);

  // In the laws' domains (a fit written by obtra devices): subthreshold draws at each end of Vsb
  // and Vds and in the first Vgs interval, strong inversion in the last; Vsb 0.2..0.3 V at 104 C.
  const std::string fpath = std::string(OBTRA_SOURCE_DIR) + "/tests/cases/fit_pfet_01v8_hvt_w1_l0.18_tt.json";
  const DeviceFit fit = DeviceFit::fromJson(readFile(fpath), fpath);
  const auto region = heldOutRegionBiases(fit, g, heldOutTemps(), 40, 2006);
  expectEveryEnd(region, g, false, "heldOutRegionBiases");
  int sub_hot = 0, sub_first_vgs = 0, strong_last_vgs = 0;
  for (const Bias& b : region) {
    const auto r = fit.region(b.temp_c, b.vgs, b.vds, b.vsb);
    EXPECT_TRUE(r == DeviceFit::Region::subthreshold || r == DeviceFit::Region::strong);
    if (r == DeviceFit::Region::subthreshold) {
      sub_hot += inside(b.temp_c, 100, 125) && inside(b.vsb, 0.2, 0.3);
      sub_first_vgs += inside(b.vgs, g.vgs[0], g.vgs[1]);
    } else {
      strong_last_vgs += inside(b.vgs, g.vgs[g.vgs.size() - 2], g.vgs.back());
    }
  }
  EXPECT_GE(sub_hot, 4);
  EXPECT_GE(sub_first_vgs, 2);
  EXPECT_GE(strong_last_vgs, 2);
}

}  // namespace obtra

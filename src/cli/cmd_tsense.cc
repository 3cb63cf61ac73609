#include <fmt/format.h>

#include <chrono>
#include <algorithm>
#include <cmath>
#include <optional>

#include "charz/leak_ring.hh"
#include "cli/common.hh"
#include "fit/tsense.hh"
#include "report/plot.hh"
#include "report/stats.hh"
#include "util/fs.hh"

namespace obtra::cli {

namespace {
struct TsenseArgs {
  std::string corners = "tt,ss,ff,sf", vdds = "1.2,1.5,1.8,1.95", out_dir = "out/tsense";
  int stages = 5;
  double t1 = 20, t2 = 80;
};

// Temperature-estimate error (C) over a sweep: worst (signed, with where) and median |error|.
struct TempErrors {
  double worst = 0, median = 0, worst_at = 0;
};
TempErrors tempErrors(const std::vector<std::pair<double, double>>& t_err) {
  TempErrors e;
  std::vector<double> a;
  for (auto& [t, err] : t_err) {
    a.push_back(std::fabs(err));
    if (std::fabs(err) >= std::fabs(e.worst)) e.worst = err, e.worst_at = t;
  }
  std::sort(a.begin(), a.end());
  if (!a.empty()) e.median = a.size() % 2 ? a[a.size() / 2] : 0.5 * (a[a.size() / 2 - 1] + a[a.size() / 2]);
  return e;
}
}  // namespace

std::vector<double> tsenseTemps() {
  std::vector<double> t;
  for (double x = 10; x <= 100; x += 5) t.push_back(x);
  return t;
}

TsenseResult estimateErrors(const std::vector<LeakRingPoint>& sweep, double t1, double t2,
                            const ShapeFit* shape_ref, bool skip_ref_temps) {
  auto at = [&](double t) {
    for (auto& p : sweep)
      if (std::fabs(p.temp_c - t) < 1e-9) return p.freq_hz;
    throw Error(fmt::format("no ring point at the calibration temperature {} C", t));
  };
  TsenseResult r;
  r.lin = ArrheniusFit::calibrate(t1, at(t1), t2, at(t2));
  std::vector<std::pair<double, double>> el, es;
  std::optional<ShapeFit> sf;
  if (shape_ref) {
    sf = shape_ref->calibrated(t1, at(t1), t2, at(t2));
  }
  for (auto& p : sweep) {
    if (p.temp_c < 10 - 1e-9 || p.temp_c > 100 + 1e-9) continue;
    TsenseRow row{p.temp_c, p.freq_hz, r.lin.estimate(p.freq_hz), NAN};
    el.push_back({p.temp_c, row.est_linear - p.temp_c});
    bool is_ref = skip_ref_temps && std::fmod(p.temp_c, 10.0) == 0;
    if (sf && !is_ref) {
      row.est_shape = sf->estimate(p.freq_hz);
      es.push_back({p.temp_c, row.est_shape - p.temp_c});
    }
    r.rows.push_back(row);
  }
  auto a = tempErrors(el), b = tempErrors(es);
  r.lin_worst = a.worst, r.lin_median = a.median, r.lin_worst_at = a.worst_at;
  r.shape_worst = b.worst, r.shape_median = b.median, r.shape_worst_at = b.worst_at;
  return r;
}

void setupTsense(CLI::App& app, GlobalOptions& g) {
  auto a = std::make_shared<TsenseArgs>();
  auto* cmd = app.add_subcommand("tsense", "two-point ln F = a/T + b temperature estimate from the N_leak ring");
  cmd->add_option("--corners", a->corners, "model corners (tt is the shape reference; fs also works but ran ~80 s per point at 1.2 V and hit the deck time-out)")
      ->capture_default_str();
  cmd->add_option("--vdds", a->vdds, "supplies (V)")->capture_default_str();
  cmd->add_option("--stages", a->stages, "delay stages of the ring")->capture_default_str();
  cmd->add_option("--cal", a->t1, "first calibration temperature (C)")->capture_default_str();
  cmd->add_option("--cal2", a->t2, "second calibration temperature (C)")->capture_default_str();
  cmd->add_option("--out-dir", a->out_dir)->capture_default_str();
  cmd->callback([a, &g]() {
    auto t0 = std::chrono::steady_clock::now();
    Pdk pdk = Pdk::fromEnv();
    Runner runner(runnerOptions(g));
    auto corners = splitList(a->corners);
    std::vector<double> vdds;
    for (auto& v : splitList(a->vdds)) vdds.push_back(std::stod(v));
    // tt at 1.8 V sweeps 0..110 C: every 10 C of it is the shape reference, so at tt 1.8 V the
    // corrected estimate is reported only at the 5 C points between.
    std::vector<std::pair<double, double>> ref_tv;
    for (double t = 0; t <= 110; t += 5) ref_tv.push_back({t, 1.8});
    struct Set {
      std::string corner;
      double vdd;
      std::vector<std::pair<double, double>> tv;
      Batch batch;
    };
    std::vector<Set> sets;
    for (auto& c : corners)
      for (double v : vdds) {
        LeakRingSpec s;
        s.corner = c;
        s.stages = a->stages;
        std::vector<std::pair<double, double>> tv;
        if (c == "tt" && std::fabs(v - 1.8) < 1e-9) tv = ref_tv;
        else
          for (double t : tsenseTemps()) tv.push_back({t, v});
        sets.push_back({c, v, tv, leakRingBatch(pdk, s, tv)});
      }
    bool have_ref = false;
    for (auto& s : sets) have_ref |= s.corner == "tt" && std::fabs(s.vdd - 1.8) < 1e-9;
    if (!have_ref) throw Error("tsense needs tt at 1.8 V in its sweep (the shape reference)");
    std::vector<const Batch*> ptrs;
    for (auto& s : sets) ptrs.push_back(&s.batch);
    auto res = runner.runAll(ptrs);
    std::vector<std::vector<LeakRingPoint>> pts;
    ShapeFit ref;
    for (size_t i = 0; i < sets.size(); ++i) {
      pts.push_back(leakRingResults(sets[i].batch, res[i], sets[i].tv));
      if (sets[i].corner == "tt" && std::fabs(sets[i].vdd - 1.8) < 1e-9) {
        std::vector<double> rt, rf;
        for (auto& p : pts.back())
          if (std::fmod(p.temp_c, 10.0) == 0) rt.push_back(p.temp_c), rf.push_back(p.freq_hz);
        ref = ShapeFit::reference(rt, rf);
      }
    }
    std::string csv = "corner,vdd,temp_c,f_hz,est_linear_c,err_linear_c,est_shape_c,err_shape_c\n";
    std::string md = fmt::format(
        "# Temperature estimate from the N_leak ring ({} stages)\n\n"
        "ln F = a/T + b (T in kelvin) calibrated at {} C and {} C of each corner and supply, then the estimate at "
        "every 5 C from 10 to 100 C, against the temperature simulated. Correction (reference paper, section 5): "
        "the shape g(1/T) of ln F at tt, 1.8 V (0..110 C every 10 C, cubic in 1/T), ln F = A g + B calibrated at the "
        "same two points. At tt 1.8 V the corrected estimate is shown only between the reference points. The linear "
        "estimate of each corner and supply is gated (tsense: worst within 1 C, 10..100 C); the corrected one is "
        "reported.\n\n"
        "| corner | V | f at {} C (Hz) | f at {} C (Hz) | linear: worst (C) | at | median | corrected: worst (C) | at | "
        "median |\n|---|---|---|---|---|---|---|---|---|---|\n",
        a->stages, a->t1, a->t2, a->t1, a->t2);
    std::vector<GateResult> gated;
    for (size_t i = 0; i < sets.size(); ++i) {
      bool is_ref = sets[i].corner == "tt" && std::fabs(sets[i].vdd - 1.8) < 1e-9;
      TsenseResult r = estimateErrors(pts[i], a->t1, a->t2, &ref, is_ref);
      std::vector<GateValue> est;
      for (auto& row : r.rows) est.push_back({row.est_linear - row.temp_c, fmt::format("{:g} C", row.temp_c)});
      gated.push_back(evaluate(gate("tsense"), fmt::format("tsense/{}/{:g}V/estimate", sets[i].corner, sets[i].vdd),
                               fmt::format("tsense ln F = a/T + b ({:g}, {:g} C) vs simulated T, 10..100 C every 5 C, {} {:g} V",
                                           a->t1, a->t2, sets[i].corner, sets[i].vdd),
                               est));
      double f1 = 0, f2 = 0;
      for (auto& p : pts[i]) {
        if (p.temp_c == a->t1) f1 = p.freq_hz;
        if (p.temp_c == a->t2) f2 = p.freq_hz;
      }
      for (auto& row : r.rows)
        csv += fmt::format("{},{:g},{:g},{:.6e},{:.3f},{:.3f},{},{}\n", sets[i].corner, sets[i].vdd, row.temp_c, row.freq_hz,
                           row.est_linear, row.est_linear - row.temp_c,
                           std::isnan(row.est_shape) ? "" : fmt::format("{:.3f}", row.est_shape),
                           std::isnan(row.est_shape) ? "" : fmt::format("{:.3f}", row.est_shape - row.temp_c));
      md += fmt::format("| {} | {:g} | {:.4g} | {:.4g} | {:+.2f} | {:g} C | {:.2f} | {:+.2f} | {:g} C | {:.2f} |\n",
                        sets[i].corner, sets[i].vdd, f1, f2, r.lin_worst, r.lin_worst_at, r.lin_median, r.shape_worst,
                        r.shape_worst_at, r.shape_median);
    }
    double wall = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
    size_t n = 0;
    for (auto& p : pts) n += p.size();
    md += fmt::format("\nTime: {:.0f} s for {} ring points on {} workers.\n\nPlot: tsense_error.png (error vs temperature).\n",
                      wall, n, runner.options().jobs);
    makeDirs(a->out_dir);
    writeFileAtomic(a->out_dir + "/tsense_points.csv", csv);
    writeFileAtomic(a->out_dir + "/tsense.md", md);
    runPlot({"tsense", a->out_dir + "/tsense_points.csv", a->out_dir + "/tsense_error.png"});
    printRunnerStats(runner);
    fmt::print("{}", md);
    finishGated("tsense", gated);
  });
}

}  // namespace obtra::cli

#include <fmt/format.h>

#include <chrono>
#include <cmath>
#include <random>
#include <sstream>

#include "charz/ring.hh"
#include "cli/common.hh"
#include "report/stats.hh"
#include "util/fs.hh"

namespace obtra::cli {

namespace {
struct RingsArgs {
  std::string libs = "hd,hdll", cells = "twins", netlist = "lod", corner = "tt", out_dir = "out/rings";
  std::string kind = "cells,leak";
  int stages = 20, held_out = 20, leak_stages = 5;
};
}  // namespace

std::string ringModelPath(const std::string& dir, const RingSpec& r) {
  return fmt::format("{}/{}_{}_{}_{}_x{}.json", dir, shortName(r.lib), r.cell, variantName(r.variant), r.corner, r.stages);
}

// Calibration points (V, T) and the held-out plane (V in 1.4..1.95, T in -40..125, off both).
const std::pair<double, double> kCal1 = {25, 1.8}, kCal2 = {110, 1.4};
std::vector<std::pair<double, double>> ringHeldOut(int n, unsigned seed) {
  std::mt19937 rng(seed);
  std::uniform_real_distribution<double> ut(-40, 125), uv(1.4, 1.95);
  std::vector<std::pair<double, double>> pts;
  while (static_cast<int>(pts.size()) < n) {
    double t = std::round(ut(rng) * 10) / 10, v = std::round(uv(rng) * 1000) / 1000;
    if (std::fabs(t - kCal1.first) < 3 && std::fabs(v - kCal1.second) < 0.03) continue;
    if (std::fabs(t - kCal2.first) < 3 && std::fabs(v - kCal2.second) < 0.03) continue;
    pts.push_back({t, v});
  }
  return pts;
}

void setupRings(CLI::App& app, GlobalOptions& g) {
  auto a = std::make_shared<RingsArgs>();
  auto* cmd = app.add_subcommand("rings", "enable-NAND rings of the twin cells; f = 1/(2 N d), d = k1 C V / I");
  cmd->add_option("--libs", a->libs)->capture_default_str();
  cmd->add_option("--cells", a->cells)->capture_default_str();
  cmd->add_option("--stages", a->stages, "stages after the enable nand2_1 (even)")->capture_default_str();
  cmd->add_option("--netlist", a->netlist)->capture_default_str();
  cmd->add_option("--corner", a->corner)->capture_default_str();
  cmd->add_option("--held-out", a->held_out, "held-out (V, T) points per ring")->capture_default_str();
  cmd->add_option("--out-dir", a->out_dir)->capture_default_str();
  cmd->add_option("--kind", a->kind, "cells (enable-NAND rings of the twins), leak (N_leak and Standard rings)")
      ->capture_default_str();
  cmd->add_option("--leak-stages", a->leak_stages, "delay stages of the leakage ring")->capture_default_str();
  cmd->callback([a, &g]() {
    auto t0 = std::chrono::steady_clock::now();
    Pdk pdk = Pdk::fromEnv();
    Runner runner(runnerOptions(g));
    auto kinds = splitList(a->kind);
    for (auto& k : kinds)
      if (k != "cells" && k != "leak") throw Error("unknown ring kind '" + k + "' (cells, leak)");
    if (std::find(kinds.begin(), kinds.end(), "leak") != kinds.end()) {
      fmt::print("{}", runLeakRings(runner, pdk, a->corner, a->leak_stages, a->held_out, a->out_dir).markdown);
      if (std::find(kinds.begin(), kinds.end(), "cells") == kinds.end()) return;
    }
    std::vector<std::string> cells = cellList(a->cells);
    std::string md = fmt::format(
        "# Enable-NAND rings ({} stages after the enable gate, {} netlist, {} corner)\n\n"
        "Model: f = 1/(2 N d), d = K V (1/In + 1/Ip)/2 + d0, N = stages + 1, In and Ip the alpha-power fits of the "
        "cell's nfet and pfet at |Vgs| = |Vds| = V; K (= k1 C) and d0 from two points: {} C {} V and {} C {} V. "
        "Held-out: {} (V, T) points drawn in 1.4..1.95 V x -40..125 C.\n\n"
        "| lib | cell | K (fF) | d0 (ps) | f 1.8 V 25 C (MHz) | leakage 1.8 V 25 C (nA) | energy/cycle (fJ) | held-out median | worst | worst at |\n"
        "|---|---|---|---|---|---|---|---|---|---|\n",
        a->stages, a->netlist, a->corner, kCal1.first, kCal1.second, kCal2.first, kCal2.second, a->held_out);
    int points = 0;
    std::vector<std::pair<double, double>> tv = {kCal1, kCal2};
    auto held = ringHeldOut(a->held_out, 77);
    tv.insert(tv.end(), held.begin(), held.end());
    // Every ring's points in one pool.
    std::vector<RingSpec> specs;
    std::vector<Batch> batches;
    for (auto& cell : cells)
      for (auto& libname : splitList(a->libs)) {
        RingSpec r;
        r.lib = parseCellLib(libname);
        r.cell = cell;
        r.variant = parseVariant(a->netlist);
        r.corner = a->corner;
        r.stages = a->stages;
        specs.push_back(r);
        batches.push_back(ringBatch(pdk, r, tv));
      }
    std::vector<const Batch*> ptrs;
    for (auto& b : batches) ptrs.push_back(&b);
    auto all = runner.runAll(ptrs);
    for (size_t q = 0; q < specs.size(); ++q) {
      const RingSpec& r = specs[q];
      std::string libname = shortName(r.lib), cell = r.cell;
      auto [fn, fp] = cellDeviceFits(runner, pdk, r);
      auto sim = ringResults(all[q], tv);
      points += static_cast<int>(sim.size());
      RingModel m = calibrateRing(r, fn, fp, sim[0], sim[1]);
      writeFileAtomic(ringModelPath(a->out_dir, r), m.toJson());
      std::vector<ErrorSample> es;
      std::string csv = "temp_c,vdd,f_sim_hz,f_model_hz,i_osc_a,i_leak_a\n";
      for (size_t k = 0; k < sim.size(); ++k) {
        double fm = m.frequency(sim[k].vdd, sim[k].temp_c);
        csv += fmt::format("{:g},{:g},{:.6e},{:.6e},{:.6e},{:.6e}\n", sim[k].temp_c, sim[k].vdd, sim[k].freq_hz, fm,
                           sim[k].i_osc_a, sim[k].i_leak_a);
        if (k >= 2) es.push_back({fm, sim[k].freq_hz, fmt::format("{:g} C, {:.3f} V", sim[k].temp_c, sim[k].vdd)});
      }
      writeFileAtomic(fmt::format("{}/{}_{}_points.csv", a->out_dir, libname, cell), csv);
      ErrorStats st = summarize(es);
      md += fmt::format("| {} | {} | {:.3f} | {:.3f} | {:.1f} | {:.3f} | {:.1f} | {:.2f} % | {} | {} |\n", libname, cell,
                        m.k_f * 1e15, m.d0_s * 1e12, sim[0].freq_hz / 1e6, sim[0].i_leak_a * 1e9,
                        sim[0].energyPerCycle() * 1e15, st.median_abs * 100, pct(st.worst_signed), st.worst_where);
    }
    double wall = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
    md += fmt::format("\nTime: {:.0f} s for {} ring points ({:.2f} s per point on {} workers, including device fits).\n", wall,
                      points, wall / std::max(points, 1), runner.options().jobs);
    writeFileAtomic(a->out_dir + "/rings.md", md);
    printRunnerStats(runner);
    fmt::print("{}", md);
  });
}

}  // namespace obtra::cli

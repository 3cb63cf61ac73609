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

std::string ringGateId(const RingSpec& r) {
  return fmt::format("ring_model/{}/{}/{}/{}/x{}/frequency", r.corner, shortName(r.lib), variantName(r.variant), r.cell,
                     r.stages);
}

std::string ringModelPath(const std::string& dir, const RingSpec& r) {
  return fmt::format("{}/{}_{}_{}_{}_x{}.json", dir, shortName(r.lib), r.cell, variantName(r.variant), r.corner, r.stages);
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
    std::vector<GateResult> gated;
    if (std::find(kinds.begin(), kinds.end(), "leak") != kinds.end()) {
      LeakRingRun lr = runLeakRings(runner, pdk, a->corner, a->leak_stages, a->held_out, a->out_dir);
      fmt::print("{}", lr.markdown);
      gated = lr.gated;
      if (std::find(kinds.begin(), kinds.end(), "cells") == kinds.end()) {
        finishGated("rings", gated);
        return;
      }
    }
    std::vector<std::string> cells = cellList(a->cells);
    std::string md = fmt::format(
        "# Enable-NAND rings ({} stages after the enable gate, {} netlist, {} corner)\n\n"
        "Model: f = 1/(2 N d), d = K V (1/In + 1/Ip)/2 + d0, N = stages + 1, In and Ip the alpha-power fits of the "
        "cell's nfet and pfet at |Vgs| = |Vds| = V; K (= k1 C) and d0 from two points: {} C {} V and {} C {} V. "
        "Held-out: {} (V, T) points drawn in 1.4..1.95 V x -40..125 C.\n\n"
        "| lib | cell | K (fF) | d0 (ps) | f 1.8 V 25 C (MHz) | leakage 1.8 V 25 C (nA) | energy/cycle (fJ) | held-out median | worst | worst at | model |\n"
        "|---|---|---|---|---|---|---|---|---|---|---|\n",
        a->stages, a->netlist, a->corner, kRingCal1.first, kRingCal1.second, kRingCal2.first, kRingCal2.second, a->held_out);
    int points = 0;
    // Every ring's points in one pool.
    std::vector<RingSpec> specs;
    for (auto& cell : cells)
      for (auto& libname : splitList(a->libs)) {
        RingSpec r;
        r.lib = parseCellLib(libname);
        r.cell = cell;
        r.variant = parseVariant(a->netlist);
        r.corner = a->corner;
        r.stages = a->stages;
        specs.push_back(r);
      }
    std::string left_out;
    for (auto& run : runRings(runner, pdk, specs, ringHeldOut(a->held_out, 77))) {
      const RingSpec& r = run.spec;
      const auto& sim = run.sim;
      const RingModel& m = run.model;
      points += static_cast<int>(sim.size());
      // Only what passes ships: the model against its whole held-out set, the ring_model gate.
      GateResult gr = evaluate(gate("ring_model"), ringGateId(r),
                               fmt::format("{} {} ring model vs direct runs, {} held-out (T, V) points", shortName(r.lib),
                                           r.cell, run.held.size()),
                               run.held);
      gated.push_back(gr);
      bool served = shipOrReject(ringModelPath(a->out_dir, r), m.toJson(), gr,
                                 fmt::format("ring model {} {} ({}, {}, {} stages)", shortName(r.lib), r.cell,
                                             variantName(r.variant), r.corner, r.stages));
      if (!served)
        left_out += fmt::format("- {} {}: worst {} at {}, median {:.2f} % ({}; {})\n", shortName(r.lib), r.cell,
                                pct(gr.worst), gr.where, gr.median_abs * 100, gr.instance,
                                rejectedPath(ringModelPath(a->out_dir, r)));
      std::string csv = "temp_c,vdd,f_sim_hz,f_model_hz,i_osc_a,i_leak_a\n";
      for (auto& p : sim)
        csv += fmt::format("{:g},{:g},{:.6e},{:.6e},{:.6e},{:.6e}\n", p.temp_c, p.vdd, p.freq_hz, m.frequency(p.vdd, p.temp_c),
                           p.i_osc_a, p.i_leak_a);
      writeFileAtomic(fmt::format("{}/{}_{}_points.csv", a->out_dir, shortName(r.lib), r.cell), csv);
      ErrorStats st = summarize(run.held);
      md += fmt::format("| {} | {} | {:.3f} | {:.3f} | {:.1f} | {:.3f} | {:.1f} | {:.2f} % | {} | {} | {} |\n", shortName(r.lib), r.cell,
                        m.k_f * 1e15, m.d0_s * 1e12, sim[0].freq_hz / 1e6, sim[0].i_leak_a * 1e9,
                        sim[0].energyPerCycle() * 1e15, st.median_abs * 100, pct(st.worst_signed), st.worst_where,
                        served ? "served (" + m.domain.text() + ")" : "**left out**");
    }
    md += left_out.empty() ? "\nEvery ring model passed its gate (worst within 5 % on the held-out set) and is served.\n"
                           : "\nLeft out (worst past 5 % on the held-out set; not written, `predict ring` refuses them):\n\n" +
                                 left_out;
    double wall = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
    md += fmt::format("\nTime: {:.0f} s for {} ring points ({:.2f} s per point on {} workers, including device fits).\n", wall,
                      points, wall / std::max(points, 1), runner.options().jobs);
    writeFileAtomic(a->out_dir + "/rings.md", md);
    printRunnerStats(runner);
    fmt::print("{}", md);
    finishGated("rings", gated);
  });
}

}  // namespace obtra::cli
